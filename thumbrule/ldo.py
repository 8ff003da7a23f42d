import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ekv, ldo_network, loop, mna
from .errors import ThumbruleError
from .sweep import KITS

CORNER_NAMES = ("tt", "ss_cold", "ff_hot")
FREQUENCIES = np.logspace(1, 9, 241)
BREAKS = (("SENSE", "Wsense"), ("FBA", "Wfba"))
PASSIVE_KINDS = ("rhigh", "rsil", "rppd", "cap_cmim")
GRID_UM = 0.01


class DesignError(ThumbruleError):
    pass


# schema of design.toml

def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def positive(value):
    return _number(value) and value > 0


def not_negative(value):
    return _number(value) and value >= 0


def fraction(value):
    return _number(value) and 0 < value < 1


def flag(value):
    return isinstance(value, bool)


def text(value):
    return isinstance(value, str) and value != ""


def currents(value):
    return isinstance(value, list) and value and all(not_negative(item) for item in value)


def voltages(value):
    return isinstance(value, list) and value and all(positive(item) for item in value)


def names(value):
    return isinstance(value, list) and value and all(text(item) for item in value)


def span(value):
    return isinstance(value, list) and len(value) == 2 and all(positive(item) for item in value) and value[0] < value[1]


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool) and value >= 2


CHECKS = {positive: "a positive number", not_negative: "a number of at least 0", fraction: "a number between 0 and 1",
          flag: "true or false", text: "a string", currents: "a list of currents of at least 0",
          voltages: "a list of positive numbers", names: "a list of names", span: "[low, high] with 0 < low < high",
          whole: "an integer of at least 2"}

GROUPS = ("pair", "mirror", "tail", "pullup", "pulldown", "float_p", "float_n", "source_p", "sink_n", "pass")
DEVICE_KEYS = {"model": text, "l_um": positive, "ic": positive}

SCHEMA = {
    "targets": {"vout": positive, "vref": positive, "iq_max": positive, "pm_min_deg": positive,
                "damping_min": fraction, "psrr_10k_min_db": positive, "psrr_16m_min_db": positive,
                "startup_max_us": positive, "held_pm_min_deg": positive},
    "conditions": {"corners": names, "loads": currents, "cloads": currents, "cloads_between": currents,
                   "psrr_load": positive, "psrr_vdd": voltages, "psrr_cloads": currents, "startup_loads": currents,
                   "startup_cloads": currents, "iq_vdd": positive},
    "output": {"cout": positive, "r_bond": positive, "l_bond": positive, "c_pad": positive},
    "budget": {"bias": positive, "tail": positive, "translinear": positive, "floating": positive, "output": positive,
               "current_limit": positive, "divider": positive, "bleed": not_negative, "dump": not_negative,
               "dump_detector": not_negative, "lines": not_negative},
    "tracking": {"replica_ratio": positive, "tail": not_negative, "floating": not_negative, "output": not_negative},
    "operating": {"vgs_mirror": positive, "vsg_pair": positive, "vsg_pullup": positive, "vsg_bias": positive,
                  "r_sense": positive},
    "compensation": {"kp": positive, "local_split": positive, "rz_cancel": flag, "rz_load": not_negative,
                     "rc_over_load_crossover": positive,
                     "rs_range": span, "rs_steps": whole, "bandwidth_zeta": fraction},
    "startup": {"ramp": positive, "pullup_max": positive, "current_limit": positive, "join_offset": not_negative,
                "aid_vout_current": not_negative},
    "sense": {"model": text, "w_um": positive, "l_um": positive},
    "passives": {"rhigh_w_um": positive, "rhigh_ohm_per_square": positive, "rppd_w_um": positive,
                 "rppd_ohm_per_square": positive, "cmim_f_per_um2": positive, "divider_units": whole},
}

# targets that design.toml may list as out of reach, with the figure each stands for
UNMET_TARGETS = {"pm_min_deg": "least predicted phase margin", "damping_min": "least damping ratio",
                 "psrr_10k_min_db": "least 10 kHz rejection", "psrr_16m_min_db": "least 16 MHz rejection",
                 "startup_max_us": "greatest start-up estimate",
                 "held_pm_min_deg": "least margin of the start-up state at no load and 1.1 nF"}


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise DesignError(f"cannot read {path}: {error.strerror or error}")
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path} is not valid TOML: {error}")


def read_design(path):
    data = read_toml(path)
    check_design(data, path)
    return data


def check_section(data, name, keys, path, extra=()):
    section = data.get(name)
    if not isinstance(section, dict):
        raise DesignError(f"{path} has no [{name}] section")
    for key, check in keys.items():
        if key not in section:
            raise DesignError(f"{path}: [{name}] has no key '{key}'")
        if not check(section[key]):
            raise DesignError(f"{path}: [{name}] {key} = {section[key]!r} is not {CHECKS[check]}")
    unknown = sorted(set(section) - set(keys) - set(extra))
    if unknown:
        raise DesignError(f"{path}: [{name}] has unknown key '{unknown[0]}'")
    return section


def check_design(data, path):
    known = set(SCHEMA) | {"corner_vdd", "device", "unmet", "network"}
    unknown = sorted(set(data) - known)
    if unknown:
        raise DesignError(f"{path}: unknown key or section '{unknown[0]}'")
    for name, keys in SCHEMA.items():
        check_section(data, name, keys, path, extra=("pass_gate", "replica_share") if name == "operating" else ())

    corners = data["conditions"]["corners"]
    for corner in corners:
        if corner not in CORNER_NAMES:
            raise DesignError(f"{path}: [conditions] corners names '{corner}', which is not one of "
                              f"{', '.join(CORNER_NAMES)}")
    check_section(data, "corner_vdd", {corner: positive for corner in corners}, path)

    devices = data.get("device")
    if not isinstance(devices, dict):
        raise DesignError(f"{path} has no [device.*] sections")
    for group in GROUPS:
        if group not in devices:
            raise DesignError(f"{path} has no [device.{group}] section")
    for group in devices:
        if group not in GROUPS:
            raise DesignError(f"{path}: [device.{group}] is not a device group of the regulator")
        check_section(devices, group, DEVICE_KEYS, f"{path} [device]")

    gate = data["operating"].get("pass_gate")
    if not isinstance(gate, dict):
        raise DesignError(f"{path}: [operating] has no key 'pass_gate'")
    for corner in corners:
        values = gate.get(corner)
        if not (isinstance(values, list) and len(values) == 2 and all(positive(item) for item in values)):
            raise DesignError(f"{path}: [operating] pass_gate.{corner} must be the gate voltages at no load and "
                              f"at the greatest load, got {values!r}")
        shares = data["operating"].get("replica_share")
        shares = shares.get(corner) if isinstance(shares, dict) else None
        if not (isinstance(shares, list) and len(shares) == 2 and all(positive(item) for item in shares)):
            raise DesignError(f"{path}: [operating] replica_share.{corner} must be the replica's current over its "
                              f"width share of the pass current at no load and at the greatest load, got {shares!r}")

    for target, entry in data.get("unmet", {}).items():
        if target not in UNMET_TARGETS:
            raise DesignError(f"{path}: [unmet.{target}] is not a target that can be listed as out of reach")
        if not isinstance(entry, dict) or not names(entry.get("attempts")) or len(entry["attempts"]) < 3:
            raise DesignError(f"{path}: [unmet.{target}] needs attempts, a list of the three or more recorded "
                              "attempts")
        unknown = sorted(set(entry) - {"attempts"})
        if unknown:
            raise DesignError(f"{path}: [unmet.{target}] has unknown key '{unknown[0]}'")

    ldo_network.check_network(data.get("network"), path)
    ldo_network.check_families(devices, path)

    # the output pair's current scales with its translinear stacks, which scale with the floating pair
    budget, tracking = data["budget"], data["tracking"]
    follows = budget["output"] * tracking["floating"] / budget["floating"]
    if abs(tracking["output"] - follows) > 0.01 * follows:
        raise DesignError(f"{path}: [tracking] output = {tracking['output']!r}, but the translinear stacks make it "
                          f"output x floating / floating of [budget] = {follows:.4g}")

