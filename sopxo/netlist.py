"""SPICE netlists read into a flat list of elements, for the model's operating-point queries."""
import re
from dataclasses import dataclass, field

GROUND = "0"
ELEMENTS = {"c": 2, "r": 2, "l": 2, "g": 4, "e": 4, "f": 2, "h": 2, "v": 2, "i": 2, "b": 2, "d": 2, "m": 4}


class NetlistError(ValueError):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    kind: str
    value: str = ""
    params: dict = field(default_factory=dict)
    path: str = ""

    @property
    def full_name(self):
        return f"{self.path}.{self.name}" if self.path else self.name


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list


def logical_lines(text, source):
    """Lines with comments dropped and continuations joined, each with its line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].split(" $ ")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: a continuation line with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def split_tokens(line, where):
    if line.count("{") != line.count("}") or line.count("(") != line.count(")"):
        raise NetlistError(f"{where}: unbalanced brackets in '{line}'")
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"\{[^}]*\}\S*|\S+", line)


def element(tokens, where):
    name = tokens[0]
    letter = name[0]
    if letter == "x":
        positional = [token for token in tokens[1:] if "=" not in token]
        if len(positional) < 2:
            raise NetlistError(f"{where}: instance {name} names no nodes and subcircuit")
        params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
        return Element(name, positional[:-1], positional[-1], params=params)
    if letter not in ELEMENTS:
        raise NetlistError(f"{where}: unknown element '{name}'")
    count = ELEMENTS[letter]
    if len(tokens) < count + 2 and letter not in "vi":
        raise NetlistError(f"{where}: element {name} needs {count} nodes and a value")
    if len(tokens) < count + 1:
        raise NetlistError(f"{where}: element {name} needs {count} nodes")
    rest = tokens[count + 1:]
    params = dict(token.split("=", 1) for token in rest if "=" in token)
    value = " ".join(token for token in rest if "=" not in token)
    return Element(name, tokens[1:count + 1], letter, value, params)


def parse(text, source="netlist"):
    """Top-level elements and subcircuits of one netlist text."""
    top, subcircuits, current = [], {}, None
    for number, line in logical_lines(text, source):
        where = f"{source}:{number}"
        tokens = split_tokens(line, where)
        keyword = tokens[0]
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside .subckt {current.name}")
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            ports = [token for token in tokens[2:] if "=" not in token]
            current = Subcircuit(tokens[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            subcircuits[current.name] = current
            current = None
        elif keyword.startswith("."):
            continue
        else:
            (current.elements if current is not None else top).append(element(tokens, where))
    if current is not None:
        raise NetlistError(f"{source}: .subckt {current.name} has no .ends")
    return top, subcircuits


def flatten(top, subcircuits, path="", nodes=None):
    """Leaf elements with hierarchical names and nodes; unknown subcircuits are kit devices."""
    nodes = nodes or {}
    leaves = []
    for item in top:
        mapped = [nodes.get(node, node if not path or node == GROUND else f"{path}.{node}") for node in item.nodes]
        if item.kind in subcircuits:
            cell = subcircuits[item.kind]
            if len(cell.ports) != len(mapped):
                raise NetlistError(f"{item.name}: {len(mapped)} nodes for the {len(cell.ports)} ports of {cell.name}")
            inner = f"{path}.{item.name}" if path else item.name
            leaves += flatten(cell.elements, subcircuits, inner, dict(zip(cell.ports, mapped)))
        else:
            leaves.append(Element(item.name, mapped, item.kind, item.value, item.params, path))
    return leaves
