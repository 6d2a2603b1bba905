Test inputs that we write go here. The guard-ring tests draw their small cells in a
temporary folder, so nothing of theirs is kept here.

The `trim_*.txt` files are printouts of the two-pass trim bench for `tests/test_trim.py`.
`trim_good.txt` is the log of one tt Monte Carlo run (sample 1) of `benches/trim.sp` with
the output trim, kept as ngspice printed it, from a `signoff sim` of the design before its
trim DAC was re-sized for the output trim's range. The tests make the missing, repeated,
garbled and same-sample cases from it by editing one line in memory. `trim_worst_cold.txt`,
`trim_worst_hot.txt`, `trim_hi_not_largest.txt` and `trim_lo_not_least.txt` are made up so
that the worst error falls at either end of the sweep, or so that a printed worst is not the
sweep's. Their readings at the two codes around the trim temperature were added with values
that make the printed code the closer one.

The `opamp_*.txt` files are inputs of `tests/test_opamp_check.py`. `opamp_good.txt` is
the run.log of one run of the opamp bench at tt and 27 °C, from before the bench printed
`idd_ua`. The plus and minus 19p9 and 20p1 cases are that log with the output moved to
19.9 or 20.1 mV from the gate line in either sign (its `out_v` and `offset_mv` lines
edited). `opamp_missing.txt` lacks the `gate_v` line and `opamp_garbled.txt` has a
garbled `out_v`. `opamp_report.txt` is the report.json of a sign-off run of a reduced
configuration that holds only the opamp bench and its rows, taken before the opamp was
laid out, so its figures are those of the schematic. `opamp_report_missing.txt` is that
report without the sigma figure of `own_opamp_offset_sigma` (and indented by two spaces
instead of one), and `opamp_report_garbled.txt` is its first 20 lines, cut short.

The `tc_*.toml` files are inputs of `tests/test_tc_study.py`. `tc_report.toml` is the
report.toml of one `reify-trim tc-study` run on the design of this commit. The ratio cases
are that report with the −40 °C error of case b edited so that case b minus case a is 0.74,
0.76, 1.49 or 1.51 times the hand figure, and `tc_sign_swapped.toml` so that it is −1 times
it. `tc_missing.toml` lacks the `err_c` line of case b, and `tc_garbled.toml` has a garbled
`err_hi_c` of case a.

`bias_supply_tt_27.txt` is the run.log of the loop's supply bench `benches/bias_supply.sp`
at tt and 27 °C, kept as ngspice printed it, from `signoff sim signoff/tsense.toml bias_supply
--schematic -j 2 --at temp=-40,27,125 --out build/bs` on 41e200f. `tests/test_bias_supply.py`
holds its `idd_ua` to the sizing's branch sum, and makes the missing and garbled cases from it
in memory.

`loop_tt_27.toml` holds the figures of the loop bench at tt and 27 °C on the schematic of
`tsense_bias`, copied from the `signoff sim` it names. `tests/test_loop.py` holds its
`unity_hz` within a factor of 1.5 of the hand figure of `reify_trim.loop.hand_unity` and of
the design file's `[compensation] unity_hz`. The second comparison is kept as an expected
failure, because the sizing's figure is 7.8 times the simulated one.

`opamp_tc_log.txt` is the log of the resistor-TC deck that `reify_trim.opamp_tc` ran at tt
and 27 °C in a `signoff sim signoff/tsense.toml opamp_tc` of the extracted cells, before the
opamp's NMOS cascodes were widened, with ngspice's repeated SCALE notes taken out.
`tests/test_opamp_tc.py` makes its missing, garbled and 20 mV cases by editing one line in memory.
