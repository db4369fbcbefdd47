* Differential coil, pi model with centre tap

.subckt coil p n ct vss

* two 0.8 nH halves, 1.6 nH between p and n; an ideal L stands in, the kit has no coil
Lp p mp 0.8n
Ln n mn 0.8n
* series loss, Q = 10 at 4 GHz: 2.01 ohm a half
Rp mp ct 2.01
Rn mn ct 2.01
* substrate capacitance of each side
Cp p vss 50f
Cn n vss 50f

.ends coil
