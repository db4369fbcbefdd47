divider bench: Q tap buffer to div64 at 3.4 and 4.6 GHz, least tank amplitude

.include ../spice/divider.spice

.param f=3.4e9

* supplies, one a block for its current
Vdd vdd 0 {vdd}
Vdd_tap vdd_tap 0 {vdd}
Vdd_div vdd_div 0 {vdd}

* bias; unused outputs into 0.7 V, a receiver's diode level
Xbias vdd 0 ib_rest ib_rest ib_rest ib_rest ib_rest ib_tap_q
+ ib_div ib_rest ib_rest ib_rest ib_rest vswing vpre_low vpre_mid vpre_high bias
Vreceivers ib_rest 0 0.7

* Q tank at its least amplitude: 0.6 V peak differential, 0.9 V common mode, 200 ohm a side
Vtank_p tank_p 0 sin(0.9 0.3 {f} 0 0 0)
Vtank_n tank_n 0 sin(0.9 0.3 {f} 0 0 180)
Rtank_p tank_p qp 200
Rtank_n tank_n qn 200
* tank wire to the buffer
Cqp qp 0 10f
Cqn qn 0 10f

* tap buffer into the divider
Xtap vdd_tap 0 qp qn tap_p tap_n ib_tap_q vswing tap_buf
Vrst rst 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
Xdiv vdd_div 0 tap_p tap_n ib_div rst div8 div16 div32 div64 divider

* next stages: kit flip-flop clock pins of the PFD, about 5 fF each, and the logic clock buffer
Cff8 div8 0 5f
Cff16 div16 0 10f
Cff32 div32 0 10f
Xclk64 div64 0 0 vdd vdd clk_logic sky130_fd_sc_hd__clkbuf_4
* wire to the PFD and to the logic
Cw8 div8 0 10f
Cw16 div16 0 10f
Cw32 div32 0 10f
Cw64 div64 0 20f

* probes
.save v(div16) v(div32) v(div64) v(tap_p) v(tap_n) i(Vdd_tap) i(Vdd_div)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* 3.4 GHz: 50 steps a cycle, reset plus 17 div64 periods
tran 5.88p 330n 0 5.88p
let tap = v(tap_p) - v(tap_n)
meas tran tap_peak_3p4 max tap from=20n
meas tran i_tap_3p4 avg i(Vdd_tap) from=20n
meas tran i_div_3p4 avg i(Vdd_div) from=20n
let i_tap_ma_3p4 = -1000*i_tap_3p4
let i_div_ma_3p4 = -1000*i_div_3p4
let tap_mv_3p4 = 1000*tap_peak_3p4
print i_tap_ma_3p4 i_div_ma_3p4 tap_mv_3p4
wrdata divider_3p4 v(div16) v(div32) v(div64)
destroy all

* 4.6 GHz
alterparam f=4.6e9
reset
tran 4.35p 245n 0 4.35p
let tap = v(tap_p) - v(tap_n)
meas tran tap_peak_4p6 max tap from=20n
meas tran i_tap_4p6 avg i(Vdd_tap) from=20n
meas tran i_div_4p6 avg i(Vdd_div) from=20n
let i_tap_ma_4p6 = -1000*i_tap_4p6
let i_div_ma_4p6 = -1000*i_div_4p6
let tap_mv_4p6 = 1000*tap_peak_4p6
print i_tap_ma_4p6 i_div_ma_4p6 tap_mv_4p6
wrdata divider_4p6 v(div16) v(div32) v(div64)
destroy all
.endc

.end
