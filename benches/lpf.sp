loop filter seen from vc: C1 and R1 from its impedance, and the zero they set

.include ../spice/lpf.spice

Vdd vdd 0 {vdd}

* every hold low, presets at their levels, the switches off
Vlow vpre_low 0 {vdd*4/12}
Vmid vpre_mid 0 {vdd*5/12}
Vhigh vpre_high 0 {vdd*7/12}
Xdut vdd 0 vc vtune 0 0 0 vpre_low vpre_mid vpre_high lpf

* a pump's current into vc
Ipump 0 vc dc 0 ac 1

.control
set num_threads=1
ac dec 20 1k 100meg

* C1 and C2 alone at 10 kHz, where R1 C1 is 0.012 rad; C2 is about 0.5% of C1
let z = v(vc)
meas ac z_low find vm(vc) at=10k
let c1_f = 1/(2*pi*1e4*z_low)
* R1 at 3 MHz: C1 is 1.1 k of reactance in series and C2 lowers the real part by 1%
meas ac z_mid find vr(vc) at=3meg
let c1_pf = 1e12*c1_f
let r1_kohm = 1e-3*z_mid
let zero_mhz = 1e-6/(2*pi*z_mid*c1_f)
echo "c1_pf = $&c1_pf"
echo "r1_kohm = $&r1_kohm"
echo "zero_mhz = $&zero_mhz"
.endc
.end
