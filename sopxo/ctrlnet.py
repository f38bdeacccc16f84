"""Transistor-level SPICE of the ctrl from its routed netlist and parasitics, and its ngspice checks."""
import argparse
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

from sopxo import kit

ROOT = kit.ROOT
RESULTS = ROOT / "build" / "flow" / "results" / "sky130hd" / "sopxo_ctrl" / "base"
OUT = ROOT / "build" / "ctrl"
LIBERTY = kit.PDK / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"

PORTS = {"clk_raw": "CLK_RAW", "on": "ON", "on_hold": "ON_HOLD", "clk": "CLK", "ready": "READY", "pd": "PD"}
SUBCKT_PORTS = [*PORTS.values(), "VDDIO", "VSS"]
SUPPLY_PINS = {"VPWR": "VDDIO", "VPB": "VDDIO", "VGND": "VSS", "VNB": "VSS"}
LEVEL_NETS = {0: "VSS", 1: "VDDIO"}

# levels once READY is up
# Inputs and registers are set by their RTL names. clk_raw keeps toggling and the counter's value is left
# unknown, so a net that depends on either cannot be tied. The ready flop's own D is tied to its held 1.
INPUT_LEVELS = {"on": 1, "on_hold": 1}
HELD = {"sync": 1, "ready": 1, "gate_enable": 1, "on_seen": 1}

# slave latch nodes of the kit's reset flop, the one that carries Q first
SLAVE_NODES = {"sky130_fd_sc_hd__dfrtp": ("a_1108_47#", "a_1283_21#")}


class NetlistError(RuntimeError):
    pass


# gate-level netlist

@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass
class Design:
    name: str
    ports: dict
    instances: list
    nets: set = field(default_factory=set)


VERILOG_TOKEN = re.compile(r"""
    (?P<space>\s+|//[^\n]*|/\*.*?\*/|\(\*.*?\*\))
  | \\(?P<escaped>\S+)
  | (?P<name>[A-Za-z_][\w$]*(?:\[\d+\])?)
  | (?P<number>\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+)
  | (?P<symbol>[().,;:\[\]={}])
""", re.S | re.X)


def verilog_tokens(text):
    tokens = []
    position = 0
    while position < len(text):
        match = VERILOG_TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"line {line}: cannot read {text[position:position + 20]!r}")
        position = match.end()
        kind = match.lastgroup
        if kind == "space":
            continue
        value = match.group(kind)
        tokens.append(("name" if kind == "escaped" else kind, value))
    return tokens


def read_verilog(text):
    tokens = verilog_tokens(text)
    index = 0

    def take(kind=None, value=None):
        nonlocal index
        if index >= len(tokens):
            raise NetlistError("the netlist ends early")
        token = tokens[index]
        if (kind and token[0] != kind) or (value and token[1] != value):
            raise NetlistError(f"expected {value or kind}, found {token[1]!r}")
        index += 1
        return token[1]

    def peek():
        return tokens[index][1] if index < len(tokens) else None

    take("name", "module")
    design = Design(take("name"), {}, [])
    take("symbol", "(")
    while True:
        take("name")
        if take("symbol") == ")":
            break
        if tokens[index - 1][1] != ",":
            raise NetlistError(f"expected , or ) in the port list, found {tokens[index - 1][1]!r}")
    take("symbol", ";")

    while True:
        word = take("name")
        if word == "endmodule":
            break
        if word in ("input", "output", "inout"):
            if peek() == "[":
                raise NetlistError("bus ports are not supported")
            while True:
                design.ports[take("name")] = word
                separator = take("symbol")
                if separator == ";":
                    break
                if separator != ",":
                    raise NetlistError(f"expected , or ; after a port, found {separator!r}")
        elif word == "wire":
            while take() != ";":
                pass
        elif word == "assign":
            raise NetlistError("assign statements are not supported")
        else:
            instance = Instance(take("name"), word, {})
            take("symbol", "(")
            while peek() != ")":
                take("symbol", ".")
                pin = take("name")
                take("symbol", "(")
                if peek() not in (")", None):
                    kind, net = tokens[index]
                    index += 1
                    if kind == "number":
                        net = {"1'b0": "VSS", "1'b1": "VDDIO"}.get(net)
                        if net is None:
                            raise NetlistError(f"{instance.name}.{pin}: constant {tokens[index - 1][1]}")
                    elif kind != "name":
                        raise NetlistError(f"{instance.name}.{pin}: cannot read {net!r}")
                    instance.pins[pin] = net
                take("symbol", ")")
                if peek() == ",":
                    take()
                elif peek() != ")":
                    raise NetlistError(f"{instance.name}: expected , or ) after .{pin}, found {peek()!r}")
            take()
            take("symbol", ";")
            design.instances.append(instance)
    if index != len(tokens):
        raise NetlistError("text after endmodule")
    if set(design.ports) != set(PORTS):
        raise NetlistError(f"ports {sorted(design.ports)} are not the ctrl's {sorted(PORTS)}")
    design.nets = set(design.ports) | {net for instance in design.instances for net in instance.pins.values()
                                        if net not in LEVEL_NETS.values()}
    return design


