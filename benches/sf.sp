blunc_sf bench: source-follower pair, 225 ohm drive in antiphase, 50 ohm ports
* Prints gain_* = |v(outp)/v(d1)| (Csf, body effect and the 50 ohm port included) at 3.1, 5
* and 7 GHz, gain_gate_5g = |v(outp)/v(gate)|, cin_d1_ff and rpar_d1_kohm (the follower's
* input at d1 from Im(Y)/w and 1/Re(Y) at 5 GHz), and from the operating point the outputs,
* the current a side and the least Vds - Vdsat of the two sinks and of the two followers.
* Supply pin vdd_sf fed from {vdd} through a 0 V source that measures the pair's current.
.include $ROOT/blocks/blunc_sf.spice
Vdd vdd 0 {vdd}
Vsf vdd vdd_sf 0
* Sink bias: a diode-connected replica of one sink finger (2 um, L 0.26 um), 1/40 of a sink,
* fed from an ideal bench source (the bias block's mirrored share of iref on chip). 62 uA, not
* 2.4 mA / 40 = 60 uA: this plain replica sits at Vds = Vgs, the sink at the output, and
* DIBL takes the difference (the bias block holds its replica's drain at the output's level).
Iref vdd vb_sf 62u
XMR vb_sf vb_sf 0 0 sg13_lv_nmos w=2u l=0.26u ng=1
* Device under test; Vid1 measures the current into the d1 port (input admittance).
XDUT d1x d3 outp outn vb_sf vdd_sf gp gn sbp sbn 0 blunc_sf
Vid1 d1 d1x 0
* d1 and d3 driven in antiphase from the drains' 225 ohm, at the drains' DC levels.
Vs1 s1 0 DC {vdd - 0.15} AC 1
Rs1 s1 d1 225
Vs3 s3 0 DC {vdd - 0.48} AC 1 180
Rs3 s3 d3 225
* Output ports: ideal DC block into 50 ohm.
Cbp outp portp 1u
Rlp portp 0 50
Cbn outn portn 1u
Rln portn 0 50
* A run whose operating point did not converge on its own is voided by the post step's log
* check (python3 -m blunc.post log), as for every bench.
.control
op
let vout_p = v(outp)
let vout_n = v(outn)
let i_side = 1000 * i(Vsf) / 2
let mfp = @n.xdut.xmfp.nsg13_lv_nmos[vds] - @n.xdut.xmfp.nsg13_lv_nmos[vdss]
let mfn = @n.xdut.xmfn.nsg13_lv_nmos[vds] - @n.xdut.xmfn.nsg13_lv_nmos[vdss]
let msp = @n.xdut.xmsp.nsg13_lv_nmos[vds] - @n.xdut.xmsp.nsg13_lv_nmos[vdss]
let msn = @n.xdut.xmsn.nsg13_lv_nmos[vds] - @n.xdut.xmsn.nsg13_lv_nmos[vdss]
* the lower of the two sides: min(a, b) = (a + b - |a - b|) / 2
let sf_margin = 1000 * (mfp + mfn - abs(mfp - mfn)) / 2
let sink_margin = 1000 * (msp + msn - abs(msp - msn)) / 2
echo "vout_p_v = $&vout_p"
echo "vout_n_v = $&vout_n"
echo "i_side_ma = $&i_side"
echo "sink_vds_vdsat_mv = $&sink_margin"
echo "sf_vds_vdsat_mv = $&sf_margin"
ac lin 391 3.1G 7G
let g = mag(v(outp) / v(d1))
let gg = mag(v(outp) / v(gp))
let y = i(Vid1) / v(d1)
let cin = 1e15 * imag(y) / (2 * pi * frequency)
let rpar = 1e-3 / real(y)
let f = real(frequency)
if abs(f[0] - 3.1e9) > 1e3 or abs(f[190] - 5e9) > 1e3 or abs(f[390] - 7e9) > 1e3
  echo "error: the frequency grid is not 3.1, 5 and 7 GHz at its points; no figures"
  quit 1
end
let gain_3g1 = g[0]
let gain_5g = g[190]
let gain_7g = g[390]
let gain_gate_5g = gg[190]
let cin_d1 = cin[190]
let rpar_d1 = rpar[190]
echo "gain_3g1 = $&gain_3g1"
echo "gain_5g = $&gain_5g"
echo "gain_7g = $&gain_7g"
echo "gain_gate_5g = $&gain_gate_5g"
echo "cin_d1_ff = $&cin_d1"
echo "rpar_d1_kohm = $&rpar_d1"
.endc
.end
