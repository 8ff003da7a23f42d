import math
import re
import tomllib
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from conftest import run_kit_deck

from thumbrule import cli, ekv, fit, ldo, report
from thumbrule.sweep import Passive, Sweep, SweepError, deck, parse, parse_passive, run_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
UT_27 = 1.380649e-23 * 300.15 / 1.602176634e-19


def plain_entry(l_um=1.0, n=1.3, i0=1e-7, **values):
    settings = dict(l_um=l_um, n=n, i0=i0, val_weak=6e6, val_strong=4e7, val_ic=30.0, val_slope=0.6, val_triode=0.05,
                    val_body_weak=0.7, val_body_strong=0.85, cgs_weak=1e-10, cgs_strong=1e-9, cgs_triode=8e-10,
                    cgd_weak=3e-10, cgd_strong=3e-10, cgd_triode=7e-10, cgb_weak=4e-10, cgb_strong=5e-11,
                    cgb_triode=1e-11, cap_ic=1.0, cap_slope=0.5, triode_beta=4e-5, triode_slope=2.0,
                    cgs_edge=1.2e-10, cgd_edge=1.2e-10, cgb_edge=0.0)
    settings.update(values)
    return ekv.Length(**settings)


JUNCTION = ekv.Junction(end=3e-10, shared=3.2e-10, phi=0.7, m=0.3, v_max=3.6)


def plain_model(n=1.3, i0=1e-7, theta=0.0, e_crit=1e30, lengths=(1.0,), drains=(0.6, 3.0), psi=0.8):
    return ekv.Model("sg13_hv_nmos", 27.0, tuple(
        ekv.Drain(vds, theta, e_crit, tuple(plain_entry(length, n, i0) for length in lengths)) for vds in drains),
        tuple((length, psi) for length in lengths), 1.2, JUNCTION)


def fitted(corner="tt", device="sg13_hv_nmos"):
    return fit.load_model(ROOT / f"models/{corner}.toml", device)


# hand calculation

def test_gm_at_ic_1_by_hand():
    # UT = 25.852 mV at 27 C, n UT = 33.608 mV, sqrt(1 + 0.5 + 1) = 1.5811, gm = 1 uA / 53.139 mV
    gm = ekv.gm(plain_model(), 1e-6, 10e-6, 1e-6, 1.5)
    assert gm == pytest.approx(18.819e-6, rel=1e-3)


@pytest.mark.parametrize("vds", [1.2, 1.5])
def test_fitted_gm_by_hand(vds):
    model = fitted()
    entry = model.at(0.45e-6, vds)
    i_d, w, l = 100e-6, 10e-6, 0.45e-6
    ic = i_d * l / (w * entry.i0)
    critical = 1 / (8 * (entry.n * UT_27) ** 2 * (entry.theta + 1 / (l * entry.e_crit)) ** 2)
    x = ic * (1 + ic / critical)
    by_hand = i_d / (entry.n * UT_27 * math.sqrt(x + 0.5 * math.sqrt(x) + 1))
    assert ekv.gm(model, i_d, w, l, vds) == pytest.approx(by_hand, rel=1e-9)
    assert ekv.ic_crit(model, l, vds) == pytest.approx(critical, rel=1e-9)
    assert 0.5e-3 < by_hand < 1e-3


def test_drain_interpolation_by_hand():
    model = fitted()
    low, high = model.drains[1], model.drains[2]
    assert (low.vds, high.vds) == (1.2, 1.8)
    left, right = low.lengths[0], high.lengths[0]
    middle = model.at(left.l_um * 1e-6, 1.5)
    assert middle.n == pytest.approx((left.n + right.n) / 2, rel=1e-12)
    assert middle.i0 == pytest.approx(math.sqrt(left.i0 * right.i0), rel=1e-12)
    assert middle.theta == pytest.approx((low.theta + high.theta) / 2, rel=1e-12, abs=1e-30)
    quarter = model.at(left.l_um * 1e-6, 1.35)
    assert quarter.n == pytest.approx(0.75 * left.n + 0.25 * right.n, rel=1e-12)
    assert model.at(left.l_um * 1e-6, 1.2).n == left.n


def test_gmb_is_n_minus_one_times_gm():
    model = fitted()
    gm = ekv.gm(model, 50e-6, 10e-6, 1e-6, 2.0)
    assert ekv.gmb(model, 50e-6, 10e-6, 1e-6, 2.0) == pytest.approx((model.at(1e-6, 2.0).n - 1) * gm, rel=1e-12)


def test_slope_factor_at_a_body_bias_by_hand():
    model = plain_model()

    # n - 1 = 0.3 sqrt(0.8/1.4) = 0.3 x 0.7559289 = 0.2267787
    entry = model.at(1e-6, 1.5, 0.6)
    assert entry.n == pytest.approx(1.2267787, rel=1e-7)
    assert entry.i0 == pytest.approx(1e-7 * 1.2267787 / 1.3, rel=1e-7)
    # (n - 1)/n = 0.1848571 against 0.2307692 at VSB = 0
    assert entry.cgb_weak == pytest.approx(4e-10 * 0.1848571 / 0.2307692, rel=1e-6)
    plain = model.at(1e-6, 1.5)
    assert (entry.cgb_strong, entry.cgs_weak, entry.val_ic, entry.val_triode) == \
        (plain.cgb_strong, plain.cgs_weak, plain.val_ic, plain.val_triode)

    # deep in weak inversion gm/ID is 1/(n UT), and gmb/gm is n - 1
    gm = ekv.gm(model, 1e-12, 10e-6, 1e-6, 1.5, 0.6)
    assert gm / ekv.gm(model, 1e-12, 10e-6, 1e-6, 1.5) == pytest.approx(1.3 / 1.2267787, rel=1e-4)
    assert ekv.gmb(model, 1e-12, 10e-6, 1e-6, 1.5, 0.6) / gm == pytest.approx(0.2267787, rel=1e-6)
    assert model.at(1e-6, 1.5, 0.0) == model.at(1e-6, 1.5)


def test_output_conductance_by_hand():
    model = plain_model()
    w, l = 10e-6, 1e-6

    # at IC = val_ic = 30 (30 uA) the strong share is 1/2, so VAL = sqrt(6e6 x 4e7) = 1.54919e7 V/m; the triode
    # share at ID L/W = 3 uA and 1.5 V is 1/(1 + (4e-5 x 2.25/3e-6)^2) = 1/901, which takes 0.05^(1/901) = 0.996681
    assert ekv.gds(model, 30e-6, w, l, 1.5) == pytest.approx(30e-6 / (1.54919e7 * 0.996681 * l), rel=1e-5)
    # at 0.6 V the triode share is 1/(1 + 4.8^2) = 0.0415973 and the factor 0.05^0.0415973 = 0.882837
    assert ekv.gds(model, 30e-6, w, l, 0.6) == pytest.approx(30e-6 / (1.54919e7 * 0.882837 * l), rel=1e-5)

    # deep in weak inversion VAL is val_weak; at IC = 1000 the strong share is 1/(1 + 0.03^0.6) = 0.891285, so
    # without the triode factor VAL = 6e6^0.108715 x 4e7^0.891285 = 3.25453e7 V/m
    assert ekv.gds(model, 1e-15, w, l, 3.0) == pytest.approx(1e-15 / (6e6 * l), rel=1e-5)
    entry = replace(model.at(l, 3.0), val_triode=1.0)
    assert ekv.early(entry, 1000 * 1e-7, 3.0) == pytest.approx(3.25453e7, rel=1e-5)


def test_output_conductance_at_a_body_bias_by_hand():
    model = plain_model()

    # the power of sqrt(psi/(psi + VSB)) is ln(1 + 0.6/0.8)/ln(1 + 1.2/0.8) = 0.610740 at 0.6 V and 1 at 1.2 V, so
    # the weak value is 0.7^0.610740 = 0.804257 and the strong one 0.85^0.610740 = 0.905510 times that at 0 V
    entry = model.at(1e-6, 1.5, 0.6)
    assert entry.val_weak == pytest.approx(6e6 * 0.804257, rel=1e-6)
    assert entry.val_strong == pytest.approx(4e7 * 0.905510, rel=1e-6)
    full = model.at(1e-6, 1.5, 1.2)
    assert full.val_weak == pytest.approx(6e6 * 0.7, rel=1e-12)
    assert full.val_strong == pytest.approx(4e7 * 0.85, rel=1e-12)
    assert ekv.gds(model, 1e-15, 10e-6, 1e-6, 1.5, 1.2) == pytest.approx(1e-15 / (6e6 * 0.7 * 1e-6), rel=1e-5)


