* Sampling clock and pump-enable pulse from the buffered reference

.subckt pulser vdd vss ref ib sample sample_b pump_en

* bias: ib still ends in its diode, so the bias cell's branch keeps its load;
* the ramps no longer copy it
XMnd ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference, twice inverted; the second stage drives both ramps and a predriver
XMn1 ref_b ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.15 as=0.15 pd=1.58 ps=1.58
XMp1 ref_b ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
+ ad=0.36 as=0.36 pd=3.08 ps=3.08
XMn2 ref_d ref_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2 ref_d ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
+ ad=0.73 as=0.73 pd=5.58 ps=5.58
* always-on gate that matches the delay of the ref_d inverter
XMnt ref_t vdd ref_b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.15 as=0.15 pd=1.58 ps=1.58
XMpt ref_t vss ref_b vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
+ ad=0.36 as=0.36 pd=3.08 ps=3.08

* sample = ref_t and sample_b = ref_d, each through a predriver and a driver:
* edges near 55 ps at tt hold the sampled slope the same at every corner
XMn3 pre_s ref_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp3 pre_s ref_t vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
+ ad=0.73 as=0.73 pd=5.58 ps=5.58
XMn4 sample pre_s vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XMp4 sample pre_s vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMn5 pre_sb ref_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp5 pre_sb ref_d vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
+ ad=0.73 as=0.73 pd=5.58 ps=5.58
XMn6 sample_b pre_sb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XMp6 sample_b pre_sb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* weak cross-coupled pair aligns the two crossings; L = 0.3 um keeps it from fighting the drivers
XMnx1 sample sample_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpx1 sample sample_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnx2 sample_b sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpx2 sample_b sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* two ramps, precharged while the reference is low and discharged from its
* edge through n-diffusion resistors into nfet gate capacitance; the pulse runs
* from the early ramp's trip to the late one's, so the gate delays of the two
* paths cancel. The width is set by R x C and not by the bias current, which
* moves 2:1 between the cold and hot ends of the range; with the pump's gm held
* near 1/Rs, the loop gain then holds over supply and temperature.
* n-diffusion in place of res_high_po: its +23% from -40 to 125 C shortens the
* pulse cold, where the varactors' gain is highest and the gain code already
* sits at its lowest, and its corner moves the width +/-9% against +/-14%.
* Gate capacitance in place of MIM leaves the width to the resistor's corner.
* early ramp, 1.3 ns after the sampling edge at tt: the pair and mirrors settle first
XMpre ramp_e ref_d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* switch of 2 um: under 2% of the 19 k discharge path
XMnre ramp_e ref_d tail_e vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XRe tail_e vss vss sky130_fd_pr__res_generic_nd w=0.42 l=70
XMce vss ramp_e vss vss sky130_fd_pr__nfet_01v8 w=2.65 l=2
+ ad=0.77 as=0.77 pd=5.88 ps=5.88
* trip near 0.4 vdd, where the exponential's time is least sensitive to the
* trip level; strong devices keep the two ramps' slope-dependent delays alike
XMnie det_e ramp_e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpie det_e ramp_e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnen early_n det_e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpen early_n det_e vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* late ramp, 1.0 ns after the early one at tt
XMprl ramp_l ref_d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnrl ramp_l ref_d tail_l vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XRl tail_l vss vss sky130_fd_pr__res_generic_nd w=0.42 l=70
XMcl vss ramp_l vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=2
+ ad=1.52 as=1.52 pd=11.08 ps=11.08
XMnil det_l ramp_l vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpil det_l ramp_l vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

* pump_en = NOR(sample, early_n, det_l): sample in the gate ends any pulse when
* tracking resumes, so the ramps can reset unstarved; then two inverters sized
* for the pump's three gates
XMpn0 nor_top sample vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpn1 nor_mid early_n nor_top vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpn2 pump_x det_l nor_mid vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XMnn0 pump_x sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnn1 pump_x early_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnn2 pump_x det_l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMn7 pump_y pump_x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.15 as=0.15 pd=1.58 ps=1.58
XMp7 pump_y pump_x vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
+ ad=0.36 as=0.36 pd=3.08 ps=3.08
XMn8 pump_en pump_y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp8 pump_en pump_y vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
+ ad=0.73 as=0.73 pd=5.58 ps=5.58

* wire loads
Cwsample sample vss 8f
Cwsampleb sample_b vss 8f
Cwpump pump_en vss 8f
Cwib ib vss 5f
Cwramp_e ramp_e vss 3f
Cwramp_l ramp_l vss 3f

.ends pulser
