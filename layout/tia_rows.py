import os
import sys

KLAYOUT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

from tia_cells import Device, microns, mirror_order, tie_places  # noqa: E402

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METAL_LEVELS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIA_BETWEEN = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2",
               ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4"}
SPACING = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21}

WIRE = 0.3          # Metal2 and Metal3 wires
PAD = 0.29          # Metal1 under a Via1
VIA = 0.19
CONTACT = 0.16
GRID = 0.005
TRACK_PITCH = 0.55
DEVICE_GAP = 0.42
STRING_GAP = 0.9   # rppd strings of unequal length: SalBlock, pSD and EXTBlock clear
RPPD_END = 0.61    # an rppd's pSD and EXTBlock past its body, at each end
HEAD_FLOOR = 1.0   # gate heads of narrower devices stand at least this high, so a track fits under them
TAP_DROP = 0.9     # a row's tap ends this far under its bodies
TIE_WIDTH = 0.3    # a vertical substrate tie: one column of contacts
TIE_REACH = 18.0   # every part of an nMOS body this near a substrate tie; latch-up rule LU.b allows 20 um


class NoRoom(RuntimeError):
    """pack() found no track under a net's limit."""

    def __init__(self, message, limit):
        super().__init__(message)
        self.limit = limit


class NoTrack(RuntimeError):
    """A row's tracks can't take all its nets: row names the row, and height the head floor that its
    source and drain tracks had, or gates the gate tracks that it needs."""

    def __init__(self, row, message, height=None, gates=None):
        super().__init__(f"{row}: {message}")
        self.row, self.height, self.gates = row, height, gates


class NoTracks(RuntimeError):
    """Every row that failed in one pass, so that one new attempt mends them all."""

    def __init__(self, rows):
        super().__init__("; ".join(str(row) for row in rows))
        self.rows = rows


