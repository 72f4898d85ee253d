blunc twotone bench: two tones at 6.000 and 6.010 GHz, -30 dBm available each, IM3 and IIP3
* The input is a 50 ohm source of two sines in series, each of 20 mV open-circuit amplitude:
* available power A^2/(8*50) = -30 dBm a tone, about 30 dB under the model's IIP3. The outputs
* are terminated in 50 ohm each through the fixture's DC blocks. Post step: python3 -m
* blunc.linearity twotone (p_f1_dbm, p_f2_dbm, p_im3_low_dbm at 5.99 GHz, p_im3_high_dbm at
* 6.02 GHz, gain_tran_db, iip3_tran_dbm = P_in + (P_fund - P_im3)/2, the lower side), a DFT of
* v(po) - v(pn) over the last 100 ns, one beat period of 10 MHz, after 20 ns of settling.
* Run once, outside CI (make twotone): no row reads it.
.include $ROOT/blocks/blunc_ind.spice
.include $ROOT/blocks/blunc_core.spice
.include $ROOT/blocks/blunc_routes.spice
.include $ROOT/blocks/blunc.spice
.include $ROOT/benches/fixture.inc
Vt1 s1 0 dc 0 sin(0 20m 6.000e9)
Vt2 s2 s1 dc 0 sin(0 20m 6.010e9)
Rs  s2 rfin 50
Rlp po 0 50
Rln pn 0 50
.control
* 2 ps steps at most (83 a period of 6 GHz): against 1 ps, 0.02 dB less gain and the third
* harmonic within 0.1 dB; 4 ps lost 2 dB of it. 120 ns: 20 ns of settling (windows starting
* anywhere from 10 to 120 ns read IIP3 within 0.1 dB of each other), then one beat period of
* 100 ns, so that f1, f2 and the IM3 products each fall on a bin of the DFT. About 20 minutes
* on one thread.
tran 2p 120n 0 2p
write twotone.raw time v(po) v(pn)
.endc
.end
