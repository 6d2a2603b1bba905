Error budget and kit characterisation
=====================================

The sizing of ``tsense_afe`` stands on two things. The first is the error budget of
the thesis "Integrated temperature sensor bipolar core" (Brno University of
Technology, 2018), recoded as equations in ``src/reify_trim/budget.py``. The second
is sky130A's own behaviour at −40, 27 and 125 °C, measured by
``reify-trim characterise`` and kept in ``design/kit_sky130.toml``. The command
``reify-trim budget`` joins the two and prints, for the binding row (±1.5 °C at
3σ) and the stretch row (±0.6 °C), every term at the three temperatures, the DNL
term, the trim range and step count and the loop gain the bias loop needs.

Every figure below was printed by ``reify-trim budget --thesis`` (and, where a trim
at 85 °C is named, ``reify-trim budget --trim-temp 85``) on the committed
``design/kit_sky130.toml``, which ``reify-trim characterise --out
design/kit_sky130.toml`` wrote (base seed 1, 67 ngspice runs, 432 s on 4 cores). A few
figures the command does not print, the VBE-trim totals and the parts of the trim
range, come from ``budget.evaluate`` and ``budget.trim_plan`` on the same file, and
each is named where it appears. ``make budget`` prints the budget of
``design/tsense.toml``, and ``make test`` prints it in CI with ``--check``, which fails
when the binding row's predicted total passes 1.0 °C.

The thesis recomputed
---------------------

The thesis's printed results are recomputed from its own inputs and compared with
the printed values at the printed precision (``tests/test_thesis.py``). Two differ,
and they are reported as they are:

.. list-table::
   :header-rows: 1

   * - equation
     - printed
     - recomputed
     - why
   * - §3.2.4, eq. 3.21
     - 29,333 (89 dB)
     - 27,867 (88.9 dB)
     - 0.88 V over the 31.58 µV of eq. 3.19. Over the rounded 32 µV it is 27,500.
       The printed value is 0.88 V over 30 µV.
   * - §3.2.6, eq. 3.28
     - 0.066 %
     - 0.0667 %
     - 1/1500, printed cut rather than rounded.

Eqs. 3.18, 3.19, 3.20, 3.25 and the step counts of §4.2.5 (232 steps for ±0.01 °C
and 23 for ±0.1 °C) agree. The sensitivities of eqs. 2.15 to 2.17 are checked
against a numerical derivative of the reading.

How the budget is computed
--------------------------

The reading is T = A·μ + B with μ = α·ΔVBE/(VBE + α·ΔVBE). α is chosen for the
most linear μ over the nominal table (tt, no mismatch, −40 to 125 °C every 5 °C,
the sensing PNP at 200 nA·T/300 K and a 12 + 12 pair at 100 nA·T/300 K and r = 8),
and A and B are fitted by least squares. This gives α = 12.350, A = 626.2 K and
B = −295.08 °C with a largest residual of 0.038 °C.

Because B is not −273.15 °C, the thesis's step μ = T/A is 6 % off at −40 °C. The
budget therefore uses eqs. 2.15 and 2.16 in the form before that step,
S_VBE = −A·α·ΔVBE/VREF² and S_ΔVBE = A·α·VBE/VREF². At −40 °C, S_ΔVBE is
3,545 K/V.

The untrimmed pass picks the code whose reading at the trim temperature is closest to
the trim temperature, the output trim of the thesis (§3.3.4, Fig. 3.10). A code moves
I_sense by a factor, so VBE by a PTAT amount, and the reading at T by S_VBE(T) times
that amount. A trim that removes an error e at the trim temperature therefore removes
k(T)·e at T, with k(T) = S_VBE(T)·T / (S_VBE(T_trim)·T_trim).

Every term is taken after the trim, as its error shape over temperature less k(T) times
its value at the trim temperature. A design with ``trim_method = "vbe"`` picks the code
whose VBE is closest to the nominal VBE at the trim temperature instead. That trim
leaves an error of ΔVBE whole, and the budget keeps its evaluation for comparison.

