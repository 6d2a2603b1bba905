Bias loop
=========

``tsense_bias`` sets the PTAT bias current I_bias of the whole front-end and drives the
two PMOS gate lines that every source of the block shares. Two cascoded PMOS sources in
the ratio 1:m (m = 4) feed Q1 through R_bias and Q2 directly. The loop opamp
``tsense_opamp`` compares the top of R_bias (node A) with the emitter of Q2 (node B) and
drives the gate line VGP until the two are equal. Q2 has R_bias/m in its base, and its
base current drops I_bias·R_bias/(β + 1) there, so the loop settles at
I_bias·R_bias·β/(β + 1) = VT·ln m. I_bias is then the emitter current whose collector
current is VT·ln m / R_bias for any β, which is what the sensing PNP needs. The design
file sets I_bias to 200 nA at 300 K.

The cascode gate line VCP is a PMOS diode below a 3 MΩ resistor from VDD, fed with
I_bias/2 by a copy of two gate-line units and an NMOS mirror, so the drain of every
cascoded source sits I·R = 0.3 V below VDD at 300 K. The opamp takes its tail and bias
currents from VGP and its PMOS cascodes from VCP, so it follows the PTAT bias too.

The start-up compares a fixed current against the loop's own. A stack of twelve 0.5/20 µm
PMOS with their gates at VSS sources 45 to 58 nA into node X, and two NMOS units on the
cascode-bias diode pull X down with about twice that diode's current. With no loop
current X is high, two inverters drive the pull-down's gate SUO high, the pull-down takes
VGP towards 0 V and the loop starts. Once the loop conducts, X is low and the pull-down is
off. No branch limits a high-current state, because the loop has none. Cut at the gate
line and swept from 0 V to VDD, it crosses the driven line once with current flowing, at
the operating point (see Loop gain and phase margin), and it comes back from VGP at 0 V
(see Start-up).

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
     - ground, substrate and the PNP collectors
   * - VGP
     - out
     - PMOS gate line, the opamp's output; gate of every gate-line unit of the block
   * - VCP
     - out
     - PMOS cascode gate line

Devices
-------

Sizes come from ``reify-trim size`` (design/tsense.toml). Widths are totals, lengths are
for one device of a series stack. The gate-line unit is three 1/18 µm ``pfet_01v8`` in
series, which carry 50 nA at 300 K.

.. list-table::
   :header-rows: 1

   * - devices
     - model
     - W / L (µm)
     - count
   * - I_bias source M1
     - ``pfet_01v8``
     - 1 / 18, stack of 3 (the gate-line unit)
     - 4 in parallel
   * - m·I_bias sources M2_0 to M2_3
     - ``pfet_01v8``
     - 1 / 18, stack of 3 (the gate-line unit)
     - 4 in parallel each, 16 in all
   * - cascodes M1C, M2C_0 to M2C_3
     - ``pfet_01v8``
     - 1.34 / 18
     - 5
   * - R_bias RB
     - ``res_xhigh_po``
     - 1.41 / 21.69
     - 6 in series, 192.5 kΩ
   * - base resistor RQ
     - ``res_xhigh_po``
     - 1.41 / 16.26
     - 2 in series, 48.1 kΩ
   * - Q1, Q2
     - ``pnp_05v5_W3p40L3p40``
     - emitter 3.4 / 3.4
     - 1 each
   * - cascode-bias copy MC1
     - ``pfet_01v8``
     - 1 / 18, stack of 3 (the gate-line unit)
     - 2 in parallel
   * - NMOS diode MCN1 and mirror MCN2
     - ``nfet_01v8``
     - 1 / 4
     - 2
   * - headroom resistor RH
     - ``res_xhigh_po``
     - 0.35 / 23.955
     - 17 in series, 3 MΩ
   * - cascode diode MCD
     - ``pfet_01v8``
     - 0.67 / 18
     - 1
   * - start-up fixed stack MSF
     - ``pfet_01v8``
     - 0.5 / 20, stack of 12
     - 1
   * - start-up sinks MSK0, MSK1
     - ``nfet_01v8``
     - 1 / 4
     - 2
   * - inverters MSIP0, MSIP1 and MSIN0, MSIN1
     - ``pfet_01v8`` and ``nfet_01v8``
     - 0.84 / 0.15 and 0.42 / 0.15
     - 2 each
   * - pull-down MSPD
     - ``nfet_01v8``
     - 2 / 0.5
     - 1
   * - dummies MDL0, MDR0, MDL1, MDR1
     - ``pfet_01v8``
     - 1 / 18, stack of 3, every pin on VDD
     - 4
   * - resistor dummies RBDL, RBDR and RHDL, RHDR
     - ``res_xhigh_po``
     - 1.41 / 21.69 and 0.35 / 23.955, both ends on VSS
     - 2 each
   * - PNP dummies QD0, QD1
     - ``pnp_05v5_W3p40L3p40``
     - every terminal on VSS
     - 2
   * - loop opamp XOP
     - ``tsense_opamp``
     - see the loop opamp datasheet
     - 1

