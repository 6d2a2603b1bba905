"""sky130A process data: layers, the design rules our primitives draw to, devices and corners."""

import os

NAME = "sky130"
PDK = "sky130A"

# GDS layers (layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "psdm": (94, 20),
    "nsdm": (93, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "pnp_marker": (82, 44),
    "lvtn": (125, 44),
    "npc": (95, 20),
    "poly_res": (66, 13),
    "urpm": (79, 20),
    "boundary": (235, 4),
}

# Drawing rules in um. Most carry a margin over the kit's minimum, because the
# primitives are few and the area they save is small.
RULES = {
    "grid": 0.005,
    "nwell_width": 0.84,
    "nwell_space": 1.27,
    "nwell_enclose_pdiff": 0.18,
    "nwell_enclose_ntap": 0.18,
    "nwell_space_ptap": 0.13,
    "difftap_width": 0.15,
    "difftap_space": 0.27,
    "implant_enclose_difftap": 0.125,
    "implant_width": 0.38,
    "implant_space": 0.38,
    "licon_size": 0.17,
    "licon_space": 0.17,
    "difftap_enclose_licon": 0.12,
    "li_width": 0.17,
    "li_space": 0.17,
    "li_enclose_licon": 0.08,
    "mcon_size": 0.17,
    "mcon_space": 0.19,
    "li_enclose_mcon": 0.0,
    "met1_enclose_mcon": 0.06,
    "met1_width": 0.14,
    "met1_space": 0.14,
    "met1_wide_space": 0.28,
    "via1_size": 0.15,
    "via1_space": 0.17,
    "met1_enclose_via1": 0.085,
    "met2_enclose_via1": 0.085,
    "met2_width": 0.14,
    "met2_space": 0.14,
    "met2_wide_space": 0.28,
    "via2_size": 0.2,
    "met2_enclose_via2": 0.085,
    "met3_enclose_via2": 0.065,
    "met3_width": 0.3,
    "met3_space": 0.3,
    "via3_size": 0.2,
    "met3_enclose_via3": 0.09,
    "met3_enclose_via3_side": 0.06,
    "met4_enclose_via3": 0.065,
    "met4_width": 0.3,
    "met4_space": 0.3,
}

# MOS drawing rules in um, for the column devices of layout/mos.py
MOS_RULES = {
    "poly_width": 0.15,
    "poly_space": 0.21,
    "poly_endcap": 0.13,
    "diff_past_poly": 0.25,
    "licon_space_gate": 0.055,
    "diff_enclose_licon": 0.06,
    "poly_enclose_licon": 0.08,
    "poly_licon_space_diff": 0.19,
    "npc_enclose_licon": 0.1,
    "met1_pad": 0.32,
    "lvtn_enclose_diff": 0.18,
}

# Sizes that the kit's continuous models cover, per finger in um: (w min, w max, l min, l max)
MOS_BINS = {
    "nfet": (0.42, 100.0, 0.15, 20.2),
    "pfet": (0.42, 100.0, 0.15, 20.2),
    "pfet_lvt": (0.42, 100.0, 0.35, 20.2),
}

# The vertical PNP that Magic recognises by its emitter of exactly 3.40 x 3.40 um
PNP_MODEL = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
PNP_XSCHEM_SYMBOL = "sky130_fd_pr/pnp_05v5.sym"
PNP_XSCHEM_MODEL = "pnp_05v5_W3p40L3p40"
PNP_EMITTER = 3.40
# the kit's other fixed-size vertical PNP, with an emitter of 0.68 x 0.68 um
PNP_SMALL_MODEL = "sky130_fd_pr__pnp_05v5_W0p68L0p68"

PFET_MODEL = "sky130_fd_pr__pfet_01v8"
PFET_LVT_MODEL = "sky130_fd_pr__pfet_01v8_lvt"
NFET_MODEL = "sky130_fd_pr__nfet_01v8"
RES_MODEL = "sky130_fd_pr__res_xhigh_po"
MOS_MODELS = {"nfet": NFET_MODEL, "pfet": PFET_MODEL, "pfet_lvt": PFET_LVT_MODEL}

# Kit widths in um, each with the number of licon slots a head must hold (rpm.1b to rpm.1k)
RES_WIDTHS = {0.35: 1, 0.69: 1, 1.41: 2, 2.85: 4, 5.73: 8}

# Resistor rules in um. The slot sizes and enclosures are drawn exactly, with no margin,
# because Magic recognises the device only in this form. The spaces are the least a
# neighbour may keep. The poly_res marker ends at the inner edge
# of each head's slot, so its length is the model's l. The shortest l keeps the body
# Magic sees (the marker less the 0.08 li enclosure at each end) at its 0.35 minimum.
RES_RULES = {
    "slot_width": 0.19,
    "slot_length": 2.00,
    "slot_space": 0.51,
    "poly_enclose_slot": 0.08,
    "min_length": 0.51,
    "psdm_enclose_poly": 0.11,
    "npc_enclose_poly": 0.095,
    "urpm_enclose_poly": 0.20,
    "urpm_width": 1.27,
    "urpm_space": 0.84,
    "poly_space": 0.48,
}

CORNERS = ("tt", "ss", "ff", "sf", "fs")

# Temperature coefficients of res_xhigh_po in the kit's libs.tech/ngspice card, per C from
# 27 C, which ngspice drops from the combined models that sign-off simulates. The card's
# resbody model moves tc1 by -5e-7 per ohm of sheet resistance, about 1.5e-4 at the res
# corners, but no instance of the card uses that model, so the kit simulates the same tc1 at
# every corner; tc1_spread keeps it as an allowance for silicon.
RES_TC = {"tc1": -1.47e-3, "tc2": 2.7e-6, "tc1_spread": 1.5e-4}
# The same card's TC of the two heads, and the elements of the combined card's res_xhigh_po
# that the TC-aware card puts tc1 and tc2 on
RES_HEAD_TC = {"tc1": -4.3e-4, "tc2": -1.3e-5}
RES_BODY_ELEMENT = "rbody"
RES_HEAD_ELEMENTS = ("rend1", "rend2")
RES_MODEL_FILE = "models_resistors.spice"

