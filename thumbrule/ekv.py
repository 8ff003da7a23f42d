import math
import numbers
import tomllib
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np

from .errors import ThumbruleError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

with open(Path(__file__).with_name("kit.toml"), "rb") as stream:
    KIT_FACTS = tomllib.load(stream)["ihp-sg13g2"]
MAX_FINGER_UM = float(KIT_FACTS["max_finger_um"])
MAX_MIM_UM = float(KIT_FACTS["max_mim_um"])

# parameters blended on a linear scale, the others on a log scale
LINEAR = {"l_um", "vds", "theta", "n", "cap_slope", "triode_slope", "val_slope", "cgs_edge", "cgd_edge", "cgb_edge"}


class SizingError(ThumbruleError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


@dataclass(frozen=True)
class Length:
    l_um: float
    n: float
    i0: float
    val_weak: float
    val_strong: float
    val_ic: float
    val_slope: float
    val_triode: float
    val_body_weak: float
    val_body_strong: float
    cgs_weak: float
    cgs_strong: float
    cgs_triode: float
    cgd_weak: float
    cgd_strong: float
    cgd_triode: float
    cgb_weak: float
    cgb_strong: float
    cgb_triode: float
    cap_ic: float
    cap_slope: float
    triode_beta: float
    triode_slope: float
    cgs_edge: float
    cgd_edge: float
    cgb_edge: float
    theta: float = 0.0
    e_crit: float = 1e30
    vds: float = 0.0

    SHARED = ("theta", "e_crit", "vds")

    @classmethod
    def from_dict(cls, values, where="length"):
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in values]
        if missing:
            raise KeyError(f"{where} lacks {', '.join(missing)}")
        return cls(**{name: float(values[name]) for name in names})

    def as_dict(self):
        return {field.name: getattr(self, field.name) for field in fields(self) if field.name not in self.SHARED}


@dataclass(frozen=True)
class Drain:
    vds: float
    theta: float
    e_crit: float
    lengths: tuple


@dataclass(frozen=True)
class Junction:
    """Depletion capacitance per finger width of a diffusion at one end of the row and of one shared by two
    fingers, at zero reverse voltage, with their common built-in voltage and grading."""
    end: float
    shared: float
    phi: float
    m: float
    v_max: float

    def per_width(self, kind, reverse):
        return getattr(self, kind) / (1.0 + reverse / self.phi) ** self.m

    def value(self, finger, counts, reverse):
        shared, end = counts
        return finger * (shared * self.per_width("shared", reverse) + end * self.per_width("end", reverse))


def blend(left, right, share, **fixed):
    mixed = {}
    for name, value in left.__dict__.items():
        other = getattr(right, name)
        if name in fixed:
            mixed[name] = fixed[name]
        elif name not in LINEAR and value > 0 and other > 0:
            mixed[name] = math.exp((1 - share) * math.log(value) + share * math.log(other))
        else:
            mixed[name] = (1 - share) * value + share * other
    return Length(**mixed)


def bracket(values, value, label, plural, unit, device):
    low, high = values[0], values[-1]
    tolerance = 1e-9 * max(abs(low), abs(high))
    if not low - tolerance <= value <= high + tolerance:
        raise SizingError(f"{label} = {value:g} {unit} lies outside the fitted {plural} of {device} "
                          f"({low:g} to {high:g} {unit})")
    for index, node in enumerate(values):
        if abs(value - node) <= tolerance:
            return index, index
        if value < node:
            return index - 1, index


