# Attempt: equal normalised responses by capacitance on d3

Rows: phase_balance, gain_balance (doc/failures.md item 27, attempt 5).

Changed: capacitance added on d3 so that d3 rolls off with d1 and the outputs track.

Judged by: .ac and noise runs at tt and ss_hot on the schematic.

Figures: phase imbalance 17 degrees (at most 10); NF 4.6 dB at ss_hot (at most 4.5).

Why it stopped: balance and cancellation ask for different v(d3): balance needs
h3 = (1+A)*gm1*Z1, cancellation h3 = Z1*(1 + j*B*Rs)/Rs, and they part by the phase of
(1+A)*gm1*Rs wherever the boost lags. Balancing the outputs leaves M1's noise uncancelled at 7 GHz.
