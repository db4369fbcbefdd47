* Five-bit I/Q trim: switched gate capacitance on the I tank against a fixed Q load

.subckt vco_trim ip in qp qn t0 t1 t2 t3 t4 vdd vss

* A gate over a channel held at vss adds its oxide capacitance to the tank;
* with the channel at vdd it adds almost none. On the I tank the code bits
* drive the channels, so a higher code takes capacitance off I and raises
* its resonance. The Q tank carries the same units held at code 16, so the
* two tanks match there. Each step up delays Q against I by about
* 0.5 deg: Q lags I by 81.8 deg at code 0 and 97.7 deg at code 31 (tt).

* bit 0, 1 unit
* 0.65 x 0.3 um gate, about 1.6 fF a side, near 0.5 deg a step
XMip0 t0 ip t0 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.3 m=1
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
* same as XMip0
XMin0 t0 in t0 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.3 m=1
+ ad=0.189 as=0.189 pd=1.88 ps=1.88

* bit 1, 2 units
* 0.65 x 0.3 um gate, about 1.6 fF a side, near 0.5 deg a step
XMip1 t1 ip t1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.3 m=2
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
* same as XMip1
XMin1 t1 in t1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.3 m=2
+ ad=0.189 as=0.189 pd=1.88 ps=1.88

* bit 2, 4 units
* 0.65 x 0.3 um gate, about 1.6 fF a side, near 0.5 deg a step
XMip2 t2 ip t2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.3 m=4
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
* same as XMip2
XMin2 t2 in t2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.3 m=4
+ ad=0.189 as=0.189 pd=1.88 ps=1.88

* bit 3, 8 units
* 0.65 x 0.3 um gate, about 1.6 fF a side, near 0.5 deg a step
XMip3 t3 ip t3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.3 m=8
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
* same as XMip3
XMin3 t3 in t3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.3 m=8
+ ad=0.189 as=0.189 pd=1.88 ps=1.88

* bit 4, 16 units
* 0.65 x 0.3 um gate, about 1.6 fF a side, near 0.5 deg a step
XMip4 t4 ip t4 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.3 m=16
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
* same as XMip4
XMin4 t4 in t4 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.3 m=16
+ ad=0.189 as=0.189 pd=1.88 ps=1.88

* Q tank at code 16
* as XMip0, channel at vss
XMqp0 vss qp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.3 m=1
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
* as XMin0, channel at vss
XMqn0 vss qn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.3 m=1
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
* as XMip1, channel at vss
XMqp1 vss qp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.3 m=2
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
* as XMin1, channel at vss
XMqn1 vss qn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.3 m=2
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
* as XMip2, channel at vss
XMqp2 vss qp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.3 m=4
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
* as XMin2, channel at vss
XMqn2 vss qn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.3 m=4
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
* as XMip3, channel at vss
XMqp3 vss qp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.3 m=8
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
* as XMin3, channel at vss
XMqn3 vss qn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.3 m=8
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
* as XMip4, channel at vdd
XMqp4 vdd qp vdd vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.3 m=16
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
* as XMin4, channel at vdd
XMqn4 vdd qn vdd vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.3 m=16
+ ad=0.189 as=0.189 pd=1.88 ps=1.88

* wire loads
Cwt0 t0 vss 3f
Cwt1 t1 vss 3f
Cwt2 t2 vss 3f
Cwt3 t3 vss 3f
Cwt4 t4 vss 3f

.ends vco_trim
