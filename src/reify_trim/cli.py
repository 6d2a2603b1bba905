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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="reify-trim", description=__doc__)
    parser.add_argument("--kit", default="sky130", help="process kit (default sky130)")
    commands = parser.add_subparsers(dest="command", required=True)

    layout = commands.add_parser("layout", help="draw every cell into GDS")
    layout.add_argument("--out", default="build/gds", help="output folder")
    layout.add_argument("--ptat-units", type=int, default=12, help="PNP units on each side of the PTAT pair")
    layout.set_defaults(run=_layout)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (kits.UnknownKit, ValueError, OSError) as error:
        print(f"reify-trim: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
