import re
from pathlib import Path

import pytest
from conftest import run_kit_deck

from thumbrule import ekv, ldo

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
CORNER = "ff_hot"
CLOAD = 1e-9
TEMP_C = 125.0

# the bench has no current limit, so it lacks the tool's slew of 0.1 us (under 2 % of the total), and its
# follower gains a little during the ramp; the two agree within 3 %. Halving or doubling tau moves the ratio
# to 0.59 or 1.87, and halving or doubling the level I/(gm + gmb) to about 0.66 or 1.43
RATIO_BAR = (0.85, 1.18)
WEAK_SHARE = 0.15
TAU_SHARE = 1e-9
VOUT_V = 0.002

NUMBER = r"[-+]?\d\.\d+e[-+]\d+"


class OutputError(Exception):
    pass


def measured(output, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", output, re.M)
    if len(found) != 1:
        raise OutputError(f"the output has {len(found)} lines '{name} = <number>', not one")
    return float(found[0])


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    plan, supplies, settings = ldo.load_plan(ROOT / "ip/ldo/sizing.toml")
    corner = ldo.load_corners([CORNER], ROOT / "models")[CORNER]
    vdd = supplies[CORNER]
    device = plan.devices["pass"]
    assert device["model"] == "sg13_hv_nmos"
    rest = plan.currents(corner, 0.0)["Mpass"]
    capacitance = plan.passives["cout"] * corner.passives["cap_cmim"] + plan.output["c_pad"] + CLOAD
    values = {"w": f"{device['w_um']:.6g}", "l": f"{device['l_um']:g}", "fingers": device["fingers"],
              "vdd": f"{vdd:g}", "vout": f"{plan.vout:g}", "rest": f"{rest:.6e}"}

    # final gate voltage
    text = (CASES / "ldo_startup_gate.sp").read_text().format(**values)
    gate = measured(run_kit_deck(tmp_path_factory.mktemp("gate"), text), "vgate")

    # start-up with the gate ramped to it
    text = (CASES / "ldo_startup_ramp.sp").read_text().format(
        ramp=f"{settings['ramp']:.6e}", gate=f"{gate:.6f}", capacitance=f"{capacitance:.6e}", **values)
    output = run_kit_deck(tmp_path_factory.mktemp("ramp"), text)

    perfect = {**settings, "handover": 1e-9}
    return {"plan": plan, "corner": corner, "vdd": vdd, "rest": rest, "capacitance": capacitance,
            "perfect": perfect, "output": output,
            "estimate": ldo.startup(plan, corner, ldo.Condition(CORNER, 0.0, CLOAD, vdd), perfect)}


def ratio(estimate, output):
    return estimate["total"] / measured(output, "settle")


def test_startup_agrees_with_the_kit(bench):
    assert abs(measured(bench["output"], "vfinal") - bench["plan"].vout) < VOUT_V
    assert RATIO_BAR[0] <= ratio(bench["estimate"], bench["output"]) <= RATIO_BAR[1]


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_scaled_capacitance_is_caught(bench, factor):
    cload = CLOAD + (factor - 1) * bench["capacitance"]
    condition = ldo.Condition(CORNER, 0.0, cload, bench["vdd"])
    estimate = ldo.startup(bench["plan"], bench["corner"], condition, bench["perfect"])
    assert not RATIO_BAR[0] <= ratio(estimate, bench["output"]) <= RATIO_BAR[1]


def test_tau_agrees_with_the_fit(bench):
    plan, corner, rest = bench["plan"], bench["corner"], bench["rest"]
    device = plan.devices["pass"]
    model = corner.models[device["model"]]
    w, l = device["w_um"] * 1e-6, device["l_um"] * 1e-6
    vds = plan.drains(corner, bench["vdd"], plan.currents(corner, 0.0))["Mpass"]
    conductance = ekv.gm(model, rest, w, l, vds) + ekv.gmb(model, rest, w, l, vds)
    tau = bench["estimate"]["tau"]
    assert abs(bench["capacitance"] / conductance / tau - 1) < TAU_SHARE

    # weak inversion
    ut = ekv.BOLTZMANN * (TEMP_C + 273.15) / ekv.CHARGE
    assert abs(bench["capacitance"] * ut / rest / tau - 1) < WEAK_SHARE


@pytest.mark.parametrize("change", ["missing", "garbled"])
def test_a_missing_or_garbled_measure_fails(bench, change):
    output = bench["output"]
    line = re.search(r"^settle\s*=.*$", output, re.M).group(0)
    broken = output.replace(line, "" if change == "missing" else "settle = failed")
    assert measured(output, "settle") > 0
    with pytest.raises(OutputError):
        measured(broken, "settle")
