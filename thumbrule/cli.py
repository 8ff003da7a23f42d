import argparse
import datetime
import os
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from . import mna
from .errors import ThumbruleError


def write_all(files):
    staged = []
    try:
        for path, content in files.items():
            path = Path(path)
            path.parent.mkdir(parents=True, exist_ok=True)
            handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
            with os.fdopen(handle, "wb") as stream:
                stream.write(content if isinstance(content, bytes) else content.encode())
            os.chmod(temporary, 0o644)
            staged.append((temporary, path))
    except BaseException:
        for temporary, _ in staged:
            os.unlink(temporary)
        raise
    for temporary, path in staged:
        os.replace(temporary, path)


def command_fit(arguments):
    from . import fit, report

    started = time.monotonic()
    config = fit.load_config(arguments.config, arguments.corner)
    fits, ratios, passives = fit.fit_all(config, arguments.work, arguments.jobs)
    elapsed = time.monotonic() - started

    files = {}
    for corner in config["chosen"]:
        chosen = [entry for entry in fits if entry.corner == corner]
        files[Path(arguments.models) / f"{corner}.toml"] = fit.model_text(corner, chosen, config, arguments.config, ratios)

    report_path = Path(arguments.report)
    plots = report_path.parent / "fit"
    with tempfile.TemporaryDirectory() as scratch:
        for device in config["device"]:
            image = Path(scratch) / f"{device}.png"
            report.plot_device([entry for entry in fits if entry.device == device], image)
            files[plots / f"{device}.png"] = image.read_bytes()

    drains = len(config["drains_v"]) + len(config["checks_v"])
    sweeps = len(config["lengths_um"]) * drains * len(config["chosen"]) * len(config["device"])
    fingered, check = fit.finger_plan(config)
    extra = list(fingered.values()) + list(check.values()) + list(fit.body_plan(config).values())
    sweeps += sum(len(group) for group in extra)
    cores = len(os.sched_getaffinity(0))
    command = " ".join(["thumbrule fit", str(arguments.config), f"--jobs {arguments.jobs}"]
                       + [f"--corner {name}" for name in arguments.corner or []])
    timing = (f"`{command}` ran {sweeps} sweeps, {len(passives)} passive runs and the fit in {elapsed:.1f} s of wall "
              f"time with {arguments.jobs} jobs on {cores} cores, on {datetime.date.today().isoformat()}.")
    files[report_path] = report.markdown(fits, config, arguments.config, timing, ratios, passives)
    write_all(files)
    for path in files:
        print(f"wrote {path}")
    return 0


def read_circuit(arguments):
    try:
        circuit = mna.Circuit.parse(Path(arguments.netlist).read_text())
    except OSError as error:
        raise mna.CircuitError(f"cannot read {arguments.netlist}: {error}")
    if not arguments.corner:
        return circuit, None
    from . import fit

    corner = fit.load_corner(Path(arguments.models) / f"{arguments.corner}.toml")
    return circuit.at_corner(corner.passives), corner.models


def frequencies(arguments):
    if not 0 < arguments.start < arguments.stop or arguments.points < 2:
        raise mna.CircuitError("the frequency range needs 0 < --start < --stop and two points or more")
    return np.logspace(np.log10(arguments.start), np.log10(arguments.stop), arguments.points)


def command_loop(arguments):
    from . import loop

    circuit, models = read_circuit(arguments)
    grid = frequencies(arguments)
    result = loop.loop_margins(circuit, grid, reference=arguments.reference, wire=arguments.cut, models=models)
    where = f"cut of {arguments.cut}" if arguments.cut else f"reference {arguments.reference}"
    print(f"{where}: pm_deg = {result.pm_deg:.2f}, ugf_hz = {result.ugf_hz:.4g}, gm_db = {result.gm_db:.2f}")
    for frequency, margin in result.crossings:
        print(f"  unity crossing at {frequency:.4g} Hz with {margin:.2f} deg")
    return 0


def command_gain(arguments):
    from . import loop

    circuit, models = read_circuit(arguments)
    grid = frequencies(arguments)
    result = loop.asymptotic_gain(circuit, arguments.reference, arguments.source, arguments.detector, grid, models)
    columns = (("gain", result.gain), ("asymptotic", result.asymptotic), ("loop", result.loop),
               ("servo", result.servo), ("direct", result.direct))
    print(f"asymptotic-gain model of {arguments.detector} over {arguments.source}, loop-gain reference "
          f"{arguments.reference}: magnitude (dB) and phase (deg)")
    print("| f (Hz) | " + " | ".join(name for name, _ in columns) + " |")
    print("|---|" + "---|" * len(columns))
    for index, frequency in enumerate(grid):
        cells = []
        for _, values in columns:
            value = complex(values[index])
            cells.append("0" if value == 0 else f"{20 * np.log10(abs(value)):.2f} / {np.degrees(np.angle(value)):.1f}")
        print(f"| {frequency:.4g} | " + " | ".join(cells) + " |")
    return 0


