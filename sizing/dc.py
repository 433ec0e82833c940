from collections import defaultdict
from dataclasses import dataclass

import numpy as np

from sizing import design
from sizing.device import Device, SolveError, cmim, newton, string_value
from sizing.gmid import Table, TableError
from sizing.netlist import CMIM, MOS_MODELS, NMOS, NetlistError, RPPD, find_group
from sizing.sweep import CONDITIONS

SUPPLY = "vdd"
GROUND = "vss"
KCL_TOLERANCE = 1e-7  # A
BIAS_CELL = "tia_bias"
AMP_CELL = "tia_amp"
OFFSET_LOOP_LINE = "pocl"
FEEDBACK_CELL = "tia_feedback"
FEEDBACK_TIES = {"fba": "outa", "fbb": "outb"}

# BIAS SOLVE ORDER
# Each step solves its nets with every earlier net held, in the order the
# currents are copied, with a starting point as a function of the supply.
BIAS_STEPS = (
    (("iref",), lambda vdd: (0.55,)),
    (("pref",), lambda vdd: (vdd - 0.6,)),
    (("vggl", "ina_replica", "x1_replica"), lambda vdd: (0.81, 0.33, 0.65)),
    (("nsink",), lambda vdd: (0.55,)),
    (("nfol",), lambda vdd: (0.55,)),
    (("vcas", "tail_level"), lambda vdd: (0.85, 0.3)),
    (("psrc", "x1_level", "r1_current"), lambda vdd: (vdd - 0.6, 0.65, vdd - 0.5)),
    (("pbleed", "out_level", "x2_level", "r2_current"),
     lambda vdd: (vdd - 0.6, 0.3, 0.85, vdd - 0.5)),
)
# Side b starts where side a does
LOOP_START = {"ina": 0.33, "x1a": 0.7, "m2a": 0.3, "x2a": 0.87, "outa": 0.28}


@dataclass(frozen=True)
class Element:
    group: object
    path: str
    nets: tuple  # d g s b for MOS, the two ends for a resistor string

    @property
    def name(self):
        return self.path + self.group.name


# FLATTENING
def flatten(cells, top, ties=None):
    """DC elements under top, with inner nets named by their instance path."""
    if top not in cells:
        raise NetlistError(f"subcircuit {top} is not in the cells")
    ties = ties or {}
    elements = []

    def walk(cell, names, path):
        def net(local):
            return names.get(local, path + local)
        for group in cell.groups.values():
            if group.model == CMIM or group.decap:
                continue
            # the offset loop's bias branch feeds tia_ocl alone, which the sizing leaves out
            if OFFSET_LOOP_LINE in group.nets:
                continue
            nets = group.ends if group.model == RPPD else group.nets
            elements.append(Element(group, path, tuple(net(name) for name in nets)))
        for instance in cell.subcells:
            inner = cells[instance.model]
            walk(inner, {port: net(outer) for port, outer in zip(inner.ports, instance.nets)},
                 f"{path}{instance.name}.")

    walk(cells[top], {port: ties.get(port, port) for port in cells[top].ports}, "")
    return elements


# DEVICES AT ONE CORNER
def load_tables(folder, table_names):
    return {(model, name): Table.load(model, name, folder)
            for name in table_names for model in MOS_MODELS}


class Circuit:
    def __init__(self, name, cells, tables):
        choice = design.CORNERS[name]
        self.name = name
        self.cells = cells
        self.tables = tables
        self.table = choice.table
        self.vdd = choice.vdd
        self.passives = choice.passives
        self.temp = CONDITIONS[choice.table].temp
        self.kelvin = self.temp + 273.15
        self.devices = {}

    def group(self, cell, name):
        return find_group(self.cells, cell, name)

    def device(self, group):
        key = (group.cell, group.name)
        if key not in self.devices:
            if (group.model, self.table) not in self.tables:
                raise TableError(f"no {group.model} table {self.table} loaded for {group.name}")
            self.devices[key] = Device(f"{group.cell}.{group.name}",
                                       self.tables[(group.model, self.table)],
                                       group.l, group.finger, group.count * group.ng)
        return self.devices[key]

    def resistance(self, group):
        return string_value(group, self.passives, self.temp)

    def capacitance(self, group):
        return cmim(group, self.passives)


