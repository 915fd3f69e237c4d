Nittank tail current from tail_en rising, bias settled, amplitude code 0
.include ../blocks/bias.spice
.include ../blocks/dac.spice
.include ../blocks/tail.spice

.param vdd=1.8

* supply and reference
vsup vs 0 {vdd}
rsup vs vdd 0.1
iref_src 0 iref 50u
riref iref 0 1meg

xbias vdd 0 iref vpb vnb icas vvar vvar_low vx vx bias
xdac idac vpb 0 0 0 vdd vdd vdd vdd 0 dac

* routing estimates of blocks/wires.spice
cwire_vpb vpb 0 40f
cwire_vx vx 0 5f
cwire_idac idac 0 20f
cwire_icas icas 0 10f
cwire_en en 0 20f
cwire_enb enb 0 20f

* tail_en and its complement from ctrl's drivers, 100 ps edges through 1 kOhm, at 1 us
* en is low in the operating point, so this is the rise after a long power-down
ven en_drive 0 pwl(0 0 1u 0 1.0001u {vdd})
ren en_drive en 1k
venb enb_drive 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
renb enb_drive enb 1k

* the tail's output at the pair's common source
xtail tail idac icas en enb vdd 0 tail
vtail tail 0 {vdd-0.8}

* Gear integration: the trapezoidal rule rings from sample to sample in the ideal source's current
.options method=gear

.control
set num_threads=1
save i(vtail)
tran 1n 41u 0 2n
let itail = -i(vtail)
meas tran itail_final_a avg itail from=40u to=41u
meas tran itail_peak_a max itail from=1u to=41u
meas tran t90_s when itail=0.9*itail_final_a rise=1
* settling: the last sample outside 1 % of the final current, searched back from the end
let k = length(time)-1
let t1 = 0
while k > 0
  if abs(itail[k]-itail_final_a) > 0.01*itail_final_a
    let t1 = time[k]
    break
  end
  let k = k-1
end
let itail_ma = itail_final_a*1e3
let peak_over_final_pct = 100*(itail_peak_a/itail_final_a-1)
let t90_ns = (t90_s-1u)*1e9
let settle_1pct_us = (t1-1u)*1e6
print itail_ma peak_over_final_pct t90_ns settle_1pct_us
.endc
.end
