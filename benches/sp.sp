blunc sp bench: three-port S-parameters, 0.1 to 20 GHz
* Port 1 is the input (50 ohm), ports 2 and 3 are outp and outn (50 ohm each, through the
* fixture's DC blocks). The post step (python3 -m blunc.post sp) forms the single-ended-to-
* differential mixed-mode two-port and prints s11_max_db, s11_max_db_10g6, sds21_min_db,
* sds21_5g_db, mu_min, gain_imbalance_db and phase_imbalance_deg.
.include $ROOT/blocks/blunc_ind.spice
.include $ROOT/blocks/blunc_core.spice
.include $ROOT/blocks/blunc_routes.spice
.include $ROOT/blocks/blunc.spice
.include $ROOT/benches/fixture.inc
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 po   0 dc 0 ac 0 portnum 2 z0 50
V3 pn   0 dc 0 ac 0 portnum 3 z0 50
.control
* 399 points, 50 MHz apart: 3.1, 5, 7 and 10.6 GHz are points of the sweep.
sp lin 399 0.1e9 20e9
write sp.raw frequency s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
.endc
.end
