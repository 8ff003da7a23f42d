import math

import numpy as np

from . import ekv
from .errors import ThumbruleError


class NetworkError(ThumbruleError):
    pass


NETWORK_KEYS = {"line": "current of each NMOS bias line and of each translinear stack, A",
                "stack_pulldown": "width of the pull-down's stack diode over its equal-density width",
                "stack_float_n": "the same for the floating NMOS's stack diode",
                "stack_pullup": "the same for the pull-up's stack diode",
                "stack_float_p": "the same for the floating PMOS's stack diode",
                "track_l_um": "length of the replica's PMOS diode and its copies",
                "track_ic": "inversion level of the replica's diode at full load",
                "limit_reference": "current of each side of the current limit, A",
                "trip": "trip current of the current limit, A",
                "limit_gain": "limiting NMOS over its excess diode",
                "holdoff_pullup": "pull-up current under the hold-off, A",
                "latch": "current that starves each latch inverter, A",
                "ready_cap": "capacitance of the aid's timeout from power-up, F",
                "settle_cap": "capacitance of the aid's settling delay after A has left its rail, F",
                "lead_cap": "capacitance from SENSE to FB while the aid holds the FB plates, F",
                "dump_copy": "width of the dump's copy of the pull-down over the pull-down's",
                "dump_reference": "the dump's reference on NT, in copies of an NT line device"}
FIXED = ("cap_diode", "hold", "excess", "logic_p", "logic_n", "latch_set", "latch_reset", "aid_switch",
         "dump_cascode", "dump_follow", "dump_diode", "dump_mirror", "dump_excess", "dump_gain", "dump_fold",
         "dump_sink", "dump_out_diode", "dump")
FIXED_KEYS = ("model", "w_um", "l_um", "fingers")

# instance of the template: sizing section, current (A, at rest) or None for switches and logic
ELEMENTS = {
    "Mbias": "bias_diode", "Mfeed_fixed": "feed", "Mfeed_track": "feed", "Mfeed_stack": "feed",
    "Mline_fixed": "line", "Mline_track": "line", "Mstack_sink": "line", "Mcap_sink": "line",
    "Mstack_pd": "stack_pulldown", "Mstack_fn": "stack_float_n", "Mstack_pu": "stack_pullup",
    "Mstack_fp": "stack_float_p", "Mbleed": "bleed",
    "Mdump_copy": "dump_copy", "Mdump_casc": "dump_cascode", "Mdump_lift": "starve", "Mdump_follow": "dump_follow",
    "Mdump_diode": "dump_diode", "Mdump_mirror": "dump_mirror", "Mdump_ref": "dump_reference",
    "Mdump_excess": "dump_excess", "Mdump_hold": "starve", "Mdump_gain": "dump_gain", "Mdump_fold": "dump_fold",
    "Mdump_fold_out": "dump_fold", "Mdump_sink": "dump_sink", "Mdump_out_diode": "dump_out_diode", "Mdump": "dump",
    "Mtrack": "track_diode", "Mtrack_tail": "track_tail", "Mtrack_float": "track_float",
    "Mtrack_stack": "track_stack", "Mtrack_line": "track_stack",
    "Mcap": "pullup", "Mcap_diode": "cap_diode", "Mhold": "hold", "Mweak": "holdoff",
    "Rtrip": "trip", "Mlimit_ref": "limit_pair", "Mlimit_sense": "limit_pair", "Mlimit_bias": "limit_sink",
    "Mlimit_sink": "limit_sink", "Mexcess": "excess", "Mlimiter": "limiter",
    "Mstarve_q": "starve", "Mstarve_qb": "starve", "Mlatch_qp": "logic_p", "Mlatch_qbp": "logic_p",
    "Mlatch_qn": "logic_n", "Mlatch_qbn": "logic_n", "Mset": "latch_set", "Marm": "latch_set",
    "Mreset": "latch_reset",
    "Mlimit_up": "starve", "Mlimit_aid": "latch_set", "Mlimit_on": "latch_set", "Mlimit_hold": "hold",
    "Mrail_up": "starve", "Mrail": "latch_reset", "Msettle": "feed", "Csettle": "settle_cap",
    "Mrestart": "logic_n", "Mrestart_on": "logic_n",
    "Mready": "feed", "Cready": "ready_cap", "Mready_p1": "logic_p", "Mready_n1": "logic_n",
    "Msettled_p": "logic_p", "Msettled_n": "logic_n", "Mnand_p1": "logic_p", "Mnand_p2": "logic_p",
    "Mnand_n1": "logic_n", "Mnand_n2": "logic_n", "Maid_p": "logic_p", "Maid_n": "logic_n",
    "Mjoin": "aid_switch", "Mplate": "aid_switch", "Clead": "lead_cap", "Mlead_on": "logic_n",
    "Mlead_off": "logic_n",
}


