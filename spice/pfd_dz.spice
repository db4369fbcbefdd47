* Dead-zone PFD with bypass, 90-degree flag, guard and activity latch

.subckt pfd_dz vdd vss ref div div16 bypass guard clear up dn flag activity

* tri-state PFD
Xup_ff ref vdd rst_b vss vss vdd vdd pfd_up sky130_fd_sc_hd__dfrtp_1
* smallest flop: it drives only four gate inputs
Xdn_ff div vdd rst_b vss vss vdd vdd pfd_dn sky130_fd_sc_hd__dfrtp_1
* same flop as UP so both edges see equal delay

* reset request: both high, or a guarded pass
Xreset_gate pfd_up pfd_dn guard_pass vss vss vdd vdd reset_request_b sky130_fd_sc_hd__a21oi_1
* one gate so the guarded reset adds no delay
Xreset_delay reset_request_b vss vss vdd vdd rst_b sky130_fd_sc_hd__dlygate4sd3_1
* 0.36 ns at tt stretches the reset past the flop's least pulse width

* dead-zone gates
Xup_only pfd_dn pfd_up vss vss vdd vdd up_only sky130_fd_sc_hd__and2b_1
* UP and not DN
Xdn_only pfd_up pfd_dn vss vss vdd vdd dn_only sky130_fd_sc_hd__and2b_1
* DN and not UP

* UP sample: div16 rising while div32 is high
Xup_data div vss vss vdd vdd up_select sky130_fd_sc_hd__dlygate4sd1_1
* 0.1 ns on the data keeps hold met when div32 falls one TSPC delay after div16
Xup_sample div16 up_select up_only vss vss vdd vdd up_open sky130_fd_sc_hd__dfrtp_1
* held clear while UP-not-DN is low, so it captures only a pulse already high
Xup_pass up_open up_only vss vss vdd vdd up_gated sky130_fd_sc_hd__and2_1
* passes UP from the sample to its end

* DN sample: after div32 falls
Xdn_clock_invert div vss vss vdd vdd div_b sky130_fd_sc_hd__clkinv_1
* smallest inverter, one clock load
Xdn_clock_delay1 div_b vss vss vdd vdd dn_clock_mid sky130_fd_sc_hd__dlygate4sd1_1
* 0.1 ns; logic-cell delays track the UP flop and its gate over corners
Xdn_clock_delay2 dn_clock_mid vss vss vdd vdd dn_clock sky130_fd_sc_hd__dlygate4sd2_1
* 0.11 ns, so the sample comes about 0.25 ns after the fall
Xdn_sample dn_clock vdd dn_only vss vss vdd vdd dn_open sky130_fd_sc_hd__dfrtp_1
* held clear while DN-not-UP is low
Xdn_pass dn_open dn_only vss vss vdd vdd dn_gated sky130_fd_sc_hd__and2_1
* passes only DN's excess past the sample

* outputs, bypass high selects the plain PFD
Xup_mux up_gated pfd_up bypass vss vss vdd vdd up sky130_fd_sc_hd__mux2_1
* drives the pump's switch inverter only
Xdn_mux dn_gated pfd_dn bypass vss vss vdd vdd dn sky130_fd_sc_hd__mux2_1
* same as UP

* guard and activity latch
Xpassed up_gated dn_gated vss vss vdd vdd passed sky130_fd_sc_hd__or2_1
* either side open
Xguard_and guard passed vss vss vdd vdd guard_pass sky130_fd_sc_hd__and2_1
* feeds the reset gate and the latch clock
Xclear_invert clear vss vss vdd vdd clear_b sky130_fd_sc_hd__inv_1
* one latch reset input
Xactivity_ff guard_pass vdd clear_b vss vss vdd vdd activity sky130_fd_sc_hd__dfrtp_1
* set by the first guarded pass, held until clear

* 90-degree flag: UP-not-DN at div16's fall near -90 deg, DN-not-UP near +90 deg
Xflag_up_clock div16 div vss vss vdd vdd flag_up_clock sky130_fd_sc_hd__nor2_1
* rises only at div16's fall while div32 is low
Xflag_dn_clock div16 div vss vss vdd vdd flag_dn_clock sky130_fd_sc_hd__nor2b_1
* rises only at div16's fall while div32 is high
Xflag_up_delay flag_up_clock vss vss vdd vdd flag_up_late sky130_fd_sc_hd__clkdlybuf4s50_1
* 0.38 ns at tt covers UP-not-DN's delay behind its reference edge, so UP trips near 90 deg;
* it slows with the flops to 0.51 ns at ss, where a dlygate4sd3 fell to 0.31 ns
* (schematic runs of the pfd deck, 2026-12-20)
Xflag_up_ff flag_up_late up_only vdd vss vss vdd vdd flag_up sky130_fd_sc_hd__dfrtp_1
* each sample holds for one divided period
Xflag_dn_delay flag_dn_clock vss vss vdd vdd flag_dn_late sky130_fd_sc_hd__clkdlybuf4s50_1
* same as the UP side, covers DN-not-UP's delay behind its div32 edge
Xflag_dn_ff flag_dn_late dn_only vdd vss vss vdd vdd flag_dn sky130_fd_sc_hd__dfrtp_1
* same flop as the UP side
Xflag_or flag_up flag_dn vss vss vdd vdd flag sky130_fd_sc_hd__or2_1
* one flag for both sides

* wire loads
Cw_ref ref vss 3f
Cw_div div vss 4f
Cw_div16 div16 vss 4f
Cw_rst rst_b vss 3f
Cw_up up vss 5f
Cw_dn dn vss 5f
Cw_flag flag vss 5f
Cw_activity activity vss 5f

.ends pfd_dz
