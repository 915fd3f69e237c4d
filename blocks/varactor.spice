* Nittank varactor pair: AC-coupled pfets in two bias groups, sources and drains on vss, wells on vtune

* A pfet whose source and drain sit at vss cannot invert while its gate stays above ground,
* so the capacitance falls steadily as vtune lifts the well above the gate. The gates sit at
* vvar (0.99 V at tt) and vvar_low (0.56 V) from the bias string, and each group's step in the
* tuning curve lands in its own part of 0.3 to 1.5 V, which straightens the curve.
.subckt varactor tp tn gate_p gate_n gate_low_p gate_low_n vtune vvar vvar_low vss

* upper group, gates on vvar
* 54 units of 5/0.5 a side and 5.5 pF of coupling (4.8x the group's peak capacitance). The
* upper group sets Kvco over most of the range, and with 48 units the hot, res-low crossings
* fell under 140 MHz/V; the largest, at slow-fast process and -40 C, is about 215 MHz/V,
* under the 250 MHz/V that the FM noise allows.
* Top plates on the tank: the met3 bottom plate's substrate capacitance then sits
* behind the coupling capacitor, not on the tank.
* We repeat single-finger units with m= instead of one multi-finger device: the
* kit's body resistors (rbodymod 1, 50 Ohm) do not scale with fingers, and
* one wide multi-finger instance reads Q near 2.
* Bias 2.53 MOhm a side in eight segments, which keep the resistor's body capacitance off the gate.
* The bias resistors set the gates' FM noise at 1 MHz, above the feed's pole, where the gate's
* noise voltage falls as 1/(C sqrt(R)); the gate's bias time constant is then about 15 us.
xcp0 tp gate_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp1 tp gate_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp2 tp gate_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn0 tn gate_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn1 tn gate_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn2 tn gate_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmp vss gate_p vss vtune sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 m=54 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn vss gate_n vss vtune sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 m=54 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrp0 gate_p rp1 vss sky130_fd_pr__res_high_po_0p35 l=316.67
xrp1 rp1 rp2 vss sky130_fd_pr__res_high_po_0p35 l=316.67
xrp2 rp2 rp3 vss sky130_fd_pr__res_high_po_0p35 l=316.67
xrp3 rp3 rp4 vss sky130_fd_pr__res_high_po_0p35 l=316.67
xrp4 rp4 rp5 vss sky130_fd_pr__res_high_po_0p35 l=316.67
xrp5 rp5 rp6 vss sky130_fd_pr__res_high_po_0p35 l=316.67
xrp6 rp6 rp7 vss sky130_fd_pr__res_high_po_0p35 l=316.67
xrp7 rp7 vvar vss sky130_fd_pr__res_high_po_0p35 l=316.67
xrn0 gate_n rn1 vss sky130_fd_pr__res_high_po_0p35 l=316.67
xrn1 rn1 rn2 vss sky130_fd_pr__res_high_po_0p35 l=316.67
xrn2 rn2 rn3 vss sky130_fd_pr__res_high_po_0p35 l=316.67
xrn3 rn3 rn4 vss sky130_fd_pr__res_high_po_0p35 l=316.67
xrn4 rn4 rn5 vss sky130_fd_pr__res_high_po_0p35 l=316.67
xrn5 rn5 rn6 vss sky130_fd_pr__res_high_po_0p35 l=316.67
xrn6 rn6 rn7 vss sky130_fd_pr__res_high_po_0p35 l=316.67
xrn7 rn7 vvar vss sky130_fd_pr__res_high_po_0p35 l=316.67

* lower group, gates on vvar_low
* 18 units on 3.7 pF of coupling, which hold the curve's low end. Its bias resistor, 4.78 MOhm
* a side, is 1.9 times the upper group's, and its share of Kvco at mid-rail is under a fifth, so
* its FM noise stays well below the upper group's.
xcp_low0 tp gate_low_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp_low1 tp gate_low_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn_low0 tn gate_low_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn_low1 tn gate_low_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmp_low vss gate_low_p vss vtune sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 m=18 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn_low vss gate_low_n vss vtune sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 m=18 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrp_low0 gate_low_p rp_low1 vss sky130_fd_pr__res_high_po_0p35 l=600
xrp_low1 rp_low1 rp_low2 vss sky130_fd_pr__res_high_po_0p35 l=600
xrp_low2 rp_low2 rp_low3 vss sky130_fd_pr__res_high_po_0p35 l=600
xrp_low3 rp_low3 rp_low4 vss sky130_fd_pr__res_high_po_0p35 l=600
xrp_low4 rp_low4 rp_low5 vss sky130_fd_pr__res_high_po_0p35 l=600
xrp_low5 rp_low5 rp_low6 vss sky130_fd_pr__res_high_po_0p35 l=600
xrp_low6 rp_low6 rp_low7 vss sky130_fd_pr__res_high_po_0p35 l=600
xrp_low7 rp_low7 vvar_low vss sky130_fd_pr__res_high_po_0p35 l=600
xrn_low0 gate_low_n rn_low1 vss sky130_fd_pr__res_high_po_0p35 l=600
xrn_low1 rn_low1 rn_low2 vss sky130_fd_pr__res_high_po_0p35 l=600
xrn_low2 rn_low2 rn_low3 vss sky130_fd_pr__res_high_po_0p35 l=600
xrn_low3 rn_low3 rn_low4 vss sky130_fd_pr__res_high_po_0p35 l=600
xrn_low4 rn_low4 rn_low5 vss sky130_fd_pr__res_high_po_0p35 l=600
xrn_low5 rn_low5 rn_low6 vss sky130_fd_pr__res_high_po_0p35 l=600
xrn_low6 rn_low6 rn_low7 vss sky130_fd_pr__res_high_po_0p35 l=600
xrn_low7 rn_low7 vvar_low vss sky130_fd_pr__res_high_po_0p35 l=600
.ends varactor
