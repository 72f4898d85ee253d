blunc bias bench: blunc_bias with each gate line loaded by the device it biases
* vdd_bias is fed from {vdd} through Vbias; 50 uA from vdd into iref (bench only). Each vb_*
* drives a copy of its RF device at that device's drain voltage: rppd loads to vdd of the
* stages' values (R1 250, R2 300, R3 80 ohm), M1's source at 0 V, the two sinks under their
* followers (gate and drain at vdd), as in the sf block. The gates take vb_* directly: the
* stages' gate resistors carry no DC current.
* Prints, from the operating point: each stage current over (ratio * iref) minus 1, in %
* (ratios cg 10, boost 24, cs 132, sf 50 per side), the five gate lines, M3's and M3c's
* drain-source margin over Vdsat (PSP vdss), and vdd_bias plus iref.
* A run whose operating point did not converge on its own is voided by the post step's log
* check (python3 -m blunc.post log), as for every bench.

Vvdd vdd 0 {vdd}
Vbias vdd vdd_bias 0
Iref vdd iref 50u
Xbias iref vb_cg vb_bst vb_cs vb_cas vb_sf vdd_bias 0 blunc_bias

* common gate: M1 24u/12, source at 0 V, R1 = 250 ohm to vdd
XR1 vdd d1 0 rppd w=10u l=9.35u b=0
Vm1 d1 d1m 0
XM1 d1m vb_cg 0 0 sg13_lv_nmos w=24u l=0.13u ng=12

* gm boost: M2 48u/24, R2 = 300 ohm to vdd
XR2 vdd d2 0 rppd w=4u l=4.35u b=0
Vm2 d2 d2m 0
XM2 d2m vb_bst 0 0 sg13_lv_nmos w=48u l=0.13u ng=24

* cancelling: M3 360u/180 under the cascode M3c 240u/120, R3 = 80 ohm to vdd
XR3 vdd d3 0 rppd w=10u l=2.8u b=0
Vm3 d3 d3m 0
XM3C d3m vb_cas s3 0 sg13_lv_nmos w=240u l=0.13u ng=120
XM3 s3 vb_cs 0 0 sg13_lv_nmos w=360u l=0.13u ng=180

* follower sinks: 40u/20 each, under the sf block's followers (120u/60, gate at vdd)
Vmp vdd dfp 0
XMFP dfp vdd outp 0 sg13_lv_nmos w=120u l=0.13u ng=60
XMSP outp vb_sf 0 0 sg13_lv_nmos w=40u l=0.13u ng=20
Vmn vdd dfn 0
XMFN dfn vdd outn 0 sg13_lv_nmos w=120u l=0.13u ng=60
XMSN outn vb_sf 0 0 sg13_lv_nmos w=40u l=0.13u ng=20

.control
op
let iref0 = 50u
let cg_err = 100*(i(Vm1)/(10*iref0) - 1)
let bst_err = 100*(i(Vm2)/(24*iref0) - 1)
let cs_err = 100*(i(Vm3)/(132*iref0) - 1)
let sfp_err = 100*(i(Vmp)/(50*iref0) - 1)
let sfn_err = 100*(i(Vmn)/(50*iref0) - 1)
let sf_err = sfp_err
if abs(sfn_err) > abs(sfp_err)
  let sf_err = sfn_err
end
let m3_margin = 1000*(v(s3) - @n.xm3.nsg13_lv_nmos[vdss])
let m3c_margin = 1000*(v(d3) - v(s3) - @n.xm3c.nsg13_lv_nmos[vdss])
let ibias = 1e6*(i(Vbias) + iref0)
let vbcg = v(vb_cg)
let vbbst = v(vb_bst)
let vbcs = v(vb_cs)
let vbcas = v(vb_cas)
let vbsf = v(vb_sf)
echo "cg_ratio_err_pct = $&cg_err"
echo "boost_ratio_err_pct = $&bst_err"
echo "cs_ratio_err_pct = $&cs_err"
echo "sf_ratio_err_pct = $&sf_err"
echo "vb_cg = $&vbcg"
echo "vb_bst = $&vbbst"
echo "vb_cs = $&vbcs"
echo "vb_cas = $&vbcas"
echo "vb_sf = $&vbsf"
echo "m3_vdsat_margin_mv = $&m3_margin"
echo "m3c_vdsat_margin_mv = $&m3c_margin"
echo "bias_current_ua = $&ibias"
.endc
.end
