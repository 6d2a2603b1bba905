"""Loop gain of the bias loop broken at its gate line, and its DC crossings.

We cut the gate line between the opamp output and everything it drives, then run ngspice
twice on the closed loop's operating point: an AC run with a series voltage and a shunt
current injected at the cut (Tian's method), and a DC sweep of the gate-line side with the
opamp output loaded by the same current. The command bench prints the figures.
"""

import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

# the operating-point recipe of the opamp and trim benches
OP_OPTIONS = "option noopiter gminfactor=3 itl1=500 itl2=500 rshunt=1e14"
# The sweep drops noopiter, because with it every one of its 1801 points went through gmin
# stepping (0.1 V of sweep took 18 s instead of 2 s at tt and 27 C). KLU factors the extracted
# loop about four times faster than ngspice's default solver.
SWEEP_OPTIONS = "option gminfactor=3 itl1=500 itl2=500 rshunt=1e14 klu"

AC_START_HZ = 1e-3
AC_STOP_HZ = 1e9
AC_POINTS_PER_DECADE = 40
# 10 mV steps, 181 points: a second state of the loop would stand far more than a step away
DC_STEP_V = 10e-3

# A crossing is a non-zero-current state when the R_bias drop on either side of it is more
# than 1 % of the closed loop's drop. With the gate line at VDD the mirrors carry only their
# leakage, at most 1.1e-4 of the op's drop over tt, ss_cold and ff_hot from -40 to 125 C,
# and the start-up pulls the returned line below the driven one whenever the current is under
# 10 to 25 % of the op's (signoff sim of 129acb0). The 1 % line sits between the two.
ZERO_CURRENT_SHARE = 0.01

RETURN_NET = "loop_return"
NGSPICE_MINUTES = 20

_TOKEN = re.compile(r"""(?:[^\s'"{}]+|'[^']*'|"[^"]*"|\{[^}]*\})+""")
_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
_ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"timestep too small|no such command|is not a valid .* line|undefined parameter|"
                    r"unable to open|too (few|many) parameters for subcircuit|iteration limit reached|"
                    r"could not find a valid modelname|unknown subckt", re.I)


class LoopError(Exception):
    pass


# netlist

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def tokens(line):
    return _TOKEN.findall(line)


def _positional(words):
    """Nodes and model of an instance line: the words before the first parameter."""
    names = []
    for word in words[1:]:
        if "=" in word:
            break
        names.append(word)
    return names[:-1], names[-1] if names else ""


def subcircuits(lines):
    """name (lower case) -> (ports, first line index, .ends index)."""
    found, open_name = {}, None
    for index, line in enumerate(lines):
        words = tokens(line)
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            if open_name is not None:
                raise LoopError(f"subcircuit {open_name} has no .ends before line {index + 1}")
            if len(words) < 2:
                raise LoopError(f"line {index + 1} is a .subckt with no name")
            ports = [word for word in words[2:] if "=" not in word]
            open_name = words[1].lower()
            found[open_name] = (ports, index, None)
        elif head == ".ends":
            if open_name is None:
                raise LoopError(f"line {index + 1} ends a subcircuit that never began")
            ports, start, _ = found[open_name]
            found[open_name] = (ports, start, index)
            open_name = None
    if open_name is not None:
        raise LoopError(f"subcircuit {open_name} has no .ends")
    return found


def _on(node, net):
    """True when node is the net or one of its extracted pieces (NET__*)."""
    node, net = node.lower(), net.lower()
    return node == net or node.startswith(net + "__")


def _base(node):
    return node.split("__")[0]


def _mos(words):
    """(kind, [d, g, s, b]) of a MOS line, else None."""
    name = words[0].lower()
    if name[0] not in "xm":
        return None
    nodes, model = _positional(words)
    kind = "n" if "nfet" in model.lower() else "p" if "pfet" in model.lower() else None
    if kind is None or len(nodes) != 4:
        return None
    return kind, nodes