def output_points(model, length, vds, vsb=0.0):
    i_d = np.logspace(-2, 2, 40) * 10e-6 * model.at(length, vds, vsb).i0 / length
    w = np.full(len(i_d), 10e-6)
    return {"id": i_d, "w": w, "l": np.full(len(i_d), length), "gds": ekv.gds(model, i_d, w, length, vds, vsb)}


def test_output_fit_returns_the_form_it_was_given():
    # val_weak and val_strong differ between the drains, the rest is shared as the fit holds it
    drains = (0.6, 1.8, 3.0)
    model = ekv.Model("sg13_hv_nmos", 27.0, tuple(
        ekv.Drain(vds, 0.0, 1e30, (plain_entry(1.0, val_weak=5e6 * vds, val_strong=3e7 * vds),)) for vds in drains),
        ((1.0, 0.8),), 1.2, JUNCTION)
    singles = {vds: ekv.Model("sg13_hv_nmos", 27.0, (drain,)) for vds, drain in zip(drains, model.drains)}
    caps = {vds: {"triode_beta": 4e-5, "triode_slope": 2.0} for vds in drains}
    found = fit.fit_output(singles, {vds: output_points(model, 1e-6, vds) for vds in drains}, 1e-6, caps)
    for vds in drains:
        entry = model.at(1e-6, vds)
        for name in fit.OUTPUT:
            assert found[vds][name] == pytest.approx(getattr(entry, name), rel=1e-4), (vds, name)

    # the body ratios from the sweep at vsb_max, with the plain model's ratios set to 1
    biased = output_points(model, 1e-6, 1.8, 1.2)
    plain = fit.with_values(model, {vds: {1.0: dict.fromkeys(fit.OUTPUT_BODY, 1.0)} for vds in drains})
    ratios = fit.fit_body_output(plain, biased, 1.8, 1.2, (0.01, 100.0))
    assert ratios == {1.0: {"val_body_weak": pytest.approx(0.7, rel=1e-9),
                            "val_body_strong": pytest.approx(0.85, rel=1e-9)}}


def gds_errors(first, second, band):
    figures = [{"gds": {"rms_pct": value, "worst_pct": 2 * value},
                "gds_bands": {band: {"rms_pct": value, "worst_pct": 2 * value}}} for value in (first, second)]
    return {2.4: {0.45: figures[0], 5.0: figures[1]}}


@pytest.mark.parametrize("first, second", [(3.0, 7.0), (7.0, 3.0)])
def test_gds_tables_take_the_largest_error(first, second):
    band = fit.IC_BANDS[1]
    fits = [SimpleNamespace(device="sg13_hv_nmos", corner=corner, errors=gds_errors(*values, band))
            for corner, values in (("tt", (first, second)), ("ss", (second / 2, first / 2)))]
    for order in (fits, fits[::-1]):
        lines = report.band_table(report.band_rows(order, "errors"))
        assert lines[2:] == ["| sg13_hv_nmos | 2.4 | none | 7.0 / 14.0 | none | none |"]
    assert report.corner_table(fits, [2.4])[2:] == ["| sg13_hv_nmos | tt | 7.0 / 14.0 |",
                                                    "| sg13_hv_nmos | ss | 3.5 / 7.0 |"]


# ngspice op of a 10 um sg13_hv_nmos at L = 1 um and VDS = 2.1 V, tt, 27 C: ID/(gds L) in V/m by drain current,
# with the bulk at the source and 1.2 V below it; 5.1 uA is the pass device's density at 1 mA
KIT_EARLY = {0.0: {0.05e-6: 6.02e6, 0.5e-6: 6.39e6, 5.1e-6: 9.58e6, 50e-6: 2.03e7},
             1.2: {0.05e-6: 4.22e6, 0.5e-6: 4.60e6, 5.1e-6: 7.35e6, 50e-6: 1.65e7}}


@pytest.mark.parametrize("vsb, current", [(vsb, current) for vsb in KIT_EARLY for current in KIT_EARLY[vsb]])
def test_fitted_gds_against_the_kit_at_the_pass_device_bias(vsb, current):
    gds = ekv.gds(fitted(), current, 10e-6, 1e-6, 2.1, vsb)
    assert abs(current / (gds * 1e-6) / KIT_EARLY[vsb][current] - 1) < 0.20


# AC run of the transistor schematic at tt, 3.3 V, 1 mA, 100 pF on chip and none outside
BENCH_PSRR_10K_DB = 51.26


def test_rejection_at_10_khz_against_the_bench():
    figures, _ = ldo.predict(ROOT / "ip/ldo/sizing.toml", ROOT / "models", "tt", 1e-3, 0.0, 3.3)
    assert abs(figures.psrr_10k_db - BENCH_PSRR_10K_DB) < 3.0, figures.psrr_10k_db


def test_psi_interpolates_linearly_in_log_length():
    model = replace(plain_model(lengths=(0.45, 5.0)), psi=((0.45, 0.6), (5.0, 1.0)))
    assert model.psi_at(math.sqrt(0.45 * 5.0) * 1e-6) == pytest.approx(0.8, rel=1e-12)
    assert model.psi_at(5e-6) == 1.0


def test_junctions_by_hand():
    model = plain_model()
    w, vds, vsb = 40e-6, 1.5, 0.6

    # at 2.1 V the depletion factor is (1 + 2.1/0.7)^-0.3 = 4^-0.3 = 0.659754, and at 0.6 V (13/7)^-0.3 = 0.830513
    drain, source = 0.659754, 0.830513
    one = ekv.junctions(model, w, vds, 1, vsb)
    assert one["cdb"] == pytest.approx(w * 3e-10 * drain, rel=1e-5)
    assert one["csb"] == pytest.approx(w * 3e-10 * source, rel=1e-5)

    # four fingers of 10 um: two shared drains, and a source of one shared diffusion and both ends
    four = ekv.junctions(model, w, vds, 4, vsb)
    assert four["cdb"] == pytest.approx(10e-6 * 2 * 3.2e-10 * drain, rel=1e-5)
    assert four["csb"] == pytest.approx(10e-6 * (3.2e-10 + 2 * 3e-10) * source, rel=1e-5)

    # three fingers: one shared and one end on either side
    three = ekv.junctions(model, 30e-6, vds, 3, 0.0)
    assert three["csb"] == pytest.approx(10e-6 * (3.2e-10 + 3e-10), rel=1e-9)
    assert ekv.diffusions(196) == {"cdb": (98, 0), "csb": (97, 2)}


def body_points(ratio):
    currents = np.logspace(np.log10(2e-8), np.log10(5e-5), 20)
    gm = currents / 0.05
    return {"l": np.full(20, 1e-6), "w": np.full(20, 10e-6), "id": currents, "gm": gm, "gmb": ratio * gm}


def test_psi_from_the_ratio_of_gmb_over_gm_by_hand():
    # gmb/gm falls from 0.3 to 0.18, so q = 0.6 and psi = 1.2 x 0.36/0.64 = 0.675 V
    psi = fit.fit_psi(plain_model(), body_points(0.3), body_points(0.18), 1.5, 1.2, (0.01, 100.0))
    assert psi == ((1.0, pytest.approx(0.675, rel=1e-9)),)
    with pytest.raises(fit.FitError, match="gmb/gm at VSB = 1.2 V is 1 times that at 0 V"):
        fit.fit_psi(plain_model(), body_points(0.3), body_points(0.3), 1.5, 1.2, (0.01, 100.0))


def test_junction_fit_returns_the_form_it_was_given():
    groups = []
    for vds, vsb, fingers in ((0.6, 0.0, 1), (3.0, 0.0, 1), (2.4, 1.2, 1), (1.8, 0.0, 2)):
        sweep = Sweep("ihp-sg13g2", "sg13_hv_nmos", "tt", 27.0, 10.0 * fingers, 1.0, vds, (0.6, 0.9), fingers, vsb)
        counts = ekv.diffusions(fingers)
        result = {field: np.full(2, JUNCTION.value(10e-6, counts[name], reverse))
                  for name, field, reverse in (("cdb", "cjd", vds + vsb), ("csb", "cjs", vsb))}
        groups.append(([result], [sweep]))
    found = fit.fit_junction(groups, "case")
    for name in ("end", "shared", "phi", "m"):
        assert getattr(found, name) == pytest.approx(getattr(JUNCTION, name), rel=1e-5), name
    assert found.v_max == 3.6
    groups[1][0][0]["cjs"][1] = 0.0
    with pytest.raises(fit.FitError, match="cjs is not positive at every point"):
        fit.fit_junction(groups, "case")


