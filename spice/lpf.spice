* Third-order loop filter with preset switches

.subckt lpf vdd vss vc vtune hold_low hold_mid hold_high vpre_low vpre_mid vpre_high

* R1 4.08 k, three ranks of five 6.8 k units in parallel
* The units are the bias's own R1 strips, so the detector's gm x R1 keeps tracking.
* Each unit is written out: m on the kit's resistor had no effect in a check.
XR1a1 vc r1a vss sky130_fd_pr__res_high_po_0p35 l=5.87
XR1a2 vc r1a vss sky130_fd_pr__res_high_po_0p35 l=5.87
XR1a3 vc r1a vss sky130_fd_pr__res_high_po_0p35 l=5.87
XR1a4 vc r1a vss sky130_fd_pr__res_high_po_0p35 l=5.87
XR1a5 vc r1a vss sky130_fd_pr__res_high_po_0p35 l=5.87
XR1b1 r1a r1b vss sky130_fd_pr__res_high_po_0p35 l=5.87
XR1b2 r1a r1b vss sky130_fd_pr__res_high_po_0p35 l=5.87
XR1b3 r1a r1b vss sky130_fd_pr__res_high_po_0p35 l=5.87
XR1b4 r1a r1b vss sky130_fd_pr__res_high_po_0p35 l=5.87
XR1b5 r1a r1b vss sky130_fd_pr__res_high_po_0p35 l=5.87
XR1c1 r1b zero vss sky130_fd_pr__res_high_po_0p35 l=5.87
XR1c2 r1b zero vss sky130_fd_pr__res_high_po_0p35 l=5.87
XR1c3 r1b zero vss sky130_fd_pr__res_high_po_0p35 l=5.87
XR1c4 r1b zero vss sky130_fd_pr__res_high_po_0p35 l=5.87
XR1c5 r1b zero vss sky130_fd_pr__res_high_po_0p35 l=5.87
* C1 48 pF, four 12 pF plates; the kit's MIM reads m, and mult only scales its mismatch
XC1 zero vss sky130_fd_pr__cap_mim_m3_1 w=77.3 l=77.3 m=4
* R1 C1 of 196 ns puts the zero at 0.8 MHz, a third of the 2.4 MHz crossover
* C2 0.25 pF, small beside the varactors' 1.7 pF, which set the pole
XC2 vc vss sky130_fd_pr__cap_mim_m3_1 w=11.05 l=11.05
* R3 1 k, two 2 k strips in parallel: one strip this short is mostly head resistance
XR3a vc vtune vss sky130_fd_pr__res_high_po_0p35 l=1.04
XR3b vc vtune vss sky130_fd_pr__res_high_po_0p35 l=1.04
* C3 0.1 pF; with the varactors R3 puts the third pole near 90 MHz
XC3 vtune vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* hold inverters, minimum size
XMnl hold_low_b hold_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpl hold_low_b hold_low vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnm hold_mid_b hold_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpm hold_mid_b hold_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnh hold_high_b hold_high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMph hold_high_b hold_high vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* preset transmission gates
* L = 0.5 um cuts the off-state leakage at ss, 125 C, which the pump would
* have to cancel with a charge packet every cycle (a reference spur)
* Low-threshold pfets: at the high preset, 7/12 of vdd, the nfet has 0.71 V
* of gate drive at 1.71 V and a standard pfet sits at 0.7 V of back bias, so
* at ss, -40 C such a gate is 1.5 M near the preset. Off, the three gates
* leak under 0.1 nA into vc below 1.2 V at 125 C.
XMnsl vc hold_low vpre_low vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpsl vc hold_low_b vpre_low vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnsm vc hold_mid vpre_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpsm vc hold_mid_b vpre_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnsh vc hold_high vpre_high vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpsh vc hold_high_b vpre_high vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* each gate is 2 to 8 k near its preset at the corners and crossings, beside
* the ladder's 35 k

* wire loads
Cwvc vc vss 10f
Cwvtune vtune vss 10f
Cwlow vpre_low vss 5f
Cwmid vpre_mid vss 5f
Cwhigh vpre_high vss 5f

.ends lpf
