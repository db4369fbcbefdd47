* Quadrature oscillator: two coupled tanks with banks, trim and coils

.subckt qvco vdd vss vtune b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 t6 t7 ib_i ib_q ip in qp qn

* I tank, coupled from Q
Xtank_i vdd vss ip in qp qn vtune ib_i vco_tank
Xcoil_i ip in ct_i vss coil
Xbank_i ip in b0 b1 b2 b3 vdd vss vco_bank
* Q tank, coupled from inverted I
Xtank_q vdd vss qp qn in ip vtune ib_q vco_tank
Xcoil_q qp qn ct_q vss coil
Xbank_q qp qn b0 b1 b2 b3 vdd vss vco_bank
* trim between the tanks
Xtrim ip in qp qn t0 t1 t2 t3 t4 t5 t6 t7 vdd vss vco_trim

* wire loads: tank to coil and buffers, vtune and code lines across both tanks
Cwip ip vss 10f
Cwin in vss 10f
Cwqp qp vss 10f
Cwqn qn vss 10f
Cwv vtune vss 15f
Cwb0 b0 vss 8f
Cwb1 b1 vss 8f
Cwb2 b2 vss 8f
Cwb3 b3 vss 8f

.ends qvco