# the regulator's elements

GROUP_ELEMENTS = {"pair": ("M1", "M2"), "mirror": ("M3", "M4"), "tail": ("M5",), "pullup": ("M6",),
                  "pulldown": ("M7",), "float_p": ("M8",), "float_n": ("M9",), "source_p": ("M10",),
                  "sink_n": ("M11",), "pass": ("Mpass",), "replica": ("Mreplica",)}
PASSIVE_ELEMENTS = {"r1": ("R1", "rhigh"), "r2": ("R2", "rhigh"), "rc": ("Rc", "rhigh"), "rz": ("Rz", "rhigh"),
                    "rs": ("Rs", "rhigh"), "cint": ("Cint", "cap_cmim"), "cp": ("Cp", "cap_cmim"),
                    "c2": ("C2", "cap_cmim"), "cc": ("Cc", "cap_cmim"), "cout": ("Cout", "cap_cmim")}

# elements of the netlist that stand for the bench (supplies, package, external capacitance), not the block
BENCH_ELEMENTS = ("Vdd", "Vref", "Cpad", "Rbond", "Lbond", "Cext")

# node of each device: drain, gate, source, bulk; VDD and 0 stand for the bias lines that follow them
DEVICE_NODES = {"M1": "N1 FBA T T", "M2": "A VREF T T", "M3": "N1 N1 0 0", "M4": "A N1 0 0",
                "M5": "T VDD VDD VDD", "M6": "X P VDD VDD", "M7": "X A 0 0", "M8": "A VDD P VDD", "M9": "P 0 A 0",
                "M10": "P VDD VDD VDD", "M11": "A 0 0 0", "Mpass": "SNS G VOUT 0", "Mreplica": "VDD G VOUT 0"}


def body_biases(plan, vdd):
    """Source-bulk voltage of each device, the magnitude for a PMOS, from the node estimates of Plan.drains, and 0
    where source and bulk are one node."""
    op = plan.operating
    nodes = {"VDD": vdd, "0": 0.0, "A": op["vgs_mirror"], "P": vdd - op["vsg_pullup"], "VOUT": plan.vout}
    biases = {}
    for name, text in DEVICE_NODES.items():
        _, _, source, bulk = text.split()
        if source == bulk:
            biases[name] = 0.0
            continue
        missing = [node for node in (source, bulk) if node not in nodes]
        if missing:
            raise DesignError(f"{name}: the procedure has no voltage estimate for node {missing[0]}")
        polarity = KITS["ihp-sg13g2"][plan.width(name)["model"]][1]
        biases[name] = polarity * (nodes[source] - nodes[bulk])
    return biases


@dataclass
class Plan:
    """Everything the small-signal regulator needs: sizes, values, bias and operating points."""
    devices: dict
    passives: dict
    bias: dict
    tracking: dict
    operating: dict
    output: dict
    vout: float
    vref: float
    divider_units: int = 1
    lead_cap: float = 0.0

    def divider(self, corner):
        return self.vout / ((self.passives["r1"] + self.passives["r2"]) * corner.passives["rhigh"])

    def rest(self, corner):
        return self.divider(corner) + self.bias["bleed"] + self.bias["dump"]

    def currents(self, corner, iload, source=None, sink=None):
        i_pass = iload + self.rest(corner)
        i_rep = i_pass * self.replica_share(corner, i_pass) / self.tracking["replica_ratio"]
        tail = self.bias["tail"] + self.tracking["tail"] * i_rep
        floating = self.bias["floating"] + self.tracking["floating"] * i_rep
        out = self.bias["output"] + self.tracking["output"] * i_rep
        return {"M1": tail / 2, "M2": tail / 2, "M3": tail / 2, "M4": tail / 2, "M5": tail,
                "M6": out if source is None else source, "M7": out if sink is None else sink,
                "M8": floating / 2, "M9": floating / 2, "M10": floating, "M11": floating,
                "Mpass": i_pass, "Mreplica": i_rep}

    def along_load(self, corner, values, i_pass):
        """A figure stated at the rest current and at the greatest load, taken linearly in log current between."""
        low, high = values[corner.name]
        rest, full = self.rest(corner), self.rest(corner) + self.operating["full_load"]
        share = (math.log(i_pass) - math.log(rest)) / (math.log(full) - math.log(rest))
        return low + (high - low) * share

    def gate(self, corner, i_pass):
        return self.along_load(corner, self.operating["pass_gate"], i_pass)

    def replica_share(self, corner, i_pass):
        return self.along_load(corner, self.operating["replica_share"], i_pass)

    def drains(self, corner, vdd, currents):
        op = self.operating
        tail_node = self.vref + op["vsg_pair"]
        a_node = op["vgs_mirror"]
        p_node = vdd - op["vsg_pullup"]
        x_node = self.gate(corner, currents["Mpass"])
        return {"M1": tail_node - a_node, "M2": tail_node - a_node, "M3": a_node, "M4": a_node,
                "M5": vdd - tail_node, "M6": vdd - x_node, "M7": x_node, "M8": p_node - a_node,
                "M9": p_node - a_node, "M10": vdd - p_node, "M11": a_node,
                "Mpass": vdd - op["r_sense"] * currents["Mpass"] - self.vout,
                "Mreplica": vdd - op["vsg_bias"] - self.vout}

    def width(self, name):
        group = next(group for group, members in GROUP_ELEMENTS.items() if name in members)
        return self.devices[group]


