"""Sizes of tsense_afe from the error budget and the kit facts, written to design/tsense.toml."""

import functools
import math
import os
import tomllib
from dataclasses import asdict, dataclass, replace

from reify_trim import budget, characterise
from reify_trim.budget import TEMPERATURES_C, ZERO_CELSIUS

FORMAT = 1
ROWS = ("binding", "stretch")

# The ngspice models end at this fraction of the last length that still loads, so a stack
# piece never sits on the bin edge.
BIN_MARGIN = 0.99
# gain the loop may need beside its offset, below the opamp gain row
GAIN_MARGIN_DB = 6
TRIM_WIDTH_STEP = 0.5
# most the residual share may grow past its allocation to keep the trim unit narrow
RESIDUAL_GIVE = 1.1
# widest trim unit tried, over the characterised one
TRIM_WIDTH_LIMIT = 2.0
# the DNL row the budget's step sigma of 0.13 LSB was set for
DNL_ROW_LSB = 0.499
# share of the DNL term's step sigma the trim unit may use
DNL_MARGIN = 0.9
# rows of the trim and PTAT unit arrays, each with a dummy at both ends
TRIM_ROWS = 4
PTAT_ROWS = 3
# compensation estimate: weak-inversion share of the oxide capacitance, drain junction
# capacitance per um of width, the PNP emitter's capacitance, and the margin wanted
WEAK_INVERSION_CAP = 0.25
DRAIN_CAP_F_PER_UM = 1.0e-15
PNP_EMITTER_CAP_F = 50e-15
PHASE_MARGIN_DEG = 60
# PNP units a side the split tries
SPLIT_UNITS = (2, 24)
# share of the area row the block's target may use; the sum's own allowances are its margin
AREA_USE = 1.0
# the sinks and loads of the opamp may add this share of the pair's offset variance each
LOAD_VARIANCE_SHARE = 0.25
# slope factor of the weak-inversion input pair
SLOPE_FACTOR = 1.3
# least trim temperature step the sizing tries, C
TRIM_STEP_C = 5

# source-drain voltage of every cascoded PMOS source at 300 K, set by I*R in the cascode bias
SOURCE_HEADROOM_V = 0.3
# folding-node voltage of the opamp at 300 K, set by I*R in its cascode bias
FOLD_NODE_V = 0.25
# Every source on the gate line is a whole number of one unit device, because the current
# per um of a pfet_01v8 changes with its width (1.12 times from W 8.57 to 5.48 um at -40 C)
# and a stack of four carries less than half of two stacks of two at the same W/L (43.8
# against 100 nA at tt and 27 C). The unit is one of the characterised unit candidates.
UNIT_PREFIX = "unit_"
BIAS_ROWS = 2
# share of I_bias the trim reference copies
REFERENCE_SHARE = 0.25
# A unit must keep this share of its current at 0.9 V with the cascodes' SOURCE_HEADROOM_V
# across it, and leave the gate line this far above the opamp's folding node, at every corner.
UNIT_CURRENT_KEPT = 0.93
OUTPUT_SWING_V = 0.15
# the trim reference copy in sub-units, and the most NMOS fingers of its ratio
NMOS_FINGERS_MAX = 24
# opamp tail over I_bias; a loop with 1 x settled in 240 to 270 us after power-up at -40 C,
# past the 200 us of our start-up row
OPAMP_TAIL = 2
# NMOS sink W/L per current over the PMOS mirror's
NMOS_DENSITY = 0.4
# current of the start-up comparator's fixed source at 300 K
STARTUP_FIXED_A = 50e-9

# fixed devices, W and L in um
NMOS_CASCODE = (1.0, 4.0)
# The opamp's NMOS cascodes sit between the folding node, held at a PTAT 0.33 V at 125 C by
# I*R, and the output on the gate line, which falls to 0.52 V at ss with low resistors, 125 C
# and the resistor TC, where they carry 350 nA. At 8/8 they stay near weak inversion there
# (vdsat about 0.1 V), where 1/4 left 0.05 V above vdsat and the gain fell to 72 dB. Two
# fingers, which the layout stands one above the other.
OPAMP_NMOS_CASCODE = (8.0, 8.0, 1, 2)
# Trim cascodes carry the units' low current density, so they sit about 140 mV nearer weak
# inversion than the VCP diode and leave the units more drain voltage. One per group, as
# wide as its units together.
TRIM_CASCODE_W = 1.0
TRIM_CASCODE_L = 4.0
SWITCH = (1.0, 0.5)
INVERTER_N = (0.42, 0.15)
INVERTER_P = (0.84, 0.15)
# An always-on stack of 12 draws 45 to 58 nA over tt, ss and ff from -40 to 125 C. Two
# NMOS units of the cascode-bias diode pull against it with twice that diode's current.
STARTUP_FIXED = (0.5, 20.0)
STARTUP_FIXED_STACK = 12
STARTUP_SINK_UNITS = 2
# long, so the diode and the sink, whose drains sit 0.4 V apart, copy within about 1 %
REFERENCE_NMOS = (1.0, 16.0)
STARTUP_PULLDOWN = (2.0, 0.5)
TRIM_REFERENCE_UNITS = 4

# resistor widths, um
RES_MATCHED_W = 1.41
RES_PLAIN_W = 0.35
RES_SEGMENT_L = 25.0
RES_SEGMENT_MIN = 0.5

# layout allowances for the area sum, um
MOS_SD = 0.5  # source or drain strip beside each gate, along L
MOS_END = 0.45  # poly end cap and spacing, along W
RES_HEAD = 2.0
RES_SPACE = 1.2
# Drawn area of every cell over its device footprint, dummies, rings and routing included,
# which each drawn cell must hold
LAYOUT_FACTOR = 1.6
TOP_ROUTING = 0.1  # between the cells of the block


class SizingError(ValueError):
    pass


@dataclass
class Mos:
    w: float
    l: float
    stack: int = 1
    nf: int = 1

    @property
    def gate_area(self):
        return self.w * self.l * self.stack

    @property
    def footprint(self):
        return (self.w + 2 * MOS_END) * self.stack * (self.l + 2 * MOS_SD)


@dataclass
class Res:
    ohm: float
    w: float
    segments: int
    l: float

    @property
    def footprint(self):
        return self.segments * (self.w + RES_SPACE) * (self.l + 2 * RES_HEAD)


def _round(value, step=0.01):
    return round(math.ceil(value / step - 1e-9) * step, 6)


def res_ohm(w, l, sheet=2000.0, head=188.2):
    """res_xhigh_po body and heads as the kit model writes them, with the poly bias at zero."""
    weff = w - 0.056 - 0.0672 * max(0.69 - w, 0)
    return sheet * (l - 0.0592) / weff + 2 * head / (weff + 1.41)


