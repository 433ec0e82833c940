import os
import re

DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}


# NETLIST
class Device:
    def __init__(self, name, nets, model, params):
        self.name = name
        self.nets = nets
        self.model = model
        self.w = params.get("w")
        self.l = params.get("l")

    @property
    def group(self):
        return re.sub(r"_\d+$", "", self.name)

    @property
    def index(self):
        match = re.search(r"_(\d+)$", self.name)
        return int(match.group(1)) if match else 0


def read_cells(folder, top):
    """Flatten the top cell of folder/*.spice into devices on flat net names."""
    subckts = {}
    for path in sorted(os.listdir(folder)):
        if not path.endswith(".spice"):
            continue
        current = None
        for line in open(os.path.join(folder, path)):
            line = line.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                current = subckts[words[1]] = {"ports": words[2:], "lines": []}
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                current["lines"].append(words)
    devices = []
    internal = {}

    def expand(cell, mapping):
        for words in subckts[cell]["lines"]:
            name = words[0].lower()
            args = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            master, pins = args[-1], args[:-1]
            nets = []
            for pin in pins:
                if pin not in mapping:
                    owner = internal.setdefault(pin, cell)
                    if owner != cell:
                        raise ValueError(f"net {pin} is internal to both {owner} and {cell}")
                    mapping[pin] = pin
                nets.append(mapping[pin])
            if master in subckts:
                if len(nets) != len(subckts[master]["ports"]):
                    raise ValueError(f"{name} gives {len(nets)} nets to {master}")
                expand(master, dict(zip(subckts[master]["ports"], nets)))
            elif master in DEVICES:
                devices.append(Device(name, nets, master, params))
            else:
                raise ValueError(f"{name} in {cell} instantiates {master}, which is neither a cell nor a kit device")

    if top not in subckts:
        raise ValueError(f"no subcircuit {top} in {folder}")
    ports = subckts[top]["ports"]
    expand(top, {port: port for port in ports})
    names = [device.name for device in devices]
    if len(names) != len(set(names)):
        raise ValueError("instance names repeat across the cells")
    return {device.name: device for device in devices}, ports


def microns(value):
    value = value.strip().lower()
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}.get(value[-1])
    return float(value[:-1]) * scale if scale else float(value) * 1e6



# ARRANGEMENTS
def group(devices, prefix):
    found = sorted((d for d in devices.values() if d.group == prefix), key=lambda d: d.index)
    if not found:
        raise KeyError(f"no instances {prefix}_N in the cells")
    return found


def interdigitate(first, second):
    return [device for pair in zip(first, second) for device in pair]


def common_centroid(first, second):
    """Two rows, ABBA over BAAB, each holding half of each group."""
    a, b = list(first), list(second)
    rows = ([], [])
    for row, pattern in ((0, "ABBA"), (1, "BAAB")):
        for position in range((len(first) + len(second)) // 2 + row * ((len(first) + len(second)) % 2)):
            letter = pattern[position % 4]
            source = a if (letter == "A" and a) or not b else b
            rows[row].append(source.pop(0))
    return rows


def framed(devices, ends=()):
    """Dummies at both ends of an array, with ends (such as decoupling devices) outside them."""
    ends = list(ends)
    half = len(ends) // 2
    return ends[:half] + [None] + list(devices) + [None] + ends[half:]


def tie_places(widths, tall, gap, tie_width, reach):
    """Indices of the slots before which a substrate tie goes, so that every tall slot lies within
    reach of a tie on its left: left to right, a tie stands just before the first tall slot whose
    far edge the last tie can't reach."""
    if len(widths) != len(tall):
        raise ValueError(f"{len(widths)} slot widths for {len(tall)} slots")
    places, tie_edge, x = [], None, 0.0
    for index, (width, needs) in enumerate(zip(widths, tall)):
        if needs and (tie_edge is None or x + width - tie_edge > reach):
            places.append(index)
            tie_edge = x + tie_width
            x += tie_width + gap
        x += width + gap
    return places


def mirror_order(nets):
    """Half a's nets, then the shared ones, then half b's in mirror order, so both halves see alike neighbours."""
    paired = sorted(net for net in nets if net.endswith("a") and net[:-1] + "b" in nets)
    shared = sorted(net for net in nets if net not in paired and net[:-1] + "a" not in paired)
    return list(reversed(paired)) + shared + [net[:-1] + "b" for net in paired]
