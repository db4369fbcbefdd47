* Behavioural divider chain, same ports as the transistor divider

.subckt divider vdd vss inp inn ib rst div8 div16 div32 div64
+ params: stagedelay=80p

* input slicer
Bdiff diff vss V = v(inp) - v(inn)
Aslice [diff rst] [clk_d rst_d] slicer
.model slicer adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1p fall_delay=1p)

* toggle stages
Aone one_d pullup
.model pullup d_pullup
A2 one_d clk_d NULL rst_d q2 NULL toggle
A4 one_d q2 NULL rst_d q4 NULL toggle
A8 one_d q4 NULL rst_d q8 NULL toggle
A16 one_d q8 NULL rst_d q16 NULL toggle
A32 one_d q16 NULL rst_d q32 NULL toggle
A64 one_d q32 NULL rst_d q64 NULL toggle
.model toggle d_tff(clk_delay={stagedelay} reset_delay={stagedelay} rise_delay=1p fall_delay=1p ic=0)

* CMOS outputs
Aout [q8 q16 q32 q64] [div8 div16 div32 div64] driver
.model driver dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
Rbias ib vss 30k

.ends divider
