* three fingers of one pfet, the middle one drawn drain for source, a lone
* nfet, a resistor and two capacitors
.subckt case vdd vss a b
X0 a g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1.0 as=0.3 ps=3.0 w=0.84 l=0.35
X1 vdd g a vdd sky130_fd_pr__pfet_01v8_lvt ad=0.2 pd=2.0 as=0.2 ps=2.0 w=0.84 l=0.35
X2 a g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.3 pd=3.0 as=0.1 ps=1.0 w=0.84 l=0.35
X3 b g vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4.0 as=0.5 ps=4.0 w=1 l=0.15
X4 a b vss sky130_fd_pr__res_high_po_0p35 l=5.87
C0 a vss 1.5e-15
C1 a b 2e-17
.ends case
