* Reference receiver, two-inverter squarer

.subckt ref_buf vdd vss in out

* input inverter
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
+ ad=0.725 as=0.725 pd=5.58 ps=5.58
* Wp/Wn = 2.5 puts the threshold near vdd/2, so both edges of the 0.3 ns ramp cross at equal delay

* output driver, fanout of 2.5 into about 40 fF
XMn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
+ ad=0.725 as=0.725 pd=5.58 ps=5.58
XMp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=6.25 l=0.15
+ ad=1.81 as=1.81 pd=13.08 ps=13.08
* same ratio as the input stage keeps rise and fall delays equal

* wire loads
Cwin in vss 4f
Cwout out vss 10f

.ends ref_buf
