import math
import os
import tomllib

KIT = "ihp-sg13g2"
KIT_FILE = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "thumbrule", "kit.toml"))


class InputError(Exception):
    pass


def read_toml(path, what):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise InputError(f"cannot read {what}: {error}")
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path} is not valid TOML: {error}")


def kit_limit(key, path=KIT_FILE):
    section = read_toml(path, "kit file").get(KIT)
    if not isinstance(section, dict) or key not in section:
        raise InputError(f"{path} has no [{KIT}] {key}")
    value = section[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
        raise InputError(f"{path}: [{KIT}] {key} = {value!r} is not a positive number")
    return value


def finger_limit(path=KIT_FILE):
    return kit_limit("max_finger_um", path)


def mim_limit(path=KIT_FILE):
    return kit_limit("max_mim_um", path)