def test_triode_capacitances_by_hand():
    model = plain_model()
    w, l, vds = 10e-6, 1e-6, 0.6

    # at ID L/W = triode_beta VDS^2 the triode share is 1/2, and at IC = cap_ic the strong share is 1/2
    i_d = 4e-5 * vds ** 2 * w / l
    entry = model.at(l, vds)
    ic = i_d * l / (w * entry.i0)
    strong = 1 / (1 + (1.0 / ic) ** 0.5)
    caps = ekv.capacitances(model, i_d, w, l, vds)
    assert caps["cgd"] == pytest.approx(w * (3e-10 + 0.5 * (7e-10 - 3e-10)), rel=1e-12, abs=0)
    assert caps["cgs"] == pytest.approx(w * (1e-10 + 9e-10 * strong + 0.5 * (8e-10 - 1e-9)), rel=1e-12, abs=0)
    assert caps["cgb"] == pytest.approx(w * (4e-10 - 3.5e-10 * strong + 0.5 * (1e-11 - 5e-11)), rel=1e-12, abs=0)

    # the onset moves with VDS^2, so at twice the drain voltage the same current is far from triode
    deep = ekv.capacitances(model, i_d, w, l, 2 * vds)["cgd"]
    assert deep == pytest.approx(w * (3e-10 + (7e-10 - 3e-10) / (1 + 4.0 ** 2)), rel=1e-12, abs=0)


def test_one_finger_keeps_the_single_finger_capacitances_exactly():
    cases = ((plain_model(), 1e-6, 1.5), (fitted(), 1e-6, 2.09), (fitted("ss_cold", "sg13_hv_pmos"), 0.45e-6, 0.9))
    currents = np.array([1e-7, 1e-5, 1e-3])
    for model, l, vds in cases:
        curves = ekv.capacitance_curves(model.at(l, vds), currents * l / 10e-6, vds)
        for caps in (ekv.capacitances(model, currents, 10e-6, l, vds),
                     ekv.capacitances(model, currents, 10e-6, l, vds, 1)):
            for name in fit.CAPACITANCES:
                assert np.array_equal(caps[name], 10e-6 * curves[name])


def test_finger_factor_by_hand():
    model = plain_model()
    w, l, vds, i_d = 20e-6, 1e-6, 1.5, 2e-6
    single = ekv.capacitances(model, i_d, w, l, vds)
    for count in (2, 8, 196):
        caps = ekv.capacitances(model, i_d, w, l, vds, count)
        assert caps["cgd"] == pytest.approx(single["cgd"] - w * 1.2e-10 * (1 - 1 / count), rel=1e-12, abs=0)
        assert caps["cgs"] == pytest.approx(single["cgs"] - w * 1.2e-10 * (1 - 1 / count), rel=1e-12, abs=0)
        assert caps["cgb"] == single["cgb"]

    # in deep weak inversion Cgs is below its edge, and many fingers leave it c1/ng rather than less than nothing
    weak = ekv.capacitances(model, 1e-15, w, l, vds)["cgs"]
    assert weak < w * 1.2e-10
    assert ekv.capacitances(model, 1e-15, w, l, vds, 4)["cgs"] == pytest.approx(weak / 4, rel=1e-12, abs=0)


@pytest.mark.parametrize("count", [0, -2, 1.5, 2.0, True, "2", None])
def test_finger_count_that_is_no_whole_number_of_at_least_one_is_refused(count):
    with pytest.raises(ekv.SizingError, match="is not a whole number of at least 1"):
        ekv.capacitances(plain_model(), 1e-6, 10e-6, 1e-6, 1.5, count)


def test_edges_interpolate_linearly():
    model = ekv.Model("sg13_hv_nmos", 27.0, (
        ekv.Drain(0.6, 0.0, 1e30, (plain_entry(0.45, cgd_edge=1e-10), plain_entry(5.0, cgd_edge=2e-10))),
        ekv.Drain(3.0, 0.0, 1e30, (plain_entry(0.45, cgd_edge=3e-10), plain_entry(5.0, cgd_edge=4e-10)))))
    middle = math.sqrt(0.45 * 5.0) * 1e-6
    assert model.at(middle, 0.6).cgd_edge == pytest.approx(1.5e-10, rel=1e-12, abs=0)
    assert model.at(middle, 1.8).cgd_edge == pytest.approx(2.5e-10, rel=1e-12, abs=0)
    assert model.at(5e-6, 2.4).cgd_edge == pytest.approx(3.5e-10, rel=1e-12, abs=0)


def test_width_for_gm_by_hand():
    model = plain_model()
    # with IC_crit out of reach gm/ID = 1/(n UT sqrt(x + sqrt(x)/2 + 1)) and x = IC, so IC = 4 gives 1/(n UT 2.6458)
    ratio = 1 / (1.3 * UT_27 * math.sqrt(4 + 1 + 1))
    w = ekv.width_for_gm(model, ratio * 1e-5, 1e-5, 1e-6, 1.5)
    assert w == pytest.approx(1e-5 * 1e-6 / (4 * 1e-7), rel=1e-9)
    sized = ekv.size_for_gm(model, ratio * 1e-5, 1e-5, 1e-6, 1.5)
    assert sized["ic"] == pytest.approx(4.0, rel=1e-9)
    assert sized["w_um"] == pytest.approx(w * 1e6, rel=1e-12)


def test_width_for_gm_inverts_the_fitted_gm():
    model = fitted("ss_cold")
    for i_d, ratio in ((10e-6, 20.0), (1e-3, 4.0)):
        w = ekv.width_for_gm(model, ratio * i_d, i_d, 2e-6, 0.9)
        assert ekv.gm(model, i_d, w, 2e-6, 0.9) == pytest.approx(ratio * i_d, rel=1e-9)


# second simulation

def operating_point(tmp_path, vgs, vds=1.5, l_um=0.45, corner="tt"):
    output = run_kit_deck(tmp_path,
        f"sg13_hv_nmos operating point\n.lib cornerMOShv.lib mos_{corner}\n.temp 27\n"
        f"Vd d 0 {vds}\nVg g 0 {vgs}\nVs s 0 0\nVb b 0 0\n"
        f"XM d g s b sg13_hv_nmos w=10u l={l_um}u ng=1\n"
        ".control\nset num_threads=1\nop\n"
        "print @n.xm.nsg13_hv_nmos[ids] @n.xm.nsg13_hv_nmos[gm] @n.xm.nsg13_hv_nmos[gds]\n"
        "print @n.xm.nsg13_hv_nmos[cgd] @n.xm.nsg13_hv_nmos[cgdol]\n.endc\n.end\n")
    values = dict(re.findall(r"@n\.xm\.nsg13_hv_nmos\[(\w+)\] = (\S+)", output))
    assert set(values) == {"ids", "gm", "gds", "cgd", "cgdol"}, output
    return {key: float(value) for key, value in values.items()}


def test_fitted_gm_and_gds_against_ngspice_operating_point(tmp_path):
    model = fitted()
    point = operating_point(tmp_path, 0.9)
    assert abs(ekv.gm(model, point["ids"], 10e-6, 0.45e-6, 1.5) / point["gm"] - 1) < 0.10
    assert abs(ekv.gds(model, point["ids"], 10e-6, 0.45e-6, 1.5) / point["gds"] - 1) < 0.10


@pytest.mark.parametrize("vgs", [1.2, 1.5, pytest.param(2.0, marks=pytest.mark.xfail(strict=True, reason=
    "IC = 237 lies above the fitted IC range (0.01 to 100); at VDS = 0.65 V the device is deep in triode there "
    "and the model gives 35 % too much gm"))])
def test_interpolated_gm_in_strong_inversion_at_a_low_unswept_drain_voltage(tmp_path, vgs):
    point = operating_point(tmp_path, vgs, vds=0.65)
    assert ekv.inversion(fitted(), point["ids"], 10e-6, 0.45e-6, 0.65) > 10
    assert abs(ekv.gm(fitted(), point["ids"], 10e-6, 0.45e-6, 0.65) / point["gm"] - 1) < 0.15


