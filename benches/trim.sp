* Nittank trim: whole circuit at given codes and tune, for the trim command's runs
.param vdd=1.8
.param b0=0 b1=0 b2=0 b3=1 a0=0 a1=0 a2=1 tune=0.9
.include ../blocks/nittank.spice

vsupply supply 0 {vdd}
rsupply supply vdd 0.1
iref 0 iref 50u
rref iref 0 1meg
vtune tune_drive 0 {tune}
rtune tune_drive vtune 10k

* enable high in the operating point, as in the function bench; codes through 1 kOhm
ven en_drive 0 {vdd}
ren en_drive en 1k
vlo_en lo_en_drive 0 {vdd}
rlo_en lo_en_drive lo_en 1k
vband0 band0_drive 0 {b0*vdd}
rband0 band0_drive band0 1k
vband1 band1_drive 0 {b1*vdd}
rband1 band1_drive band1 1k
vband2 band2_drive 0 {b2*vdd}
rband2 band2_drive band2 1k
vband3 band3_drive 0 {b3*vdd}
rband3 band3_drive band3 1k
vamp0 amp0_drive 0 {a0*vdd}
ramp0 amp0_drive amp0 1k
vamp1 amp1_drive 0 {a1*vdd}
ramp1 amp1_drive amp1 1k
vamp2 amp2_drive 0 {a2*vdd}
ramp2 amp2_drive amp2 1k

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

* A 20 mV kick on the tank speeds settling.
.ic v(xdut.tp)={vdd+0.01} v(xdut.tn)={vdd-0.01}
.save v(outp) v(outn) v(xdut.tp) v(xdut.tn) i(vsupply) v(lo_ip) v(lo_in)
.tran 4p 30n 0 4p

.control
set wr_singlescale
run
wrdata trim.txt v(outp)-v(outn) i(vsupply) v(xdut.tp)-v(xdut.tn) v(lo_ip)-v(lo_in)
.endc
.end
