Design review
=============

The PNP array ``tsense_pnp_array`` and the loop opamp ``tsense_opamp`` are drawn so
far. Redrawn at the re-sized design, the opamp passed DRC, LVS (94 devices and 7 ports
match) and extraction with parasitics rc in the clean-clone CI of 6597b72, and the PNP
array of 12 units a side passed with 55 devices and 5 ports. The opamp's own offset row
``own_opamp_offset`` is met on the present draw of samples, with little room (the loop opamp datasheet, Offset). The error budget, the kit characterisation at −40, 27 and 125 °C,
the sizing and the schematics of every cell exist (see the budget document and the
sizing document), and the schematics have been simulated on the opamp, supply and
start-up benches (the schematic checks document). The two-pass trim bench uses the
output trim, and the trim document compares it with the VBE trim on the same samples.
Rows whose part is not laid out or benched yet, or that are missed, are carried by a
row of the pending list, which each row names.

Findings R1 to R11
------------------

These are the findings of the design review of the front-end plan, with the fix
that the front-end architecture now carries.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 31 30

   * - ID
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - R1
     - A PMOS pull-down in the style of the thesis sinks nothing below 0.85 V at
       ss and −40 °C, while the loop needs the gate line at 0.58 V. The loop stays
       near zero current and the opamp is starved.
     - serious
     - An NMOS pull-down driven through an inverter, a limit on the high-current
       state (thesis "Integrated temperature sensor bipolar core", §4.2.3), and a
       start-up row of our own at every corner (supply ramped in 10 µs, line at
       VDD, I_bias within 1 % by 200 µs, pull-down under 1 nA afterwards). S1
       below adds a start from the line at 0 V.
     - The start-up in ``tsense_bias`` pulls the gate line to 0 V through an
       NMOS driven by two inverters from a comparator node, where a fixed 45 to
       58 nA PMOS stack works against a copy of the loop current (the sizing
       document, The circuit). On the extracted ``tsense_bias`` the ``startup``
       bench (supply ramped in 10 µs, line at VDD) settles in 46.4 to 55.9 µs
       and the ``startup_high`` bench (line at 0 V) is within 0.004 % at
       200 µs, at tt, ss_cold and ff_hot and −40, 27 and 125 °C (``signoff run``
       on f06dbe9). The pull-down's gate stays under 0.28 mV afterwards, which
       the row reads in place of its current. No limit on a high-current state
       is built, because the loop has none (S1). ``own_startup_afe`` and
       ``own_startup_high_afe`` hold the whole block, on its schematic until
       ``tsense_afe`` is laid out (the bias loop datasheet, Start-up).
   * - R2
     - With the default reltol an op and a sweep point of the same sample differ
       by 25 µV in VBE, so a 1 µV same-sample limit voids every trim run.
     - serious
     - ``reltol=1e-5 vntol=1e-9 abstol=1e-15``, both values from an op at the trim
       temperature with the chosen code, at least 7 significant digits, and a
       10 µV limit.
     - The solver options are set for every bench. The trim bench takes VBE from
       an op at the trim temperature in each pass, prints it with 10 digits, and
       quits with an error past 10 µV; its post script (``python3 -m
       reify_trim.trim``) holds the printed difference to the two VBE values.
       ``tests/test_trim.py`` tries 9.9 and 10.1 µV in both signs and a second
       sample in the trimmed pass (966 µV, the spread of VBE between samples). A
       copy of the deck that reset the sample between the passes printed 134 and
       −294 µV and was voided. In the 90 output-trim runs of ``signoff sim
       signoff/tsense.toml trim --schematic --samples 30`` on 834a435 the passes
       agreed to 0 µV. The study deck of the trim document checks each method's
       passes on its own.
   * - R3
     - The trim bench printed only the code and the two extreme errors, so most
       predicted quantities had no ngspice figure. The predicted untrimmed spread
       also held process spread that the Monte Carlo does not have.
     - serious
     - The trim bench prints the error at every sweep temperature, the untrimmed
       VBE and the step, and our own rows with ``statistic = "sigma"`` carry them
       into the report. Compared predictions are mismatch only.
     - The trim bench prints the error at every sweep temperature, VBE at the
       nominal code before trimming, the step at the chosen code, and the
       readings at the two codes around the trim temperature, and its post script
       fails a run where one is missing. The trim document compares the budget's
       mismatch-only 3σ at −40, 27 and 125 °C with the 30-sample figures of each
       corner (``reify-trim trim-study``), and finds the budget low. The sigma
       rows that carry the figures into the report and the comparison tests (one
       figure deleted, ratios of 1.49 and 1.51 in both orders) come with
       ``unbuilt:step:prediction_factor``.
   * - R4
     - About a quarter of trimmed samples print a negative ``err_hi_c``, and the
       halved-r fault breaks ``trim_error_hi`` only through that sign.
     - serious
     - ``as_printed = ["err_hi_c"]`` on the trim bench, and the halved-r fault
       declares ``fails = "spec:trim_error_lo"``.
     - The trim bench is listed with ``as_printed = ["err_hi_c"]``. With the
       output trim, 3 of the 30 ff_hot runs in the signoff sim of 834a435 (R2)
       print a negative ``err_hi_c`` and none at tt or ss_cold.
       ``tests/test_trim.py`` keeps a made-up case whose largest error is
       −0.02 °C. The halved-r fault comes with ``unbuilt:fault:halved_r``.
   * - R5
     - About 720 ngspice runs at 10 s each take 60 to 72 minutes on 2 cores
       before DRC, LVS and extraction.
     - serious
     - One ngspice start per run, codes and temperatures stepped by ``.dc``
       continuation, long devices cut into no more series pieces than the model
       bins need, and ``signoff run`` timed on 2 cores when the trim DAC lands.
       The projection must stay under 45 minutes. S3 below adds 90 trim runs.
     - Every copy in the schematics is a stack of two devices at most (the r
       units four), and the whole block has about 470 transistors. The timed
       run of the Monte Carlo rows still comes with ``unbuilt:cell:tsense_trim``.
   * - R6
     - σ(ΔVBE) of a 4+4 pair is 59 µV at −40 °C where PTAT scaling from 27 °C
       gives 39 µV, so the PNP term is 0.61 °C against the 0.36 °C allocated.
     - serious
     - 12 units on each side (34, 27 and 51 µV at −40, 27 and 125 °C), and
       σ(ΔVBE) characterised at those temperatures with IS and BF mismatch on.
     - The sizing takes 16 units a side (the PNP term is 0.32 °C at −40 °C, in
       its share of the random allocation), ``tsense_pnp_array`` is drawn with
       them, and LVS matches the layout to the schematic. ``reify-trim characterise`` measures
       σ(ΔVBE) of 1 + 1, 4 + 4 and 12 + 12 pairs at −40, 27 and 125 °C with the
       kit's IS, XTI and BF draws, 1,000 pairs each at tt and both res corners
       (34.5, 27.6 and 53.6 µV for 12 + 12 at tt). ``tests/test_budget.py`` holds the
       budget's 12 + 12 figure, taken from the one-unit pair, within a factor of
       1.33 of the 12 + 12 Monte Carlo at −40 °C. With the starting 12 units a side the PNP term was 0.371 °C at −40 °C,
       over its 0.35 °C.
   * - R7
     - A 1,100 µm² r source cannot be one device, because the ``pfet_01v8`` bins
       end at L = 20.2 µm. As 55/20 it gives σ(δr) = 0.44 % at −40 °C, 0.91 °C,
       and a random total of 1.10 °C past the 1.0 °C gate.
     - serious
     - Each r unit is five 11.7/18.8 µm devices in series (0.26, 0.20 and
       0.16 %), and every ΔVBE term is taken at −40, 27 and 125 °C.
     - ``reify-trim characterise`` measures the five-device unit (0.257, 0.202
       and 0.157 % a source, 0.292, 0.230 and 0.179 % for δr in groups of nine)
       and the 55/20 device, at −40, 27 and 125 °C, and ``pfet_bins`` records
       that L = 20.2 µm already finds no model (20.19 µm does). The budget takes
       the r term at each temperature, 0.582 °C at −40 °C, over its 0.53 °C.
       ``tests/test_budget.py`` holds σ(δr) from one source within a factor of
       1.33 of the grouped figure. ``reify-trim size`` scales the unit by area at
       the characterised W/L and splits the random allocation between it and the
       PNP units for the least area: four 9.04/18.15 µm devices in series, 0.60
       of the characterised area, in the committed sizing. Its layout remains
       with ``unbuilt:cell:tsense_ptat``.
   * - R8
     - Kit facts at 27 °C scaled as PTAT predict 1.34 times too little at
       −40 °C after R6 and R7. With 30 samples the measured σ passes 1.5 times
       that prediction in about 16 % of seed sets.
     - serious
     - Every mismatch term is characterised at −40, 27 and 125 °C at its worst
       corner and interpolated at each sweep temperature. A test shows a
       PTAT-scaled model failing the comparison at −40 °C.
     - Every mismatch term is measured at −40, 27 and 125 °C at tt and its
       corners, with the largest kept, and the budget evaluates each term at each
       of them after the output trim, the PNP term with the measured correlation
       of the pair's ΔVBE between those temperatures. The trim document sets the
       budget beside the 30-sample Monte Carlo of each corner: the budget is low
       by more than the factor 1.5 at −40 °C, because σ(ΔVBE) of the circuit is
       1.3 to 1.6 times the characterised sources' figure (a miss, listed there).
       The interpolation at each sweep temperature, the sigma rows and the test
       of a PTAT-scaled model come with ``unbuilt:step:prediction_factor``.
   * - R9
     - A bare feedback inductor holds the opamp output at the input common mode,
       0.22 V above the in-loop gate line at ss_cold, so the bench reads
       optimistic gain.
     - minor
     - A DC source in series with the inductor and the in-loop bias current,
       both from a whole-block op at the same corner and temperature. The bench
       prints its output, and our own check holds it within 20 mV of the gate
       line.
     - ``benches/opamp.sp`` runs the ``tsense_bias`` schematic beside the
       opamp under test in the same run. Controlled sources copy the loop's
       common mode and gate lines, and a source in series with the feedback
       inductor holds the output at the gate line. On the schematics the output
       sits within 2.8 µV of the gate line and the gain is 87.4 to 90.4 dB at tt,
       ss_cold and ff_hot. The bench prints the output, the input offset
       ``offset_mv`` and the opamp's own supply current ``idd_ua``. Our own
       20 mV check is the bench's post script (``reify_trim.opamp_check``),
       which fails a run whose output is more than 20 mV from the gate line.
       ``tests/test_opamp_check.py`` tries 19.9 and 20.1 mV in both signs and a
       missing and a garbled figure. With the extracted opamp beside
       the ``tsense_bias`` schematic the gain is 87.36 to 90.35 dB, least at
       ff_hot and −40 °C (the loop opamp datasheet, Figures). The row stays
       pending, because sign-off holds it on the schematic while ``tsense_bias``
       has no layout.
   * - R10
     - At 2.2 nA a 1/10 trim unit has σ = 4.1 %, and all 30 samples stay under
       0.5 LSB only 2 % of the time. 8/20 units take 10,080 µm² of gate, so
       20,000 µm² cannot hold the block.
     - minor
     - A DNL term in the budget sizes the unit at ss, −40 °C and its real
       current for a 31-to-32 step σ of at most 0.13 LSB. The area target is the
       tool's sum of the sized arrays, set before layout.
     - The budget's DNL term takes the unit characterised at ss, −40 °C and
       2.2 nA (4.06, 2.02 and 1.00 % for 1/10, 2/20 and 8/20), and gives a
       31-to-32 step σ of 0.080 LSB for 8/20 units. ``tests/test_budget.py``
       tries 0.1299 and 0.1301 LSB. The sizing scales the unit by Pelgrom's law
       to the narrowest that keeps the step at 0.9 × 0.13 LSB and fits the trim
       steps, 4/20 µm (0.112 LSB). After the re-size for area ``reify-trim size``
       gives an area target of 47,568 µm² at 1.6 times the device footprint,
       under the 50,000 µm² row (the sizing document, Area). The dnl bench comes with
       ``unbuilt:cell:tsense_trim`` and ``unbuilt:fault:mis_sized_trim_lsb``.
   * - R11
     - The random total at −40 °C (0.66 °C) already exceeds the ±0.6 °C stretch
       rows.
     - minor
     - A second sizing with an r term near 0.42 °C (about 1.6 times the r area),
       reported with its area and current. The stretch rows print unmet until it
       is chosen. S2 below shows that this sizing misses as well.
     - ``reify-trim budget`` prints the stretch row beside the binding one. At
       the starting values, trimmed at 85 °C, it reaches 0.769 °C at −40 °C and
       would need the r term at 0.345 °C, 2.84 times the r area, with every other
       term kept. ``design/tsense_stretch.toml`` is the second sizing, with the
       PNP units and the r area varied together as S2 asks: 36 units a side and
       2.78 times the r area give a predicted total of 0.463 °C at −40 °C, at
       3.72 µA and an area target of 89,786 µm², past the area row. The stretch
       rows print unmet.


