* Sampling clock and pump-enable pulse from the buffered reference

.subckt pulser vdd vss ref ib sample sample_b pump_en

* bias: ib sinks in a diode, a second leg feeds the pfet diode
XMnd ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnm pbias ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* L = 1 um keeps the mirrors within a few % from 0.4 to 1.3 V on ib

* reference, twice inverted; small, the output stages carry the loads
XMn1 ref_b ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.15 as=0.15 pd=1.58 ps=1.58
XMp1 ref_b ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
+ ad=0.36 as=0.36 pd=3.08 ps=3.08
XMn2 ref_d ref_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.15 as=0.15 pd=1.58 ps=1.58
XMp2 ref_d ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
+ ad=0.36 as=0.36 pd=3.08 ps=3.08

* sample, inverted reference, sized for the sampler's nfet gates and dummies (about 20 fF)
XMn3 sample ref_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp3 sample ref_d vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
+ ad=0.73 as=0.73 pd=5.58 ps=5.58

* sample_b through an always-on gate that matches the delay of the ref_d inverter
XMnt ref_t vdd ref_b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.15 as=0.15 pd=1.58 ps=1.58
XMpt ref_t vss ref_b vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
+ ad=0.36 as=0.36 pd=3.08 ps=3.08
XMn4 sample_b ref_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp4 sample_b ref_t vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
+ ad=0.73 as=0.73 pd=5.58 ps=5.58

* weak cross-coupled pair aligns the two crossings; L = 0.3 um keeps it from fighting the drivers
XMnx1 sample sample_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpx1 sample sample_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnx2 sample_b sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpx2 sample_b sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* current-starved delay, both edges starved, so the late edge never precedes sample on
* the reference's fall and pump_en cannot glitch
XMps1 starve_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMps2 slow ref_d starve_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMns2 slow ref_d starve_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.15 as=0.15 pd=1.58 ps=1.58
XMns1 starve_n ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* timing capacitor; the MIM plate keeps the delay off the gate capacitances
XCd slow vss sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45
XMn5 late slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp5 late slow vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* pump_en = NOR(sample, late), then two inverters sized for the pump's three gates
XMpn1 nor_mid sample vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpn2 pump_x late nor_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnn1 pump_x sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnn2 pump_x late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMn6 pump_y pump_x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.15 as=0.15 pd=1.58 ps=1.58
XMp6 pump_y pump_x vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
+ ad=0.36 as=0.36 pd=3.08 ps=3.08
XMn7 pump_en pump_y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp7 pump_en pump_y vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
+ ad=0.73 as=0.73 pd=5.58 ps=5.58

* wire loads
Cwsample sample vss 8f
Cwsampleb sample_b vss 8f
Cwpump pump_en vss 8f
Cwib ib vss 5f

.ends pulser
