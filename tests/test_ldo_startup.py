import math
import re
from pathlib import Path

import pytest
from conftest import bench_deck, run_kit_deck, tian_deck, tian_post

from thumbrule import ldo

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?"

KIT = {"tt": [".lib cornerMOShv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ", ".temp 27",
              ".param vdd=3.3"],
       "ff_hot": [".lib cornerMOShv.lib mos_ff", ".lib cornerRES.lib res_bcs", ".lib cornerCAP.lib cap_bcs",
                  ".temp 125", ".param vdd=3.6"]}

# the estimate against the startup bench, within 30 % (design review R26): tt with 5 mA and 1 nF outside, and the
# bench's slowest condition, ff_hot at no load with 1 nF (9.82 us in the signoff run of 2026-12-24)
COMPARED = [("tt", 5e-3, 1e-9),
            pytest.param("ff_hot", 0.0, 1e-9, marks=pytest.mark.xfail(strict=True, reason=(
                "listed miss: the estimate gives 29.7 us against the bench's 9.82 us. It decays the held loop's "
                "overshoot no faster than I_rest/C, but the dump path built for the release (design review R30) "
                "now sinks it, and without that floor the linear held loop still gives 16.9 us from an overshoot "
                "of 12 % where the bench's peak is 1.7 %"))),
            pytest.param("tt", 0.0, 1e-9, marks=pytest.mark.xfail(strict=True, reason=(
                "listed miss: the estimate gives 18.9 us against the bench's 7.4 us, because the linear held loop "
                "with 23 deg overshoots by 6.8 % from the pair's linear range where the bench's peak is 0.4 %")))]
SHARE = 0.30

# the start-up state's margin against the Tian bench with both copies forced into that state, tt, no load, 1 nF
# (tool 23.0 deg, probe 23.9 deg at 108 kHz on 2026-12-23)
HELD_DEG = 3.0


class OutputError(Exception):
    pass


def measured(output, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})(?:\s+at=\s*{NUMBER})?\s*$", output, re.M)
    if len(found) != 1:
        raise OutputError(f"the output has {len(found)} lines '{name} = <number>', not one")
    return float(found[0])


# the bench's measures on a stand-in whose VOUT is a piecewise-linear wave

RISE = "0 0 1u 0 3u 1.2"


def wave_run(tmp_path, points):
    cells = (CASES / "startup_stand_in.sp").read_text().replace("{wave}", f"{RISE} {points} 60u 1.2")
    deck = bench_deck("tb_ldo_startup", {"iload": 0, "cload": 0, "ramp": "1u"}, [".param vdd=3.3"], cells)
    return run_kit_deck(tmp_path, deck)


def excursion(at_us, height):
    return f"{at_us - 0.04:.3f}u 1.2 {at_us:.3f}u {1.2 * (1 + height):.5f} {at_us + 0.04:.3f}u 1.2"


@pytest.mark.parametrize("at_us, over", [(10.02, True), (9.95, False)])
def test_a_wave_leaving_the_band_near_10_us(tmp_path, at_us, over):
    output = wave_run(tmp_path, excursion(at_us, 0.0105))
    settle = measured(output, "t_settle_us")
    assert abs(settle - at_us) < 0.01
    assert (settle > 10) == over


def test_a_peak_just_past_the_limit(tmp_path):
    output = wave_run(tmp_path, "4.99u 1.2 5u 1.601 5.01u 1.2")
    assert measured(output, "vout_peak") == pytest.approx(1.601, abs=2e-4)
    assert measured(output, "vout_peak") > 1.6


@pytest.mark.parametrize("first, second", [(-0.02, 0.02), (0.02, -0.02)])
def test_the_last_of_two_unequal_excursions_is_picked(tmp_path, first, second):
    output = wave_run(tmp_path, f"{excursion(4.0, first)} {excursion(7.0, second)}")
    assert abs(measured(output, "t_settle_us") - 7.0) < 0.03


def test_a_run_that_ends_before_vout_is_flat_prints_no_figure(tmp_path):
    cells = (CASES / "startup_stand_in.sp").read_text().replace("{wave}", f"{RISE} 50u 1.2 60u 1.2036")
    deck = bench_deck("tb_ldo_startup", {"iload": 0, "cload": 0, "ramp": "1u"}, [".param vdd=3.3"], cells)
    output = run_kit_deck(tmp_path, deck)
    assert "still moves" in output
    for name in ("t_settle_us", "vout_peak"):
        with pytest.raises(OutputError):
            measured(output, name)


@pytest.mark.parametrize("text", ["", "t_settle_us = fast\n", "t_settle_us = 7.1\nt_settle_us = 7.2\n"])
def test_a_missing_or_garbled_output_fails(text):
    with pytest.raises(OutputError):
        measured(text, "t_settle_us")


# an operating-point bench forced into the start-up state

def test_the_dc_bench_in_the_start_up_state_prints_no_figure(tmp_path):
    normal = run_kit_deck(tmp_path / "normal", bench_deck("tb_ldo_dc", {"iload": 0, "cload": 0}, KIT["tt"]))
    assert measured(normal, "aid_state") < 0.1
    assert measured(normal, "vout") == pytest.approx(1.2, abs=0.01)
    forced = run_kit_deck(tmp_path / "forced", bench_deck("tb_ldo_dc", {"iload": 0, "cload": 0},
                                                          KIT["tt"] + ["Vforce xdut.aid GND {vdd}"]))
    assert measured(forced, "aid_state") > 0.9
    assert "not in its normal state" in forced
    with pytest.raises(OutputError):
        measured(forced, "vout")


# the estimate

