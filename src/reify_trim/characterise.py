"""Kit characterisation: ngspice runs that measure the kit facts the error budget reads."""

import concurrent.futures
import dataclasses
import json
import math
import os
import re
import shutil
import statistics
import subprocess
import threading
import time
import tomllib

TEMPERATURES = (-40, 27, 125)
SEED = 1
JOBS = 6
MEMORY_MB = 12000
ZERO_CELSIUS = 273.15
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
GENERATOR = "src/reify_trim/characterise.py"

# PNP conditions
PNP_CURRENT = 200e-9
SWEEP_CURRENTS = (10e-9, 20e-9, 50e-9, 100e-9, 200e-9, 500e-9, 1e-6, 2e-6)
RATIO = 8
PTAT_UNITS = 12
IBIAS_300K = 200e-9
IP_300K = 200e-9
PAIR_UNITS = (1, 4, 12)
PAIRS = 1000
NOMINAL_STEP = 5
BETA_UNITS = (1, 2, 4, 8, 12, 16, 24, 32, 40, 48)

# corner name: (fet process, res and cap corner)
PNP_CORNERS = {"tt": ("tt", "nom"), "high": ("tt", "high"), "low": ("tt", "low")}
MOS_CORNERS = ("tt", "ss", "ff")
# the PTAT pair's beta at the res corners and at the two corners of the rows
BETA_CORNERS = {"nom": ("tt", "nom"), "high": ("tt", "high"), "low": ("tt", "low"),
                "ss_cold": ("ss", "high"), "ff_hot": ("ff", "low")}
# one PNP unit's beta against its current at the corners of the rows
BETA_CURRENTS = (1e-9, 2e-9, 5e-9, 10e-9, 20e-9, 50e-9, 100e-9, 200e-9, 500e-9, 1e-6, 2e-6)
ROW_CORNERS = {"tt": ("tt", "nom"), "ss_cold": ("ss", "high"), "ff_hot": ("ff", "low")}

# MOS conditions
VDD = 1.8
DRAIN = 0.9
GROUP = 9
VSG_SIZE = (2, 8)
VSG_CURRENT = 200e-9
BINS_WIDTH = 2
BINS_LENGTHS = (18.8, 20, 20.19, 20.2, 25)
PAST_BINS = 25
NO_MODEL = "could not find a valid modelname"
LVT_SIZE = (20, 8)
LVT_CURRENT = 150e-9

# resistor conditions
RES_SIZE = (1.41, 100)
RES_VOLTAGE = 0.1


@dataclasses.dataclass(frozen=True)
class Source:
    """One PMOS current-source copy: a stack of equal devices with a common gate. The current is
    PTAT from reference_k, or fixed when reference_k is None. Each run part has its own seed."""

    w: float
    l: float
    stack: int
    current: float
    reference_k: float | None
    groups: int = 200
    parts: int = 1

    def current_at(self, celsius):
        if self.reference_k is None:
            return self.current
        return self.current * (celsius + ZERO_CELSIUS) / self.reference_k


SOURCES = {
    # ngspice's set-up time grows faster than the device count, so the stacks run in two parts
    "r_unit": Source(11.7, 18.8, 5, 100e-9, 300.0, groups=100, parts=2),
    "r_single": Source(11.7, 18.8, 1, 100e-9, 300.0),
    "r_55_20": Source(55, 20, 1, 100e-9, 300.0),
    "trim_1_10": Source(1, 10, 1, 2.2e-9, 233.15),
    "trim_2_20": Source(2, 20, 1, 2.2e-9, 233.15),
    "trim_8_20": Source(8, 20, 1, 2.2e-9, 233.15),
    "trim_8_20_x10": Source(8, 20, 1, 22e-9, 233.15),
    "trim_8_20_x100": Source(8, 20, 1, 220e-9, 233.15),
    "mirror_2_8": Source(2, 8, 1, 200e-9, None),
    "mirror_1_10": Source(1, 10, 1, 20e-9, None),
    # candidates for the one unit device of the gate line, at a share of I_bias
    "unit_042_16x3": Source(0.42, 16, 3, 25e-9, 300.0, groups=100),
    "unit_084_16x3": Source(0.84, 16, 3, 50e-9, 300.0, groups=100),
    "unit_084_18x4": Source(0.84, 18, 4, 50e-9, 300.0, groups=100),
    "unit_100_18x3": Source(1.0, 18, 3, 50e-9, 300.0, groups=100),
    "unit_126_18x3": Source(1.26, 18, 3, 50e-9, 300.0, groups=100),
    "unit_168_16x3": Source(1.68, 16, 3, 100e-9, 300.0, groups=100),
}
UNIT_SOURCES = tuple(name for name in SOURCES if name.startswith("unit_"))
# source-drain voltages of the headroom copies; the cascodes leave the units about 0.2 V
HEADROOM_DRAINS = (0.2, 0.3, 0.9)

# Sources added after the first characterisation take their seeds after the checks, so the
# earlier tables keep the draws they were measured with.
LATER_SOURCES = ("r_single", "trim_8_20_x10", "trim_8_20_x100") + UNIT_SOURCES

# Plan figures of the architecture's kit facts
PLAN = {
    "pnp_vbe_v": (0.771, 0.637, 0.429),
    "pnp_beta": (8.5, 13.5, 22.9),
    "pnp_res_corner_high_v": 3.8e-3,
    "pnp_res_corner_low_v": -4.4e-3,
    "pnp_pair_1_27c_v": 85e-6,
    "pnp_pair_4_v": (59e-6, 50e-6, 94e-6),
    "pnp_pair_12_v": (34e-6, 27e-6, 51e-6),
    "pnp_beta_term_m40_v": 0.94e-3,
    "pnp_beta_shift_high_m40_v": 0.17e-3,
    "pnp_beta_shift_low_m40_v": -0.17e-3,
    "r_unit_ratio_pct": (0.26, 0.20, 0.16),
    "r_55_20_ratio_pct": (0.44, 0.35, 0.29),
    "trim_ss_m40_pct": {"trim_1_10": 4.1, "trim_2_20": 2.0, "trim_8_20": 1.0},
    "mirror_pct": {"mirror_2_8": 2.3, "mirror_1_10": 3.8},
    "pfet_vsg_ss_m40_v": 1.25,
    "pfet_vsg_ff_125_v": 0.99,
    "res_spread_pct": 15.0,
    "res_pair_pct": 0.64,
    "start_s": 3.2,
    "op_s": 0.36,
    "dc_point_s": (0.02, 0.03),
}


class SpiceFailed(RuntimeError):
    pass


# runs

@dataclasses.dataclass
class Point:
    """An op at one temperature, with the control line k set to scale."""

    tag: str
    temp: float
    scale: float
    probes: list


@dataclasses.dataclass
class Sweep:
    tag: str
    temp: float | None
    analysis: str
    probes: list
    rows: int


@dataclasses.dataclass
class Run:
    name: str
    netlist: list
    points: list = dataclasses.field(default_factory=list)
    sweeps: list = dataclasses.field(default_factory=list)
    process: str = "tt"
    res: str = "nom"
    mismatch: bool = False
    seed: int = SEED
    klu: bool = True
    may_fail_with: str | None = None
    mos: int = 0
    bjt: int = 0

    def memory_mb(self):
        # Every MOS instance carries its own copy of the model bins, near 0.85 MB.
        return 100 + 0.9 * self.mos + 0.02 * self.bjt


BEGIN = "@@begin"
END = "@@end"


def deck(kit, run):
    lines = [f"* {run.name}", kit.spice_header(run.process, run.res, run.res, run.mismatch, run.seed).rstrip("\n")]
    # Sparse 1.3 spends half a minute ordering the matrix of a few thousand MOS, and KLU a fraction
    # of a second, with the same results to ten digits. Sign-off runs with the default.
    if run.klu:
        lines.append(".options klu")

    # k carries the current scale of the op, so every G source follows it
    lines.append("vk k 0 1")
    lines += run.netlist

    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for point in run.points:
        lines += [f"option temp={point.temp:g}", f"alter vk = {point.scale:.12g}", "op", f"echo {BEGIN} {point.tag}"]
        lines += [f"print {' '.join(point.probes[start:start + 20])}" for start in range(0, len(point.probes), 20)]
        lines.append(f"echo {END} {point.tag}")
    for sweep in run.sweeps:
        if sweep.temp is not None:
            lines.append(f"option temp={sweep.temp:g}")
        lines += [sweep.analysis, f"wrdata {sweep.tag}.txt {' '.join(sweep.probes)}"]
    if not run.points and not run.sweeps:
        # a batch run with no analysis ends in an error unless it quits first
        lines.append("quit")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ptat(celsius, reference_k=300.0):
    return (celsius + ZERO_CELSIUS) / reference_k