# kit cells

def read_subckts(text):
    """Pins and element lines of each .subckt in a SPICE library."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells = {}
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current:
            cells[current][1].append(words)
    return cells


def transistors(cells, name):
    count = 0
    for words in cells[name][1]:
        if words[0][0] not in "xXmM":
            continue
        model = next(word for word in reversed(words) if "=" not in word)
        if model in cells:
            count += transistors(cells, model)
        elif "fet" in model:
            count += 1
    return count


@dataclass
class LibCell:
    name: str
    inputs: list
    outputs: dict
    kind: str = "logic"
    state: tuple = ()
    data: str = ""
    enable: str = ""
    node: str = ""


LIBERTY_TOKEN = re.compile(r'\s+|\\\n|/\*.*?\*/|"(?:[^"\\]|\\.)*"|[^\s(){}:;,"]+|[(){}:;,]', re.S)


def liberty_group(text):
    """A Liberty group as (name, args, attributes, groups), from the text of one group."""
    tokens = [token for token in LIBERTY_TOKEN.findall(text)
              if token.strip() and token != "\\\n" and not token.startswith("/*")]
    position = 0

    def parse():
        nonlocal position
        name = tokens[position]
        if tokens[position + 1] != "(":
            raise NetlistError(f"Liberty: cannot read group {name}")
        position += 2
        args = []
        while tokens[position] != ")":
            if tokens[position] != ",":
                args.append(tokens[position].strip('"'))
            position += 1
        position += 1
        if tokens[position] != "{":
            raise NetlistError(f"Liberty: group {name} has no body")
        position += 1
        attributes, groups = {}, []
        while tokens[position] != "}":
            if tokens[position + 1] == ":":
                attributes[tokens[position]] = tokens[position + 2].strip('"')
                position += 3
                if tokens[position] == ";":
                    position += 1
            elif tokens[position + 1] == "(":
                end = position + 2
                while tokens[end] != ")":
                    end += 1
                if tokens[end + 1] == "{":
                    groups.append(parse())
                else:
                    position = end + 1
                    if tokens[position] == ";":
                        position += 1
            else:
                raise NetlistError(f"Liberty: cannot read {tokens[position]!r} in {name}")
        position += 1
        return name, args, attributes, groups

    return parse()


def read_liberty(path, names):
    text = Path(path).read_text()
    cells = {}
    for name in sorted(names):
        match = re.search(r'\bcell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(name), text)
        if not match:
            raise NetlistError(f"{name} is not in {Path(path).name}")
        depth, end = 0, match.end() - 1
        while True:
            character = text[end]
            if character == "{":
                depth += 1
            elif character == "}":
                depth -= 1
                if depth == 0:
                    break
            elif character == '"':
                end = text.index('"', end + 1)
            end += 1
        _, _, attributes, groups = liberty_group(text[match.start():end + 1])
        cell = LibCell(name, [], {})
        for group, args, pin_attributes, _ in groups:
            if group == "pin":
                direction = pin_attributes.get("direction")
                if direction == "input":
                    cell.inputs.append(args[0])
                    if pin_attributes.get("clock_gate_enable_pin") == "true":
                        cell.enable = args[0]
                elif direction == "output":
                    function = pin_attributes.get("function", pin_attributes.get("state_function"))
                    if function is None:
                        raise NetlistError(f"{name}.{args[0]} has no function")
                    cell.outputs[args[0]] = function
                elif direction == "internal":
                    cell.node = pin_attributes.get("internal_node", args[0])
            elif group in ("ff", "latch"):
                cell.kind = group
                cell.state = tuple(args)
                cell.data = pin_attributes.get("next_state" if group == "ff" else "data_in", "")
        if "clock_gating_integrated_cell" in attributes:
            if not cell.enable or not cell.node:
                raise NetlistError(f"{name}: clock gate without an enable pin or internal node")
            cell.kind = "gate"
        cells[name] = cell
    return cells


# three-valued logic, None for a net that toggles or is unknown

EXPRESSION_TOKEN = re.compile(r"\s*([A-Za-z_][\w\[\]]*|[01]|[!'&*|+^()])")


def evaluate(function, values):
    tokens = EXPRESSION_TOKEN.findall(function)
    if "".join(tokens) != re.sub(r"\s", "", function):
        raise NetlistError(f"cannot read the function {function!r}")
    position = 0

    def primary():
        nonlocal position
        token = tokens[position]
        position += 1
        if token == "!":
            value = primary()
            return None if value is None else 1 - value
        if token == "(":
            value = either()
            if tokens[position] != ")":
                raise NetlistError(f"unbalanced function {function!r}")
            position += 1
        elif token in ("0", "1"):
            value = int(token)
        elif re.match(r"[A-Za-z_]", token):
            if token not in values:
                raise NetlistError(f"{token} of {function!r} has no value")
            value = values[token]
        else:
            raise NetlistError(f"cannot read the function {function!r}")
        while position < len(tokens) and tokens[position] == "'":
            position += 1
            value = None if value is None else 1 - value
        return value

    def exclusive():
        nonlocal position
        value = primary()
        while position < len(tokens) and tokens[position] == "^":
            position += 1
            other = primary()
            value = None if value is None or other is None else value ^ other
        return value

    def both():
        nonlocal position
        terms = [exclusive()]
        while position < len(tokens) and tokens[position] not in ("|", "+", ")"):
            if tokens[position] in ("&", "*"):
                position += 1
            terms.append(exclusive())
        return 0 if 0 in terms else (None if None in terms else 1)

    def either():
        nonlocal position
        terms = [both()]
        while position < len(tokens) and tokens[position] in ("|", "+"):
            position += 1
            terms.append(both())
        return 1 if 1 in terms else (None if None in terms else 0)

    value = either()
    if position != len(tokens):
        raise NetlistError(f"cannot read the function {function!r}")
    return value


# parasitics

@dataclass
class SpefNet:
    name: str
    farads: float
    pins: list = field(default_factory=list)
    resistors: list = field(default_factory=list)


CAP_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}


def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def read_spef(text):
    names = {}
    nets = {}
    scale = None
    section = None
    net = None

    def resolve(token):
        head, colon, tail = token.partition(":")
        if head.startswith("*"):
            if head not in names:
                raise NetlistError(f"SPEF: {head} is not in the name map")
            head = names[head]
        return unescape(head) + colon + tail

    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("//"):
            continue
        keyword = words[0]
        try:
            if keyword == "*C_UNIT":
                scale = float(words[1]) * CAP_UNITS[words[2].upper()]
                section = None
            elif keyword in ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW",
                             "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*R_UNIT", "*L_UNIT"):
                section = None
            elif keyword in ("*NAME_MAP", "*PORTS", "*POWER_NETS", "*GROUND_NETS"):
                section = keyword
            elif keyword == "*D_NET":
                if scale is None:
                    raise NetlistError("no *C_UNIT before the first net")
                net = SpefNet(resolve(words[1]), float(words[2]) * scale)
                if net.name in nets:
                    raise NetlistError(f"{net.name} twice")
                nets[net.name] = net
                section = keyword
            elif keyword in ("*CONN", "*CAP", "*RES") and net is not None:
                section = keyword
            elif keyword == "*END" and net is not None:
                net = None
                section = None
            elif section == "*NAME_MAP" and re.fullmatch(r"\*\d+", keyword) and len(words) == 2:
                names[keyword] = words[1]
            elif section in ("*PORTS", "*POWER_NETS", "*GROUND_NETS"):
                pass
            elif section == "*CONN" and keyword in ("*I", "*P") and words[2] in ("I", "O", "B"):
                net.pins.append(resolve(words[1]))
            elif section == "*CAP" and len(words) in (3, 4):
                float(words[-1])
            elif section == "*RES" and len(words) == 4:
                float(words[3])
                net.resistors.append((resolve(words[1]), resolve(words[2])))
            else:
                raise NetlistError(f"cannot read {line.strip()!r}")
        except (IndexError, KeyError, ValueError) as error:
            raise NetlistError(f"SPEF line {number}: cannot read {line.strip()!r}") from error
        except NetlistError as error:
            raise NetlistError(f"SPEF line {number}: {error}") from None
    if not nets:
        raise NetlistError("SPEF has no nets")
    if net is not None:
        raise NetlistError(f"SPEF ends inside {net.name}")
    return nets


def open_nets(nets):
    """Nets whose resistor network leaves a pin or port apart from the others."""
    found = []
    for net in nets.values():
        if len(net.pins) < 2:
            continue
        parent = {}

        def root(node):
            parent.setdefault(node, node)
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for first, second in net.resistors:
            parent[root(first)] = root(second)
        if len({root(pin) for pin in net.pins}) > 1:
            found.append(net.name)
    return found


# netlist structure

class Circuit:
    def __init__(self, design, cells):
        self.design = design
        self.cells = cells
        self.drivers = {}
        self.loads = {net: [] for net in design.nets}
        for port, direction in design.ports.items():
            if direction == "input":
                self.drivers[port] = None
        for instance in design.instances:
            cell = cells[instance.cell]
            for pin, net in instance.pins.items():
                if net in LEVEL_NETS.values():
                    continue
                if pin in cell.outputs:
                    if net in self.drivers:
                        raise NetlistError(f"{net} has two drivers")
                    self.drivers[net] = instance
                elif pin in cell.inputs:
                    self.loads[net].append((instance, pin))
                else:
                    raise NetlistError(f"{instance.name}: {instance.cell} has no signal pin {pin}")
            for pin in cell.inputs:
                if pin not in instance.pins:
                    raise NetlistError(f"{instance.name}.{pin} is not connected")

    def kind(self, instance):
        return self.cells[instance.cell].kind

    def follower(self, instance):
        """True for a buffer or an inverter."""
        cell = self.cells[instance.cell]
        if len(cell.inputs) != 1 or len(cell.outputs) != 1:
            return False
        function = re.sub(r"[\s()]", "", next(iter(cell.outputs.values())))
        return function in (cell.inputs[0], "!" + cell.inputs[0])

    def tie(self, instance):
        cell = self.cells[instance.cell]
        return not cell.inputs and all(re.sub(r"[\s()]", "", f) in ("0", "1") for f in cell.outputs.values())

    def output_nets(self, instance):
        cell = self.cells[instance.cell]
        return [net for pin, net in instance.pins.items() if pin in cell.outputs and net in self.loads]

    def input_nets(self, instance):
        cell = self.cells[instance.cell]
        return [net for pin, net in instance.pins.items() if pin in cell.inputs and net in self.loads]

    def registers(self, name):
        return [instance for instance in self.design.instances
                if self.kind(instance) in ("ff", "latch") and register_name(instance.name) == name]

    def levels(self):
        """Each net's level once READY is up: 0, 1, or None where it toggles or is unknown."""
        values = {net: None for net in self.loads}
        values.update({port: INPUT_LEVELS.get(port) for port, direction in self.design.ports.items()
                       if direction == "input"})
        changed = True
        while changed:
            changed = False
            for instance in self.design.instances:
                cell = self.cells[instance.cell]
                inputs = {pin: (0 if net == "VSS" else 1 if net == "VDDIO" else values[net])
                          for pin, net in instance.pins.items() if pin in cell.inputs}
                if cell.kind in ("ff", "latch"):
                    held = HELD.get(register_name(instance.name))
                    inputs[cell.state[0]] = held
                    inputs[cell.state[1]] = None if held is None else 1 - held
                elif cell.kind == "gate":
                    inputs[cell.node] = inputs[cell.enable]
                for pin, function in cell.outputs.items():
                    net = instance.pins.get(pin)
                    if net not in values:
                        continue
                    value = evaluate(function, inputs)
                    if value != values[net]:
                        if values[net] is not None:
                            raise NetlistError(f"{net} does not settle")
                        values[net] = value
                        changed = True
        return values


