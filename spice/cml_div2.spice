* CML master-slave divide-by-2

.subckt cml_div2 vdd vss clkp clkn outp outn ib

* tail mirror, 25 uA in, 0.6 mA to each latch
* reference, 12.5 uA/um
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* 22x the reference, 0.6 mA at the tail headroom
XMTm tm ib vss vss sky130_fd_pr__nfet_01v8 w=44 l=0.5 nf=11
+ ad=6.96 as=6.96 pd=51.48 ps=51.48
* same as MTm
XMTs ts ib vss vss sky130_fd_pr__nfet_01v8 w=44 l=0.5 nf=11
+ ad=6.96 as=6.96 pd=51.48 ps=51.48

* clock coupling, the clock pairs sit 0.5 V below the data pairs
* 7 x 7 um, about 100 fF: five times the clock-pair gate
XCcp clkp gcp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* same as XCcp
XCcn clkn gcn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* about 20 k, high-pass corner near 80 MHz
XRbp gcp vcb vss sky130_fd_pr__res_high_po_0p35 l=20
* same as XRbp
XRbn gcn vcb vss sky130_fd_pr__res_high_po_0p35 l=20
* clock bias, 0.7 vdd from the supply, 10 uA
XRv1 vdd vcb vss sky130_fd_pr__res_high_po_0p35 l=54
* with XRv1, 54 k over 126 k
XRv2 vcb vss vss sky130_fd_pr__res_high_po_0p35 l=126
* 10 x 10 um, about 200 fF, holds vcb against the clock kick
XCv vcb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* master, tracks on high clkp
* clock switch, low threshold: steers the tail with 0.25 V a side
XMC1m stm gcp tm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2
+ ad=1.45 as=2.175 pd=10.58 ps=15.87
* same as the other switch
XMC2m shm gcn tm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2
+ ad=1.45 as=2.175 pd=10.58 ps=15.87
* sense pair, low threshold for headroom under the 0.6 V swing
XMS1m mn outn stm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2
+ ad=1.16 as=1.74 pd=8.58 ps=12.87
* same as the other sense device
XMS2m mp outp stm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2
+ ad=1.16 as=1.74 pd=8.58 ps=12.87
* latch pair, gain near 2 with the 1 k load at ss
XML1m mn mp shm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2
+ ad=0.87 as=1.305 pd=6.58 ps=9.87
* same as the other latch device
XML2m mp mn shm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2
+ ad=0.87 as=1.305 pd=6.58 ps=9.87
* about 1 k, 0.6 V per side at 0.6 mA, latch gain near 2
XRL1m vdd mp vss sky130_fd_pr__res_high_po_1p41 l=3.1
* same as XRL1m
XRL2m vdd mn vss sky130_fd_pr__res_high_po_1p41 l=3.1

* slave, tracks on high clkn
* clock switch, low threshold: steers the tail with 0.25 V a side
XMC1s sts gcn ts vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2
+ ad=1.45 as=2.175 pd=10.58 ps=15.87
* same as the other switch
XMC2s shs gcp ts vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2
+ ad=1.45 as=2.175 pd=10.58 ps=15.87
* sense pair, low threshold for headroom under the 0.6 V swing
XMS1s outn mp sts vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2
+ ad=1.16 as=1.74 pd=8.58 ps=12.87
* same as the other sense device
XMS2s outp mn sts vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2
+ ad=1.16 as=1.74 pd=8.58 ps=12.87
* latch pair, gain near 2 with the 1 k load at ss
XML1s outn outp shs vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2
+ ad=0.87 as=1.305 pd=6.58 ps=9.87
* same as the other latch device
XML2s outp outn shs vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2
+ ad=0.87 as=1.305 pd=6.58 ps=9.87
* about 1 k, 0.6 V per side at 0.6 mA, latch gain near 2
XRL1s vdd outp vss sky130_fd_pr__res_high_po_1p41 l=3.1
* same as XRL1s
XRL2s vdd outn vss sky130_fd_pr__res_high_po_1p41 l=3.1

* load capacitors: set the free-running rate near 2 GHz, half the clock, for the best sensitivity
XCLmp mp vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
XCLmn mn vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
XCLoutp outp vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
XCLoutn outn vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0

* wire between the latches and to the converter, outn crosses back to the master
* keep outp and outn unequal: a perfectly balanced netlist leaves its balanced state only on numerical noise
Cwmp mp vss 3f
Cwmn mn vss 3f
Cwop outp vss 6f
Cwon outn vss 8f

.ends cml_div2
