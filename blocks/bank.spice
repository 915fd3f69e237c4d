* Nittank bank: 4-bit switched MIM bank across the tank
* Written by scripts/bank_gen.py; edit the sizes there, not here.

.subckt bank tp tn sw0 sw1 sw2 sw3 swb0 swb1 swb2 swb3 vdd vss

* half-supply hold reference
* About 3 uA through the divider, tapped near vss for the floor. Decoupled to both rails
* so mid follows vdd/2 through a supply step.
xrupper0 vdd upper1 vss sky130_fd_pr__res_high_po_0p35 l=100
xrupper1 upper1 upper2 vss sky130_fd_pr__res_high_po_0p35 l=100
xrupper2 upper2 mid vss sky130_fd_pr__res_high_po_0p35 l=100
xrlower0 mid lower1 vss sky130_fd_pr__res_high_po_0p35 l=100
xrlower1 lower1 lower2 vss sky130_fd_pr__res_high_po_0p35 l=100
xrlower2 lower2 floor vss sky130_fd_pr__res_high_po_0p35 l=90
xrfloor floor vss vss sky130_fd_pr__res_high_po_0p35 l=10
xcmid_top vdd mid sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcmid_bottom mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* floor for the on plates
* The on plates sit about 30 mV above vss, not on it. Their few mV of swing would otherwise
* take the switch's gate-to-source voltage past vdd, over 1.98 V at ff_cold.
xcfloor floor vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* bit 0, one unit
* plates sized for a 0.13 pF step over the switch's off capacitance, so code 15 reaches 2.1 GHz at ff
xcap_p0_0 tp plate_p0_0 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xcap_n0_0 tn plate_n0_0 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
* 120 um in all for about 7 Ohm on, bank Q near 60 at code 15; minimum L
* The drawn switch's stripe-to-stripe fringe adds to its off capacitance in proportion
* to its width, so a wider switch costs band top at code 0.
* The switch is two halves with their drains on opposite plates. The model's 40/60 charge
* partition makes one device non-reciprocal at Vds = 0, and .ac would then read a Q that
* hangs on the sign of a nanovolt offset.
xswitch_p0_0 plate_p0_0 sw0 plate_n0_0 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.9 as=11.35 pd=63.96 ps=74.54
xswitch_n0_0 plate_n0_0 sw0 plate_p0_0 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.9 as=11.35 pd=63.96 ps=74.54
* pull-downs only set the DC level of an on bit, so minimum size
xpull_p0_0 plate_p0_0 sw0 floor vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpull_n0_0 plate_n0_0 sw0 floor vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* The hold switch opens when the bit is on, so the on plates draw no current from mid.
* Each hold leg is about 200 kOhm, high enough to keep the off-state Q near 100.
xhold0_0 mid swb0 hold0_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrhold_p0_0 hold0_0 plate_p0_0 vss sky130_fd_pr__res_high_po_0p35 l=200
xrhold_n0_0 hold0_0 plate_n0_0 vss sky130_fd_pr__res_high_po_0p35 l=200

* bit 1, two units as bit 0
xcap_p1_0 tp plate_p1_0 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xcap_n1_0 tn plate_n1_0 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xswitch_p1_0 plate_p1_0 sw1 plate_n1_0 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.9 as=11.35 pd=63.96 ps=74.54
xswitch_n1_0 plate_n1_0 sw1 plate_p1_0 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.9 as=11.35 pd=63.96 ps=74.54
xpull_p1_0 plate_p1_0 sw1 floor vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpull_n1_0 plate_n1_0 sw1 floor vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold1_0 mid swb1 hold1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrhold_p1_0 hold1_0 plate_p1_0 vss sky130_fd_pr__res_high_po_0p35 l=200
xrhold_n1_0 hold1_0 plate_n1_0 vss sky130_fd_pr__res_high_po_0p35 l=200
xcap_p1_1 tp plate_p1_1 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xcap_n1_1 tn plate_n1_1 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xswitch_p1_1 plate_p1_1 sw1 plate_n1_1 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.9 as=11.35 pd=63.96 ps=74.54
xswitch_n1_1 plate_n1_1 sw1 plate_p1_1 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.9 as=11.35 pd=63.96 ps=74.54
xpull_p1_1 plate_p1_1 sw1 floor vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpull_n1_1 plate_n1_1 sw1 floor vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold1_1 mid swb1 hold1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrhold_p1_1 hold1_1 plate_p1_1 vss sky130_fd_pr__res_high_po_0p35 l=200
xrhold_n1_1 hold1_1 plate_n1_1 vss sky130_fd_pr__res_high_po_0p35 l=200