@dataclass
class Condition:
    corner: str
    iload: float
    cload: float
    vdd: float
    source: float = None
    sink: float = None

    def label(self):
        parts = [self.corner, f"{self.iload * 1e6:g} uA", f"{self.cload * 1e9:g} nF"]
        if self.source is not None:
            parts.append(f"source {self.source * 1e6:.3g} uA")
        if self.sink is not None:
            parts.append(f"sink {self.sink * 1e6:.3g} uA")
        return ", ".join(parts)


def units(name, start, end, value, count):
    """A divider resistor as equal units in series, named and joined as in the schematic."""
    nodes = [start] + [f"{name}M{index}" for index in range(1, count)] + [end]
    return [f"{name}_{index + 1} {nodes[index]} {nodes[index + 1]} {value / count:.6g} kind=rhigh"
            for index in range(count)]


def element_sections():
    """Sizing section of every element of the small-signal regulator that the block holds."""
    sections = {element: group for group, members in GROUP_ELEMENTS.items() for element in members}
    sections.update({element: name for name, (element, _) in PASSIVE_ELEMENTS.items() if name not in ("r1", "r2")})
    sections["Rsense"] = "sense"
    sections["Clead"] = "lead_cap"
    return sections


def netlist(plan, corner, condition, rs=None):
    """The small-signal regulator at one condition, as a netlist of the tool's syntax."""
    currents = plan.currents(corner, condition.iload, condition.source, condition.sink)
    drains = plan.drains(corner, condition.vdd, currents)
    biases = body_biases(plan, condition.vdd)
    values = dict(plan.passives)
    lines = [f".title regulator at {condition.label()}",
             f".param rs={values['rs'] if rs is None else rs:.6g} cext={condition.cload:.6g}",
             "Vdd VDD 0 0", "Vref VREF 0 0"]
    for name, nodes in DEVICE_NODES.items():
        device = plan.width(name)
        lines.append(f"{name} {nodes} model={device['model']} id={currents[name]:.6g} w={device['w_um'] * 1e-6:.6g} "
                     f"l={device['l_um'] * 1e-6:.6g} vds={drains[name]:.6g} vsb={biases[name]:.6g} "
                     f"fingers={device['fingers']}")
    out = plan.output
    lines += [
        f"Cc X CZ {values['cc']:.6g} kind=cap_cmim", f"Rz CZ A {values['rz']:.6g} kind=rhigh",
        f"Cint X FB {values['cint']:.6g} kind=cap_cmim", "Rs X G {rs} kind=rhigh",
        f"Rsense VDD SNS {plan.operating['r_sense']:.6g} kind=rsil",
        *units("R1", "SENSE", "FB", values["r1"], plan.divider_units),
        f"Cp SENSE CP {values['cp']:.6g} kind=cap_cmim",
        f"Rc CP FB {values['rc']:.6g} kind=rhigh", *units("R2", "FB", "0", values["r2"], plan.divider_units),
        f"C2 FB 0 {values['c2']:.6g} kind=cap_cmim", f"Clead SENSE VREF {plan.lead_cap:.6g} kind=cap_cmim",
        f"Cout VOUT 0 {values['cout']:.6g} kind=cap_cmim",
        f"Cpad VOUT 0 {out['c_pad']:.6g}", f"Rbond VOUT PK {out['r_bond']:.6g}", f"Lbond PK EXT {out['l_bond']:.6g}",
        "Cext EXT 0 {cext}", "Wsense VOUT SENSE", "Wfba FB FBA"]
    return "\n".join(lines) + "\n"


def circuit(plan, corner, condition, rs=None):
    return mna.Circuit.parse(netlist(plan, corner, condition, rs)).at_corner(corner.passives)


# figures of one condition

@dataclass
class Figures:
    condition: Condition
    margins: dict
    poles: np.ndarray
    damping: float
    damping_pole: complex
    psrr_10k_db: float = None
    psrr_16m_db: float = None
    failure: str = None


def least_damping(poles):
    from . import locus

    pairs = locus.damping(poles)
    if not pairs:
        return 1.0, None
    pole, zeta = min(pairs, key=lambda item: item[1])
    return float(zeta), pole


def opened_poles(built, models):
    """Poles with the amplifier input held at FBA, every loop through FBA open."""
    from . import locus

    opened = built.copy()
    wire = opened.element("Wfba")
    wire.nodes = ("FBA", "0")
    system = mna.build(opened, models)
    return locus.pencil_roots(system.G, system.C)


def loop_pairs(built, models, poles, tolerance=0.01):
    """Closed-loop poles that the loop moves; a pole that lies within 1 % of a pole of the opened loop (the
    package's own resonance, for one) is left out of the damping bar."""
    opened = opened_poles(built, models)
    if not len(opened):
        return poles
    return np.array([pole for pole in poles if np.min(np.abs(opened - pole)) > tolerance * abs(pole)], complex)


def rejection_db(system, frequency):
    gain = loop.transfer(system, "Vdd", "VOUT", 2j * np.pi * frequency)
    return float(-20 * np.log10(abs(gain)))


def evaluate(plan, corner, condition, rs=None, opened=True):
    """Margins at both breaks, closed-loop poles and supply rejection at one condition.

    With opened set, a margin is refused where the loop opened at that break has a pole in the
    right half-plane, as thumbrule loop does.
    """
    from . import locus

    built = circuit(plan, corner, condition, rs)
    models = corner.models
    system = mna.build(built, models)
    poles = locus.pencil_roots(system.G, system.C)
    zeta, pole = least_damping(loop_pairs(built, models, poles))
    figures = Figures(condition, {}, poles, zeta, pole)
    if len(locus.right_half_plane(poles)):
        figures.failure = "the closed loop has a pole in the right half-plane"
        return figures
    where = "SENSE and FBA"
    try:
        ratios = loop.return_ratios(system, [wire for _, wire in BREAKS], FREQUENCIES)
        for label, wire in BREAKS:
            where = label
            if opened:
                unstable, _ = loop.open_loop_poles(built, wire=wire, models=models)
                if len(unstable):
                    raise loop.LoopError(f"the loop opened there has {len(unstable)} pole(s) in the right half-plane")
            figures.margins[label] = loop.margins(FREQUENCIES, ratios[wire])
    except loop.LoopError as error:
        figures.failure = f"at the {where} break: {error}"
        return figures
    figures.psrr_10k_db = rejection_db(system, 1e4)
    figures.psrr_16m_db = rejection_db(system, 16e6)
    return figures


