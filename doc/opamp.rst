Loop opamp
==========

``tsense_opamp`` is the opamp of the beta-compensated bias loop. It compares the top of
R_bias with the emitter of Q2 and drives the PMOS gate line that every mirror of the block
shares. It is a folded cascode with a ``pfet_01v8_lvt`` input pair, because the input common
mode is one VBE (0.49 V at 125 °C to 0.80 V at -40 °C) and a standard PMOS pair would leave
no room for its tail at -40 °C. The opamp has no bias of its own. Its tail and bias branches
are sub-units of the loop's PMOS mirror on the gate line VB, and its PMOS cascodes take the
loop's cascode line VC, so its currents follow the PTAT bias.

The output sits on the INN side, so the gain from INP to OUT is positive. The NMOS cascode
gate line is lifted above the sink gate line by the fold resistor RF, which keeps about
0.25 V across the folding sinks.

Ports
-----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - VDD
     - supply
     - 1.8 V
   * - VSS
     - supply
     - ground and substrate
   * - INP
     - in
     - non-inverting input, the top of R_bias in the loop
   * - INN
     - in
     - inverting input, the emitter of Q2 in the loop
   * - OUT
     - out
     - the loop's PMOS gate line
   * - VB
     - in
     - PMOS gate line, biases the tail and the two bias branches
   * - VC
     - in
     - PMOS cascode line of the loop

Devices
-------

Sizes come from ``reify-trim size`` (design/tsense.toml). Widths are totals, lengths are
for one device of a series stack.

.. list-table::
   :header-rows: 1

   * - devices
     - model
     - W / L (µm)
     - count
   * - input pair MP1, MP2
     - ``pfet_01v8_lvt``
     - 71.52 / 8, 8 fingers of 8.94
     - 2
   * - tail MT
     - ``pfet_01v8``
     - 1 / 18, stack of 3 (the gate-line unit)
     - 8 in parallel
   * - bias branches MB1, MB2
     - ``pfet_01v8``
     - 1 / 18, stack of 3 (the gate-line unit)
     - 4 in parallel each
   * - PMOS loads MP3, MP4
     - ``pfet_01v8``
     - 2.67 / 18, stack of 2
     - 2
   * - load cascodes MP5, MP6
     - ``pfet_01v8``
     - 2.67 / 18
     - 2
   * - bias cascodes MB1C, MB2C
     - ``pfet_01v8``
     - 1.34 / 18
     - 2
   * - folding sinks MN1, MN2 and their diode MN5
     - ``nfet_01v8``
     - 3.12 / 15.57, stack of 2
     - 2, 2 and 1
   * - NMOS cascodes MN3, MN4 and the cascode diode MN6
     - ``nfet_01v8``
     - 1 / 4
     - 3
   * - fold resistor RF
     - ``res_xhigh_po``
     - 0.35 / 24.24
     - 7 in series, 1.25 MΩ
   * - dummies
     - as their neighbours
     - every pin on VDD, TAIL or VSS; the pair and sink dummies 1 µm wide
     - 2 mirror, 8 pair, 2 sink, 2 cascode

Layout
------

The cell is drawn by ``reify_trim.layout.opamp`` from the placement plan in
``reify_trim.arrays.opamp_plan``, the same plan that adds the dummies to the schematic.
Every device is a column with its channel running up the column and a contact at each
end. A series stack is one column with a gate for each device, and a finger is one
column of its own. Gates are contacted in a lane beside the diffusion, and two
neighbouring columns whose gates are all on one net share that lane, one drawn as the
mirror of the other.

There are three blocks, stacked from the bottom and centred on one axis:

* the NMOS row, with the sinks in the order MN2a MN1a MN5 MN1b MN2b, the cascodes as
  MN3 MN6 MN4, a dummy at both ends of each group, p-tap columns at most 24 µm apart,
  and the seven resistor segments side by side in one urpm, at the poly space;
* the input pair in four rows of ABBA fingers, each row the mirror of the one below, so
  both devices have their centroid at the centre of the array. Each row has a dummy at
  both ends and n-tap columns on TAIL, which ties the pair's well to its common source.
  An n-tap ring on TAIL runs round the rows, and an n-tap guard ring on VDD with a well
  of its own round that;
