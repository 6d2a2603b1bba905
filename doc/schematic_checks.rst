Schematic checks
================

Before any more layout is drawn, the schematics that ``reify-trim schematic`` writes
from ``design/tsense.toml`` were simulated on the benches of ``signoff/tsense.toml``.
Each figure below comes from

::

    signoff sim signoff/tsense.toml BENCH --corner CORNER --schematic

run on 2026-12-23 on the netlists that ``make`` wrote from the committed design file,
at −40, 27 and 125 °C unless a row says otherwise. ``signoff run`` repeats these
benches in CI. Only the PNP array and the loop opamp are laid out, and every bench
below also holds a cell that is not, so every row below stays in ``signoff/pending``
with the figure reached here. The extracted opamp's figures are in the loop opamp
datasheet.

Loop opamp gain
---------------

``benches/opamp.sp`` runs the ``tsense_bias`` schematic and the opamp under test side
by side. Controlled sources copy the loop's common mode (the Q2 emitter) and its two
gate lines to the opamp, and a source in series with the feedback inductor holds the
opamp's output at the loop's gate line (finding R9 of the design review).

.. list-table:: gain_db (row: at least 80 dB)
   :header-rows: 1

   * - corner
     - −40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 87.43
     - 89.03
     - 89.55
   * - ss_cold
     - 87.38
     - 89.31
     - 90.35
   * - ff_hot
     - 87.36
     - 88.53
     - 88.06

The gate line, and with it the opamp's output, sits at 0.597 V at −40 °C and 0.793 to
0.809 V at 125 °C. The output lies within 2.8 µV of the gate line at every point, far
inside the 20 mV that the bench's post script (``reify_trim.opamp_check``) allows
before it fails the run. The bench also prints the input offset ``offset_mv``
(INN − INP with the output on the gate line) and the opamp's own supply current
``idd_ua``, read through a 0 V source. The sizing asked for 74 dB (the row less 6 dB
of margin) beside the loop offset, so the schematic has 13.4 dB over what the budget
needs and 7.4 dB over the row at its worst point (ff_hot, −40 °C).

With the kit's mismatch at tt and 27 °C (``--samples 30``) the opamp's input offset,
which the bench reads as the output's distance from the gate line, has σ = 0.861 mV
(−1.95 to 1.83 mV) and the gain stays between 88.0 and 89.8 dB. That misses the own
row ``own_opamp_offset``, as the extracted opamp with 1/4 µm cascodes did on its draws
(the loop opamp datasheet, Offset). The sizing predicts 0.721 mV for the opamp (the pair's 0.588 mV with the
sinks and loads adding half its variance), so the Monte Carlo is 1.19 times the
prediction. With the bias PNP pair and the 1:m mirror added the loop offset is then
0.888 mV rather than 0.752 mV, and the loop term 0.118 °C rather than its 0.1 °C
share; the binding total moves by under 0.01 °C.

Supply current
--------------

``benches/supply.sp`` steps the code from 0 to 63 in one ``.dc`` and prints the larger
current.

.. list-table:: idd_ua (row: at most 10 µA)
   :header-rows: 1

   * - corner
     - −40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 2.61
     - 3.25
     - 4.40
   * - ss_cold
     - 2.23
     - 2.79
     - 3.70
   * - ff_hot
     - 3.13
     - 3.90
     - 5.81

The current at codes 0 and 63 agrees to five digits everywhere, because each trim
group is steered between the sensing PNP and its dummy. The sizing's sum of branches is
3.72 µA at 300 K against 3.25 µA simulated at tt and 27 °C. The difference is the PTAT
branch, whose wide sources carry about 45 nA each where the sum takes 100 nA
(0.50 µA over nine sources).

PTAT unit current
-----------------

``benches/ptat_current.sp`` wires ``tsense_bias``, ``tsense_ptat``, ``tsense_trim`` and the
PNP array as ``tsense_afe`` does, with the trim at the design file's nominal code (26), and
reads the two PTAT outputs through 0 V sources placed between ``tsense_ptat`` and the PNP
array. It prints the current of the single unit on the low side (``ip_na``) and the high
side's current divided by r (``ip_high_na``). The own row ``own_ptat_unit_current`` holds
``ip_na`` to the design file's I_P at 27 °C within 2 % (196.10 to 204.10 nA) at tt and
27 °C only, because I_P is PTAT and set by the bias resistor.

.. list-table:: PTAT unit current at tt and 27 °C (row: 196.10 to 204.10 nA)
   :header-rows: 1

   * - design
     - unit
     - ip_na
     - ip_high_na
   * - df3a8b8
     - stack of four 9.04/18.15 µm, I_P 100 nA
     - 44.81 nA
     - 44.81 nA
   * - 1537621
     - four copies of the gate-line unit (1.0/18 µm, three in series), I_P 200 nA
     - 201.83 nA
     - 201.82 nA