The terms, each 3σ and in °C:

- **ΔVBE from PNP mismatch** is S_ΔVBE times 3σ(ΔVBE), after the trim. σ(ΔVBE) of an
  n + n pair is taken as the one-unit pair's Monte Carlo figure over √n. The error is
  not PTAT, because one draw scales IS and XTI together and another reaches the
  collector current through BF. So the draw at the trim temperature is only partly the
  one at T, and the budget carries that with ``correlation_tt`` of ``[pnp_pair]``, the
  one-unit pair's correlation of ΔVBE between −40, 27 and 125 °C. The trim
  temperature's draw is taken linearly between the two characterised temperatures
  around it.
- **ΔVBE from r mismatch** is S_ΔVBE·VT·3σ(δr), with σ(δr) = σ_unit·√(1 + 1/r)
  for r unit sources on one side and one on the other (eq. 3.24). A source's mismatch
  is one draw whose σ changes with temperature, so the same draw is taken at every
  temperature, with σ_unit linear between the characterised ones, and the trim takes
  off k(T) times its error at the trim temperature.
- **VBE residual at the trim temperature** is half the local VBE step, widened by
  the 3σ DNL of the 31-to-32 step. It is taken at the least I_sense that a trimmed
  part uses, where the step is largest, and it grows as T/T_trim, since a current
  error gives a PTAT VBE error. It is the same for both trims.
- **Bias-loop offset** is (1 − T/T_trim)·3σ(V_os)/ln m times S_VBE. The offset
  adds to ΔVBE(m) in the loop, so VBE moves by V_os/ln m, and a trim that scales
  the current removes only the PTAT part. Under the output trim the constant shift
  leaves S_VBE(T)·(1 − T/T_trim) of it as well, so the term is the same for both
  trims. σ(V_os) is the characterised ``pfet_01v8_lvt`` 20/8 pair at 150 nA (1.12 mV
  at ss, its worst corner) times √2, which stands for the sinks and loads referred to
  the input until the opamp is sized. That factor is an assumption, not a
  measurement.
- **Leakage** is an allowance of 0.05 °C at 125 °C, not a computed figure, so it
  can never be flagged.

- **Spread of the resistor tc1** is the reading error that a tc1 off by its ±1.5e-4
  allowance leaves after the trim. The trim takes off R_bias's error at the trim
  temperature, so VBE moves by VT·ln(R(T_trim)/R(T)) against the nominal TC, times
  S_VBE. It is systematic and adds linearly, with an allocation of its own of 0.15 °C.
  The kit simulates no tc1 spread (the trim document, Resistor temperature
  coefficient), so this is an allowance for silicon.

Random terms add in quadrature and the curvature and the tc1 spread add linearly. The
curvature is the
nominal fit's residual e(T) after the trim, e(T) − k(T)·e(T_trim), and e(T) as it
stands for the VBE trim. The shift of the curvature at the process corners, which its
0.15 °C allocation also holds, is not computed, and neither is the β-spread half of
the bias-loop row, which the base resistor cancels to first order (thesis §3.2.7).
The β shift of the PTAT pair at the res corners and the nominal resistor TC widen the
trim range below, but the reading error they leave after the trim is not in the total;
the nominal TC is taken off by the second set of reading constants for silicon. The
trim temperature is the one of the least worst total, in steps of 5 °C, unless it is
given. The trim plan is worked out for every candidate temperature, because the
output trim's share and the TC depend on it.

The trim range comes from independent worst cases. R_bias is taken ±15 % (res
corners), IS as its VBE shift at the res corners (+3.8 and −4.4 mV at 27 °C and
fixed current), and 3σ of the untrimmed VBE mismatch (sensing PNP, a 2/8 copy of
I_bias against the bias core and the loop offset) is added at each end. Two more
shares widen it, as finding T1 of the "Design review of the front-end plan" asks
(section "Review of the third-turn changes"):

