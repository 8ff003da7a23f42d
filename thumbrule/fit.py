import math
import tomllib
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.optimize import least_squares

from . import ekv
from .errors import ThumbruleError
from .sweep import CASES, PASSIVES, Passive, Sweep, SweepError, device_info, kit_root, run_all

CAPACITANCES = ("cgs", "cgd", "cgb")
EDGES = tuple(f"{name}_edge" for name in CAPACITANCES)
JUNCTIONS = {"cdb": "cjd", "csb": "cjs"}
JUNCTION_KEYS = ("end", "shared", "phi", "m", "v_max")
OUTPUT = ("val_weak", "val_strong", "val_ic", "val_slope", "val_triode")
OUTPUT_BODY = ("val_body_weak", "val_body_strong")
IC_BANDS = ((0.01, 0.1), (0.1, 1.0), (1.0, 10.0), (10.0, 100.0))
REFERENCE = ("typ", "typ", 27.0)


class FitError(ThumbruleError):
    pass


@dataclass
class DeviceFit:
    device: str
    corner: str
    model: ekv.Model
    errors: dict
    checks: dict
    data: dict
    width_um: float
    fingers: dict = field(default_factory=dict)
    fingers_check: dict = field(default_factory=dict)
    fingers_share: dict = field(default_factory=dict)
    body: dict = field(default_factory=dict)
    body_checks: dict = field(default_factory=dict)
    body_strong: dict = field(default_factory=dict)
    junctions: dict = field(default_factory=dict)


@dataclass
class Corner:
    name: str
    models: dict
    passives: dict


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}")
    except tomllib.TOMLDecodeError as error:
        raise FitError(f"{path} is not valid TOML: {error}")


def positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def voltages(config, key, path):
    values = config[key]
    if not isinstance(values, list) or not all(positive(value) for value in values):
        raise FitError(f"{path}: {key} must be a list of positive voltages")
    if sorted(set(values)) != values:
        raise FitError(f"{path}: {key} must rise and hold no voltage twice")
    return [float(value) for value in values]


def load_config(path, corners=None):
    config = read_toml(path)

    for key in ("kit", "width_um", "lengths_um", "drains_v", "checks_v", "vgs_step", "ic_range", "id_floor",
                "bars", "device", "corner", "passive", "fingers", "body"):
        if key not in config:
            raise FitError(f"{path} has no {key}")
    try:
        kit_root(config["kit"])
        for device in config["device"]:
            device_info(config["kit"], device)
    except SweepError as error:
        raise FitError(str(error))

    drains = config["drains_v"] = voltages(config, "drains_v", path)
    checks = config["checks_v"] = voltages(config, "checks_v", path)
    if len(drains) < 3:
        raise FitError(f"{path}: drains_v needs three drain voltages or more")
    for value in checks:
        if not drains[0] < value < drains[-1] or value in drains:
            raise FitError(f"{path}: the check at {value:g} V must lie between the swept drain voltages "
                           "and on none of them")

    for kind in PASSIVES:
        geometry = config["passive"].get(kind) if isinstance(config["passive"], dict) else None
        if not isinstance(geometry, dict) or not positive(geometry.get("w_um")) or not positive(geometry.get("l_um")):
            raise FitError(f"{path}: [passive.{kind}] needs a positive w_um and l_um")

    finger_settings(config, path)
    body_settings(config, path)

    chosen = corners or list(config["corner"])
    for name in chosen:
        corner = config["corner"].get(name)
        if corner is None:
            raise FitError(f"{path} has no corner section [corner.{name}]")
        for key in ("process", "temp", "res", "cap"):
            if key not in corner:
                raise FitError(f"[corner.{name}] needs process, temp, res and cap")
        for key in ("res", "cap"):
            if corner[key] not in CASES:
                raise FitError(f"[corner.{name}] {key} = {corner[key]!r} is not one of {', '.join(CASES)}")
    config["chosen"] = chosen
    return config


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def finger_settings(config, path):
    settings = config["fingers"]
    keys = ("count", "check_count", "check_device", "check_corner", "check_lengths_um")
    if not isinstance(settings, dict) or set(settings) != set(keys):
        raise FitError(f"{path}: [fingers] needs exactly {', '.join(keys)}")
    count, check = settings["count"], settings["check_count"]
    if not whole(count) or count < 2:
        raise FitError(f"{path}: [fingers] count = {count!r} must be a whole number of at least 2")
    if not whole(check) or check < 2 or check == count:
        raise FitError(f"{path}: [fingers] check_count = {check!r} must be a whole number of at least 2 "
                       f"other than count = {count}")
    if settings["check_device"] not in config["device"]:
        raise FitError(f"{path}: [fingers] check_device = {settings['check_device']!r} is not a fitted device")
    if settings["check_corner"] not in config["corner"]:
        raise FitError(f"{path}: [fingers] check_corner = {settings['check_corner']!r} has no [corner] section")
    lengths = settings["check_lengths_um"]
    if not isinstance(lengths, list) or not lengths or not all(length in config["lengths_um"] for length in lengths):
        raise FitError(f"{path}: [fingers] check_lengths_um must list some of the fitted lengths")


def body_settings(config, path):
    settings = config["body"]
    keys = ("vsb_v", "drain_v", "check_vsb_v", "check_drains_v")
    if not isinstance(settings, dict) or set(settings) != set(keys):
        raise FitError(f"{path}: [body] needs exactly {', '.join(keys)}")
    for key in ("vsb_v", "drain_v", "check_vsb_v"):
        if not positive(settings[key]):
            raise FitError(f"{path}: [body] {key} = {settings[key]!r} must be a positive voltage")
    drains = config["drains_v"]
    if settings["drain_v"] not in drains:
        raise FitError(f"{path}: [body] drain_v = {settings['drain_v']:g} V must be one of the swept drain voltages, "
                       "where the fit has the same device at VSB = 0")
    if not settings["check_vsb_v"] < settings["vsb_v"]:
        raise FitError(f"{path}: [body] check_vsb_v = {settings['check_vsb_v']:g} V must lie below vsb_v = "
                       f"{settings['vsb_v']:g} V")
    checks = settings["check_drains_v"]
    if not isinstance(checks, list) or not checks or not all(positive(value) and drains[0] <= value <= drains[-1]
                                                             for value in checks):
        raise FitError(f"{path}: [body] check_drains_v must list drain voltages from {drains[0]:g} to "
                       f"{drains[-1]:g} V")


