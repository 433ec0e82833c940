import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from tia_cells import Device, common_centroid, framed, group, interdigitate, microns, read_cells  # noqa: E402
from tia_rows import (STRING_GAP, TRACK_PITCH, Canvas, MosRow, ResistorRow, hwire, row_width, snap,  # noqa: E402
                      stack, vertical, vwire)

ROW_GAP = 0.6
END_CLEARANCE = 1.0   # resistor ends' Metal3 verticals, centre to centre
SLIDES = [0.05 * step for step in range(120)]
LINE_STARTS = [0.35 * step * sign for step in range(11) for sign in (1, -1)]
STRING_SHIFTS = sorted((0.05 * step * sign for step in range(120) for sign in (1, -1)), key=abs)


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


def clears(xs, blocked):
    return all(abs(a - b) >= END_CLEARANCE for a in xs for b in blocked)


def slide(ends_at, blocked, shifts):
    """First shift in shifts at which every end clears the verticals that rise past it from below."""
    return next((shift for shift in shifts if clears(ends_at(shift), blocked)), None)


def pack_line(units, start, blocked):
    """Units left to right from start, each sliding right until its ends clear; returns the lefts and the end."""
    lefts, x = [], start
    for unit in units:
        length = unit_length(unit)
        shift = slide(lambda s: [x + s - 0.28, x + s + length + 0.28], blocked, SLIDES)
        if shift is None:
            return None
        lefts.append(x + shift)
        x += shift + length + 2.0
    return lefts, x - 2.0


def unit_length(unit):
    return sum(microns(piece.l) for piece in unit) + 1.1 * (len(unit) - 1)


def bias_resistors(canvas, devices, cell_devices, y, width_limit, below=()):
    """Long rppd pieces laid on their side in lines; returns each end as (net, x, y) on Metal3."""
    lines = []
    for unit in resistor_units(devices, cell_devices):
        length = unit_length(unit)
        for line in lines:
            if line["length"] + 2.0 + length <= width_limit:
                line["units"].append(unit)
                line["length"] += 2.0 + length
                break
        else:
            lines.append({"units": [unit], "length": length})
    ends, placed = [], list(below)
    line_y, extent = y, 0.0
    for line in lines:
        # Every end's vertical rises through the lines above it, so each unit slides along its line
        # until its ends clear all verticals from below; the start that keeps the line narrowest wins.
        options = [pack_line(line["units"], -line["length"] / 2 + offset, placed) for offset in LINE_STARTS]
        options = [option for option in options if option is not None]
        if not options:
            raise RuntimeError(f"{line['units'][0][0].name} finds no place for its ends between the verticals below")
        lefts, right = min(options, key=lambda option: max(-option[0][0], option[1]))
        width = max(microns(piece.w) for unit in line["units"] for piece in unit)
        for unit, x in zip(line["units"], lefts):
            for index, piece in enumerate(unit):
                length = microns(piece.l)
                canvas.place(canvas.pcell("rppd", w=piece.w, l=piece.l, b="0"), x + length, line_y, rotation=90)
                centre_y = line_y + microns(piece.w) / 2
                left, right_net = piece.nets[0], piece.nets[1]
                if index == 0:
                    ends.append((left, x - 0.28, centre_y))
                    placed.append(x - 0.28)
                if index == len(unit) - 1:
                    ends.append((right_net, x + length + 0.28, centre_y))
                    placed.append(x + length + 0.28)
                else:
                    canvas.box("Metal1", x + length + 0.13, centre_y - 0.6, x + length + 1.1 - 0.13, centre_y + 0.6,
                               right_net)
                x += length + 1.1
        extent = max(extent, -lefts[0] + 0.7, right + 0.7)
        line_y += width + STRING_GAP
    for net, x, yy in ends:
        stack(canvas, net, x, yy, "Metal1", "Metal3")
    return ends, line_y + 0.6, extent


