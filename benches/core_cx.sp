blunc core bench: C at x of the drawn core alone, at its operating point
* blunc_core with ideal surroundings in place of the macro's: supplies and n1, n3 at {vdd}
* through 0 V sources (L1, L3 and the routes left out), y joined to d2 (Lb left out), rfin
* returned to ground through 1 H (L0 left out: no resonance), 50 uA into iref, the outputs into
* 50 ohm through 1 nF. C at x = Im(Y)/w at rfin, 3.1 to 7 GHz.
.include $ROOT/blocks/blunc_core.spice
Xcore rfin y d2 n1 n3 outp outn iref vdd_bst vdd_cs vdd_sf vdd_bias 0 0 blunc_core
Vvdd  vdd 0 {vdd}
Vn1   vdd n1 0
Vn3   vdd n3 0
Vbst  vdd vdd_bst 0
Vcs   vdd vdd_cs 0
Vsf   vdd vdd_sf 0
Vbias vdd vdd_bias 0
Vlb   d2 y 0
Iref  vdd iref 50u
L0    rfin 0 1
Cop   outp po 1n
Con   outn pn 1n
Rop   po 0 50
Ron   pn 0 50
Vs    src 0 dc 0 ac 1
Rs    src rfin 50
.control
ac lin 40 3.1e9 7e9
let yx = (v(src) - v(rfin)) / (50 * v(rfin))
let cx = 1e15 * imag(yx) / (2 * pi * frequency)
let cx_max = vecmax(cx)
let cx_min = vecmin(cx)
echo "cx_max_ff = $&cx_max"
echo "cx_min_ff = $&cx_min"
.endc
.end
