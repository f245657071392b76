"""CDL reading and SPICE subcircuit writing for the flop benches."""

import re
from pathlib import Path

# Source and drain are one contacted diffusion each, 0.29 um long, as in the
# inverter study.
DIFFUSION = 0.29

SIZE = re.compile(r"^([WL])=([0-9.]+)$", re.IGNORECASE)


class NetlistError(Exception):
    pass


class Device:
    def __init__(self, name, drain, gate, source, body, model, width, length):
        self.name = name
        self.drain = drain
        self.gate = gate
        self.source = source
        self.body = body
        self.model = model
        self.width = width
        self.length = length

    @property
    def area(self):
        return self.width * self.length

    @property
    def is_nfet(self):
        return "nfet" in self.model

    def copy(self, **changes):
        fields = dict(vars(self))
        fields.update(changes)
        return Device(**fields)


class Cell:
    def __init__(self, name, pins, devices):
        self.name = name
        self.pins = pins
        self.devices = devices

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise NetlistError(f"{self.name} has no device {name}")

    def variant(self, name, sizes=None, extra=(), rewire=None):
        """A copy of the cell with new sizes, rewired devices or extra devices."""
        devices = []
        for device in self.devices:
            changes = {}
            if sizes and device.name in sizes:
                changes["width"], changes["length"] = sizes[device.name]
            if rewire and device.name in rewire:
                changes.update(rewire[device.name])
            devices.append(device.copy(**changes))
        devices += list(extra)
        known = {device.name for device in self.devices}
        for key in list(sizes or {}) + list(rewire or {}):
            if key not in known:
                raise NetlistError(f"{self.name} has no device {key}")
        return Cell(name, self.pins, devices)


def read_cdl(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    name, pins, devices = None, None, []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        keyword = fields[0].upper()
        if keyword == ".SUBCKT":
            name, pins = fields[1], fields[2:]
        elif keyword == ".ENDS":
            break
        elif keyword.startswith("M"):
            if len(fields) != 8:
                raise NetlistError(f"{path}:{number}: expected 'M d g s b model W= L='")
            sizes = {}
            for field in fields[6:]:
                match = SIZE.match(field)
                if not match:
                    raise NetlistError(f"{path}:{number}: bad size '{field}'")
                sizes[match.group(1).upper()] = float(match.group(2))
            devices.append(Device(fields[0], *fields[1:6], sizes["W"], sizes["L"]))
        else:
            raise NetlistError(f"{path}:{number}: unexpected line '{line}'")
    if name is None or not devices:
        raise NetlistError(f"{path} holds no subcircuit")

    # SPICE folds case, so d and D would silently be one net
    spelled = {}
    for net in pins + [n for d in devices for n in (d.drain, d.gate, d.source, d.body)]:
        other = spelled.setdefault(net.lower(), net)
        if other != net:
            raise NetlistError(f"{path}: nets {other} and {net} differ only in case")
    return Cell(name, pins, devices)


def subckt(cell, offsets=()):
    """SPICE text of a cell with kit subcircuit instances.

    Each device named in offsets gets a source in series with its gate, set
    by the instance parameter off_NAME, which shifts its threshold by that
    many volts (positive weakens an nfet).
    """
    params = " ".join(f"off_{name.lower()}=0" for name in offsets)
    lines = [f".subckt {cell.name} {' '.join(cell.pins)} {params}".rstrip()]
    for device in cell.devices:
        gate = device.gate
        if device.name in offsets:
            gate = f"g_{device.name.lower()}"
            sign = "" if device.is_nfet else "-"
            lines.append(f"v_{device.name.lower()} {device.gate} {gate} dc {{{sign}off_{device.name.lower()}}}")
        width = f"{device.width:g}"
        lines.append(
            f"x{device.name.lower()} {device.drain} {gate} {device.source} {device.body} {device.model} "
            f"w={width} l={device.length:g} "
            f"ad={DIFFUSION * device.width:.4g} as={DIFFUSION * device.width:.4g} "
            f"pd={2 * (device.width + DIFFUSION):.4g} ps={2 * (device.width + DIFFUSION):.4g}")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines)
