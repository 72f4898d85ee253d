blunc startup bench: start-up from a supply ramp, then a 10 % step of the reference current
* Every supply pin and the reference current rise together from 0 to their final values in
* 1 us; input and outputs terminated in 50 ohm. At 20 us the reference steps up by 10 % with a
* 1 ns edge. Post step: python3 -m blunc.post startup (design review F4).
.include $ROOT/blocks/blunc_ind.spice
.include $ROOT/blocks/blunc_core.spice
.include $ROOT/blocks/blunc_routes.spice
.include $ROOT/blocks/blunc.spice
Xdut rfin outp outn iref vdd_cg vdd_bst vdd_cs vdd_sf vdd_bias 0 blunc
* ramp: 0 to 1 in 1 us; vdd is {vdd} times it, and each supply pin is fed from vdd through
* its own 0 V source, as in the fixture.
Vramp ramp 0 pwl(0 0 1u 1)
Evdd  vdd 0 ramp 0 {vdd}
Vcg   vdd vdd_cg   0
Vbst  vdd vdd_bst  0
Vcs   vdd vdd_cs   0
Vsf   vdd vdd_sf   0
Vbias vdd vdd_bias 0
* reference: 50 uA times its own ramp, drawn from vdd through Vref; 55 uA from 20 us.
Vrr   rr 0 pwl(0 0 1u 1 20u 1 20.001u 1.1)
Vref  vdd iref_in 0
Gref  iref_in iref rr 0 50u
Cdc_p outp po 1n
Cdc_n outn pn 1n
Rin rfin 0 50
Rlp po 0 50
Rln pn 0 50
.control
save i(vcg) i(vbst) i(vcs) i(vsf) i(vref) xdut.xcore.vb_cg xdut.xcore.vb_bst xdut.xcore.vb_cs xdut.xcore.vb_cas xdut.xcore.vb_sf
* at most 2 ns a step: the bias loops' fastest poles are tens of MHz, the RF nodes are idle.
tran 2n 30u 0 2n
let vb_cg = v(xdut.xcore.vb_cg)
let vb_bst = v(xdut.xcore.vb_bst)
let vb_cs = v(xdut.xcore.vb_cs)
let vb_cas = v(xdut.xcore.vb_cas)
let vb_sf = v(xdut.xcore.vb_sf)
write startup.raw time i(vcg) i(vbst) i(vcs) i(vsf) i(vref) vb_cg vb_bst vb_cs vb_cas vb_sf
.endc
.end
