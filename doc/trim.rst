Two-pass trim
=============

Each Monte Carlo sample of ``tsense_afe`` is trimmed once, at 65 °C, and then read from
−40 to 125 °C. The trim bench ``benches/trim.sp`` does both in one ngspice run, so the
two passes see the same mismatch. The untrimmed pass sets the 6-bit code, and the
trimmed pass sweeps temperature with that code. The reading is T = A·μ + B with
μ = α·ΔVBE/(VBE + α·ΔVBE), and α, A and B are the constants of ``design/tsense.toml``
fitted on the nominal schematic (α = 12.4925, A = 629.60 K, B = −299.14 °C).

The bench uses an output trim. It picks the code whose reading at the trim
temperature is closest to the trim temperature, with VBE and ΔVBE from the same op.
The thesis "Integrated temperature sensor bipolar core" calls this the output trim in
§3.3.4 (Fig. 3.10) and uses the VBE trim instead, which picks the code whose VBE is
closest to a fixed target. In §4.2.4 the author expects the output trim to help
against the spread of ΔVBE but could not verify it, because the simulation took too
long. This document compares the two methods on the same samples.

How the code is picked
----------------------

The reading falls as the code rises, because a larger I_sense raises VBE. A binary
search of six ops at the trim temperature finds the two neighbouring codes whose
readings lie on either side of 65 °C, and the one whose reading is closer is chosen.
On a tie the lower code is taken. If every code reads on one side, the search ends at
code 0 or 63, and that end code is chosen.

The bench then takes an op at the chosen code, sweeps −40 to 125 °C in 15 °C steps,
and takes another op at 65 °C. VBE from the two ops must agree within 10 µV, or the run
fails because the passes did not see the same sample. The bench prints the code, the
two neighbouring codes' readings with their VBE and ΔVBE, the error at every sweep
temperature, VBE at the nominal code before the trim (``vbe_untrimmed_v``) and the VBE
step at the chosen code (``step_v``).

The post script of the bench (``python3 -m reify_trim.trim``) reads every figure again.
It recomputes each error and both printed readings from their VBE and ΔVBE, checks that
the chosen code is the closer of the two (the lower one on a tie) and lies within half
a step of 65 °C, and fails the run on a missing, repeated or garbled figure. The
tests in ``tests/test_trim.py`` try unequal readings in both orders, a tie, readings
1e-6 °C past half a step, the search stopped at each end, a missing ΔVBE figure and a
garbled line.

False DC solutions
------------------

A few samples land an op or a sweep point on a false solution of the kit's
``res_xhigh_po`` expression. Node A of the bias loop then sits near −100 kV, where the
voltage factor of the resistor body crosses zero (near 139 V a segment), and the
supply draws mA. It is an artefact of the model, not a state of the circuit. The bench
solves such an analysis again with gminfactor 2, then 5, then 1.5, and a run whose
analysis still draws more than 100 µA fails with its sample named.

.. list-table::
   :header-rows: 1

   * - run
     - runs that ended
     - runs solved again
   * - CI's seeds, ``signoff sim signoff/tsense.toml trim --schematic --samples 30`` on
       834a435
     - 90 of 90
     - 7
   * - another draw, ``make trim-seed SEED=2`` on 834a435
     - 90 of 90
     - 2

With gminfactor 2 alone, one sweep of a tt sample still landed on the false solution
and cleared at 5, 4 and 1.5.
On the other draw the output trim gives 3σ errors within row 5 too, 1.416 °C at
ss_cold and −1.219 °C at ff_hot the closest, with codes 21 to 34.

Output trim against VBE trim
----------------------------

``make trim-study`` writes a study deck (``reify-trim trim --study``) that runs both
methods in one ngspice run per sample, each with its own two passes and its own
same-sample check, and runs it through ``signoff/trim_study.toml`` on CI's 30 samples
at each corner. ``reify-trim trim-study build/trim_study`` summarises it. The figures
below are from that command on 834a435. All 90 runs ended, and the output trim's
figures equal those of the CI bench on the same samples.

3σ is taken about the mean, as sign-off takes it: mean + 3σ of ``err_hi_c`` and
mean − 3σ of ``err_lo_c``.