# FEEDBACK COLUMN
def feedback(canvas, devices, half, x_inner, y, side):
    """RF strings with CF above them, from x_inner outwards; returns Metal3 ends of the input and feedback nets."""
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
    cap_u0 = rf_u0
    span = max(cap_u0 + cap_w, rf_u1) + 1.2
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
    low_y, joint_y = y - 2.2, top + 2.2
    canvas.box("Metal1", rf_x - 0.15, low_y - 0.2, rf_x + 0.15, y - 0.13, inp)
    canvas.box("Metal1", rf_x - 0.15, top + 0.13, rf_x + 0.15, joint_y + 0.2, fb)
    stack(canvas, inp, rf_x, low_y, "Metal1", "Metal3")
    stack(canvas, fb, rf_x, joint_y, "Metal1", "Metal3")

    # capacitor above the strings, top plate on its first pin
    # The bottom plate's Metal5 stub runs down over the strings to the input's end, which keeps the
    # column as narrow as the capacitor.
    x_cap = min(at(cap_u0), at(cap_u0 + cap_w))
    cap_y = joint_y + 1.5
    high_y = cap_y + cap_l + 2.2
    canvas.place(canvas.pcell("cmim", w=cap.w, l=cap.l), x_cap, cap_y)
    centre = x_cap + cap_w / 2
    canvas.box("Metal5", centre - 1.0, low_y - 0.5, centre + 1.0, cap_y)
    canvas.place(canvas.pcell("via_stack", b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=2), centre, low_y)
    plate_y = high_y
    canvas.box("TopMetal1", centre - 1.05, cap_y + cap_l - 1.0, centre + 1.05, plate_y)
    canvas.place(canvas.pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                              vt1_columns=2, vt1_rows=2), centre, plate_y)
    hwire(canvas, "Metal3", inp, at(0.0), centre, low_y)
    hwire(canvas, "Metal3", fb, rf_x, at(span), joint_y)
    hwire(canvas, "Metal3", fb, centre, at(span), high_y)
    return {"input": (at(0.0), low_y), "feedback": (at(span), joint_y), "outer": span}


