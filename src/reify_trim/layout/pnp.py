"""The vertical PNP unit: emitter in an n-well with an n-tap base ring and a p-tap collector ring."""

import klayout.db as db

from reify_trim.layout.primitives import nm

EMITTER_TO_BASE = 0.40
NWELL_OVER_BASE = 0.25
NWELL_TO_COLLECTOR = 0.30
# Half the gap between the collector rings of neighbouring units. The rings stay apart so
# that only the guard ring closes around a whole array.
HALF_GAP = 0.15
# Straps join the met1 annuli of neighbouring units. A solid plate would grow met1 wider
# than 3 um, where the wide-metal halo rule (met1.3a) marks every hole corner beside it.
STRAP = 1.00


class PnpUnit:
    """Geometry of one unit, centred on the origin, in database units."""

    def __init__(self, canvas):
        self.canvas = canvas
        rule = canvas.rule
        self.emitter = nm(canvas.kit.PNP_EMITTER) // 2
        self.tap_width = rule("licon_size") + 2 * rule("difftap_enclose_licon")
        self.base_inner = self.emitter + nm(EMITTER_TO_BASE)
        self.base_outer = self.base_inner + self.tap_width
        self.nwell = self.base_outer + nm(NWELL_OVER_BASE)
        self.collector_inner = self.nwell + nm(NWELL_TO_COLLECTOR)
        self.collector_outer = self.collector_inner + self.tap_width
        self.half = self.collector_outer + nm(HALF_GAP)
        self.pitch = 2 * self.half
        li_grow = rule("li_enclose_licon")
        licon_span = self._licon_span()
        self.emitter_metal = licon_span + li_grow
        self.base_metal_inner = self.base_inner + rule("difftap_enclose_licon") - li_grow
        # centre line of the base ring's contacts
        self.base_track = self.base_inner + self.tap_width // 2
        self.collector_metal_outer = (self.collector_inner + (self.tap_width + rule("mcon_size")) // 2
                                      + rule("met1_enclose_mcon"))
        self.strap = nm(STRAP)

    def _licon_span(self):
        rule = self.canvas.rule
        size, space = rule("licon_size"), rule("licon_space")
        usable = 2 * (self.emitter - rule("difftap_enclose_licon"))
        count = (usable + space) // (size + space)
        span = count * (size + space) - space
        return span // 2

    def square(self, half):
        return db.Box(-half, -half, half, half)

    def draw(self, cell, join_base=True):
        """Draw the unit. With join_base False the base ring keeps a met1 ring of its own,
        apart from the collector's, for a base on a net other than the substrate's."""
        canvas = self.canvas
        e = self.emitter

        # emitter
        canvas.box(cell, "diff", -e, -e, e, e)
        inset = canvas.rule("difftap_enclose_licon")
        canvas.licons(cell, -e + inset, -e + inset, e - inset, e - inset)
        m = self.emitter_metal
        canvas.box(cell, "li", -m, -m, m, m)
        grow = canvas.rule("met1_enclose_mcon")
        canvas.mcons(cell, -m + grow, -m + grow, m - grow, m - grow)
        canvas.box(cell, "met1", -m, -m, m, m)

        # base ring, in the well
        canvas.tap_ring(cell, self.square(self.base_inner))
        implant_edge = (e + self.base_inner) // 2
        implant_edge -= implant_edge % 5
        canvas.box(cell, "psdm", -implant_edge, -implant_edge, implant_edge, implant_edge)
        boundary = (self.nwell + self.collector_inner) // 2
        boundary -= boundary % 5
        canvas.region(cell, "nsdm", db.Region(self.square(boundary)) - db.Region(self.square(implant_edge)))
        canvas.box(cell, "nwell", -self.nwell, -self.nwell, self.nwell, self.nwell)

        # collector ring, in the substrate
        canvas.tap_ring(cell, self.square(self.collector_inner))
        canvas.region(cell, "psdm", db.Region(self.square(self.half)) - db.Region(self.square(boundary)))

        # base and collector join on one met1 annulus
        if join_base:
            canvas.region(cell, "met1", db.Region(self.square(self.collector_metal_outer))
                          - db.Region(self.square(self.base_metal_inner)))

        # collector straps to the neighbours
        s = self.strap // 2
        h = self.half
        inner = self.collector_metal_outer - nm(0.01)
        for box in (db.Box(-h, -s, -inner, s), db.Box(inner, -s, h, s),
                    db.Box(-s, -h, s, -inner), db.Box(-s, inner, s, h)):
            canvas.box(cell, "met1", box.left, box.bottom, box.right, box.top)
        canvas.box(cell, "pnp_marker", -self.half, -self.half, self.half, self.half)

    def tie_emitter(self, cell):
        """Join the emitter to the base ring on met1, for a dummy."""
        s = self.strap // 2
        self.canvas.box(cell, "met1", -self.base_metal_inner - nm(0.01), -s, -self.emitter_metal + nm(0.01), s)