def sweeps_for(config, device, corner_name, vds):
    corner = config["corner"][corner_name]
    settings = config["device"][device]
    grid = np.arange(config["vgs_step"], settings["vgs_max"] + 1e-9, config["vgs_step"])
    return [Sweep(config["kit"], device, corner["process"], float(corner["temp"]), float(config["width_um"]),
                  float(length), float(vds), tuple(np.round(grid, 6)))
            for length in config["lengths_um"]]


def with_fingers(sweeps, count):
    return [replace(sweep, w_um=sweep.w_um * count, fingers=count) for sweep in sweeps]


def body_plan(config):
    """Every device, corner and length again with the bulk at vsb_v from the source at drain_v, and at check_vsb_v
    at each of check_drains_v, keyed by corner, device, drain and source-bulk voltage."""
    settings = config["body"]
    points = [(settings["drain_v"], settings["vsb_v"])] + [(vds, settings["check_vsb_v"])
                                                          for vds in settings["check_drains_v"]]
    return {(corner, device, float(vds), float(vsb)): [replace(sweep, vsb=float(vsb))
                                                       for sweep in sweeps_for(config, device, corner, vds)]
            for corner in config["chosen"] for device in config["device"] for vds, vsb in points}


def passive_for(config, res, cap, temp):
    geometry = tuple((kind, float(config["passive"][kind]["w_um"]), float(config["passive"][kind]["l_um"]))
                     for kind in PASSIVES)
    return Passive(config["kit"], res, cap, float(temp), geometry)


def relative(model, data):
    return model / data - 1.0


def summary(errors):
    return {"rms_pct": 100 * float(np.sqrt(np.mean(errors ** 2))), "worst_pct": 100 * float(np.max(np.abs(errors)))}


def initial_guess(points, ut):
    ratio = points["gm"] / points["id"]
    peak = int(np.argmax(ratio))
    n = 1.0 / (ut * ratio[peak])

    # gm/ID at half its weak-inversion value lies near IC = 2.3, and only currents above the peak count because
    # gm/ID falls again where leakage takes over
    above = points["id"] >= points["id"][peak]
    index = int(np.argmin(np.where(above, np.abs(ratio * n * ut - 0.5), np.inf)))
    return n, points["id"][index] * points["l"][index] / (points["w"][index] * 2.3)


def blank(l_um, n, i0):
    return ekv.Length(l_um=l_um, n=n, i0=i0, **dict.fromkeys(OUTPUT + OUTPUT_BODY, 1.0), cgs_weak=0.0,
                      cgs_strong=0.0, cgs_triode=0.0, cgd_weak=0.0, cgd_strong=0.0, cgd_triode=0.0, cgb_weak=0.0,
                      cgb_strong=0.0, cgb_triode=0.0, cap_ic=1.0, cap_slope=1.0, triode_beta=1.0, triode_slope=1.0,
                      cgs_edge=0.0, cgd_edge=0.0, cgb_edge=0.0)


def drain_of(vds, vector, lengths, extra=None):
    count = len(lengths)
    entries = []
    for index, length in enumerate(lengths):
        values = dict(vars(blank(round(length * 1e6, 6), vector[2 + index], math.exp(vector[2 + count + index]))))
        values.update((extra or {}).get(length, {}))
        entries.append(ekv.Length(**values))
    return ekv.Drain(vds, theta=float(vector[0]), e_crit=math.exp(vector[1]), lengths=tuple(entries))


def single(device, temp, drain):
    return ekv.Model(device, temp, (drain,))


def fit_gm(device, temp, vds, points, ic_range):
    ut = ekv.thermal_voltage(temp)
    lengths = sorted(set(points["l"]))
    guesses = [initial_guess({key: value[points["l"] == length] for key, value in points.items()}, ut)
               for length in lengths]
    lower = np.array([0.0, math.log(1e5)] + [1.0] * len(lengths) + [-40.0] * len(lengths))
    upper = np.array([5.0, math.log(1e9)] + [3.0] * len(lengths) + [0.0] * len(lengths))
    start = np.array([0.1, math.log(5e6)] + [guess[0] for guess in guesses] + [math.log(guess[1]) for guess in guesses])
    start = np.clip(start, lower + 1e-6, upper - 1e-6)

    # the points inside the inversion range depend on i0, so the fit is repeated on the new range
    for _ in range(3):
        model = single(device, temp, drain_of(vds, start, lengths))
        mask = np.zeros(len(points["id"]), bool)
        for length in lengths:
            at = points["l"] == length
            ic = ekv.inversion(model, points["id"][at], points["w"][at], length, vds)
            mask[at] = (ic >= ic_range[0]) & (ic <= ic_range[1])
            if mask[at].sum() < 8:
                raise FitError(f"too few points inside the inversion range at L = {length * 1e6:g} um, "
                               f"VDS = {vds:g} V")

        def residual(vector):
            trial = single(device, temp, drain_of(vds, vector, lengths))
            parts = []
            for length in lengths:
                at = mask & (points["l"] == length)
                parts.append(np.log(ekv.gm(trial, points["id"][at], points["w"][at], length, vds) / points["gm"][at]))
            return np.concatenate(parts)

        result = least_squares(residual, start, bounds=(lower, upper), x_scale="jac", max_nfev=4000)
        if not result.success or not np.all(np.isfinite(result.x)):
            raise FitError(f"the gm fit of {device} at VDS = {vds:g} V did not converge: {result.message}")
        start = result.x
    return start, lengths, mask


