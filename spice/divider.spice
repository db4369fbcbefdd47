* Divider chain, oscillator to div64

.subckt divider vdd vss inp inn ib rst div8 div16 div32 div64

* divide by 2 in CML, 2 GHz
Xcml vdd vss inp inn half_p half_n ib cml_div2
* rail-to-rail
Xconvert vdd vss half_p half_n div2 cml2cmos
* ripple chain, each stage toggles on its clock's rising edge
Xdiv4 vdd vss div2 rst div4 tspc_div2
Xdiv8 vdd vss div4 rst div8 tspc_div2
Xdiv16 vdd vss div8 rst div16 tspc_div2
Xdiv32 vdd vss div16 rst div32 tspc_div2
Xdiv64 vdd vss div32 rst div64 tspc_div2

.ends divider
