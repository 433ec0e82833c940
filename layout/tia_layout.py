import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from tia_cells import common_centroid, framed, group, interdigitate, microns, read_cells  # noqa: E402
from tia_rows import (STRING_GAP, TRACK_PITCH, Canvas, MosRow, ResistorRow, device_x, hwire,  # noqa: E402
                      snap, stack, vertical, vwire)

ROW_GAP = 0.6


# BIAS RESISTORS
def resistor_units(devices, cell_devices):
    """Single pieces, and pairs joined by a net that only the pair touches, longest first."""
    resistors = [dev for dev in cell_devices if dev.model == "rppd"]
    count = {}
    for dev in devices.values():
        for net in dev.nets[:2] if dev.model == "rppd" else dev.nets:
            count[net] = count.get(net, 0) + 1
    units, used = [], set()
    for dev in resistors:
        if dev.name in used:
            continue
        partner = next((other for other in resistors if other is not dev and other.name not in used
                        and dev.nets[1] == other.nets[0] and count[dev.nets[1]] == 2), None)
        unit = [dev, partner] if partner else [dev]
        used.update(piece.name for piece in unit)
        units.append(unit)
    return sorted(units, key=lambda unit: -sum(microns(piece.l) for piece in unit))


def bias_resistors(canvas, devices, cell_devices, y, width_limit):
    """Long rppd pieces laid on their side in lines; returns each end as (net, x, y) on Metal3."""
    lines = []
    for unit in resistor_units(devices, cell_devices):
        length = sum(microns(piece.l) for piece in unit) + 1.1 * (len(unit) - 1)
        for line in lines:
            if line["length"] + 2.0 + length <= width_limit:
                line["units"].append(unit)
                line["length"] += 2.0 + length
                break
        else:
            lines.append({"units": [unit], "length": length})
    ends, placed = [], []
    line_y, extent = y, 0.0
    for line in lines:
        # shift a line until none of its ends sits over the Metal3 of an end below
        for offset in [0.0] + [step * sign for step in (0.7, 1.4, 2.1, 2.8) for sign in (1, -1)]:
            xs = []
            x = -line["length"] / 2 + offset
            for unit in line["units"]:
                for index, piece in enumerate(unit):
                    xs += [x - 0.28, x + microns(piece.l) + 0.28]
                    x += microns(piece.l) + (1.1 if index < len(unit) - 1 else 2.0)
            if all(abs(a - b) >= 1.0 for a in xs for b in placed):
                break
        x = -line["length"] / 2 + offset
        width = max(microns(piece.w) for unit in line["units"] for piece in unit)
        for unit in line["units"]:
            for index, piece in enumerate(unit):
                length = microns(piece.l)
                canvas.place(canvas.pcell("rppd", w=piece.w, l=piece.l, b="0"), x + length, line_y, rotation=90)
                centre_y = line_y + microns(piece.w) / 2
                left, right = piece.nets[0], piece.nets[1]
                if index == 0:
                    ends.append((left, x - 0.28, centre_y))
                    placed.append(x - 0.28)
                if index == len(unit) - 1:
                    ends.append((right, x + length + 0.28, centre_y))
                    placed.append(x + length + 0.28)
                else:
                    canvas.box("Metal1", x + length + 0.13, centre_y - 0.6, x + length + 1.1 - 0.13, centre_y + 0.6, right)
                x += length + (1.1 if index < len(unit) - 1 else 2.0)
        extent = max(extent, line["length"] / 2 + abs(offset) + 0.7)
        line_y += width + STRING_GAP
    for net, x, yy in ends:
        stack(canvas, net, x, yy, "Metal1", "Metal3")
    return ends, line_y + 0.6, extent