@pytest.mark.parametrize("vgs", [0.8, 1.4])
def test_interpolated_cgd_at_a_high_unswept_drain_voltage(tmp_path, vgs):
    # PSP gives the intrinsic part and the overlap apart, and the sweep measures their sum from the gate current
    point = operating_point(tmp_path, vgs, vds=2.95)
    cgd = ekv.capacitances(fitted(), point["ids"], 10e-6, 0.45e-6, 2.95)["cgd"]
    assert abs(cgd / (point["cgd"] + point["cgdol"]) - 1) < 0.06


def kit_capacitances(tmp_path, fingers, w_um, vds, l_um=1.0, vgs=None, current=None):
    # the gate voltage is given, or found from a dc sweep for the current; each capacitance is the gate current of
    # an ac drive on the other terminal
    if vgs is None:
        bias = f"dc vg 0 3.3 1m\nmeas dc vg_found find v(g) when i(vs)={current:.6g}\nalter vg dc = $&vg_found\n"
    else:
        bias = f"alter vg dc = {vgs:g}\n"
    lines = ""
    for source, name in (("vd", "cgd"), ("vs", "cgs"), ("vb", "cgb")):
        lines += (f"alter @{source}[acmag] = 1\nac lin 1 1e5 1e5\nlet {name} = imag(i(vg))/(2*pi*1e5)\n"
                  f"print {name}\nalter @{source}[acmag] = 0\n")
    output = run_kit_deck(tmp_path,
        f"sg13_hv_nmos in {fingers} fingers\n.lib cornerMOShv.lib mos_tt\n.temp 27\n"
        f"Vd d 0 dc {vds} ac 0\nVg g 0 dc 0 ac 0\nVs s 0 dc 0 ac 0\nVb b 0 dc 0 ac 0\n"
        f"XM d g s b sg13_hv_nmos w={w_um:.6g}u l={l_um}u ng={fingers}\n"
        f".control\nset num_threads=1\nset numdgt=9\n{bias}op\nprint i(vs)\n{lines}.endc\n.end\n")
    values = dict(re.findall(r"^(i\(vs\)|cgd|cgs|cgb) = (\S+)", output, re.M))
    assert set(values) == {"i(vs)", "cgd", "cgs", "cgb"}, output
    values = {key: float(value) for key, value in values.items()}
    assert all(math.isfinite(value) for value in values.values()), output
    return values


@pytest.mark.parametrize("vgs", [0.5, 0.8, 1.5])
def test_two_fingers_give_the_kit_ratio(tmp_path, vgs):
    model = fitted()
    one = kit_capacitances(tmp_path / "one", 1, 10.0, 1.8, vgs=vgs)
    two = kit_capacitances(tmp_path / "two", 2, 20.0, 1.8, vgs=vgs)
    tool_one = ekv.capacitances(model, one["i(vs)"], 10e-6, 1e-6, 1.8)
    tool_two = ekv.capacitances(model, two["i(vs)"], 20e-6, 1e-6, 1.8, 2)
    assert two["cgd"] / (2 * one["cgd"]) < 0.9
    for name in fit.CAPACITANCES:
        assert tool_two[name] / (2 * tool_one[name]) == pytest.approx(two[name] / (2 * one[name]), abs=0.01), name


def test_pass_device_cgd_against_the_kit(tmp_path):
    # the sized pass device: 196 fingers of 9.99 um at 1 mA, where one finger's Cgd per width would be 53 % high
    w_um, fingers, vds, current = 1958.04, 196, 2.09, 1e-3
    kit = kit_capacitances(tmp_path, fingers, w_um, vds, current=current)
    assert kit["i(vs)"] == pytest.approx(current, rel=0.005)
    tool = ekv.capacitances(fitted(), current, w_um * 1e-6, 1e-6, vds, fingers)
    assert abs(tool["cgd"] / kit["cgd"] - 1) < 0.10
    assert abs(ekv.capacitances(fitted(), current, w_um * 1e-6, 1e-6, vds)["cgd"] / kit["cgd"] - 1) > 0.4


def kit_fields(tmp_path, lines, fields):
    """Operating-point fields of the kit devices in lines, by instance and field name."""
    prints = "".join(f"print @n.{instance}[{name}]\n" for instance, names in fields.items() for name in names)
    output = run_kit_deck(tmp_path, "kit devices\n.lib cornerMOShv.lib mos_tt\n.temp 27\n" + lines
                          + f".control\nset num_threads=1\nop\n{prints}.endc\n.end\n")
    found = {(instance, name): float(value) for instance, name, value in
             re.findall(r"^@n\.(\S+)\[(\w+)\] = (\S+)", output, re.M)}
    assert set(found) == {(instance, name) for instance, names in fields.items() for name in names}, output
    return found


@pytest.mark.parametrize("vgs, gm_bar, gmb_bar", [(0.8, 0.06, 0.06), (1.0, 0.10, 0.20)])
def test_gm_and_gmb_at_a_body_bias_against_ngspice(tmp_path, vgs, gm_bar, gmb_bar):
    # the pass device's bias: source 1.2 V over the bulk, IC 0.04 and 3.5 at the two gate voltages
    instance = "xm.nsg13_hv_nmos"
    kit = kit_fields(tmp_path, f"Vd d 0 2.4\nVg g 0 {vgs}\nVs s 0 0\nVb b 0 -1.2\n"
                               "XM d g s b sg13_hv_nmos w=10u l=1u ng=1\n", {instance: ("ids", "gm", "gmb")})
    current = kit[instance, "ids"]
    gm = ekv.gm(fitted(), current, 10e-6, 1e-6, 2.4, 1.2)
    assert abs(gm / kit[instance, "gm"] - 1) < gm_bar
    assert abs(ekv.gmb(fitted(), current, 10e-6, 1e-6, 2.4, 1.2) / kit[instance, "gmb"] - 1) < gmb_bar
    # without the body effect gmb would be 39 % and more too high
    assert ekv.gmb(fitted(), current, 10e-6, 1e-6, 2.4) / kit[instance, "gmb"] > 1.3


def test_junctions_against_the_kit(tmp_path):
    # the pass device (196 fingers, source at VOUT), the pair's M1 (32 fingers, source on its well) and a device of
    # 2 fingers, whose drain is one shared diffusion and whose source holds both ends
    devices = {
        "xpass.nsg13_hv_nmos": ("sg13_hv_nmos", 1958.04, 1.0, 196, 3.3, 2.0, 1.2, 0.0, 0.10),
        "xpair.nsg13_hv_pmos": ("sg13_hv_pmos", 318.08, 2.0, 32, 0.7, 0.6, 1.4, 1.4, 0.10),
        "xtwo.nsg13_hv_nmos": ("sg13_hv_nmos", 20.0, 1.0, 2, 2.4, 1.0, 0.6, 0.0, 0.02),
    }
    lines = ""
    for instance, (device, w_um, l_um, fingers, drain, gate, source, bulk, _) in devices.items():
        name = instance.split(".")[0][1:]
        lines += (f"V{name}d {name}d 0 {drain}\nV{name}g {name}g 0 {gate}\nV{name}s {name}s 0 {source}\n"
                  f"V{name}b {name}b 0 {bulk}\n"
                  f"X{name} {name}d {name}g {name}s {name}b {device} w={w_um}u l={l_um}u ng={fingers}\n")
    kit = kit_fields(tmp_path, lines, {instance: ("cjd", "cjs") for instance in devices})
    for instance, (device, w_um, _, fingers, drain, _, source, bulk, bar) in devices.items():
        vds, vsb = abs(drain - source), abs(source - bulk)
        tool = ekv.junctions(fitted("tt", device), w_um * 1e-6, vds, fingers, vsb)
        assert abs(tool["cdb"] / kit[instance, "cjd"] - 1) < bar, instance
        assert abs(tool["csb"] / kit[instance, "cjs"] - 1) < bar, instance


def rhigh_by_operating_point(tmp_path, case, temp):
    output = run_kit_deck(tmp_path,
        f"rhigh 1 by 100 um\n.lib cornerRES.lib res_{case}\n.temp {temp}\n"
        "V1 a 0 0.1\nXR a 0 0 rhigh w=1u l=100u\n"
        ".control\nset num_threads=1\nop\nprint 0.1/abs(i(v1))\n.endc\n.end\n")
    found = re.findall(r"0\.1/abs\(i\(v1\)\) = (\S+)", output)
    assert len(found) == 1, output
    return float(found[0])