def fit_caps(models, points, length):
    """Cgs, Cgd and Cgb of one length at every drain voltage. The weak and strong values and their transition are
    fitted per drain voltage. The triode onset and values are fitted once for all of them, because the onset
    (ID L/W = triode_beta VDS^2) lies inside the IC range only at the lower drain voltages."""
    drains = sorted(models)
    where = f"L = {length * 1e6:g} um"
    i0s, per_drain = {}, []
    for vds in drains:
        at = points[vds]
        i0s[vds] = models[vds].at(length, vds).i0
        ic = at["id"] * length / (at["w"] * i0s[vds])
        weak, strong = ic < 0.1, ic > 10.0
        if weak.sum() < 2 or strong.sum() < 2:
            raise FitError(f"the capacitance fit at {where}, VDS = {vds:g} V needs points below IC 0.1 and above IC 10")
        per_drain.append([float(np.median(at[name][mask] / at["w"][mask])) for name in CAPACITANCES
                          for mask in (weak, strong)])
    scale = per_drain[0][1]
    beta = i0s[drains[-1]] / (4.0 * models[drains[-1]].ut ** 2)
    count = 8

    # shared: log triode_beta, its slope, the triode values; per drain: weak and strong values, log IC_c, slope
    start = [math.log(beta), 2.0, 0.9, 0.5, 0.3] + sum(([value / scale for value in values] + [0.0, 0.7]
                                                         for values in per_drain), [])
    lower = np.array([math.log(beta) - 7.0, 0.3] + [0.0] * 3 + sum(([0.0] * 6 + [-7.0, 0.1] for _ in drains), []))
    upper = np.array([math.log(beta) + 7.0, 10.0] + [20.0] * 3 + sum(([20.0] * 6 + [7.0, 3.0] for _ in drains), []))
    start = np.clip(np.array(start), lower + 1e-9, upper - 1e-9)

    def entry_of(vector, index):
        base = 5 + count * index
        values = vector[base:base + 6] * scale
        return ekv.Length(l_um=length * 1e6, n=1.0, i0=i0s[drains[index]],
                          **dict.fromkeys(OUTPUT + OUTPUT_BODY, 1.0),
                          cgs_weak=values[0], cgs_strong=values[1], cgs_triode=vector[2] * scale,
                          cgd_weak=values[2], cgd_strong=values[3], cgd_triode=vector[3] * scale,
                          cgb_weak=values[4], cgb_strong=values[5], cgb_triode=vector[4] * scale,
                          cap_ic=math.exp(vector[base + 6]), cap_slope=vector[base + 7],
                          triode_beta=math.exp(vector[0]), triode_slope=vector[1],
                          cgs_edge=0.0, cgd_edge=0.0, cgb_edge=0.0)

    def residual(vector):
        parts = []
        for index, vds in enumerate(drains):
            at = points[vds]
            curves = ekv.capacitance_curves(entry_of(vector, index), at["id"] * length / at["w"], vds)
            parts += [curves[name] * at["w"] / at[name] - 1.0 for name in CAPACITANCES]
        return np.concatenate(parts)

    # each drain's own parameters touch only its own residuals
    sizes = [len(points[vds]["id"]) * len(CAPACITANCES) for vds in drains]
    sparsity = np.zeros((sum(sizes), len(start)), bool)
    sparsity[:, :5] = True
    for index, row in enumerate(np.cumsum([0] + sizes[:-1])):
        sparsity[row:row + sizes[index], 5 + count * index:5 + count * (index + 1)] = True
    result = least_squares(residual, start, bounds=(lower, upper), x_scale="jac", jac_sparsity=sparsity, max_nfev=2000)
    if not result.success or not np.all(np.isfinite(result.x)):
        raise FitError(f"the capacitance fit at {where} did not converge: {result.message}")
    names = ("cgs_weak", "cgs_strong", "cgs_triode", "cgd_weak", "cgd_strong", "cgd_triode", "cgb_weak", "cgb_strong",
             "cgb_triode", "cap_ic", "cap_slope", "triode_beta", "triode_slope")
    return {vds: {name: float(getattr(entry_of(result.x, index), name)) for name in names}
            for index, vds in enumerate(drains)}


def gathered(results, sweeps, id_floor):
    points = {key: np.concatenate([result[key] for result in results]) for key in results[0]}
    points["l"] = np.concatenate([np.full(len(result["id"]), sweep.l_um * 1e-6) for result, sweep in zip(results, sweeps)])
    points["w"] = np.full(len(points["id"]), sweeps[0].w_um * 1e-6)

    # below the leakage floor gm/ID is no longer the channel's, and above 1/UT it is unphysical
    ut = ekv.thermal_voltage(sweeps[0].temp)
    alive = (points["id"] > id_floor) & (points["gm"] < points["id"] / ut)
    return {key: value[alive] for key, value in points.items()}


def inside_range(model, points, length, vds, ic_range, vsb=0.0):
    at = points["l"] == length
    ic = ekv.inversion(model, points["id"][at], points["w"][at], length, vds, vsb)
    inside = np.flatnonzero(at)[(ic >= ic_range[0]) & (ic <= ic_range[1])]
    if len(inside) < 8:
        raise FitError(f"too few points inside the inversion range at L = {length * 1e6:g} um, VDS = {vds:g} V")
    return inside