# FEEDBACK COLUMN
def feedback(canvas, devices, half, x_inner, y, side):
    """RF strings and CF of one half, from x_inner outwards; returns Metal3 ends of the input and feedback nets."""
    pieces = group(devices, f"xrf{half}")
    count = len(pieces) // 2
    strings = [list(reversed(pieces[:count])), list(reversed(pieces[count:]))]
    cap = devices[f"xcf{half}"]
    fb, inp = cap.nets[0], cap.nets[1]
    width = microns(pieces[0].w)
    cap_w, cap_l = microns(cap.w), microns(cap.l)

    def at(u):
        return x_inner + side * u

    rf_u0 = 1.0
    rf_u1 = rf_u0 + 2 * width + 0.3
    cap_u0 = rf_u1 + 2.2
    span = cap_u0 + cap_w + 1.2
    x_rf = min(at(rf_u0), at(rf_u1))
    tops = []
    for column, string in enumerate(strings):
        x = x_rf + column * (width + 0.3)
        yy = y
        for index, piece in enumerate(string):
            length = microns(piece.l)
            canvas.place(canvas.pcell("rppd", w=piece.w, l=piece.l, b="0"), x, yy)
            canvas.box("Metal1", x + 0.02, yy - 0.43, x + width - 0.02, yy - 0.13, piece.nets[1])
            canvas.box("Metal1", x + 0.02, yy + length + 0.13, x + width - 0.02, yy + length + 0.43, piece.nets[0])
            if index > 0:
                canvas.box("Metal1", x + 0.02, yy - 0.97, x + width - 0.02, yy - 0.13, piece.nets[1])
            yy += length + 1.1
        tops.append(yy - 1.1)
    top = max(tops)

    # string ends
    canvas.box("Metal1", x_rf + 0.02, y - 0.43, x_rf + 2 * width + 0.28, y - 0.13, inp)
    canvas.box("Metal1", x_rf + 0.02, top + 0.13, x_rf + 2 * width + 0.28, top + 0.43, fb)
    rf_x = x_rf + width + 0.15
    low_y, high_y = y - 2.2, top + 2.2
    canvas.box("Metal1", rf_x - 0.15, low_y - 0.2, rf_x + 0.15, y - 0.13, inp)
    canvas.box("Metal1", rf_x - 0.15, top + 0.13, rf_x + 0.15, high_y + 0.2, fb)
    stack(canvas, inp, rf_x, low_y, "Metal1", "Metal3")
    stack(canvas, fb, rf_x, high_y, "Metal1", "Metal3")

    # capacitor, top plate on its first pin
    x_cap = min(at(cap_u0), at(cap_u0 + cap_w))
    cap_y = y + (top - y - cap_l) / 2
    canvas.place(canvas.pcell("cmim", w=cap.w, l=cap.l), x_cap, cap_y)
    centre = x_cap + cap_w / 2
    canvas.box("Metal5", centre - 1.0, low_y - 0.5, centre + 1.0, cap_y)
    canvas.place(canvas.pcell("via_stack", b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=2), centre, low_y)
    plate_y = high_y
    canvas.box("TopMetal1", centre - 1.05, cap_y + cap_l - 1.0, centre + 1.05, plate_y)
    canvas.place(canvas.pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                              vt1_columns=2, vt1_rows=2), centre, plate_y)
    hwire(canvas, "Metal3", inp, at(0.0), centre, low_y)
    hwire(canvas, "Metal3", fb, rf_x, at(span), high_y)
    return {"input": (at(0.0), low_y), "feedback": (at(span), high_y), "outer": span}


def cell_devices(cells, name):
    found, _ = read_cells(cells, name)
    return list(found.values())


