"""reify-trim: sizing, schematics and layout of tsense_afe."""

import argparse
import os
import sys

from reify_trim import kit as kits


def _layout(args):
    from reify_trim import sizing
    from reify_trim.circuit import CircuitError
    from reify_trim.layout import bias, opamp, pnp_array
    from reify_trim.layout.floor import FloorError
    from reify_trim.layout.mos import LayoutError

    kit = kits.load(args.kit)
    os.makedirs(args.out, exist_ok=True)
    path = os.path.join(args.out, f"{pnp_array.CELL}.gds")
    pnp_array.write(kit, path, side_units=_ptat_units(args))
    print(path)
    if args.ptat_units is not None:
        return 0

    for module in (opamp, bias):
        path = os.path.join(args.out, f"{module.CELL}.gds")
        try:
            module.write(kit, sizing.load(args.design), path)
        except (CircuitError, FloorError, LayoutError, ValueError) as error:
            print(f"error: {module.CELL} cannot be drawn from {args.design}: {error}", file=sys.stderr)
            return 1
        print(path)
    return 0


def _ptat_units(args):
    from reify_trim import sizing

    if args.ptat_units is not None:
        return args.ptat_units
    return int(sizing.load(args.design)["ptat"]["pnp_units"])


def _schematic(args):
    from reify_trim import cells, schematic, sizing

    kit = kits.load(args.kit)
    units = _ptat_units(args)
    paths = schematic.write_all(kit, args.out, side_units=units)
    if args.ptat_units is None:
        design = sizing.load(args.design)
        command = f"reify-trim --kit {kit.NAME} schematic --design {args.design}"
        paths += schematic.write_cells(kit, cells.build(design), args.out, command)
    for path in paths:
        print(path)
    return 0


def _size(args):
    from reify_trim import characterise, sizing

    kit = kits.load(args.kit)
    facts = characterise.load(args.facts)
    spec = sizing.load_spec(args.spec)
    rows = ["binding", "stretch"] if args.row == "both" else [args.row]
    for row in rows:
        out = args.out if row == "binding" else args.stretch_out
        try:
            tables = sizing.size(facts, spec, kit, row)
        except sizing.SizingError as error:
            print(f"reify-trim size: {row} row: {error}", file=sys.stderr)
            return 1
        sizing.write(tables, out, sizing.command_line(out, row, args.facts, args.spec))
        print(out)
        print(sizing.summary(tables))
    return 0


def _reading(args):
    import concurrent.futures

    from reify_trim import reading_sim, sizing

    kit = kits.load(args.kit)
    design = sizing.load(args.design)
    # both model sets at once, one ngspice process each
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(kit.MODEL_SETS)) as pool:
        futures = {models: pool.submit(reading_sim.constants, kit, design, args.netlists,
                                       os.path.join(args.build, models), models) for models in kit.MODEL_SETS}
    try:
        fitted = {models: future.result() for models, future in futures.items()}
    except reading_sim.SimulationFailed as error:
        print(f"reify-trim reading: {error}", file=sys.stderr)
        return 1
    sizing.update_reading(args.design, fitted["signoff"], silicon=fitted["tc_aware"])
    print(args.design)
    print("[reading] " + reading_sim.summary(fitted["signoff"]))
    print("[reading_silicon] " + reading_sim.summary(fitted["tc_aware"]))
    return 0


def _budget(args):
    from reify_trim import budget, characterise

    kit = kits.load(args.kit)
    facts = characterise.load(args.facts)
    if args.thesis:
        print(budget.thesis_report())
        print()
    rows = ["binding", "stretch"] if args.row == "both" else [args.row]
    over = False
    for index, row in enumerate(rows):
        if index:
            print()
        tc = kit.RES_TC
        design, allocation = budget.Design(trim_temp_c=args.trim_temp, res_tc1=tc["tc1"], res_tc2=tc["tc2"],
                                           res_tc1_spread=tc["tc1_spread"]), None
        if args.design:
            from reify_trim import sizing

            path = args.design if row == "binding" else args.stretch_design
            design, allocation = sizing.budget_design(sizing.load(path))
            if args.trim_temp is not None:
                design.trim_temp_c = args.trim_temp
        result = budget.evaluate(facts, design, row=row, allocation=allocation)
        print(budget.report(result))
        over = over or (row == "binding" and result["total_over"])
    if args.check and over:
        print("reify-trim budget: the binding row's predicted total is over its limit", file=sys.stderr)
        return 1
    return 0


