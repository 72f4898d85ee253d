* blunc_cg: common-gate matching stage. M1's source is the input node x (DC 0 V through L0);
* its gate is driven by the boost stage at -A*v(x) through Cg1, so (1+A)*gm1*Rs = 1 matches
* the input. R1 is the common-gate drain load, shunt-peaked by L1 (n1 to vdd_cg, outside).
.subckt blunc_cg x y d1 n1 vb_cg g1 vss
* M1: 18 fingers of 2 um at 0.75 mA (15 x iref), gm1 about 7.5 mS: (1+A)*gm1*Rs near 1 on the
* drawn core, where A falls to about 2 (with 12 fingers it was 0.8, and v(d1) lost 1.9 dB).
XM1 d1 g1 x vss sg13_lv_nmos w=36u l=0.13u ng=18
* Cg1: 1 pF, 30 times M1's gate load (about 60 fF with its Miller share), so v(g1) = 0.97 v(y).
XCg1 y g1 cap_cmim w=26u l=26u
* Rg1: 10 kOhm from the bias line; 30 times |1/(w*Cg1)| at 3.1 GHz, and its noise, seen at M1's
* gate, cancels with M1's own.
XRg1 vb_cg g1 vss rppd w=0.5u l=19u b=0
* R1: 200 ohm, gain R1/Rs = 4 on each drain; noise term Rs/R1 = 0.25. 250 ohm gave 1 dB more
* Sds21 on the schematic but d1's pole, with the drawn wiring, took it back by 7 GHz. Width 10 um,
* as R3.
XR1 d1 n1 vss rppd w=10u l=7.51u b=0
.ends blunc_cg
