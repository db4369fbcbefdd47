* Frequency-loop charge pump, 490 uA, idle branches held at the output

.subckt fll_cp vdd vss up dn en ib out

* enable
XMen_bn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum inverter, drives four gates
XMen_bp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
* twice the nfet for equal edges

* bias input, 25 uA
XMib ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* L = 1 um keeps the 1:19 copy within a few % over the output range
XMgate_n gn en ib vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* pass half of the gate switch
XMgate_p gn en_b ib vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* pass half, covers ib up to 1.3 V
XMoff_n gn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* grounds the mirror gates when off

* pfet mirror reference, 25 uA
XMref_n gp gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as Mib, 1:1
XMref_p gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4
+ ad=2.9 as=4.35 pd=21.2 ps=31.7
* 0.2 V overdrive leaves the source saturated at 1.5 V out
XMoff_p gp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
* lifts the pfet gates when off

* pump currents, 490 uA each: at 325 uA the model's worst lock took 2.44 us
XMsource node_up gp vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=80
+ ad=58 as=59.4 pd=424 ps=435
* 20 x Mref_p, 5 um fingers like it
XMsink node_dn gn vss vss sky130_fd_pr__nfet_01v8 w=76 l=1 nf=19
+ ad=11.6 as=11.6 pd=85.8 ps=85.8
* 19 x Mib: its higher drain voltage than the source's puts both within 3% at 0.9 V out

* switch drive
XMup_nand_pa up_off up vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15
+ ad=0.696 as=0.696 pd=5.38 ps=5.38
* NAND with en, pull-up; drives a switch pair and the inverter
XMup_nand_pb up_off en vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15
+ ad=0.696 as=0.696 pd=5.38 ps=5.38
* second pull-up
XMup_nand_na up_off up up_stack vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15
+ ad=0.696 as=0.696 pd=5.38 ps=5.38
* two-high stack
XMup_nand_nb up_stack en vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15
+ ad=0.696 as=0.696 pd=5.38 ps=5.38
* two-high stack
XMup_inv_n up_on up_off vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15
+ ad=0.696 as=0.696 pd=5.38 ps=5.38
* drives two switch gates, scaled with them
XMup_inv_p up_on up_off vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15
+ ad=1.39 as=1.39 pd=10.2 ps=10.2
* twice the nfet
XMdn_nand_pa dn_off dn vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15
+ ad=0.696 as=0.696 pd=5.38 ps=5.38
* NAND with en, pull-up; drives a switch pair and the inverter
XMdn_nand_pb dn_off en vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15
+ ad=0.696 as=0.696 pd=5.38 ps=5.38
* second pull-up
XMdn_nand_na dn_off dn dn_stack vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15
+ ad=0.696 as=0.696 pd=5.38 ps=5.38
* two-high stack
XMdn_nand_nb dn_stack en vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15
+ ad=0.696 as=0.696 pd=5.38 ps=5.38
* two-high stack
XMdn_inv_n dn_on dn_off vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15
+ ad=1.3 as=1.3 pd=9.58 ps=9.58
* drives two switch gates and the stage's switched sink, scaled with them
XMdn_inv_p dn_on dn_off vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15
+ ad=2.61 as=2.61 pd=18.6 ps=18.6
* twice the nfet

* steering switches, transmission gates for 0.3 to 1.5 V
XMup_out_n out up_on node_up vss sky130_fd_pr__nfet_01v8 w=9.75 l=0.15 nf=3
+ ad=1.88 as=1.88 pd=14.2 ps=14.2
* with the pfet, 0.30 V at 490 uA and 0.9 V out, where both halves are weakest
XMup_out_p out up_off node_up vdd sky130_fd_pr__pfet_01v8 w=19.5 l=0.15 nf=3
+ ad=3.77 as=3.77 pd=27.2 ps=27.2
* pfet half, twice the nfet
XMup_idle_n idle up_off node_up vss sky130_fd_pr__nfet_01v8 w=9.75 l=0.15 nf=3
+ ad=1.88 as=1.88 pd=14.2 ps=14.2
* same as the output switch
XMup_idle_p idle up_on node_up vdd sky130_fd_pr__pfet_01v8 w=19.5 l=0.15 nf=3
+ ad=3.77 as=3.77 pd=27.2 ps=27.2
* same as the output switch
XMdn_out_n out dn_on node_dn vss sky130_fd_pr__nfet_01v8 w=9.75 l=0.15 nf=3
+ ad=1.88 as=1.88 pd=14.2 ps=14.2
* with the pfet, 0.19 V at 490 uA and 0.9 V out; both copies stay saturated
XMdn_out_p out dn_off node_dn vdd sky130_fd_pr__pfet_01v8 w=19.5 l=0.15 nf=3
+ ad=3.77 as=3.77 pd=27.2 ps=27.2
* pfet half, twice the nfet
XMdn_idle_n idle dn_off node_dn vss sky130_fd_pr__nfet_01v8 w=9.75 l=0.15 nf=3
+ ad=1.88 as=1.88 pd=14.2 ps=14.2
* same as the output switch
XMdn_idle_p idle dn_on node_dn vdd sky130_fd_pr__pfet_01v8 w=19.5 l=0.15 nf=3
+ ad=3.77 as=3.77 pd=27.2 ps=27.2
* same as the output switch

