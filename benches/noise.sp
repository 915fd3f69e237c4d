* Nittank phase-noise estimate: tank impedance with the pair off, noise at the balanced operating point
.param vdd=1.8
.param b0=0 b1=0 b2=0 b3=1 a0=0 a1=0 a2=1 tune=0.9 enable=1
.include ../blocks/nittank.spice

* The trim command flattens xdut into this deck, so the tank nodes tp and tn and the
* varactor gates xcore.xvaractor_gp and gn (net names of the extracted core) are nodes of the deck itself.

vsupply supply 0 {vdd}
rsupply supply vdd 0.1
iref 0 iref 50u
* Bench source impedances are made noiseless: the estimate is of the macro alone.
rref iref 0 1meg noisy=0
vtune tune_drive 0 {tune} ac 1
rtune tune_drive vtune 10k noisy=0
ven en_drive 0 {enable*vdd}
ren en_drive en 1k noisy=0
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vband2 band2 0 {b2*vdd}
vband3 band3 0 {b3*vdd}
vamp0 amp0 0 {a0*vdd}
vamp1 amp1 0 {a1*vdd}
vamp2 amp2 0 {a2*vdd}

xdut vdd 0 iref en band0 band1 band2 band3 amp0 amp1 amp2 vtune outp outn nittank
cloadp outp 0 50f
cloadn outn 0 50f

* differential test current for the tank impedance (0.5 A in at tp, out at tn)
itp 0 tp dc 0 ac 0.5
itn 0 tn dc 0 ac 0.5 180

* AC short across the tank, sensed as a voltage for .noise
cshort tp short 1
vshort short tn 0
hsense sense 0 vshort 1

* common mode of the varactor gates, which moves both capacitances the same way
ecm1 cm_half 0 xcore.xvaractor_gp 0 0.5
ecm2 gate_cm cm_half xcore.xvaractor_gn 0 0.5
