blunc noise bench: NF of v(outp) - v(outn) against the 50 ohm source, 3.1 to 7 GHz
* The source resistor and the two 50 ohm output loads are noiseless (noisy=0): the source's
* noise enters only as 4 k T0 Rs in the post step's NF, and the loads' belongs to the next
* stage. Everything in blunc makes noise at the corner's temperature.
* Post step: python3 -m blunc.post noise --terms (nf_max_db, nf_5g_db, nf_3g1_db, nf_7g_db,
* and each device group's term of the noise factor at 3.1, 5 and 7 GHz: design review R2, R3).
.include $ROOT/blocks/blunc_ind.spice
.include $ROOT/blocks/blunc_core.spice
.include $ROOT/blocks/blunc_routes.spice
.include $ROOT/blocks/blunc.spice
.include $ROOT/benches/fixture.inc
Vs  src 0 dc 0 ac 1
Rs  src rfin 50 noisy=0
Rlp po 0 50 noisy=0
Rln pn 0 50 noisy=0
.control
* 40 points, 100 MHz apart: 3.1, 5 and 7 GHz are points; every point a summary, so that
* each device's output noise density is kept.
noise v(po,pn) Vs lin 40 3.1e9 7e9 1
setplot noise1
write noise.raw all
.endc
.end
