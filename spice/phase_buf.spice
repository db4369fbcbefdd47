* CML output buffer with a replica-held swing

.subckt phase_buf vdd vss inp inn outp outn ib vswing

* input coupling, gates biased at 0.7 vdd whatever the tank's common mode
* 10 x 10 um, about 200 fF, seven times the pair's gate or more
XCip inp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* same as XCip
XCin inn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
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
* steers 2 mA at 0.3 V of input
XMIp outn gp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=5
+ ad=3.48 as=3.48 pd=25.74 ps=25.74
* same as MIp
XMIn outp gn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=5
+ ad=3.48 as=3.48 pd=25.74 ps=25.74
* about 220 ohm: 0.44 V per side at the 2 mA that the replica holds
XRLp vdd outp vss sky130_fd_pr__res_high_po_5p73 l=2.6
* same as XRLp
XRLn vdd outn vss sky130_fd_pr__res_high_po_5p73 l=2.6
* tail, 2.0 mA at 12.5 uA/um; L = 0.5 um for output resistance
XMT tail vbn vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=40
+ ad=23.2 as=23.78 pd=171.6 ps=175.89

* replica half circuit at 1/40 of the current
* 40 x the load, its drop held at vdd - vswing
XRr1 vdd rep vss sky130_fd_pr__res_high_po_0p69 l=17.54
* 1/40 of MIp, at the input's common mode
XMIr rep vcm rtail vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* 1/40 of MT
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
* diode, 1/40 of MT
XMD vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire to the next stage
Cwp outp vss 5f
Cwn outn vss 5f

.ends phase_buf
