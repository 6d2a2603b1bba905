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
design/kit_sky130.toml`` wrote on 2026-12-23 (base seed 1, 67 ngspice runs, 561 s on
4 cores). ``make budget`` prints it again, and ``make test`` prints it in CI with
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
the sensing PNP at 200 nA·T/300 K and a 12 + 12 pair at 100 nA·T/300 K and r = 8),
and A and B are fitted by least squares. This gives α = 12.350, A = 626.2 K and
B = −295.08 °C with a largest residual of 0.038 °C.

Because B is not −273.15 °C, the thesis's step μ = T/A is 6 % off at −40 °C. The
budget therefore uses eqs. 2.15 and 2.16 in the form before that step,
S_VBE = −A·α·ΔVBE/VREF² and S_ΔVBE = A·α·VBE/VREF². At −40 °C, S_ΔVBE is
3,545 K/V.

The terms, each 3σ and in °C:

- **ΔVBE from PNP mismatch** is S_ΔVBE times 3σ(ΔVBE). σ(ΔVBE) of an n + n pair is
  taken as the one-unit pair's Monte Carlo figure over √n.
- **ΔVBE from r mismatch** is S_ΔVBE·VT·3σ(δr), with σ(δr) = σ_unit·√(1 + 1/r)
  for r unit sources on one side and one on the other (eq. 3.24).
- **VBE residual at the trim temperature** is half the local VBE step, widened by
  the 3σ DNL of the 31-to-32 step. It is taken at the least I_sense that a trimmed
  part uses, where the step is largest, and it grows as T/T_trim, since a current
  error gives a PTAT VBE error.
- **Bias-loop offset** is (1 − T/T_trim)·3σ(V_os)/ln m times S_VBE. The offset
  adds to ΔVBE(m) in the loop, so VBE moves by V_os/ln m, and a trim that scales
  the current removes only the PTAT part. σ(V_os) is the characterised
  ``pfet_01v8_lvt`` 20/8 pair at 150 nA (1.12 mV at ss, its worst corner) times
  √2, which stands for the sinks and loads referred to the input until the opamp
  is sized. That factor is an assumption, not a measurement.
- **Leakage** is an allowance of 0.05 °C at 125 °C, not a computed figure, so it
  can never be flagged.

Random terms add in quadrature and the curvature adds linearly. The curvature is
the nominal fit's residual at each temperature only. The shift of the curvature
at the process corners, which its 0.15 °C allocation also holds, is not computed,
and neither is the β-spread half of the bias-loop row, which the base resistor
cancels to first order (thesis §3.2.7). The trim temperature is the one of the
least worst total, in steps of 5 °C, unless it is given.

The trim range comes from independent worst cases. R_bias is taken ±15 % (res
corners), IS as its VBE shift at the res corners (+3.8 and −4.4 mV at 27 °C and
fixed current), and 3σ of the untrimmed VBE mismatch (sensing PNP, a 2/8 copy of
I_bias against the bias core and the loop offset) is added at each end. Two spare
codes sit at each end of the 63 steps. The steps needed follow eqs. 4.3 to 4.5,
with eq. 4.4 at the least I_sense of the range. The DNL term warns when the
design's LSB at ss, −40 °C and R_bias high leaves 0.8 to 1.25 times the current
the trim unit was characterised at.

The loop gain follows eq. 3.21's method. The output voltage is the highest gate
line, VDD less the least VSG of a 2/8 device at 200 nA (0.99 V at ff, 125 °C), and
the input error is what is left of the loop allocation beside the offset, in
quadrature, at its worst temperature. The budget also gives the gain for an even
split of the allocation between offset and gain.

The budget at the starting values
---------------------------------

The design point is the starting values of the front-end architecture (I_bias
200 nA, m = 4, r = 8, I_P 100 nA, 12 + 12 PNPs, r units of five 11.7/18.8 µm
devices in series, 8/20 µm trim units). The sizing step replaces them. With the
opamp not yet sized, the loop offset is large, and the least worst total trims at
0 °C. The table also gives the totals for a trim at 85 °C, the trim temperature
of the starting values.