def register_name(instance):
    """The RTL register behind a flop or latch, from the name that synthesis gave it."""
    return re.sub(r"\[\d+\]$", "", instance.split("$")[0])


def cone(circuit, start_nets, forward):
    """Logic cells reached from the nets, through combinational cells only."""
    found = set()
    nets = list(start_nets)
    seen = set(nets)
    while nets:
        net = nets.pop()
        if forward:
            reached = [instance for instance, _ in circuit.loads.get(net, [])]
        else:
            driver = circuit.drivers.get(net)
            reached = [driver] if driver is not None else []
        for instance in reached:
            if circuit.kind(instance) != "logic" or instance.name in found:
                continue
            found.add(instance.name)
            for following in (circuit.output_nets(instance) if forward else circuit.input_nets(instance)):
                if following not in seen:
                    seen.add(following)
                    nets.append(following)
    return found


def between(circuit, sources, targets):
    return cone(circuit, sources, True) & cone(circuit, targets, False)


def the_register(circuit, name, kind):
    found = circuit.registers(name)
    if len(found) != 1 or circuit.kind(found[0]) != kind:
        raise NetlistError(f"expected one {kind} for the register {name}, found {[i.name for i in found]}")
    return found[0]


def clock_subset(circuit):
    """The cells that still switch once READY is up, and the level of each input whose driver is left out."""
    instances = {instance.name: instance for instance in circuit.design.instances}
    kept = set()

    # clk_raw and its buffers and inverters
    nets = ["clk_raw"]
    while nets:
        for instance, _ in circuit.loads[nets.pop()]:
            if instance.name not in kept:
                kept.add(instance.name)
                if circuit.follower(instance):
                    nets += circuit.output_nets(instance)

    gates = [instance for instance in circuit.design.instances if circuit.kind(instance) == "gate"]
    if len(gates) != 2:
        raise NetlistError(f"expected two clock gates, found {len(gates)}")
    kept |= {gate.name for gate in gates}

    latch = the_register(circuit, "on_seen", "latch")
    flop = the_register(circuit, "ready", "ff")
    kept |= {latch.name, flop.name}
    kept |= between(circuit, circuit.output_nets(latch) + ["on_hold"], ["pd"])
    kept |= between(circuit, circuit.output_nets(flop),
                    ["ready"] + [gate.pins[circuit.cells[gate.cell].enable] for gate in gates])

    for port, direction in circuit.design.ports.items():
        if direction == "input":
            kept |= {instance.name for instance, _ in circuit.loads[port] if circuit.follower(instance)}
        elif circuit.drivers.get(port) is not None and circuit.follower(circuit.drivers[port]):
            kept.add(circuit.drivers[port].name)

    for name in list(kept):
        for net in circuit.input_nets(instances[name]):
            driver = circuit.drivers.get(net)
            if driver is not None and circuit.tie(driver):
                kept.add(driver.name)

    levels = circuit.levels()
    expected = {"ready": 1, "pd": 0, "clk": None}
    if any(levels[port] != level for port, level in expected.items()):
        raise NetlistError(f"once READY is up the ports would read {[(p, levels[p]) for p in expected]}")

    ties = {}
    data = circuit.cells[flop.cell].data
    if data not in circuit.cells[flop.cell].inputs:
        raise NetlistError(f"{flop.cell}: the next state {data!r} is not one pin")
    for name in kept:
        instance = instances[name]
        for pin in circuit.cells[instance.cell].inputs:
            net = instance.pins[pin]
            if net in LEVEL_NETS.values() or net in circuit.design.ports:
                continue
            driver = circuit.drivers.get(net)
            if driver is not None and driver.name in kept:
                continue
            level = HELD["ready"] if (instance is flop and pin == data) else levels[net]
            if level is None:
                raise NetlistError(f"{name}.{pin} on {net} is cut from its driver but does not hold still")
            ties[(name, pin)] = level
    return [instance for instance in circuit.design.instances if instance.name in kept], ties, flop