* bit 2, four units as bit 0
xcap_p2_0 tp plate_p2_0 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xcap_n2_0 tn plate_n2_0 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xswitch_p2_0 plate_p2_0 sw2 plate_n2_0 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.9 as=11.35 pd=63.96 ps=74.54
xswitch_n2_0 plate_n2_0 sw2 plate_p2_0 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.9 as=11.35 pd=63.96 ps=74.54
xpull_p2_0 plate_p2_0 sw2 floor vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpull_n2_0 plate_n2_0 sw2 floor vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold2_0 mid swb2 hold2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrhold_p2_0 hold2_0 plate_p2_0 vss sky130_fd_pr__res_high_po_0p35 l=200
xrhold_n2_0 hold2_0 plate_n2_0 vss sky130_fd_pr__res_high_po_0p35 l=200
xcap_p2_1 tp plate_p2_1 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xcap_n2_1 tn plate_n2_1 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xswitch_p2_1 plate_p2_1 sw2 plate_n2_1 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.9 as=11.35 pd=63.96 ps=74.54
xswitch_n2_1 plate_n2_1 sw2 plate_p2_1 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.9 as=11.35 pd=63.96 ps=74.54
xpull_p2_1 plate_p2_1 sw2 floor vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpull_n2_1 plate_n2_1 sw2 floor vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold2_1 mid swb2 hold2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrhold_p2_1 hold2_1 plate_p2_1 vss sky130_fd_pr__res_high_po_0p35 l=200
xrhold_n2_1 hold2_1 plate_n2_1 vss sky130_fd_pr__res_high_po_0p35 l=200
xcap_p2_2 tp plate_p2_2 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xcap_n2_2 tn plate_n2_2 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xswitch_p2_2 plate_p2_2 sw2 plate_n2_2 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.9 as=11.35 pd=63.96 ps=74.54
xswitch_n2_2 plate_n2_2 sw2 plate_p2_2 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.9 as=11.35 pd=63.96 ps=74.54
xpull_p2_2 plate_p2_2 sw2 floor vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpull_n2_2 plate_n2_2 sw2 floor vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold2_2 mid swb2 hold2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrhold_p2_2 hold2_2 plate_p2_2 vss sky130_fd_pr__res_high_po_0p35 l=200
xrhold_n2_2 hold2_2 plate_n2_2 vss sky130_fd_pr__res_high_po_0p35 l=200
xcap_p2_3 tp plate_p2_3 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xcap_n2_3 tn plate_n2_3 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xswitch_p2_3 plate_p2_3 sw2 plate_n2_3 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.9 as=11.35 pd=63.96 ps=74.54
xswitch_n2_3 plate_n2_3 sw2 plate_p2_3 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.9 as=11.35 pd=63.96 ps=74.54
xpull_p2_3 plate_p2_3 sw2 floor vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpull_n2_3 plate_n2_3 sw2 floor vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold2_3 mid swb2 hold2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrhold_p2_3 hold2_3 plate_p2_3 vss sky130_fd_pr__res_high_po_0p35 l=200
xrhold_n2_3 hold2_3 plate_n2_3 vss sky130_fd_pr__res_high_po_0p35 l=200

