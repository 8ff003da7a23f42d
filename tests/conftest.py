import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TIAN_BENCH = ROOT / "build/benches/tb_ldo_tian.spice"
TIAN_POST = ROOT / "benches/tian_post.py"

# kit files that the schematic and layout steps must refuse, with the message of each
BAD_KIT_FILES = [
    (None, "cannot read kit file"),
    ("[ihp-sg13g2\nmax_finger_um = 10.0\n", "is not valid TOML"),
    ("[nokit]\nmax_finger_um = 10.0\n", "has no [ihp-sg13g2] max_finger_um"),
    ("max_finger_um = 0.0", "is not a positive number"),
    ('max_finger_um = "10"', "is not a positive number"),
    ("max_finger_um = nan", "is not a positive number"),
]

# lines that take the place of max_mim_um = 30.0 in the kit file, and the message of each
BAD_MIM_LIMITS = [
    ("", "has no [ihp-sg13g2] max_mim_um"),
    ("max_mim_um = 0.0", "max_mim_um = 0.0 is not a positive number"),
    ('max_mim_um = "30"', "max_mim_um = '30' is not a positive number"),
    ("max_mim_um = -30.0", "max_mim_um = -30.0 is not a positive number"),
]


def kit_folder():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"


def run_kit_deck(folder, text):
    kit = kit_folder()
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parent))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def tian_deck(parameters, lines, cells=None):
    """The netlisted Tian bench with its parameters set and lines (models, a temperature) after its title. Where
    cells is given, it takes the place of the bench's ldo and ldo_pass."""
    return bench_deck(TIAN_BENCH.stem, {name: f"{value:g}" for name, value in parameters.items()}, lines, cells)


def tian_post():
    """benches/tian_post.py as a module, for its readers of the bench's log."""
    spec = importlib.util.spec_from_file_location("tian_post", TIAN_POST)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bench_deck(name, parameters, lines, cells=None):
    """A netlisted bench of build/benches with its first .param line (iload= or cload=) replaced by parameters and
    lines (models, a temperature, .param vdd) after its title. Where cells is given, it takes the place of ldo and
    ldo_pass."""
    path = ROOT / f"build/benches/{name}.spice"
    if not path.exists():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run make {path.relative_to(ROOT)}")
    text = path.read_text()
    values = " ".join(f"{key}={value}" for key, value in parameters.items())
    text, count = re.subn(r"(?m)^\.param (?:iload|cload)=.*$", f".param {values}", text)
    if count != 1:
        pytest.fail(f"{path.name} holds {count} lines '.param iload=...' or '.param cload=...', not one")
    if cells is not None:
        text, count = re.subn(r"(?ms)^\.subckt (?:ldo|ldo_pass) .*?^\.ends\n", "", text)
        if count != 2:
            pytest.fail(f"{path.name} holds {count} of the subcircuits ldo and ldo_pass, not both")
        lines = [*lines, cells]
    title, body = text.split("\n", 1)
    return "\n".join([title, *lines, body])
