import argparse
import itertools
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from tia_cells import Device, common_centroid, framed, group, interdigitate, microns, read_cells  # noqa: E402
from tia_rows import (HEAD_FLOOR, STRING_GAP, TRACK_PITCH, Canvas, MosRow, NoTrack, NoTracks,  # noqa: E402
                      ResistorRow, hwire, row_width, snap, stack, tied, vertical, vwire)

ROW_GAP = 0.6
END_CLEARANCE = 0.6   # resistor ends' Metal3 verticals, centre to centre
LINE_SLACK = 3.0      # room left on every resistor line for sliding
SENSE_ROOM = 1.0      # and on each side of a sense string's lines
STRING_SHIFTS = sorted((0.05 * step * sign for step in range(120) for sign in (1, -1)), key=abs)


# BIAS RESISTORS
# Resistors lie on their side in lines at the bottom, each line of one width. The rows are drawn
# first, so that each unit can slide along its line towards the devices that its ends feed: every
# end rises on Metal3 to its rows, and a short track there leaves the narrow loop rows room.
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


def clears(ends, blocked, keepout=()):
    """Every end keeps END_CLEARANCE from the verticals that rise past it from below, of its own net
    too, since two vias of one net that overlap in part make a shape that no via rule allows; and
    an end whose net is in a keep-out's nets stays that far from its span (nets, x0, x1)."""
    return (all(abs(x - bx) >= END_CLEARANCE for _, x in ends for _, bx in blocked)
            and all(not x0 - END_CLEARANCE < x < x1 + END_CLEARANCE
                    for net, x in ends for nets, x0, x1 in keepout if net in nets))


def unit_length(unit):
    return sum(microns(piece.l) for piece in unit) + 1.1 * (len(unit) - 1)


def unit_width(unit):
    return max(microns(piece.w) for piece in unit)


def resistor_lines(units, width_limit, slack=LINE_SLACK):
    """Units into lines of one width each, first fit by decreasing length, each line short of the
    limit by slack, which leaves its units room to slide."""
    width_limit -= slack
    lines = []
    for unit in sorted(units, key=lambda unit: (-unit_width(unit), -unit_length(unit))):
        width, length = unit_width(unit), unit_length(unit)
        for line in lines:
            if line["width"] == width and line["length"] + 2.0 + length <= width_limit:
                line["units"].append(unit)
                line["length"] += 2.0 + length
                break
        else:
            lines.append({"units": [unit], "length": length, "width": width})
    return lines


def lines_height(lines):
    return sum(line["width"] + STRING_GAP for line in lines)


def oriented(unit, anchors):
    """The unit as drawn left to right, turned round when its ends' devices stand the other way."""
    left, right = anchors.get(unit[0].nets[0]), anchors.get(unit[-1].nets[1])
    length = unit_length(unit) + 0.56
    if left is not None and right is not None and abs(left - right - length) < abs(right - left - length):
        return [Turned(piece) for piece in reversed(unit)]
    return unit


def wanted_left(unit, anchors):
    """Left edge that puts the ends nearest their anchors, or None for ends on rails only."""
    wants = []
    if unit[0].nets[0] in anchors:
        wants.append(anchors[unit[0].nets[0]] + 0.28)
    if unit[-1].nets[1] in anchors:
        wants.append(anchors[unit[-1].nets[1]] - unit_length(unit) - 0.28)
    return sum(wants) / len(wants) if wants else None


