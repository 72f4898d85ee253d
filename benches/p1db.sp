blunc p1db bench: gain from a transient with a -24 dBm tone at 5 GHz against small-signal Sds21
* The input port carries a 5 GHz sine of 39.905 mV open-circuit amplitude behind its 50 ohm:
* available power A^2/(8*50) = -24 dBm. The output ports terminate outp and outn in 50 ohm
* each (100 ohm differential). Post step: python3 -m blunc.post p1db (gain_tran_db,
* sds21_5g_db, gain_error_db), DFT over whole periods after 4 ns of settling.
.include $ROOT/blocks/blunc_ind.spice
.include $ROOT/blocks/blunc_core.spice
.include $ROOT/blocks/blunc_routes.spice
.include $ROOT/blocks/blunc.spice
.include $ROOT/benches/fixture.inc
V1 rfin 0 dc 0 ac 1 sin(0 39.905m 5e9) portnum 1 z0 50
V2 po   0 dc 0 ac 0 portnum 2 z0 50
V3 pn   0 dc 0 ac 0 portnum 3 z0 50
.control
sp lin 3 4.9e9 5.1e9
write p1db_sp.raw frequency s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
* 1 ps steps (200 a period) for 10 ns: 30 whole periods after the settling time.
tran 1p 10n 0 1p
write p1db_tran.raw time v(outp) v(outn) v(po) v(pn)
.endc
.end
