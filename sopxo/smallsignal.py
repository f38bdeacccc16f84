"""The model's parameters from an ngspice operating point of the netlist that the benches run."""
import math
import re
from collections import Counter
from dataclasses import dataclass, field

from sopxo import netlist
from sopxo.model import F0, Ladder, Pierce, Plate, Transistor

MOSFET = ("id", "vgs", "vds", "vbs", "gm", "gds", "gmbs", "nrs", "nrd", "cgg", "cgd", "cgs", "cgb", "cdg", "cdd", "capbd", "capbs", "cgso", "cgdo", "cgbo")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^(@\S+) = ({NUMBER})\s*$")
SHEET = re.compile(rf"^rsh\s+({NUMBER})$")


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
    trim: tuple = tuple(f"trim{bit}" for bit in range(6))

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


def is_passive(leaf):
    return leaf.kind in ("c", "r") or is_mim(leaf) or is_poly(leaf)


def plates(leaves, nodes):
    """Trim plates: nets that a capacitor joins to XI or XO, other than kept nets, nets that a
    voltage source holds, the static trim inputs and the inner nets of resistor chains."""
    kept = nodes.kept()
    held = {netlist.GROUND, *nodes.trim} | {node for leaf in leaves if leaf.kind == "v" for node in leaf.nodes}
    resistors = Counter(node for leaf in leaves if leaf.kind == "r" or is_poly(leaf) for node in leaf.nodes[:2])
    active = {node for leaf in leaves if not is_passive(leaf) for node in leaf.nodes}
    found = set()
    for leaf in leaves:
        if not (is_mim(leaf) or leaf.kind == "c") or leaf.name == nodes.shunt and not leaf.path:
            continue
        for pin, other in (leaf.nodes[:2], leaf.nodes[1::-1]):
            inner = resistors[other] == 2 and other not in active
            if pin in (nodes.xi, nodes.xo) and other not in kept | held and not inner:
                found.add(other)
    return found


def queries(leaves, nodes):
    """Operating-point expressions for every element that touches a kept node or a trim plate."""
    kept = nodes.kept() | plates(leaves, nodes)
    wanted = {}
    for leaf in leaves:
        # every resistor and capacitor, because chains of resistors reach the kept nodes through inner nets
        if not kept.intersection(leaf.nodes) and not (is_poly(leaf) or is_mim(leaf) or leaf.kind in ("r", "c")):
            continue
        if is_mosfet(leaf):
            device = element_name(leaf, "m" + leaf.kind)
            wanted[leaf.full_name] = {name: f"{device}[{name}]" for name in MOSFET}
            # the diffusion's sheet resistance is a parameter of the binned model card
            wanted[leaf.full_name]["rsh"] = f"sheet {device[1:]}"
        elif is_mim(leaf):
            wanted[leaf.full_name] = {"c": element_name(leaf, "c1") + "[capacitance]"}
        elif is_poly(leaf):
            # the kit's fixed-width cells wrap the scalable resistor one level down
            inner = f"{leaf.full_name}.x0" if re.search(r"_\d+p\d+$", leaf.kind) else leaf.full_name
            wanted[leaf.full_name] = {"rhead": f"@r.{inner}.rhead[resistance]", "rbody": f"@r.{inner}.rbody[resistance]",
                                      "c0": f"@c.{inner}.xc0.c0[capacitance]", "c1": f"@c.{inner}.xc1.c0[capacitance]"}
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
    lines = []
    for group in wanted.values():
        for expression in group.values():
            if expression.startswith("sheet "):
                lines += [f'echo "{expression}"', f"showmod {expression.split()[1]} : rsh"]
            else:
                lines.append(f"print {expression}")
    return lines


