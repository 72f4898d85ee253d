# Attempt: twice the boost's current

Rows: phase_balance, gain_balance (doc/failures.md item 27, attempt 4).

Changed: the boost at 2.4 mA (R2 150 ohm), a faster boost whose gain lags less.

Judged by: .ac and noise runs at tt and ss_hot on the schematic.

Figures: phase imbalance 27 degrees (at most 10); 1.4 mW more, which with the bias reference
goes over the 18 mW power limit.

Why it stopped: over the power row, and the imbalance still far over its limit.
