# reify_trim

`tsense_afe` is the analog front-end of a PNP temperature sensor on sky130A. A
beta-compensated PTAT bias loop feeds a diode-connected `pnp_05v5` through a 6-bit
binary current trim, which gives VBE, and a PNP pair biased at the current ratio r,
which gives ΔVBE. `reify_trim` is the Python tool that sizes the block from the error
budget of the thesis "Integrated temperature sensor bipolar core", writes its xschem
schematics and draws its layout with our own klayout.db primitives.

The specification is `signoff/tsense.limits.toml`. Rows not yet met, and every cell,
fault and step not yet built, are listed in `signoff/pending`.

## Cells

| cell | state | what it holds |
|---|---|---|
| `tsense_pnp_array` | drawn, DRC, LVS and extraction pass | the PTAT pair (12 units a side in the sizing), the sensing PNP and its steering dummy in one common-centroid array, a ring of dummies, a p-tap guard ring on VSS |
| `tsense_opamp` | drawn, DRC, LVS and extraction pass | folded cascode with a `pfet_01v8_lvt` input pair, biased from the gate line, its dummies, n-tap rings on VDD and a p-tap guard ring on VSS |
| `tsense_bias` | drawn, DRC, LVS and extraction pass | the 1:m sources, R_bias, Q1 and Q2 in a PNP row of their own, the loop opamp, the cascode gate line and the start-up, with their dummies, an n-tap ring on VDD and one p-tap guard ring on VSS |
| `tsense_ptat` | schematic | the r + 1 sources of the PTAT pair |
| `tsense_trim` | schematic | I_0, the 6-bit DAC with its switches and inverters, and its reference |
| `tsense_afe` | schematic | the whole front-end |

Cells marked schematic are listed in `signoff/tsense.toml` with `layout = ""`, so the
benches simulate their schematics, and `signoff/pending` lists each of them as not
laid out.

Ports of `tsense_pnp_array`:

| pin | description |
|---|---|
| VSS | bases, collectors, dummies and the guard ring |
| VPH | emitters of the PTAT side that carries r·I_P |
| VPL | emitters of the PTAT side that carries I_P |
| VBE | emitter of the sensing PNP |
| VBD | emitter of the steering dummy PNP |

The array is described in the PNP array document, the opamp with its ports,
layout and figures in the loop opamp datasheet, and the bias loop with its ports,
devices, start-up and supply figures in the bias loop datasheet. The error budget and the kit
characterisation that the sizing stands on are described in the error budget document,
the sizing, its cells and their area targets in the sizing document, the two-pass
trim, the output trim against the VBE trim and the resistor TC in the trim document, the first
simulations of the schematics in the schematic checks document, and the findings of
the design review with what covers each in the design review document.

## Set-up

The machine needs ngspice, xschem, Magic, Netgen, KLayout with its Python module,
sky130A under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Then:

    make
    make test

`make` installs the package with its test extras (pytest), then writes every
schematic, netlist and layout from source into `build/`.
`make test` runs the tests, our guard-ring check on every drawn cell, prints the
error budget, checks the budget's output-trim transform against a second simulation
(`reify-trim check-transform`), checks the budget's β shift at the corners against the
nominal schematic trimmed at tt, ss_cold and ff_hot (`reify-trim check-corner-shift`),
runs the resistor TC study with its own check (`make
tc-study`, about 105 s on one core), and then runs `signoff run signoff/tsense.toml` on what was just built,
followed by `reify-trim check-offset-prediction` on the report it writes. Last,
`make bias-rc` runs the opamp bench once on the rc netlist of `tsense_bias`, which
sign-off signs off on capacitance only (`tool:bias_rc_netlist` in `signoff/pending`), and
`reify-trim check-rc-loop` holds it to the gain row and the 20 mV output check. A failed
offset or rc check fails `make test`. Only a last line of `SIGNOFF PASS` from `signoff run`
is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

The schematics in `xschem/` are written by `reify-trim schematic` and committed.
`make schematics` refreshes them, and sign-off's rebuilt check holds the committed
copies equal to the ones `make` writes.

## Tool

