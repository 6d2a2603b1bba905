Sizing of tsense_afe
====================

``reify-trim size`` turns the error budget and the kit facts into every size of the
block. It writes the sizing for the binding rows to ``design/tsense.toml`` and a sizing
aimed at the ±0.6 °C stretch row to ``design/tsense_stretch.toml``. Both files are
generated and committed. ``reify-trim reading`` then fits the reading constants on the
nominal schematic and adds them to ``design/tsense.toml``, and ``reify-trim schematic``
writes the xschem schematic of every cell from it. The figures below are those of the
design files of 1537621, as ``reify-trim size`` and ``reify-trim reading`` wrote them
from the committed kit facts (each file's header names the command). Both sizings assume
the output trim of "Error budget and kit characterisation".

The circuit
-----------

The block is four cells under ``tsense_afe``.

.. list-table::
   :header-rows: 1

   * - cell
     - what it holds
   * - ``tsense_bias``
     - the 1:m PMOS sources with their cascodes, R_bias into Q1, Q2 with R_bias/m in
       its base, the loop opamp ``tsense_opamp``, the cascode gate line VCP, and the
       start-up
   * - ``tsense_opamp``
     - a folded cascode with a ``pfet_01v8_lvt`` input pair, biased from the gate
       line VB, and the dummies of its placement plan; ports VDD, VSS, INP, INN, OUT,
       VB and VC (drawn, see the loop opamp datasheet)
   * - ``tsense_ptat``
     - the r + 1 sources of the PTAT pair, each four gate-line units with one cascode
   * - ``tsense_trim``
     - I_0, the 6-bit binary DAC of equal units with one cascode and one switch pair
       per bit, the two inverters per bit, and the reference that sets the units' gate
       line VGT
   * - ``tsense_pnp_array``
     - the PTAT PNPs, the sensing PNP and its steering dummy (the drawn array)

Ports of ``tsense_afe``:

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
     - ground, substrate and PNP collectors
   * - VBE
     - out
     - emitter of the sensing PNP
   * - VPH
     - out
     - emitter of the PTAT side that carries r·I_P
   * - VPL
     - out
     - emitter of the PTAT side that carries I_P
   * - TRIM0 to TRIM5
     - in
     - trim code, 0 V or 1.8 V, TRIM0 is the LSB

The cascode gate line VCP comes from a PMOS diode below a 3 MΩ resistor from VDD. It
carries I_bias/2 from two gate-line units, so every cascoded source sits I·R = 0.3 V
below VDD at 300 K, 0.233 V at −40 °C and 0.398 V at 125 °C (the resistor and R_bias are
the same material, so I·R does not move with the res corner). The earlier sizing left
0.2 V, and the headroom rule of the gate-line unit now asks for 0.3 V. The copy that
feeds it has no cascode. With a cascode on VCP itself, a Monte Carlo run of the opamp
bench found 2 of 30 samples with VCP high and every cascode off while the start-up held
VGP at 0 V.

The start-up compares a fixed current against the loop's own. A stack of twelve
0.5/20 µm PMOS with their gates at VSS sources 45 to 58 nA into node X over tt, ss
and ff from −40 to 125 °C, and two NMOS units on the cascode-bias diode pull X down
with about twice that diode's current. With no loop current X is high, two
inverters turn on the pull-down on VGP, and the loop starts. Once the loop conducts,
X is low and the pull-down is off. This meets the finding R1 of the design review
(the pull-down can take VGP to 0 V at every corner). The second branch that the
architecture asks for, which would limit a high-current state, is not built, because the
loop has no such state: cut at the gate line and swept from 0 V to VDD, the loop returns
the line across it only once with current flowing, at the operating point (design review,
S1).

The opamp's folding nodes sit at I·R = 0.25 V at 300 K, set by an NMOS diode with a
resistor under it, so the sinks keep their drain voltage at ss and −40 °C and the pair
keeps its own at ff and 125 °C. Each load is two 2.67/18 µm PMOS in series, and its
cascode takes the same 2.67/18 µm, so the layout draws one width in every series chain.
The cascode is wider than the 0.67 µm diode that sets VCP, which only lowers its own
VSG.

One unit on the gate line
-------------------------

Every PMOS source on the gate line VGP is a whole number of one unit device, with the
same W, L and stack, and every ratio is set by the count. This covers the 1:m sources,
the r + 1 PTAT sources, I_0, the trim reference, the opamp's tail and bias copies (its
VB port is VGP), and the cascode-bias copy. The committed unit is ``unit_100_18x3``,
three 1.0/18 µm ``pfet_01v8`` in series that carry 50 nA at 300 K.

