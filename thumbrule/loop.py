from dataclasses import dataclass

import numpy as np

from . import mna
from .errors import ThumbruleError

DC = 1e-6


class LoopError(ThumbruleError):
    pass


def reference_stamp(system, reference):
    element = next((item for item in system.elements if item.name == reference), None)
    if element is None:
        raise LoopError(f"there is no loop-gain reference {reference}")
    kind = mna.kind_of(element)
    gain = system.values[reference]
    if kind == "G":
        u = system.stamp_vector(*element.nodes[:2])
        v = system.stamp_vector(*element.nodes[2:])
    elif kind == "E":
        u = np.zeros(len(system.unknowns))
        u[system.branches[reference]] = -1.0
        v = system.stamp_vector(*element.nodes[2:])
    else:
        raise LoopError(f"the loop-gain reference {reference} is not a controlled source")
    return gain, np.asarray(u, float), np.asarray(v, float)


def without_reference(system, reference):
    gain, u, v = reference_stamp(system, reference)
    return system.G - gain * np.outer(u, v), gain, u, v


def points(frequencies):
    """The DC point and s = j 2 pi f of every frequency."""
    return np.concatenate([[DC], 2j * np.pi * np.asarray(frequencies, float)])


def pencil(G, C, s):
    return G[None] + s[:, None, None] * C[None]


def solve_each(matrices, s, vector, what):
    """Solution of every matrix of the stack for one right-hand side, one row per point."""
    try:
        return np.linalg.solve(matrices, np.asarray(vector, complex)[:, None])[..., 0]
    except np.linalg.LinAlgError:
        # the stacked solve does not say which matrix failed; a zero pivot of the same LU does
        first = int(np.argmax(np.linalg.slogdet(matrices)[0] == 0))
        raise LoopError(f"{what} has no unique solution at s = {s[first]}")


def loop_gain(circuit, reference, frequencies, models=None, values=None, check_sign=True):
    """Loop gain L of the asymptotic-gain model; negative at DC for negative feedback."""
    system = mna.build(circuit, models, values=values)
    open_g, gain, u, v = without_reference(system, reference)
    s = points(frequencies)
    response = solve_each(pencil(open_g, system.C, s), s, u, f"the circuit without {reference}")
    result = -gain * (response @ v)
    if check_sign and result[0].real > 0:
        raise LoopError(f"the loop gain through {reference} is positive at DC ({result[0].real:.4g}): "
                        "the loop is a positive feedback loop")
    return result[1:]


def transfer(system, source, detector, s, G=None):
    vector = mna.excitation(system, source)
    matrix = (system.G if G is None else G) + s * system.C
    try:
        solution = np.linalg.solve(matrix, vector)
    except np.linalg.LinAlgError:
        raise LoopError(f"the circuit has no unique solution at s = {s}")
    return mna.voltage(system, solution, detector)


@dataclass
class Asymptotic:
    frequencies: np.ndarray
    gain: np.ndarray
    asymptotic: np.ndarray
    direct: np.ndarray
    loop: np.ndarray

    @property
    def servo(self):
        return -self.loop / (1 - self.loop)


def asymptotic_gain(circuit, reference, source, detector, frequencies, models=None, values=None):
    """Gain, asymptotic gain, direct transfer and loop gain of the asymptotic-gain model."""
    system = mna.build(circuit, models, values=values)
    open_g, gain, u, v = without_reference(system, reference)
    loop = loop_gain(circuit, reference, frequencies, models, values)
    closed, direct = [], []
    for s in 2j * np.pi * np.asarray(frequencies, float):
        closed.append(transfer(system, source, detector, s))
        direct.append(transfer(system, source, detector, s, open_g))
    closed, direct = np.array(closed), np.array(direct)
    # af = af_inf (-L)/(1 - L) + rho/(1 - L), solved for af_inf
    with np.errstate(divide="ignore", invalid="ignore"):
        limit = (closed * (1 - loop) - direct) / (-loop)
    return Asymptotic(np.asarray(frequencies, float), closed, limit, direct, loop)