def find_break(lines, cell, net):
    """The cut of the gate line: (lines to rewrite as {index: (words, positions)}, description).

    In a hierarchical netlist the cut is the OUT pin of an instance whose OUT is on the net.
    In a flat one it is the diffusion on the net of the MOS devices whose other diffusion is
    an inner net of one instance (the opamp's output pair); a device between the net and a
    port of the cell, such as the start-up pull-down, stays on the gate-line side."""
    found = subcircuits(lines)
    if cell.lower() not in found:
        raise LoopError(f"the netlist has no subcircuit {cell}")
    ports, start, end = found[cell.lower()]
    if not any(port.lower() == net.lower() for port in ports):
        raise LoopError(f"{net} is not a port of {cell}")
    port_names = {port.lower() for port in ports}

    candidates = []
    groups = {}
    for index in range(start + 1, end):
        words = tokens(lines[index])
        if not words or words[0][0] in "*.":
            continue
        nodes, model = _positional(words)
        inner = found.get(model.lower())
        if words[0][0].lower() == "x" and inner is not None:
            pins = [position for position, port in enumerate(inner[0])
                    if port.lower() == "out" and position < len(nodes) and _on(nodes[position], net)]
            if pins:
                candidates.append((f"the OUT pin of instance {words[0]} ({model})", {index: (words, [pins[0] + 1])}))
            continue
        mos = _mos(words)
        if mos is None:
            continue
        kind, (drain, _, source, _) = mos
        for near, far, position in ((drain, source, 1), (source, drain, 3)):
            if not _on(near, net) or _on(far, net):
                continue
            if _base(far).lower() in port_names:
                continue
            owner = _base(far).split("_")[0].lower() if "_" in _base(far) else _base(far).lower()
            group = groups.setdefault(owner, {"kinds": set(), "lines": {}, "names": []})
            group["kinds"].add(kind)
            group["lines"].setdefault(index, (words, []))[1].append(position)
            group["names"].append(f"{words[0]} ({far})")
    for owner, group in groups.items():
        described = f"the devices between {net} and the nets of {owner}: {', '.join(group['names'])}"
        if group["kinds"] != {"n", "p"}:
            described += ", which are not an output pair of one NMOS and one PMOS side"
        candidates.append((described, group["lines"]))

    if not candidates:
        raise LoopError(f"no break point in {cell}: no instance has its OUT pin on {net}, and no MOS device "
                        f"lies between {net} and an inner net of an instance")
    if len(candidates) > 1:
        raise LoopError(f"{len(candidates)} candidate break points on {net} in {cell}: "
                        + "; ".join(described for described, _ in candidates))
    described, rewrites = candidates[0]
    if described.endswith("one PMOS side"):
        raise LoopError(f"no recognisable break point in {cell}: {described}")
    return rewrites, described


def broken_netlist(text, cell, net):
    """The netlist with a copy of the cell, CELL_broken, whose opamp output is its last port."""
    lines = logical_lines(text)
    used = {word.lower() for line in lines for word in tokens(line)}
    if RETURN_NET in used or f"{cell}_broken".lower() in used:
        raise LoopError(f"the netlist already uses the name {RETURN_NET} or {cell}_broken")
    rewrites, described = find_break(lines, cell, net)
    ports, start, end = subcircuits(lines)[cell.lower()]
    header = tokens(lines[start])
    copy = [" ".join([header[0], f"{cell}_broken", *ports, RETURN_NET])]
    for index in range(start + 1, end):
        if index in rewrites:
            words, positions = rewrites[index]
            words = list(words)
            for position in positions:
                words[position] = RETURN_NET
            copy.append(" ".join(words))
        else:
            copy.append(lines[index])
    copy.append(lines[end])
    return "\n".join(lines + ["", f"* {cell} cut at {net}: {described}"] + copy) + "\n", ports, described


# decks

