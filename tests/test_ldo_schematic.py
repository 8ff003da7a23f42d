import math
import re
import shutil
from pathlib import Path
from typing import NamedTuple

import numpy as np
import pytest
from conftest import run_kit_deck, tian_deck, tian_post

from thumbrule import ldo, ldo_network, loop

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/netlist/ldo.spice"
CASES = ROOT / "tests/cases"
SIZING = ROOT / "ip/ldo/sizing.toml"
DESIGN = ROOT / "ip/ldo/design.toml"
MODELS = ROOT / "models"

REST = ldo.Condition("tt", 0.0, 0.0, 3.3)
LOADED = ldo.Condition("tt", 1e-3, 0.0, 3.3)

# bars of the rest currents
SHARE = 0.20
FLOOR = 50e-9

# the Tian bench against the double injection at SENSE
TIAN_DEG = 2.0
TIAN_SHARE = 0.10
KIT_TT = [".lib cornerMOShv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ", ".temp 27"]

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?"
CELLS = {"ldo": "xdut", "ldo_pass": "xdut.xpass"}

TRANSISTORS = sorted(set(ldo.DEVICE_NODES) | {name for name in ldo_network.ELEMENTS if name.startswith("M")})

# devices outside their bar, with the figures of the run that found them
MISSES = {}


class OutputError(Exception):
    pass


class Rest(NamedTuple):
    iq: float
    currents: dict
    output: str


# the netlist and its runs

def netlist(path=NETLIST):
    if not path.exists():
        pytest.fail(f"{path} is missing: run make build/netlist/ldo.spice")
    return "\n".join(line for line in path.read_text().splitlines() if line.strip().lower() != ".end") + "\n"


def transistors(text):
    """The vector of each kit transistor's drain current, by instance name without the X."""
    vectors, cell = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            cell = words[1]
        elif len(words) > 5 and words[0].upper().startswith("XM") and words[5].startswith("sg13_hv_"):
            if cell not in CELLS:
                raise OutputError(f"{words[0]} sits in the cell {cell}, which the bench does not place")
            vectors[words[0][1:]] = f"@n.{CELLS[cell]}.{words[0].lower()}.n{words[5]}[ids]"
    return vectors


def deck(case, condition, **values):
    plan, _, _ = ldo.load_plan(SIZING)
    package = {key: f"{value:g}" for key, value in plan.output.items() if key != "cout"}
    return (CASES / case).read_text().format(vdd=f"{condition.vdd:g}", iload=f"{condition.iload:g}",
                                             cload=f"{condition.cload:g}", **package, **values)


def run(folder, text, deck_text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ldo.spice").write_text(text)
    return run_kit_deck(folder, deck_text)


def figure(output, vector):
    found = re.findall(rf"^{re.escape(vector.lower())}\s*=\s*({NUMBER})\s*$", output, re.M)
    if len(found) != 1:
        raise OutputError(f"the run printed {len(found)} figures for {vector}, not one")
    return float(found[0])


def columns(path, names):
    """Complex columns written by wrdata, on the tool's frequency grid (wrdata keeps nine digits)."""
    if not path.exists():
        raise OutputError(f"the run wrote no {path.name}")
    lines = path.read_text().splitlines()
    header = ["frequency"] + [name for name in names for _ in range(2)]
    if not lines or lines[0].split() != header:
        raise OutputError(f"{path.name} does not begin with the header {' '.join(header)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise OutputError(f"{path.name} holds a garbled row: {error}")
    if table.shape != (len(ldo.FREQUENCIES), len(header)) or not np.all(np.isfinite(table)):
        raise OutputError(f"{path.name} holds {table.shape} figures, not {len(ldo.FREQUENCIES)} rows of "
                          f"{len(header)} finite numbers")
    if not np.allclose(table[:, 0], ldo.FREQUENCIES, rtol=1e-6, atol=0):
        raise OutputError(f"{path.name} was swept at other frequencies than the tool's")
    return [table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k in range(len(names))]


def return_ratio(folder):
    va, vb = columns(folder / "voltage.txt", ["v(vout)", "v(sense)"])
    (through,) = columns(folder / "current.txt", ["i(vprobe)"])
    # 1 A goes into VOUT, of which i(vprobe) enters the SENSE side; Middlebrook's double injection then gives T
    # from the voltage and current ratios, with the loading of both sides of the break
    tv = -va / vb
    ti = (1 - through) / through
    return (tv * ti - 1) / (tv + ti + 2)


# comparisons

def off(measured, designed):
    """What is wrong where a measured current lies more than the bar from its designed figure; None where not."""
    share = measured / designed - 1
    if abs(share) > SHARE:
        return f"{measured * 1e6:.4g} uA against {designed * 1e6:.4g} uA designed ({share:+.2%})"
    return None


def device_off(measured, designed):
    if designed is not None and designed >= FLOOR:
        return off(measured, designed)
    if measured >= FLOOR:
        designed = "no current" if designed is None else f"{designed * 1e9:.3g} nA"
        return f"{measured * 1e9:.3g} nA where the tool designs {designed}, over the {FLOOR * 1e9:g} nA floor"
    return None


# fixtures

@pytest.fixture(scope="module")
def tool():
    plan, _, _ = ldo.load_plan(SIZING)
    corner = ldo.load_corners(["tt"], MODELS)["tt"]
    network = ldo.read_design(DESIGN)["network"]
    return plan, corner, network


@pytest.fixture(scope="module")
def rest(tmp_path_factory):
    text = netlist()
    vectors = transistors(text)
    prints = "\n".join(f"print {vector}" for vector in vectors.values())
    output = run(tmp_path_factory.mktemp("rest"), text, deck("ldo_schematic_op.sp", REST, currents=prints))
    currents = {name: abs(figure(output, vector)) for name, vector in vectors.items()}
    return Rest(-figure(output, "i(vdd)"), currents, output)


@pytest.fixture(scope="module")
def sense_loop(tmp_path_factory):
    text = netlist()
    folder = tmp_path_factory.mktemp("sense")
    run(folder, text, deck("ldo_schematic_loop.sp", LOADED))
    return folder, loop.margins(ldo.FREQUENCIES, return_ratio(folder))


# rest currents

def test_iq_at_rest_is_within_the_budget(rest, tool):
    plan, corner, _ = tool
    budget = sum(ldo.quiescent(plan, corner).values())
    problem = off(rest.iq, budget)
    assert problem is None, f"iq at tt, 3.3 V, no load: {problem}"


def test_every_transistor_of_the_netlist_is_a_case(rest):
    assert sorted(rest.currents) == TRANSISTORS, (
        f"netlist only: {sorted(set(rest.currents) - set(TRANSISTORS))}, "
        f"cases only: {sorted(set(TRANSISTORS) - set(rest.currents))}")


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=f"{name} {MISSES[name]}")) if name in MISSES
    else name for name in TRANSISTORS])
