* CML to CMOS converter, AC-coupled self-biased inverters

.subckt cml2cmos vdd vss inp inn out

* coupling capacitors
* 8 x 8 um, about 130 fF: several times the first inverter's input
XCp inp gp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* same as XCp
XCn inn gn sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* feedback resistors, bias each input at its trip point
* about 150 k, so the Miller-reduced input resistance does not load the CML latch
XRp gp ap vss sky130_fd_pr__res_high_po_0p35 l=150
* same as XRp
XRn gn an vss sky130_fd_pr__res_high_po_0p35 l=150

* self-biased inverters
* 8 um: at ss and -40 C a 2 um pair passed too little of the swing and the
* cross-coupled pair held the output; idles at the trip point
XMP1p ap gp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* half the pfet, trip near vdd/2
XMN1p ap gp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as MP1p
XMP1n an gn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* same as MN1p
XMN1n an gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* second inverters
* restores full swing at 2.4 GHz, ss, and overrides the cross-coupled pair at -40 C
XMP2p bp ap vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
* half the pfet
XMN2p bp ap vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
* same as MP2p
XMP2n bn an vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
* same as MN2p
XMN2n bn an vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* weak cross-coupled pair, keeps bp and bn complementary
* weak, a tenth of MP2p
XMP3p bp bn vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
* weak, a fifth of MN2p
XMN3p bp bn vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
* weak, a fifth of MP2n
XMP3n bn bp vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
* weak, a third of MN2n
XMN3n bn bp vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
+ ad=0.16 as=0.16 pd=1.68 ps=1.68

* output driver, in phase with inp
* drives the first TSPC clock and wire
XMP4 out bn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* half the pfet
XMN4 out bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* dummy, loads bp like MP4 loads bn
XMP4d outd bp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* dummy, same as MN4
XMN4d outd bp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire to the first TSPC stage
Cwo out vss 4f

.ends cml2cmos