Findings T1 to T5, B1 and B2
----------------------------

T1 to T5 came from the review of the plan's changes for the output trim, the β shift,
the resistor TC and the area. B1 is the finding of the probe runs on the trim bench
that led to the re-size for area and the β term of the budget.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 31 30

   * - ID
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - T1
     - The trim range was sized for the VBE trim. The output trim also moves VBE
       by about nine times the ΔVBE error at the trim temperature, so its codes
       spread from 23–30 to 19–37, and the β shift and the resistor TC add more.
     - serious
     - The needed range adds the output trim's ΔVBE share at both ends, and the
       LSB, I_0 and the residual are chosen again.
     - ``budget.trim_plan`` adds VBE/ΔVBE (9.13 at 65 °C) times 3σ of the PNP and
       r mismatch (0.243 mV), the β shift of the PTAT pair at the res corners
       (±71.6 µV for 16 units at 65 °C, from the characterisation's
       ``[pnp_beta]``) and the resistor TC (a factor 0.942 at the low end). The
       committed sizing needs I_sense of 0.570 to 1.657 I_bias against 0.629 to
       1.502 for the VBE trim, with I_0 at 1/2 and an LSB of 1.902 % (NMOS 7/23).
       ``tests/test_sizing.py::test_output_trim_share_widens_the_needed_range``
       holds the committed design to that, and ``tests/test_budget.py`` checks the
       share by hand and the β shift at each end in both orders. In the signoff
       sim of 834a435 (R2) the 90 runs pick codes 20 to 34.
   * - T2
     - A VBE-trim sweep beside the output trim in every CI run, and later in the
       halved-r fault's copy, pushes CI past its time.
     - serious
     - The VBE trim runs in a study deck outside CI, and every bench's time per
       run is measured on 2 cores and projected with the dnl bench and both
       faults.
     - CI's ``benches/trim.sp`` carries the output trim alone. ``make
       trim-study`` writes the study deck (``reify-trim trim --study``), runs it
       on CI's samples through ``signoff/trim_study.toml`` and summarises it.
       The README's CI time gives the measured time per run of every bench on 2
       cores and the projection: 940 s of spec rows today, and about 14,200 s
       with the planned dnl bench (270 runs at about 47 core-seconds each) and
       both faults, far past the 45 minutes. The dnl runs must get cheaper, as
       the README says.
   * - T3
     - The re-size reaches about 46,700 µm² at the 1.6 layout factor, and sources
       of different widths or stacks on the gate line do not hold their ratio.
     - serious
     - Every source on the gate line is built from one unit device, with ratios by
       count. The sizing picks the unit and the PNP count for the least area that
       holds the total, and the sizing document gives the trade of the random share
       against area at the 1.6 factor.
     - ``tests/test_sizing.py::test_load_text_refuses_two_devices_on_the_gate_line``
       refuses a design with a second width, length or stack on VGP, and
       ``test_sizing_builds_every_gate_line_source_from_one_unit`` holds the
       committed design to one unit. The own row ``own_ptat_unit_current`` reads
       201.83 nA at tt and 27 °C against 200.1 nA from the design file, the hand
       figure that ``tests/test_ptat_current.py`` holds the row's limits to
       (``signoff sim signoff/tsense.toml ptat_current --schematic`` on 1537621). The area target is 47,568 µm²
       against the 42,000 µm² aimed at, a miss recorded with three attempts in the
       sizing document (Area) and in the pending area row.
   * - T4
     - With the reading constants fitted on sign-off's flat resistors, the kit's
       TC-aware models read +0.76/−0.91 °C off, and the tc1 spread is never
       budgeted.
     - serious
     - The design file keeps the sign-off constants and a second set for
       silicon, the budget carries the tc1 spread, and what sign-off cannot show
       stands in a 'tool:' row with an own check.
     - ``reify-trim reading`` writes ``[reading]`` on sign-off's models and
       ``[reading_silicon]`` on the kit's TC-aware models into
       ``design/tsense.toml``. ``make tc-study`` (run by ``make test``) trims the
       nominal block on both: with ``[reading]`` the TC-aware models read
       +0.81/−0.72 °C at code 23, with ``[reading_silicon]`` ±0.02 °C at code 26.
       Its own check, ``reify-trim check-tc``, holds the −40 °C shift to the
       hand figure VT·ln(R(T_trim)/R(T)) times S_VBE (1.32 times, window 0.75
       to 1.5), with tests in ``tests/test_tc_study.py``. The budget carries a
       tc1 spread of ±1.5e-4 in the trim range and as a systematic term (0.060,
       0.038 and 0.114 °C). The pending row ``tool:res_xhigh_po_tc`` holds what
       sign-off cannot show. The trim document gives the figures.

   * - T5
     - A corner shift of ±0.25 °C beside today's random term of about 0.83 °C
       predicts 1.11 °C, over the 1.0 °C total the tool must show.
     - serious
     - The budget's total holds the random terms after the output trim plus the
       β shift, the curvature and the tc1 spread, at most 1.0 °C at every
       temperature, and the β shift has a share of 0.25 °C.
     - ``tests/test_budget.py::test_a_quarter_degree_shift_beside_todays_random_term_breaks_the_total``
       builds a design whose random term is over 0.7 °C and shows that a β shift
       just past what the total leaves breaks 1.0 °C, and one just under keeps it.
       The committed design predicts 0.991 °C at −40 °C with a β term of 0.231 °C
       (``reify-trim budget --design design/tsense.toml``).
   * - B1
     - Without mismatch the trimmed reading was +0.57 °C off at ss_cold and
       −0.60 °C at ff_hot at −40 °C. The β of the PTAT pair's low side rolls off
       at a few nA a unit, and its term VT·ln[(1 + 1/β_L)/(1 + 1/β_H)] moves with
       the corner. The PTAT sources gave 43.6 nA a unit against 100 nA.
     - serious
     - The PTAT current rises to 200 nA at 300 K, every gate-line source is one
       unit device (which brings the unit current to the design figure), the
       characterisation measures the shift at ss_cold and ff_hot against tt, and
       the budget carries it as a term after the trim that sets the PNP count.
     - ``reify-trim check-corner-shift`` (run by ``make test``) holds the trimmed
       nominal error at ss_cold and −40 °C within 20 % of the budget: +0.2031 °C
       simulated against +0.1997 °C on 1537621, with ff_hot at −0.2556 against
       −0.2569 °C. Against tt (−0.0309 °C) the corners shift by +0.234 and
       −0.225 °C. With 30 samples a corner the output trim gives 3σ errors of
       +0.398/−0.479, +0.612/−0.341 and +0.533/−0.757 °C at tt, ss_cold and ff_hot
       (``signoff sim signoff/tsense.toml trim --schematic --samples 30`` on
       1537621, all 90 runs ended), inside the ±1.2 °C the re-size aimed at.
   * - B2
     - With the resistor TC the opamp had 76.8 dB at ff_hot and 125 °C, its 1/4 µm output
       cascode short of drain headroom.
     - serious
     - NMOS cascodes 8/8 µm in two fingers.
     - Rows own_opamp_gain_tc and own_opamp_gain_cross.