def least_margin(figures):
    """(margin, break, figures) of the lowest phase margin over a list of figures."""
    worst = None
    for item in figures:
        for label, result in item.margins.items():
            if worst is None or result.pm_deg < worst[0]:
                worst = (result.pm_deg, label, item)
    if worst is None:
        raise DesignError("no margin was computed")
    return worst


def step_response(system, source, detector, times):
    """Unit-step response at the detector, normalised to its final value, by backward Euler."""
    vector = np.real(mna.excitation(system, source))
    final = np.linalg.solve(system.G, vector)
    target = mna.voltage(system, final, detector)
    if abs(target) == 0:
        raise DesignError(f"{detector} does not follow {source} at DC")
    state = np.zeros(len(vector))
    response = [0.0]
    step_matrix, inverse, last = None, None, None
    for index in range(1, len(times)):
        h = times[index] - times[index - 1]
        if last is None or not math.isclose(h, last, rel_tol=1e-9):
            inverse = np.linalg.inv(system.G + system.C / h)
            step_matrix = inverse @ (system.C / h)
            forced = inverse @ vector
            last = h
        state = step_matrix @ state + forced
        response.append(mna.voltage(system, state, detector) / target)
    return np.array(response)


STARTUP_TIMES = np.concatenate([np.linspace(0, 5e-6, 2501), np.linspace(5e-6, 200e-6, 3901)[1:]])

# the start-up state: Cint, Rc and C2 on the plates that the aid holds at VREF, Clead from SENSE to FB, and the
# amplifier's reference input on a source of its own, so that a step of it is the held loop's step
HELD = {"M2": (" A VREF T T ", " A VSET T T "), "Cint": (" X FB ", " X VREF "), "Rc": (" CP FB ", " CP VREF "),
        "C2": (" FB 0 ", " VREF 0 "), "Clead": (" SENSE VREF ", " SENSE FB ")}


def held_netlist(plan, corner, condition, rs=None):
    """The small-signal regulator in the aid's state, before the plates join FB."""
    lines = []
    for line in netlist(plan, corner, condition, rs).splitlines():
        name = line.split()[0] if line.strip() else ""
        if name in HELD:
            old, new = HELD[name]
            if old not in f"{line} ":
                raise DesignError(f"the start-up state cannot move {name}: its line is '{line}'")
            line = f"{line} ".replace(old, new, 1).rstrip()
        lines.append(line)
        if name == "Vref":
            lines.append("Vset VSET 0 0")
    return "\n".join(lines) + "\n"


def held_circuit(plan, corner, condition, rs=None):
    return mna.Circuit.parse(held_netlist(plan, corner, condition, rs)).at_corner(corner.passives)


def held_margin(plan, corner, condition, rs=None):
    """Margin (deg) of the start-up state's own loop, broken at FBA."""
    frequencies = np.logspace(1, 9, 801)
    ratio = loop.tian(held_circuit(plan, corner, condition, rs), "Wfba", frequencies, corner.models)
    return loop.margins(frequencies, ratio).pm_deg


def aid_times(plan, corner, condition, settings):
    """Time (s) after the ramp's start at which the aid joins the plates to FB: A leaves its rail once the bias is
    up at the end of the ramp, the settling capacitor then charges to the inverter's threshold, half of VDD, and
    the timeout capacitor forces the join from the ramp's start."""
    threshold = condition.vdd / 2
    cap = corner.passives["cap_cmim"]
    settle = settings["settle_cap"] * cap * threshold / settings["aid_charge"]
    timeout = settings["ready_cap"] * cap * threshold / settings["aid_charge"]
    return {"rail": settings["ramp"], "join": min(settings["ramp"] + settle, timeout), "timeout": timeout}


def startup(plan, corner, condition, settings, rs=None):
    """Start-up estimate (s) and its parts at one condition, from the aid as built."""
    currents = plan.currents(corner, condition.iload)
    drains = plan.drains(corner, condition.vdd, currents)
    device = plan.devices["pass"]
    model = corner.models[device["model"]]
    w, l = device["w_um"] * 1e-6, device["l_um"] * 1e-6
    i_pass = currents["Mpass"]
    rest = plan.rest(corner)
    cap = corner.passives["cap_cmim"]
    gate = sum(ekv.capacitances(model, i_pass, w, l, drains["Mpass"], device["fingers"]).values())
    total = plan.passives["cout"] * cap + plan.output["c_pad"] + condition.cload

    # X travels from 0 to its final value at the Miller slew of the tail into Cc, or at the capped pull-up into
    # Cint and the gate, whichever is slower; the output charges at the current limit meanwhile
    x_final = plan.gate(corner, i_pass)
    rate = min(currents["M5"] / (plan.passives["cc"] * cap),
               settings["pullup_max"] / (plan.passives["cint"] * cap + gate))
    travel = x_final / rate
    slew = max(travel, total * plan.vout / (settings["current_limit"] - condition.iload))
    start = settings["ramp"] + slew

    # the slew ends when the error at FB falls into the pair's linear range, ID/gm of the tail; the held loop
    # settles the rest as its step response to the reference, and an overshoot decays no faster than the
    # follower's rest current discharges the output
    pair = plan.devices["pair"]
    linear = currents["M5"] / ekv.gm(corner.models[pair["model"]], currents["M1"], pair["w_um"] * 1e-6,
                                     pair["l_um"] * 1e-6, drains["M1"])
    entry = min(linear / plan.vref, 1.0)
    times = STARTUP_TIMES
    held = mna.build(held_circuit(plan, corner, condition, rs), corner.models)
    response = step_response(held, "Vset", "VOUT", times)
    error = entry * np.abs(1.0 - response)
    peak_index = int(np.argmax(response))
    overshoot = entry * float(response[peak_index] - 1.0)
    if overshoot > 0:
        floor = overshoot - (times - times[peak_index]) * rest / (total * plan.vout)
        after = times >= times[peak_index]
        error[after] = np.maximum(error[after], floor[after])

    # the hand-over: the held loop's error at the join, the amplifier's offset and any aid current let go on VOUT
    aid = aid_times(plan, corner, condition, settings)
    released = model.ut * math.log1p(settings["aid_vout_current"] / rest) / plan.vout
    offset = settings["join_offset"] / plan.vref
    join_at = aid["join"] - start
    held_at_join = float(np.interp(max(join_at, 0.0), times, error))
    handover = held_at_join + offset + released

    # after the join the normal loop settles the hand-over error as a step of its reference
    normal = mna.build(circuit(plan, corner, condition, rs), corner.models)
    decay = np.abs(1.0 - step_response(normal, "Vref", "VOUT", times))
    clock = start + times
    combined = np.where(clock < aid["join"], error, handover * np.interp(clock - aid["join"], times, decay))
    if join_at < 0:
        combined = handover * np.interp(clock - aid["join"], times, decay)
    outside = np.nonzero(combined > 0.01)[0]
    if len(outside) and outside[-1] == len(times) - 1:
        raise DesignError(f"the start-up estimate at {condition.label()} does not settle within "
                          f"{(start + times[-1]) * 1e6:g} us")
    settle = times[outside[-1] + 1] if len(outside) else 0.0
    return {"total": start + settle, "ramp": settings["ramp"], "slew": slew, "travel": travel,
            "settle": settle, "entry": entry, "overshoot": max(overshoot, 0.0), "join": aid["join"], "handover": handover,
            "held_at_join": held_at_join, "tau": total / (ekv.gm(model, i_pass, w, l, drains["Mpass"])
                                                         + ekv.gmb(model, i_pass, w, l, drains["Mpass"]))}