Both come from ``signoff sim signoff/tsense.toml ptat_current --schematic`` at tt. On
df3a8b8 the unit carried 45 % of the 100.05 nA then asked, because a stack of four at the
same W/L does not carry twice what a stack of two carries, while the bias sub-units were
stacks of two. Since every source on the gate line is built from one unit device, the unit
on 1537621 carries 0.9 % more than the 200.1 nA of the design file (I_P at 300 K times
300.15/300), inside the row. The hand figure is that product of the design file, which
``tests/test_ptat_current.py`` holds the row's limits to.

The 0 V sources leave the operating point as it is. On df3a8b8, ``tsense_afe`` run without
them sat at the same gate line and PTAT output voltages to within 1 nV. That comparison was
not repeated on 1537621.

Start-up
--------

The decks of this section now run as ``benches/startup_afe.sp``, without the pull-down's
figure, and ``benches/startup_high_afe.sp`` (own rows ``own_startup_afe`` and
``own_startup_high_afe``). The benches ``startup`` and ``startup_high`` hold
``tsense_bias`` alone since 79cae9b (the bias loop datasheet, Start-up).

``benches/startup.sp`` ramps the supply from 0 V in 10 µs with the gate line tied to
VDD until the ramp ends, and reads the last time VBE is outside VT·ln(1.01) of its DC
value, which is where I_bias is within 1 % of its own (own row ``own_startup``).
``benches/startup_high.sp`` holds the gate line at 0 V instead, the high-current start
(own row ``own_startup_high``).

The figures below come from ``signoff sim signoff/tsense.toml startup --schematic`` and
``startup_high --schematic`` on 6597b72, the re-sized block. Both benches run their
transient at reltol 1e-4 rather than the configuration's 1e-5. At 1e-5 the step of the
re-sized block collapsed to about 10 ns after 267 µs at tt and 125 °C with no node moving,
and one run took over 20 minutes in CI. At 1e-4 it takes about 30 s, and VBE moves by some
40 µV against the 0.34 mV band at 125 °C. On the earlier sizing the start-up took 108 to
153 µs.

.. list-table:: startup_us (row: at most 200 µs)
   :header-rows: 1

   * - corner
     - −40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 97.4
     - 97.7
     - 102.9
   * - ss_cold
     - 108.7
     - 105.9
     - 107.7
   * - ff_hot
     - 88.6
     - 91.1
     - 102.2

.. list-table:: ibias_err_pct at 200 µs from the gate line at 0 V (row: within ±1 %)
   :header-rows: 1

   * - corner
     - −40 °C
     - 27 °C
     - 125 °C
   * - tt
     - −0.013
     - 0.008
     - −0.011
   * - ss_cold
     - 0.022
     - 0.016
     - 0.011
   * - ff_hot
     - 0.005
     - −0.014
     - −0.055

After 250 µs the start-up pull-down's gate is at most 1.40 mV (ff_hot, 27 °C; row
``own_startup_pulldown``, at most 20 mV).

Two earlier versions of the schematic failed here, and the present one was changed
because of them. With the opamp's tail at I_bias, the loop settled in 212 to 272 µs at
six of the nine points, past the 200 µs row, so the tail is now twice I_bias. With a
cascode on the copy that feeds the cascode gate line, the loop never started at tt and
ss_cold, since VCP stayed at VDD and held every cascode off while the start-up pulled
the gate line to 0 V.

Two-pass trim
-------------

``benches/trim.sp`` is written by ``reify-trim trim`` from the design file, so it holds
α, A, B and the trim temperature of 65 °C. In one run it searches the codes at 65 °C for
the one whose reading is closest to 65 °C (the output trim), applies it, and sweeps −40
to 125 °C in steps of 15 °C. The trim document describes the bench, the VBE trim it
replaced and the Monte Carlo figures of both.

Without mismatch (``signoff sim signoff/tsense.toml trim --schematic --samples 0`` on
8f3e28d):

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - err_hi_c
     - err_lo_c
     - step
   * - tt
     - 26
     - 0.022
     - −0.022
     - 584.2 µV
   * - ss_cold
     - 27
     - 0.496
     - −0.075
     - 561.0 µV
   * - ff_hot
     - 25
     - 0.144
     - −0.526
     - 596.7 µV

The corners leave about +0.5 °C at ss_cold and −0.5 °C at ff_hot at −40 °C after the
trim, where the budget's curvature share (0.15 °C) assumed less. Most of it is the β
shift of the PTAT pair at the res corners, which no single-point trim removes.

The VBE trim on the design before the output trim (424a410) picked code 26 at every
corner and left +0.57/+0.14, +0.02/−0.02 and −0.07/−0.60 °C at ss_cold, tt and ff_hot,
and 4 of its 90 Monte Carlo runs ended on a false DC solution. The output-trim bench
solves such an analysis again with other gmin schedules, and all 90 runs end.

Not checked here
----------------

The loop's phase margin was not simulated; the sizing's estimate of 88° stands alone.
The DNL bench and the extracted views of every cell but the opamp come with the
layouts.
