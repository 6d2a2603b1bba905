Sizing of tsense_afe
====================

``reify-trim size`` turns the error budget and the kit facts into every size of the
block, and writes them to ``design/tsense.toml`` for the binding rows and to
``design/tsense_stretch.toml`` for a sizing aimed at the ±0.6 °C stretch row. Both
files are generated and committed. ``reify-trim reading`` then fits the reading
constants on the nominal schematic and adds them to ``design/tsense.toml``, and
``reify-trim schematic`` writes the xschem schematic of every cell from it. The
figures below are those of the committed files as ``reify-trim size`` and
``reify-trim reading`` wrote them from the committed kit facts (each file's header
names the command). Both sizings assume the output trim of "Error budget and kit
characterisation".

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
     - the r + 1 sources of the PTAT pair, each a stack with its own cascode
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

Every PMOS that copies the gate line VGP with a ratio that matters (the 1:m pair, I_0,
the trim reference, the opamp's tail and bias, the cascode-bias branch) is a whole
number of one sub-unit, a stack of two 1.13/18.15 µm devices that carries I_bias/8.
We found that the current per µm of width of ``pfet_01v8`` at a fixed gate voltage
changes with the width, by 1.12 times from 8.57 to 5.48 µm at −40 °C and by 1.04 times
at 125 °C, so copies of scaled width would not hold their ratio over temperature. With
scaled widths the first nominal schematic gave an LSB 3.2 times too large and an I_0
10 % high. The PTAT sources are wide stacks of their own, so I_P is about 45 nA at
27 °C rather than 100 nA. Only the ratio r between them enters ΔVBE.

The cascode gate line VCP comes from a PMOS diode below a resistor from VDD. It carries
I_bias/2 from four sub-units, so every source sits I·R = 0.2 V below VDD at 300 K
(0.185 V in the nominal schematic at 27 °C),
0.155 V at −40 °C and 0.265 V at 125 °C (the resistor and R_bias are the same
material, so I·R does not move with the res corner). The copy that feeds it has no
cascode. With a cascode on VCP itself, a Monte Carlo run of the opamp bench found 2 of
30 samples with VCP high and every cascode off while the start-up held VGP at 0 V.

The start-up compares a fixed current against the loop's own. A stack of twelve
0.5/20 µm PMOS with their gates at VSS sources 45 to 58 nA into node X over tt, ss
and ff from −40 to 125 °C, and two NMOS units on the cascode-bias diode pull X down
with about twice that diode's current. With no loop current X is high, two
inverters turn on the pull-down on VGP, and the loop starts. Once the loop conducts,
X is low and the pull-down is off. This meets the finding R1 of the design review
(the pull-down can take VGP to 0 V at every corner). The second branch that the
architecture asks for, which limits the high-current state, is not built.

The opamp's folding nodes sit at I·R = 0.25 V at 300 K, set by an NMOS diode with a
resistor under it, so the sinks keep their drain voltage at ss and −40 °C and the pair
keeps its own at ff and 125 °C.

How the sizes follow from the budget
------------------------------------

I_bias (200 nA at 300 K), I_P (100 nA), r = 8 and the trim unit length stay where the
kit facts were measured, because the budget refuses a design that moves them.

1. **PNP units and r area.** The random allocation less the residual, loop and
   leakage shares is split between the PNP and r terms. For each even count of PNP
   units from 8 to 40 a side the r unit's area is scaled (Pelgrom, at the same W/L) to
   fill what the PNP term leaves, and the count with the least area of PNP array and
   PTAT cell is kept. The split takes both terms as they are before the trim, so it
   does not count on what the output trim removes.
2. **Trim unit.** The narrowest unit at L = 20 µm whose 31-to-32 step has σ of at most
   0.9 × 0.13 LSB, scaled from the characterised 8/20 µm unit by Pelgrom's law, and
   widened in 0.5 µm steps until the trim steps fit 59 codes. The output trim leaves
   the PNP and r terms well under their shares, and its wider trim range needs a
   larger LSB, so the residual may take any share that keeps the random total and
   every other term within the allocation. For the VBE trim the residual may take at
   most 1.1 times its share.
3. **Trim temperature and loop offset.** For each trim temperature the largest loop
   offset σ that leaves the gain at most 74 dB (the 80 dB row less 6 dB) is found;
   the temperature with the most room sets the offset. The trim temperature is then
   the one of the least predicted total among those where every term holds, and the
   design file gives the reason in ``trim_temp_reason``.
4. **The DAC as built.** I_0 is the whole number of sub-units under the plan's I_0,
   and the LSB is the reference copy (two sub-units) through an NMOS mirror of equal
   fingers into four diode-connected units, the least ratio that still reaches the
   top of the range with two spare codes. The range holds the output trim's share and
   the resistor TC, as "Error budget and kit characterisation" describes.
5. **Opamp.** The pair takes what the bias PNP pair and the 1:m mirror leave of the
   offset, after the sinks and the loads take a quarter of its variance each. Its
   area comes from the characterised 20/8 µm lvt pair, the sinks' and loads' from the
   characterised 2/8 µm mirror referred through the pair's weak-inversion gm. Each
   finger of the pair is rounded to the 5 nm grid, so the layout can draw it.
6. **Area.** If the block's area target passes the area row, the random allocation
   grows by 0.02 °C at a time while random plus curvature stays within 1.0 °C. If
   the target still passes the row at the largest allocation, the design is written
   all the same and the last step of its ``traded`` table records the miss. The tc1
   share of 0.15 °C is not counted in that step, so the shares add up to 1.14 °C; the
   1.0 °C total is held on the predicted sum of the terms, which the sizing checks.

.. list-table:: Binding sizing
   :header-rows: 1

   * - quantity
     - value
   * - PNP units a side
     - 16
   * - r unit source
     - four 9.04/18.15 µm ``pfet_01v8`` in series, 0.60 of the characterised area
   * - bias sub-unit
     - two 1.13/18.15 µm in series; a bias unit is 8 of them
   * - trim unit
     - 4/20 µm, 63 in the DAC and 4 in the reference
   * - I_0 and LSB
     - 1/2 and 1.902 % of I_bias (NMOS ratio 7/23), codes 3.7 and 2.2 spare at the
       ends, nominal code 26
   * - input pair
     - ``pfet_01v8_lvt`` 72.52/8 µm in 8 fingers of 9.065 µm
   * - opamp currents
     - tail 2·I_bias (eight sub-units twice over), each folded branch I_bias
   * - folding sinks
     - two units of two 3.15/15.71 µm ``nfet_01v8`` in series each
   * - R_bias, R_bias/m
     - 192.5 kΩ and 48.1 kΩ, ``res_xhigh_po`` 1.41 µm wide
   * - trim
     - output trim at 65 °C
   * - loop offset σ
     - 0.752 mV (pair 0.588 mV)
   * - residual share
     - 0.2375 °C
   * - predicted total (3σ)
     - 0.671, 0.314 and 0.610 °C at −40, 27 and 125 °C
   * - supply current
     - 3.75 µA at 300 K, 5.86 µA at 125 °C with low resistors (sum of branches)
   * - area target
     - 50,894 µm²

The trim temperature stays at 65 °C. The file's ``trim_temp_reason`` gives a worst
predicted total of 0.671 °C there, at the only trim temperature from −40 to 125 °C
where every term keeps its allocation. A trim at 60 °C would give 0.655 °C, but the
loop offset term there, printed as 0.100 °C at 125 °C, is just over its 0.10 °C.

The predicted terms, 3σ in °C from the file's ``[predicted]`` table:

.. list-table::
   :header-rows: 1

   * - term
     - −40 °C
     - 27 °C
     - 125 °C
     - share
   * - ΔVBE from PNP mismatch
     - 0.305
     - 0.105
     - 0.123
     - 0.3214
   * - ΔVBE from r mismatch
     - 0.478
     - 0.176
     - 0.327
     - 0.7533
   * - VBE residual at the trim temperature
     - 0.087
     - 0.139
     - 0.237
     - 0.2375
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
     - 0.582
     - 0.252
     - 0.435
     - 0.84
   * - curvature after the trim
     - 0.029
     - 0.024
     - 0.061
     - 0.15
   * - spread of the resistor tc1
     - 0.060
     - 0.038
     - 0.114
     - 0.15
   * - total
     - 0.671
     - 0.314
     - 0.610
     - 1.00

The PNP and r shares are those of the split in step 1, before the trim. The output
trim leaves both terms below them, and the residual takes the room in the random
total (step 2). ``reify-trim budget --design design/tsense.toml`` evaluates the
planned I_0 and LSB (0.533 I_bias and 1.843 %) rather than the built ones, so it
prints a residual of 0.230 °C at 125 °C and totals of 0.671, 0.312 and 0.606 °C.

The area pushed the random allocation from 0.66 to 0.84 °C. At 0.66 °C the target
was 59,141 µm², over the 50,000 µm² row, so the binding sizing spends most of the
margin between its 1.0 °C total and the 1.5 °C row on area. Because the split in step
1 works before the trim, the PTAT arrays are not smaller for the output trim, and the
room it leaves in the random total is spent on the residual, not on area. Even at
0.84 °C the target stays 894 µm² over the row, because the opamp schematic holds the
dummies of its placement plan (2 mirror-row, 4 input-pair, 2 sink and 2 NMOS-cascode
dummies, every pin on its rail). The area row is not met, and
``test_size_flags_an_area_row_it_cannot_meet`` in ``tests/test_sizing.py`` checks
that the sizing writes such a design and flags it. The steps are listed in
the design file's ``traded`` table. They do not fall evenly, because the stack count
of the r unit, and with it the length of every copy, changes along the way.

The trim DAC
------------

The trim range now holds the output trim's share at both ends and the resistor TC
(finding T1 of the "Design review of the front-end plan", section "Review of the
third-turn changes"). At 65 °C VBE/ΔVBE is 9.13, 3σ of the PNP and r mismatch in ΔVBE
is 0.243 mV, and the β shift of the 16 + 16 pair is +71.6 and −71.5 µV at the res
corners, so the share multiplies the high end by 1.103 and the low end by 0.906. The
resistor TC multiplies the low end by 0.942 and leaves the high end, because above
27 °C R_bias is lower on silicon. These factors are the ``output`` and ``tc`` entries
of the plan that ``budget.trim_plan`` gives for the design file. With neither share
the same call gives the range of the earlier sizing, 0.667 to 1.502 I_bias.

.. list-table:: Trim DAC of the binding sizing
   :header-rows: 1

   * - quantity
     - design file of f6b60b8
     - design file now
   * - I_sense needed, low and high end
     - 0.667 and 1.502 I_bias
     - 0.570 and 1.657 I_bias
   * - I_0
     - 0.625 I_bias (5 sub-units)
     - 0.500 I_bias (4 sub-units)
   * - LSB
     - 1.442 % of I_bias (2.88 nA at 300 K)
     - 1.902 % of I_bias (3.80 nA at 300 K)
   * - NMOS ratio, sink over diode
     - 3/13
     - 7/23
   * - nominal code
     - 26
     - 26
   * - spare codes, low and high end
     - 2.94 and 2.19
     - 3.68 and 2.15
   * - residual share
     - 0.1547 °C
     - 0.2375 °C

I_0 is rounded down to whole sub-units, so the low end keeps more than its two spare
codes. The LSB that the nominal schematic gives with the 7/23 mirror has not been
measured.

Area sum
--------

Each MOS counts (W/nf + 0.9 µm)·nf·(L + 1.0 µm), each resistor segment
(W + 1.2 µm)·(L + 4 µm), and each PNP a square of the drawn unit's pitch, dummies
included. A cell adds 20 % for routing and a 2 µm tap ring (two where it holds
PMOS) around the square of that, and the block adds 10 % between cells. The PNP array
is drawn already, so its own bounding box stands.

.. list-table::
   :header-rows: 1

   * - cell
     - target, µm²
   * - ``tsense_opamp``
     - 9,096
   * - ``tsense_bias``
     - 8,175
   * - ``tsense_ptat``
     - 11,931
   * - ``tsense_trim``
     - 13,424
   * - ``tsense_pnp_array``
     - 3,643
   * - ``tsense_afe``
     - 50,894

The opamp is drawn at 16,905 µm², 1.86 times its target, mostly because of its gate
lanes and routing channels (the loop opamp datasheet, Layout). The block's target
still counts the opamp's estimate. The other cells will be compared with their
targets when they are drawn.

Compensation
------------

The gate line carries 9,270 µm² of PMOS gate, 76.0 pF at the full oxide capacitance
and about a quarter of that in weak inversion. The loop crosses unity near gm of the
input pair over that capacitance, 53 kHz with a quarter of the oxide, while the next
poles (the opamp's mirror node, its folding node and the R_bias node) lie at 2.8, 12 and
15 MHz by the same estimate. That leaves 88° of phase margin, so no capacitor is
added. This is an estimate, not a simulation of the loop. The start-up transients of
the schematic checks settle without ringing, which fits it but does not measure it.

The stretch sizing
------------------

``design/tsense_stretch.toml`` meets the stretch row's 0.45 °C random and 0.6 °C total
with 36 PNP units a side and r units at 2.78 times the characterised area, under the
output trim at 65 °C (again the only trim temperature where every term keeps its
allocation). Its ``trim_temp_reason`` notes that 75 °C would give 0.436 °C, but with a
residual of 0.223 °C at 125 °C, over its share. It predicts 0.416, 0.237 and 0.474 °C
at −40, 27 and 125 °C, with a residual share of 0.2213 °C, draws 3.74 µA at 300 K, and
needs 90,332 µm², well over the 50,000 µm² row. Its trim range is 0.587 to 1.609 I_bias, with the β shift of
36 + 36 (+98.2 and −98.3 µV at 65 °C) taken between the characterised 32 and 40
units. Its DAC has I_0 of 1/2 and an LSB of 1.823 % of I_bias (NMOS ratio 7/24), with
nominal code 27 and 4.77 and 2.15 spare codes. The binding sizing is the one built.
Until the stretch sizing is chosen, ``signoff run`` prints the stretch rows as notes on
the binding design; in the clean-clone run of 29a93b1 they were not measured, because 4
of the 90 trim runs gave no value.

Reading constants
-----------------

``reify-trim reading`` simulates the ``tsense_afe`` netlist that xschem writes, at tt
with no mismatch and the nominal code 26, from −40 to 125 °C every 5 °C. It fits α for
the most linear μ and A and B by least squares, and takes the trim target as VBE at the
trim temperature from an op. The committed design has α = 12.493, A = 629.60 K,
B = −299.14 °C with a largest residual of 0.022 °C, and a target of 562.28 mV at 65 °C.