| command | what it does |
|---|---|
| `reify-trim size` | sizes the block from the budget, the kit facts and the specification into `design/tsense.toml` (binding rows) and `design/tsense_stretch.toml` (`make size`, about 35 s a row on one core) |
| `reify-trim trim` | writes the two-pass trim bench `benches/trim.sp` with the reading constants of `design/tsense.toml`; with `--study`, the study deck that runs the output trim and the VBE trim on each sample |
| `reify-trim trim-study FOLDER` | reads a `signoff sim` of the study deck (`make trim-study`, about 90 runs) and prints both methods at every corner and sweep temperature beside the budget's prediction |
| `reify-trim check-transform` | fails unless the budget's output-trim transform of a ratio error matches, within 10 % at −40 °C, a second simulation of the nominal schematic with r moved by 0.5 % |
| `reify-trim check-corner-shift` | fails unless the trimmed nominal error at ss_cold and −40 °C, simulated with the output trim at the trim temperature, lies within 20 % of the budget's prediction from the characterised β shift; tt and ff_hot are printed beside it |
| `reify-trim reading` | fits α, A and B and the trim target on the nominal `tsense_afe` netlist and writes them into `design/tsense.toml`, as `[reading]` on sign-off's models and as `[reading_silicon]` on the kit's TC-aware models (`make reading`, about 90 s with two ngspice processes) |
| `reify-trim tc-study` | the output trim and trimmed error of the nominal `tsense_afe` on sign-off's models with `[reading]` and on the TC-aware models with either set, the supply, an R_bias segment on both model sets and the lines of the resistor card that set its TC, into `build/tc_study`, then the check below (`make tc-study`). `--res-corners` adds tc1 and tc2 fitted at the high and low res corners |
| `reify-trim check-tc REPORT` | fails unless case b minus case a of a TC study's report at −40 °C is 0.75 to 1.5 times the hand figure of the VBE shift that the resistor TC causes after the trim |
| `reify-trim layout` | draws every drawn cell (`tsense_pnp_array`, `tsense_opamp` and `tsense_bias`) into `build/gds` |
| `reify-trim schematic` | writes the xschem schematics and symbols of every cell from `design/tsense.toml` |
| `reify-trim check-guard-ring GDS CELL` | fails unless a closed p-tap ring with contacts and met1, on VSS, encloses every device of the cell, and every PMOS sits in a closed n-tap ring on VDD |
| `reify-trim check-offset-prediction REPORT` | fails unless the opamp's Monte Carlo offset sigma in a sign-off report.json lies within a factor of 1.5 of the sizing's prediction |
| `python3 -m reify_trim.opamp_tc` | sign-off's command benches `opamp_tc` and `opamp_cross`: the opamp gain bench with the kit card's `res_xhigh_po` TC copied into the run's resistor models, and with `--res low` at low resistors and capacitors, rows `own_opamp_gain_tc`, `own_opamp_gain_cross` and `own_opamp_gain_cross_flat` |
| `reify-trim check-rc-loop RUN_LOG` | fails unless one opamp-bench run on the rc netlist of `tsense_bias` keeps the gain row (80 dB) and the 20 mV output check (`make bias-rc`) |
| `reify-trim characterise` | measures the kit facts of the budget with ngspice at −40, 27 and 125 °C into `design/kit_sky130.toml` (`make characterise`, about 6 minutes on 6 cores) |
| `reify-trim budget` | prints the error budget of the binding and stretch rows at −40, 27 and 125 °C from those facts, and with `--thesis` the thesis's results recomputed (`make budget`) |

`design/kit_sky130.toml`, `design/tsense.toml` and `design/tsense_stretch.toml` are
generated and committed. CI reads them and does not characterise or size again; the
tests hold `reify-trim size` to the committed design files. After a change to the
sizing, run `make size`, `make`, `make schematics`, `make reading` and `make benches` in
that order. `benches/trim.sp` is generated as well, and sign-off's rebuilt check holds it
equal to the one `make` writes.

Sign-off simulates with the kit's combined models, where ngspice drops the temperature
coefficient of `res_xhigh_po`, so `[reading]` is fitted on them and the signed-off figures
use it. `[reading_silicon]` is the same fit on the kit's `libs.tech/ngspice` models, which
keep the TC, and is the set for silicon before batch calibration. On those models an op of
the block at the default gmin can land in the bias loop's high-current state, so the tool
solves each point there from two ops at raised gmin extrapolated to the default, and checks
every point for regulation and for a smooth curve (see `src/reify_trim/reading_sim.py`).
`signoff/pending` carries the TC as `tool:res_xhigh_po_tc`. The opamp gain, which the TC
moves most at 125 °C, has rows of our own with it put back (`reify_trim.opamp_tc`).

Process data lives in `src/reify_trim/kit/sky130.py`. No other module names a layer,
a model file or a device model.

The opamp is drawn by `src/reify_trim/layout/opamp.py` from the placement plan
`opamp_plan` in `src/reify_trim/arrays.py`, which also puts the dummies into its
schematic, and the loop by `src/reify_trim/layout/bias.py`, which places the opamp's rows
beside its own. The MOS columns come from `src/reify_trim/layout/mos.py`, the rows, the
tracks over them, the met3 trunks and the rings from `src/reify_trim/layout/floor.py`,
the `res_xhigh_po` segments from `src/reify_trim/layout/resistor.py`, and the loop's Q1
and Q2 from `src/reify_trim/layout/pnp_pair.py`. Every drawn cell is held to 1.6 times
its device footprint by an own row.