def check_network(section, path):
    if not isinstance(section, dict):
        raise NetworkError(f"{path} has no [network] section")
    for key in NETWORK_KEYS:
        value = section.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
            raise NetworkError(f"{path}: [network] {key} = {value!r} is not a positive number ({NETWORK_KEYS[key]})")
    fixed = section.get("fixed")
    if not isinstance(fixed, dict):
        raise NetworkError(f"{path} has no [network.fixed.*] sections")
    for name in FIXED:
        entry = fixed.get(name)
        if not isinstance(entry, dict) or sorted(entry) != sorted(FIXED_KEYS):
            raise NetworkError(f"{path}: [network.fixed.{name}] must hold exactly {', '.join(FIXED_KEYS)}")
    unknown = sorted(set(section) - set(NETWORK_KEYS) - {"fixed"}) or sorted(set(fixed) - set(FIXED))
    if unknown:
        raise NetworkError(f"{path}: [network] has unknown key '{unknown[0]}'")


def device(model, l_um, w_um):
    count, finger = ekv.fingers(w_um)
    finger = min(math.ceil(round(finger / 0.01, 6)) * 0.01, ekv.MAX_FINGER_UM)
    return {"model": model, "w_finger_um": float(f"{finger:.4f}"), "l_um": float(f"{l_um:.4f}"), "fingers": count}


def copy(group, current, scale=1.0):
    """A device of the same length and current density as a sized group, for another current."""
    return device(group["model"], group["l_um"], group["w_um"] * scale * current / group["id"])


def check_families(devices, path):
    for name, other in (("tail", "source_p"), ("mirror", "sink_n")):
        first, second = devices[name], devices[other]
        if (first["model"], first["l_um"], first["ic"]) != (second["model"], second["l_um"], second["ic"]):
            raise NetworkError(f"{path}: [device.{other}] must have the model, length and inversion level of "
                               f"[device.{name}], because both are copies of one bias diode")


def mim_units(farad, f_per_um2):
    """Least count of equal square cap_cmim units, none over the kit's largest side, and the side of one, um."""
    area = farad / f_per_um2
    # rounding first keeps an exact multiple of the largest unit from taking one unit more
    units = max(1, math.ceil(round(area / ekv.MAX_MIM_UM ** 2, 9)))
    return units, float(f"{math.sqrt(area / units):.4g}")


def sections(design, plan, corner, vdd):
    """Sizing sections of every device outside the small-signal regulator."""
    network, bias, devices = design["network"], plan.bias, plan.devices
    tail, mirror = devices["tail"], devices["mirror"]
    line = network["line"]
    result = {
        "bias_diode": copy(tail, bias["bias"]), "feed": copy(tail, line), "holdoff": copy(tail, network["holdoff_pullup"]),
        "starve": copy(tail, network["latch"]), "limit_pair": copy(tail, network["limit_reference"]),
        "line": copy(mirror, line), "bleed": copy(mirror, bias["bleed"]),
        "limit_sink": copy(mirror, network["limit_reference"]),
        "stack_pulldown": copy(devices["pulldown"], line, network["stack_pulldown"]),
        "stack_float_n": copy(devices["float_n"], line, network["stack_float_n"]),
        "stack_pullup": copy(devices["pullup"], line, network["stack_pullup"]),
        "stack_float_p": copy(devices["float_p"], line, network["stack_float_p"]),
        "dump_copy": device(devices["pulldown"]["model"], devices["pulldown"]["l_um"],
                            devices["pulldown"]["w_um"] * network["dump_copy"]),
        "dump_reference": copy(mirror, line, network["dump_reference"]),
    }

    # replica diode at the full-load replica current, its copies by share
    model = devices["pass"]["model"].replace("nmos", "pmos")
    full = plan.currents(corner, plan.operating["full_load"])["Mreplica"]
    sized = ekv.size(corner.models[model], full, network["track_l_um"] * 1e-6, network["track_ic"],
                     vdd - plan.operating["vsg_bias"])
    diode = dict(device(model, sized["l_um"], sized["w_um"]), w_um=sized["w_um"], id=full)
    stack_share = plan.tracking["floating"] * line / bias["floating"]
    result.update(track_diode=device(model, diode["l_um"], diode["w_um"]),
                  track_tail=copy(diode, full * plan.tracking["tail"]),
                  track_float=copy(diode, full * plan.tracking["floating"]),
                  track_stack=copy(diode, full * stack_share))

    # current limit: the trip resistor against the sense resistor, and the limiting NMOS
    r_trip = network["trip"] * plan.operating["r_sense"] / network["limit_reference"]
    geometry = design["passives"]
    result["trip"] = {"model": "rppd", "ohm": float(f"{r_trip:.4g}"), "w_um": geometry["rppd_w_um"],
                      "l_um": float(f"{r_trip / geometry['rppd_ohm_per_square'] * geometry['rppd_w_um']:.4g}")}
    fixed = {name: dict(entry) for name, entry in network["fixed"].items()}
    excess = fixed["excess"]
    result["limiter"] = device(excess["model"], excess["l_um"], excess["w_um"] * network["limit_gain"])

    # start-up aid: timeout, settling delay and lead capacitor
    for key in ("ready_cap", "settle_cap", "lead_cap"):
        units, side = mim_units(network[key], geometry["cmim_f_per_um2"])
        result[key] = {"model": "cap_cmim", "farad": network[key], "w_um": side, "l_um": side, "units": units}

    for name in FIXED:
        entry = fixed[name]
        result[name] = device(entry["model"], entry["l_um"], entry["w_um"])
        if result[name]["fingers"] != entry["fingers"]:
            result[name] = {"model": entry["model"], "w_finger_um": entry["w_um"] / entry["fingers"],
                            "l_um": entry["l_um"], "fingers": entry["fingers"]}
    return result


