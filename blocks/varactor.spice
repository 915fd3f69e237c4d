* Nittank varactor pair: AC-coupled accumulation-mode pfets, wells on vtune

* The gates sit at vvar, 0.8 vdd from the bias (1.30 V at 1.62 V, 1.44 V at 1.8 V,
* 1.58 V at 1.98 V), so gate-to-well runs from about +1.1 to -0.05 V over vtune 0.3 to
* 1.5 V. The C-V curve moves about +0.2 V at ff_hot and -0.15 V at ss_cold; with vvar
* below about 1.4 V at ff_hot the large-signal minimum falls inside vtune 1.5 V and
* Kvco turns negative there.
.subckt varactor tp tn vtune vvar vss

* coupling, 5.5 pF a side: 4.2x the varactor's 1.3 pF peak, so 0.81 to 0.92
* of the tank swing reaches the gate
* Top plates on the tank: the met3 bottom plate's substrate capacitance then sits
* behind the coupling capacitor, not on the tank.
xcp0 tp gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp1 tp gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp2 tp gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn0 tn gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn1 tn gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn2 tn gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* varactors, 60 units of 5/0.5 a side for about 0.24 pF/V differential at mid-rail
* with 0.46 V of swing; more units cost band top at code 0
* We repeat single-finger units with m= instead of one nf=78 device: the
* kit's body resistors (rbodymod 1, 50 Ohm) do not scale with fingers, and
* one wide multi-finger instance reads Q near 2.
xmp vtune gp vtune vtune sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 m=60 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn vtune gn vtune vtune sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 m=60 ad=1.45 as=1.45 pd=10.58 ps=10.58

* gate bias, 1.1 MOhm a side in eight segments
* 1.1 MOhm rather than the minimum 0.5 MOhm keeps the FM noise below
* -128 dBc/Hz at 1 MHz where Kvco peaks, not just at mid-rail. The segments
* keep the resistor's body capacitance off the gate node.
xrp0 gp rp1 vss sky130_fd_pr__res_high_po_0p35 l=150
xrp1 rp1 rp2 vss sky130_fd_pr__res_high_po_0p35 l=150
xrp2 rp2 rp3 vss sky130_fd_pr__res_high_po_0p35 l=150
xrp3 rp3 rp4 vss sky130_fd_pr__res_high_po_0p35 l=150
xrp4 rp4 rp5 vss sky130_fd_pr__res_high_po_0p35 l=150
xrp5 rp5 rp6 vss sky130_fd_pr__res_high_po_0p35 l=150
xrp6 rp6 rp7 vss sky130_fd_pr__res_high_po_0p35 l=150
xrp7 rp7 vvar vss sky130_fd_pr__res_high_po_0p35 l=150
xrn0 gn rn1 vss sky130_fd_pr__res_high_po_0p35 l=150
xrn1 rn1 rn2 vss sky130_fd_pr__res_high_po_0p35 l=150
xrn2 rn2 rn3 vss sky130_fd_pr__res_high_po_0p35 l=150
xrn3 rn3 rn4 vss sky130_fd_pr__res_high_po_0p35 l=150
xrn4 rn4 rn5 vss sky130_fd_pr__res_high_po_0p35 l=150
xrn5 rn5 rn6 vss sky130_fd_pr__res_high_po_0p35 l=150
xrn6 rn6 rn7 vss sky130_fd_pr__res_high_po_0p35 l=150
xrn7 rn7 vvar vss sky130_fd_pr__res_high_po_0p35 l=150
.ends varactor
