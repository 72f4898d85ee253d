blunc nodes bench: the load on each RF node and the boost's gain A, for the bandwidth budget
* First .ac, the macro as it is: the boost's gain A = -v(g1)/v(x) (M1's gate against its source),
* magnitude and phase at 3.1, 5 and 7 GHz (phase 0 is no lag; design review D7).
* Then L0 opened (1 H, its substrate resistor 1 TOhm; the DC path stays), Lb, L1 and L3 shorted
* (1 fH: each drain's resistor goes to an AC ground, y joins d2), no peaking anywhere, and a 1 A
* .ac current driven into one node at a time: the node's load is C = Im(1/v)/w at 5 GHz, what it
* charges through its resistance: d1 with gp behind Csf, d3 with gn behind Csf, d2 with y and g1
* behind Cg1, x with g2 and g3 behind Cb2 and Cb3 (C at x, Miller shares included), s3 and the
* outputs (with their 50 ohm ports). Printed as c_<node>_ff; doc/bandwidth.md turns them into
* poles.
.include $ROOT/blocks/blunc_ind.spice
.include $ROOT/blocks/blunc_core.spice
.include $ROOT/blocks/blunc_routes.spice
.include $ROOT/blocks/blunc.spice
.include $ROOT/benches/fixture.inc
Vs  src 0 dc 0 ac 1
Rs  src rfin 50
Rlp po 0 50
Rln pn 0 50
Ix  0 xdut.rfin_c dc 0 ac 0
Id2 0 xdut.d2 dc 0 ac 0
Id1 0 xdut.xcore.d1 dc 0 ac 0
Id3 0 xdut.xcore.d3 dc 0 ac 0
Is3 0 xdut.xcore.s3 dc 0 ac 0
Iop 0 outp dc 0 ac 0
Ion 0 outn dc 0 ac 0
.control
* 40 points 100 MHz apart: index 0 is 3.1 GHz, 19 is 5 GHz, 39 is 7 GHz.
ac lin 40 3.1e9 7e9
let a = -v(xdut.xcore.g1) / v(xdut.rfin_c)
let am = mag(a)
let ap = 180 / pi * cph(a)
let a_3g1_v = am[0]
echo "a_3g1 = $&a_3g1_v"
let a_5g_v = am[19]
echo "a_5g = $&a_5g_v"
let a_7g_v = am[39]
echo "a_7g = $&a_7g_v"
let a_phase_3g1_v = ap[0]
echo "a_phase_3g1_deg = $&a_phase_3g1_v"
let a_phase_5g_v = ap[19]
echo "a_phase_5g_deg = $&a_phase_5g_v"
let a_phase_7g_v = ap[39]
echo "a_phase_7g_deg = $&a_phase_7g_v"
alter @l.xdut.xl0.l1[inductance] = 1
alter @r.xdut.xl0.rp[resistance] = 1e12
alter @l.xdut.xlb.l1[inductance] = 1e-15
alter @l.xdut.xl1.l1[inductance] = 1e-15
alter @l.xdut.xl3.l1[inductance] = 1e-15
alter vs acmag = 0
foreach node x d2 d1 d3 s3 op on
  alter i$node acmag = 1
  ac lin 3 4.9e9 5.1e9
  alter i$node acmag = 0
end
let c_x_ff_v = 1e15 * imag(1 / ac2.v(xdut.rfin_c)[1]) / (2 * pi * 5e9)
echo "c_x_ff = $&c_x_ff_v"
let c_d2_ff_v = 1e15 * imag(1 / ac3.v(xdut.d2)[1]) / (2 * pi * 5e9)
echo "c_d2_ff = $&c_d2_ff_v"
let c_d1_ff_v = 1e15 * imag(1 / ac4.v(xdut.xcore.d1)[1]) / (2 * pi * 5e9)
echo "c_d1_ff = $&c_d1_ff_v"
let c_d3_ff_v = 1e15 * imag(1 / ac5.v(xdut.xcore.d3)[1]) / (2 * pi * 5e9)
echo "c_d3_ff = $&c_d3_ff_v"
let c_s3_ff_v = 1e15 * imag(1 / ac6.v(xdut.xcore.s3)[1]) / (2 * pi * 5e9)
echo "c_s3_ff = $&c_s3_ff_v"
let c_outp_ff_v = 1e15 * imag(1 / ac7.v(outp)[1]) / (2 * pi * 5e9)
echo "c_outp_ff = $&c_outp_ff_v"
let c_outn_ff_v = 1e15 * imag(1 / ac8.v(outn)[1]) / (2 * pi * 5e9)
echo "c_outn_ff = $&c_outn_ff_v"
.endc
.end
