* Bench fixture shared by the blunc benches (included with .include $ROOT/benches/fixture.inc).
* Each supply pin is fed from {vdd} through its own 0 V source, so every branch current reads
* on its own; the reference current (50 uA, the bench's only control) is drawn from vdd
* through Vref; each output reaches its port through an ideal DC block (bench only): 1 nF,
* 0.03 ohm at 5 GHz and 1.6 ohm at 0.1 GHz. Larger blocks (1 F, 100 nF) stalled the
* transients at their first step against the port sources ('timestep too small').
* The input has no DC block: rfin sits at 0 V through L0.
Xdut rfin outp outn iref vdd_cg vdd_bst vdd_cs vdd_sf vdd_bias 0 blunc
Vvdd  vdd 0 {vdd}
Vcg   vdd vdd_cg   0
Vbst  vdd vdd_bst  0
Vcs   vdd vdd_cs   0
Vsf   vdd vdd_sf   0
Vbias vdd vdd_bias 0
Vref  vdd iref_in  0
* iref: 50 uA, a parameter so that a run can move it (signoff sim ... --at iref=52.5u).
.param iref = 50u
Iref  iref_in iref {iref}
Cdc_p outp po 1n
Cdc_n outn pn 1n