def symbolic_loop_gain(circuit, reference):
    import sympy

    system = mna.build(circuit, symbolic=True)
    element = next(item for item in system.elements if item.name == reference)
    if mna.kind_of(element) != "G":
        raise LoopError("the symbolic loop gain takes a transconductance as its reference")
    s = sympy.Symbol("s")
    gain = system.values[reference]
    u = system.stamp_vector(*element.nodes[:2])
    v = system.stamp_vector(*element.nodes[2:])
    matrix = system.G - gain * u * v.T + s * system.C
    response = matrix.LUsolve(u)
    return sympy.simplify(-gain * (v.T * response)[0, 0])


def cut_system(circuit, wire, models=None, values=None):
    element = circuit.element(wire)
    if element.kind != "W":
        raise LoopError(f"{wire} is not a wire (W) and can't be cut")
    system = mna.build(circuit, models, values=values)
    a, b = (system.node(node) for node in element.nodes)
    if a is None or b is None:
        raise LoopError(f"the wire {wire} touches ground and can't be cut")
    return system, system.branches[wire], a, b


def tian(circuit, wire, frequencies, models=None, values=None, check_sign=True):
    """Return ratio T at an ideal cut of a wire W a b, as a Tian probe sees it; positive at DC.

    The wire's first node a is the side the loop returns from, b the side it goes into.
    """
    cut_system(circuit, wire, models, values)
    system = mna.build(circuit, models, values=values)
    return return_ratios(system, [wire], frequencies, check_sign)[wire]


def return_ratios(system, wires, frequencies, check_sign=True):
    """Return ratio at each wire of a built system, every injection solved on one stack of matrices."""
    columns, places = [], {}
    for wire in wires:
        element = system.element(wire)
        if mna.kind_of(element) != "W":
            raise LoopError(f"{wire} is not a wire (W) and can't be cut")
        a, b = (system.node(node) for node in element.nodes)
        if a is None or b is None:
            raise LoopError(f"the wire {wire} touches ground and can't be cut")
        branch = system.branches[wire]
        # voltage injection: the wire becomes a 1 V source, v(b) - v(a) = 1
        voltage = np.zeros(len(system.unknowns), complex)
        voltage[branch] = -1.0
        # current injection: 1 A into node a, split between the wire and side a
        current = np.zeros(len(system.unknowns), complex)
        current[a] = 1.0
        places[wire] = (len(columns), a, b, branch)
        columns += [voltage, current]

    s = points(frequencies)
    matrices = pencil(system.G, system.C, s)
    try:
        solutions = np.linalg.solve(matrices, np.stack(columns, axis=1)[None])
    except np.linalg.LinAlgError:
        first = int(np.argmax(np.linalg.slogdet(matrices)[0] == 0))
        raise LoopError(f"the circuit probed at {', '.join(wires)} has no unique solution at s = {s[first]}")

    ratios = {}
    for wire, (column, a, b, branch) in places.items():
        first = solutions[:, :, column]
        tv = -first[:, a] / first[:, b]
        into_forward = solutions[:, branch, column + 1]
        # Middlebrook's (Tv Ti - 1)/(2 + Tv + Ti) with Ti = (1 - i)/i, multiplied through by i so
        # that an ideal high-impedance forward side (i = 0) gives T = Tv
        result = (tv * (1.0 - into_forward) - into_forward) / (1.0 + into_forward + tv * into_forward)
        if check_sign and result[0].real < 0:
            raise LoopError(f"the return ratio at {wire} is negative at DC ({result[0].real:.4g}): "
                            "the loop is a positive feedback loop")
        ratios[wire] = result[1:]
    return ratios


def cut_poles(circuit, wire, models=None, values=None):
    """Poles of the return ratio at a cut wire, with those of the closed loop.

    With the two injections of tian(), 1/(1 + T) = v(b) + i(wire), so the poles of T are the
    zeros of that sum. Its bordered pencil also holds every closed-loop pole once, which is
    taken out again.
    """
    from . import locus

    system, branch, a, b = cut_system(circuit, wire, models, values)
    size = len(system.unknowns)
    unit = np.eye(size)
    big_g, big_c = locus.bordered(system.G, system.C, [-unit[branch], unit[a]], [unit[b], unit[branch]])
    return locus.pencil_roots(big_g, big_c), locus.pencil_roots(system.G, system.C)