def resistor(ohm, w, segment_l=RES_SEGMENT_L):
    """Equal series segments of at most segment_l that make ohm."""
    if ohm <= 0:
        raise SizingError(f"a resistor of {ohm:g} ohm cannot be drawn")
    if ohm < res_ohm(w, RES_SEGMENT_MIN):
        raise SizingError(f"{ohm:.0f} ohm is under one {RES_SEGMENT_MIN} um segment of {w} um wide "
                          f"res_xhigh_po ({res_ohm(w, RES_SEGMENT_MIN):.0f} ohm)")
    segments = 1
    while True:
        low, high = RES_SEGMENT_MIN, segment_l
        if res_ohm(w, high) * segments >= ohm:
            for _ in range(60):
                middle = (low + high) / 2
                if res_ohm(w, middle) * segments < ohm:
                    low = middle
                else:
                    high = middle
            return Res(ohm=ohm, w=w, segments=segments, l=_round(high, 0.005))
        segments += 1


def on_line(width_over_length, l_device, min_area=0.0, min_w=0.42):
    """A PMOS on the shared gate lines: devices of one length in series, so that every copy sits
    in the same model bin as the r units, with at least min_area of gate."""
    devices = max(1, math.ceil(min_w / (width_over_length * l_device) - 1e-3),
                  math.ceil(math.sqrt(min_area / width_over_length) / l_device - 1e-3) if min_area else 1)
    return Mos(w=_round(width_over_length * l_device * devices), l=l_device, stack=devices)


def matched_stack(width_over_length, area, l_max):
    """A stack of equal devices with total W/L and gate area given, each within the bins."""
    l_total = math.sqrt(area / width_over_length)
    stack = math.ceil(l_total / l_max - 1e-9)
    l = _round(l_total / stack)
    return Mos(w=_round(width_over_length * l * stack), l=l, stack=stack)


def _lookup(facts, path):
    return budget._lookup(facts, path)


def _value(facts, path):
    return budget._value(facts, path)


@dataclass
class Knobs:
    ptat_units: int
    ratio_area_factor: float
    offset_sigma_v: float
    trim_temp_c: float
    m: int = 4
    trim_area_factor: float = 1.0
    i0_of_ibias: float | None = None
    lsb_of_ibias: float | None = None
    trim_method: str = "output"
    res_tc: tuple = (0.0, 0.0, 0.0)
    ratio_source: str = "r_unit"
    ratio_units: int = 1


def _design(knobs, trim_temp_c=None):
    tc1, tc2, spread = knobs.res_tc
    return budget.Design(ptat_units=knobs.ptat_units, ratio_area_factor=knobs.ratio_area_factor, m=knobs.m,
                         ratio_source=knobs.ratio_source, ratio_units=knobs.ratio_units,
                         trim_area_factor=knobs.trim_area_factor, i0_of_ibias=knobs.i0_of_ibias,
                         lsb_of_ibias=knobs.lsb_of_ibias,
                         offset_sigma_v=knobs.offset_sigma_v, trim_method=knobs.trim_method,
                         res_tc1=tc1, res_tc2=tc2, res_tc1_spread=spread,
                         trim_temp_c=knobs.trim_temp_c if trim_temp_c is None else trim_temp_c)


def res_tc(kit):
    """tc1, tc2 and the tc1 spread of the matched resistors, from the kit module."""
    tc = kit.RES_TC
    return (tc["tc1"], tc["tc2"], tc["tc1_spread"])


def realise_trim(plan, spare, subunits, reference_subs):
    """I_0 and the LSB as the DAC builds them from equal devices.

    I_0 is a whole number of gate-line units, rounded down so the low end keeps its spare codes.
    The LSB is the reference copy of reference_subs units through an NMOS mirror of equal
    fingers into the diode of the reference units, the least such ratio that still reaches the
    top of the range."""
    n_i0 = math.floor(plan["i0"] * subunits + 1e-9)
    if n_i0 < 1:
        raise SizingError(f"I_0 of {plan['i0']:.3f} I_bias is under one unit of 1/{subunits}")
    i0 = n_i0 / subunits
    least = (plan["need_high"] - i0) / (plan["codes"] - spare)
    most = (plan["need_low"] - i0) / spare if spare else math.inf
    best = None
    for diode in range(1, NMOS_FINGERS_MAX + 1):
        for sink in range(1, diode + 1):
            lsb = reference_subs / subunits * sink / diode / TRIM_REFERENCE_UNITS
            if least <= lsb <= most and (best is None or lsb < best[0]):
                best = (lsb, sink, diode)
    if best is None:
        raise SizingError(f"no NMOS ratio of up to {NMOS_FINGERS_MAX} fingers gives an LSB between "
                          f"{least:.4%} and {most:.4%} of I_bias")
    lsb, sink, diode = best
    return {"i0_subs": n_i0, "i0_of_ibias": i0, "lsb_of_ibias": lsb, "nmos_sink": sink, "nmos_diode": diode}


def trim_width(facts, base, step=0.5):
    """Scale the characterised trim unit's width by Pelgrom's law until sqrt(63) unit sigmas,
    with DNL_MARGIN, fit the DNL term."""
    w = _value(facts, f"pfet_source.{base.trim_unit}.w_um")
    l = _value(facts, f"pfet_source.{base.trim_unit}.l_um")
    sigma = budget.dnl_step_sigma(facts, base)
    wanted = budget.DNL_STEP_SIGMA_MAX * DNL_MARGIN
    width = max(step, math.ceil(w * (sigma / wanted) ** 2 / step - 1e-9) * step)
    return {"w_um": width, "l_um": l, "area_factor": width / w}


def _sensitivity(facts, temp_c):
    fit_ = budget.nominal(facts)
    vbe = budget._at(fit_["vbe_v"], fit_["temp_c"], temp_c)
    dvbe = budget._at(fit_["dvbe_v"], fit_["temp_c"], temp_c)
    return budget.s_dvbe_exact(vbe, dvbe, fit_["alpha"], fit_["a"])


@functools.lru_cache(maxsize=None)
def pnp_array_area(kit, units):
    from reify_trim.layout import pnp_array
    from reify_trim.layout.primitives import Canvas

    layout, array, _ = pnp_array.draw(kit, side_units=units, canvas=Canvas(kit))
    box = array.dbbox()
    area = box.width() * box.height()
    del layout
    return area


def _pnp_pitch(kit):
    from reify_trim.layout.pnp import PnpUnit
    from reify_trim.layout.primitives import Canvas

    canvas = Canvas(kit)
    return PnpUnit(canvas).pitch * canvas.layout.dbu