def temperature_points(probes, reference_k=None, temperatures=TEMPERATURES):
    return [Point(f"t{temp}", temp, 1.0 if reference_k is None else ptat(temp, reference_k), list(probes))
            for temp in temperatures]


def pnp_run(kit, corner):
    """One PNP fed at the emitter for the op points, and a second one on a stepped current for the sweep."""
    steps = ", ".join(f"{index}, {current:g}" for index, current in enumerate(SWEEP_CURRENTS))
    netlist = [
        f"g1 0 e k 0 {PNP_CURRENT:g}",
        "vc c 0 0",
        "vb b 0 0",
        kit.pnp_instance("q", "c", "b", "e"),
        "vstep step 0 0",
        f"bstep 0 es i = pwl(v(step), {steps})",
        "vcs cs 0 0",
        "vbs bs 0 0",
        kit.pnp_instance("qs", "cs", "bs", "es"),
    ]
    process, res = PNP_CORNERS[corner]
    run = Run(f"pnp_{corner}", netlist, temperature_points(["v(e)", "i(vc)", "i(vb)"]), process=process, res=res, bjt=2)
    if corner == "tt":
        run.sweeps = [Sweep(f"sweep{temp}", temp, f"dc vstep 0 {len(SWEEP_CURRENTS) - 1} 1",
                            ["v(es)", "i(vcs)", "i(vbs)"], len(SWEEP_CURRENTS)) for temp in TEMPERATURES]
    return run


def nominal_temperatures():
    return list(range(TEMPERATURES[0], TEMPERATURES[-1] + 1, NOMINAL_STEP))


def nominal_run(kit):
    netlist = []
    for node, current, units in (("s", IBIAS_300K, 1), ("l", IP_300K, PTAT_UNITS), ("h", RATIO * IP_300K, PTAT_UNITS)):
        netlist += [f"b{node} 0 {node}a i = {current:g}*(temper+{ZERO_CELSIUS})/300", f"vm{node} {node}a {node} 0"]
        netlist += [kit.pnp_instance(f"q{node}{unit}", "0", "0", node) for unit in range(units)]
    temperatures = nominal_temperatures()
    analysis = f"dc temp {temperatures[0]} {temperatures[-1]} {NOMINAL_STEP}"
    probes = ["v(s)", "v(l)", "v(h)", "i(vms)", "i(vml)", "i(vmh)"]
    return Run("nominal_tt", netlist, sweeps=[Sweep("temperature", None, analysis, probes, len(temperatures))],
               bjt=1 + 2 * PTAT_UNITS)


def pnp_pair_run(kit, units, corner, seed, pairs=PAIRS):
    netlist = []
    for pair in range(pairs):
        netlist += [f"gl{pair} 0 l{pair} k 0 {IP_300K:g}", f"gh{pair} 0 h{pair} k 0 {RATIO * IP_300K:g}"]
        for unit in range(units):
            netlist.append(kit.pnp_instance(f"ql{pair}_{unit}", "0", "0", f"l{pair}"))
            netlist.append(kit.pnp_instance(f"qh{pair}_{unit}", "0", "0", f"h{pair}"))
    probes = [f"v({side}{pair})" for pair in range(pairs) for side in "lh"]
    process, res = PNP_CORNERS[corner]
    return Run(f"pnp_pair_{units}_{corner}", netlist, temperature_points(probes, 300.0), process=process, res=res,
               mismatch=True, seed=seed, bjt=2 * units * pairs)


def beta_corners():
    return list(BETA_CORNERS)


def pnp_beta_run(kit, process, res, scale, corner=None):
    """Nominal PTAT pairs of every BETA_UNITS count, fed at scale times I_P and r I_P. The collectors
    and the bases of each side meet in a 0 V source of their own."""
    netlist = []
    for units in BETA_UNITS:
        for side, current in (("l", IP_300K), ("h", RATIO * IP_300K)):
            node = f"{side}{units}"
            netlist += [f"bf{node} 0 e{node} i = {current * scale:.12g}*(temper+{ZERO_CELSIUS})/300",
                        f"vc{node} c{node} 0 0", f"vb{node} b{node} 0 0"]
            netlist += [kit.pnp_instance(f"q{node}_{unit}", f"c{node}", f"b{node}", f"e{node}")
                        for unit in range(units)]
    temperatures = nominal_temperatures()
    analysis = f"dc temp {temperatures[0]} {temperatures[-1]} {NOMINAL_STEP}"
    probes = [probe for units in BETA_UNITS for side in "lh" for probe in beta_probes(side, units)]
    return Run(f"pnp_beta_{corner or res}", netlist,
               sweeps=[Sweep("temperature", None, analysis, probes, len(temperatures))],
               process=process, res=res, bjt=2 * sum(BETA_UNITS))


def beta_probes(side, units):
    """Emitter voltage, collector current and base current of one side."""
    node = f"{side}{units}"
    return [f"v(e{node})", f"i(vc{node})", f"i(vb{node})"]


def feed_scales(res):
    """I_P follows 1/R_bias, so each res corner feeds the pairs 1/(1 + spread) of the nominal current,
    and a corner of the rows takes the scale of its res corner."""
    scales = {"nom": 1.0, "high": 1 / (1 + res["spread_high_pct"] / 100), "low": 1 / (1 + res["spread_low_pct"] / 100)}
    return {corner: scales[res_corner] for corner, (_, res_corner) in BETA_CORNERS.items()}


def beta_runs(kit, scales):
    return [pnp_beta_run(kit, process, res, scales[corner], corner) for corner, (process, res) in BETA_CORNERS.items()]


def beta_current_run(kit, corner):
    """One PNP unit on a stepped emitter current at every temperature, at a corner of the rows."""
    steps = ", ".join(f"{index}, {current:g}" for index, current in enumerate(BETA_CURRENTS))
    netlist = ["vstep step 0 0", f"bstep 0 es i = pwl(v(step), {steps})", "vcs cs 0 0", "vbs bs 0 0",
               kit.pnp_instance("qs", "cs", "bs", "es")]
    process, res = ROW_CORNERS[corner]
    sweeps = [Sweep(f"sweep{temp}", temp, f"dc vstep 0 {len(BETA_CURRENTS) - 1} 1", ["v(es)", "i(vcs)", "i(vbs)"],
                    len(BETA_CURRENTS)) for temp in TEMPERATURES]
    return Run(f"pnp_current_{corner}", netlist, sweeps=sweeps, process=process, res=res, bjt=1)


def stack(kit, model, name, top, bottom, gate, bulk, w, l, devices):
    nodes = [top] + [f"n{name}_{index}" for index in range(devices - 1)] + [bottom]
    return [kit.mos_instance(f"m{name}_{index}", model, nodes[index + 1], gate, nodes[index], bulk, w, l)
            for index in range(devices)]


def source_run(kit, name, corner, seed, copies=None, part=None):
    """Copies of one source under a diode-connected reference of the same size. Each copy's drain is
    held at DRAIN by its own 0 V source, and the copies' currents are read from those."""
    source = SOURCES[name]
    label = f"pfet_{name}_{corner}" + ("" if part is None else f"_{part}")
    copies = copies or GROUP * source.groups
    netlist = [f"vdd s 0 {VDD:g}", f"vdrain dd 0 {DRAIN:g}", f"gref g 0 k 0 {source.current:g}"]
    netlist += stack(kit, kit.PFET_MODEL, "ref", "s", "g", "g", "s", source.w, source.l, source.stack)
    for copy in range(copies):
        netlist += stack(kit, kit.PFET_MODEL, f"c{copy}", "s", f"d{copy}", "g", "s", source.w, source.l, source.stack)
        netlist.append(f"vd{copy} d{copy} dd 0")
    probes = [f"i(vd{copy})" for copy in range(copies)]
    return Run(label, netlist, temperature_points(probes, source.reference_k), process=corner,
               mismatch=True, seed=seed, mos=source.stack * (copies + 1))


def source_parts(name):
    source = SOURCES[name]
    return [None] if source.parts == 1 else list(range(1, source.parts + 1))


