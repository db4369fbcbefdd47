* Serializer input pair, the load on each clock output

.subckt serializer_load inp inn vdd vss

* input pair as the serializer's CML clock receiver
XMp outn inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
+ ad=2.32 as=2.9 pd=17.16 ps=21.45
XMn outp inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
+ ad=2.32 as=2.9 pd=17.16 ps=21.45
* about 400 ohm, 0.4 V per side at 1 mA
XRp vdd outp vss sky130_fd_pr__res_high_po_5p73 l=5.8
XRn vdd outn vss sky130_fd_pr__res_high_po_5p73 l=5.8
* receiver's tail, ideal in this fixture
Itail tail vss 1m

* wire from the clock pins
Cwp inp vss 30f
Cwn inn vss 30f

.ends serializer_load
