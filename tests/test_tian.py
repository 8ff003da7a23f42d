import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest
from conftest import TIAN_POST, run_kit_deck, tian_deck, tian_post

from thumbrule import loop

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
LIMITS = ROOT / "signoff/ldo.limits.toml"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# the stand-in's divider and buffer output, and the bench's pad
DIVIDER_OHM = 100e3
OUTPUT_OHM = 1e3
PAD_F = 4e-12

# gain, lags and leads (zero, pole) in Hz. Each loop crosses unity three times, with its least margin at the
# first crossing or at the last.
LOOPS = {
    "least_first": (2000, [1e3, 2e3, 30e6, 60e6], [(300e3, 1e10)] * 3),
    "least_last": (200, [100, 3e6, 3e6, 3e6, 3e6], [(100e3, 1e10)] * 3),
}
LEAST_AT = {"least_first": 0, "least_last": 2}
FLAT = (1, [1e3], [])

# the bench's crossings against the return ratio's on a fine grid; the bench interpolates on 50 points a decade
TOLERANCE_DEG = 0.1
TOLERANCE_SHARE = 0.002


# the bench's control block on a linear stand-in

def stand_in(gain, lags, leads):
    stages = [f"lag hz={hz:g}" for hz in lags] + [f"lead zero_hz={zero:g} pole_hz={pole:g}" for zero, pole in leads]
    nodes = ["X", *(f"N{index}" for index in range(1, len(stages))), "G"]
    lines = [f"xstage{index} {nodes[index]} {nodes[index + 1]} {stage}" for index, stage in enumerate(stages)]
    return (CASES / "tian_stand_in.sp").read_text().format(gain=f"{gain:g}", stages="\n".join(lines))


def stand_in_ratio(frequencies, gain, lags, leads):
    """The stand-in's return ratio, at either break."""
    jf = 1j * np.asarray(frequencies, float)
    ratio = gain * np.ones(len(jf), complex)
    for hz in lags:
        ratio /= 1 + jf / hz
    for zero, pole in leads:
        ratio *= (1 + jf / zero) / (1 + jf / pole)
    load = 1 / (1 / (2 * DIVIDER_OHM) + 2 * np.pi * jf * PAD_F)
    return ratio * load / (OUTPUT_OHM + load) / 2


def run_stand_in(folder, design):
    return run_kit_deck(folder, tian_deck({"vdd": 3.3, "iload": 0, "cload": 0}, [], stand_in(*design)))


def crossings(section):
    hertz = re.findall(rf"(?m)^crossing_hz\s*=\s*({NUMBER})\s*$", section)
    degrees = re.findall(rf"(?m)^crossing_deg\s*=\s*({NUMBER})\s*$", section)
    assert len(hertz) == len(degrees), section
    return [(float(f), float(m)) for f, m in zip(hertz, degrees)]


def test_the_stand_in_stages_run_from_x_to_g():
    text = stand_in(*LOOPS["least_first"])
    assert re.search(r"(?m)^xstage0 X N1 lag ", text) and re.search(r"(?m)^xstage6 N6 G lead ", text), text


@pytest.mark.parametrize("name", sorted(LOOPS))
def test_the_bench_takes_the_least_margin_over_every_crossing(name, tmp_path):
    fine = np.logspace(1, 9, 16001)
    expected = loop.margins(fine, stand_in_ratio(fine, *LOOPS[name]))
    least = min(range(len(expected.crossings)), key=lambda index: expected.crossings[index][1])
    assert len(expected.crossings) == 3 and least == LEAST_AT[name], expected.crossings

    output = run_stand_in(tmp_path, LOOPS[name])
    reader = tian_post()
    found, figures = reader.sections(output), reader.probed(output)
    for cut in reader.BREAKS:
        measured = crossings(found[cut])
        assert len(measured) == len(expected.crossings), f"{cut}: {measured}"
        for (hertz, margin), (hertz_expected, margin_expected) in zip(measured, expected.crossings):
            assert abs(margin - margin_expected) < TOLERANCE_DEG, f"{cut}: {measured} against {expected.crossings}"
            assert abs(hertz / hertz_expected - 1) < TOLERANCE_SHARE, f"{cut}: {measured} against {expected.crossings}"
        pm, ugf = figures[cut]
        assert abs(pm - expected.pm_deg) < TOLERANCE_DEG, f"{cut}: pm_deg {pm} against {expected.pm_deg}"
        assert abs(ugf / expected.ugf_hz - 1) < TOLERANCE_SHARE, f"{cut}: ugf_hz {ugf} against {expected.ugf_hz}"


