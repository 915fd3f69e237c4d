* Nittank quadrature divider: two CML latches in a master-slave loop, I from the master, Q from the slave
.subckt divider clkp clkn lo_ip lo_in lo_qp lo_qn vnb lo_on lo_onb vdd vss

* reference, a copy of the bias's 50 uA vnb diode
xref nref vnb vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xen pd lo_on nref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xpoff pd lo_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail gate: 50 uA into a diode, one sixteenth of each latch's tail
xpt nt pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xnt nt nt vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntoff nt lo_onb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clock common mode: a clock device at its balanced current density on 3 kOhm
* The 0.3 V across the resistor is what the tails keep for headroom. The branch runs at 100 uA,
* not less, because it charges both coupling capacitors when lo_en rises.
xpc nc pd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xnc nc nc nlvl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrlvl nlvl vss vss sky130_fd_pr__res_high_po_0p35 l=3
xncoff nc lo_onb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clock coupling, about 80 fF a side against 20 fF of clock gates
* The top plates face the buffer, so the bottom plates' substrate capacitance loads the gates
* and not outp and outn.
xccp clkp gp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn clkn gn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xrbp nc gp vss sky130_fd_pr__res_high_po_0p35 l=10
xrbn nc gn vss sky130_fd_pr__res_high_po_0p35 l=10

* master: tracks while clkp is high
* Each tail is 16 diodes' worth, about 0.68 mA at tt, and the clock pair steers all of it with
* the buffer's least swing. The cross-coupled pair is wider than the input pair, or at ss_hot the
* latch loses its state while holding at 1.7 GHz in. The loads of about 970 Ohm give 0.66 V of
* swing and a time constant near 60 ps with 30 fF on the pin.
xtm tm nt vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=18.56 as=18.56 pd=137.28 ps=137.28
xcsm sm gp tm vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xchm hm gn tm vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xdmp lo_in lo_qn sm vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdmn lo_ip lo_qp sm vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xhmp lo_in lo_ip hm vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.9 ps=20.9
xhmn lo_ip lo_in hm vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.9 ps=20.9
xrmp vdd lo_ip vss sky130_fd_pr__res_high_po_1p41 l=3
xrmn vdd lo_in vss sky130_fd_pr__res_high_po_1p41 l=3

* slave: tracks while clkn is high
xts ts nt vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=18.56 as=18.56 pd=137.28 ps=137.28
xcss ss gn ts vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xchs hs gp ts vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xdsp lo_qn lo_ip ss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdsn lo_qp lo_in ss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xhsp lo_qn lo_qp hs vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.9 ps=20.9
xhsn lo_qp lo_qn hs vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.9 ps=20.9
xrsp vdd lo_qp vss sky130_fd_pr__res_high_po_1p41 l=3
xrsn vdd lo_qn vss sky130_fd_pr__res_high_po_1p41 l=3
.ends divider
