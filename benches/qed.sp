qed averaged output, offset and decisions, Q 85 to 95 deg behind I, both swap states

.include ../spice/bias.spice
.include ../spice/qed.spice
.param lag=90 swapped=0

Vdd vdd 0 {vdd}

* bias cell: ib_qed to the detector, the rest into receivers' diodes
Xbias vdd 0 ib_vco_i ib_vco_q ib_phase_i ib_phase_q ib_tap_i ib_tap_q
+ ib_div ib_sspd ib_pulser ib_fll ib_qed vswing vpre_low vpre_mid vpre_high bias
XR_ib_vco_i ib_vco_i ib_vco_i 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR_ib_vco_q ib_vco_q ib_vco_q 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR_ib_phase_i ib_phase_i ib_phase_i 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR_ib_phase_q ib_phase_q ib_phase_q 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR_ib_tap_i ib_tap_i ib_tap_i 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR_ib_tap_q ib_tap_q ib_tap_q 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR_ib_div ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR_ib_sspd ib_sspd ib_sspd 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR_ib_pulser ib_pulser ib_pulser 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR_ib_fll ib_fll ib_fll 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* CML lines as the phase buffers drive them (iq bench, ss): 1.48 V, 0.275 V a side
* at 4 GHz and the clipped halves' second harmonic, 0.064 V, through 220 ohm.
* Keep the harmonic: it is common mode on each pair, and sine lines without it
* put each pass several degrees from where the buffers' lines do
.subckt line out phase=0
Vs fundamental 0 sin(1.48 0.275 4G 0 0 {phase})
Vh source fundamental sin(0 0.064 8G 0 0 {2*phase+139})
Rs source out 220
Cw out 0 20f
.ends line
Xip ip line phase=0
Xin in line phase=180
Xqp qp line phase={-lag}
Xqn qn line phase={180-lag}

* swap from a logic driver
Vswap swap_source 0 {swapped*vdd}
Rswap swap_source swap 1k

* detector on its own supply, for its current
Vdd_qed vdd_qed 0 {vdd}
Xdut vdd_qed 0 ip in qp qn swap ib_qed out qed

* logic load on out
XPload load out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNload load out 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
Cwout out 0 5f

.control
set num_threads=1
* one detector, so a mismatch sample keeps its offsets through all six cases

* Q 85 deg behind I, swap 0
alterparam lag = 85
alterparam swapped = 0
reset
tran 5p 80n 0 5p
let difference = v(xdut.average_p) - v(xdut.average_n)
meas tran average avg difference from=60n to=80n
set avg_85_swap0 = $&average
let vo = v(out)
let supply = v(vdd)
let last = length(supply)-1
set decision_85_swap0 = 0
if vo[last] > supply[last]/2
  set decision_85_swap0 = 1
end
destroy all

* Q 90 deg behind I, swap 0
alterparam lag = 90
alterparam swapped = 0
reset
tran 5p 80n 0 5p
let difference = v(xdut.average_p) - v(xdut.average_n)
meas tran average avg difference from=60n to=80n
set avg_90_swap0 = $&average
let vo = v(out)
let supply = v(vdd)
let last = length(supply)-1
set decision_90_swap0 = 0
if vo[last] > supply[last]/2
  set decision_90_swap0 = 1
end
meas tran crossing when v(ip)=1.48 rise=200
let crossing_ps = 1e12*crossing - 49000
set cross_ip_swap0 = $&crossing_ps
meas tran crossing when v(in)=1.48 rise=200
let crossing_ps = 1e12*crossing - 49000
set cross_in_swap0 = $&crossing_ps
meas tran crossing when v(qp)=1.48 rise=200
let crossing_ps = 1e12*crossing - 49000
set cross_qp_swap0 = $&crossing_ps
meas tran crossing when v(qn)=1.48 rise=200
let crossing_ps = 1e12*crossing - 49000
set cross_qn_swap0 = $&crossing_ps
meas tran idd_a avg i(Vdd_qed) from=60n to=80n
set idd_a = $&idd_a
destroy all

* Q 95 deg behind I, swap 0
alterparam lag = 95
alterparam swapped = 0
reset
tran 5p 80n 0 5p
let difference = v(xdut.average_p) - v(xdut.average_n)
meas tran average avg difference from=60n to=80n
set avg_95_swap0 = $&average
let vo = v(out)
let supply = v(vdd)
let last = length(supply)-1
set decision_95_swap0 = 0
if vo[last] > supply[last]/2
  set decision_95_swap0 = 1
end
destroy all