Floorplan
---------

The cell is drawn by ``reify_trim.layout.bias`` with the floor of the loop opamp (the loop
opamp datasheet, Layout, describes the rows, tracks and trunks). The opamp's rows and
routing sit on the left, drawn without the opamp's own guard ring, and the loop's rows
stand in one stack on the right, from the bottom:

* Q1 and Q2 between two dummy PNPs in a row of four, in a p-tap guard ring of their own
  (``reify_trim.layout.pnp_pair``). Q2's base ring has its own met1, so its base reaches
  RQ. Each of Q1 and Q2 has a dummy on its outer side and the other device on its inner
  side;
* the resistors in one row: a dummy segment, R_bias and the base resistor, a dummy, then
  a dummy, the 17 segments of the headroom resistor and a dummy. Segments of one width
  share their urpm at the poly space, and a chain turns at each segment so that every
  link sits at one end of two neighbours. Every dummy has both ends on VSS;
* the NMOS: the cascode-bias diode and mirror, the start-up sinks, the inverters' NMOS and
  the pull-down, with a p-tap column between every two devices. With taps only every
  24 µm, Magic's resistance extraction left the body of the row's second device on a node
  of its own once the opamp beside it was redrawn, which the capacitance extraction and
  LVS did not show;
* the VDD block in an n-tap ring on VDD: a row with the four cascodes (M1C in the middle),
  the cascode diode, the inverters' PMOS and the start-up's fixed stack folded into
  twelve columns, and above it the 22 gate-line units of M1, M2 and MC1 interdigitated
  mirror-symmetrically between two dummies at each end.

The opamp's ports run on met3 trunks over its whole height, and met4 bridges join them to
the loop's trunks of A, B, VGP, VCP, VDD and VSS. One p-tap guard ring on VSS surrounds
the cell. The inner nets A, E1 and SUO that the benches probe keep their schematic names
in the extracted netlist, so the cell labels only its four ports.

Area
----

