* Nittank core: the drawn part of the tank circuit
.include pair.spice
.include varactor.spice
.include bank.spice

.subckt core tp tn tail vtune vvar vvar_low sw0 sw1 sw2 sw3 swb0 swb1 swb2 swb3 vdd vss
xpair tp tn tail vss pair
xvaractor tp tn gate_p gate_n gate_low_p gate_low_n vtune vvar vvar_low vss varactor
xbank tp tn sw0 sw1 sw2 sw3 swb0 swb1 swb2 swb3 vdd vss bank
.ends core
