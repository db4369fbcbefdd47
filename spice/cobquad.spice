* cobquad top: quadrature oscillator, buffers, divider, sampling and frequency loops

.subckt cobquad vdd vss ref clk_i_p clk_i_n clk_q_p clk_q_n
+ b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 t6 t7 gain0 gain1 hold_low hold_mid hold_high
+ fll_en sample_en bypass guard clear swap div_reset
+ ref_ck div64 flag activity qed_out

* bias
Xbias vdd vss ib_vco_i ib_vco_q ib_phase_i ib_phase_q ib_tap_i ib_tap_q
+ ib_div ib_sspd ib_pulser ib_fll ib_qed vswing vpre_low vpre_mid vpre_high bias

* oscillator
Xvco vdd vss vtune b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 t6 t7 ib_vco_i ib_vco_q ip in qp qn qvco

* output and tap buffers
Xphase_i vdd vss ip in clk_i_p clk_i_n ib_phase_i vswing phase_buf
Xphase_q vdd vss qp qn clk_q_p clk_q_n ib_phase_q vswing phase_buf
Xtap_i vdd vss ip in tap_i_p tap_i_n ib_tap_i vswing tap_buf
Xtap_q vdd vss qp qn tap_q_p tap_q_n ib_tap_q vswing tap_buf

* divider
Xdivider vdd vss tap_q_p tap_q_n ib_div div_reset div8 div16 div32 div64 divider

* reference path and sampling loop
Xref vdd vss ref ref_ck ref_buf
Xpulser vdd vss ref_ck ib_pulser sample sample_b pump_en pulser
Xsspd vdd vss tap_i_p tap_i_n sample sample_b pump_en gain0 gain1 sample_en ib_sspd vc sspd

* frequency loop
* the oscillator's gain is negative, so UP (reference leading) sinks from vc
Xpfd vdd vss ref_ck div32 div16 bypass guard clear up dn flag activity pfd_dz
Xfll vdd vss dn up fll_en ib_fll vc fll_cp

* filter
Xlpf vdd vss vc vtune hold_low hold_mid hold_high vpre_low vpre_mid vpre_high lpf

* quadrature detector
Xqed vdd vss clk_i_p clk_i_n clk_q_p clk_q_n swap ib_qed qed_out qed

* wire loads between blocks
Cw_ip ip vss 8f
Cw_in in vss 8f
Cw_qp qp vss 8f
Cw_qn qn vss 8f
Cw_tap_i_p tap_i_p vss 10f
Cw_tap_i_n tap_i_n vss 10f
Cw_tap_q_p tap_q_p vss 10f
Cw_tap_q_n tap_q_n vss 10f
Cw_ref_ck ref_ck vss 15f
Cw_div16 div16 vss 8f
Cw_div32 div32 vss 10f
Cw_div64 div64 vss 15f
Cw_vc vc vss 10f
Cw_vtune vtune vss 15f
Cw_up up vss 5f
Cw_dn dn vss 5f
Cw_sample sample vss 5f
Cw_sample_b sample_b vss 5f
Cw_pump_en pump_en vss 5f
Cw_vswing vswing vss 20f

.ends cobquad
