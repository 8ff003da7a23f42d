import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tomllib
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest
from conftest import BAD_KIT_FILES, BAD_MIM_LIMITS, kit_folder

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "ip/ldo/layout"
CASES = ROOT / "tests/cases"
KIT = kit_folder()

PSD, NSD, EXTBLOCK = (14, 0), (7, 0), (111, 0)


def script(name, *arguments, cwd=None, env=None, folder=LAYOUT):
    return subprocess.run([sys.executable, str(folder / name), *map(str, arguments)],
                          capture_output=True, text=True, cwd=cwd, env=env)


def resistor_gds(path, cells, top_cells=1):
    layout = db.Layout()
    layout.dbu = 0.001
    tops = [layout.create_cell(f"top{index}") for index in range(top_cells)]
    for name, with_psd in cells:
        cell = layout.create_cell(name)
        if with_psd:
            cell.shapes(layout.layer(*PSD)).insert(db.Box(0, 0, 1000, 4000))
        tops[0].insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    layout.write(str(path))


def area(path, cell_name, layer):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    return db.Region(cell.shapes(layout.layer(*layer))).area()


def refused(result, message):
    assert result.returncode == 1, result.stdout + result.stderr
    assert message in result.stderr and "nothing written" in result.stderr, result.stderr
    assert "Traceback" not in result.stderr, result.stderr


# added layers

def test_rhigh_gets_nsd_and_extblock_and_rppd_extblock_only(tmp_path):
    resistor_gds(tmp_path / "in.gds", [("rhigh_AB12CD", True), ("rppd_EF34GH", True), ("rsil_IJ56KL", True)])
    result = script("add_layers.py", tmp_path / "in.gds", tmp_path / "out.gds")
    assert result.returncode == 0, result.stderr
    out = tmp_path / "out.gds"
    assert area(out, "rhigh_AB12CD", EXTBLOCK) == area(out, "rhigh_AB12CD", PSD) > 0
    assert area(out, "rhigh_AB12CD", NSD) == area(out, "rhigh_AB12CD", PSD)
    assert area(out, "rppd_EF34GH", EXTBLOCK) == area(out, "rppd_EF34GH", PSD)
    assert area(out, "rppd_EF34GH", NSD) == 0
    assert area(out, "rsil_IJ56KL", EXTBLOCK) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == ["in.gds", "out.gds"]


@pytest.mark.parametrize("case, message", [
    ("no_psd", "rhigh_AB12CD has no pSD to cover"),
    ("two_tops", "expected one top cell, found 2"),
    ("missing", "cannot read"),
    ("garbled", "cannot read"),
])
def test_add_layers_refuses_and_writes_nothing(tmp_path, case, message):
    source = tmp_path / "in.gds"
    if case == "no_psd":
        resistor_gds(source, [("rhigh_AB12CD", False)])
    elif case == "two_tops":
        resistor_gds(source, [("rppd_EF34GH", True)], top_cells=2)
    elif case == "garbled":
        source.write_bytes(b"not a stream file\n" * 8)
    before = sorted(tmp_path.rglob("*"))
    refused(script("add_layers.py", source, tmp_path / "out.gds"), message)
    assert sorted(tmp_path.rglob("*")) == before


def test_add_layers_without_klayout_says_so(tmp_path):
    # an empty klayout package ahead of the installed one hides klayout.db
    (tmp_path / "stub/klayout").mkdir(parents=True)
    (tmp_path / "stub/klayout/__init__.py").write_text("")
    resistor_gds(tmp_path / "in.gds", [("rppd_EF34GH", True)])
    environment = dict(os.environ, PYTHONPATH=str(tmp_path / "stub"))
    result = script("add_layers.py", tmp_path / "in.gds", tmp_path / "out.gds", env=environment)
    refused(result, "the klayout Python module is not installed")
    assert not (tmp_path / "out.gds").exists()


# sizing for the layout script

def test_sizing_reaches_the_layout_script(tmp_path):
    result = script("sizing_tcl.py", ROOT / "ip/ldo/sizing.toml", tmp_path / "sizing.tcl")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "sizing.tcl").read_text()
    with open(ROOT / "ip/ldo/sizing.toml", "rb") as stream:
        device = tomllib.load(stream)["pass"]
    pairs = " ".join(f"{key} {device[key]}" for key in ("model", "w_finger_um", "l_um", "fingers"))
    assert f"dict set sizing pass [dict create {pairs}]" in text
    assert "\nset max_finger_um 10\n" in text
    assert "\nset max_mim_um 30\n" in text


@pytest.mark.parametrize("content, message", [
    ('[pass]\nmodel = "two words"\n', "can't be passed to the layout script"),
    ("[pass\nw = 1\n", "is not valid TOML"),
    (None, "cannot read sizing file"),
])
def test_sizing_tcl_refuses_and_writes_nothing(tmp_path, content, message):
    source = tmp_path / "sizing.toml"
    if content is not None:
        source.write_text(content)
    refused(script("sizing_tcl.py", source, tmp_path / "sizing.tcl"), message)
    assert not (tmp_path / "sizing.tcl").exists()