def errors_of(model, points, vds, ic_range, fingers=1, vsb=0.0):
    errors, kept = {}, np.zeros(len(points["id"]), bool)
    for length in sorted(set(points["l"])):
        inside = inside_range(model, points, length, vds, ic_range, vsb)
        kept[inside] = True
        i_d, w = points["id"][inside], points["w"][inside]
        caps = ekv.capacitances(model, i_d, w, length, vds, fingers, vsb)
        gds = relative(ekv.gds(model, i_d, w, length, vds, vsb), points["gds"][inside])
        ic = ekv.inversion(model, i_d, w, length, vds, vsb)
        bands = {band: summary(gds[(ic >= band[0]) & (ic <= band[1])]) for band in IC_BANDS
                 if np.any((ic >= band[0]) & (ic <= band[1]))}
        errors[round(length * 1e6, 4)] = {
            "gm": summary(relative(ekv.gm(model, i_d, w, length, vds, vsb), points["gm"][inside])),
            "gmb": summary(relative(ekv.gmb(model, i_d, w, length, vds, vsb), points["gmb"][inside])),
            "gds": summary(gds),
            "gds_bands": bands,
            **{name: summary(relative(caps[name], points[name][inside])) for name in CAPACITANCES},
        }
    return errors, {key: value[kept] for key, value in points.items()}


def fit_output(models, points, length, caps):
    """ID/(gds L) of one length at every drain voltage in the form of ekv.early, fitted to the log of gds over the
    points of the gm fit. The weak and strong values are fitted per drain voltage, and val_ic, val_slope and
    val_triode once for all of them, so that the log of ID/(gds L) is linear in what differs between drain voltages
    and interpolates between them as the curves do. For each val_ic and val_slope the rest is a linear fit."""
    drains = sorted(models)
    entries, columns, data = {}, [], []
    for vds in drains:
        at = points[vds]
        entries[vds] = replace(models[vds].at(length, vds), **caps[vds])
        columns.append((at["id"] * length / (at["w"] * entries[vds].i0),
                        ekv.triode_share(entries[vds], at["id"] * length / at["w"], vds)))
        data.append(np.log(at["id"] / (at["gds"] * length)))
    data = np.concatenate(data)

    # log val_weak and log val_strong of each drain, then log val_triode
    def solve(vector):
        matrix, row = np.zeros((len(data), 2 * len(drains) + 1)), 0
        for index, (ic, triode) in enumerate(columns):
            strong = ekv.inverted(ic, math.exp(vector[0]), vector[1])
            rows = slice(row, row + len(ic))
            matrix[rows, 2 * index], matrix[rows, 2 * index + 1], matrix[rows, -1] = 1.0 - strong, strong, triode
            row += len(ic)
        found = np.linalg.lstsq(matrix, data, rcond=None)[0]
        return matrix @ found - data, found

    start = np.array([math.log(10.0), 0.7])
    result = least_squares(lambda vector: solve(vector)[0], start, bounds=([math.log(1e-3), 0.1], [math.log(1e4), 3.0]),
                           x_scale="jac", max_nfev=2000)
    _, found = solve(result.x)
    if not result.success or not np.all(np.isfinite(result.x)) or not np.all(np.isfinite(found)):
        raise FitError(f"the gds fit of {models[drains[0]].device} at L = {length * 1e6:g} um did not converge: "
                       f"{result.message}")
    shared = {"val_ic": math.exp(result.x[0]), "val_slope": float(result.x[1]), "val_triode": math.exp(found[-1])}
    return {vds: {"val_weak": math.exp(found[2 * index]), "val_strong": math.exp(found[2 * index + 1]), **shared}
            for index, vds in enumerate(drains)}


def fit_body_output(model, biased, vds, vsb, ic_range):
    """val_body_weak and val_body_strong of each length from the sweep at the body bias vsb, which is vsb_max. There
    the log of ID/(gds L) is that of VSB = 0 plus (1 - s) log val_body_weak + s log val_body_strong, with s the
    strong share of ekv.early at the biased point, so the two follow from a linear least-squares fit."""
    ratios = {}
    for length in sorted(set(biased["l"])):
        inside = inside_range(model, biased, length, vds, ic_range, vsb)
        entry = model.at(length, vds, vsb)
        i_d, w = biased["id"][inside], biased["w"][inside]
        strong = ekv.inverted(i_d * length / (w * entry.i0), entry.val_ic, entry.val_slope)
        shift = np.log(i_d / (biased["gds"][inside] * length)) - np.log(ekv.early(entry, i_d * length / w, vds))
        found = np.linalg.lstsq(np.column_stack([1.0 - strong, strong]), shift, rcond=None)[0]
        if not np.all(np.isfinite(found)):
            raise FitError(f"{model.device} at L = {length * 1e6:g} um: the gds at VSB = {vsb:g} V gives no body "
                           "ratios")
        ratios[round(length * 1e6, 6)] = {"val_body_weak": math.exp(found[0]), "val_body_strong": math.exp(found[1])}
    return ratios


def fit_psi(model, plain, biased, vds, vsb, ic_range):
    """psi of each length from q, the geometric mean of the ratio of gmb/gm at the body bias to gmb/gm at VSB = 0 at
    the same drain current, over the currents that the fit uses at VSB = 0. At a single body bias this is the
    least-squares fit of sqrt(psi/(psi + VSB)) to the log of the ratio, and psi = VSB q^2/(1 - q^2)."""
    psi = []
    for length in sorted(set(plain["l"])):
        where = f"{model.device} at L = {length * 1e6:g} um"
        inside = inside_range(model, plain, length, vds, ic_range)
        order = inside[np.argsort(plain["id"][inside])]
        currents = plain["id"][order]
        at = np.flatnonzero((biased["l"] == length) & (biased["id"] >= currents[0]) & (biased["id"] <= currents[-1]))
        if len(at) < 8:
            raise FitError(f"{where}: too few points of the sweep at VSB = {vsb:g} V inside the currents of the fit")
        base = np.interp(np.log(biased["id"][at]), np.log(currents), plain["gmb"][order] / plain["gm"][order])
        with np.errstate(invalid="ignore", divide="ignore"):
            q = float(np.exp(np.mean(np.log(biased["gmb"][at] / biased["gm"][at] / base))))
        if not 0 < q < 1:
            raise FitError(f"{where}: gmb/gm at VSB = {vsb:g} V is {q:.3g} times that at 0 V, so the body effect "
                           "gives no psi")
        psi.append((round(length * 1e6, 6), vsb * q * q / (1 - q * q)))
    return tuple(psi)


