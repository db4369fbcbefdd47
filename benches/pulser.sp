pulser: pump pulse width and lead from the sampling edge, and no enable while the sampler tracks

.include ../spice/bias.spice
.include ../spice/ref_buf.spice
.include ../spice/pulser.spice
.include ../spice/sspd.spice

Vdd vdd 0 {vdd}

* bias cell: the pulser's and detector's branches to their cells, the rest into diodes
Xbias vdd 0 ib_vco_i ib_vco_q ib_phase_i ib_phase_q ib_tap_i ib_tap_q
+ ib_div ib_sspd ib_pulser ib_fll ib_qed vswing vpre_low vpre_mid vpre_high bias
XR_ib_vco_i ib_vco_i ib_vco_i 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR_ib_vco_q ib_vco_q ib_vco_q 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR_ib_phase_i ib_phase_i ib_phase_i 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR_ib_phase_q ib_phase_q ib_phase_q 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR_ib_tap_i ib_tap_i ib_tap_i 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR_ib_tap_q ib_tap_q ib_tap_q 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR_ib_div ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR_ib_fll ib_fll ib_fll 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR_ib_qed ib_qed ib_qed 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* reference through 50 ohm and the pad, 0.3 ns edges
Vsource source 0 pulse(0 {vdd} 2n 0.3n 0.3n 3.7n 8n)
Rsource source pad 50
Cpad pad 0 0.5p
Xref vdd 0 pad ref_ck ref_buf
Cw_ref_ck ref_ck 0 15f

* pulser into the detector it drives; the tap held at its common mode, middle gain code
Xdut vdd 0 ref_ck ib_pulser sample sample_b pump_en pulser
Cw_sample sample 0 5f
Cw_sample_b sample_b 0 5f
Cw_pump_en pump_en 0 5f
Vtap tap 0 {vdd-0.2}
Vgain1 gain1 0 {vdd}
Xsspd vdd 0 tap tap sample sample_b pump_en 0 gain1 vdd ib_sspd out sspd
Vout out 0 {vdd/2}

.control
set num_threads=1
tran 5p 50n
* fifth reference cycle, after the bias and the ramps have settled
meas tran edge when v(sample)={vdd/2} fall=5
meas tran start when v(pump_en)={vdd/2} rise=5
meas tran stop when v(pump_en)={vdd/2} fall=5
meas tran tracking when v(sample)={vdd/2} rise=5
let pulse_width_ps = 1e12*(stop - start)
let pulse_lead_ps = 1e12*(start - edge)
let pulse_end_to_tracking_ps = 1e12*(tracking - stop)
* the enable from after the pulse (it ends by 37.5 ns at every point of the range),
* through the reference's fall at 38.15 ns and the ramps' recharge, to before the
* next sampling edge
meas tran enable_after_v max v(pump_en) from=37.8n to=42.2n
let enable_after_mv = 1e3*enable_after_v
echo "pulse_width_ps = $&pulse_width_ps"
echo "pulse_lead_ps = $&pulse_lead_ps"
echo "pulse_end_to_tracking_ps = $&pulse_end_to_tracking_ps"
echo "enable_after_mv = $&enable_after_mv"
.endc
.end
