Nittank quadrature divider alone, clocked through the output buffer at both ends of its input range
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
vlo_on lo_on 0 {vdd}
vlo_onb lo_onb 0 0

* low end, 1.7 GHz on the tank
vtpa tpa 0 ac 1 sin({vdd} {drive} 1.7g)
vtna tna 0 sin({vdd} {-drive} 1.7g)
xbufa tpa tna outpa outna vnb vdd vdd 0 buffer
xwbufa tpa tna outpa outna 0 wires_buffer
cnextpa outpa 0 50f
cnextna outna 0 50f
vdda vdd vdda 0
* pin current, for the divider's input capacitance
vinpa outpa clkpa 0
vinna outna clkna 0
xdiva clkpa clkna ipa ina qpa qna vnb lo_on lo_onb vdda 0 divider
xwdiva clkpa clkna ipa ina qpa qna 0 wires_divider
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
* pin current, for the divider's input capacitance
vinpb outpb clkpb 0
vinnb outnb clknb 0
xdivb clkpb clknb ipb inb qpb qnb vnb lo_on lo_onb vddb 0 divider
xwdivb clkpb clknb ipb inb qpb qnb 0 wires_divider
cipb ipb 0 30f
cinb inb 0 30f
cqpb qpb 0 30f
cqnb qnb 0 30f

* The master starts 1 mV apart so the balanced loop does not sit on its unstable point. The
* symmetric guesses let the noise run's operating point find that point, where the clock and
* every latch are balanced.
.ic v(ipa)={vdd-0.001} v(ipb)={vdd-0.001}
.nodeset v(ina)={vdd-0.35} v(qpa)={vdd-0.35} v(qna)={vdd-0.35}
.tran 1p 12n 0 1p

.control
set wr_singlescale
run
wrdata quadrature.txt v(outpa)-v(outna) v(ipa)-v(ina) v(qpa)-v(qna) i(vdda) v(outpa) i(vinpa) v(outna) i(vinna) v(outpb)-v(outnb) v(ipb)-v(inb) v(qpb)-v(qnb) i(vddb) v(outpb) i(vinpb) v(outnb) i(vinnb)
* the divider's own output noise at its switching point, at the LO frequency of each end
noise v(ipa,ina) vtpa lin 2 850meg 1.6g
setplot noise1
wrdata quadrature_noise.txt onoise_spectrum
.endc
.end
