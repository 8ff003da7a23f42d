import re
from dataclasses import dataclass, field

import numpy as np

from . import ekv
from .errors import ThumbruleError

GROUND = {"0", "gnd", "GND"}

# SLiCAP's convention, case-sensitive: M is mega, m is milli
SUFFIXES = {"T": 1e12, "G": 1e9, "M": 1e6, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[TGMkmunpfa])?$")
NAME = re.compile(r"(?<![\w.])[A-Za-z_]\w*")

TERMINALS = {"R": 2, "C": 2, "L": 2, "G": 4, "E": 4, "V": 2, "I": 2, "W": 2, "M": 4}
VALUED = "RCLGE"
BRANCHES = "VWEL"
DC_PATHS = "RLVWE"
DEVICE_PARTS = {"gm": "G", "gmb": "G", "rds": "R", "cgs": "C", "cgd": "C", "cgb": "C", "cdb": "C", "csb": "C"}


class CircuitError(ThumbruleError):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match:
        return None
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def source_amount(words, line, name):
    lowered = [word.lower() for word in words]
    if "ac" in lowered:
        position = lowered.index("ac") + 1
        if position >= len(words):
            raise CircuitError(f"line {line}: {name} has 'ac' without a magnitude")
        return words[position]
    if "dc" in lowered:
        return "0"
    return words[0] if words else "0"


def logical_lines(text):
    """(first line number, text) with comments removed and '+' continuation lines joined."""
    joined = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise CircuitError(f"line {number_}: a continuation line '+' has nothing to continue")
            joined[-1][1] += " " + line[1:].strip()
            continue
        joined.append([number_, line])
    return joined


def param_pairs(text, line):
    pairs = {}
    for pair in re.sub(r"\s*=\s*", "=", text).split():
        name, _, value = pair.partition("=")
        if not name or not value:
            raise CircuitError(f"line {line}: .param needs name=value, got {pair!r}")
        pairs[name] = value
    return pairs


@dataclass
class Element:
    name: str
    nodes: tuple
    value: object = None
    options: dict = field(default_factory=dict)
    ratio: float = 1.0

    @property
    def kind(self):
        return self.name[0].upper()

    def copy(self):
        return Element(self.name, self.nodes, self.value, dict(self.options), self.ratio)


@dataclass
class Circuit:
    elements: list
    params: dict = field(default_factory=dict)
    title: str = ""

    @classmethod
    def parse(cls, text):
        elements, params, title = [], {}, ""
        for number_, line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".title":
                title = " ".join(words[1:])
                continue
            if keyword == ".param":
                params.update(param_pairs(" ".join(words[1:]), number_))
                continue
            if keyword in (".end", ".ends"):
                continue
            kind = words[0][0].upper()
            if kind not in TERMINALS:
                raise CircuitError(f"line {number_}: unknown element {words[0]!r}")
            count = TERMINALS[kind]
            if len(words) < 1 + count:
                raise CircuitError(f"line {number_}: {words[0]} needs {count} nodes")
            nodes = tuple(words[1:1 + count])
            rest = words[1 + count:]
            options = dict(word.split("=", 1) for word in rest if "=" in word)
            plain = [word for word in rest if "=" not in word]
            value = plain[0] if plain else None
            if kind in "VI":
                value = source_amount(plain, number_, words[0])
            if kind in VALUED and value is None:
                raise CircuitError(f"line {number_}: {words[0]} has no value")
            elements.append(Element(words[0], nodes, value, options))
        circuit = cls(elements, params, title)
        circuit.check_names()
        return circuit

    def check_names(self):
        seen = set()
        for element in self.elements:
            if element.name in seen:
                raise CircuitError(f"element {element.name} is defined twice")
            seen.add(element.name)

    def element(self, name):
        for element in self.elements:
            if element.name == name:
                return element
        raise CircuitError(f"there is no element {name}")

    def copy(self, **changes):
        return Circuit([element.copy() for element in self.elements], {**self.params, **changes}, self.title)

    def at_corner(self, passives):
        """Copy whose R and C elements with kind=NAME carry the corner's ratio of that passive."""
        copied = self.copy()
        for element in copied.elements:
            kind = element.options.get("kind")
            if kind is None:
                continue
            if element.kind not in "RC":
                raise CircuitError(f"{element.name}: only R and C elements take kind=")
            if kind not in passives:
                raise CircuitError(f"{element.name}: the corner has no ratio for kind={kind} "
                                   f"(it has {', '.join(sorted(passives)) or 'none'})")
            element.ratio = float(passives[kind])
        return copied

    def depends_on(self, name):
        """Names of the elements whose value changes with the parameter name."""
        if name not in self.params:
            raise CircuitError(f"{name} is not a parameter of the circuit (.param)")
        return [element.name for element in self.elements
                if element.value is not None and name in names_in(element.value, self.params)]


