* The power bench's contract: each pin fed from vdd through its own 0 V source
* (Vxx vdd pin 0, so current into the pin reads positive), resistors as loads
Vdd vdd 0 1.2
Vcg vdd pcg 0
Rcg pcg 0 2k
* 1 mA more into the cg pin from 0.1 to 0.4 ns only, before the averaging window
Ikick pcg 0 pulse(0 1m 0.1n 10p 10p 0.3n 10n)
Vbst vdd pbst 0
Rbst pbst 0 1k
Vcs vdd pcs 0
Rcs pcs 0 200
Vsf vdd psf 0
Rsf psf 0 240
Vbias vdd pbias 0
Rbias pbias 0 4k
Vref vdd pref 0
Rref pref 0 12k

.control
tran 10p 2n
write power.raw v(vdd) i(vcg) i(vbst) i(vcs) i(vsf) i(vbias) i(vref)
.endc
.end