## CI time

`.ci/run` prints the time of `make install`, `make` and `make test` together. A clean
clone of commit c2edff9 with an empty HOME, held to 2 cores with taskset, ran for about
2,860 s on 2026-12-24 and stopped in its last step, `make bias-rc`, whose failure f06dbe9
mends (see the bias loop datasheet, Floorplan). Its sign-off spec rows took 2242 s against
1904 s on 8285456. The PNP array, the loop opamp and the bias loop are drawn and every
other cell is a schematic. The benches are the opamp (the opamp and
the loop both extracted), supply, the loop's start-up from the line at VDD and at 0 V, the
whole block's start-up on its schematic, the loop's phase margin and crossing count, PNP
pair, PTAT unit current, the two-pass trim and the opamp gain with the resistor TC, and
`make bias-rc` runs the opamp bench once
on the loop's rc netlist. The whole-block start-up decks are the slowest per run (up to
11 minutes of a core at ff_hot and 125 °C), and the loop bench's sweep takes about 2
minutes of a core a point. The earlier runs are kept for comparison. The first run on the
re-sized block (0006e0b) was stopped past 60 minutes, because a start-up run at reltol 1e-5
went on for over 20 minutes, and the second (6597b72) failed after about 58 minutes on a
row not yet in the pending list.

| step | c2edff9, time on 2 cores | 8285456 | 72fb8c8 | 8f3e28d | 6041c52 |
|---|---|---|---|---|---|
| pytest | 325 s (783 tests, 1 expected failure) | 285 s (748 tests, 1 expected failure) | 302 s (657 tests) | 48 s (587 tests) | 75 s (461 tests) |
| budget, transform check, corner-shift check and TC study | not timed apart | not timed apart | not timed apart; the TC study's runs took 133 s | not timed apart | under 1 s (budget alone) |
| sign-off DRC (KLayout deck and Magic) | 9 s | 9 s | 9 s | 9 s | 13 s |
| sign-off LVS | 8 s | 3 s | 3 s | 3 s | 3 s |
| sign-off extraction | 10 s | 5 s | 8 s | 7 s | 14 s |
| sign-off spec rows | 2242 s | 1904 s | 1577 s | 974 s | 1826 s |
| whole `.ci/run` | about 2,860 s, stopped at `make bias-rc` | 2423 s | 2178 s | 1123 s | 1917 s |

Most of pytest's time goes to `tests/test_sizing.py`, which runs the whole sizing of both
rows and the refused specifications (about 35 s each on one core).

Sign-off runs its checks in parallel, so the steps add up to more than the total. The
characterisation is not part of CI. The committed `design/kit_sky130.toml` was written
with five jobs on 2026-12-24 in 509 s (its `wall_s`).

### Time per run and the projection

Each bench was timed alone with `taskset -c 6,7 signoff sim signoff/tsense.toml BENCH
--schematic -j 2` on a copy of 834a435 while other simulations shared the machine, so
the figures are core-seconds a run under that load. A DNL bench is not built yet. Its
time comes from a throwaway probe of the planned deck (VBE held by a source, the 64 codes
stepped by `.dc` of the code source at one corner and temperature, the trim bench's
solver options), which was not committed.

| bench | runs in CI | core-s a run | core-s in CI |
|---|---|---|---|
| opamp | 39 (9 corner points, 30 offset samples) | 2.2 | 86 |
| supply | 9 | 2.9 | 26 |
| startup | 9 | 24.9 | 224 |
| startup_high | 9 | 14.7 | 132 |
| pnp_dvbe | 3 | 0.9 | 3 |
| trim | 90 | 15.7 (18.1 tt, 11.2 ss_cold, 16.2 ff_hot) | 1,409 |
| today's rows on 2 cores | | | 940 s |
| dnl, planned | 270 | 46.7 (82 at −40 °C, 27 at 27 °C, 31 at 125 °C) | 12,597 |
| mis-sized LSB fault, repeats dnl | 270 | 46.7 | 12,597 |
| halved-r fault, repeats trim | 90 | 15.7 | 1,409 |
| projected spec rows on 2 cores | | | 14,242 s |

The projection is about 3.96 hours, far past the 45 minutes the plan allows, and the dnl
runs are 89 % of it. They must get cheaper before the DNL bench lands: under sign-off's
compatibility mode every `.dc` point of the code sweep falls back to gmin stepping (64 of
64), and the points at −40 °C take most of the time. Three temperatures in one run save
only the 2 s start-up a run, since the Newton iterations add up. A lower iteration limit
(itl2=50) halved the iterations of one sample but landed another on a false solution, so
it is not usable as it stands. The trim runs would have to get cheaper too if both faults
repeat them.
