import os
import shutil
import subprocess
from pathlib import Path

import pytest

# kit files that the schematic and layout steps must refuse, with the message of each
BAD_KIT_FILES = [
    (None, "cannot read kit file"),
    ("[ihp-sg13g2\nmax_finger_um = 10.0\n", "is not valid TOML"),
    ("[nokit]\nmax_finger_um = 10.0\n", "has no [ihp-sg13g2] max_finger_um"),
    ("max_finger_um = 0.0", "is not a positive number"),
    ('max_finger_um = "10"', "is not a positive number"),
    ("max_finger_um = nan", "is not a positive number"),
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
