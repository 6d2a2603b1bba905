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
    "pnp_marker": (82, 44),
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

CORNERS = ("tt", "ss", "ff", "sf", "fs")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the sky130A kit cannot be found")
    return root


def model_library():
    return os.path.join(pdk_root(), PDK, "libs.tech", "combined", "sky130.lib.spice")


def xschemrc():
    return os.path.join(pdk_root(), PDK, "libs.tech", "xschem", "xschemrc")
