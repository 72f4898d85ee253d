* Matched 50 ohm pi pad of power loss 2 (3.0103 dB): its NF is its loss at 290 K
* loss L, voltage ratio K = sqrt(L); pi pad: shunt arms 50*(K+1)/(K-1), series arm 50*(K^2-1)/(2*K)
.param loss=2
.param kv={sqrt(loss)}
.param rshunt={50*(kv+1)/(kv-1)}
.param rseries={50*(kv*kv-1)/(2*kv)}
* T0 = 290 K = 16.85 C: the pad's resistors make their noise at the standard temperature
.temp 16.85

.subckt pad a b
R1 a 0 {rshunt}
R2 a b {rseries}
R3 b 0 {rshunt}
.ends pad

* S-parameters: the pad between two 50 ohm ports
Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
Vp2 p2 0 dc 0 portnum 2 z0 50
Xsp p1 p2 pad

* Noise: a second copy from a noiseless 50 ohm source into a noiseless 50 ohm load
Vs s 0 dc 0 ac 1
Rs s a 50 noisy=0
Xnoise a b pad
RL b 0 50 noisy=0

.control
sp lin 40 3.1g 7g
write sp.raw
noise v(b) Vs lin 40 3.1g 7g
write noise.raw noise1.all noise2.all
.endc
.end
