"""The model's parameters from an ngspice operating point of the netlist that the benches run."""
import math
import re
from dataclasses import dataclass, field

from sopxo import netlist
from sopxo.model import F0, Pierce, Transistor

MOSFET = ("id", "vgs", "vds", "vbs", "gm", "gds", "cgg", "cgd", "cgs", "cgb", "cdg", "cdd", "capbd", "capbs", "cgso", "cgdo", "cgbo")
VALUE = re.compile(r"^(@\S+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class OpDataError(RuntimeError):
    pass


@dataclass
class Nodes:
    """Which flattened nodes the model keeps: the pins, the nMOS gate, coupled buffer inputs."""
    xi: str = "xi"
    xo: str = "xo"
    ng: str = "xdut.xcore.ng"
    coupled: tuple = ("xdut.xcore.ba", "xdut.xcore.bb")
    shunt: str = "c0"

    def kept(self):
        return {self.xi, self.xo, self.ng, *self.coupled}


def element_name(leaf, inner):
    """ngspice's name for an element inside a kit device: letter, dot, instance path, name."""
    return f"@{inner[0]}.{leaf.full_name}.{inner}"


def is_mosfet(leaf):
    return "fet_" in leaf.kind


def is_mim(leaf):
    return leaf.kind.startswith("sky130_fd_pr__cap_mim")


def is_poly(leaf):
    return leaf.kind.startswith("sky130_fd_pr__res_")


def queries(leaves, nodes):
    """Operating-point expressions for every element that touches a kept node."""
    kept = nodes.kept()
    wanted = {}
    for leaf in leaves:
        # every resistor, because chains of them reach the kept nodes through inner nets
        if not kept.intersection(leaf.nodes) and not (is_poly(leaf) or leaf.kind == "r"):
            continue
        if is_mosfet(leaf):
            device = element_name(leaf, "m" + leaf.kind)
            wanted[leaf.full_name] = {name: f"{device}[{name}]" for name in MOSFET}
        elif is_mim(leaf):
            wanted[leaf.full_name] = {"c": element_name(leaf, "c1") + "[capacitance]"}
        elif is_poly(leaf):
            body = f"@r.{leaf.full_name}.x0"
            wanted[leaf.full_name] = {"rhead": f"{body}.rhead[resistance]", "rbody": f"{body}.rbody[resistance]",
                                      "c0": f"@c.{leaf.full_name}.x0.xc0.c0[capacitance]",
                                      "c1": f"@c.{leaf.full_name}.x0.xc1.c0[capacitance]"}
        elif leaf.kind == "c":
            wanted[leaf.full_name] = {"c": f"{top_name(leaf)}[capacitance]"}
        elif leaf.kind == "r":
            wanted[leaf.full_name] = {"r": f"{top_name(leaf)}[resistance]"}
        elif leaf.kind == "g":
            wanted[leaf.full_name] = {"gm": f"{top_name(leaf)}[gain]"}
    return wanted


def top_name(leaf):
    return f"@{leaf.name[0]}.{leaf.full_name}" if leaf.path else f"@{leaf.name}"


def control_lines(wanted):
    return [f"print {expression}" for group in wanted.values() for expression in group.values()]


def read_values(output):
    """Values printed by the operating point, by expression."""
    values = {}
    for line in output.splitlines():
        if not line.startswith("@"):
            continue
        match = VALUE.match(line.strip())
        if not match:
            raise OpDataError(f"unreadable operating-point line '{line.strip()}'")
        name = match.group(1)
        if name in values:
            raise OpDataError(f"{name} printed twice")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise OpDataError(f"{name} is not a number")
        values[name] = value
    if not values:
        raise OpDataError("the output holds no operating-point values")
    return values


def lookup(values, wanted, leaf):
    result = {}
    for quantity, expression in wanted[leaf.full_name].items():
        if expression not in values:
            raise OpDataError(f"no value for {expression} ({leaf.full_name})")
        result[quantity] = values[expression]
    return result


@dataclass
class Collected:
    caps: dict = field(default_factory=dict)
    resistors: list = field(default_factory=list)
    pmos: Transistor = field(default_factory=lambda: Transistor(0.0, 0.0))
    nmos: Transistor = field(default_factory=lambda: Transistor(0.0, 0.0))
    c0: float = 0.0
    fingers: dict = field(default_factory=lambda: {"pmos": [], "nmos": []})

    def add_cap(self, a, b, value):
        if a is None and b is None:
            return
        key = tuple(sorted((a, b), key=str))
        self.caps[key] = self.caps.get(key, 0.0) + value


def mosfet(leaf, data, classify):
    """Gate and drain view of a device whose effective source sits at AC ground."""
    drain, gate, source, bulk = (classify(node) for node in leaf.nodes)
    # ngspice reports the intrinsic values with drain and source in the conducting direction and
    # the junctions by terminal, so the drain is the terminal that is not at AC ground
    if source is not None and drain is None:
        drain, source, junction = source, drain, data["capbs"]
    else:
        junction = data["capbd"]
    device = Transistor(gm=data["gm"], gds=data["gds"],
                        c_gg=data["cgg"] + data["cgso"] + data["cgdo"] + data["cgbo"],
                        c_gd=-data["cgd"] + data["cgdo"], c_dg=-data["cdg"] + data["cgdo"],
                        c_dd=data["cdd"] + data["cgdo"] + junction, id=abs(data["id"]))
    return gate, drain, source, bulk, device


def collect(leaves, values, wanted, nodes):
    kept = nodes.kept()

    def classify(node):
        return node if node in kept else None

    found = Collected()
    for leaf in leaves:
        if leaf.full_name not in wanted:
            if kept.intersection(leaf.nodes) and leaf.kind not in ("v", "i"):
                raise OpDataError(f"{leaf.full_name} ({leaf.kind}) touches {sorted(kept.intersection(leaf.nodes))}, "
                                  "and the model has no view of it")
            continue
        data = lookup(values, wanted, leaf)
        ends = [classify(node) for node in leaf.nodes]
        if is_mosfet(leaf):
            gate, drain, source, bulk, device = mosfet(leaf, data, classify)
            if source is not None or bulk is not None:
                raise OpDataError(f"{leaf.full_name} has its source or bulk on a model node")
            if gate == nodes.xi and drain == nodes.xo:
                found.pmos = found.pmos + device
                found.fingers["pmos"].append((leaf, data))
            elif gate == nodes.ng and drain == nodes.xo:
                found.nmos = found.nmos + device
                found.fingers["nmos"].append((leaf, data))
            elif gate is not None and drain is None:
                found.add_cap(gate, None, device.c_gg)
            elif gate is None and drain is not None:
                found.add_cap(drain, None, device.c_dd)
            else:
                raise OpDataError(f"{leaf.full_name}: gate {gate} and drain {drain} are not an amplifier device")
        elif is_mim(leaf) or leaf.kind == "c":
            if leaf.name == nodes.shunt and not leaf.path:
                found.c0 += data["c"]
            else:
                found.add_cap(ends[0], ends[1], data["c"])
        elif is_poly(leaf):
            found.resistors.append((leaf.nodes[0], leaf.nodes[1], data["rhead"] + data["rbody"]))
            found.add_cap(ends[0], classify(leaf.nodes[2]), data["c0"])
            found.add_cap(ends[1], classify(leaf.nodes[2]), data["c1"])
        elif leaf.kind == "r":
            found.resistors.append((leaf.nodes[0], leaf.nodes[1], data["r"]))
        elif leaf.kind == "g":
            out_plus, out_minus, in_plus, in_minus = ends
            if out_minus is not None or in_minus is not None or in_plus != nodes.xi or out_plus != nodes.xo:
                raise OpDataError(f"{leaf.full_name}: a transconductor must run from XI to XO against ground")
            found.pmos = found.pmos + Transistor(gm=data["gm"], gds=0.0, id=math.nan)
    return found


def merged_resistors(leaves, resistors, kept):
    """Series chains of resistors reduced to one resistor between their end nodes."""
    others = {node for leaf in leaves if leaf.kind not in ("c", "r") and not is_mim(leaf) and not is_poly(leaf)
              for node in leaf.nodes}
    others.add(netlist.GROUND)
    touching = {}
    for index, (a, b, _) in enumerate(resistors):
        touching.setdefault(a, []).append(index)
        touching.setdefault(b, []).append(index)

    def through(node):
        return node not in kept and node not in others and len(touching[node]) == 2

    chains, used = [], set()
    for index, (a, b, value) in enumerate(resistors):
        if index in used or through(a) and through(b):
            continue
        used.add(index)
        start, end, total = (b, a, value) if through(a) else (a, b, value)
        while through(end):
            following = next(item for item in touching[end] if item not in used)
            used.add(following)
            c, d, step = resistors[following]
            end = d if c == end else c
            total += step
        chains.append((start, end, total))
    return chains


def fingers(leaves, values, wanted, nodes=Nodes()):
    """The amplifier's pMOS and nMOS fingers, each with its operating point."""
    return collect(leaves, values, wanted, nodes).fingers


def pierce(leaves, values, wanted, nodes=Nodes(), f=F0):
    """The model's amplifier from the operating point of the netlist."""
    found = collect(leaves, values, wanted, nodes)
    kept = nodes.kept()
    jw = 2j * math.pi * f

    def cap(a, b):
        return found.caps.get(tuple(sorted((a, b), key=str)), 0.0) if a != b else 0.0

    def to_ground(node):
        return sum(value for (a, b), value in found.caps.items() if node in (a, b) and None in (a, b))

    # shunt admittance at each kept node, resistors included
    shunt = {node: jw * to_ground(node) for node in kept}
    rf = rg = math.inf
    for a, b, value in merged_resistors(leaves, found.resistors, kept):
        ends = {node for node in (a, b) if node in kept}
        if ends == {nodes.xi, nodes.xo}:
            rf = 1 / (1 / rf + 1 / value)
        elif ends == {nodes.ng}:
            rg = 1 / (1 / rg + 1 / value)
        elif len(ends) == 1:
            shunt[ends.pop()] += 1 / value
        elif ends:
            raise OpDataError(f"a resistor joins {sorted(ends)}, and the model has no view of it")

    # each buffer input rides on its pin through its coupling capacitor
    for node in nodes.coupled:
        pin = max((nodes.xi, nodes.xo), key=lambda candidate: cap(node, candidate))
        coupling = jw * cap(node, pin)
        rest = shunt.pop(node) + sum(jw * cap(node, other) for other in kept - {node, pin})
        if coupling:
            shunt[pin] += coupling * rest / (coupling + rest)

    for a, b in found.caps:
        if {a, b} & set(nodes.coupled) or a is None or b is None:
            continue
        if {a, b} not in ({nodes.xi, nodes.xo}, {nodes.xi, nodes.ng}, {nodes.ng, nodes.xo}):
            raise OpDataError(f"a capacitor joins {a} and {b}, and the model has no view of it")

    w = 2 * math.pi * f
    return Pierce(c1=shunt[nodes.xi].imag / w, c2=shunt[nodes.xo].imag / w, cp=cap(nodes.xi, nodes.xo), c0=found.c0,
                  rf=rf, pmos=found.pmos, nmos=found.nmos, cg=cap(nodes.xi, nodes.ng),
                  c_ng=shunt[nodes.ng].imag / w, c_ng_xo=cap(nodes.ng, nodes.xo), rg=rg,
                  g1=shunt[nodes.xi].real, g2=shunt[nodes.xo].real)
