blunc input review bench: design-review findings R1, R2 and R4 at single frequencies
* R1: C at x, L0 removed, = Im(Y)/w at 3.1, 5 and 7 GHz (budget 0.6 pF); S11 at the band
* edges is the sp bench's.
* R2: k = v(g3)/v(x), the Cb3 divider (at least 0.85 planned).
* R4: the drains' responses v(d1)/v(x) against -v(d3)/v(x), magnitude and phase.
* D7: the boost's gain A = -v(g1)/v(x) at M1's gate, magnitude and phase (negative: a lag),
* and the phase of 1 + A, which the match (1+A)*gm1*Rs = 1 and the balance want at zero.
* Printed as name = value by echo, from node-voltage ratios of one .ac sweep.
.include $ROOT/blocks/blunc_ind.spice
.include $ROOT/blocks/blunc_core.spice
.include $ROOT/blocks/blunc_routes.spice
.include $ROOT/blocks/blunc.spice
.include $ROOT/benches/fixture.inc
Vs  src 0 dc 0 ac 1
Rs  src rfin 50
Rlp po 0 50
Rln pn 0 50
.control
* 40 points 100 MHz apart: index 0 is 3.1 GHz, 19 is 5 GHz, 39 is 7 GHz.
ac lin 40 3.1e9 7e9
let k = mag(v(xdut.xcore.g3) / v(xdut.rfin_c))
let h1 = v(xdut.xcore.d1) / v(xdut.rfin_c)
let h3 = -v(xdut.xcore.d3) / v(xdut.rfin_c)
let h1m = mag(h1)
let h3m = mag(h3)
let bal = db(h1 / h3)
let dph = 180 / pi * cph(h1 / h3)
let av = -v(xdut.xcore.g1) / v(xdut.rfin_c)
let am = mag(av)
let aph = 180 / pi * cph(av)
let a1ph = 180 / pi * cph(1 + av)
let a_3g1_v = am[0]
echo "a_3g1 = $&a_3g1_v"
let a_5g_v = am[19]
echo "a_5g = $&a_5g_v"
let a_7g_v = am[39]
echo "a_7g = $&a_7g_v"
let a_phase_3g1_deg_v = aph[0]
echo "a_phase_3g1_deg = $&a_phase_3g1_deg_v"
let a_phase_5g_deg_v = aph[19]
echo "a_phase_5g_deg = $&a_phase_5g_deg_v"
let a_phase_7g_deg_v = aph[39]
echo "a_phase_7g_deg = $&a_phase_7g_deg_v"
let one_plus_a_phase_3g1_deg_v = a1ph[0]
echo "one_plus_a_phase_3g1_deg = $&one_plus_a_phase_3g1_deg_v"
let one_plus_a_phase_5g_deg_v = a1ph[19]
echo "one_plus_a_phase_5g_deg = $&one_plus_a_phase_5g_deg_v"
let one_plus_a_phase_7g_deg_v = a1ph[39]
echo "one_plus_a_phase_7g_deg = $&one_plus_a_phase_7g_deg_v"
let k_5g_v = k[19]
echo "k_5g = $&k_5g_v"
let h1_3g1_v = h1m[0]
echo "h1_3g1 = $&h1_3g1_v"
let h1_5g_v = h1m[19]
echo "h1_5g = $&h1_5g_v"
let h1_7g_v = h1m[39]
echo "h1_7g = $&h1_7g_v"
let h3_3g1_v = h3m[0]
echo "h3_3g1 = $&h3_3g1_v"
let h3_5g_v = h3m[19]
echo "h3_5g = $&h3_5g_v"
let h3_7g_v = h3m[39]
echo "h3_7g = $&h3_7g_v"
let drain_balance_3g1_db_v = bal[0]
echo "drain_balance_3g1_db = $&drain_balance_3g1_db_v"
let drain_balance_5g_db_v = bal[19]
echo "drain_balance_5g_db = $&drain_balance_5g_db_v"
let drain_balance_7g_db_v = bal[39]
echo "drain_balance_7g_db = $&drain_balance_7g_db_v"
let drain_phase_3g1_deg_v = dph[0]
echo "drain_phase_3g1_deg = $&drain_phase_3g1_deg_v"
let drain_phase_5g_deg_v = dph[19]
echo "drain_phase_5g_deg = $&drain_phase_5g_deg_v"
let drain_phase_7g_deg_v = dph[39]
echo "drain_phase_7g_deg = $&drain_phase_7g_deg_v"
* L0 removed: its inductance made 1 H and its substrate resistor 1 TOhm (the DC return stays).
alter @l.xdut.xl0.l1[inductance] = 1
alter @r.xdut.xl0.rp[resistance] = 1e12
ac lin 40 3.1e9 7e9
let yx = (v(src) - v(rfin)) / (50 * v(rfin))
let cx = 1e15 * imag(yx) / (2 * pi * frequency)
let cx_3g1_ff_v = cx[0]
echo "cx_3g1_ff = $&cx_3g1_ff_v"
let cx_5g_ff_v = cx[19]
echo "cx_5g_ff = $&cx_5g_ff_v"
let cx_7g_ff_v = cx[39]
echo "cx_7g_ff = $&cx_7g_ff_v"
let cx_max = vecmax(cx)
echo "cx_max_ff = $&cx_max"
.endc
.end