* Q 85 deg behind I, swap 1
alterparam lag = 85
alterparam swapped = 1
reset
tran 5p 80n 0 5p
let difference = v(xdut.average_p) - v(xdut.average_n)
meas tran average avg difference from=60n to=80n
set avg_85_swap1 = $&average
let vo = v(out)
let supply = v(vdd)
let last = length(supply)-1
set decision_85_swap1 = 0
if vo[last] > supply[last]/2
  set decision_85_swap1 = 1
end
destroy all

* Q 90 deg behind I, swap 1
alterparam lag = 90
alterparam swapped = 1
reset
tran 5p 80n 0 5p
let difference = v(xdut.average_p) - v(xdut.average_n)
meas tran average avg difference from=60n to=80n
set avg_90_swap1 = $&average
let vo = v(out)
let supply = v(vdd)
let last = length(supply)-1
set decision_90_swap1 = 0
if vo[last] > supply[last]/2
  set decision_90_swap1 = 1
end
meas tran crossing when v(ip)=1.48 rise=200
let crossing_ps = 1e12*crossing - 49000
set cross_ip_swap1 = $&crossing_ps
meas tran crossing when v(in)=1.48 rise=200
let crossing_ps = 1e12*crossing - 49000
set cross_in_swap1 = $&crossing_ps
meas tran crossing when v(qp)=1.48 rise=200
let crossing_ps = 1e12*crossing - 49000
set cross_qp_swap1 = $&crossing_ps
meas tran crossing when v(qn)=1.48 rise=200
let crossing_ps = 1e12*crossing - 49000
set cross_qn_swap1 = $&crossing_ps
destroy all

* Q 95 deg behind I, swap 1
alterparam lag = 95
alterparam swapped = 1
reset
tran 5p 80n 0 5p
let difference = v(xdut.average_p) - v(xdut.average_n)
meas tran average avg difference from=60n to=80n
set avg_95_swap1 = $&average
let vo = v(out)
let supply = v(vdd)
let last = length(supply)-1
set decision_95_swap1 = 0
if vo[last] > supply[last]/2
  set decision_95_swap1 = 1
end
destroy all

* averaged outputs, mV
let avg_85_swap0_mv = 1e3*$avg_85_swap0
echo "avg_85_swap0_mv = $&avg_85_swap0_mv"
let avg_90_swap0_mv = 1e3*$avg_90_swap0
echo "avg_90_swap0_mv = $&avg_90_swap0_mv"
let avg_95_swap0_mv = 1e3*$avg_95_swap0
echo "avg_95_swap0_mv = $&avg_95_swap0_mv"
let avg_85_swap1_mv = 1e3*$avg_85_swap1
echo "avg_85_swap1_mv = $&avg_85_swap1_mv"
let avg_90_swap1_mv = 1e3*$avg_90_swap1
echo "avg_90_swap1_mv = $&avg_90_swap1_mv"
let avg_95_swap1_mv = 1e3*$avg_95_swap1
echo "avg_95_swap1_mv = $&avg_95_swap1_mv"

* zero crossing from a line fit through 85, 90 and 95 deg
let slope = (avg_95_swap0_mv - avg_85_swap0_mv)/10
let offset_swap0_deg = -(avg_85_swap0_mv + avg_90_swap0_mv + avg_95_swap0_mv)/(3*slope)
echo "offset_swap0_deg = $&offset_swap0_deg"
let slope = (avg_95_swap1_mv - avg_85_swap1_mv)/10
let offset_swap1_deg = -(avg_85_swap1_mv + avg_90_swap1_mv + avg_95_swap1_mv)/(3*slope)
echo "offset_swap1_deg = $&offset_swap1_deg"
let offset_mean_deg = (offset_swap0_deg + offset_swap1_deg)/2
echo "offset_mean_deg = $&offset_mean_deg"

* comparator decisions
echo "decision_85_swap0 = $decision_85_swap0"
echo "decision_95_swap0 = $decision_95_swap0"
echo "decision_85_swap1 = $decision_85_swap1"
echo "decision_95_swap1 = $decision_95_swap1"

* line loading in each swap state
let load_shift_ps = 0
let shift = abs($cross_ip_swap1 - $cross_ip_swap0)
if shift > load_shift_ps
  let load_shift_ps = shift
end
let shift = abs($cross_in_swap1 - $cross_in_swap0)
if shift > load_shift_ps
  let load_shift_ps = shift
end
let shift = abs($cross_qp_swap1 - $cross_qp_swap0)
if shift > load_shift_ps
  let load_shift_ps = shift
end
let shift = abs($cross_qn_swap1 - $cross_qn_swap0)
if shift > load_shift_ps
  let load_shift_ps = shift
end
echo "load_shift_ps = $&load_shift_ps"

* supply current with the 25 uA reference
let idd_ua = 25 - 1e6*$idd_a
echo "idd_ua = $&idd_ua"
.endc

.end