def limit_rest(plan, corner, network):
    """Current of the sense side of the current limit at rest: its source-gate voltage and the drop on the trip
    resistor add up to the reference side's source-gate voltage, found by integrating 1/gm of the fit."""
    tail = plan.devices["tail"]
    model = corner.models[tail["model"]]
    reference = network["limit_reference"]
    w, l = tail["w_um"] * 1e-6 * reference / plan.bias["tail"], tail["l_um"] * 1e-6
    resistance = network["trip"] * plan.operating["r_sense"] / reference * corner.passives["rppd"]

    def excess(current):
        steps = np.geomspace(current, reference, 200)
        inverse = [1.0 / ekv.gm(model, value, w, l, 1.2) for value in steps]
        return float(np.trapezoid(inverse, steps)) - current * resistance

    low, high = reference * 1e-4, reference
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if excess(middle) > 0 else (low, middle)
    return math.sqrt(low * high)


def currents(plan, corner, iload, network):
    """Drain current of every transistor at a load, A, as the bias calculation sets it."""
    loop = plan.currents(corner, iload)
    replica = loop["Mreplica"]
    line = network["line"]
    stack_share = plan.tracking["floating"] * line / plan.bias["floating"]
    stack = line + stack_share * replica
    values = dict(loop)
    values.update(Mbias=plan.bias["bias"], Mfeed_fixed=line, Mfeed_track=line, Mfeed_stack=line,
                  Mline_fixed=line, Mline_track=stack, Mstack_sink=stack, Mcap_sink=line,
                  Mstack_pd=stack, Mstack_fn=stack, Mstack_pu=stack, Mstack_fp=stack,
                  Mbleed=plan.bias["bleed"],
                  Mtrack=replica, Mtrack_tail=plan.tracking["tail"] * replica,
                  Mtrack_float=plan.tracking["floating"] * replica, Mtrack_stack=stack_share * replica,
                  Mtrack_line=stack_share * replica, Mcap=loop["M6"], Mcap_diode=line,
                  Mlimit_ref=network["limit_reference"], Mlimit_bias=network["limit_reference"],
                  Mrail_up=network["latch"], Mrail=network["latch"])

    # dump detector at rest: the copy and its mirror; the reference is in triode and carries the mirror's current
    fixed = network["fixed"]
    copied = network["dump_copy"] * loop["M7"]
    mirrored = copied * fixed["dump_mirror"]["w_um"] / fixed["dump_diode"]["w_um"]
    values.update(Mdump_copy=copied, Mdump_casc=copied, Mdump_diode=copied, Mdump_mirror=mirrored,
                  Mdump_ref=mirrored, Mdump_lift=network["latch"], Mdump_follow=network["latch"])
    values["Mlimit_sense"] = values["Mlimit_sink"] = limit_rest(plan, corner, network)
    return values