def unit_names(facts):
    """The characterised unit candidates of the gate line, in the file's order."""
    sources = _lookup(facts, "pfet_source")
    return [name for name in sources if name.startswith(UNIT_PREFIX)] if isinstance(sources, dict) else []


def unit_device(facts, name):
    """(device, current at 300 K) of a characterised unit candidate."""
    w, l = _value(facts, f"pfet_source.{name}.w_um"), _value(facts, f"pfet_source.{name}.l_um")
    stack = int(_value(facts, f"pfet_source.{name}.stack"))
    current = budget._per_temperature(facts, f"pfet_source.{name}.current_a")[27] * 300 / (27 + ZERO_CELSIUS)
    return Mos(w=w, l=l, stack=stack), current


def unit_count(current, unit_current, what):
    count = current / unit_current
    if abs(count - round(count)) > 1e-6 or round(count) < 1:
        raise SizingError(f"{what} of {current * 1e9:.1f} nA is not a whole number of {unit_current * 1e9:.1f} nA units")
    return round(count)


def unit_headroom(facts, name):
    """Why a unit candidate cannot serve the gate line, or None. The cascodes leave it
    SOURCE_HEADROOM_V, and the opamp must pull the line down to VDD - VSG at every corner."""
    table = _lookup(facts, f"unit_headroom.{name}")
    drains = table["drains_v"]
    if SOURCE_HEADROOM_V not in drains:
        raise SizingError(f"kit facts unit_headroom.{name} has no copy at {SOURCE_HEADROOM_V} V")
    at = drains.index(SOURCE_HEADROOM_V)
    lowest = budget.Design().vdd - max(max(row) for row in table["vsg_v"])
    if lowest < FOLD_NODE_V + OUTPUT_SWING_V:
        return (f"its gate line falls to {lowest:.3f} V, under the opamp's folding node and "
                f"{OUTPUT_SWING_V} V of swing")
    full = drains.index(max(drains))
    for corner, rows in zip(table["corners"], table["current_share"]):
        for temp_c, shares in zip(TEMPERATURES_C, rows):
            if shares[at] < UNIT_CURRENT_KEPT * shares[full]:
                return (f"it keeps {shares[at] / shares[full]:.3f} of its current at {max(drains)} V with "
                        f"{SOURCE_HEADROOM_V} V across it ({corner}, {temp_c} C), under {UNIT_CURRENT_KEPT}")
    return None


def offset_room(facts, knobs, allocation, row_db, row="binding"):
    """The largest loop offset sigma that leaves the loop gain at most row_db - GAIN_MARGIN_DB.

    The loop term grows in proportion to the offset, and the gain's input error may take what
    the offset leaves of the allocation in quadrature (the method of budget.gain_need)."""
    trial = 1e-3
    result = budget.evaluate(facts, _design(replace(knobs, offset_sigma_v=trial)), row=row, allocation=allocation)
    error = result["gain"]["output_v"] / 10 ** ((row_db - GAIN_MARGIN_DB) / 20)
    trim_kelvin = result["trim_temp_c"] + ZERO_CELSIUS
    room = math.inf
    for temp_c in TEMPERATURES_C:
        spread = abs(1 - (temp_c + ZERO_CELSIUS) / trim_kelvin)
        if spread == 0:
            continue
        scale = math.log(knobs.m) / (result["table"][temp_c]["s_vbe"] * spread)
        per_volt = result["table"][temp_c]["loop"] / trial
        left = allocation["loop"] ** 2 - (error / scale) ** 2
        if left <= 0:
            return 0.0
        room = min(room, math.sqrt(left) / per_volt)
    return room


def choose_trim(facts, knobs, allocation, row="binding", row_db=budget.OPAMP_GAIN_ROW_DB):
    """The trim temperature that gives the loop offset most room, and that room."""
    rooms = {}
    for trim_temp_c in range(min(TEMPERATURES_C), max(TEMPERATURES_C) + 1, TRIM_STEP_C):
        if trim_temp_c in TEMPERATURES_C:
            continue
        rooms[trim_temp_c] = offset_room(facts, replace(knobs, trim_temp_c=trim_temp_c), allocation, row_db, row)
    trim_temp_c = budget.worst(rooms)
    return trim_temp_c, rooms[trim_temp_c]


def offset_parts(facts, design_sigma, knobs, subunits):
    """Split the loop offset: the bias PNP pair and the 1:m mirror take their own share, the
    input pair the rest after the sinks and loads take LOAD_VARIANCE_SHARE of it each."""
    temps = budget._per_temperature
    pnp = max(budget.pnp_pair_sigma(facts, 1, t) for t in TEMPERATURES_C)
    unit = {t: v / 100 for t, v in temps(facts, f"pfet_source.{knobs.ratio_source}.sigma_pct").items()}
    # I_bias is subunits units, and m I_bias m times as many
    mirror = max(budget.thermal_voltage(t + ZERO_CELSIUS) * unit[t] / math.sqrt(subunits)
                 * math.sqrt(1 + 1 / knobs.m)
                 for t in TEMPERATURES_C)
    left = design_sigma ** 2 - pnp ** 2 - mirror ** 2
    if left <= 0:
        raise SizingError(f"the bias PNP pair ({pnp * 1e6:.0f} uV) and mirror ({mirror * 1e6:.0f} uV) alone "
                          f"fill the loop offset of {design_sigma * 1e3:.3f} mV")
    pair = math.sqrt(left / (1 + 2 * LOAD_VARIANCE_SHARE))
    return {"pnp_v": pnp, "mirror_v": mirror, "pair_v": pair,
            "sink_v": pair * math.sqrt(LOAD_VARIANCE_SHARE), "load_v": pair * math.sqrt(LOAD_VARIANCE_SHARE)}


def _l_max(facts):
    return math.floor(_value(facts, "pfet_bins.l_max_um") * BIN_MARGIN * 100) / 100


