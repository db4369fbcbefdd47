* Behavioural pulser, same ports as the transistor pulser

.subckt pulser vdd vss ref ib sample sample_b pump_en
+ params: sampledelay=60p pumpwidth=1n gap=50p

Aref [ref] [ref_d] slicer
.model slicer adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)

* sample falls just after the reference rises
Ahold ref_d hold_d delay_short
.model delay_short d_buffer(rise_delay={sampledelay} fall_delay={sampledelay})
Ainv hold_d sample_d invert
.model invert d_inverter(rise_delay=1p fall_delay=1p)

* pump pulse after the sampling instant
Alate hold_d late_d delay_long
.param latedelay={pumpwidth+gap}
.model delay_long d_buffer(rise_delay={latedelay} fall_delay={latedelay})
Aearly hold_d early_d delay_gap
.model delay_gap d_buffer(rise_delay={gap} fall_delay={gap})
Alate_n late_d late_n invert
Apump [early_d late_n] pump_d and2
.model and2 d_and(rise_delay=1p fall_delay=1p)

Aout [sample_d hold_d pump_d] [sample sample_b pump_en] driver
.model driver dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
Rbias ib vss 30k

.ends pulser