.. list-table:: 3σ of the largest and least error over −40 to 125 °C, in °C
   :header-rows: 1

   * - corner
     - output trim
     - VBE trim
     - codes, output trim
     - codes, VBE trim
   * - tt
     - +0.714 / −0.693
     - +1.031 / −1.187
     - 21 to 32
     - 24 to 29
   * - ss_cold
     - +1.374 / −0.711
     - +1.925 / −0.598
     - 23 to 34
     - 23 to 28
   * - ff_hot
     - +0.834 / −1.406
     - +0.582 / −1.917
     - 20 to 30
     - 24 to 29

Both methods picked the same code in 7, 4 and 6 of the 30 samples at tt, ss_cold and
ff_hot. The output trim meets row 5 (±1.5 °C) at every corner on the schematic, with
1.374 °C at ss_cold and −1.406 °C at ff_hot the closest. The VBE trim misses it at
ss_cold (+1.925 °C) and ff_hot (−1.917 °C).

.. list-table:: Error at each sweep temperature, mean and 3σ in °C
   :header-rows: 1

   * - temp (°C)
     - tt, output
     - tt, VBE
     - ss_cold, output
     - ss_cold, VBE
     - ff_hot, output
     - ff_hot, VBE
   * - −40
     - −0.041, 0.980
     - −0.047, 1.356
     - +0.426, 1.035
     - +0.570, 1.419
     - −0.516, 0.917
     - −0.647, 1.288
   * - −25
     - −0.013, 0.840
     - −0.020, 1.267
     - +0.371, 0.886
     - +0.534, 1.324
     - −0.408, 0.783
     - −0.556, 1.205
   * - −10
     - +0.004, 0.702
     - −0.005, 1.182
     - +0.311, 0.739
     - +0.492, 1.235
     - −0.316, 0.656
     - −0.481, 1.134
   * - 5
     - +0.011, 0.566
     - +0.001, 1.102
     - +0.247, 0.595
     - +0.448, 1.153
     - −0.240, 0.527
     - −0.423, 1.064
   * - 20
     - +0.012, 0.433
     - +0.001, 1.026
     - +0.181, 0.453
     - +0.403, 1.077
     - −0.174, 0.400
     - −0.376, 0.998
   * - 35
     - +0.009, 0.304
     - −0.002, 0.955
     - +0.116, 0.315
     - +0.359, 1.007
     - −0.115, 0.278
     - −0.338, 0.938
   * - 50
     - +0.006, 0.190
     - −0.007, 0.888
     - +0.053, 0.188
     - +0.319, 0.944
     - −0.061, 0.175
     - −0.304, 0.882
   * - 65
     - +0.005, 0.137
     - −0.009, 0.825
     - −0.005, 0.115
     - +0.284, 0.886
     - −0.007, 0.143
     - −0.272, 0.831
   * - 80
     - +0.009, 0.202
     - −0.006, 0.766
     - −0.056, 0.183
     - +0.258, 0.834
     - +0.050, 0.219
     - −0.238, 0.785
   * - 95
     - +0.020, 0.321
     - +0.004, 0.711
     - −0.099, 0.312
     - +0.241, 0.787
     - +0.112, 0.338
     - −0.199, 0.743
   * - 110
     - +0.038, 0.456
     - +0.021, 0.659
     - −0.133, 0.454
     - +0.234, 0.745
     - +0.180, 0.470
     - −0.156, 0.706
   * - 125
     - +0.058, 0.597
     - +0.040, 0.611
     - −0.166, 0.604
     - +0.232, 0.719
     - +0.250, 0.609
     - −0.112, 0.673

At 65 °C the output trim leaves 0.12 to 0.14 °C at 3σ, mostly the half-step residual
of the code, where the VBE trim leaves 0.83 to 0.89 °C, which is the ΔVBE error it does
not see. The output trim's error grows away from the trim temperature to about 1 °C at
−40 °C and 0.6 °C at 125 °C, because it corrects the ΔVBE error with a PTAT shift of
VBE, which matches the error's shape only at the trim temperature.

The means show the systematic corner shift, about +0.43 °C at ss_cold and −0.52 °C at
ff_hot at −40 °C with the output trim. It is the β shift of the PTAT pair at the res
corners, which neither trim removes, and it stays for the re-size issue.

The answer for this design
~~~~~~~~~~~~~~~~~~~~~~~~~~

The output trim helps. It cuts 3σ at 65 °C from about 0.85 °C to 0.13 °C, at −40 °C
from about 1.36 to 0.98 °C, and the worst of both error rows over the three corners from
1.93 to 1.41 °C. At 125 °C the two methods are close (0.60 against 0.61 to 0.72 °C). It
costs a wider trim range: the codes spread over 20 to 34 against 23 to 29, and the
sizing widens the range for it (below). It also makes the trim need ΔVBE at the trim
temperature, which the VBE trim does not.