* bit 3, eight units as bit 0
xcap_p3_0 tp plate_p3_0 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xcap_n3_0 tn plate_n3_0 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xswitch_p3_0 plate_p3_0 sw3 plate_n3_0 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.9 as=11.35 pd=63.96 ps=74.54
xswitch_n3_0 plate_n3_0 sw3 plate_p3_0 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.9 as=11.35 pd=63.96 ps=74.54
xpull_p3_0 plate_p3_0 sw3 floor vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpull_n3_0 plate_n3_0 sw3 floor vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold3_0 mid swb3 hold3_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrhold_p3_0 hold3_0 plate_p3_0 vss sky130_fd_pr__res_high_po_0p35 l=200
xrhold_n3_0 hold3_0 plate_n3_0 vss sky130_fd_pr__res_high_po_0p35 l=200
xcap_p3_1 tp plate_p3_1 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xcap_n3_1 tn plate_n3_1 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xswitch_p3_1 plate_p3_1 sw3 plate_n3_1 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.9 as=11.35 pd=63.96 ps=74.54
xswitch_n3_1 plate_n3_1 sw3 plate_p3_1 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.9 as=11.35 pd=63.96 ps=74.54
xpull_p3_1 plate_p3_1 sw3 floor vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpull_n3_1 plate_n3_1 sw3 floor vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold3_1 mid swb3 hold3_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrhold_p3_1 hold3_1 plate_p3_1 vss sky130_fd_pr__res_high_po_0p35 l=200
xrhold_n3_1 hold3_1 plate_n3_1 vss sky130_fd_pr__res_high_po_0p35 l=200
xcap_p3_2 tp plate_p3_2 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xcap_n3_2 tn plate_n3_2 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xswitch_p3_2 plate_p3_2 sw3 plate_n3_2 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.9 as=11.35 pd=63.96 ps=74.54
xswitch_n3_2 plate_n3_2 sw3 plate_p3_2 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.9 as=11.35 pd=63.96 ps=74.54
xpull_p3_2 plate_p3_2 sw3 floor vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpull_n3_2 plate_n3_2 sw3 floor vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold3_2 mid swb3 hold3_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrhold_p3_2 hold3_2 plate_p3_2 vss sky130_fd_pr__res_high_po_0p35 l=200
xrhold_n3_2 hold3_2 plate_n3_2 vss sky130_fd_pr__res_high_po_0p35 l=200
xcap_p3_3 tp plate_p3_3 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xcap_n3_3 tn plate_n3_3 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xswitch_p3_3 plate_p3_3 sw3 plate_n3_3 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.9 as=11.35 pd=63.96 ps=74.54
xswitch_n3_3 plate_n3_3 sw3 plate_p3_3 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.9 as=11.35 pd=63.96 ps=74.54
xpull_p3_3 plate_p3_3 sw3 floor vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpull_n3_3 plate_n3_3 sw3 floor vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold3_3 mid swb3 hold3_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrhold_p3_3 hold3_3 plate_p3_3 vss sky130_fd_pr__res_high_po_0p35 l=200
xrhold_n3_3 hold3_3 plate_n3_3 vss sky130_fd_pr__res_high_po_0p35 l=200
xcap_p3_4 tp plate_p3_4 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xcap_n3_4 tn plate_n3_4 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xswitch_p3_4 plate_p3_4 sw3 plate_n3_4 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.9 as=11.35 pd=63.96 ps=74.54
xswitch_n3_4 plate_n3_4 sw3 plate_p3_4 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.9 as=11.35 pd=63.96 ps=74.54
xpull_p3_4 plate_p3_4 sw3 floor vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpull_n3_4 plate_n3_4 sw3 floor vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold3_4 mid swb3 hold3_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrhold_p3_4 hold3_4 plate_p3_4 vss sky130_fd_pr__res_high_po_0p35 l=200
xrhold_n3_4 hold3_4 plate_n3_4 vss sky130_fd_pr__res_high_po_0p35 l=200
xcap_p3_5 tp plate_p3_5 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xcap_n3_5 tn plate_n3_5 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xswitch_p3_5 plate_p3_5 sw3 plate_n3_5 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.9 as=11.35 pd=63.96 ps=74.54
xswitch_n3_5 plate_n3_5 sw3 plate_p3_5 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.9 as=11.35 pd=63.96 ps=74.54
xpull_p3_5 plate_p3_5 sw3 floor vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpull_n3_5 plate_n3_5 sw3 floor vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold3_5 mid swb3 hold3_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrhold_p3_5 hold3_5 plate_p3_5 vss sky130_fd_pr__res_high_po_0p35 l=200
xrhold_n3_5 hold3_5 plate_n3_5 vss sky130_fd_pr__res_high_po_0p35 l=200
xcap_p3_6 tp plate_p3_6 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xcap_n3_6 tn plate_n3_6 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xswitch_p3_6 plate_p3_6 sw3 plate_n3_6 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.9 as=11.35 pd=63.96 ps=74.54
xswitch_n3_6 plate_n3_6 sw3 plate_p3_6 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.9 as=11.35 pd=63.96 ps=74.54
xpull_p3_6 plate_p3_6 sw3 floor vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpull_n3_6 plate_n3_6 sw3 floor vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold3_6 mid swb3 hold3_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrhold_p3_6 hold3_6 plate_p3_6 vss sky130_fd_pr__res_high_po_0p35 l=200
xrhold_n3_6 hold3_6 plate_n3_6 vss sky130_fd_pr__res_high_po_0p35 l=200
xcap_p3_7 tp plate_p3_7 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xcap_n3_7 tn plate_n3_7 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xswitch_p3_7 plate_p3_7 sw3 plate_n3_7 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.9 as=11.35 pd=63.96 ps=74.54
xswitch_n3_7 plate_n3_7 sw3 plate_p3_7 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.9 as=11.35 pd=63.96 ps=74.54
xpull_p3_7 plate_p3_7 sw3 floor vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpull_n3_7 plate_n3_7 sw3 floor vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold3_7 mid swb3 hold3_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrhold_p3_7 hold3_7 plate_p3_7 vss sky130_fd_pr__res_high_po_0p35 l=200
xrhold_n3_7 hold3_7 plate_n3_7 vss sky130_fd_pr__res_high_po_0p35 l=200
.ends bank