def line_lefts(units, wants, half, blocked, keepout=(), step=0.05):
    """Lefts in order inside +-half, each end clear of the verticals below, nearest the wanted ones.

    A dynamic programme over a grid of step: best[k] is the least cost of the units so far with the
    last one's left at grid point k or before it, and where that least cost was reached."""
    grid = [-half + step * k for k in range(int(round(2 * half / step)) + 1)]
    best, choices = None, []
    for index, (unit, want) in enumerate(zip(units, wants)):
        length = unit_length(unit)
        allowed = [x + length <= half + 1e-6 for x in grid]
        for net, offset in ((unit[0].nets[0], -0.28), (unit[-1].nets[1], length + 0.28)):
            spans = [(bx, bx) for _, bx in blocked] + [(x0, x1) for nets, x0, x1 in keepout if net in nets]
            for x0, x1 in spans:
                low = int((x0 - offset - END_CLEARANCE + half) / step) + 1
                high = int((x1 - offset + END_CLEARANCE + half) / step)
                for k in range(max(low, 0), min(high, len(grid) - 1) + 1):
                    if x0 - END_CLEARANCE < grid[k] + offset < x1 + END_CLEARANCE:
                        allowed[k] = False
        spacing = 0 if index == 0 else int(round((unit_length(units[index - 1]) + 2.0) / step))
        running, best_here = None, []
        for k, x in enumerate(grid):
            value = None
            if allowed[k]:
                if index == 0:
                    value = abs(x - want)
                elif k - spacing >= 0 and best[k - spacing] is not None:
                    value = best[k - spacing][0] + abs(x - want)
            if value is not None and (running is None or value < running[0]):
                running = (value, k)
            best_here.append(running)
        best = best_here
        choices.append(best)
    if best[-1] is None:
        return None
    lefts, bound = [], len(grid) - 1
    for index in range(len(units) - 1, -1, -1):
        k = choices[index][bound][1]
        lefts.append(grid[k])
        if index:
            bound = k - int(round((unit_length(units[index - 1]) + 2.0) / step))
    return list(reversed(lefts))


def bias_resistors(canvas, lines, y, width_limit, anchors, below=(), keepout=()):
    """Draw the lines from y up; returns each end as (net, x, y) on Metal3, the top and the extent."""
    ends, placed = [], list(below)
    line_y, extent = y, 0.0
    half = width_limit / 2
    for line in lines:
        units = [oriented(unit, anchors) for unit in line["units"]]
        wants = [wanted_left(unit, anchors) for unit in units]
        # a unit on rails only stays where the line's order puts it
        known = [want for want in wants if want is not None]
        wants = [want if want is not None else (sum(known) / len(known) if known else 0.0) for want in wants]
        # in the order of the wanted places first; failing that, the best of the other orders
        order = sorted(range(len(units)), key=lambda k: wants[k])
        lefts = line_lefts([units[k] for k in order], [wants[k] for k in order], half, placed, keepout)
        if lefts is None:
            best = None
            for other in itertools.islice(itertools.permutations(order), 1, 720):
                found = line_lefts([units[k] for k in other], [wants[k] for k in other], half, placed, keepout)
                if found is not None:
                    cost = sum(abs(x - wants[k]) for x, k in zip(found, other))
                    if best is None or cost < best[0]:
                        best = (cost, other, found)
            if best is None:
                raise RuntimeError(f"{units[0][0].name} finds no place for its ends between the verticals below")
            _, order, lefts = best
        drawn_units = [units[k] for k in order]
        width = line["width"]
        for unit, x in zip(drawn_units, lefts):
            extent = max(extent, abs(x) + 0.7, abs(x + unit_length(unit)) + 0.7)
            for index, piece in enumerate(unit):
                length = microns(piece.l)
                if getattr(piece, "turned", False):
                    canvas.place(canvas.pcell("rppd", w=piece.w, l=piece.l, b="0"), x, line_y + microns(piece.w),
                                 rotation=270)
                else:
                    canvas.place(canvas.pcell("rppd", w=piece.w, l=piece.l, b="0"), x + length, line_y, rotation=90)
                centre_y = line_y + microns(piece.w) / 2
                if index == 0:
                    ends.append((piece.nets[0], x - 0.28, centre_y))
                    placed.append((piece.nets[0], x - 0.28))
                if index == len(unit) - 1:
                    ends.append((piece.nets[1], x + length + 0.28, centre_y))
                    placed.append((piece.nets[1], x + length + 0.28))
                else:
                    canvas.box("Metal1", x + length + 0.13, centre_y - 0.6, x + length + 1.1 - 0.13, centre_y + 0.6,
                               piece.nets[1])
                x += length + 1.1
        line_y += width + STRING_GAP
    for net, x, yy in ends:
        stack(canvas, net, x, yy, "Metal1", "Metal3")
    return ends, line_y + 0.6, extent


class Turned:
    """A piece drawn the other way round: its second net on the left."""

    def __init__(self, piece):
        self.name, self.w, self.l, self.model = piece.name, piece.w, piece.l, piece.model
        self.nets = [piece.nets[1], piece.nets[0]] + piece.nets[2:]
        self.turned = True


