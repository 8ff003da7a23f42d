import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from thumbrule import explain, locus, loop, mna, thesis

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
FIXTURES = ROOT / "tests/fixtures"
FREQUENCIES = np.logspace(0, 10, 4001)


def thesis_circuit():
    return thesis.circuit(thesis.read_params(FIXTURES / "thesis_table_7_1.spice"))


def case(name):
    return mna.Circuit.parse((CASES / name).read_text())


# second simulation

def test_thesis_loop_gain_against_ngspice(tmp_path):
    circuit = thesis_circuit()
    netlist = mna.spice(circuit)
    reference = next(line for line in netlist.splitlines() if line.startswith("G1 "))
    nodes = reference.split()[1:3]
    # the reference source becomes a 1 A source of the same orientation, so L = g v(ctrl+, ctrl-)
    netlist = netlist.replace(reference, f"I_G1 {nodes[0]} {nodes[1]} dc 0 ac 1")
    netlist = netlist.replace("V1 ref 0 dc 0 ac 1", "V1 ref 0 dc 0 ac 0")
    assert "V1 ref 0 dc 0 ac 0" in netlist
    deck = netlist + ".control\nset num_threads=1\nac lin 1 1k 1k\nprint v(ref,fb)\n.endc\n.end\n"
    (tmp_path / "loop.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.search(r"v\(ref,fb\) = ([-+\deE.]+),\s*([-+\deE.]+)", result.stdout)
    assert found, result.stdout
    spice_value = 13e-6 * complex(float(found.group(1)), float(found.group(2)))
    tool_value = loop.loop_gain(circuit, "G1", [1e3])[0]
    assert abs(tool_value / spice_value - 1) < 0.01


# hand calculations

def two_pole(gain=100.0, first=1e3, second=1e5):
    # L = -gain / ((1 + s/p1)(1 + s/p2)): two transconductors into RC nodes
    r = 1e3
    return mna.Circuit.parse(f"""
V1 in 0 0
G1 a 0 b in {gain / 10 / r}
R_a a 0 {r}
C_a a 0 {1 / (2 * math.pi * first * r)}
G2 0 b a 0 {10 / r}
R_b b 0 {r}
C_b b 0 {1 / (2 * math.pi * second * r)}
""")


def test_two_pole_phase_margin_by_hand():
    gain, first, second = 100.0, 1e3, 1e5
    # |L|^2 = 1: x^2/(a b) + x (1/a + 1/b) + 1 - gain^2 = 0 with x = f^2, a = first^2, b = second^2
    a, b = first ** 2, second ** 2
    qa, qb, qc = 1 / (a * b), 1 / a + 1 / b, 1 - gain ** 2
    crossing = math.sqrt((-qb + math.sqrt(qb * qb - 4 * qa * qc)) / (2 * qa))
    margin = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    result = loop.margins(FREQUENCIES, -loop.loop_gain(two_pole(gain, first, second), "G1", FREQUENCIES))
    assert result.ugf_hz == pytest.approx(crossing, rel=2e-3)
    assert result.pm_deg == pytest.approx(margin, abs=0.2)
    assert 50 < margin < 60


def test_return_ratio_of_a_loaded_node_by_hand():
    circuit = mna.Circuit.parse("R_o x 0 10k\nR_in y 0 40k\nG1 x 0 y 0 1m\nW1 x y\n")
    assert loop.tian(circuit, "W1", [1.0])[0].real == pytest.approx(1e-3 * 8e3)
    assert loop.loop_gain(circuit, "G1", [1.0])[0].real == pytest.approx(-8.0)


# loop sign

def test_wrong_sign_loop_is_refused():
    circuit = two_pole()
    wrong = circuit.copy()
    element = wrong.element("G1")
    element.nodes = (element.nodes[1], element.nodes[0]) + element.nodes[2:]
    with pytest.raises(loop.LoopError, match="positive feedback"):
        loop.loop_gain(wrong, "G1", FREQUENCIES)


def test_wrong_sign_cut_is_refused():
    text = (CASES / "two_loop_fba_hides.cir").read_text().replace("G1 x 0 fba ref", "G1 0 x fba ref")
    with pytest.raises(loop.LoopError, match="positive feedback"):
        loop.tian(mna.Circuit.parse(text), "W_sense", FREQUENCIES)


# two loops

def test_good_fba_margin_hides_a_ringing_pair():
    circuit = case("two_loop_fba_hides.cir")
    assert loop.margins(FREQUENCIES, loop.tian(circuit, "W_fba", FREQUENCIES)).pm_deg > 60
    with pytest.raises(loop.LoopError, match="damping ratio"):
        locus.check_damping(locus.closed_loop_poles(circuit))
    assert loop.margins(FREQUENCIES, loop.tian(circuit, "W_sense", FREQUENCIES)).pm_deg < 20


def test_good_sense_margin_hides_a_poor_local_loop():
    circuit = case("two_loop_sense_hides.cir")
    assert loop.margins(FREQUENCIES, loop.tian(circuit, "W_sense", FREQUENCIES)).pm_deg > 60
    assert loop.margins(FREQUENCIES, loop.tian(circuit, "W_fba", FREQUENCIES)).pm_deg < 20
    with pytest.raises(loop.LoopError, match="damping ratio"):
        locus.check_damping(locus.closed_loop_poles(circuit))


def test_damping_check_passes_a_well_damped_loop():
    assert locus.check_damping(locus.closed_loop_poles(two_pole(gain=100.0, first=1e3, second=1e6)))


@pytest.mark.parametrize("order", [0, 1])
def test_least_damping_is_reported_in_either_order(order):
    pairs = [complex(-1, 10), complex(-3, 10)]
    poles = np.array(pairs[::-1] if order else pairs)
    poles = np.concatenate([poles, poles.conjugate()])
    with pytest.raises(loop.LoopError, match="0.100"):
        locus.check_damping(poles)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_crossing_is_reported_in_either_order(order):
    crossings = [(1e3, 60.0), (1e6, 30.0)]
    frequencies = np.logspace(1, 8, 2001)
    # |T| crosses 1 going down at 1 kHz and again near 1 MHz, with the phase set piecewise
    magnitude = np.where(frequencies < 1e3, 10.0, np.where(frequencies < 1e5, 0.5, np.where(frequencies < 1e6, 2.0, 0.1)))
    phase = np.where(frequencies < 3e4, crossings[order][1] - 180.0, crossings[1 - order][1] - 180.0)
    result = loop.margins(frequencies, magnitude * np.exp(1j * np.radians(phase)))
    assert result.pm_deg == pytest.approx(30.0, abs=1e-6)


# butterworth

@pytest.mark.parametrize("poles", [[1e3, 5e4], [5e4, 1e3]])
def test_butterworth_placement_takes_the_dominant_pole_in_either_order(poles):
    second = locus.butterworth_second_pole(-99.0, poles)
    # (p1 + p2)^2 = 2 (1 - L) p1 p2
    assert (1e3 + second) ** 2 == pytest.approx(2 * 100 * 1e3 * second)
    closed = locus.closed_loop_poles(two_pole(gain=99.0, first=1e3 / (2 * math.pi), second=second / (2 * math.pi)))
    pair = [pole for pole in closed if pole.imag > 0]
    assert -pair[0].real / abs(pair[0]) == pytest.approx(1 / math.sqrt(2), rel=1e-3)


def test_butterworth_bandwidth_of_the_thesis():
    poles = [2 * math.pi * 50.11, 2 * math.pi * 5601.0, 2 * math.pi * 61788.0]
    bandwidth = locus.butterworth_bandwidth(-1.565e5, poles) / (2 * math.pi)
    assert bandwidth == pytest.approx(139.5e3, rel=2e-3)


# thesis

def test_thesis_poles_beside_table_7_2():
    result = thesis.analyse(thesis.read_params(FIXTURES / "thesis_table_7_1.spice"))
    table, loop_dc = thesis.read_table(FIXTURES / "thesis_table_7_2.txt")
    assert result["loop_dc"] == pytest.approx(loop_dc, rel=1e-3)
    poles = sorted(np.abs(result["poles"]) / (2 * math.pi))
    printed = sorted(abs(value) for name, value in table if name.startswith("P"))
    # P_3 of the table is twice the pole of R_odiff and C_inAB in the circuit as described
    assert poles[0] == pytest.approx(printed[0], rel=2e-3)
    assert poles[1] == pytest.approx(printed[1], rel=2e-3)
    assert poles[2] == pytest.approx(printed[2] / 2, rel=2e-3)
    assert poles[3] == pytest.approx(printed[3], rel=2e-3)


def test_explain_names_the_elements_of_a_pole():
    rows = explain.explain(thesis_circuit(), "poles", "G1")
    lowest = min(rows, key=lambda row: row["hz"])
    assert {name for name, _ in lowest["elements"][:2]} == {"C_gd", "R_oAB"}


# bad input

def test_floating_node_fails():
    with pytest.raises(mna.CircuitError, match="floating node b"):
        mna.build(mna.Circuit.parse("R1 a 0 1k\nG1 b c a 0 1m\nR2 c 0 1k\n"))


def test_unknown_element_fails():
    with pytest.raises(mna.CircuitError, match="unknown element 'Q1'"):
        mna.Circuit.parse("R1 a 0 1k\nQ1 a b 0 npn\n")


def test_missing_parameter_fails():
    with pytest.raises(mna.CircuitError, match="parameter R_3 is not defined"):
        mna.build(mna.Circuit.parse("R1 a 0 R_3\nC1 a 0 1p\n"))


def test_missing_reference_fails():
    with pytest.raises(loop.LoopError, match="no loop-gain reference G9"):
        loop.loop_gain(two_pole(), "G9", FREQUENCIES)


# symbolic and device elements

def test_symbolic_loop_gain_at_dc_matches_the_numeric_one():
    circuit = thesis_circuit()
    expression = loop.symbolic_loop_gain(circuit, "G1")
    values = {symbol: mna.resolve(symbol.name, circuit.params, False) for symbol in expression.free_symbols
              if symbol.name != "s"}
    at_dc = complex(expression.subs(values).subs("s", 0))
    assert at_dc.real == pytest.approx(loop.loop_gain(circuit, "G1", [1e-3])[0].real, rel=1e-6)


def test_mos_element_expands_from_the_fitted_model():
    from thumbrule import ekv, fit

    model = fit.load_model(ROOT / "models/tt.toml", "sg13_hv_nmos")
    circuit = mna.Circuit.parse("V1 g 0 0\nM1 d g 0 0 model=nmos id=100u w=10u l=0.45u vds=1.5\nR_d d 0 10k\n")
    system = mna.build(circuit, {"nmos": model})
    assert system.values["M1.gm"] == pytest.approx(float(ekv.gm(model, 100e-6, 10e-6, 0.45e-6, 1.5)))
    assert system.values["M1.gmb"] == pytest.approx(float(ekv.gmb(model, 100e-6, 10e-6, 0.45e-6, 1.5)))
    # the output conductance is held as its resistance, under a name that says so
    assert system.values["M1.rds"] == pytest.approx(1 / float(ekv.gds(model, 100e-6, 10e-6, 0.45e-6, 1.5)))
    assert "M1.gds" not in system.values
    junctions = ekv.junctions(model, 10e-6, 1.5)
    assert system.values["M1.cdb"] == pytest.approx(junctions["cdb"], rel=1e-12)
    assert system.values["M1.csb"] == pytest.approx(junctions["csb"], rel=1e-12)
    assert system.element("M1.cdb").nodes == ("d", "0") and system.element("M1.csb").nodes == ("0", "0")
    with pytest.raises(mna.CircuitError, match="no fitted model 'nmos'"):
        mna.build(circuit, {})
    with pytest.raises(mna.CircuitError, match="vds is missing"):
        mna.build(mna.Circuit.parse(circuit_text_without_vds()), {"nmos": model})


def test_mos_element_takes_its_source_bulk_voltage():
    from thumbrule import ekv, fit

    model = fit.load_model(ROOT / "models/tt.toml", "sg13_hv_nmos")
    text = "V1 g 0 0\nM1 d g s 0 model=nmos id=20u w=10u l=1u vds=2.1 vsb=1.2 fingers=2\nR_d d 0 10k\nR_s s 0 10k\n"
    system = mna.build(mna.Circuit.parse(text), {"nmos": model})
    assert system.values["M1.gm"] == pytest.approx(float(ekv.gm(model, 20e-6, 10e-6, 1e-6, 2.1, 1.2)), rel=1e-12)
    assert system.values["M1.gmb"] == pytest.approx(float(ekv.gmb(model, 20e-6, 10e-6, 1e-6, 2.1, 1.2)), rel=1e-12)
    assert system.values["M1.cgb"] == pytest.approx(
        float(ekv.capacitances(model, 20e-6, 10e-6, 1e-6, 2.1, 2, 1.2)["cgb"]), rel=1e-12)
    assert system.values["M1.csb"] == pytest.approx(ekv.junctions(model, 10e-6, 2.1, 2, 1.2)["csb"], rel=1e-12)
    assert system.element("M1.csb").nodes == ("s", "0")
    assert system.values["M1.gmb"] < mna.build(mna.Circuit.parse(text.replace(" vsb=1.2", "")),
                                               {"nmos": model}).values["M1.gmb"]
    with pytest.raises(mna.CircuitError, match="M1: vsb=1.2V is not a number"):
        mna.build(mna.Circuit.parse(text.replace("vsb=1.2", "vsb=1.2V")), {"nmos": model})
    with pytest.raises(mna.CircuitError, match="M1: VSB = 1.3 V lies outside the fitted source-bulk voltages"):
        mna.build(mna.Circuit.parse(text.replace("vsb=1.2", "vsb=1.3")), {"nmos": model})


def circuit_text_without_vds():
    return "V1 g 0 0\nM1 d g 0 0 model=nmos id=100u w=10u l=0.45u\nR_d d 0 10k\n"


def test_command_line_prints_the_margins(capsys):
    from thumbrule import cli

    assert cli.main(["loop", str(CASES / "two_loop_sense_hides.cir"), "--cut", "W_fba"]) == 0
    assert re.search(r"pm_deg = \d", capsys.readouterr().out)
    assert cli.main(["loop", str(CASES / "missing.cir"), "--cut", "W_fba"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_node_joined_only_through_a_capacitor_is_floating():
    with pytest.raises(mna.CircuitError, match="floating node b"):
        mna.build(mna.Circuit.parse("R1 a 0 1k\nC1 a b 1p\nG1 a 0 b 0 1m\n"))


def test_source_in_spice_form_keeps_its_ac_magnitude():
    circuit = mna.Circuit.parse("Vin in 0 dc 0.6 ac 2\nR1 in 0 1k\nVs s 0 dc 1\nR2 s 0 1k\n")
    netlist = mna.spice(circuit)
    assert "Vin in 0 dc 0 ac 2" in netlist
    assert "Vs s 0 dc 0\n" in netlist


# opened loop with poles in the right half-plane

def miller(break_at=None):
    text = (CASES / "miller_unity.cir").read_text()
    if break_at == "W_x":
        text = text.replace("G2 out 0 a 0 1m", "G2 out 0 ax 0 1m\nW_x a ax")
    if break_at == "W_fb":
        text = text.replace("G1 a 0 in out 100u", "G1 a 0 in fb 100u\nW_fb out fb")
    return mna.Circuit.parse(text)


def test_margin_of_a_loop_opened_at_an_unstable_place_is_refused():
    # opened at G2 the Miller capacitor closes a positive loop round G1; its Bode margin read 420 deg
    assert loop.margins(FREQUENCIES, -loop.loop_gain(miller(), "G2", FREQUENCIES)).pm_deg > 400
    with pytest.raises(loop.LoopError, match=r"opened at G2 has 2 poles in the right half-plane \(\+9604 Hz, "
                                             r"\+1\.244e\+06 Hz\).*closed loop is stable"):
        loop.loop_margins(miller(), FREQUENCIES, reference="G2")


def test_margin_of_the_same_loop_opened_at_g1_stands():
    result = loop.loop_margins(miller(), FREQUENCIES, reference="G1")
    assert result.pm_deg == pytest.approx(loop.margins(FREQUENCIES, -loop.loop_gain(miller(), "G1", FREQUENCIES)).pm_deg)
    assert 50 < result.pm_deg < 70


def test_cut_inside_the_local_loop_is_refused_and_the_outer_cut_stands():
    with pytest.raises(loop.LoopError, match=r"cut of W_x has 2 poles in the right half-plane \(\+9604 Hz"):
        loop.loop_margins(miller("W_x"), FREQUENCIES, wire="W_x")
    assert loop.loop_margins(miller("W_fb"), FREQUENCIES, wire="W_fb").pm_deg == pytest.approx(59.87, abs=0.05)


def test_poles_of_an_ideal_cut_are_those_of_the_opened_source():
    # an ideal cut at the input of G2 opens the same loop as G2 as the reference
    opened, _ = loop.open_loop_poles(miller("W_x"), wire="W_x")
    reference, _ = loop.open_loop_poles(miller(), reference="G2")
    assert np.sort(opened.real) == pytest.approx(np.sort(reference.real), rel=1e-6)


@pytest.mark.parametrize("gm2, verdict", [(10e-3, "closed loop is stable"),
                                          (0.5e-3, r"closed loop has 1 pole in the right half-plane \(\+7\.998e\+04 Hz\)")])
def test_refusal_gives_the_closed_loop_count(gm2, verdict):
    # the opened loop keeps the runaway pole of node a, and only a strong enough G2 holds it
    circuit = case("negative_resistance.cir").copy(gm2=gm2)
    with pytest.raises(loop.LoopError, match=r"opened at G2 has 1 pole in the right half-plane \(\+1\.592e\+05 Hz\).*"
                                             + verdict):
        loop.loop_margins(circuit, FREQUENCIES, reference="G2")


def test_command_line_refuses_the_margin(capsys):
    from thumbrule import cli

    assert cli.main(["loop", str(CASES / "miller_unity.cir"), "--reference", "G2"]) == 1
    error = capsys.readouterr().err
    assert "2 poles in the right half-plane" in error and "Bode phase margin does not apply" in error


# infinite and finite eigenvalues

def test_finite_pole_above_the_old_fixed_threshold_is_kept():
    # 1 kohm and 1 uF beside 0.5 ohm and 1 fF: 1e3 and 2e15 rad/s, twelve decades apart
    circuit = mna.Circuit.parse("V1 in 0 1\nR1 in a 1k\nC1 a 0 1u\nG1 0 b a 0 1\nR2 b 0 0.5\nC2 b 0 1f\n")
    poles = np.sort(np.abs(locus.closed_loop_poles(circuit)))
    assert poles == pytest.approx([1e3, 2e15], rel=1e-9)


@pytest.mark.parametrize("scale", [1e-9, 1.0, 1e9])
def test_pole_count_does_not_depend_on_the_units(scale):
    circuit = mna.Circuit.parse(f"R1 a 0 1k\nC1 a 0 {1e-9 * scale}\nR2 a b 1k\nC2 b 0 {1e-12 * scale}\n")
    poles = locus.closed_loop_poles(circuit)
    assert len(poles) == 2
    assert np.prod(np.abs(poles)) == pytest.approx(1 / (1e3 * 1e3 * 1e-9 * 1e-12 * scale ** 2), rel=1e-9)


def test_source_across_a_capacitor_gives_no_pole():
    # the source fixes the voltage of C1, so only R1 and C2 are left: one pole at 1e9 rad/s
    poles = locus.closed_loop_poles(mna.Circuit.parse("V1 a 0 1\nC1 a 0 1p\nR1 a b 1k\nC2 b 0 1p\n"))
    assert poles == pytest.approx([-1e9], rel=1e-9)


def test_singular_pencil_is_refused():
    # two wires in parallel leave one branch current undetermined at every s
    with pytest.raises(loop.LoopError, match="singular"):
        locus.pencil_roots(np.array([[0, 1, 1], [1, 0, 0], [1, 0, 0]], float), np.array([[1, 0, 0], [0, 0, 0], [0, 0, 0]], float))


# stepped locus

def test_batched_sweep_agrees_with_single_solves():
    circuit = mna.Circuit.parse((ROOT / "benchmarks/locus_30.cir").read_text())
    values = np.geomspace(30e-6, 10e-3, 7)
    batched = locus.sweep(circuit, "gmp", values)
    for poles, value in zip(batched, values):
        single = locus.closed_loop_poles(circuit, values={"gmp": value})
        # the smallest pole lies nine decades below the largest, so rounding leaves it about 1e-8
        assert np.sort_complex(poles) == pytest.approx(np.sort_complex(single), rel=1e-6)
    assert len(batched[0]) == 28


@pytest.mark.parametrize("name", ["gain", "cap"])
def test_sweep_of_a_gain_or_a_capacitance_agrees_with_single_solves(name):
    text = (CASES / "locus_ringing.cir").read_text().replace("C_z z 0 159.155n", "C_z z 0 cap")
    circuit = mna.Circuit.parse(".param cap=159.155n\n" + text)
    values = np.geomspace(1, 20, 5) if name == "gain" else np.geomspace(10e-9, 1e-6, 5)
    for poles, value in zip(locus.sweep(circuit, name, values), values):
        assert np.sort_complex(poles) == pytest.approx(np.sort_complex(locus.closed_loop_poles(circuit, values={name: value})),
                                                       rel=1e-9)


def run_locus(tmp_path, netlist, step):
    from thumbrule import cli

    plot = tmp_path / "out" / "locus.png"
    status = cli.main(["locus", str(netlist), "--step", step, "--plot", str(plot)])
    return status, plot


@pytest.mark.parametrize("netlist, step, message", [
    ("empty.cir", "gx=1m:2m:5", "the circuit is empty"),
    ("locus_runaway.cir", "gy=1m:2m:5", "gy is not a parameter of the circuit"),
    ("locus_runaway.cir", "unused=1:2:5", "the parameter unused sets no element"),
    ("locus_runaway.cir", "gx=0.1m:2m:20", "closed loop has 1 pole in the right half-plane"),
    ("locus_ringing.cir", "gain=1:100:20", "closed loop has 2 poles in the right half-plane"),
])
def test_locus_refuses_and_writes_no_plot(tmp_path, capsys, netlist, step, message):
    if netlist == "empty.cir":
        (tmp_path / netlist).write_text("* nothing but a comment\n")
        netlist = tmp_path / netlist
    else:
        netlist = CASES / netlist
    status, plot = run_locus(tmp_path, netlist, step)
    assert status == 1
    assert message in capsys.readouterr().err
    assert not plot.exists()


def test_locus_of_a_stable_range_writes_its_plot(tmp_path, capsys):
    status, plot = run_locus(tmp_path, CASES / "locus_ringing.cir", "gain=1:20:20")
    assert status == 0 and plot.stat().st_size > 0
    found = re.search(r"least damping ratio (\S+) at gain = (\S+)", capsys.readouterr().out)
    assert found and float(found.group(2)) == pytest.approx(20) and 0 < float(found.group(1)) < 0.2


def test_locus_writes_under_build_by_default(tmp_path, monkeypatch):
    from thumbrule import cli

    monkeypatch.chdir(tmp_path)
    assert cli.main(["locus", str(CASES / "locus_ringing.cir"), "--step", "gain=1:20:5"]) == 0
    assert (tmp_path / "build/locus.png").exists()
    assert [path.name for path in tmp_path.iterdir()] == ["build"]


# corners

@pytest.mark.parametrize("command", [["loop", "--cut", "W_fba"], ["locus", "--step", "gain=1:2:3"], ["explain"]])
def test_unknown_corner_is_refused(tmp_path, capsys, command):
    from thumbrule import cli

    netlist = CASES / ("locus_ringing.cir" if command[0] == "locus" else "two_loop_sense_hides.cir")
    arguments = [command[0], str(netlist), *command[1:], "--corner", "nosuch", "--models", str(tmp_path)]
    assert cli.main(arguments) == 1
    assert f"cannot read {tmp_path / 'nosuch.toml'}" in capsys.readouterr().err


def test_corner_gives_the_mos_elements_their_model(tmp_path, capsys):
    from thumbrule import cli, ekv, fit

    netlist = tmp_path / "stage.cir"
    netlist.write_text("V1 g 0 1\nM1 d g 0 0 model=sg13_hv_nmos id=100u w=10u l=0.45u vds=1.5\nR_d d 0 10k kind=rhigh\n"
                       "C_d d 0 1p kind=cap_cmim\n")
    assert cli.main(["explain", str(netlist), "--corner", "ss_cold"]) == 0
    corner = fit.load_corner(ROOT / "models/ss_cold.toml")
    model = corner.models["sg13_hv_nmos"]
    rds = 1 / float(ekv.gds(model, 100e-6, 10e-6, 0.45e-6, 1.5))
    resistance = 1 / (1 / rds + 1 / (10e3 * corner.passives["rhigh"]))
    capacitance = (1e-12 * corner.passives["cap_cmim"] + float(ekv.capacitances(model, 100e-6, 10e-6, 0.45e-6, 1.5)["cgd"])
                   + ekv.junctions(model, 10e-6, 1.5)["cdb"])
    found = re.search(r"\| (-\S+) \| (\S+) \|", capsys.readouterr().out)
    assert found and float(found.group(2)) == pytest.approx(1 / (2 * math.pi * resistance * capacitance), rel=1e-3)


def test_corner_ratio_moves_the_unity_gain_frequency():
    # the crossing of gm R/(1 + s R C) sits near gm/C, so it moves with the capacitor's ratio only
    circuit = mna.Circuit.parse("G1 x 0 y 0 1m\nR_o x 0 1meg kind=rhigh\nC_o x 0 10p kind=cap_cmim\nR_i y 0 1meg\nW1 x y\n")
    typical = loop.loop_margins(circuit, FREQUENCIES, wire="W1").ugf_hz
    moved = loop.loop_margins(circuit.at_corner({"rhigh": 0.6, "cap_cmim": 0.9}), FREQUENCIES, wire="W1").ugf_hz
    assert moved / typical == pytest.approx(1 / 0.9, rel=2e-3)
    with pytest.raises(mna.CircuitError, match="no ratio for kind=cap_cmim"):
        circuit.at_corner({"rhigh": 0.6})


# asymptotic-gain model

def test_asymptotic_gain_of_a_non_inverting_stage_by_hand():
    # gm into R_o, divider R1 R2: A_inf = 1 + R1/R2 = 4, L = -gm R_o R2/(R1 + R2) = -250 at DC
    circuit = mna.Circuit.parse("V1 in 0 1\nG1 0 out in fb 1m\nR_o out 0 1meg\nR1 out fb 30k\nR2 fb 0 10k\n")
    result = loop.asymptotic_gain(circuit, "G1", "V1", "out", [1.0])
    loaded = 1 / (1 / 1e6 + 1 / 40e3)
    loop_dc = -1e-3 * loaded * 10e3 / 40e3
    assert result.asymptotic[0].real == pytest.approx(4.0, rel=1e-9)
    assert result.loop[0].real == pytest.approx(loop_dc, rel=1e-9)
    assert result.direct[0] == pytest.approx(0.0, abs=1e-12)
    assert result.gain[0].real == pytest.approx(4.0 * -loop_dc / (1 - loop_dc), rel=1e-9)
    assert result.servo[0].real == pytest.approx(-loop_dc / (1 - loop_dc), rel=1e-9)


def test_command_line_prints_the_asymptotic_gain(capsys):
    from thumbrule import cli

    netlist = CASES / "non_inverting.cir"
    assert cli.main(["gain", str(netlist), "--reference", "G1", "--source", "V1", "--detector", "out",
                     "--start", "1", "--stop", "10", "--points", "2"]) == 0
    rows = [line for line in capsys.readouterr().out.splitlines() if line.startswith("| 1 |")]
    assert rows and rows[0].split("|")[3].strip().startswith("12.04 / 0.0")
    assert cli.main(["gain", str(netlist), "--reference", "G9", "--source", "V1", "--detector", "out"]) == 1


def test_parameter_lines_continue_with_a_plus():
    circuit = mna.Circuit.parse(".param a=1k\n+ b = 2k c=3k\nR1 x 0 a\nR2 x 0 b\n+ kind=rhigh\n")
    assert circuit.params == {"a": "1k", "b": "2k", "c": "3k"}
    assert circuit.element("R2").options == {"kind": "rhigh"}
    with pytest.raises(mna.CircuitError, match="nothing to continue"):
        mna.Circuit.parse("+ a=1\n")


# inductor

def quadratic_roots(a, b, c):
    # the second root from c/q keeps its precision where the two lie decades apart
    q = -(b + np.sqrt(complex(b * b - 4 * a * c))) / 2
    return np.array([q / a, c / q])


def by_imaginary_part(roots):
    # the two roots of a pair have real parts that differ in rounding only, so sort_complex may swap them
    return np.array(sorted(np.asarray(roots, complex), key=lambda root: (root.imag, root.real)))


def relative_error(found, expected):
    found, expected = by_imaginary_part(found), by_imaginary_part(expected)
    return np.max(np.abs(found - expected) / np.abs(expected))


@pytest.mark.parametrize("resistance", [50.0, 1e3, 10e-3])
def test_poles_of_a_series_rlc_by_hand(resistance):
    circuit = case("inductor_series_rlc.cir").copy(res=resistance)
    poles = locus.closed_loop_poles(circuit)
    # L C s^2 + R C s + 1 = 0
    assert relative_error(poles, quadratic_roots(10e-9 * 1e-12, resistance * 1e-12, 1.0)) < 1e-9


def test_poles_of_a_loaded_tank_by_hand():
    poles = by_imaginary_part(locus.closed_loop_poles(case("inductor_tank.cir")))
    # s^2 + s/(R C) + 1/(L C) = 0
    assert len(poles) == 2 and poles[0].imag < 0 < poles[1].imag
    assert relative_error(poles, quadratic_roots(1.0, 1 / (100 * 1e-9), 1 / (1e-6 * 1e-9))) < 1e-9


@pytest.mark.parametrize("value, factor", [("ind", 1), ("{2*ind}", 2)])
def test_stepped_inductor_agrees_with_single_builds(value, factor):
    text = (CASES / "inductor_series_rlc.cir").read_text().replace("L1 a b ind", f"L1 a b {value}")
    circuit = mna.Circuit.parse(text)
    values = np.geomspace(1e-9, 100e-9, 7)
    system, G, C = mna.stepped(circuit, "ind", values)
    branch = system.branches["L1"]
    henries = factor * values
    assert C[:, branch, branch] == pytest.approx(-henries, rel=1e-15)
    assert np.all(G == G[0])
    for poles, step, henry in zip(locus.sweep(circuit, "ind", values), values, henries):
        single = locus.closed_loop_poles(circuit, values={"ind": step})
        assert relative_error(poles, single) < 1e-9
        assert relative_error(single, quadratic_roots(henry * 1e-12, 50 * 1e-12, 1.0)) < 1e-9


def test_inductor_without_a_value_is_refused():
    with pytest.raises(mna.CircuitError, match="line 2: L1 has no value"):
        mna.Circuit.parse("R1 a 0 1k\nL1 a 0\n")
    with pytest.raises(mna.CircuitError, match="L1 is a zero-henry inductor: use a wire"):
        mna.build(mna.Circuit.parse("R1 a 0 1k\nL1 a 0 0\n"))
    with pytest.raises(mna.CircuitError, match="L1 is a zero-henry inductor: use a wire"):
        mna.stepped(case("inductor_series_rlc.cir"), "ind", [10e-9, 0.0])
    with pytest.raises(mna.CircuitError, match="L1: only R and C elements take kind="):
        mna.Circuit.parse("R1 a 0 1k\nL1 a 0 1u kind=rhigh\n").at_corner({"rhigh": 1.1})


def test_node_joined_only_through_an_inductor_is_not_floating():
    system = mna.build(mna.Circuit.parse("V1 in 0 1\nR1 in a 1k\nC1 a b 1p\nL1 b 0 1u\n"))
    assert system.unknowns == ["in", "a", "b", "i(V1)", "i(L1)"]
    with pytest.raises(mna.CircuitError, match="floating node b"):
        mna.build(mna.Circuit.parse("V1 in 0 1\nR1 in a 1k\nC1 a b 1p\nC2 b 0 1u\n"))


def test_inductor_in_the_symbolic_matrices_the_netlist_and_as_a_source():
    import sympy

    circuit = case("inductor_series_rlc.cir")
    system = mna.build(circuit, symbolic=True)
    branch = system.branches["L1"]
    assert sympy.simplify(system.C[branch, branch] + sympy.Symbol("ind", positive=True)) == 0
    assert [system.G[branch, system.index[node]] for node in ("a", "b")] == [1, -1]
    assert mna.kind_of(circuit.element("L1")) == "L"
    assert "\nL1 a b 1e-08\n" in mna.spice(circuit)
    with pytest.raises(mna.CircuitError, match="L1 is not an independent source"):
        mna.excitation(mna.build(circuit), "L1")


def test_series_rlc_against_ngspice(tmp_path):
    circuit = case("inductor_series_rlc.cir")
    frequency = 1.5e9
    deck = mna.spice(circuit) + f".control\nset num_threads=1\nac lin 1 {frequency:g} {frequency:g}\nprint v(b)\n.endc\n.end\n"
    (tmp_path / "rlc.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "rlc.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.search(r"v\(b\) = ([-+\deE.]+),\s*([-+\deE.]+)", result.stdout)
    assert found, result.stdout
    spice_value = complex(float(found.group(1)), float(found.group(2)))
    tool_value = loop.transfer(mna.build(circuit), "V1", "b", 2j * math.pi * frequency)
    assert abs(tool_value / spice_value - 1) < 1e-6


# batched frequency solves

def loop_gain_per_frequency(circuit, reference, frequencies):
    system = mna.build(circuit)
    open_g, gain, u, v = loop.without_reference(system, reference)
    return np.array([-gain * (v @ np.linalg.solve(open_g + s * system.C, u)) for s in 2j * np.pi * frequencies])


def tian_per_frequency(circuit, wire, frequencies):
    system, branch, a, b = loop.cut_system(circuit, wire)
    result = []
    for s in 2j * np.pi * frequencies:
        matrix = system.G + s * system.C
        voltage = np.zeros(len(system.unknowns), complex)
        voltage[branch] = -1.0
        first = np.linalg.solve(matrix, voltage)
        current = np.zeros(len(system.unknowns), complex)
        current[a] = 1.0
        into_forward = np.linalg.solve(matrix, current)[branch]
        tv = -first[a] / first[b]
        result.append((tv * (1.0 - into_forward) - into_forward) / (1.0 + into_forward + tv * into_forward))
    return np.array(result)


def test_batched_loop_gain_and_return_ratio_match_a_solve_per_frequency():
    assert relative_error(loop.loop_gain(miller(), "G1", FREQUENCIES),
                          loop_gain_per_frequency(miller(), "G1", FREQUENCIES)) < 1e-12
    assert relative_error(loop.tian(miller("W_fb"), "W_fb", FREQUENCIES),
                          tian_per_frequency(miller("W_fb"), "W_fb", FREQUENCIES)) < 1e-12


def test_singular_point_of_the_batch_is_refused_by_name():
    # a lossless tank of 1 H and 1 F resonates at s = j exactly, where G + sC is singular
    circuit = mna.Circuit.parse("R_o x 0 10k\nR_in y 0 40k\nG1 x 0 y 0 1m\nW1 x y\nG2 t 0 x 0 1m\nL1 t 0 1\nC1 t 0 1\n")
    frequencies = [1.0, 1 / (2 * math.pi), 10.0]
    with pytest.raises(loop.LoopError, match=r"the circuit without G1 has no unique solution at s = 1j"):
        loop.loop_gain(circuit, "G1", frequencies)
    with pytest.raises(loop.LoopError, match=r"the circuit probed at W1 has no unique solution at s = 1j"):
        loop.tian(circuit, "W1", frequencies)
    assert loop.tian(circuit, "W1", [1.0, 10.0]) == pytest.approx([8.0, 8.0])
