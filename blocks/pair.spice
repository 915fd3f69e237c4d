* Nittank cross-coupled pair
.subckt pair tp tn tail vss
* W for gm Rp / 2 above 2 at ss_hot with amplitude code 0; minimum L keeps Cgs and Cgd low
xm1 tp tn tail vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=34.8 pd=253.92 ps=253.92
xm2 tn tp tail vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=34.8 pd=253.92 ps=253.92
.ends pair