def anchors_of(rows, fixed):
    """Where each net's vertical will stand: over its pins in the row whose devices carrying it are
    narrowest, as wire() chooses; fixed gives nets whose place is set elsewhere."""
    found = dict(fixed)
    pins = {}
    for index, row in enumerate(rows):
        if not isinstance(row, MosRow):
            continue
        for net, x, width, kind in row.pins:
            pins.setdefault(net, {}).setdefault(index, []).append((x, width, kind))
    for net, by_row in pins.items():
        if net in found or net in ("vdd", "vss"):
            continue
        index = min(by_row, key=lambda k: (min((w for _, w, kind in by_row[k] if kind == "sd"), default=1e9), k))
        xs = [x for x, _, _ in by_row[index]]
        found[net] = sum(xs) / len(xs)
    return found


# FEEDBACK COLUMN
# Each half's RF strings and CF stand in a column inside the supply rails, beside the narrow rows of
# the amplifier, with the input's vertical on its inner side and the feedback's on its outer side.
def feedback_geometry(devices, half):
    """Sizes of a feedback column, with heights from the strings' base y."""
    pieces = group(devices, f"xrf{half}")
    count = len(pieces) // 2
    cap = devices[f"xcf{half}"]
    width = microns(pieces[0].w)
    cap_w, cap_l = microns(cap.w), microns(cap.l)
    string = max(sum(microns(piece.l) for piece in part) + 1.1 * (len(part) - 1)
                 for part in (pieces[:count], pieces[count:]))
    geometry = {"width": width, "rf_u0": 1.0, "rf_u1": 1.0 + 2 * width + 0.3, "cap_u0": 1.0}
    geometry["span"] = max(geometry["cap_u0"] + cap_w, geometry["rf_u1"]) + 1.2
    geometry["low"] = -2.2                    # the input's Metal3 end
    geometry["joint"] = string + 2.2          # the feedback's Metal3 end over the strings
    geometry["cap"] = geometry["joint"] + 1.5
    geometry["high"] = geometry["cap"] + cap_l + 2.2
    geometry["pad_u"] = geometry["rf_u0"] + width + 0.15   # where both ends stack through Metal2
    return geometry


def feedback(canvas, devices, half, x_inner, y, side):
    """RF strings with CF above them, from x_inner outwards; returns Metal3 ends of the input and feedback nets."""
    pieces = group(devices, f"xrf{half}")
    count = len(pieces) // 2
    strings = [list(reversed(pieces[:count])), list(reversed(pieces[count:]))]
    cap = devices[f"xcf{half}"]
    fb, inp = cap.nets[0], cap.nets[1]
    geometry = feedback_geometry(devices, half)
    width, span = geometry["width"], geometry["span"]
    cap_w, cap_l = microns(cap.w), microns(cap.l)

    def at(u):
        return x_inner + side * u

    x_rf = min(at(geometry["rf_u0"]), at(geometry["rf_u1"]))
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
    low_y, joint_y = y + geometry["low"], y + geometry["joint"]
    canvas.box("Metal1", rf_x - 0.15, low_y - 0.2, rf_x + 0.15, y - 0.13, inp)
    canvas.box("Metal1", rf_x - 0.15, top + 0.13, rf_x + 0.15, joint_y + 0.2, fb)
    stack(canvas, inp, rf_x, low_y, "Metal1", "Metal3")
    stack(canvas, fb, rf_x, joint_y, "Metal1", "Metal3")

    # capacitor above the strings, top plate on its first pin
    # The bottom plate's Metal5 stub runs down over the strings to the input's end, which keeps the
    # column as narrow as the capacitor.
    x_cap = min(at(geometry["cap_u0"]), at(geometry["cap_u0"] + cap_w))
    cap_y = y + geometry["cap"]
    high_y = y + geometry["high"]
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


def column_place(rows, geometry, inner, top, tracks=None):
    """Lowest base y of a feedback column beside rows no wider than inner, below top, and the floor
    over the last row that is wider. With tracks, (y, side) of the Metal2 tracks that pass where
    the column's ends stack through Metal2, the ends also clear those tracks."""
    floor = max(row.top_y for row in rows if max(abs(row.x0), abs(row.x1)) > inner - 1.5) + 1.5
    y = snap(floor - geometry["low"] + 0.7)
    if tracks is None:
        return y, floor
    while y + geometry["high"] + 1.0 <= top:
        pads = [y + geometry["low"], y + geometry["joint"]]
        if all(abs(pad - track_y) >= 0.6 for pad in pads for track_y, _ in tracks):
            return y, floor
        y = snap(y + 0.05)
    raise RuntimeError("no place for the feedback columns clear of the rows' tracks")