def test_rhigh_corner_ratios_against_a_second_simulation(tmp_path):
    values = {name: rhigh_by_operating_point(tmp_path / name, case, temp)
              for name, case, temp in (("tt", "typ", 27), ("ss_cold", "wcs", -40), ("ff_hot", "bcs", 125))}
    assert values["tt"] == pytest.approx(148e3, rel=0.005)
    assert values["ss_cold"] == pytest.approx(215e3, rel=0.005)
    assert values["ff_hot"] == pytest.approx(88e3, rel=0.005)
    for name in values:
        ratio = fit.load_corner(ROOT / f"models/{name}.toml").passives["rhigh"]
        assert ratio == pytest.approx(values[name] / values["tt"], rel=0.002)


def drain_sweep(tmp_path, device, w_um, count, l_um, vds):
    sign = 1 if device.endswith("nmos") else -1
    run_kit_deck(tmp_path,
        f"{device} gate sweep\n.lib cornerMOShv.lib mos_tt\n.temp 27\n"
        f"Vd d 0 {sign * vds}\nVg g 0 0\nVs s 0 0\nVb b 0 0\n"
        f"XM d g s b {device} w={w_um:.6g}u l={l_um}u ng={count}\n"
        f".control\nset num_threads=1\ndc vg 0 {sign * 3.3} {sign * 0.001}\n"
        "let id = abs(i(vd))\nlet gm = abs(deriv(id))\nwrdata sweep.txt id gm\n.endc\n.end\n")
    table = np.loadtxt(tmp_path / "sweep.txt")
    assert table.shape[0] == 3301 and np.all(np.isfinite(table))
    return table[:, 1], table[:, 3]


@pytest.mark.parametrize("device, i_d, ratio, l, vds", [
    ("sg13_hv_nmos", 20e-6, 22.0, 1e-6, 1.5),
    ("sg13_hv_nmos", 1e-3, 4.0, 1e-6, 1.5),
    ("sg13_hv_pmos", 50e-6, 12.0, 2e-6, 1.0),
])
def test_width_for_gm_against_ngspice(tmp_path, device, i_d, ratio, l, vds):
    model = fitted("tt", device)
    sized = ekv.size_for_gm(model, ratio * i_d, i_d, l, vds)
    assert sized["w_finger_um"] <= ekv.MAX_FINGER_UM
    current, gm = drain_sweep(tmp_path, device, sized["w_um"], sized["fingers"], l * 1e6, vds)
    rising = np.flatnonzero(np.diff(current) > 0)
    simulated = np.interp(math.log(i_d), np.log(current[rising]), gm[rising])
    assert simulated / (ratio * i_d) == pytest.approx(1.0, abs=0.05), sized


# bars and worst values

def errors_at(**values):
    figures = {name: {"rms_pct": 1.0, "worst_pct": 2.0} for name in ("gm", "gds") + fit.CAPACITANCES}
    for key, value in values.items():
        name, kind = key.split("__")
        figures[name][kind] = value
    return {1.2: {0.45: figures}}


BARS = {"gm_rms_pct": 8.0, "gm_worst_pct": 15.0, "cap_rms_pct": 6.0}


@pytest.mark.parametrize("key, value", [("gm__rms_pct", 8.0), ("gm__worst_pct", 15.0), ("cgs__rms_pct", 6.0),
                                        ("cgd__rms_pct", 6.0), ("cgb__rms_pct", 6.0), ("gds__rms_pct", 500.0)])
def test_bar_holds_at_its_value(key, value):
    fit.check_bars(errors_at(**{key: value}), BARS, "case")


@pytest.mark.parametrize("key, value", [("gm__rms_pct", 8.01), ("gm__worst_pct", 15.01), ("cgs__rms_pct", 6.01),
                                        ("cgd__rms_pct", 6.01), ("cgb__rms_pct", 6.01)])
def test_bar_fails_just_past_it(key, value):
    with pytest.raises(fit.FitError, match="misses its bars.*VDS = 1.2 V"):
        fit.check_bars(errors_at(**{key: value}), BARS, "case")


def test_finger_bars_hold_the_capacitances_only():
    fit.check_bars(errors_at(gm__rms_pct=50.0, gm__worst_pct=50.0), BARS, "case", fit.CAPACITANCES)
    with pytest.raises(fit.FitError, match="in 2 fingers: the fit misses its bars: cgd RMS error 6.01 %"):
        fit.check_bars(errors_at(cgd__rms_pct=6.01), BARS, "case in 2 fingers", fit.CAPACITANCES)


