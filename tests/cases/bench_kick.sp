* The kick bench's contract on two parallel RLC tanks (1 nH, 1 pF: 5.03 GHz),
* each kicked by a 25 fC current pulse at 1 ns; outputs copy the tanks.
* Damping by case: 100 ohm (the '50' case, Q 3.2), 1 Mohm ('open', Q 31600),
* 20 ohm ('short', Q 0.63).
Rx x 0 100
Lx x 0 1n
Cx x 0 1p
Ikx 0 x pulse(0 1m 1n 5p 5p 20p 1)
Ry y 0 100
Ly y 0 1n
Cy y 0 1p
Iky y 0 pulse(0 1m 1n 5p 5p 20p 1)
Ep outp 0 x 0 1
En outn 0 y 0 1

.control
tran 1p 6n 0 1p
write kick_50.raw v(x) v(y) v(outp) v(outn)
alter rx 1e6
alter ry 1e6
tran 1p 6n 0 1p
write kick_open.raw v(x) v(y) v(outp) v(outn)
alter rx 20
alter ry 20
tran 1p 6n 0 1p
write kick_short.raw v(x) v(y) v(outp) v(outn)
.endc
.end