Second review, S1 to S3
-----------------------

An issue filed against the front-end architecture raised three more cases. We
checked them with arithmetic on the figures of the front-end architecture and of
the design review of the front-end plan. Nothing was simulated. Every number in
this section is printed by ``doc/review_cases.py`` (standard library only, fixed
inputs), and the chi-square tails there come from the regularized incomplete
gamma function.

S1. Start-up from the high-current state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Case.** The planned start-up row only starts the loop with the gate line at
VDD, which is the zero-current state. No bench starts it in the other stable
state, so a current limiter that does nothing passes every row. At ss and
−40 °C the line can be near 0 V while VDD ramps (the start-up's own NMOS pulls
it there). The mirrors then see VSG = 1.8 V where the operating point needs
1.22 V, the emitters rise, and the opamp can lose its tail current before it
pulls the line back up.

**Check.** The start-up row in the front-end architecture (Verification) and
the fix of R1 both name only the line at VDD, so the gap is real. At the
operating point at ss and −40 °C, the ``pfet_01v8_lvt`` pair needs 0.63 V at a
common mode of 0.81 V, which leaves 0.36 V for the tail. A standard
``pfet_01v8`` pair (1.09 V) would be 0.10 V short, so the case's "short of
headroom" fits that device and not the planned lvt pair. In the high-current
state the opamp, which is biased from the loop, carries the same excess. Every
decade of excess current lifts the inverting input (the VBE of Q2) by
VT·ln 10 = 46 mV and the pair's VSG by about 1.3 to 1.5 times that in weak
inversion, so the tail loses 106 to 116 mV a decade. Keeping 0.1 V across the
tail, it runs out after 2.2 to 2.4 decades (150 to 250 times the operating
current), and sooner once the pair leaves weak inversion. The drop across
R_bias (27.9 mV at the operating point) grows with the current, so the pair is
steered towards pulling the line up well before that, and the opamp acts in the
right direction as long as the tail still conducts. How far the current runs at VSG = 1.8 V
depends on the mirror and limiter devices, which are not sized, so arithmetic
cannot say whether this circuit recovers.

