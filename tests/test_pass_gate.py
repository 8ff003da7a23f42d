import re
import tomllib
from pathlib import Path

import pytest
from conftest import run_kit_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "build/benches/tb_pass_vg.spice"

# bare device at tt: the sense resistor takes 72 mV of VDS at 5 mA, worth about 1.5 mV of gate
# voltage, so the bench on the cell netlist must agree with it within a few millivolts
TOLERANCE_V = 0.010

FIGURE = re.compile(r"^vg_5ma\s*=\s*(\S+)", re.M)


def run_deck(folder, text):
    output = run_kit_deck(folder, text)
    found = FIGURE.findall(output)
    assert len(found) == 1, output
    return float(found[0])


def bench_at_tt():
    if not BENCH.exists():
        pytest.fail(f"{BENCH.relative_to(ROOT)} is missing: run make first")
    lines = BENCH.read_text().splitlines()
    models = [".param vdd=3.3", ".lib cornerMOShv.lib mos_tt", ".lib cornerRES.lib res_typ"]
    return "\n".join(lines[:1] + models + lines[1:]) + "\n"


def bare_device():
    with open(ROOT / "ip/ldo/sizing.toml", "rb") as stream:
        device = tomllib.load(stream)["pass"]
    text = (ROOT / "tests/cases/pass_bare.sp").read_text()
    return text.format(w=f"{device['w_finger_um'] * device['fingers']:.6g}", l=f"{device['l_um']:g}",
                       fingers=device["fingers"])


def test_bench_agrees_with_the_bare_device(tmp_path):
    bare = run_deck(tmp_path / "bare", bare_device())
    bench = run_deck(tmp_path / "bench", bench_at_tt())
    assert 1.9 < bare < 2.5
    assert abs(bench - bare) < TOLERANCE_V


def test_a_bench_without_its_measure_gives_no_figure(tmp_path):
    text = bench_at_tt()
    assert text.count("\nmeas dc vg_5ma") == 1
    output = run_kit_deck(tmp_path / "bench", text.replace("\nmeas dc vg_5ma", "\n* meas dc vg_5ma"))
    assert "No. of Data Rows" in output, output
    assert not FIGURE.search(output), output


# the pass gate voltages that the design procedure takes as operating points

GATE_TOLERANCE_V = 0.005
PROCESS = {"tt": ("tt", 27), "ss_cold": ("ss", -40), "ff_hot": ("ff", 125)}


def gate_figure(output, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", output, re.M)
    assert len(found) == 1, output
    return float(found[0])


@pytest.mark.parametrize("corner_name", sorted(PROCESS))
def test_design_pass_gate_agrees_with_the_sized_device(tmp_path, corner_name):
    from thumbrule import ldo

    design = ldo.read_design(ROOT / "ip/ldo/design.toml")
    plan, supplies, _ = ldo.load_plan(ROOT / "ip/ldo/sizing.toml")
    corner = ldo.load_corners([corner_name], ROOT / "models")[corner_name]
    device = plan.devices["pass"]
    rest = plan.currents(corner, 0.0)["Mpass"]
    process, temp = PROCESS[corner_name]
    text = (ROOT / "tests/cases/ldo_pass_gate.sp").read_text().format(
        process=process, temp=temp, vdd=supplies[corner_name], vout=plan.vout, w=f"{device['w_um']:.6g}",
        l=f"{device['l_um']:g}", fingers=device["fingers"], rest=f"{rest:.6e}",
        full=f"{rest + plan.operating['full_load']:.6e}")
    output = run_kit_deck(tmp_path, text)
    stated = design["operating"]["pass_gate"][corner_name]
    assert abs(gate_figure(output, "vg_rest") - stated[0]) < GATE_TOLERANCE_V
    assert abs(gate_figure(output, "vg_full") - stated[1]) < GATE_TOLERANCE_V


def test_gate_figure_refuses_a_missing_measure():
    with pytest.raises(AssertionError):
        gate_figure("vg_full = 2.3\n", "vg_rest")


# the replica's current share that the design procedure takes as an operating point

SHARE_TOLERANCE = 0.01
CASES = {"tt": ("tt", "typ", 27), "ss_cold": ("ss", "wcs", -40), "ff_hot": ("ff", "bcs", 125)}


@pytest.mark.parametrize("corner_name", sorted(CASES))
def test_design_replica_share_agrees_with_the_cell(tmp_path, corner_name):
    import shutil

    from thumbrule import ldo

    cell = ROOT / "build/netlist/ldo_pass.spice"
    if not cell.exists():
        pytest.fail(f"{cell.relative_to(ROOT)} is missing: run make first")
    design = ldo.read_design(ROOT / "ip/ldo/design.toml")
    plan, supplies, _ = ldo.load_plan(ROOT / "ip/ldo/sizing.toml")
    corner = ldo.load_corners([corner_name], ROOT / "models")[corner_name]
    rest = plan.rest(corner)
    process, res, temp = CASES[corner_name]
    vdd = supplies[corner_name]
    text = (ROOT / "tests/cases/ldo_pass_replica.sp").read_text().format(
        process=process, res=res, temp=temp, vdd=vdd, vout=plan.vout, rep=vdd - plan.operating["vsg_bias"],
        ratio=plan.tracking["replica_ratio"], rest=f"{rest:.6e}", full=f"{rest + plan.operating['full_load']:.6e}")
    tmp_path.mkdir(parents=True, exist_ok=True)
    shutil.copy(cell, tmp_path / "ldo_pass.spice")
    output = run_kit_deck(tmp_path, text)
    stated = design["operating"]["replica_share"][corner_name]
    assert abs(gate_figure(output, "share_rest") - stated[0]) < SHARE_TOLERANCE
    assert abs(gate_figure(output, "share_full") - stated[1]) < SHARE_TOLERANCE