def vdd_of(header_text):
    match = re.search(r"(?im)^\.param\s+vdd\s*=\s*(\S+)\s*$", header_text)
    if match is None or not _NUMBER.fullmatch(match.group(1)):
        raise LoopError("the header sets no number .param vdd")
    return float(match.group(1))


def _instance(ports, cell, net, supply, ground):
    nodes = []
    for port in ports:
        if port.lower() == supply.lower():
            nodes.append("vdd")
        elif port.lower() == ground.lower():
            nodes.append("0")
        elif port.lower() == net.lower():
            nodes.append("gate")
        else:
            nodes.append(f"port_{port.lower()}")
    return f"xdut {' '.join(nodes)} ret {cell}_broken"


def _sense(sense):
    return f"v(xdut.{sense[0].lower()}) - v(xdut.{sense[1].lower()})"


def ac_deck(header, netlist, ports, cell, net, supply, ground, sense, table):
    return f"""* {cell} loop gain at {net}, Tian's method
.include "{header}"
.include "{netlist}"
vsupply vdd 0 {{vdd}}
{_instance(ports, cell, net, supply, ground)}
vinject gate ret dc 0 ac 1
iinject 0 gate dc 0 ac 0
.control
{OP_OPTIONS}
op
let loop_gate_v = v(gate)
let loop_return_v = v(ret)
let loop_drop_v = {_sense(sense)}
print loop_gate_v loop_return_v loop_drop_v
ac dec {AC_POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec {AC_POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}
set wr_singlescale
set wr_vecnames
wrdata {table} ac1.v(gate) ac1.v(ret) ac2.i(vinject)
.endc
.end
"""


def dc_deck(header, netlist, ports, cell, net, supply, ground, sense, table, vdd):
    # The gate-line side draws i(vdrive) from its source, and fload draws the same current
    # from the opamp output, so the output sees the load that the closed loop gives it.
    return f"""* {cell} DC crossings of the loop cut at {net}
.include "{header}"
.include "{netlist}"
vsupply vdd 0 {{vdd}}
{_instance(ports, cell, net, supply, ground)}
vdrive gate 0 dc 0
fload ret 0 vdrive -1
.control
{SWEEP_OPTIONS}
dc vdrive 0 {vdd:.6g} {DC_STEP_V:g}
let loop_drop = {_sense(sense)}
set wr_singlescale
set wr_vecnames
wrdata {table} v(ret) loop_drop
.endc
.end
"""


def run_ngspice(deck, log):
    """Run one deck in its folder with one thread. The log's errors raise LoopError."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if "SPICE_USERINIT_DIR" not in environment:
        init = deck.parent.resolve() / "spiceinit"
        init.mkdir(exist_ok=True)
        (init / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        environment["SPICE_USERINIT_DIR"] = str(init)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment, capture_output=True,
                              text=True, timeout=NGSPICE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise LoopError(f"ngspice ran past {NGSPICE_MINUTES} minutes on {deck}") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    problems = [line.strip() for line in text.splitlines() if _ERROR.search(line)]
    if problems:
        raise LoopError(f"ngspice failed on {deck.name}: {problems[0][:200]} (see {log})")
    if done.returncode != 0:
        raise LoopError(f"ngspice exited with {done.returncode} on {deck.name} (see {log})")
    return text


# printouts

def read_figures(text, names):
    """The op figures printed as 'name = number', each exactly once and finite."""
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match is None or match.group(1).lower() not in names:
            continue
        name, value = match.group(1).lower(), match.group(2)
        if name in found:
            raise LoopError(f"{name} is printed more than once")
        if not _NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            raise LoopError(f"{name} is printed as '{value}', not a finite number")
        found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise LoopError(f"the printout lacks {', '.join(missing)}, so the op did not finish")
    return found


def read_table(text, columns, rows=None):
    """Rows of a wrdata table with one scale column and the given number of value columns."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise LoopError("the table is empty")
    table = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != 1 + columns or not all(_NUMBER.fullmatch(word) for word in words):
            raise LoopError(f"line {number} of the table is not {1 + columns} numbers: '{line.strip()[:80]}'")
        values = [float(word) for word in words]
        if not all(math.isfinite(value) for value in values):
            raise LoopError(f"line {number} of the table holds a value that is not finite")
        table.append(values)
    if rows is not None and len(table) != rows:
        raise LoopError(f"the table has {len(table)} rows where the analysis asked for {rows}")
    scale = [row[0] for row in table]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise LoopError("the table's scale does not rise")
    return table


