# Attempt records

Each file records one attempt at a row that was unmet on the first drawn core: what was changed,
how it was judged, its figures and why it stopped. doc/failures.md (items 27, 39 and 41) holds the
whole history and the analysis behind it. The review of the drawn core (design review D3) found
that the d1-* records do not show sds21, nf, mm_sds21 or mm_nf out of reach (a smaller Csf and M1's
drain geometry were never tried, and the d3-g3 coupling was layout); the balance-* records came
before the redesign of the boost's pole. No out_of_reach list names any of them now: each row is
judged again on the redesigned, redrawn core. A record stands again only for a new attempt.