def _trim(args):
    from reify_trim import trim

    kits.load(args.kit)
    try:
        trim.write(args.design, args.out, study=args.study)
    except trim.TrimError as error:
        print(f"reify-trim trim: {error}", file=sys.stderr)
        return 1
    print(args.out)
    return 0


def _trim_study(args):
    from reify_trim import characterise, trim_study

    kits.load(args.kit)
    try:
        result = trim_study.summarise(args.folder)
        facts = characterise.load(args.facts)
        predictions = {method: trim_study.predicted(facts, args.design, method) for method in trim_study.METHODS}
    except (trim_study.StudyError, ValueError) as error:
        print(f"reify-trim trim-study: {error}", file=sys.stderr)
        return 1
    print(trim_study.report(result))
    print()
    print("3-sigma error from mismatch, the study's samples against the budget")
    print(trim_study.comparison(result, predictions))
    return 1 if result["failed"] else 0


def _verdict(prefix, name, run, errors):
    """PASS or FAIL of an own check that returns (summary, problems), with each problem and
    any error that keeps it from running on stderr."""
    try:
        summary, problems = run()
    except errors as error:
        print(f"{prefix}: {error}", file=sys.stderr)
        print(f"FAIL {name}")
        return 1
    for problem in problems:
        print(f"{prefix}: {problem}", file=sys.stderr)
    print(f"{'FAIL' if problems else 'PASS'} {summary}")
    return 1 if problems else 0


def _check_transform(args):
    from reify_trim import transform_check

    kit = kits.load(args.kit)

    def run():
        summary, problems = transform_check.check(kit, args.design, args.netlists, args.build)
        return f"output-trim transform: {summary}", problems

    return _verdict("transform check", "output-trim transform", run, transform_check.TransformError)


def _check_corner_shift(args):
    from reify_trim import corner_check

    kit = kits.load(args.kit)

    def run():
        summary, problems = corner_check.check(kit, args.design, args.netlists, args.facts, args.limits, args.build)
        return f"corner shift: {summary}", problems

    return _verdict("corner-shift check", "corner shift", run, corner_check.CornerError)


def _check_guard_ring(args):
    from reify_trim import guard_ring

    kit = kits.load(args.kit)
    problems = guard_ring.check(args.gds, args.cell, kit)
    for problem in problems:
        print(f"guard ring: {problem}", file=sys.stderr)
    if problems:
        print(f"FAIL guard ring of {args.cell}")
        return 1
    print(f"PASS guard ring of {args.cell}")
    return 0


def _check_offset_prediction(args):
    from reify_trim import opamp_check

    return _verdict("offset prediction", "opamp offset prediction",
                    lambda: opamp_check.check_prediction(args.report, args.design), opamp_check.CheckError)


def _check_rc_loop(args):
    from reify_trim import opamp_check

    return _verdict("rc stand-in", "rc stand-in", lambda: opamp_check.check_rc(args.run_log), opamp_check.CheckError)


def _tc_study(args):
    from reify_trim import sizing, tc_study

    kit = kits.load(args.kit)
    command = (f"reify-trim tc-study --design {args.design} --netlists {args.netlists} --out {args.out}"
               + (" --res-corners" if args.res_corners else ""))
    try:
        report = tc_study.study(kit, args.design, args.netlists, args.out, command, args.res_corners)
    except (tc_study.StudyError, sizing.SizingError) as error:
        print(f"reify-trim tc-study: {error}", file=sys.stderr)
        print("FAIL resistor TC study")
        return 1
    path = os.path.join(args.out, "report.toml")
    try:
        result, problems = tc_study.check(path)
    except tc_study.CheckError as error:
        print(f"resistor TC check: {error}", file=sys.stderr)
        print("FAIL resistor TC check")
        return 1
    text = tc_study.summary(report, result, problems)
    tc_study.write_summary(args.out, text, command)
    print(path)
    print(text)
    return 1 if problems else 0


