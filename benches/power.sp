blunc power bench: idle supply power and branch currents, from a transient with no input
* Every supply pin and the reference current are read on their own 0 V sources (the fixture).
* The input is terminated in 50 ohm, the outputs in 50 ohm each, through the DC blocks.
* Post step: python3 -m blunc.post power (power_mw, i_cg_ua, i_boost_ua, i_cs_ua, i_sf_ua,
* each stage current's departure from its ratio of the reference current). From the
* operating point the deck itself prints the outputs' DC levels and each RF device's and
* sink's Vds - Vdsat in mV (design review R6: at least 100 mV at every corner).
.include $ROOT/blocks/blunc_ind.spice
.include $ROOT/blocks/blunc_core.spice
.include $ROOT/blocks/blunc.spice
.include $ROOT/benches/fixture.inc
Rin rfin 0 50
Rlp po 0 50
Rln pn 0 50
.control
op
let out_p = v(outp)
let out_n = v(outn)
echo "vout_p_v = $&out_p"
echo "vout_n_v = $&out_n"
let m_m1 = 1000 * (@n.xdut.xcore.xcg.xm1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xcg.xm1.nsg13_lv_nmos[vdss])
let m_m2 = 1000 * (@n.xdut.xcore.xboost.xm2.nsg13_lv_nmos[vds] - @n.xdut.xcore.xboost.xm2.nsg13_lv_nmos[vdss])
let m_m3 = 1000 * (@n.xdut.xcore.xcs.xm3.nsg13_lv_nmos[vds] - @n.xdut.xcore.xcs.xm3.nsg13_lv_nmos[vdss])
let m_m3c = 1000 * (@n.xdut.xcore.xcs.xm3c.nsg13_lv_nmos[vds] - @n.xdut.xcore.xcs.xm3c.nsg13_lv_nmos[vdss])
let m_sfp = 1000 * (@n.xdut.xcore.xsf.xmfp.nsg13_lv_nmos[vds] - @n.xdut.xcore.xsf.xmfp.nsg13_lv_nmos[vdss])
let m_sfn = 1000 * (@n.xdut.xcore.xsf.xmfn.nsg13_lv_nmos[vds] - @n.xdut.xcore.xsf.xmfn.nsg13_lv_nmos[vdss])
let m_skp = 1000 * (@n.xdut.xcore.xsf.xmsp.nsg13_lv_nmos[vds] - @n.xdut.xcore.xsf.xmsp.nsg13_lv_nmos[vdss])
let m_skn = 1000 * (@n.xdut.xcore.xsf.xmsn.nsg13_lv_nmos[vds] - @n.xdut.xcore.xsf.xmsn.nsg13_lv_nmos[vdss])
echo "m1_vds_vdsat_mv = $&m_m1"
echo "m2_vds_vdsat_mv = $&m_m2"
echo "m3_vds_vdsat_mv = $&m_m3"
echo "cascode_vds_vdsat_mv = $&m_m3c"
echo "follower_p_vds_vdsat_mv = $&m_sfp"
echo "follower_n_vds_vdsat_mv = $&m_sfn"
echo "sink_p_vds_vdsat_mv = $&m_skp"
echo "sink_n_vds_vdsat_mv = $&m_skn"
* (compose would read a negative value after another as a subtraction)
let margins = vector(8)
let margins[0] = m_m1
let margins[1] = m_m2
let margins[2] = m_m3
let margins[3] = m_m3c
let margins[4] = m_sfp
let margins[5] = m_sfn
let margins[6] = m_skp
let margins[7] = m_skn
let m_min = vecmin(margins)
echo "headroom_min_mv = $&m_min"
tran 10p 4n
write power.raw time v(vdd) v(outp) v(outn) i(vcg) i(vbst) i(vcs) i(vsf) i(vbias) i(vref)
.endc
.end
