* Four-bit switched capacitor bank of one tank

.subckt vco_bank p n b0 b1 b2 b3 vdd vss

* Each bit puts a MIM pair in series with an nfet switch across the tank.
* Off, the switch nodes are held at vdd so their junctions add the least
* capacitance; on, they are held at vss. The holding devices are long and
* weak so they add no loss. A unit moves the tank by about 55 MHz near
* 4.35 GHz and 36 MHz near 3.66 GHz (0.9 V, tt). With 44 fF units band 15
* still ran at 3.975 GHz at ff at 0.9 V, above the search's reach for a
* 121.875 MHz reference, so the units are 52 fF.

* bit 0, 1 unit of 52 fF a side
* 52 fF unit plates
XCp0 p a0 sky130_fd_pr__cap_mim_m3_1 w=4.97 l=4.97 m=1
* same as XCp0
XCn0 n c0 sky130_fd_pr__cap_mim_m3_1 w=4.97 l=4.97 m=1
* 9.6 um a unit: 84 ohm on, a branch Q near 20, twice the coil's
XMs0 a0 b0 c0 vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 nf=4
+ ad=1.39 as=1.39 pd=10.76 ps=10.76
* weak hold to vss when on
XMda0 a0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* same as XMda0
XMdc0 c0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* weak hold to vdd when off
XMua0 a0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* same as XMua0
XMuc0 c0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 1, 2 units of 52 fF a side
* 52 fF unit plates
XCp1 p a1 sky130_fd_pr__cap_mim_m3_1 w=4.97 l=4.97 m=2
* same as XCp1
XCn1 n c1 sky130_fd_pr__cap_mim_m3_1 w=4.97 l=4.97 m=2
* 9.6 um a unit: 84 ohm on, a branch Q near 20, twice the coil's
XMs1 a1 b1 c1 vss sky130_fd_pr__nfet_01v8 w=19.2 l=0.15 nf=8
+ ad=2.78 as=2.78 pd=21.5 ps=21.5
* weak hold to vss when on
XMda1 a1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* same as XMda1
XMdc1 c1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* weak hold to vdd when off
XMua1 a1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* same as XMua1
XMuc1 c1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 2, 4 units of 52 fF a side
* 52 fF unit plates
XCp2 p a2 sky130_fd_pr__cap_mim_m3_1 w=4.97 l=4.97 m=4
* same as XCp2
XCn2 n c2 sky130_fd_pr__cap_mim_m3_1 w=4.97 l=4.97 m=4
* 9.6 um a unit: 84 ohm on, a branch Q near 20, twice the coil's
XMs2 a2 b2 c2 vss sky130_fd_pr__nfet_01v8 w=38.4 l=0.15 nf=16
+ ad=5.57 as=5.57 pd=43.0 ps=43.0
* weak hold to vss when on
XMda2 a2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* same as XMda2
XMdc2 c2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* weak hold to vdd when off
XMua2 a2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* same as XMua2
XMuc2 c2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 3, 8 units of 52 fF a side
* 52 fF unit plates
XCp3 p a3 sky130_fd_pr__cap_mim_m3_1 w=4.97 l=4.97 m=8
* same as XCp3
XCn3 n c3 sky130_fd_pr__cap_mim_m3_1 w=4.97 l=4.97 m=8
* 9.6 um a unit: 84 ohm on, a branch Q near 20, twice the coil's
XMs3 a3 b3 c3 vss sky130_fd_pr__nfet_01v8 w=76.8 l=0.15 nf=32
+ ad=11.14 as=11.14 pd=86.1 ps=86.1
* weak hold to vss when on
XMda3 a3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* same as XMda3
XMdc3 c3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* weak hold to vdd when off
XMua3 a3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* same as XMua3
XMuc3 c3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads
Cwb0 b0 vss 3f
Cwb1 b1 vss 3f
Cwb2 b2 vss 3f
Cwb3 b3 vss 3f
Cwa0 a0 vss 1f
Cwa1 a1 vss 2f
Cwa2 a2 vss 3f
Cwa3 a3 vss 4f
Cwc0 c0 vss 1f
Cwc1 c1 vss 2f
Cwc2 c2 vss 3f
Cwc3 c3 vss 4f
Cwp p vss 6f
Cwn n vss 6f

.ends vco_bank
