Nittank bias loop gain, broken at the OTA feedback gate
.include ../blocks/bias.spice

.param vdd=1.8

* supply and reference
vsup vs 0 {vdd}
rsup vs vdd 0.1
iref_src 0 iref 50u
riref iref 0 1meg

xdut vdd 0 iref vpb vnb icas vvar fb vx bias

* loop break: closed at DC, open in AC, drive at fb
lbreak vx fb 1g
cinject fb drive 1g
vdrive drive 0 dc 0 ac 1

* The fb gate no longer loads vx once the loop is open, so we hang a copy of the
* input pfet on vx with its other terminals held near the tail level.
vreplica rep 0 {vdd-0.6}
xreplica rep vx rep rep sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* 16 DAC unit gates, drains at the tail mirror input
vdacd dacd 0 {vdd-0.9}
xdac1 dacd vpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac2 dacd vpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac3 dacd vpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac4 dacd vpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac5 dacd vpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac6 dacd vpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac7 dacd vpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac8 dacd vpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac9 dacd vpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac10 dacd vpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac11 dacd vpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac12 dacd vpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac13 dacd vpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac14 dacd vpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac15 dacd vpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac16 dacd vpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* routing estimates of blocks/wires.spice on vpb and vx
cwire_vpb vpb 0 40f
cwire_vx vx 0 5f

* tail cascode-bias diode on icas
xcasdiode icas icas 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
