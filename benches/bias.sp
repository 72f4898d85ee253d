blunc bias bench: the bias block's operating point in the macro
* The macro on the shared fixture (each supply pin on its own 0 V source, 50 uA into iref),
* input and outputs terminated in 50 ohm. Prints, from the operating point: each stage current
* over its ratio of iref minus 1, in % (cg 12.5, boost 24, cs 132, sf 100, as the power
* bench), the five gate lines, and the bias block's current (vdd_bias plus iref), in uA.
* A run whose operating point did not converge on its own is voided by the post step's log
* check (python3 -m blunc.post log), as for every bench.
.include $ROOT/blocks/blunc_ind.spice
.include $ROOT/blocks/blunc_core.spice
.include $ROOT/blocks/blunc.spice
.include $ROOT/benches/fixture.inc
Rin rfin 0 50
Rlp po 0 50
Rln pn 0 50
.control
op
let iref0 = i(vref)
let cg_err = 100*(i(vcg)/(12.5*iref0) - 1)
let bst_err = 100*(i(vbst)/(24*iref0) - 1)
let cs_err = 100*(i(vcs)/(132*iref0) - 1)
let sf_err = 100*(i(vsf)/(100*iref0) - 1)
let ibias = 1e6*(i(vbias) + iref0)
let vbcg = v(xdut.xcore.vb_cg)
let vbbst = v(xdut.xcore.vb_bst)
let vbcs = v(xdut.xcore.vb_cs)
let vbcas = v(xdut.xcore.vb_cas)
let vbsf = v(xdut.xcore.vb_sf)
echo "cg_ratio_err_pct = $&cg_err"
echo "boost_ratio_err_pct = $&bst_err"
echo "cs_ratio_err_pct = $&cs_err"
echo "sf_ratio_err_pct = $&sf_err"
echo "vb_cg = $&vbcg"
echo "vb_bst = $&vbbst"
echo "vb_cs = $&vbcs"
echo "vb_cas = $&vbcas"
echo "vb_sf = $&vbsf"
echo "bias_current_ua = $&ibias"
.endc
.end
