RC stage driven by a pulse, input for the wrdata reader tests

Vin in 0 pulse(0 1.8 1n 0.1n 0.1n 4.9n 10n)
Rs in mid 1k
Cl mid 0 1p
Xload mid out rc_stage

.subckt rc_stage a y
R1 a n 1k
C1 n 0 0.5p
R2 n y 1k
C2 y 0 0.2p
.ends rc_stage

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 20n
wrdata waveform_rc_pulse.txt v(in) v(mid) v(xload.n) v(out) i(vin)
.endc
.end
