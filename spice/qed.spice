* Quadrature error detector: Gilbert cell with port exchange, RC average, comparator

.subckt qed vdd vss ip in qp qn swap ib out

* swap and its complement
* minimum inverter
XPswap swap_b swap vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNswap swap_b swap vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* port exchange: swap low gives A = I, B = Q; high gives A = Q, B = -I
* pfet switches pass the 1.6 V common mode; W = 4 um: about 1 k on
XS_ip_a_p a_p swap ip vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XS_in_a_n a_n swap in vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XS_qp_b_p b_p swap qp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XS_qn_b_n b_n swap qn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XS_qp_a_p a_p swap_b qp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XS_qn_a_n a_n swap_b qn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XS_in_b_p b_p swap_b in vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XS_ip_b_n b_n swap_b ip vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* 200 fF coupling to each port's bias, equal on all four so the lines load alike
XC_a_p a_p gate_a_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC_a_n a_n gate_a_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC_b_p b_p coupled_b_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC_b_n b_n coupled_b_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* about 1.9 k: delays the quad's drive as much as the pair's current lags
* in the quad's common source, which would skew the ports by about 22 deg
XRD_b_p coupled_b_p gate_b_p vss sky130_fd_pr__res_high_po_1p41 l=7.2
XRD_b_n coupled_b_n gate_b_n vss sky130_fd_pr__res_high_po_1p41 l=7.2
* dummy gates: a line routed to port B also drives its own dummy, as port A loads more
* kept off port B, so they add no delay to the quad's drive
XS_ip_dummy dummy_ip swap_b ip vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNd_ip vss dummy_ip vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XS_in_dummy dummy_in swap_b in vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNd_in vss dummy_in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XS_qp_dummy dummy_qp swap qp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNd_qp vss dummy_qp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XS_qn_dummy dummy_qn swap qn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNd_qn vss dummy_qn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
* 50 um of res_high_po_0p35, about 50 k: corner far below the signal
XRB_a_p gate_a_p bias_a vss sky130_fd_pr__res_high_po_0p35 l=50
XRB_a_n gate_a_n bias_a vss sky130_fd_pr__res_high_po_0p35 l=50
XRB_b_p gate_b_p bias_b vss sky130_fd_pr__res_high_po_0p35 l=50
XRB_b_n gate_b_n bias_b vss sky130_fd_pr__res_high_po_0p35 l=50

* port bias ladder: bias_b 0.83 vdd for the quad, bias_a 0.67 vdd for the driven pair
XRL1 vdd bias_b vss sky130_fd_pr__res_high_po_0p35 l=17
XRL2 bias_b bias_a vss sky130_fd_pr__res_high_po_0p35 l=17
XRL3 bias_a vss vss sky130_fd_pr__res_high_po_0p35 l=66
* ladder decoupling
XCBA bias_a vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCBB bias_b vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* current reference, 25 uA from the bias cell
* diode, L = 0.5 um as the tails
XNref ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* Gilbert tail, 8 units: about 190 uA
XNtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8
+ ad=2.32 as=2.9 pd=18.3 ps=22.9

* Gilbert cell: port A drives the lower pair, port B switches the quad
* W = 12 um: the same gate area as two quad devices
XNa_p source_p gate_a_p tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2
+ ad=1.74 as=3.48 pd=12.6 ps=25.2
XNa_n source_n gate_a_n tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2
+ ad=1.74 as=3.48 pd=12.6 ps=25.2
* quad: W = 6 um at 8 uA/um halves the mismatch offset of W = 3 um at twice the current
XNq1 output_p gate_b_p source_p vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
+ ad=1.74 as=1.74 pd=12.6 ps=12.6
XNq2 output_n gate_b_n source_p vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
+ ad=1.74 as=1.74 pd=12.6 ps=12.6
XNq3 output_n gate_b_p source_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
+ ad=1.74 as=1.74 pd=12.6 ps=12.6
XNq4 output_p gate_b_n source_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
+ ad=1.74 as=1.74 pd=12.6 ps=12.6
* loads, 28 um of res_high_po_1p41: low enough for the comparator's nfet pair,
* and at ff, 125 C and 1.71 V, where the bias runs 45% above tt, 34 um left the
* quad 0.12 V and the decisions stuck
XRL_p vdd output_p vss sky130_fd_pr__res_high_po_1p41 l=28
XRL_n vdd output_n vss sky130_fd_pr__res_high_po_1p41 l=28
* output pole near 100 MHz takes out the 8 GHz product
XCO_p output_p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCO_n output_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* RC average, about 10 ns
XRA_p output_p average_p vss sky130_fd_pr__res_high_po_0p35 l=20
XRA_n output_n average_n vss sky130_fd_pr__res_high_po_0p35 l=20
XCA_p average_p vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCA_n average_n vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* comparator: nfet pair, pfet mirror, pfet gain stage, inverter; out high for average_p above average_n
* 25 uA tail
XNct comparator_tail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* wide for a low Vgs at 12.5 uA
XNc_p mirror average_p comparator_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.2
XNc_n first average_n comparator_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.2
* mirror load, L = 0.5 um: the pfet threshold rises with L
XPm_d mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XPm_o first mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* twice the load device at twice its current: no systematic offset
XPg second first vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.2
* 25 uA sink
XNg second ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* output inverter
XPout out second vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNout out second vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads
Cw_ip ip vss 3f
Cw_in in vss 3f
Cw_qp qp vss 3f
Cw_qn qn vss 3f
Cw_swap swap vss 2f
Cw_ib ib vss 2f
Cw_out out vss 2f
Cw_a_p a_p vss 2f
Cw_a_n a_n vss 2f
Cw_b_p b_p vss 2f
Cw_b_n b_n vss 2f

.ends qed
