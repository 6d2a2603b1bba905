#!/usr/bin/env python3
"""The trade of the binding row's random share against the area target, quoted in the
sizing document (Area). It runs the sizing of `reify-trim size` on the committed kit facts
and specification once for each share and prints one line each; nothing is written. About
40 s a share on one core. With --footprint it prints instead the device footprint of each
cell of design/tsense.toml by group of devices (names with their numbers replaced by #)."""

import collections
import re
import sys

from reify_trim import budget, characterise, sizing
from reify_trim import kit as kits

SHARES_C = (0.62, 0.66, 0.70, 0.74, 0.78)


def footprint():
    from reify_trim import cells
    from reify_trim.layout.pnp import PnpUnit
    from reify_trim.layout.primitives import Canvas

    kit = kits.load("sky130")
    design = sizing.load("design/tsense.toml")
    canvas = Canvas(kit)
    pitch = PnpUnit(canvas).pitch * canvas.layout.dbu
    for name, cell in cells.build(design).items():
        if name in (cells.AFE, cells.PNP_ARRAY):
            continue
        groups = collections.defaultdict(lambda: [0, 0.0])
        for device in cell.devices:
            key = (re.sub(r"\d+", "#", device.name), device.kind, device.w, device.l)
            groups[key][0] += 1
            groups[key][1] += sizing.device_area(device, pitch)
        print(f"{name}: {sum(area for _, area in groups.values()):.0f} um2 of device footprint")
        for (group, kind, w, l), (count, area) in sorted(groups.items(), key=lambda item: -item[1][1]):
            size = f"{w:g}/{l:g}" if w and l else ""
            print(f"  {group:10s} {kind:9s} {size:12s} {count:4d} devices {area:7.0f} um2")
    return 0


def main():
    if sys.argv[1:] == ["--footprint"]:
        return footprint()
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