@pytest.mark.parametrize("values", [[0.1, -0.3], [-0.3, 0.1]])
def test_worst_error_in_either_order(values):
    assert fit.summary(np.array(values))["worst_pct"] == pytest.approx(30.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_report_names_the_worst_corner_in_either_order(order):
    runs = []
    for corner, value in (("ss_cold", 4.0), ("ff_hot", 7.0)):
        errors = {1.2: {0.45: {name: {"rms_pct": value, "worst_pct": value} for name in ("gm", "gds") + fit.CAPACITANCES}}}
        runs.append(fit.DeviceFit("sg13_hv_nmos", corner, None, errors, {}, {}, 10.0))
    rows = report.worst_rows([runs[index] for index in order], "errors")
    assert report.overall(rows, "gm", "rms_pct").startswith("7.0 % (sg13_hv_nmos, ff_hot, L = 0.45 um, VDS = 1.2 V)")


def test_passive_ratios_follow_each_corner_own_case():
    config = fit.load_config(ROOT / "models/fit.toml", ["tt", "ss_cold", "ff_hot"])
    values = {("typ", "typ", 27.0): dict(rhigh=100.0, rsil=10.0, rppd=1.0, cap_cmim=2.0),
              ("wcs", "wcs", -40.0): dict(rhigh=150.0, rsil=9.0, rppd=1.1, cap_cmim=2.2),
              ("bcs", "bcs", 125.0): dict(rhigh=60.0, rsil=11.0, rppd=0.9, cap_cmim=1.8)}
    ratios = fit.passive_ratios(config, values)
    assert ratios["tt"] == dict(rhigh=1.0, rsil=1.0, rppd=1.0, cap_cmim=1.0)
    assert ratios["ss_cold"] == pytest.approx(dict(rhigh=1.5, rsil=0.9, rppd=1.1, cap_cmim=1.1))
    assert ratios["ff_hot"] == pytest.approx(dict(rhigh=0.6, rsil=1.1, rppd=0.9, cap_cmim=0.9))


# limits

@pytest.mark.parametrize("vds", [0.6, 3.0])
def test_drain_voltage_at_the_fitted_ends_is_accepted(vds):
    assert fitted().at(1e-6, vds).vds == vds


@pytest.mark.parametrize("vds", [0.599, 3.001, -1.5])
def test_drain_voltage_outside_the_fit_is_refused(vds):
    with pytest.raises(ekv.SizingError, match="outside the fitted drain voltages of sg13_hv_nmos \\(0.6 to 3 V\\)"):
        fitted().at(1e-6, vds)
    with pytest.raises(ekv.SizingError, match="outside the fitted drain voltages"):
        ekv.gm(fitted(), 1e-5, 1e-5, 1e-6, vds)


@pytest.mark.parametrize("vsb", [0.0, 1.2])
def test_source_bulk_voltage_at_the_fitted_ends_is_accepted(vsb):
    assert fitted().at(1e-6, 1.8, vsb).n <= fitted().at(1e-6, 1.8).n
    assert ekv.junctions(fitted(), 1e-5, 1.8, 1, vsb)["csb"] > 0


@pytest.mark.parametrize("vsb", [1.201, -0.001])
def test_source_bulk_voltage_outside_the_fit_is_refused(vsb):
    message = "outside the fitted source-bulk voltages of sg13_hv_nmos \\(0 to 1.2 V\\)"
    with pytest.raises(ekv.SizingError, match=message):
        fitted().at(1e-6, 1.8, vsb)
    with pytest.raises(ekv.SizingError, match=message):
        ekv.gm(fitted(), 1e-5, 1e-5, 1e-6, 1.8, vsb)
    with pytest.raises(ekv.SizingError, match=message):
        ekv.junctions(fitted(), 1e-5, 1.8, 1, vsb)


def test_junction_voltage_past_the_fit_is_refused():
    ekv.junctions(fitted(), 1e-5, 2.4, 1, 1.2)
    with pytest.raises(ekv.SizingError, match="VDB = 3.7 V lies outside the fitted junction reverse voltages"):
        ekv.junctions(fitted(), 1e-5, 2.5, 1, 1.2)


def test_length_outside_the_fit_is_refused():
    model = plain_model(lengths=(0.45, 5.0))
    with pytest.raises(ekv.SizingError, match="outside the fitted lengths"):
        model.at(0.4e-6, 1.5)
    with pytest.raises(ekv.SizingError, match="outside the fitted lengths"):
        model.at(5.01e-6, 1.5)
    assert model.at(1.5e-6, 1.5).l_um == pytest.approx(1.5)
    assert model.at(5e-6, 1.5).l_um == pytest.approx(5.0)


def test_gm_over_id_at_the_weak_inversion_limit_is_refused():
    model = plain_model()
    limit = 1 / (1.3 * UT_27)
    ekv.width_for_gm(model, 0.999 * limit * 1e-6, 1e-6, 1e-6, 1.5)
    for ratio in (limit, 1.001 * limit):
        with pytest.raises(ekv.SizingError, match="weak-inversion limit"):
            ekv.width_for_gm(model, ratio * 1e-6, 1e-6, 1e-6, 1.5)


@pytest.mark.parametrize("gm, i_d, l", [(0.0, 1e-6, 1e-6), (1e-5, 0.0, 1e-6), (1e-5, 1e-6, 0.0), (-1e-5, 1e-6, 1e-6)])
def test_width_for_gm_refuses_non_positive_inputs(gm, i_d, l):
    with pytest.raises(ekv.SizingError, match="must be positive"):
        ekv.size_for_gm(plain_model(), gm, i_d, l, 1.5)


def test_finger_limit_comes_from_the_kit_file():
    with open(ROOT / "thumbrule/kit.toml", "rb") as stream:
        assert ekv.MAX_FINGER_UM == tomllib.load(stream)["ihp-sg13g2"]["max_finger_um"] == 10.0


def test_finger_of_10_um_is_accepted_and_10_01_refused():
    assert ekv.check_finger(10.0) == 10.0
    with pytest.raises(ekv.SizingError, match="wider than the 10 um"):
        ekv.check_finger(10.01)


def test_width_splits_into_fingers_of_at_most_10_um():
    assert ekv.fingers(1000.0) == (100, 10.0)
    count, finger = ekv.fingers(1000.1)
    assert count == 101 and finger <= 10.0


def test_inverse_sizing_returns_the_inversion_coefficient():
    model = plain_model()
    sized = ekv.size(model, 5e-3, 1e-6, 1.0, 1.5)
    w = sized["w_um"] * 1e-6
    assert ekv.inversion(model, 5e-3, w, 1e-6, 1.5) == pytest.approx(1.0)
    assert sized["w_finger_um"] <= 10.0 and sized["fingers"] * sized["w_finger_um"] == pytest.approx(sized["w_um"])


# bad input

def test_missing_corner_section_fails():
    with pytest.raises(fit.FitError, match=r"\[corner.nosuch\]"):
        fit.load_config(ROOT / "models/fit.toml", ["nosuch"])


def edited_config(tmp_path, old, new):
    text = (ROOT / "models/fit.toml").read_text()
    assert old in text
    (tmp_path / "fit.toml").write_text(text.replace(old, new))
    return tmp_path / "fit.toml"


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(fit.FitError, match="unknown kit 'nokit'"):
        fit.load_config(edited_config(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"'))


@pytest.mark.parametrize("old, new, message", [
    ("drains_v = [0.6, 1.2, 1.8, 2.4, 3.0]", "drains_v = [0.6, 3.0]", "three drain voltages"),
    ("drains_v = [0.6, 1.2, 1.8, 2.4, 3.0]", "drains_v = [0.6, 1.8, 1.2, 3.0]", "must rise"),
    ("drains_v = [0.6, 1.2, 1.8, 2.4, 3.0]", 'drains_v = [0.6, "1.2", 3.0]', "positive voltages"),
    ("1.05, 1.5, 2.1", "1.05, 1.2, 2.1", "on none of them"),
    ("checks_v = [0.65,", "checks_v = [0.55, 0.65,", "between the swept"),
    ("checks_v = [0.65, 0.75, 0.9, 1.05, 1.5, 2.1, 2.7, 2.95]", "checks_v = [0.65, 3.05]", "between the swept"),
    ('temp = -40\nres = "wcs"', "temp = -40", r"\[corner.ss_cold\] needs process, temp, res and cap"),
    ('res = "bcs"', 'res = "nocase"', "'nocase' is not one of typ, wcs, bcs"),
    ("[passive.rppd]\nw_um = 1.0", "[passive.rppd]\nw_um = 0.0", r"\[passive.rppd\] needs a positive w_um"),
    ("count = 2\n", "count = 1\n", r"count = 1 must be a whole number of at least 2"),
    ("count = 2\n", "count = 2.5\n", r"count = 2.5 must be a whole number of at least 2"),
    ("check_count = 8", "check_count = 2", r"check_count = 2 must be a whole number of at least 2 other than count"),
    ('check_device = "sg13_hv_nmos"', 'check_device = "sg13_lv_nmos"', "'sg13_lv_nmos' is not a fitted device"),
    ('check_corner = "tt"', 'check_corner = "tt_hot"', "'tt_hot' has no \\[corner\\] section"),
    ("check_lengths_um = [0.45, 5.0]", "check_lengths_um = [0.45, 3.0]", "some of the fitted lengths"),
    ("check_lengths_um = [0.45, 5.0]", "", r"\[fingers\] needs exactly count"),
    ("[fingers]", "[finger]", "has no fingers"),
    ("drain_v = 2.4", "drain_v = 2.1", "must be one of the swept drain voltages"),
    ("check_vsb_v = 0.6", "check_vsb_v = 1.2", "check_vsb_v = 1.2 V must lie below vsb_v"),
    ("vsb_v = 1.2", "vsb_v = -1.2", "vsb_v = -1.2 must be a positive voltage"),
    ("check_drains_v = [1.2, 3.0]", "check_drains_v = [1.2, 3.3]", "check_drains_v must list drain voltages"),
    ("check_drains_v = [1.2, 3.0]\n", "", r"\[body\] needs exactly"),
    ("[body]", "[bodies]", "has no body"),
])
def test_garbled_config_fails(tmp_path, old, new, message):
    with pytest.raises(fit.FitError, match=message):
        fit.load_config(edited_config(tmp_path, old, new))


def case_sweep():
    return Sweep("ihp-sg13g2", "sg13_hv_nmos", "tt", 27.0, 10.0, 0.45, 1.5, (0.6, 0.9, 1.2))


def test_good_sweep_file_parses():
    data = parse((CASES / "sweep_good.out").read_text(), case_sweep())
    assert data["gm"][1] == pytest.approx(8.3356e-4)


@pytest.mark.parametrize("name, message", [("sweep_truncated.out", "did not finish"), ("sweep_garbled.out", "garbled")])
def test_bad_sweep_file_fails(name, message):
    with pytest.raises(SweepError, match=message):
        parse((CASES / name).read_text(), case_sweep())


def finger_sweep():
    return Sweep("ihp-sg13g2", "sg13_hv_nmos", "tt", 27.0, 20.0, 0.45, 1.5, (0.6, 0.9, 1.2), 2)


def test_finger_sweep_deck_and_name():
    text = deck(finger_sweep())
    assert finger_sweep().name == "sg13_hv_nmos_tt_27C_l0.45_vds1.5_ng2"
    assert "XM d g s b sg13_hv_nmos w=20u l=0.45u ng=2\n" in text
    assert "XM d g s b sg13_hv_nmos w=10u l=0.45u ng=1\n" in deck(case_sweep())
    assert case_sweep().name == "sg13_hv_nmos_tt_27C_l0.45_vds1.5"
    for count in (0, 2.0):
        with pytest.raises(SweepError, match="finger count must be a whole number"):
            deck(replace(finger_sweep(), fingers=count))


def single_points():
    data = parse((CASES / "sweep_good.out").read_text(), case_sweep())
    return {**data, "l": np.full(3, 0.45e-6), "w": np.full(3, 10e-6)}


def test_finger_sweep_parses_and_gives_the_edges_by_hand():
    result = parse((CASES / "fit_fingers_sweep_good.out").read_text(), finger_sweep())
    assert result["cgd"][1] == 5.89629e-15
    edges, shares = fit.edges_of(single_points(), [result], [finger_sweep()])

    # at VGS = 0.9 V: 2 (3.54995 fF/10 um - 5.89629 fF/20 um) = 0.120361 fF/um, the median of the three points
    assert edges[0.45]["cgd_edge"] == pytest.approx(2 * (3.54995e-15 / 10e-6 - 5.89629e-15 / 20e-6), rel=1e-9, abs=0)
    assert edges[0.45]["cgd_edge"] == pytest.approx(1.2036e-10, rel=1e-3, abs=0)
    assert edges[0.45]["cgs_edge"] == pytest.approx(1.2036e-10, rel=2e-3, abs=0)
    assert abs(edges[0.45]["cgb_edge"]) < 1e-13
    # q = (5.89629 fF/20 um)/(3.54995 fF/10 um) at 0.9 V, and s = 2 q - 1
    q = (5.89629e-15 / 20) / (3.54995e-15 / 10)
    assert shares[0.45]["cgd"] == pytest.approx(2 * q - 1, rel=1e-9)


@pytest.mark.parametrize("old, new, message", [("point 1 vgs 0.9", "point 1 vgs 0.92", "no point at VGS = 0.9 V"),
                                               ("point 2 cgs 3.08578E-14\n", "", "point 2 lacks cgs"),
                                               ("sweep finished\n", "", "did not finish")])
def test_finger_sweep_that_does_not_match_the_single_finger_one_fails(old, new, message):
    text = (CASES / "fit_fingers_sweep_good.out").read_text()
    assert old in text
    with pytest.raises((SweepError, fit.FitError), match=message):
        fit.edges_of(single_points(), [parse(text.replace(old, new), finger_sweep())], [finger_sweep()])


def test_body_sweep_deck_biases_the_bulk_away_from_the_source():
    biased = replace(case_sweep(), vsb=1.2)
    assert biased.name == "sg13_hv_nmos_tt_27C_l0.45_vds1.5_vsb1.2"
    assert "Vb b 0 dc -1.2 ac 0\n" in deck(biased)
    assert "Vb b 0 dc 0 ac 0\n" in deck(case_sweep())
    pmos = replace(biased, device="sg13_hv_pmos")
    assert "Vb b 0 dc 1.2 ac 0\n" in deck(pmos) and "Vd d 0 dc -1.5 ac 0\n" in deck(pmos)
    assert "let cjd = @n.xm.nsg13_hv_pmos[cjd]\n" in deck(pmos)
    with pytest.raises(SweepError, match="source-bulk voltage must be at least 0 V"):
        deck(replace(case_sweep(), vsb=-0.6))


def test_junction_fields_parse():
    data = parse((CASES / "sweep_good.out").read_text(), case_sweep())
    assert data["cjd"][2] == 2.51721e-15 and data["cjs"][0] == 3.37151e-15


@pytest.mark.parametrize("old, new, message", [
    ("point 1 cjd 2.51721E-15 cjs 3.37151E-15\n", "", "point 1 lacks cjd, cjs"),
    ("point 1 cjd 2.51721E-15 cjs 3.37151E-15", "point 1 cjd 2.51721E-15", "point 1 lacks cjs"),
    ("point 1 cjd 2.51721E-15 cjs 3.37151E-15", "point 1 cjd 2.51721E-15 cjs", "line 8 is garbled"),
    ("point 1 cjd 2.51721E-15 cjs 3.37151E-15", "point 1 cjd 2.51721E-15 cjs fF", "line 8 is garbled"),
    ("point 1 cjd 2.51721E-15 cjs 3.37151E-15", "point 1 cjd 2.51721E-15 cjs nan", "not finite"),
])
def test_sweep_with_a_junction_field_missing_or_garbled_fails(old, new, message):
    text = (CASES / "sweep_good.out").read_text()
    assert old in text
    with pytest.raises(SweepError, match=message):
        parse(text.replace(old, new), case_sweep())


def test_sweep_with_a_point_missing_fails():
    text = "\n".join(line for line in (CASES / "sweep_good.out").read_text().splitlines() if not line.startswith("point 2"))
    with pytest.raises(SweepError, match="expected 3 points"):
        parse(text, case_sweep())


def case_passive():
    geometry = (("rhigh", 1.0, 100.0), ("rsil", 20.0, 40.0), ("rppd", 1.0, 20.0), ("cap_cmim", 20.0, 20.0))
    return Passive("ihp-sg13g2", "typ", "typ", 27.0, geometry)


def test_good_passive_file_parses():
    values = parse_passive((CASES / "sweep_passive_good.out").read_text(), case_passive())
    assert values == {"rhigh": 147986.0, "rsil": 14.436, "rppd": 5208.34, "cap_cmim": 6.032e-13}


@pytest.mark.parametrize("name, message", [("sweep_passive_truncated.out", "did not finish"),
                                           ("sweep_passive_garbled.out", "line 11 is garbled")])
def test_bad_passive_file_fails(name, message):
    with pytest.raises(SweepError, match=message):
        parse_passive((CASES / name).read_text(), case_passive())


@pytest.mark.parametrize("old, new, message", [("passive rsil 14.436\n", "", "no value for rsil"),
                                               ("passive rsil 14.436", "passive rsil -14.436", "not a positive"),
                                               ("passive rsil 14.436", "passive rsil 0", "not a positive")])
def test_passive_file_with_a_value_missing_or_wrong_fails(old, new, message):
    text = (CASES / "sweep_passive_good.out").read_text()
    assert old in text
    with pytest.raises(SweepError, match=message):
        parse_passive(text.replace(old, new), case_passive())


def test_ngspice_failure_fails(tmp_path):
    with pytest.raises(SweepError, match="ngspice exited with"):
        run_deck("ihp-sg13g2", "broken", "broken\nXM a b nosuchdevice\n.control\nop\n.endc\n.end\n", tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SweepError, match="ngspice is not installed"):
        run_deck("ihp-sg13g2", "lonely", "lonely\n.end\n", tmp_path)


def test_corner_file_loads():
    corner = fit.load_corner(CASES / "fit_fingers_corner_good.toml")
    assert corner.name == "ss_cold"
    assert list(corner.models) == ["sg13_hv_nmos"]
    assert corner.passives == {"rhigh": 1.454097, "rsil": 0.901295, "rppd": 1.089099, "cap_cmim": 1.099214}
    assert corner.models["sg13_hv_nmos"].vds_range == (0.6, 1.2)
    assert corner.models["sg13_hv_nmos"].at(0.45e-6, 1.2).cgd_edge == 1.2035999999999999e-10
    assert corner.models["sg13_hv_nmos"].psi == ((0.45, 0.8971631205669314),)
    assert corner.models["sg13_hv_nmos"].junction.v_max == 3.6


def edited_corner(tmp_path, pattern, replacement, count=1):
    text = (CASES / "fit_fingers_corner_good.toml").read_text()
    text, found = re.subn(pattern, replacement, text, count=count, flags=re.M)
    assert found, pattern
    path = tmp_path / "corner.toml"
    path.write_text(text)
    return path


OUTPUT_KEYS = fit.OUTPUT + fit.OUTPUT_BODY


@pytest.mark.parametrize("key", OUTPUT_KEYS)
@pytest.mark.parametrize("value, message", [
    (None, " has no {key}"),
    ('"3.1e6"', ": {key} = '3.1e6' is not a positive number"),
    ("true", ": {key} = True is not a positive number"),
    ("nan", ": {key} = nan is not a positive number"),
    ("0.0", ": {key} = 0.0 is not a positive number"),
    ("-0.7", ": {key} = -0.7 is not a positive number"),
])
def test_corner_file_with_a_bad_output_conductance_fails(tmp_path, key, value, message):
    replacement = "" if value is None else f"{key} = {value}\n"
    path = edited_corner(tmp_path, rf"^{key} = .*\n", replacement)
    expected = "sg13_hv_nmos at L = 0.45 um, VDS = 0.6 V" + message.format(key=key)
    with pytest.raises(fit.FitError, match=re.escape(expected)):
        fit.load_corner(path)


@pytest.mark.parametrize("key", OUTPUT_KEYS)
def test_corner_file_with_a_small_positive_output_conductance_loads(tmp_path, key):
    path = edited_corner(tmp_path, rf"^{key} = .*$", f"{key} = 1e-12", count=0)
    assert getattr(fit.load_corner(path).models["sg13_hv_nmos"].drains[0].lengths[0], key) == 1e-12


def test_corner_file_from_before_the_output_conductance_fit_fails(tmp_path):
    path = edited_corner(tmp_path, rf"^(?:{'|'.join(OUTPUT_KEYS)}) = .*\n", "", count=0)
    with pytest.raises(fit.FitError, match=re.escape(
            f"sg13_hv_nmos has no {', '.join(OUTPUT_KEYS)}, so the file was written before the fit followed gds with "
            "the inversion level and the body bias; regenerate it with make fit")):
        fit.load_corner(path)


def test_corner_file_from_before_the_finger_fit_fails():
    with pytest.raises(fit.FitError, match="sg13_hv_nmos has no cgs_edge, cgd_edge, cgb_edge, so the file was written "
                                           "before the fit measured the finger count; regenerate it with make fit"):
        fit.load_corner(CASES / "fit_corner_good.toml")


@pytest.mark.parametrize("name, message", [
    ("fit_fingers_edge_missing.toml", "sg13_hv_nmos is incomplete .*lacks cgd_edge"),
    ("fit_fingers_edge_text.toml", "sg13_hv_nmos is incomplete .*could not convert"),
    ("fit_fingers_edge_garbled.toml", "L = 0.45 um, VDS = 1.2 V: cgd_edge = nan F/m is not between -0.2 and 1 times"),
    ("fit_fingers_edge_large.toml", "L = 0.45 um, VDS = 1.2 V: cgd_edge = 1.2036e-09 F/m is not between -0.2 and 1"),
])
def test_corner_file_with_a_bad_edge_fails(name, message):
    with pytest.raises(fit.FitError, match=message):
        fit.load_corner(CASES / name)


@pytest.mark.parametrize("name, message", [
    ("fit_body_missing.toml", "sg13_hv_nmos has no body section, so the file was written before the fit measured "
                              "the body effect; regenerate it with make fit"),
    ("fit_body_psi_missing.toml", "sg13_hv_nmos has no psi at L = 0.45 um"),
    ("fit_body_psi_text.toml", "sg13_hv_nmos at L = 0.45 um: psi = '0.9 V' is not a positive voltage"),
    ("fit_body_psi_zero.toml", "sg13_hv_nmos at L = 0.45 um: psi = 0.0 is not a positive voltage"),
    ("fit_junction_missing.toml", "sg13_hv_nmos has no junction section"),
    ("fit_junction_phi_zero.toml", "the junction's phi = 0.0 is not a positive number"),
])
def test_corner_file_with_a_bad_body_or_junction_fails(name, message):
    with pytest.raises(fit.FitError, match=re.escape(message)):
        fit.load_corner(CASES / name)


def test_committed_corner_files_load():
    for name in ("tt", "ss", "ff", "sf", "fs", "ss_cold", "ff_hot"):
        corner = fit.load_corner(ROOT / f"models/{name}.toml")
        assert corner.name == name and set(corner.models) == {"sg13_hv_nmos", "sg13_hv_pmos"}
        assert corner.models["sg13_hv_pmos"].vds_range == (0.6, 3.0)


@pytest.mark.parametrize("name, message", [
    ("fit_corner_nosuch.toml", "cannot read"),
    ("fit_corner_no_passive.toml", r"has no \[passive\] section"),
    ("fit_corner_passive_garbled.toml", r"\[passive\] section is garbled"),
    ("fit_corner_passive_short.toml", r"\[passive\] section is garbled"),
    ("fit_corner_passive_negative.toml", r"\[passive\] section is garbled"),
    ("sweep_good.out", "not valid TOML"),
])
def test_bad_corner_file_fails(name, message):
    with pytest.raises(fit.FitError, match=message):
        fit.load_corner(CASES / name)


def test_model_file_without_the_device_fails(tmp_path):
    (tmp_path / "tt.toml").write_text('temp = 27\n[sg13_hv_pmos]\n[[sg13_hv_pmos.drain]]\nvds = 1.2\n')
    with pytest.raises(fit.FitError, match="no fitted sg13_hv_nmos"):
        fit.load_model(tmp_path / "tt.toml", "sg13_hv_nmos")
    with pytest.raises(fit.FitError, match="sg13_hv_pmos is incomplete"):
        fit.load_model(tmp_path / "tt.toml", "sg13_hv_pmos")


# fit runs

def small_config(tmp_path, bars=None):
    text = (ROOT / "models/fit.toml").read_text().replace("lengths_um = [0.45, 1.0, 2.0, 5.0]", "lengths_um = [0.45]")
    text = re.sub(r"checks_v = \[.*\]", "checks_v = [0.9]", text)
    text = text.replace("check_lengths_um = [0.45, 5.0]", "check_lengths_um = [0.45]")
    text = text.replace('check_corner = "tt"', 'check_corner = "ff_hot"')
    if bars:
        text = text.replace("gm_rms_pct = 8.0", f"gm_rms_pct = {bars}")
    path = tmp_path / "fit.toml"
    path.write_text(text)
    return path


def fit_into(tmp_path, config, corner="tt"):
    return cli.main(["fit", str(config), "--corner", corner, "--jobs", "2", "--work", str(tmp_path / "work"),
                     "--models", str(tmp_path / "models"), "--report", str(tmp_path / "doc/device_fit.md")])


def test_fit_past_its_bar_writes_nothing(tmp_path, capsys):
    assert fit_into(tmp_path, small_config(tmp_path, bars=0.01)) == 1
    assert "misses its bars" in capsys.readouterr().err
    assert not (tmp_path / "models").exists() and not (tmp_path / "doc").exists()


def test_fit_that_does_not_converge_writes_nothing(tmp_path, capsys, monkeypatch):
    class Stalled:
        success = False
        message = "stalled"
        x = np.zeros(4)

    monkeypatch.setattr(fit, "least_squares", lambda *args, **kwargs: Stalled())
    assert fit_into(tmp_path, small_config(tmp_path)) == 1
    assert "did not converge" in capsys.readouterr().err
    assert not (tmp_path / "models").exists() and not (tmp_path / "doc").exists()


def test_small_fit_writes_its_files(tmp_path):
    assert fit_into(tmp_path, small_config(tmp_path), "ff_hot") == 0
    text = (tmp_path / "models/ff_hot.toml").read_text()
    assert text.startswith("# generated by thumbrule fit")
    corner = fit.load_corner(tmp_path / "models/ff_hot.toml")
    assert corner.models["sg13_hv_pmos"].at(0.45e-6, 0.9).n > 1.0
    assert corner.passives["rhigh"] == pytest.approx(88.24 / 147.99, rel=0.002)
    assert (tmp_path / "doc/fit/sg13_hv_nmos.png").stat().st_size > 0
    assert corner.models["sg13_hv_nmos"].at(0.45e-6, 1.8).cgd_edge == pytest.approx(1.2036e-10, rel=0.01, abs=0)
    assert abs(corner.models["sg13_hv_pmos"].at(0.45e-6, 1.8).cgd_edge) < 1e-13
    report_text = (tmp_path / "doc/device_fit.md").read_text()
    assert "| sg13_hv_pmos | 0.9 |" in report_text
    assert re.search(r"\| 0\.45 \| 1\.8 \| [\d.]+ / [\d.]+ \|", report_text)
    assert "made 10 sweeps at 2 fingers and 5 at 8 fingers" in report_text
    nmos = corner.models["sg13_hv_nmos"]
    assert nmos.vsb_max == 1.2 and 0.3 < nmos.psi[0][1] < 2.0
    assert nmos.junction.end == pytest.approx(3.34e-10, rel=0.02) and nmos.junction.v_max == 3.6
    assert "| sg13_hv_nmos | 0.6 | 1.2 |" in report_text
    assert re.search(r"\| sg13_hv_pmos \| ff_hot \| 0\.3\d+ \| 0\.3\d+ \|", report_text)
    assert "| device | VDS (V) | IC 0.01 to 0.1 | IC 0.1 to 1 | IC 1 to 10 | IC 10 to 100 |" in report_text
    assert re.search(r"\| sg13_hv_nmos \| ff_hot \| [\d.]+ / [\d.]+ \| [\d.]+ / [\d.]+ \|", report_text)
    assert nmos.at(0.45e-6, 1.8).val_strong > nmos.at(0.45e-6, 1.8).val_weak


def test_fit_without_the_check_corner_says_so(tmp_path):
    assert fit_into(tmp_path, small_config(tmp_path), "ss_cold") == 0
    assert "The check at 8 fingers runs with the ff_hot corner, which this run did not fit." in \
        (tmp_path / "doc/device_fit.md").read_text()