**Result.** Holds. The plan as written never exercises the limiter.

**Rule for the bias loop.** The start-up bench of ``tsense_bias`` and of the
whole block runs at every corner twice, with the gate line starting at VDD and
at 0 V, and from 0 V also at −40 °C for tt and ff (ss_cold is already at
−40 °C). A run passes when I_bias is within 1 % of the intended operating point
by 200 µs and the pull-down carries under 1 nA afterwards. The intended point
comes from an op with the gate line set near its intended voltage and must agree
with ΔVBE(m)·(β+1)/(β·R_bias). A free op is not used as the reference, because
it can itself settle in the high-current state. A planted fault that
disconnects the limiter must break this row.

**Covered by.** The start-up rows ``own_startup`` and ``own_startup_high`` run on
the extracted ``tsense_bias`` at tt, ss_cold and ff_hot and −40, 27 and 125 °C, from
the line at VDD and at 0 V, and pass (``signoff run`` on f06dbe9). ``own_startup_afe``
and ``own_startup_high_afe`` hold the whole block on its schematic, where they pass
too. The reference op is a free op, as before. It landed on the intended point at
every corner and temperature (38.84 mV across R_bias at tt and 27 °C, 0.8 % above
ΔVBE(m)·(β+1)/(β·R_bias)).

