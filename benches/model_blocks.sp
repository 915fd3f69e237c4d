* Nittank model parameters: core loaded by the buffer, tail current and supplies, without the spiral
.param vdd=1.8
.param b0=0 b1=0 b2=0 b3=0 a0=0 a1=0 a2=1 pair_on=1 tune=0.9 swing=1.0 frequency=2.4g
.include ../blocks/nittank.spice

vsupply vdd 0 {vdd}
iref 0 iref 50u
rref iref 0 1meg
vtune tune_drive 0 {tune}
rtune tune_drive vtune 10k

* tank nodes held at the centre tap's vdd, with a differential AC drive of 1 V, and in
* the transient a differential sine of the given peak swing
vtp tp 0 dc {vdd} ac 0.5 sin({vdd} {swing/2} {frequency})
vtn tn 0 dc {vdd} ac 0.5 180 sin({vdd} {-swing/2} {frequency})

* codes and enable through 1 kOhm into ctrl; the enable turns the pair on
* The switch is pair_on, not pair: with the schematic core the deck holds a subcircuit named
* pair, and ngspice then refuses a parameter of that name.
ven en_drive 0 {pair_on*vdd}
ren en_drive en 1k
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

* the macro's blocks but the spiral, with the tail current sensed into the pair
vlo_en lo_en 0 {vdd}
xctrl en band0 band1 band2 band3 amp0 amp1 amp2 lo_en sw0 sw1 sw2 sw3 swb0 swb1 swb2 swb3
+ dac_on0 dac_on1 dac_on2 dac_onb0 dac_onb1 dac_onb2 tail_en tail_enb lo_on lo_onb vdd 0 ctrl
xbias vdd 0 iref vpb vnb icas vvar vvar_low vx vx bias
xdac idac vpb dac_on0 dac_on1 dac_on2 dac_onb0 dac_onb1 dac_onb2 vdd 0 dac
xtail tail_out idac icas tail_en tail_enb vdd 0 tail
vsense tail_out tail 0
xcore tp tn tail vtune vvar vvar_low sw0 sw1 sw2 sw3 swb0 swb1 swb2 swb3 vdd 0 core
* The buffer has its own enable and supply, so the pair can be turned off alone and the
* buffer's current read apart from the bias.
vbuffer_on buffer_on 0 {vdd}
vbuffer_supply vdd_buffer 0 {vdd}
xbuffer tp tn outp outn vnb buffer_on vdd_buffer 0 buffer
* the divider on its own supply too, loading the followers as in the macro
vdivider_supply vdd_divider 0 {vdd}
xdivider outp outn lo_ip lo_in lo_qp lo_qn vnb lo_on lo_onb vdd_divider 0 divider
clo_ip lo_ip 0 30f
clo_in lo_in 0 30f
clo_qp lo_qp 0 30f
clo_qn lo_qn 0 30f
xwtail tail idac icas 0 wires_tail
xwdac vpb 0 wires_dac
xwbias vnb vvar vvar_low vx 0 wires_bias
xwbuffer tp tn outp outn 0 wires_buffer
xwdivider outp outn lo_ip lo_in lo_qp lo_qn 0 wires_divider
xwctrl sw0 sw1 sw2 sw3 swb0 swb1 swb2 swb3 tail_en tail_enb lo_on lo_onb 0 wires_ctrl
cloadp outp 0 50f
cloadn outn 0 50f

.control
set wr_singlescale
set appendwrite

* core admittance at 2.4 GHz, pair on and off, at band code 0 and each bit alone
foreach pair_on 1 0
  alterparam pair_on = $pair_on
  foreach code 0 1 2 4 8
    let bit0 = $code - 2 * floor($code / 2)
    let bit1 = floor($code / 2) - 2 * floor($code / 4)
    let bit2 = floor($code / 4) - 2 * floor($code / 8)
    let bit3 = floor($code / 8)
    alterparam b0 = $&bit0
    alterparam b1 = $&bit1
    alterparam b2 = $&bit2
    alterparam b3 = $&bit3
    reset
    ac lin 1 2.4g 2.4g
    let cdiff = -imag(i(vtp)) / (2 * pi * 2.4e9)
    let gdiff = -real(i(vtp))
    let gain = real(v(outp) - v(outn))
    wrdata model_core.txt cdiff gdiff gain
  end
end

* varactor: the same at band code 0 over the tune range, pair off, with the share of the
* swing on each group's gates
alterparam pair_on = 0
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 0
foreach tune 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8
  alterparam tune = $tune
  reset
  ac lin 1 2.4g 2.4g
  let cdiff = -imag(i(vtp)) / (2 * pi * 2.4e9)
  let tune_value = $tune
  let coupling = real(v(xcore.gate_p) - v(xcore.gate_n))
  let coupling_low = real(v(xcore.gate_low_p) - v(xcore.gate_low_n))
  wrdata model_tune.txt tune_value cdiff coupling coupling_low
end

* tail current at amplitude code 0 and each bit alone, and the supplies
alterparam pair_on = 1
alterparam tune = 0.9
foreach code 0 1 2 4
  let bit0 = $code - 2 * floor($code / 2)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit2 = floor($code / 4)
  alterparam a0 = $&bit0
  alterparam a1 = $&bit1
  alterparam a2 = $&bit2
  reset
  op
  let itail = -i(vsense)
  let isupply = -i(vsupply)
  let ibuffer = -i(vbuffer_supply)
  let idivider = -i(vdivider_supply)
  let viref = v(iref)
  let vout = v(outp)
  let vgate = v(vvar)
  let vgate_low = v(vvar_low)
  wrdata model_tail.txt itail isupply ibuffer viref vout vgate vgate_low idivider
end

* the pair in oscillation: core current under a sine of two swings, pair on and off, band code 0
alterparam a0 = 0
alterparam a1 = 0
alterparam a2 = 1
foreach swing 1.0 1.5
  alterparam swing = $swing
  alterparam pair_on = 1
  reset
  tran 2p 6n 0 2p
  wrdata model_swing_on_$swing i(vtp) i(vtn)
  alterparam pair_on = 0
  reset
  tran 2p 6n 0 2p
  wrdata model_swing_off_$swing i(vtp) i(vtn)
end
.endc
.end
