* two levels of hierarchy, a parasitic cell without transistors, fingers and a continuation line
.subckt wire_rc a b
R1 a b 10
C1 b 0 0.1f
.ends wire_rc

.subckt inverter a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2
Np y a vdd vdd pmos_lvt l=20n
+ nfin=2 m=4
Xwire y y_far wire_rc
.ends inverter

.subckt pair a y vdd vss
Xfirst a mid vdd vss inverter
Xsecond mid y vdd vss inverter
Cmid mid vss 0.2f
.ends pair

.subckt spare a y vdd vss
Nunused y a vss vss nmos_lvt l=20n nfin=1
.ends spare
