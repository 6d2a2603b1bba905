"""Check the guard rings of a cell: a closed p-tap ring on VSS around every device,
and a closed n-tap ring on VDD around every PMOS."""

import klayout.db as db

GROUND = "VSS"
SUPPLY = "VDD"

# Every point of a ring's tap must lie within this many um of a licon on the ring,
# and of an mcon under the ring's met1. The reach is measured in x and in y
# separately, so a contact serves a square around it, and two neighbouring contacts
# may stand up to twice the reach apart. Our rings are drawn at a 0.51 um contact
# pitch, so a few missing cuts pass while a side without contacts fails.
CONTACT_REACH = 2.0

# every GDS stream opens with a HEADER record
GDS_HEADER = b"\x00\x06\x00\x02"

LABELS = {"li_label": "li", "met1_label": "met1", "met2_label": "met2", "met3_label": "met3"}
CONDUCTORS = ("li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4")
CONNECTIONS = (("li", "mcon"), ("mcon", "met1"), ("met1", "via1"), ("via1", "met2"), ("met2", "via2"),
               ("via2", "met3"), ("met3", "via3"), ("via3", "met4"))


def check(gds_path, cell_name, kit):
    """Problems with the guard rings of `cell_name`, an empty list if there are none.

    A file that cannot be opened raises OSError, and a file that is not a readable
    GDS or lacks the cell raises ValueError.
    """
    layout, cell = read(gds_path, cell_name)
    layers = Layers(layout, cell, kit)
    problems = []

    labels = {net: net_labels(layout, cell, kit, net) for net in (GROUND, SUPPLY)}
    if not labels[GROUND]:
        problems.append(f"no {GROUND} label on li, met1, met2 or met3 in cell {cell_name}")

    # devices
    nwell, diff, psdm = layers["nwell"], layers["diff"], layers["psdm"]
    emitters = diff & nwell & layers["pnp_marker"] & psdm
    gates = layers["poly"] & diff
    pmos = (diff & psdm & nwell).interacting(layers["poly"]).not_interacting(emitters)
    if emitters.is_empty() and gates.is_empty():
        problems.append(f"no PNP or MOS found in cell {cell_name}")
        return problems
    nets = Nets(layers)

    # p-tap ring around the whole cell
    devices = emitters + gates + nwell
    ptap = (layers["tap"] & psdm) - nwell
    rings = [polygon for polygon in ptap.each()
             if any((devices - hole).is_empty() for hole in holes(polygon))]
    if not rings:
        found = " and ".join(counted(region.count(), noun) for region, noun in
                             ((emitters, "PNP"), (gates, "MOS gate")) if not region.is_empty())
        problems.append(f"no closed p-tap ring encloses all {found} of cell {cell_name}, "
                        f"which with their nwells span {layers.box_text(devices.bbox())}")
    ground, label_problems = label_nets(labels[GROUND], nets, layers)
    problems += label_problems
    ring_problems = []
    for polygon in rings:
        found, ring_nets = ring_check(polygon, layers, nets)
        if ring_nets:
            found += [f"{where} is on another net than the guard ring"
                      for cluster, where in ground if cluster not in ring_nets]
            if labels[GROUND]:
                found += off_net(ring_nets, {cluster for cluster, _ in ground}, GROUND, layers)
        if not found:
            ring_problems = []
            break
        if len(rings) > 1:
            where = layers.box_text(polygon.bbox())
            found = [f"p-tap ring {where}: {problem}" for problem in found]
        ring_problems.extend(found)
    problems += ring_problems

    if not pmos.is_empty():
        if not labels[SUPPLY]:
            problems.append(f"no {SUPPLY} label on li, met1, met2 or met3 in cell {cell_name}")
        problems += supply_rings(pmos, labels[SUPPLY], layers, nets)
    return problems


def supply_rings(pmos, labels, layers, nets):
    """Problems of the n-tap rings around the PMOS. Without a VDD label, a ring on any
    net will do."""
    supply, problems = label_nets(labels, nets, layers)
    supply = {cluster for cluster, _ in supply}
    ntap = layers["tap"] & layers["nsdm"] & layers["nwell"]
    bare = pmos
    wells = {}
    for polygon in ntap.each():
        hollow = sum(holes(polygon), db.Region())
        if pmos.inside(hollow).is_empty():
            continue
        found, ring_nets = ring_check(polygon, layers, nets)
        on_supply = not supply.isdisjoint(ring_nets)
        if on_supply:
            found += off_net(ring_nets, supply, SUPPLY, layers)
        if on_supply or not labels:
            bare = bare.not_inside(hollow)
        where = layers.box_text(polygon.bbox())
        problems += [f"n-tap ring {where}: {problem}" for problem in found]
        well = next(layers["nwell"].interacting(db.Region(polygon)).each())
        if ring_nets:
            wells.setdefault(well, []).append((where, set(ring_nets)))

    # rings on different nets must not share a well
    for well, tied in wells.items():
        for (where, ring_nets), (other, other_nets) in zip(tied, tied[1:]):
            if ring_nets.isdisjoint(other_nets):
                problems.append(f"the nwell at {layers.box_text(well.bbox())} joins the n-tap rings "
                                f"{where} and {other}, which are on different nets")

    for well in layers["nwell"].interacting(bare).each():
        group = bare.interacting(db.Region(well))
        verb = "is" if group.count() == 1 else "are"
        problems.append(f"{counted(group.count(), 'PMOS diffusion')} at {layers.box_text(group.bbox())} "
                        f"{verb} in no closed n-tap ring on {SUPPLY}")
    return problems


