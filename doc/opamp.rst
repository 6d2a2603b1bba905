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
0.25 V across the folding sinks at 300 K. That drop is PTAT, 0.33 V at 125 °C, while the
output stays on the gate line, which falls to 0.52 V at 125 °C with slow transistors, low
resistors and the resistor TC. The NMOS cascodes are 8/8 µm so that they stay near weak
inversion there, with about 0.09 V of saturation voltage in the 0.19 V they are left (an
op of the schematic with the TC bench's resistor models, on the tree of f06dbe9).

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
     - 8 / 8, 2 fingers of 4
     - 3
   * - fold resistor RF
     - ``res_xhigh_po``
     - 0.35 / 24.24
     - 7 in series, 1.25 MΩ
   * - dummies
     - as their neighbours
     - every pin on VDD, TAIL or VSS; the pair, sink and cascode dummies 1 µm wide, the
       cascode dummies as stacks of two
     - 2 mirror, 8 pair, 2 sink, 2 cascode

Layout
------

The cell is drawn by ``reify_trim.layout.opamp`` from the placement plan in
``reify_trim.arrays.opamp_plan``, the same plan that adds the dummies to the schematic.
Every device is a column with its channel running up the column and a contact at each
end. A series stack is one column with a gate for each device, and a finger is one
column of its own. Gates are contacted in a lane beside the diffusion, and two
neighbouring columns whose gates are all on one net share that lane, one drawn as the
mirror of the other. The NMOS cascodes are the exception: their two fingers stand one
above the other in one column, source at both ends and the shared drain contacted between
the gates, with its pad in a lane on the side away from the gate contacts. So they use the
height that the sink stacks give the row instead of its width.

There are three blocks, stacked from the bottom and centred on one axis:

* the NMOS row, with the sinks in the order MN2a MN1a MN5 MN1b MN2b, the cascodes as
  MN3 MN6 MN4 (each a column of two fingers), a dummy at both ends of each group, p-tap
  columns at most 24 µm apart,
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

The dummies beside the pair fingers, the sinks and the cascodes are 1 µm wide with the
neighbour's length and stack. A dummy is there for the edge that the end finger sees, and that edge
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
   * - neighbouring columns sharing a gate lane
     - 8,181 µm²
     - 1.59
   * - 8/8 µm NMOS cascodes, fingers one above the other (as drawn)
     - 8,308 µm²
     - 1.53

The footprint is 5,427 µm² for the drawn cell's schematic. It was 5,141 µm² with the
1/4 µm cascodes and 5,499 µm² before the narrow dummies. The first four rows of the table
are bounding boxes from ``reify-trim layout`` on the commits before those runs, read against
5,499 µm². The fifth is sign-off's ``tsense_opamp.area_um2`` in the clean-clone CI of
8285456, read against 5,141 µm², and the last is that figure in the run the Figures name,
read against 5,427 µm². Drawn as one 8 µm wide column each, the 8/8 µm cascodes
made the cell 9,797 µm² (``reify-trim layout``), 1.83 times its footprint then. The row own_opamp_area holds the cell to 1.6 times the
footprint, 8,683 µm².

Figures
-------

The opamp bench runs the extracted ``tsense_opamp`` (parasitics rc) beside the extracted
``tsense_bias``, which sets its operating point (design review, R9). The inputs sit at the
loop's common mode, the bias lines are the loop's, and a DC source in series with the
feedback inductor holds the output at the loop's gate line. The op uses the trim bench's
recipe (gmin stepping first, a gmin factor of 3 and a 1e-14 S shunt on every node), because
without it the loop's op diverged at tt and 27 °C and in two of the 30 samples. Every figure
here comes from ``signoff run signoff/tsense.toml`` on the tree of f06dbe9.

.. list-table:: DC gain (row opamp_gain: at least 80 dB)
   :header-rows: 1

   * - corner
     - −40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 86.99 dB
     - 88.57 dB
     - 88.77 dB
   * - ss_cold
     - 86.83 dB
     - 88.74 dB
     - 89.62 dB
   * - ff_hot
     - 87.05 dB
     - 88.16 dB
     - 86.89 dB

Sign-off's models drop the temperature coefficient of ``res_xhigh_po``. The command bench
``opamp_tc`` (``reify_trim.opamp_tc``) runs the same deck with the kit card's instance
TC put back on every resistor segment (body tc1 = −1.47e-3 and tc2 = 2.7e-6, heads
tc1 = −4.3e-4 and tc2 = −1.3e-5). The resistors are then about 12 % lower at 125 °C and
11 % higher at −40 °C, and so is the loop current the other way. Row own_opamp_gain_tc
holds it to row 1's 80 dB. ``opamp_cross`` moves ss_cold's resistors and capacitors to low
at 125 °C, the crossing where the gate line sits lowest, and runs it with the TC
(own_opamp_gain_cross) and without it (own_opamp_gain_cross_flat).

.. list-table:: DC gain with the resistor TC (row own_opamp_gain_tc: at least 80 dB)
   :header-rows: 1

   * - corner
     - −40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 87.19 dB
     - 88.57 dB
     - 87.45 dB
   * - ss_cold
     - 87.00 dB
     - 88.74 dB
     - 88.74 dB
   * - ff_hot
     - 87.33 dB
     - 88.16 dB
     - 84.66 dB

At ss with low resistors and capacitors and 125 °C the gain is 82.57 dB with the TC, with
the output at 0.5209 V, and 86.27 dB without it, with the output at 0.5574 V. The TC
takes the most at that crossing and at ff_hot and 125 °C, where the gate line is lowest.

The lengths of the sinks and loads were chosen for at least 74 dB, 6 dB under the row, as
margin for the loop. Extraction lowers the gain by 0.03 to 0.08 dB against the schematics
(``signoff sim signoff/tsense.toml opamp --schematic`` and ``opamp_tc --schematic`` on the
same tree), because wiring resistance and capacitance hardly reach the DC gain.

.. list-table:: Output and gate-line voltage (own check: within 20 mV)
   :header-rows: 1

   * - corner
     - −40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 486.92 / 486.92 mV
     - 540.39 / 540.39 mV
     - 612.27 / 612.28 mV
   * - ss_cold
     - 490.10 / 490.10 mV
     - 548.34 / 548.34 mV
     - 628.35 / 628.35 mV
   * - ff_hot
     - 479.43 / 479.44 mV
     - 527.17 / 527.17 mV
     - 589.39 / 589.39 mV

The output is the first figure, the loop's gate line the second. They differ by the
opamp's input offset, a few microvolts without mismatch. The bench's post script
(``reify_trim.opamp_check``) fails a run where they differ by more than 20 mV, and the
TC bench applies the same check.

.. list-table:: Supply current of the opamp
   :header-rows: 1

   * - corner
     - −40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 0.966 µA
     - 1.202 µA
     - 1.559 µA
   * - ss_cold
     - 0.825 µA
     - 1.032 µA
     - 1.346 µA
   * - ff_hot
     - 1.160 µA
     - 1.432 µA
     - 1.849 µA

Summed from the branch currents of the sizing, the tail takes 2·I_bias, each PMOS load
I_bias (its sink's 2·I_bias less half the tail) and each bias branch I_bias, so the opamp
draws 6·I_bias. With I_bias = 200 nA·T/300 K that is 1.2006 µA at 27 °C, and the bench
gives 1.202 µA at tt and 27 °C. With the resistor TC it draws 2.095 µA at ff_hot and
125 °C.

Offset
------

The own row ``own_opamp_offset`` takes the input offset (INN − INP with the output on
the gate line) over 30 Monte Carlo samples at tt and 27 °C, and holds its 3σ band about
the mean within ±2.267 mV, three times the loop's whole offset sigma in the budget
(0.7556 mV). A stretch row carries the sigma into report.json, where
``reify-trim check-offset-prediction`` holds it within a factor of 1.5 of the sizing's
prediction for the opamp (the pair, sinks and loads in quadrature, 0.7275 mV).

.. list-table::
   :header-rows: 1

   * - run
     - mean
     - sigma
     - 3σ band
     - sigma over prediction
   * - extracted, 30 samples at tt, 27 °C
     - 0.12 mV
     - 0.620 mV
     - −1.74 to +1.98 mV
     - 0.85

The run is the one the Figures name. The row is met on this draw of 30 samples. Draws on
the design with 1/4 µm cascodes gave σ of 0.86 to 0.96 mV and missed it. The cascode
dummies became stacks of two, which adds devices and is expected to move the mismatch
draw of the devices after them, and how sign-off seeds the samples was not looked into. A
hand estimate puts the old cascodes' share of the offset at about 15 µV (2.5 mV of
threshold mismatch times the sinks' output conductance, over gm of the pair), so the lower
σ is taken as another draw of the same spread, not as a better opamp. Thirty samples give
σ to about ±13 %, so the row holds with little room, and a draw near the earlier ones
would miss it.
