* Nittank output buffer: nfet source followers with switched 1 mA sinks
.subckt buffer tp tn outp outn vnb tail_en vdd vss

* followers; W for 1/gm well below the 50 fF load's reactance at 2.4 GHz
xfp vdd tp outp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xfn vdd tn outn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64

* sinks, 20 times the bias's w=5 l=1 diode at 50 uA
* Their gates stay on vnb; enable switches a series device instead, so no gate
* charge is shared with the bias at enable.
xsp sp vnb vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=20 ad=29 as=29 pd=211.6 ps=211.6
xsn sn vnb vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=20 ad=29 as=29 pd=211.6 ps=211.6

* enable switches, about 0.05 V drop at 1 mA
xswp outp tail_en sp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xswn outn tail_en sn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
.ends buffer