def test_a_loop_that_never_crosses_unity_prints_no_margin(tmp_path):
    fine = np.logspace(1, 9, 16001)
    assert np.abs(stand_in_ratio(fine, *FLAT)).max() < 1
    output = run_stand_in(tmp_path / "run", FLAT)
    assert sorted(tian_post().sections(output)) == ["fba", "sense"], output
    for name in ("pm_deg", "ugf_hz"):
        assert not re.search(rf"(?m)^{name}\s*=\s*{NUMBER}\s*$", output), output
    done = post(tmp_path, output, reply())
    assert done.returncode != 0 and not done.figures, done.stderr


# the post script, on a stand-in of the tool

class Done:
    def __init__(self, result, call):
        self.returncode, self.stderr, self.call = result.returncode, result.stderr, call
        self.figures = {}
        for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout):
            self.figures.setdefault(name, []).append(float(value))


def run_log(sense=(109.9189, 28356.45), fba=(93.2759, 352191.0), reverse=False):
    first, second = (("fba", fba), ("sense", sense)) if reverse else (("sense", sense), ("fba", fba))
    return (CASES / "tian_run.out").read_text().format(
        first=first[0], first_pm=f"{first[1][0]:.6e}", first_ugf=f"{first[1][1]:.6e}",
        second=second[0], second_pm=f"{second[1][0]:.6e}", second_ugf=f"{second[1][1]:.6e}")


def reply(sense=(108.40, 2.475e4), fba=(90.74, 3.323e5)):
    return (CASES / "tian_predict.txt").read_text().format(
        corner="tt", sense_pm=f"{sense[0]:.2f}", sense_ugf=f"{sense[1]:.4g}", fba_pm=f"{fba[0]:.2f}",
        fba_ugf=f"{fba[1]:.4g}")