def _size_with(facts, row, units, unit_name, allocation, gain_db=budget.OPAMP_GAIN_ROW_DB, tc=(0.0, 0.0, 0.0)):
    """Every size of the block for PNP units a side and one gate-line unit, checked against the
    working allocation."""
    base = budget.Design()
    l_max = _l_max(facts)
    unit, unit_current = unit_device(facts, unit_name)
    subunits = unit_count(base.ibias_300k, unit_current, "I_bias")
    ratio_units = unit_count(base.ip_300k, unit_current, "an r unit")
    reference_subs = unit_count(max(unit_current, REFERENCE_SHARE * base.ibias_300k), unit_current,
                                "the trim reference")

    # Trim unit: from the narrowest whose 31-to-32 step holds the DNL term, widened in steps
    # until the trim steps and the residual fit too. Each width sets its own offset room.
    least = trim_width(facts, base)
    widest = _value(facts, f"pfet_source.{base.trim_unit}.w_um")
    failures = []
    width = least["w_um"]
    while True:
        trim_unit = {"w_um": width, "l_um": least["l_um"], "area_factor": width / widest}
        knobs = Knobs(ptat_units=units, ratio_area_factor=1.0, offset_sigma_v=1e-3, trim_temp_c=60, m=base.m,
                      trim_area_factor=trim_unit["area_factor"], res_tc=tc, ratio_source=unit_name,
                      ratio_units=ratio_units)
        trim_temp_c, room = choose_trim(facts, knobs, allocation, row, gain_db)
        if room > 0:
            knobs = replace(knobs, trim_temp_c=trim_temp_c, offset_sigma_v=room)
            plan = budget.evaluate(facts, _design(knobs), row=row, allocation=allocation)["plan"]
            dac = realise_trim(plan, base.spare_codes, subunits, reference_subs)
            knobs = replace(knobs, i0_of_ibias=dac["i0_of_ibias"], lsb_of_ibias=dac["lsb_of_ibias"])
            result = budget.evaluate(facts, _design(knobs), row=row, allocation=allocation)
            if not (result["total_over"] or result["flags"]):
                break
            # A residual a little over its share is taken into the allocation when the random
            # total still holds, because a wider unit costs area in 75 places. The output trim
            # also absorbs most of the PNP and r terms, and the residual may take what they
            # leave of the random total, since its wider trim range needs a larger LSB.
            residual = max(result["table"][t]["residual"] for t in TEMPERATURES_C)
            give = RESIDUAL_GIVE if knobs.trim_method == "vbe" else math.inf
            if residual <= allocation["residual"] * give:
                wider = dict(allocation, residual=math.ceil(residual * 1e4) / 1e4)
                trial = budget.evaluate(facts, _design(knobs), row=row, allocation=wider)
                if not (trial["total_over"] or trial["flags"]):
                    allocation, result = wider, trial
                    break
            failures.append(f"trim unit {width:g} um wide: " + "; ".join(result["flags"]))
        else:
            failures.append(f"trim unit {width:g} um wide: the loop offset has no room at any trim temperature")
        width += TRIM_WIDTH_STEP
        if width > widest * TRIM_WIDTH_LIMIT:
            raise SizingError(f"the {row} row cannot be met by sizing: " + " | ".join(failures[-2:]))

    # With the offset sized, the trim temperature is the one of the least predicted 3-sigma
    # total among those where every term keeps its allocation.
    totals, free, flagged = {}, {}, {}
    for candidate in budget.TRIM_CANDIDATES_C:
        trial = budget.evaluate(facts, _design(replace(knobs, trim_temp_c=candidate)), row=row, allocation=allocation)
        free[candidate] = -max(trial["table"][t]["total"] for t in TEMPERATURES_C)
        flagged[candidate] = trial["flags"] if trial["flags"] else (["the total is over"] if trial["total_over"] else [])
        if not flagged[candidate]:
            totals[candidate] = free[candidate]
    trim_temp_c = budget.worst(totals)
    knobs = replace(knobs, trim_temp_c=trim_temp_c)
    result = budget.evaluate(facts, _design(knobs), row=row, allocation=allocation)
    candidates = list(budget.TRIM_CANDIDATES_C)
    among = (f"the only trim temperature" if len(totals) == 1 else f"the least of the {len(totals)} trim temperatures")
    reason = (f"a worst predicted 3-sigma total of {-totals[trim_temp_c]:.3f} C after the {knobs.trim_method} trim, "
              f"{among} from {candidates[0]} to {candidates[-1]} C in steps of {candidates[1] - candidates[0]} C at "
              f"which every term keeps its allocation")
    least = budget.worst(free)
    if least != trim_temp_c:
        reason += (f"; {least} C would give {-free[least]:.3f} C, but there {flagged[least][0]}")

    # currents at 300 K
    ip = base.ip_300k
    ibias = base.ibias_300k
    # the opamp's tail sets the loop's speed on the gate line's capacitance
    tail = OPAMP_TAIL * ibias
    branch = tail / 2
    sink = tail / 2 + branch
    half = ibias / 2
    density = unit.w / (unit.l * unit.stack) / unit_current
    l_unit = unit.l
    sub = unit

    def subs(current):
        return unit_count(current, unit_current, "a copy")

    def cascode(current):
        return on_line(density * current, l_unit)

    def trim_cascode(units):
        return Mos(w=_round(TRIM_CASCODE_W * units), l=TRIM_CASCODE_L)

    parts = offset_parts(facts, room, knobs, subunits)

    # input pair, from the characterised lvt pair by area
    lvt = {key: _value(facts, f"lvt_pair.{key}") for key in ("w_um", "l_um")}
    lvt_sigma = max(budget._per_temperature(facts, "lvt_pair.sigma_vos_v").values())
    pair_area = lvt["w_um"] * lvt["l_um"] * (lvt_sigma / parts["pair_v"]) ** 2
    pair_w = _round(max(lvt["w_um"], pair_area / lvt["l_um"]), 0.5)
    fingers = max(1, math.ceil(pair_w / 10))
    # each finger on the 5 nm grid, so the layout can draw it
    pair = Mos(w=round(_round(pair_w / fingers, 0.005) * fingers, 6), l=lvt["l_um"], nf=fingers)

    # sinks and loads: current mismatch referred through gm of the pair in weak inversion
    vt_cold = budget.thermal_voltage(min(TEMPERATURES_C) + ZERO_CELSIUS)
    gm_pair = (tail / 2) * (min(TEMPERATURES_C) + ZERO_CELSIUS) / 300 / (SLOPE_FACTOR * vt_cold)
    mirror = {key: _value(facts, f"pfet_source.mirror_2_8.{key}") for key in ("w_um", "l_um")}
    mirror_sigma = max(budget._per_temperature(facts, "pfet_source.mirror_2_8.sigma_pct").values()) / 100
    mirror_area = mirror["w_um"] * mirror["l_um"]

    def area_for(current, referred):
        cold = current * (min(TEMPERATURES_C) + ZERO_CELSIUS) / 300
        wanted = referred * gm_pair / cold
        return mirror_area * (mirror_sigma / wanted) ** 2

    sink_area = area_for(sink, parts["sink_v"])
    load_area = area_for(branch, parts["load_v"])
    # Each sink is two units of the opamp's NMOS diode, at 0.4 of the PMOS mirror's W/L per
    # current so they sit nearer strong inversion
    sink_dev = matched_stack(NMOS_DENSITY * mirror["w_um"] / mirror["l_um"] * branch / 200e-9, sink_area / 2, l_max)
    load_dev = on_line(density * branch, l_unit, load_area)
    # The load's cascode takes the load's width, so the series chain the opamp layout draws has
    # one width; being wider than its bias diode, it only lowers its own VSG.

    # bias loop
    vt27 = budget.thermal_voltage(27 + ZERO_CELSIUS)
    beta27 = budget._per_temperature(facts, "pnp.beta")[27]
    current27 = ibias * (27 + ZERO_CELSIUS) / 300
    r_bias_ohm = vt27 * math.log(base.m) / current27 * (beta27 + 1) / beta27
    r_bias = resistor(r_bias_ohm, RES_MATCHED_W)
    r_base = resistor(r_bias_ohm / base.m, RES_MATCHED_W)
    r_headroom = resistor(SOURCE_HEADROOM_V / half, RES_PLAIN_W)
    r_fold = resistor(FOLD_NODE_V / branch, RES_PLAIN_W)

    # trim, as built
    plan = result["plan"]
    lsb = dac["lsb_of_ibias"] * ibias
    i0 = dac["i0_of_ibias"] * ibias
    reference = TRIM_REFERENCE_UNITS * lsb

    tables = {
        "design": {"format": FORMAT, "row": row, "kit": "sky130"},
        "allocation": dict(allocation),
        "budget": {
            "ptat_units": units, "ratio_area_factor": 1.0, "ratio_source": unit_name, "ratio_units": ratio_units,
            "offset_sigma_v": room, "trim_temp_c": trim_temp_c,
            "m": base.m, "r": base.r, "ibias_300k_a": ibias, "ip_300k_a": ip, "trim_unit": base.trim_unit,
            "trim_bits": base.trim_bits, "spare_codes": base.spare_codes, "trim_method": knobs.trim_method,
            "trim_temp_reason": reason, "res_tc1": tc[0], "res_tc2": tc[1], "res_tc1_spread": tc[2],
        },
        "bias": {
            "m": base.m, "ibias_300k_a": ibias, "beta_27c": beta27, "r_bias_ohm": r_bias_ohm,
            "r_base_ohm": r_bias_ohm / base.m, "sub": asdict(sub), "subunits": subunits, "rows": BIAS_ROWS,
            "cascode": asdict(cascode(ibias)),
            "r_bias": asdict(r_bias), "r_base": asdict(r_base), "pnp_units": 1,
            "headroom_v": SOURCE_HEADROOM_V, "r_headroom": asdict(r_headroom),
            "copy_subs": subs(half), "copy_a": half,
            "headroom_diode": asdict(cascode(half)), "nmos": asdict(Mos(*NMOS_CASCODE)),
        },
        "startup": {
            "fixed": asdict(Mos(*STARTUP_FIXED, stack=STARTUP_FIXED_STACK)), "sink_units": STARTUP_SINK_UNITS,
            "inverter_n": asdict(Mos(*INVERTER_N)), "inverter_p": asdict(Mos(*INVERTER_P)),
            "pulldown": asdict(Mos(*STARTUP_PULLDOWN)),
        },
        "opamp": {
            "tail_a": tail, "branch_a": branch, "sink_a": sink, "tail_subs": subs(tail),
            "pair": asdict(pair), "pair_sigma_v": parts["pair_v"], "sink": asdict(sink_dev), "sinks_each": 2,
            "sink_area_um2": sink_area, "load": asdict(load_dev), "load_area_um2": load_area,
            "ncascode": asdict(Mos(*OPAMP_NMOS_CASCODE)), "pcascode": asdict(Mos(w=load_dev.w, l=load_dev.l)),
            "bias_subs": subs(branch), "bias_cascode": asdict(cascode(branch)),
            "fold_v": FOLD_NODE_V, "r_fold": asdict(r_fold),
        },
        "ptat": {
            "r": base.r, "ip_300k_a": ip, "unit": asdict(unit), "unit_sources": ratio_units,
            "cascode": asdict(cascode(ip)), "pnp_units": units, "rows": PTAT_ROWS,
        },
        "trim": {
            "bits": base.trim_bits, "lsb_300k_a": lsb, "i0_300k_a": i0,
            "lsb_of_ibias": dac["lsb_of_ibias"], "i0_of_ibias": dac["i0_of_ibias"],
            "nominal_code": round((1 - dac["i0_of_ibias"]) / dac["lsb_of_ibias"]),
            "need_low_of_ibias": plan["need_low"], "need_high_of_ibias": plan["need_high"],
            "spare_low": plan["spare_low"], "spare_high": plan["spare_high"],
            "unit": asdict(Mos(w=trim_unit["w_um"], l=trim_unit["l_um"])), "unit_area_factor": trim_unit["area_factor"],
            "rows": TRIM_ROWS,
            **{f"cascode_{bit}": asdict(trim_cascode(2 ** bit)) for bit in range(base.trim_bits)},
            "reference_unit_cascode": asdict(trim_cascode(TRIM_REFERENCE_UNITS)),
            "reference_units": TRIM_REFERENCE_UNITS, "reference_a": reference,
            "reference_subs": reference_subs, "reference_cascode": asdict(cascode(reference_subs * unit_current)),
            "nmos_diode": dac["nmos_diode"], "nmos_sink": dac["nmos_sink"], "reference_nmos": asdict(Mos(*REFERENCE_NMOS)),
            "i0_subs": dac["i0_subs"], "i0_cascode": asdict(cascode(i0)),
            "switch": asdict(Mos(*SWITCH)), "inverter_n": asdict(Mos(*INVERTER_N)),
            "inverter_p": asdict(Mos(*INVERTER_P)),
        },
        "predicted": predicted(result, parts),
    }
    tables["predicted"]["supply_300k_a"] = supply_current(tables)
    return tables


