* Nittank tail: cascoded 1:50 nfet mirror from the DAC current
.subckt tail itail idac icas tail_en tail_enb vdd vss

* mirror reference and its gate filter
* The filter corner sits near 100 kHz, so reference noise at the 1 MHz offset is cut.
xref idac idac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xrf idac vg vss sky130_fd_pr__res_high_po_0p35 l=100
* gate capacitor, about 3.4 pF of thin oxide
xcg vss vg vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcg2 vss vg vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror output, 50 times the reference
xout mid vg vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2

* cascode; W sets about 0.15 V overdrive at 7.5 mA to keep the tail node low
xcas itail vcg mid vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=40 ad=116 as=116 pd=823.2 ps=823.2

* cascode bias: icas into a long diode puts vcas near the cascode's Vgs + 0.35 V
xcb icas icas vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reservoir for the cascode gate charge at enable, about 5 times that gate
xcr vss icas vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcr2 vss icas vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* enable: transmission gate onto the cascode gate, pull-down when off
xten icas tail_en vcg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtep icas tail_enb vcg vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xtoff vcg tail_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tail
