* Nittank DAC: tail current for every amplitude code
.param vdd=1.8
.param a0=0 a1=0 a2=0
.include ../blocks/bias.spice
.include ../blocks/dac.spice
.include ../blocks/tail.spice
.include ../build/ctrl/ctrl.spice

vsupply supply 0 {vdd}
rsupply supply vdd 0.1
iref 0 iref 50u
rref iref 0 1meg

* codes through 1 kOhm; enable high
ven en_drive 0 {vdd}
ren en_drive en 1k
vamp0 amp0_drive 0 {a0*vdd}
ramp0 amp0_drive amp0 1k
vamp1 amp1_drive 0 {a1*vdd}
ramp1 amp1_drive amp1 1k
vamp2 amp2_drive 0 {a2*vdd}
ramp2 amp2_drive amp2 1k

xctrl en 0 0 0 0 amp0 amp1 amp2 0 sw0 sw1 sw2 sw3 swb0 swb1 swb2 swb3
+ dac_on0 dac_on1 dac_on2 dac_onb0 dac_onb1 dac_onb2 tail_en tail_enb lo_on lo_onb vdd 0 ctrl
xbias vdd 0 iref vpb vnb icas vvar vvar_low vx vx bias
xdac idac vpb dac_on0 dac_on1 dac_on2 dac_onb0 dac_onb1 dac_onb2 vdd 0 dac
xtail tail idac icas tail_en tail_enb vdd 0 tail

* the pair's common source sits about one Vgs below vdd
vtail tail 0 {vdd-0.8}

.control
set wr_singlescale
set appendwrite
let code = 0
while code < 8
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4)
  alterparam a0 = $&bit0
  alterparam a1 = $&bit1
  alterparam a2 = $&bit2
  reset
  op
  let itail = -i(vtail)
  wrdata dac.txt itail
  let code = code + 1
end
.endc
.end
