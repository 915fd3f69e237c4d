Nittank bias loop closed, response to a 10 % iref step
.include ../blocks/bias.spice
.include ../blocks/dac.spice
.include ../blocks/tail.spice

.param vdd=1.8

* supply and reference, iref steps from 50 to 55 uA at 1 us
vsup vs 0 {vdd}
rsup vs vdd 0.1
iref_src 0 iref pwl(0 50u 1u 50u 1.001u 55u)
riref iref 0 1meg

* loop closed as at the top level
xdut vdd 0 iref vpb vnb icas vvar vvar_low vx vx bias

* the DAC as the load on vpb, all bits on
xload idac vpb vdd vdd vdd 0 0 0 vdd 0 dac

* routing estimates of blocks/wires.spice on vpb and vx
cwire_vpb vpb 0 40f
cwire_vx vx 0 5f

* the tail block on idac and icas, enabled, its output at the pair's common source
xtail tail idac icas vdd 0 vdd 0 tail
vtail tail 0 {vdd-0.8}

.control
set num_threads=1
save v(vx) v(vpb) v(xdut.vm)
tran 0.5n 4u 0 1n
* I_x is v(vx) over R_p0, so its overshoot is that of vx
meas tran vx_before find v(vx) at=0.99u
meas tran vx_after find v(vx) at=3.9u
meas tran vx_peak max v(vx) from=1u to=4u
meas tran vpb_before find v(vpb) at=0.99u
meas tran vpb_after find v(vpb) at=3.9u
meas tran vpb_dip min v(vpb) from=1u to=4u
meas tran vm_before find v(xdut.vm) at=0.99u
meas tran vm_after find v(xdut.vm) at=3.9u
meas tran vm_rise_s trig v(xdut.vm) val={vm_before+0.1*(vm_after-vm_before)} rise=1 targ v(xdut.vm) val={vm_before+0.9*(vm_after-vm_before)} rise=1
meas tran vx_rise_s trig v(vx) val={vx_before+0.1*(vx_after-vx_before)} rise=1 targ v(vx) val={vx_before+0.9*(vx_after-vx_before)} rise=1
let ix_step_pct = 100*(vx_after-vx_before)/vx_before
let ix_overshoot_pct = 100*(vx_peak-vx_after)/(vx_after-vx_before)
let vpb_overshoot_pct = 100*(vpb_dip-vpb_after)/(vpb_after-vpb_before)
let vm_rise_ns = vm_rise_s*1e9
let vx_rise_ns = vx_rise_s*1e9
* settling: the last sample outside 1 % of the step, searched back from the end
let band = 0.01*abs(vx_after-vx_before)
let k = length(time)-1
let tlast = 0
while k > 0
  if abs(v(vx)[k]-vx_after) > band
    let tlast = time[k]
    break
  end
  let k = k-1
end
let settle_1pct_ns = (tlast-1u)*1e9
print ix_step_pct ix_overshoot_pct vpb_overshoot_pct vm_rise_ns vx_rise_ns settle_1pct_ns
.endc
.end
