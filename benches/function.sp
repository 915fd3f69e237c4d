* Nittank function: whole circuit enabled, band code 8, amplitude code 4, tune at mid-rail
.param vdd=1.8
.include ../blocks/nittank.spice

* supply, reference and tune
vsupply supply 0 {vdd}
rsupply supply vdd 0.1
iref 0 iref 50u
rref iref 0 1meg
vtune tune 0 {vdd/2}
rtune tune vtune 10k

* enable and codes through 1 kOhm
* The enable is high in the operating point. Stepping it would kick the tail mirror's gate filter,
* which takes over a microsecond to recover (doc/runs/settle.txt).
ven en_drive 0 {vdd}
ren en_drive en 1k
vlo_en lo_en_drive 0 {vdd}
rlo_en lo_en_drive lo_en 1k
vband0 band0_drive 0 0
rband0 band0_drive band0 1k
vband1 band1_drive 0 0
rband1 band1_drive band1 1k
vband2 band2_drive 0 0
rband2 band2_drive band2 1k
vband3 band3_drive 0 {vdd}
rband3 band3_drive band3 1k
vamp0 amp0_drive 0 0
ramp0 amp0_drive amp0 1k
vamp1 amp1_drive 0 0
ramp1 amp1_drive amp1 1k
vamp2 amp2_drive 0 {vdd}
ramp2 amp2_drive amp2 1k

xdut vdd 0 iref en band0 band1 band2 band3 amp0 amp1 amp2 vtune outp outn
+ lo_en lo_ip lo_in lo_qp lo_qn nittank
* LO pins, and the divider's stated imbalance: 1 uA holds lo_ip about 1 mV under lo_in
clo_ip lo_ip 0 30f
clo_in lo_in 0 30f
clo_qp lo_qp 0 30f
clo_qn lo_qn 0 30f
ilo_imbalance lo_ip 0 1u

* next stage
cloadp outp 0 50f
cloadn outn 0 50f

* A 20 mV kick on the tank speeds settling; only the startup bench starts from 1 mV.
.ic v(xdut.tp)={vdd+0.01} v(xdut.tn)={vdd-0.01}
.tran 4p 40n 0 4p

.control
set wr_singlescale
run
wrdata function.txt v(outp)-v(outn) i(vsupply) v(lo_ip)-v(lo_in) v(lo_qp)-v(lo_qn)
.endc
.end
