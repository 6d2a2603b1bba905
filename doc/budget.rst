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

The budget figures below were printed by ``reify-trim budget --design
design/tsense.toml`` (the design), ``reify-trim budget`` (the starting values) and, where
a trim at 85 °C is named, ``reify-trim budget --trim-temp 85``, and the thesis figures
by ``reify-trim budget --thesis``. All of them read the committed
``design/kit_sky130.toml``, which ``reify-trim characterise --out
design/kit_sky130.toml`` wrote on 2026-12-24 with I_P at 200 nA at 300 K (base seed 1,
93 ngspice runs, 509 s with five jobs). A few figures the command does not print, the
VBE-trim totals and the parts of the trim range, come from ``budget.evaluate`` and
``budget.trim_plan`` on the same file, and each is named where it appears. ``make
budget`` prints the budget of ``design/tsense.toml``, and ``make test`` runs it with
``--check``, which fails when the binding row's predicted total passes 1.0 °C.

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
the sensing PNP at 200 nA·T/300 K and a 12 + 12 pair at 200 nA·T/300 K and r = 8),
and A and B are fitted by least squares. This gives α = 12.295, A = 624.5 K and
B = −293.23 °C with a largest residual of 0.043 °C.

Because B is not −273.15 °C, the thesis's step μ = T/A does not hold. At −40 °C it
would put S_ΔVBE 5 % high and S_VBE 8 % low in magnitude. The budget therefore uses
eqs. 2.15 and 2.16 in the form before that step, S_VBE = −A·α·ΔVBE/VREF² and
S_ΔVBE = A·α·VBE/VREF². At −40 °C, S_ΔVBE is 3,543 K/V.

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
  for r unit sources on one side and one on the other (eq. 3.24). An r unit is
  ``ratio_units`` copies of one characterised source in parallel, each at the current
  it was characterised at (four ``unit_100_18x3`` in the design, two ``r_unit`` at the
  starting values), so σ_unit is that source's σ over √ratio_units. A source's
  mismatch is one draw whose σ changes with temperature, so the same draw is taken at
  every temperature, with σ_unit linear between the characterised ones, and the trim
  takes off k(T) times its error at the trim temperature.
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
  measurement. A sized design gives its own σ(V_os), 0.756 mV for the design.
- **Leakage** is an allowance of 0.05 °C at 125 °C, not a computed figure, so it
  can never be flagged.

- **Spread of the resistor tc1** is the reading error that a tc1 off by its ±1.5e-4
  allowance leaves after the trim. The trim takes off R_bias's error at the trim
  temperature, so VBE moves by VT·ln(R(T_trim)/R(T)) against the nominal TC, times
  S_VBE. It is systematic and adds linearly, with an allocation of its own of 0.15 °C.
  The kit simulates no tc1 spread (the trim document, Resistor temperature
  coefficient), so this is an allowance for silicon.
- **β shift of the PTAT pair at a corner** is the ΔVBE shift of the nominal pair at
  the two corners of the rows besides tt, ss_cold and ff_hot, against tt (the nom
  corner of ``[pnp_beta]``, whose ``shift_ss_cold_v`` and ``shift_ff_hot_v`` hold it),
  times S_ΔVBE, after the trim. The shift s(T) is not PTAT, so the output trim cancels
  it at the trim temperature only and leaves S_ΔVBE(T)·s(T) − k(T)·S_ΔVBE(T_trim)·s(T_trim).
  The VBE trim leaves all of it. For a unit count between two characterised pairs the
  shift is taken linearly in the log of the count. The term is the larger magnitude of
  the two corners, and it has an allocation of 0.25 °C.

