blunc gates bench: each RF device's gate capacitances at its operating point (design review F1)
* Prints, in fF, gate-source (intrinsic cgs plus overlap cgsol), gate-drain (cgd plus cgdol)
* and gate-bulk (cgb) of M1, M2, M3 and the two followers; benches/growth.py adds 20 % of
* each between the same nodes, as finger-by-finger extraction adds it.
.include $ROOT/blocks/blunc_ind.spice
.include $ROOT/blocks/blunc_core.spice
.include $ROOT/blocks/blunc_routes.spice
.include $ROOT/blocks/blunc.spice
.include $ROOT/benches/fixture.inc
Rin rfin 0 50
Rlp po 0 50
Rln pn 0 50
.control
op
let cgs_m1 = 1e15 * (@n.xdut.xcore.xcg.xm1.nsg13_lv_nmos[cgs] + @n.xdut.xcore.xcg.xm1.nsg13_lv_nmos[cgsol])
let cgd_m1 = 1e15 * (@n.xdut.xcore.xcg.xm1.nsg13_lv_nmos[cgd] + @n.xdut.xcore.xcg.xm1.nsg13_lv_nmos[cgdol])
let cgb_m1 = 1e15 * @n.xdut.xcore.xcg.xm1.nsg13_lv_nmos[cgb]
echo "cgs_m1_ff = $&cgs_m1"
echo "cgd_m1_ff = $&cgd_m1"
echo "cgb_m1_ff = $&cgb_m1"
let cgs_m2 = 1e15 * (@n.xdut.xcore.xboost.xm2.nsg13_lv_nmos[cgs] + @n.xdut.xcore.xboost.xm2.nsg13_lv_nmos[cgsol])
let cgd_m2 = 1e15 * (@n.xdut.xcore.xboost.xm2.nsg13_lv_nmos[cgd] + @n.xdut.xcore.xboost.xm2.nsg13_lv_nmos[cgdol])
let cgb_m2 = 1e15 * @n.xdut.xcore.xboost.xm2.nsg13_lv_nmos[cgb]
echo "cgs_m2_ff = $&cgs_m2"
echo "cgd_m2_ff = $&cgd_m2"
echo "cgb_m2_ff = $&cgb_m2"
let cgs_m3 = 1e15 * (@n.xdut.xcore.xcs.xm3.nsg13_lv_nmos[cgs] + @n.xdut.xcore.xcs.xm3.nsg13_lv_nmos[cgsol])
let cgd_m3 = 1e15 * (@n.xdut.xcore.xcs.xm3.nsg13_lv_nmos[cgd] + @n.xdut.xcore.xcs.xm3.nsg13_lv_nmos[cgdol])
let cgb_m3 = 1e15 * @n.xdut.xcore.xcs.xm3.nsg13_lv_nmos[cgb]
echo "cgs_m3_ff = $&cgs_m3"
echo "cgd_m3_ff = $&cgd_m3"
echo "cgb_m3_ff = $&cgb_m3"
let cgs_sfp = 1e15 * (@n.xdut.xcore.xsf.xmfp.nsg13_lv_nmos[cgs] + @n.xdut.xcore.xsf.xmfp.nsg13_lv_nmos[cgsol])
let cgd_sfp = 1e15 * (@n.xdut.xcore.xsf.xmfp.nsg13_lv_nmos[cgd] + @n.xdut.xcore.xsf.xmfp.nsg13_lv_nmos[cgdol])
let cgb_sfp = 1e15 * @n.xdut.xcore.xsf.xmfp.nsg13_lv_nmos[cgb]
echo "cgs_sfp_ff = $&cgs_sfp"
echo "cgd_sfp_ff = $&cgd_sfp"
echo "cgb_sfp_ff = $&cgb_sfp"
let cgs_sfn = 1e15 * (@n.xdut.xcore.xsf.xmfn.nsg13_lv_nmos[cgs] + @n.xdut.xcore.xsf.xmfn.nsg13_lv_nmos[cgsol])
let cgd_sfn = 1e15 * (@n.xdut.xcore.xsf.xmfn.nsg13_lv_nmos[cgd] + @n.xdut.xcore.xsf.xmfn.nsg13_lv_nmos[cgdol])
let cgb_sfn = 1e15 * @n.xdut.xcore.xsf.xmfn.nsg13_lv_nmos[cgb]
echo "cgs_sfn_ff = $&cgs_sfn"
echo "cgd_sfn_ff = $&cgd_sfn"
echo "cgb_sfn_ff = $&cgb_sfn"
.endc
.end