def vsg_run(kit, corner):
    w, l = VSG_SIZE
    netlist = [f"vdd s 0 {VDD:g}", f"gref g 0 k 0 {VSG_CURRENT:g}",
               kit.mos_instance("mref", kit.PFET_MODEL, "g", "g", "s", "s", w, l)]
    return Run(f"pfet_vsg_{corner}", netlist, temperature_points(["v(g)"]), process=corner, mos=1)


def headroom_run(kit, corner):
    """Each unit candidate as a diode at its current, and copies held at each of HEADROOM_DRAINS."""
    netlist = [f"vdd s 0 {VDD:g}"]
    probes = []
    for name in UNIT_SOURCES:
        source = SOURCES[name]
        netlist.append(f"g{name} g{name} 0 k 0 {source.current:g}")
        netlist += stack(kit, kit.PFET_MODEL, f"{name}_ref", "s", f"g{name}", f"g{name}", "s",
                         source.w, source.l, source.stack)
        probes.append(f"v(g{name})")
        for index, drain in enumerate(HEADROOM_DRAINS):
            netlist += stack(kit, kit.PFET_MODEL, f"{name}_{index}", "s", f"d{name}_{index}", f"g{name}", "s",
                             source.w, source.l, source.stack)
            netlist.append(f"vd{name}_{index} d{name}_{index} 0 {VDD - drain:g}")
            probes.append(f"i(vd{name}_{index})")
    devices = sum(SOURCES[name].stack for name in UNIT_SOURCES) * (1 + len(HEADROOM_DRAINS))
    return Run(f"unit_headroom_{corner}", netlist, temperature_points(probes, 300.0), process=corner, mos=devices)


def bins_run(kit, length):
    netlist = [f"vdd s 0 {VDD:g}", f"gref g 0 k 0 {VSG_CURRENT:g}",
               kit.mos_instance("mref", kit.PFET_MODEL, "g", "g", "s", "s", BINS_WIDTH, length)]
    return Run(bins_name(length), netlist, temperature_points(["v(g)"], temperatures=(27,)),
               may_fail_with=NO_MODEL, mos=1)


def bins_name(length):
    return f"pfet_bins_{length:g}".replace(".", "p")


def res_run(kit, corner):
    w, l = RES_SIZE
    netlist = [f"va a 0 {RES_VOLTAGE:g}", kit.res_instance("r", kit.RES_MODEL, "a", "m", "0", w, l), "vm m 0 0"]
    return Run(f"res_{corner}", netlist, temperature_points(["i(vm)"]), res=corner)


def res_pair_run(kit, seed, pairs=PAIRS):
    w, l = RES_SIZE
    netlist = [f"va a 0 {RES_VOLTAGE:g}"]
    for pair in range(pairs):
        for side in "ab":
            netlist += [kit.res_instance(f"r{side}{pair}", kit.RES_MODEL, "a", f"m{side}{pair}", "0", w, l),
                        f"vm{side}{pair} m{side}{pair} 0 0"]
    probes = [f"i(vm{side}{pair})" for pair in range(pairs) for side in "ab"]
    return Run("res_pair", netlist, temperature_points(probes), mismatch=True, seed=seed)


def lvt_pair_run(kit, corner, seed, pairs=PAIRS):
    """Both sides diode-connected from one source node, bulk at the source, each fed the same current."""
    w, l = LVT_SIZE
    netlist = [f"vdd s 0 {VDD:g}"]
    for pair in range(pairs):
        for side in "ab":
            node = f"{side}{pair}"
            netlist += [f"g{node} {node} 0 k 0 {LVT_CURRENT:g}",
                        kit.mos_instance(f"m{node}", kit.PFET_LVT_MODEL, node, node, "s", "s", w, l)]
    probes = [f"v({side}{pair})" for pair in range(pairs) for side in "ab"]
    return Run(f"lvt_pair_{corner}", netlist, temperature_points(probes), process=corner, mismatch=True, seed=seed,
               mos=2 * pairs)


def check_runs(kit, seeds):
    """The same small source twice with one seed and once with another."""
    runs = []
    for name, check_seed in (("check_seed_a", seeds[0]), ("check_seed_b", seeds[0]), ("check_seed_c", seeds[1])):
        run = source_run(kit, "mirror_2_8", "tt", check_seed, copies=40)
        run.name, run.points = name, temperature_points(run.points[0].probes, temperatures=(27,))
        runs.append(run)
    return runs


# running ngspice

def spiceinit(kit):
    return "\n".join(["set num_threads=1", *kit.SPICE_INIT, "set numdgt=10"]) + "\n"


def execute(kit, run, folder):
    """Runs one deck in its own folder and returns its results."""
    where = os.path.join(folder, run.name)
    shutil.rmtree(where, ignore_errors=True)
    os.makedirs(where)
    with open(os.path.join(where, ".spiceinit"), "w") as stream:
        stream.write(spiceinit(kit))
    with open(os.path.join(where, "deck.sp"), "w") as stream:
        stream.write(deck(kit, run))

    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=os.path.abspath(where))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=where, env=environment, capture_output=True, text=True)
    with open(os.path.join(where, "ngspice.log"), "w") as stream:
        stream.write(done.stdout)
    with open(os.path.join(where, "ngspice.err"), "w") as stream:
        stream.write(done.stderr)
    return read_results(run, done.stdout, done.stderr, done.returncode, where)


class _Memory:
    """Estimated memory of the ngspice processes running, held under a limit."""

    def __init__(self, limit_mb):
        self.limit = limit_mb
        self.free = limit_mb
        self.condition = threading.Condition()

    def take(self, need):
        need = min(need, self.limit)
        with self.condition:
            self.condition.wait_for(lambda: self.free >= need)
            self.free -= need
        return need

    def give(self, amount):
        with self.condition:
            self.free += amount
            self.condition.notify_all()


def simulate(kit, runs, folder, jobs=JOBS, memory_mb=MEMORY_MB):
    """Every run, at most jobs at a time, largest first. Returns {run name: results}."""
    names = [run.name for run in runs]
    if len(set(names)) != len(names):
        raise ValueError("two runs share a name, so they would share a folder")
    memory = _Memory(memory_mb)

    def job(run):
        held = memory.take(run.memory_mb())
        try:
            return execute(kit, run, folder)
        finally:
            memory.give(held)

    order = sorted(runs, key=lambda run: (-run.memory_mb(), -run.bjt, run.name))
    executor = concurrent.futures.ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = {run.name: executor.submit(job, run) for run in order}
        for future in concurrent.futures.as_completed(futures.values()):
            future.result()
        return {name: futures[name].result() for name in names}
    finally:
        executor.shutdown(wait=True, cancel_futures=True)


# reading the printout

_VALUE = re.compile(r"(\S+) = (\S+)")
_ERROR = re.compile(r"(?i)^\s*(error|fatal)\b|\berror:|simulation\(s\) aborted|interrupted due to error|"
                    r"timestep too small|no such (command|vector)|is not a valid .* line|undefined parameter|"
                    r"unable to open|cannot open|too (few|many) parameters|could not find a valid modelname|"
                    r"singular matrix")


def read_results(run, stdout, stderr, code, where=None):
    """The values of every op point and sweep of a run, checked strictly. Anything missing or
    unreadable raises SpiceFailed naming the run."""
    lines = (stdout + "\n" + stderr).splitlines()
    problems = [line.strip() for line in lines if _ERROR.search(line)]
    if run.may_fail_with:
        found = [line.strip() for line in lines if run.may_fail_with in line]
        if found:
            return {"message": found[0]}
    if code != 0:
        detail = f" ({problems[0]})" if problems else ""
        raise SpiceFailed(f"run {run.name}: ngspice exited with code {code}{detail}")
    if problems:
        raise SpiceFailed(f"run {run.name}: ngspice reported '{problems[0]}'")

    results = read_points(run, stdout)
    for sweep in run.sweeps:
        path = os.path.join(where or ".", f"{sweep.tag}.txt")
        try:
            with open(path) as stream:
                text = stream.read()
        except OSError:
            raise SpiceFailed(f"run {run.name}: ngspice wrote no sweep file {path}") from None
        results[sweep.tag] = read_sweep(run, sweep, text)
    return results


def _number(run, text, where):
    try:
        value = float(text)
    except ValueError:
        raise SpiceFailed(f"run {run.name}: '{text}' is not a number ({where})") from None
    if not math.isfinite(value):
        raise SpiceFailed(f"run {run.name}: ngspice printed {text} ({where})")
    return value


