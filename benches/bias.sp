bias currents, levels and start-up from a supply ramp

.include ../spice/bias.spice

* receiver: a diode-connected nfet as in the blocks, plus its wire
.subckt receiver pin vss
XMd pin pin vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Cw pin vss 20f
.ends receiver

* settled copy on a steady supply
Vdd vdd 0 {vdd}
Xdut vdd 0 vco_i vco_q phase_i phase_q tap_i tap_q
+ div sspd pulser fll qed vswing vpre_low vpre_mid vpre_high bias
Vs_vco_i vco_i d_vco_i 0
Xr_vco_i d_vco_i 0 receiver
Vs_vco_q vco_q d_vco_q 0
Xr_vco_q d_vco_q 0 receiver
Vs_phase_i phase_i d_phase_i 0
Xr_phase_i d_phase_i 0 receiver
Vs_phase_q phase_q d_phase_q 0
Xr_phase_q d_phase_q 0 receiver
Vs_tap_i tap_i d_tap_i 0
Xr_tap_i d_tap_i 0 receiver
Vs_tap_q tap_q d_tap_q 0
Xr_tap_q d_tap_q 0 receiver
Vs_div div d_div 0
Xr_div d_div 0 receiver
Vs_sspd sspd d_sspd 0
Xr_sspd d_sspd 0 receiver
Vs_pulser pulser d_pulser 0
Xr_pulser d_pulser 0 receiver
Vs_fll fll d_fll 0
Xr_fll d_fll 0 receiver
Vs_qed qed d_qed 0
Xr_qed d_qed 0 receiver

* compliance copy: ib_qed held by a swept source
Vdd_c vdd_c 0 {vdd}
Xcomp vdd_c 0 c_vco_i c_vco_q c_phase_i c_phase_q c_tap_i c_tap_q
+ c_div c_sspd c_pulser c_fll c_pin c_swing c_low c_mid c_high bias
Xrc_vco_i c_vco_i 0 receiver
Xrc_vco_q c_vco_q 0 receiver
Xrc_phase_i c_phase_i 0 receiver
Xrc_phase_q c_phase_q 0 receiver
Xrc_tap_i c_tap_i 0 receiver
Xrc_tap_q c_tap_q 0 receiver
Xrc_div c_div 0 receiver
Xrc_sspd c_sspd 0 receiver
Xrc_pulser c_pulser 0 receiver
Xrc_fll c_fll 0 receiver
Vpin c_pin 0 0.8

* start-up copy on a 10 us supply ramp
Vdd_r vdd_r 0 pwl(0 0 10u {vdd})
Xramp vdd_r 0 r_vco_i r_vco_q r_phase_i r_phase_q r_tap_i r_tap_q
+ r_div r_sspd r_pulser r_fll r_qed r_swing r_low r_mid r_high bias
Vsr_vco_i r_vco_i dr_vco_i 0
Xrr_vco_i dr_vco_i 0 receiver
Vsr_vco_q r_vco_q dr_vco_q 0
Xrr_vco_q dr_vco_q 0 receiver
Vsr_phase_i r_phase_i dr_phase_i 0
Xrr_phase_i dr_phase_i 0 receiver
Vsr_phase_q r_phase_q dr_phase_q 0
Xrr_phase_q dr_phase_q 0 receiver
Vsr_tap_i r_tap_i dr_tap_i 0
Xrr_tap_i dr_tap_i 0 receiver
Vsr_tap_q r_tap_q dr_tap_q 0
Xrr_tap_q dr_tap_q 0 receiver
Vsr_div r_div dr_div 0
Xrr_div dr_div 0 receiver
Vsr_sspd r_sspd dr_sspd 0
Xrr_sspd dr_sspd 0 receiver
Vsr_pulser r_pulser dr_pulser 0
Xrr_pulser dr_pulser 0 receiver
Vsr_fll r_fll dr_fll 0
Xrr_fll dr_fll 0 receiver
Vsr_qed r_qed dr_qed 0
Xrr_qed dr_qed 0 receiver

.control
set num_threads=1

