"""The model's parameters from an ngspice operating point of the netlist that the benches run."""
import math
import re
from dataclasses import dataclass, field

from sopxo import netlist
from sopxo.model import F0, Pierce, Transistor, rc_line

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
        # every resistor and capacitor, because chains of resistors reach the kept nodes through inner nets
        if not kept.intersection(leaf.nodes) and not (is_poly(leaf) or is_mim(leaf) or leaf.kind in "rc"):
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
    caps: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    pmos: Transistor = field(default_factory=lambda: Transistor(0.0, 0.0))
    nmos: Transistor = field(default_factory=lambda: Transistor(0.0, 0.0))
    c0: float = 0.0
    fingers: dict = field(default_factory=lambda: {"pmos": [], "nmos": []})


@dataclass
class Chain:
    """Poly segments in series, with their own and their inner nets' capacitance."""
    start: str
    end: str
    resistance: float
    capacitance: float
    inner: set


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
                found.caps.append((gate, netlist.GROUND, device.c_gg))
            elif gate is None and drain is not None:
                found.caps.append((drain, netlist.GROUND, device.c_dd))
            else:
                raise OpDataError(f"{leaf.full_name}: gate {gate} and drain {drain} are not an amplifier device")
        elif is_mim(leaf) or leaf.kind == "c":
            if leaf.name == nodes.shunt and not leaf.path:
                found.c0 += data["c"]
            else:
                found.caps.append((leaf.nodes[0], leaf.nodes[1], data["c"]))
        elif is_poly(leaf):
            # the body's capacitance to the substrate stays with the resistor, as part of its line
            found.resistors.append((leaf.nodes[0], leaf.nodes[1], data["rhead"] + data["rbody"], data["c0"] + data["c1"]))
        elif leaf.kind == "r":
            found.resistors.append((leaf.nodes[0], leaf.nodes[1], data["r"], 0.0))
        elif leaf.kind == "g":
            out_plus, out_minus, in_plus, in_minus = (classify(node) for node in leaf.nodes)
            if out_minus is not None or in_minus is not None or in_plus != nodes.xi or out_plus != nodes.xo:
                raise OpDataError(f"{leaf.full_name}: a transconductor must run from XI to XO against ground")
            found.pmos = found.pmos + Transistor(gm=data["gm"], gds=0.0, id=math.nan)
    return found


def merged_resistors(leaves, resistors, kept):
    """Series chains of resistors, each between two nets where something else than a resistor
    or a capacitor connects, or that are kept."""
    others = {node for leaf in leaves if leaf.kind not in ("c", "r") and not is_mim(leaf) and not is_poly(leaf)
              for node in leaf.nodes}
    others.add(netlist.GROUND)
    touching = {}
    for index, (a, b, *_) in enumerate(resistors):
        touching.setdefault(a, []).append(index)
        touching.setdefault(b, []).append(index)

    def through(node):
        return node not in kept and node not in others and len(touching[node]) == 2

    chains, used = [], set()
    for index, (a, b, value, own) in enumerate(resistors):
        if index in used or through(a) and through(b):
            continue
        used.add(index)
        start, end = (b, a) if through(a) else (a, b)
        chain = Chain(start, end, value, own, set())
        while through(chain.end):
            chain.inner.add(chain.end)
            following = next(item for item in touching[chain.end] if item not in used)
            used.add(following)
            c, d, step, own = resistors[following]
            chain.end = d if c == chain.end else c
            chain.resistance += step
            chain.capacitance += own
        chains.append(chain)
    return chains


def fingers(leaves, values, wanted, nodes=Nodes()):
    """The amplifier's pMOS and nMOS fingers, each with its operating point."""
    return collect(leaves, values, wanted, nodes).fingers


def pierce(leaves, values, wanted, nodes=Nodes(), f=F0):
    """The model's amplifier from the operating point of the netlist."""
    found = collect(leaves, values, wanted, nodes)
    kept = nodes.kept()
    jw = 2j * math.pi * f
    chains = merged_resistors(leaves, found.resistors, kept)

    # the inner nets of a resistor chain belong to its line
    inner = {node: chain for chain in chains for node in chain.inner}
    pairs = {}
    for a, b, value in found.caps:
        chain = inner.get(a) or inner.get(b)
        if chain is not None:
            chain.capacitance += value
            continue
        key = tuple(sorted((node if node in kept else None for node in (a, b)), key=str))
        if key != (None, None):
            pairs[key] = pairs.get(key, 0.0) + value

    def cap(a, b):
        return pairs.get(tuple(sorted((a, b), key=str)), 0.0)

    shunt = {node: jw * cap(node, None) for node in kept}
    lines = {}
    for chain in chains:
        ends = tuple(sorted({node for node in (chain.start, chain.end) if node in kept}))
        if not ends:
            continue
        if ends in lines:
            raise OpDataError(f"two resistor paths reach {ends}, and the model has a view of one")
        if ends in ((nodes.xi, nodes.xo), (nodes.ng,)):
            lines[ends] = chain
        elif len(ends) == 1:
            shunt[ends[0]] += rc_line(chain.resistance, chain.capacitance, f)[0]
        else:
            raise OpDataError(f"a resistor joins {ends}, and the model has no view of it")

    # each buffer input rides on its pin through its coupling capacitor
    for node in nodes.coupled:
        pin = max((nodes.xi, nodes.xo), key=lambda candidate: cap(node, candidate))
        coupling = jw * cap(node, pin)
        rest = shunt.pop(node) + sum(jw * cap(node, other) for other in kept - {node, pin})
        if coupling:
            shunt[pin] += coupling * rest / (coupling + rest)

    for a, b in pairs:
        if {a, b} & set(nodes.coupled) or a is None or b is None:
            continue
        if {a, b} not in ({nodes.xi, nodes.xo}, {nodes.xi, nodes.ng}, {nodes.ng, nodes.xo}):
            raise OpDataError(f"a capacitor joins {a} and {b}, and the model has no view of it")

    feedback = lines.get(tuple(sorted((nodes.xi, nodes.xo))))
    gate = lines.get((nodes.ng,))
    w = 2 * math.pi * f
    return Pierce(c1=shunt[nodes.xi].imag / w, c2=shunt[nodes.xo].imag / w, cp=cap(nodes.xi, nodes.xo), c0=found.c0,
                  rf=feedback.resistance if feedback else math.inf, c_rf=feedback.capacitance if feedback else 0.0,
                  pmos=found.pmos, nmos=found.nmos, cg=cap(nodes.xi, nodes.ng),
                  c_ng=shunt[nodes.ng].imag / w, c_ng_xo=cap(nodes.ng, nodes.xo),
                  rg=gate.resistance if gate else math.inf, c_rg=gate.capacitance if gate else 0.0,
                  g1=shunt[nodes.xi].real, g2=shunt[nodes.xo].real)
