* Nittank core band top: the core on the spiral model at band code 0, tune at mid-rail, tail from a bench current
.param vdd=1.8
.include ../blocks/tank.spice
.include ../blocks/core.spice
.include ../blocks/buffer.spice

vsupply supply 0 {vdd}
rsupply supply vdd 0.1

xtank tp tn vdd 0 tank
xcore tp tn tail vtune vvar vvar_low sw0 sw1 sw2 sw3 swb0 swb1 swb2 swb3 vdd 0 core

* tail: 5 mA, amplitude code 4 at tt as in the band bench, with a cascoded mirror's output resistance
itail tail 0 5m
rtail tail 0 5k

* band code 0 through 1 kOhm: switches off, holds on
* The codes are steady from the operating point on, because the off plates would need about
* 70 ns to settle to mid-rail through the 190 kOhm holds, longer than the run.
vsw sw_drive 0 0
vswb swb_drive 0 {vdd}
rsw0 sw_drive sw0 1k
rsw1 sw_drive sw1 1k
rsw2 sw_drive sw2 1k
rsw3 sw_drive sw3 1k
rswb0 swb_drive swb0 1k
rswb1 swb_drive swb1 1k
rswb2 swb_drive swb2 1k
rswb3 swb_drive swb3 1k

* tune at mid-rail through 10 kOhm
vtune tune 0 {vdd/2}
rtune tune vtune 10k

* varactor gate biases as the bias block makes them: 10 uA into the same diffusion string, so
* they move with the res corner and temperature
ivar 0 string 10u
xs1 string s1 0 sky130_fd_pr__res_generic_nd w=1 l=79
xs2 s1 s2 0 sky130_fd_pr__res_generic_nd w=1 l=79
xs3 s2 s3 0 sky130_fd_pr__res_generic_nd w=1 l=79
xs4 s3 low 0 sky130_fd_pr__res_generic_nd w=1 l=79
xs5 low s5 0 sky130_fd_pr__res_generic_nd w=1 l=79
xs6 s5 s6 0 sky130_fd_pr__res_generic_nd w=1 l=79
xs7 s6 s7 0 sky130_fd_pr__res_generic_nd w=1 l=79
xs8 s7 s8 0 sky130_fd_pr__res_generic_nd w=1 l=79
xs9 s8 s9 0 sky130_fd_pr__res_generic_nd w=1 l=79
xs10 s9 s10 0 sky130_fd_pr__res_generic_nd w=1 l=79
xs11 s10 0 0 sky130_fd_pr__res_generic_nd w=1 l=79
rvar string vvar 100k
rvar_low low vvar_low 100k

* the buffer as the load on tp and tn, its sinks biased like the bias block's 50 uA diode
ibuf vdd vnb 50u
xbufdiode vnb vnb 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbuffer tp tn outp outn vnb vdd vdd 0 buffer
cloadp outp 0 50f
cloadn outn 0 50f

* A 20 mV kick on the tank starts the oscillation.
.ic v(tp)={vdd+0.01} v(tn)={vdd-0.01}
.save v(tp) v(tn) i(vsupply)
.tran 4p 40n 0 4p

.control
set wr_singlescale
run
wrdata core_band.txt v(tp)-v(tn) i(vsupply)
.endc
.end