def read_points(run, text):
    blocks = {}
    tag = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if len(words) == 2 and words[0] in (BEGIN, END):
            if words[0] == BEGIN:
                if tag is not None or words[1] in blocks:
                    raise SpiceFailed(f"run {run.name}: block {words[1]} opens twice or inside another, "
                                      f"line {number}")
                tag = words[1]
                blocks[tag] = {}
            else:
                if tag != words[1]:
                    raise SpiceFailed(f"run {run.name}: block {words[1]} closes without opening, line {number}")
                tag = None
            continue
        if tag is None or not line.strip():
            continue
        match = _VALUE.fullmatch(line.strip())
        if not match:
            raise SpiceFailed(f"run {run.name}: cannot read line {number} of the printout: {line.strip()!r}")
        name = match[1].lower()
        if name in blocks[tag]:
            raise SpiceFailed(f"run {run.name}: {name} printed twice at {tag}")
        blocks[tag][name] = _number(run, match[2], f"{name} at {tag}, line {number}")
    if tag is not None:
        raise SpiceFailed(f"run {run.name}: the printout ends inside block {tag}")

    results = {}
    for point in run.points:
        if point.tag not in blocks:
            raise SpiceFailed(f"run {run.name}: nothing was printed at {point.tag}")
        block = blocks.pop(point.tag)
        missing = [probe for probe in point.probes if probe not in block]
        extra = sorted(set(block) - set(point.probes))
        if missing:
            raise SpiceFailed(f"run {run.name}: no value of {missing[0]} at {point.tag} ({len(missing)} missing)")
        if extra:
            raise SpiceFailed(f"run {run.name}: unexpected {extra[0]} printed at {point.tag}")
        results[point.tag] = block
    if blocks:
        raise SpiceFailed(f"run {run.name}: unexpected block {next(iter(blocks))} in the printout")
    return results


def read_sweep(run, sweep, text):
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows or [name.lower() for name in rows[0][1:]] != sweep.probes:
        raise SpiceFailed(f"run {run.name}: sweep {sweep.tag} has header {rows[0] if rows else 'nothing'}, "
                          f"expected the scale and {' '.join(sweep.probes)}")
    if len(rows) - 1 != sweep.rows:
        raise SpiceFailed(f"run {run.name}: sweep {sweep.tag} has {len(rows) - 1} points, expected {sweep.rows}")
    columns = {name: [] for name in ["scale", *sweep.probes]}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(columns):
            raise SpiceFailed(f"run {run.name}: cannot read line {number} of sweep {sweep.tag}: {' '.join(row)!r}")
        for name, word in zip(columns, row):
            columns[name].append(_number(run, word, f"sweep {sweep.tag}, line {number}"))
    return columns


# statistics

def worst(sigmas):
    """(corner, sigma) of the largest sigma in {corner: sigma}; the first listed wins a tie."""
    if not sigmas:
        raise ValueError("no corners to choose the worst from")
    for corner, sigma in sigmas.items():
        if not math.isfinite(sigma):
            raise ValueError(f"sigma at corner {corner} is {sigma}")
    corner = max(sigmas, key=lambda name: sigmas[name])
    return corner, sigmas[corner]


def spread_pct(values):
    return statistics.stdev(values) / statistics.fmean(values) * 100


def ratios(currents, group=GROUP, single=GROUP - 1):
    """(sum of the other copies) / (copy number single), for each whole group in order."""
    return [(sum(currents[start:start + group]) - currents[start + single]) / currents[start + single]
            for start in range(0, len(currents) - group + 1, group)]


def lag_one(values):
    """Correlation of each sample with the next, in units of its own sigma for independent draws."""
    return statistics.correlation(values[:-1], values[1:]) * math.sqrt(len(values) - 1)


def correlations(series):
    """Pearson correlation of every pair of the series, as a square matrix."""
    return [[statistics.correlation(first, second) for second in series] for first in series]


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + ZERO_CELSIUS) / CHARGE


def by_temperature(results, probe):
    return [results[f"t{temp}"][probe] for temp in TEMPERATURES]


# tables

def pnp_tables(results):
    nominal, high, low = (results[f"pnp_{corner}"] for corner in ("tt", "high", "low"))
    for run, values in (("pnp_tt", nominal), ("pnp_high", high), ("pnp_low", low)):
        for temp in TEMPERATURES:
            point = values[f"t{temp}"]
            emitter = point["i(vc)"] + point["i(vb)"]
            if abs(emitter / PNP_CURRENT - 1) > 1e-4:
                raise SpiceFailed(f"run {run}: emitter current {emitter:g} A at {temp} C is not "
                                  f"the {PNP_CURRENT:g} A fed")

    vbe = by_temperature(nominal, "v(e)")
    pnp = {"current_a": PNP_CURRENT, "corner": "tt", "vbe_v": vbe,
           "beta": [point["i(vc)"] / point["i(vb)"] for point in (nominal[f"t{temp}"] for temp in TEMPERATURES)]}

    sweep = {"current_a": list(SWEEP_CURRENTS), "vbe_v": [], "beta": []}
    for temp in TEMPERATURES:
        columns = nominal[f"sweep{temp}"]
        for index, current in enumerate(SWEEP_CURRENTS):
            emitter = columns["i(vcs)"][index] + columns["i(vbs)"][index]
            if abs(emitter / current - 1) > 1e-4:
                raise SpiceFailed(f"run pnp_tt: sweep point {index} at {temp} C carries {emitter:g} A, "
                                  f"not {current:g} A")
        sweep["vbe_v"].append(columns["v(es)"])
        sweep["beta"].append([collector / base for collector, base in zip(columns["i(vcs)"], columns["i(vbs)"])])

    at = TEMPERATURES.index(27)
    high_shift = [value - base for value, base in zip(by_temperature(high, "v(e)"), vbe)]
    low_shift = [value - base for value, base in zip(by_temperature(low, "v(e)"), vbe)]
    corner = {"temp_c": 27, "current_a": PNP_CURRENT, "high_v": high_shift[at], "low_v": low_shift[at],
              "high_by_temp_v": high_shift, "low_by_temp_v": low_shift}
    return pnp, sweep, corner


def nominal_table(results):
    columns = results["nominal_tt"]["temperature"]
    temperatures = nominal_temperatures()
    for index, temp in enumerate(temperatures):
        if abs(columns["scale"][index] - temp) > 1e-6:
            raise SpiceFailed(f"run nominal_tt: sweep point {index} is at {columns['scale'][index]} C, not {temp} C")
        for node, current in (("s", IBIAS_300K), ("l", IP_300K), ("h", RATIO * IP_300K)):
            expected = current * ptat(temp)
            if abs(columns[f"i(vm{node})"][index] / expected - 1) > 1e-6:
                raise SpiceFailed(f"run nominal_tt: the bias of {node} at {temp} C does not follow "
                                  "the temperature sweep")
    return {"temp_c": temperatures, "vbe_v": columns["v(s)"],
            "dvbe_v": [high - low for high, low in zip(columns["v(h)"], columns["v(l)"])],
            "r": RATIO, "units": PTAT_UNITS, "ibias_300k_a": IBIAS_300K, "ip_300k_a": IP_300K}


def pnp_pair_table(results, seed, pairs=PAIRS):
    table = {"r": RATIO, "ip_300k_a": IP_300K, "units": list(PAIR_UNITS), "samples": pairs, "seed": seed,
             "corners": list(PNP_CORNERS), "sigma_v": [], "worst_corner": [], "sigma_v_tt": [], "sigma_v_by_corner": [],
             "correlation_tt": []}
    lags = []
    for units in PAIR_UNITS:
        sigmas, series = {}, {}
        for corner in PNP_CORNERS:
            values = results[f"pnp_pair_{units}_{corner}"]
            sigmas[corner], series[corner] = [], []
            for temp in TEMPERATURES:
                point = values[f"t{temp}"]
                dvbe = [point[f"v(h{pair})"] - point[f"v(l{pair})"] for pair in range(pairs)]
                sigmas[corner].append(statistics.stdev(dvbe))
                series[corner].append(dvbe)
                lags.append(lag_one(dvbe))
        picks = [worst({corner: sigmas[corner][index] for corner in PNP_CORNERS}) for index in range(len(TEMPERATURES))]
        table["sigma_v"].append([sigma for _, sigma in picks])
        table["worst_corner"].append([corner for corner, _ in picks])
        table["sigma_v_tt"].append(sigmas["tt"])
        table["sigma_v_by_corner"].append([sigmas[corner] for corner in PNP_CORNERS])
        table["correlation_tt"].append(correlations(series["tt"]))
    return table, lags