def predicted(result, parts):
    table = result["table"]
    out = {"trim_temp_c": result["trim_temp_c"], "temperatures_c": list(TEMPERATURES_C)}
    for name in budget.SHOWN:
        out[f"{name}_c"] = [table[t][name] for t in TEMPERATURES_C]
    out["gain_need_db"] = result["gain"]["gain_db"]
    out["steps_with_dnl"] = result["steps"]["steps_with_dnl"]
    out["dnl_step_sigma_lsb"] = result["dnl_step_sigma"]
    out.update({f"offset_{key}": value for key, value in parts.items()})
    return out


def _entry(tables, table, key):
    if not isinstance(tables.get(table), dict):
        raise SizingError(f"the design file has no table [{table}]")
    if key not in tables[table]:
        raise SizingError(f"the design file has no {table}.{key}")
    return tables[table][key]


def loop_supply_current(tables):
    """Current from VDD at 300 K of tsense_bias alone, its opamp and start-up included."""
    ibias = _entry(tables, "bias", "ibias_300k_a")
    branch = _entry(tables, "opamp", "branch_a")
    total = (1 + _entry(tables, "bias", "m")) * ibias  # loop
    total += 2 * _entry(tables, "bias", "copy_a")  # cascode bias copy and its sink
    total += _entry(tables, "opamp", "tail_a") + 2 * branch + 2 * branch  # tail, two folded branches, two bias copies
    total += STARTUP_FIXED_A
    return total


