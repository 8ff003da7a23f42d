import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np
import pytest
from conftest import run_kit_deck

from thumbrule import ekv, ldo, loop, mna

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "ip/ldo/sizing.toml"
MODELS = ROOT / "models"
CONDITION = ldo.Condition("tt", 1e-3, 0.0, 3.3)
BREAKS = {"sense": "Wsense", "fba": "Wfba"}

# the ngspice sweep and the same points for the tool
PER_DECADE = 30
FREQUENCIES = np.logspace(1, 9, 8 * PER_DECADE + 1)
SWEEP = f"ac dec {PER_DECADE} 10 1g"

# bars of the return ratio
MARGIN_DEG = 1.0
UGF_SHARE = 0.02
RATIO_SHARE = 0.02
RATIO_DEG = 1.0
# grid points checked either side of the crossover, five points apart (a factor of 1.47)
CHECK_OFFSETS = (-10, -5, 0, 5, 10)

# bars of the pass device's Cgd
CGD_SHARE = 0.10
CGD_FREQUENCY = 1e5
# the gate voltage found by the dc sweep must give the target current to within this share
CURRENT_SHARE = 0.01

NUMBER = r"[-+]?\d\.\d+e[-+]\d+"


class OutputError(Exception):
    pass


class Loop(NamedTuple):
    pm_deg: float
    ugf_hz: float
    ratio: np.ndarray


# comparison

def disagreements(tool, spice):
    """Each figure of the ngspice loop that lies past its bar from the tool's; empty where they agree."""
    found = []
    if abs(spice.pm_deg - tool.pm_deg) > MARGIN_DEG:
        found.append(f"phase margin {spice.pm_deg:.2f} deg against {tool.pm_deg:.2f} deg")
    if abs(spice.ugf_hz / tool.ugf_hz - 1) > UGF_SHARE:
        found.append(f"unity-gain frequency {spice.ugf_hz:.5g} Hz against {tool.ugf_hz:.5g} Hz")
    quotient = np.asarray(spice.ratio) / np.asarray(tool.ratio)
    magnitude = np.max(np.abs(np.abs(quotient) - 1))
    phase = np.max(np.abs(np.degrees(np.angle(quotient))))
    if magnitude > RATIO_SHARE:
        found.append(f"|T| off by {magnitude:.2%}")
    if phase > RATIO_DEG:
        found.append(f"phase of T off by {phase:.2f} deg")
    return found


def cgd_disagreement(tool, kit):
    share = tool / kit - 1
    return f"Cgd {tool:.4g} F against the kit's {kit:.4g} F ({share:+.1%})" if abs(share) > CGD_SHARE else None


# reading ngspice's printout

def printed(output, marker, columns, count):
    """Frequencies and complex columns of the table printed after the echoed marker."""
    lines = output.splitlines()
    if lines.count(marker) != 1:
        raise OutputError(f"the output has {lines.count(marker)} lines {marker!r}, not one")
    rest = lines[lines.index(marker) + 1:]
    start = next((index for index, line in enumerate(rest) if line.startswith("Index")), None)
    if start is None:
        raise OutputError(f"no table follows {marker!r}")
    if rest[start].split() != ["Index", "frequency", *columns]:
        raise OutputError(f"the table after {marker!r} has the header {rest[start]!r}")
    if start + 1 >= len(rest) or not re.fullmatch(r"-+", rest[start + 1]):
        raise OutputError(f"the header after {marker!r} has no rule below it")

    row = re.compile(rf"(\d+)\s+({NUMBER})" + rf"\s+({NUMBER}),\s+({NUMBER})" * len(columns) + r"\s*")
    table = []
    for line in rest[start + 2:]:
        if not re.match(r"\d+\s", line):
            break
        match = row.fullmatch(line)
        if not match or int(match.group(1)) != len(table):
            raise OutputError(f"row {len(table)} after {marker!r} is garbled: {line!r}")
        table.append([float(word) for word in match.groups()[1:]])
    if len(table) != count:
        raise OutputError(f"{len(table)} rows follow {marker!r}, not {count}")
    table = np.array(table)
    return table[:, 0], [table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k in range(len(columns))]