def _beta_column(run, columns, probe, points):
    if probe not in columns:
        raise SpiceFailed(f"run {run}: the sweep has no {probe}")
    if len(columns[probe]) != points:
        raise SpiceFailed(f"run {run}: {probe} has {len(columns[probe])} points, expected {points}")
    return columns[probe]


def pnp_beta_table(results, scales):
    temperatures = nominal_temperatures()
    corners = beta_corners()
    sides = {}
    for corner in corners:
        run = f"pnp_beta_{corner}"
        columns = results.get(run, {}).get("temperature")
        if columns is None:
            raise SpiceFailed(f"run {run}: no temperature sweep in the results")
        steps = _beta_column(run, columns, "scale", len(temperatures))
        for index, temp in enumerate(temperatures):
            if abs(steps[index] - temp) > 1e-6:
                raise SpiceFailed(f"run {run}: sweep point {index} is at {steps[index]} C, not {temp} C")

        for units in BETA_UNITS:
            for side, ratio in (("l", 1), ("h", RATIO)):
                emitter, collector, base = (_beta_column(run, columns, probe, len(temperatures))
                                            for probe in beta_probes(side, units))
                for index, temp in enumerate(temperatures):
                    fed = ratio * IP_300K * scales[corner] * ptat(temp)
                    carried = collector[index] + base[index]
                    if base[index] <= 0 or abs(carried / fed - 1) > 1e-4:
                        raise SpiceFailed(f"run {run}: side {side}{units} carries {carried:g} A at {temp} C, "
                                          f"not the {fed:g} A fed, or no base current")
                sides[corner, units, side] = emitter, [ic / ib for ic, ib in zip(collector, base)]

    table = {"temp_c": temperatures, "units": list(BETA_UNITS), "corners": corners,
             "feed_scale": [scales[corner] for corner in corners], "r": RATIO, "ip_300k_a": IP_300K,
             "dvbe_v": [], "beta_l": [], "beta_h": []}
    shifted = [corner for corner in corners if corner != "nom"]
    table.update({f"shift_{corner}_v": [] for corner in shifted})
    for units in BETA_UNITS:
        dvbe = {corner: [high - low for high, low in zip(sides[corner, units, "h"][0], sides[corner, units, "l"][0])]
                for corner in corners}
        table["dvbe_v"].append([dvbe[corner] for corner in corners])
        table["beta_l"].append([sides[corner, units, "l"][1] for corner in corners])
        table["beta_h"].append([sides[corner, units, "h"][1] for corner in corners])
        for corner in shifted:
            table[f"shift_{corner}_v"].append([value - nom for value, nom in zip(dvbe[corner], dvbe["nom"])])
    return table


def beta_current_table(results):
    """beta and VBE of one unit against its emitter current, at each corner of the rows."""
    table = {"current_a": list(BETA_CURRENTS), "corners": list(ROW_CORNERS), "vbe_v": [], "beta": []}
    for corner in ROW_CORNERS:
        run = f"pnp_current_{corner}"
        vbe, beta = [], []
        for temp in TEMPERATURES:
            columns = results.get(run, {}).get(f"sweep{temp}")
            if columns is None:
                raise SpiceFailed(f"run {run}: no sweep at {temp} C in the results")
            for probe in ("v(es)", "i(vcs)", "i(vbs)"):
                _beta_column(run, columns, probe, len(BETA_CURRENTS))
            for index, current in enumerate(BETA_CURRENTS):
                emitter = columns["i(vcs)"][index] + columns["i(vbs)"][index]
                if columns["i(vbs)"][index] <= 0 or abs(emitter / current - 1) > 1e-4:
                    raise SpiceFailed(f"run {run}: point {index} at {temp} C carries {emitter:g} A, not {current:g} A, "
                                      f"or no base current")
            vbe.append(columns["v(es)"])
            beta.append([collector / base for collector, base in zip(columns["i(vcs)"], columns["i(vbs)"])])
        table["vbe_v"].append(vbe)
        table["beta"].append(beta)
    return table


def source_table(kit, name, results, seeds):
    source = SOURCES[name]
    copies = GROUP * source.groups
    spreads, ratio_spreads, rotated, lags = {}, {}, {}, []
    for corner in MOS_CORNERS:
        spreads[corner], ratio_spreads[corner], rotated[corner] = [], [], []
        for temp in TEMPERATURES:
            currents, groups = [], [[] for _ in range(GROUP)]
            for part in source_parts(name):
                run = f"pfet_{name}_{corner}" + ("" if part is None else f"_{part}")
                these = [results[run][f"t{temp}"][f"i(vd{copy})"] for copy in range(copies)]
                if min(these) <= 0:
                    raise SpiceFailed(f"run {run}: a copy carries no current at {temp} C")
                # each part has its own reference draw, so copies are pooled relative to their part's mean
                middle = statistics.fmean(these)
                currents += [current / middle for current in these]
                for single in range(GROUP):
                    groups[single] += ratios(these, single=single)
                lags.append(lag_one(these))
            spreads[corner].append(spread_pct(currents))
            ratio_spreads[corner].append(spread_pct(groups[-1]))
            rotated[corner].append(math.sqrt(statistics.fmean(spread_pct(group) ** 2 for group in groups)))
    picks = [worst({corner: spreads[corner][index] for corner in MOS_CORNERS}) for index in range(len(TEMPERATURES))]
    ratio_picks = [worst({corner: ratio_spreads[corner][index] for corner in MOS_CORNERS})
                   for index in range(len(TEMPERATURES))]
    rotated_picks = [worst({corner: rotated[corner][index] for corner in MOS_CORNERS})
                     for index in range(len(TEMPERATURES))]
    table = {
        "model": kit.PFET_MODEL.split("__")[-1], "w_um": source.w, "l_um": source.l, "stack": source.stack,
        "current_a": [source.current_at(temp) for temp in TEMPERATURES],
        "samples": copies * source.parts, "seed": seeds[0], "seeds": seeds, "corners": list(MOS_CORNERS),
        "drain_v": DRAIN,
        "sigma_pct": [sigma for _, sigma in picks], "worst_corner": [corner for corner, _ in picks],
        "sigma_pct_tt": spreads["tt"],
        "sigma_ratio_pct": [sigma for _, sigma in ratio_picks],
        "ratio_worst_corner": [corner for corner, _ in ratio_picks],
        "sigma_ratio_pct_tt": ratio_spreads["tt"], "ratio_groups": source.groups * source.parts,
        "sigma_ratio_rotated_pct": Noted([sigma for _, sigma in rotated_picks],
                                         "the same groups with each copy in turn as the single one, rms, worst corner"),
        "sigma_pct_by_corner": [spreads[corner] for corner in MOS_CORNERS],
    }
    if name.startswith("trim_"):
        table["sigma_pct_ss_m40"] = spreads["ss"][TEMPERATURES.index(-40)]
    if name.startswith("mirror_"):
        table["sigma_mirror_pct_tt"] = Noted([sigma * math.sqrt(2) for sigma in spreads["tt"]],
                                             "a 1:1 mirror: copy against reference, sqrt(2) times sigma_pct_tt")
    return table, lags


def vsg_table(results):
    w, l = VSG_SIZE
    vsg = {corner: [VDD - value for value in by_temperature(results[f"pfet_vsg_{corner}"], "v(g)")]
           for corner in MOS_CORNERS}
    return {"w_um": w, "l_um": l, "current_a": VSG_CURRENT,
            "ss_m40_v": vsg["ss"][TEMPERATURES.index(-40)], "ff_125_v": vsg["ff"][TEMPERATURES.index(125)],
            "corners": list(MOS_CORNERS), "vsg_v": [vsg[corner] for corner in MOS_CORNERS]}