@dataclass(frozen=True)
class Model:
    device: str
    temp: float
    drains: tuple
    psi: tuple = ()
    vsb_max: float = 0.0
    junction: Junction = None

    @property
    def ut(self):
        return thermal_voltage(self.temp)

    @property
    def vds_range(self):
        return self.drains[0].vds, self.drains[-1].vds

    def at_drain(self, drain, l_um):
        table = [replace(entry, theta=drain.theta, e_crit=drain.e_crit, vds=drain.vds) for entry in drain.lengths]
        left, right = bracket([entry.l_um for entry in table], l_um, "L", "lengths", "um", self.device)
        if left == right:
            return replace(table[left], l_um=l_um)
        share = math.log(l_um / table[left].l_um) / math.log(table[right].l_um / table[left].l_um)
        return blend(table[left], table[right], share, l_um=l_um)

    def at(self, l, vds, vsb=0.0):
        """Parameters at channel length l (m), drain voltage vds and source-bulk voltage vsb (V, magnitudes for a
        PMOS), linear in log L between the fitted lengths and linear in VDS between the fitted drain voltages."""
        # the interpolation is kept per model, because a loop sweep asks for the same few points many times
        cache = self.__dict__.setdefault("_points", {})
        key = (float(l), float(vds), float(vsb))
        if key not in cache:
            cache[key] = self.with_body(self.interpolate(l, vds), l, vsb)
        return cache[key]

    def psi_at(self, l):
        lengths = [l_um for l_um, _ in self.psi]
        left, right = bracket(lengths, l * 1e6, "L", "lengths of the body fit", "um", self.device)
        if left == right:
            return self.psi[left][1]
        share = math.log(l * 1e6 / lengths[left]) / math.log(lengths[right] / lengths[left])
        return (1 - share) * self.psi[left][1] + share * self.psi[right][1]

    def with_body(self, entry, l, vsb):
        """The slope factor at VSB from n - 1 = (n0 - 1) sqrt(psi/(psi + VSB)), with the specific current in
        proportion to n and the weak-inversion Cgb in proportion to (n - 1)/n. The weak and strong values of
        ID/(gds L) follow a power of the same depletion factor, the one that gives val_body_weak and val_body_strong
        times their values at VSB = 0 at vsb_max."""
        bracket([0.0, self.vsb_max], vsb, "VSB", "source-bulk voltages", "V", self.device)
        if vsb == 0:
            return entry
        psi = self.psi_at(l)
        depletion = math.sqrt(psi / (psi + vsb))
        n = 1.0 + (entry.n - 1.0) * depletion
        power = math.log(1.0 + vsb / psi) / math.log(1.0 + self.vsb_max / psi)
        return replace(entry, n=n, i0=entry.i0 * n / entry.n, cgb_weak=entry.cgb_weak * depletion * entry.n / n,
                       val_weak=entry.val_weak * entry.val_body_weak ** power,
                       val_strong=entry.val_strong * entry.val_body_strong ** power)

    def interpolate(self, l, vds):
        l_um = l * 1e6
        drains = [drain.vds for drain in self.drains]
        left, right = bracket(drains, vds, "VDS", "drain voltages", "V", self.device)
        low = self.at_drain(self.drains[left], l_um)
        if left == right:
            return replace(low, vds=vds)
        share = (vds - drains[left]) / (drains[right] - drains[left])
        return blend(low, self.at_drain(self.drains[right], l_um), share, vds=vds, l_um=l_um)


def critical(entry, ut, l):
    return 1.0 / (8.0 * (entry.n * ut) ** 2 * (entry.theta + 1.0 / (l * entry.e_crit)) ** 2)


def ic_crit(model, l, vds, vsb=0.0):
    return critical(model.at(l, vds, vsb), model.ut, l)


def inversion(model, i_d, w, l, vds, vsb=0.0):
    return i_d * l / (w * model.at(l, vds, vsb).i0)


def gm_over_id(entry, ut, l, ic):
    x = ic * (1.0 + ic / critical(entry, ut, l))
    return 1.0 / (entry.n * ut * np.sqrt(x + 0.5 * np.sqrt(x) + 1.0))


def gm(model, i_d, w, l, vds, vsb=0.0):
    entry = model.at(l, vds, vsb)
    return i_d * gm_over_id(entry, model.ut, l, i_d * l / (w * entry.i0))


def early(entry, density, vds):
    """ID/(gds L) at the current density ID L/W. It moves from its weak to its strong value as
    1/(1 + (val_ic/IC)^val_slope) on a log scale, and towards val_triode times that with the triode share of the
    capacitances."""
    strong = inverted(density / entry.i0, entry.val_ic, entry.val_slope)
    return (entry.val_weak ** (1.0 - strong) * entry.val_strong ** strong
            * entry.val_triode ** triode_share(entry, density, vds))


def gds(model, i_d, w, l, vds, vsb=0.0):
    return i_d / (early(model.at(l, vds, vsb), i_d * l / w, vds) * l)


def gmb(model, i_d, w, l, vds, vsb=0.0):
    return (model.at(l, vds, vsb).n - 1.0) * gm(model, i_d, w, l, vds, vsb)


def inverted(value, corner, slope):
    return 1.0 / (1.0 + (corner / value) ** slope)


def triode_share(entry, density, vds):
    return inverted(density / vds ** 2, entry.triode_beta, entry.triode_slope)


def capacitance_curves(entry, density, vds):
    """Capacitance per width at the current density ID L/W. Cgs, Cgd and Cgb move from their weak to their strong
    values with IC, and from those towards their triode values where ID L/W passes triode_beta VDS^2."""
    strong = inverted(density / entry.i0, entry.cap_ic, entry.cap_slope)
    triode = triode_share(entry, density, vds)
    return {name: getattr(entry, f"{name}_weak") + (getattr(entry, f"{name}_strong") - getattr(entry, f"{name}_weak")) * strong
            + (getattr(entry, f"{name}_triode") - getattr(entry, f"{name}_strong")) * triode
            for name in ("cgs", "cgd", "cgb")}


