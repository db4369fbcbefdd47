vco tuning curves, swing and gain of every band

.include ../spice/qvco.spice
.include serializer_load.spice
.param vdd=1.8
.param bit0=0 bit1=0 bit2=0 bit3=0
.param kick_q=0.3125n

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

* oscillator, trim at code 16
Xvco vdd 0 vtune b0 b1 b2 b3 t0 t1 t2 t3 t4 ib_i ib_q ip in qp qn qvco
Vb0 b0 0 {vdd*bit0}
Vb1 b1 0 {vdd*bit1}
Vb2 b2 0 {vdd*bit2}
Vb3 b3 0 {vdd*bit3}
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 {vdd}

* vtune staircase 0.3, 0.6, 0.9, 1.2, 1.5 V, 5 ns a step after an 8 ns start
Vtune vtune 0 pwl(0 0.3 8n 0.3 8.2n 0.6 13n 0.6 13.2n 0.9 18n 0.9 18.2n 1.2
+ 23n 1.2 23.2n 1.5 28n 1.5)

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
* starts the wanted mode (Q lagging I); the mode runs also kick Q first
Ikick_i in ip pulse(0 8m 0.25n 20p 20p 40p 1)
Ikick_q qn qp pulse(0 8m {kick_q} 20p 20p 40p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* tuning curve of each band
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code = $band
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  reset
  tran 5p 28n 0 5p
  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  let itune = i(Vtune)
  let outi = v(clk_i_p) - v(clk_i_n)
  let outq = v(clk_q_p) - v(clk_q_n)
  let tapi = v(tap_i_p) - v(tap_i_n)
  wrdata band_$band vi vq v(vtune) itune outi outq tapi
  destroy all
end

* quadrature mode from two opposite kicks, band 8 at 0.9 V: run 0 kicks Q a
* quarter period before I, run 1 a quarter period after
alterparam bit0 = 0
alterparam bit1 = 0
alterparam bit2 = 0
alterparam bit3 = 1
foreach kick 0 1
  let delay = 0.1875n + 0.125n*$kick
  alterparam kick_q = $&delay
  reset
  alter @Vtune[pwl] = [ 0 0.9 1n 0.9 ]
  tran 5p 40n 0 5p
  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  wrdata mode_$kick vi vq
  destroy all
end
.endc

.end
