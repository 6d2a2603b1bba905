PNP array
=========

``tsense_pnp_array`` holds every PNP of the front-end in one common-centroid array:
the two sides of the PTAT pair, the sensing PNP that gives VBE, and the dummy PNP
that takes the trim current steered away from it. Every device is the kit's
``pnp_05v5_W3p40L3p40`` with its base and collector on VSS, so the only signals are
the emitters.

Placement
---------

The sensing PNP sits at the centre of a 3 × 9 core. Every other core site is paired
with its mirror image through the centre, and each PTAT side takes whole pairs, so
both sides have their centroid exactly on the sensing PNP. A linear gradient across
the array then cancels in ΔVBE and leaves VBE at the array's mean. The steering
dummy takes the site left of the centre and a plain dummy the one on its right. A
ring of dummies surrounds the core, so every active unit sees the same neighbours.

With 12 units a side (``H`` carries r·I_P on VPH, ``L`` carries I_P on VPL, ``S`` is
the sensing PNP, ``D`` the steering dummy and ``X`` a dummy), the plan is::

    X X X X X X X X X X X
    X H L H L H L H L H X
    X L H L D S X L H L X
    X H L H L H L H L H X
    X X X X X X X X X X X

The unit count a side is a parameter (``reify-trim layout --ptat-units``) and must be
even, because each side takes whole pairs.

Unit
----

Each unit is drawn by ``reify_trim.layout.pnp`` from the rules in the kit module.

.. list-table::
   :header-rows: 1

   * - from the centre outwards
     - width (µm)
   * - emitter, p+ diffusion with 9 × 9 contacts
     - 3.40 square
   * - gap to the base ring
     - 0.40
   * - n-tap base ring, one contact wide
     - 0.41
   * - n-well beyond the base ring
     - 0.25
   * - gap to the collector ring
     - 0.30
   * - p-tap collector ring, one contact wide
     - 0.41
   * - half the gap to the next unit
     - 0.15

The pitch is therefore 3.40 + 2 × 1.92 = 7.24 µm. Magic extracts the device as
``sky130_fd_pr__pnp_05v5_W3p40L3p40`` only from an emitter of exactly 3.40 × 3.40 µm
in n-well under the PNP marker, so the emitter size is fixed.

The collector rings of neighbouring units stay 0.30 µm apart and never merge. Only
the guard ring therefore closes around the whole array, and our guard-ring check can
tell a missing guard ring from the collector rings. The p-implant is drawn across
those gaps, because two implant edges 0.05 µm apart would break the implant spacing
rule.

Base and collector share one met1 annulus, and the annuli of neighbouring units and
the guard ring are joined by 1 µm straps. A solid met1 plate would be wider than
3 µm next to each dummy, and Magic's wide-metal halo rule (met1.3a) then marks the
corners of the neighbouring emitter openings. A dummy's emitter is strapped to its
base on met1.

Routing and ports
-----------------

Emitters are picked up by via1 onto met2 tracks that run along each core row, one
track for each net present in that row (up to four in the centre row). The tracks
leave the guard ring on met2. VPH and VPL tracks are joined by met1 trunks outside
the ring, VPH on the left and VPL on the right. VBE leaves on the left and VBD on the
right as met2 ports.

.. list-table::
   :header-rows: 1

   * - port
     - metal
     - where
   * - VSS
     - met1
     - left side of the guard ring
   * - VPH
     - met1
     - left trunk
   * - VPL
     - met1
     - right trunk
   * - VBE
     - met2
     - left end of the centre row's VBE track
   * - VBD
     - met2
     - right end of the centre row's VBD track

Guard ring
----------

A p-tap ring one contact wide, 0.30 µm outside the outer collector rings, carries
contacts every 0.51 µm and a met1 strap over its whole length, and is tied to VSS.
``reify-trim check-guard-ring`` fails unless such a ring encloses every PNP of the
cell in one hole, with licon and mcon within 2 µm of every point of its tap, and its
met1 on the net labelled VSS.

Results
-------

The figures below come from the clean-clone run of ``.ci/run`` on 2026-12-23 that
added this page (``signoff run signoff/tsense.toml``, last line SIGNOFF OPEN).

.. list-table::
   :header-rows: 1

   * - item
     - result
   * - DRC (the kit's KLayout deck and Magic's full rules)
     - no marker
   * - LVS
     - 55 devices and 5 ports match
   * - area
     - 3,199 µm² (84.5 × 37.9 µm)
   * - wiring capacitance, extracted
     - 93 fF
   * - guard-ring check
     - pass

The row ``own_pnp_dvbe`` feeds 100 nA into VPL and 800 nA into VPH of the extracted
array at 27 °C and compares ΔVBE with VT·ln 8 (53.78 mV at 300.15 K).

.. list-table::
   :header-rows: 1

   * - corner
     - ΔVBE above VT·ln 8
   * - tt
     - 1.65 %
   * - ss_cold (res and cap high)
     - 1.75 %
   * - ff_hot (res and cap low)
     - 1.54 %

The row's limit is 1 %, so it is unmet and stays on the pending list. The excess is
the kit device's, not the layout's: the extracted netlist adds capacitance only, and
at tt it gives the same 54.672 mV as the schematic. Two effects add up.

* The model's emission coefficient is slightly above 1. Between 7.6 nA and 61.8 nA of
  collector current a unit's VBE rises by 1.0080 × VT·ln of the current ratio.
* β rises with current, from 10.15 at 8.3 nA a unit to 12.61 at 66.7 nA a unit.
  The bench feeds the emitters, so the collector currents stand in the ratio
  8 × (12.61/13.61)/(10.15/11.15) = 8.14, not 8.

As a second computation, 1.0080 × 25.865 mV × ln 8.142 = 54.67 mV, against 54.672 mV
simulated. These single-unit figures come from ngspice operating points of one
``pnp_05v5_W3p40L3p40`` at tt and 27 °C with the emitter current swept.

Three attempts are recorded for the row (``doc/attempts``, written by
``doc/attempts/pnp_dvbe.py``). Twelve units a side as drawn give 1.65 %. One unit a
side, at a unit current near the least error of a sweep from 8 nA to 8 µA, gives
1.19 %. The smaller ``pnp_05v5_W0p68L0p68`` gives 4.05 %. No unit count or emitter
size reaches 1 % at the row's currents, so the row is recorded as out of reach. The
reading constants A and B, fitted on the nominal circuit, absorb this gain error in
the finished sensor.

Not done yet
------------

* Mismatch of the pair (σ of ΔVBE with the kit's IS and BF mismatch) is not
  characterised. That comes with the kit characterisation.
* The cell is not yet placed in ``tsense_afe``.
