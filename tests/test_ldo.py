import copy
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from thumbrule import fit, ldo, loop

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "ip/ldo/design.toml"
SIZING = ROOT / "ip/ldo/sizing.toml"
MODELS = ROOT / "models"

# the design with fewer loads, capacitances and Rs steps, so that a whole run takes seconds
SMALL = {r"^loads = .*$": "loads = [0.0, 1e-3, 5e-3]", r"^cloads = .*$": "cloads = [0.0, 1e-9]",
         r"^cloads_between = .*$": "cloads_between = [0.5e-9]", r"^rs_steps = .*$": "rs_steps = 2"}


def design_text(changes=None, small=True):
    text = DESIGN.read_text()
    for pattern, replacement in {**(SMALL if small else {}), **(changes or {})}.items():
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        assert count == 1, f"the design file has no single line matching {pattern}"
    return text


def write_design(tmp_path, changes=None, extra=""):
    path = tmp_path / "design.toml"
    path.write_text(design_text(changes) + extra)
    return path


def run_size(design, tmp_path, models=MODELS):
    sizing, report = tmp_path / "out/sizing.toml", tmp_path / "out/ldo_design.md"
    result = subprocess.run([sys.executable, "-m", "thumbrule.cli", "size", str(design), "--models", str(models),
                             "--sizing", str(sizing), "--report", str(report)], capture_output=True, text=True)
    return result, sizing, report


def refused(result, sizing, report, message):
    assert result.returncode == 1, result.stdout + result.stderr
    assert message in result.stderr, result.stderr
    assert "nothing written" in result.stderr
    assert not sizing.exists() and not report.exists()


@pytest.fixture(scope="module")
def small_result(tmp_path_factory):
    folder = tmp_path_factory.mktemp("small")
    path = folder / "design.toml"
    path.write_text(design_text())
    return ldo.size(path, MODELS)


# design file refused by key

@pytest.mark.parametrize("changes, extra, message", [
    ({r"^kp = .*$": ""}, "", "[compensation] has no key 'kp'"),
    ({r"^kp = .*$": "kp = 0.6\nspeed = 1.0"}, "", "[compensation] has unknown key 'speed'"),
    ({r"^kp = .*$": 'kp = "fast"'}, "", "kp = 'fast' is not a positive number"),
    ({r"^kp = .*$": "kp = -0.6"}, "", "kp = -0.6 is not a positive number"),
    ({r"^join_offset = .*$": "join_offset = -1e-3"}, "", "join_offset = -0.001 is not a number of at least 0"),
    ({}, "\n[extra]\nvalue = 1\n", "unknown key or section 'extra'"),
    ({}, "\n[device.cascode]\nmodel = \"sg13_hv_nmos\"\nl_um = 1.0\nic = 1.0\n", "[device.cascode] is not a device"),
    ({r"^corners = .*$": 'corners = ["tt", "nokit"]'}, "", "corners names 'nokit'"),
    ({r"^pass_gate = .*$": "pass_gate = { tt = [1.97, 2.30], ss_cold = [2.09, 2.38] }"}, "",
     "pass_gate.ff_hot must be the gate voltages"),
    ({r"^replica_share = .*$": "replica_share = { tt = [1.05, 1.14], ss_cold = [1.05, 1.24] }"}, "",
     "replica_share.ff_hot must be the replica's current"),
    ({r"^replica_share = .*$": "replica_share = { tt = [1.05, 1.14], ss_cold = [1.05, 1.24], ff_hot = [1.04, 0] }"},
     "", "replica_share.ff_hot must be the replica's current"),
    ({r"^replica_share = .*$": ""}, "", "replica_share.tt must be the replica's current"),
    ({r"^rz_load = .*$": "rz_load = -1e-3"}, "", "rz_load = -0.001 is not a number of at least 0"),
    ({}, "\n[unmet.psrr_16m_min_db]\nattempts = [\"one\", \"two\"]\n", "three or more recorded attempts"),
    ({}, "\n[unmet.vout]\nattempts = [\"one\", \"two\", \"three\"]\n", "is not a target that can be listed"),
    ({r"^trip = .*$": ""}, "", "[network] trip = None is not a positive number"),
    ({r"^\[network.fixed.hold\]\n(?:.*\n){4}": ""}, "", "[network.fixed.hold] must hold exactly"),
    ({r"^ic = 1\.0(?=\n\n\[device\.sink_n\])": "ic = 2.0"}, "",
     "[device.source_p] must have the model, length and inversion level of [device.tail]"),
    ({r"^output = 0\.68$": "output = 0.69"}, "", "[tracking] output = 0.69"),
])
def test_garbled_design_is_refused_and_nothing_written(tmp_path, changes, extra, message):
    result, sizing, report = run_size(write_design(tmp_path, changes, extra), tmp_path)
    refused(result, sizing, report, message)


