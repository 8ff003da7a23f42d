import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "ip/ldo/layout/reduce_netlist.py"
CASE = ROOT / "tests/cases/magic_flat.spice"

spec = importlib.util.spec_from_file_location("reduce_netlist", SCRIPT)
REDUCE = importlib.util.module_from_spec(spec)
spec.loader.exec_module(REDUCE)


def run(source, tmp_path):
    out = tmp_path / "ldo.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(out)], capture_output=True, text=True)
    return result, out


def elements(path):
    return [line.split() for line in path.read_text().splitlines() if line and not line.startswith(("*", "."))]


def test_units_become_one_instance_with_their_count(tmp_path):
    result, out = run(CASE, tmp_path)
    assert result.returncode == 0, result.stderr
    caps = {(words[1], words[2]): words[-1] for words in elements(out) if words[3] == "cap_cmim"}
    assert caps == {("VOUT", "VSS"): "m=2", ("SENSE", "CP"): "m=3"}


def test_subckt_has_the_schematic_port_order(tmp_path):
    _, out = run(CASE, tmp_path)
    assert ".subckt ldo VDD VSS VREF IBIAS VOUT SENSE FB FBA" in out.read_text().splitlines()


def test_part_labels_keep_their_names_unless_two_nets_share_one(tmp_path):
    _, out = run(CASE, tmp_path)
    nodes = {node for words in elements(out) for node in REDUCE.nodes_of(words)}
    assert {"QB", "Q", "AIDB"} <= nodes
    # FBH is labelled in two parts that the flat netlist keeps apart, so neither is renamed
    assert {"ldo_aid_0/FBH", "ldo_core_0/FBH"} <= nodes and "FBH" not in nodes
    assert "ldo_core_0/m1_10_20#" in nodes


def test_continuation_lines_are_joined(tmp_path):
    _, out = run(CASE, tmp_path)
    line = next(words for words in elements(out) if words[0] == "X6")
    assert line[-1] == "M=3" and "as=0.34p" in line


def test_missing_port_fails(tmp_path):
    source = tmp_path / "flat.spice"
    source.write_text(CASE.read_text().replace("FBA", "FBX"))
    result, _ = run(source, tmp_path)
    assert result.returncode == 1 and "FBA" in result.stderr


def test_missing_file_fails(tmp_path):
    result, out = run(tmp_path / "none.spice", tmp_path)
    assert result.returncode == 1 and not out.exists()


def test_empty_or_garbled_input_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert run(empty, tmp_path)[0].returncode == 1
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CASE.read_text() + "Q1 a b c npn\n")
    result, _ = run(garbled, tmp_path)
    assert result.returncode == 1 and "Q1" in result.stderr


def test_a_unit_with_its_own_multiplier_fails(tmp_path):
    source = tmp_path / "flat.spice"
    source.write_text(CASE.read_text().replace("X1 VOUT VSS cap_cmim l=29.94u w=29.94u",
                                               "X1 VOUT VSS cap_cmim l=29.94u w=29.94u m=2"))
    result, _ = run(source, tmp_path)
    assert result.returncode == 1 and "multiplier" in result.stderr


@pytest.mark.parametrize("arguments", [[], ["one"]])
def test_usage(arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)
    assert result.returncode == 2


def test_capacitance_of_a_resistor_body_is_left_out(tmp_path):
    result, out = run(CASE, tmp_path)
    text = out.read_text()
    assert "Rs/a_n494_n100#" not in text and "1 capacitors of resistor bodies" in result.stdout
    assert any(words[0] == "C0" for words in elements(out))
