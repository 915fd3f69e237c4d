* Nittank startup: whole circuit from enable, amplitude code 0, band code 15, 500 ns
.param vdd=1.8
.include ../blocks/nittank.spice

* The startup command runs this deck twice: an operating point with the enable low, then the
* transient from that state with 1 mV across the tank capacitance and no inductor current.

vsupply supply 0 {vdd}
rsupply supply vdd 0.1
iref 0 iref 50u
rref iref 0 1meg
vtune tune 0 {vdd/2}
rtune tune vtune 10k

* enable at 1 ns; band code 15 and amplitude code 0 through 1 kOhm
ven en_drive 0 pwl(0 0 1n 0 1.1n {vdd})
ren en_drive en 1k
vlo_en lo_en_drive 0 {vdd}
rlo_en lo_en_drive lo_en 1k
vhigh high 0 {vdd}
vlow low 0 0
rband0 high band0 1k
rband1 high band1 1k
rband2 high band2 1k
rband3 high band3 1k
ramp0 low amp0 1k
ramp1 low amp1 1k
ramp2 low amp2 1k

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

.save v(outp) v(outn) v(xdut.tp) v(xdut.tn) i(l.xdut.xtank.lp) i(l.xdut.xtank.ln)
.tran 5p 500n 0 5p

.control
set wr_singlescale
run
wrdata startup.txt v(outp)-v(outn) v(xdut.tp)-v(xdut.tn) i(l.xdut.xtank.lp) i(l.xdut.xtank.ln)
.endc
.end