def kit_tree(folder, kit_text):
    # the script finds the kit file beside its own copy, as in the repository
    (folder / "ip/ldo/layout").mkdir(parents=True)
    shutil.copy(LAYOUT / "sizing_tcl.py", folder / "ip/ldo/layout/sizing_tcl.py")
    shutil.copy(LAYOUT.parent / "kit_file.py", folder / "ip/ldo/kit_file.py")
    if kit_text is not None:
        (folder / "thumbrule").mkdir()
        (folder / "thumbrule/kit.toml").write_text(kit_text)
    return folder / "ip/ldo/layout"


def kit_text(value):
    text = (ROOT / "thumbrule/kit.toml").read_text()
    assert text.count("max_finger_um = 10.0") == 1
    return text.replace("max_finger_um = 10.0", value)


def test_sizing_tcl_takes_the_limit_from_the_kit_file(tmp_path):
    folder = kit_tree(tmp_path / "tree", kit_text("max_finger_um = 5.5"))
    result = script("sizing_tcl.py", ROOT / "ip/ldo/sizing.toml", tmp_path / "sizing.tcl", folder=folder)
    assert result.returncode == 0, result.stderr
    assert "\nset max_finger_um 5.5\n" in (tmp_path / "sizing.tcl").read_text()


@pytest.mark.parametrize("kit, message", BAD_KIT_FILES)
def test_sizing_tcl_refuses_a_bad_kit_file(tmp_path, kit, message):
    text = kit if kit is None or kit.startswith("[") else kit_text(kit)
    folder = kit_tree(tmp_path / "tree", text)
    result = script("sizing_tcl.py", ROOT / "ip/ldo/sizing.toml", tmp_path / "sizing.tcl", folder=folder)
    refused(result, message)
    assert not (tmp_path / "sizing.tcl").exists()


def kit_file():
    spec = importlib.util.spec_from_file_location("kit_file", LAYOUT.parent / "kit_file.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_kit_file_gives_the_mim_unit_limit():
    assert kit_file().mim_limit() == 30.0


@pytest.mark.parametrize("limit, message", BAD_MIM_LIMITS)
def test_kit_file_refuses_a_bad_mim_unit_limit(tmp_path, limit, message):
    text = (ROOT / "thumbrule/kit.toml").read_text()
    assert text.count("max_mim_um = 30.0") == 1
    (tmp_path / "kit.toml").write_text(text.replace("max_mim_um = 30.0", limit))
    module = kit_file()
    with pytest.raises(module.InputError, match=re.escape(message)):
        module.mim_limit(tmp_path / "kit.toml")


@pytest.mark.parametrize("limit, message", BAD_MIM_LIMITS)
def test_sizing_tcl_refuses_a_bad_mim_unit_limit(tmp_path, limit, message):
    text = (ROOT / "thumbrule/kit.toml").read_text()
    folder = kit_tree(tmp_path / "tree", text.replace("max_mim_um = 30.0", limit))
    result = script("sizing_tcl.py", ROOT / "ip/ldo/sizing.toml", tmp_path / "sizing.tcl", folder=folder)
    refused(result, message)
    assert not (tmp_path / "sizing.tcl").exists()


# the MIM unit sides that caps.tcl takes, run in tclsh without Magic

def unit_sizes(tmp_path, w_um, l_um=20, limit="set max_mim_um 30"):
    script_text = "\n".join([
        f"source {LAYOUT / 'layout.tcl'}",
        f"source {LAYOUT / 'caps.tcl'}",
        limit,
        f"dict set sizing cint [dict create units 2 w_um {w_um} l_um {l_um}]",
        "puts [unit_sizes cint]",
    ])
    (tmp_path / "unit.tcl").write_text(script_text + "\n")
    return subprocess.run(["tclsh", str(tmp_path / "unit.tcl")], capture_output=True, text=True)


@pytest.mark.parametrize("w_um", ["30", "30.0", "2", "2.0"])
def test_mim_unit_at_either_end_is_taken(tmp_path, w_um):
    result = unit_sizes(tmp_path, w_um)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["2", w_um, "20"]


@pytest.mark.parametrize("w_um, l_um, limit, message", [
    ("30.01", 20, "set max_mim_um 30", "[cint] w_um = 30.01 is outside the 2 to 30 um"),
    (20, "30.01", "set max_mim_um 30", "[cint] l_um = 30.01 is outside the 2 to 30 um"),
    ("1.99", 20, "set max_mim_um 30", "[cint] w_um = 1.99 is outside the 2 to 30 um"),
    ("nan", 20, "set max_mim_um 30", "[cint] w_um = nan is outside"),
    ("thirty", 20, "set max_mim_um 30", "[cint] w_um = thirty is outside"),
    ("25.01", 20, "set max_mim_um 25", "[cint] w_um = 25.01 is outside the 2 to 25 um"),
    (20, 20, "", "sizing.tcl gives no max_mim_um"),
])
def test_mim_unit_past_either_end_or_without_a_limit_is_refused(tmp_path, w_um, l_um, limit, message):
    result = unit_sizes(tmp_path, w_um, l_um, limit)
    assert result.returncode != 0
    assert message in result.stderr, result.stderr


# magic

def magic(folder, tcl):
    rcfile = KIT / "libs.tech/magic/ihp-sg13g2.magicrc"
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(tcl)],
                            cwd=folder, env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return result.stdout + result.stderr


