* TSPC divide-by-2 with asynchronous clear

.subckt tspc_div2 vdd vss clk rst q

* first stage: x = not d while clk is low
* stacked pull-up, 2x the nfet for equal edges
XMP1 a d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as MP1
XMP2 x clk a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* single pull-down
XMN1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* second stage: y precharges while clk is low, evaluates on high
* precharge within half a 2.4 GHz cycle at ss
XMP3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* two-high stack, twice the single nfet
XMN2 y x b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as MN2
XMN3 b clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* third stage: d = not y while clk is high
* drives d, the feedback and the buffer
XMP4 d y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* two-high stack
XMN4 d clk c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as MN4
XMN5 c y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* asynchronous clear: y low and d high, so q is low
* overrides MP3 while clk is low
XMN6 y rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds d high, no fight once y is low
XMP5 d rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum inverter for the clear
XMP6 rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
* minimum inverter for the clear
XMN7 rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* output buffer
* drives the next clock input and wire
XMP8 q d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* half the pfet for equal edges
XMN8 q d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire to the next stage
Cwq q vss 3f

.ends tspc_div2
