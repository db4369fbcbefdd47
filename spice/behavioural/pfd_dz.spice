* Behavioural dead-zone PFD, same ports as the transistor pfd_dz

.subckt pfd_dz vdd vss ref div div16 bypass guard clear up dn flag activity
+ params: resetdelay=300p dnlate=150p

* inputs
Ain [ref div div16 bypass guard clear] [ref_d div_d div16_d bypass_d guard_d clear_d] slicer
.model slicer adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
Aone one_d pullup
.model pullup d_pullup
Azero zero_d pulldown
.model pulldown d_pulldown

* tri-state PFD with delayed reset
Aup one_d ref_d NULL reset_d up_raw up_raw_n flop
Adn one_d div_d NULL reset_d dn_raw dn_raw_n flop
.model flop d_dff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=1p fall_delay=1p ic=0)
Aboth [up_raw dn_raw] both_d and2
Akill [guard_d passed_d] kill_d and2
Areset [both_d kill_d] reset_d or_reset
.model or_reset d_or(rise_delay={resetdelay} fall_delay=50p)

* one-sided pulses
Aup_only [up_raw dn_raw_n] up_only and2
Adn_only [dn_raw up_raw_n] dn_only and2
.model and2 d_and(rise_delay=1p fall_delay=1p)
.model or2 d_or(rise_delay=1p fall_delay=1p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)

* dead-zone gates: UP at the div16 edge before the fall, DN after the fall
Adiv_n div_d div_n invert
Aup_window [up_only div_d] up_window and2
Aopen_up up_window div16_d NULL NULL open_up NULL flop
Afall div_n div_fall late
.model late d_buffer(rise_delay={dnlate} fall_delay={dnlate})
Aopen_dn dn_only div_fall NULL NULL open_dn NULL flop
Aup_pass [up_raw open_up] up_pass and2
Adn_pass [dn_raw open_dn] dn_pass and2
Apassed [up_pass dn_pass] passed_d or2

* bypass
Abypass_n bypass_d bypass_n invert
Aup_a [up_raw bypass_d] up_a and2
Aup_b [up_pass bypass_n] up_b and2
Aup_out [up_a up_b] up_d or2
Adn_a [dn_raw bypass_d] dn_a and2
Adn_b [dn_pass bypass_n] dn_b and2
Adn_out [dn_a dn_b] dn_d or2

* 90-degree flag on div16 falling edges
Adiv16_n div16_d div16_n invert
Aflag_up_new [up_only div_n] flag_up_new and2
Aflag_up_old [flag_up div_d] flag_up_old and2
Aflag_up_d [flag_up_new flag_up_old] flag_up_next or2
Aflag_up flag_up_next div16_n NULL NULL flag_up NULL flop
Aflag_dn_new [dn_only div_d] flag_dn_new and2
Aflag_dn_old [flag_dn div_n] flag_dn_old and2
Aflag_dn_d [flag_dn_new flag_dn_old] flag_dn_next or2
Aflag_dn flag_dn_next div16_n NULL NULL flag_dn NULL flop
Aflag [flag_up flag_dn] flag_d or2

* activity latch
Aactivity zero_d zero_d kill_d clear_d activity_d NULL flop

* outputs
Aout [up_d dn_d flag_d activity_d] [up dn flag activity] driver
.model driver dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)

.ends pfd_dz
