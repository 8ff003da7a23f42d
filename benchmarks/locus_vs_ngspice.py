#!/usr/bin/env python3
import argparse
import datetime
import os
import platform
import re
import shutil
import statistics
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import scipy
from scipy.optimize import linear_sum_assignment

from thumbrule import locus, mna

ROOT = Path(__file__).resolve().parents[1]
CIRCUIT = Path("benchmarks/locus_30.cir")
RUN = Path("build/benchmark")
PLOT = RUN / "locus.png"
DECK = "locus_30.spice"

PARAMETER = "gmp"
START, STOP, COUNT = "30u", "10m", 200
INPUT_SOURCE = "Vref"
PZ = "pz ref 0 out 0 vol pol"
RUNS = 7
TOLERANCE = 1e-3
SHOWN = (0, 50, 100, 150, 199)

COMPUTATION_AIM = 10.0
COMMAND_AIM = 2.0


def step_values():
    return np.logspace(np.log10(mna.number(START)), np.log10(mna.number(STOP)), COUNT)


def command():
    # the script beside this interpreter, not a shim on the PATH, so that the
    # command and the computation time the same installation
    script = Path(sys.executable).parent / "thumbrule"
    if not script.exists():
        script = shutil.which("thumbrule")
    if script is None:
        sys.exit("thumbrule is not installed beside this Python nor on the PATH")
    return [str(script), "locus", str(CIRCUIT), "--step", f"{PARAMETER}={START}:{STOP}:{COUNT}", "--plot", str(PLOT)]


def stepped_elements(circuit, values):
    low = mna.build(circuit, values={PARAMETER: values[0]}).values
    high = mna.build(circuit, values={PARAMETER: values[-1]}).values
    return [circuit.element(name) for name in low if low[name] != high[name]]


def alter_line(element, value):
    name = element.name.replace(".", "_")
    if element.kind in "GE":
        return f"alter {name} gain={value:.12g}"
    return f"alter {name} = {value:.12g}"


def write_deck(circuit, values, folder, kit):
    netlist = mna.spice(circuit.copy(**{PARAMETER: values[0]})).splitlines()

    # ngspice's pz opens every voltage source that has an ac value, so only the
    # input source keeps one and the supply stays an ac short as in the tool
    for index, line in enumerate(netlist):
        words = line.split()
        if words[0][0].upper() == "V" and words[0] != INPUT_SOURCE and "ac" in words:
            netlist[index] = " ".join(words[:words.index("ac")])

    elements = stepped_elements(circuit, values)
    control = [".control", "set num_threads=1", "set numdgt=12"]
    for step, value in enumerate(values):
        resolved = mna.build(circuit, values={PARAMETER: value}).values
        control += [alter_line(element, resolved[element.name]) for element in elements]
        control += [PZ, f"echo step {step}", "print all", "destroy all"]
    control += [".endc", ".end"]

    folder.mkdir(parents=True, exist_ok=True)
    (folder / DECK).write_text("\n".join(netlist + control) + "\n")

    # an empty .spiceinit keeps ngspice from reading the user's one, which may
    # load a kit's OSDI models that this linear deck does not use
    if kit:
        shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    else:
        (folder / ".spiceinit").write_text("")
    return elements


def run_ngspice(folder):
    environment = dict(os.environ, PDK="ihp-sg13g2")
    start = time.perf_counter()
    result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=environment, capture_output=True, text=True)
    elapsed = time.perf_counter() - start
    log = result.stdout + result.stderr
    (folder / "locus_30.log").write_text(log)
    if result.returncode != 0:
        sys.exit(f"ngspice failed with exit code {result.returncode}, see {folder / 'locus_30.log'}")
    trouble = [line for line in log.splitlines() if re.search(r"error|warning|aborted", line, re.I)]
    if trouble:
        sys.exit(f"ngspice reported: {trouble[0].strip()} ({len(trouble)} such lines)")
    return elapsed, result.stdout