def build(cells, out):
    d, _ = read_cells(cells, "tia")
    canvas = Canvas("tia")
    n_power, p_power = ("vss", "vdd"), ("vdd", "vss")
    rows = {}
    bias = cell_devices(cells, "tia_bias")
    bias = [d[dev.name] for dev in bias]

    # DECOUPLING, BESIDE THE GATES IT HOLDS
    main_gates = {"nsink": "mb1_1", "vggl": "m1", "psrc": "m1p_1", "vcas": "m2", "pbleed": "mp2", "nfol": "mb3"}
    decaps = {}
    for dev in bias:
        if dev.group.endswith("_decap") and dev.nets[1] in main_gates:
            decaps.setdefault(main_gates[dev.nets[1]], []).append(dev)
    moved = {dev.name for group_ in decaps.values() for dev in group_}

    def next_row(name, devices, power):
        nonlocal y
        devices = framed(devices, decaps.get(name, []))
        rows[name] = MosRow(canvas, name, devices, 0.0, y, power, mirrored=not name.startswith("bias"))
        y = rows[name].top_y + ROW_GAP + 2.3

    # BIAS
    resistor_ends, y, extent = bias_resistors(canvas, d, bias, 1.0, 72.0)
    y += 2.3
    rest = [dev for dev in bias if dev.model != "rppd" and dev.name not in moved]
    next_row("bias_n", [dev for dev in rest if "nmos" in dev.model], n_power)
    next_row("bias_p", [dev for dev in rest if "pmos" in dev.model], p_power)

    # INPUT STAGE
    first, second = common_centroid(group(d, "xmb1a"), group(d, "xmb1b"))
    next_row("mb1_1", first, n_power)
    next_row("mb1_2", second, n_power)
    next_row("m1", interdigitate(group(d, "xm1a"), group(d, "xm1b")), n_power)
    first, second = common_centroid(group(d, "xm1pa"), group(d, "xm1pb"))
    next_row("m1p_1", first, p_power)
    next_row("m1p_2", second, p_power)

    # LOADS
    r1a, r1b = group(d, "xr1a"), group(d, "xr1b")
    half = len(r1a) // 2
    strings = [[d["xr2a"]], r1a[:half], r1b[:half], r1a[half:], r1b[half:], [d["xr2b"]]]
    below = [d["xr2a"].nets[1], r1a[-1].nets[1], "vdd", r1b[-1].nets[1], d["xr2b"].nets[1]]
    y += 1.0 + TRACK_PITCH * len(below) - 2.3
    rows["loads"] = ResistorRow(canvas, "loads", strings, 0.0, y, below, ["vdd"])
    y = rows["loads"].top_y + ROW_GAP + 2.3

    # GAIN STAGE
    m2 = interdigitate(group(d, "xm2a"), group(d, "xm2b"))
    m2c = interdigitate(group(d, "xm2ca"), group(d, "xm2cb"))
    half = len(m2c) // 2
    next_row("m2", m2c[:half] + m2 + m2c[half:], n_power)
    next_row("mp2", interdigitate(group(d, "xmp2a"), group(d, "xmp2b")), p_power)

    # FOLLOWER
    next_row("m3", interdigitate(group(d, "xm3a"), group(d, "xm3b")), n_power)
    next_row("mb3", interdigitate(group(d, "xmb3a"), group(d, "xmb3b")), n_power)
    top = rows["mb3"].top_y + 1.0

    core = max([abs(row.x0) for row in rows.values()] + [abs(row.x1) for row in rows.values()] + [extent]) + 1.0
    wire(canvas, d, rows, resistor_ends, core, top)
    canvas.check_spacing()
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    canvas.layout.write(out)
    return canvas


class Lanes:
    """Metal3 verticals kept apart: a wanted x moves in steps until it clears the others."""

    def __init__(self):
        self.taken = []

    def fits(self, x, y0, y1):
        return all(abs(x - px) >= 0.6 or y1 < py0 - 0.6 or y0 > py1 + 0.6 for px, py0, py1 in self.taken)

    def take(self, x, y0, y1, step=0.55, fixed=False):
        for k in range(200):
            for candidate in ((snap(x + k * step), snap(x - k * step)) if k else (snap(x),)):
                if self.fits(candidate, y0, y1) or fixed:
                    self.taken.append((candidate, y0, y1))
                    return candidate
        raise RuntimeError(f"no free lane near x = {x:.2f}")


def users(row, net):
    if isinstance(row, MosRow):
        return [x for pin_net, x, _, _ in row.pins if pin_net == net]
    return [row.x0, row.x1] if net in row.sd or net in row.above else []


