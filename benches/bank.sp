* Nittank bank: core capacitance between tp and tn at 2.4 GHz for every band code, pair off
.param vdd=1.8
.param b0=0 b1=0 b2=0 b3=0
.include ../blocks/core.spice

* tank nodes at vdd with a differential AC drive of 1 V
vtp tp 0 dc {vdd} ac 0.5
vtn tn 0 dc {vdd} ac 0.5 180
* pair off: its sources sit at vdd, so it carries no current
rtail tail vdd 1k
vtune tune 0 {vdd/2}
rtune tune vtune 10k
vvar vvar 0 1.1
vvar_low vvar_low 0 0.6

* bank drives at the code's bits, through 1 kOhm
vsw0 sw0_drive 0 {b0*vdd}
rsw0 sw0_drive sw0 1k
vsw1 sw1_drive 0 {b1*vdd}
rsw1 sw1_drive sw1 1k
vsw2 sw2_drive 0 {b2*vdd}
rsw2 sw2_drive sw2 1k
vsw3 sw3_drive 0 {b3*vdd}
rsw3 sw3_drive sw3 1k
vswb0 swb0_drive 0 {(1-b0)*vdd}
rswb0 swb0_drive swb0 1k
vswb1 swb1_drive 0 {(1-b1)*vdd}
rswb1 swb1_drive swb1 1k
vswb2 swb2_drive 0 {(1-b2)*vdd}
rswb2 swb2_drive swb2 1k
vswb3 swb3_drive 0 {(1-b3)*vdd}
rswb3 swb3_drive swb3 1k

xcore tp tn tail vtune vvar vvar_low sw0 sw1 sw2 sw3 swb0 swb1 swb2 swb3 vdd 0 core
vsupply vdd 0 {vdd}

.control
set wr_singlescale
set appendwrite
let code = 0
while code < 16
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  reset
  ac lin 1 2.4g 2.4g
  let cdiff = -imag(i(vtp)) / (2 * pi * 2.4e9)
  let qdiff = -imag(i(vtp)) / -real(i(vtp))
  wrdata bank.txt cdiff qdiff
  let code = code + 1
end
.endc
.end
