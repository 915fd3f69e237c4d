Nittank varactor C-V: both groups across tp-tn at 2.4 GHz, and one bare pfet unit
.param vdd=1.8
.include ../blocks/varactor.spice

* pair, tank nodes at vdd, differential drive of 1 V
vp tp 0 dc {vdd} ac 0.5
vn tn 0 dc {vdd} ac 0.5 180
vtune tune 0 dc 0
rtune tune vtune 10k
xdut tp tn gate_p gate_n gate_low_p gate_low_n vtune vvar vvar_low 0 varactor

* gate biases from 10 uA into the bias block's diffusion string, so they carry its corner
ivar 0 string 10u
xs1 string s1 0 sky130_fd_pr__res_generic_nd w=1 l=79
xs2 s1 s2 0 sky130_fd_pr__res_generic_nd w=1 l=79
xs3 s2 s3 0 sky130_fd_pr__res_generic_nd w=1 l=79
xs4 s3 low 0 sky130_fd_pr__res_generic_nd w=1 l=79
xs5 low s5 0 sky130_fd_pr__res_generic_nd w=1 l=79
xs6 s5 s6 0 sky130_fd_pr__res_generic_nd w=1 l=79
xs7 s6 s7 0 sky130_fd_pr__res_generic_nd w=1 l=79
xs8 s7 s8 0 sky130_fd_pr__res_generic_nd w=1 l=79
xs9 s8 s9 0 sky130_fd_pr__res_generic_nd w=1 l=79
xs10 s9 s10 0 sky130_fd_pr__res_generic_nd w=1 l=79
xs11 s10 0 0 sky130_fd_pr__res_generic_nd w=1 l=79
rvar string vvar 1meg
rvar_low low vvar_low 1meg

* bare 5/0.5 unit as in the varactor: source and drain at ground, well on its own source
vgate gate 0 dc 0 ac 1
vwell well 0 dc 1.5
xbare 0 gate 0 well sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
let f = 2.4e9
let w = 2*pi*f

echo "pair: vtune_v cdiff_ff dcdv_pf_per_v q"
let cpair = vector(19)
let qpair = vector(19)
let k = 0
repeat 19
  let vt = 0.1*k
  alter vtune dc = $&vt
  ac lin 1 2.4e9 2.4e9
  let y = -i(vp)
  let cpair[k] = imag(y)/w*1e15
  let qpair[k] = imag(y)/real(y)
  let k = k + 1
end
let k = 0
repeat 19
  let vt = 0.1*k
  let lo = k - 1
  let hi = k + 1
  if k = 0
    let lo = 0
  end
  if k = 18
    let hi = 18
  end
  let slope = (cpair[hi] - cpair[lo])/(0.1*(hi - lo))/1000
  let cval = cpair[k]
  let q = qpair[k]
  echo "pair: $&vt $&cval $&slope $&q"
  let k = k + 1
end

* The well sits at 1.5 V for negative gate-to-well voltages and at 0.3 V for positive ones,
* so the gate stays between 0 and 1.8 V as in the circuit.
echo "bare: vgw_v cgate_ff q"
let k = 0
* Each ac pass opens a new plot, so we set the bias in const and read it
* back there for the row.
repeat 27
  setplot const
  let vgw = -1.4 + 0.1*k
  let vw = 1.5
  if vgw > -0.05
    let vw = 0.3
  end
  let vg = vgw + vw
  alter vwell dc = $&vw
  alter vgate dc = $&vg
  ac lin 1 2.4e9 2.4e9
  let vgw = const.vgw
  let y = -i(vgate)
  let cval = imag(y)/w*1e15
  let q = imag(y)/real(y)
  echo "bare: $&vgw $&cval $&q"
  let k = k + 1
end

* figures
let cdiff_vt0v3_ff = cpair[3]
let cdiff_vt0v9_ff = cpair[9]
let cdiff_vt1v5_ff = cpair[15]
let dcdv_vt0v9_pf_per_v = (cpair[10] - cpair[8])/0.2/1000
let q_min = qpair[3]
let k = 3
repeat 13
  if qpair[k] < q_min
    let q_min = qpair[k]
  end
  let k = k + 1
end
echo "cdiff_vt0v3_ff = $&cdiff_vt0v3_ff"
echo "cdiff_vt0v9_ff = $&cdiff_vt0v9_ff"
echo "cdiff_vt1v5_ff = $&cdiff_vt1v5_ff"
echo "dcdv_vt0v9_pf_per_v = $&dcdv_vt0v9_pf_per_v"
echo "q_min_vt0v3_1v5 = $&q_min"

op
let vbias = v(vvar)
let vbias_low = v(vvar_low)
echo "bias: vvar_v $&vbias vvar_low_v $&vbias_low"
.endc
.end
