* Nittank: 2.4 GHz LC oscillator macro
.include tank.spice
.include core.spice
.include tail.spice
.include dac.spice
.include bias.spice
.include buffer.spice
.include divider.spice
.include wires.spice
.include ../build/ctrl/ctrl.spice

.subckt nittank vdd vss iref en band0 band1 band2 band3 amp0 amp1 amp2 vtune outp outn
+ lo_en lo_ip lo_in lo_qp lo_qn
xctrl en band0 band1 band2 band3 amp0 amp1 amp2 lo_en sw0 sw1 sw2 sw3 swb0 swb1 swb2 swb3
+ dac_on0 dac_on1 dac_on2 dac_onb0 dac_onb1 dac_onb2 tail_en tail_enb lo_on lo_onb vdd vss ctrl

* The bias loop closes here, from the R_p0 node back to the OTA's feedback gate.
xbias vdd vss iref vpb vnb icas vvar vvar_low vx vx bias
xdac idac vpb dac_on0 dac_on1 dac_on2 dac_onb0 dac_onb1 dac_onb2 vdd vss dac
xtail tail idac icas tail_en tail_enb vdd vss tail

xtank tp tn vdd vss tank
xcore tp tn tail vtune vvar vvar_low sw0 sw1 sw2 sw3 swb0 swb1 swb2 swb3 vdd vss core
xbuffer tp tn outp outn vnb tail_en vdd vss buffer
xdivider outp outn lo_ip lo_in lo_qp lo_qn vnb lo_on lo_onb vdd vss divider

xwtail tail idac icas vss wires_tail
xwdac vpb vss wires_dac
xwbias vnb vvar vvar_low vx vss wires_bias
xwbuffer tp tn outp outn vss wires_buffer
xwdivider outp outn lo_ip lo_in lo_qp lo_qn vss wires_divider
xwctrl sw0 sw1 sw2 sw3 swb0 swb1 swb2 swb3 tail_en tail_enb lo_on lo_onb vss wires_ctrl
.ends nittank