The drawn cell, opamp included, is 16,113 µm² (sign-off's ``tsense_bias.area_um2``, the
run named under Opamp gain), 1.53 times the device footprint of 10,562 µm² (the loop's
5,136 µm² and the opamp's 5,427 µm² in design/tsense.toml, [area]). Row own_bias_area
holds it to 1.6 times, 16,900 µm². The stack on the right is about 54 µm wide and is set by
the row of gate-line units, and the opamp sets the height of 140 µm.

Start-up
--------

The start-up benches instantiate ``tsense_bias`` alone. Each ramps the supply from 0 V in
10 µs while a switch holds VGP, and lets it go when the ramp ends. ``startup`` holds VGP
at VDD (the zero-current state) and ``startup_high`` at 0 V. Both read I_bias from the
drop across R_bias, v(A) − v(E1), so the resistor value cancels, and compare it with the
operating point of the same run. The transient runs at reltol 1e-4 on KLU.

The figures below are on the extracted loop, from ``signoff run signoff/tsense.toml`` on
the tree of f06dbe9. The operating point comes from the trim bench's recipe, gmin stepping
first, because a direct Newton start of the extracted loop at ss_cold and 27 °C stepped a
resistor body out of range, an ngspice error that voids the run. The operating point that
the runs compare with is the intended one. At tt and 27 °C it puts 38.84 mV across R_bias, 0.8 %
above VT·ln 4·(β + 1)/β = 38.52 mV with the design file's β of 13.47. On the schematic the
same benches gave 46 to 57 µs, within 0.07 % and at most 2.6 mV (41e200f).

.. list-table:: Last time I_bias is outside 1 % of its DC value, gate line at VDD (row own_startup: at most 200 µs)
   :header-rows: 1

   * - corner
     - −40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 50.7 µs
     - 51.2 µs
     - 53.9 µs
   * - ss_cold
     - 55.5 µs
     - 55.0 µs
     - 55.9 µs
   * - ff_hot
     - 46.4 µs
     - 48.2 µs
     - 53.7 µs

.. list-table:: Gate of the pull-down from 250 to 300 µs (row own_startup_pulldown: at most 20 mV)
   :header-rows: 1

   * - corner
     - −40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 0.005 mV
     - 0.10 mV
     - 0.069 mV
   * - ss_cold
     - 0.002 mV
     - 0.003 mV
     - 0.019 mV
   * - ff_hot
     - 0.019 mV
     - 0.006 mV
     - 0.27 mV

.. list-table:: I_bias at 200 µs against its DC value, gate line at 0 V (row own_startup_high: within ±1 %)
   :header-rows: 1

   * - corner
     - −40 °C
     - 27 °C
     - 125 °C
   * - tt
     - +0.0018 %
     - −0.0008 %
     - +0.0009 %
   * - ss_cold
     - −0.0032 %
     - −0.0012 %
     - −0.0004 %
   * - ff_hot
     - +0.0007 %
     - +0.0004 %
     - +0.0003 %

In the whole block the gate line also carries the PTAT and trim sources. They add
2,106 µm² of gate area to the loop's own 2,052 µm² (the bias cell and the opamp's tail and
bias copies), and the block takes about twice as long as the loop alone to start. The benches
``startup_afe`` and ``startup_high_afe`` keep the earlier decks on ``tsense_afe`` under
their own rows, because the rule of S1 in the design review asks for the start-up of the
loop and of the whole block. ``tsense_afe`` has no layout, so they run on its schematic.
There, at trim code 0, VBE settles within VT·ln 1.01 by 88.0 to 108.8 µs from VGP at
VDD, and I_bias is within 0.06 % at 200 µs from VGP at 0 V, at every corner and at −40, 27
and 125 °C (the same run). At a trimmed code VBE settles later, because the trim DAC's gate
line VGT is pulled down from VDD by its reference current alone. At code 26 it fails the
200 µs of own_startup_afe at tt, ss_cold and ff_hot (the ``startup_afe`` deck with code 26 on
its TRIM pins, on the design before the 8/8 µm opamp cascodes; the same runs on c2edff9 did
not end within sign-off's 30 minutes). A run of ``startup_afe`` took up to
11 minutes of a core at ff_hot and 125 °C.

Sign-off simulates the loop on its capacitance-only netlist. On its rc netlist a start-up
run took 881 s at tt and 125 °C and did not end in 18 minutes at ff_hot and 125 °C, where
the capacitance-only netlist takes 73 s (``signoff/pending``, ``tool:bias_rc_netlist``).
``make bias-rc`` runs the opamp bench once on the rc netlist in its place.

Loop gain and phase margin
--------------------------

The ``loop`` bench cuts the loop at the gate line, between the opamp's two output
devices and every gate on VGP, and takes the return ratio T by Tian's method: a series
voltage injection and a shunt current injection at the cut, in two AC runs about the
closed loop's operating point. Row own_loop_phase_margin reads the phase margin at the
first unity crossing of T, at least 45°. On the extracted loop (``signoff run
signoff/tsense.toml`` on the tree of f06dbe9):

.. list-table:: Phase margin of the loop cut at the gate line (row own_loop_phase_margin: at least 45°)
   :header-rows: 1

   * - corner
     - −40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 73.0°
     - 72.6°
     - 72.9°
   * - ss_cold
     - 73.8°
     - 73.8°
     - 74.0°
   * - ff_hot
     - 71.7°
     - 71.2°
     - 73.0°

.. list-table:: Unity-gain frequency of T
   :header-rows: 1

   * - corner
     - −40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 13.7 kHz
     - 14.7 kHz
     - 15.7 kHz
   * - ss_cold
     - 12.3 kHz
     - 13.4 kHz
     - 14.5 kHz
   * - ff_hot
     - 15.5 kHz
     - 16.3 kHz
     - 16.6 kHz

The DC loop gain is 73.8 dB (ff_hot, 125 °C) to 77.6 dB (ss_cold, 125 °C). The least
margin is 71.2° at ff_hot and 27 °C.

The loop is an integrator on the gate line, T = gm_pair·k/(s·C). ``loop.hand_unity`` takes
gm of the pair in weak inversion (5.95 µS), the feedback k = gm_unit·R_bias·β/(β + 1) with
the mirror units in strong inversion (0.295), and the loop's own share of the gate line
(14.96 pF), and gives 18.65 kHz at tt and 27 °C. The schematic reads 15.26 kHz (ratio
1.22, ``signoff sim signoff/tsense.toml loop --schematic`` on the tree of c2edff9) and the
extracted loop 14.72 kHz. ``tests/test_loop.py`` holds the schematic's figure
within a factor of 1.5 of the hand figure. The sizing's ``[compensation]`` figure is 118 kHz
for the whole block's gate line, 7.8 times the simulated one, because it takes the mirror
units in weak inversion (gm·R_bias = ln m / n = 1.07 against 0.25) and the gate at a
quarter of the oxide capacitance. That comparison stays in the tests as an expected failure.
With the PTAT and trim sources on the line, the whole block's unity is lower and its margin
higher than the loop's alone.

The same bench sweeps the cut gate line from 0 V to VDD in 10 mV steps, with the opamp's
output loaded by a copy of the current the line draws, and counts where the returned
voltage crosses the driven one. A crossing counts as a state with current when the drop
across R_bias beside it is over 1 % of the closed loop's. Row own_loop_crossings allows one.
Every corner and temperature has exactly one, at the operating point (0.48 to 0.63 V),
so the loop has no high-current state and no branch limits one. With the line at 0 V the
opamp returns it near VDD, and with the line at VDD the pull-down side returns it low.

Opamp gain
----------

The opamp bench runs the extracted ``tsense_opamp`` beside the extracted ``tsense_bias``,
whose operating point it takes. Its DC gain is least at ss_cold and −40 °C, 86.83 dB
against the 80 dB of row opamp_gain (``signoff run signoff/tsense.toml`` on the tree of
f06dbe9). With the kit card's resistor TC, which sign-off's models drop, it is least at
ff_hot and 125 °C, 84.66 dB, and 82.57 dB at ss with low resistors and capacitors and
125 °C (rows own_opamp_gain_tc and own_opamp_gain_cross, the loop opamp datasheet, Figures).

.. list-table:: DC gain of the opamp at the loop's operating point (row opamp_gain: at least 80 dB)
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

Supply
------

The ``bias_supply`` bench takes the supply current of ``tsense_bias`` alone from an
operating point. It has no row. The figures are on the extracted loop, from ``signoff sim
signoff/tsense.toml bias_supply --at temp=-40,27,125`` on the tree of f06dbe9.

.. list-table:: Supply current of tsense_bias
   :header-rows: 1

   * - corner
     - −40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 1.997 µA
     - 2.465 µA
     - 3.200 µA
   * - ss_cold
     - 1.708 µA
     - 2.119 µA
     - 2.749 µA
   * - ff_hot
     - 2.391 µA
     - 2.937 µA
     - 3.876 µA

The sizing's branch sum (``sizing.loop_supply_current``) is 2.45 µA at 300 K. The 1:m
sources draw 5·I_bias, the cascode-bias copy and its mirror I_bias, the opamp 6·I_bias (its
tail 2·I_bias, each load and each bias branch I_bias), and the start-up's fixed stack
50 nA. The bench gives 2.465 µA at tt and 27 °C, 0.6 % more, and
``tests/test_bias_supply.py`` holds the two within 10 % from the run's log in
``tests/cases``. The current follows I_bias, which is PTAT and inverse to R_bias, so it
is least at ss_cold (high resistors) and greatest at ff_hot (low resistors).