def names_in(value, params, stack=()):
    found = set()
    for word in NAME.findall(str(value)):
        if word in params and word not in stack:
            found |= {word} | names_in(params[word], params, stack + (word,))
    return found


def resolve(value, params, symbolic, stack=()):
    if isinstance(value, (int, float)):
        return value
    text = str(value).strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    plain = number(text)
    if plain is not None:
        return plain
    if re.fullmatch(r"[A-Za-z_]\w*", text):
        if text in stack:
            raise CircuitError(f"parameter {text} is defined in terms of itself")
        if text not in params:
            raise CircuitError(f"parameter {text} is not defined")
        if symbolic:
            import sympy

            return sympy.Symbol(text, positive=True)
        return resolve(params[text], params, symbolic, stack + (text,))

    import sympy

    try:
        expression = sympy.sympify(text)
    except (sympy.SympifyError, SyntaxError, TypeError):
        raise CircuitError(f"cannot read the value {value!r}")
    names = {symbol.name: resolve(symbol.name, params, symbolic, stack) for symbol in expression.free_symbols}
    result = expression.subs({sympy.Symbol(name): replacement for name, replacement in names.items()})
    return result if symbolic else float(result)


def expand_mos(element, models):
    model_name = element.options.get("model")
    if model_name not in models:
        raise CircuitError(f"{element.name}: no fitted model {model_name!r} was given")
    model = models[model_name]
    sizes = {}
    for key in ("id", "w", "l", "vds"):
        if key not in element.options:
            raise CircuitError(f"{element.name} needs id, w, l and vds ({key} is missing)")
        sizes[key] = number(element.options[key])
        if sizes[key] is None:
            raise CircuitError(f"{element.name}: {key}={element.options[key]} is not a number")
    i_d, w, l, vds = sizes["id"], sizes["w"], sizes["l"], sizes["vds"]
    vsb = number(element.options.get("vsb", "0"))
    if vsb is None:
        raise CircuitError(f"{element.name}: vsb={element.options['vsb']} is not a number")
    fingers = element.options.get("fingers", "1")
    if not fingers.isdigit() or int(fingers) < 1:
        raise CircuitError(f"{element.name}: fingers={fingers} is not a whole number of at least 1")
    try:
        gm = float(ekv.gm(model, i_d, w, l, vds, vsb))
        gmb = float(ekv.gmb(model, i_d, w, l, vds, vsb))
        gds = float(ekv.gds(model, i_d, w, l, vds, vsb))
        caps = {name: float(value)
                for name, value in ekv.capacitances(model, i_d, w, l, vds, int(fingers), vsb).items()}
        caps.update({name: float(value) for name, value in ekv.junctions(model, w, vds, int(fingers), vsb).items()})
    except ekv.SizingError as error:
        raise CircuitError(f"{element.name}: {error}")
    d, g, s, b = element.nodes
    prefix = element.name + "."
    return [
        Element(prefix + "gm", (d, s, g, s), gm),
        Element(prefix + "gmb", (d, s, b, s), gmb),
        Element(prefix + "rds", (d, s), 1.0 / gds),
        Element(prefix + "cgs", (g, s), caps["cgs"]),
        Element(prefix + "cgd", (g, d), caps["cgd"]),
        Element(prefix + "cgb", (g, b), caps["cgb"]),
        Element(prefix + "cdb", (d, b), caps["cdb"]),
        Element(prefix + "csb", (s, b), caps["csb"]),
    ]


def kind_of(element):
    if "." in element.name:
        return DEVICE_PARTS[element.name.rsplit(".", 1)[1]]
    return element.kind


