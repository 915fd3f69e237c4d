Nittank divider input sensitivity: the divider alone behind the buffer, one drive and one frequency a run
.include ../blocks/nittank.spice

.param vdd=1.8
.param drive=0.36 frequency=2.4g

* supply and reference
vsup vs 0 {vdd}
rsup vs vdd 0.1
iref_src 0 iref 50u
riref iref 0 1meg
xbias vdd 0 iref vpb vnb icas vvar vvar_low vx vx bias
xwbias vnb vvar vvar_low vx 0 wires_bias
vlo_on lo_on 0 {vdd}
vlo_onb lo_onb 0 0

* tank drive a side into the followers
vtp tp 0 sin({vdd} {drive} {frequency})
vtn tn 0 sin({vdd} {-drive} {frequency})
xbuffer tp tn outp outn vnb vdd vdd 0 buffer
xwbuffer tp tn outp outn 0 wires_buffer
cnextp outp 0 50f
cnextn outn 0 50f
xdivider outp outn ip in qp qn vnb lo_on lo_onb vdd 0 divider
xwdivider outp outn ip in qp qn 0 wires_divider
cip ip 0 30f
cin in 0 30f
cqp qp 0 30f
cqn qn 0 30f

* The master starts 1 mV apart so the balanced loop does not sit on its unstable point.
.ic v(ip)={vdd-0.001}
.tran 1p 16n 0 1p

.control
set wr_singlescale
run
wrdata lo_sensitivity.txt v(outp)-v(outn) v(ip)-v(in) v(qp)-v(qn)
.endc
.end
