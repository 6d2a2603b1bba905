"""Device and wiring primitives drawn with klayout.db.

Every coordinate is in database units of 1 nm. Rules and layers come from the kit module,
so nothing here names a layer number.
"""

import klayout.db as db

DBU = 0.001
# contacts along a tap ring, centre to centre at the least
RING_CONTACT_PITCH = 0.51


def nm(value_um):
    """Microns to database units, on the 5 nm manufacturing grid."""
    return int(round(value_um * 200.0)) * 5


class Canvas:
    def __init__(self, kit, layout=None):
        self.kit = kit
        self.rules = kit.RULES
        self.layout = layout or db.Layout()
        self.layout.dbu = DBU
        self.layer_index = {}

    def layer(self, name):
        if name not in self.layer_index:
            number, datatype = self.kit.LAYERS[name]
            self.layer_index[name] = self.layout.layer(number, datatype)
        return self.layer_index[name]

    def rule(self, name):
        return nm(self.rules[name])

    def cell(self, name):
        existing = self.layout.cell(name)
        return existing if existing is not None else self.layout.create_cell(name)

    def box(self, cell, layer, left, bottom, right, top):
        cell.shapes(self.layer(layer)).insert(db.Box(left, bottom, right, top))

    def region(self, cell, layer, region):
        cell.shapes(self.layer(layer)).insert(region)

    def label(self, cell, layer, text, x, y):
        cell.shapes(self.layer(layer)).insert(db.Text(text, db.Trans(x, y)))

    # cut arrays

    def cuts(self, cell, layer, size, space, left, bottom, right, top):
        """Fill a box with as many cuts as fit, centred; returns the count."""
        pitch = size + space
        columns = max(0, (right - left + space) // pitch)
        rows = max(0, (top - bottom + space) // pitch)
        if columns == 0 or rows == 0:
            return 0
        x0 = left + ((right - left) - (columns * pitch - space)) // 2
        y0 = bottom + ((top - bottom) - (rows * pitch - space)) // 2
        x0 -= x0 % 5
        y0 -= y0 % 5
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * pitch
                y = y0 + row * pitch
                self.box(cell, layer, x, y, x + size, y + size)
        return columns * rows

    def licons(self, cell, left, bottom, right, top):
        return self.cuts(cell, "licon", self.rule("licon_size"), self.rule("licon_space"),
                         left, bottom, right, top)

    def mcons(self, cell, left, bottom, right, top):
        return self.cuts(cell, "mcon", self.rule("mcon_size"), self.rule("mcon_space"),
                         left, bottom, right, top)

    def via1(self, cell, x, y):
        """One via1 centred on (x, y), with the enclosing met1 and met2 squares."""
        half = self.rule("via1_size") // 2
        half -= half % 5
        size = self.rule("via1_size")
        left, bottom = x - half, y - half
        self.box(cell, "via1", left, bottom, left + size, bottom + size)
        for metal, enclose in (("met1", "met1_enclose_via1"), ("met2", "met2_enclose_via1")):
            grow = self.rule(enclose)
            self.box(cell, metal, left - grow, bottom - grow, left + size + grow, bottom + size + grow)

    def via2(self, cell, x, y):
        """One via2 centred on (x, y), with the enclosing met2 and met3 squares."""
        self._via(cell, "via2", x, y, (("met2", "met2_enclose_via2"), ("met3", "met3_enclose_via2")))

    def via3(self, cell, x, y):
        """One via3 centred on (x, y) on a vertical met3 wire, with the enclosing met3 and met4.
        The met3 takes the wider enclosure along the wire, so it is no wider than a trunk."""
        self._via(cell, "via3", x, y, (("met3", "met3_enclose_via3_side", "met3_enclose_via3"),
                                       ("met4", "met4_enclose_via3", "met4_enclose_via3")))

    def _via(self, cell, cut, x, y, metals):
        size = self.rule(f"{cut}_size")
        half = size // 2
        half -= half % 5
        left, bottom = x - half, y - half
        self.box(cell, cut, left, bottom, left + size, bottom + size)
        for metal, *enclose in metals:
            across, along = (self.rule(name) for name in (enclose * 2)[:2])
            self.box(cell, metal, left - across, bottom - along, left + size + across, bottom + size + along)

    # rings

    def ring_region(self, inner, width):
        outer = inner.enlarged(width, width)
        return db.Region(outer) - db.Region(inner)

    def tap_ring(self, cell, inner):
        """Tap, contacts, li and met1 of a ring one contact wide around the box `inner`.

        The implant and well are left to the caller, because neighbouring implants must
        be merged across gaps. Returns the tap's outer box.
        """
        licon = self.rule("licon_size")
        enclose = self.rule("difftap_enclose_licon")
        width = licon + 2 * enclose
        outer = inner.enlarged(width, width)
        self.region(cell, "tap", self.ring_region(inner, width))

        li_enclose = self.rule("li_enclose_licon")
        li_inner = inner.enlarged(enclose - li_enclose, enclose - li_enclose)
        self.region(cell, "li", self.ring_region(li_inner, licon + 2 * li_enclose))

        pitch = nm(RING_CONTACT_PITCH)
        self._ring_cuts(cell, "licon", licon, inner.enlarged(enclose, enclose), pitch)
        mcon = self.rule("mcon_size")
        mcon_inner = inner.enlarged((width - mcon) // 2, (width - mcon) // 2)
        self._ring_cuts(cell, "mcon", mcon, mcon_inner, pitch)
        grow = self.rule("met1_enclose_mcon")
        self.region(cell, "met1", self.ring_region(mcon_inner.enlarged(-grow, -grow), mcon + 2 * grow))
        return outer

    def guard_ring(self, cell, inner, kind):
        """A whole guard ring around `inner`: tap, contacts, li and met1, its implant,
        and for an n-tap ring the well under it. Returns the outer box of the metal."""
        outer = self.tap_ring(cell, inner)
        implant = self.rule("implant_enclose_difftap")
        name = "psdm" if kind == "p" else "nsdm"
        self.region(cell, name, db.Region(outer.enlarged(implant, implant))
                    - db.Region(inner.enlarged(-implant, -implant)))
        if kind == "n":
            tap = (outer.width() - inner.width()) // 2
            well = max(self.rule("nwell_enclose_ntap"), (self.rule("nwell_width") - tap + 9) // 10 * 5)
            self.region(cell, "nwell", db.Region(outer.enlarged(well, well)) - db.Region(inner.enlarged(-well, -well)))
        mcon = self.rule("mcon_size")
        grow = (outer.width() - inner.width()) // 4 + mcon // 2 + self.rule("met1_enclose_mcon")
        return inner.enlarged(grow, grow)

    def _ring_cuts(self, cell, layer, size, inner, pitch):
        """Cuts along the four sides of a ring whose cut line starts at `inner`'s edge
        and runs outward by `size`. Corners get one cut each."""
        left, bottom, right, top = inner.left - size, inner.bottom - size, inner.right, inner.top
        corners = [(left, bottom), (right, bottom), (left, top), (right, top)]
        for x, y in corners:
            self.box(cell, layer, x, y, x + size, y + size)
        for start, stop, fixed, horizontal in (
            (left + size, right, bottom, True),
            (left + size, right, top, True),
            (bottom + size, top, left, False),
            (bottom + size, top, right, False),
        ):
            span = stop - start
            count = max(0, (span - pitch + size) // pitch)
            if count == 0:
                continue
            gap = (span - count * size) // (count + 1)
            gap -= gap % 5
            offset = start + (span - count * size - (count - 1) * gap) // 2
            offset -= offset % 5
            for index in range(count):
                position = offset + index * (size + gap)
                if horizontal:
                    self.box(cell, layer, position, fixed, position + size, fixed + size)
                else:
                    self.box(cell, layer, fixed, position, fixed + size, position + size)