def read_values(output):
    """Values printed by the operating point, by expression."""
    values, sheet = {}, None
    for line in output.splitlines():
        line = line.strip()
        if line.startswith("sheet "):
            sheet = line
            continue
        if line.startswith("rsh"):
            match = SHEET.match(line)
            if not match or sheet is None:
                raise OpDataError(f"unreadable model line '{line}'")
            name, value, sheet = sheet, match.group(1), None
        elif line.startswith("@"):
            match = VALUE.match(line)
            if not match:
                raise OpDataError(f"unreadable operating-point line '{line}'")
            name, value = match.groups()
        else:
            continue
        if name in values:
            raise OpDataError(f"{name} printed twice")
        values[name] = float(value)
        if not math.isfinite(values[name]):
            raise OpDataError(f"{name} is not a number")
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
    shunts: list = field(default_factory=list)
    gates: dict = field(default_factory=dict)


@dataclass
class Chain:
    """Resistor segments in series, with the capacitance to ground at each net along them."""
    nodes: list
    resistances: list
    capacitances: list

    @property
    def inner(self):
        return self.nodes[1:-1]

    def ladder(self, first):
        ladder = Ladder(tuple(self.resistances), tuple(self.capacitances))
        return ladder if first == self.nodes[0] else ladder.reversed()


def mosfet(leaf, data, classify):
    """Gate and drain view of a device whose effective source sits at AC ground."""
    drain, gate, source, bulk = (classify(node) for node in leaf.nodes)
    # ngspice reports the intrinsic values with drain and source in the conducting direction and
    # the junctions by terminal, so the drain is the terminal that is not at AC ground
    drain_squares, source_squares = data["nrd"], data["nrs"]
    if source is not None and drain is None:
        drain, source, junction = source, drain, data["capbs"]
        drain_squares, source_squares = source_squares, drain_squares
    else:
        junction = data["capbd"]

    # the diffusion resistances sit outside the reported gm and gds
    rs, rd = data["rsh"] * source_squares, data["rsh"] * drain_squares
    degeneration = 1 + (data["gm"] + data["gmbs"]) * rs + data["gds"] * (rs + rd)
    device = Transistor(gm=data["gm"] / degeneration, gds=data["gds"] / degeneration,
                        c_gg=data["cgg"] + data["cgso"] + data["cgdo"] + data["cgbo"],
                        c_gd=-data["cgd"] + data["cgdo"], c_dg=-data["cdg"] + data["cgdo"],
                        c_dd=data["cdd"] + data["cgdo"] + junction, id=abs(data["id"]))
    return gate, drain, source, bulk, device


def collect(leaves, values, wanted, nodes):
    kept = nodes.kept() | plates(leaves, nodes)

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
                # a switch or a holder, by its channel and its drain's capacitance to AC ground
                found.shunts.append((drain, device.gds, device.c_dd))
                found.gates.setdefault(drain, set()).add(leaf.nodes[1])
            else:
                raise OpDataError(f"{leaf.full_name}: gate {gate} and drain {drain} are not an amplifier device")
        elif is_mim(leaf) or leaf.kind == "c":
            if leaf.name == nodes.shunt and not leaf.path:
                found.c0 += data["c"]
            else:
                found.caps.append((leaf.nodes[0], leaf.nodes[1], data["c"]))
        elif is_poly(leaf):
            # the body's capacitance to the substrate stays with the resistor, half at each end
            found.resistors.append((leaf.nodes[0], leaf.nodes[1], data["rhead"] + data["rbody"], data["c0"], data["c1"]))
        elif leaf.kind == "r":
            found.resistors.append((leaf.nodes[0], leaf.nodes[1], data["r"], 0.0, 0.0))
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
    for index, (a, b, value, at_a, at_b) in enumerate(resistors):
        if index in used or through(a) and through(b):
            continue
        used.add(index)
        if through(a):
            a, b, at_a, at_b = b, a, at_b, at_a
        chain = Chain([a, b], [value], [at_a, at_b])
        while through(chain.nodes[-1]):
            node = chain.nodes[-1]
            following = next(item for item in touching[node] if item not in used)
            used.add(following)
            c, d, step, at_c, at_d = resistors[following]
            near, far, at_far = (at_c, d, at_d) if c == node else (at_d, c, at_c)
            chain.capacitances[-1] += near
            chain.nodes.append(far)
            chain.resistances.append(step)
            chain.capacitances.append(at_far)
        chains.append(chain)
    return chains