def supply_current(tables):
    """Current from VDD at 300 K with the top code: every branch on the gate line."""
    bias, ptat, trim = tables["bias"], tables["ptat"], tables["trim"]
    total = loop_supply_current(tables)
    total += (1 + ptat["r"]) * ptat["ip_300k_a"]
    total += trim["i0_300k_a"] + (2 ** trim["bits"] - 1) * trim["lsb_300k_a"]
    total += trim["reference_subs"] / bias["subunits"] * bias["ibias_300k_a"] + trim["reference_a"]
    return total


# area sum

def device_area(device, pnp_pitch):
    if device.kind in ("pfet", "pfet_lvt", "nfet"):
        return (device.w / device.nf + 2 * MOS_END) * device.nf * (device.l + 2 * MOS_SD)
    if device.kind == "res":
        return (device.w + RES_SPACE) * (device.l + 2 * RES_HEAD)
    if device.kind == "pnp":
        return pnp_pitch ** 2
    return 0.0


def cell_area(cell, pnp_pitch):
    """Device footprint with dummies, times the layout factor that holds rings and routing."""
    devices = sum(device_area(device, pnp_pitch) for device in cell.devices)
    return {"devices_um2": devices, "target_um2": devices * LAYOUT_FACTOR}


def area_sum(design, kit):
    """Target area of every cell and of the block, before layout."""
    from reify_trim import cells as cell_builder
    from reify_trim.layout import pnp_array
    from reify_trim.layout.pnp import PnpUnit
    from reify_trim.layout.primitives import Canvas

    canvas = Canvas(kit)
    pitch = PnpUnit(canvas).pitch * canvas.layout.dbu
    built = cell_builder.build(design)
    areas = {}
    for name, cell in built.items():
        if name in (cell_builder.AFE, cell_builder.PNP_ARRAY):
            continue
        areas[name] = cell_area(cell, pitch)

    # the PNP array is drawn already, so its own bounding box stands
    layout, array, _ = pnp_array.draw(kit, side_units=int(design["ptat"]["pnp_units"]), canvas=Canvas(kit))
    box = array.dbbox()
    del layout
    areas[cell_builder.PNP_ARRAY] = {"devices_um2": 0.0, "target_um2": box.width() * box.height()}

    children = sum(area["target_um2"] for area in areas.values())
    areas[cell_builder.AFE] = {"devices_um2": children, "target_um2": children * (1 + TOP_ROUTING)}
    return areas


# the design file

GENERATOR = "src/reify_trim/sizing.py"
AFE_CELL = "tsense_afe"


def command_line(out, row, facts, spec):
    option = "--out" if row == "binding" else "--stretch-out"
    return f"reify-trim size --row {row} --facts {facts} --spec {spec} {option} {out}"


# [reading] holds the constants fitted on sign-off's models and [reading_silicon] those fitted
# on the kit's TC-aware models
READING_TABLES = ("reading", "reading_silicon")
SILICON_NOTE = ("The set for silicon before batch calibration, fitted on the kit's TC-aware models. "
                "The signed-off figures use [reading].")


def update_reading(path, constants, silicon=None):
    """Put the reading constants into an existing design file, keeping its sizes, and the silicon
    set too when it is given."""
    with open(path, encoding="utf-8") as stream:
        text = stream.read()
    data = load_text(text, path)
    command = next((line[len("# Command: "):] for line in text.splitlines() if line.startswith("# Command: ")), "")
    data.pop("reading", None)
    kept = data.pop("reading_silicon", None)
    return write(data, path, command, reading=constants, reading_silicon=silicon if silicon is not None else kept)


def summary(tables):
    budget_ = tables["budget"]
    predicted_ = tables["predicted"]
    allocation = tables["allocation"]
    lines = [f"{tables['design']['row']} row: {budget_['ptat_units']} PNP units a side, gate-line unit "
             f"{budget_['ratio_source']}, {budget_['ratio_units']} to an r unit, trim unit "
             f"{tables['trim']['unit']['w']:g}/{tables['trim']['unit']['l']:g} um, loop offset sigma "
             f"{budget_['offset_sigma_v'] * 1e3:.3f} mV, trim at {budget_['trim_temp_c']} C",
             "predicted 3-sigma total " + ", ".join(f"{v:.3f}" for v in predicted_["total_c"])
             + f" C at {', '.join(str(t) for t in predicted_['temperatures_c'])} C (at most {allocation['total']:.2f} C)",
             f"supply {predicted_['supply_300k_a'] * 1e6:.2f} uA at 300 K, {predicted_['supply_worst_a'] * 1e6:.2f} uA "
             f"at 125 C with low resistors; area target {predicted_['area_um2']:.0f} um2 "
             f"(row {predicted_['area_row_um2']:.0f} um2)"]
    lines += [f"  {name}: {area['target_um2']:.0f} um2" for name, area in tables["area"].items()]
    lines += [f"  traded: {step}" for step in tables["traded"]["steps"]]
    return "\n".join(lines)


def write(tables, out, command, reading=None, reading_silicon=None):
    from reify_trim.characterise import Noted, dumps

    content = dict(tables)
    if reading is not None:
        content["reading"] = reading
    if reading_silicon:
        first, *rest = reading_silicon.items()
        content["reading_silicon"] = {first[0]: Noted(first[1], SILICON_NOTE), **dict(rest)}
    header = [f"Written by `reify-trim size` and `reify-trim reading` ({GENERATOR}); do not edit.",
              f"Command: {command}"]
    text = dumps(content, header)
    load_text(text, out)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    with open(out, "w") as stream:
        stream.write(text)
    return text


REQUIRED = ("design", "allocation", "budget", "bias", "startup", "opamp", "ptat", "trim", "predicted",
            "compensation", "area", "traded")


