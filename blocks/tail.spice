* Nittank tail: cascoded 1:50 nfet mirror from the DAC current
.subckt tail itail idac icas tail_en tail_enb vdd vss

* mirror reference and its gate filter
* The tail current's noise near 1 MHz moves the frequency through the swing and the AC-coupled
* varactor gates, so the filter's corner sits near 13.6 kHz (400 kOhm into about 31 pF, the
* output device's own gate included): it cuts the bias, DAC and reference noise, and its
* resistor's own noise falls as 1/(C sqrt(R)) above the corner. After iref arrives the gate
* takes 60 to 77 us to settle within 1 %; the enable boost below covers only tail_en's edge.
xref idac idac vss vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48
xrf idac vg vss sky130_fd_pr__res_high_po_0p35 l=400
* gate capacitors, about 3.4 pF of thin oxide each
xcg1 vss vg vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcg2 vss vg vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcg3 vss vg vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcg4 vss vg vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror output, 50 times the reference, in two halves
* L = 2 um because the output device's own flicker noise, which no filter reaches, falls as 1/L
* at a fixed W/L; the kit's models bin a device up to about 1 mm of width.
xout1 mid vg vss vss sky130_fd_pr__nfet_01v8 w=750 l=2 nf=150 ad=217.5 as=217.5 pd=1587 ps=1587
xout2 mid vg vss vss sky130_fd_pr__nfet_01v8 w=750 l=2 nf=150 ad=217.5 as=217.5 pd=1587 ps=1587

* cascode; W sets about 0.15 V overdrive at 7.5 mA to keep the tail node low
xcas itail vcg mid vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=40 ad=116 as=116 pd=823.2 ps=823.2

* cascode bias: icas into a long diode puts vcas near the cascode's Vgs + 0.35 V
xcb icas icas vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reservoir for the cascode gate charge at enable, about 20 times that gate
* Its 27 pF on the diode's 1/gm also puts a pole near 175 kHz in front of the cascode gate, which
* keeps the bias's icas noise at 1 MHz out of the tail current.
xcr1 vss icas vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcr2 vss icas vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcr3 vss icas vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcr4 vss icas vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcr5 vss icas vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcr6 vss icas vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcr7 vss icas vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcr8 vss icas vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* enable: transmission gate onto the cascode gate, pull-down when off
xten icas tail_en vcg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtep icas tail_enb vcg vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xtoff vcg tail_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable boost: after a long power-down, the gate filter is bypassed for a few microseconds after
* tail_en rises
* Turning the cascode on moves the output device from triode to saturation, and its channel
* charge kicks the mirror gate by tens of millivolts; through the 400 kOhm filter that took
* 35 us to settle. The bypass gate rests at idac through 2 MOhm, so the switch sits at Vgs = 0
* and Vds = 0 whenever the tail runs steadily, and tail_en lifts it by about 0.7 vdd through a
* 1.9 pF and 0.85 pF divider.
xcpulse tail_en pulse sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpulse_load pulse vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrpulse pulse idac vss sky130_fd_pr__res_high_po_0p35 l=2000
* clamps the pulse node near -0.6 V when tail_en falls. The node recovers through the 2 MOhm with
* a time constant near 5.5 us, so after en has been low for only a few microseconds tail_en's rise
* no longer lifts the switch, and the kick settles through the 400 kOhm filter.
xdpulse vss pulse sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2
xbypass idac pulse vg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tail
