* Nittank band: whole circuit at band codes 0 and 15, amplitude code 4, tune at mid-rail
.param vdd=1.8
.include ../blocks/nittank.spice

* Each code gets its own copy of the circuit and its own supply, reference and tune source.
* Digital inputs through 1 kOhm. The enable is high in the operating point, as in the function bench.
vsupply0 supply0 0 {vdd}
rsupply0 supply0 vdd0 0.1
iref0 0 iref0 50u
rref0 iref0 0 1meg
vtune0 tune0 0 {vdd/2}
rtune0 tune0 vtune0 10k
ven0 en_drive0 0 {vdd}
ren0 en_drive0 en0 1k
vlo_en0 lo_en_drive0 0 {vdd}
rlo_en0 lo_en_drive0 lo_en0 1k
vlow0 low0 0 0
vhigh0 high0 0 {vdd}
rband0 low0 band_low0 1k
ramp0 low0 amp_low0 1k
ramp2 high0 amp_high0 1k
xcode0 vdd0 0 iref0 en0 band_low0 band_low0 band_low0 band_low0 amp_low0 amp_low0 amp_high0 vtune0 outp0 outn0
+ lo_en0 lo_ip0 lo_in0 lo_qp0 lo_qn0 nittank
* LO pins, and the divider's stated imbalance: 1 uA holds lo_ip about 1 mV under lo_in
clo_ip0 lo_ip0 0 30f
clo_in0 lo_in0 0 30f
clo_qp0 lo_qp0 0 30f
clo_qn0 lo_qn0 0 30f
ilo_imbalance0 lo_ip0 0 1u
cloadp0 outp0 0 50f
cloadn0 outn0 0 50f

vsupply15 supply15 0 {vdd}
rsupply15 supply15 vdd15 0.1
iref15 0 iref15 50u
rref15 iref15 0 1meg
vtune15 tune15 0 {vdd/2}
rtune15 tune15 vtune15 10k
ven15 en_drive15 0 {vdd}
ren15 en_drive15 en15 1k
vlo_en15 lo_en_drive15 0 {vdd}
rlo_en15 lo_en_drive15 lo_en15 1k
vlow15 low15 0 0
vhigh15 high15 0 {vdd}
rband15 high15 band_high15 1k
ramp15 low15 amp_low15 1k
ramp152 high15 amp_high15 1k
xcode15 vdd15 0 iref15 en15 band_high15 band_high15 band_high15 band_high15 amp_low15 amp_low15 amp_high15 vtune15 outp15 outn15
+ lo_en15 lo_ip15 lo_in15 lo_qp15 lo_qn15 nittank
* LO pins, and the divider's stated imbalance: 1 uA holds lo_ip about 1 mV under lo_in
clo_ip15 lo_ip15 0 30f
clo_in15 lo_in15 0 30f
clo_qp15 lo_qp15 0 30f
clo_qn15 lo_qn15 0 30f
ilo_imbalance15 lo_ip15 0 1u
cloadp15 outp15 0 50f
cloadn15 outn15 0 50f

* A 20 mV kick on each tank speeds settling.
.ic v(xcode0.tp)={vdd+0.01} v(xcode0.tn)={vdd-0.01} v(xcode15.tp)={vdd+0.01} v(xcode15.tn)={vdd-0.01}
.tran 4p 40n 0 4p

.control
set wr_singlescale
run
wrdata band_code0.txt v(outp0)-v(outn0) i(vsupply0)
wrdata band_code15.txt v(outp15)-v(outn15) i(vsupply15)
.endc
.end
