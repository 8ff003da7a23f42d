import re
from pathlib import Path

import pytest

from thumbrule import ldo, ldo_network, xschem

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = [ROOT / "ip/ldo/xschem/ldo.sch", ROOT / "ip/ldo/xschem/ldo_pass.sch"]
DESIGN = ROOT / "ip/ldo/design.toml"
SIZING = ROOT / "ip/ldo/sizing.toml"


def loop_elements():
    """Element of the procedure's small-signal regulator and the sizing section it takes its size from."""
    plan, supplies, _ = ldo.load_plan(SIZING)
    corner = ldo.load_corners(["tt"], ROOT / "models")["tt"]
    text = ldo.netlist(plan, corner, ldo.Condition("tt", 0.0, 0.0, supplies["tt"]))
    names = [line.split()[0] for line in text.splitlines()[1:] if line and not line.startswith(".")]
    sections = ldo.element_sections()
    return {name: sections.get(name) or name.split("_")[0].lower() for name in names
            if name not in ldo.BENCH_ELEMENTS and not name.startswith("W")}


def differences(texts):
    """What one side has and the other lacks, and sizing sections that disagree."""
    drawn = {}
    for text in texts:
        for instance in xschem.kit_instances(text):
            drawn[instance.name] = instance.sizing
    expected = {**loop_elements(), **ldo_network.ELEMENTS}
    problems = [f"{name} is in the small-signal regulator but not in the templates"
                for name in sorted(set(loop_elements()) - set(drawn))]
    problems += [f"{name} is in the templates but neither in the small-signal regulator nor in the bias network"
                 for name in sorted(set(drawn) - set(expected))]
    problems += [f"{name} takes sizing section [{drawn[name]}], the tool sizes it from [{expected[name]}]"
                 for name in sorted(set(drawn) & set(expected)) if drawn[name] != expected[name]]
    return problems


def test_templates_hold_the_elements_of_the_small_signal_regulator():
    assert differences([path.read_text() for path in TEMPLATES]) == []


def test_every_network_section_is_written_by_the_procedure():
    sizing = ldo.read_toml(SIZING)
    missing = sorted(set(ldo_network.ELEMENTS.values()) - set(sizing))
    assert missing == []


@pytest.mark.parametrize("name", ["Cint", "Rs", "M9", "R2_3"])
def test_template_without_an_element_of_the_tool_fails(name):
    text = TEMPLATES[0].read_text()
    pattern = rf"^C \{{[^}}]*\}} \S+ \S+ \S+ \S+ \{{name={name}\n.*?\n\}}\n"
    stripped, count = re.subn(pattern, "", text, flags=re.M | re.S)
    assert count == 1
    assert differences([stripped, TEMPLATES[1].read_text()]) == [
        f"{name} is in the small-signal regulator but not in the templates"]


def test_template_with_an_element_the_tool_lacks_fails():
    text = TEMPLATES[0].read_text().replace("{name=Mbleed\n", "{name=Mbleed2\n")
    problems = differences([text, TEMPLATES[1].read_text()])
    assert "Mbleed2 is in the templates but neither in the small-signal regulator nor in the bias network" in problems


def test_template_sized_from_another_section_fails():
    text = TEMPLATES[0].read_text().replace("{name=M7\nl=1u\nw=1u\nng=1\nm=1\nmodel=sg13_hv_nmos\nspiceprefix=X\n"
                                            "sizing=pulldown", "{name=M7\nl=1u\nw=1u\nng=1\nm=1\nmodel=sg13_hv_nmos\n"
                                            "spiceprefix=X\nsizing=dump")
    assert differences([text, TEMPLATES[1].read_text()]) == [
        "M7 takes sizing section [dump], the tool sizes it from [pulldown]"]