def headroom_table(results):
    """VSG of each unit candidate at its current, and the current of a copy at each source-drain
    voltage over the diode's, at every MOS corner and temperature."""
    tables = Tables()
    for name in UNIT_SOURCES:
        source = SOURCES[name]
        vsg, share = [], []
        for corner in MOS_CORNERS:
            run = results.get(f"unit_headroom_{corner}")
            if run is None:
                raise SpiceFailed(f"run unit_headroom_{corner}: no results")
            points = [run[f"t{temp}"] for temp in TEMPERATURES]
            vsg.append([VDD - point[f"v(g{name})"] for point in points])
            rows = []
            for temp, point in zip(TEMPERATURES, points):
                fed = source.current_at(temp)
                rows.append([point[f"i(vd{name}_{index})"] / fed for index in range(len(HEADROOM_DRAINS))])
                if min(rows[-1]) <= 0:
                    raise SpiceFailed(f"run unit_headroom_{corner}: a copy of {name} carries no current at {temp} C")
            share.append(rows)
        tables[name] = {"w_um": source.w, "l_um": source.l, "stack": source.stack,
                        "current_a": [source.current_at(temp) for temp in TEMPERATURES],
                        "corners": list(MOS_CORNERS), "drains_v": list(HEADROOM_DRAINS), "vsg_v": vsg,
                        "current_share": Noted(share, "copy current over the diode's, by corner, temperature "
                                                      "and source-drain voltage")}
    return tables


def bins_table(results):
    runs = [length for length in BINS_LENGTHS if "message" not in results[bins_name(length)]]
    if not runs:
        raise SpiceFailed(f"runs {bins_name(BINS_LENGTHS[0])} and on: no length tried has a model bin")
    past = results[bins_name(PAST_BINS)]
    if "message" not in past:
        raise SpiceFailed(f"run {bins_name(PAST_BINS)}: L = {PAST_BINS} um found a model bin, which it did not before")
    return {"w_um": BINS_WIDTH, "l_max_um": max(runs), "l_past_bins_um": PAST_BINS, "message": past["message"],
            "lengths_um": list(BINS_LENGTHS), "runs": [length in runs for length in BINS_LENGTHS]}


def res_table(results, seed, pairs=PAIRS):
    w, l = RES_SIZE
    ohms = {corner: [RES_VOLTAGE / current for current in by_temperature(results[f"res_{corner}"], "i(vm)")]
            for corner in ("nom", "high", "low")}
    at = TEMPERATURES.index(27)
    pair_spreads, lags = [], []
    for temp in TEMPERATURES:
        point = results["res_pair"][f"t{temp}"]
        pair_ratios = [point[f"i(vmb{pair})"] / point[f"i(vma{pair})"] for pair in range(pairs)]
        pair_spreads.append(spread_pct(pair_ratios))
        lags.append(lag_one(pair_ratios))
    table = {
        "w_um": w, "l_um": l, "voltage_v": RES_VOLTAGE,
        "r_ohm": Noted(ohms["nom"], "ngspice makes the voltage-dependent body a behavioural resistor, which drops the "
                                    "model's tc1 and tc2, so only the heads follow temperature"),
        "r_high_ohm": ohms["high"], "r_low_ohm": ohms["low"],
        "spread_high_pct": (ohms["high"][at] / ohms["nom"][at] - 1) * 100,
        "spread_low_pct": (ohms["low"][at] / ohms["nom"][at] - 1) * 100,
        "sigma_pair_pct": pair_spreads[at], "sigma_pair_pct_by_temp": pair_spreads,
        "samples": pairs, "seed": seed,
    }
    return table, lags


def lvt_table(results, seed, pairs=PAIRS):
    w, l = LVT_SIZE
    sigmas, vsg, lags = {}, {}, []
    for corner in MOS_CORNERS:
        sigmas[corner], vsg[corner] = [], []
        for temp in TEMPERATURES:
            point = results[f"lvt_pair_{corner}"][f"t{temp}"]
            offsets = [point[f"v(a{pair})"] - point[f"v(b{pair})"] for pair in range(pairs)]
            sigmas[corner].append(statistics.stdev(offsets))
            vsg[corner].append(VDD - statistics.fmean(point[f"v(a{pair})"] for pair in range(pairs)))
            lags.append(lag_one(offsets))
    picks = [worst({corner: sigmas[corner][index] for corner in MOS_CORNERS}) for index in range(len(TEMPERATURES))]
    table = {"w_um": w, "l_um": l, "current_a": LVT_CURRENT, "corners": list(MOS_CORNERS),
             "sigma_vos_v": [sigma for _, sigma in picks], "worst_corner": [corner for corner, _ in picks],
             "sigma_vos_v_tt": sigmas["tt"], "sigma_vos_v_by_corner": [sigmas[corner] for corner in MOS_CORNERS],
             "vsg_v": vsg["tt"], "vsg_v_by_corner": [vsg[corner] for corner in MOS_CORNERS],
             "samples": pairs, "seed": seed}
    return table, lags


def check_table(results, lags):
    first, again, other = (results[name]["t27"] for name in ("check_seed_a", "check_seed_b", "check_seed_c"))
    if first != again:
        raise SpiceFailed("runs check_seed_a and check_seed_b share a seed but printed different currents")
    if first == other or any(first[probe] == other[probe] for probe in first):
        raise SpiceFailed("runs check_seed_a and check_seed_c have different seeds but share draws")
    if len(set(first.values())) != len(first):
        raise SpiceFailed("run check_seed_a has copies that drew the same mismatch")
    return {"seed_repeats": True, "seed_changes_draws": True, "copies_distinct": True, "copies": len(first),
            "lag_one_max_sigmas": max(abs(lag) for lag in lags), "lag_one_series": len(lags)}


# cost

COST_OPS = 10
COST_DC_STEP = 0.5
COST_REPEATS = 3


def cost_runs(kit):
    """A circuit near the size of the block: the nominal PNPs and 64 five-device stacks."""
    pnps = nominal_run(kit).netlist
    stacks = source_run(kit, "r_unit", "tt", SEED, copies=63).netlist
    netlist = pnps + stacks
    devices = 1 + 2 * PTAT_UNITS + 5 * 64
    temperatures = [20 + index for index in range(COST_OPS)]
    probes = ["v(s)", "v(l)", "v(h)", "v(g)"]
    points = int(round((TEMPERATURES[-1] - TEMPERATURES[0]) / COST_DC_STEP)) + 1
    analysis = f"dc temp {TEMPERATURES[0]} {TEMPERATURES[-1]} {COST_DC_STEP:g}"
    runs = {"start": Run("cost_start", netlist, mismatch=True)}
    for solver in ("sparse", "klu"):
        runs[f"op_{solver}"] = Run(f"cost_op_{solver}", netlist, temperature_points(probes, 300.0, temperatures),
                                   mismatch=True, klu=solver == "klu")
        runs[f"dc_{solver}"] = Run(f"cost_dc_{solver}", netlist, mismatch=True, klu=solver == "klu",
                                   sweeps=[Sweep("temperature", None, analysis, probes, points)])
    return runs, devices, points


def cost_table(kit, folder):
    """Seconds of a start, an op and a .dc point, each the median of a few timed runs with nothing else running."""
    runs, devices, points = cost_runs(kit)
    unit = SOURCES["r_unit"]
    seconds = {}
    for key, run in runs.items():
        times = []
        for _ in range(COST_REPEATS):
            begin = time.perf_counter()
            execute(kit, run, folder)
            times.append(time.perf_counter() - begin)
        seconds[key] = statistics.median(times)
    start = seconds["start"]
    op = {solver: (seconds[f"op_{solver}"] - start) / COST_OPS for solver in ("sparse", "klu")}
    dc = {solver: (seconds[f"dc_{solver}"] - start - op[solver]) / (points - 1) for solver in ("sparse", "klu")}
    return {"start_s": start, "op_s": op["sparse"], "dc_point_s": dc["sparse"], "solver": "sparse",
            "op_klu_s": op["klu"], "dc_point_klu_s": dc["klu"], "devices": devices,
            "circuit": f"{1 + 2 * PTAT_UNITS} PNPs and 64 stacks of five {unit.w:g}/{unit.l:g} PMOS"}


# plan comparison

def _compare(plan, ours, note=None):
    if isinstance(plan, tuple):
        low, high = plan
        nearest = min(max(ours, low), high)
        difference = (ours / nearest - 1) * 100
        entry = {"plan": list(plan), "ours": ours}
    else:
        difference = (ours / plan - 1) * 100
        entry = {"plan": plan, "ours": ours}
    entry["diff_pct"] = difference
    entry["past_10_pct"] = abs(difference) > 10
    return Noted(entry, note) if note else entry


