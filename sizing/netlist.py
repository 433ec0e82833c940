import re
from dataclasses import dataclass, field
from pathlib import Path

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
RPPD = "rppd"
CMIM = "cap_cmim"
MOS_MODELS = (NMOS, PMOS)
KIT_NODES = {NMOS: 4, PMOS: 4, RPPD: 3, CMIM: 2}
KIT_PARAMETERS = {NMOS: ("w", "l", "ng"), PMOS: ("w", "l", "ng"), RPPD: ("w", "l"),
                  CMIM: ("w", "l")}
CELLS = Path(__file__).resolve().parent.parent / "cells"

NUMBER = re.compile(r"^([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)(u|n)?$", re.IGNORECASE)
TO_MICRON = {None: 1e6, "u": 1.0, "n": 1e-3}


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nets: tuple
    model: str
    parameters: dict
    where: str


@dataclass
class Group:
    """Repeated instances of one kit device, named alike but for a _N suffix."""
    cell: str
    name: str
    model: str
    w: float  # um, per instance
    l: float  # um
    ng: int
    instances: list = field(default_factory=list)
    ends: tuple = ()  # the two nets of a reduced resistor string
    factor: float = 1.0  # string resistance in units of one instance

    @property
    def count(self):
        return len(self.instances)

    @property
    def nets(self):
        return self.instances[0].nets

    @property
    def finger(self):
        return self.w / self.ng

    @property
    def decap(self):
        # Drain, source and bulk tied: a MOS capacitor, no DC current
        if self.model not in MOS_MODELS:
            return False
        drain, _, source, bulk = self.nets
        return drain == source == bulk


@dataclass
class Cell:
    name: str
    ports: tuple
    where: str
    instances: list = field(default_factory=list)
    groups: dict = field(default_factory=dict)
    subcells: list = field(default_factory=list)


