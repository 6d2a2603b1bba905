"""reify-trim: sizing, schematics and layout of tsense_afe."""

import argparse
import os
import sys

from reify_trim import kit as kits


def _layout(args):
    from reify_trim.layout import pnp_array

    kit = kits.load(args.kit)
    os.makedirs(args.out, exist_ok=True)
    path = os.path.join(args.out, f"{pnp_array.CELL}.gds")
    pnp_array.write(kit, path, side_units=args.ptat_units)
    print(path)
    return 0


def _schematic(args):
    from reify_trim import schematic

    kit = kits.load(args.kit)
    for path in schematic.write_all(kit, args.out, side_units=args.ptat_units):
        print(path)
    return 0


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="reify-trim", description=__doc__)
    parser.add_argument("--kit", default="sky130", help="process kit (default sky130)")
    commands = parser.add_subparsers(dest="command", required=True)

    layout = commands.add_parser("layout", help="draw every cell into GDS")
    layout.add_argument("--out", default="build/gds", help="output folder")
    layout.add_argument("--ptat-units", type=int, default=12, help="PNP units on each side of the PTAT pair")
    layout.set_defaults(run=_layout)

    schematic = commands.add_parser("schematic", help="write the xschem schematics and symbols")
    schematic.add_argument("--out", default="xschem", help="output folder")
    schematic.add_argument("--ptat-units", type=int, default=12, help="PNP units on each side of the PTAT pair")
    schematic.set_defaults(run=_schematic)

    ring = commands.add_parser("check-guard-ring", help="check the p-tap guard ring around every PNP")
    ring.add_argument("gds")
    ring.add_argument("cell")
    ring.set_defaults(run=_check_guard_ring)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (kits.UnknownKit, ValueError, OSError) as error:
        print(f"reify-trim: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