* amplifier, nfet input pair, works from 0.7 V up
XMtail_n tail_n gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* 25 uA, 1:1 with Mib
XMin_n_idle load_n idle tail_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
* long for offset, weak inversion for gm
XMin_n_out amp out tail_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
* same as Min_n_idle
XMload_p_diode load_n load_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.2
* mirror load
XMload_p amp load_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.2
* same as Mload_p_diode

* amplifier, pfet input pair, works up to 1.0 V
XMtail_p tail_p gp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4
+ ad=2.9 as=4.35 pd=21.2 ps=31.7
* 25 uA, 1:1 with Mref_p
XMin_p_idle load_p idle tail_p vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=4
+ ad=1.74 as=2.61 pd=13.2 ps=19.7
* long for offset
XMin_p_out amp out tail_p vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=4
+ ad=1.74 as=2.61 pd=13.2 ps=19.7
* same as Min_p_idle
XMload_n_diode load_p load_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror load
XMload_n amp load_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as Mload_n_diode
* both pairs' currents sum at amp, so one pair alone covers either end of 0.3 to 1.5 V

* output stage, sources about 660 uA when UP leaves the sink alone on idle
XMdrive idle amp vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=12
+ ad=5.22 as=6.09 pd=39.5 ps=46.1
* idle dips 0.17 V while it takes up a source pulse
XMstage_sink idle gn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4
+ ad=2.32 as=3.48 pd=17.2 ps=25.7
* standing sink, 4 x Mib, 100 uA: covers the source's excess over the sink at 0.3 V, ss
XMstage_dyn idle gn_switched stage_dyn vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=15
+ ad=9.28 as=9.28 pd=68.6 ps=68.6
* Switched sink, on with DN, which leaves the source's 490 uA on idle; about that
* current, so the drive's current does not move. L = 0.5 um quarters the channel
* charge that each switching takes from its gate; a class-A stage would draw it always.
XMstage_sw stage_dyn dn_on vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6
+ ad=8.7 as=11.6 pd=61.7 ps=82.3
* Switch the sink at its source, so its drain never swings; 6 mV drop at 490 uA.
* A 4 um switch once starved the copy, and idle sat 0.65 V above out with DN on.
XRswitched ib gn_switched vss sky130_fd_pr__res_high_po_0p35 l=33
* Feed the switched sink's gate from ib through 34 k, never from gn: with it on gn,
* each switching moved gn 90 mV and the sink's pulses grew by half over three.
* Fed from ib, the line stays biased while en is low.
XMswitched_cap vss gn_switched vss vss sky130_fd_pr__nfet_01v8 w=90 l=4 nf=18
+ ad=13 as=14.5 pd=95.2 ps=106
* 2.6 pF gate capacitor keeps the switching's step on gn_switched near 12 mV
XCmiller amp idle sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* 0.5 pF puts the unity gain near 30 MHz, well below the output pole
XCidle idle vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* 1.5 pF holds the idle node while the amplifier answers a switch

* floor on vc
* While DN is on, a follower takes the sink's current in place of vc as vc
* falls to the floor, and below it lifts vc, so a long DN kick through R1
* cannot wind C1 down onto the fold of a band's curve. The folds sit higher
* at cold (0.60 V in band 5 at ss, -40 C, against 0.30 V or lower hot), as
* the varactors are pfets; the follower's gate sits on a pfet diode, so the
* floor rises at cold with them: 0.33 to 0.49 V over the range. The knee
* reaches 0.12 to 0.27 V above the floor, set by the output switch's drop;
* the model takes the measured curve.
* Feed the diode from vdd, not from gp: gp is off until en, and 2 uA from it
* took 0.8 us to charge the gate after en rose. At 2 uA the follower's
* source steps, coupled through its gate, also held the gate 55 mV low over
* a train of DN pulses (60 ns to recover); at 20 uA each pulse from the
* third on sinks within 80 uA of the DC curve.
* about 29 k, 20 uA at tt
XRfloor_feed vdd floor_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=5
* L = 2 um: Vsg near 1.2 V at tt, which puts the floor near 0.43 V there
XMfloor_diode vss vss floor_gate floor_gate sky130_fd_pr__pfet_01v8 w=28 l=2 nf=4
+ ad=4.06 as=5.08 pd=32.3 ps=40.6
* Switch the follower's drain with DN: on idle it would hold node_dn, and so
* the idle node, above vc near the floor.
XMfloor_switch floor_drain dn_off vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 as=3.48 pd=22.9 ps=27.5
* follower, 500 uA at a low Vgs
XMfloor floor_drain floor_gate node_dn vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=40
+ ad=29 as=30.45 pd=222.9 ps=234.4
* 2 pF holds the gate against the follower's source steps
XMfloor_cap vss floor_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=6 nf=4
+ ad=5.8 as=8.7 pd=42.9 ps=64.4

* wire loads
Cw_out out vss 10f
Cw_idle idle vss 10f
Cw_gn gn vss 5f
Cw_gp gp vss 5f
Cw_gn_switched gn_switched vss 5f
Cw_floor_gate floor_gate vss 3f
Cw_floor_drain floor_drain vss 3f

.ends fll_cp
