Nittank divider start from lo_en, clocked through the output buffer at both ends of its input range
.include ../blocks/bias.spice
.include ../blocks/buffer.spice
.include ../blocks/divider.spice
.include ../blocks/wires.spice

.param vdd=1.8
* tank drive a side; the followers then give about the swing row's floor of 0.6 V peak
* differential, the least the trimmed oscillator delivers
.param drive=0.36

* supply and reference
vsup vs 0 {vdd}
rsup vs vdd 0.1
iref_src 0 iref 50u
riref iref 0 1meg
xbias vdd 0 iref vpb vnb icas vvar vvar_low vx vx bias
xwbias vnb vvar vvar_low vx 0 wires_bias

* lo_en's gated drives from ctrl, 100 ps edges through 1 kOhm, at 2 ns
von on_drive 0 pwl(0 0 2n 0 2.1n {vdd})
ron on_drive lo_on 1k
vonb onb_drive 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
ronb onb_drive lo_onb 1k
cwire_on lo_on 0 20f
cwire_onb lo_onb 0 20f

* low end, 1.7 GHz on the tank
vtpa tpa 0 sin({vdd} {drive} 1.7g)
vtna tna 0 sin({vdd} {-drive} 1.7g)
xbufa tpa tna outpa outna vnb vdd vdd 0 buffer
xwbufa tpa tna outpa outna 0 wires_buffer
cnextpa outpa 0 50f
cnextna outna 0 50f
vdda vdd vdda 0
xdiva outpa outna ipa ina qpa qna vnb lo_on lo_onb vdda 0 divider
xwdiva outpa outna ipa ina qpa qna 0 wires_divider
cipa ipa 0 30f
cina ina 0 30f
cqpa qpa 0 30f
cqna qna 0 30f

* high end, 3.2 GHz on the tank
vtpb tpb 0 sin({vdd} {drive} 3.2g)
vtnb tnb 0 sin({vdd} {-drive} 3.2g)
xbufb tpb tnb outpb outnb vnb vdd vdd 0 buffer
xwbufb tpb tnb outpb outnb 0 wires_buffer
cnextpb outpb 0 50f
cnextnb outnb 0 50f
vddb vdd vddb 0
xdivb outpb outnb ipb inb qpb qnb vnb lo_on lo_onb vddb 0 divider
xwdivb outpb outnb ipb inb qpb qnb 0 wires_divider
cipb ipb 0 30f
cinb inb 0 30f
cqpb qpb 0 30f
cqnb qnb 0 30f

* the stated imbalance: 1 uA out of lo_ip holds it about 1 mV under lo_in through its load
* while the divider is off; nothing else breaks the latches' balance
iimba ipa 0 1u
iimbb ipb 0 1u

.tran 1p 32n 0 1p

.control
set wr_singlescale
run
wrdata lo_start.txt v(ipa)-v(ina) v(qpa)-v(qna) i(vdda) v(ipb)-v(inb) v(qpb)-v(qnb) i(vddb)
.endc
.end
