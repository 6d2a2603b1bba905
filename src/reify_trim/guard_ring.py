"""Check that a closed p-tap guard ring on VSS encloses every PNP of a cell."""

import klayout.db as db

NET = "VSS"

# Every point of the ring's tap must lie within this many um of a licon on the ring,
# and of an mcon under the ring's met1. The reach is measured in x and in y
# separately, so a contact serves a square around it, and two neighbouring contacts
# may stand up to twice the reach apart. Our rings are drawn at a 0.51 um contact
# pitch, so a few missing cuts pass while a side without contacts fails.
CONTACT_REACH = 2.0

# every GDS stream opens with a HEADER record
GDS_HEADER = b"\x00\x06\x00\x02"

LABELS = {"li_label": "li", "met1_label": "met1", "met2_label": "met2"}
CONDUCTORS = ("li", "mcon", "met1", "via1", "met2")
CONNECTIONS = (("li", "mcon"), ("mcon", "met1"), ("met1", "via1"), ("via1", "met2"))


def check(gds_path, cell_name, kit):
    """Problems with the guard ring of `cell_name`, an empty list if there are none.

    A file that cannot be opened raises OSError, and a file that is not a readable
    GDS or lacks the cell raises ValueError.
    """
    layout, cell = read(gds_path, cell_name)
    layers = Layers(layout, cell, kit)
    problems = []

    labels = vss_labels(layout, cell, kit)
    if not labels:
        problems.append(f"no {NET} label on li, met1 or met2 in cell {cell_name}")

    # PNPs
    emitters = layers["diff"] & layers["nwell"] & layers["pnp_marker"] & layers["psdm"]
    if emitters.is_empty():
        problems.append(f"no PNP found in cell {cell_name}")
        return problems
    wells = layers["nwell"].interacting(emitters)

    # guard ring candidates
    ptap = (layers["tap"] & layers["psdm"]) - layers["nwell"]
    rings = [polygon for polygon in ptap.each() if encloses(polygon, wells)]
    if not rings:
        problems.append(f"no closed p-tap ring encloses all {emitters.count()} PNPs of cell {cell_name}")
        return problems

    nets = Nets(layers)
    ring_problems = []
    for polygon in rings:
        found = ring_check(db.Region(polygon), layers, nets, labels)
        if not found:
            return problems
        if len(rings) > 1:
            where = layers.box_text(polygon.bbox())
            found = [f"ring {where}: {problem}" for problem in found]
        ring_problems.extend(found)
    return problems + ring_problems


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


def vss_labels(layout, cell, kit):
    """(label layer, metal layer, position) of each VSS text in the cell itself."""
    labels = []
    for label, metal in LABELS.items():
        index = layout.find_layer(*kit.LAYERS[label])
        if index is None:
            continue
        for shape in cell.each_shape(index):
            if shape.is_text() and shape.text_string == NET:
                text = shape.text
                labels.append((label, metal, db.Point(text.x, text.y)))
    return labels


def encloses(polygon, wells):
    for index in range(polygon.holes()):
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
        if (wells - hole).is_empty():
            return True
    return False


def spread(ring, cuts, name, layers):
    """A problem if some of the ring's tap is beyond the reach of every cut."""
    if cuts.is_empty():
        return f"no {name} on the guard ring"
    reach = int(round(CONTACT_REACH / layers.dbu))
    far = ring - cuts.sized(reach)
    if far.is_empty():
        return None
    count = far.count()
    stretches = "1 stretch" if count == 1 else f"{count} stretches"
    verb = "is" if count == 1 else "are"
    return (f"{stretches} of the guard ring's tap {verb} more than {CONTACT_REACH} um from any {name}, "
            f"the first near {layers.point_text(first(far))}")


def first(region):
    """Centre of the region's lowest-left polygon, to point at in a message."""
    boxes = [polygon.bbox() for polygon in region.each()]
    return min(boxes, key=lambda box: (box.left, box.bottom)).center()


def ring_check(ring, layers, nets, labels):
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
    if mcons.is_empty():
        return problems

    # VSS net
    ring_nets = {}
    for metal in layers["met1"].interacting(mcons).each():
        probe = first(mcons.interacting(db.Region(metal)))
        net = nets.probe("met1", probe)
        ring_nets[net.cluster_id] = probe
    vss_nets = set()
    for label, metal, position in labels:
        net = nets.probe(metal, position)
        where = f"{NET} label on {label} at {layers.point_text(position)}"
        if net is None:
            problems.append(f"{where} is on no {metal}")
        elif net.cluster_id not in ring_nets:
            problems.append(f"{where} is on another net than the guard ring")
        else:
            vss_nets.add(net.cluster_id)
    if labels:
        for cluster, probe in ring_nets.items():
            if cluster not in vss_nets:
                problems.append(f"guard ring met1 near {layers.point_text(probe)} is not on {NET}")
    return problems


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