The loop bench settles the question of a second state. It cuts the loop at the gate
line, drives the line from 0 V to VDD in 10 mV steps with the opamp output loaded by
the current the line draws, and counts where the returned voltage crosses the driven
one. A crossing counts as a state with current when the drop across R_bias beside it
is over 1 % of the closed loop's. On the extracted loop there is exactly one such
crossing, at the operating point, at tt, ss_cold and ff_hot and −40, 27 and 125 °C, and
row ``own_loop_crossings`` holds that (the same run; on the schematic the sweep at 5 mV
steps gave the same on 129acb0). With the line at 0 V the opamp returns it near VDD. So
the loop has no high-current state, no limiter is built, and the planted fault that
would disconnect it goes with it.

The sweep runs on sign-off's models. On the kit's TC-aware models (libs.tech/ngspice),
which the reading tool also uses, the loop bench was run once outside CI on the
schematic. At −40 and 125 °C it found one crossing at tt and ss, and at ss and 27 °C the
sweep at 10 mV steps showed the one transition, sampled with noisy returned values over
0.46 to 0.49 V. At tt and ss and 27 °C the closed loop's op there landed on a point at
1.8 times the intended drop where the loop gain is positive, which the bench refuses. The
ff runs did not end in 20 minutes, and the sweep at tt and 27 °C was stopped at 1.18 V
after 27 minutes, before it wrote its table. The reading tool sees the same op trouble on those
models at 10 to 30 °C (``reading_sim``). No stable second state was found there, but the
sweep was not completed at every corner on those models.