# SENSE STRINGS
def sense_strings(canvas, strings, y, width_limit):
    """Series strings on their side, each a meander of lines; returns the Metal3 ends and the top."""
    ends, placed = [], []
    line_y, extent = y, 0.0
    for string in strings:
        length = microns(string[0].l)
        per_line = max(1, int((width_limit + 1.1) // (length + 1.1)))
        lines = [string[i:i + per_line] for i in range(0, len(string), per_line)]
        full = per_line * length + (per_line - 1) * 1.1

        def lefts_of(index, pieces, shift):
            x0 = -full / 2 + shift + 1.4 * (index % 2)
            if index % 2:
                return [x0 + full - length - k * (length + 1.1) for k in range(len(pieces))]
            return [x0 + k * (length + 1.1) for k in range(len(pieces))]

        def end_xs(shift):
            first = lefts_of(0, lines[0], shift)[0] - 0.28
            lefts = lefts_of(len(lines) - 1, lines[-1], shift)
            last = lefts[-1] + length + 0.28 if (len(lines) - 1) % 2 == 0 else lefts[-1] - 0.28
            return first, last

        shift = slide(end_xs, placed, STRING_SHIFTS)
        if shift is None:
            raise RuntimeError(f"{string[0].name} finds no place for its ends between the verticals below")
        placed += end_xs(shift)
        previous = None
        for index, pieces in enumerate(lines):
            width = microns(pieces[0].w)
            centre_y = line_y + width / 2
            lefts = lefts_of(index, pieces, shift)
            for k, (piece, x) in enumerate(zip(pieces, lefts)):
                canvas.place(canvas.pcell("rppd", w=piece.w, l=piece.l, b="0"), x + length, line_y, rotation=90)
                if k < len(pieces) - 1:
                    gap_x = x + length if index % 2 == 0 else x - 1.1
                    canvas.box("Metal1", gap_x + 0.13, centre_y - 0.6, gap_x + 1.1 - 0.13, centre_y + 0.6, piece.nets[1])
            first_end = lefts[0] - 0.28 if index % 2 == 0 else lefts[0] + length + 0.28
            last_end = lefts[-1] + length + 0.28 if index % 2 == 0 else lefts[-1] - 0.28
            if previous is None:
                ends.append((pieces[0].nets[0], first_end, centre_y))
            else:
                # joint to the line below, jogging through the gap since this line sits shifted
                below_x, below_y = previous
                gap_y = line_y - STRING_GAP / 2
                net = pieces[0].nets[0]
                canvas.box("Metal1", below_x - 0.15, below_y - 0.3, below_x + 0.15, gap_y + 0.15, net)
                canvas.box("Metal1", min(below_x, first_end) - 0.15, gap_y - 0.15, max(below_x, first_end) + 0.15,
                           gap_y + 0.15, net)
                canvas.box("Metal1", first_end - 0.15, gap_y - 0.15, first_end + 0.15, centre_y + 0.3, net)
            previous = (last_end, centre_y)
            extent = max(extent, abs(lefts[0]) + 1.0, abs(lefts[-1]) + 1.0, abs(lefts[0] + length) + 1.0,
                         abs(lefts[-1] + length) + 1.0)
            line_y += width + STRING_GAP
        ends.append((string[-1].nets[1], previous[0], previous[1]))
    for net, x, yy in ends:
        stack(canvas, net, x, yy, "Metal1", "Metal3")
    return ends, line_y + 0.6, extent


# INTEGRATOR CAPACITORS
def integrator_caps(canvas, devices, y, columns=3):
    """MIM units in a common-centroid array; returns the Metal4 buses of the top plates and of vss."""
    first, second = group(devices, "xcia"), group(devices, "xcib")
    pitch_x, pitch_y = 27.2, 34.0
    lines = (len(first) + len(second)) // columns
    size = microns(first[0].w)
    x_start = -(columns * pitch_x - (pitch_x - size)) / 2
    near = first[0].nets[0]
    buses = {near: [], second[0].nets[0]: [], "vss": []}
    order = []
    for line in range(lines):
        pattern = "ABA" if line in (0, lines - 1) else "BAB"
        order.append([first.pop(0) if pattern[column] == "A" else second.pop(0) for column in range(columns)])
    for line, caps in enumerate(order):
        y0 = y + line * pitch_y
        low_y = y0 - 1.8
        canvas.box("Metal4", x_start - 1.0, low_y - 0.5, -x_start + 1.0, low_y + 0.5, "vss")
        buses["vss"].append(low_y)
        rises = {}
        for column, cap in enumerate(caps):
            x = x_start + column * pitch_x
            canvas.place(canvas.pcell("cmim", w=cap.w, l=cap.l), x, y0)
            bottom = x + size / 2 - 6.0
            canvas.box("Metal5", bottom - 1.0, low_y - 0.6, bottom + 1.0, y0)
            for offset in (-0.5, 0.5):
                canvas.via("Via4", bottom + offset, low_y)
            plate = cap.nets[0]
            rise = y0 + size + (2.0 if plate == near else 4.5)
            rises[plate] = rise
            centre = x + size / 2
            canvas.box("TopMetal1", centre - 1.05, y0 + size - 1.0, centre + 1.05, rise)
            canvas.place(canvas.pcell("via_stack", b_layer="Metal4", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                                      vt1_columns=2, vt1_rows=2), centre, rise)
        for plate, rise in rises.items():
            canvas.box("Metal4", x_start + size / 2 - 1.0, rise - 0.3, -x_start - size / 2 + 1.0, rise + 0.3, plate)
            buses[plate].append(rise)
    return buses, -x_start + 1.0, y + (lines - 1) * pitch_y + size + 5.0


def cell_devices(cells, name):
    found, _ = read_cells(cells, name)
    return list(found.values())


def build(cells, out):
    d, _ = read_cells(cells, "tia")
    canvas = Canvas("tia")
    n_power, p_power = ("vss", "vdd"), ("vdd", "vss")
    bias = [d[dev.name] for dev in cell_devices(cells, "tia_bias")]
    loop = [d[dev.name] for dev in cell_devices(cells, "tia_ocl")]

    # DECOUPLING, BESIDE THE GATES IT HOLDS
    main_gates = {"nsink": "mb1_1", "vggl": "m1", "psrc": "m1p_1", "vcas": "m2", "pbleed": "mp2", "nfol": "mb3"}
    decaps = {}
    for dev in bias:
        if dev.group.endswith("_decap") and dev.nets[1] in main_gates:
            decaps.setdefault(main_gates[dev.nets[1]], []).append(dev)
    moved = {dev.name for group_ in decaps.values() for dev in group_}
    pocl = group(d, "xmpocl_diode")
    moved |= {dev.name for dev in pocl}

    def pick(*names):
        return [d[name] for name in names]

    # ROW PLAN, BOTTOM UP
    # Each row holds one or more arrays, each framed by its own dummies. The bias nMOS row takes no
    # loop devices, since its tracks are full once the replicas' nets reach their verticals.
    plan = {}
    rest = [dev for dev in bias if dev.model != "rppd" and dev.name not in moved]
    converters = interdigitate(group(d, "xmconvert_a"), group(d, "xmconvert_b"))
    plan["bias_n"] = ([[dev for dev in rest if "nmos" in dev.model]], n_power)
    plan["bias_p"] = ([[dev for dev in rest if "pmos" in dev.model]], p_power)

    # offset loop
    plan["ocl_n2"] = ([pick("xmenable_shortn") + converters], n_power)
    plan["ocl_n1"] = ([pick("xmenable_invn", "xmgate_switch_a", "xmgate_a", "xmpull_a", "xmselect_diode", "xmpull_b",
                            "xmgate_b", "xmgate_switch_b", "xmq_replica", "xmq_switch")], n_power)
    plan["ocl_p1"] = ([pick("xmenable_shortp", "xmsense_capa", "xmia", "xmtail", "xmib", "xmsense_capb")], p_power)
    plan["ocl_p2"] = ([pick("xmenable_invp") + pocl[:2] + pick("xmselect_a", "xmselect_q", "xmselect_tail",
                                                                "xmselect_b")], p_power)
    mirrors = []
    for half in ("a", "b"):
        other = "b" if half == "a" else "a"
        side = (group(d, f"xmconvert_diode_{half}") + group(d, f"xmconvert_copy_{half}")
                + group(d, f"xmcopy_diode_{half}") + group(d, f"xmcopy_mirror_{other}")
                + group(d, f"xmexcess_diode_{half}") + group(d, f"xmexcess_out_{half}"))
        mirrors.append(side if half == "a" else list(reversed(side)))
    plan["ocl_p3"] = ([mirrors[0] + pocl[2:] + pick("xmq_feed") + mirrors[1]], p_power)

    # input stage, trim sinks beside MB1
    first, second = common_centroid(group(d, "xmb1a"), group(d, "xmb1b"))
    trims = common_centroid(group(d, "xmtrima"), group(d, "xmtrimb"))
    switches = common_centroid(group(d, "xmswitcha"), group(d, "xmswitchb"))
    for name, sinks, trim, switch in (("mb1_1", first, trims[0], switches[0]), ("mb1_2", second, trims[1], switches[1])):
        half = len(trim) // 2
        plan[name] = ([switch[:half] + trim[:half] + [None] + sinks + [None] + trim[half:] + switch[half:]], n_power)
    plan["m1"] = ([interdigitate(group(d, "xm1a"), group(d, "xm1b"))], n_power)
    first, second = common_centroid(group(d, "xm1pa"), group(d, "xm1pb"))
    plan["m1p_1"] = ([first], p_power)
    plan["m1p_2"] = ([second], p_power)
    plan["loads"] = None

    # gain stage and follower
    m2 = interdigitate(group(d, "xm2a"), group(d, "xm2b"))
    m2c = interdigitate(group(d, "xm2ca"), group(d, "xm2cb"))
    half = len(m2c) // 2
    plan["m2"] = ([m2c[:half] + m2 + m2c[half:]], n_power)
    plan["mp2"] = ([interdigitate(group(d, "xmp2a"), group(d, "xmp2b"))], p_power)
    plan["m3"] = ([interdigitate(group(d, "xm3a"), group(d, "xm3b"))], n_power)
    plan["mb3"] = ([interdigitate(group(d, "xmb3a"), group(d, "xmb3b"))], n_power)

    def row_devices(name):
        arrays, _ = plan[name]
        devices = framed(arrays[0], decaps.get(name, []))
        for array in arrays[1:]:
            devices += framed(array)
        return devices

    # LOOP DEVICES NOT PLACED BY NAME
    # A loop device that no pick or group above names still gets drawn, so that the layout never
    # silently loses it. MOS devices get a loop row of their kind of their own, since the narrow
    # devices of the other loop rows leave their tracks no room; resistors join the bias lines.
    sense = [group(d, "xrbleeda"), group(d, "xrsa"), group(d, "xrsb"), group(d, "xrbleedb")]
    resistors = bias + [d["xrdega"], d["xrdegb"]]
    placed = {dev.name for entry in plan.values() if entry for array in entry[0] for dev in array
              if isinstance(dev, Device)}
    placed |= {dev.name for string in sense for dev in string}
    placed |= {dev.name for dev in resistors + group(d, "xcia") + group(d, "xcib")}
    extras = {"ocl_extra_n": [], "ocl_extra_p": []}
    for dev in loop:
        if dev.name in placed:
            continue
        if dev.model == "rppd":
            resistors.append(dev)
        elif dev.model == "cap_cmim":
            raise ValueError(f"{dev.name}: only the integrator units xcia and xcib have a place in the MIM array")
        else:
            extras["ocl_extra_n" if "nmos" in dev.model else "ocl_extra_p"].append(dev)
    names = list(plan)
    after = names.index("ocl_p3") + 1
    for name, power in (("ocl_extra_n", n_power), ("ocl_extra_p", p_power)):
        if extras[name]:
            names.insert(after, name)
            after += 1
            plan[name] = ([extras[name]], power)
    plan = {name: plan[name] for name in names}
    widest = max(row_width(row_devices(name)) for name in plan if plan[name])

    # SENSE STRINGS AND BIAS RESISTORS
    sense_ends, y, sense_extent = sense_strings(canvas, sense, 1.0, 80.0)
    resistor_ends, y, extent = bias_resistors(canvas, d, resistors, y, widest - 4.0,
                                              below=[x for _, x, _ in sense_ends])
    resistor_ends += sense_ends
    extent = max(extent, sense_extent)

    # ROWS
    y += 2.3
    rows = {}
    for name, entry in plan.items():
        if entry is None:
            r1a, r1b = group(d, "xr1a"), group(d, "xr1b")
            half = len(r1a) // 2
            strings = [[d["xr2a"]], r1a[:half], r1b[:half], r1a[half:], r1b[half:], [d["xr2b"]]]
            below = [d["xr2a"].nets[1], r1a[-1].nets[1], "vdd", r1b[-1].nets[1], d["xr2b"].nets[1]]
            y += 1.0 + TRACK_PITCH * len(below) - 2.3
            rows[name] = ResistorRow(canvas, name, strings, 0.0, y, below, ["vdd"])
        else:
            rows[name] = MosRow(canvas, name, row_devices(name), 0.0, y, entry[1],
                                mirrored=not name.startswith(("bias", "ocl")))
        y = rows[name].top_y + ROW_GAP + 2.3
    top = rows["mb3"].top_y + 1.0

    core = max([abs(row.x0) for row in rows.values()] + [abs(row.x1) for row in rows.values()] + [extent]) + 1.0

    # INTEGRATOR CAPACITORS OVER THE ROWS
    buses, array_x, _ = integrator_caps(canvas, d, rows["bias_n"].bottom_y + 2.0)
    core = max(core, array_x + 1.0)
    for bus_y in buses.pop("vss"):
        canvas.box("Metal4", -core - 1.75, bus_y - 0.5, core + 1.75, bus_y + 0.5, "vss")
    wire(canvas, d, rows, resistor_ends, core, top, buses)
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
        if net == row.power[0] and row.narrow:
            return [row.x0, row.x1]
        return [x for pin_net, x, _, _ in row.pins if pin_net == net]
    return [row.x0, row.x1] if net in row.sd or net in row.above else []


def narrowest(row, net):
    return min((width for pin_net, _, width, kind in row.pins if pin_net == net and kind == "sd"), default=1e9)


def wire(canvas, d, rows, resistor_ends, core, top, buses):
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
        extra_users = [name for name in ("ocl_extra_n", "ocl_extra_p") if name in r and users(r[name], f"in{half}")]
        link(f"in{half}", side * (core + 8.0), extra_users + ["mb1_1", "mb1_2", "m1"], [(None, 0.3)], fixed=True)
        link(f"out{half}", side * 8.0, ["m3", "mb3"], [(None, top)])
        link(f"x1{half}", side * 10.0, ["m1", "m1p_1", "m1p_2", "loads", "m2"])
        link(f"m2{half}", side * 6.0, ["m2", "mp2"])
        link(f"x2{half}", side * 13.0, ["loads", "m2", "m3"])
    done = {net for net, _, _, _ in links}

    # BIAS AND OFFSET-LOOP NETS
    # A vertical stands over the narrowest devices that carry its net on a source or drain, since their
    # tracks can't reach far along the row before they must leave the lowest slot.
    homes = [r["bias_p"], r["bias_n"]] + [r[name] for name in order if name.startswith("ocl")] + [r["mb1_1"]]

    def home_x(net, names):
        home = min((r[name] for name in names), key=lambda row: narrowest(row, net))
        xs = users(home, net)
        return sum(xs) / len(xs)

    link("iref", 0.0, ["bias_n"], [(None, 0.3)])
    for net in ("ocl_en", "imon"):
        names = [name for name in order if users(r[name], net)]
        link(net, home_x(net, names), names, [(None, 0.3)])
    for net, ys in buses.items():
        names = [name for name in order if users(r[name], net)]
        link(net, home_x(net, names), names, [(None, yy) for yy in ys])
    done |= {"ocl_en", "imon"} | set(buses)
    nets = []
    for row in homes:
        for net, x, _, kind in row.pins:
            if net not in nets:
                nets.append(net)
    for net in nets:
        names = [name for name in order if users(r[name], net)]
        if net in done or net in port_nets or len(names) < 2:
            continue
        link(net, home_x(net, [name for name in names if r[name] in homes]), names)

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
            elif yy in buses.get(net, ()):
                canvas.via("Via3", x, yy)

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
