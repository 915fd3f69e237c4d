* Nittank logic: ctrl in Icarus through d_cosim, driving the Verilog-A model
.param vdd=1.8

vsupply supply 0 {vdd}
rsupply supply vdd 0.1
iref 0 iref 50u
vtune tune_drive 0 0.9
rtune tune_drive vtune 10k

* codes {lo_en, amp, band, en} from the run's vector file, most significant bit first
.model codes d_source(input_file="logic_codes.txt")
acodes [s8 s7 s6 s5 s4 s3 s2 s1 s0] codes

* ctrl's drives {lo_onb, lo_on, tail_enb, tail_en, dac_onb, dac_on, swb, sw}, also most significant first
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["ctrl_cosim.vvp"] delay=10p
actrl [s8 s7 s6 s5 s4 s3 s2 s1 s0] [d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] ctrl_logic
.model drive_bridge dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p)
adrive [d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [lo_onb lo_on tail_enb tail_en dac_onb2 dac_onb1 dac_onb0 dac_on2 dac_on1 dac_on0 swb3 swb2 swb1 swb0 sw3 sw2 sw1 sw0] drive_bridge

* wire loads of the drives
csw0 sw0 0 10f
csw1 sw1 0 10f
csw2 sw2 0 10f
csw3 sw3 0 10f
cswb0 swb0 0 10f
cswb1 swb1 0 10f
cswb2 swb2 0 10f
cswb3 swb3 0 10f
cdac_on0 dac_on0 0 10f
cdac_on1 dac_on1 0 10f
cdac_on2 dac_on2 0 10f
cdac_onb0 dac_onb0 0 10f
cdac_onb1 dac_onb1 0 10f
cdac_onb2 dac_onb2 0 10f
ctail_en tail_en 0 20f
ctail_enb tail_enb 0 20f
clo_on lo_on 0 20f
clo_onb lo_onb 0 20f

* The model stands for the macro's analog part, so its band, amplitude and enable pins
* take ctrl's true drives, and its lo_en takes ctrl's gated lo_on.
ndut vdd 0 iref tail_en sw0 sw1 sw2 sw3 dac_on0 dac_on1 dac_on2 vtune outp outn lo_on lo_ip lo_in lo_qp lo_qn nittank_model
.model nittank_model nittank
cloadp outp 0 50f
cloadn outn 0 50f
clo_ip lo_ip 0 30f
clo_in lo_in 0 30f
clo_qp lo_qp 0 30f
clo_qn lo_qn 0 30f

.tran 10p 1u 0 10p

.control
pre_osdi ../build/model/nittank.osdi
set wr_singlescale
run
let word = (v(sw0) + 2 * v(sw1) + 4 * v(sw2) + 8 * v(sw3) + 16 * v(swb0) + 32 * v(swb1) + 64 * v(swb2) + 128 * v(swb3)
+ + 256 * v(dac_on0) + 512 * v(dac_on1) + 1024 * v(dac_on2) + 2048 * v(dac_onb0) + 4096 * v(dac_onb1)
+ + 8192 * v(dac_onb2) + 16384 * v(tail_en) + 32768 * v(tail_enb) + 65536 * v(lo_on) + 131072 * v(lo_onb)) / 1.8
wrdata logic.txt v(outp) - v(outn) word v(lo_ip) - v(lo_in) v(lo_qp) - v(lo_qn)
.endc
.end