def ac_rows():
    decades = math.log10(AC_STOP_HZ / AC_START_HZ)
    return round(decades * AC_POINTS_PER_DECADE) + 1


def dc_rows(vdd):
    return round(vdd / DC_STEP_V) + 1


# return ratio

def return_ratio(voltage_gate, voltage_return, current_return):
    """Tian's T from the voltage run (v on both sides of the cut) and the current run (current
    through the series source into the return side, with 1 A injected)."""
    t_voltage = -voltage_return / voltage_gate
    t_current = current_return / (1 - current_return)
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def loop_from_table(table):
    """(frequencies, T) from a wrdata table of ac1.v(gate), ac1.v(ret), ac2.i(vinject)."""
    frequencies, gains = [], []
    for row in table:
        frequency, gate_re, gate_im, ret_re, ret_im, current_re, current_im = row
        gate, ret, current = complex(gate_re, gate_im), complex(ret_re, ret_im), complex(current_re, current_im)
        if gate == 0 or current == 1:
            raise LoopError(f"the injection vanishes at {frequency:g} Hz")
        frequencies.append(frequency)
        gains.append(return_ratio(gate, ret, current))
    return frequencies, gains


def unwrapped_phase(gains):
    phases, last = [], None
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if last is not None:
            phase += 360 * round((last - phase) / 360)
        phases.append(phase)
        last = phase
    return phases


def margins(frequencies, gains):
    """dc_gain_db, unity_hz and pm_deg at the first fall of |T| through 1."""
    if len(frequencies) < 2 or len(frequencies) != len(gains):
        raise LoopError("the loop gain has fewer than two points or unequal columns")
    magnitudes = [abs(gain) for gain in gains]
    if not magnitudes[0] > 1:
        raise LoopError(f"|T| is {magnitudes[0]:.4g} at {frequencies[0]:g} Hz, so it never falls through 1")
    phases = unwrapped_phase(gains)
    if abs(phases[0]) >= 90:
        raise LoopError(f"T has a phase of {phases[0]:.1f} degrees at {frequencies[0]:g} Hz, so the loop is not "
                        f"negative feedback there")
    for index in range(1, len(gains)):
        if magnitudes[index] <= 1:
            low, high = index - 1, index
            share = math.log(magnitudes[low]) / (math.log(magnitudes[low]) - math.log(magnitudes[high]))
            log_f = math.log10(frequencies[low]) + share * (math.log10(frequencies[high]) - math.log10(frequencies[low]))
            phase = phases[low] + share * (phases[high] - phases[low])
            return {"dc_gain_db": 20 * math.log10(magnitudes[0]), "unity_hz": 10 ** log_f, "pm_deg": 180 + phase}
    raise LoopError(f"|T| stays above 1 up to {frequencies[-1]:g} Hz")


# crossings

def crossings(returned, driven):
    """Indices k of the sign changes of returned - driven, each between points k - 1 and k.

    Below the first point the difference counts as positive and above the last as negative,
    because past either rail the opamp output can't follow the line. A state held at a rail
    then counts as a crossing at index 0 or len(driven)."""
    if len(returned) != len(driven):
        raise LoopError(f"{len(returned)} returned voltages against {len(driven)} driven ones")
    if not returned:
        raise LoopError("no points to count crossings in")
    above = [True] + [back - out > 0 for back, out in zip(returned, driven)] + [False]
    return [index - 1 for index in range(1, len(above)) if above[index] != above[index - 1]]