.. list-table:: Binding row, 3σ in °C, trimmed at 0 °C
   :header-rows: 1

   * - term
     - −40 °C
     - 27 °C
     - 125 °C
     - allocation
   * - ΔVBE from PNP mismatch
     - 0.371
     - 0.241
     - 0.308
     - 0.35
   * - ΔVBE from r mismatch
     - 0.582
     - 0.476
     - 0.327
     - 0.53
   * - VBE residual at the trim temperature
     - 0.062
     - 0.099
     - 0.170
     - 0.15
   * - bias-loop offset
     - 0.099
     - 0.083
     - 0.494
     - 0.10
   * - leakage (allowance)
     - 0
     - 0
     - 0.050
     - 0.05
   * - random total
     - 0.700
     - 0.549
     - 0.691
     - 0.66
   * - curvature (nominal fit only)
     - 0.038
     - 0.011
     - 0.038
     - 0.15
   * - total
     - 0.737
     - 0.560
     - 0.728
     - 1.00
   * - total, trimmed at 85 °C
     - 0.769
     - 0.570
     - 0.535
     - 1.00

The total stays under 1.0 °C at every temperature, but several figures are
flagged over their allocation:

- The PNP term (0.371 °C) and the r term (0.582 °C) are over at −40 °C, because
  S_ΔVBE at −40 °C is 3,545 K/V rather than the 3,440 K/V the allocation was set
  with, and σ(δr) of the r unit is 0.272 % (one source's 0.257 % times √(9/8))
  rather than 0.26 %.
- The loop offset term is 0.494 °C at 125 °C for a trim at 0 °C and 0.236 °C at
  −40 °C for a trim at 85 °C, against 0.10 °C. The offset is σ(V_os) = 1.58 mV,
  and a trim at 85 °C needs 0.67 mV, about 5.6 times the input-referred area.
  Beside this offset no opamp gain keeps the loop within its allocation. With
  offset and gain sharing it evenly, the loop needs 55.1 dB (trim at 85 °C) or
  61.5 dB (trim at 0 °C), so the 80 dB row leaves at least 18 dB.
- With this offset, 3σ of the untrimmed VBE is 3.90 mV, so the range is I_sense
  0.632 to 1.587 I_bias and the LSB 1.619 % of I_bias. At the low end the VBE step
  is then too coarse for the residual allocation at 125 °C (0.170 °C), and eqs. 4.3
  to 4.5 ask 53.8 steps, 66.6 with the 3σ DNL, where 59 codes are usable.

The DNL term is met: the 31-to-32 step of 63 units of 8/20 µm, each with σ =
1.00 % at ss and −40 °C and 2.2 nA, has σ = 0.080 LSB against 0.13 LSB. The
design's LSB at ss and −40 °C is 2.19 nA, so the unit was characterised at its
real current.

For the stretch row the same design reaches 0.737 °C. Trimmed at 0 °C no r area
reaches 0.6 °C, because the other terms alone exceed it at 125 °C. Trimmed at
85 °C, the r term would have to fall to 0.345 °C at −40 °C, 2.84 times the r-array
area, with every other term kept, so the stretch sizing must shrink the PNP and
loop terms as well (second review, S2, in the design review).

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
     - 0.66, 0.064, 0.021 s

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
β of nominal pairs of 1 to 24 units a side, swept from −40 to 125 °C in 5 °C steps
at the res corners nom, high and low. At high and low the feed is scaled by
1/(1 + spread) of the 27 °C resistor, because I_P follows 1/R_bias. For 16 units a
side at −40 °C, β_L is 5.85 and β_H is 7.57 at nom. The shift against nom, which
neither trim removes, is:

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
0.570 mV at low against 0.677 mV at nom. ``correlation_tt`` in ``[pnp_pair]`` gives
the correlation of each pair's ΔVBE between the three temperatures at tt. It is
close to the same for 1, 4 and 12 units a side, 0.75 between −40 and 27 °C, 0.58
between 27 and 125 °C and −0.11 between −40 and 125 °C for one unit, so the draw at
125 °C is nearly independent of the one at −40 °C.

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
  resistor and drops the model's tc1 and tc2 (about −2.5e-3/K), so the resistor is
  flat over temperature in every simulation here. With the model's coefficients
  R_bias would be 1.17 times its 27 °C value at −40 °C and 0.78 times at 125 °C,
  and I_bias would be far from PTAT. Sign-off simulates with the same ngspice, so
  no row can see it.
- The ``pfet_01v8`` bins end just below L = 20.2 µm. Devices of 18.8 and 20 µm
  are used.

The default sparse solver took 29 s to order a matrix of 4,500 MOS where KLU
takes 0.01 s, so the characterisation runs with KLU. Large PMOS decks are split
in two parts of their own seeds, and the copies are pooled relative to each
part's mean, because each part's reference device draws its own offset.
