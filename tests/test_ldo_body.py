from pathlib import Path

import pytest

from thumbrule import ldo, mna

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "ip/ldo/sizing.toml"


def regulator(corner_name="tt", vdd=None):
    plan, supplies, _ = ldo.load_plan(SIZING)
    corner = ldo.load_corners([corner_name], ROOT / "models")[corner_name]
    condition = ldo.Condition(corner_name, 1e-3, 0.0, supplies[corner_name] if vdd is None else vdd)
    return plan, corner, mna.Circuit.parse(ldo.netlist(plan, corner, condition))


def test_every_device_takes_its_source_bulk_voltage_from_the_node_estimates():
    plan, _, built = regulator()
    biases = {element.name: float(element.options["vsb"]) for element in built.elements if element.kind == "M"}
    operating = plan.operating
    assert biases == pytest.approx({**dict.fromkeys(ldo.DEVICE_NODES, 0.0), "Mpass": plan.vout, "Mreplica": plan.vout,
                                    "M8": operating["vsg_pullup"], "M9": operating["vgs_mirror"]}, abs=1e-6)


def test_every_device_of_the_regulator_has_its_junctions():
    _, corner, built = regulator("ss_cold")
    system = mna.build(built, corner.models)
    for name in ldo.DEVICE_NODES:
        assert system.values[f"{name}.cdb"] > 0 and system.values[f"{name}.csb"] > 0
        drain, _, source, bulk = ldo.DEVICE_NODES[name].split()
        assert system.element(f"{name}.cdb").nodes == (drain, bulk)
        assert system.element(f"{name}.csb").nodes == (source, bulk)


def test_node_without_an_estimate_is_refused(monkeypatch):
    plan, _, _ = regulator()
    monkeypatch.setitem(ldo.DEVICE_NODES, "M9", "P 0 N1 0")
    with pytest.raises(ldo.DesignError, match="M9: the procedure has no voltage estimate for node N1"):
        ldo.body_biases(plan, 3.3)
