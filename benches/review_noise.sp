blunc noise review bench: each device group's share of the noise factor, design-review R2 and R3
* The noise bench's circuit (noiseless 50 ohm source and loads), with every device's output
* noise density kept (.noise with one point a summary). The post step
* (python3 -m blunc.post review_noise) turns each group's density into its term of the noise
* factor, F_group = onoise_group^2 / (4 k T0 Rs |H|^2), at 3.1, 5 and 7 GHz: M1, M2, R2, M3,
* cascode, R1, R3, followers, sinks, gate resistors, L0, other inductors, bias.
.include $ROOT/blocks/blunc_ind.spice
.include $ROOT/blocks/blunc_core.spice
.include $ROOT/blocks/blunc.spice
.include $ROOT/benches/fixture.inc
Vs  src 0 dc 0 ac 1
Rs  src rfin 50 noisy=0
Rlp po 0 50 noisy=0
Rln pn 0 50 noisy=0
.control
* 40 points 100 MHz apart (3.1, 5 and 7 GHz among them), every point a summary.
noise v(po,pn) Vs lin 40 3.1e9 7e9 1
setplot noise1
write review_noise.raw all
.endc
.end