def strong_cgb_errors(model, points, vds, vsb, ic_range):
    """The Cgb error that scaling the strong-inversion value by (n - 1)/n as well would leave, for the report."""
    errors = {}
    for length in sorted(set(points["l"])):
        inside = inside_range(model, points, length, vds, ic_range, vsb)
        plain, entry = model.at(length, vds), model.at(length, vds, vsb)
        factor = math.sqrt(model.psi_at(length) / (model.psi_at(length) + vsb)) * plain.n / entry.n
        entry = replace(entry, cgb_strong=entry.cgb_strong * factor)
        i_d, w = points["id"][inside], points["w"][inside]
        cgb = w * ekv.capacitance_curves(entry, i_d * length / w, vds)["cgb"]
        errors[round(length * 1e6, 4)] = summary(relative(cgb, points["cgb"][inside]))
    return errors


def junction_samples(groups):
    """(name, measured values, reverse voltage, finger width, diffusion counts) of each terminal of each sweep."""
    samples = []
    for results, sweeps in groups:
        for result, sweep in zip(results, sweeps):
            counts = ekv.diffusions(sweep.fingers)
            for name, reverse in (("cdb", sweep.vds + sweep.vsb), ("csb", sweep.vsb)):
                values = result[JUNCTIONS[name]]
                if not np.all(values > 0):
                    raise FitError(f"{sweep.name}: {JUNCTIONS[name]} is not positive at every point")
                samples.append((name, values, reverse, sweep.w_um / sweep.fingers * 1e-6, counts[name]))
    return samples


def fit_junction(groups, device):
    """The depletion form C0/(1 + V/phi)^m of an end and of a shared diffusion per finger width, with phi and m in
    common, fitted to every point of the sweeps."""
    samples = junction_samples(groups)
    if not any(counts[0] for _, _, _, _, counts in samples):
        raise FitError(f"{device}: no sweep holds a shared diffusion, so the junction fit has no shared value")
    v_max = round(max(reverse for _, _, reverse, _, _ in samples), 9)

    def junction_of(vector):
        return ekv.Junction(end=math.exp(vector[0]), shared=math.exp(vector[1]), phi=math.exp(vector[2]), m=vector[3],
                            v_max=v_max)

    def residual(vector):
        junction = junction_of(vector)
        return np.concatenate([np.log(junction.value(finger, counts, reverse) / values)
                               for _, values, reverse, finger, counts in samples])

    start = np.array([math.log(3e-10), math.log(3e-10), math.log(0.7), 0.3])
    lower = np.array([math.log(1e-13), math.log(1e-13), math.log(0.05), 0.01])
    upper = np.array([math.log(1e-7), math.log(1e-7), math.log(5.0), 1.5])
    result = least_squares(residual, start, bounds=(lower, upper), x_scale="jac", max_nfev=2000)
    if not result.success or not np.all(np.isfinite(result.x)):
        raise FitError(f"the junction fit of {device} did not converge: {result.message}")
    return junction_of(result.x)


def junction_errors(junction, groups):
    samples = junction_samples(groups)
    return {name: summary(np.concatenate([relative(junction.value(finger, counts, reverse), values)
                                          for kind, values, reverse, finger, counts in samples if kind == name]))
            for name in JUNCTIONS}


def fit_device(chunks, ic_range, id_floor):
    drains = sorted(chunks)
    sweeps = chunks[drains[0]][1]
    device, temp = sweeps[0].device, sweeps[0].temp
    vectors, inside, everything, first = {}, {}, {}, {}
    for vds in drains:
        everything[vds] = gathered(*chunks[vds], id_floor)
        vector, lengths, mask = fit_gm(device, temp, vds, everything[vds], ic_range)
        vectors[vds] = vector
        inside[vds] = {key: value[mask] for key, value in everything[vds].items()}
        first[vds] = single(device, temp, drain_of(vds, vector, lengths))

    extra = {vds: {} for vds in drains}
    for length in lengths:
        at = {vds: {key: value[inside[vds]["l"] == length] for key, value in inside[vds].items()} for vds in drains}
        caps = fit_caps(first, at, length)
        output = fit_output(first, at, length, caps)
        for vds in drains:
            extra[vds][length] = {**output[vds], **caps[vds]}

    fitted = tuple(drain_of(vds, vectors[vds], lengths, extra[vds]) for vds in drains)
    model = ekv.Model(device, temp, fitted)
    errors, data = {}, {}
    for vds in drains:
        errors[vds], data[vds] = errors_of(model, everything[vds], vds, ic_range)
    return model, errors, data


def edges_of(points, results, sweeps):
    """Edge capacitance per width of each length, and the share of the single-finger value that a device of many
    fingers keeps, from the sweep at more fingers. Both are medians over the gate voltages of the single-finger
    points that the fit uses."""
    edges, shares = {}, {}
    for result, sweep in zip(results, sweeps):
        length = sweep.l_um * 1e-6
        at = points["l"] == length
        rows = {vgs: row for row, vgs in enumerate(result["vgs"])}
        missing = [vgs for vgs in points["vgs"][at] if vgs not in rows]
        if missing:
            raise FitError(f"{sweep.name}: no point at VGS = {missing[0]:g} V, which the single-finger fit uses")
        chosen = [rows[vgs] for vgs in points["vgs"][at]]
        outer = 1.0 - 1.0 / sweep.fingers
        key = round(sweep.l_um, 6)
        edges[key], shares[key] = {}, {}
        for name in CAPACITANCES:
            single = points[name][at] / points["w"][at]
            many = result[name][chosen] / (sweep.w_um * 1e-6)
            edges[key][f"{name}_edge"] = float(np.median(single - many)) / outer
            shares[key][name] = float(np.median((many / single - 1.0 / sweep.fingers) / outer))
    return edges, shares


