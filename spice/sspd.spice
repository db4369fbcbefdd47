* Sub-sampling phase detector: sampler and gated transconductor pump

.subckt sspd vdd vss inp inn sample sample_b pump_en gain0 gain1 en ib out

* sampling gates; the pfet carries the 1.6 V common mode, the nfet the low swing;
* the pfet is 6 um for 300 ohm on
XMsnp hp sample inp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMspp hp sample_b inp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
+ ad=1.74 as=1.74 pd=12.6 ps=12.6
XMsnn hn sample inn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMspn hn sample_b inn vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
+ ad=1.74 as=1.74 pd=12.6 ps=12.6
* hold side dummies, half size on inverse clocks, take the channel charge
XMdnhp hp sample_b hp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdphp hp sample hp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XMdnhn hn sample_b hn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdphn hn sample hn vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
* input side dummies cancel the kick into the tank
XMdnip inp sample_b inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdpip inp sample inp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XMdnin inn sample_b inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdpin inn sample inn vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
* sampling capacitors, 10 fF: with the gates and junctions about 36 fF a side,
* a 30 ps tracking time constant behind the 200 ohm tap
XCsp hp vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCsn hn vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09

* bias: copy of the beta multiplier's 5/1 unit at 25 uA
XMib ib ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
+ ad=1.45 as=1.45 pd=10.6 ps=10.6
* tail, 10 uA, and its enable
XMtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMten common en tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* pair at the unit's current density, so gm follows 1/R of the beta multiplier
XM1 d1 hp common vss sky130_fd_pr__nfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 d2 hn common vss sky130_fd_pr__nfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* pfet diodes, 8.76 units each; legs of 7, 2 and 4 units give the gain codes
* L = 0.15 um settles the mirror nodes within the 1 ns pulse. Hazard: the ratio
* moves with vout, some 14 uA of offset at 0.3 and 1.5 V against 3 uA at 0.9 V.
XMp1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6792 l=0.15
+ ad=1.07 as=1.07 pd=7.94 ps=7.94
XMp2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6792 l=0.15
+ ad=1.07 as=1.07 pd=7.94 ps=7.94
* d2 copied to the nfet diode, same unit length
XMp2c nd d2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6792 l=0.15
+ ad=1.07 as=1.07 pd=7.94 ps=7.94
XMnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=3.6792 l=0.15
+ ad=1.07 as=1.07 pd=7.94 ps=7.94

* output legs of 7, 2 and 4 units, switched at their sources
* so the drains never swing and share no charge with out
XMspbase spbase on_b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15
+ ad=2.03 as=2.03 pd=14.6 ps=14.6
XMopbase out d1 spbase vdd sky130_fd_pr__pfet_01v8 w=2.94 l=0.15
+ ad=0.853 as=0.853 pd=6.46 ps=6.46
XMonbase out nd snbase vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15
+ ad=0.853 as=0.853 pd=6.46 ps=6.46
XMsnbase snbase on vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15
+ ad=1.01 as=1.01 pd=7.58 ps=7.58
XMspg0 spg0 on0_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMopg0 out d1 spg0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMong0 out nd sng0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsng0 sng0 on0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMspg1 spg1 on1_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMopg1 out d1 spg1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.487 as=0.487 pd=3.94 ps=3.94
XMong1 out nd sng1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
+ ad=0.487 as=0.487 pd=3.94 ps=3.94
XMsng1 sng1 on1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* on = pump_en and en, minimum gates sized to drive the leg switches in 30 ps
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

* wire loads
Cwinp inp vss 5f
Cwinn inn vss 5f
Cwout out vss 10f
Cwib ib vss 5f

.ends sspd