- **The output trim's share.** Holding the reading at the trim temperature holds
  VBE/ΔVBE, so a ΔVBE error δ there moves VBE by (VBE/ΔVBE)·δ, about nine times δ,
  and I_sense by exp((VBE/ΔVBE)·δ/VT). δ is 3σ of the PNP and r mismatch in ΔVBE in
  quadrature, plus the β shift of the PTAT pair at the res corner of the same sign
  (``shift_high_v`` and ``shift_low_v`` of ``[pnp_beta]`` for the design's unit
  count, linear in the log of the count between the characterised pairs). The share
  is added at both ends. The VBE trim has none.
- **The resistor TC that sign-off's models drop.** On silicon R_bias at the trim
  temperature is its 27 °C value times 1 + tc1·ΔT + tc2·ΔT², with tc1 = −1.47e-3 and
  tc2 = 2.7e-6 from 27 °C and tc1 spread by ±1.5e-4 over the res corners (``RES_TC``
  of the kit module). I_bias is higher by the inverse, and the trim needs that much
  less I_sense over I_bias. Above 27 °C the TC lowers the low end only, and below
  27 °C it raises the high end. It applies to both trims.

Two spare codes sit at each end of the 63 steps. The steps needed follow eqs. 4.3 to
4.5, with eq. 4.4 at the least I_sense of the range. The DNL term warns when the
design's LSB at ss, −40 °C and R_bias high leaves 0.8 to 1.25 times the current the
trim unit was characterised at.

The loop gain follows eq. 3.21's method. The output voltage is the highest gate
line, VDD less the least VSG of a 2/8 device at 200 nA (0.99 V at ff, 125 °C), and
the input error is what is left of the loop allocation beside the offset, in
quadrature, at its worst temperature. The budget also gives the gain for an even
split of the allocation between offset and gain.

The budget at the starting values
---------------------------------

The design point is the starting values of the front-end architecture (I_bias
200 nA, m = 4, r = 8, I_P 100 nA, 12 + 12 PNPs, r units of five 11.7/18.8 µm
devices in series, 8/20 µm trim units). The sizing step replaces them. The table is
the output trim, the command's default. With the opamp not yet sized, the loop offset
is large, and the least worst total trims at 60 °C. The table also gives the totals
for an output trim at 85 °C, the trim temperature of the starting values, and for a
VBE trim at 60 °C, which ``budget.evaluate`` gives for
``Design(trim_method="vbe", trim_temp_c=60)`` with the kit module's ``RES_TC`` (the
command has no option for the method).

.. list-table:: Binding row, 3σ in °C, output trim at 60 °C
   :header-rows: 1

   * - term
     - −40 °C
     - 27 °C
     - 125 °C
     - allocation
   * - ΔVBE from PNP mismatch
     - 0.345
     - 0.109
     - 0.162
     - 0.35
   * - ΔVBE from r mismatch
     - 0.359
     - 0.120
     - 0.280
     - 0.53
   * - VBE residual at the trim temperature
     - 0.088
     - 0.141
     - 0.240
     - 0.15
   * - bias-loop offset
     - 0.203
     - 0.083
     - 0.211
     - 0.10
   * - leakage (allowance)
     - 0
     - 0
     - 0.050
     - 0.05
   * - random total
     - 0.545
     - 0.231
     - 0.457
     - 0.66
   * - curvature (nominal fit, after the trim)
     - 0.030
     - 0.023
     - 0.058
     - 0.15
   * - spread of the resistor tc1
     - 0.057
     - 0.033
     - 0.123
     - 0.15
   * - total
     - 0.632
     - 0.286
     - 0.638
     - 1.00
   * - total, output trim at 85 °C
     - 0.708
     - 0.402
     - 0.465
     - 1.00
   * - total, VBE trim at 60 °C
     - 0.816
     - 0.594
     - 0.692
     - 1.00

