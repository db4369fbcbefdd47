* Behavioural quadrature oscillator, same ports as the transistor qvco

.subckt qvco vdd vss vtune b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 t6 t7 ib_i ib_q ip in qp qn
+ params: fcentre=4.0g kvco=220meg bandstep=50meg vcentre=0.9 amplitude=0.35 common=0.9 rout=100

* band code from the logic levels
Bcode code vss V = (v(b0)>0.9) + 2*(v(b1)>0.9) + 4*(v(b2)>0.9) + 8*(v(b3)>0.9)

* phase in cycles, integrated on 1 F from zero at the operating point
Bfreq vss cycles I = (fcentre - bandstep*(v(code)-8) + kvco*(v(vtune)-vcentre))*(time>0)
Ccycles cycles vss 1
Rcycles cycles vss 1e15

* outputs, Q lags I by a quarter cycle
Bip ipx vss V = common + amplitude*sin(6.283185307*v(cycles))
Bin inx vss V = common - amplitude*sin(6.283185307*v(cycles))
Bqp qpx vss V = common - amplitude*cos(6.283185307*v(cycles))
Bqn qnx vss V = common + amplitude*cos(6.283185307*v(cycles))
Rip ipx ip {rout}
Rin inx in {rout}
Rqp qpx qp {rout}
Rqn qnx qn {rout}

* tuning load of the varactors
Cvar vtune vss 1.2p
Rbias_i ib_i vss 30k
Rbias_q ib_q vss 30k

.ends qvco