.. list-table:: Gate-line units of the binding sizing, at 300 K
   :header-rows: 1

   * - source
     - units
     - current
   * - I_bias side of the 1:m pair
     - 4
     - 200 nA
   * - m·I_bias side (m = 4)
     - 16
     - 800 nA
   * - each of the r + 1 = 9 PTAT sources
     - 4
     - 200 nA (I_P)
   * - I_0
     - 2
     - 100 nA
   * - trim reference copy
     - 1
     - 50 nA
   * - opamp tail
     - 8
     - 400 nA
   * - opamp bias copies, two of them
     - 4 each
     - 200 nA each
   * - cascode-bias copy
     - 2
     - 100 nA
   * - all sources
     - 77
     - 3.85 µA

In the earlier sizing the PTAT sources were stacks of four 9.04/18.15 µm devices while
the bias sub-units were stacks of two 1.13/18.15 µm. On the design of df3a8b8 the PTAT
unit current bench read 44.81 nA where 100 nA was asked (the schematic checks document,
PTAT unit current). At one gate voltage the stack count, more than the width, set the
current. A single-device probe outside the benches at tt and 27 °C, with the
gate at the loop's VGP of 0.6856 V, gave these currents. The first three sources have
the same W over total L, and the last a quarter of it.

.. list-table:: Probe at tt, 27 °C, VGP = 0.6856 V
   :header-rows: 1

   * - source
     - current
   * - four sub-units in parallel, each a stack of two 1.13/18.15 µm
     - 99.9 nA
   * - one stack of two 4.52/18.15 µm
     - 99.7 nA
   * - one stack of four 9.04/18.15 µm
     - 43.8 nA
   * - one stack of four 2.26/18.15 µm
     - 16.8 nA

At a stack of two the width hardly matters (1.13 and 4.52 µm agree within 0.2 %), while
a stack of four at the same W/L carries 44 %. The probe tried no stack of four at 4.52 µm,
so a share of the width bin of the 9.04 µm device is not ruled out. The probe deck is not
committed. The current per µm of width also changes with the width (1.12
times from 8.57 to 5.48 µm at −40 °C and 1.04 times at 125 °C), so copies of scaled
width would not hold their ratio over temperature either. Copies of one unit share its
bin and its stack. ``cells.check_gate_line`` refuses a design whose bias unit and PTAT
unit differ, and ``sizing.load_text`` passes the refusal on, so a design file with two
devices on the gate line cannot be loaded
(``tests/test_sizing.py::test_load_text_refuses_two_devices_on_the_gate_line``).

The PTAT unit current bench (``benches/ptat_current.sp``, own row
``own_ptat_unit_current``) now reads 201.83 nA on the low side at tt and 27 °C, and
201.82 nA for the high side over r. The row asks for the design file's 200.1 nA
(I_P of 200 nA at 300 K times 300.15/300) within 196.10 to 204.10 nA, and is met on the
schematic. The run was ``signoff sim signoff/tsense.toml ptat_current --schematic
--corner tt`` on the design of 1537621. Only tt at 27 °C was run, where the row is
defined.

How the sizes follow from the budget
------------------------------------

