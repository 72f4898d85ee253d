* The sp bench's contract on the ideal balun, beside a diode forced with 10 A
* while Newton, gmin and source stepping are off: the operating point falls back
* to a transient, which the raw file does not show
.include balun.lib
Vp1 in 0 dc 0 ac 1 portnum 1 z0 50
Vp2 outp 0 dc 0 portnum 2 z0 50
Vp3 outn 0 dc 0 portnum 3 z0 50
Xb in outp outn balun
.model dhard d is=1e-30 n=1
I1 0 a 10
D1 a 0 dhard
Ra a 0 1e12
.option noopiter gminsteps=0 srcsteps=0

.control
sp lin 200 0.1g 20g
write sp.raw
.endc
.end