Random terms add in quadrature, and the curvature, the tc1 spread and the β shift add
linearly to that: total = random + curvature + tc1 + β. The curvature is the nominal
fit's residual e(T) after the trim, e(T) − k(T)·e(T_trim), and e(T) as it stands for
the VBE trim. Its shift at the process corners beyond the β shift is not computed,
and its 0.15 °C allocation holds it. The β-spread half of the bias-loop row is not
computed either, because the base resistor cancels it to first order (thesis §3.2.7).
The nominal resistor
TC widens the trim range below, but the reading error it leaves after the trim is not
in the total, because the second set of reading constants for silicon takes it off.
The binding row gives the random terms 0.70 °C. At −40 °C, where the total peaks, the
β shift, the curvature and the tc1 spread of the design come to about 0.3 °C, so
0.70 °C keeps the sum at 1.0 °C. The trim temperature is the one of the least worst
total, in steps of 5 °C, unless it is given. The trim plan is worked out for every
candidate temperature, because the output trim's share and the TC depend on it.

The trim range comes from independent worst cases. R_bias is taken ±15 % (res
corners), IS as its VBE shift at the res corners (+3.8 and −4.4 mV at 27 °C and
fixed current), and 3σ of the untrimmed VBE mismatch (sensing PNP, a 2/8 copy of
I_bias against the bias core and the loop offset) is added at each end. Two more
shares widen it, as finding T1 of the "Design review of the front-end plan" asks
(section "Review of the third-turn changes"):

- **The output trim's share.** Holding the reading at the trim temperature holds
  VBE/ΔVBE, so a ΔVBE error δ there moves VBE by (VBE/ΔVBE)·δ, about nine times δ,
  and I_sense by exp((VBE/ΔVBE)·δ/VT). δ is 3σ of the PNP and r mismatch in ΔVBE in
  quadrature, plus the β shift of the PTAT pair at the res corner of the same sign at
  the trim temperature (``shift_high_v`` and ``shift_low_v`` of ``[pnp_beta]``, res
  high and low at MOS tt, for the design's unit count, linear in the log of the count
  between the characterised pairs). The range takes these res-corner shifts, not the
  ss_cold and ff_hot ones of the β term. The share is added at both ends. The VBE trim
  has none.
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

The budget of the design
------------------------

The design in ``design/tsense.toml`` has 12 + 12 PNP units, r units of four
``unit_100_18x3`` stacks in parallel (three 1.0/18 µm devices in series at
50 nA·T/300 K each), trim units of half the 8/20 µm area, a loop offset σ of 0.756 mV
and the output trim at 65 °C. It carries the allocation that ``reify-trim size`` wrote
with it. ``reify-trim budget --design design/tsense.toml`` prints:

.. list-table:: The design, binding row, 3σ in °C, output trim at 65 °C
   :header-rows: 1

   * - term
     - −40 °C
     - 27 °C
     - 125 °C
     - allocation
   * - ΔVBE from PNP mismatch
     - 0.352
     - 0.121
     - 0.143
     - 0.70
   * - ΔVBE from r mismatch
     - 0.551
     - 0.198
     - 0.364
     - 0.70
   * - VBE residual at the trim temperature
     - 0.084
     - 0.134
     - 0.229
     - 0.24
   * - bias-loop offset
     - 0.100
     - 0.045
     - 0.091
     - 0.10
   * - leakage (allowance)
     - 0
     - 0
     - 0.050
     - 0.05
   * - random total
     - 0.667
     - 0.272
     - 0.465
     - 0.70
   * - curvature (nominal fit, after the trim)
     - 0.033
     - 0.027
     - 0.068
     - 0.15
   * - spread of the resistor tc1
     - 0.060
     - 0.038
     - 0.114
     - 0.15
   * - β shift of the PTAT pair at a corner
     - 0.231
     - 0.072
     - 0.102
     - 0.25
   * - total
     - 0.990
     - 0.410
     - 0.749
     - 1.00