def with_values(model, values):
    drains = tuple(replace(drain, lengths=tuple(replace(entry, **values[drain.vds][entry.l_um])
                                                for entry in drain.lengths))
                   for drain in model.drains)
    return replace(model, drains=drains)


def share_errors(model, points, shares, vds, ic_range, fingers):
    """The error of the alternative in which each capacitance keeps one share s of its single-finger value per
    length and drain voltage, C = c1 (s + (1 - s)/ng), for the report."""
    errors = {}
    for length in sorted(set(points["l"])):
        inside = inside_range(model, points, length, vds, ic_range)
        single = ekv.capacitances(model, points["id"][inside], points["w"][inside], length, vds)
        share = shares[round(length * 1e6, 6)]
        errors[round(length * 1e6, 4)] = {
            name: summary(relative(single[name] * (share[name] + (1.0 - share[name]) / fingers), points[name][inside]))
            for name in CAPACITANCES}
    return errors


def check_junction_bars(errors, bars, label):
    faults = [f"{name} RMS error {figures[name]['rms_pct']:.2f} % in the {kind} sweeps"
              for kind, figures in errors.items() for name in JUNCTIONS
              if not figures[name]["rms_pct"] <= bars["cap_rms_pct"]]
    if faults:
        raise FitError(f"{label}: the junction fit misses its bar: " + "; ".join(faults))


def check_bars(errors, bars, label, names=("gm",) + CAPACITANCES):
    faults = []
    for vds, table in errors.items():
        for length, figures in table.items():
            where = f"L = {length:g} um, VDS = {vds:g} V"
            if "gm" in names and figures["gm"]["rms_pct"] > bars["gm_rms_pct"]:
                faults.append(f"gm RMS error {figures['gm']['rms_pct']:.2f} % at {where}")
            if "gm" in names and figures["gm"]["worst_pct"] > bars["gm_worst_pct"]:
                faults.append(f"gm worst error {figures['gm']['worst_pct']:.2f} % at {where}")
            for name in CAPACITANCES:
                if name in names and figures[name]["rms_pct"] > bars["cap_rms_pct"]:
                    faults.append(f"{name} RMS error {figures[name]['rms_pct']:.2f} % at {where}")
    if faults:
        raise FitError(f"{label}: the fit misses its bars: " + "; ".join(faults))


def passive_ratios(config, values):
    reference = values[REFERENCE]
    ratios = {}
    for corner in config["chosen"]:
        settings = config["corner"][corner]
        measured = values[(settings["res"], settings["cap"], float(settings["temp"]))]
        ratios[corner] = {kind: measured[kind] / reference[kind] for kind in PASSIVES}
    return ratios


def finger_plan(config):
    """Every fitted device and swept drain voltage again at count fingers, and the check device at check_count
    fingers at its lengths, if its corner is fitted."""
    settings = config["fingers"]
    plan = {(corner, device, vds): with_fingers(sweeps_for(config, device, corner, vds), settings["count"])
            for corner in config["chosen"] for device in config["device"] for vds in config["drains_v"]}
    check = {}
    if settings["check_corner"] in config["chosen"]:
        for vds in config["drains_v"]:
            sweeps = sweeps_for(config, settings["check_device"], settings["check_corner"], vds)
            chosen = [sweep for sweep in sweeps if sweep.l_um in settings["check_lengths_um"]]
            check[vds] = with_fingers(chosen, settings["check_count"])
    return plan, check