def post(tmp_path, log, answer, exit_code=0, unset=()):
    """Runs a copy of the post script in a tree whose thumbrule package is the stand-in, from the project root."""
    tree = tmp_path / "tree"
    (tree / "benches").mkdir(parents=True)
    shutil.copy(TIAN_POST, tree / "benches")
    shutil.copytree(CASES / "tian_stub/thumbrule", tree / "thumbrule")
    run = tmp_path / "signoff_run"
    run.mkdir()
    if log is not None:
        (run / "run.log").write_text(log)
    (tmp_path / "reply.txt").write_text(answer)
    environment = dict(os.environ, SIGNOFF_DIR=str(run), SIGNOFF_CORNER="tt", SIGNOFF_ILOAD="0.001",
                       SIGNOFF_CLOAD="0.0", SIGNOFF_VDD="3.3", TIAN_STUB_REPLY=str(tmp_path / "reply.txt"),
                       TIAN_STUB_CALL=str(tmp_path / "call.json"), TIAN_STUB_EXIT=str(exit_code))
    for name in unset:
        environment.pop(name)
    result = subprocess.run([sys.executable, str(tree / "benches/tian_post.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    called = tmp_path / "call.json"
    return Done(result, json.loads(called.read_text()) if called.exists() else None)


def limits(row):
    with open(LIMITS, "rb") as stream:
        rows = {entry["name"]: entry for entry in tomllib.load(stream)["spec"]}
    return rows[row]


def test_the_post_runs_the_tool_of_its_own_tree(tmp_path):
    done = post(tmp_path, run_log(), reply())
    assert done.returncode == 0, done.stderr
    assert done.call == {"argv": ["predict", "tt", "--iload", "0.001", "--cload", "0.0", "--vdd", "3.3"],
                         "cwd": str((tmp_path / "tree").resolve()), "threads": "1"}
    assert done.figures["pm_error_deg"] == pytest.approx([1.5189, 2.5359], abs=1e-9)
    assert done.figures["ugf_ratio"] == pytest.approx([2.475e4 / 28356.45, 3.323e5 / 352191.0], rel=1e-5)


def test_the_rows_take_the_posts_figures():
    assert limits("pm_prediction")["figure"] == "tian.pm_error_deg"
    assert limits("ugf_prediction")["figure"] == "tian.ugf_ratio"


def test_the_tian_rows_hold_every_load_of_the_tool():
    with open(ROOT / "signoff/ldo.toml", "rb") as stream:
        between = {entry["name"]: entry for entry in tomllib.load(stream)["spec"]}["pm_between"]
    with open(ROOT / "ip/ldo/design.toml", "rb") as stream:
        conditions = tomllib.load(stream)["conditions"]
    assert between["figure"] == limits("pm")["figure"] == "tian.pm_deg"
    assert between["min"] == limits("pm")["min"]
    assert sorted(between["at"]["iload"] + limits("pm")["at"]["iload"]) == sorted(conditions["loads"])


@pytest.mark.parametrize("error, outside", [(10.01, True), (9.99, False)])
def test_a_margin_error_against_the_limit(error, outside, tmp_path):
    done = post(tmp_path, run_log(sense=(100.0 - error, 1e4)), reply(sense=(100.0, 1e4)))
    assert done.returncode == 0, done.stderr
    bar = limits("pm_prediction")["max"]
    assert done.figures["pm_error_deg"][0] == pytest.approx(error, abs=1e-6)
    assert (done.figures["pm_error_deg"][0] > bar) == outside


@pytest.mark.parametrize("ratio, outside", [(1.51, True), (0.66, True), (1.49, False), (0.67, False)])
def test_a_ugf_ratio_against_the_limits(ratio, outside, tmp_path):
    done = post(tmp_path, run_log(fba=(90.0, 1e4)), reply(fba=(90.0, ratio * 1e4)))
    assert done.returncode == 0, done.stderr
    row = limits("ugf_prediction")
    printed = done.figures["ugf_ratio"][1]
    assert printed == pytest.approx(ratio, rel=1e-6)
    assert (not row["min"] <= printed <= row["max"]) == outside


@pytest.mark.parametrize("reverse", [False, True])
def test_the_post_reads_each_break_by_its_line(reverse, tmp_path):
    log = run_log(sense=(100.0, 1e4), fba=(80.0, 2e5), reverse=reverse)
    done = post(tmp_path, log, reply(sense=(97.0, 1.1e4), fba=(68.0, 3e5)))
    assert done.returncode == 0, done.stderr
    assert done.figures["pm_error_deg"] == pytest.approx([3.0, 12.0], abs=1e-9)
    assert done.figures["ugf_ratio"] == pytest.approx([1.1, 1.5], rel=1e-9)


def garbled_logs():
    good = run_log()
    failed = ("Error: measure  pm_deg  find(AT) : out of interval\n"
              " meas ac pm_deg find margin when gain_db=0 cross=1 failed!\n")
    fba = good.index("loop broken at fba")
    fba_pm = "pm_deg              =  9.327590e+01\n"
    return {
        "missing": None,
        "empty": "",
        "no fba break": good[:fba],
        "fba break twice": good + good[fba:],
        "failed measure": good.replace(fba_pm, failed),
        "garbled number": good.replace("=  1.099189e+02", "=  1.09x189e+02"),
        "nan": good.replace("=  3.521910e+05", "=  nan"),
        "printed twice": good.replace(fba_pm, fba_pm * 2),
        "zero frequency": good.replace("=  2.835645e+04", "=  0.000000e+00"),
    }


@pytest.mark.parametrize("case", sorted(garbled_logs()))
def test_a_bad_run_log_fails_the_post(case, tmp_path):
    log = garbled_logs()[case]
    assert log is None or log != run_log(), f"the case {case} changed nothing"
    done = post(tmp_path, log, reply())
    assert done.returncode != 0 and not done.figures, done.stderr
    assert done.stderr.startswith("tian_post: "), done.stderr


def garbled_replies():
    good = reply()
    return {
        "empty": "",
        "no fba line": "\n".join(line for line in good.splitlines() if not line.startswith("FBA:")),
        "sense line twice": good.replace("FBA:", good.splitlines()[1] + "\nFBA:"),
        "garbled number": good.replace("pm_deg = 90.74", "pm_deg = 9O.74"),
        "nan": good.replace("ugf_hz = 2.475e+04", "ugf_hz = nan"),
        "infinite": good.replace("pm_deg = 108.40", "pm_deg = inf"),
        "other format": good.replace("SENSE: pm_deg = 108.40, ugf_hz", "SENSE: pm_deg = 108.40; ugf_hz"),
    }


@pytest.mark.parametrize("case", sorted(garbled_replies()))
def test_a_bad_predict_output_fails_the_post(case, tmp_path):
    answer = garbled_replies()[case]
    assert answer != reply(), f"the case {case} changed nothing"
    done = post(tmp_path, run_log(), answer)
    assert done.returncode != 0 and not done.figures, done.stderr


def test_a_predict_that_stops_fails_the_post(tmp_path):
    done = post(tmp_path, run_log(), reply(), exit_code=1)
    assert done.returncode != 0 and not done.figures
    assert "exit code 1" in done.stderr, done.stderr


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_ILOAD", "SIGNOFF_CLOAD", "SIGNOFF_VDD"])
def test_a_missing_setting_fails_the_post(name, tmp_path):
    done = post(tmp_path, run_log(), reply(), unset=[name])
    assert done.returncode != 0 and not done.figures
    assert name in done.stderr, done.stderr
