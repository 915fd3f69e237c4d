* Nittank bias: metal-replica V-I converter and iref copies

.subckt bias vdd vss iref vpb vnb icas vvar vvar_low fb vx

* iref sink, 25 uA per finger
* Long L because the feed's drain follows vdd through the pfet master diode.
xmn_ref1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn_ref2 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn_feed vpm iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pfet master and copies, 2.5 uA per 8/2 finger: R_m 50 uA, vnb 50 uA, icas 10 uA, OTA tail 10 uA,
* varactor string 10 uA
* Low current density keeps |vds| headroom at ss_cold, where |vgs| reaches 1.25 V.
xmp_master vpm vpm vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=10 ad=23.2 as=23.2 pd=165.8 ps=165.8
xmp_rm vm vpm vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6
xmp_vnb vnb vpm vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6
xmp_icas icas vpm vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xmp_tail tail vpm vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32

* buffer reference diode, 50 uA
xmn_vnb vnb vnb vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* metal replica, 2 kOhm of met1 for 0.1 V at 50 uA
r_m vm vss sky130_fd_pr__res_generic_m1 w=0.14 l=1629

* OTA input pair, 5 uA each
* The pfet's high threshold lets the drains sit up to 1 V above the 0.1 V gates, and
* the body on the tail node keeps the tail pfet out of triode at ss_cold.
xmp_in1 d1 vm tail tail sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmp_in2 o1 fb tail tail sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* OTA mirror load, long L for gain
xmn_ld1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ld2 o1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dominant pole, about 1 pF for a crossing near 8 MHz
xc_comp o1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* vpb driver into a two-unit pfet diode
* The driver has five times the load's W, so o1 sits near d1 when the diode carries 25 uA.
xmn_drv vpb o1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
xmp_dio1 vpb vpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_dio2 vpb vpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* V-I pfet, four DAC units so that one unit carries I_x/4
xmp_vi1 vx vpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_vi2 vx vpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_vi3 vx vpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_vi4 vx vpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* R_p0, 3.6 kOhm of high_po for I_x near 27 uA; wide so the untracked heads stay small
xr_p0 vx vss vss sky130_fd_pr__res_high_po w=2 l=22

* varactor gate bias: 10 uA of iref into an equal-segment n+ diffusion string
* The taps follow iref and the diffusion, not vdd, so the tuning curve stays put when the
* supply moves. The diffusion's +1.6e-3/K lifts the taps by about as much as the varactor's
* C-V moves with temperature (about +1.2 mV/K), where poly (+0.6e-3/K) would follow it halfway.
* The top tap stays under 1.37 V (vdd - 0.25 V at 1.62 V) at every corner: 1.31 V at fast
* process, 125 C, res high, where the diffusion reads highest.
* The lower tap sits 25 of 44 segments up. At 7/11 both groups' steps overlap near vtune 0.65 V
* at fast process and the local Kvco there reached 253 MHz/V; at 6/11 the hot, fast-supply
* crossings lost their mean Kvco over 0.5 to 1.3 V (139 MHz/V).
xmp_var string vpm vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xr_s1 string s1 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s2 s1 s2 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s3 s2 s3 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s4 s3 s4 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s5 s4 s5 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s6 s5 s6 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s7 s6 s7 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s8 s7 s8 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s9 s8 s9 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s10 s9 s10 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s11 s10 s11 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s12 s11 s12 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s13 s12 s13 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s14 s13 s14 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s15 s14 s15 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s16 s15 s16 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s17 s16 s17 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s18 s17 s18 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s19 s18 low vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s20 low s20 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s21 s20 s21 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s22 s21 s22 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s23 s22 s23 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s24 s23 s24 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s25 s24 s25 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s26 s25 s26 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s27 s26 s27 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s28 s27 s28 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s29 s28 s29 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s30 s29 s30 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s31 s30 s31 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s32 s31 s32 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s33 s32 s33 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s34 s33 s34 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s35 s34 s35 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s36 s35 s36 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s37 s36 s37 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s38 s37 s38 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s39 s38 s39 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s40 s39 s40 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s41 s40 s41 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s42 s41 s42 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s43 s42 s43 vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xr_s44 s43 vss vss sky130_fd_pr__res_generic_nd w=1 l=19.75
xc_string string vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* tap filters, 2 MOhm into 3.6 pF each
* The varactor turns common-mode noise on its gate bias into FM noise, and one pole at the
* string is not enough at 1 MHz.
xr_f1 string f1 vss sky130_fd_pr__res_high_po_0p35 l=250
xr_f2 f1 f2 vss sky130_fd_pr__res_high_po_0p35 l=250
xr_f3 f2 f3 vss sky130_fd_pr__res_high_po_0p35 l=250
xr_f4 f3 f4 vss sky130_fd_pr__res_high_po_0p35 l=250
xr_f5 f4 f5 vss sky130_fd_pr__res_high_po_0p35 l=250
xr_f6 f5 f6 vss sky130_fd_pr__res_high_po_0p35 l=250
xr_f7 f6 f7 vss sky130_fd_pr__res_high_po_0p35 l=250
xr_f8 f7 vvar vss sky130_fd_pr__res_high_po_0p35 l=250
xc_var1 vvar vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc_var2 vvar vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xr_l1 low l1 vss sky130_fd_pr__res_high_po_0p35 l=250
xr_l2 l1 l2 vss sky130_fd_pr__res_high_po_0p35 l=250
xr_l3 l2 l3 vss sky130_fd_pr__res_high_po_0p35 l=250
xr_l4 l3 l4 vss sky130_fd_pr__res_high_po_0p35 l=250
xr_l5 l4 l5 vss sky130_fd_pr__res_high_po_0p35 l=250
xr_l6 l5 l6 vss sky130_fd_pr__res_high_po_0p35 l=250
xr_l7 l6 l7 vss sky130_fd_pr__res_high_po_0p35 l=250
xr_l8 l7 vvar_low vss sky130_fd_pr__res_high_po_0p35 l=250
xc_low1 vvar_low vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc_low2 vvar_low vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends bias
