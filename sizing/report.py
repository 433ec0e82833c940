from sizing import design
from sizing.netlist import RPPD

LABEL_WIDTH = 36


def judged(key, corner):
    corners = design.TARGETS[key][2]
    return not corners or corner in corners


def met(key, value):
    low, high, _ = design.TARGETS[key]
    return (low is None or value >= low) and (high is None or value <= high)


def target_text(key, scale, fmt):
    low, high, _ = design.TARGETS[key]
    if low is not None and high is not None:
        return f"{low / scale:{fmt}} to {high / scale:{fmt}}"
    if low is not None:
        return f">= {low / scale:{fmt}}"
    return f"<= {high / scale:{fmt}}"


class Report:
    def __init__(self, write=print):
        self.write = write
        self.misses = []  # (corner, text)

    def heading(self, text):
        self.write(f"\n{text}\n{'-' * len(text)}")

    def columns(self):
        self.write(f"  {'':{LABEL_WIDTH}s} {'value':>10s} {'unit':8s} {'plan target':>18s}")

    def row(self, corner, label, value, scale=1.0, unit="", fmt=".3g", key=None):
        target = status = ""
        if key is not None and judged(key, corner):
            target = target_text(key, scale, fmt)
            status = "ok" if met(key, value) else "MISS"
            if status == "MISS":
                self.misses.append((corner, f"{label} {value / scale:{fmt}} {unit} "
                                            f"against {target}"))
        self.write(f"  {label:{LABEL_WIDTH}s} {value / scale:>10{fmt}} {unit:8s} "
                   f"{target:>18s} {status}".rstrip())

    def missed_at(self, corner):
        return sum(1 for where, _ in self.misses if where == corner)


# STACK TABLE
def stack_lines(results):
    corners = ", ".join(design.TARGETS["stack"][2])
    lines = [f"  x1 >= VDsat(M1) + VDsat(MB1) + {design.STACK_ROOM:.2f} V, judged at {corners}",
             f"  {'corner':14s} {'vdd V':>6s} {'x1 V':>6s} {'ina V':>6s} {'VDsat M1':>9s} "
             f"{'VDsat MB1':>10s} {'slack mV':>9s}  status"]
    for result in results:
        if judged("stack", result["corner"]):
            status = "ok" if met("stack", result["stack"]) else "FAIL"
        else:
            status = "not judged"
        lines.append(f"  {result['corner']:14s} {result['vdd']:6.2f} {result['x1']:6.3f} "
                     f"{result['ina']:6.3f} {result['vdsat_m1']:9.3f} {result['vdsat_mb1']:10.3f} "
                     f"{result['stack'] * 1e3:+9.0f}  {status}")
    return lines


# CORNER SUMMARY
def summary_lines(results, report):
    lines = [f"  {'corner':14s} {'I2 mA':>6s} {'margin mV':>10s} {'worst':22s} {'T0':>5s} "
             f"{'Zt dBohm':>8s} {'BW GHz':>6s} {'noise':>6s} {'mW':>6s} {'misses':>6s}"]
    for result in results:
        lines.append(f"  {result['corner']:14s} {result['i2'] * 1e3:6.2f} "
                     f"{result['margin'] * 1e3:10.0f} {result['worst']:22s} {result['t0']:5.2f} "
                     f"{result['zt']:8.2f} {result['bandwidth'] / 1e9:6.2f} "
                     f"{result['noise'] * 1e12:6.1f} {result['power'] * 1e3:6.2f} "
                     f"{report.missed_at(result['corner']):6d}")
    return lines


# DEVICES READ FROM THE CELLS
def device_lines(cells):
    lines = [f"  {'cell':13s} {'group':19s} {'model':13s} {'w um':>6s} {'l um':>6s} "
             f"{'ng':>3s} {'count':>5s}  nets"]
    for cell in cells.values():
        for group in cell.groups.values():
            if group.model == RPPD:
                nets = f"{' to '.join(group.ends)}, {group.factor:g} units"
            else:
                nets = " ".join(group.nets) + (" (decap)" if group.decap else "")
            lines.append(f"  {cell.name:13s} {group.name:19s} {group.model:13s} {group.w:6g} "
                         f"{group.l:6g} {group.ng:3d} {group.count:5d}  {nets}")
    return lines