# the design procedure

def load_corners(names, models_dir):
    from . import fit

    corners = {}
    for name in names:
        path = Path(models_dir) / f"{name}.toml"
        if not path.is_file():
            raise DesignError(f"the corner {name} has no models file {path}")
        corners[name] = fit.load_corner(path)
    return corners


def typical_currents(plan, corner):
    currents = plan.currents(corner, 0.0)
    full = plan.currents(corner, plan.operating["full_load"])
    return {"pair": currents["M1"], "mirror": currents["M3"], "tail": currents["M5"], "pullup": currents["M6"],
            "pulldown": currents["M7"], "float_p": currents["M8"], "float_n": currents["M9"],
            "source_p": currents["M10"], "sink_n": currents["M11"], "pass": full["Mpass"]}


def size_devices(design, plan, corner, vdd):
    currents = typical_currents(plan, corner)
    drains = plan.drains(corner, vdd, plan.currents(corner, plan.operating["full_load"]))
    first = {group: members[0] for group, members in GROUP_ELEMENTS.items()}
    devices = {}
    for group in GROUPS:
        choice = design["device"][group]
        if choice["model"] not in corner.models:
            raise DesignError(f"[device.{group}] model {choice['model']} is not fitted at {corner.name}")
        model = corner.models[choice["model"]]
        sized = ekv.size(model, currents[group], choice["l_um"] * 1e-6, choice["ic"], drains[first[group]])
        devices[group] = on_grid(choice["model"], choice["l_um"], sized["fingers"], sized["w_finger_um"])
        devices[group].update(ic=choice["ic"], id=currents[group])
    count, finger = ekv.fingers(devices["pass"]["w_um"] / plan.tracking["replica_ratio"])
    devices["replica"] = on_grid(devices["pass"]["model"], devices["pass"]["l_um"], count, finger)
    return devices


def on_grid(model, l_um, fingers, finger_um):
    """Device with its finger rounded up to 10 nm, within the finger limit."""
    finger = min(math.ceil(round(finger_um / GRID_UM, 6)) * GRID_UM, ekv.MAX_FINGER_UM)
    finger = float(f"{finger:.4f}")
    return {"model": model, "l_um": float(f"{l_um:.4f}"), "fingers": fingers, "w_finger_um": finger,
            "w_um": float(f"{fingers * finger:.4f}")}


def small_signal(plan, corner, condition, names):
    currents = plan.currents(corner, condition.iload, condition.source, condition.sink)
    drains = plan.drains(corner, condition.vdd, currents)
    biases = body_biases(plan, condition.vdd)
    result = {}
    for name in names:
        device = plan.width(name)
        model = corner.models[device["model"]]
        w, l = device["w_um"] * 1e-6, device["l_um"] * 1e-6
        bias = (currents[name], w, l, drains[name])
        result[name] = {"gm": ekv.gm(model, *bias, biases[name]), "gmb": ekv.gmb(model, *bias, biases[name]),
                        "caps": ekv.capacitances(model, *bias, device["fingers"], biases[name])}
    return result


def output_gm(parts):
    """Transconductance of the class-AB stage from A to X; the pull-up's gate follows A by gm9/gm8."""
    return parts["M7"]["gm"] + parts["M6"]["gm"] * parts["M9"]["gm"] / parts["M8"]["gm"]


def compensate(design, plan, corners):
    """Miller network, Butterworth placement of the no-load pair, Cp, C2 and Rc; notes of each step."""
    choice = design["compensation"]
    kp, zeta = choice["kp"], choice["bandwidth_zeta"]
    first = corners[design["conditions"]["corners"][0]]
    vdd = design["corner_vdd"][first.name]
    r1, r2 = plan.passives["r1"], plan.passives["r2"]
    notes = {}

    # feedback factor of the integrator's local loop
    c2_over_cint = r1 / r2 * (kp + 1.0)
    beta = 1.0 / (1.0 + kp + c2_over_cint)
    notes["beta"] = beta

    # Butterworth pair at no load with the largest capacitance
    cmax = max(design["conditions"]["cloads"])
    placements = {}
    for name, corner in corners.items():
        device = small_signal(plan, corner, Condition(name, 0.0, cmax, design["corner_vdd"][name]), ["Mpass"])["Mpass"]
        total = plan.passives["cout"] * corner.passives["cap_cmim"] + plan.output["c_pad"] + cmax
        pole = (device["gm"] + device["gmb"]) / total
        follower = device["gm"] / (device["gm"] + device["gmb"])
        cint = 4 * zeta ** 2 * follower / (r1 * corner.passives["rhigh"] * pole * (1 + follower * kp) ** 2)
        placements[name] = {"pole_hz": pole / (2 * np.pi), "follower": follower,
                            "cint": cint / corner.passives["cap_cmim"]}
    # the corner that needs the largest Cint sets it, so no corner's pair is placed below Butterworth
    placed = max(placements, key=lambda name: placements[name]["cint"])
    cint = placements[placed]["cint"]
    notes.update(placements=placements, placed=placed)
    cp = kp * cint
    c2 = r1 * (cp + cint) / r2

    # Miller network from the two-stage split at no load
    rest = Condition(first.name, 0.0, 0.0, vdd)
    parts = small_signal(plan, first, rest, ["M1", "M6", "M7", "M8", "M9"])
    gm_input = parts["M1"]["gm"]
    gm_output = output_gm(parts)
    node_x = cint * (1 - beta) + parts["M6"]["caps"]["cgd"] + parts["M7"]["caps"]["cgd"]
    cc = choice["local_split"] * beta * gm_input * node_x / gm_output

    # Rz cancels the output pole at rz_load; the load-tracking bias raises the output pair's gm with the load, so
    # at lighter loads the zero lies above the pole, and at heavier ones below it, where it leaves a shelf in the
    # loop gain at the FBA break
    cancel = small_signal(plan, first, Condition(first.name, choice["rz_load"], 0.0, vdd), ["M6", "M7", "M8", "M9"])
    rz = (1 + node_x / cc) / output_gm(cancel) if choice["rz_cancel"] else 1 / gm_output
    notes.update(gm_input=gm_input, gm_output=gm_output, node_x=node_x, local_hz=beta * gm_input / cc / (2 * np.pi))

    # Rc from the full-load crossover against the local loop's bandwidth
    full = Condition(first.name, plan.operating["full_load"], cmax, vdd)
    loaded = small_signal(plan, first, full, ["M1", "Mpass"])
    local_full = beta * loaded["M1"]["gm"] / cc
    follower = loaded["Mpass"]["gm"] / (loaded["Mpass"]["gm"] + loaded["Mpass"]["gmb"])
    crossover = local_full / choice["rc_over_load_crossover"]
    rc = follower / (crossover * cint)
    notes.update(local_full_hz=local_full / (2 * np.pi), crossover_full_hz=crossover / (2 * np.pi),
                 pi_zero_hz=1 / (2 * np.pi * r1 * cp), rc_corner_hz=1 / (2 * np.pi * rc * cp))
    plan.passives.update(cint=cint, cp=cp, c2=c2, cc=cc, rz=rz, rc=rc)
    return notes