* the VDD-well PMOS row: the tail and bias sub-units interdigitated mirror-symmetrically
  (every group's centroid at the row's centre) with a dummy at both ends, then the loads
  between the two bias cascodes, with n-tap columns at most 24 µm apart and an n-tap
  ring on VDD around the row.

The dummies beside the pair fingers and the sinks are 1 µm wide with the neighbour's
length and stack. A dummy is there for the edge that the end finger sees, and that edge
is the same for a narrow one.

The routing lies over the devices. Each row keeps its nets on met2 tracks inside its own
height: bottom contacts rise on met1 to tracks in the lower part of the row, top contacts
drop to tracks in the upper part, and gates and taps join either. A net with more than
one track, a ring net and every port run on a met3 trunk placed over the rows near the
middle of the net's contacts. The ports are labelled on their trunks, which run the full
height of the cell, so that ``tsense_bias`` can join them anywhere on met4. A p-tap guard
ring on VSS surrounds the cell.

Each load cascode takes the width of its load, so a load and its cascode form one column
of one width.

.. list-table:: Drawn area against the device footprint (design/tsense.toml, [area])
   :header-rows: 1

   * - floor
     - bounding box
     - times the footprint
   * - channels below and above each row, met1 trunks in a side spine (0006e0b)
     - 18,329 µm²
     - 3.33
   * - tracks over the devices, met3 trunks, the pair in four rows with well taps
     - 10,902 µm²
     - 1.98
   * - rings packed to the n-well space
     - 10,462 µm²
     - 1.90
   * - resistors sharing one urpm, narrow dummies, rows centred
     - 8,741 µm²
     - 1.59
   * - neighbouring columns sharing a gate lane (as drawn)
     - 8,181 µm²
     - 1.59

The footprint is 5,141 µm² for the drawn cell's schematic, and 5,499 µm² before the
narrow dummies. Each of the first four rows of the table is a bounding box from
``reify-trim layout`` on the commits before that run, read against 5,499 µm², and the last is
sign-off's ``tsense_opamp.area_um2`` of the run the Figures name, read against
5,141 µm². The row own_opamp_area holds the cell to 1.6 times the footprint, 8,226 µm².

Figures
-------

With the loop laid out, the opamp bench runs the extracted tsense_opamp (parasitics rc)
beside the extracted tsense_bias, which sets its operating point. The figures come from
``signoff run signoff/tsense.toml`` on 59dbc6a. The op uses the trim bench's recipe (gmin
stepping first, a gmin factor of 3 and a 1e-14 S shunt on every node), because without it
the re-sized loop's op diverged at tt and 27 °C and in two of the 30 samples. The gain is:

.. list-table:: DC gain of the re-sized opamp, opamp and loop extracted (row opamp_gain: at least 80 dB)
   :header-rows: 1

   * - corner
     - −40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 86.41 dB
     - 87.12 dB
     - 85.14 dB
   * - ss_cold
     - 86.50 dB
     - 87.74 dB
     - 86.98 dB
   * - ff_hot
     - 86.06 dB
     - 85.99 dB
     - 81.63 dB

Over the 30 samples at tt and 27 °C the offset has σ 0.920 mV and a 3σ range of −2.98 to
+2.54 mV, against the row's ±2.267 mV, so ``own_opamp_offset`` is still missed. The sizing
predicts 0.728 mV for the opamp (ratio 1.26). The figures below are those of the earlier
sizing.

Every figure comes from the opamp bench, where the opamp sits beside the tsense_bias
loop at the loop's own operating point (design review, R9). The inputs sit at the loop's
common mode, the bias lines are the loop's, and a DC source in series with the feedback
inductor holds the output at the loop's gate line. The extracted figures come from
``signoff sim signoff/tsense.toml opamp --samples 0`` on the extracted tsense_opamp
(parasitics rc) beside the tsense_bias schematic, and the schematic figures from the same
command with ``--schematic``, both run on 2026-12-23 on the tree of commit 6a29132 with
the supply ammeter added to the bench.

