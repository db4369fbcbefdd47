* One oscillator tank: complementary cross-coupled pair, coupling pair, varactors

.subckt vco_tank vdd vss p n cp cn vtune ib

* tails
* mirror reference, one unit at 25 uA; 6 um keeps the tail's saturation
* voltage near 0.15 V at ss, 125 C
XMb ib ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3
+ ad=1.74 as=1.74 pd=12.6 ps=12.6
* switching tail, 88 units for 2.2 mA; L = 0.3 um for output resistance
XMt tail ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=88
+ ad=1.74 as=1.74 pd=12.6 ps=12.6
* coupling tail, 32 units for 0.8 mA
XMtc tailc ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=32
+ ad=1.74 as=1.74 pd=12.6 ps=12.6

* cross-coupled pairs
* The stack of pfet, nfet and tail must carry 3 mA from 1.71 V at ss, 125 C:
* low-threshold nfets and wide pfets leave the tail its headroom there.
* 1.1 mA at a low Vgs, gm several times what the tank loss needs
XMn1 p n tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=20
+ ad=5.8 as=6.09 pd=45.8 ps=48.1
* same as XMn1
XMn2 n p tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=20
+ ad=5.8 as=6.09 pd=45.8 ps=48.1
* carries switching and coupling current, 1.5 mA, at a low Vsg
XMp1 p n vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=100
+ ad=29 as=29.3 pd=229 ps=231
* same as XMp1
XMp2 n p vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=100
+ ad=29 as=29.3 pd=229 ps=231

* coupling from the other tank
* switches 0.8 mA at the lagged gate swing, low threshold for the tail's headroom
XMc1 p cpg tailc vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8
+ ad=2.32 as=2.61 pd=18.3 ps=20.6
* same as XMc1
XMc2 n cng tailc vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8
+ ad=2.32 as=2.61 pd=18.3 ps=20.6
* Lag the coupling by about 65 deg at 4 GHz (1 k with 90 fF of gate and MIM).
* Without it the mode with Q leading I is as stable as the wanted one, and a
* start-up can settle in it.
XRc1 cp cpg vss sky130_fd_pr__res_high_po_0p69 l=1
* same as XRc1
XRc2 cn cng vss sky130_fd_pr__res_high_po_0p69 l=1
* 72 fF, with the gate sets the lag
XCc1 cpg vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* same as XCc1
XCc2 cng vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* varactors
* Channel and n-well sit on vtune and the gates are AC-coupled and held at
* 0 V, so the inversion edge falls mid-window whatever the tank's common mode.
* Frequency falls as vtune rises.
* 1.6 pF, five times the varactor so the coupling keeps most of its range
XCvp p gp sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* same as XCvp
XCvn n gn sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* sets 200 MHz of range in band 15; L = 0.5 um for channel Q
XMvp vtune gp vtune vtune sky130_fd_pr__pfet_01v8 w=172 l=0.5 nf=86
+ ad=24.9 as=25.2 pd=197 ps=199
* same as XMvp
XMvn vtune gn vtune vtune sky130_fd_pr__pfet_01v8 w=172 l=0.5 nf=86
+ ad=24.9 as=25.2 pd=197 ps=199
* gate bias, 4 k: the gates' DC shifts as the swing builds, and 4 k with the
* coupling MIM lets it settle in about 10 ns (35 k took 300 ns and walked the
* frequency 30 MHz); its loss costs the tank about 5% of its Q
XRgp gp vss vss sky130_fd_pr__res_high_po_0p35 l=3.4
* same as XRgp
XRgn gn vss vss sky130_fd_pr__res_high_po_0p35 l=3.4

* fixed tank capacitance, 0.38 pF differential, sets band 0 near 4.3 GHz
XCf p n sky130_fd_pr__cap_mim_m3_1 w=13.69 l=13.69

* n-well of both varactors to substrate, estimated
Cwell vtune vss 70f

* wire loads
Cwp p vss 8f
Cwn n vss 8f
Cwt tail vss 5f
Cwtc tailc vss 4f
Cwgp gp vss 3f
Cwgn gn vss 3f
Cwcp cpg vss 2f
Cwcn cng vss 2f
Cwv vtune vss 6f

.ends vco_tank