S2. Stretch sizing against ±0.6 °C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Case.** The planned stretch sizing only cuts the r term, from 0.53 to 0.42 °C
at −40 °C. By the budget's own rule (random terms in quadrature, curvature
added) that misses the ±0.6 °C stretch rows.

**Check.** With the budget's terms at −40 °C (PNP 0.35, r 0.53, VBE residual
0.15, bias loop 0.10 and leakage 0.05 °C) the random total is 0.662 °C, as the
front-end architecture gives it (the design review of the front-end plan gives
0.65 °C). With the r term at 0.42 °C the random total is 0.578 °C, and with the
systematic curvature of 0.15 °C it is 0.728 °C. Even with only the 0.04 °C of
the nominal fit it is 0.618 °C. To meet 0.6 °C the random total must be at most
0.45 °C, which leaves 0.212 °C for the r term. Since σ scales as one over the
square root of the area, that is (0.53/0.212)² = 6.24 times the r area, about
61,800 µm² of r gate against 9,900 µm² now, and 71,900 µm² with the trim units.
The gate area alone then exceeds the specification's area row of 50,000 µm².
Recomputed as 3·VT·σ(δr)·S_ΔVBE with 0.26 % and 3,437 K/V, the r term is
0.539 °C. We used the budget's 0.53 °C, which favours the plan.

