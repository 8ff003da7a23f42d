import re
import tomllib
from pathlib import Path

import numpy as np
import pytest
from conftest import bench_deck, run_kit_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?"
KIT = [".lib cornerMOShv.lib mos_tt", ".temp 27", ".param vdd=3.3"]


class OutputError(Exception):
    pass


def measured(output, name, count=1):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})(?:\s+at=\s*{NUMBER}|\s+from=\s*{NUMBER}\s+to=\s*{NUMBER})?"
                       r"\s*$", output, re.M)
    if len(found) != count:
        raise OutputError(f"the output has {len(found)} lines '{name} = <number>', not {count}")
    values = [float(value) for value in found]
    return values[0] if count == 1 else values


def wave(points, end_us, value):
    """A pwl list that holds value up to each point and then to end_us; points are (us, value) pairs."""
    text = [f"0 {value}"]
    for at_us, level in points:
        text.append(f"{at_us:.4f}u {level}")
    text.append(f"{end_us}u {value}")
    return " ".join(text)


def spike(at_us, base, height, width_us=0.04):
    return [(at_us - width_us, base), (at_us, height), (at_us + width_us, base)]


def transient_run(tmp_path, bench, parameters, vout, supply="0 0", qb="0 3.3", dump="0 1e-9"):
    cells = (CASES / "transient_stand_in.sp").read_text()
    for key, value in (("vout", vout), ("supply", supply), ("qb", qb), ("dump", dump)):
        cells = cells.replace("{" + key + "}", value)
    return run_kit_deck(tmp_path, bench_deck(bench, parameters, KIT, cells))


@pytest.mark.parametrize("text", ["", "dv_mv = large\n", "psrr_10k_db = 50\npsrr_10k_db = 51\n"])
def test_a_missing_or_garbled_output_fails(text):
    for name in ("dv_mv", "psrr_10k_db"):
        with pytest.raises(OutputError):
            measured(text, name)


# psrr

def psrr_run(tmp_path, gain, aid=0.0):
    cells = (CASES / "psrr_stand_in.sp").read_text().replace("{gain}", f"{gain:.9g}")
    cells = cells.replace("{aid}", f"{aid:g}").replace("{qb}", "3.3")
    return run_kit_deck(tmp_path, bench_deck("tb_ldo_psrr", {"iload": "1m", "cload": 0}, KIT, cells))


@pytest.mark.parametrize("rejection_db", [40.0, 39.99])
def test_the_rejection_just_at_and_past_the_limit(tmp_path, rejection_db):
    output = psrr_run(tmp_path, 10 ** (-rejection_db / 20))
    assert measured(output, "psrr_10k_db") == pytest.approx(rejection_db, abs=2e-3)
    assert (measured(output, "psrr_10k_db") >= 40) == (rejection_db >= 40)
    # the stand-in's pole puts 16 MHz 3.01 dB lower, so each figure is read at its own frequency
    assert measured(output, "psrr_16m_db") - measured(output, "psrr_10k_db") == pytest.approx(3.01, abs=0.01)


def test_the_psrr_bench_in_the_start_up_state_prints_no_figure(tmp_path):
    output = psrr_run(tmp_path, 0.01, aid=3.3)
    assert "not in its normal state" in output
    for name in ("psrr_10k_db", "psrr_16m_db"):
        with pytest.raises(OutputError):
            measured(output, name)


# short: a power-up into a short until 100 us, then a short of the settled regulator from 140 to 200 us

SHORT = {"cload": 0, "ramp": "1u"}


def short_supply(points):
    return wave([(at_us, f"{milliamps}m") for at_us, milliamps in points], 200, "18m")


@pytest.mark.parametrize("at_us, index", [(90, 0), (190, 2)])
@pytest.mark.parametrize("milliamps, which", [(25.01, 1), (9.99, 0)])
def test_a_short_current_just_past_each_limit(tmp_path, at_us, index, milliamps, which):
    output = transient_run(tmp_path, "tb_ldo_short", SHORT, "0 1.2", short_supply(spike(at_us, 18, milliamps)))
    figures = measured(output, "ilim_ma", count=4)
    assert figures[index + which] == pytest.approx(milliamps, abs=0.01)
    assert not 10 <= figures[index + which] <= 25
    assert figures[2 - index + which] == pytest.approx(18, abs=0.01)


@pytest.mark.parametrize("first, second", [(15, 21), (21, 15)])
def test_the_least_and_greatest_of_two_unequal_currents(tmp_path, first, second):
    output = transient_run(tmp_path, "tb_ldo_short", SHORT, "0 1.2",
                           short_supply(spike(84, 18, first) + spike(95, 18, second)))
    assert measured(output, "ilim_ma", count=4) == pytest.approx([15, 21, 18, 18], abs=0.01)


