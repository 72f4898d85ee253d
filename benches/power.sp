blunc power bench: idle supply power and branch currents, from a transient with no input
* Every supply pin and the reference current are read on their own 0 V sources (the fixture).
* The input is terminated in 50 ohm, the outputs in 50 ohm each, through the DC blocks.
* Post step: python3 -m blunc.post power (power_mw, i_cg_ua, i_boost_ua, i_cs_ua, i_sf_ua,
* each stage current's departure from its ratio of the reference current). From the
* operating point the deck itself prints the outputs' DC levels and each RF device's and
* sink's Vds - Vdsat in mV (design review R6: at least 100 mV at every corner).
.include $ROOT/blocks/blunc_ind.spice
.include $ROOT/blocks/blunc_core.spice
.include $ROOT/blocks/blunc_routes.spice
.include $ROOT/blocks/blunc.spice
.include $ROOT/benches/fixture.inc
Rin rfin 0 50
Rlp po 0 50
Rln pn 0 50
* Headroom probes: one finger of each RF device and sink, its terminals copied from the
* macro by ideal voltage sources (no load on the macro), so Vds - Vdsat (PSP vdss) reads
* the same on the schematic and on the extracted core, whose devices are renumbered. mm_ok=0:
* a probe draws no mismatch of its own, so a mismatch sample reads the macro's own spread.
Ed_m1 hd_m1 0 xdut.xcore.d1 0 1
Eg_m1 hg_m1 0 xdut.xcore.g1 0 1
Es_m1 hs_m1 0 xdut.rfin_c 0 1
Eb_m1 hb_m1 0 xdut.gnd_c 0 1
XHm1 hd_m1 hg_m1 hs_m1 hb_m1 sg13_lv_nmos w=2u l=0.13u ng=1 mm_ok=0
Ed_m2 hd_m2 0 xdut.d2 0 1
Eg_m2 hg_m2 0 xdut.xcore.g2 0 1
Es_m2 hs_m2 0 xdut.gnd_c 0 1
Eb_m2 hb_m2 0 xdut.gnd_c 0 1
XHm2 hd_m2 hg_m2 hs_m2 hb_m2 sg13_lv_nmos w=2u l=0.13u ng=1 mm_ok=0
Ed_m3 hd_m3 0 xdut.xcore.s3 0 1
Eg_m3 hg_m3 0 xdut.xcore.g3 0 1
Es_m3 hs_m3 0 xdut.gnd_cs_c 0 1
Eb_m3 hb_m3 0 xdut.gnd_c 0 1
XHm3 hd_m3 hg_m3 hs_m3 hb_m3 sg13_lv_nmos w=2u l=0.13u ng=1 mm_ok=0
Ed_cascode hd_cascode 0 xdut.xcore.d3 0 1
Eg_cascode hg_cascode 0 xdut.xcore.vb_cas 0 1
Es_cascode hs_cascode 0 xdut.xcore.s3 0 1
Eb_cascode hb_cascode 0 xdut.gnd_c 0 1
XHcascode hd_cascode hg_cascode hs_cascode hb_cascode sg13_lv_nmos w=2u l=0.13u ng=1 mm_ok=0
Ed_follower_p hd_follower_p 0 xdut.vdd_sf_c 0 1
Eg_follower_p hg_follower_p 0 xdut.xcore.gp 0 1
Es_follower_p hs_follower_p 0 outp 0 1
Eb_follower_p hb_follower_p 0 xdut.gnd_c 0 1
XHfollower_p hd_follower_p hg_follower_p hs_follower_p hb_follower_p sg13_lv_nmos w=2u l=0.13u ng=1 mm_ok=0
Ed_follower_n hd_follower_n 0 xdut.vdd_sf_c 0 1
Eg_follower_n hg_follower_n 0 xdut.xcore.gn 0 1
Es_follower_n hs_follower_n 0 outn 0 1
Eb_follower_n hb_follower_n 0 xdut.gnd_c 0 1
XHfollower_n hd_follower_n hg_follower_n hs_follower_n hb_follower_n sg13_lv_nmos w=2u l=0.13u ng=1 mm_ok=0
Ed_sink_p hd_sink_p 0 outp 0 1
Eg_sink_p hg_sink_p 0 xdut.xcore.sbp 0 1
Es_sink_p hs_sink_p 0 xdut.gnd_c 0 1
Eb_sink_p hb_sink_p 0 xdut.gnd_c 0 1
XHsink_p hd_sink_p hg_sink_p hs_sink_p hb_sink_p sg13_lv_nmos w=2u l=0.26u ng=1 mm_ok=0
Ed_sink_n hd_sink_n 0 outn 0 1
Eg_sink_n hg_sink_n 0 xdut.xcore.sbn 0 1
Es_sink_n hs_sink_n 0 xdut.gnd_c 0 1
Eb_sink_n hb_sink_n 0 xdut.gnd_c 0 1
XHsink_n hd_sink_n hg_sink_n hs_sink_n hb_sink_n sg13_lv_nmos w=2u l=0.26u ng=1 mm_ok=0
.control
op
let out_p = v(outp)
let out_n = v(outn)
echo "vout_p_v = $&out_p"
echo "vout_n_v = $&out_n"
let m_m1 = 1000 * (@n.xhm1.nsg13_lv_nmos[vds] - @n.xhm1.nsg13_lv_nmos[vdss])
let m_m2 = 1000 * (@n.xhm2.nsg13_lv_nmos[vds] - @n.xhm2.nsg13_lv_nmos[vdss])
let m_m3 = 1000 * (@n.xhm3.nsg13_lv_nmos[vds] - @n.xhm3.nsg13_lv_nmos[vdss])
let m_cascode = 1000 * (@n.xhcascode.nsg13_lv_nmos[vds] - @n.xhcascode.nsg13_lv_nmos[vdss])
let m_follower_p = 1000 * (@n.xhfollower_p.nsg13_lv_nmos[vds] - @n.xhfollower_p.nsg13_lv_nmos[vdss])
let m_follower_n = 1000 * (@n.xhfollower_n.nsg13_lv_nmos[vds] - @n.xhfollower_n.nsg13_lv_nmos[vdss])
let m_sink_p = 1000 * (@n.xhsink_p.nsg13_lv_nmos[vds] - @n.xhsink_p.nsg13_lv_nmos[vdss])
let m_sink_n = 1000 * (@n.xhsink_n.nsg13_lv_nmos[vds] - @n.xhsink_n.nsg13_lv_nmos[vdss])
echo "m1_vds_vdsat_mv = $&m_m1"
echo "m2_vds_vdsat_mv = $&m_m2"
echo "m3_vds_vdsat_mv = $&m_m3"
echo "cascode_vds_vdsat_mv = $&m_cascode"
echo "follower_p_vds_vdsat_mv = $&m_follower_p"
echo "follower_n_vds_vdsat_mv = $&m_follower_n"
echo "sink_p_vds_vdsat_mv = $&m_sink_p"
echo "sink_n_vds_vdsat_mv = $&m_sink_n"
* (compose would read a negative value after another as a subtraction)
let margins = vector(8)
let margins[0] = m_m1
let margins[1] = m_m2
let margins[2] = m_m3
let margins[3] = m_cascode
let margins[4] = m_follower_p
let margins[5] = m_follower_n
let margins[6] = m_sink_p
let margins[7] = m_sink_n
let m_min = vecmin(margins)
echo "headroom_min_mv = $&m_min"
tran 10p 4n
write power.raw time v(vdd) v(outp) v(outn) i(vcg) i(vbst) i(vcs) i(vsf) i(vbias) i(vref)
.endc
.end
