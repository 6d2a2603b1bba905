"""Runs the attempts at the row own_pnp_dvbe on the kit's models and writes one record each.

    python3 doc/attempts/pnp_dvbe.py

Each record holds the deck and what ngspice printed. The row's bench feeds 100 nA and
800 nA into the two sides at 27 C, and these decks do the same with the kit's device
called directly, at tt.
"""

import os
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "src"))
from reify_trim.kit import sky130  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))

ATTEMPTS = [
    ("own_pnp_dvbe_1.txt", "12 + 12 units of pnp_05v5_W3p40L3p40, as drawn in tsense_pnp_array",
     sky130.PNP_MODEL, 12),
    ("own_pnp_dvbe_2.txt", "1 + 1 unit of pnp_05v5_W3p40L3p40, near the unit current of least error",
     sky130.PNP_MODEL, 1),
    ("own_pnp_dvbe_3.txt", "12 + 12 units of pnp_05v5_W0p68L0p68, 25 times the current density",
     sky130.PNP_SMALL_MODEL, 12),
]


def deck(title, device, units):
    lines = [f"* {title}", f".lib {sky130.model_library()} tt",
             ".options reltol=1e-5 vntol=1e-9 abstol=1e-15", ".temp 27"]
    for index in range(units):
        lines.append(f"xh{index} 0 0 vph {device}")
        lines.append(f"xl{index} 0 0 vpl {device}")
    lines += ["iph 0 vph 800n", "ipl 0 vpl 100n",
              "bvt vt 0 v = 8.617333262e-5 * (temper + 273.15)", "rvt vt 0 1e9",
              ".control", "op",
              "let dvbe_mv = (v(vph) - v(vpl)) * 1e3",
              "let ideal_mv = v(vt) * ln(8) * 1e3",
              "let dvbe_err_pct = (dvbe_mv / ideal_mv - 1) * 100",
              "print dvbe_mv ideal_mv dvbe_err_pct", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    for name, title, device, units in ATTEMPTS:
        text = deck(title, device, units)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "attempt.sp")
            with open(path, "w") as stream:
                stream.write(text)
            run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
        printed = [line for line in run.stdout.splitlines() if line.startswith(("dvbe_mv", "ideal_mv", "dvbe_err_pct"))]
        if run.returncode or len(printed) != 3:
            sys.exit(f"attempt {name} failed:\n{run.stdout}\n{run.stderr}")
        record = [f"Attempt at own_pnp_dvbe: {title}.",
                  "Written by doc/attempts/pnp_dvbe.py; do not edit.", "", "Deck:", "",
                  text.replace(sky130.pdk_root(), "$PDK_ROOT"), "ngspice printed:", ""] + printed
        with open(os.path.join(HERE, name), "w") as stream:
            stream.write("\n".join(record) + "\n")
        print(name, printed[-1])


if __name__ == "__main__":
    main()