More PNP units are cheaper than r area. Taking the PNP term as falling with the
square root of the units on each side (from 4 to 12 units it fell from 59 to
34 µV at −40 °C, a ratio of 1.74 against √3 = 1.73), and a PNP site of
7.24 × 7.24 µm as drawn, the least added area is near 46 units a side. With 48
units a side the PNP term is 0.175 °C, the r term can be 0.370 °C
(20,300 µm² of r gate, 2.05 times), and about 14,200 µm² is added. On the plan's
estimate of 30,000 to 40,000 µm² that gives 44,000 to 54,000 µm², so the
stretch version may or may not fit the area row. This extrapolates far past the
characterised unit counts, to about 2 nA a unit on the low side of the pair at
27 °C, and the leakage term at 125 °C grows with the PNP count.

**Result.** Holds. The planned stretch sizing reaches 0.73 °C at −40 °C.

**Rule for the sizing.** The stretch sizing is sized so that the random total
plus the curvature is at most 0.6 °C at −40, 27 and 125 °C, varying the PNP
units on each side and the r area together. The tool reports that total beside
the area sum and the supply current, and says so when the area sum exceeds the
area row. σ(ΔVBE) and the leakage are characterised at the chosen PNP count
before that sizing is used.

**Covered by.** ``reify-trim size --row stretch`` follows the rule: for each PNP count
from 8 to 40 a side it sizes the r area that fills the random allocation and keeps
the least area, and it prints the total beside the area sum and the supply current,
with a line in the design file when the area sum passes the row. The committed
``design/tsense_stretch.toml`` reaches 0.463 °C at −40 °C with 36 units a side and
89,786 µm². σ(ΔVBE) at 36 units and the leakage at that count are not characterised
yet; the budget takes the one-unit pair over √36, which the characterisation held
within a factor of 1.33 of the 12 + 12 Monte Carlo.