The budget against the Monte Carlo
----------------------------------

``reify-trim trim-study`` also sets the budget's 3σ from mismatch after each method
beside the measured 3σ at −40, 27 and 125 °C. The budget's figure is the PNP, r and
loop-offset terms after the trim with the LSB residual as a uniform draw at the nominal
I_sense, in quadrature, and leaves out the systematic shift and the curvature, as CI's
Monte Carlo is mismatch only. The measured figure at 27 °C lies between the sweep
points at 20 and 35 °C.

.. list-table:: 3σ from mismatch in °C, measured / budget
   :header-rows: 1

   * - corner
     - method
     - −40 °C
     - 27 °C
     - 125 °C
   * - tt
     - output trim
     - 0.980 / 0.579 (1.69)
     - 0.372 / 0.234 (1.59)
     - 0.597 / 0.402 (1.49)
   * - tt
     - VBE trim
     - 1.356 / 0.827 (1.64)
     - 0.993 / 0.660 (1.50)
     - 0.611 / 0.539 (1.13)
   * - ss_cold
     - output trim
     - 1.035 / 0.579 (1.79)
     - 0.389 / 0.234 (1.66)
     - 0.604 / 0.402 (1.50)
   * - ss_cold
     - VBE trim
     - 1.419 / 0.827 (1.72)
     - 1.045 / 0.660 (1.58)
     - 0.719 / 0.539 (1.34)
   * - ff_hot
     - output trim
     - 0.917 / 0.579 (1.58)
     - 0.343 / 0.234 (1.47)
     - 0.609 / 0.402 (1.51)
   * - ff_hot
     - VBE trim
     - 1.288 / 0.827 (1.56)
     - 0.970 / 0.660 (1.47)
     - 0.673 / 0.539 (1.25)

The budget is low by 1.5 to 1.8 times at −40 °C for both methods, outside the factor
1.5 that the comparison of the front-end architecture allows. The shape holds: the
ratio is about the same for both methods, and the output trim's gain over the VBE trim
is predicted at 0.70 times at −40 °C and measured at 0.72. The cause lies in ΔVBE
itself. σ(ΔVBE) over the same 30 samples is 119, 112 and 118 µV at −40, 65 and 125 °C
at tt, where the characterised r sources and PNP pair give 77, 81 and 87 µV, 1.3 to
1.6 times less. The PTAT sources run at about 44 nA a unit, not the 100 nA they were
characterised at (a miss carried from the sizing issue), so they sit deeper in weak
inversion, where their mismatch is larger. This was not checked by a run of its own.

The transform itself is checked against a second simulation. ``reify-trim
check-transform`` (run by ``make test``) moves r by about 0.45 % on the nominal
schematic, trims both circuits exactly between the two codes around 65 °C, and compares
the shift of the error at −40 °C with the budget's transform of the same ratio error.
On 834a435 the trimmed error moved by +0.160 °C against +0.150 °C from the transform, a
ratio of 1.064 within the check's 10 %, while the same error before the trim is
+0.318 °C.

Trim range and trim temperature
-------------------------------

The output trim moves I_sense further than the VBE trim, because it also absorbs the
ΔVBE error at the trim temperature: holding the reading holds VBE/ΔVBE, so VBE moves by
9.13 times the ΔVBE error at 65 °C. The sizing adds that share at both ends of the
needed range (3σ of the PNP and r mismatch and the β shift of the PTAT pair at the res
corners), and the resistor TC that sign-off's models drop at the low end. The needed
range is I_sense of 0.570 to 1.657 I_bias, against 0.667 to 1.502 before, built as I_0
of 1/2 I_bias and an LSB of 1.902 % of I_bias (NMOS ratio 7/23), with 3.7 and 2.2 spare
codes at the ends and a nominal code of 26. The 90 runs of CI's seeds pick codes 20 to
34, so row 3 cannot show the range's ends: the kit's res corner moves R_bias and IS
together, and they cancel.

The trim temperature stays 65 °C, where the budget's worst total after the output trim
is 0.671 °C. It would be least at 60 °C (0.655 °C), but there the loop offset term is
just over its 0.10 °C at 125 °C, because the opamp's offset was sized for a trim at
65 °C, and the spare codes at the high end fall under two. The design file says so in
``trim_temp_reason``.