def conditions(design, loads=None, cloads=None):
    chosen = design["conditions"]
    return [Condition(corner, load, cload, design["corner_vdd"][corner])
            for corner in chosen["corners"]
            for cload in (chosen["cloads"] if cloads is None else cloads)
            for load in (chosen["loads"] if loads is None else loads)]


STARTUP_KEYS = ("ramp", "pullup_max", "current_limit", "join_offset", "aid_vout_current", "settle_cap", "ready_cap",
                "aid_charge")


def startup_settings(design):
    """The start-up settings with the aid as built: its settling and timeout capacitors and their charging current,
    a copy of the bias lines."""
    network = design["network"]
    return {**design["startup"], "settle_cap": network["settle_cap"], "ready_cap": network["ready_cap"],
            "aid_charge": network["line"]}


def initial_plan(design):
    targets, budget = design["targets"], design["budget"]
    r_total = targets["vout"] / budget["divider"]
    r2 = r_total * targets["vref"] / targets["vout"]
    passives = {"r1": r_total - r2, "r2": r2, "cout": design["output"]["cout"], "rs": design["compensation"]["rs_range"][0]}
    bias = {key: budget[key] for key in ("bias", "tail", "translinear", "floating", "output", "current_limit",
                                         "bleed", "dump", "dump_detector", "lines")}
    operating = {key: value for key, value in design["operating"].items()}
    operating["full_load"] = max(design["conditions"]["loads"])
    return Plan({}, passives, bias, dict(design["tracking"]), operating, dict(design["output"]), targets["vout"],
                targets["vref"], design["passives"]["divider_units"], design["network"]["lead_cap"])


def quiescent(plan, corner):
    """Supply current of each branch at no load, A."""
    rest = plan.currents(corner, 0.0)
    return {"bias input": plan.bias["bias"], "error amplifier tail": rest["M5"],
            "class-AB translinear branches": plan.bias["translinear"], "class-AB floating pair": rest["M10"],
            "class-AB output transistors": rest["M6"], "overcurrent sense and reference": plan.bias["current_limit"],
            "divider": plan.divider(corner), "bleed": plan.bias["bleed"], "dump rest": plan.bias["dump"],
            "dump detector": plan.bias["dump_detector"], "bias lines": plan.bias["lines"]}


def check_budget(design, plan, corners):
    limit = design["targets"]["iq_max"]
    totals = {}
    for name, corner in corners.items():
        branches = quiescent(plan, corner)
        totals[name] = sum(branches.values())
        if totals[name] > limit:
            listed = ", ".join(f"{branch} {value * 1e6:.2f} uA" for branch, value in branches.items())
            raise DesignError(f"the branch currents at {name} sum to {totals[name] * 1e6:.2f} uA, over the iq limit "
                              f"of {limit * 1e6:g} uA ({listed})")
    return totals


@dataclass
class Result:
    design: dict
    plan: Plan
    corners: dict
    notes: dict
    totals: dict
    rs_table: list
    figures: list
    between: list
    psrr: list
    startups: list
    class_ab: dict
    unmet: dict
    network: dict
    held: list


def sweep_rs(design, plan, corners):
    """Least margin, least damping and the least 16 MHz rejection at each Rs of the searched range."""
    choice = design["compensation"]
    low, high = choice["rs_range"]
    table = []
    for rs in np.logspace(np.log10(low), np.log10(high), choice["rs_steps"]):
        rs = float(f"{rs:.3g}")
        evaluated = [evaluate(plan, corners[item.corner], item, rs, opened=False) for item in conditions(design)]
        failed = [item for item in evaluated if item.failure]
        rejection = [evaluate(plan, corners[name], Condition(name, design["conditions"]["psrr_load"], 0.0,
                                                              design["corner_vdd"][name]), rs, opened=False)
                     for name in design["conditions"]["corners"]]
        row = {"rs": rs, "failed": failed[0] if failed else None,
               "psrr_16m_db": min(item.psrr_16m_db for item in rejection if item.psrr_16m_db is not None)
               if all(item.psrr_16m_db is not None for item in rejection) else float("nan")}
        if not failed:
            margin, label, worst = least_margin(evaluated)
            lowest = min(evaluated, key=lambda item: item.damping)
            row.update(pm_deg=margin, pm_break=label, pm_condition=worst.condition, damping=lowest.damping,
                       damping_condition=lowest.condition)
        table.append(row)
    return table


def headroom(row, targets):
    """Least distance of an Rs step from the margin, damping and 16 MHz targets, in deg, 0.01 and dB."""
    return min(row["pm_deg"] - targets["pm_min_deg"], 100 * (row["damping"] - targets["damping_min"]),
               row["psrr_16m_db"] - targets["psrr_16m_min_db"])


