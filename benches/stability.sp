Nittank bias loop gain, broken at the OTA feedback gate
.include ../blocks/bias.spice
.include ../blocks/dac.spice
.include ../blocks/tail.spice

.param vdd=1.8

* supply and reference
vsup vs 0 {vdd}
rsup vs vdd 0.1
iref_src 0 iref 50u
riref iref 0 1meg

xdut vdd 0 iref vpb vnb icas vvar vvar_low fb vx bias

* loop break: closed at DC, open in AC, drive at fb
lbreak vx fb 1g
cinject fb drive 1g
vdrive drive 0 dc 0 ac 1

* The fb gate no longer loads vx once the loop is open, so we hang a copy of the
* input pfet on vx with its other terminals held near the tail level.
vreplica rep 0 {vdd-0.6}
xreplica rep vx rep rep sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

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
ac dec 40 1 10g
* negative feedback reads as positive gain at low frequency
let loop = -v(vx)/v(fb)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac dc_gain_db find loop_db at=10
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_ugf find loop_deg at=ugf_hz
let pm_deg = 180 + phase_ugf
print pm_deg
.endc
.end
