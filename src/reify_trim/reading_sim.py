"""Reading constants from a nominal simulation of the tsense_afe schematic netlist."""

import math
import os
import re
import shutil
import subprocess

from reify_trim import characterise
from reify_trim.reading import FitError, fit

CELL = "tsense_afe"
SWEEP_C = (-40, 125, 5)
SUPPLY_V = 1.8
TIMEOUT_S = 300


class SimulationFailed(RuntimeError):
    pass


def code_sources(code, bits):
    if not 0 <= code < 2 ** bits:
        raise ValueError(f"trim code {code} is outside 0 to {2 ** bits - 1}")
    return [f"vtrim{bit} TRIM{bit} 0 {SUPPLY_V if code >> bit & 1 else 0:g}" for bit in range(bits)]


def deck(kit, netlist, code, bits, trim_temp_c):
    ports = ["VDD", "0", "VBE", "VPH", "VPL"] + [f"TRIM{bit}" for bit in range(bits)]
    start, stop, step = SWEEP_C
    lines = ["* nominal reading of tsense_afe at tt, no mismatch",
             kit.spice_header("tt", mismatch=False),
             f".include {os.path.abspath(netlist)}",
             f"vdd VDD 0 {SUPPLY_V:g}",
             *code_sources(code, bits),
             f"xdut {' '.join(ports)} {CELL}",
             # a hint near the operating point, which keeps the first solution clear of a
             # singular step in gmin stepping
             ".nodeset v(xdut.vgp)=0.68 v(xdut.vcp)=0.4",
             ".control",
             f"dc temp {start} {stop} {step}",
             "let count = length(v(vbe))",
             "let index = 0",
             "while index < count",
             "  echo point $&index",
             "  print v(vbe)[index] v(vph)[index] v(vpl)[index]",
             "  let index = index + 1",
             "end",
             f"set temp = {trim_temp_c:g}",
             "op",
             "print v(vbe)",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


_NUMBER = r"([-+]?\d[\d.]*(?:e[-+]?\d+)?)"


def read(text, points):
    """VBE, VPH and VPL at each sweep point, then VBE from the op; anything missing fails."""
    rows = []
    for index in range(points):
        block = re.search(rf"^point {index}\s*$(.*?)(?=^point |\Z)", text, re.M | re.S)
        if block is None:
            raise SimulationFailed(f"sweep point {index} is missing from the ngspice output")
        values = {}
        for name in ("vbe", "vph", "vpl"):
            found = re.search(rf"v\({name}\)\[index\] = {_NUMBER}", block.group(1), re.I)
            if found is None:
                raise SimulationFailed(f"v({name}) is missing at sweep point {index}")
            values[name] = float(found.group(1))
        rows.append(values)
    op = re.findall(rf"^v\(vbe\) = {_NUMBER}\s*$", text, re.M | re.I)
    if len(op) != 1:
        raise SimulationFailed(f"expected one VBE from the op at the trim temperature, found {len(op)}")
    return rows, float(op[0])


def run(kit, text, folder):
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write(characterise.spiceinit(kit))
    with open(os.path.join(folder, "deck.sp"), "w") as stream:
        stream.write(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=os.path.abspath(folder))
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise SimulationFailed("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationFailed(f"ngspice took over {TIMEOUT_S} s in {folder}") from None
    with open(os.path.join(folder, "ngspice.log"), "w") as stream:
        stream.write(done.stdout + done.stderr)
    if done.returncode != 0 or characterise._ERROR.search(done.stdout + done.stderr):
        raise SimulationFailed(f"ngspice failed in {folder}, see ngspice.log")
    return done.stdout


def constants(kit, design, netlists, folder="build/reading"):
    """alpha, A and B fitted over -40 to 125 C at the nominal code, and the trim target."""
    netlist = os.path.join(netlists, f"{CELL}.spice")
    if not os.path.isfile(netlist):
        raise SimulationFailed(f"no netlist at {netlist}: run make first")
    bits = int(design["trim"]["bits"])
    code = int(design["trim"]["nominal_code"])
    trim_temp_c = float(design["budget"]["trim_temp_c"])
    start, stop, step = SWEEP_C
    temps = list(range(start, stop + 1, step))
    output = run(kit, deck(kit, netlist, code, bits, trim_temp_c), folder)
    rows, target = read(output, len(temps))

    vbe = [row["vbe"] for row in rows]
    dvbe = [row["vph"] - row["vpl"] for row in rows]
    try:
        fitted = fit(temps, vbe, dvbe)
    except FitError as error:
        raise SimulationFailed(f"the reading fit failed: {error}") from None
    if not all(math.isfinite(value) for value in (fitted["alpha"], fitted["a"], fitted["b"], target)):
        raise SimulationFailed("the reading fit gave a value that is not finite")
    return {"alpha": fitted["alpha"], "a_k": fitted["a"], "b_c": fitted["b"], "residual_c": fitted["residual_c"],
            "trim_temp_c": trim_temp_c, "target_v": target, "code": code, "corner": "tt",
            "temp_c": temps, "vbe_v": vbe, "dvbe_v": dvbe, "error_c": fitted["errors_c"]}


def summary(constants_):
    return (f"alpha {constants_['alpha']:.4f}, A {constants_['a_k']:.2f} K, B {constants_['b_c']:.2f} C, "
            f"residual {constants_['residual_c']:.3f} C; target VBE {constants_['target_v'] * 1e3:.4f} mV at "
            f"{constants_['trim_temp_c']:g} C with code {constants_['code']}")
