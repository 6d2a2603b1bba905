#!/usr/bin/env python3
"""The trade of the binding row's random share against the area target, quoted in the
sizing document (The random share against area). It runs the sizing of `reify-trim size`
on the committed kit facts and specification once for each share and prints one line
each; nothing is written. About 40 s a share on one core."""

import sys

from reify_trim import budget, characterise, sizing
from reify_trim import kit as kits

SHARES_C = (0.62, 0.66, 0.70, 0.74, 0.78)


def main():
    kit = kits.load("sky130")
    facts = characterise.load("design/kit_sky130.toml")
    spec = sizing.load_spec("signoff/tsense.limits.toml")
    kept = budget.ALLOCATIONS["binding"]["random"]
    print("random share C | PNP units a side | gate-line unit | total at -40 C | beta C | area target um2")
    try:
        for share in SHARES_C:
            budget.ALLOCATIONS["binding"]["random"] = share
            try:
                tables = sizing.size(facts, spec, kit, "binding")
            except sizing.SizingError as error:
                print(f"{share:.2f} | not sized: {str(error)[:120]}")
                continue
            table, predicted = tables["budget"], tables["predicted"]
            held = not any("no pair holds" in step for step in tables["traded"]["steps"])
            print(f"{share:.2f} | {table['ptat_units']} | {table['ratio_source']} | "
                  f"{max(predicted['total_c']):.3f} | {max(predicted['beta_c']):.3f} | "
                  f"{predicted['area_um2']:.0f}" + ("" if held else " (no pair holds the row)"))
    finally:
        budget.ALLOCATIONS["binding"]["random"] = kept
    return 0


if __name__ == "__main__":
    sys.exit(main())