def fit_all(config, work, jobs):
    drains, checks = config["drains_v"], config["checks_v"]
    ic_range, id_floor, bars = config["ic_range"], config["id_floor"], config["bars"]
    settings = config["fingers"]
    plan = [(corner, device, vds, sweeps_for(config, device, corner, vds))
            for corner in config["chosen"] for device in config["device"] for vds in drains + checks]
    fingered, check = finger_plan(config)
    bodies = body_plan(config)
    cases = {REFERENCE} | {(config["corner"][corner]["res"], config["corner"][corner]["cap"],
                            float(config["corner"][corner]["temp"])) for corner in config["chosen"]}
    cases = sorted(cases, key=str)
    groups = ([sweeps for _, _, _, sweeps in plan] + list(fingered.values()) + list(check.values())
              + list(bodies.values()))
    flat = [sweep for sweeps in groups for sweep in sweeps] + [passive_for(config, *case) for case in cases]
    try:
        results = run_all(flat, work, jobs)
    except SweepError as error:
        raise FitError(str(error))
    produced = iter(results)

    def taken(sweeps):
        return [next(produced) for _ in sweeps], sweeps

    chunks = {(corner, device, vds): taken(sweeps) for corner, device, vds, sweeps in plan}
    fingered = {key: taken(sweeps) for key, sweeps in fingered.items()}
    check = {vds: taken(sweeps) for vds, sweeps in check.items()}
    bodies = {key: taken(sweeps) for key, sweeps in bodies.items()}
    passives = dict(zip(cases, produced))
    body = config["body"]
    drain, vsb, check_vsb = body["drain_v"], body["vsb_v"], body["check_vsb_v"]

    fits = []
    for corner in config["chosen"]:
        for device in config["device"]:
            label = f"{device} at {corner}"
            model, errors, data = fit_device({vds: chunks[corner, device, vds] for vds in drains}, ic_range, id_floor)
            check_bars(errors, bars, label)
            edges, shares = {}, {}
            for vds in drains:
                edges[vds], shares[vds] = edges_of(data[vds], *fingered[corner, device, vds])
            model = with_values(model, edges)

            # body effect and junctions
            biased = gathered(*bodies[corner, device, drain, vsb], id_floor)
            psi = fit_psi(model, gathered(*chunks[corner, device, drain], id_floor), biased, drain, vsb, ic_range)
            fitted = ([chunks[corner, device, vds] for vds in drains]
                      + [fingered[corner, device, vds] for vds in drains] + [bodies[corner, device, drain, vsb]])
            junction = fit_junction(fitted, label)
            model = replace(model, psi=psi, vsb_max=vsb, junction=junction)
            ratios = fit_body_output(model, biased, drain, vsb, ic_range)
            model = with_values(model, {vds: ratios for vds in drains})
            body_errors = {drain: errors_of(model, biased, drain, ic_range, vsb=vsb)[0]}
            body_strong = {(drain, vsb): strong_cgb_errors(model, biased, drain, vsb, ic_range)}
            body_checks = {}
            for vds in body["check_drains_v"]:
                points = gathered(*bodies[corner, device, vds, check_vsb], id_floor)
                body_checks[vds], _ = errors_of(model, points, vds, ic_range, vsb=check_vsb)
                body_strong[vds, check_vsb] = strong_cgb_errors(model, points, vds, check_vsb, ic_range)
            check_bars(body_checks, bars, f"{label} at VSB = {check_vsb:g} V", ("gm",))
            junctions = {"fitted": junction_errors(junction, fitted),
                         "body check": junction_errors(junction, [bodies[corner, device, vds, check_vsb]
                                                                  for vds in body["check_drains_v"]])}

            found = {}
            for vds in checks:
                points = gathered(*chunks[corner, device, vds], id_floor)
                found[vds], _ = errors_of(model, points, vds, ic_range)
            check_bars(found, bars, f"{label}, interpolated")

            fingers = {}
            for vds in drains:
                points = gathered(*fingered[corner, device, vds], id_floor)
                fingers[vds], _ = errors_of(model, points, vds, ic_range, settings["count"])
            check_bars(fingers, bars, f"{label} in {settings['count']} fingers", CAPACITANCES)

            fingers_check, fingers_share = {}, {}
            if check and (corner, device) == (settings["check_corner"], settings["check_device"]):
                for vds in drains:
                    points = gathered(*check[vds], id_floor)
                    fingers_check[vds], _ = errors_of(model, points, vds, ic_range, settings["check_count"])
                    fingers_share[vds] = share_errors(model, points, shares[vds], vds, ic_range,
                                                      settings["check_count"])
                check_bars(fingers_check, bars, f"{label} in {settings['check_count']} fingers", CAPACITANCES)
                junctions["finger check"] = junction_errors(junction, list(check.values()))
            check_junction_bars(junctions, bars, label)
            fits.append(DeviceFit(device, corner, model, errors, found, data, float(config["width_um"]), fingers,
                                  fingers_check, fingers_share, body_errors, body_checks, body_strong, junctions))
    return fits, passive_ratios(config, passives), passives


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return repr(float(value))


def model_text(corner, fits, config, source, ratios):
    first = config["corner"][corner]
    lines = [f"# generated by thumbrule fit from {source} and the kit's models, do not edit",
             f'kit = {toml_value(config["kit"])}', f"corner = {toml_value(corner)}",
             f'process = {toml_value(first["process"])}', f'temp = {toml_value(first["temp"])}',
             f'res = {toml_value(first["res"])}', f'cap = {toml_value(first["cap"])}',
             f'width_um = {toml_value(config["width_um"])}',
             "", "# passive values over those of the typical case at 27 C", "[passive]"]
    lines += [f"{kind} = {ratios[corner][kind]:.6f}" for kind in PASSIVES]
    for fit in fits:
        lines += ["", f"[{fit.device}]"]
        for drain in fit.model.drains:
            lines += ["", f"[[{fit.device}.drain]]", f"vds = {toml_value(drain.vds)}",
                      f"theta = {toml_value(drain.theta)}", f"e_crit = {toml_value(drain.e_crit)}"]
            for entry in drain.lengths:
                lines += ["", f"[[{fit.device}.drain.length]]"]
                lines += [f"{name} = {toml_value(value)}" for name, value in entry.as_dict().items()]
                errors = fit.errors[drain.vds][round(entry.l_um, 4)]
                lines += ["", f"[{fit.device}.drain.length.error]"]
                for name in ("gm", "gds") + CAPACITANCES:
                    lines += [f"{name}_rms_pct = {errors[name]['rms_pct']:.3f}",
                              f"{name}_worst_pct = {errors[name]['worst_pct']:.3f}"]
        body = config["body"]
        lines += ["", f"# psi of each length from the sweep at VSB = {body['vsb_v']:g} V and VDS = {body['drain_v']:g} V, "
                      "with the errors there", f"[{fit.device}.body]",
                  f"vsb_max = {toml_value(fit.model.vsb_max)}"]
        for l_um, psi in fit.model.psi:
            errors = fit.body[body["drain_v"]][round(l_um, 4)]
            lines += ["", f"[[{fit.device}.body.length]]", f"l_um = {toml_value(l_um)}", f"psi = {toml_value(psi)}",
                      "", f"[{fit.device}.body.length.error]"]
            for name in ("gm", "gmb") + CAPACITANCES:
                lines += [f"{name}_rms_pct = {errors[name]['rms_pct']:.3f}",
                          f"{name}_worst_pct = {errors[name]['worst_pct']:.3f}"]
        junction = fit.model.junction
        lines += ["", "# junction capacitance per finger width of an end and of a shared diffusion, C0/(1 + V/phi)^m",
                  f"[{fit.device}.junction]"]
        lines += [f"{name} = {toml_value(getattr(junction, name))}" for name in JUNCTION_KEYS]
    return "\n".join(lines) + "\n"


