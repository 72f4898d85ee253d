* Series R and C to ground at port 1: S11 = (Z - 50)/(Z + 50), Z = R + 1/(j*w*C)
* Port 2 is a second port on its own, as ngspice's .sp needs two.
Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
R1 p1 m 20
C1 m 0 1p
Vp2 p2 0 dc 0 portnum 2 z0 50
R2 p2 0 50

.control
sp lin 10 1g 10g
write sp.raw
set filetype=ascii
write sp_ascii.raw
.endc
.end
