* Eight-bit I/Q trim: switched gate capacitance on the I tank against the inverse code on Q

.subckt vco_trim ip in qp qn t0 t1 t2 t3 t4 t5 t6 t7 vdd vss

* A gate over a channel held at vss adds its oxide capacitance to the tank;
* with the channel at vdd it adds almost none. On the I tank the code bits
* drive the channels, so a higher code takes capacitance off I and raises
* its resonance; on the Q tank the inverse bits drive the same units, so
* the same code adds that capacitance to Q. Each step thus moves both tanks,
* and the range is twice that of one tank's units against a fixed load,
* with the tanks' total load the same at every code. The tanks match
* between codes 127 and 128.

* bit 0, a quarter unit
* 0.42 x 0.165 um, minimum width: 0.25, 0.24 and 0.26 of a unit's
* switched capacitance at tt, ss and ff, with the tank's swing at 4 GHz on
* the gate. The gate's overlap does not switch and is a larger share of a
* short gate, so l is above the 0.14 um that the drawn area would give
XMip0 t0 ip t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.165 m=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMin0 t0 in t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.165 m=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMqp0 t0_b qp t0_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.165 m=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMqn0 t0_b qn t0_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.165 m=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 1, half a unit
* 0.42 x 0.28 um: 0.50, 0.49 and 0.51 of a unit's at tt, ss and ff
XMip1 t1 ip t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 m=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMin1 t1 in t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 m=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMqp1 t1_b qp t1_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 m=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMqn1 t1_b qn t1_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 m=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 2, 1 unit
* 0.8 x 0.3 um gate, about 2 fF a side, near 1.3 deg a unit at tt: mismatch
* of the tanks alone spreads their error by 6.5 deg rms, and each pass adds
* the detector's offset of up to about 7 deg, so bits 2 to 7 reach about
* +/-42 deg at tt; the two fractional bits below give the step
XMip2 t2 ip t2 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 m=1
+ ad=0.232 as=0.232 pd=2.18 ps=2.18
XMin2 t2 in t2 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 m=1
+ ad=0.232 as=0.232 pd=2.18 ps=2.18
XMqp2 t2_b qp t2_b vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 m=1
+ ad=0.232 as=0.232 pd=2.18 ps=2.18
XMqn2 t2_b qn t2_b vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 m=1
+ ad=0.232 as=0.232 pd=2.18 ps=2.18

* bit 3, 2 units
* as bit 2
XMip3 t3 ip t3 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 m=2
+ ad=0.232 as=0.232 pd=2.18 ps=2.18
XMin3 t3 in t3 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 m=2
+ ad=0.232 as=0.232 pd=2.18 ps=2.18
XMqp3 t3_b qp t3_b vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 m=2
+ ad=0.232 as=0.232 pd=2.18 ps=2.18
XMqn3 t3_b qn t3_b vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 m=2
+ ad=0.232 as=0.232 pd=2.18 ps=2.18

* bit 4, 4 units
* as bit 2
XMip4 t4 ip t4 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 m=4
+ ad=0.232 as=0.232 pd=2.18 ps=2.18
XMin4 t4 in t4 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 m=4
+ ad=0.232 as=0.232 pd=2.18 ps=2.18
XMqp4 t4_b qp t4_b vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 m=4
+ ad=0.232 as=0.232 pd=2.18 ps=2.18
XMqn4 t4_b qn t4_b vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 m=4
+ ad=0.232 as=0.232 pd=2.18 ps=2.18

* bit 5, 8 units
* as bit 2
XMip5 t5 ip t5 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 m=8
+ ad=0.232 as=0.232 pd=2.18 ps=2.18
XMin5 t5 in t5 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 m=8
+ ad=0.232 as=0.232 pd=2.18 ps=2.18
XMqp5 t5_b qp t5_b vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 m=8
+ ad=0.232 as=0.232 pd=2.18 ps=2.18
XMqn5 t5_b qn t5_b vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 m=8
+ ad=0.232 as=0.232 pd=2.18 ps=2.18

* bit 6, 16 units
* as bit 2
XMip6 t6 ip t6 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 m=16
+ ad=0.232 as=0.232 pd=2.18 ps=2.18
XMin6 t6 in t6 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 m=16
+ ad=0.232 as=0.232 pd=2.18 ps=2.18
XMqp6 t6_b qp t6_b vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 m=16
+ ad=0.232 as=0.232 pd=2.18 ps=2.18
XMqn6 t6_b qn t6_b vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 m=16
+ ad=0.232 as=0.232 pd=2.18 ps=2.18

* bit 7, 32 units
* as bit 2; at code 128 it adds about one band step to each tank
XMip7 t7 ip t7 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 m=32
+ ad=0.232 as=0.232 pd=2.18 ps=2.18
XMin7 t7 in t7 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 m=32
+ ad=0.232 as=0.232 pd=2.18 ps=2.18
XMqp7 t7_b qp t7_b vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 m=32
+ ad=0.232 as=0.232 pd=2.18 ps=2.18
XMqn7 t7_b qn t7_b vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 m=32
+ ad=0.232 as=0.232 pd=2.18 ps=2.18

* inverse bits for the Q tank; minimum inverters, as they only hold a level
XPinv0 t0_b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XNinv0 t0_b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPinv1 t1_b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XNinv1 t1_b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPinv2 t2_b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XNinv2 t2_b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPinv3 t3_b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XNinv3 t3_b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPinv4 t4_b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XNinv4 t4_b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPinv5 t5_b t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XNinv5 t5_b t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPinv6 t6_b t6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XNinv6 t6_b t6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPinv7 t7_b t7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XNinv7 t7_b t7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads
Cwt0 t0 vss 3f
Cwt1 t1 vss 3f
Cwt2 t2 vss 3f
Cwt3 t3 vss 3f
Cwt4 t4 vss 3f
Cwt5 t5 vss 3f
Cwt6 t6 vss 3f
Cwt7 t7 vss 3f
Cwtb0 t0_b vss 3f
Cwtb1 t1_b vss 3f
Cwtb2 t2_b vss 3f
Cwtb3 t3_b vss 3f
Cwtb4 t4_b vss 3f
Cwtb5 t5_b vss 3f
Cwtb6 t6_b vss 3f
Cwtb7 t7_b vss 3f

.ends vco_trim