# gate capacitance of the 1.8 V devices, from toxe of 4.15 to 4.23 nm in the models
GATE_CAP_F_PER_UM2 = 8.2e-15


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the sky130A kit cannot be found")
    return root


def model_library():
    return os.path.join(pdk_root(), PDK, "libs.tech", "combined", "sky130.lib.spice")


def tc_aware_library():
    return os.path.join(pdk_root(), PDK, "libs.tech", "ngspice", "sky130.lib.spice")


def res_card():
    return os.path.join(pdk_root(), PDK, *RES_CARD)


def xschemrc():
    return os.path.join(pdk_root(), PDK, "libs.tech", "xschem", "xschemrc")


# Model library parts under libs.tech/combined. The rescap files pair res and cap
# corners, and hold no file for a nominal one beside a low or high other.
RES_CORNERS = ("nom", "low", "high")
CAP_CORNERS = ("nom", "low", "high")
SPICE_OPTIONS = "reltol=1e-5 vntol=1e-9 abstol=1e-15"
SPICE_INIT = ("set ngbehavior=hsa", "set ng_nomodcheck")
MODEL_FILES = (
    "models_global",
    "models_fet",
    "models_bjt",
    "models_diodes",
    "models_resistors",
    "models_capacitors",
)


def spice_header(process="tt", res="nom", cap="nom", mismatch=False, seed=1, options=SPICE_OPTIONS):
    """Model lines of one corner from the continuous files, so the fet, res and cap corners
    are chosen apart and mismatch can be switched on."""
    if process not in CORNERS:
        raise ValueError(f"process corner '{process}' is not one of {', '.join(CORNERS)}")
    if res not in RES_CORNERS or cap not in CAP_CORNERS:
        raise ValueError(f"res and cap corners are each one of {', '.join(RES_CORNERS)}, not '{res}' and '{cap}'")
    if (res == "nom") != (cap == "nom"):
        raise ValueError(f"the kit moves res and cap together, so res '{res}' cannot go with cap '{cap}'")
    if not isinstance(seed, int) or seed < 1:
        raise ValueError(f"seed {seed!r} must be a whole number of 1 or more")

    folder = os.path.join(pdk_root(), PDK, "libs.tech", "combined")
    rescap = "res_typical__cap_typical" if res == "nom" else f"res_{res}__cap_{cap}"
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
        *(f"continuous/{name}.spice" for name in MODEL_FILES),
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    lines = [
        f".param MC_MM_SWITCH={int(bool(mismatch))}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for name in files:
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            raise FileNotFoundError(f"model file {path} is missing from the {PDK} kit")
        lines.append(f".include {path}")
    lines.append(f".option seed={seed} {options}")
    return "\n".join(lines) + "\n"


# Model sets. Sign-off simulates with the combined files above, where ngspice drops the
# temperature coefficient of res_xhigh_po: the body is a behavioural resistor, and its TC sits on
# a .model that such a resistor ignores. The kit's libs.tech/ngspice library puts tc1 and tc2 on
# the instance, so it keeps them. Its card also gives tc1 a res-corner term on a .model that no
# instance names, so tc1 stays -1.47e-3 at every res corner. That library loads in about 16 s
# against 2 s, and its .spiceinit lines are those of SPICE_INIT.
MODEL_SETS = ("signoff", "tc_aware")
# sections of the TC-aware library by fet process and res corner; hh and ll move the caps too
TC_AWARE_SECTIONS = {
    ("tt", "nom"): "tt", ("ss", "nom"): "ss", ("ff", "nom"): "ff", ("sf", "nom"): "sf", ("fs", "nom"): "fs",
    ("tt", "high"): "hh", ("tt", "low"): "ll",
}
# the res_xhigh_po card that the TC-aware library reads, under the kit's folder
RES_CARD = ("libs.ref", "sky130_fd_pr", "spice", f"{RES_MODEL}.model.spice")


def models_header(models, process="tt", res="nom", options=SPICE_OPTIONS):
    """Model lines of one corner of a model set, without mismatch."""
    if models == "signoff":
        return spice_header(process, res, res, mismatch=False, options=options)
    if models != "tc_aware":
        raise ValueError(f"model set '{models}' is not one of {', '.join(MODEL_SETS)}")
    section = TC_AWARE_SECTIONS.get((process, res))
    if section is None:
        known = ", ".join(f"{fet} with res {corner}" for fet, corner in TC_AWARE_SECTIONS)
        raise ValueError(f"the TC-aware models hold no section for {process} with res {res}, only {known}")
    library = tc_aware_library()
    if not os.path.isfile(library):
        raise FileNotFoundError(f"model library {library} is missing from the {PDK} kit")
    return f".lib {library} {section}\n.option {options}\n"


# Instance lines of the kit's subcircuits, pins in the kit's order. Sizes are in um.
def pnp_instance(name, collector, base, emitter):
    return f"x{name} {collector} {base} {emitter} {PNP_MODEL}"


def mos_instance(name, model, drain, gate, source, bulk, w, l):
    return f"x{name} {drain} {gate} {source} {bulk} {model} w={w:g} l={l:g}"


def res_instance(name, model, end, other_end, substrate, w, l):
    return f"x{name} {end} {other_end} {substrate} {model} w={w:g} l={l:g}"