def plan_table(tables):
    at = {temp: index for index, temp in enumerate(TEMPERATURES)}
    labels = {-40: "m40", 27: "27", 125: "125"}
    plan = {}
    for index, temp in enumerate(TEMPERATURES):
        plan[f"pnp_vbe_{labels[temp]}_v"] = _compare(PLAN["pnp_vbe_v"][index], tables["pnp"]["vbe_v"][index])
    for index, temp in enumerate(TEMPERATURES):
        plan[f"pnp_beta_{labels[temp]}"] = _compare(PLAN["pnp_beta"][index], tables["pnp"]["beta"][index])
    plan["pnp_res_corner_high_v"] = _compare(PLAN["pnp_res_corner_high_v"], tables["pnp_res_corner"]["high_v"])
    plan["pnp_res_corner_low_v"] = _compare(PLAN["pnp_res_corner_low_v"], tables["pnp_res_corner"]["low_v"])

    pair = tables["pnp_pair"]
    plan["pnp_pair_1_27_v"] = _compare(PLAN["pnp_pair_1_27c_v"], pair["sigma_v_tt"][PAIR_UNITS.index(1)][at[27]])
    for units in (4, 12):
        for index, temp in enumerate(TEMPERATURES):
            plan[f"pnp_pair_{units}_{labels[temp]}_v"] = _compare(
                PLAN[f"pnp_pair_{units}_v"][index], pair["sigma_v_tt"][PAIR_UNITS.index(units)][index])

    beta = tables["pnp_beta"]
    sixteen, cold, nom = beta["units"].index(16), beta["temp_c"].index(-40), beta["corners"].index("nom")
    term = thermal_voltage(-40) * math.log((1 + 1 / beta["beta_l"][sixteen][nom][cold]) /
                                           (1 + 1 / beta["beta_h"][sixteen][nom][cold]))
    plan["pnp_beta_term_m40_v"] = _compare(
        PLAN["pnp_beta_term_m40_v"], term,
        "VT ln[(1 + 1/beta_l)/(1 + 1/beta_h)] of 16 units a side at nom, positive when it raises dvbe_v")
    for corner in ("high", "low"):
        plan[f"pnp_beta_shift_{corner}_m40_v"] = _compare(
            PLAN[f"pnp_beta_shift_{corner}_m40_v"], beta[f"shift_{corner}_v"][sixteen][cold],
            f"dvbe_v of 16 units a side at {corner} minus nom, positive when {corner} raises it")

    sources = tables["pfet_source"]
    for name in ("r_unit", "r_55_20"):
        for index, temp in enumerate(TEMPERATURES):
            plan[f"{name}_ratio_{labels[temp]}_pct"] = _compare(
                PLAN[f"{name}_ratio_pct"][index], sources[name]["sigma_ratio_pct_tt"][index])
    for name, figure in PLAN["trim_ss_m40_pct"].items():
        plan[f"{name}_ss_m40_pct"] = _compare(figure, sources[name]["sigma_pct_ss_m40"])
    for name, figure in PLAN["mirror_pct"].items():
        plan[f"{name}_pct"] = _compare(figure, sources[name]["sigma_mirror_pct_tt"].value[at[27]],
                                       "1:1 mirror, so sqrt(2) times one copy's sigma_pct_tt at 27 C")

    plan["pfet_vsg_ss_m40_v"] = _compare(PLAN["pfet_vsg_ss_m40_v"], tables["pfet_vsg"]["ss_m40_v"])
    plan["pfet_vsg_ff_125_v"] = _compare(PLAN["pfet_vsg_ff_125_v"], tables["pfet_vsg"]["ff_125_v"])

    res = {key: value.value if isinstance(value, Noted) else value for key, value in tables["res"].items()}
    plan["res_spread_high_pct"] = _compare(PLAN["res_spread_pct"], res["spread_high_pct"])
    plan["res_spread_low_pct"] = _compare(-PLAN["res_spread_pct"], res["spread_low_pct"])
    for temp in (-40, 125):
        plan[f"res_{labels[temp]}_over_27"] = _compare(1.0, res["r_ohm"][at[temp]] / res["r_ohm"][at[27]],
                                                       "the plan has the resistance flat over temperature")
    plan["res_pair_pct"] = _compare(PLAN["res_pair_pct"], res["sigma_pair_pct"])

    for key in ("start_s", "op_s", "dc_point_s"):
        plan[f"cost_{key}"] = _compare(PLAN[key], tables["cost"][key])
    return plan


# the whole characterisation

def command_line(out, seed=SEED, kit_name="sky130"):
    words = ["reify-trim"] + ([f"--kit {kit_name}"] if kit_name != "sky130" else [])
    words += ["characterise", f"--out {out}"] + ([f"--seed {seed}"] if seed != SEED else [])
    return " ".join(words)


def seeds(seed):
    """Seeds of each table with mismatch, counted up from the base seed in a fixed order. Every
    corner of a table draws with the same seeds, so corners are compared on the same devices."""
    sources = {f"pfet_source.{name}": source.parts for name, source in SOURCES.items()}
    later = {f"pfet_source.{name}": sources.pop(f"pfet_source.{name}") for name in LATER_SOURCES}
    counts = {"pnp_pair": 1, **sources, "res": 1, "lvt_pair": 1, "checks": 2, **later}
    found = {}
    for name, count in counts.items():
        found[name] = list(range(seed, seed + count))
        seed += count
    return found


def all_runs(kit, seed):
    table_seeds = seeds(seed)
    runs = [pnp_run(kit, corner) for corner in PNP_CORNERS]
    runs.append(nominal_run(kit))
    runs += [beta_current_run(kit, corner) for corner in ROW_CORNERS]
    runs += [pnp_pair_run(kit, units, corner, table_seeds["pnp_pair"][0])
             for units in PAIR_UNITS for corner in PNP_CORNERS]
    for name in SOURCES:
        for index, part in enumerate(source_parts(name)):
            runs += [source_run(kit, name, corner, table_seeds[f"pfet_source.{name}"][index], part=part)
                     for corner in MOS_CORNERS]
    runs += [vsg_run(kit, corner) for corner in MOS_CORNERS]
    runs += [headroom_run(kit, corner) for corner in MOS_CORNERS]
    runs += [bins_run(kit, length) for length in BINS_LENGTHS]
    runs += [res_run(kit, corner) for corner in ("nom", "high", "low")]
    runs.append(res_pair_run(kit, table_seeds["res"][0]))
    runs += [lvt_pair_run(kit, corner, table_seeds["lvt_pair"][0]) for corner in MOS_CORNERS]
    runs += check_runs(kit, table_seeds["checks"])
    return runs


def characterise(kit, folder, seed=SEED, jobs=JOBS, command=None):
    """Every run and every table, as {table name: {key: value}} in the file's order."""
    begin = time.perf_counter()
    table_seeds = seeds(seed)
    results = simulate(kit, all_runs(kit, seed), folder, jobs)

    # the pairs' feed at each res corner follows the resistor just measured
    res, res_lags = res_table(results, table_seeds["res"][0])
    scales = feed_scales(res)
    results.update(simulate(kit, beta_runs(kit, scales), folder, jobs))

    tables = {"run": {}}
    tables["pnp"], tables["pnp_sweep"], tables["pnp_res_corner"] = pnp_tables(results)
    tables["nominal"] = nominal_table(results)
    tables["pnp_pair"], lags = pnp_pair_table(results, table_seeds["pnp_pair"][0])
    tables["pnp_beta"] = pnp_beta_table(results, scales)
    tables["pnp_beta_current"] = beta_current_table(results)
    tables["pfet_source"] = Tables()
    for name in SOURCES:
        tables["pfet_source"][name], source_lags = source_table(kit, name, results, table_seeds[f"pfet_source.{name}"])
        lags += source_lags
    tables["pfet_vsg"] = vsg_table(results)
    tables["unit_headroom"] = headroom_table(results)
    tables["pfet_bins"] = bins_table(results)
    tables["res"] = res
    tables["lvt_pair"], lvt_lags = lvt_table(results, table_seeds["lvt_pair"][0])
    tables["cost"] = cost_table(kit, folder)
    tables["checks"] = check_table(results, lags + res_lags + lvt_lags)
    tables["plan"] = plan_table(tables)
    tables["run"] = {"command": command or command_line(f"design/kit_{kit.NAME}.toml", seed, kit.NAME), "kit": kit.NAME,
                     "temperatures_c": list(TEMPERATURES), "seed": seed, "wall_s": time.perf_counter() - begin,
                     "jobs": jobs, "ngspice_runs": len(results)}
    return tables


def seed_line(seed):
    return ", ".join(f"{name} {' and '.join(map(str, values))}"
                     for name, values in seeds(seed).items())


