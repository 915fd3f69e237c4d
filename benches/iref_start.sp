Nittank tail current from iref's arrival, enable high, amplitude code 0
.include ../blocks/bias.spice
.include ../blocks/dac.spice
.include ../blocks/tail.spice

.param vdd=1.8

* supply; iref arrives at 1 us with a 100 ns edge through its 1 MOhm source
vsup vs 0 {vdd}
rsup vs vdd 0.1
iref_src 0 iref pwl(0 0 1u 0 1.1u 50u)
riref iref 0 1meg

xbias vdd 0 iref vpb vnb icas vvar vvar_low vx vx bias
xdac idac vpb 0 0 0 vdd vdd vdd vdd 0 dac

* routing estimates of blocks/wires.spice
cwire_vpb vpb 0 40f
cwire_vx vx 0 5f
cwire_idac idac 0 20f
cwire_icas icas 0 10f

* the tail enabled, its output at the pair's common source
xtail tail idac icas vdd 0 vdd 0 tail
vtail tail 0 {vdd-0.8}

.control
set num_threads=1
save i(vtail)
tran 20n 300u 0 50n
let itail = -i(vtail)
meas tran itail_final_a avg itail from=280u to=300u
* settling: the last sample outside 1 % and 0.1 % of the final current, searched back from the end
let k = length(time)-1
let t1 = 0
let t01 = 0
while k > 0
  if t01 = 0
    if abs(itail[k]-itail_final_a) > 0.001*itail_final_a
      let t01 = time[k]
    end
  end
  if abs(itail[k]-itail_final_a) > 0.01*itail_final_a
    let t1 = time[k]
    break
  end
  let k = k-1
end
let itail_ma = itail_final_a*1e3
let settle_1pct_us = (t1-1u)*1e6
let settle_0p1pct_us = (t01-1u)*1e6
print itail_ma settle_1pct_us settle_0p1pct_us
.endc
.end