def _check_tc(args):
    from reify_trim import tc_study

    try:
        result, problems = tc_study.check(args.report)
    except tc_study.CheckError as error:
        print(f"resistor TC check: {error}", file=sys.stderr)
        print("FAIL resistor TC check")
        return 1
    for problem in problems:
        print(f"resistor TC check: {problem}", file=sys.stderr)
    print(tc_study.check_line(result, problems))
    return 1 if problems else 0


def _characterise(args):
    from reify_trim import characterise

    kit = kits.load(args.kit)
    out = args.out or f"design/kit_{kit.NAME}.toml"
    command = characterise.command_line(out, args.seed, kit.NAME)
    try:
        characterise.write(kit, out, folder=args.build, seed=args.seed, jobs=args.jobs, command=command)
    except characterise.SpiceFailed as error:
        print(f"reify-trim characterise: {error}", file=sys.stderr)
        return 1
    print(out)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="reify-trim", description=__doc__)
    parser.add_argument("--kit", default="sky130", help="process kit (default sky130)")
    commands = parser.add_subparsers(dest="command", required=True)

    layout = commands.add_parser("layout", help="draw every cell into GDS")
    layout.add_argument("--out", default="build/gds", help="output folder")
    layout.add_argument("--design", default="design/tsense.toml", help="design file of the sizing")
    layout.add_argument("--ptat-units", type=int, help="PNP units on each side, in place of the design file's")
    layout.set_defaults(run=_layout)

    schematic = commands.add_parser("schematic", help="write the xschem schematics and symbols of every cell")
    schematic.add_argument("--out", default="xschem", help="output folder")
    schematic.add_argument("--design", default="design/tsense.toml", help="design file of the sizing")
    schematic.add_argument("--ptat-units", type=int,
                           help="write the PNP array alone, with this many units a side")
    schematic.set_defaults(run=_schematic)

    size = commands.add_parser("size", help="size the block from the budget into the design files")
    size.add_argument("--facts", default="design/kit_sky130.toml", help="characterised kit facts")
    size.add_argument("--spec", default="signoff/tsense.limits.toml", help="the specification")
    size.add_argument("--row", choices=("binding", "stretch", "both"), default="both")
    size.add_argument("--out", default="design/tsense.toml", help="design file of the binding sizing")
    size.add_argument("--stretch-out", default="design/tsense_stretch.toml",
                      help="design file of the stretch sizing")
    size.set_defaults(run=_size)

    reading = commands.add_parser("reading", help="fit the reading constants on the nominal schematic, on sign-off's "
                                  "models and on the kit's TC-aware models")
    reading.add_argument("--design", default="design/tsense.toml", help="design file to update")
    reading.add_argument("--netlists", default="build/netlist", help="folder of the xschem netlists")
    reading.add_argument("--build", default="build/reading", help="folder of the ngspice runs, one for each model set")
    reading.set_defaults(run=_reading)

    budget = commands.add_parser("budget", help="print the error budget at -40, 27 and 125 C")
    budget.add_argument("--facts", default="design/kit_sky130.toml", help="characterised kit facts")
    budget.add_argument("--row", choices=("binding", "stretch", "both"), default="both")
    budget.add_argument("--thesis", action="store_true", help="also print the thesis results recomputed")
    budget.add_argument("--trim-temp", type=float, help="trim temperature in C (default: the least worst total)")
    budget.add_argument("--check", action="store_true", help="exit 1 when the binding row's total is over its limit")
    budget.add_argument("--design", help="evaluate this design file (binding row) instead of the starting values")
    budget.add_argument("--stretch-design", default="design/tsense_stretch.toml",
                        help="design file of the stretch row, with --design")
    budget.set_defaults(run=_budget)

    trim_bench = commands.add_parser("trim", help="write the two-pass trim bench from the design file")
    trim_bench.add_argument("--design", default="design/tsense.toml", help="design file with the reading constants")
    trim_bench.add_argument("--out", default="benches/trim.sp", help="deck to write")
    trim_bench.add_argument("--study", action="store_true",
                            help="the study deck: the output trim and the VBE trim on each sample")
    trim_bench.set_defaults(run=_trim)

    study = commands.add_parser("trim-study", help="output trim against VBE trim from a signoff sim of the study deck")
    study.add_argument("folder", help="the --out folder of signoff sim")
    study.add_argument("--design", default="design/tsense.toml", help="design file of the sizing")
    study.add_argument("--facts", default="design/kit_sky130.toml", help="characterised kit facts")
    study.set_defaults(run=_trim_study)

    transform = commands.add_parser("check-transform",
                                    help="the budget's output-trim transform against the schematic with r moved")
    transform.add_argument("--design", default="design/tsense.toml", help="design file with the reading constants")
    transform.add_argument("--netlists", default="build/netlist", help="folder of the xschem netlists")
    transform.add_argument("--build", default="build/transform_check", help="folder of the ngspice runs")
    transform.set_defaults(run=_check_transform)
    shift = commands.add_parser("check-corner-shift",
                                help="the budget's trimmed nominal error at ss_cold, -40 C, against the schematic")
    shift.add_argument("--design", default="design/tsense.toml", help="design file with the reading constants")
    shift.add_argument("--netlists", default="build/netlist", help="folder of the xschem netlists")
    shift.add_argument("--facts", default="design/kit_sky130.toml", help="kit facts with the corner beta shifts")
    shift.add_argument("--limits", default="signoff/tsense.limits.toml", help="limits file with the corners")
    shift.add_argument("--build", default="build/corner_check", help="folder of the ngspice runs")
    shift.set_defaults(run=_check_corner_shift)

    ring = commands.add_parser("check-guard-ring", help="check the p-tap VSS ring around the devices and the n-tap VDD rings around the PMOS")
    ring.add_argument("gds")
    ring.add_argument("cell")
    ring.set_defaults(run=_check_guard_ring)

    rc_loop = commands.add_parser("check-rc-loop",
                                  help="check one opamp-bench run on the rc netlist of tsense_bias: the gain row and "
                                       "the 20 mV output check, in place of sign-off's rc extraction of the loop")
    rc_loop.add_argument("run_log", help="run.log of the opamp bench at tt and 27 C")
    rc_loop.set_defaults(run=_check_rc_loop)

    offset = commands.add_parser("check-offset-prediction",
                                 help="compare the opamp offset sigma of a sign-off report with the sizing's")
    offset.add_argument("report", help="report.json of signoff run")
    offset.add_argument("--design", default="design/tsense.toml", help="design file of the sizing")
    offset.set_defaults(run=_check_offset_prediction)

    study = commands.add_parser("tc-study", help="output trim and trimmed error of the nominal block on sign-off's "
                                "models and on the kit's TC-aware models, with its own check")
    study.add_argument("--design", default="design/tsense.toml", help="design file with both reading sets")
    study.add_argument("--netlists", default="build/netlist", help="folder of the xschem netlists")
    study.add_argument("--out", default="build/tc_study", help="folder of the runs, the report and the summary")
    study.add_argument("--res-corners", action="store_true",
                       help="also fit tc1 and tc2 of a segment at the high and low res corners (about 40 s more)")
    study.set_defaults(run=_tc_study)

    check_tc = commands.add_parser("check-tc", help="fail unless a TC study's shift at -40 C is 0.75 to 1.5 times the hand "
                                   "figure")
    check_tc.add_argument("report", help="report.toml of reify-trim tc-study")
    check_tc.set_defaults(run=_check_tc)

    characterise = commands.add_parser("characterise", help="measure the kit facts of the error budget with ngspice")
    characterise.add_argument("--out", help="output file (default design/kit_<kit>.toml)")
    characterise.add_argument("--seed", type=int, default=1, help="base seed of the mismatch draws (default 1)")
    characterise.add_argument("--build", default="build/characterise", help="folder of the ngspice runs")
    characterise.add_argument("--jobs", type=int, default=6, help="ngspice processes at once (default 6)")
    characterise.add_argument("--kit", default=argparse.SUPPRESS, help="process kit, as before the command")
    characterise.set_defaults(run=_characterise)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (kits.UnknownKit, ValueError, OSError, KeyError) as error:
        print(f"reify-trim: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