def crossing_figures(table, op_drop):
    """crossings, crossings_nonzero and stable_nonzero of a wrdata table of v(ret) and the
    R_bias drop over the driven gate line, and one (volts, drop share, stable) per crossing."""
    if not op_drop > 0:
        raise LoopError(f"the closed loop's R_bias drop is {op_drop:.4g} V, so the op holds no loop current")
    driven = [row[0] for row in table]
    returned = [row[1] for row in table]
    drops = [row[2] for row in table]
    found = crossings(returned, driven)
    last = len(driven) - 1
    details = []
    for index in found:
        sides = [point for point in (index - 1, index) if 0 <= point <= last]
        volts = sum(driven[point] for point in sides) / len(sides)
        share = max(drops[point] for point in sides) / op_drop
        # falling from above to below as the line rises: the loop pulls the line back
        stable = index == 0 or returned[index - 1] - driven[index - 1] > 0
        details.append((volts, share, stable))
    nonzero = [detail for detail in details if detail[1] > ZERO_CURRENT_SHARE]
    figures = {"crossings": len(found), "crossings_nonzero": len(nonzero),
               "stable_nonzero": sum(1 for detail in nonzero if detail[2])}
    return figures, details


# hand check

def hand_unity(design, facts):
    """Unity-gain frequency of the bias loop at tt and 27 C from the design file and the kit
    facts, with its parts, for the loop bench's cell alone (tsense_bias with its opamp).

    The loop is an integrator on the gate line: T = gm_pair k / (s C). A change dI of the unit
    current moves A by dI (R_bias + r_e) and B by m dI (r_e / m + R_base / (beta + 1)), and
    R_base is R_bias / m, so the feedback factor k = d(A - B) / dV_GP is gm_unit R_bias
    beta / (beta + 1). The input pair is taken in weak inversion at the sizing's slope factor.
    The mirror units run in strong inversion, so gm_unit is 2 I / V_ov, with V_ov the unit's
    VSG less the threshold where the square laws of the unit and of the 2/8 um device meet.
    The line is the bias cell's share of [compensation] gate_line_pf, at full oxide
    capacitance for the triode devices of each stack and two thirds for the saturated one."""
    from reify_trim import budget, cells, sizing

    try:
        bias, opamp = design["bias"], design["opamp"]
        sub = bias["sub"]
        unit = facts["unit_headroom"][f"unit_{round(sub['w'] * 100):03d}_{round(sub['l'])}x{sub['stack']}"]
        reference = facts["pfet_vsg"]
        vsg_unit = unit["vsg_v"][unit["corners"].index("tt")][1]
        density_unit = unit["current_a"][1] * unit["l_um"] * unit["stack"] / unit["w_um"]
        vsg_reference = reference["vsg_v"][reference["corners"].index("tt")][1]
        density_reference = reference["current_a"] * reference["l_um"] / reference["w_um"]
        line_pf = design["compensation"]["gate_line_pf"]
        beta, drop = bias["beta_27c"], bias["ibias_300k_a"] * bias["r_bias_ohm"]
        gm_pair = opamp["tail_a"] / 2 / (sizing.SLOPE_FACTOR * budget.thermal_voltage(300))
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise LoopError(f"the design file or kit facts lack what the hand figure needs: {error!r}") from None

    ratio = math.sqrt(density_unit / density_reference)
    threshold = (ratio * vsg_reference - vsg_unit) / (ratio - 1)
    overdrive = vsg_unit - threshold
    feedback = 2 * drop / overdrive * beta / (beta + 1)

    built = cells.build(design)
    own = sum(device.w * device.l for device in built[cells.BIAS].devices
              if device.kind in ("pfet", "pfet_lvt") and device.pins.get("G") == "VGP")
    own += sum(device.w * device.l for device in built[cells.OPAMP].devices
               if device.kind in ("pfet", "pfet_lvt") and device.pins.get("G") == "VB")
    share = own / sizing.gate_line_area(design)
    region = (sub["stack"] - 1 / 3) / sub["stack"]
    line_f = line_pf * 1e-12 * share * region
    return {"unity_hz": gm_pair * feedback / (2 * math.pi * line_f), "gm_pair_s": gm_pair,
            "overdrive_v": overdrive, "feedback": feedback, "line_share": share, "line_pf": line_f * 1e12}