@dataclass
class System:
    G: object
    C: object
    unknowns: list
    index: dict
    branches: dict
    elements: list
    values: dict
    params: dict

    def node(self, name):
        if name in GROUND:
            return None
        if name not in self.index:
            raise CircuitError(f"there is no node {name}")
        return self.index[name]

    def stamp_vector(self, plus, minus):
        size = len(self.unknowns)
        vector = np.zeros(size) if isinstance(self.G, np.ndarray) else _sympy_zeros(size, 1)
        for node, sign in ((plus, 1), (minus, -1)):
            index = self.node(node)
            if index is not None:
                vector[index] += sign
        return vector

    def element(self, name):
        for element in self.elements:
            if element.name == name:
                return element
        raise CircuitError(f"there is no element {name}")


def _sympy_zeros(rows, columns):
    import sympy

    return sympy.zeros(rows, columns)


def flatten(circuit, models=None):
    flat = []
    for element in circuit.elements:
        if element.kind == "M" and "." not in element.name:
            flat += expand_mos(element, models or {})
        else:
            flat.append(element)
    return flat


def resolved(circuit, models=None, values=None):
    system = build(circuit, models, values=values)
    elements = [Element(element.name, element.nodes, system.values.get(element.name, element.value), dict(element.options))
                for element in system.elements]
    return Circuit(elements, {}, circuit.title)


def check_floating(elements):
    links = {}

    def join(a, b):
        links.setdefault(a, set()).add(b)
        links.setdefault(b, set()).add(a)

    nodes = set()
    for element in elements:
        kind = kind_of(element)
        nodes.update(element.nodes)
        out = element.nodes[:2]
        if kind in DC_PATHS:
            join(out[0] if out[0] not in GROUND else "0", out[1] if out[1] not in GROUND else "0")
        if kind == "I":
            for node in out:
                links.setdefault(node if node not in GROUND else "0", set())
    reached, frontier = {"0"}, ["0"]
    while frontier:
        for neighbour in links.get(frontier.pop(), ()):
            if neighbour not in reached:
                reached.add(neighbour)
                frontier.append(neighbour)
    floating = sorted(node for node in nodes if node not in GROUND and node not in reached)
    if floating:
        raise CircuitError(f"floating node {', '.join(floating)}: no DC path joins it to ground")


def coefficient(kind, value, name, symbolic=False):
    """What an element's value puts into the matrices: a conductance for R, the value otherwise."""
    if kind == "R":
        if not symbolic and value == 0:
            raise CircuitError(f"{name} is a zero-ohm resistor: use a wire (W)")
        return 1 / value
    if kind == "L" and not symbolic and value == 0:
        raise CircuitError(f"{name} is a zero-henry inductor: use a wire (W)")
    return value


def stamp(G, C, kind, positions, branch, amount):
    a, b, c, d = (tuple(positions) + (None, None))[:4]

    def add(matrix, row, column, value):
        if row is not None and column is not None:
            matrix[row, column] += value

    if kind in "RC":
        matrix = G if kind == "R" else C
        for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            add(matrix, row, column, sign * amount)
    elif kind == "G":
        for row, column, sign in ((a, c, 1), (a, d, -1), (b, c, -1), (b, d, 1)):
            add(G, row, column, sign * amount)
    elif kind in BRANCHES:
        add(G, a, branch, 1)
        add(G, b, branch, -1)
        add(G, branch, a, 1)
        add(G, branch, b, -1)
        if kind == "E":
            add(G, branch, c, -amount)
            add(G, branch, d, amount)
        if kind == "L":
            # v(a) - v(b) - s L i = 0
            add(C, branch, branch, -amount)


def build(circuit, models=None, symbolic=False, values=None):
    params = {**circuit.params, **(values or {})}
    elements = flatten(circuit, models)
    if not elements:
        raise CircuitError("the circuit is empty: it has no elements")
    check_floating(elements)

    nodes = []
    for element in elements:
        kind = kind_of(element)
        used = element.nodes if kind in "GE" else element.nodes[:2]
        for node in used:
            if node not in GROUND and node not in nodes:
                nodes.append(node)
    if not nodes:
        raise CircuitError("the circuit is empty: every element lies between ground nodes")
    branches = [element.name for element in elements if kind_of(element) in BRANCHES]
    unknowns = nodes + [f"i({name})" for name in branches]
    index = {name: position for position, name in enumerate(nodes)}
    branch_index = {name: len(nodes) + position for position, name in enumerate(branches)}
    size = len(unknowns)
    G, C = ((_sympy_zeros(size, size), _sympy_zeros(size, size)) if symbolic
            else (np.zeros((size, size)), np.zeros((size, size))))

    amounts = {}
    for element in elements:
        kind = kind_of(element)
        value = None
        if kind in VALUED:
            value = resolve(element.value, params, symbolic) * element.ratio
            if not symbolic and not np.isfinite(value):
                raise CircuitError(f"{element.name} has no finite value")
        amounts[element.name] = value
        positions = [index.get(node) for node in element.nodes]
        amount = coefficient(kind, value, element.name, symbolic) if value is not None else 0
        stamp(G, C, kind, positions, branch_index.get(element.name), amount)
    return System(G, C, unknowns, index, branch_index, elements, amounts, params)


