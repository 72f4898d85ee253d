* The p1db bench's contract on the ideal balun: Sds21 around 5 GHz, then a
* -24 dBm available tone at 5 GHz from port 1 (the port's 50 ohm is in series
* in a transient too), outputs into ports 2 and 3
.param pav_dbm=-24
.param amp={sqrt(8*50*1e-3*pwr(10, pav_dbm/10))}
.include balun.lib
Vp1 in 0 dc 0 ac 1 portnum 1 z0 50 sin(0 {amp} 5g)
Vp2 outp 0 dc 0 portnum 2 z0 50
Vp3 outn 0 dc 0 portnum 3 z0 50
Xb in outp outn balun

.control
sp lin 3 4.9g 5.1g
write p1db_sp.raw
* a step of at most 1/100 of a period
tran 1p 6n 0 1p
write p1db_tran.raw v(outp) v(outn)
.endc
.end