def test_transistor_carries_its_designed_current(name, rest, tool):
    plan, corner, network = tool
    if name not in rest.currents:
        pytest.fail(f"{name} is not in {NETLIST.name}")
    designed = ldo_network.currents(plan, corner, REST.iload, network).get(name)
    problem = device_off(rest.currents[name], designed)
    assert problem is None, f"{name} carries {problem}"


@pytest.mark.parametrize("ratio, outside", [(1.2001, True), (0.7999, True), (1.1999, False), (0.8001, False)])
def test_the_iq_bar_lies_at_twenty_percent(ratio, outside):
    budget = 16.26e-6
    assert (off(budget * ratio, budget) is not None) == outside


def test_the_floor_lies_at_fifty_nanoamps():
    assert device_off(49e-9, None) is None
    assert device_off(51e-9, None)
    assert device_off(49e-9, 10e-9) is None
    assert device_off(51e-9, 10e-9)
    assert device_off(41e-9, 50e-9) is None
    assert device_off(39e-9, 50e-9)


# loop sign

def sign_change(before, after, step):
    """VOUT's change over the FBA step; negative where the loop's DC sign is right."""
    change = (after - before) / step
    if not -3.0 < change < -1.0:
        return f"VOUT moves by {change:+.3f} times the step on FBA, where the divider gives -2"
    return None


def test_a_step_on_fba_moves_vout_down(tmp_path):
    step = 1e-3
    output = run(tmp_path, netlist(), deck("ldo_schematic_sign.sp", REST, step=f"{step:g}"))
    problem = sign_change(figure(output, "before"), figure(output, "after"), step)
    assert problem is None, f"at tt, 3.3 V, no load: {problem}"


@pytest.mark.parametrize("change, right", [(-2.0, True), (-1.01, True), (-0.99, False), (2.0, False),
                                           (-2.99, True), (-3.01, False)])
def test_the_sign_bar(change, right):
    assert (sign_change(1.2, 1.2 + change * 1e-3, 1e-3) is None) == right


# pull-up cap

def clamped(text, volts):
    """The netlist with X held at a voltage by a source inside the cell, whose current is the pull-up's, and the
    hold-off latch held clear (with A at its low rail both of its states, and a third between them, are
    operating points)."""
    header = re.search(r"^\.subckt ldo .*$", text, re.M)
    if header is None:
        raise OutputError("the netlist has no .subckt ldo")
    sources = f"\nVclamp X XHELD 0\nVheld XHELD VSS {volts:g}\nVclear Q VSS 0"
    return text[:header.end()] + sources + text[header.end():]


def test_pull_up_cap_is_the_designed_one(tmp_path):
    _, _, settings = ldo.load_plan(SIZING)
    output = run(tmp_path, clamped(netlist(), 2.0), deck("ldo_schematic_cap.sp", REST, x="2"))
    problem = off(figure(output, "cap"), settings["pullup_max"])
    assert problem is None, f"pull-up cap at tt, 3.3 V, X at 2 V: {problem}"


def test_a_netlist_without_the_cell_cannot_be_clamped():
    with pytest.raises(OutputError, match="no .subckt ldo"):
        clamped(".subckt ldo_pass VDD SNS G VOUT REP VSS\n.ends\n", 2.0)


# loop at SENSE