# command

def measure(netlist_path, header_path, folder, cell="tsense_bias", net="VGP", supply="VDD", ground="VSS",
            sense=("A", "E1")):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        text = Path(netlist_path).read_text()
        header_text = Path(header_path).read_text()
    except OSError as error:
        raise LoopError(f"cannot read {error.filename}: {error.strerror}") from None
    vdd = vdd_of(header_text)
    broken, ports, described = broken_netlist(text, cell, net)
    (folder / "loop_cells.spice").write_text(broken)
    arguments = (Path(header_path).resolve(), (folder / "loop_cells.spice").resolve(), ports, cell, net, supply, ground,
                 sense)

    (folder / "loop_ac.sp").write_text(ac_deck(*arguments, "loop_ac.txt"))
    log = run_ngspice(folder / "loop_ac.sp", folder / "loop_ac.log")
    op = read_figures(log, ("loop_gate_v", "loop_return_v", "loop_drop_v"))
    try:
        table = read_table((folder / "loop_ac.txt").read_text(), 6, ac_rows())
    except OSError:
        raise LoopError(f"ngspice wrote no table {folder / 'loop_ac.txt'}") from None
    figures = margins(*loop_from_table(table))

    (folder / "loop_dc.sp").write_text(dc_deck(*arguments, "loop_dc.txt", vdd))
    run_ngspice(folder / "loop_dc.sp", folder / "loop_dc.log")
    try:
        table = read_table((folder / "loop_dc.txt").read_text(), 2, dc_rows(vdd))
    except OSError:
        raise LoopError(f"ngspice wrote no table {folder / 'loop_dc.txt'}") from None
    counted, details = crossing_figures(table, op["loop_drop_v"])
    (folder / "loop_crossings.txt").write_text("gate_v drop_share stable\n" + "".join(
        f"{volts:.4f} {share:.4g} {int(stable)}\n" for volts, share, stable in details))
    check_op(op["loop_gate_v"], details)
    figures |= counted
    figures |= {"vgp_v": op["loop_gate_v"], "drop_mv": op["loop_drop_v"] * 1e3,
                "floor_share": table[-1][2] / op["loop_drop_v"]}
    return figures, described


def check_op(gate_v, details):
    """The closed loop's op must sit on a stable crossing of the cut loop, within one step."""
    near = [volts for volts, _, stable in details if stable and abs(volts - gate_v) <= DC_STEP_V]
    if not near:
        listed = ", ".join(f"{volts:.3f}" for volts, _, _ in details) or "none"
        raise LoopError(f"the closed loop's op has the gate line at {gate_v:.4f} V, more than {DC_STEP_V * 1e3:g} mV "
                        f"from every stable crossing of the cut loop (crossings at {listed} V)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m reify_trim.loop", description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cell", default="tsense_bias")
    parser.add_argument("--net", default="VGP")
    parser.add_argument("--sense", nargs=2, default=["A", "E1"], metavar=("TOP", "BOTTOM"),
                        help="the nets across R_bias, whose drop measures the loop current")
    args = parser.parse_args(argv)
    for name in ("netlist", "header", "dir"):
        if not getattr(args, name):
            print(f"loop: no --{name} and no SIGNOFF_{name.upper()}", file=sys.stderr)
            return 2
    try:
        figures, described = measure(args.netlist, args.header, args.dir, args.cell, args.net, sense=args.sense)
    except LoopError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print(f"# cut at {described}")
    for name in ("pm_deg", "unity_hz", "dc_gain_db", "crossings", "crossings_nonzero", "stable_nonzero",
                 "vgp_v", "drop_mv", "floor_share"):
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
