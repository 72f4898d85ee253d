* blunc_core: the five blocks wired; the part of blunc that is drawn (layout/blunc_core.py)
* and extracted. The inductors and the routes' resistances (blunc_routes) stay outside, in blunc.
* gnd_cs is M3's source return, a pin of its own so that its route resistance can be reached.
* The RF gates (g1, g2, g3, gp, gn), M3's drain s3 and the sinks' gates are named here, at the
* core's level, so that benches probe them by one name in the schematic and the extracted core.
.subckt blunc_core rfin y d2 n1 n3 outp outn iref vdd_bst vdd_cs vdd_sf vdd_bias vss gnd_cs
Xcg    rfin y d1 n1 vb_cg g1 vss                             blunc_cg
Xboost rfin d2 vb_bst vdd_bst g2 vss                         blunc_boost
Xcs    rfin d3 n3 vb_cs vb_cas vdd_cs g3 s3 gnd_cs vss       blunc_cs
Xsf    d1 d3 outp outn vb_sf vdd_sf gp gn sbp sbn vss        blunc_sf
Xbias  iref vb_cg vb_bst vb_cs vb_cas vb_sf vdd_bias vss     blunc_bias
.ends blunc_core
