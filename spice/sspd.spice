* Sub-sampling phase detector: sampler, degenerated transconductor and steered pump

.subckt sspd vdd vss inp inn sample sample_b pump_en gain0 gain1 en ib out

* sampling switches, pfets alone: an nfet would see 0.2 V of drive at the tap's
* common mode; 8 um holds the sampled slope within 1% over corners
XMsp hp sample_b inp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsn hn sample_b inn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* half-size dummies on the inverse clock take each side's channel charge
XMdhp hp sample hp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdhn hn sample hn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdip inp sample inp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdin inn sample inn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* no hold capacitor: the pair's gates hold the sample, and the tap sees the least load

* bias: 25 uA into the local unit, and a tail of the same size
XMib ib ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XMtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XMten common en tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* pair, 5/0.5 at 12.5 uA: the beta multiplier's width bin at about a quarter of
* its current density, where gm x R1 holds within 1% over corners
XM1 d1 hp s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2 d2 hn s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
* degeneration, two of R1's units a side: gm x 13.6 k near 2.7 leaves the
* transconductance mostly to R1's material, and linear over +/-10 deg
XRs1a s1 s1m vss sky130_fd_pr__res_high_po_0p35 l=5.87
XRs1b s1m common vss sky130_fd_pr__res_high_po_0p35 l=5.87
XRs2a s2 s2m vss sky130_fd_pr__res_high_po_0p35 l=5.87
XRs2b s2m common vss sky130_fd_pr__res_high_po_0p35 l=5.87

* cascode gates: each replica stacks a unit over a long device, which holds the
* mirrors' drains 0.1 to 0.25 V from their rails; about 5 uA a branch
XMbi vcp ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbpt ybp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1.4 m=4
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMbpc vcp vcp ybp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=4
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMbs vcn vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1.4 m=4
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMbnc vcn vcn ybn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
* 16 um long: lifts the nfet mirrors' drains to 0.26 to 0.43 V, which moves
* the pump's balance from 1.07 V down toward the lock points (0.66 to 0.92 V)
XMbnt ybn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=16 m=4
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

* pfet diodes of ten 0.84/0.35 low-threshold units: Vsg near 0.45 V leaves the
* pair 0.6 V; every mirror device is such a unit (0.84/0.15 on the nfet side),
* cascoded, so legs copy the diode at its own drain voltage and the codes keep 7:9:11:13
* each branch carries an always-on switch like a leg's, 0.21 um a unit
XMp1 xp1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=10
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsd1 yp1 vss xp1 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15
+ ad=0.609 as=0.609 pd=4.78 ps=4.78
XMcp1 d1 vcp yp1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=10
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMp2 xp2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=10
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsd2 yp2 vss xp2 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15
+ ad=0.609 as=0.609 pd=4.78 ps=4.78
XMcp2 d2 vcp yp2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=10
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
* d2 copied at full current, so nd settles inside the pulse's 1.3 ns lead
XMp2c xpc d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=10
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsdc ypc vss xpc vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15
+ ad=0.609 as=0.609 pd=4.78 ps=4.78
XMcp2c nd vcp ypc vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=10
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMcnd nd vcn ynd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=10
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsnd ynd vdd xnd vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15
+ ad=0.609 as=0.609 pd=4.78 ps=4.78
XMnd xnd nd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=10
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

* output legs of 7, 2 and 4 units: a mirror's current always flows, switched
* between the cascode to out and a replica cascode to the far rail, so the mirror
* drain stays put and only the cascode's source moves when a leg turns on;
* nfet cascodes at 0.15 um leave the least charge on that source, so the
* pulse keeps its shape and vtune its ripple
* base leg
XMopbase xpbase d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=7
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsabase ypbase on_b xpbase vdd sky130_fd_pr__pfet_01v8 w=1.47 l=0.15
+ ad=0.426 as=0.426 pd=3.52 ps=3.52
XMcpbase out vcp ypbase vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=7
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsbbase yqbase on xpbase vdd sky130_fd_pr__pfet_01v8 w=1.47 l=0.15
+ ad=0.426 as=0.426 pd=3.52 ps=3.52
XMcqbase vss vcp yqbase vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=7
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMonbase xnbase nd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=7
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnabase ynbase on xnbase vss sky130_fd_pr__nfet_01v8 w=1.47 l=0.15
+ ad=0.426 as=0.426 pd=3.52 ps=3.52
XMcnbase out vcn ynbase vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=7
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnbbase yrbase on_b xnbase vss sky130_fd_pr__nfet_01v8 w=1.47 l=0.15
+ ad=0.426 as=0.426 pd=3.52 ps=3.52
XMcrbase vdd vcn yrbase vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=7
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
* gain leg 0
XMopg0 xpg0 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=2
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsag0 ypg0 on0_b xpg0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMcpg0 out vcp ypg0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=2
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsbg0 yqg0 on0 xpg0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMcqg0 vss vcp yqg0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=2
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMong0 xng0 nd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnag0 yng0 on0 xng0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMcng0 out vcn yng0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnbg0 yrg0 on0_b xng0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMcrg0 vdd vcn yrg0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
* gain leg 1
XMopg1 xpg1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=4
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsag1 ypg1 on1_b xpg1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMcpg1 out vcp ypg1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=4
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsbg1 yqg1 on1 xpg1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMcqg1 vss vcp yqg1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=4
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMong1 xng1 nd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnag1 yng1 on1 xng1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMcng1 out vcn yng1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnbg1 yrg1 on1_b xng1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMcrg1 vdd vcn yrg1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

* on = pump_en and en; the output inverter drives the four switch gates of its leg
XMa1 on_b pump_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMa2 on_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMa3 on_b pump_en x_on vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMa4 x_on en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMa5 on on_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XMa6 on on_b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
+ ad=0.174 as=0.174 pd=1.78 ps=1.78
* static enable of leg 0: en and gain0
XMe01 en0_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe02 en0_b gain0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe03 en0_b en x_en0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe04 x_en0 gain0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe05 en0 en0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe06 en0 en0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* on0 = pump_en and en0, same gates as the base leg so all legs switch together
XMb01 on0_b pump_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMb02 on0_b en0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMb03 on0_b pump_en x_on0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMb04 x_on0 en0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMb05 on0 on0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XMb06 on0 on0_b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
+ ad=0.174 as=0.174 pd=1.78 ps=1.78
* static enable of leg 1: en and gain1
XMe11 en1_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe12 en1_b gain1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe13 en1_b en x_en1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe14 x_en1 gain1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe15 en1 en1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe16 en1 en1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* on1 = pump_en and en1, same gates as the base leg so all legs switch together
XMb11 on1_b pump_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMb12 on1_b en1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMb13 on1_b pump_en x_on1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMb14 x_on1 en1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMb15 on1 on1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XMb16 on1 on1_b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
+ ad=0.174 as=0.174 pd=1.78 ps=1.78

.ends sspd
