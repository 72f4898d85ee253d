* blunc_cg: common-gate matching stage. M1's source is the input node x (DC 0 V through L0);
* its gate is driven by the boost stage at -A*v(x) through Cg1, so (1+A)*gm1*Rs = 1 matches
* the input. R1 is the common-gate drain load, shunt-peaked by L1 (n1 to vdd_cg, outside).
.subckt blunc_cg x y d1 n1 vb_cg g1 vss
* M1: 8 fingers of 2 um at 0.75 mA (15 x iref), 94 uA a finger, 0.05 mA less than at 0.8 mA for
* the power limit; A (2.15 / 2.2 at 3.1 / 7 GHz at tt) keeps (1+A)*gm1*Rs near its value at 0.8 mA
* (S11 -11.3 dB at tt). 6 or 7 denser fingers at 0.75 mA gave 0.01 to 0.03 dB more NF and more gain
* imbalance at ss_hot. Few fingers at a high density because M1's gate
* is most of the boost's load: each finger puts about 5.5 fF on g1 (Cgs times 1 + 1/A, Cgd times
* 1 + h1/A, the drain swinging about three times the gate), so R2 times that load is the boost's
* lag. 18 fingers lagged A by 49 degrees at 3.1 GHz; 8 fingers, 21 at ss_hot (R2 245 ohm).
XM1 d1 g1 x vss sg13_lv_nmos w=16u l=0.13u ng=8
* Cg1: 1 pF, 22 times M1's gate load (about 45 fF with its Miller share), so v(g1) = 0.96 v(y).
XCg1 y g1 cap_cmim w=26u l=26u
* Rg1: 10 kOhm from the bias line; 30 times |1/(w*Cg1)| at 3.1 GHz, and its noise, seen at M1's
* gate, cancels with M1's own.
XRg1 vb_cg g1 vss rppd w=0.5u l=19u b=0
* R1: 200 ohm, gain R1/Rs = 4 on each drain; noise term Rs/R1 = 0.25. 250 ohm gave 1 dB more
* Sds21 on the schematic but d1's pole, with the drawn wiring, took it back by 7 GHz. Width 5 um
* (10 um before): half the body on d1, so h1 at 7 GHz rises 4 % and Sds21 0.18 dB at ss_hot, which
* holds the gain balance within 0.9 dB at the lower stage currents.
XR1 d1 n1 vss rppd w=5u l=3.622u b=0
.ends blunc_cg
