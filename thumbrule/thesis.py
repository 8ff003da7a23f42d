import re
from pathlib import Path

import numpy as np

from . import locus, loop, mna
from .errors import ThumbruleError

# figure 7-3 of the thesis, redrawn from its description: the loop-gain reference G1 is the input
# pair, G2 the class-AB stage and G3 the BUK follower, whose drain is at AC ground
CIRCUIT = """
.title small-signal circuit of figure 7-3 of the thesis
V1 ref 0 1
G1 0 x1 ref fb g_mdif
R_odiff x1 0 R_odiff
C_inAB x1 0 C_inAB
G2 0 gate x1 0 g_mAB
R_oAB gate 0 R_oAB
C_gd gate 0 C_gd
C_gs gate out C_gs
G3 0 out gate out g_mBULK
C_L out 0 C_L
R_1 out fb R_1
R_2 fb 0 R_2
C_indiff fb 0 C_indiff
"""

REFERENCE = "G1"


class ThesisError(ThumbruleError):
    pass


def read_params(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ThesisError(f"cannot read {path}: {error}")
    # the BUK block of the thesis is the continuation of a .param line
    if text.lstrip().startswith("+"):
        text = ".param\n" + text
    try:
        params = mna.Circuit.parse(text).params
    except mna.CircuitError as error:
        raise ThesisError(f"{path}: {error}")
    if not params:
        raise ThesisError(f"{path} holds no parameter lines")
    return params


def read_table(path):
    rows, loop_dc = [], None
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ThesisError(f"cannot read {path}: {error}")
    for line in text.splitlines():
        fields = line.split("\t")
        if re.match(r"^[PZ]_\d+$", fields[0]):
            rows.append((fields[0], complex(float(fields[1]), float(fields[2]))))
        match = re.search(r"DC loop gain, which is (\S+)", line)
        if match:
            loop_dc = float(match.group(1))
    if not rows or loop_dc is None:
        raise ThesisError(f"{path} lacks the poles, zeros or the DC loop gain of table 7-2")
    return rows, loop_dc


def circuit(params):
    built = mna.Circuit.parse(CIRCUIT)
    missing = [name for name in ("R_1", "R_2", "C_L", "g_mdif", "C_inAB", "g_mAB", "C_gs", "g_mBULK", "C_gd",
                                 "C_indiff", "R_odiff", "R_oAB") if name not in params]
    if missing:
        raise ThesisError(f"the thesis parameters lack {', '.join(missing)}")
    return built.copy(**params)


def buk_gm(buk, load):
    values = {name: mna.number(value) for name, value in buk.items()}
    ic = 2 * load / values["KP"] / (2 * values["N"] * values["U_T"]) ** 2
    return load / (values["N"] * values["U_T"] * np.sqrt(ic + 0.5 * np.sqrt(ic) + 1))


def analyse(params):
    built = circuit(params)
    poles = locus.loop_poles(built, REFERENCE)
    zeros = locus.loop_zeros(built, REFERENCE)
    loop_dc = float(loop.loop_gain(built, REFERENCE, [1e-6])[0].real)
    bandwidth = locus.butterworth_bandwidth(loop_dc, poles[np.abs(poles) < 1e7 * 2 * np.pi])
    return {"poles": poles, "zeros": zeros, "loop_dc": loop_dc, "bandwidth_hz": bandwidth / (2 * np.pi)}


def comparison(result, table, loop_dc):
    lines = ["| root | tool (Hz) | table 7-2 (Hz) | ratio |", "|---|---|---|---|"]
    tool = {"P": sorted(result["poles"], key=abs), "Z": sorted(result["zeros"], key=abs)}
    counters = {"P": 0, "Z": 0}
    for name, value in table:
        kind = name[0]
        index = counters[kind]
        counters[kind] += 1
        if index < len(tool[kind]):
            mine = tool[kind][index] / (2 * np.pi)
            lines.append(f"| {name} | {mine.real:.4g} | {value.real:.4g} | {mine.real / value.real:.3f} |")
        else:
            lines.append(f"| {name} | none | {value.real:.4g} | |")
    lines.append(f"| DC loop gain | {result['loop_dc']:.4g} | {loop_dc:.4g} | {result['loop_dc'] / loop_dc:.3f} |")
    return "\n".join(lines)