def run_command(arguments):
    start = time.perf_counter()
    result = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)
    elapsed = time.perf_counter() - start
    (RUN / "thumbrule.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"thumbrule locus failed with exit code {result.returncode}, see {RUN / 'thumbrule.log'}")
    return elapsed


def run_computation(circuit, values):
    start = time.perf_counter()
    trajectories = locus.sweep(circuit, PARAMETER, values)
    return time.perf_counter() - start, trajectories


def read_poles(output, count):
    steps, current = {}, None
    for line in output.splitlines():
        marker = re.match(r"step (\d+)$", line.strip())
        if marker:
            current = steps.setdefault(int(marker.group(1)), [])
            continue
        pole = re.match(r"pole\(\d+\) = (\S+),(\S+)", line.strip())
        if pole and current is not None:
            current.append(complex(float(pole.group(1)), float(pole.group(2))))
    missing = [step for step in range(count) if not steps.get(step)]
    if missing:
        sys.exit(f"ngspice gave no poles at {len(missing)} of {count} steps, the first at step {missing[0]}")
    return [np.array(steps[step]) for step in range(count)]


def difference(tool, spice):
    if len(tool) != len(spice):
        return np.inf
    cost = np.abs(tool[:, None] - spice[None, :]) / np.abs(tool)[:, None]
    rows, columns = linear_sum_assignment(cost)
    return cost[rows, columns].max()


def ngspice_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    found = re.search(r"ngspice-\S+", result.stdout)
    return found.group(0) if found else "ngspice, version unknown"


def spread(times):
    return "  ".join(f"{1e3 * value:8.1f}" for value in (min(times), statistics.median(times), max(times)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--kit", action="store_true", help="run ngspice with the kit's .spiceinit beside the deck")
    arguments = parser.parse_args()
    if arguments.kit and "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    if shutil.which("ngspice") is None:
        sys.exit("ngspice is not on the PATH")
    os.chdir(ROOT)

    circuit = mna.Circuit.parse(CIRCUIT.read_text())
    values = step_values()
    nodes = len(mna.build(circuit).index)
    folder = RUN / ("ngspice_kit" if arguments.kit else "ngspice")
    elements = write_deck(circuit, values, folder, arguments.kit)
    invocation = command()
    init = "the kit's" if arguments.kit else "an empty"

    report = [f"circuit {CIRCUIT}: {nodes} nodes, {len(circuit.elements)} elements",
             f"{PARAMETER} ({', '.join(element.name for element in elements)}) from {values[0]:.3g} to "
             f"{values[-1]:.3g}, {COUNT} logarithmic steps",
             f"{datetime.date.today()}, {len(os.sched_getaffinity(0))} cores, {ngspice_version()}, "
             f"Python {platform.python_version()}, numpy {np.__version__}, scipy {scipy.__version__}",
             f"ngspice with {init} .spiceinit in {folder}",
             f"command: thumbrule {' '.join(invocation[1:])}"]
    print("\n".join(report), flush=True)

    # warm-up, not counted
    run_command(invocation)
    run_ngspice(folder)
    run_computation(circuit, values)

    # runs in turn
    command_times, spice_times, computation_times = [], [], []
    for _ in range(RUNS):
        command_times.append(run_command(invocation))
        elapsed, output = run_ngspice(folder)
        spice_times.append(elapsed)
        elapsed, trajectories = run_computation(circuit, values)
        computation_times.append(elapsed)

    # agreement
    spice_poles = read_poles(output, COUNT)
    differences = [difference(tool, spice) for tool, spice in zip(trajectories, spice_poles)]
    worst = int(np.argmax(differences))
    lines = ["", f"{'step':>4}  {PARAMETER:>10}  {'poles':>5}  {'ngspice':>7}  {'difference':>10}"]
    lines += [f"{step:>4}  {values[step]:>10.4g}  {len(trajectories[step]):>5}  {len(spice_poles[step]):>7}  "
              f"{differences[step]:>10.2e}" for step in SHOWN]
    lines += [f"worst over all {COUNT} steps: {differences[worst]:.2e} at step {worst}"]

    # times and ratios
    command_time = statistics.median(command_times)
    spice_time = statistics.median(spice_times)
    computation_time = statistics.median(computation_times)
    computation_ratio = spice_time / computation_time
    command_ratio = command_time / spice_time
    lines += ["", f"{f'wall time in ms, {RUNS} runs':<32}{'min':>8}  {'median':>8}  {'max':>8}",
              f"{'thumbrule locus, whole process':<32}{spread(command_times)}",
              f"{'ngspice, whole process':<32}{spread(spice_times)}",
              f"{'locus.sweep, in process':<32}{spread(computation_times)}",
              "", f"{'ratio of medians':<32}{'ratio':>8}  aim",
              f"{'ngspice / locus.sweep':<32}{computation_ratio:8.2f}  at least {COMPUTATION_AIM:g}, "
              f"{'met' if computation_ratio >= COMPUTATION_AIM else 'not met'}",
              f"{'thumbrule locus / ngspice':<32}{command_ratio:8.2f}  at most {COMMAND_AIM:g}, "
              f"{'met' if command_ratio <= COMMAND_AIM else 'not met'}"]
    print("\n".join(lines))
    (RUN / "locus_vs_ngspice.txt").write_text("\n".join(report + lines) + "\n")

    if differences[worst] > TOLERANCE:
        sys.exit(f"poles disagree at step {worst} ({PARAMETER} = {values[worst]:.4g}): "
                 f"relative difference {differences[worst]:.2e}, limit {TOLERANCE:g}")


if __name__ == "__main__":
    main()
