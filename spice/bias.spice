* Bias: beta multiplier, 25 uA mirrors, swing reference and preset ladder

.subckt bias vdd vss ib_vco_i ib_vco_q ib_phase_i ib_phase_q ib_tap_i ib_tap_q
+ ib_div ib_sspd ib_pulser ib_fll ib_qed vswing vpre_low vpre_mid vpre_high

* beta multiplier, 25 uA a branch, M2 four times M1
* nfet unit W/L = 5.6/1 at 25 uA: the sampling pump copies it so gm x R1 holds
XM1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=1
+ ad=1.624 as=1.624 pd=11.78 ps=11.78
* four units of M1: gm x R near 0.85
XM2 pgate ngate degeneration vss sky130_fd_pr__nfet_01v8 w=22.4 l=1 nf=4
+ ad=3.248 as=4.872 pd=23.56 ps=35.34
* two units of the loop filter's R1 (res_high_po_0p35, l = 5.87 um) in parallel:
* 3.4 k, exactly R1 / 2 at every corner
XRa degeneration vss vss sky130_fd_pr__res_high_po_0p35 l=5.87
XRb degeneration vss vss sky130_fd_pr__res_high_po_0p35 l=5.87
* pfet units, L = 1 um for matching and output resistance
XP1 stack1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74
XP2 stack2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74
* cascodes, short L for headroom
XPC1 ngate cascode stack1 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
* wide-swing diode: P2's gate from the cascode drain
XPC2 pgate cascode stack2 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16

* cascode gate, weak pfet diode fed from an M1 copy
XM3 cascode ngate vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=1
+ ad=1.624 as=1.624 pd=11.78 ps=11.78
* one eighth of a unit: holds the units' Vsd near 0.28 V
XPD cascode cascode vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* start-up: start high while ngate is low, then pfet PS feeds ngate
* pull-up under 1 uA, always on
XPW start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* wide, so a running core holds start near vss
XMK start ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum inverter
XPI start_b start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XNI start_b start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* kick of about 10 uA into ngate
XPS ngate start_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* pfet gate filter, 1 pF
XCpg pgate vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* outputs, 25 uA each, cascoded
* vco_i
XP_vco_i stack_vco_i pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74
XPC_vco_i ib_vco_i cascode stack_vco_i vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
* vco_q
XP_vco_q stack_vco_q pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74
XPC_vco_q ib_vco_q cascode stack_vco_q vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
* phase_i
XP_phase_i stack_phase_i pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74
XPC_phase_i ib_phase_i cascode stack_phase_i vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
* phase_q
XP_phase_q stack_phase_q pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74
XPC_phase_q ib_phase_q cascode stack_phase_q vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
* tap_i
XP_tap_i stack_tap_i pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74
XPC_tap_i ib_tap_i cascode stack_tap_i vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
* tap_q
XP_tap_q stack_tap_q pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74
XPC_tap_q ib_tap_q cascode stack_tap_q vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
* div
XP_div stack_div pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74
XPC_div ib_div cascode stack_div vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
* sspd
XP_sspd stack_sspd pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74
XPC_sspd ib_sspd cascode stack_sspd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
* pulser
XP_pulser stack_pulser pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74
XPC_pulser ib_pulser cascode stack_pulser vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
* fll
XP_fll stack_fll pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74
XPC_fll ib_fll cascode stack_fll vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
* qed
XP_qed stack_qed pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74
XPC_qed ib_qed cascode stack_qed vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16

* swing reference, 7/9 of vdd, nine equal 24 k units
XRS1 vdd sw1 vss sky130_fd_pr__res_high_po_0p35 l=23
XRS2 sw1 vswing vss sky130_fd_pr__res_high_po_0p35 l=23
XRS3 vswing sw3 vss sky130_fd_pr__res_high_po_0p35 l=23
XRS4 sw3 sw4 vss sky130_fd_pr__res_high_po_0p35 l=23
XRS5 sw4 sw5 vss sky130_fd_pr__res_high_po_0p35 l=23
XRS6 sw5 sw6 vss sky130_fd_pr__res_high_po_0p35 l=23
XRS7 sw6 sw7 vss sky130_fd_pr__res_high_po_0p35 l=23
XRS8 sw7 sw8 vss sky130_fd_pr__res_high_po_0p35 l=23
XRS9 sw8 vss vss sky130_fd_pr__res_high_po_0p35 l=23

* preset ladder, twelve 12 k units: taps at 4/12, 5/12 and 7/12 of vdd put the
* search preset and the gain presets on the steep part of every band's curve
XRL1 vdd ld1 vss sky130_fd_pr__res_high_po_0p35 l=11.5
XRL2 ld1 ld2 vss sky130_fd_pr__res_high_po_0p35 l=11.5
XRL3 ld2 ld3 vss sky130_fd_pr__res_high_po_0p35 l=11.5
XRL4 ld3 ld4 vss sky130_fd_pr__res_high_po_0p35 l=11.5
XRL5 ld4 vpre_high vss sky130_fd_pr__res_high_po_0p35 l=11.5
XRL6 vpre_high ld6 vss sky130_fd_pr__res_high_po_0p35 l=11.5
XRL7 ld6 vpre_mid vss sky130_fd_pr__res_high_po_0p35 l=11.5
XRL8 vpre_mid vpre_low vss sky130_fd_pr__res_high_po_0p35 l=11.5
XRL9 vpre_low ld9 vss sky130_fd_pr__res_high_po_0p35 l=11.5
XRL10 ld9 ld10 vss sky130_fd_pr__res_high_po_0p35 l=11.5
XRL11 ld10 ld11 vss sky130_fd_pr__res_high_po_0p35 l=11.5
XRL12 ld11 vss vss sky130_fd_pr__res_high_po_0p35 l=11.5
* 35 k at most seen from a tap, as before

* wire loads
Cwpg pgate vss 5f
Cwpc cascode vss 5f
Cw_vco_i ib_vco_i vss 10f
Cw_vco_q ib_vco_q vss 10f
Cw_phase_i ib_phase_i vss 10f
Cw_phase_q ib_phase_q vss 10f
Cw_tap_i ib_tap_i vss 10f
Cw_tap_q ib_tap_q vss 10f
Cw_div ib_div vss 10f
Cw_sspd ib_sspd vss 10f
Cw_pulser ib_pulser vss 10f
Cw_fll ib_fll vss 10f
Cw_qed ib_qed vss 10f
Cw_vswing vswing vss 10f
Cw_vpre_low vpre_low vss 10f
Cw_vpre_mid vpre_mid vss 10f
Cw_vpre_high vpre_high vss 10f

.ends bias
