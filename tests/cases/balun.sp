* Ideal balun, outp at port 2 and outn at port 3: Sds21 = (0.96 + 0.72)/sqrt(2)
.include balun.lib
Vp1 in 0 dc 0 ac 1 portnum 1 z0 50
Vp2 outp 0 dc 0 portnum 2 z0 50
Vp3 outn 0 dc 0 portnum 3 z0 50
Xb in outp outn balun

.control
sp lin 10 1g 10g
write sp.raw
.endc
.end