# SPICE

def spice_names(nets):
    """ngspice node names, unique without regard to case."""
    used = {name.lower() for name in SUBCKT_PORTS} | {"0", "gnd"}
    names = {"VSS": "VSS", "VDDIO": "VDDIO"}
    names.update(PORTS)
    for net in sorted(nets):
        if net in names:
            continue
        base = re.sub(r"\W", "_", net)
        if base[0].isdigit():
            base = "n" + base
        name, suffix = base, 1
        while name.lower() in used:
            suffix += 1
            name = f"{base}_{suffix}"
        used.add(name.lower())
        names[net] = name
    return names


def instance_name(name):
    return "x" + re.sub(r"\W", "_", name)


def physical(pins):
    """Fill, tap and decap cells: nothing but supply pins."""
    return all(pin in SUPPLY_PINS for pin in pins)


def write_subckt(title, name, instances, subckts, nets, spef, ties=None, extra=()):
    ties = ties or {}
    names = spice_names(nets)
    lines = [f"* generated by sopxo.ctrlnet from the ctrl's final netlist and parasitics ({title})",
             "* fill, tap and decap cells are left out, because they only decouple VDDIO, "
             "which the benches drive from a source",
             *extra,
             f".subckt {name} {' '.join(SUBCKT_PORTS)}"]
    seen = set()
    used_nets = set()
    for instance in instances:
        element = instance_name(instance.name)
        if element.lower() in seen:
            raise NetlistError(f"two instances are named {element}")
        seen.add(element.lower())
        pins = subckts[instance.cell][0]
        nodes = []
        for pin in pins:
            if (instance.name, pin) in ties:
                nodes.append(LEVEL_NETS[ties[(instance.name, pin)]])
            elif pin in instance.pins:
                net = instance.pins[pin]
                nodes.append(names.get(net, net))
                used_nets.add(net)
            elif pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            else:
                nodes.append(f"{element}_{pin}_open")
        lines.append(f"{element} {' '.join(nodes)} {instance.cell}")
    lines.append("* net capacitance, each net's total from the parasitics to VSS")
    for net in sorted(used_nets | set(PORTS)):
        if net in LEVEL_NETS.values():
            continue
        if net not in spef:
            continue
        lines.append(f"c{names[net]} {names[net]} VSS {spef[net].farads:.4g}")
    return lines, names