def model_from(data, device, path):
    section = data.get(device)
    if not isinstance(section, dict) or not isinstance(section.get("drain"), list) or not section["drain"]:
        raise FitError(f"{path} has no fitted {device}")
    try:
        drains = []
        for table in section["drain"]:
            shared = {"vds": table["vds"], "theta": table["theta"], "e_crit": table["e_crit"]}
            if not table.get("length"):
                raise KeyError(f"the drain at {table['vds']} V has no length")
            if not any(name in entry for entry in table["length"] for name in EDGES):
                raise FitError(f"{path}: {device} has no {', '.join(EDGES)}, so the file was written before the fit "
                               "measured the finger count; regenerate it with make fit")
            if not any(name in entry for entry in table["length"] for name in OUTPUT + OUTPUT_BODY):
                raise FitError(f"{path}: {device} has no {', '.join(OUTPUT + OUTPUT_BODY)}, so the file was written "
                               "before the fit followed gds with the inversion level and the body bias; regenerate "
                               "it with make fit")
            for entry in table["length"]:
                check_output(entry, f"{path}: {device} at L = {entry['l_um']:g} um, VDS = {float(table['vds']):g} V")
            lengths = tuple(ekv.Length.from_dict({**entry, **shared}, f"{path}: a length of {device}")
                            for entry in sorted(table["length"], key=lambda entry: entry["l_um"]))
            for entry in lengths:
                check_edges(entry, f"{path}: {device} at L = {entry.l_um:g} um, VDS = {float(table['vds']):g} V")
            drains.append(ekv.Drain(float(table["vds"]), float(table["theta"]), float(table["e_crit"]), lengths))
        drains.sort(key=lambda drain: drain.vds)
        if len({drain.vds for drain in drains}) != len(drains):
            raise ValueError("two drains at one voltage")
        lengths = sorted({entry.l_um for drain in drains for entry in drain.lengths})
        psi, vsb_max = body_from(section.get("body"), lengths, f"{path}: {device}")
        junction = junction_from(section.get("junction"), f"{path}: {device}")
        return ekv.Model(device, float(data["temp"]), tuple(drains), psi, vsb_max, junction)
    except (KeyError, TypeError, ValueError) as error:
        raise FitError(f"{path}: {device} is incomplete ({error})")


def body_from(body, lengths, where):
    if not isinstance(body, dict):
        raise FitError(f"{where} has no body section, so the file was written before the fit measured the body "
                       "effect; regenerate it with make fit")
    if not positive(body.get("vsb_max")):
        raise FitError(f"{where}: the body section's vsb_max = {body.get('vsb_max')!r} is not a positive voltage")
    entries = body.get("length")
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise FitError(f"{where}: the body section has no psi per length")
    psi = []
    for entry in entries:
        if not positive(entry.get("l_um")):
            raise FitError(f"{where}: a body length has l_um = {entry.get('l_um')!r}")
        if "psi" not in entry:
            raise FitError(f"{where} has no psi at L = {entry['l_um']:g} um")
        if not positive(entry["psi"]):
            raise FitError(f"{where} at L = {entry['l_um']:g} um: psi = {entry['psi']!r} is not a positive voltage")
        psi.append((float(entry["l_um"]), float(entry["psi"])))
    psi.sort()
    if [l_um for l_um, _ in psi] != lengths:
        raise FitError(f"{where}: psi is given at L = {', '.join(f'{l_um:g}' for l_um, _ in psi) or 'none'} um, "
                       f"not at the fitted lengths {', '.join(f'{l_um:g}' for l_um in lengths)} um")
    return tuple(psi), float(body["vsb_max"])


def junction_from(junction, where):
    if not isinstance(junction, dict):
        raise FitError(f"{where} has no junction section, so the file was written before the fit measured the "
                       "junctions; regenerate it with make fit")
    for name in JUNCTION_KEYS:
        if not positive(junction.get(name)):
            raise FitError(f"{where}: the junction's {name} = {junction.get(name)!r} is not a positive number")
    return ekv.Junction(**{name: float(junction[name]) for name in JUNCTION_KEYS})


def check_output(entry, where):
    for name in OUTPUT + OUTPUT_BODY:
        if name not in entry:
            raise FitError(f"{where} has no {name}")
        if not positive(entry[name]):
            raise FitError(f"{where}: {name} = {entry[name]!r} is not a positive number")


def check_edges(entry, where):
    # the share s = 1 - edge/C that all fingers keep must lie from 0 to 1.2, taken at the larger of weak and strong
    for name in CAPACITANCES:
        edge = getattr(entry, f"{name}_edge")
        single = max(getattr(entry, f"{name}_weak"), getattr(entry, f"{name}_strong"))
        if not math.isfinite(edge) or not -0.2 * single <= edge <= single:
            raise FitError(f"{where}: {name}_edge = {edge:g} F/m is not between -0.2 and 1 times the single-finger "
                           f"{name} of {single:g} F/m")


def load_model(path, device):
    return model_from(read_toml(path), device, path)


def load_corner(path):
    data = read_toml(path)
    name = data.get("corner")
    if not isinstance(name, str):
        raise FitError(f"{path} names no corner")

    passive = data.get("passive")
    if not isinstance(passive, dict):
        raise FitError(f"{path} has no [passive] section")
    if set(passive) != set(PASSIVES) or not all(positive(value) for value in passive.values()):
        raise FitError(f"{path}: the [passive] section is garbled, it needs exactly "
                       f"{', '.join(PASSIVES)} as positive ratios")

    devices = [key for key, value in data.items() if isinstance(value, dict) and key != "passive"]
    if not devices:
        raise FitError(f"{path} holds no fitted device")
    models = {device: model_from(data, device, path) for device in devices}
    return Corner(name, models, {kind: float(passive[kind]) for kind in PASSIVES})