def open_loop_poles(circuit, reference=None, wire=None, models=None, values=None):
    """Right-half-plane poles of the opened loop and of the closed loop, in rad/s."""
    from . import locus

    if (reference is None) == (wire is None):
        raise LoopError("open the loop either at a reference or at a wire")
    if reference is not None:
        opened = locus.loop_poles(circuit, reference, models, values)
        closed = locus.closed_loop_poles(circuit, models, values)
        scale = np.abs(np.concatenate([opened, closed])).max(initial=0.0)
        return locus.right_half_plane(opened, scale), locus.right_half_plane(closed, scale)

    both, closed = cut_poles(circuit, wire, models, values)
    scale = np.abs(both).max(initial=0.0)
    remaining = list(locus.right_half_plane(both, scale))
    unstable = locus.right_half_plane(closed, scale)
    for pole in unstable:
        if remaining:
            remaining.pop(int(np.argmin([abs(candidate - pole) for candidate in remaining])))
    return np.array(remaining, complex), unstable


@dataclass
class Margins:
    pm_deg: float
    ugf_hz: float
    gm_db: float
    crossings: list


def margins(frequencies, ratio):
    """Margins of a return ratio T (positive at DC for negative feedback)."""
    frequencies = np.asarray(frequencies, float)
    ratio = np.asarray(ratio, complex)
    if len(frequencies) < 2 or not np.all(np.isfinite(ratio)):
        raise LoopError("the return ratio has too few or non-finite points")
    magnitude = np.log(np.abs(ratio))
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    phase -= 360.0 * np.round(phase[0] / 360.0)

    crossings = []
    for index in range(len(frequencies) - 1):
        if magnitude[index] >= 0 > magnitude[index + 1] or magnitude[index] < 0 <= magnitude[index + 1]:
            share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
            log_f = np.log(frequencies[index]) + share * (np.log(frequencies[index + 1]) - np.log(frequencies[index]))
            crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
            crossings.append((float(np.exp(log_f)), 180.0 + float(crossing_phase)))
    if not crossings:
        raise LoopError("the return ratio never crosses unity inside the frequency range")

    gain_margins = []
    for index in range(len(frequencies) - 1):
        for target in (-180.0, -540.0):
            if (phase[index] - target) * (phase[index + 1] - target) < 0:
                share = (phase[index] - target) / (phase[index] - phase[index + 1])
                level = magnitude[index] + share * (magnitude[index + 1] - magnitude[index])
                gain_margins.append(-20.0 * level / np.log(10))
    pm = min(margin for _, margin in crossings)
    return Margins(pm_deg=pm, ugf_hz=crossings[-1][0], gm_db=min(gain_margins) if gain_margins else float("inf"),
                   crossings=crossings)


def loop_margins(circuit, frequencies, reference=None, wire=None, models=None, values=None):
    """Margins of the loop opened at a reference or a wire, refused where the opened loop is unstable.

    A Bode margin holds only for an opened loop without poles in the right half-plane. Where it
    has some, the error names them and gives the closed loop's own count, which is what the
    Nyquist criterion would decide.
    """
    from .locus import hertz

    opened, closed = open_loop_poles(circuit, reference, wire, models, values)
    where = f"at {reference}" if reference is not None else f"at the cut of {wire}"
    if len(opened):
        listed = ", ".join(hertz(pole) for pole in sorted(opened, key=abs))
        verdict = ("is stable" if not len(closed) else
                   f"has {len(closed)} pole{'s' if len(closed) > 1 else ''} in the right half-plane "
                   f"({', '.join(hertz(pole) for pole in sorted(closed, key=abs))})")
        raise LoopError(f"the loop opened {where} has {len(opened)} pole{'s' if len(opened) > 1 else ''} in the "
                        f"right half-plane ({listed}), so a Bode phase margin does not apply; "
                        f"the closed loop {verdict}")
    if reference is not None:
        ratio = -loop_gain(circuit, reference, frequencies, models, values)
    else:
        ratio = tian(circuit, wire, frequencies, models, values)
    return margins(frequencies, ratio)
