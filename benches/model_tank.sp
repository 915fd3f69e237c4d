* Nittank model parameters: differential and common-mode impedance of the spiral
.include ../blocks/nittank.spice

* centre tap and substrate on AC ground
xtank p n ct 0 tank
vct ct 0 0
idrive n p dc 0 ac 1
icommon_p 0 p dc 0 ac 0
icommon_n 0 n dc 0 ac 0

.control
set wr_singlescale
ac lin 15 1.8g 3.2g
wrdata model_tank.txt v(p) - v(n)

* both ends fed together, so each half carries 1 A of common-mode current
alter idrive acmag = 0
alter icommon_p acmag = 1
alter icommon_n acmag = 1
ac lin 1 2.4g 2.4g
wrdata model_tank_common.txt v(p)
.endc
.end
