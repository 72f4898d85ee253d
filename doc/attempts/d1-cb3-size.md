# Attempt: size Cb3 between k and C at x

Rows: sds21, nf, mm_sds21, mm_nf (doc/failures.md item 39, attempt 5).

Changed: M3's input coupling capacitor Cb3, drawn 55 x 54, 57 x 56 and 58 x 57 um. A larger Cb3
raises k = v(g3)/v(x) (row k_divider, at least 0.85 at ff_cold) but adds its bottom plate's
capacitance to x, which loads the input and d1's drive.

Judged by: review_input at ff_cold and sp at tt on the extracted core of each size, DRC and LVS
of each.

Figures: k at ff_cold 0.846 / 0.854 / 0.858; Sds21 over 3.1 to 7 GHz at tt 5.71 / 5.64 / 5.60 dB
(at least 6). 57 x 56 um is kept: the least that holds k.

Why it stopped: Sds21 falls as Cb3 grows and k fails below 57 x 56 um; the window holds no size
that meets Sds21.
