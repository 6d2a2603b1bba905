Test inputs that we write go here. The guard-ring tests draw their small cells in a
temporary folder, so nothing of theirs is kept here.

The `trim_*.txt` files are printouts of the two-pass trim bench for `tests/test_trim.py`.
`trim_good.txt` is the log of one tt Monte Carlo run of an earlier version of
`benches/trim.sp`, kept as ngspice printed it. The missing, repeated, garbled and
same-sample cases (`trim_same_plus_9p9.txt` and the like, VBE 9.9 and 10.1 uV apart in
either sign) are that log with one line edited. `trim_worst_cold.txt`,
`trim_worst_hot.txt`, `trim_hi_not_largest.txt` and `trim_lo_not_least.txt` are made up so
that the worst error falls at either end of the sweep, or so that a printed worst is not the
sweep's.