I_bias (200 nA at 300 K) and m = 4 are the architecture's starting values. I_P (200 nA
at 300 K) and r = 8 are constants of the budget, taken from the analysis below. The
sizing takes all four as given, and the trim unit keeps the characterised length of 20 µm.

We raised I_P from 100 to 200 nA. At 100 nA, with r units built of gate-line units, no
pair of PNP count and unit held the 1.0 °C total, because the r term after the output
trim came to 0.76 to 0.90 °C. Two things favour the larger current. With one unit
device, the gate area on the gate line is I_VGP/I_P times the area of an r unit, and the
sources that are not r units carry a current set by I_bias (2.05 µA at 300 K). For a
given r unit the gate line therefore holds 2.05 µA/I_P + 9 r-unit areas, 19.25 at 200 nA
against 29.5 at 100 nA. The β shift of the PTAT pair follows the current per PNP unit,
so N units a side at 200 nA shift about as much as N/2 units at 100 nA. I_P and r come
from this analysis, not from the sizing.

The binding row's random share is 0.70 °C, raised from 0.66 °C. At −40 °C, where the
total peaks, the sized β shift, curvature and tc1 spread come to about 0.3 °C (0.231,
0.033 and 0.060 °C here), so 0.70 °C of random keeps the sum near 1.0 °C. The PNP and r
terms may each take the whole random share, and the PNP count and unit of step 1 set
their split. The 1.0 °C total is held on the predicted sum of the terms, which the
sizing checks.

1. **Pairs.** The sizing tries every pair of PNP units a side (even counts from 2 to
   24) and gate-line unit measured by the characterisation, and sizes each pair in
   full through steps 2 to 5. A unit is named by its width times 100, its length and
   its stack (``unit_100_18x3`` is 1.00/18 µm, three in series). An r unit is as many
   units as I_P is of the unit's current, four of ``unit_100_18x3``. A unit is refused
   without headroom (``sizing.unit_headroom``). VDD less its largest VSG, at ss and
   −40 °C, must leave the gate line 0.4 V above ground (the opamp's 0.25 V folding
   node and 0.15 V of swing). At every corner and temperature the unit must keep at
   least 0.93 of its current at 0.9 V when the cascodes leave it 0.3 V.
2. **Trim unit.** The narrowest unit at L = 20 µm whose 31-to-32 step has σ of at most
   0.9 × 0.13 LSB, scaled from the characterised 8/20 µm unit by Pelgrom's law, and
   widened in 0.5 µm steps until the trim steps fit 59 codes and every term holds. The
   output trim leaves the PNP and r terms under the random share, and its wider trim
   range needs a larger LSB, so the residual may take any share that keeps the random
   total and every other term within the allocation. For the VBE trim the residual may
   take at most 1.1 times its share.
3. **Trim temperature and loop offset.** For each trim temperature the largest loop
   offset σ that leaves the gain at most 74 dB (the 80 dB row less 6 dB) is found.
   The temperature with the most room sets the offset. The trim temperature is then
   the one of the least predicted total among those where every term holds, and the
   design file gives the reason in ``trim_temp_reason``.
4. **The DAC as built.** I_0 is the whole number of gate-line units under the plan's
   I_0. The LSB is the reference copy (one unit) through an NMOS mirror of equal
   fingers into four diode-connected trim units, the least ratio that still reaches
   the top of the range with two spare codes. The range holds the output trim's share
   and the resistor TC, as "Error budget and kit characterisation" describes.
5. **Opamp.** The pair takes what the bias PNP pair and the 1:m mirror leave of the
   offset, after the sinks and the loads take a quarter of its variance each. Its
   area comes from the characterised 20/8 µm lvt pair, the sinks' and loads' from the
   characterised 2/8 µm mirror referred through the pair's weak-inversion gm. Each
   finger of the pair is rounded to the 5 nm grid, so the layout can draw it.
