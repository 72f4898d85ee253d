* blunc_sf: the source-follower pair. outp follows d1, outn follows d3, each into a 50 ohm port.
* Each follower's gate is AC-coupled from its drain node through Csf and returned to vdd_sf
* through Rg, so each output sits at vdd_sf - Vgs whatever the DC levels of d1 and d3. An nmos
* sink under each follower takes its gate from vb_sf (the bias block's diode-connected sink
* replica: same 2 um fingers and L, scaled W) through Rb, decoupled by Cb.
* Gain a side into 50 ohm:
*   G = gm / (gm + gmb + gds_f + gds_s + 1/50) * Csf / (Csf + Cin),  Cin = Cgd + Cgs*(1 - G).
* The pair is symmetric: the n side copies the p side device for device.
.subckt blunc_sf d1 d3 outp outn vb_sf vdd_sf gp gn sbp sbn vss
* Followers: 40 fingers of 2 um at 2.4 mA. Cin (Cgd + Cgs*(1 - G)) is most of d1's capacitance,
* and d1's pole bounds the band: on the drawn core 80 um gave 0.4 dB more Sds21 at 7 GHz at
* ss_hot than 100 um (gain 0.44 against 0.45 at 5 GHz).
XMFP vdd_sf gp outp vss sg13_lv_nmos w=80u l=0.13u ng=40
XMFN vdd_sf gn outn vss sg13_lv_nmos w=80u l=0.13u ng=40
* Csf: 36.5 x 36.5 um, 2.0 pF, about 20 times Cin (at least 10): 5% divider loss. Top plate (PLUS)
* on the drain node, so d1's short route lands on the top metal.
XCSP d1 gp cap_cmim w=36.5u l=36.5u
XCSN d3 gn cap_cmim w=36.5u l=36.5u
* Rg: 20 kohm to vdd_sf. Against d1's 225 ohm it loads d1 by 1% and its noise current is
* 225/20k of R1's (about 0.003 of noise factor a side); corner with Csf 4 MHz.
XRGP gp vdd_sf vss rppd w=0.5u l=38.6u b=0
XRGN gn vdd_sf vss rppd w=0.5u l=38.6u b=0
* Sinks: 48 fingers of 2 um at L = 0.26 um, 2.15 mA each at tt (2.4 mA cost 0.5 mW more for
* 0.01 of noise factor at 7 GHz): long enough that the bias block's four replica fingers have
* four times the area of 0.13 um ones, wide enough for 110 mV beyond Vdsat at ss_hot under the
* smaller followers' outputs. A degenerated sink loses there: the outputs leave it 0.24 V in
* all, so the resistor gets under 0.1 V and gm*R stays near 1 (96 fingers over 30 ohm: 22 % less
* sink noise, 78 mV of headroom).
XMSP outp sbp vss vss sg13_lv_nmos w=96u l=0.26u ng=48
XMSN outn sbn vss vss sg13_lv_nmos w=96u l=0.26u ng=48
* Rb: 9.4 kohm from vb_sf; with Cb a 32 MHz low-pass that takes Rb's and the bias line's
* noise off the sink gate at RF.
XRBP vb_sf sbp vss rppd w=0.5u l=18u b=0
XRBN vb_sf sbn vss rppd w=0.5u l=18u b=0
* Cb: 10 x 10 um, 0.15 pF, from each sink's gate to the other output, not to ground: each sink
* then pulls on its output in antiphase with its follower, which adds the sink's gm to the
* differential gain (Sds21 up 0.5 to 0.9 dB at every corner) and takes the common part off the
* gain imbalance, while the noise, all of it at the outputs, rises with the gain and NF stays.
* With Rb a 70 MHz low-pass for the bias line. 18 x 18 um (0.49 pF) gave 1.4 dB but mu 1.09 at
* 20 GHz, where the outputs' impedance turns reactive; 10 x 10 um keeps mu at 1.23.
XCBP sbp outn cap_cmim w=10u l=10u
XCBN sbn outp cap_cmim w=10u l=10u
.ends blunc_sf
