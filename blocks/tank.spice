* Nittank spiral: lumped 2 nH centre-tapped symmetric inductor

* Values are fitted so that the inductor extractor reads 2.0 nH and Q = 10 at
* 2.4 GHz (tt, 27 C). Only rs_p and rs_n carry a temperature coefficient and a
* corner, since they are the kit's met5 resistor (tc1 3.5e-3/K, res high and
* low). The windings, their coupling, cs and the substrate network (cox, rsi,
* csi) are ideal elements and stay fixed over temperature and corner.
.subckt tank tp tn ct sub

* windings
* Both halves run from tp towards tn, so a differential current sees 2 L (1 + k).
lp tp mp 0.613n
rs_p mp ct sky130_fd_pr__res_generic_m5 w=10 l=500
rs_n ct mn sky130_fd_pr__res_generic_m5 w=10 l=500
ln mn tn 0.613n
kpn lp ln 0.6

* crossing capacitance
cs tp tn 20f

* oxide and substrate
cox_p tp sp 60f
rsi_p sp sub 400
csi_p sp sub 30f
cox_n tn sn 60f
rsi_n sn sub 400
csi_n sn sub 30f
.ends tank