def pick_rs(design, table):
    """The Rs step farthest from the margin, damping and 16 MHz targets; a target listed as out of reach
    does not bar a step."""
    targets = design["targets"]
    unmet = design.get("unmet", {})
    stable = [row for row in table if row["failed"] is None]
    if not stable:
        raise DesignError(f"no Rs from {table[0]['rs']:g} to {table[-1]['rs']:g} ohm keeps every condition "
                          f"stable ({table[0]['failed'].condition.label()}: {table[0]['failed'].failure})")
    candidates = [row for row in stable
                  if ("damping_min" in unmet or row["damping"] >= targets["damping_min"])
                  and ("pm_min_deg" in unmet or row["pm_deg"] >= targets["pm_min_deg"])
                  and ("psrr_16m_min_db" in unmet or row["psrr_16m_db"] >= targets["psrr_16m_min_db"])]
    best = max(candidates or stable, key=lambda row: (round(headroom(row, targets), 6), -row["rs"]))
    if not candidates:
        raise DesignError(
            f"no Rs from {table[0]['rs']:g} to {table[-1]['rs']:g} ohm meets the damping ({targets['damping_min']}), "
            f"margin ({targets['pm_min_deg']:g} deg) and 16 MHz ({targets['psrr_16m_min_db']:g} dB) targets; the best, "
            f"Rs = {best['rs']:g} ohm, gives {best['pm_deg']:.1f} deg at {best['pm_break']} "
            f"({best['pm_condition'].label()}), damping {best['damping']:.3f} ({best['damping_condition'].label()}) "
            f"and {best['psrr_16m_db']:.1f} dB at 16 MHz")
    return best


class Judge:
    """Compares each figure with its target; refuses, or records it where design.toml lists it as out of reach."""

    def __init__(self, design):
        self.targets = design["targets"]
        self.listed = design.get("unmet", {})
        self.unmet = {}

    def check(self, target, value, where, lower_bound=True, unit=""):
        limit = self.targets[target]
        met = value >= limit if lower_bound else value <= limit
        if met:
            return True
        if target in self.listed:
            previous = self.unmet.get(target)
            if previous is None or (value < previous[0] if lower_bound else value > previous[0]):
                self.unmet[target] = (value, where)
            return False
        side = "below" if lower_bound else "above"
        raise DesignError(f"the {UNMET_TARGETS[target]} is {value:.4g}{unit} at {where}, {side} the target of "
                          f"{limit:g}{unit}")


def size(design_path, models_dir="models"):
    design = read_design(design_path)
    names = design["conditions"]["corners"]
    corners = load_corners(names, models_dir)
    judge = Judge(design)

    # divider, ideal gain and stage currents
    plan = initial_plan(design)
    totals = check_budget(design, plan, corners)

    # widths follow from the inversion levels, so the fit gives each gm at every corner and load
    plan.devices = size_devices(design, plan, corners[names[0]], design["corner_vdd"][names[0]])

    # Miller network, Butterworth pair, Cp, Rc, Cint and C2
    notes = compensate(design, plan, corners)

    # Rs from its locus over every condition
    rs_table = sweep_rs(design, plan, corners)
    chosen = pick_rs(design, rs_table)
    plan.passives["rs"] = chosen["rs"]

    # every condition of the loop rows, and the capacitances between them
    figures = [evaluate(plan, corners[item.corner], item) for item in conditions(design)]
    between = [evaluate(plan, corners[item.corner], item)
               for item in conditions(design, cloads=design["conditions"]["cloads_between"])]
    for item in figures + between:
        if item.failure:
            raise DesignError(f"at {item.condition.label()}: {item.failure}")
        for label, result in item.margins.items():
            judge.check("pm_min_deg", result.pm_deg, f"the {label} break, {item.condition.label()}", unit=" deg")
        judge.check("damping_min", item.damping, item.condition.label())

    # supply rejection
    chosen_conditions = design["conditions"]
    psrr = []
    for name in names:
        for vdd in chosen_conditions["psrr_vdd"]:
            for cload in chosen_conditions["psrr_cloads"]:
                item = evaluate(plan, corners[name], Condition(name, chosen_conditions["psrr_load"], cload, vdd),
                                opened=False)
                if item.failure:
                    raise DesignError(f"at {item.condition.label()}, VDD {vdd:g} V: {item.failure}")
                where = f"{item.condition.label()}, VDD {vdd:g} V"
                judge.check("psrr_10k_min_db", item.psrr_10k_db, where, unit=" dB")
                judge.check("psrr_16m_min_db", item.psrr_16m_db, where, unit=" dB")
                psrr.append(item)

    # start-up
    startups = []
    for name in names:
        for load in chosen_conditions["startup_loads"]:
            for cload in chosen_conditions["startup_cloads"]:
                condition = Condition(name, load, cload, design["corner_vdd"][name])
                estimate = startup(plan, corners[name], condition, startup_settings(design))
                judge.check("startup_max_us", estimate["total"] * 1e6, condition.label(), lower_bound=False, unit=" us")
                startups.append((condition, estimate))

    # the start-up state's own loop at no load and the greatest external capacitance (design review R22)
    held = []
    for name in names:
        condition = Condition(name, 0.0, max(chosen_conditions["startup_cloads"]), design["corner_vdd"][name])
        margin = held_margin(plan, corners[name], condition)
        judge.check("held_pm_min_deg", margin, condition.label(), unit=" deg")
        travel = next(estimate["travel"] for item, estimate in startups
                      if item.corner == name and item.iload == 0.0 and item.cload == condition.cload)
        held.append((condition, margin, travel))

    class_ab = class_ab_loci(design, plan, corners[names[0]])

    # bias network, current limit, hold-off and start-up aid
    network = ldo_network.sections(design, plan, corners[names[0]], design["corner_vdd"][names[0]])
    return Result(design, plan, corners, notes, totals, rs_table, figures, between, psrr, startups, class_ab,
                  judge.unmet, network, held)


def class_ab_loci(design, plan, corner):
    """Closed-loop poles over the sourcing and the sinking current at each load, the other device at rest."""
    from . import locus

    cmax = max(design["conditions"]["cloads"])
    top = design["startup"]["pullup_max"]
    loci = {}
    for side in ("source", "sink"):
        for load in design["conditions"]["loads"]:
            rest = plan.currents(corner, load)["M6"]
            steps = np.logspace(np.log10(rest), np.log10(top), 13)
            poles, moved = [], []
            for value in steps:
                condition = Condition(corner.name, load, cmax, design["corner_vdd"][corner.name],
                                      **{side: float(value)})
                built = circuit(plan, corner, condition)
                system = mna.build(built, corner.models)
                found = locus.pencil_roots(system.G, system.C)
                poles.append(found)
                moved.append(loop_pairs(built, corner.models, found))
            unstable = [value for value, found in zip(steps, poles) if len(locus.right_half_plane(found))]
            loci[(side, load)] = {"steps": steps, "poles": poles,
                                  "damping": min(least_damping(found)[0] for found in moved),
                                  "unstable": unstable}
    return loci