def scalar(output, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", output, re.M)
    if len(found) != 1:
        raise OutputError(f"the output has {len(found)} lines '{name} = <number>', not one")
    return float(found[0])


# the regulator as a deck of linear elements

def regulator():
    plan, _, _ = ldo.load_plan(SIZING)
    corner = ldo.load_corners(["tt"], MODELS)["tt"]
    return plan, corner, ldo.circuit(plan, corner, CONDITION)


def deck(resolved, scale=None):
    """The regulator with a voltage injection in series at each break and a current injection into its return
    side, each switched on only for its own run."""
    scale = scale or {}
    lines = [f"return ratios of the {resolved.title}"]
    for element in resolved.elements:
        kind = mna.kind_of(element)
        nodes = ["0" if node in mna.GROUND else node for node in element.nodes]
        name = f"{kind}_{element.name.replace('.', '_')}"
        if element.name in BREAKS.values():
            label = next(label for label, wire in BREAKS.items() if wire == element.name)
            lines += [f"Vinj_{label} {nodes[0]} {nodes[1]} dc 0 ac 0", f"Iinj_{label} 0 {nodes[0]} dc 0 ac 0"]
        elif kind in "RCLGE":
            lines.append(f"{name} {' '.join(nodes)} {float(element.value) * scale.get(element.name, 1.0):.12g}")
        elif kind in "VW":
            lines.append(f"V_{element.name} {nodes[0]} {nodes[1]} dc 0")
        else:
            raise ValueError(f"{element.name}: a {kind} element has no line in the deck")

    lines += [".control", "set num_threads=1", "set width=1000", "set nobreak", "set numdgt=12"]
    for label, wire in BREAKS.items():
        a, b = (node.lower() for node in resolved.element(wire).nodes)
        lines += [f"alter @vinj_{label}[acmag] = 1", SWEEP, f"echo injection {label} voltage",
                  f"print v({a}) v({b})", f"alter @vinj_{label}[acmag] = 0",
                  f"alter @iinj_{label}[acmag] = 1", SWEEP, f"echo injection {label} current",
                  f"print i(vinj_{label})", f"alter @iinj_{label}[acmag] = 0"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def measured_ratios(output, resolved):
    ratios = {}
    for label, wire in BREAKS.items():
        a, b = (node.lower() for node in resolved.element(wire).nodes)
        frequency, (va, vb) = printed(output, f"injection {label} voltage", [f"v({a})", f"v({b})"], len(FREQUENCIES))
        again, (forward,) = printed(output, f"injection {label} current", [f"i(vinj_{label})"], len(FREQUENCIES))
        for grid in (frequency, again):
            if not np.allclose(grid, FREQUENCIES, rtol=1e-9, atol=0):
                raise OutputError(f"ngspice swept other frequencies than {SWEEP}")
        # 1 A goes into a: the wire's current into b, the rest into a's side
        tv = -va / vb
        ti = (1 - forward) / forward
        ratios[wire] = (tv * ti - 1) / (tv + ti + 2)
    return ratios


def loops(ratios, crossovers=None):
    """Margins of each break, with T at the check points around the given crossover or else its own."""
    result = {}
    for wire, ratio in ratios.items():
        figures = loop.margins(FREQUENCIES, ratio)
        crossover = figures.ugf_hz if crossovers is None else crossovers[wire]
        centre = int(np.argmin(np.abs(np.log(FREQUENCIES / crossover))))
        result[wire] = Loop(figures.pm_deg, figures.ugf_hz, ratio[[centre + step for step in CHECK_OFFSETS]])
    return result


@pytest.fixture(scope="module")
def tool_and_spice(tmp_path_factory):
    _, corner, built = regulator()
    system = mna.build(built, corner.models)
    tool = loops(loop.return_ratios(system, list(BREAKS.values()), FREQUENCIES))
    resolved = mna.resolved(built, corner.models)
    output = run_kit_deck(tmp_path_factory.mktemp("regulator"), deck(resolved))
    crossovers = {wire: figures.ugf_hz for wire, figures in tool.items()}
    return tool, loops(measured_ratios(output, resolved), crossovers), resolved, output


# return ratio against ngspice

def test_return_ratios_agree_with_ngspice(tool_and_spice):
    tool, spice, _, _ = tool_and_spice
    for wire in BREAKS.values():
        assert disagreements(tool[wire], spice[wire]) == [], wire


def test_a_doubled_cint_is_caught(tool_and_spice, tmp_path):
    tool, _, resolved, _ = tool_and_spice
    text, altered = deck(resolved), deck(resolved, {"Cint": 2.0})
    assert len(set(altered.splitlines()) - set(text.splitlines())) == 1
    output = run_kit_deck(tmp_path, altered)
    spice = loops(measured_ratios(output, resolved), {wire: figures.ugf_hz for wire, figures in tool.items()})
    for wire in BREAKS.values():
        assert disagreements(tool[wire], spice[wire]), wire


def test_a_missing_row_is_refused(tool_and_spice):
    _, _, resolved, output = tool_and_spice
    lines = output.splitlines()
    row = lines.index("injection fba current") + 20
    assert re.match(r"\d+\s", lines[row])
    with pytest.raises(OutputError, match="garbled"):
        measured_ratios("\n".join(lines[:row] + lines[row + 1:]), resolved)
    with pytest.raises(OutputError, match="rows follow"):
        measured_ratios("\n".join(lines[:row]), resolved)


def test_a_garbled_number_or_missing_table_is_refused(tool_and_spice):
    _, _, resolved, output = tool_and_spice
    lines = output.splitlines()
    row = lines.index("injection sense voltage") + 40
    lines[row] = lines[row].replace("e", "x", 1)
    with pytest.raises(OutputError, match="garbled"):
        measured_ratios("\n".join(lines), resolved)
    with pytest.raises(OutputError, match="not one"):
        measured_ratios(output.replace("injection sense current", "injection"), resolved)


# the comparison itself, just inside and just past each bar

def test_each_bar_is_drawn_where_it_says():
    ratio = np.full(5, 3.0 - 4.0j)
    tool = Loop(60.0, 1e5, ratio)
    assert disagreements(tool, Loop(60.99, 1.019e5, ratio * 1.019 * np.exp(0.99j * math.pi / 180))) == []
    assert disagreements(tool, Loop(59.01, 0.981e5, ratio * 0.981 * np.exp(-0.99j * math.pi / 180))) == []
    assert len(disagreements(tool, Loop(61.01, 1e5, ratio))) == 1
    assert len(disagreements(tool, Loop(60.0, 1.021e5, ratio))) == 1
    assert len(disagreements(tool, Loop(60.0, 1e5, ratio * 1.021))) == 1
    assert len(disagreements(tool, Loop(60.0, 1e5, ratio * np.exp(-1.01j * math.pi / 180)))) == 1
    assert cgd_disagreement(1.099e-12, 1e-12) is None
    assert cgd_disagreement(0.901e-12, 1e-12) is None
    assert cgd_disagreement(1.101e-12, 1e-12)
    assert cgd_disagreement(0.899e-12, 1e-12)


# the pass device's Cgd against the kit

def cgd_deck(device, current, drain, source):
    # PSP's operating-point cgd leaves out overlap, so Cgd comes from the gate current of an ac drive
    return f"""pass device gate-drain capacitance at {current * 1e3:.4g} mA
.lib cornerMOShv.lib mos_tt
Vd d 0 dc {drain:.6f} ac 1
Vs s 0 dc {source:.6f}
Vg g 0 dc 0
XM d g s 0 {device['model']} w={device['w_um']:g}u l={device['l_um']:g}u ng={device['fingers']} m=1
.control
set num_threads=1
set numdgt=12
dc Vg 0 3.3 1m
meas dc vg_pass find v(g) when i(Vs)={current:.6g}
alter Vg dc = $&vg_pass
op
print i(Vs)
ac lin 1 {CGD_FREQUENCY:g} {CGD_FREQUENCY:g}
let cgd = imag(i(Vg))/(2*pi*{CGD_FREQUENCY:g})
print cgd
.endc
.end
"""


@pytest.fixture(scope="module")
def pass_cgd(tmp_path_factory):
    plan, corner, _ = regulator()
    device = plan.devices["pass"]
    current = plan.currents(corner, CONDITION.iload)["Mpass"]
    vds = plan.drains(corner, CONDITION.vdd, plan.currents(corner, CONDITION.iload))["Mpass"]
    tool = ekv.capacitances(corner.models[device["model"]], current, device["w_um"] * 1e-6, device["l_um"] * 1e-6,
                            vds, device["fingers"])["cgd"]
    # the drain sits at VDD less the sense resistor's drop, as in the procedure's VDS
    output = run_kit_deck(tmp_path_factory.mktemp("pass"), cgd_deck(device, current, plan.vout + vds, plan.vout))
    return tool, current, output


def kit_cgd(output, current):
    # ngspice's i(Vg) flows from g through Vg to ground, minus the current into the gate, so with 1 V on the
    # drain Cgd = Im i(Vg) / (2 pi f)
    scalar(output, "vg_pass")
    reached = scalar(output, "i(vs)")
    if abs(reached / current - 1) > CURRENT_SHARE:
        raise OutputError(f"the gate voltage found gives {reached:.5g} A, not {current:.5g} A")
    return scalar(output, "cgd")


def test_pass_cgd_agrees_with_the_kit(pass_cgd):
    tool, current, output = pass_cgd
    assert cgd_disagreement(tool, kit_cgd(output, current)) is None


def test_a_cgd_fifteen_percent_off_is_refused(pass_cgd):
    _, current, output = pass_cgd
    kit = kit_cgd(output, current)
    assert 1e-13 < kit < 1e-11
    assert cgd_disagreement(1.15 * kit, kit)
    assert cgd_disagreement(1.05 * kit, kit) is None


def test_a_kit_run_without_its_cgd_is_refused(pass_cgd):
    _, current, output = pass_cgd
    with pytest.raises(OutputError, match="'cgd = <number>'"):
        kit_cgd(re.sub(r"(?m)^cgd = .*$", "cgd = nan", output), current)
    with pytest.raises(OutputError, match="'vg_pass = <number>'"):
        kit_cgd(re.sub(r"(?m)^vg_pass .*$", "", output), current)
