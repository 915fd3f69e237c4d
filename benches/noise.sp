* Nittank phase-noise estimate: tank impedance with the pair off, noise at the balanced operating point
.param vdd=1.8
.param b0=0 b1=0 b2=0 b3=1 a0=0 a1=0 a2=1 tune=0.9 enable=1
.param k_high=0 k_low=0 k_tail=0
.include ../blocks/nittank.spice

* The trim command flattens xdut into this deck, so the tank nodes tp and tn and the
* varactor gates (xcore.gate_p and the others, named alike in the schematic and the
* extracted core) are nodes of the deck itself. It also moves the mirror's output onto
* tail_mirror behind vtailsense, so the tail current is a branch of the deck.

vsupply supply 0 {vdd}
rsupply supply vdd 0.1
iref 0 iref 50u
* Bench source impedances are made noiseless: the estimate is of the macro alone.
rref iref 0 1meg noisy=0
vtune tune_drive 0 {tune} ac 1
rtune tune_drive vtune 10k noisy=0
ven en_drive 0 {enable*vdd}
ren en_drive en 1k noisy=0
vlo_en lo_en_drive 0 {vdd}
rlo_en lo_en_drive lo_en 1k noisy=0
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vband2 band2 0 {b2*vdd}
vband3 band3 0 {b3*vdd}
vamp0 amp0 0 {a0*vdd}
vamp1 amp1 0 {a1*vdd}
vamp2 amp2 0 {a2*vdd}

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

* differential test current for the tank impedance (0.5 A in at tp, out at tn)
itp 0 tp dc 0 ac 0.5
itn 0 tn dc 0 ac 0.5 180

* AC short across the tank, sensed as a voltage for .noise
cshort tp short 1
vshort short tn 0
hsense sense 0 vshort 1

* frequency deviation from the varactor gates: each group's gate common mode, which moves
* both of its capacitances the same way, times that group's share of Kvco (Hz/V)
efm1 fm_half1 0 xcore.gate_p 0 {k_high/2}
efm2 fm_high fm_half1 xcore.gate_n 0 {k_high/2}
efm3 fm_half2 fm_high xcore.gate_low_p 0 {k_low/2}
efm4 fm fm_half2 xcore.gate_low_n 0 {k_low/2}

* tail current as a voltage, and the swing path's frequency deviation, k_tail Hz per A
htail tail_noise 0 vtailsense 1
efm5 fm_total fm tail_noise 0 {k_tail}