def stepped(circuit, name, values, models=None):
    """The system at values[0] and its G and C stacked over every value of the parameter name."""
    values = np.asarray(values, float)
    if len(values) == 0:
        raise CircuitError(f"no values were given for {name}")
    system = build(circuit, models, values={name: values[0]})
    moving = set(circuit.depends_on(name))
    if not moving:
        raise CircuitError(f"the parameter {name} sets no element of the circuit")
    shape = (len(values),) + system.G.shape
    G, C = system.G[None], system.C[None]
    for element in system.elements:
        if element.name not in moving:
            continue
        kind = kind_of(element)
        amounts = []
        for value in values:
            amount = resolve(element.value, {**system.params, name: value}, False) * element.ratio
            if not np.isfinite(amount):
                raise CircuitError(f"{element.name} has no finite value at {name} = {value:g}")
            amounts.append(coefficient(kind, amount, element.name))
        change = (np.array(amounts) - amounts[0])[:, None, None]
        positions = [system.index.get(node) for node in element.nodes]
        branch = system.branches.get(element.name)
        pattern_g, pattern_c = np.zeros_like(system.G), np.zeros_like(system.C)
        stamp(pattern_g, pattern_c, kind, positions, branch, 1.0)
        offset_g, offset_c = np.zeros_like(system.G), np.zeros_like(system.C)
        stamp(offset_g, offset_c, kind, positions, branch, 0.0)
        if np.any(pattern_g != offset_g):
            G = G + change * (pattern_g - offset_g)
        if np.any(pattern_c != offset_c):
            C = C + change * (pattern_c - offset_c)
    # a matrix that no step changes stays one matrix, seen once per step
    return system, np.broadcast_to(G, shape), np.broadcast_to(C, shape)


def excitation(system, source, amount=1.0):
    element = next((item for item in system.elements if item.name == source), None)
    if element is None:
        raise CircuitError(f"there is no source {source}")
    size = len(system.unknowns)
    vector = np.zeros(size, dtype=complex)
    kind = kind_of(element)
    if kind in "VW":
        vector[system.branches[source]] = amount
    elif kind == "I":
        plus, minus = (system.node(node) for node in element.nodes)
        if plus is not None:
            vector[plus] -= amount
        if minus is not None:
            vector[minus] += amount
    else:
        raise CircuitError(f"{source} is not an independent source")
    return vector


def voltage(system, solution, detector):
    plus, _, minus = detector.partition(",")
    result = 0
    for node, sign in ((plus.strip(), 1), (minus.strip(), -1)):
        if node:
            index = system.node(node)
            if index is not None:
                result = result + sign * solution[index]
    return result


def spice(circuit, models=None, title=None):
    system = build(circuit, models)
    lines = [title or circuit.title or "linear small-signal circuit written by thumbrule"]
    for element in system.elements:
        kind = kind_of(element)
        name = element.name.replace(".", "_")
        letter = "V" if kind == "W" else kind
        if name[0].upper() != letter:
            name = letter + "_" + name
        nodes = " ".join("0" if node in GROUND else node for node in element.nodes)
        value = system.values.get(element.name)
        if kind in VALUED:
            lines.append(f"{name} {nodes} {value:.12g}")
        elif kind == "W":
            lines.append(f"{name} {nodes} dc 0")
        else:
            # an ac value of 0 would open a voltage source in ngspice's pole-zero analysis
            amount = number(str(element.value)) if element.value is not None else 0.0
            lines.append(f"{name} {nodes} dc 0" + (f" ac {amount:g}" if amount else ""))
    return "\n".join(lines) + "\n"