def fingers(leaves, values, wanted, nodes=Nodes()):
    """The amplifier's pMOS and nMOS fingers, each with its operating point."""
    return collect(leaves, values, wanted, nodes).fingers


def pierce(leaves, values, wanted, nodes=Nodes(), f=F0):
    """The model's amplifier from the operating point of the netlist."""
    found = collect(leaves, values, wanted, nodes)
    bank = plates(leaves, nodes)
    kept = nodes.kept() | bank
    jw = 2j * math.pi * f
    chains = merged_resistors(leaves, found.resistors, kept)

    # the inner nets of a resistor chain belong to its ladder
    inner = {node: (chain, index) for chain in chains for index, node in enumerate(chain.nodes) if node in chain.inner}
    pairs = {}
    for a, b, value in found.caps:
        # both plates on one net, as the bank's dummy unit is drawn, so it carries no current
        if a == b:
            continue
        place = inner.get(a) or inner.get(b)
        if place is not None:
            chain, index = place
            chain.capacitances[index] += value
            continue
        key = tuple(sorted((node if node in kept else None for node in (a, b)), key=str))
        if key != (None, None):
            pairs[key] = pairs.get(key, 0.0) + value

    def cap(a, b):
        return pairs.get(tuple(sorted((a, b), key=str)), 0.0)

    shunt = {node: jw * cap(node, None) for node in kept}
    for node, conductance, capacitance in found.shunts:
        shunt[node] += conductance + jw * capacitance
    ladders = {}
    for chain in chains:
        ends = tuple(sorted({node for node in (chain.nodes[0], chain.nodes[-1]) if node in kept}))
        if not ends:
            continue
        if ends in ladders:
            raise OpDataError(f"two resistor paths reach {ends}, and the model has a view of one")
        if ends in (tuple(sorted((nodes.xi, nodes.xo))), (nodes.ng,)):
            ladders[ends] = chain.ladder(nodes.xi if len(ends) == 2 else nodes.ng)
        elif len(ends) == 1:
            shunt[ends[0]] += chain.ladder(ends[0]).two_port(f)[0]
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
        if {a, b} & set(nodes.coupled) or a is None or b is None or {a, b} & bank:
            continue
        if {a, b} not in ({nodes.xi, nodes.xo}, {nodes.xi, nodes.ng}, {nodes.ng, nodes.xo}):
            raise OpDataError(f"a capacitor joins {a} and {b}, and the model has no view of it")

    # each plate hangs from the pin that holds most of its capacitance
    w = 2 * math.pi * f
    names = {nodes.xi: "xi", nodes.xo: "xo", nodes.ng: "ng", **{plate: plate for plate in bank}}
    bits = {net: bit for bit, net in enumerate(nodes.trim)}
    units, links = [], []
    for plate in sorted(bank):
        pin = max((nodes.xi, nodes.xo), key=lambda candidate: cap(plate, candidate))
        switched = sorted({bits[gate] for gate in found.gates.get(plate, ()) if gate in bits})
        if len(switched) > 1:
            raise OpDataError(f"plate {plate} is switched by trim bits {switched}, and the model takes each plate from one bit")
        units.append(Plate(plate, names[pin], cap(plate, pin), shunt[plate].real, shunt[plate].imag / w,
                           switched[0] if switched else None))
        for other in (nodes.xi, nodes.xo, nodes.ng, *bank):
            if other != pin and other != plate and (other not in bank or other > plate) and cap(plate, other):
                links.append((plate, names[other], cap(plate, other)))

    return Pierce(c1=shunt[nodes.xi].imag / w, c2=shunt[nodes.xo].imag / w, cp=cap(nodes.xi, nodes.xo), c0=found.c0,
                  rf=ladders.get(tuple(sorted((nodes.xi, nodes.xo))), Ladder()),
                  pmos=found.pmos, nmos=found.nmos, cg=cap(nodes.xi, nodes.ng),
                  c_ng=shunt[nodes.ng].imag / w, c_ng_xo=cap(nodes.ng, nodes.xo),
                  rg=ladders.get((nodes.ng,), Ladder()), g1=shunt[nodes.xi].real, g2=shunt[nodes.xo].real,
                  plates=tuple(units), links=tuple(links))