@pytest.mark.parametrize("share, accepted", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_output_tracking_must_follow_the_translinear_stacks(share, accepted):
    data = ldo.read_design(DESIGN)
    budget = data["budget"]
    data["tracking"]["output"] = budget["output"] * data["tracking"]["floating"] / budget["floating"] * share
    if accepted:
        ldo.check_design(data, "design.toml")
    else:
        with pytest.raises(ldo.DesignError, match="the translinear stacks make it"):
            ldo.check_design(data, "design.toml")


def test_missing_report_notes_are_refused(tmp_path):
    result = subprocess.run([sys.executable, "-m", "thumbrule.cli", "size", str(write_design(tmp_path)), "--models",
                             str(MODELS), "--sizing", str(tmp_path / "out/sizing.toml"), "--report",
                             str(tmp_path / "out/ldo_design.md"), "--notes", str(tmp_path / "absent.md")],
                            capture_output=True, text=True)
    refused(result, tmp_path / "out/sizing.toml", tmp_path / "out/ldo_design.md", "cannot read the notes")


def test_missing_design_is_refused(tmp_path):
    refused(*run_size(tmp_path / "absent.toml", tmp_path), "cannot read")


def test_design_that_is_not_toml_is_refused(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text("[targets\nvout = 1.2\n")
    refused(*run_size(path, tmp_path), "is not valid TOML")


def test_corner_without_models_file_is_refused(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    shutil.copy(MODELS / "tt.toml", models)
    refused(*run_size(write_design(tmp_path), tmp_path, models), "the corner ss_cold has no models file")


def test_corner_without_passive_ratios_is_refused(tmp_path):
    models = tmp_path / "models"
    shutil.copytree(MODELS, models)
    text = (models / "ff_hot.toml").read_text()
    stripped = re.sub(r"^\[passive\]\n(?:\w+ = .*\n)+", "", text, flags=re.M)
    assert stripped != text
    (models / "ff_hot.toml").write_text(stripped)
    refused(*run_size(write_design(tmp_path), tmp_path, models), "has no [passive] section")


# quiescent budget

def budget_total(design):
    corners = ldo.load_corners(design["conditions"]["corners"], MODELS)
    plan = ldo.initial_plan(design)
    return corners, plan, max(sum(ldo.quiescent(plan, corner).values()) for corner in corners.values())


def test_branch_sum_just_over_the_iq_limit_is_refused():
    design = ldo.read_design(DESIGN)
    corners, plan, total = budget_total(design)
    design["targets"]["iq_max"] = total * (1 - 1e-6)
    with pytest.raises(ldo.DesignError, match="over the iq limit"):
        ldo.check_budget(design, plan, corners)
    design["targets"]["iq_max"] = total * (1 + 1e-6)
    assert max(ldo.check_budget(design, plan, corners).values()) == pytest.approx(total)


def test_divider_current_follows_the_resistor_corner():
    design = ldo.read_design(DESIGN)
    corners, plan, _ = budget_total(design)
    for name, corner in corners.items():
        assert plan.divider(corner) == pytest.approx(design["budget"]["divider"] / corner.passives["rhigh"])


# each target just past its limit

@pytest.mark.parametrize("target, refused_value, taken_value, lower_bound", [
    ("damping_min", 0.44, 0.46, True),
    ("pm_min_deg", 49.9, 50.1, True),
    ("psrr_10k_min_db", 39.9, 40.1, True),
    ("psrr_16m_min_db", 19.9, 20.1, True),
    ("startup_max_us", 7.71, 7.69, False),
    ("held_pm_min_deg", 44.9, 45.1, True),
])
def test_target_just_past_its_limit_is_refused(target, refused_value, taken_value, lower_bound):
    design = ldo.read_design(DESIGN)
    design.pop("unmet", None)
    judge = ldo.Judge(design)
    assert judge.check(target, taken_value, "here", lower_bound=lower_bound)
    with pytest.raises(ldo.DesignError, match=re.escape(ldo.UNMET_TARGETS[target])):
        judge.check(target, refused_value, "here", lower_bound=lower_bound)


@pytest.mark.parametrize("values, worst", [((39.8, 39.5), 39.5), ((39.5, 39.8), 39.5)])
def test_listed_target_keeps_its_worst_figure_in_both_orders(values, worst):
    design = ldo.read_design(DESIGN)
    design["unmet"] = {"psrr_10k_min_db": {"attempts": ["a", "b", "c"]}}
    judge = ldo.Judge(design)
    for number, value in enumerate(values):
        assert not judge.check("psrr_10k_min_db", value, f"condition {number}")
    assert judge.unmet["psrr_10k_min_db"][0] == worst


@pytest.mark.parametrize("values, worst", [((9.0, 12.0, 11.0), 12.0), ((12.0, 9.0, 11.0), 12.0)])
def test_listed_upper_bound_keeps_its_greatest_figure_in_both_orders(values, worst):
    design = ldo.read_design(DESIGN)
    design["unmet"] = {"startup_max_us": {"attempts": ["a", "b", "c"]}}
    judge = ldo.Judge(design)
    for value in values:
        judge.check("startup_max_us", value, "here", lower_bound=False)
    assert judge.unmet["startup_max_us"][0] == worst


def figures_with(corner, sense, fba):
    condition = ldo.Condition(corner, 0.0, 0.0, 3.3)
    margins = {"SENSE": loop.Margins(sense, 1e5, 10.0, []), "FBA": loop.Margins(fba, 1e5, 10.0, [])}
    return ldo.Figures(condition, margins, np.array([]), 1.0, None)


@pytest.mark.parametrize("order", [0, 1])
def test_least_margin_is_picked_in_both_orders(order):
    items = [figures_with("tt", 60.0, 55.0), figures_with("ff_hot", 52.0, 70.0)]
    margin, label, worst = ldo.least_margin(items[::-1] if order else items)
    assert (margin, label, worst.condition.corner) == (52.0, "SENSE", "ff_hot")


def test_least_margin_of_nothing_is_refused():
    with pytest.raises(ldo.DesignError, match="no margin"):
        ldo.least_margin([])


@pytest.mark.parametrize("order", [0, 1])
def test_least_damping_is_picked_in_both_orders(order):
    poles = [complex(-1.0, 1.0), complex(-1.0, 3.0), complex(-5.0, 0.0)]
    zeta, pole = ldo.least_damping(np.array(poles[::-1] if order else poles))
    assert pole == complex(-1.0, 3.0)
    assert zeta == pytest.approx(1 / np.sqrt(10))


def rs_row(rs, pm, damping, psrr):
    condition = ldo.Condition("tt", 0.0, 0.0, 3.3)
    return {"rs": rs, "failed": None, "pm_deg": pm, "pm_break": "FBA", "pm_condition": condition,
            "damping": damping, "damping_condition": condition, "psrr_16m_db": psrr}


@pytest.mark.parametrize("order", [0, 1])
def test_rs_farthest_from_the_targets_is_picked_in_both_orders(order):
    design = ldo.read_design(DESIGN)
    rows = [rs_row(1e3, 60.0, 0.6, 21.0), rs_row(3e3, 55.0, 0.55, 26.0)]
    assert ldo.pick_rs(design, rows[::-1] if order else rows)["rs"] == 3e3


def test_no_rs_that_meets_the_16_mhz_target_is_refused():
    design = ldo.read_design(DESIGN)
    with pytest.raises(ldo.DesignError, match="no Rs from 1000 to 3000 ohm meets") as error:
        ldo.pick_rs(design, [rs_row(1e3, 60.0, 0.6, 19.9), rs_row(3e3, 55.0, 0.55, 18.0)])
    assert "19.9 dB at 16 MHz" in str(error.value)


def test_no_rs_that_meets_the_damping_target_is_refused():
    design = ldo.read_design(DESIGN)
    with pytest.raises(ldo.DesignError, match="damping 0.440"):
        ldo.pick_rs(design, [rs_row(1e3, 60.0, 0.44, 25.0)])


# whole procedure

def test_small_design_meets_every_target_not_listed_as_out_of_reach(small_result):
    targets = small_result.design["targets"]
    listed = small_result.design.get("unmet", {})
    assert set(small_result.unmet) <= set(listed)
    margin, _, _ = ldo.least_margin(small_result.figures + small_result.between)
    assert margin >= targets["pm_min_deg"]
    assert min(item.damping for item in small_result.figures + small_result.between) >= targets["damping_min"]
    assert min(item.psrr_10k_db for item in small_result.psrr) >= targets["psrr_10k_min_db"]
    if "startup_max_us" not in listed:
        assert max(estimate["total"] for _, estimate in small_result.startups) * 1e6 <= targets["startup_max_us"]
    if "held_pm_min_deg" not in listed:
        assert min(margin for _, margin, _ in small_result.held) >= targets["held_pm_min_deg"]


def best_over_rs(key):
    return lambda result: max(row[key] for row in result.rs_table if row["failed"] is None)


# a margin or damping target past the best that any Rs step gives is refused by the Rs locus, and one just
# below the least of the chosen design is taken
@pytest.mark.parametrize("target, past, within, step, message", [
    ("pm_min_deg", best_over_rs("pm_deg"), lambda result: ldo.least_margin(result.figures + result.between)[0], 0.1,
     "no Rs from"),
    ("damping_min", best_over_rs("damping"), lambda result: min(item.damping for item in result.figures
                                                                 + result.between), 0.005, "no Rs from"),
    ("psrr_10k_min_db", lambda result: min(item.psrr_10k_db for item in result.psrr), None, 0.1,
     "least 10 kHz rejection"),
    ("startup_max_us", lambda result: max(estimate["total"] for _, estimate in result.startups) * 1e6, None, -0.01,
     "greatest start-up estimate"),
])
def test_procedure_refuses_a_target_just_past_its_own_figure(tmp_path, small_result, target, past, within, step,
                                                            message):
    # the target's own listing as out of reach is taken out, so that the procedure must refuse it
    unlisted = {rf"(?s)^\[unmet\.{target}\]\nattempts = \[\n.*?^\]\n": ""} if target == "startup_max_us" else {}
    value = past(small_result) + step
    refused(*run_size(write_design(tmp_path, {rf"^{target} = .*$": f"{target} = {value:.6g}", **unlisted}),
                      tmp_path), message)

    value = (within or past)(small_result) - step
    result, sizing, report = run_size(write_design(tmp_path, {rf"^{target} = .*$": f"{target} = {value:.6g}",
                                                              **unlisted}), tmp_path)
    assert result.returncode == 0, result.stderr
    assert sizing.exists() and report.exists()


def test_target_listed_as_out_of_reach_is_written_with_its_best_figure(tmp_path):
    attempts = '\n[unmet.psrr_16m_min_db]\nattempts = ["Rs 300 ohm", "Rs 1 kohm", "pass L 2 um"]\n'
    design = write_design(tmp_path, {r"^psrr_16m_min_db = .*$": "psrr_16m_min_db = 60.0"}, attempts)
    result, sizing, report = run_size(design, tmp_path)
    assert result.returncode == 0, result.stderr
    assert "unmet, listed as out of reach" in result.stdout
    text = report.read_text()
    assert re.search(r"\| least 16 MHz rejection \| [\d.]+ \| at least 60 dB \| unmet, best [\d.]+ at ", text)
    assert "- pass L 2 um" in text
    assert f"least 16 MHz rejection is listed as out of reach in {design}, after these attempts" in text
    assert sizing.read_text().startswith("# generated by thumbrule size")


def test_unlisted_target_out_of_reach_is_refused(tmp_path):
    design = write_design(tmp_path, {r"^psrr_16m_min_db = .*$": "psrr_16m_min_db = 60.0"})
    refused(*run_size(design, tmp_path), "no Rs from")


def test_sizing_file_reads_back_into_the_same_circuit(small_result, tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text(ldo.sizing_text(small_result, "design.toml"))
    plan, supplies, settings = ldo.load_plan(path)
    corner = small_result.corners["tt"]
    condition = ldo.Condition("tt", 1e-3, 0.0, supplies["tt"])
    again = ldo.evaluate(plan, corner, condition)
    first = ldo.evaluate(small_result.plan, corner, condition)
    for label in ("SENSE", "FBA"):
        assert again.margins[label].pm_deg == pytest.approx(first.margins[label].pm_deg, abs=0.2)
        assert again.margins[label].ugf_hz == pytest.approx(first.margins[label].ugf_hz, rel=0.01)
    assert settings == {key: ldo.figure(value) for key, value in ldo.startup_settings(small_result.design).items()}
    assert plan.lead_cap == small_result.plan.lead_cap > 0


def test_every_finger_is_within_the_limit(small_result):
    for group, device in small_result.plan.devices.items():
        assert 0 < device["w_finger_um"] <= 10.0, group
        assert device["w_um"] == pytest.approx(device["fingers"] * device["w_finger_um"])


def test_every_capacitor_is_square_units_within_the_limit(small_result):
    density = small_result.design["passives"]["cmim_f_per_um2"]
    sections = {name: section for name, section in ldo.sizing_sections(small_result).items()
                if section.get("model") == "cap_cmim"}
    assert set(sections) == {"cint", "cp", "c2", "cc", "cout", "ready_cap", "settle_cap", "lead_cap"}
    for name, section in sections.items():
        side = section["w_um"]
        assert section["l_um"] == side <= 30.0, name
        assert section["units"] * side ** 2 * density == pytest.approx(section["farad"], rel=5e-4), name
        # one unit fewer would not hold the capacitance within the limit
        assert (section["units"] - 1) * 30.0 ** 2 * density < section["farad"], name


@pytest.mark.parametrize("share, units", [(1.0, 4), (1 + 1e-6, 5)])
def test_capacitor_takes_the_least_count_of_30_um_units(share, units):
    design = ldo.read_design(DESIGN)
    density = design["passives"]["cmim_f_per_um2"]
    farad = 4 * 30.0 ** 2 * density * share
    section = ldo.passive_geometry(design, "cout", farad)
    assert section["units"] == units
    assert section["w_um"] == section["l_um"] == (30.0 if units == 4 else ldo.figure(math.sqrt(3600 * share / 5)))


# prediction

def predict(*arguments):
    return subprocess.run([sys.executable, "-m", "thumbrule.cli", "predict", *arguments, "--sizing", str(SIZING),
                           "--models", str(MODELS)], capture_output=True, text=True)


def test_predict_prints_both_breaks_rejection_and_start_up():
    result = predict("tt", "--iload", "1m", "--cload", "0")
    assert result.returncode == 0, result.stderr
    for pattern in (r"^SENSE: pm_deg = [\d.]+, ugf_hz = [\d.e+]+$", r"^FBA: pm_deg = [\d.]+, ugf_hz = [\d.e+]+$",
                    r"^psrr_10k_db = [\d.]+$", r"^psrr_16m_db = [\d.]+$", r"^startup_us = [\d.]+ "):
        assert re.search(pattern, result.stdout, flags=re.M), result.stdout


@pytest.mark.parametrize("arguments, message", [
    (("nokit", "--iload", "1m", "--cload", "0"), "no operating point for the corner nokit"),
    (("tt", "--iload", "9m", "--cload", "0"), "outside 0 to 0.005 A"),
    (("tt", "--iload", "one", "--cload", "0"), "--iload one is not a number"),
    (("tt", "--iload", "1m", "--cload=-1n"), "is negative"),
])
def test_predict_refusals(arguments, message):
    result = predict(*arguments)
    assert result.returncode == 1
    assert message in result.stderr, result.stderr


@pytest.mark.parametrize("line", ["replica_ss_cold_full_load", "gate_tt_no_load"])
def test_predict_refuses_a_sizing_without_an_operating_figure(tmp_path, line):
    text = re.sub(rf"(?m)^{line} = .*\n", "", SIZING.read_text())
    (tmp_path / "sizing.toml").write_text(text)
    with pytest.raises(ldo.DesignError, match="has no (gate voltages|replica shares) for"):
        ldo.load_plan(tmp_path / "sizing.toml")


def test_replica_current_takes_its_share_at_each_end_of_the_load():
    plan, _, _ = ldo.load_plan(SIZING)
    corner = ldo.load_corners(["ss_cold"], MODELS)["ss_cold"]
    rest_share, full_share = plan.operating["replica_share"]["ss_cold"]
    rest = plan.rest(corner)
    for load, share in ((0.0, rest_share), (plan.operating["full_load"], full_share)):
        expected = (load + rest) * share / plan.tracking["replica_ratio"]
        assert plan.currents(corner, load)["Mreplica"] == pytest.approx(expected, rel=1e-9)
    middle = plan.currents(corner, 1e-3)["Mreplica"] * plan.tracking["replica_ratio"] / (1e-3 + rest)
    assert rest_share < middle < full_share


def test_predict_refuses_a_garbled_sizing(tmp_path):
    text = SIZING.read_text().replace("[tracking]", "[tracked]")
    (tmp_path / "sizing.toml").write_text(text)
    result = subprocess.run([sys.executable, "-m", "thumbrule.cli", "predict", "tt", "--iload", "0", "--cload", "0",
                             "--sizing", str(tmp_path / "sizing.toml"), "--models", str(MODELS)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "has no [tracking] section" in result.stderr


def test_prediction_at_ff_hot_moves_with_the_resistor_ratio():
    plan, supplies, _ = ldo.load_plan(SIZING)
    corner = ldo.load_corners(["ff_hot"], MODELS)["ff_hot"]
    drawn = fit.Corner(corner.name, corner.models, {**corner.passives, "rhigh": 1.0, "rppd": 1.0})
    condition = ldo.Condition("ff_hot", 0.0, 0.0, supplies["ff_hot"])
    scaled, plain = ldo.evaluate(plan, corner, condition), ldo.evaluate(plan, drawn, condition)
    ratio = scaled.margins["SENSE"].ugf_hz / plain.margins["SENSE"].ugf_hz
    # rhigh is 0.596 of its typical value at ff_hot, so the integrator and the divider are faster
    assert corner.passives["rhigh"] < 0.7
    assert ratio > 1.2, ratio


# the committed sizing must be what the procedure writes

def make_size_check(folder):
    return subprocess.run(["make", "-s", "-C", str(folder), "size-check"], capture_output=True, text=True)


def test_size_check_fails_when_the_sizing_is_not_reproduced(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path)
    shutil.copytree(MODELS, tmp_path / "models")
    (tmp_path / "ip/ldo").mkdir(parents=True)
    (tmp_path / "ip/ldo/design.toml").write_text(design_text())
    for notes in ("schematic_check.md", "loop_check.md", "layout_check.md"):
        shutil.copy(ROOT / "ip/ldo" / notes, tmp_path / "ip/ldo")
    first = subprocess.run([sys.executable, "-m", "thumbrule.cli", "size", "ip/ldo/design.toml", "--sizing",
                            "ip/ldo/sizing.toml", "--report", "doc/ldo_design.md"], cwd=tmp_path, capture_output=True,
                           text=True)
    assert first.returncode == 0, first.stderr

    result = make_size_check(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr

    committed = tmp_path / "ip/ldo/sizing.toml"
    committed.write_text(committed.read_text().replace("fingers = ", "fingers = 1", 1))
    result = make_size_check(tmp_path)
    assert result.returncode != 0
    assert "is not what thumbrule size writes" in result.stdout + result.stderr

    committed.unlink()
    result = make_size_check(tmp_path)
    assert result.returncode != 0


def test_rz_cancels_the_output_pole_at_its_load():
    design = ldo.read_design(DESIGN)
    corners = ldo.load_corners(design["conditions"]["corners"], MODELS)
    first = corners[design["conditions"]["corners"][0]]
    vdd = design["corner_vdd"][first.name]
    values = {}
    for load in (0.0, 1e-3):
        design["compensation"]["rz_load"] = load
        plan = ldo.initial_plan(design)
        plan.devices = ldo.size_devices(design, plan, first, vdd)
        notes = ldo.compensate(design, plan, corners)
        parts = ldo.small_signal(plan, first, ldo.Condition(first.name, load, 0.0, vdd), ["M6", "M7", "M8", "M9"])
        cc = plan.passives["cc"]
        assert plan.passives["rz"] == pytest.approx((1 + notes["node_x"] / cc) / ldo.output_gm(parts), rel=1e-9)
        values[load] = plan.passives["rz"]
    # the load-tracking bias raises the output stage's gm, so cancelling at 1 mA takes a smaller Rz
    assert 0.5 < values[1e-3] / values[0.0] < 0.9


@pytest.mark.parametrize("order", [0, 1])
def test_corner_that_needs_the_largest_cint_sets_it_in_both_orders(order):
    design = ldo.read_design(DESIGN)
    corners = ldo.load_corners(design["conditions"]["corners"], MODELS)
    if order:
        corners = dict(reversed(list(corners.items())))
    plan = ldo.initial_plan(design)
    plan.devices = ldo.size_devices(design, plan, corners["tt"], design["corner_vdd"]["tt"])
    notes = ldo.compensate(design, plan, corners)
    needed = {name: entry["cint"] for name, entry in notes["placements"].items()}
    assert len(set(needed.values())) == len(needed)
    assert notes["placed"] == max(needed, key=needed.get)
    assert plan.passives["cint"] == max(needed.values())


def test_package_resonance_is_left_out_of_the_damping_bar_and_loop_pairs_are_kept():
    from thumbrule import locus, mna

    plan, supplies, _ = ldo.load_plan(SIZING)
    corner = ldo.load_corners(["tt"], MODELS)["tt"]
    built = ldo.circuit(plan, corner, ldo.Condition("tt", 0.0, 1e-9, supplies["tt"]))
    system = mna.build(built, corner.models)
    poles = locus.pencil_roots(system.G, system.C)

    # 1.7 nH against 104 pF in series with 1 nF rings near 400 MHz with a damping ratio near 0.02
    everything, pole = ldo.least_damping(poles)
    assert everything < 0.05 and 2e8 < abs(pole) / (2 * np.pi) < 6e8
    kept, pole = ldo.least_damping(ldo.loop_pairs(built, corner.models, poles))
    assert kept > 0.45 and abs(pole) / (2 * np.pi) < 1e7
    assert ldo.least_damping(ldo.loop_pairs(built, corner.models, poles, tolerance=0.0))[0] == everything
