"""Cells as lists of devices, shared by the schematic writer and the quick SPICE view."""

from dataclasses import dataclass, field

# device kinds and their pins in the kit's order
PINS = {
    "pfet": ("D", "G", "S", "B"),
    "pfet_lvt": ("D", "G", "S", "B"),
    "nfet": ("D", "G", "S", "B"),
    "pnp": ("collector", "base", "emitter"),
    "res": ("P", "M", "B"),
}


class CircuitError(ValueError):
    pass


@dataclass
class Device:
    name: str
    kind: str  # a key of PINS, or "cell" for an instance of one of our cells
    pins: dict
    w: float | None = None
    l: float | None = None
    nf: int = 1
    cell: str | None = None

    def check(self, cells=None):
        if self.kind == "cell":
            if not self.name or self.name[0] not in "xX":
                raise CircuitError(f"cell instance {self.name} must be named with a leading X")
            if cells is None or self.cell not in cells:
                raise CircuitError(f"{self.name} instantiates unknown cell {self.cell!r}")
            wanted = tuple(cells[self.cell].ports)
        elif self.kind in PINS:
            wanted = PINS[self.kind]
        else:
            raise CircuitError(f"{self.name} has unknown kind {self.kind!r}")
        if set(self.pins) != set(wanted):
            raise CircuitError(f"{self.name} connects pins {sorted(self.pins)}, not {list(wanted)}")
        if self.kind in ("pfet", "pfet_lvt", "nfet", "res"):
            if not (self.w and self.l and self.w > 0 and self.l > 0):
                raise CircuitError(f"{self.name} needs a positive W and L, has {self.w} and {self.l}")
        if not isinstance(self.nf, int) or self.nf < 1:
            raise CircuitError(f"{self.name} has {self.nf!r} fingers")
        return wanted


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    # pin directions for the symbol, by port; inout where absent
    directions: dict = field(default_factory=dict)
    # ports that only the layout's tap ring touches
    ring_ports: tuple = ()

    def add(self, device):
        if any(other.name == device.name for other in self.devices):
            raise CircuitError(f"{self.name} already has a device {device.name}")
        self.devices.append(device)
        return device

    def nets(self):
        found = set()
        for device in self.devices:
            found.update(device.pins.values())
        return found

    def check(self, cells=None):
        for device in self.devices:
            device.check(cells)
        missing = [port for port in self.ports if port not in self.nets() and port not in self.ring_ports]
        if missing:
            raise CircuitError(f"{self.name} has ports {', '.join(missing)} that no device touches")

    def count(self, kind):
        return sum(1 for device in self.devices if device.kind == kind)


def stack(cell, name, kind, top, bottom, gate, bulk, w, l, devices):
    """A long device as equal devices in series, top to bottom (source at top for a PMOS)."""
    if not isinstance(devices, int) or isinstance(devices, bool) or devices < 1:
        raise CircuitError(f"{name} needs a whole number of devices in its stack, not {devices!r}")
    nodes = [top] + [f"{name}_s{index}" for index in range(1, devices)] + [bottom]
    for index in range(devices):
        if kind == "nfet":
            pins = {"D": nodes[index], "G": gate, "S": nodes[index + 1], "B": bulk}
        else:
            pins = {"S": nodes[index], "G": gate, "D": nodes[index + 1], "B": bulk}
        suffix = "" if devices == 1 else f"_{index}"
        cell.add(Device(f"{name}{suffix}", kind, pins, w=w, l=l))


def spice(cell, kit, cells=None):
    """The cell as a SPICE .subckt, in the kit's instance form."""
    models = {"pfet": kit.PFET_MODEL, "pfet_lvt": kit.PFET_LVT_MODEL, "nfet": kit.NFET_MODEL,
              "pnp": kit.PNP_MODEL, "res": kit.RES_MODEL}
    cell.check(cells)
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        if device.kind == "cell":
            nets = [device.pins[port] for port in cells[device.cell].ports]
            lines.append(f"{device.name} {' '.join(nets)} {device.cell}")
            continue
        nets = [device.pins[pin] for pin in PINS[device.kind]]
        line = f"x{device.name} {' '.join(nets)} {models[device.kind]}"
        if device.kind != "pnp":
            line += f" w={device.w:g} l={device.l:g}"
        if device.nf > 1:
            line += f" nf={device.nf}"
        lines.append(line)
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"