6. **Choice.** Among the pairs whose predicted total stays within 1.0 °C and whose β
   shift stays within 0.25 °C, the one of least area target is written. Where none
   holds, the pair of least total is written. The design file's ``traded`` table lists
   every pair with its figures, or why it could not be sized, and every refused unit.

Six units were characterised, at 25, 50 or 100 nA a device. ``unit_084_18x4`` is
refused, because it keeps 0.885 of its current with 0.3 V across it (tt, 125 °C).
Below 10 units a side the random total passes 0.70 °C with every unit, and from 16
units the β shift passes 0.25 °C (0.257 °C at 16). Between them ``unit_042_16x3``,
``unit_084_16x3`` and ``unit_168_16x3`` stay over the random share (0.705 to 0.756 °C).
Six pairs hold the row:

.. list-table:: Pairs that hold the binding row (``traded`` table of design/tsense.toml)
   :header-rows: 1

   * - PNP units a side
     - unit
     - random, °C
     - β shift, °C
     - total, °C
     - area target, µm²
   * - 10
     - ``unit_100_18x3``
     - 0.686
     - 0.217
     - 0.995
     - 48,837
   * - 12
     - ``unit_100_18x3``
     - 0.667
     - 0.231
     - 0.991
     - 47,568
   * - 14
     - ``unit_100_18x3``
     - 0.654
     - 0.245
     - 0.991
     - 50,328
   * - 10
     - ``unit_126_18x3``
     - 0.691
     - 0.217
     - 1.000
     - 52,816
   * - 12
     - ``unit_126_18x3``
     - 0.673
     - 0.231
     - 0.996
     - 50,161
   * - 14
     - ``unit_126_18x3``
     - 0.659
     - 0.245
     - 0.997
     - 52,920

With ``unit_100_18x3`` every cell but the PNP array has the same target at 10, 12 and
14 units. The drawn array's bounding box is 4,337, 3,183 and 5,692 µm² (as
``sizing.area_sum`` gives for the three pairs), so 12 units a side is written.

.. list-table:: Binding sizing
   :header-rows: 1

   * - quantity
     - value
   * - PNP units a side
     - 12
   * - gate-line unit
     - ``unit_100_18x3``, three 1.0/18 µm ``pfet_01v8`` in series, 50 nA at 300 K
   * - r unit
     - 4 units, I_P = 200 nA at 300 K, r = 8
   * - bias
     - I_bias 200 nA at 300 K, 4 units, and m·I_bias 16 units
   * - trim unit
     - 4/20 µm, 63 in the DAC and 4 in the reference
   * - I_0 and LSB
     - 1/2 and 1.902 % of I_bias (NMOS ratio 7/23), codes 3.72 and 2.27 spare at the
       ends, nominal code 26
   * - input pair
     - ``pfet_01v8_lvt`` 71.52/8 µm in 8 fingers of 8.94 µm
   * - opamp currents
     - tail 2·I_bias (8 units), each folded branch I_bias (4 units per bias copy)
   * - opamp load
     - two 2.67/18 µm in series, cascode 2.67/18 µm
   * - folding sinks
     - two units of two 3.12/15.57 µm ``nfet_01v8`` in series each
   * - NMOS cascodes
     - 8/8 µm ``nfet_01v8`` in two fingers, saturated at 125 °C with the gate line at 0.52 V
   * - R_bias, R_bias/m
     - 192.5 kΩ and 48.1 kΩ, ``res_xhigh_po`` 1.41 µm wide
   * - source headroom
     - 0.3 V at 300 K
   * - trim
     - output trim at 65 °C
   * - loop offset σ
     - 0.756 mV (pair 0.594 mV, bias PNP pair 0.186 mV, 1:m mirror 0.083 mV)
   * - residual share
     - 0.237 °C
   * - predicted total (3σ)
     - 0.991, 0.412 and 0.753 °C at −40, 27 and 125 °C
   * - supply current
     - 4.65 µA at 300 K, 7.27 µA at 125 °C with low resistors (sum of branches)
   * - area target
     - 47,568 µm²

