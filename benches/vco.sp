vco tuning curves, swing, gain and tuning step response of every band

.include ../spice/qvco.spice
.include serializer_load.spice
.param vdd=1.8
.param bit1=0 bit2=0 bit3=0
.param kick_q=0.3125n

* Staircase timing: the first level, each later level, and the odd band's
* first level after bit 0 switches on. The varactor gates settle with about
* 0.6 ns, and with every time here doubled (step_scale=2) no band's level
* moved by more than 0.5 MHz at tt.
.param step_scale=1
.param first={10n*step_scale} hold={4n*step_scale} switch={5n*step_scale}
.param bit0_on={first+5*hold} down={bit0_on+switch} pair_end={down+5*hold}
.csparam pair_end={pair_end}

* unused bias outputs end in a diode as in their blocks
.subckt receiver pin vss
XMd pin pin vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Cw pin vss 20f
.ends receiver

* sampler input: transmission gates on, 20 fF hold capacitors, as in sspd
.subckt sampler_load inp inn vdd vss
XMnp hp vdd inp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpp hp vss inp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMnn hn vdd inn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpn hn vss inn vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCp hp vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCn hn vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
Cwp inp vss 20f
Cwn inn vss 20f
.ends sampler_load

* supply and bias
Vdd vdd 0 {vdd}
Xbias vdd 0 ib_i ib_q ib_phase_i ib_phase_q ib_tap_i ib_tap_q
+ ib_div ib_sspd ib_pulser ib_fll ib_qed vswing vpre_low vpre_mid vpre_high bias
Xr_sspd ib_sspd 0 receiver
Xr_pulser ib_pulser 0 receiver
Xr_fll ib_fll 0 receiver
Xr_qed ib_qed 0 receiver

* oscillator, trim at code 128
Xvco vdd 0 vtune b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 t6 t7 ib_i ib_q ip in qp qn qvco
Vb1 b1 0 {vdd*bit1}
Vb2 b2 0 {vdd*bit2}
Vb3 b3 0 {vdd*bit3}
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0
Vt6 t6 0 0
Vt7 t7 0 {vdd}

* Each run tunes an even band up the staircase 0.3, 0.6, 0.9, 1.0, 1.2,
* 1.5 V, then switches bit 0 on and tunes the next band back down. A bank
* bit settles within 3 ns when it switches on, but its plates take tens of ns
* to rise when it switches off, so no run switches one off. The step from 0.9
* to 1.0 V in band 8 gives the tuning step response.
Vb0 b0 0 pwl(0 0 {bit0_on} 0 {bit0_on+50p} {vdd})
Vtune vtune 0 pwl(0 0.3 {first} 0.3 {first+0.2n} 0.6
+ {first+hold} 0.6 {first+hold+0.2n} 0.9
+ {first+2*hold} 0.9 {first+2*hold+0.2n} 1.0
+ {first+3*hold} 1.0 {first+3*hold+0.2n} 1.2
+ {first+4*hold} 1.2 {first+4*hold+0.2n} 1.5
+ {down} 1.5 {down+0.2n} 1.2
+ {down+hold} 1.2 {down+hold+0.2n} 1.0
+ {down+2*hold} 1.0 {down+2*hold+0.2n} 0.9
+ {down+3*hold} 0.9 {down+3*hold+0.2n} 0.6
+ {down+4*hold} 0.6 {down+4*hold+0.2n} 0.3
+ {pair_end} 0.3)

* outputs: a phase buffer on each tank into its serializer input pair
Xphase_i vdd 0 ip in clk_i_p clk_i_n ib_phase_i vswing phase_buf
Xphase_q vdd 0 qp qn clk_q_p clk_q_n ib_phase_q vswing phase_buf
Xload_i clk_i_p clk_i_n vdd 0 serializer_load
Xload_q clk_q_p clk_q_n vdd 0 serializer_load

* taps: I into a sampler held tracking (its heaviest load), Q into the divider
Xtap_i vdd 0 ip in tap_i_p tap_i_n ib_tap_i vswing tap_buf
Xtap_q vdd 0 qp qn tap_q_p tap_q_n ib_tap_q vswing tap_buf
Xsampler tap_i_p tap_i_n vdd 0 sampler_load
Xdiv vdd 0 tap_q_p tap_q_n div_p div_n ib_div cml_div2
* divider output wire to the level converter
Cdiv_p div_p 0 10f
Cdiv_n div_n 0 10f

* start kicks of about 0.3 V: I first, then Q a quarter period later, which
* starts the wanted mode (Q lagging I); the mode run kicks Q first
Ikick_i in ip pulse(0 8m 0.25n 20p 20p 40p 1)
Ikick_q qn qp pulse(0 8m {kick_q} 20p 20p 40p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* tuning curves, bands 2k and 2k+1 in run k
foreach pair 0 1 2 3 4 5 6 7
  let code = $pair
  let b1 = code - 2*floor(code/2)
  let b2 = floor(code/2) - 2*floor(code/4)
  let b3 = floor(code/4)
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  reset
  tran 5p $&pair_end 0 5p
  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  let itune = i(Vtune)
  let outi = v(clk_i_p) - v(clk_i_n)
  let outq = v(clk_q_p) - v(clk_q_n)
  let tapi = v(tap_i_p) - v(tap_i_n)
  wrdata pair_$pair vi vq v(vtune) v(b0) itune outi outq tapi
  destroy all
end

* quadrature mode with Q kicked a quarter period before I, band 8 at 0.9 V:
* it must pull over to Q lagging I, which took about 30 ns at tt
alterparam bit1 = 0
alterparam bit2 = 0
alterparam bit3 = 1
alterparam kick_q = 0.1875n
reset
alter @Vb0[pwl] = [ 0 0 1 0 ]
alter @Vtune[pwl] = [ 0 0.9 1n 0.9 ]
tran 5p 45n 0 5p
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
wrdata mode vi vq
destroy all
.endc

.end