def build(verilog_text, spef_text, stdcells_text, liberty_path):
    design = read_verilog(verilog_text)
    subckts = read_subckts(stdcells_text)
    for instance in design.instances:
        if instance.cell not in subckts:
            raise NetlistError(f"{instance.name}: {instance.cell} is not in the kit's SPICE")
        for pin in instance.pins:
            if pin not in subckts[instance.cell][0]:
                raise NetlistError(f"{instance.name}: {instance.cell} has no pin {pin}")
    logic = [instance for instance in design.instances if not physical(subckts[instance.cell][0])]
    design.instances = logic
    design.nets = set(design.ports) | {net for instance in logic for net in instance.pins.values()
                                        if net not in LEVEL_NETS.values()}
    spef = read_spef(spef_text)

    cells = read_liberty(liberty_path, {instance.cell for instance in logic})
    circuit = Circuit(design, cells)
    for net in design.nets:
        touches = len(circuit.loads[net]) + (net in circuit.drivers) + (net in design.ports
                                                                           and design.ports[net] == "output")
        if touches > 1 and net not in spef:
            raise NetlistError(f"{net} has no parasitics")
    for net in spef:
        if net not in design.nets:
            raise NetlistError(f"the parasitics name {net}, which is not in the netlist")

    whole, _ = write_subckt("6_final.v, 6_final.spef", "sopxo_ctrl", logic, subckts, design.nets, spef)
    whole.append(".ends sopxo_ctrl")

    kept, ties, flop = clock_subset(circuit)
    footprint = re.sub(r"_\d+$", "", flop.cell)
    if footprint not in SLAVE_NODES:
        raise NetlistError(f"no storage nodes known for {flop.cell}")
    body = {word for words in subckts[flop.cell][1] for word in words}
    if not set(SLAVE_NODES[footprint]) <= body:
        raise NetlistError(f"{flop.cell} has no nodes {SLAVE_NODES[footprint]}")
    kept_nets = set(design.ports) | {net for instance in kept for pin, net in instance.pins.items()
                                     if (instance.name, pin) not in ties and net not in LEVEL_NETS.values()}
    note = ["* the cells that still switch once READY is up; an input whose driver is left out is tied to the "
            "level its net then holds"]
    clock, _ = write_subckt("6_final.v, 6_final.spef", "sopxo_ctrl_clock", kept, subckts, kept_nets, spef,
                            ties, note)
    # the gate's enable is kept too, because clk_raw clocks it
    enable = the_register(circuit, "gate_enable", "ff")
    if enable.name not in {instance.name for instance in kept} or re.sub(r"_\d+$", "", enable.cell) != footprint:
        raise NetlistError(f"the gate's enable {enable.name} ({enable.cell}) is not a kept {footprint}")
    high, low = SLAVE_NODES[footprint]
    clock.append("* the ready flop and the gate's enable start at 1, from their slave latches at the deck's vddio")
    for held in (flop, enable):
        element = instance_name(held.name)
        clock.append(f".ic v({element}.{high})={{vddio}} v({element}.{low})=0")
    clock.append(".ends sopxo_ctrl_clock")

    counts = {"sopxo_ctrl": (len(logic), sum(transistors(subckts, i.cell) for i in logic)),
              "sopxo_ctrl_clock": (len(kept), sum(transistors(subckts, i.cell) for i in kept))}
    return "\n".join(whole) + "\n", "\n".join(clock) + "\n", counts, ties


