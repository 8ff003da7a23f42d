import re
import sys
from collections import OrderedDict

PORTS = "VDD VSS VREF IBIAS VOUT SENSE FB FBA".split()
CELL = "ldo"


class NetlistError(Exception):
    pass


def read_lines(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    if not lines:
        raise NetlistError(f"{path} holds no elements")
    return lines


def short_names(nodes):
    # a label inside a part, such as ldo_aid_0/FBL, keeps its own name where no other net has it
    mapping = {}
    taken = {node for node in nodes if "/" not in node}
    wanted = {}
    for node in nodes:
        if "/" not in node:
            continue
        leaf = node.rsplit("/", 1)[1]
        if re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", leaf):
            wanted.setdefault(leaf, []).append(node)
    for leaf, owners in wanted.items():
        if len(owners) == 1 and leaf not in taken:
            mapping[owners[0]] = leaf
    return mapping


def reduce(lines):
    elements = []
    capacitors = OrderedDict()
    for line in lines:
        words = line.split()
        if words[0].startswith("."):
            continue
        # equal MIM units between the same two nets become one instance with m
        if words[0][0] in "Xx" and len(words) >= 4 and words[3] == "cap_cmim":
            key = (words[1], words[2], " ".join(sorted(words[4:])))
            if any(word.lower().startswith("m=") for word in words[4:]):
                raise NetlistError(f"a MIM unit already has a multiplier: {line}")
            capacitors[key] = capacitors.get(key, 0) + 1
            continue
        elements.append(words)
    for (top, bottom, parameters), count in capacitors.items():
        elements.append([f"Xcap{len(elements)}", top, bottom, "cap_cmim", *parameters.split(), f"m={count}"])

    # a resistor's body is a node of its own that only wire capacitance reaches; it would float at the
    # operating point, and the kit's resistor models carry the body's capacitance already
    joined = set(PORTS)
    for words in elements:
        if words[0][0].upper() != "C":
            joined.update(nodes_of(words))
    kept = [words for words in elements if words[0][0].upper() != "C" or set(words[1:3]) <= joined]
    return kept, len(elements) - len(kept)


def nodes_of(words):
    kind = words[0][0].upper()
    if kind == "X":
        ends = next(index for index, word in enumerate(words) if index > 0 and "=" not in word
                    and index + 1 < len(words) and ("=" in words[index + 1]) or index == len(words) - 1)
        return words[1:ends]
    if kind in "RC":
        return words[1:3]
    raise NetlistError(f"element {words[0]} is of a kind this netlist should not hold")


def write(elements, path):
    nodes = set()
    for words in elements:
        nodes.update(nodes_of(words))
    missing = [port for port in PORTS if port not in nodes]
    if missing:
        raise NetlistError(f"the layout's netlist has no net for the ports {' '.join(missing)}")
    mapping = short_names(nodes)
    out = [f"* {CELL}, extracted by Magic with wire capacitance and merged fingers; written by reduce_netlist.py",
           f".subckt {CELL} {' '.join(PORTS)}"]
    for words in elements:
        count = len(nodes_of(words))
        renamed = [words[0]] + [mapping.get(node, node) for node in words[1:1 + count]] + words[1 + count:]
        out.append(" ".join(renamed))
    out.append(f".ends {CELL}")
    with open(path, "w") as stream:
        stream.write("\n".join(out) + "\n")
    return len(elements)


def main(argv):
    if len(argv) != 3:
        print("usage: reduce_netlist.py MAGIC_SPICE OUT_SPICE", file=sys.stderr)
        return 2
    try:
        elements, dropped = reduce(read_lines(argv[1]))
        count = write(elements, argv[2])
    except NetlistError as error:
        print(f"reduce_netlist: {error}", file=sys.stderr)
        return 1
    print(f"reduce_netlist: {count} elements in {argv[2]}, {dropped} capacitors of resistor bodies left out")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