def parse_step(text):
    name, _, span = text.partition("=")
    try:
        start, stop, count = span.split(":")
        start, stop, count = mna.number(start), mna.number(stop), int(count)
    except ValueError:
        raise mna.CircuitError(f"--step takes NAME=START:STOP:COUNT, got {text!r}")
    if not name or None in (start, stop) or count < 2 or start <= 0 or stop <= 0:
        raise mna.CircuitError(f"--step {text}: a name, positive start and stop and two steps or more")
    return name, start, stop, count


def command_locus(arguments):
    from . import locus

    circuit, models = read_circuit(arguments)
    name, start, stop, count = parse_step(arguments.step)
    values = np.logspace(np.log10(start), np.log10(stop), count)
    trajectories = locus.sweep(circuit, name, values, models)
    scale = max((np.abs(poles).max(initial=0.0) for poles in trajectories), default=0.0)
    for poles, value in zip(trajectories, values):
        unstable = locus.right_half_plane(poles, scale)
        if len(unstable):
            raise locus.LoopError(f"at {name} = {value:.4g} the closed loop has {len(unstable)} pole"
                                  f"{'s' if len(unstable) > 1 else ''} in the right half-plane: "
                                  + ", ".join(locus.hertz(pole) for pole in unstable[:4]))
    pairs = [(zeta, value) for poles, value in zip(trajectories, values) for _, zeta in locus.damping(poles)]
    plot = Path(arguments.plot)
    plot.parent.mkdir(parents=True, exist_ok=True)
    locus.plot(trajectories, values, plot, f"closed-loop poles over {name}, {start:.3g} (dark) to {stop:.3g} (light)",
               f"generated by thumbrule locus {Path(arguments.netlist).name} --step {arguments.step}")
    if pairs:
        zeta, value = min(pairs)
        print(f"wrote {plot}; least damping ratio {zeta:.3f} at {name} = {value:.4g}")
    else:
        print(f"wrote {plot}; every closed-loop pole is real at every step")
    return 0


def command_explain(arguments):
    from . import explain

    circuit, models = read_circuit(arguments)
    kinds = [("closed", "closed-loop poles")]
    if arguments.reference:
        kinds += [("poles", f"poles of the loop gain through {arguments.reference}"),
                  ("zeros", f"zeros of the loop gain through {arguments.reference}")]
    for kind, title in kinds:
        print(explain.table(explain.explain(circuit, kind, arguments.reference, models), title))
    return 0


def command_width(arguments):
    from . import ekv, fit

    corner = fit.load_corner(Path(arguments.models) / f"{arguments.corner}.toml")
    if arguments.device not in corner.models:
        raise mna.CircuitError(f"the corner {arguments.corner} has no fitted {arguments.device}")
    values = {}
    for key in ("gm", "id", "l", "vds", "vsb"):
        values[key] = mna.number(getattr(arguments, key))
        if values[key] is None:
            raise mna.CircuitError(f"--{key} {getattr(arguments, key)} is not a number")
    sized = ekv.size_for_gm(corner.models[arguments.device], values["gm"], values["id"], values["l"], values["vds"],
                            values["vsb"])
    print(f"{arguments.device} at {arguments.corner}: gm = {values['gm']:.4g} S at ID = {values['id']:.4g} A, "
          f"L = {values['l'] * 1e6:g} um, VDS = {values['vds']:g} V, VSB = {values['vsb']:g} V")
    print(f"W = {sized['w_um']:.4g} um in {sized['fingers']} fingers of {sized['w_finger_um']:.4g} um, "
          f"IC = {sized['ic']:.3g}, gm/ID = {values['gm'] / values['id']:.3g} 1/V")
    return 0