@pytest.mark.parametrize("supply", ["0 18m 80u 18m 100u 18.3m 100.1u 18m", "0 18m 180u 18m 200u 18.3m"])
def test_a_short_current_still_moving_prints_no_figure(tmp_path, supply):
    # the means of the two halves of a window differ by 0.15 mA
    output = transient_run(tmp_path, "tb_ldo_short", SHORT, "0 1.2", supply)
    assert "still moves" in output
    with pytest.raises(OutputError):
        measured(output, "ilim_ma", count=4)


# release: short from 2 to 40 us, run to 200 us

def release_run(tmp_path, points, qb="0 3.3", powerup=0, end=1.2):
    return transient_run(tmp_path, "tb_ldo_release", {"cload": 0, "powerup": powerup, "ramp": "1u"},
                         wave(points, 200, end), qb=qb)


def test_a_release_peak_just_past_the_limit_counts_only_after_the_release(tmp_path):
    points = spike(20, 1.2, 1.9) + spike(50, 1.2, 1.601)
    output = release_run(tmp_path, points)
    assert measured(output, "vout_peak") == pytest.approx(1.601, abs=2e-4)
    assert measured(output, "vout_peak") > 1.6


@pytest.mark.parametrize("first, second", [(1.45, 1.30), (1.30, 1.45)])
def test_the_greater_of_two_unequal_release_peaks(tmp_path, first, second):
    output = release_run(tmp_path, spike(45, 1.2, first) + spike(70, 1.2, second), powerup=1)
    assert measured(output, "vout_peak") == pytest.approx(1.45, abs=2e-4)
    assert measured(output, "t_recover_us") == pytest.approx(30.0, abs=0.05)


def test_a_release_whose_hold_off_has_not_ended_prints_no_figure(tmp_path):
    output = release_run(tmp_path, spike(50, 1.2, 1.4), qb="0 3.3 10u 3.3 10.1u 0")
    assert measured(output, "holdoff_end") < 0.1
    assert "has not ended" in output
    with pytest.raises(OutputError):
        measured(output, "vout_peak")


def test_a_release_still_moving_prints_no_figure(tmp_path):
    output = release_run(tmp_path, [(190, 1.2)], end=1.2015)
    assert "still moves" in output
    with pytest.raises(OutputError):
        measured(output, "vout_peak")


# loadstep and linestep: phases of 80 and 30 us after the edges at 2 and 82 us, or 22 and 52 us

STEPS = {"tb_ldo_loadstep": (2, 82, 162), "tb_ldo_linestep": (22, 52, 82)}


def step_wave(bench, up_mv, down_mv, tail_mv=0.0):
    up, down, end = STEPS[bench]
    points = [(up, 1.2), (up + 0.2, 1.195 - up_mv / 1e3), (up + 2, 1.195), (down, 1.195),
              (down + 0.2, 1.2 + down_mv / 1e3), (down + 2, 1.2), (end - 4, 1.2)]
    return wave(points, end, f"{1.2 + tail_mv / 1e3:.5f}")


def step_run(tmp_path, bench, up_mv, down_mv, tail_mv=0.0, dump="0 1e-9"):
    parameters = {"cload": 0} if bench == "tb_ldo_loadstep" else {"iload": "1m", "cload": 0}
    return transient_run(tmp_path, bench, parameters, step_wave(bench, up_mv, down_mv, tail_mv), dump=dump)


@pytest.mark.parametrize("bench", sorted(STEPS))
@pytest.mark.parametrize("up_mv, down_mv", [(100.01, 60.0), (60.0, 100.01)])
def test_the_larger_of_two_unequal_excursions_just_past_the_limit(tmp_path, bench, up_mv, down_mv):
    output = step_run(tmp_path, bench, up_mv, down_mv)
    # each excursion is taken from its own phase's settled value, 1.195 V after the first edge and 1.2 V after the second
    assert measured(output, "dv_up_mv") == pytest.approx(up_mv, abs=0.005)
    assert measured(output, "dv_down_mv") == pytest.approx(down_mv, abs=0.005)
    assert measured(output, "dv_mv") == pytest.approx(100.01, abs=0.005)
    assert measured(output, "dv_mv") > 100


@pytest.mark.parametrize("bench", sorted(STEPS))
def test_a_step_still_moving_prints_no_figure(tmp_path, bench):
    output = step_run(tmp_path, bench, 50, 50, tail_mv=1.2)
    assert "still moves" in output
    with pytest.raises(OutputError):
        measured(output, "dv_mv")


@pytest.mark.parametrize("rest_ua, peak_ua", [(1.001, 99.9), (0.999, 100.1)])
def test_the_dump_rest_and_ratio_just_past_each_limit(tmp_path, rest_ua, peak_ua):
    dump = f"0 {rest_ua}u 82.2u {rest_ua}u 82.3u {peak_ua * rest_ua}u 82.5u {rest_ua}u"
    output = step_run(tmp_path, "tb_ldo_loadstep", 50, 50, dump=dump)
    assert measured(output, "dump_rest_ua") == pytest.approx(rest_ua, rel=1e-3)
    assert measured(output, "dump_peak_ua") == pytest.approx(peak_ua * rest_ua, rel=1e-3)
    assert measured(output, "dump_ratio") == pytest.approx(peak_ua, rel=2e-3)
    assert (measured(output, "dump_rest_ua") <= 1) == (rest_ua <= 1)
    assert (measured(output, "dump_ratio") >= 100) == (peak_ua >= 100)


