* Behavioural sub-sampling detector and pump, same ports as the transistor sspd

.subckt sspd vdd vss inp inn sample sample_b pump_en gain0 gain1 en ib out
+ params: gm=48u

* track and hold of the tap
Strack_p inp held_p sample vss track
Strack_n inn held_n sample vss track
.model track sw(vt=0.9 vh=0.05 ron=100 roff=1e12)
Chold_p held_p vss 50f
Chold_n held_n vss 50f

* transconductor during the pump pulse, gain code 2 nominal
Bgain scale vss V = 0.64 + 0.18*(v(gain0)>0.9) + 0.36*(v(gain1)>0.9)
Bpump vss out I = gm*v(scale)*(v(held_p)-v(held_n))*(v(pump_en)>0.9)*(v(en)>0.9)
Rbias ib vss 30k

.ends sspd