Nothing is flagged. The total peaks at −40 °C, where the β term takes 0.231 °C at
ss_cold (ff_hot gives −0.226 °C). σ(δr) there is 0.394 % (the unit's 0.743 % over √4, times √(9/8)), so the
r term is the largest random one. The loop needs 74.0 dB beside this offset, under the
80 dB row. The trim range is I_sense 0.571 to 1.655 I_bias, with I_0 0.534 I_bias, an
LSB of 1.838 % of I_bias and the nominal code 25, and eqs. 4.3 to 4.5 ask 42.4 steps,
56.7 with the 3σ DNL of 0.112 LSB, where 59 codes are usable.

A second simulation checks the β term. ``reify-trim check-corner-shift``, which ``make
test`` runs, trims the nominal schematic of ``tsense_afe`` (no mismatch) at tt,
ss_cold and ff_hot with the output trim at 65 °C and compares the trimmed error at
−40 °C with ``budget.nominal_errors``. That prediction is the curvature of the design's
own reading after the trim, with the β term's corner shift added at ss_cold and ff_hot.
The check fails when the simulated error at ss_cold is not within 20 % of the
prediction. Its run on the committed design gave:

.. list-table:: Trimmed nominal error at −40 °C, output trim at 65 °C
   :header-rows: 1

   * - corner
     - simulated
     - budget
   * - tt
     - −0.0309 °C
     - −0.0309 °C
   * - ss_cold
     - +0.2031 °C
     - +0.1997 °C (ratio 1.017)
   * - ff_hot
     - −0.2556 °C
     - −0.2569 °C

At tt the two agree exactly, because the prediction there is the curvature of the same
nominal reading. At the two other corners the simulation differs from the budget by 0.0034 and
0.0013 °C, which bounds the corner shift of the curvature that the budget does not
compute at −40 °C. The budget column is what ``budget.nominal_errors`` gives on the
committed files. The simulated column is from that run, which was not repeated for
this document.

The budget at the starting values
---------------------------------

The starting values are those of the front-end architecture with I_P at the
characterised 200 nA: I_bias 200 nA, m = 4, r = 8, 12 + 12 PNPs, r units of two
``r_unit`` stacks in parallel (five 11.7/18.8 µm devices in series at 100 nA·T/300 K
each) and 8/20 µm trim units. The sizing step replaces them. ``reify-trim budget``
prints the table below for the output trim, its default. With the opamp not yet sized
the loop offset is large, and the least worst total trims at 55 °C. The table also
gives the totals for an output trim at 85 °C, the trim temperature of the starting
values (``reify-trim budget --trim-temp 85``), and for a VBE trim at 55 °C, which
``budget.evaluate`` gives for ``Design(trim_method="vbe", trim_temp_c=55)`` with the
kit module's ``RES_TC`` (the command has no option for the method).

.. list-table:: Binding row, 3σ in °C, output trim at 55 °C
   :header-rows: 1

   * - term
     - −40 °C
     - 27 °C
     - 125 °C
     - allocation
   * - ΔVBE from PNP mismatch
     - 0.337
     - 0.097
     - 0.183
     - 0.35
   * - ΔVBE from r mismatch
     - 0.247
     - 0.073
     - 0.218
     - 0.53
   * - VBE residual at the trim temperature
     - 0.083
     - 0.133
     - 0.227
     - 0.15
   * - bias-loop offset
     - 0.195
     - 0.072
     - 0.230
     - 0.10
   * - leakage (allowance)
     - 0
     - 0
     - 0.050
     - 0.05
   * - random total
     - 0.468
     - 0.194
     - 0.433
     - 0.70
   * - curvature (nominal fit, after the trim)
     - 0.036
     - 0.022
     - 0.060
     - 0.15
   * - spread of the resistor tc1
     - 0.053
     - 0.028
     - 0.132
     - 0.15
   * - β shift of the PTAT pair at a corner
     - 0.221
     - 0.057
     - 0.128
     - 0.25
   * - total
     - 0.779
     - 0.301
     - 0.753
     - 1.00
   * - total, output trim at 85 °C
     - 0.886
     - 0.469
     - 0.505
     - 1.00
   * - total, VBE trim at 55 °C
     - 0.986
     - 0.656
     - 0.747
     - 1.00

The total stays under 1.0 °C at every temperature, and the PNP, r, tc1 and β terms are
inside their allocations. The VBE trim at 55 °C comes within 0.014 °C of the limit.
Its PNP term is 0.371 °C at −40 °C, over 0.35 °C, because S_ΔVBE at −40 °C is
3,543 K/V rather than the 3,440 K/V the allocation was set with. It leaves the β shift
whole, 0.300 °C at −40 °C, over 0.25 °C. Its r term is 0.411 °C, inside 0.53 °C,
because σ(δr) of the r unit is 0.192 % (one stack's 0.257 % over √2, times √(9/8)).
The output trim takes the r term, which is one draw at every temperature, from 0.411
to 0.247 °C at −40 °C and from 0.336 to 0.073 °C at 27 °C. Of the PNP term it removes
only the part that the draw at 55 °C shares with the one at T, and least at −40 °C
(0.371 to 0.337 °C), because the one-unit pair's draw there correlates at 0.75 with the
one at 27 °C and at −0.11 with the one at 125 °C.

The loop offset, the loop gain, the residual and the step count are flagged:

- The loop offset term is 0.230 °C at 125 °C for a trim at 55 °C and 0.235 °C at
  −40 °C for a trim at 85 °C, against 0.10 °C. The offset is σ(V_os) = 1.58 mV, and
  a trim at 55 °C needs 0.688 mV, 5.29 times the input-referred area (0.674 mV and
  5.52 times at 85 °C). Beside this offset no opamp gain keeps the loop within its
  allocation. With offset and gain sharing it evenly, the loop needs 54.9 dB (trim at
  55 °C) or 55.1 dB (trim at 85 °C), so the 80 dB row leaves 24.9 dB or more.
- With this offset, 3σ of the untrimmed VBE is 3.90 mV. The output trim's share at
  55 °C multiplies the high end by 1.075 and the low end by 0.930 (VBE/ΔVBE of 9.76,
  0.161 mV of PNP and r mismatch in ΔVBE at 3σ, and a β shift of +49.9 and −49.5 µV
  at res high and low for 12 + 12), and the resistor TC multiplies the low end by
  0.957. These factors are the ``output`` and ``tc`` entries of the plan of
  ``budget.trim_plan``. The range is then I_sense 0.562 to 1.707 I_bias, with I_0
  0.523 I_bias, an LSB of 1.940 % of I_bias and the nominal code 25. The VBE trim at
  55 °C needs 0.604 to 1.587 I_bias. At the low end the VBE step is then too coarse
  for the residual allocation (0.227 °C at 125 °C against 0.15 °C), and eqs. 4.3 to
  4.5 ask 72.4 steps, 89.6 with the 3σ DNL, where 59 codes are usable.

The DNL term is met: the 31-to-32 step of 63 units of 8/20 µm, each with σ =
1.00 % at ss and −40 °C and 2.2 nA, has σ = 0.080 LSB against 0.13 LSB. The
LSB at ss and −40 °C is 2.62 nA, 1.19 times the 2.20 nA the unit was
characterised at, inside the 0.8 to 1.25 times the term accepts.

For the stretch row the starting values reach 0.779 °C at −40 °C, over the row's
0.6 °C total, and the random total of 0.468 °C there is over the row's 0.45 °C. The
PNP, residual and loop terms are over their own shares as well. No r term brings the
total to 0.6 °C. At −40 °C the curvature, the tc1 spread and the β shift take
0.310 °C, and the PNP, residual and loop terms alone come to 0.398 °C in quadrature,
more than the 0.290 °C left. The stretch sizing is therefore set by the total, with
the β term in it, rather than by the random share, and it must shrink the PNP,
residual and loop terms together (the "Design review", section "S2. Stretch sizing
against ±0.6 °C"). More PNP units do not help the β term, whose shift grows with the
count (+84.6 µV for 12 + 12 and +94.1 µV for 16 + 16 at ss_cold and −40 °C).

Kit characterisation
--------------------

Each fact is measured with many independent copies of a device in one netlist,
because every instance draws its own mismatch. The runs use one thread each, a
folder each under ``build/characterise`` and fixed seeds listed in the file's
header. Every mismatch figure is measured at tt and at the corners that can move
it (res high and low for the PNPs, ss and ff for the PMOS) and the largest is
kept. The corners barely matter for mismatch: under 0.5 % for the PNP pairs and at
most 2.7 % for the PMOS sources, except the narrow ``unit_042_16x3``, which spreads up
to 10 % more at ff than at tt. The PNP pair figures are at I_P = 200 nA.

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
   * - β term of the PTAT pair, 16 + 16 at nom, −40 °C
     - 0.94 mV
     - 0.513 mV (−45 %)
   * - ΔVBE shift at res high and low, 16 + 16, −40 °C
     - +0.17, −0.17 mV
     - +0.082, −0.082 mV (−52 %)
   * - σ(ΔVBE), 1 + 1 at 27 °C
     - 85 µV
     - 97.1 µV (+14 %)
   * - σ(ΔVBE), 4 + 4
     - 59, 50, 94 µV
     - 59.8, 48.5, 90.7 µV
   * - σ(ΔVBE), 12 + 12
     - 34, 27, 51 µV
     - 34.2, 27.5, 53.5 µV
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
     - 0.68, 0.069, 0.021 s

Three more entries vary one thing at a time. σ(ΔI/I) in % at −40, 27 and
125 °C, at the worst corner:

.. list-table::
   :header-rows: 1

   * - source
     - −40 °C
     - 27 °C
     - 125 °C
   * - five 11.7/18.8 in series, 100 nA·T/300 K (``r_unit``)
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

The gate-line unit candidates are short stacks of one narrow ``pfet_01v8``, each at a
share of I_bias (PTAT from 300 K), named by W × 100, L and stack: ``unit_100_18x3`` is
three 1.0/18 µm devices in series. σ comes from 900 copies at the worst corner, which is
ff for all of them. The ``[unit_headroom.<name>]`` tables run each candidate as a diode
at its current at tt, ss and ff, with copies held at 0.2, 0.3 and 0.9 V source to
drain. The table gives VSG at ss and −40 °C and the current the 0.3 V copy keeps
against the 0.9 V one at 125 °C, where it is least (at ss for each).

.. list-table::
   :header-rows: 1

   * - unit
     - current at 300 K
     - σ(ΔI/I) at −40, 27, 125 °C
     - VSG, ss, −40 °C
     - kept at 0.3 V, ss, 125 °C
   * - ``unit_042_16x3``
     - 25 nA
     - 1.250, 0.983, 0.753 %
     - 1.206 V
     - 0.948
   * - ``unit_084_16x3``
     - 50 nA
     - 0.855, 0.650, 0.476 %
     - 1.317 V
     - 0.939
   * - ``unit_084_18x4``
     - 50 nA
     - 0.589, 0.447, 0.327 %
     - 1.373 V
     - 0.876
   * - ``unit_100_18x3``
     - 50 nA
     - 0.743, 0.565, 0.414 %
     - 1.320 V
     - 0.944
   * - ``unit_126_18x3``
     - 50 nA
     - 0.758, 0.582, 0.434 %
     - 1.302 V
     - 0.970
   * - ``unit_168_16x3``
     - 100 nA
     - 0.594, 0.461, 0.349 %
     - 1.346 V
     - 0.948

At 0.2 V the copies keep only 0.69 to 0.83 of the current at the same corner. The
sizing takes a candidate only if it keeps 0.93 at 0.3 V at every corner and
temperature, which leaves out ``unit_084_18x4``.

The ``pfet_01v8_lvt`` 20/8 pair at 150 nA a side has σ(V_os) of 1.114, 1.114 and
1.114 mV at tt and 1.120, 1.119 and 1.119 mV at ss, its worst corner, at −40, 27
and 125 °C. The architecture gives no figure for it.

The PTAT pair runs at 13 to 104 nA a unit at −40 °C for 12 + 12, where β rolls off,
so ΔVBE carries the β term VT·ln[(1 + 1/β_L)/(1 + 1/β_H)]. The ``[pnp_beta]`` table
holds ΔVBE and both β of nominal pairs of 1 to 48 units a side, swept from −40 to
125 °C in 5 °C steps at five corners: nom, high and low (the res corners, MOS at tt),
ss_cold (MOS ss with res high) and ff_hot (MOS ff with res low). The feed is scaled by
1/(1 + spread) of the 27 °C resistor, 0.870 at high and ss_cold and 1.176 at low and
ff_hot, because I_P follows 1/R_bias. For 12 units a side at −40 °C, β_L is 6.74 and
β_H is 8.16 at nom. The shift against nom, which the VBE trim leaves whole and the
output trim cancels at the trim temperature only, is:

.. list-table::
   :header-rows: 1

   * - 12 + 12
     - −40 °C
     - 25 °C
     - 65 °C
     - 125 °C
   * - res high
     - +73.2 µV
     - +56.0 µV
     - +48.1 µV
     - +38.5 µV
   * - res low
     - −73.2 µV
     - −55.7 µV
     - −47.7 µV
     - −37.8 µV
   * - ss_cold
     - +84.6 µV
     - +64.3 µV
     - +55.5 µV
     - +45.1 µV
   * - ff_hot
     - −83.0 µV
     - −63.5 µV
     - −54.8 µV
     - −44.3 µV

Nearly all of the shift is the change of the β term, which at −40 °C is 0.530 mV at
high, 0.383 mV at low, 0.542 mV at ss_cold and 0.374 mV at ff_hot against 0.457 mV at
nom. The front-end architecture gives ±0.17 mV for the res-corner shift of 16 + 16 at
−40 °C, which came out +0.082 and −0.082 mV. The trim range takes the res high and low
shifts at the trim temperature (the 65 °C column for the design), and the β term takes
ss_cold and ff_hot. For a count between two characterised pairs both are taken
linearly in the log of the count.

The ``[pnp_beta_current]`` table gives β of one unit against its current, 1 nA to
2 µA, at −40, 27 and 125 °C, at tt, ss_cold and ff_hot. At −40 °C β is 6.52 at 10 nA
and 8.14 at 100 nA at tt, 7.34 and 9.75 at ss_cold, and 5.82 and 6.92 at ff_hot. At
ss_cold β is higher but climbs faster with current, so the two sides of the pair differ
more, and the shift comes out larger than at res high with the same feed (+84.6
against +73.2 µV at −40 °C). At ff_hot it is the other way round.

``correlation_tt`` in ``[pnp_pair]`` gives the correlation of each pair's ΔVBE between
the three temperatures at tt. It is close to the same for 1, 4 and 12 units a side,
0.75 between −40 and 27 °C, 0.58 between 27 and 125 °C and −0.11 between −40 and
125 °C for one unit, so the draw at 125 °C is nearly independent of the one at
−40 °C. The budget takes the one-unit matrix for the PNP term after the trim.

The differences past 10 % have these causes, as far as we can tell:

- The 1 + 1 pair follows 1/√n from our own 4 + 4 and 12 + 12 figures (97.1 µV
  against twice 48.5 µV). The architecture's 85 µV does not fit its own 50 µV for
  4 + 4.
- σ(δr) of ``r_unit``, measured from 200 groups of nine copies, is 0.292 % at
  −40 °C, and the same groups with each copy in turn as the single one give
  0.274 %. The 1,800 single copies predict 0.272 %. We take the difference from
  0.26 % as real and the rest as sampling noise. The budget uses the single-copy
  figure and a test holds the grouped figure to it within a factor of 1.33.
- The res pair matches the model's own mismatch coefficient (0.553 %).
- The architecture's 0.94 mV is the whole excess of ΔVBE over VT·ln r. At −40 °C
  we measure it as 0.771 mV for 16 + 16 and 0.716 mV for 12 + 12, of which the β
  term is 0.513 and 0.457 mV. The earlier characterisation at I_P = 100 nA gave
  0.933 mV for 16 + 16 with a β term of 0.677 mV, so the higher current cut the β
  term and left the rest. Most of the rest is the model's reverse Early voltage
  (VAR = 4.3 V), which gives about 0.24 mV because the two sides sit 43 mV apart in
  VBE, and NF = 1.0009 adds 0.04 mV.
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
