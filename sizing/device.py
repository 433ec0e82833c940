import numpy as np

from sizing import design
from sizing.gmid import TableError, bracket

EXTENSIVE = ("id", "gm", "gmb", "gds", "cgg", "cdd", "sid")
INTENSIVE = ("vdsat", "vth", "gamma")
QUANTITIES = EXTENSIVE + INTENSIVE

NEWTON_STEPS = 80
NEWTON_STEP_LIMIT = 0.05  # V
NEWTON_TOLERANCE = 1e-9  # A
NEWTON_DELTA = 1e-4  # V


class SolveError(RuntimeError):
    pass


# DEVICE MODEL
class Device:
    """A group of equal fingers, with the table blended to its length and finger width."""

    def __init__(self, name, table, l, finger, count):
        self.name = name
        self.l = l
        self.finger = finger
        self.count = count
        self.vds_grid = np.asarray(table.vds_values, dtype=float)

        rows = {name: [] for name in QUANTITIES}
        vgs_grid = None
        for drain in self.vds_grid:
            blended = {name: 0.0 for name in QUANTITIES}
            # Fingers narrower than the sweep take the narrowest finger's density
            swept = min(max(finger, table.fingers[0]), table.fingers[-1])
            for length, length_weight in bracket(table.lengths, l, f"L of {name}"):
                for width, width_weight in bracket(table.fingers, swept, "finger width"):
                    curve = table.curves[(float(length), float(width), float(drain))]
                    if vgs_grid is None:
                        vgs_grid = curve["vgs"]
                    elif not np.allclose(curve["vgs"], vgs_grid):
                        raise TableError(f"{table.path}: curves use different VGS steps")
                    weight = length_weight * width_weight
                    for quantity in QUANTITIES:
                        value = curve[quantity]
                        # Per-um blend between swept finger widths for the extensive ones
                        if quantity in EXTENSIVE:
                            value = value / width * finger
                        blended[quantity] = blended[quantity] + weight * value
            for quantity in QUANTITIES:
                rows[quantity].append(blended[quantity])
        self.vgs_grid = vgs_grid
        self.grid = np.array([rows[name] for name in QUANTITIES])  # quantity, vds, vgs

    def _at(self, vgs, vds):
        grid = self.vgs_grid
        gate = min(max(vgs, grid[0]), grid[-1])
        upper = min(max(int(np.searchsorted(grid, gate)), 1), grid.size - 1)
        fraction = (gate - grid[upper - 1]) / (grid[upper] - grid[upper - 1])
        along_vgs = self.grid[:, :, upper - 1] * (1 - fraction) + self.grid[:, :, upper] * fraction

        drains = self.vds_grid
        values = {}
        for index, name in enumerate(QUANTITIES):
            values[name] = float(np.interp(vds, drains, along_vgs[index]))
        drain_current = values["id"]

        # Beyond the top of the VGS sweep
        if vgs > grid[-1]:
            drain_current += values["gm"] * (vgs - grid[-1])

        # Beyond the VDS sweep: output conductance above, a triode shape below
        if vds > drains[-1]:
            drain_current += values["gds"] * (vds - drains[-1])
        elif vds < drains[0]:
            def shape(v):
                u = min(max(v, 0.0) / max(values["vdsat"], 1e-3), 1.0)
                return u * (2 - u)
            drain_current *= shape(vds) / shape(drains[0])
        values["id"] = drain_current
        return values

    def point(self, vgs, vds, vsb=0.0):
        """Totals over the group. The body effect enters as a VGS shift of (gmb/gm)*VSB."""
        unshifted = self._at(vgs, vds)
        shift = unshifted["gmb"] / unshifted["gm"] * vsb if unshifted["gm"] > 0 else 0.0
        values = self._at(vgs - shift, vds)
        totals = {name: values[name] * (self.count if name in EXTENSIVE else 1)
                  for name in QUANTITIES}
        totals["vgs"] = vgs
        totals["vds"] = vds
        totals["vt_shift"] = shift
        totals["margin"] = vds - values["vdsat"]
        return totals

    def current(self, vgs, vds, vsb=0.0):
        return self.point(vgs, vds, vsb)["id"]


def newton(residual, guess, what):
    x = np.array(guess, dtype=float)
    for _ in range(NEWTON_STEPS):
        error = np.asarray(residual(x))
        if np.max(np.abs(error)) < NEWTON_TOLERANCE:
            return x
        jacobian = np.empty((error.size, x.size))
        for column in range(x.size):
            moved = x.copy()
            moved[column] += NEWTON_DELTA
            jacobian[:, column] = (np.asarray(residual(moved)) - error) / NEWTON_DELTA
        try:
            step = np.linalg.solve(jacobian, -error)
        except np.linalg.LinAlgError:
            raise SolveError(f"{what}: singular Jacobian at {np.round(x, 4)}") from None
        largest = np.max(np.abs(step))
        if largest > NEWTON_STEP_LIMIT:
            step *= NEWTON_STEP_LIMIT / largest
        x += step
    raise SolveError(f"{what}: no convergence in {NEWTON_STEPS} steps, "
                     f"residual {np.max(np.abs(residual(x))):.3g} A at {np.round(x, 4)}")


# PASSIVES
def rppd_unit(w, l, passives, temp):
    heat = temp - 27.0
    body = (design.RPPD_SHEET[passives] * l / (w + design.RPPD_WIDTH_BIAS)
            * (1 + design.RPPD_TC1 * heat + design.RPPD_TC2 * heat ** 2))
    ends = 2 * design.RPPD_END / w * (1 + design.RPPD_END_TC1 * heat)
    return body + ends


def string_value(group, passives="typ", temp=27.0):
    return rppd_unit(group.w, group.l, passives, temp) * group.factor


def cmim(group, passives="typ"):
    one = design.CMIM_AREA[passives] * group.w * group.l \
        + design.CMIM_PERIMETER * 2 * (group.w + group.l)
    return one * group.count


def parallel(*resistances):
    return 1.0 / sum(1.0 / r for r in resistances)
