* The sp bench's contract on the ideal balun, with 0.3 pF across its input
* (S11 and the gains change with frequency), 1 kohm from outp back to the input
* (S12 is not 0, so mu is not just 1/|Sdd22|) and 0.1 pF at outp (a phase imbalance)
.include balun.lib
Vp1 in 0 dc 0 ac 1 portnum 1 z0 50
Vp2 outp 0 dc 0 portnum 2 z0 50
Vp3 outn 0 dc 0 portnum 3 z0 50
Xb in outp outn balun
Cin in 0 0.3p
Rfb outp in 1k
Cp outp 0 0.1p

.control
sp lin 200 0.1g 20g
write sp.raw
.endc
.end