def test_loop_at_sense_is_stable_and_compared_with_the_tool(sense_loop, tool):
    plan, corner, _ = tool
    figures = ldo.evaluate(plan, corner, LOADED)
    assert figures.failure is None, figures.failure
    predicted, (_, measured) = figures.margins["SENSE"], sense_loop
    for source, margins in (("tool", predicted), ("transistor netlist", measured)):
        assert math.isfinite(margins.pm_deg) and margins.ugf_hz > 0, f"the {source} gives no margin at SENSE"
        assert margins.pm_deg > 0, f"the {source} loop at SENSE has {margins.pm_deg:.1f} deg of phase margin"

    crossings = ", ".join(f"{frequency:.4g} Hz at {margin:.1f} deg" for frequency, margin in measured.crossings)
    print(f"\nSENSE at {LOADED.label()}, VDD {LOADED.vdd:g} V: phase margin tool {predicted.pm_deg:.1f} deg, "
          f"transistor netlist {measured.pm_deg:.1f} deg, difference {predicted.pm_deg - measured.pm_deg:+.1f} deg; "
          f"unity-gain frequency tool {predicted.ugf_hz:.4g} Hz, transistor netlist {measured.ugf_hz:.4g} Hz, "
          f"ratio tool/netlist {predicted.ugf_hz / measured.ugf_hz:.3f}; crossings of the netlist: {crossings}")


def test_tian_bench_at_sense_agrees_with_the_double_injection(sense_loop, tmp_path):
    parameters = {"vdd": LOADED.vdd, "iload": LOADED.iload, "cload": LOADED.cload}
    output = run_kit_deck(tmp_path, tian_deck(parameters, KIT_TT))
    pm, ugf = tian_post().probed(output)["sense"]
    _, measured = sense_loop
    print(f"\nSENSE at {LOADED.label()}, VDD {LOADED.vdd:g} V: Tian bench {pm:.2f} deg at {ugf:.4g} Hz, "
          f"double injection {measured.pm_deg:.2f} deg at {measured.ugf_hz:.4g} Hz")
    assert abs(pm - measured.pm_deg) < TIAN_DEG
    assert abs(ugf / measured.ugf_hz - 1) < TIAN_SHARE


def write_columns(path, names, values):
    rows = [" ".join(["frequency"] + [name for name in names for _ in range(2)])]
    for index, frequency in enumerate(ldo.FREQUENCIES):
        words = [frequency] + [part for value in values for part in (value[index].real, value[index].imag)]
        rows.append(" ".join(f"{word:.9e}" for word in words))
    path.write_text("\n".join(rows) + "\n")


def test_the_double_injection_gives_a_known_loop(tmp_path):
    # an amplifier of gain -A from SENSE drives VOUT through 1 kohm, SENSE is loaded by 3 kohm
    gain = 1e3 / (1 + 1j * ldo.FREQUENCIES / 1e4)
    output, load = 1e3, 3e3
    vb = -1 / (1 + gain + output / load)
    write_columns(tmp_path / "voltage.txt", ["v(vout)", "v(sense)"], [1 + vb, vb])
    through = 1 / ((1 + gain) / output + 1 / load) / load
    write_columns(tmp_path / "current.txt", ["i(vprobe)"], [through])
    expected = gain * load / (load + output)
    assert np.allclose(return_ratio(tmp_path), expected, rtol=1e-6)


# runs that cannot be read

def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="is missing"):
        netlist(tmp_path / "ldo.spice")


def test_a_run_that_stops_fails(tmp_path):
    # no ldo.spice beside the deck, so ngspice stops at the include
    with pytest.raises(AssertionError, match="include"):
        run_kit_deck(tmp_path, deck("ldo_schematic_op.sp", REST, currents="print i(vdd)"))


def test_a_run_without_a_figure_fails(rest):
    vector = "@n.xdut.xpass.xmpass.nsg13_hv_nmos[ids]"
    assert figure(rest.output, vector) > 0
    with pytest.raises(OutputError, match="0 figures"):
        figure(rest.output.replace(f"{vector} =", f"{vector} :"), vector)
    with pytest.raises(OutputError, match="0 figures"):
        figure(re.sub(r"(?m)^i\(vdd\) = .*$", "i(vdd) = nan", rest.output), "i(vdd)")


def test_a_loop_run_without_its_table_fails(sense_loop, tmp_path):
    folder, _ = sense_loop
    for name in ("voltage.txt", "current.txt"):
        shutil.copy(folder / name, tmp_path / name)
    return_ratio(tmp_path)

    lines = (folder / "current.txt").read_text().splitlines()
    (tmp_path / "current.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(OutputError, match="not 241 rows"):
        return_ratio(tmp_path)
    (tmp_path / "current.txt").write_text("\n".join(lines[:50] + [lines[50].replace("e", "x", 1)] + lines[51:]))
    with pytest.raises(OutputError, match="garbled"):
        return_ratio(tmp_path)
    (tmp_path / "current.txt").unlink()
    with pytest.raises(OutputError, match="wrote no current.txt"):
        return_ratio(tmp_path)