def read(path, cell_name):
    try:
        with open(path, "rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise OSError(f"cannot open {path}: {error.strerror}") from None
    if header != GDS_HEADER:
        raise ValueError(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"cannot read {path}: {error}") from None

    cell = layout.cell(cell_name)
    if cell is None:
        names = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise ValueError(f"cell {cell_name} is not in {path} (its top cells: {names})")
    return layout, cell


class Layers:
    """Merged, flattened shapes of the cell, looked up by the kit's layer names."""

    def __init__(self, layout, cell, kit):
        self.layout = layout
        self.cell = cell
        self.kit = kit
        self.dbu = layout.dbu
        self.regions = {}

    def __getitem__(self, name):
        if name not in self.regions:
            index = self.layout.find_layer(*self.kit.LAYERS[name])
            region = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
            self.regions[name] = region.merged()
        return self.regions[name]

    def point_text(self, point):
        return f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f})"

    def box_text(self, box):
        return f"{self.point_text(box.p1)}-{self.point_text(box.p2)}"


def net_labels(layout, cell, kit, net):
    """(net, label layer, metal layer, position) of each text `net` in the cell itself."""
    labels = []
    for label, metal in LABELS.items():
        index = layout.find_layer(*kit.LAYERS[label])
        if index is None:
            continue
        for shape in cell.each_shape(index):
            if shape.is_text() and shape.text_string == net:
                text = shape.text
                labels.append((net, label, metal, db.Point(text.x, text.y)))
    return labels


def holes(polygon):
    return [db.Region(db.Polygon(list(polygon.each_point_hole(index)))) for index in range(polygon.holes())]


def counted(count, noun, plural=None):
    return f"{count} {noun if count == 1 else plural or noun + 's'}"


def spread(ring, cuts, name, layers):
    """A problem if some of the ring's tap is beyond the reach of every cut."""
    if cuts.is_empty():
        return f"no {name} on the guard ring"
    reach = int(round(CONTACT_REACH / layers.dbu))
    far = ring - cuts.sized(reach)
    if far.is_empty():
        return None
    count = far.count()
    verb = "is" if count == 1 else "are"
    return (f"{counted(count, 'stretch', 'stretches')} of the guard ring's tap {verb} "
            f"more than {CONTACT_REACH} um from any {name}, the first near {layers.point_text(first(far))}")


def first(region):
    """Centre of the region's lowest-left polygon, to point at in a message."""
    boxes = [polygon.bbox() for polygon in region.each()]
    return min(boxes, key=lambda box: (box.left, box.bottom)).center()


def ring_check(polygon, layers, nets):
    """Contact problems of one tap ring, and the nets of its met1 as {cluster: probe}."""
    ring = db.Region(polygon)
    problems = []

    # contacts on the tap
    licons = layers["licon"].inside(ring)
    problems.append(spread(ring, licons, "licon", layers))
    bare = licons.not_inside(layers["li"])
    if not bare.is_empty():
        problems.append(f"{bare.count()} licons on the guard ring have no li over them, "
                        f"the first near {layers.point_text(first(bare))}")

    # met1 strap
    ring_li = layers["li"].interacting(licons)
    mcons = layers["mcon"].inside(ring_li).inside(layers["met1"])
    problems.append(spread(ring, mcons, "mcon under met1", layers))
    problems = [problem for problem in problems if problem]

    ring_nets = {}
    for metal in layers["met1"].interacting(mcons).each():
        probe = first(mcons.interacting(db.Region(metal)))
        ring_nets[nets.probe("met1", probe).cluster_id] = probe
    return problems, ring_nets


def label_nets(labels, nets, layers):
    """(cluster, description) of each label on metal, and a problem for each label on none."""
    found, problems = [], []
    for net, label, metal, position in labels:
        where = f"{net} label on {label} at {layers.point_text(position)}"
        probed = nets.probe(metal, position)
        if probed is None:
            problems.append(f"{where} is on no {metal}")
        else:
            found.append((probed.cluster_id, where))
    return found, problems


def off_net(ring_nets, clusters, net, layers):
    return [f"guard ring met1 near {layers.point_text(probe)} is not on {net}"
            for cluster, probe in ring_nets.items() if cluster not in clusters]


class Nets:
    """Flat connectivity from li up to met2."""

    def __init__(self, layers):
        self.extractor = db.LayoutToNetlist(layers.cell.name, layers.dbu)
        self.regions = {name: layers[name] for name in CONDUCTORS}
        for name, region in self.regions.items():
            self.extractor.register(region, name)
            self.extractor.connect(region)
        for lower, upper in CONNECTIONS:
            self.extractor.connect(self.regions[lower], self.regions[upper])
        self.extractor.extract_netlist()

    def probe(self, layer, point):
        return self.extractor.probe_net(self.regions[layer], point)