def magic_layout(folder, sizing, limit=None):
    folder.mkdir()
    shutil.copy(sizing, folder / "sizing.toml")
    result = script("sizing_tcl.py", folder / "sizing.toml", folder / "sizing.tcl")
    assert result.returncode == 0, result.stderr
    if limit is not None:
        text = (folder / "sizing.tcl").read_text()
        assert text.count("\nset max_finger_um 10\n") == 1
        (folder / "sizing.tcl").write_text(text.replace("\nset max_finger_um 10\n", limit))
    log = magic(folder, LAYOUT / "ldo_pass.tcl")
    return (folder / "ldo_pass.gds").exists(), log


@pytest.mark.parametrize("at_limit, past_limit, message", [
    ("sizing_finger_10.toml", "sizing_finger_10.01.toml",
     "[pass] w_finger_um = 10.01 is wider than the 10 um finger limit"),
    ("layout_replica_10.toml", "layout_replica_10.01.toml",
     "[replica] w_finger_um = 10.01 is wider than the 10 um finger limit"),
])
def test_layout_takes_a_10_um_finger_and_refuses_10_01(tmp_path, at_limit, past_limit, message):
    written, log = magic_layout(tmp_path / "at_limit", CASES / at_limit)
    assert written, log
    written, log = magic_layout(tmp_path / "past_limit", CASES / past_limit)
    assert not written
    assert message in log, log


@pytest.mark.parametrize("sizing, limit, message", [
    ("sizing_finger_nan.toml", None, "[pass] w_finger_um = nan is not a positive number"),
    ("sizing_finger_10.toml", "\nset max_finger_um 9.99\n",
     "[pass] w_finger_um = 10 is wider than the 9.99 um finger limit"),
    ("sizing_finger_10.toml", "\n", "sizing.tcl gives no max_finger_um"),
])
def test_layout_refuses_a_bad_finger_or_limit(tmp_path, sizing, limit, message):
    written, log = magic_layout(tmp_path / "layout", CASES / sizing, limit)
    assert not written
    assert message in log, log


def micrometres(text):
    assert text.endswith("u"), text
    return round(float(text[:-1]), 6)


def extracted(folder):
    log = magic(folder, CASES / "layout_extract.tcl")
    netlist = folder / "ldo_pass_extracted.spice"
    assert netlist.exists(), log
    lines = []
    for line in netlist.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    devices = Counter()
    for line in lines:
        words = line.split()
        assert words[0].startswith("X"), line
        nets = [word for word in words[1:] if "=" not in word]
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        model = nets.pop()
        size = micrometres(values["w"]), micrometres(values["l"])
        if model == "sg13_hv_nmos":
            drain, gate, source, bulk = nets
            devices[model, frozenset((drain, source)), gate, bulk, size] += 1
        elif model == "rsil":
            first, second, body = nets
            devices[model, frozenset((first, second)), body, size] += 1
        else:
            pytest.fail(f"unexpected device in the extracted netlist: {line}")
    return devices


@pytest.mark.parametrize("sizing", [ROOT / "ip/ldo/sizing.toml", CASES / "layout_sense_30.toml"])
def test_sense_resistor_meets_the_drain_strap(tmp_path, sizing):
    written, log = magic_layout(tmp_path / "layout", sizing)
    assert written, log
    sections = tomllib.loads(sizing.read_text())
    pass_device, replica, sense = sections["pass"], sections["replica"], sections["sense"]
    expected = Counter({
        ("sg13_hv_nmos", frozenset(("SNS", "VOUT")), "G", "VSS", (pass_device["w_finger_um"], pass_device["l_um"])):
            pass_device["fingers"],
        ("sg13_hv_nmos", frozenset(("REP", "VOUT")), "G", "VSS", (replica["w_finger_um"], replica["l_um"])):
            replica["fingers"],
        ("rsil", frozenset(("VDD", "SNS")), "VSS", (sense["w_um"], sense["l_um"])): 1,
    })
    assert extracted(tmp_path / "layout") == expected