* settled currents and levels
op
let ib_vco_i_ua = 1e6*i(Vs_vco_i)
let ib_vco_q_ua = 1e6*i(Vs_vco_q)
let ib_phase_i_ua = 1e6*i(Vs_phase_i)
let ib_phase_q_ua = 1e6*i(Vs_phase_q)
let ib_tap_i_ua = 1e6*i(Vs_tap_i)
let ib_tap_q_ua = 1e6*i(Vs_tap_q)
let ib_div_ua = 1e6*i(Vs_div)
let ib_sspd_ua = 1e6*i(Vs_sspd)
let ib_pulser_ua = 1e6*i(Vs_pulser)
let ib_fll_ua = 1e6*i(Vs_fll)
let ib_qed_ua = 1e6*i(Vs_qed)
let vswing_v = v(vswing)
let vpre_low_v = v(vpre_low)
let vpre_mid_v = v(vpre_mid)
let vpre_high_v = v(vpre_high)
let idd_ua = -1e6*i(Vdd)
echo "ib_vco_i_ua = $&ib_vco_i_ua"
echo "ib_vco_q_ua = $&ib_vco_q_ua"
echo "ib_phase_i_ua = $&ib_phase_i_ua"
echo "ib_phase_q_ua = $&ib_phase_q_ua"
echo "ib_tap_i_ua = $&ib_tap_i_ua"
echo "ib_tap_q_ua = $&ib_tap_q_ua"
echo "ib_div_ua = $&ib_div_ua"
echo "ib_sspd_ua = $&ib_sspd_ua"
echo "ib_pulser_ua = $&ib_pulser_ua"
echo "ib_fll_ua = $&ib_fll_ua"
echo "ib_qed_ua = $&ib_qed_ua"
echo "vswing_v = $&vswing_v"
echo "vpre_low_v = $&vpre_low_v"
echo "vpre_mid_v = $&vpre_mid_v"
echo "vpre_high_v = $&vpre_high_v"
echo "idd_ua = $&idd_ua"
* keep the settled values past the next analyses
set settled_vco_i = $&ib_vco_i_ua
set settled_vco_q = $&ib_vco_q_ua
set settled_phase_i = $&ib_phase_i_ua
set settled_phase_q = $&ib_phase_q_ua
set settled_tap_i = $&ib_tap_i_ua
set settled_tap_q = $&ib_tap_q_ua
set settled_div = $&ib_div_ua
set settled_sspd = $&ib_sspd_ua
set settled_pulser = $&ib_pulser_ua
set settled_fll = $&ib_fll_ua
set settled_qed = $&ib_qed_ua

* pin compliance, 0.4 to 1.3 V
dc Vpin 0.4 1.3 0.05
let ipin = 1e6*i(Vpin)
let ib_pin_04_ua = ipin[0]
let ib_pin_13_ua = ipin[length(ipin)-1]
let ib_hold_pct = 100*(vecmax(ipin)-vecmin(ipin))/mean(ipin)
echo "ib_pin_04_ua = $&ib_pin_04_ua"
echo "ib_pin_13_ua = $&ib_pin_13_ua"
echo "ib_hold_pct = $&ib_hold_pct"

* start-up from the ramp
tran 20n 40u 0 20n
let worst = 0
let iend = i(Vsr_vco_i)
let dev = abs(1e6*iend[length(iend)-1]/$settled_vco_i - 1)
if dev > worst
  let worst = dev
end
let iend = i(Vsr_vco_q)
let dev = abs(1e6*iend[length(iend)-1]/$settled_vco_q - 1)
if dev > worst
  let worst = dev
end
let iend = i(Vsr_phase_i)
let dev = abs(1e6*iend[length(iend)-1]/$settled_phase_i - 1)
if dev > worst
  let worst = dev
end
let iend = i(Vsr_phase_q)
let dev = abs(1e6*iend[length(iend)-1]/$settled_phase_q - 1)
if dev > worst
  let worst = dev
end
let iend = i(Vsr_tap_i)
let dev = abs(1e6*iend[length(iend)-1]/$settled_tap_i - 1)
if dev > worst
  let worst = dev
end
let iend = i(Vsr_tap_q)
let dev = abs(1e6*iend[length(iend)-1]/$settled_tap_q - 1)
if dev > worst
  let worst = dev
end
let iend = i(Vsr_div)
let dev = abs(1e6*iend[length(iend)-1]/$settled_div - 1)
if dev > worst
  let worst = dev
end
let iend = i(Vsr_sspd)
let dev = abs(1e6*iend[length(iend)-1]/$settled_sspd - 1)
if dev > worst
  let worst = dev
end
let iend = i(Vsr_pulser)
let dev = abs(1e6*iend[length(iend)-1]/$settled_pulser - 1)
if dev > worst
  let worst = dev
end
let iend = i(Vsr_fll)
let dev = abs(1e6*iend[length(iend)-1]/$settled_fll - 1)
if dev > worst
  let worst = dev
end
let iend = i(Vsr_qed)
let dev = abs(1e6*iend[length(iend)-1]/$settled_qed - 1)
if dev > worst
  let worst = dev
end
* start-up timed at 90% of the settled current: a fixed 22.5 uA is never
* reached at ss and -40 C
let startup_level = 0.9e-6*$settled_vco_i
meas tran startup_s when i(Vsr_vco_i)=$&startup_level cross=last
let startup_us = 1e6*startup_s
let startup_worst_pct = 100*worst
let startup_ok = 0
if worst < 0.1
  let startup_ok = 1
end
echo "startup_us = $&startup_us"
echo "startup_worst_pct = $&startup_worst_pct"
echo "startup_ok = $&startup_ok"
.endc

.end