# the benches against the tool and hand calculations, at tt on the transistor schematic

TT = [".lib cornerMOShv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ", ".temp 27",
      ".param vdd=3.3"]


@pytest.fixture(scope="module")
def plan():
    from thumbrule import ldo

    built, _, _ = ldo.load_plan(ROOT / "ip/ldo/sizing.toml")
    return built


@pytest.fixture(scope="module")
def typical():
    from thumbrule import ldo

    return ldo.load_corners(["tt"], ROOT / "models")["tt"]


def test_the_rejection_agrees_with_the_psrr_bench(tmp_path):
    from thumbrule import ldo

    output = run_kit_deck(tmp_path, bench_deck("tb_ldo_psrr", {"iload": "1m", "cload": 0}, TT))
    figures, _ = ldo.predict(ROOT / "ip/ldo/sizing.toml", ROOT / "models", "tt", 1e-3, 0.0, 3.3)
    assert figures.psrr_10k_db == pytest.approx(measured(output, "psrr_10k_db"), abs=3.0)
    assert figures.psrr_16m_db == pytest.approx(measured(output, "psrr_16m_db"), abs=3.0)


def held_off_short(plan, design):
    """Short-circuit current of the limit loop against the held-off pull-up: the limiting NMOS sinks the hold-off
    current, so the sense side carries the reference plus that current over the limiter's gain. The source-gate
    step of the sense pair for that ratio (about 6 mV against 0.26 V on Rtrip) is left out."""
    network = design["network"]
    sense = network["limit_reference"] + network["holdoff_pullup"] / network["limit_gain"]
    return sense * plan_section(ROOT / "ip/ldo/sizing.toml", "trip")["ohm"] / plan.operating["r_sense"]


def plan_section(path, name):
    return tomllib.loads(Path(path).read_text())[name]


def test_the_short_current_agrees_with_a_hand_calculation(tmp_path, plan):
    design = tomllib.loads((ROOT / "ip/ldo/design.toml").read_text())
    output = run_kit_deck(tmp_path, bench_deck("tb_ldo_short", SHORT, TT))
    figures = measured(output, "ilim_ma", count=4)
    hand = 1e3 * held_off_short(plan, design)
    for figure in figures:
        assert figure == pytest.approx(hand, rel=0.15)
    least = min(figures)
    # the bare trip, the reference times Rtrip over Rsense, leaves out the hold-off current and lies about 19 % lower
    bare = 1e3 * design["network"]["limit_reference"] * plan_section(ROOT / "ip/ldo/sizing.toml", "trip")["ohm"] \
        / plan.operating["r_sense"]
    assert bare < 0.85 * least


def gate_held_drop(plan, corner, low, high, edge, capacitance):
    """Largest drop of VOUT for a load ramp from low to high over edge with the pass gate held: the follower's
    source moves by the integral of dI/(gm + gmb), and the output capacitance gives up charge while it lags."""
    from thumbrule import ekv

    device = plan.devices["pass"]
    model = corner.models[device["model"]]
    w, l = device["w_um"] * 1e-6, device["l_um"] * 1e-6
    rest = plan.rest(corner)
    vds = 3.3 - plan.vout

    def conductance(current):
        return ekv.gm(model, current, w, l, vds, plan.vout) + ekv.gmb(model, current, w, l, vds, plan.vout)

    # source voltage against current, gate held, from the lower current
    currents = np.geomspace(low + rest, 1.2 * (high + rest), 4001)
    steps = np.diff(currents) / conductance(0.5 * (currents[1:] + currents[:-1]))
    drop = np.concatenate([[0.0], np.cumsum(steps)])

    # the output node: C dV/dt = I_pass(V) - I_load(t), with V counted as the drop from the start
    step, time, position, worst = edge / 2000, 0.0, 0.0, 0.0
    while time < edge + 20 * capacitance / conductance(high + rest):
        load = low + (high - low) * min(time / edge, 1.0) + rest
        supplied = np.interp(position, drop, currents)
        position += step * (load - supplied) / capacitance
        worst = max(worst, position)
        time += step
    return worst


def test_the_first_load_step_excursion_agrees_with_the_gate_held_follower(tmp_path, plan, typical):
    output = run_kit_deck(tmp_path, bench_deck("tb_ldo_loadstep", {"cload": 0}, TT))
    bench = measured(output, "dv_up_mv")
    capacitance = plan.output["cout"] + plan.output["c_pad"]
    calculated = 1e3 * gate_held_drop(plan, typical, 0.1e-3, 2e-3, 100e-9, capacitance)
    assert 1 / 1.3 < bench / calculated < 1.3