# ngspice checks

PERIOD = 1 / 39e6


def simulate(deck, folder):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    output, run = kit.run(deck, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    analysis = re.findall(r"Total analysis time \(seconds\) = ([\d.eE+-]+)", output)
    if len(analysis) != 1:
        raise kit.SimulationError("ngspice printed no analysis time")
    return output, run, cpu, float(analysis[0])


def waves(path, names):
    rows = [[float(word) for word in line.split()] for line in Path(path).read_text().splitlines() if line.strip()]
    if not rows or len(rows[0]) != 2 * len(names):
        raise kit.SimulationError(f"{path}: unexpected columns")
    time = [row[0] for row in rows]
    return time, {name: [row[2 * index + 1] for row in rows] for index, name in enumerate(names)}


def rising(time, values, threshold):
    return [time[i] for i in range(1, len(values)) if values[i - 1] < threshold <= values[i]]


def deck(name, netlist, sources, probes):
    corner = kit.corners()["tt"]
    return "\n".join([
        f"* {name}",
        kit.header(corner, stdcells=True).rstrip(),
        f".include {netlist}",
        ".options method=trap num_threads=1",
        "vvddio vddio 0 {vddio}",
        *sources,
        f"xctrl clk_raw on on_hold clk ready pd vddio 0 {name}",
        "* the benches' clkbuf_4 on CLK",
        "xload clk 0 0 vddio vddio clk_load sky130_fd_sc_hd__clkbuf_4",
        ".control",
        "set num_threads=1",
        "* the osc bench's step",
        "tran 50p 1u 0 50p",
        f"wrdata waves.txt {' '.join(f'v({probe})' for probe in probes)}",
        "rusage",
        ".endc",
        ".end",
    ]) + "\n"


def check_clock(folder, netlist):
    sources = [f"vraw raw 0 pulse(0 {{vddio}} 0 0.5n 0.5n {PERIOD / 2 - 0.5e-9:.5g} {PERIOD:.5g})",
               "rraw raw clk_raw 1k",
               "von on 0 {vddio}",
               "vhold on_hold 0 {vddio}"]
    probes = ["clk_raw", "clk", "ready", "pd"]
    _, run, cpu, analysis = simulate(deck("sopxo_ctrl_clock", netlist, sources, probes), folder)
    time, wave = waves(run / "waves.txt", probes)
    vddio = kit.corners()["tt"]["params"]["vddio"]
    raw = rising(time, wave["clk_raw"], vddio / 2)
    clk = rising(time, wave["clk"], vddio / 2)
    falling = [time[i] for i in range(1, len(time)) if wave["clk"][i - 1] >= vddio / 2 > wave["clk"][i]]
    high = [fall - rise for rise, fall in zip(clk, [f for f in falling if f > clk[0]])] if clk else []
    figures = {"clock_raw_edges": len(raw), "clock_clk_edges": len(clk),
               "clock_duty_pct": 100 * sum(high) / len(high) / PERIOD if high else float("nan"),
               "clock_delay_ns": 1e9 * (clk[0] - raw[0]) if clk and raw else float("nan"),
               "clock_ready_min_v": min(wave["ready"]), "clock_pd_max_v": max(wave["pd"]),
               "clock_cpu_s": cpu, "clock_analysis_s": analysis}
    passed = (len(raw) == 39 and len(clk) == len(raw) and figures["clock_ready_min_v"] > 0.9 * vddio
              and figures["clock_pd_max_v"] < 0.1 * vddio)
    return figures, passed


def check_whole(folder, netlist):
    # on and on_hold rise at 100 ns and fall at 600 and 700 ns, with clk_raw held low
    sources = ["vraw raw 0 0", "rraw raw clk_raw 1k",
               "von on 0 pwl(0 0 100n 0 101n {vddio} 600n {vddio} 601n 0)",
               "vhold on_hold 0 pwl(0 0 105n 0 106n {vddio} 700n {vddio} 701n 0)"]
    probes = ["ready", "pd"]
    _, run, cpu, analysis = simulate(deck("sopxo_ctrl", netlist, sources, probes), folder)
    time, wave = waves(run / "waves.txt", probes)
    vddio = kit.corners()["tt"]["params"]["vddio"]

    def at(name, start, end, pick):
        return pick(value for t, value in zip(time, wave[name]) if start <= t <= end)

    figures = {"whole_ready_max_v": max(wave["ready"]),
               "whole_pd_off_min_v": at("pd", 10e-9, 100e-9, min),
               "whole_pd_on_max_v": at("pd", 150e-9, 600e-9, max),
               "whole_pd_after_min_v": at("pd", 650e-9, 1e-6, min),
               "whole_cpu_s": cpu, "whole_analysis_s": analysis}
    passed = (figures["whole_ready_max_v"] < 0.1 * vddio and figures["whole_pd_off_min_v"] > 0.9 * vddio
              and figures["whole_pd_on_max_v"] < 0.1 * vddio and figures["whole_pd_after_min_v"] > 0.9 * vddio)
    return figures, passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sopxo.ctrlnet", description=__doc__)
    parser.add_argument("--results", type=Path, default=RESULTS, help="folder with 6_final.v and 6_final.spef")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--check", action="store_true", help="run the two ngspice checks at tt")
    arguments = parser.parse_args(argv)
    try:
        paths = [arguments.results / "6_final.v", arguments.results / "6_final.spef"]
        for path in paths:
            if not path.is_file() or not path.stat().st_size:
                raise NetlistError(f"{path} is missing or empty")
        whole, clock, counts, ties = build(paths[0].read_text(), paths[1].read_text(),
                                           kit.STDCELLS.read_text(), LIBERTY)
        arguments.out.mkdir(parents=True, exist_ok=True)
        (arguments.out / "sopxo_ctrl.spice").write_text(whole)
        (arguments.out / "sopxo_ctrl_clock.spice").write_text(clock)
        for name, (cells, devices) in counts.items():
            print(f"{name}: {cells} cells, {devices} transistors")
        for (instance, pin), level in sorted(ties.items()):
            print(f"sopxo_ctrl_clock: {instance}.{pin} tied to {LEVEL_NETS[level]}")
        if arguments.check:
            passed = True
            for check, name in ((check_clock, "sopxo_ctrl_clock"), (check_whole, "sopxo_ctrl")):
                figures, ok = check(arguments.out / "check", (arguments.out / f"{name}.spice").resolve())
                for figure, value in figures.items():
                    print(f"{figure} = {value:.6g}")
                print(f"{name}: {'passes' if ok else 'FAILS'}")
                passed = passed and ok
            if not passed:
                return 1
    except (NetlistError, kit.SimulationError, OSError) as error:
        print(f"sopxo.ctrlnet: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