def load_text(text, path="<text>"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not readable as TOML ({error})") from None
    for name in REQUIRED:
        if not isinstance(data.get(name), dict):
            raise SizingError(f"{path}: table [{name}] is missing")
    if data["design"].get("format") != FORMAT:
        raise SizingError(f"{path}: design format {data['design'].get('format')!r}, this tool writes {FORMAT}")
    from reify_trim import kit as kits

    if data["design"].get("kit") not in kits.KITS:
        raise SizingError(f"{path}: design kit {data['design'].get('kit')!r} is not one of {', '.join(kits.KITS)}")

    def walk(node, where):
        if isinstance(node, dict):
            for key, value in node.items():
                walk(value, f"{where}.{key}")
        elif isinstance(node, list):
            for index, value in enumerate(node):
                walk(value, f"{where}[{index}]")
        elif isinstance(node, float) and not math.isfinite(node):
            raise SizingError(f"{path}: {where} is {node}")

    walk(data, "design file")
    from reify_trim import cells
    from reify_trim.circuit import CircuitError

    try:
        cells.check_gate_line(data)
    except CircuitError as error:
        raise SizingError(f"{path}: {error}") from None
    return data


def load(path):
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except OSError as error:
        raise SizingError(f"{path}: cannot be read ({error.strerror})") from None
    return load_text(text, path)


# the specification

def spec_limits(spec, row="binding"):
    """The rows the sizing answers to, from the specification's [[spec]] tables."""
    rows = {}
    for item in spec.get("spec", []):
        if isinstance(item, dict):
            if item.get("name") in rows:
                raise SizingError(f"the specification has row {item.get('name')} twice")
            rows[item.get("name")] = item
    suffix = "" if row == "binding" else "_stretch"

    def bound(name, key):
        item = rows.get(name)
        if item is None or not isinstance(item.get(key), (int, float)) or isinstance(item.get(key), bool):
            raise SizingError(f"the specification has no {key} for row {name}")
        return float(item[key])

    high = bound(f"trim_error_hi{suffix}", "max")
    low = bound(f"trim_error_lo{suffix}", "min")
    if not math.isclose(high, -low):
        raise SizingError(f"the trim error rows are not symmetric ({low:g} to {high:g} C), which the budget assumes")
    return {"error_c": high, "area_um2": bound("area", "max"), "gain_db": bound("opamp_gain", "min"),
            "supply_a": bound("supply_current", "max") * 1e-6, "code_min": bound("trim_range", "min"),
            "code_max": bound("trim_range", "max"), "dnl_lsb": bound("trim_dnl", "max")}


def load_spec(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise SizingError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not readable as TOML ({error})") from None


def _working_allocation(row, limits):
    allocation = dict(budget.ALLOCATIONS[row])
    scale = limits["error_c"] / allocation["limit"]
    return {key: value * scale for key, value in allocation.items()}


def candidates(facts):
    """(units a side, unit name) pairs the sizing tries, and the unit candidates refused with why."""
    refused = {}
    names = []
    for name in unit_names(facts):
        why = unit_headroom(facts, name)
        if why:
            refused[name] = why
        else:
            names.append(name)
    if not names:
        raise SizingError("no characterised gate-line unit has the headroom: "
                          + "; ".join(f"{name}: {why}" for name, why in refused.items()))
    pairs = [(units, name) for name in names for units in range(SPLIT_UNITS[0], SPLIT_UNITS[1] + 1, 2)]
    return pairs, refused


def _worst_total(tables):
    return max(tables["predicted"]["total_c"])


def size(facts, spec, kit, row="binding"):
    """Every size of the block for one row of the specification, with its area target.

    Each pair of PNP units a side and gate-line unit is sized in full. The pair of least area
    target among those whose predicted total and beta shift hold the row is chosen; where none
    holds, the pair of least predicted total is written and the row stays unmet."""
    if row not in ROWS:
        raise SizingError(f"no sizing for row '{row}': the rows are {', '.join(ROWS)}")
    limits = spec_limits(spec, row)
    codes = 2 ** budget.Design().trim_bits - 1
    spare = max(limits["code_min"], codes - limits["code_max"])
    if spare > budget.Design().spare_codes:
        raise SizingError(f"the trim range row keeps {spare:g} spare codes at an end, more than the "
                          f"{budget.Design().spare_codes} the budget plans")

    if limits["dnl_lsb"] < DNL_ROW_LSB:
        raise SizingError(f"a DNL row of {limits['dnl_lsb']:g} LSB is tighter than the {DNL_ROW_LSB} LSB the "
                          f"DNL term's {budget.DNL_STEP_SIGMA_MAX} LSB step sigma was set for")
    allocation = _working_allocation(row, limits)
    # the PNP and r terms share the random allocation as the pair sets them
    allocation.update(pnp=allocation["random"], ratio=allocation["random"])
    pairs, refused = candidates(facts)
    tried = _size_pairs(facts, row, pairs, allocation, limits, kit)
    fallback = ""
    if row != "binding" and not any("tables" in entry for entry in tried):
        # No pair reaches this row's shares, so each is sized to the binding row's shares and
        # the least total is written, with the row unmet.
        binding = _working_allocation("binding", spec_limits(spec, "binding"))
        binding.update(pnp=binding["random"], ratio=binding["random"])
        fallback = (f"no pair can be sized to the {row} row's shares; each was sized to the binding row's "
                    f"shares and is judged by the {row} row's total of {allocation['total']:.2f} C")
        tried = _size_pairs(facts, row, pairs, binding, limits, kit, judged=allocation)
    sized = [entry for entry in tried if "tables" in entry]
    if not sized:
        raise SizingError(f"the {row} row cannot be met by sizing: " + " | ".join(
            f"{entry['units']} units, {entry['unit']}: {entry['failed']}" for entry in tried[-3:]))
    holding = [entry for entry in sized if entry["holds"]]
    if holding:
        chosen = min(holding, key=lambda entry: (entry["area"], entry["total"]))
    else:
        chosen = min(sized, key=lambda entry: (entry["total"], entry["area"]))
    tables, areas, block = chosen["tables"], chosen["areas"], chosen["area"]
    if fallback:
        # the written shares are the row's own, so the budget of the file shows what is over
        tables["allocation"] = {key: round(value, 4) for key, value in allocation.items()}

    traded = [f"{entry['units']} units a side with {entry['unit']}: "
              + (f"random {entry['random']:.3f} C, beta shift {entry['beta']:.3f} C, total {entry['total']:.3f} C, "
                 f"area target {entry['area']:.0f} um2" + ("" if entry["holds"] else ", over the row's total or a share")
                 if "tables" in entry else f"not sized, {entry['failed']}")
              for entry in tried]
    traded += [f"unit {name} refused: {why}" for name, why in refused.items()]
    if fallback:
        traded.append(fallback)
    if not holding:
        traded.append(f"no pair holds the {row} row's total of {allocation['total']:.2f} C; the least total is written")
    if block > AREA_USE * limits["area_um2"]:
        traded.append(f"area target {block:.0f} um2 is over {AREA_USE:g} of the {limits['area_um2']:g} um2 row")

    # supply at its worst: 125 C with the resistors low
    worst = tables["predicted"]["supply_300k_a"] * (max(TEMPERATURES_C) + ZERO_CELSIUS) / 300 \
        / (1 + _value(facts, "res.spread_low_pct") / 100)
    if worst > limits["supply_a"]:
        raise SizingError(f"the predicted supply current of {worst * 1e6:.2f} uA at 125 C with low resistors "
                          f"is over the {limits['supply_a'] * 1e6:g} uA row")
    tables["design"]["kit"] = kit.NAME
    tables["compensation"] = compensation(tables, kit)
    tables["area"] = {name: {key: round(value, 1) for key, value in area.items()} for name, area in areas.items()}
    tables["predicted"].update(area_um2=block, supply_worst_a=worst, area_row_um2=limits["area_um2"])
    tables["traded"] = {"steps": traded}
    return tables


def _size_pairs(facts, row, pairs, allocation, limits, kit, judged=None):
    """Each pair sized in full to allocation, or the reason it cannot be, judged against the
    judged allocation (allocation itself unless given)."""
    judged = judged or allocation
    tried = []
    for units, name in pairs:
        try:
            tables = _size_with(facts, row, units, name, allocation, limits["gain_db"], res_tc(kit))
        except (SizingError, budget.BudgetError) as error:
            tried.append({"units": units, "unit": name, "failed": str(error)})
            continue
        areas = area_sum(tables, kit)
        predicted_ = tables["predicted"]
        tried.append({"units": units, "unit": name, "tables": tables, "areas": areas,
                      "area": areas[AFE_CELL]["target_um2"], "total": _worst_total(tables),
                      "random": max(predicted_["random_c"]), "beta": max(predicted_["beta_c"]),
                      "holds": not budget_flags(tables, judged)})
    return tried


def budget_flags(tables, allocation):
    """Every predicted figure over the row's total or the beta share, as sentences."""
    predicted_ = tables["predicted"]
    found = []
    for name, cap in (("total", allocation["total"]), ("beta", allocation["beta"])):
        values = predicted_[f"{name}_c"]
        if max(values) > cap:
            found.append(f"{name} {max(values):.3f} C over {cap:.2f} C")
    return found


# compensation

def gate_line_area(design):
    """PMOS gate area on the gate line VGP, over every cell that hangs on it."""
    from reify_trim import cells as cell_builder

    built = cell_builder.build(design)
    lines = {cell_builder.BIAS: "VGP", cell_builder.PTAT: "VGP", cell_builder.TRIM: "VGP", cell_builder.OPAMP: "VB"}
    total = 0.0
    for name, net in lines.items():
        total += sum(device.w * device.l for device in built[name].devices
                     if device.kind in ("pfet", "pfet_lvt") and device.pins.get("G") == net)
    return total


def compensation(design, kit):
    """The gate line's own capacitance as the dominant pole, and the phase margin it leaves.

    The loop gain crosses unity near gm of the input pair over the gate-line capacitance, because
    gm of a mirror unit times R_bias is ln(m)/n, close to one. The next poles are the opamp's
    mirror node and folding node and the R_bias node. Gate capacitance is taken at a quarter of
    the oxide's in weak inversion, and the margin at full oxide capacitance is given beside it."""
    area = gate_line_area(design)
    cap = area * kit.GATE_CAP_F_PER_UM2
    opamp = design["opamp"]
    vt = budget.thermal_voltage(300)
    gm_pair = opamp["tail_a"] / 2 / (SLOPE_FACTOR * vt)
    gm_branch = opamp["branch_a"] / (SLOPE_FACTOR * vt)
    load = opamp["load"]
    mirror_cap = 2 * load["w"] * load["l"] * load["stack"] * kit.GATE_CAP_F_PER_UM2 * WEAK_INVERSION_CAP
    sink = opamp["sink"]
    cascode = opamp["ncascode"]
    fold_cap = (opamp["sinks_each"] * sink["w"] * DRAIN_CAP_F_PER_UM + opamp["pair"]["w"] * DRAIN_CAP_F_PER_UM
                + cascode["w"] * cascode["l"] * kit.GATE_CAP_F_PER_UM2 * WEAK_INVERSION_CAP)
    bias_node_cap = design["bias"]["cascode"]["w"] * DRAIN_CAP_F_PER_UM + PNP_EMITTER_CAP_F
    poles = {"mirror_hz": gm_branch / (2 * math.pi * mirror_cap),
             "fold_hz": gm_branch / (2 * math.pi * fold_cap),
             "r_bias_hz": 1 / (2 * math.pi * design["bias"]["r_bias_ohm"] * bias_node_cap)}

    def margin(line_cap):
        unity = gm_pair * math.log(design["bias"]["m"]) / SLOPE_FACTOR / (2 * math.pi * line_cap)
        return unity, 90 - sum(math.degrees(math.atan(unity / pole)) for pole in poles.values())

    unity, phase = margin(cap * WEAK_INVERSION_CAP)
    unity_full, phase_full = margin(cap)
    added = 0.0
    if phase < PHASE_MARGIN_DEG:
        raise SizingError(f"the gate line alone leaves {phase:.0f} degrees of phase margin; a capacitor is needed")
    return {"gate_line_um2": area, "gate_line_pf": cap * 1e12, "unity_hz": unity, "phase_margin_deg": phase,
            "unity_full_cox_hz": unity_full, "phase_margin_full_cox_deg": phase_full, "added_pf": added, **poles}


def budget_design(design):
    """The budget's view of a design file: its sizes and its working allocation."""
    values = design["budget"]
    try:
        sized = budget.Design(ibias_300k=values["ibias_300k_a"], m=values["m"], r=values["r"],
                              ip_300k=values["ip_300k_a"], ptat_units=values["ptat_units"],
                              ratio_area_factor=values["ratio_area_factor"], trim_unit=values["trim_unit"],
                              ratio_source=values["ratio_source"], ratio_units=values["ratio_units"],
                              trim_area_factor=design["trim"]["unit_area_factor"], trim_bits=values["trim_bits"],
                              spare_codes=values["spare_codes"], trim_temp_c=values["trim_temp_c"],
                              offset_sigma_v=values["offset_sigma_v"], trim_method=values["trim_method"],
                              res_tc1=values["res_tc1"], res_tc2=values["res_tc2"],
                              res_tc1_spread=values["res_tc1_spread"])
    except KeyError as error:
        raise SizingError(f"the design file has no {error.args[0]}") from None
    return sized, dict(design["allocation"])