def write(kit, out, folder="build/characterise", seed=SEED, jobs=JOBS, command=None):
    command = command or command_line(out, seed, kit.NAME)
    tables = characterise(kit, folder, seed, jobs, command)
    header = [f"Written by `reify-trim characterise` ({GENERATOR}); do not edit.",
              f"Command: {command}   Seeds: {seed_line(seed)}"]
    text = dumps(tables, header)
    load_text(text, out)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    with open(out, "w") as stream:
        stream.write(text)
    return tables


# TOML

@dataclasses.dataclass
class Noted:
    """A value written with a comment line above its key."""

    value: object
    note: str


class Tables(dict):
    """Sub-tables written as [name.key], where a plain dict is written as an inline table."""


def _toml_value(value, where):
    if isinstance(value, Noted):
        value = value.value
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise ValueError(f"{where} is {value}, which the file cannot hold")
        text = f"{value:.7g}"
        return text if re.search(r"[.e]", text) else text + ".0"
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False)
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_toml_value(item, where) for item in value) + "]"
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {_toml_value(item, f'{where}.{key}')}" for key, item in value.items()) + " }"
    raise ValueError(f"{where} is a {type(value).__name__}, which the file cannot hold")


def dumps(tables, header=()):
    lines = [f"# {line}" for line in header]

    def table(name, content):
        if isinstance(content, Tables):
            for key, inner in content.items():
                table(f"{name}.{key}", inner)
            return
        lines.extend(["", f"[{name}]"])
        for key, value in content.items():
            if isinstance(value, Noted):
                lines.append(f"# {value.note}")
            lines.append(f"{key} = {_toml_value(value, f'{name}.{key}')}")

    for name, content in tables.items():
        table(name, content)
    return "\n".join(lines).lstrip("\n") + "\n"


# reading the file back

# Keys every reader may rely on. A shape is "num", "int", "str", "list" (any length), or
# dimensions joined by '*', each 'T' (the temperatures) or the name of a list in the same
# table. ':str' asks for strings.
SCHEMA = {
    "run": {"command": "str", "kit": "str", "temperatures_c": "list", "seed": "int", "wall_s": "num"},
    "pnp": {"current_a": "num", "corner": "str", "vbe_v": "T", "beta": "T"},
    "pnp_sweep": {"current_a": "list", "vbe_v": "T*current_a", "beta": "T*current_a"},
    "pnp_res_corner": {"temp_c": "num", "current_a": "num", "high_v": "num", "low_v": "num"},
    "nominal": {"temp_c": "list", "vbe_v": "temp_c", "dvbe_v": "temp_c", "r": "num", "units": "int",
                "ibias_300k_a": "num", "ip_300k_a": "num"},
    "pnp_pair": {"r": "num", "ip_300k_a": "num", "units": "list", "samples": "int", "seed": "int",
                 "corners": "list:str", "sigma_v": "units*T", "worst_corner": "units*T:str", "sigma_v_tt": "units*T",
                 "correlation_tt": "units*T*T"},
    "pnp_beta": {"temp_c": "list", "units": "list", "corners": "list:str", "feed_scale": "corners", "r": "num",
                 "ip_300k_a": "num", "dvbe_v": "units*corners*temp_c", "beta_l": "units*corners*temp_c",
                 "beta_h": "units*corners*temp_c", "shift_high_v": "units*temp_c", "shift_low_v": "units*temp_c",
                 "shift_ss_cold_v": "units*temp_c", "shift_ff_hot_v": "units*temp_c"},
    "pnp_beta_current": {"current_a": "list", "corners": "list:str", "vbe_v": "corners*T*current_a",
                         "beta": "corners*T*current_a"},
    "pfet_vsg": {"w_um": "num", "l_um": "num", "current_a": "num", "ss_m40_v": "num", "ff_125_v": "num"},
    "pfet_bins": {"l_max_um": "num", "l_past_bins_um": "num", "message": "str"},
    "res": {"w_um": "num", "l_um": "num", "r_ohm": "T", "r_high_ohm": "T", "r_low_ohm": "T", "spread_high_pct": "num",
            "spread_low_pct": "num", "sigma_pair_pct": "num", "samples": "int"},
    "lvt_pair": {"w_um": "num", "l_um": "num", "current_a": "num", "corners": "list:str", "sigma_vos_v": "T",
                 "worst_corner": "T:str", "sigma_vos_v_tt": "T", "samples": "int"},
    "cost": {"start_s": "num", "op_s": "num", "dc_point_s": "num"},
    "plan": {},
}
SOURCE_SCHEMA = {"model": "str", "w_um": "num", "l_um": "num", "stack": "int", "current_a": "T", "samples": "int",
                 "seed": "int", "sigma_pct": "T", "worst_corner": "T:str", "sigma_pct_tt": "T",
                 "sigma_ratio_pct": "T", "ratio_groups": "int"}
TRIM_SCHEMA = dict(SOURCE_SCHEMA, sigma_pct_ss_m40="num")
HEADROOM_SCHEMA = {"w_um": "num", "l_um": "num", "stack": "int", "current_a": "T", "corners": "list:str",
                   "drains_v": "list", "vsg_v": "corners*T", "current_share": "corners*T*drains_v"}
KINDS = {"num": "number", "int": "whole number", "str": "string"}


def _check(table, key, shape, where, temperatures):
    shape, _, kind = shape.partition(":")
    value = table[key]
    if shape in KINDS:
        kind, dimensions = shape, []
    elif shape == "list":
        if not isinstance(value, list) or not value:
            raise ValueError(f"{where} must be a list that is not empty")
        dimensions = [len(value)]
    else:
        dimensions = []
        for dimension in shape.split("*"):
            size = temperatures if dimension == "T" else table.get(dimension)
            if not isinstance(size, list):
                raise ValueError(f"{where} is sized by {dimension}, which is not a list")
            dimensions.append(len(size))
    _check_items(value, dimensions, kind or "num", where)


def _check_items(value, dimensions, kind, where):
    if dimensions:
        if not isinstance(value, list):
            raise ValueError(f"{where} must be a list of {dimensions[0]}")
        if len(value) != dimensions[0]:
            raise ValueError(f"{where} has {len(value)} entries where {dimensions[0]} belong")
        for item in value:
            _check_items(item, dimensions[1:], kind, where)
        return
    good = isinstance(value, str) if kind == "str" else \
        isinstance(value, int if kind == "int" else (int, float)) and not isinstance(value, bool)
    if not good:
        raise ValueError(f"{where} holds {value!r}, which is not a {KINDS[kind]}")


def _check_finite(value, where):
    if isinstance(value, dict):
        for key, item in value.items():
            _check_finite(item, f"{where}.{key}")
    elif isinstance(value, list):
        for item in value:
            _check_finite(item, where)
    elif isinstance(value, float) and not math.isfinite(value):
        raise ValueError(f"{where} holds {value}, which is not a finite number")


def load_text(text, path="<text>"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: not readable as TOML ({error})") from None

    required = dict(SCHEMA)
    for name in SOURCES:
        required[f"pfet_source.{name}"] = TRIM_SCHEMA if name.startswith("trim_") else SOURCE_SCHEMA
    for name in UNIT_SOURCES:
        required[f"unit_headroom.{name}"] = HEADROOM_SCHEMA
    tables = {}
    for name in required:
        node = data
        for part in name.split("."):
            if not isinstance(node, dict) or part not in node:
                raise ValueError(f"{path}: table [{name}] is missing")
            node = node[part]
        if not isinstance(node, dict):
            raise ValueError(f"{path}: [{name}] is not a table")
        tables[name] = node

    temperatures = tables["run"].get("temperatures_c")
    if not isinstance(temperatures, list) or not temperatures:
        raise ValueError(f"{path}: [run] temperatures_c is missing or empty")

    # TOML can spell nan and inf, which would pass every shape check below
    for name, table in tables.items():
        for key, value in table.items():
            _check_finite(value, f"{path}: [{name}] {key}")

    for name, keys in required.items():
        for key, shape in keys.items():
            if key not in tables[name]:
                raise ValueError(f"{path}: [{name}] has no key {key}")
            _check(tables[name], key, shape, f"{path}: [{name}] {key}", temperatures)
    return data


def load(path):
    """The characterisation file, with every key the budget reads checked for presence and length,
    and every number in those tables checked to be finite."""
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except OSError as error:
        raise ValueError(f"{path}: cannot be read ({error.strerror})") from None
    return load_text(text, path)