# KIRCHHOFF'S CURRENT LAW
class Network:
    def __init__(self, circuit, elements, sources):
        self.circuit = circuit
        self.elements = elements
        self.sources = sources  # net: current into it from the bench
        self.nets = set(sources)
        self.touching = defaultdict(list)  # by drain, source or resistor end
        for element in elements:
            self.nets.update(element.nets)
            carrying = element.nets if element.group.model == RPPD else element.nets[0:3:2]
            for net in set(carrying):
                self.touching[net].append(element)

    def point(self, element, volts):
        d, g, s, b = (volts[net] for net in element.nets)
        device = self.circuit.device(element.group)
        if element.group.model == NMOS:
            return device.point(g - s, d - s, s - b)
        return device.point(s - g, s - d, b - s)

    def inflow(self, element, volts):
        if element.group.model == RPPD:
            a, b = element.nets
            current = (volts[a] - volts[b]) / self.circuit.resistance(element.group)
            return ((a, -current), (b, current))
        current = self.point(element, volts)["id"]
        drain, _, source, _ = element.nets
        if element.group.model == NMOS:
            current = -current
        return ((drain, current), (source, -current))

    def residuals(self, nets, volts):
        wanted = set(nets)
        total = {net: self.sources.get(net, 0.0) for net in nets}
        elements = {id(e): e for net in nets for e in self.touching[net]}.values()
        for element in elements:
            missing = [net for net in element.nets if net not in volts]
            if missing:
                raise SolveError(f"{self.circuit.name}: {element.name} needs net {missing[0]} "
                                 "before it is solved")
            for net, current in self.inflow(element, volts):
                if net in wanted:
                    total[net] += current
        return [total[net] for net in nets]

    def solve(self, nets, guess, volts, what):
        missing = [net for net in nets if net not in self.nets]
        if missing:
            raise NetlistError(f"{what}: no net {', '.join(missing)} in the cells")
        trial = dict(volts)

        def error(x):
            trial.update(zip(nets, x))
            return self.residuals(nets, trial)
        solution = newton(error, guess, f"{what} at {self.circuit.name}")
        volts.update(zip(nets, (float(value) for value in solution)))
        return volts

    def check(self, volts, what):
        # A net out of balance points at an element that the solve order left out
        floating = sorted(self.nets - set(volts))
        if floating:
            raise SolveError(f"{what} at {self.circuit.name}: nets {floating} were never solved")
        nets = sorted(self.nets - {SUPPLY, GROUND})
        worst = max(zip(np.abs(self.residuals(nets, volts)), nets))
        if worst[0] > KCL_TOLERANCE:
            raise SolveError(f"{what} at {self.circuit.name}: {worst[0]:.3g} A unbalanced "
                             f"at net {worst[1]}")

    def supply_current(self, volts):
        return -self.residuals([SUPPLY], volts)[0]


# BIAS AND DC LOOP
@dataclass
class OperatingPoint:
    network: Network
    volts: dict
    points: dict  # element name: operating point of every MOS group

    def find(self, cell, group):
        hits = [element for element in self.network.elements
                if element.group.cell == cell and element.group.name == group]
        if len(hits) != 1:
            raise NetlistError(f"{cell}.{group} appears {len(hits)} times in the solved circuit")
        return hits[0]

    def at(self, cell, group):
        return self.points[self.find(cell, group).name]

    def supply_current(self):
        return self.network.supply_current(self.volts)


def operating_point(network, volts):
    points = {element.name: network.point(element, volts) for element in network.elements
              if element.group.model in MOS_MODELS}
    return OperatingPoint(network, volts, points)


def solve_bias(circuit):
    network = Network(circuit, flatten(circuit.cells, BIAS_CELL), {"iref": design.IREF})
    volts = {SUPPLY: circuit.vdd, GROUND: 0.0}
    for nets, start in BIAS_STEPS:
        network.solve(nets, start(circuit.vdd), volts, f"{BIAS_CELL} {nets[0]}")
    network.check(volts, BIAS_CELL)
    return operating_point(network, volts)


def solve_loop(circuit, bias):
    elements = flatten(circuit.cells, AMP_CELL)
    elements += flatten(circuit.cells, FEEDBACK_CELL, FEEDBACK_TIES)
    network = Network(circuit, elements, {"iref": design.IREF})

    # Bias nets by their names inside the amplifier
    volts = {}
    for instance in circuit.cells[AMP_CELL].subcells:
        if instance.model == BIAS_CELL:
            ports = dict(zip(circuit.cells[BIAS_CELL].ports, instance.nets))
            for net, value in bias.volts.items():
                volts[ports.get(net, f"{instance.name}.{net}")] = value
    if not volts:
        raise NetlistError(f"{AMP_CELL} has no {BIAS_CELL} instance")

    nets = sorted(network.nets - set(volts))
    start = []
    for net in nets:
        local = net.rsplit(".", 1)[-1]
        side_a = local[:-1] + "a" if local.endswith("b") else local
        if side_a not in LOOP_START:
            raise SolveError(f"no starting point for net {net} of the DC loop")
        start.append(LOOP_START[side_a])
    network.solve(nets, start, volts, "DC loop")
    network.check(volts, "DC loop")
    return operating_point(network, volts)