The file's ``trim_temp_reason`` gives a worst predicted total of 0.991 °C at 65 °C, the
only trim temperature from −40 to 125 °C where every term keeps its allocation. A trim
at 50 °C would give 0.929 °C, but the loop offset term there is 0.120 °C at 125 °C, over
its 0.10 °C.

The predicted terms, 3σ in °C from the file's ``[predicted]`` table:

.. list-table::
   :header-rows: 1

   * - term
     - −40 °C
     - 27 °C
     - 125 °C
     - share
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
     - 0.087
     - 0.139
     - 0.237
     - 0.237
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
     - 0.274
     - 0.469
     - 0.70
   * - curvature (nominal fit only)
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
     - 0.991
     - 0.412
     - 0.753
     - 1.00

``reify-trim budget --design design/tsense.toml`` prints the same terms, but it
evaluates the planned I_0 and LSB (0.534 I_bias and 1.838 %, nominal code 25) rather
than the built ones. It therefore prints a residual of 0.229 °C at 125 °C, a random
total of 0.667, 0.272 and 0.465 °C, and totals of 0.990, 0.410 and 0.749 °C, with
nothing flagged for the binding row.

The trim DAC
------------

The trim range holds the output trim's share at both ends and the resistor TC
(finding T1 of the "Design review of the front-end plan", section "Review of the
third-turn changes"). At 65 °C VBE/ΔVBE is 9.14, 3σ of the PNP and r mismatch in ΔVBE
is 0.261 mV, and the β shift of the 12 + 12 pair is +48.1 and −47.7 µV at the res
corners, so the share multiplies the high end by 1.102 and the low end by 0.908. The
resistor TC multiplies the low end by 0.942 and leaves the high end, because above
27 °C R_bias is lower on silicon. These factors are the ``output`` and ``tc`` entries
of the plan that ``budget.trim_plan`` gives for the design file. Without either share
the range would be 0.667 to 1.502 I_bias.

.. list-table:: Trim DAC of the binding sizing
   :header-rows: 1

   * - quantity
     - value
   * - I_sense needed, low and high end
     - 0.571 and 1.655 I_bias
   * - I_0
     - 0.500 I_bias (2 units, 100 nA at 300 K)
   * - LSB
     - 1.902 % of I_bias (3.80 nA at 300 K)
   * - reference
     - one unit (50 nA) through NMOS 7/23 of 1/16 µm fingers into 4 trim units
   * - nominal code
     - 26
   * - spare codes, low and high end
     - 3.72 and 2.27
   * - DNL of the 31-to-32 step
     - σ 0.112 LSB (at most 0.13 LSB), 56.7 steps needed with 3σ DNL, 59 codes usable
   * - residual share
     - 0.237 °C

I_0 is rounded down to whole units, so the low end keeps more than its two spare codes.
No simulated LSB of the 7/23 mirror is quoted here.

Area
----

Each MOS counts (W/nf + 0.9 µm)·nf·(L + 1.0 µm) for every device of a stack, each
resistor segment (W + 1.2 µm)·(L + 4 µm), and each PNP in ``tsense_bias`` a square of
the drawn unit's pitch, dummies included. Every cell's target is 1.6 times that
footprint, a layout factor that holds rings, taps and routing and that each drawn cell
must hold. The PNP array is drawn already, so its own bounding box stands. The block
adds 10 % for routing between the cells.

.. list-table:: Area of the binding sizing (``[area]`` of design/tsense.toml)
   :header-rows: 1

   * - cell
     - device footprint, µm²
     - target, µm²
   * - ``tsense_opamp``
     - 5,427
     - 8,683
   * - ``tsense_bias``
     - 5,136
     - 8,217
   * - ``tsense_ptat``
     - 4,932
     - 7,891
   * - ``tsense_trim``
     - 9,544
     - 15,270
   * - ``tsense_pnp_array``
     - (drawn)
     - 3,183
   * - ``tsense_afe``
     - 43,244 (the cells' targets)
     - 47,568

The sizing compares the block with the 50,000 µm² area row, which it meets. The
front-end architecture asks for a target of at most 42,000 µm² at the 1.6 factor
("Temperature-sensing front-end on SKY130", section "Layout", and finding T3 of the
"Design review of the front-end plan"). That target is not met. The best pair gives
47,568 µm², and three sizings were recorded on the way.

.. list-table:: Recorded sizings against the 42,000 µm² target
   :header-rows: 1

   * - sizing
     - result
   * - I_P 100 nA, r units of gate-line units
     - no pair held the 1.0 °C total
   * - I_P 200 nA, random share 0.66 °C
     - 14 units a side, 48,522 µm²
   * - I_P 200 nA, random share 0.70 °C (committed)
     - 12 units a side, 47,568 µm² with the drawn dummies and the opamp's 8/8 µm NMOS
       cascodes (45,852 µm² before both)

The footprint by group of devices comes from ``python3 doc/area_trade.py
--footprint``. The trim units alone take 6,483 µm², and the r units 3,899 µm².

.. list-table:: Largest groups of the device footprint
   :header-rows: 1

   * - cell
     - group
     - devices
     - footprint, µm²
   * - ``tsense_trim``
     - trim units, 4/20 µm
     - 63
     - 6,483
   * - ``tsense_trim``
     - reference units and array dummies, 4/20 µm
     - 12
     - 1,236
   * - ``tsense_trim``
     - reference NMOS mirror, 1/16 µm
     - 30
     - 969
   * - ``tsense_trim``
     - bit cascodes, 1/4 to 32/4 µm
     - 6
     - 340
   * - ``tsense_ptat``
     - r units, 9 sources of 4 units
     - 108
     - 3,899
   * - ``tsense_ptat``
     - cascodes, 1.34/18 µm
     - 9
     - 383
   * - ``tsense_ptat``
     - dummies, 1/18 µm
     - 6
     - 216
   * - ``tsense_opamp``
     - input pair, 71.52/8 µm in 8 fingers each
     - 2
     - 1,417
   * - ``tsense_opamp``
     - tail, 8 units
     - 24
     - 866
   * - ``tsense_opamp``
     - bias copies, 2 × 4 units
     - 24
     - 866
   * - ``tsense_opamp``
     - sinks and sink diode, 3.12/15.57 µm
     - 10
     - 665
   * - ``tsense_opamp``
     - loads and load cascodes, 2.67/18 µm
     - 6
     - 407
   * - ``tsense_opamp``
     - NMOS cascodes, 8/8 µm in two fingers
     - 3
     - 265
   * - ``tsense_opamp``
     - folding resistor
     - 7
     - 306
   * - ``tsense_bias``
     - 1:m sources, 20 units
     - 60
     - 2,166
   * - ``tsense_bias``
     - VCP resistor, 3 MΩ
     - 17
     - 737
   * - ``tsense_bias``
     - R_bias and R_bias/m
     - 8
     - 508
   * - ``tsense_bias``
     - start-up fixed stack, 0.5/20 µm
     - 12
     - 353

``python3 doc/area_trade.py`` runs the sizing once for each random share of the binding
row and writes nothing. It runs the present code, so its 0.66 °C line includes the opamp's
wider load cascode, the drawn dummies and the 8/8 µm NMOS cascodes (50,328 µm² against the
48,522 µm² recorded before).

.. list-table:: Random share against area (``python3 doc/area_trade.py``)
   :header-rows: 1

   * - random share, °C
     - PNP units a side
     - gate-line unit
     - total at −40 °C
     - β shift, °C
     - area target, µm²
   * - 0.62
     - no pair can be sized
     -
     -
     -
     -
   * - 0.66
     - 14
     - ``unit_100_18x3``
     - 0.991
     - 0.245
     - 50,328
   * - 0.70
     - 12
     - ``unit_100_18x3``
     - 0.991
     - 0.231
     - 47,568
   * - 0.74
     - 12
     - ``unit_100_18x3``
     - 0.991
     - 0.231
     - 47,568
   * - 0.78
     - 12
     - ``unit_100_18x3``
     - 0.991
     - 0.231
     - 47,568

A share past 0.70 °C buys no area. The r unit is fixed at four units by I_P, the trim
unit is already at its narrowest 4/20 µm for the DNL term, and the opamp follows the
loop offset, so the share moves only the PNP count, and no other count that holds the
1.0 °C total gives a smaller target.

The drawn opamp and bias loop hold the 1.6 factor, at 1.53 times their footprints
(the loop opamp datasheet, Layout, and the bias loop datasheet, Area). The other cells are
not drawn.

Compensation
------------

The gate lines carry 4,158 µm² of PMOS gate (VGP in ``tsense_bias``, ``tsense_ptat``
and ``tsense_trim``, and VB in the opamp), 34.1 pF at the full oxide capacitance and
about a quarter of that in weak inversion. The loop crosses unity near gm of the input
pair over that capacitance, at 118 kHz with a quarter of the oxide and 29.6 kHz with
all of it. The next poles (the opamp's mirror node, its folding node and the R_bias
node) lie at 2.4, 4.5 and 16.1 MHz by the same estimate, the folding node with the gate
of the 8/8 µm NMOS cascode at a quarter of the oxide. That leaves 85° of phase margin
(89° at the full oxide capacitance), so no capacitor is added. These figures
are the ``[compensation]`` table of the design file. They are an estimate, not a
simulation of the loop.

The stretch sizing
------------------

No pair can be sized to the stretch row's shares (0.45 °C random, 0.15 °C residual,
0.60 °C total). The sizing then sizes each pair to the binding row's shares and judges
it by the stretch row's total of 0.60 °C. None holds it, so
``design/tsense_stretch.toml`` holds the pair of least total, which is the binding pair:
12 units a side with ``unit_100_18x3``, a predicted 0.991 °C at −40 °C, an area target
of 47,568 µm², and 4.65 µA at 300 K (7.27 µA at 125 °C with low resistors). Its sizes
are those of the binding file. Its ``[allocation]`` table holds the stretch row's own
shares, so its budget shows which terms are over, and it carries no reading constants.

With the measured units the β shift and the r term rule the stretch row out. At −40 °C
the β shift (0.231 °C), the curvature (0.033 °C) and the tc1 spread (0.060 °C) leave
0.276 °C of the 0.60 °C total, and the r term alone is 0.551 °C. The binding sizing is
the one built.

Reading constants
-----------------

``reify-trim reading`` simulates the ``tsense_afe`` netlist that xschem writes, at tt
with no mismatch and the nominal code 26, from −40 to 125 °C every 5 °C. It fits α for
the most linear μ and A and B by least squares, and takes the trim target as VBE at the
trim temperature from an op. ``[reading]`` is fitted on sign-off's models and holds the
signed-off figures. ``[reading_silicon]`` is fitted on the kit's TC-aware models, the
set for silicon before batch calibration.

.. list-table:: Reading constants of design/tsense.toml
   :header-rows: 1

   * - constant
     - ``[reading]``
     - ``[reading_silicon]``
   * - α
     - 12.2677
     - 11.9299
   * - A
     - 623.99 K
     - 630.05 K
   * - B
     - −292.37 °C
     - −291.09 °C
   * - largest residual of the fit
     - 0.041 °C
     - 0.037 °C
   * - trim target, VBE at 65 °C
     - 562.416 mV
     - 563.944 mV
   * - code
     - 26
     - 26