# SENSE STRINGS
def per_line(string, width_limit):
    """Pieces on each line of a meander whose ends, with the shifted lines, stay inside width_limit
    and keep SENSE_ROOM to slide each way."""
    length = microns(string[0].l)
    return max(1, int((width_limit - 2 * (1.4 + 0.28 + SENSE_ROOM) + 1.1) // (length + 1.1)))


def sense_height(strings, width_limits):
    height = 0.0
    for string, limit in zip(strings, width_limits):
        height += -(-len(string) // per_line(string, limit)) * (microns(string[0].w) + STRING_GAP)
    return height


def sense_strings(canvas, strings, y, width_limits, anchors, below=(), keepout=()):
    """Series strings on their side, each a meander of lines no longer than its width limit;
    returns the Metal3 ends and the top.

    Each string slides to put its ends nearest their nets' anchors, clear of the ends below."""
    ends, placed = [], list(below)
    line_y, extent = y, 0.0
    for string, width_limit in zip(strings, width_limits):
        length = microns(string[0].l)
        count = per_line(string, width_limit)
        lines = [string[i:i + count] for i in range(0, len(string), count)]
        full = count * length + (count - 1) * 1.1

        def lefts_of(index, pieces, shift):
            x0 = -full / 2 + shift + 1.4 * (index % 2)
            if index % 2:
                return [x0 + full - length - k * (length + 1.1) for k in range(len(pieces))]
            return [x0 + k * (length + 1.1) for k in range(len(pieces))]

        def end_xs(shift):
            first = lefts_of(0, lines[0], shift)[0] - 0.28
            lefts = lefts_of(len(lines) - 1, lines[-1], shift)
            last = lefts[-1] + length + 0.28 if (len(lines) - 1) % 2 == 0 else lefts[-1] - 0.28
            return [(string[0].nets[0], first), (string[-1].nets[1], last)]

        def cost(shift):
            return sum(abs(x - anchors[net]) for net, x in end_xs(shift) if net in anchors)

        room = width_limit / 2 - full / 2 - 0.28 - 1.4 * (len(lines) > 1)
        shift = next((shift for shift in sorted(STRING_SHIFTS, key=lambda s: (round(cost(s), 3), abs(s)))
                      if abs(shift) <= room + 1e-6 and clears(end_xs(shift), placed, keepout)), None)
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
def array_half_width(devices, columns=3, pitch_x=27.2):
    size = microns(group(devices, "xcia")[0].w)
    return (columns * pitch_x - (pitch_x - size)) / 2 + 1.0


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


def share_out(heads, singles):
    """Arrays of short devices: each head keeps its first device first and takes singles after it,
    so that its dummies keep the length of short devices; an empty head takes singles alone.
    Singles go widest first into the array that stays narrowest."""
    inserted = [[] for _ in heads]
    for single in sorted(singles, key=lambda group_: -row_width(framed(group_))):
        widths = [row_width(framed(head[:1] + extra + single + head[1:])) for head, extra in zip(heads, inserted)]
        inserted[widths.index(min(widths))] += single
    return [head[:1] + extra + head[1:] for head, extra in zip(heads, inserted) if head or extra]


def devices_of(plan, ends, name):
    """A row's slots: its first array framed by dummies with the row's end devices outside them,
    then its other arrays, each framed, and substrate ties beside bodies too tall for the row's tap."""
    arrays, _ = plan[name]
    devices = framed(arrays[0], [dev for group_ in ends.get(name, []) for dev in group_])
    for array in arrays[1:]:
        devices += framed(array)
    return tied(devices)


def estimate(plan, ends, fixed_height=60.0, margin=16.0, row_height=5.0):
    """Rough area of a plan: (widest row + rails) times (resistor lines + every row's tallest device
    and the taps and tracks that each row adds)."""
    names = [name for name in plan if plan[name]]
    width = max(row_width(devices_of(plan, ends, name)) for name in names)
    heights = [max([tallest(plan[name][0])] + [microns(dev.w) for group_ in ends.get(name, []) for dev in group_])
               + row_height for name in names]
    return (width + margin) * (fixed_height + sum(heights))


def row_kind(arrays):
    return next(dev.model for array in arrays for dev in array if isinstance(dev, Device) and "mos" in dev.model)


def tallest(arrays):
    return max(microns(dev.w) for array in arrays for dev in array if isinstance(dev, Device))


def balance(plan, ends, names):
    """Move end devices between rows of one kind while that shrinks the estimated area; an end moves
    into a row of shorter devices only when the width it saves is worth the height it adds."""
    while True:
        current = estimate(plan, ends)
        best = None
        for name in names:
            for index, group_ in enumerate(ends.get(name, [])):
                for other in names:
                    if other == name or row_kind(plan[other][0]) != group_[0].model:
                        continue
                    ends[name].pop(index)
                    ends.setdefault(other, []).append(group_)
                    area = estimate(plan, ends)
                    ends[other].pop()
                    ends[name].insert(index, group_)
                    if area < current - 1.0 and (best is None or area < best[0]):
                        best = (area, name, index, other)
        if best is None:
            return
        _, name, index, other = best
        ends[other].append(ends[name].pop(index))


def cell_devices(cells, name):
    found, _ = read_cells(cells, name)
    return list(found.values())


def build(cells, out, attempts=12):
    """Draw and write the layout. A row whose tracks can't take its nets raises its gate heads by a
    track, or takes the gate tracks it needs, and the whole layout is drawn again."""
    floors, gates, failure = {}, {}, None
    for _ in range(attempts):
        try:
            canvas = draw(cells, floors, gates)
            break
        except NoTracks as error:
            failure = error
            for row in error.rows:
                if row.gates is not None:
                    gates[row.row] = max(gates.get(row.row, 0), row.gates)
                if row.height is not None:
                    floors[row.row] = snap(max(floors.get(row.row, HEAD_FLOOR) + TRACK_PITCH, row.height))
    else:
        raise failure
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    canvas.layout.write(out)
    return canvas


def plan_rows(d, bias, loop, n_arrays, p_arrays):
    """The rows bottom up, each (arrays, power) or None for the load resistors, with the end
    devices of each row, the resistors for the lines and the sense strings."""
    n_power, p_power = ("vss", "vdd"), ("vdd", "vss")

    # DECOUPLING, BESIDE THE GATES IT HOLDS
    # A MOS capacitor (drain, source and bulk on one rail) goes to the ends of the row that holds
    # the devices its gate serves; where a net names several rows, its capacitors take them in turn.
    # balance() then moves ends to other rows of their kind where that shrinks the layout.
    gate_rows = {"nsink": ["mb1_1"], "vggl": ["m1"], "psrc": ["m1p_1"], "vcas": ["m2"], "pbleed": ["mp2"],
                 "nfol": ["mb3"], "gta": ["ocl_n2", "ocl_n2", "mb1_1"], "gtb": ["ocl_n2", "ocl_n2", "mb1_1"],
                 "von": ["mb1_2"], "pocl": ["ocl_p4"], "pcas": ["ocl_p3"], "converter_a": ["ocl_p4"],
                 "converter_b": ["ocl_p4"]}
    ends, count = {}, {}
    for dev in bias + loop:
        net = dev.nets[1]
        if "mos" in dev.model and dev.nets[0] == dev.nets[2] == dev.nets[3] and net in gate_rows:
            index = count[net] = count.get(net, -1) + 1
            ends.setdefault(gate_rows[net][index % len(gate_rows[net])], []).append([dev])
    # the monitor's cascode feeds, long and wide, stand outside the dummies beside the pocl units
    ends.setdefault("ocl_p4", []).append([d["xmcascode_feed_a"], d["xmcascode_feed_b"]])
    moved = {dev.name for groups in ends.values() for group_ in groups for dev in group_}
    pocl = group(d, "xmpocl_diode")
    # a bias nMOS wider than the bias row's 10 um fingers (such as a pocl cascode) stands in the tall
    # loop row instead of raising the bias row
    tall = [dev for dev in bias if "nmos" in dev.model and dev.name not in moved and microns(dev.w) > 10.0]
    moved |= {dev.name for dev in pocl + tall}

    def pick(*names):
        return [d[name] for name in names]

    # ROW PLAN, BOTTOM UP
    # Each row holds one or more arrays, each framed by its own dummies. The bias nMOS row takes no
    # loop devices in its array, since its tracks are full once the replicas' nets reach their
    # verticals; capacitors at its ends add only a gate track.
    plan = {}
    rest = [dev for dev in bias if dev.model != "rppd" and dev.name not in moved]
    plan["bias_n"] = ([[dev for dev in rest if "nmos" in dev.model]], n_power)
    plan["bias_p"] = ([[dev for dev in rest if "pmos" in dev.model]], p_power)

    # offset loop
    # Narrow devices share short rows and wide fingers tall ones. Long-channel devices sit inside
    # their arrays, so that the dummies at the ends stay short. The tallest loop fingers, the monitor
    # cascodes, set the height of ocl_n2, which also takes wide bias fingers and most gate capacitors.
    # The trim diodes, their switches and the replica head the short nMOS rows; the long-channel
    # pull-downs and level devices join them in groups.
    head = pick("xmenable_invn", "xmgate_switch_a", "xmgate_a", "xmgate_b", "xmgate_switch_b", "xmq_replica",
                "xmq_switch")
    singles = [pick("xmpull_a", "xmselect_diode", "xmpull_b"),
               pick("xmstart_sink_a", "xmlevel_diode", "xmpcas_sink", "xmstart_sink_b"),
               pick("xmvon_upper", "xmvon_lower")]
    for index, array in enumerate(share_out([head] + [[]] * (n_arrays - 1), singles)):
        plan[f"ocl_n1{'b' * index}"] = ([array], n_power)
    converters = interdigitate(group(d, "xmconvert_a"), group(d, "xmconvert_b"))
    cascodes = interdigitate(group(d, "xmconvert_cascode_a"), group(d, "xmconvert_cascode_b"))
    half = len(cascodes) // 2
    monitor = []
    for half_name in ("a", "b"):
        monitor += pick(f"xmcascode_level_{half_name}")
        for index in (1, 2):
            monitor += pick(f"xmcopy_{half_name}{index}", f"xrcopy_{half_name}{index}",
                            f"xmcopy_switch_{half_name}{index}", f"xmcopy_cascode_{half_name}{index}")
    plan["ocl_n2"] = ([pick("xmenable_shortn") + cascodes[:half] + converters + cascodes[half:] + tall, monitor],
                      n_power)
    # The integrator pair and the selector head the short pMOS rows; the long single bias devices
    # join them.
    heads = [pick("xmenable_shortp", "xmstart_a", "xmia", "xmtail", "xmib", "xmstart_b"),
             pick("xmenable_invp", "xmselect_a", "xmselect_q", "xmselect_tail", "xmselect_b")]
    singles = [pocl[:2]] + [[d[name]] for name in ("xmq_feed", "xmpcas_diode", "xmlevel_feed", "xmstart_feed",
                                                     "xmvon_feed")]
    for index, array in enumerate(share_out(heads + [[]] * (p_arrays - 2), singles)):
        plan[f"ocl_p{index + 1}" if index < 2 else f"ocl_p{index}b"] = ([array], p_power)
    mirrors = []
    for half_name in ("a", "b"):
        other = "b" if half_name == "a" else "a"
        side = (group(d, f"xmfeed_cascode_{half_name}") + group(d, f"xmconvert_diode_{half_name}")
                + group(d, f"xmconvert_copy_{half_name}") + pick(f"xmstart_sense_{half_name}")
                + group(d, f"xmcopy_diode_{half_name}") + group(d, f"xmcopy_mirror_{other}")
                + group(d, f"xmexcess_diode_{half_name}") + group(d, f"xmexcess_out_{half_name}"))
        mirrors.append(side if half_name == "a" else list(reversed(side)))
    plan["ocl_p3"] = ([mirrors[0] + mirrors[1]], p_power)
    plan["ocl_p4"] = ([pocl[2:]], p_power)

    # input stage, trim sinks beside MB1
    first, second = common_centroid(group(d, "xmb1a"), group(d, "xmb1b"))
    trims = common_centroid(group(d, "xmtrima"), group(d, "xmtrimb"))
    switches = common_centroid(group(d, "xmswitcha"), group(d, "xmswitchb"))
    for name, sinks, trim, switch in (("mb1_1", first, trims[0], switches[0]), ("mb1_2", second, trims[1], switches[1])):
        half = len(trim) // 2
        outer = (pick("xrtrima"), pick("xrtrimb")) if name == "mb1_1" else ([], [])
        plan[name] = ([outer[0] + switch[:half] + trim[:half] + [None] + sinks + [None] + trim[half:] + switch[half:]
                       + outer[1]], n_power)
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
        return devices_of(plan, ends, name)

    # LOOP DEVICES NOT PLACED BY NAME
    # A loop device that no pick or group above names still gets drawn, so that the layout never
    # silently loses it. A MOS device joins the array of the narrowest loop row of its kind whose
    # devices are as wide, inside its dummies; resistors join the bias lines.
    sense = [group(d, "xrbleeda"), group(d, "xrsa"), group(d, "xrsb"), group(d, "xrbleedb")]
    resistors = bias + [d["xrdega"], d["xrdegb"]]
    placed = {dev.name for entry in plan.values() if entry for array in entry[0] for dev in array
              if isinstance(dev, Device)}
    placed |= moved | {dev.name for string in sense for dev in string}
    placed |= {dev.name for dev in resistors + group(d, "xcia") + group(d, "xcib")}
    loop_rows = [name for name in plan if name.startswith("ocl")]
    for dev in loop:
        if dev.name in placed:
            continue
        if dev.model == "rppd":
            resistors.append(dev)
        elif dev.model == "cap_cmim":
            raise ValueError(f"{dev.name}: only the integrator units xcia and xcib have a place in the MIM array")
        else:
            kind = [name for name in loop_rows if row_kind(plan[name][0]) == dev.model]
            fits = [name for name in kind if tallest(plan[name][0]) >= microns(dev.w)] or kind
            name = min(fits, key=lambda name: (row_width(row_devices(name)), -tallest(plan[name][0])))
            plan[name][0][0].append(dev)
    balance(plan, ends, [name for name in plan if name.startswith(("bias", "ocl", "mb1"))])
    return plan, ends, resistors, sense


def draw(cells, floors, gates):
    d, _ = read_cells(cells, "tia")
    canvas = Canvas("tia")
    bias = [d[dev.name] for dev in cell_devices(cells, "tia_bias")]
    loop = [d[dev.name] for dev in cell_devices(cells, "tia_ocl")]

    # ROW PLAN
    # Short rows of narrow devices may split in two; of the splits, the one whose estimated area is
    # least is drawn.
    options = [plan_rows(d, bias, loop, n_arrays, p_arrays) for n_arrays in (1, 2) for p_arrays in (2, 3)]
    plan, ends, resistors, sense = min(options, key=lambda option: estimate(option[0], option[1]))

    def row_devices(name):
        return devices_of(plan, ends, name)

    widest = max(row_width(row_devices(name)) for name in plan if plan[name])

    # FEEDBACK COLUMNS, AND WHAT THE RESISTOR ENDS KEEP CLEAR OF
    # The columns stand inside the rails, beside the narrow rows above the last row that is too wide
    # for them. The input verticals rise on their inner sides from the bottom; the ends of nets that
    # rise past the columns' floor keep out of the columns' width.
    core = max(widest / 2, array_half_width(d)) + 1.0
    geometry = feedback_geometry(d, "a")
    inner = core - 1.0 - geometry["span"]
    names = [name for name in plan if plan[name]]
    last_wide = max(index for index, name in enumerate(names) if row_width(row_devices(name)) / 2 > inner - 1.5)
    high = set()
    for name in list(plan)[list(plan).index(names[last_wide]) + 1:]:
        if plan[name]:
            high |= {net for dev in row_devices(name) if isinstance(dev, Device) for net in dev.nets[:3]}
        else:
            high |= {net for dev in d.values() if dev.group in ("xr1a", "xr1b", "xr2a", "xr2b") for net in dev.nets[:2]}
    high -= {"vdd", "vss"}
    keepout = [(high, inner, core - 1.0), (high, -(core - 1.0), -inner)]
    inputs = [("ina", -inner), ("inb", inner)]

    # RESISTOR LINES UNDER THE ROWS
    # Their height is known before the rows are drawn; their places along the lines are chosen after.
    # A sense string whose ends rise past the columns' floor stays between the input verticals.
    limit = widest - 4.0
    sense_limits = [2 * (inner - END_CLEARANCE) if {string[0].nets[0], string[-1].nets[1]} & high else limit
                    for string in sense]
    lines = resistor_lines(resistor_units(d, resistors), limit)
    y = 1.0 + sense_height(sense, sense_limits) + lines_height(lines) + 0.6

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
                                mirrored=not name.startswith(("bias", "ocl")), floor=floors.get(name, HEAD_FLOOR),
                                gate_slots=gates.get(name))
        y = rows[name].top_y + ROW_GAP + 2.3
    top = rows["mb3"].top_y + 1.0

    # INTEGRATOR CAPACITORS OVER THE ROWS
    buses, _, _ = integrator_caps(canvas, d, rows["bias_n"].bottom_y + 2.0)
    _, floor = column_place(list(rows.values()), geometry, inner, top)
    column = {"geometry": geometry, "inner": inner, "floor": floor}

    anchors = anchors_of(list(rows.values()), {"outa": -8.0, "outb": 8.0})
    sense_ends, y, sense_extent = sense_strings(canvas, sense, 1.0, sense_limits, anchors, inputs, keepout)
    resistor_ends, y, extent = bias_resistors(canvas, lines, y, limit, anchors,
                                              below=inputs + [(net, x) for net, x, _ in sense_ends],
                                              keepout=keepout)
    resistor_ends += sense_ends
    if max(extent, sense_extent) + 1.0 > core:
        raise RuntimeError("the resistor lines stand wider than the rows")

    for bus_y in buses.pop("vss"):
        canvas.box("Metal4", -core - 1.75, bus_y - 0.5, core + 1.75, bus_y + 0.5, "vss")
    wire(canvas, d, rows, resistor_ends, core, top, buses, column)
    canvas.check_spacing()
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


def wire(canvas, d, rows, resistor_ends, core, top, buses, column):
    r = rows
    order = list(r)
    lanes = Lanes()
    links = []
    port_nets = {"vdd", "vss"}
    inner, geometry = column["inner"], column["geometry"]
    # no vertical stands where the feedback columns may go
    x = inner - 0.3
    while x < core - 1.0 + 0.3:
        for side in (-1, 1):
            lanes.taken.append((snap(side * x), column["floor"], top))
        x += 0.5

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
        link(f"in{half}", side * inner, [name for name in order if users(r[name], f"in{half}")],
             [(None, 0.3)], fixed=True)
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
    failures = []
    for row in r.values():
        if isinstance(row, MosRow):
            try:
                row.assign_tracks(reach.get(row.name, {}))
            except NoTrack as error:
                failures.append(error)
    if failures:
        raise NoTracks(failures)

    for net, x, targets, extra in links:
        vertical(canvas, net, x, targets, extra=extra)
        for _, yy in extra:
            if yy in (0.3, top):
                canvas.label("Metal3", net, x, yy)
            elif yy in buses.get(net, ()):
                # the bus runs on to a vertical that stands past its end
                canvas.box("Metal4", min(x, 0.0) - 0.3, yy - 0.3, max(x, 0.0) + 0.3, yy + 0.3, net)
                canvas.via("Via3", x, yy)

    # FEEDBACK
    # The columns go as low as the rows beside them allow, where the Metal2 of their ends clears the
    # rows' tracks that run out to the rails past them, taps included, which reach the rails below.
    tracks = []
    for row in r.values():
        if isinstance(row, MosRow):
            found = list(row.sd.values()) + list(row.gate.values())
            tracks += [(row.tap.y, side) for side in (-1, 1)]
        else:
            found = list(row.sd.values()) + list(row.above.values())
        for side in (-1, 1):
            pad_x = side * (inner + geometry["pad_u"])
            tracks += [(track.y, side) for track in found if track.x0 - 0.6 < pad_x < track.x1 + 0.6]
    base, _ = column_place(list(r.values()), geometry, inner, top, tracks)
    for side, half in ((-1, "a"), (1, "b")):
        column = feedback(canvas, d, half, side * inner, base, side)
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
