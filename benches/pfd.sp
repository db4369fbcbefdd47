pfd bench: dead-zone thresholds, passed charge and 90-degree flag from a phase sweep

.include ../spice/divider.spice

* supply and bias
Vdd vdd 0 {vdd}
Xbias vdd 0 ib_rest ib_rest ib_rest ib_rest ib_rest ib_rest
+ ib_div ib_rest ib_rest ib_fll ib_rest vswing vpre_low vpre_mid vpre_high bias
* unused bias outputs into 0.7 V, a receiver's diode level
Vreceivers ib_rest 0 0.7

* oscillator at the tap buffer's level: 1.6 V common mode, 0.5 V differential peak, 200 ohm
Vosc_p osc_p 0 sin(1.6 0.25 4g 0 0 0)
Vosc_n osc_n 0 sin(1.6 0.25 4g 0 0 180)
Rosc_p osc_p inp 200
Rosc_n osc_n inn 200
Vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
Xdiv vdd 0 inp inn ib_div rst div8 div16 div32 div64 divider
* logic clock loads
Cdiv8 div8 0 5f
Cdiv64 div64 0 10f

* reference: 125 MHz through 50 ohm with 0.3 ns edges and 0.5 pF of pad
* each rising edge sits E degrees before its div32 rise (python3 -m cobquad.pfd_bench --stimulus)
* once the probe has set ref_delay for this corner's divider and buffer
.param ref_delay=2.6900n
Vref ref_src 0 pwl(
+ 0.0000n 0 2.5167n 0 2.8167n {vdd} 6.5167n {vdd}
+ 6.8167n 0 12.5167n 0 12.8167n {vdd} 16.5167n {vdd}
+ 16.8167n 0 20.2722n 0 20.5722n {vdd} 24.2722n {vdd}
+ 24.5722n 0 28.1833n 0 28.4833n {vdd} 32.1833n {vdd}
+ 32.4833n 0 36.0944n 0 36.3944n {vdd} 40.0944n {vdd}
+ 40.3944n 0 44.0056n 0 44.3056n {vdd} 48.0056n {vdd}
+ 48.3056n 0 51.7611n 0 52.0611n {vdd} 55.7611n {vdd}
+ 56.0611n 0 57.9389n 0 58.2389n {vdd} 61.9389n {vdd}
+ 62.2389n 0 65.8500n 0 66.1500n {vdd} 69.8500n {vdd}
+ 70.1500n 0 73.7611n 0 74.0611n {vdd} 77.7611n {vdd}
+ 78.0611n 0 81.3833n 0 81.6833n {vdd} 85.3833n {vdd}
+ 85.6833n 0 87.8500n 0 88.1500n {vdd} 91.8500n {vdd}
+ 92.1500n 0 94.3167n 0 94.6167n {vdd} 98.3167n {vdd}
+ 98.6167n 0 101.9389n 0 102.2389n {vdd} 105.9389n {vdd}
+ 106.2389n 0 109.8500n 0 110.1500n {vdd} 113.8500n {vdd}
+ 114.1500n 0 117.7611n 0 118.0611n {vdd} 121.7611n {vdd}
+ 122.0611n 0 123.9389n 0 124.2389n {vdd} 127.9389n {vdd}
+ 128.2389n 0 131.6944n 0 131.9944n {vdd} 135.6944n {vdd}
+ 135.9944n 0 139.6056n 0 139.9056n {vdd} 143.6056n {vdd}
+ 143.9056n 0 147.5167n 0 147.8167n {vdd} 151.5167n {vdd}
+ 151.8167n 0 155.4278n 0 155.7278n {vdd} 159.4278n {vdd}
+ 159.7278n 0 163.1833n 0 163.4833n {vdd} 167.1833n {vdd}
+ 167.4833n 0 171.1833n 0 171.4833n {vdd} 175.1833n {vdd}
+ 175.4833n 0 179.3833n 0 179.6833n {vdd} 183.3833n {vdd}
+ 183.6833n 0 187.4722n 0 187.7722n {vdd} 191.4722n {vdd}
+ 191.7722n 0 195.5611n 0 195.8611n {vdd} 199.5611n {vdd}
+ 199.8611n 0 203.6500n 0 203.9500n {vdd} 207.6500n {vdd}
+ 207.9500n 0 211.7389n 0 212.0389n {vdd} 215.7389n {vdd}
+ 216.0389n 0 221.4056n 0 221.7056n {vdd} 225.4056n {vdd}
+ 225.7056n 0 229.8056n 0 230.1056n {vdd} 233.8056n {vdd}
+ 234.1056n 0 237.8944n 0 238.1944n {vdd} 241.8944n {vdd}
+ 242.1944n 0 247.8500n 0 248.1500n {vdd} 251.8500n {vdd}
+ 252.1500n 0 257.8056n 0 258.1056n {vdd} 261.8056n {vdd}
+ 262.1056n 0 265.8944n 0 266.1944n {vdd} 269.8944n {vdd}
+ 270.1944n 0 274.2944n 0 274.5944n {vdd} 278.2944n {vdd}
+ 278.5944n 0 283.9611n 0 284.2611n {vdd} 287.9611n {vdd}
+ 288.2611n 0 292.0500n 0 292.3500n {vdd} 296.0500n {vdd}
+ 296.3500n 0 300.1389n 0 300.4389n {vdd} 304.1389n {vdd}
+ 304.4389n 0 308.2278n 0 308.5278n {vdd} 312.2278n {vdd}
+ 312.5278n 0 316.3167n 0 316.6167n {vdd} 320.3167n {vdd}
+ 320.6167n 0 324.5167n 0 324.8167n {vdd} 328.5167n {vdd}
+ 328.8167n 0
+ ) td={ref_delay}
Rref ref_src ref_pad 50
Cpad ref_pad 0 0.5p
Xref vdd 0 ref_pad ref_ck ref_buf
* the pulser's input beside the PFD
Cpulser ref_ck 0 5f

* guard high for the first cycle puts the PFD on the right side, then clear
Vguard guard 0 pwl(0 {vdd} 7n {vdd} 7.1n 0)
Vclear clear 0 pwl(0 0 7.5n 0 7.6n {vdd} 8.4n {vdd} 8.5n 0)
Xpfd vdd 0 ref_ck div32 div16 0 guard clear up dn flag activity pfd_dz
Xcp vdd 0 up dn vdd ib_fll out fll_cp
* loop filter held at mid-window
Vout out 0 0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* probe: delay the reference so that cycle 0 meets its planned -120 deg
tran 10p 6.357n 0 20p
let half = v(vdd)[0] / 2
meas tran probe_div32_rise when v(div32)=$&half rise=1
meas tran probe_ref_rise when v(ref_ck)=$&half rise=1
let delay = 2.6900e-09 + probe_div32_rise - probe_ref_rise - (-2.6667e-09)
echo reference delay $&delay
alterparam ref_delay = $&delay
reset
* sweep, at most 20 ps a step: 40 ps moved the DN side's threshold by 0.7 to 1.5 deg, and
* 10 ps moves none by more than 0.7 deg (schematic, 0.5 deg sweeps at tt, 2026-12-20)
tran 10p 330.690n 0 20p
let charge = integ(i(Vout))
wrdata pfd_sweep.txt v(ref_ck) v(div32) v(flag) charge
.endc

.end