def command_size(arguments):
    from . import ldo, ldo_report

    started = time.monotonic()
    result = ldo.size(arguments.design, arguments.models)
    report_path = Path(arguments.report)
    folder = report_path.parent / report_path.stem
    files = {Path(arguments.sizing): ldo.sizing_text(result, arguments.design)}
    with tempfile.TemporaryDirectory() as scratch:
        for name in ldo_report.plots(result, Path(scratch)):
            files[folder / name] = (Path(scratch) / name).read_bytes()
    elapsed = time.monotonic() - started
    cores = len(os.sched_getaffinity(0))
    timing = (f"`thumbrule size {arguments.design}` took {elapsed:.1f} s of wall time on {cores} cores, with the fit "
              f"read from {arguments.models}/, on {datetime.date.today().isoformat()}.")
    notes = None
    if arguments.notes:
        parts = []
        for path in arguments.notes:
            try:
                parts.append(Path(path).read_text().strip() + "\n")
            except OSError as error:
                raise ThumbruleError(f"cannot read the notes {path}: {error.strerror or error}")
        notes = "\n".join(parts)
    files[report_path] = ldo_report.markdown(result, arguments.design, folder.name, timing, notes)
    write_all(files)
    for path in files:
        print(f"wrote {path}")
    for target, (value, where) in result.unmet.items():
        print(f"unmet, listed as out of reach in {arguments.design}: {ldo.UNMET_TARGETS[target]} {value:.4g} at {where}")
    return 0


def command_predict(arguments):
    from . import ldo

    values = {}
    for key in ("iload", "cload"):
        values[key] = mna.number(getattr(arguments, key))
        if values[key] is None:
            raise ldo.DesignError(f"--{key} {getattr(arguments, key)} is not a number")
    figures, estimate = ldo.predict(arguments.sizing, arguments.models, arguments.corner, values["iload"],
                                    values["cload"], arguments.vdd)
    print(f"{figures.condition.label()}, VDD {figures.condition.vdd:g} V, from {arguments.sizing}")
    for label, result in figures.margins.items():
        print(f"{label}: pm_deg = {result.pm_deg:.2f}, ugf_hz = {result.ugf_hz:.4g}")
    print(f"psrr_10k_db = {figures.psrr_10k_db:.2f}")
    print(f"psrr_16m_db = {figures.psrr_16m_db:.2f}")
    print(f"damping = {figures.damping:.3f}")
    print(f"startup_us = {estimate['total'] * 1e6:.3f} (ramp {estimate['ramp'] * 1e6:.3f}, slew "
          f"{estimate['slew'] * 1e6:.3f}, settling {estimate['settle'] * 1e6:.3f}, join {estimate['join'] * 1e6:.3f}, "
          f"error at the join {estimate['handover'] * 100:.3f} %)")
    return 0


def command_thesis(arguments):
    from . import explain, locus, thesis

    params = thesis.read_params(arguments.params)
    buk = thesis.read_params(arguments.buk)
    table, loop_dc = thesis.read_table(arguments.table)
    result = thesis.analyse(params)
    built = thesis.circuit(params)

    loads = np.logspace(np.log10(3e-6), np.log10(0.25), 200)
    closed = locus.sweep(built, "g_mBULK", thesis.buk_gm(buk, loads))
    opened = locus.step(lambda load: built.copy(g_mBULK=float(thesis.buk_gm(buk, load))), loads,
                        poles=lambda circuit: locus.loop_poles(circuit, thesis.REFERENCE))
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    note = "generated by thumbrule thesis"
    locus.plot(closed, loads, folder / "thesis_closed_loop_load.png", "closed-loop poles, load 3 uA (dark) to 250 mA (light)", note)
    locus.plot(opened, loads, folder / "thesis_loop_gain_load.png", "loop-gain poles, load 3 uA (dark) to 250 mA (light)", note)

    print("Poles and zero of the loop gain of figure 7-3, beside table 7-2 (a comparison only)")
    print()
    print(thesis.comparison(result, table, loop_dc))
    print()
    print(f"achievable bandwidth of the third-order servo: {result['bandwidth_hz']:.4g} Hz")
    print()
    print(explain.table(explain.explain(built, "poles", thesis.REFERENCE), "poles of the loop gain"))
    print(explain.table(explain.explain(built, "closed"), "closed-loop poles"))
    print(f"wrote {folder / 'thesis_closed_loop_load.png'} and {folder / 'thesis_loop_gain_load.png'}")
    return 0


def command_schematic(arguments):
    from . import xschem

    for path in xschem.write(arguments.sizing, arguments.template, arguments.out, arguments.kit):
        print(f"wrote {path}")
    return 0