Resistor temperature coefficient
--------------------------------

Sign-off simulates with the kit's combined models, where ngspice drops the temperature
coefficient of ``res_xhigh_po``. ``make tc-study`` runs the nominal block at tt on both
model sets and fits the kit's TC from an R_bias segment. The figures below are from that
command on the re-sized design.

.. list-table::
   :header-rows: 1

   * - 1.41/21.69 µm segment
     - −40 °C
     - 27 °C
     - 125 °C
   * - sign-off's combined models
     - 32,083 Ω
     - 32,087 Ω
     - 32,063 Ω
   * - the kit's libs.tech/ngspice models
     - 35,618 Ω
     - 32,088 Ω
     - 28,290 Ω

The fitted tc1 and tc2 are −1.466e-3 and 2.63e-6 per °C about 27 °C, the same at the
nominal, high and low res corners (``reify-trim tc-study --res-corners``). The kit's card
writes tc1 = −1.47e-3 and tc2 = 2.7e-6 on the resistor body, and a ``resbody`` model
whose tc1 moves by −5e-7 per Ω of sheet resistance (about ±1.5e-4 at the res corners),
but no instance uses that model, so the kit simulates no tc1 spread. The budget keeps
±1.5e-4 as an allowance for silicon.

.. list-table:: Nominal output trim at 65 °C, tt, no mismatch
   :header-rows: 1

   * - models and reading constants
     - code
     - err_hi / err_lo (°C)
     - supply at 27 °C
   * - sign-off's, ``[reading]``
     - 26
     - +0.022 / −0.022
     - 3.295 µA
   * - the kit's TC-aware, ``[reading]``
     - 23
     - +0.806 / −0.716
     - 3.285 µA
   * - the kit's TC-aware, ``[reading_silicon]``
     - 26
     - +0.020 / −0.020
     - 3.285 µA

With the TC, R_bias falls from 35.6 to 28.3 kΩ a segment over the range, so the bias
current is no longer PTAT. The trim moves the code by −3 to take off the error at 65 °C,
and the rest reads +0.81 °C at −40 °C and −0.72 °C at 125 °C. ``design/tsense.toml``
therefore keeps two sets. ``[reading]`` is fitted on sign-off's models and is the set the
signed-off figures use. ``[reading_silicon]`` (α = 11.9301, A = 630.05 K,
B = −291.09 °C) is fitted the same way on the kit's TC-aware models and is the set for
silicon, before batch calibration. Each set reads ±0.02 °C on its own models.

The own check of the study (``reify-trim check-tc``, run by ``make test``) holds the
TC-aware case less the sign-off case at −40 °C to a hand figure. After a trim at T_trim
the TC moves I_sense by R(T_trim)/R(T), so VBE moves by VT·ln(R(T_trim)/R(T)), −3.167 mV
at −40 °C, and the reading by S_VBE times that, +0.629 °C. The study gives +0.828 °C,
1.32 times as much, inside the check's window of 0.75 to 1.5. The rest is ΔVBE, which
rises by 44 µV as the bias current falls and the PTAT pair's β moves with it (about
+0.155 °C), and the two cases' different codes. The window catches a factor of 2 and a
swapped sign.

The budget carries the tc1 allowance twice. It widens the trim range at the low end (a
factor 0.942 at 65 °C with tc1 and its spread), and it adds a systematic term, the error
a tc1 off by 1.5e-4 leaves after the trim: 0.060, 0.038 and 0.114 °C at −40, 27 and
125 °C. Sign-off cannot show any of this, so ``signoff/pending`` holds the row
``tool:res_xhigh_po_tc`` with the study's figures, and ``make tc-study`` with its check
stands in.

On the TC-aware models the study found the block's DC solution not unique at some
temperatures near 10 to 30 °C: plain gmin stepping at code 26 landed in a state with the
opamp inputs 30 to 70 mV apart and 6 to 10 µA of supply, and a start-up transient at 5
and 10 °C ended with the trim units delivering no current. The study solves each point
at a raised gmin and extrapolates, and refuses a point that does not regulate. Whether
the bias loop or the trim reference has a second state on silicon is not settled, and
it stays with the start-up rows of the bias loop.

What was not run
----------------

No corner crossings, no 300-sample run and no extracted view: every figure here is of
the schematics. The study covers CI's seeds only.
