* CML tap buffer with a replica-held swing

.subckt tap_buf vdd vss inp inn outp outn ib vswing

* input coupling, gates biased at 0.7 vdd whatever the tank's common mode
* 7 x 7 um, about 98 fF, seven times the pair's gate or more
XCip inp gp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* same as XCip
XCin inn gn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* about 20 k, high-pass corner near 40 MHz
XRbp gp vcm vss sky130_fd_pr__res_high_po_0p35 l=20
* same as XRbp
XRbn gn vcm vss sky130_fd_pr__res_high_po_0p35 l=20
* 0.7 vdd at 10 uA
XRv1 vdd vcm vss sky130_fd_pr__res_high_po_0p35 l=54
* with XRv1, 54 k over 126 k
XRv2 vcm vss vss sky130_fd_pr__res_high_po_0p35 l=126
* 10 x 10 um, about 200 fF of decoupling
XCv vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* switching pair and loads
* steers 0.8 mA at 0.3 V of input
XMIp outn gp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2
+ ad=1.16 as=1.74 pd=8.58 ps=12.87
* same as MIp
XMIn outp gn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2
+ ad=1.16 as=1.74 pd=8.58 ps=12.87
* about 820 ohm: 0.65 V per side at 0.8 mA, 0.5 V peak differential at 4 GHz
XRLp vdd outp vss sky130_fd_pr__res_high_po_1p41 l=2.35
* same as XRLp
XRLn vdd outn vss sky130_fd_pr__res_high_po_1p41 l=2.35
* tail, 0.8 mA at 12.5 uA/um; L = 0.5 um for output resistance
XMT tail vbn vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16
+ ad=9.28 as=9.86 pd=68.64 ps=72.93

* replica half circuit at 1/16 of the current
* 16 x the load, tapped at 0.69 of its drop for 0.5 V peak differential at 4 GHz
XRr1 vdd rep vss sky130_fd_pr__res_high_po_0p69 l=18.08
* the rest of the replica load
XRr2 rep rd vss sky130_fd_pr__res_high_po_0p69 l=7.51
* 1/16 of MIp, at the input's common mode
XMIr rd vcm rtail vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* 1/16 of MT
XMTr rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* error amplifier: vo rises when rep falls below vswing
* 25 uA reference, 12.5 uA/um
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1:1, 25 uA
XMA0 atail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* long for matching
XMA1 am vswing atail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
+ ad=0.58 as=0.87 pd=4.58 ps=6.87
* same as MA1
XMA2 vo rep atail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
+ ad=0.58 as=0.87 pd=4.58 ps=6.87
* mirror load, low threshold for headroom above the 1.4 V inputs
XMA3 am am vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as MA3
XMA4 vo am vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* dominant pole of the swing loop, about 2 pF
XCc vo vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* second stage: vo sets the tail's gate
* low threshold, sources the diode's 50 uA with vo near 0.9 V
XMS vbn vo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2
+ ad=0.58 as=0.87 pd=4.58 ps=6.87
* diode, 1/16 of MT
XMD vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire to the next stage
Cwp outp vss 5f
Cwn outn vss 5f

.ends tap_buf