def command_parser():
    parser = argparse.ArgumentParser(prog="thumbrule")
    commands = parser.add_subparsers(dest="command", required=True)

    fitting = commands.add_parser("fit", help="fit the EKV model to the kit's devices at every corner")
    fitting.add_argument("config", nargs="?", default="models/fit.toml")
    fitting.add_argument("--corner", action="append", help="fit only this corner (repeatable)")
    fitting.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 1))
    fitting.add_argument("--work", default="build/fit")
    fitting.add_argument("--models", default="build/models")
    fitting.add_argument("--report", default="build/doc/device_fit.md")
    fitting.set_defaults(handler=command_fit)

    netlist_commands = (
        ("loop", command_loop, "phase margin and unity-gain frequency of a netlist"),
        ("gain", command_gain, "gain, asymptotic gain, loop gain, servo function and direct transfer"),
        ("locus", command_locus, "closed-loop poles stepped over a parameter"),
        ("explain", command_explain, "every pole and zero with the elements that set it"),
    )
    for name, handler, text in netlist_commands:
        command = commands.add_parser(name, help=text)
        command.add_argument("netlist")
        command.add_argument("--corner", help="take M elements and kind= passives from models/CORNER.toml")
        command.add_argument("--models", default="models", help="folder of the corner files")
        command.set_defaults(handler=handler)
        if name in ("loop", "gain"):
            command.add_argument("--start", type=float, default=1.0)
            command.add_argument("--stop", type=float, default=1e10)
            command.add_argument("--points", type=int, default=2001 if name == "loop" else 11)
        if name == "loop":
            choice = command.add_mutually_exclusive_group(required=True)
            choice.add_argument("--reference", help="controlled source of the asymptotic-gain loop gain")
            choice.add_argument("--cut", help="wire (W) to cut as a Tian probe would")
        if name == "gain":
            command.add_argument("--reference", required=True, help="controlled source of the loop gain")
            command.add_argument("--source", required=True, help="independent source at the input")
            command.add_argument("--detector", required=True, help="output node, or NODE,NODE for a difference")
        if name == "locus":
            command.add_argument("--step", required=True, help="NAME=START:STOP:COUNT, logarithmic")
            command.add_argument("--plot", default="build/locus.png")
        if name == "explain":
            command.add_argument("--reference")

    width = commands.add_parser("width", help="width of a device for a stated gm at a stated drain current")
    width.add_argument("--corner", required=True)
    width.add_argument("--models", default="models")
    width.add_argument("--device", required=True, help="for example sg13_hv_nmos")
    width.add_argument("--gm", required=True, help="transconductance, S")
    width.add_argument("--id", required=True, help="drain current, A")
    width.add_argument("--l", required=True, help="channel length, m")
    width.add_argument("--vds", required=True, help="drain-source voltage, V (its magnitude for a PMOS)")
    width.add_argument("--vsb", default="0", help="source-bulk voltage, V (its magnitude for a PMOS)")
    width.set_defaults(handler=command_width)

    sizing = commands.add_parser("size", help="the regulator's design procedure")
    sizing.add_argument("design", help="for example ip/ldo/design.toml")
    sizing.add_argument("--models", default="models", help="folder of the corner files")
    sizing.add_argument("--sizing", default="build/ldo/sizing.toml")
    sizing.add_argument("--report", default="build/doc/ldo_design.md")
    sizing.add_argument("--notes", nargs="+", help="markdown sections to put in the report, for figures made elsewhere")
    sizing.set_defaults(handler=command_size)

    prediction = commands.add_parser("predict", help="margins, rejection and start-up of the sized regulator")
    prediction.add_argument("corner")
    prediction.add_argument("--iload", required=True, help="load current, A")
    prediction.add_argument("--cload", required=True, help="external capacitance, F")
    prediction.add_argument("--vdd", type=float, help="supply, V (the corner's own by default)")
    prediction.add_argument("--sizing", default="ip/ldo/sizing.toml")
    prediction.add_argument("--models", default="models", help="folder of the corner files")
    prediction.set_defaults(handler=command_predict)

    thesis_command = commands.add_parser("thesis", help="the circuit of figure 7-3 of the thesis beside table 7-2")
    thesis_command.add_argument("--params", default="tests/fixtures/thesis_table_7_1.spice")
    thesis_command.add_argument("--buk", default="tests/fixtures/thesis_buk.spice")
    thesis_command.add_argument("--table", default="tests/fixtures/thesis_table_7_2.txt")
    thesis_command.add_argument("--out", default="build/thesis")
    thesis_command.set_defaults(handler=command_thesis)

    schematic = commands.add_parser("schematic", help="sized xschem schematics from templates and the sizing file")
    schematic.add_argument("sizing", help="for example ip/ldo/sizing.toml")
    schematic.add_argument("template", nargs="+", help="xschem template; NAME.sym beside it is copied too")
    schematic.add_argument("--out", required=True, help="folder of the sized schematics")
    schematic.add_argument("--kit", default=str(Path(__file__).with_name("kit.toml")),
                           help="kit facts, max_finger_um and max_mim_um")
    schematic.set_defaults(handler=command_schematic)

    return parser


def main(argv=None):
    arguments = command_parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except ThumbruleError as error:
        print(f"thumbrule: {error}; nothing written", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
