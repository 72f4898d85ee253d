blunc kick bench: the project's own stability row (design review R8)
* mu from .sp certifies stability only if the terminated circuit has no unstable pole of its
* own. Here current kicks (1 mA for 20 ps) strike x (rfin) and M1's gate node y at 1 ns, with
* the input at 50 ohm, open and shorted, and the outputs on a floating 100 ohm load (so the
* outputs' common mode is free). x and y are written under those names (the post step's
* contract). The post step (python3 -m blunc.post kick) prints each
* case's ring ratio (late over early deviation) and the worst, ring_ratio_max.
.include $ROOT/blocks/blunc_ind.spice
.include $ROOT/blocks/blunc_core.spice
.include $ROOT/blocks/blunc_routes.spice
.include $ROOT/blocks/blunc.spice
.include $ROOT/benches/fixture.inc
.param rin=50
Rin rfin 0 {rin}
Rl  po pn 100
Rfp po 0 1g
Rfn pn 0 1g
Ikx 0 rfin   pulse(0 1m 1n 5p 5p 20p)
Iky 0 xdut.y pulse(0 1m 1n 5p 5p 20p)
.control
tran 2p 8n
let x = v(rfin)
let y = v(xdut.y)
write kick_50.raw time x y v(outp) v(outn)
alterparam rin=1e9
reset
tran 2p 8n
let x = v(rfin)
let y = v(xdut.y)
write kick_open.raw time x y v(outp) v(outn)
alterparam rin=1e-3
reset
tran 2p 8n
let x = v(rfin)
let y = v(xdut.y)
write kick_short.raw time x y v(outp) v(outn)
.endc
.end
