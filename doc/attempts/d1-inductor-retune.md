# Attempt: retune L1 and L3 against d1's drawn capacitance

Rows: sds21, nf, mm_sds21, mm_nf (d1's side of the drawn core; doc/failures.md item 39, attempt 2).

Changed: the shunt-peaking inductors outside the core, L1 on d1 (3 to 8 nH) and L3 on d3 (2 and
3 nH), so that d1's pole from its drawn capacitance is peaked out to 7 GHz.

Judged by: sp and noise benches at ss_hot on the extracted core of commit b14431d, one run per
pair of values.

Figures: best Sds21 over 3.1 to 7 GHz 4.88 dB, with L1 5 nH and L3 3 nH, but NF 4.94 dB there;
with L1 8 nH (kept) Sds21 4.57 dB and NF 4.72 dB. Limits: Sds21 at least 6 dB, NF at most 4.5 dB.

Why it stopped: peaking trades Sds21 at 7 GHz against NF: the pair that lifts Sds21 most
raises NF by 0.22 dB at ss_hot, and no pair meets both rows.
