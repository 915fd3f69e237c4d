* Nittank tank: two-port impedance of the spiral model
.include ../blocks/tank.spice

* centre tap and substrate on AC ground
xtank p1 p2 ct 0 tank
vct ct 0 dc 0
i1 0 p1 dc 0 ac 1
i2 0 p2 dc 0 ac 0

.control
set wr_singlescale
ac lin 600 50meg 30g
wrdata tank_port1.txt v(p1) v(p2)
alter i1 acmag = 0
alter i2 acmag = 1
ac lin 600 50meg 30g
wrdata tank_port2.txt v(p1) v(p2)
.endc
.end
