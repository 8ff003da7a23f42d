import math
import os
import re
import sys
import tempfile

from kit_file import InputError, finger_limit, read_toml

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
RESISTOR_MODELS = {"rsil", "rppd", "rhigh"}


class SizingError(InputError):
    pass


def text_of(value):
    return format(round(float(value), 9), ".10g")


def positive(section, name, key, integer=False):
    if key not in section:
        raise SizingError(f"sizing section [{name}] has no key '{key}'")
    value = section[key]
    kind = int if integer else (int, float)
    if isinstance(value, bool) or not isinstance(value, kind) or not 0 < value < math.inf:
        raise SizingError(f"[{name}] {key} = {value!r} is not a positive {'integer' if integer else 'number'}")
    return value


def sizes_for(sizing, name, max_finger_um):
    if not isinstance(sizing.get(name), dict):
        raise SizingError(f"sizing file has no section [{name}]")
    section = sizing[name]
    model = section.get("model")

    if model in MOS_MODELS:
        finger = positive(section, name, "w_finger_um")
        length = positive(section, name, "l_um")
        fingers = positive(section, name, "fingers", integer=True)
        if finger > max_finger_um:
            raise SizingError(f"[{name}] w_finger_um = {finger} is wider than the "
                              f"{text_of(max_finger_um)} um finger limit")
        return model, {"w": text_of(finger * fingers) + "u", "l": text_of(length) + "u", "ng": str(fingers)}

    if model in RESISTOR_MODELS:
        width = positive(section, name, "w_um")
        length = positive(section, name, "l_um")
        return model, {"w": text_of(width) + "e-6", "l": text_of(length) + "e-6"}

    known = ", ".join(sorted(MOS_MODELS | RESISTOR_MODELS))
    raise SizingError(f"[{name}] model = {model!r} is not one of {known}")


def block_end(text, start):
    index = start
    while index < len(text):
        if text[index] == "\\":
            index += 2
            continue
        if text[index] == "}":
            return index
        index += 1
    raise SizingError("unterminated { } block in the template")


def attribute_spans(text, start, end):
    spans = {}
    token = re.compile(r"([A-Za-z_][\w.]*)=")
    index = start
    while index < end:
        if text[index].isspace():
            index += 1
            continue
        match = token.match(text, index, end)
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


def apply(sizing, template, note, max_finger_um):
    if not template.startswith("v {"):
        raise SizingError("template does not start with an xschem 'v {' header")

    edits = []
    for match in re.finditer(r"^C \{([^}]*)\} \S+ \S+ \S+ \S+ \{", template, re.M):
        spans = attribute_spans(template, match.end(), block_end(template, match.end()))
        if "sizing" not in spans:
            continue

        def value(key):
            return template[slice(*spans[key])].strip('"') if key in spans else None

        instance = value("name") or f"at offset {match.start()}"
        section = value("sizing")
        model, sizes = sizes_for(sizing, section, max_finger_um)
        if value("model") != model:
            raise SizingError(f"instance {instance} ({match.group(1)}) has model {value('model')}, "
                              f"but [{section}] sizes {model}")
        for key, text in sizes.items():
            if key not in spans:
                raise SizingError(f"instance {instance} (sizing={section}) has no '{key}' attribute to set")
            edits.append((*spans[key], text))

    if not edits:
        raise SizingError("no instance of the template carries a sizing= attribute")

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


def main(argv):
    if len(argv) != 4:
        print("usage: apply_sizing.py SIZING_TOML TEMPLATE_SCH OUTPUT_SCH", file=sys.stderr)
        return 2
    sizing_path, template_path, output_path = argv[1:]

    try:
        max_finger_um = finger_limit()
        sizing = read_toml(sizing_path, "sizing file")
        try:
            with open(template_path, encoding="utf-8") as stream:
                template = stream.read()
        except OSError as error:
            raise SizingError(f"cannot read template: {error}")
        note = f"generated by ip/ldo/apply_sizing.py from {template_path} and {sizing_path}, do not edit"
        text = apply(sizing, template, note.replace("{", "\\{").replace("}", "\\}"), max_finger_um)
    except InputError as error:
        print(f"apply_sizing: error: {error}; nothing written", file=sys.stderr)
        return 1

    # write beside the output and rename, so a failed run leaves no partial file
    folder = os.path.dirname(os.path.abspath(output_path))
    os.makedirs(folder, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=".apply_sizing.", suffix=".sch")
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write(text)
        os.replace(temporary, output_path)
    except BaseException:
        os.unlink(temporary)
        raise
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