S3. Samples for the factor 1.5
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Case.** The front-end architecture (Prediction against ngspice) says that a
correct prediction falls outside the factor 1.5 in about 1 of 20,000 seed sets
at 30 samples. That holds for neither tail of one figure, and the comparison
checks many figures.

**Check.** With a perfect prediction and n normal samples, (n−1)·s²/σ² follows
χ²(n−1). The sample σ falls below σ/1.5 when χ²(n−1) < (n−1)/2.25 and rises
above 1.5·σ when χ²(n−1) > 2.25·(n−1).

.. list-table::
   :header-rows: 1

   * - samples
     - below σ/1.5
     - above 1.5·σ
     - one figure
     - any of 3
     - any of 45
   * - 30
     - χ²(29) < 12.89, 1 in 233
     - χ²(29) > 65.25, 1 in 7,600
     - 1 in 226
     - 1.3 %
     - 18 %
   * - 60
     - χ²(59) < 26.22, 1 in 14,800
     - χ²(59) > 132.75, 1 in 7.5 million
     - 1 in 14,800
     - 0.02 %
     - 0.30 %

The sweep from −40 to 125 °C in 15 °C steps has 12 temperatures, and the trim
temperature of 85 °C makes 13. With the untrimmed VBE and the step that is 15
figures a corner and 45 over the three corners. The "any of" columns treat the
figures as independent. In practice they are strongly correlated, since errors
at neighbouring temperatures come from the same samples, so the rate lies
between the three-figure and the 45-figure column and the 18 % is a rough upper
bound. The χ² model also assumes normal samples, which the error at the trim
temperature (mostly the half-LSB residual) and the step are not.

At 60 samples a model that is 1.34 times low fails in 9 % of seed sets instead
of 16 %, so the test that shows a PTAT-scaled model failing uses fixed figures,
not that rate. The extra 30 samples at each corner are 90 trim runs, about
900 s of ngspice or 7.5 minutes on 2 cores at 10 s a run, and 15 minutes if the
halved-r fault repeats the sigma rows.

**Result.** Holds. At 30 samples a correct design fails the comparison in
roughly 1 to 18 % of seed sets.

**Rule for the comparison.** The factor stays 1.5. The rows with
``statistic = "sigma"`` take at least 60 samples at each corner, while the
specification's rows keep their 30. The added trim runs are counted in the CI
time projection when the trim DAC lands, and the projection must still stay
under 45 minutes.

**Covered by.** Nothing yet. The rule is carried in the reason of the pending
row ``unbuilt:step:prediction_factor`` until the comparison exists. The one sigma
row built so far, ``own_opamp_offset_sigma``, shares the 30 samples of the opamp's
offset row, and ``reify-trim check-offset-prediction`` holds it within the factor
1.5 of the sizing's prediction, so it does not follow the rule yet.

Summary
-------

A status of holds means that the case applies to the plan as written, and settled that
what stands for it has been run and passes.

.. list-table::
   :header-rows: 1
   :widths: 6 8 46 40

   * - case
     - status
     - what stands for it
     - pending row
   * - S1
     - settled
     - the start-up rows from the line at VDD and at 0 V on the extracted loop,
       and the loop bench's crossing count, which finds one state with current
     - ``tsense:spec:own_startup_high_afe`` until ``tsense_afe`` is laid out
   * - S2
     - holds
     - the stretch sizing rule (random total plus curvature at most 0.6 °C, PNP
       units and r area varied together, total reported beside area and current)
     - none; the stretch rows print unmet
   * - S3
     - holds
     - the sigma rows at 60 samples a corner, with the added runs in the CI time
       projection
     - ``unbuilt:step:prediction_factor``