# sizing file

def figure(value):
    """A value as the sizing file holds it: four significant digits, so that the file does not change with the
    last bits of a solver."""
    return float(f"{value:.4g}")


def passive_geometry(design, name, value):
    kind = PASSIVE_ELEMENTS[name][1]
    geometry = design["passives"]
    if kind in ("rhigh", "rppd"):
        count = geometry["divider_units"] if name in ("r1", "r2") else 1
        width = geometry[f"{kind}_w_um"]
        squares = value / count / geometry[f"{kind}_ohm_per_square"]
        # a bar shorter than 1 um is widened, on the 10 nm grid, until it is 1 um long or longer
        if squares * width < 1.0:
            width = round(math.ceil(round(1.0 / squares / GRID_UM, 6)) * GRID_UM, 4)
        section = {"model": kind, "ohm": figure(value), "w_um": width, "l_um": figure(squares * width)}
        if name in ("r1", "r2"):
            section["units"] = count
        return section
    units, side = ldo_network.mim_units(value, geometry["cmim_f_per_um2"])
    return {"model": kind, "farad": figure(value), "w_um": side, "l_um": side, "units": units}


def sizing_sections(result):
    design, plan = result.design, result.plan
    sections = {}
    for group in ("pass", "replica"):
        device = plan.devices[group]
        sections[group] = {key: device[key] for key in ("model", "w_finger_um", "l_um", "fingers")}
    sections["sense"] = dict(design["sense"])
    for group in GROUPS:
        if group != "pass":
            device = plan.devices[group]
            sections[group] = {key: device[key] for key in ("model", "w_finger_um", "l_um", "fingers")}
    for name in PASSIVE_ELEMENTS:
        sections[name] = passive_geometry(design, name, plan.passives[name])
    sections.update(result.network)
    sections["bias"] = {key: figure(value) for key, value in plan.bias.items()}
    sections["tracking"] = {key: figure(value) for key, value in plan.tracking.items()}
    operating = {key: figure(value) for key, value in plan.operating.items()
                 if key not in ("pass_gate", "replica_share")}
    for name, prefix in (("pass_gate", "gate"), ("replica_share", "replica")):
        for corner, (low, high) in plan.operating[name].items():
            operating[f"{prefix}_{corner}_no_load"] = figure(low)
            operating[f"{prefix}_{corner}_full_load"] = figure(high)
    sections["operating"] = operating
    sections["output"] = {key: figure(value) for key, value in plan.output.items()}
    sections["regulator"] = {"vout": plan.vout, "vref": plan.vref}
    sections["corner_vdd"] = {name: design["corner_vdd"][name] for name in design["conditions"]["corners"]}
    sections["startup"] = {key: figure(value) for key, value in startup_settings(design).items()}
    return sections


def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    return repr(float(value))


def sizing_text(result, source):
    lines = [f"# generated by thumbrule size from {source}; change that file and run make size, not this one"]
    for name, values in sizing_sections(result).items():
        lines += ["", f"[{name}]"] + [f"{key} = {toml_value(value)}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


def load_plan(path):
    """Sizes, values, bias and operating points read back from a sizing file, with the supplies and the
    start-up settings."""
    data = read_toml(path)

    def section(name, keys):
        values = data.get(name)
        if not isinstance(values, dict):
            raise DesignError(f"{path} has no [{name}] section")
        for key in keys:
            if key not in values:
                raise DesignError(f"{path}: [{name}] has no key '{key}'")
        return values

    devices = {}
    for group in GROUPS + ("replica",):
        values = section(group, ("model", "w_finger_um", "l_um", "fingers"))
        devices[group] = on_grid(values["model"], values["l_um"], values["fingers"], values["w_finger_um"])
    passives = {}
    for name, (_, kind) in PASSIVE_ELEMENTS.items():
        values = section(name, ("ohm",) if kind in ("rhigh", "rppd") else ("farad",))
        passives[name] = float(values["ohm" if kind in ("rhigh", "rppd") else "farad"])
    bias = dict(section("bias", ("bias", "tail", "translinear", "floating", "output", "current_limit", "bleed",
                                 "dump")))
    tracking = dict(section("tracking", ("replica_ratio", "tail", "floating", "output")))
    operating = dict(section("operating", ("vgs_mirror", "vsg_pair", "vsg_pullup", "vsg_bias", "r_sense",
                                           "full_load")))
    vdd = dict(section("corner_vdd", ()))
    for name, prefix, what in (("pass_gate", "gate", "gate voltages"), ("replica_share", "replica", "replica shares")):
        operating[name] = {}
        for corner in vdd:
            low, high = (operating.pop(f"{prefix}_{corner}_{end}", None) for end in ("no_load", "full_load"))
            if not (positive(low) and positive(high)):
                raise DesignError(f"{path}: [operating] has no {what} for {corner}")
            operating[name][corner] = [low, high]
    output = dict(section("output", ("cout", "r_bond", "l_bond", "c_pad")))
    regulator = section("regulator", ("vout", "vref"))
    counts = {data[name].get("units") for name in ("r1", "r2")}
    if len(counts) != 1 or not whole(next(iter(counts))):
        raise DesignError(f"{path}: [r1] and [r2] must hold the same number of units, of at least 2")
    plan = Plan(devices, passives, bias, tracking, operating, output, float(regulator["vout"]), float(regulator["vref"]),
                counts.pop())
    settings = dict(section("startup", STARTUP_KEYS))
    plan.lead_cap = float(section("lead_cap", ("farad",))["farad"])
    return plan, vdd, settings


def predict(sizing_path, models_dir, corner_name, iload, cload, vdd=None):
    """Margins at both breaks, rejection and the start-up estimate from the fit and the sizes alone."""
    plan, supplies, settings = load_plan(sizing_path)
    if corner_name not in supplies:
        raise DesignError(f"{sizing_path} holds no operating point for the corner {corner_name} "
                          f"(it has {', '.join(supplies)})")
    corner = load_corners([corner_name], models_dir)[corner_name]
    if not 0 <= iload <= plan.operating["full_load"]:
        raise DesignError(f"a load of {iload:g} A lies outside 0 to {plan.operating['full_load']:g} A")
    if cload < 0:
        raise DesignError(f"an external capacitance of {cload:g} F is negative")
    condition = Condition(corner_name, iload, cload, supplies[corner_name] if vdd is None else vdd)
    figures = evaluate(plan, corner, condition)
    if figures.failure:
        raise DesignError(f"at {condition.label()}: {figures.failure}")
    return figures, startup(plan, corner, condition, settings)