.. list-table:: DC gain (row opamp_gain: at least 80 dB)
   :header-rows: 1

   * - corner
     - -40 °C
     - 27 °C
     - 125 °C
   * - tt, extracted
     - 87.43 dB
     - 89.03 dB
     - 89.54 dB
   * - ss_cold, extracted
     - 87.38 dB
     - 89.31 dB
     - 90.35 dB
   * - ff_hot, extracted
     - 87.36 dB
     - 88.53 dB
     - 88.05 dB
   * - tt, schematic
     - 87.43 dB
     - 89.03 dB
     - 89.55 dB
   * - ss_cold, schematic
     - 87.38 dB
     - 89.31 dB
     - 90.35 dB
   * - ff_hot, schematic
     - 87.36 dB
     - 88.53 dB
     - 88.06 dB

The sizing chose the lengths for at least 74 dB, 6 dB under the row, which it keeps as
margin for the loop. The extracted gain is least at ff_hot and -40 °C, 87.36 dB, 7.36 dB
over the row. The extraction moves the gain by at most 0.01 dB, because wiring
resistance and capacitance do not reach the DC gain. The row stays pending, because the
bench also holds the tsense_bias loop, which has no layout yet.

.. list-table:: Output and gate-line voltage, extracted (own check: within 20 mV)
   :header-rows: 1

   * - corner
     - -40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 597.78 / 597.78 mV
     - 682.82 / 682.82 mV
     - 802.40 / 802.40 mV
   * - ss_cold
     - 596.78 / 596.78 mV
     - 684.72 / 684.72 mV
     - 808.50 / 808.51 mV
   * - ff_hot
     - 596.52 / 596.52 mV
     - 678.15 / 678.15 mV
     - 792.82 / 792.83 mV

The output is the first figure, the loop's gate line the second. They differ by the
opamp's input offset, a few microvolts without mismatch. The bench's post script
(``reify_trim.opamp_check``) fails a run where they differ by more than 20 mV.

.. list-table:: Supply current of the opamp, extracted
   :header-rows: 1

   * - corner
     - -40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 0.967 µA
     - 1.202 µA
     - 1.559 µA
   * - ss_cold
     - 0.825 µA
     - 1.032 µA
     - 1.345 µA
   * - ff_hot
     - 1.160 µA
     - 1.433 µA
     - 1.849 µA

Summed from the branch currents of the sizing, the tail takes 2·I_bias, each PMOS load
I_bias (its sink's 2·I_bias less half the tail) and each bias branch I_bias, so the opamp
draws 6·I_bias. With I_bias =
200 nA·T/300 K that is 1.2006 µA at 27 °C, and the bench gives 1.202 µA at tt and 27 °C.

Offset
------

The own row ``own_opamp_offset`` takes the input offset (INN − INP with the output on
the gate line) over 30 Monte Carlo samples at tt and 27 °C, and holds its 3σ band about
the mean within ±2.257 mV, three times the loop's whole offset sigma in the budget
(0.7525 mV). A stretch row carries the sigma into report.json, where
``reify-trim check-offset-prediction`` holds it within a factor of 1.5 of the sizing's
prediction for the opamp (the pair, sinks and loads in quadrature, 0.7207 mV).

.. list-table::
   :header-rows: 1

   * - run
     - mean
     - sigma
     - 3σ band
     - sigma over prediction
   * - extracted, 30 samples at tt, 27 °C, CI
     - 0.07 mV
     - 0.961 mV
     - -2.82 to 2.95 mV
     - 1.33
   * - extracted, 30 samples at tt, 27 °C, opamp rows alone
     - -0.19 mV
     - 0.868 mV
     - -2.79 to 2.42 mV
     - 1.20
   * - schematic, 30 samples at tt, 27 °C
     - 0.059 mV
     - 0.861 mV
     - -2.52 to 2.64 mV
     - 1.19

The first extracted run is the clean-clone CI of commit 6041c52 (``signoff run`` of the
whole configuration, 2026-12-23). The second is ``signoff run --only spec`` of a
configuration holding only the opamp bench and its rows, on commit 6a29132's tree before
the supply ammeter. The two extracted runs drew other samples; how sign-off seeds
them in each case was not looked into. The schematic run is ``signoff sim signoff/tsense.toml opamp --schematic --corner tt
--samples 30`` on the tree before the layout. Every run misses the row. The opamp alone
takes more than the offset the budget allows the whole loop, because the sizing's
prediction is 1.2 to 1.33 times low. Meeting the row needs about 1.5 to 2 times the matching
area of the pair, sinks and loads, and the sizing's area target for the block is
already 50,379 µm² against the 50,000 µm² row.
