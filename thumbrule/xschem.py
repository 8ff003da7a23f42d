import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import ldo
from .cli import write_all
from .errors import ThumbruleError

KIT = "ihp-sg13g2"
KIT_FILE = Path(__file__).with_name("kit.toml")
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR_MODELS = ("rsil", "rppd", "rhigh")
CAPACITOR_MODELS = ("cap_cmim",)
KIT_LIBRARY = "sg13g2_pr/"

# kit symbols that draw or annotate and stand for no device
GRAPHICAL = {"annotate_fet_params", "annotate_bip_params", "gallery", "sub"}

INSTANCE = re.compile(r"^C \{([^}]*)\} \S+ \S+ \S+ \S+ \{", re.M)
ATTRIBUTE = re.compile(r"([A-Za-z_][\w.]*)=")


class SchematicError(ThumbruleError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    symbol: str
    model: str | None
    sizing: str | None


def read_toml(path, what):
    # ldo.read_toml names only the path, so say first which file is missing
    if not Path(path).is_file():
        raise SchematicError(f"cannot read {what} {path}: no such file")
    return ldo.read_toml(path)


def kit_limit(key, path=KIT_FILE):
    section = read_toml(path, "kit file").get(KIT)
    if not isinstance(section, dict) or key not in section:
        raise SchematicError(f"{path} has no [{KIT}] {key}")
    value = section[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
        raise SchematicError(f"{path}: [{KIT}] {key} = {value!r} is not a positive number")
    return value


def finger_limit(path=KIT_FILE):
    return kit_limit("max_finger_um", path)


def mim_limit(path=KIT_FILE):
    return kit_limit("max_mim_um", path)


def text_of(value):
    return format(round(float(value), 9), ".10g")


# template parsing

def block_end(text, start):
    index = start
    while index < len(text):
        if text[index] == "\\":
            index += 2
            continue
        if text[index] == "}":
            return index
        index += 1
    raise SchematicError("unterminated { } block")


def attribute_spans(text, start, end):
    spans = {}
    index = start
    while index < end:
        if text[index].isspace():
            index += 1
            continue
        match = ATTRIBUTE.match(text, index, end)
        if not match:
            while index < end and not text[index].isspace():
                index += 1
            continue
        value_start = stop = match.end()
        if stop < end and text[stop] == '"':
            stop += 1
            while stop < end and text[stop] != '"':
                stop += 2 if text[stop] == "\\" else 1
            stop = min(stop + 1, end)
        else:
            while stop < end and not text[stop].isspace():
                stop += 1
        spans[match.group(1)] = (value_start, stop)
        index = stop
    return spans


def is_kit_device(symbol):
    return symbol.startswith(KIT_LIBRARY) and Path(symbol).stem not in GRAPHICAL


def scan(text):
    found = []
    for match in INSTANCE.finditer(text):
        symbol = match.group(1)
        spans = attribute_spans(text, match.end(), block_end(text, match.end()))
        if not is_kit_device(symbol) and "sizing" not in spans:
            continue

        def value(key):
            return text[slice(*spans[key])].strip('"') if key in spans else None

        name = value("name") or f"at line {text.count(chr(10), 0, match.start()) + 1}"
        found.append((Instance(name, symbol, value("model"), value("sizing")), spans))
    return found


def kit_instances(template_text):
    return [instance for instance, _ in scan(template_text)]


# sizes of one instance

def positive(section, key, integer=False):
    if key not in section:
        raise SchematicError(f"has no key '{key}'")
    value = section[key]
    kind = int if integer else (int, float)
    if isinstance(value, bool) or not isinstance(value, kind) or not 0 < value < math.inf:
        raise SchematicError(f"{key} = {value!r} is not a positive {'integer' if integer else 'number'}")
    return value


def sizes_for(section, max_finger_um, max_mim_um):
    model = section.get("model")

    if model in MOS_MODELS:
        finger = positive(section, "w_finger_um")
        length = positive(section, "l_um")
        fingers = positive(section, "fingers", integer=True)
        if finger > max_finger_um:
            raise SchematicError(f"w_finger_um = {finger} is wider than the {text_of(max_finger_um)} um finger limit")
        return {"w": text_of(finger * fingers) + "u", "l": text_of(length) + "u", "ng": str(fingers)}

    if model in RESISTOR_MODELS:
        width = positive(section, "w_um")
        length = positive(section, "l_um")
        return {"w": text_of(width) + "e-6", "l": text_of(length) + "e-6"}

    # a capacitor is drawn as equal units in parallel, and m carries their count
    if model in CAPACITOR_MODELS:
        width = positive(section, "w_um")
        length = positive(section, "l_um")
        units = positive(section, "units", integer=True)
        for key, value, side in (("w_um", width, "wider"), ("l_um", length, "longer")):
            if value > max_mim_um:
                raise SchematicError(f"{key} = {value} is {side} than the {text_of(max_mim_um)} um MIM unit limit")
        return {"w": text_of(width) + "e-6", "l": text_of(length) + "e-6", "m": str(units)}

    known = ", ".join(MOS_MODELS + RESISTOR_MODELS + CAPACITOR_MODELS)
    raise SchematicError(f"model = {model!r} is not one of {known}")


def edits_for(instance, spans, sizing, sizing_path, max_finger_um, max_mim_um):
    where = f"instance {instance.name}"
    if instance.sizing is None:
        raise SchematicError(f"{where} ({instance.symbol}) has no sizing attribute")
    section = sizing.get(instance.sizing)
    if not isinstance(section, dict):
        raise SchematicError(f"{where} names sizing section [{instance.sizing}], which {sizing_path} does not have")

    try:
        sizes = sizes_for(section, max_finger_um, max_mim_um)
    except SchematicError as error:
        raise SchematicError(f"{where}: [{instance.sizing}] {error}") from None
    if instance.model != section["model"]:
        raise SchematicError(f"{where} ({instance.symbol}) has model {instance.model}, "
                             f"but [{instance.sizing}] sizes {section['model']}")

    edits = []
    for key, text in sizes.items():
        if key not in spans:
            raise SchematicError(f"{where} (sizing={instance.sizing}) has no '{key}' attribute to set")
        edits.append((*spans[key], text))
    return edits


def apply(sizing, sizing_path, template, note, max_finger_um, max_mim_um):
    if not template.startswith("v {"):
        raise SchematicError("does not start with an xschem 'v {' header")

    edits = []
    found = scan(template)
    for instance, spans in found:
        edits += edits_for(instance, spans, sizing, sizing_path, max_finger_um, max_mim_um)
    if not edits:
        raise SchematicError("no instance carries a sizing attribute")

    # the note goes into the first line, inside the v {} header
    end_of_line = template.find("\n") if "\n" in template else len(template)
    first = template[:end_of_line]
    closed = first.endswith("}") and first.count("{") == 1
    parts = [(first[:-1] if closed else first) + " * " + note + ("}" if closed else "")]
    position = end_of_line
    for start, stop, text in sorted(edits):
        parts += [template[position:start], text]
        position = stop
    parts.append(template[position:])
    return "".join(parts)


def write(sizing_path, template_paths, out_dir, kit_path=KIT_FILE):
    max_finger_um = finger_limit(kit_path)
    max_mim_um = mim_limit(kit_path)
    sizing = read_toml(sizing_path, "sizing file")
    out_dir = Path(out_dir)

    files = {}
    for template_path in map(Path, template_paths):
        output = out_dir / template_path.name
        if output in files:
            raise SchematicError(f"two templates would both write {output}")
        if output.resolve() == template_path.resolve():
            raise SchematicError(f"{template_path} would be written over itself")
        try:
            template = template_path.read_text(encoding="utf-8")
        except (OSError, UnicodeDecodeError) as error:
            raise SchematicError(f"cannot read template {template_path}: {error}") from None

        note = f"generated by thumbrule schematic from {template_path} and {sizing_path}, do not edit"
        note = note.replace("{", "\\{").replace("}", "\\}")
        try:
            files[output] = apply(sizing, sizing_path, template, note, max_finger_um, max_mim_um)
        except SchematicError as error:
            raise SchematicError(f"{template_path}: {error}") from None

        symbol = template_path.with_suffix(".sym")
        if symbol.is_file():
            files[output.with_suffix(".sym")] = symbol.read_bytes()

    write_all(files)
    return list(files)