# DRAWING
def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}
        self.pcells = {}
        self.nets = {}       # (layer, net) -> Region, for the spacing self-check

    def box(self, layer, x0, y0, x1, y1, net=None):
        x0, y0, x1, y1 = (snap(value) for value in (x0, y0, x1, y1))
        box = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.layer[layer]).insert(box)
        if net is not None and layer in SPACING:
            region = self.nets.setdefault((layer, net), pya.Region())
            region.insert(pya.Box.from_dbox(box * (1 / self.layout.dbu)))

    def via(self, layer, x, y, net=None):
        half = (CONTACT if layer == "Cont" else VIA) / 2
        x, y = snap(x), snap(y)
        self.box(layer, x - half, y - half, x + half, y + half)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise ValueError(f"no PCell {name}")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y, rotation=0, mirror=False):
        trans = pya.DCplxTrans(1.0, rotation, mirror, snap(x), snap(y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def shapes_of(self, cell, layer):
        boxes = []
        for shape in cell.each_shape(self.layer[layer]):
            if shape.is_box() or shape.is_polygon():
                boxes.append(shape.dbbox())
        return boxes

    def label(self, layer, net, x, y):
        number, _ = LAYERS[layer]
        index = self.layout.layer(number, 25)
        self.top.shapes(index).insert(pya.DText(net, pya.DTrans(x, y)))

    def check_spacing(self):
        """Raise on any two nets whose drawn wires on one layer come too close."""
        dbu = self.layout.dbu
        problems = []
        for layer, space in SPACING.items():
            keyed = [(net, region.merged()) for (name, net), region in self.nets.items() if name == layer]
            for index, (net, region) in enumerate(keyed):
                grown = region.sized(int(round(space / dbu)) - 1)
                for other, other_region in keyed[index + 1:]:
                    clash = grown & other_region
                    if not clash.is_empty():
                        box = clash.bbox()
                        problems.append(f"{layer}: {net} against {other} near "
                                        f"({box.center().x * dbu:.2f}, {box.center().y * dbu:.2f})")
        if problems:
            raise RuntimeError("wires too close:\n  " + "\n  ".join(problems[:40]))


# WIRES
def hwire(canvas, layer, net, x0, x1, y, width=WIRE):
    canvas.box(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2, net)


def vwire(canvas, layer, net, x, y0, y1, width=WIRE):
    canvas.box(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2, net)


def stack(canvas, net, x, y, bottom, top, size=WIRE):
    """Vias from layer bottom up to layer top at (x, y) with square pads between."""
    low, high = METAL_LEVELS.index(bottom), METAL_LEVELS.index(top)
    for level in range(low, high):
        lower, upper = METAL_LEVELS[level], METAL_LEVELS[level + 1]
        canvas.via(VIA_BETWEEN[(lower, upper)], x, y)
        if level > low:
            half = max(size, 0.4) / 2
            canvas.box(lower, x - half, y - half, x + half, y + half, net)


class Track:
    def __init__(self, net, y, x0, x1, layer="Metal2"):
        self.net, self.y, self.x0, self.x1, self.layer = net, y, x0, x1, layer

    def reach(self, x):
        self.x0, self.x1 = min(self.x0, x), max(self.x1, x)


def pack(requests, slots_from, pitch):
    """Lowest slot per net whose span is free; requests are (net, x0, x1, limit)."""
    taken = []
    placed = {}
    for net, x0, x1, limit in requests:
        slot = 0
        while True:
            y = slots_from + slot * pitch
            if limit is not None and y > limit + 1e-6:
                raise NoRoom(f"net {net} finds no track below {limit:.2f}", limit)
            if all(not (x0 < b1 + 0.6 and b0 < x1 + 0.6) for s, b0, b1 in taken if s == slot):
                break
            slot += 1
        taken.append((slot, x0, x1))
        placed[net] = y
    return placed


def pack_gates(spans):
    """Lowest gate slot for each net whose span (x0, x1) clears the others on it; widest spans first."""
    slots, taken = {}, []
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: (item[1][0] - item[1][1], item[1][0], item[0])):
        slot = 0
        while any(s == slot and x0 < b1 + 1.2 and b0 < x1 + 1.2 for s, b0, b1 in taken):
            slot += 1
        taken.append((slot, x0, x1))
        slots[net] = slot
    return slots


# MOS ROWS
def slot_lengths(devices):
    """Gate length of every slot; dummies come in pairs and each takes the length of the array it frames."""
    lengths, opening = [], True
    for index, item in enumerate(devices):
        if item in ("gap", "tie"):
            lengths.append(None)
        elif item is None:
            side = devices[index + 1:] if opening else reversed(devices[:index])
            lengths.append(next(microns(d.l) for d in side if isinstance(d, Device) and d.model != "rppd"))
            opening = not opening
        else:
            lengths.append(microns(item.l))
    return lengths


def is_resistor(item):
    return isinstance(item, Device) and item.model == "rppd"


def slot_widths(devices):
    """Width of every slot: a gap, a substrate tie, a MOS finger with its source and drain, or an rppd on its side."""
    widths = []
    for item, length in zip(devices, slot_lengths(devices)):
        if item == "tie":
            widths.append(TIE_WIDTH)
        elif length is None:
            widths.append(1.0)
        elif is_resistor(item):
            widths.append(length + 2 * RPPD_END)
        else:
            widths.append(length + 0.68)
    return widths


def tied(devices, gap=DEVICE_GAP):
    """The slots with a vertical substrate tie within reach of every nMOS body that the row's tap
    can't reach from below."""
    tall = [isinstance(item, Device) and "nmos" in item.model and microns(item.w) + TAP_DROP > TIE_REACH
            for item in devices]
    places = set(tie_places(slot_widths(devices), tall, gap, TIE_WIDTH, TIE_REACH))
    return [slot for index, item in enumerate(devices) for slot in (["tie", item] if index in places else [item])]


def row_width(devices, gap=DEVICE_GAP):
    widths = slot_widths(devices)
    return sum(widths) + gap * (len(widths) - 1)


class MosRow:
    """Single-finger devices side by side, with Metal2 tracks across the bodies and above the gates.

    An rppd in an nMOS row lies on its side, its width across the row, so that its two ends stand
    as strips like a MOS source and drain. Gate heads stand at least floor over the bodies: a row of
    narrow devices raises it to fit more tracks under the heads. A tie slot is a substrate tie that
    rises from the tap as high as the tallest body."""

    def __init__(self, canvas, name, devices, x_center, y, power, gap=DEVICE_GAP, mirrored=False, floor=HEAD_FLOOR,
                 gate_slots=None):
        self.canvas, self.name, self.y = canvas, name, y
        self.mirrored = mirrored
        self.floor = floor
        mos = [d for d in devices if isinstance(d, Device) and not is_resistor(d)]
        self.kind = "p" if "pmos" in mos[0].model else "n"
        if self.kind == "p" and any(is_resistor(d) for d in devices):
            raise ValueError(f"{name}: an rppd in an NWell row would take vdd for its bulk")
        self.power = power
        self.slots = []
        lengths = slot_lengths(devices)
        widths = slot_widths(devices)
        self.dummy_w = min(microns(d.w) for d in mos)
        # A body too narrow for two tracks leaves no room for a rail track across the row, so the
        # rail's strips drop to the tap on Metal1 instead.
        self.narrow = self.dummy_w < 0.4 + TRACK_PITCH + 0.5
        total = sum(widths) + gap * (len(widths) - 1)
        x = x_center - total / 2
        self.x0, self.x1 = x, x + total
        for item, width, length in zip(devices, widths, lengths):
            if item != "gap":
                self.slots.append((item, x, length))
            x += width + gap
        self.draw_devices()
        self.draw_tap()
        # Gate tracks of a mirrored row take a slot each; the others share slots where their spans
        # leave room, and the slots counted here from the pins alone may grow once verticals are known.
        gate_nets = {net for net, _, _, kind in self.pins if kind == "gate"}
        if gate_slots is None:
            gate_slots = len(gate_nets) if mirrored else len(set(pack_gates(self.gate_spans({})).values()))
        self.gate_slots = max(gate_slots, 1)
        self.gate_base = self.y + self.top_of_bodies + 1.0
        self.top_y = self.gate_base + TRACK_PITCH * (self.gate_slots - 1) + 0.15

    def device_params(self, device, length):
        model = "sg13_lv_pmos" if self.kind == "p" else "sg13_lv_nmos"
        if device is None:
            return model, f"{self.dummy_w:g}u", f"{length:g}u"
        return device.model, device.w, device.l

    def draw_devices(self):
        canvas = self.canvas
        rail = self.power[0]
        self.pins = []  # (net, x, y_top_of_body, kind) for every strip and gate
        self.top_of_bodies = 0
        for device, x, length in self.slots:
            if device == "tie":
                continue
            if is_resistor(device):
                self.draw_resistor(device, x)
                continue
            model, w, l = self.device_params(device, length)
            cell = canvas.pcell("pmos" if "pmos" in model else "nmos", model=model, w=w, l=l, ng=1)
            canvas.place(cell, x, self.y)
            width, length = microns(w), microns(l)
            self.top_of_bodies = max(self.top_of_bodies, width)
            strips = sorted(box.center().x for box in canvas.shapes_of(cell, "Metal1"))
            left, right = x + strips[0], x + strips[-1]
            gate = x + 0.34 + length / 2
            if device is None:
                drain, gate_net, source = rail, rail, rail
            else:
                drain, gate_net, source = device.nets[0], device.nets[1], device.nets[2]
            top = self.y + max(width, self.floor)
            self.top_of_bodies = max(self.top_of_bodies, top - self.y)
            diode = gate_net == drain
            contact = max(gate, left + 0.46) if diode else gate
            # gate contact, raised on a stem over a finger narrower than the floor
            canvas.box("GatPoly", x + 0.34, self.y + width, x + 0.34 + length, top + 0.3)
            canvas.box("GatPoly", min(contact - 0.15, x + 0.34), top + 0.25, max(contact + 0.15, x + 0.34 + length), top + 0.55)
            canvas.via("Cont", contact, top + 0.40)
            canvas.box("Metal1", contact - 0.18, top + 0.22, contact + 0.18, top + 0.58, gate_net)
            if device is None:
                canvas.box("Metal1", left - 0.08, top - 0.1, right + 0.08, top + 0.58, rail)
            elif diode:
                canvas.box("Metal1", contact - 0.18, top - 0.1, right + 0.08, top + 0.58, drain)
            for net, strip in ((source, left), (drain, right)):
                if self.narrow and net == rail:
                    canvas.box("Metal1", strip - 0.08, self.y - 1.0, strip + 0.08, self.y + 0.1, net)
                else:
                    self.pins.append((net, strip, top - self.y, "sd"))
                # strips rise to a raised head, so that tracks over them reach the device
                canvas.box("Metal1", strip - 0.08, self.y, strip + 0.08, top, net)
            if device is None:
                continue
            self.pins.append((gate_net, contact, top - self.y, "gate"))

    def draw_resistor(self, device, x):
        """An rppd on its side from x, its first net on the left end and its second on the right."""
        canvas = self.canvas
        width, length = microns(device.w), microns(device.l)
        right = x + RPPD_END + length
        canvas.place(canvas.pcell("rppd", w=device.w, l=device.l, b="0"), right, self.y, rotation=90)
        self.top_of_bodies = max(self.top_of_bodies, width)
        for net, strip in ((device.nets[0], x + RPPD_END - 0.28), (device.nets[1], right + 0.28)):
            self.pins.append((net, strip, width, "sd"))

    def assign_tracks(self, reach=None):
        """Pack the nets onto tracks; reach names the x that each net's wire must also cover."""
        spans = {}
        for net, x, width, kind in self.pins:
            key = (net, kind)
            x0, x1, limit = spans.get(key, (x, x, width))
            spans[key] = (min(x0, x), max(x1, x), min(limit, width))
        for net, xs in (reach or {}).items():
            for kind in ("sd", "gate"):
                if (net, kind) in spans:
                    x0, x1, limit = spans[(net, kind)]
                    spans[(net, kind)] = (min([x0] + xs), max([x1] + xs), limit)
        self.sd, self.gate = {}, {}
        reserved = [] if self.narrow else [net for net in self.power if (net, "sd") in spans]
        requests = [(net, self.x0 - 0.5, self.x1 + 0.5, None) for net in reserved]
        others = sorted((limit, x0, net) for (net, kind), (x0, x1, limit) in spans.items()
                        if kind == "sd" and net not in reserved)
        requests += [(net, spans[(net, "sd")][0] - 0.3, spans[(net, "sd")][1] + 0.3,
                      self.y + spans[(net, "sd")][2] - 0.5) for limit, x0, net in others]
        if self.mirrored:
            names = mirror_order([net for (net, kind) in spans if kind == "sd"])
            placed = {net: self.y + 0.4 + slot * TRACK_PITCH for slot, net in enumerate(names)}
        else:
            try:
                placed = pack(requests, self.y + 0.4, TRACK_PITCH)
            except NoRoom as error:
                # the head floor that would let every net keep the track it takes without limits
                free = pack([(net, x0, x1, None) for net, x0, x1, _ in requests], self.y + 0.4, TRACK_PITCH)
                height = max(free[net] - self.y + 0.5 for net, _, _, limit in requests
                             if limit is not None and free[net] > limit + 1e-6)
                raise NoTrack(self.name, str(error), max(height, error.limit - self.y + 0.5 + TRACK_PITCH)) from None
        for net, y in placed.items():
            if net not in reserved and y > self.y + spans[(net, "sd")][2] - 0.5 + 1e-6:
                raise NoTrack(self.name, f"net {net} finds no track inside its devices",
                              spans[(net, "sd")][2] + TRACK_PITCH)
            x0, x1 = spans[(net, "sd")][:2]
            self.sd[net] = Track(net, y, x0 - 0.3, x1 + 0.3)
            if net in reserved:
                self.sd[net] = Track(net, y, self.x0, self.x1)
        gate_spans = {net: (x0, x1) for (net, kind), (x0, x1, limit) in spans.items() if kind == "gate"}
        if self.mirrored:
            slots = {net: slot for slot, net in enumerate(mirror_order(sorted(gate_spans)))}
        else:
            slots = pack_gates(gate_spans)
        needed = max(slots.values(), default=0) + 1
        if needed > self.gate_slots:
            raise NoTrack(self.name, f"its gates need {needed} tracks", gates=needed)
        for net, slot in slots.items():
            x0, x1 = gate_spans[net]
            self.gate[net] = Track(net, self.gate_base + slot * TRACK_PITCH, x0 - 0.3, x1 + 0.3)
        self.draw_tracks()

    def gate_spans(self, reach):
        spans = {}
        for net, x, _, kind in self.pins:
            if kind == "gate":
                x0, x1 = spans.get(net, (x, x))
                spans[net] = (min([x0, x] + reach.get(net, [])), max([x1, x] + reach.get(net, [])))
        return spans

    def draw_tracks(self):
        canvas = self.canvas
        for net, x, width, kind in self.pins:
            if kind == "sd":
                y = self.sd[net].y
                canvas.box("Metal1", x - PAD / 2, y - 0.2, x + PAD / 2, y + 0.2, net)
            else:
                y = self.gate[net].y
                canvas.box("Metal1", x - PAD / 2, self.y + width + 0.22, x + PAD / 2, y + 0.2, net)
            canvas.via("Via1", x, y)

    def draw_tap(self):
        canvas = self.canvas
        length = self.x1 - self.x0 + 1.0
        tap_y = self.y - TAP_DROP - 1.0
        if self.kind == "n":
            cell = canvas.pcell("ptap1", w=f"{length:.2f}u", l="1u")
        else:
            cell = canvas.pcell("ntap1", w=f"{length:.2f}u", l="1u")
        canvas.place(cell, self.x0 - 0.5, tap_y)
        rail = self.power[0]
        self.tap = Track(rail, tap_y + 0.5, self.x0 - 0.5, self.x1 + 0.5)
        x = self.x0
        while x < self.x1:
            canvas.via("Via1", x, self.tap.y)
            x += 1.5
        # a tie rises from the tap beside the tallest bodies; Metal1 joins it to the tap's
        bodies = max(microns(device.w) for device, _, _ in self.slots
                     if isinstance(device, Device) and not is_resistor(device))
        for device, x, _ in self.slots:
            if device == "tie":
                canvas.place(canvas.pcell("ptap1", w=f"{TIE_WIDTH:g}u", l=f"{TAP_DROP + bodies:.2f}u"), x,
                             self.y - TAP_DROP)
                canvas.box("Metal1", x + 0.07, tap_y + 0.5, x + TIE_WIDTH - 0.07, self.y - TAP_DROP + 0.3, rail)
        if self.kind == "p":
            canvas.box("pSD", self.x0 - 0.18, self.y - 0.3, self.x1 + 0.18, self.y + self.top_of_bodies + 0.3)
            canvas.box("NWell", self.x0 - 0.8, tap_y - 0.4, self.x1 + 0.8, self.y + self.top_of_bodies + 0.31)
        self.bottom_y = tap_y - 0.4

    def tracks_of(self, net):
        found = [track for track in (self.sd.get(net), self.gate.get(net)) if track is not None]
        if net == self.power[0]:
            found.append(self.tap)
        return found

    def finish(self):
        for track in list(self.sd.values()) + list(self.gate.values()) + [self.tap]:
            hwire(self.canvas, "Metal2", track.net, track.x0, track.x1, track.y)


def device_x(row, name):
    for device, x, _ in row.slots:
        if isinstance(device, Device) and device.name == name:
            return x
    raise KeyError(name)


# VERTICALS
def vertical(canvas, net, x, rows, extra=(), layer="Metal3"):
    """A Metal3 wire at x joining every track of net in rows, and any extra (x, y) ends."""
    ys = list(y for _, y in extra)
    for row in rows:
        tracks = row.tracks_of(net) if hasattr(row, "tracks_of") else [row]
        if not tracks:
            raise RuntimeError(f"net {net} has no track in {getattr(row, 'name', row)}")
        for track in tracks:
            track.reach(x)
            canvas.via("Via2", x, track.y)
            ys.append(track.y)
    vwire(canvas, layer, net, x, min(ys), max(ys))
    return min(ys), max(ys)


# RESISTOR ROWS
class ResistorRow:
    """Upright rppd pieces; each string is a meander whose ends drop or rise to Metal2 tracks."""

    def __init__(self, canvas, name, strings, x_center, y, below, above, gap=0.3):
        self.canvas, self.name, self.y = canvas, name, y
        widths = [[microns(piece.w) for piece in string] for string in strings]
        total = (sum(sum(w) for w in widths) + gap * sum(len(w) - 1 for w in widths)
                 + STRING_GAP * (len(widths) - 1))
        self.x0, self.x1 = x_center - total / 2, x_center + total / 2
        tallest = max(microns(piece.l) for string in strings for piece in string)
        self.sd = {}
        for index, net in enumerate(below):
            self.sd[net] = Track(net, y - 1.0 - index * TRACK_PITCH, self.x0 - 0.5, self.x1 + 0.5)
        self.above = {}
        for index, net in enumerate(above):
            self.above[net] = Track(net, y + tallest + 1.0 + index * TRACK_PITCH, self.x0 - 0.5, self.x1 + 0.5)
        self.bottom_y = min([t.y for t in self.sd.values()] + [y - 0.6]) - 0.3
        self.top_y = max([t.y for t in self.above.values()] + [y + tallest + 0.6]) + 0.15
        x = self.x0
        for string in strings:
            x = self.draw_string(string, x, gap) + STRING_GAP - gap

    def draw_string(self, string, x, gap):
        canvas, y = self.canvas, self.y
        ends = []
        previous = None
        for index, piece in enumerate(string):
            width, length = microns(piece.w), microns(piece.l)
            canvas.place(canvas.pcell("rppd", w=piece.w, l=piece.l, b="0"), x, y)
            first, second = piece.nets[0], piece.nets[1]
            if len(string) == 1:
                bottom, top = second, first
            elif index % 2 == 0:
                bottom, top = first, second
            else:
                bottom, top = second, first
            bars = {"bottom": (bottom, y - 0.43, y - 0.13), "top": (top, y + length + 0.13, y + length + 0.43)}
            for side, (net, b0, b1) in bars.items():
                canvas.box("Metal1", x + 0.02, b0, x + width - 0.02, b1, net)
            if previous is not None:
                side = "top" if index % 2 == 1 else "bottom"
                net, b0, b1 = bars[side]
                px, pwidth, plength = previous
                if side == "top":
                    b0, b1 = y + max(length, plength) + 0.13, y + max(length, plength) + 0.43
                canvas.box("Metal1", px + 0.02, b0, x + width - 0.02, b1, net)
            if index == 0:
                ends.append(("bottom", bottom, x + width / 2, y))
            if index == len(string) - 1:
                side = "top" if len(string) == 1 or index % 2 == 0 else "bottom"
                ends.append((side, top if side == "top" else bottom, x + width / 2, y + length))
            previous = (x, width, length)
            x += width + gap
        for side, net, cx, edge in ends:
            if side == "bottom":
                track = self.sd[net]
                canvas.box("Metal1", cx - PAD / 2, track.y - 0.2, cx + PAD / 2, edge - 0.13, net)
            else:
                track = self.above[net]
                canvas.box("Metal1", cx - PAD / 2, edge + 0.13, cx + PAD / 2, track.y + 0.2, net)
            canvas.via("Via1", cx, track.y)
        return x

    def tracks_of(self, net):
        return [track for track in (self.sd.get(net), self.above.get(net)) if track is not None]

    def finish(self):
        for track in list(self.sd.values()) + list(self.above.values()):
            hwire(self.canvas, "Metal2", track.net, track.x0, track.x1, track.y)
