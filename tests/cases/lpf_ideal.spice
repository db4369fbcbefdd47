* ideal third-order filter with the lpf cell's ports: R1 4 k, C1 48 pF, C2 0.25 pF
.subckt lpf vdd vss vc vtune hold_low hold_mid hold_high vpre_low vpre_mid vpre_high
R1 vc zero 4k
C1 zero vss {c1}
C2 vc vss 0.25p
R3 vc vtune 1k
C3 vtune vss 0.1p
.ends lpf