The total stays under 1.0 °C at every temperature, and the PNP, r and tc1 terms are
inside their allocations. Under the VBE trim at 60 °C the same evaluation gives the PNP
and r terms as 0.371 and 0.582 °C at −40 °C, over 0.35 and 0.53 °C, because S_ΔVBE at
−40 °C is 3,545 K/V rather than the 3,440 K/V the allocation was set with, and σ(δr)
of the r unit is 0.272 % (one source's 0.257 % times √(9/8)) rather than 0.26 %. The output trim
removes most of the r term, which is one draw at every temperature, and of the PNP
term only the part that the draw at 60 °C shares with the one at T. It removes the
least of the PNP term at −40 °C, because the one-unit pair's draw there correlates at
0.75 with the one at 27 °C and at −0.11 with the one at 125 °C.

The loop offset, the loop gain, the residual and the step count are flagged:

- The loop offset term is 0.211 °C at 125 °C for a trim at 60 °C and 0.236 °C at
  −40 °C for a trim at 85 °C, against 0.10 °C. The offset is σ(V_os) = 1.58 mV, and
  a trim at 60 °C needs 0.752 mV, 4.44 times the input-referred area (0.671 mV and
  5.57 times at 85 °C). Beside this offset no opamp gain keeps the loop within its
  allocation. With offset and gain sharing it evenly, the loop needs 54.1 dB (trim at
  60 °C) or 55.1 dB (trim at 85 °C), so the 80 dB row leaves 24.9 dB or more.
- With this offset, 3σ of the untrimmed VBE is 3.90 mV. The output trim's share at
  60 °C multiplies the high end by 1.092 and the low end by 0.916 (VBE/ΔVBE of 9.43,
  0.203 mV of PNP and r mismatch in ΔVBE at 3σ, and a β shift of ±65 µV for 12 + 12),
  and the resistor TC multiplies the low end by 0.949. These factors are the
  ``output`` and ``tc`` entries of the plan of ``budget.trim_plan``. The range is
  then I_sense 0.549 to 1.733 I_bias, with I_0 0.509 I_bias, an LSB of 2.007 % of
  I_bias and the nominal code 24. The VBE trim at 60 °C needs 0.600 to 1.587 I_bias.
  At the low end the VBE step is then too coarse for the residual allocation
  (0.240 °C at 125 °C against 0.15 °C), and eqs. 4.3 to 4.5 ask 76.7 steps, 95.0
  with the 3σ DNL, where 59 codes are usable.

The DNL term is met: the 31-to-32 step of 63 units of 8/20 µm, each with σ =
1.00 % at ss and −40 °C and 2.2 nA, has σ = 0.080 LSB against 0.13 LSB. The
design's LSB at ss and −40 °C is 2.71 nA, 1.23 times the 2.20 nA the unit was
characterised at, which is just inside the 0.8 to 1.25 times the term accepts.

For the stretch row the same design reaches 0.638 °C at 125 °C, over the row's
0.6 °C total, and its random total of 0.545 °C at −40 °C is over the row's 0.45 °C.
The PNP, r, residual and loop terms are over their own shares as well. With every
other term kept, the r term that brings the total to 0.6 °C is 0.213 °C at 125 °C,
1.73 times today's r-array area. Of the two, the random total is the further over, so
the stretch sizing is still set by the random share, and it must shrink the PNP, r,
residual and loop terms together (second review, S2, in the design review).

Kit characterisation
--------------------

Each fact is measured with many independent copies of a device in one netlist,
because every instance draws its own mismatch. The runs use one thread each, a
folder each under ``build/characterise`` and fixed seeds listed in the file's
header. Every mismatch figure is measured at tt and at the corners that can move
it (res high and low for the PNPs, ss and ff for the PMOS) and the largest is
kept. The corners barely matter for mismatch: under 0.5 % for the PNP pairs and
about 2 % for the PMOS sources.

.. list-table:: Against the kit facts of the front-end architecture
   :header-rows: 1

   * - fact
     - architecture
     - measured
   * - VBE at 200 nA, −40, 27 and 125 °C
     - 771, 637, 429 mV
     - 771.4, 637.5, 428.7 mV
   * - β at 200 nA
     - 8.5, 13.5, 22.9
     - 8.47, 13.47, 22.94
   * - VBE shift at res high and low, 27 °C
     - +3.8, −4.4 mV
     - +3.78, −4.44 mV
   * - β term of the PTAT pair, 16 + 16 at tt, −40 °C
     - 0.94 mV
     - 0.677 mV (−28 %)
   * - ΔVBE shift at res high and low, 16 + 16, −40 °C
     - +0.17, −0.17 mV
     - +0.107, −0.107 mV (−37 %)
   * - σ(ΔVBE), 1 + 1 at 27 °C
     - 85 µV
     - 97.0 µV (+14 %)
   * - σ(ΔVBE), 4 + 4
     - 59, 50, 94 µV
     - 60.0, 48.5, 90.7 µV
   * - σ(ΔVBE), 12 + 12
     - 34, 27, 51 µV
     - 34.5, 27.6, 53.6 µV
   * - σ(δr), five 11.7/18.8 in series
     - 0.26, 0.20, 0.16 %
     - 0.292, 0.230, 0.179 % (+12 to +15 %)
   * - σ(δr), 55/20
     - 0.44, 0.35, 0.29 %
     - 0.404, 0.320, 0.263 %
   * - trim unit at ss, −40 °C (1/10, 2/20, 8/20)
     - 4.1, 2.0, 1.0 %
     - 4.06, 2.02, 1.00 %
   * - 1:1 mirror, 2/8 at 200 nA and 1/10 at 20 nA
     - 2.3, 3.8 %
     - 2.36, 3.97 %
   * - VSG of 2/8 at 200 nA, ss −40 °C and ff 125 °C
     - 1.25, 0.99 V
     - 1.249, 0.990 V
   * - ``res_xhigh_po`` at the res corners
     - ±15 %
     - ±15.0 %
   * - 1:1 ``res_xhigh_po`` pair, 1.41 × 100 µm
     - 0.64 %
     - 0.550 % (−14 %)
   * - longest ``pfet_01v8``
     - 20.2 µm
     - 20.19 µm (20.2 µm finds no model)
   * - ngspice start, op, ``.dc`` point
     - 3.2, 0.36, 0.02 to 0.03 s
     - 0.90, 0.055, 0.021 s

Three more entries vary one thing at a time. σ(ΔI/I) in % at −40, 27 and
125 °C, at the worst corner:

.. list-table::
   :header-rows: 1

   * - source
     - −40 °C
     - 27 °C
     - 125 °C
   * - five 11.7/18.8 in series, 100 nA·T/300 K (the r unit)
     - 0.257
     - 0.202
     - 0.157
   * - one 11.7/18.8, the same current
     - 0.831
     - 0.652
     - 0.509
   * - 8/20 at 2.2 nA·T/233 K (the trim unit)
     - 1.002
     - 0.827
     - 0.753
   * - 8/20 at ten times that
     - 1.018
     - 0.803
     - 0.641
   * - 8/20 at a hundred times that
     - 0.712
     - 0.557
     - 0.429

The stack spreads 3.2 times less than one device, where five times the gate area
alone would give √5 = 2.24. At the same current it has a fifth of the W/L, so it
runs deeper in inversion with about 1.55 times less gm/I, and 2.24 × 1.55 covers
most of the difference. The 8/20 unit's spread hardly moves from 2.2 to 22 nA,
where it stays in weak inversion.

The ``pfet_01v8_lvt`` 20/8 pair at 150 nA a side has σ(V_os) of 1.114, 1.114 and
1.114 mV at tt and 1.120, 1.119 and 1.119 mV at ss, its worst corner, at −40, 27
and 125 °C. The architecture gives no figure for it.

The PTAT pair runs at a few nA a unit, where β rolls off, so ΔVBE carries the β
term VT·ln[(1 + 1/β_L)/(1 + 1/β_H)]. The ``[pnp_beta]`` table holds ΔVBE and both
β of nominal pairs of 1 to 48 units a side, swept from −40 to 125 °C in 5 °C steps
at the res corners nom, high and low. At high and low the feed is scaled by
1/(1 + spread) of the 27 °C resistor, because I_P follows 1/R_bias. For 16 units a
side at −40 °C, β_L is 5.85 and β_H is 7.57 at nom. The shift against nom, which the
VBE trim leaves whole and the output trim cancels at the trim temperature only, is:

.. list-table::
   :header-rows: 1

   * - 16 + 16
     - −40 °C
     - 25 °C
     - 65 °C
     - 125 °C
   * - res high
     - +107.0 µV
     - +82.7 µV
     - +71.6 µV
     - +58.4 µV
   * - res low
     - −107.3 µV
     - −82.7 µV
     - −71.5 µV
     - −58.2 µV

Nearly all of the shift is the change of the β term, which is 0.784 mV at high and
0.570 mV at low against 0.677 mV at nom. The front-end architecture gives ±0.17 mV for
this shift at −40 °C, and 16 + 16 came out ±0.107 mV. The trim range takes the shift
at the trim temperature (the 65 °C column for 16 + 16), and for a count between two
characterised pairs it is taken linearly in the log of the count.

``correlation_tt`` in ``[pnp_pair]`` gives the correlation of each pair's ΔVBE between
the three temperatures at tt. It is close to the same for 1, 4 and 12 units a side,
0.75 between −40 and 27 °C, 0.58 between 27 and 125 °C and −0.11 between −40 and
125 °C for one unit, so the draw at 125 °C is nearly independent of the one at
−40 °C. The budget takes the one-unit matrix for the PNP term after the trim.

The differences past 10 % have these causes, as far as we can tell:

- The 1 + 1 pair follows 1/√n from our own 4 + 4 and 12 + 12 figures (97.0 µV is
  twice 48.5 µV). The architecture's 85 µV does not fit its own 50 µV for 4 + 4.
- σ(δr) of the r unit, measured from 200 groups of nine copies, is 0.292 % at
  −40 °C, and the same groups with each copy in turn as the single one give
  0.274 %. The 1,800 single copies predict 0.272 %. We take the difference from
  0.26 % as real and the rest as sampling noise. The budget uses the single-copy
  figure and a test holds the grouped figure to it within a factor of 1.33.
- The res pair matches the model's own mismatch coefficient (0.553 %).
- The architecture's 0.94 mV is the whole excess of ΔVBE over VT·ln r, which we
  measure as 0.933 mV for 16 + 16 at −40 °C. The β term is 0.677 mV of it. Most of
  the rest is the model's reverse Early voltage (VAR = 4.3 V), which gives about
  0.24 mV because the two sides sit 43 mV apart in VBE, and NF = 1.0009 adds
  0.04 mV.
- The architecture's run costs were taken through ``.lib sky130.lib.spice tt``,
  which takes 5.1 s to load here, while the characterisation includes the model
  files directly.

Two findings matter beyond the budget:

- ngspice makes the voltage-dependent body of ``res_xhigh_po`` a behavioural
  resistor and drops the model's tc1 and tc2, so the resistor is flat over
  temperature in every simulation here. The kit module keeps them as ``RES_TC``
  (tc1 = −1.47e-3 and tc2 = 2.7e-6 from 27 °C, with tc1 spread by ±1.5e-4 over the
  res corners). With them R_bias would be 1.11 times its 27 °C value at −40 °C and
  0.88 times at 125 °C, and I_bias would no longer be PTAT. Sign-off simulates with
  the same ngspice, so no row can see it, and the budget carries the TC in the trim
  range only.
- The ``pfet_01v8`` bins end just below L = 20.2 µm. Devices of 18.8 and 20 µm
  are used.

The default sparse solver took 29 s to order a matrix of 4,500 MOS where KLU
takes 0.01 s, so the characterisation runs with KLU. Large PMOS decks are split
in two parts of their own seeds, and the copies are pooled relative to each
part's mean, because each part's reference device draws its own offset.
