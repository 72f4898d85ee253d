blunc power bench: idle supply power and branch currents, from a transient with no input
* Every supply pin and the reference current are read on their own 0 V sources (the fixture).
* The input is terminated in 50 ohm, the outputs in 50 ohm each, through the DC blocks.
* Post step: python3 -m blunc.post power (power_mw, i_cg_ua, i_boost_ua, i_cs_ua, i_sf_ua,
* each stage current's departure from its ratio of the reference current).
.include $ROOT/blocks/blunc_ind.spice
.include $ROOT/blocks/blunc_core.spice
.include $ROOT/blocks/blunc.spice
.include $ROOT/benches/fixture.inc
Rin rfin 0 50
Rlp po 0 50
Rln pn 0 50
.control
tran 10p 4n
write power.raw time v(vdd) v(outp) v(outn) i(vcg) i(vbst) i(vcs) i(vsf) i(vbias) i(vref)
.endc
.end
