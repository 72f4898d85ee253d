# Attempt: a boost of gain near 1

Rows: phase_balance, gain_balance (doc/failures.md item 27, attempt 2).

Changed: R2 100 ohm (A near 1) with M1 at 24 fingers, so that the boost's lag, which parts the
balance condition from the cancellation condition, weighs less in (1+A)*gm1.

Judged by: .ac and noise runs at tt and ss_hot on the schematic.

Figures: A still lagged 24 degrees at 3.1 GHz (M1's gate load grows as A falls); phase imbalance
16 to 22 degrees (at most 10); S11 -9.1 dB.

Why it stopped: the phase imbalance stays over its limit and S11 loses 2 dB of its margin.