@pytest.fixture(scope="module")
def plan():
    plan, supplies, settings = ldo.load_plan(ROOT / "ip/ldo/sizing.toml")
    corners = ldo.load_corners(["tt", "ff_hot"], ROOT / "models")
    return plan, supplies, settings, corners


@pytest.mark.parametrize("corner, iload, cload", COMPARED)
def test_the_estimate_agrees_with_the_startup_bench(tmp_path, plan, corner, iload, cload):
    sizes, supplies, settings, corners = plan
    condition = ldo.Condition(corner, iload, cload, supplies[corner])
    estimate = ldo.startup(sizes, corners[corner], condition, settings)["total"] * 1e6
    output = run_kit_deck(tmp_path, bench_deck("tb_ldo_startup", {"iload": iload, "cload": cload, "ramp": "1u"},
                                               KIT[corner]))
    bench = measured(output, "t_settle_us")
    print(f"\n{condition.label()}: estimate {estimate:.2f} us, bench {bench:.2f} us")
    assert abs(estimate / bench - 1) <= SHARE


def test_the_travel_of_x_is_the_tails_miller_slew(plan):
    sizes, supplies, settings, corners = plan
    corner = corners["tt"]
    condition = ldo.Condition("tt", 0.0, 1e-9, supplies["tt"])
    estimate = ldo.startup(sizes, corner, condition, settings)
    tail = sizes.currents(corner, 0.0)["M5"]
    hand = sizes.gate(corner, sizes.rest(corner)) * sizes.passives["cc"] * corner.passives["cap_cmim"] / tail
    assert estimate["travel"] == pytest.approx(hand, rel=0.02)


def test_an_aid_current_let_go_at_the_hand_over_costs_ut_ln(plan):
    # the first aid's 24 uA beside 7.5 uA of rest current at tt: UT ln(31.5/7.5), 37 mV (design review R21)
    sizes, supplies, settings, corners = plan
    corner = corners["tt"]
    condition = ldo.Condition("tt", 0.0, 1e-9, supplies["tt"])
    rest = sizes.rest(corner)
    without = ldo.startup(sizes, corner, condition, settings)["handover"]
    with_aid = ldo.startup(sizes, corner, condition, {**settings, "aid_vout_current": 24e-6})["handover"]
    hand = 0.025852 * math.log((24e-6 + rest) / rest) / sizes.vout
    assert with_aid - without == pytest.approx(hand, rel=0.02)
    assert 0.030 < hand < 0.032


@pytest.mark.parametrize("settle_cap, ready_cap, joined_by", [(2e-12, 3e-12, "settle"), (3e-12, 2e-12, "timeout")])
def test_the_join_is_the_earlier_of_the_settling_delay_and_the_timeout(plan, settle_cap, ready_cap, joined_by):
    sizes, supplies, settings, corners = plan
    corner = corners["tt"]
    condition = ldo.Condition("tt", 0.0, 0.0, supplies["tt"])
    changed = {**settings, "settle_cap": settle_cap, "ready_cap": ready_cap}
    times = ldo.aid_times(sizes, corner, condition, changed)
    charge = changed["aid_charge"] / (condition.vdd / 2 * corner.passives["cap_cmim"])
    expected = settings["ramp"] + settle_cap / charge if joined_by == "settle" else ready_cap / charge
    assert times["join"] == pytest.approx(expected)


def test_the_start_up_state_moves_the_plates_and_the_lead(plan):
    sizes, supplies, settings, corners = plan
    text = ldo.held_netlist(sizes, corners["tt"], ldo.Condition("tt", 0.0, 1e-9, supplies["tt"]))
    lines = {line.split()[0]: line.split()[1:3] for line in text.splitlines() if line.strip()}
    assert lines["Cint"] == ["X", "VREF"] and lines["Rc"] == ["CP", "VREF"] and lines["C2"] == ["VREF", "0"]
    assert lines["Clead"] == ["SENSE", "FB"] and lines["M2"][:2] == ["A", "VSET"] and "Vset" in lines


def test_a_start_up_state_that_cannot_be_drawn_is_refused(plan, monkeypatch):
    sizes, supplies, settings, corners = plan
    condition = ldo.Condition("tt", 0.0, 1e-9, supplies["tt"])
    drawn = ldo.netlist(sizes, corners["tt"], condition)
    monkeypatch.setattr(ldo, "netlist", lambda *arguments: drawn.replace("Cint X FB", "Cint X FBX"))
    with pytest.raises(ldo.DesignError, match="cannot move Cint"):
        ldo.held_netlist(sizes, corners["tt"], condition)


def test_the_start_up_states_margin_agrees_with_the_tian_bench_in_that_state(tmp_path, plan):
    sizes, supplies, settings, corners = plan
    condition = ldo.Condition("tt", 0.0, 1e-9, supplies["tt"])
    forced = [f"V{node}_{copy} x{copy}.{node} GND {value}" for copy in ("sense", "fba")
              for node, value in (("aid", "{vdd}"), ("aidb", "0"))]
    deck = tian_deck({"iload": 0.0, "cload": 1e-9}, KIT["tt"] + forced)
    deck, count = re.subn(r"(?ms)^if \(aid_state gt 0\.1\).*?^end\n", "", deck)
    assert count == 1, "the Tian bench has no single check of the aid's state"
    output = run_kit_deck(tmp_path, deck)
    assert measured(output, "aid_state") > 0.9
    probed, _ = tian_post().probed(output)["fba"]
    tool = ldo.held_margin(sizes, corners["tt"], condition)
    print(f"\nstart-up state at {condition.label()}: tool {tool:.1f} deg, Tian bench {probed:.1f} deg")
    assert abs(tool - probed) < HELD_DEG