def wire(canvas, d, rows, resistor_ends, core, top):
    r = rows
    order = list(r)
    lanes = Lanes()
    links = []
    port_nets = {"vdd", "vss"}

    def span(names, extra=()):
        ys = [r[name].bottom_y for name in names] + [r[name].top_y for name in names] + [yy for _, yy in extra]
        return min(ys), max(ys)

    def link(net, x, names, extra=(), fixed=False):
        y0, y1 = span(names, extra)
        x = lanes.take(x, y0, y1, fixed=fixed)
        links.append((net, x, [r[name] for name in names], [(x, yy) for _, yy in extra]))
        return x

    # RESISTOR ENDS
    for net, x, y in resistor_ends:
        lanes.taken.append((x, y - 0.4, y + 0.4))
    for net, x, y in resistor_ends:
        if net in port_nets:
            names = [next(name for name in order if users(r[name], net))]
        else:
            names = [name for name in order if users(r[name], net)]
        lanes.taken.remove((x, y - 0.4, y + 0.4))
        link(net, x, names, [(x, y)], fixed=True)

    # INPUTS, SIGNAL PATH AND OUTPUTS
    for side, half in ((-1, "a"), (1, "b")):
        link(f"in{half}", side * (core + 8.0), ["mb1_1", "mb1_2", "m1"], [(None, 0.3)], fixed=True)
        link(f"out{half}", side * 8.0, ["m3", "mb3"], [(None, top)])
        link(f"x1{half}", side * 10.0, ["m1", "m1p_1", "m1p_2", "loads", "m2"])
        link(f"m2{half}", side * 6.0, ["m2", "mp2"])
        link(f"x2{half}", side * 13.0, ["loads", "m2", "m3"])
    done = {net for net, _, _, _ in links}

    # BIAS NETS
    link("iref", 0.0, ["bias_n"], [(None, 0.3)])
    nets = []
    for row in (r["bias_p"], r["bias_n"]):
        for net, x, _, kind in row.pins:
            if net not in nets:
                nets.append(net)
    for net in nets:
        names = [name for name in order if users(r[name], net)]
        if net in done or net in port_nets or len(names) < 2:
            continue
        home = r["bias_p"] if users(r["bias_p"], net) else r["bias_n"]
        xs = users(home, net)
        link(net, sum(xs) / len(xs), names)

    reach = {}
    for net, x, targets, _ in links:
        for row in targets:
            reach.setdefault(row.name, {}).setdefault(net, []).append(x)
    for side in (-1, 1):
        for net in ("vss", "vdd"):
            for name in r:
                reach.setdefault(name, {}).setdefault(net, []).append(side * (core + 6.5))
    for row in r.values():
        if isinstance(row, MosRow):
            row.assign_tracks(reach.get(row.name, {}))

    for net, x, targets, extra in links:
        vertical(canvas, net, x, targets, extra=extra)
        for _, yy in extra:
            if yy in (0.3, top):
                canvas.label("Metal3", net, x, yy)

    # FEEDBACK
    for side, half in ((-1, "a"), (1, "b")):
        column = feedback(canvas, d, half, side * (core + 8.0), r["mb1_1"].y, side)
        x, y = column["feedback"]
        vwire(canvas, "Metal3", f"fb{half}", x, y, top)
        canvas.label("Metal3", f"fb{half}", x, top)
        x, y = column["input"]
        vwire(canvas, "Metal3", f"in{half}", x, 0.3, y)

    # SUPPLY RAILS
    for side in (-1, 1):
        for net, inner, outer in (("vss", core + 0.5, core + 3.0), ("vdd", core + 4.0, core + 6.5)):
            x0, x1 = side * inner, side * outer
            canvas.box("Metal3", x0, 0.0, x1, top, net)
            canvas.box("Metal4", x0, 0.0, x1, top, net)
            middle = (x0 + x1) / 2
            for row in r.values():
                for track in row.tracks_of(net):
                    track.reach(x1)
                    for offset in (-0.8, 0.0, 0.8):
                        canvas.via("Via2", middle + offset, track.y)
            yy = 1.0
            while yy < top - 1.0:
                for offset in (-0.8, 0.0, 0.8):
                    canvas.via("Via3", middle + offset, yy)
                yy += 2.0
            canvas.label("Metal4", net, middle, top - 1.0)

    for row in r.values():
        row.finish()


def main():
    parser = argparse.ArgumentParser(description="Draw the tia layout from the cells' netlists.")
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--out", default="build/gds/tia.gds")
    args = parser.parse_args()
    build(args.cells, args.out)


if __name__ == "__main__":
    main()
