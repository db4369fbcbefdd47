* One oscillator tank: complementary cross-coupled pair, coupling pair, varactors

.subckt vco_tank vdd vss p n cp cn vtune ib

* tails
* mirror reference, one unit at 25 uA; 6 um keeps the tail's saturation
* voltage near 0.15 V at ss, 125 C
XMb ib ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3
+ ad=1.74 as=1.74 pd=12.6 ps=12.6
* Copy the reference four times over into a four-unit diode that drives the
* tail gates. Fed by 25 uA alone, their 2 pF settled with a 5.5 ns time
* constant, and the charge that start-up couples into them moved the
* frequency by up to 30 MHz for 25 ns (band 0, tt). Fed by 100 uA they
* settle in about 1.5 ns.
XMr pgate ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3
+ ad=1.74 as=1.74 pd=12.6 ps=12.6
* pfet mirror 1:4, L = 0.5 um for matching
XPd pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
* same unit as XPd, four times
XPo ibt pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 m=4
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
* four units at 100 uA, so each tail unit carries 25 uA as before
XMb2 ibt ibt vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=4
+ ad=1.74 as=1.74 pd=12.6 ps=12.6
* switching tail, 88 units for 2.2 mA; L = 0.3 um for output resistance
XMt tail ibt vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=88
+ ad=1.74 as=1.74 pd=12.6 ps=12.6
* coupling tail, 32 units for 0.8 mA
XMtc tailc ibt vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=32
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
* Frequency falls as vtune rises. The edge follows the pfet's threshold: the
* curves are steepest near 0.9 V at tt, 0.7 V at ss (125 C) and 1.0 V at ff
* (-40 C).
* 0.8 pF against the varactor's 0.2 to 0.67 pF. A smaller coupling MIM keeps
* less of the varactor's range, but the gate resistor can then be larger for
* the same time constant, so the tank is loaded less.
XCvp p gp sky130_fd_pr__cap_mim_m3_1 w=19.8 l=19.8
* same as XCvp
XCvn n gn sky130_fd_pr__cap_mim_m3_1 w=19.8 l=19.8
* about 150 MHz of range in band 15 (tt); L = 0.5 um for channel Q
XMvp vtune gp vtune vtune sky130_fd_pr__pfet_01v8 w=172 l=0.5 nf=86
+ ad=24.9 as=25.2 pd=197 ps=199
* same as XMvp
XMvn vtune gn vtune vtune sky130_fd_pr__pfet_01v8 w=172 l=0.5 nf=86
+ ad=24.9 as=25.2 pd=197 ps=199
* Gate bias, 485 ohm. With the coupling MIM and the varactor the gates settle
* a vtune step with a 0.6 ns time constant (tt), where 4 k took 9 ns and put
* a 20 MHz pole in the phase loop. The loss lowers the tank swing by about 8%
* (band 8, tt), and the resistor's noise power density on the varactor is 9
* times lower than 4 k's.
XRgp gp vss vss sky130_fd_pr__res_high_po_1p41 l=0.9
* same as XRgp
XRgn gn vss vss sky130_fd_pr__res_high_po_1p41 l=0.9

* Fixed tank capacitance, 0.37 pF differential. With the bank it puts band 0
* at 4.13 GHz at ss and band 15 at 3.89 GHz at ff at the 0.9 V search level,
* so the band search reaches both ends of the reference range.
XCf p n sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54

* n-well of both varactors to substrate, estimated
Cwell vtune vss 70f

* wire loads
Cwp p vss 8f
Cwn n vss 8f
Cwpg pgate vss 2f
Cwbt ibt vss 6f
Cwt tail vss 5f
Cwtc tailc vss 4f
Cwgp gp vss 3f
Cwgn gn vss 3f
Cwcp cpg vss 2f
Cwcn cng vss 2f
Cwv vtune vss 6f

.ends vco_tank
