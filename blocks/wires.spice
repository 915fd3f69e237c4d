* Nittank estimated wire loads, one subcircuit a block

* These capacitors stand for routing that is not drawn yet. They are estimates
* from the floorplan's wire lengths (about 0.1 fF/um on met4 and met5 over
* substrate), not devices, and go away block by block as layout is extracted.
* The core is drawn: the tank buses and the pair's tail strap are in its
* extracted netlist.

* tail mirror to the core's tail port, and the mirror's reference
.subckt wires_tail tail idac icas vss
ctail tail vss 40f
cidac idac vss 20f
cicas icas vss 10f
.ends wires_tail

* DAC gate line and legs
.subckt wires_dac vpb vss
cvpb vpb vss 40f
.ends wires_dac

* bias outputs across the macro
.subckt wires_bias vnb vvar vvar_low vx vss
cvnb vnb vss 30f
cvvar vvar vss 20f
cvvar_low vvar_low vss 20f
cvx vx vss 5f
.ends wires_bias

* tank taps to the followers and the outputs to the macro's edge
.subckt wires_buffer tp tn outp outn vss
ctp tp vss 5f
ctn tn vss 5f
coutp outp vss 15f
coutn outn vss 15f
.ends wires_buffer

* control drives to the bank and DAC switches
.subckt wires_ctrl sw0 sw1 sw2 sw3 swb0 swb1 swb2 swb3 tail_en tail_enb lo_on lo_onb vss
csw0 sw0 vss 10f
csw1 sw1 vss 10f
csw2 sw2 vss 10f
csw3 sw3 vss 10f
cswb0 swb0 vss 10f
cswb1 swb1 vss 10f
cswb2 swb2 vss 10f
cswb3 swb3 vss 10f
cen tail_en vss 20f
cenb tail_enb vss 20f
clo_on lo_on vss 20f
clo_onb lo_onb vss 20f
.ends wires_ctrl

* clock taps beside the followers, and the LO outputs to the macro's edge
.subckt wires_divider clkp clkn lo_ip lo_in lo_qp lo_qn vss
cclkp clkp vss 5f
cclkn clkn vss 5f
clo_ip lo_ip vss 10f
clo_in lo_in vss 10f
clo_qp lo_qp vss 10f
clo_qn lo_qn vss 10f
.ends wires_divider