def micron(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: {text!r} is no length")
    value = float(match.group(1)) * TO_MICRON[match.group(2) and match.group(2).lower()]
    return round(value, 6)


def group_name(instance):
    stem, _, index = instance.rpartition("_")
    return stem if stem and index.isdigit() else instance


# LINES
def logical_lines(text, source):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((f"{source}:{number}", line))
    return [(where, line.strip()) for where, line in lines if line.strip()
            and not line.lstrip().startswith("*")]


def parse_instance(fields, where):
    positional = [item for item in fields if "=" not in item]
    if len(positional) < 3 or positional != fields[:len(positional)]:
        raise NetlistError(f"{where}: garbled instance line: {' '.join(fields)}")
    parameters = {}
    for item in fields[len(positional):]:
        key, _, value = item.partition("=")
        if not key or not value:
            raise NetlistError(f"{where}: garbled parameter {item!r}")
        parameters[key.lower()] = value
    return Instance(positional[0], tuple(positional[1:-1]), positional[-1], parameters, where)


def parse_text(text, source="netlist"):
    cells = {}
    cell = None
    for where, line in logical_lines(text, source):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if cell is not None or len(fields) < 2:
                raise NetlistError(f"{where}: .subckt inside {cell.name}" if cell
                                   else f"{where}: .subckt without a name")
            cell = Cell(fields[1], tuple(fields[2:]), where)
        elif keyword == ".ends":
            if cell is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            if cell.name in cells:
                raise NetlistError(f"{where}: subcircuit {cell.name} defined twice")
            cells[cell.name] = cell
            cell = None
        elif keyword.startswith("x") and cell is not None:
            cell.instances.append(parse_instance(fields, where))
        else:
            raise NetlistError(f"{where}: not a subcircuit instance inside a subcircuit: {line}")
    if cell is not None:
        raise NetlistError(f"{source}: subcircuit {cell.name} has no .ends")
    return cells


# GROUPS
def check_kit_instance(instance):
    model, where = instance.model, instance.where
    if len(instance.nets) != KIT_NODES[model]:
        raise NetlistError(f"{where}: {instance.name} needs {KIT_NODES[model]} nodes for "
                           f"{model}, has {len(instance.nets)}")
    unknown = set(instance.parameters) - set(KIT_PARAMETERS[model])
    if unknown:
        raise NetlistError(f"{where}: {instance.name} has parameters {sorted(unknown)}; "
                           "repeat the instance instead of m=")
    for key in ("w", "l"):
        if key not in instance.parameters:
            raise NetlistError(f"{where}: {instance.name} has no {key}")
    ng = instance.parameters.get("ng", "1")
    if not ng.isdigit() or int(ng) < 1:
        raise NetlistError(f"{where}: {instance.name} has ng={ng}")
    return (model, micron(instance.parameters["w"], where),
            micron(instance.parameters["l"], where), int(ng))


def build_groups(cell, known_cells):
    for instance in cell.instances:
        if instance.model in known_cells:
            if instance.parameters:
                raise NetlistError(f"{instance.where}: {instance.name} puts parameters on "
                                   f"subcircuit {instance.model}")
            ports = known_cells[instance.model].ports
            if len(instance.nets) != len(ports):
                raise NetlistError(f"{instance.where}: {instance.name} has {len(instance.nets)} "
                                   f"nets for the {len(ports)} ports of {instance.model}")
            cell.subcells.append(instance)
            continue
        if instance.model not in KIT_NODES:
            raise NetlistError(f"{instance.where}: {instance.name} uses unknown model or "
                               f"subcircuit {instance.model!r}")

        model, w, l, ng = check_kit_instance(instance)
        name = group_name(instance.name)
        group = cell.groups.setdefault(name, Group(cell.name, name, model, w, l, ng))
        if (group.model, group.w, group.l, group.ng) != (model, w, l, ng):
            raise NetlistError(f"{instance.where}: {instance.name} differs from the rest of "
                               f"group {name} in {cell.name}")
        if model != RPPD and group.instances and instance.nets != group.nets:
            raise NetlistError(f"{instance.where}: {instance.name} is not in parallel with the "
                               f"rest of group {name} in {cell.name}")
        group.instances.append(instance)

    for group in cell.groups.values():
        if group.model == RPPD:
            group.ends, group.factor = reduce_string(cell, group)


def reduce_string(cell, group):
    # Nets that the string shares with anything else are its ends. The rest must
    # vanish by series and parallel steps.
    outside = set(cell.ports)
    for instance in cell.instances:
        if group_name(instance.name) != group.name or instance.model != group.model:
            outside.update(instance.nets)
    edges = [(instance.nets[0], instance.nets[1], 1.0) for instance in group.instances]
    if any(a == b for a, b, _ in edges):
        raise NetlistError(f"{cell.name}.{group.name}: a resistor has both ends on one net")

    changed = True
    while changed and len(edges) > 1:
        changed = False
        pairs = {}
        for a, b, value in edges:
            key = frozenset((a, b))
            pairs[key] = 1 / (1 / pairs[key] + 1 / value) if key in pairs else value
        if len(pairs) < len(edges):
            edges = [(*sorted(key), value) for key, value in pairs.items()]
            changed = True
            continue
        for net in sorted({net for a, b, _ in edges for net in (a, b)} - outside):
            touching = [edge for edge in edges if net in edge[:2]]
            if len(touching) != 2:
                continue
            (a1, b1, r1), (a2, b2, r2) = touching
            far = [a1 if b1 == net else b1, a2 if b2 == net else b2]
            edges = [edge for edge in edges if edge not in touching] + [(*far, r1 + r2)]
            changed = True
            break

    inner = {net for a, b, _ in edges for net in (a, b)} - outside
    if len(edges) != 1 or inner or edges[0][0] == edges[0][1]:
        raise NetlistError(f"{cell.name}.{group.name}: the resistors do not reduce to one "
                           "series-parallel string between two outside nets")
    a, b, value = edges[0]
    return (a, b), value


# FILES
def parse_cells(folder=CELLS):
    files = sorted(Path(folder).glob("*.spice"))
    if not files:
        raise NetlistError(f"no netlists (*.spice) in {folder}")
    cells = {}
    for path in files:
        for name, cell in parse_text(path.read_text(), path.name).items():
            if name in cells:
                raise NetlistError(f"{cell.where}: subcircuit {name} also in {cells[name].where}")
            cells[name] = cell
    for cell in cells.values():
        build_groups(cell, cells)
    return cells


def find_group(cells, cell, name):
    if cell not in cells:
        raise NetlistError(f"subcircuit {cell} is not in the cells")
    if name not in cells[cell].groups:
        raise NetlistError(f"group {name} is not in {cell} "
                           f"(found: {', '.join(sorted(cells[cell].groups))})")
    return cells[cell].groups[name]