def check_count(fingers):
    if isinstance(fingers, bool) or not isinstance(fingers, numbers.Integral) or fingers < 1:
        raise SizingError(f"fingers = {fingers!r} is not a whole number of at least 1")
    return fingers


def capacitances(model, i_d, w, l, vds, fingers=1, vsb=0.0):
    """Cgs, Cgd and Cgb of a device of total width w in the given number of fingers. Each has an edge part per
    width that a device of ng fingers has only 1/ng of, so the value per width is the single-finger one less
    edge (1 - 1/ng). The edge is held to at most the single-finger value."""
    check_count(fingers)
    entry = model.at(l, vds, vsb)
    curves = capacitance_curves(entry, i_d * l / w, vds)
    return {name: w * (value - np.minimum(getattr(entry, f"{name}_edge"), value) * (1.0 - 1.0 / fingers))
            for name, value in curves.items()}


def diffusions(fingers):
    """Shared and end diffusions of the drain and of the source as the kit draws them. With an even count every
    drain diffusion is shared and the source holds both ends."""
    check_count(fingers)
    if fingers % 2:
        half = (fingers - 1) // 2
        return {"cdb": (half, 1), "csb": (half, 1)}
    return {"cdb": (fingers // 2, 0), "csb": (fingers // 2 - 1, 2)}


def junctions(model, w, vds, fingers=1, vsb=0.0):
    """Drain-bulk and source-bulk junction capacitances of a device of total width w, at the reverse voltages
    VDS + VSB and VSB."""
    if model.junction is None:
        raise SizingError(f"{model.device} has no fitted junction capacitances")
    junction = model.junction
    bracket([0.0, model.vsb_max], vsb, "VSB", "source-bulk voltages", "V", model.device)
    finger = w / fingers
    values = {}
    for name, label, reverse in (("cdb", "VDB", vds + vsb), ("csb", "VSB", vsb)):
        bracket([0.0, junction.v_max], reverse, label, "junction reverse voltages", "V", model.device)
        values[name] = junction.value(finger, diffusions(fingers)[name], reverse)
    return values


def width(model, i_d, l, ic, vds, vsb=0.0):
    if min(i_d, l, ic) <= 0:
        raise SizingError("current, length and inversion coefficient must be positive")
    return i_d * l / (ic * model.at(l, vds, vsb).i0)


def check_finger(w_finger_um):
    if w_finger_um > MAX_FINGER_UM:
        raise SizingError(f"a finger of {w_finger_um:g} um is wider than the {MAX_FINGER_UM:g} um "
                          "for which the model is stated valid")
    return w_finger_um


def fingers(w_um):
    if w_um <= 0:
        raise SizingError("width must be positive")
    # the count allows for rounding, so the finger is rounded to 1e-9 um before the check
    count = max(1, math.ceil(w_um / MAX_FINGER_UM - 1e-9))
    return count, check_finger(round(w_um / count, 9))


def size(model, i_d, l, ic, vds, vsb=0.0):
    w = width(model, i_d, l, ic, vds, vsb)
    count, finger = fingers(w * 1e6)
    return {"w_um": w * 1e6, "fingers": count, "w_finger_um": finger, "l_um": l * 1e6}


def ic_for_gm(model, gm, i_d, l, vds, vsb=0.0):
    if min(gm, i_d, l) <= 0:
        raise SizingError("gm, current and length must be positive")
    entry = model.at(l, vds, vsb)
    ratio = gm / i_d
    limit = 1.0 / (entry.n * model.ut)
    if ratio >= limit:
        raise SizingError(f"gm/ID = {ratio:.4g} 1/V is not below the weak-inversion limit 1/(N UT) = {limit:.4g} 1/V "
                          f"of {model.device} at L = {l * 1e6:g} um, VDS = {vds:g} V, VSB = {vsb:g} V")

    # invert gm/ID for sqrt(x), then x = IC (1 + IC/IC_crit) for IC
    square = (limit / ratio) ** 2
    root = (math.sqrt(0.25 + 4.0 * (square - 1.0)) - 0.5) / 2.0
    x = root * root
    return 2.0 * x / (1.0 + math.sqrt(1.0 + 4.0 * x / critical(entry, model.ut, l)))


def width_for_gm(model, gm, i_d, l, vds, vsb=0.0):
    return width(model, i_d, l, ic_for_gm(model, gm, i_d, l, vds, vsb), vds, vsb)


def size_for_gm(model, gm, i_d, l, vds, vsb=0.0):
    ic = ic_for_gm(model, gm, i_d, l, vds, vsb)
    return {**size(model, i_d, l, ic, vds, vsb), "ic": ic}
