import importlib.util
import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
from layout_cases import (ACTIV, CONT, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PSD, VIA1, VIA2, VIA3, VIA4,
                          box, ldo_gds, shift)

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "ip/ldo/layout/check_layout.py"


def checker():
    spec = importlib.util.spec_from_file_location("check_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CHECK = checker()


def faults(path):
    try:
        return CHECK.check(str(path))
    except CHECK.LayoutError as error:
        return [str(error)]


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def single(found, *parts):
    assert len(found) == 1, found
    for part in parts:
        assert part in found[0], found
    return found[0]


def edit(path, change):
    layout = db.Layout()
    layout.read(str(path))
    change(layout, layout.top_cell())
    layout.write(str(path))


def add(path, layer, *boxes):
    def insert(layout, top):
        for corners in boxes:
            top.shapes(layout.layer(*layer)).insert(box(*corners))
    edit(path, insert)


# whole script

def test_clean_layout_passes(tmp_path):
    result = run(ldo_gds(tmp_path / "ldo.gds"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == ["check-layout: PASS"]


def test_removed_fb_shield_fails_with_every_bare_side(tmp_path):
    result = run(ldo_gds(tmp_path / "ldo.gds", shields={"FB outer": []}))
    assert result.returncode == 1, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines[-1] == "check-layout: FAIL, 2 faults"
    assert lines[:-1] == [
        "check-layout: FB Metal4 east side from (40.000, 55.000) to (40.000, 40.000) has no shield "
        "from (40.000, 55.000) to (40.000, 40.000)",
        "check-layout: FB Metal4 south side from (40.000, 40.000) to (10.000, 40.000) has no shield "
        "from (40.000, 40.000) to (10.000, 40.000)",
    ]


def test_missing_gds_fails_from_the_command_line(tmp_path):
    result = run(tmp_path / "ldo.gds")
    assert result.returncode == 1
    assert result.stdout.splitlines() == [f"check-layout: cannot read {tmp_path / 'ldo.gds'}: no such file",
                                          "check-layout: FAIL, 1 faults"]


@pytest.mark.parametrize("arguments", [[], ["a.gds", "b.gds"], ["--help"]])
def test_wrong_command_line_exits_2(arguments):
    result = run(*arguments)
    assert result.returncode == 2
    assert "usage: check_layout.py LDO_GDS" in result.stderr


def test_without_klayout_fails(tmp_path):
    # an empty klayout package ahead of the installed one hides klayout.db
    (tmp_path / "stub/klayout").mkdir(parents=True)
    (tmp_path / "stub/klayout/__init__.py").write_text("")
    result = subprocess.run([sys.executable, str(SCRIPT), "ldo.gds"], capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(tmp_path / "stub")))
    assert result.returncode == 1
    assert "check-layout: the klayout Python module is not installed" in result.stdout
    assert result.stdout.splitlines()[-1] == "check-layout: FAIL, 1 faults"


def test_exception_inside_the_check_fails(tmp_path, monkeypatch, capsys):
    def broken(*arguments):
        raise ValueError("no net")

    monkeypatch.setattr(CHECK, "check_shields", broken)
    assert CHECK.main(["check_layout.py", str(ldo_gds(tmp_path / "ldo.gds"))]) == 1
    assert capsys.readouterr().out.splitlines() == ["check-layout: the check stopped on ValueError: no net",
                                                    "check-layout: FAIL, 1 faults"]


# guard ring

def test_ring_of_four_abutting_rectangles_passes(tmp_path):
    assert faults(ldo_gds(tmp_path / "ldo.gds", ring="abutting")) == []


def test_ring_open_by_one_grid_step_fails(tmp_path):
    single(faults(ldo_gds(tmp_path / "ldo.gds", ring="open")), "guard ring is not closed")


def test_ring_broken_by_nwell_fails(tmp_path):
    path = ldo_gds(tmp_path / "ldo.gds")
    add(path, NWELL, (38, 12, 42, 14))
    single(faults(path), "guard ring is not closed")


def test_ring_round_ldo_pass_alone_fails(tmp_path):
    single(faults(ldo_gds(tmp_path / "ldo.gds", amp_at=(42, 8))), "ldo_amp is not inside the guard ring round ldo_pass")


def test_ring_not_on_vss_fails(tmp_path):
    single(faults(ldo_gds(tmp_path / "ldo.gds", ring_via=False)), "guard ring round ldo_pass and ldo_amp is not on VSS")


# a strap from the ring's Metal1 through a diffusion, then Via1 and Via2 up to the plane
BRIDGE = [(CONT, [(42.1, 26.1, 42.26, 26.26), (43.6, 26.6, 43.76, 26.76)]),
          (METAL1, [(5, 26, 42.5, 26.4), (43.5, 26.5, 44, 29.5)]),
          (VIA1, [(43.65, 29.1, 43.84, 29.29)]),
          (METAL2, [(43.5, 29, 44, 29.5)]),
          (VIA2, [(43.65, 29.1, 43.84, 29.29)]),
          (ACTIV, [(42, 26, 44, 27)])]


@pytest.mark.parametrize("diffusion, layers", [
    ("nmos", []),
    ("pmos", [PSD, NWELL]),
    ("tap", [PSD]),
])
def test_ring_reaches_vss_through_a_substrate_tap_only(tmp_path, diffusion, layers):
    path = ldo_gds(tmp_path / "ldo.gds", ring_via=False)
    for layer, boxes in BRIDGE + [(layer, [(41.9, 25.9, 44.1, 27.1)]) for layer in layers]:
        add(path, layer, *boxes)
    if diffusion == "tap":
        assert faults(path) == []
    else:
        single(faults(path), "is not on VSS")


# side shields

@pytest.mark.parametrize("shield, bare", [
    ((9, 33.5, 51, 34), None),
    ((9, 33.505, 51, 34.005), "from (10.000, 32.500) to (50.000, 32.500)"),
])
def test_shield_just_within_the_gap_passes(tmp_path, shield, bare):
    found = faults(ldo_gds(tmp_path / "ldo.gds", shields={"VREF north": [shield]}))
    if bare is None:
        assert found == []
    else:
        single(found, "VREF Metal4 north side", f"has no shield {bare}")


@pytest.mark.parametrize("top, shield, bare", [
    (33, 33.5, []),
    (33.005, 33.505, ["VREF Metal4 west side", "VREF Metal4 east side"]),
])
def test_wire_end_of_end_max_needs_no_shield(tmp_path, top, shield, bare):
    found = faults(ldo_gds(tmp_path / "ldo.gds", metal4_extra=[(10, 32.5, 50, top)],
                           shields={"VREF north": [(9, shield, 51, shield + 0.5)]}))
    assert sorted(fault.split(" from ")[0] for fault in found) == sorted(bare), found
    assert all("has no shield" in fault for fault in found)


def test_shield_on_metal3_does_not_count(tmp_path):
    path = ldo_gds(tmp_path / "ldo.gds", shields={"VREF north": []})
    add(path, METAL3, (9, 33, 51, 33.5))
    single(faults(path), "VREF Metal4 north side", "has no shield from (10.000, 32.500) to (50.000, 32.500)")


def test_shield_cut_short_fails(tmp_path):
    found = faults(ldo_gds(tmp_path / "ldo.gds", shields={"VREF south": [(9, 31, 49.5, 31.5)]}))
    single(found, "VREF Metal4 south side from (50.000, 32.000) to (10.000, 32.000) "
                  "has no shield from (50.000, 32.000) to (49.500, 32.000)")


def test_other_metal_between_wire_and_shield_fails(tmp_path):
    found = faults(ldo_gds(tmp_path / "ldo.gds", metal4_extra=[(20, 32.7, 22, 32.8)]))
    single(found, "VREF Metal4 north side", "has no shield from (20.000, 32.500) to (22.000, 32.500)")


def test_other_metal_in_an_inner_corner_fails(tmp_path):
    found = faults(ldo_gds(tmp_path / "ldo.gds", metal4_extra=[(39.2, 41.2, 39.3, 41.4)]))
    single(found, "FB Metal4 west side", "has no shield from (39.500, 41.200) to (39.500, 41.400)")


def test_inner_shield_pulled_back_from_the_corner_fails(tmp_path):
    found = faults(ldo_gds(tmp_path / "ldo.gds", shields={"FB inner": [(9, 41, 38, 41.5), (38.5, 42, 39, 56)]}))
    assert found == [
        "FB Metal4 north side from (10.000, 40.500) to (39.500, 40.500) has no shield "
        "from (38.000, 40.500) to (39.500, 40.500)",
        "FB Metal4 west side from (39.500, 40.500) to (39.500, 55.000) has no shield "
        "from (39.500, 40.500) to (39.500, 42.000)",
    ]


def test_branch_shield_with_a_gap_fails(tmp_path):
    found = faults(ldo_gds(tmp_path / "ldo.gds", shields={"FBA west": [(9, 61, 24.5, 61.5), (24, 62, 24.5, 67)]}))
    single(found, "FBA Metal4 west side", "has no shield from (25.000, 61.500) to (25.000, 62.000)")


# plane below

def test_plane_cut_under_a_segment_fails(tmp_path):
    found = faults(ldo_gds(tmp_path / "ldo.gds", plane_cut=(20, 31.8, 22, 32.7)))
    single(found, "VREF Metal4 has no plane below from (20.000, 32.000) to (22.000, 32.500)")


@pytest.mark.parametrize("hole, count", [(0.5, 0), (1.5, 4)])
def test_plane_hole_round_the_own_via(tmp_path, hole, count):
    found = faults(ldo_gds(tmp_path / "ldo.gds", hole=hole))
    assert len(found) == count, found
    assert all("has no plane below" in fault for fault in found)


@pytest.mark.parametrize("layers, bare", [
    ([VIA3], False),
    ([VIA4, METAL5], False),
    ([], True),
])
def test_plane_cut_round_a_via_of_the_wire(tmp_path, layers, bare):
    path = ldo_gds(tmp_path / "ldo.gds", plane_cut=(29.5, 31.8, 30.5, 32.7))
    for layer in layers:
        add(path, layer, (30.155, 32.155, 30.345, 32.345))
    found = faults(path)
    if bare:
        single(found, "VREF Metal4 has no plane below from (29.500, 32.000) to (30.500, 32.500)")
    else:
        assert found == []


# layouts that cannot be judged

def garbled(path):
    path.write_bytes(random.Random(7).randbytes(4000))


def truncated(path):
    data = ldo_gds(path).read_bytes()
    path.write_bytes(data[:len(data) // 2])


def renamed_top(layout, top):
    top.name = "ldo_top"


def amp_twice(layout, top):
    core = layout.cell("ldo_core")
    top.insert(db.CellInstArray(core.cell_index(), db.Trans(0, 0)))


def label_off_metal(layout, top):
    top.shapes(layout.layer(50, 2)).insert(db.Text("FB", shift(70, 50)))


@pytest.mark.parametrize("make, message", [
    (garbled, "Stream has unknown format"),
    (truncated, "Unexpected end-of-file"),
    (lambda path: ldo_gds(path, drop_labels=("SENSE",)), "label SENSE is missing from the top cell"),
    (lambda path: ldo_gds(path, drop_labels=("VSS",)), "label VSS is missing from the top cell"),
    (lambda path: ldo_gds(path, amp=False), "cell ldo_amp is missing"),
    (lambda path: edit(ldo_gds(path), amp_twice), "ldo_amp is placed 2 times in ldo, not once"),
    (lambda path: ldo_gds(path, spare_top=True), "holds 2 top cells (ldo, spare), not one"),
    (lambda path: edit(ldo_gds(path), renamed_top), "is ldo_top, not ldo"),
    (lambda path: edit(ldo_gds(path), label_off_metal), "label FB at (70.000, 50.000) on 50/2 is not on Metal4"),
])
def test_layout_that_cannot_be_judged_fails(tmp_path, make, message):
    path = tmp_path / "ldo.gds"
    make(path)
    single(faults(path), message)


def test_missing_metal4_fails(tmp_path):
    found = faults(ldo_gds(tmp_path / "ldo.gds", metal4=False))
    assert found[0] == "layer Metal4 (50/0) has no shapes"
    assert all("is not on Metal4" in fault for fault in found[1:])


def test_net_without_metal4_fails(tmp_path):
    path = ldo_gds(tmp_path / "ldo.gds", drop_labels=("SENSE",))

    def move_sense(layout, top):
        shapes = top.shapes(layout.layer(*METAL4))
        for shape in list(shapes.each()):
            if shape.box == box(60, 30, 60.5, 66):
                shapes.erase(shape)
        top.shapes(layout.layer(30, 25)).insert(db.Text("SENSE", shift(60.25, 30.25)))

    edit(path, move_sense)
    single(faults(path), "SENSE has no Metal4")


def test_net_on_vss_fails(tmp_path):
    path = ldo_gds(tmp_path / "ldo.gds")
    add(path, METAL4, (30, 32.5, 30.5, 33))
    single(faults(path), "VREF is on the VSS net")
