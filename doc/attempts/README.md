# Attempt records

Each file records one attempt at a row that stays unmet: what was changed, how it was judged,
its figures and why it stopped. The locked rows sds21 and nf, and the project's rows mm_sds21,
mm_nf, phase_balance and gain_balance, name three of these files each in their `out_of_reach`
list; signoff reads them. doc/failures.md (items 27, 39 and 41) holds the whole history and the
analysis behind it.
