* Nittank vtune load: capacitance on the fine-tune pin and its time constant through the benches' 10 kOhm
.param vdd=1.8
.include ../blocks/nittank.spice

vsupply supply 0 {vdd}
rsupply supply vdd 0.1
iref 0 iref 50u
rref iref 0 1meg
* the pin driven directly, so its current is the load's
vtune vtune 0 dc {vdd/2} ac 1

* enable high, band code 8, amplitude code 4, through 1 kOhm
ven en_drive 0 {vdd}
ren en_drive en 1k
vlo_en lo_en_drive 0 {vdd}
rlo_en lo_en_drive lo_en 1k
vlow low 0 0
vhigh high 0 {vdd}
rband0 low band0 1k
rband1 low band1 1k
rband2 low band2 1k
rband3 high band3 1k
ramp0 low amp0 1k
ramp1 low amp1 1k
ramp2 high amp2 1k

xdut vdd 0 iref en band0 band1 band2 band3 amp0 amp1 amp2 vtune outp outn
+ lo_en lo_ip lo_in lo_qp lo_qn nittank
* LO pins, and the divider's stated imbalance: 1 uA holds lo_ip about 1 mV under lo_in
clo_ip lo_ip 0 30f
clo_in lo_in 0 30f
clo_qp lo_qp 0 30f
clo_qn lo_qn 0 30f
ilo_imbalance lo_ip 0 1u
cloadp outp 0 50f
cloadn outn 0 50f

.control
ac lin 1 1meg 1meg
let vtune_c_pf = -imag(i(vtune))/(2*pi*1e6)*1e12
let vtune_tau_ns = 10e3*vtune_c_pf*1e-12*1e9
print vtune_c_pf vtune_tau_ns
.endc
.end
