import numpy as np

from . import mna
from .loop import LoopError, without_reference

# a singular value below this share of the largest is a zero of the matrix
RANK = 1e-13


class PencilError(LoopError):
    pass


def _rank(singular, scale):
    ranks = (singular > RANK * scale[:, None]).sum(axis=1)
    if np.any(ranks != ranks[0]):
        raise PencilError("the rank changes between the steps")
    return int(ranks[0])


def _svd(matrix, compute_uv=True):
    """SVD of each matrix of a stack, done once where the stack holds one matrix repeated."""
    if len(matrix) > 1 and (matrix.strides[0] == 0 or np.array_equal(matrix, np.broadcast_to(matrix[:1], matrix.shape))):
        parts = np.linalg.svd(matrix[:1], compute_uv=compute_uv)
        if not compute_uv:
            return np.broadcast_to(parts, (len(matrix),) + parts.shape[1:])
        return tuple(np.broadcast_to(part, (len(matrix),) + part.shape[1:]) for part in parts)
    return np.linalg.svd(matrix, compute_uv=compute_uv)


def _null_space(matrix, rank, left):
    u, _, vt = _svd(matrix)
    return u[..., :, rank:] if left else np.swapaxes(vt[..., rank:, :], -1, -2)


def standard_form(G, C):
    """Matrices A, stacked like G, whose eigenvalues are the finite roots of det(G + s C).

    The algebraic part of the pencil is removed exactly rather than left to the eigenvalue
    solver as infinite eigenvalues, which a voltage source across a capacitor makes defective
    and so moves to about 1e8 times the pencil's scale, where they would pass for poles.
    """
    G = np.asarray(G, float)
    C = np.asarray(C, float)
    for _ in range(G.shape[-1] + 1):
        size = G.shape[-1]
        if size == 0:
            return np.zeros(G.shape[:1] + (0, 0))
        u, sigma, vt = _svd(C)
        dynamic = _rank(sigma, sigma[:, 0])
        if dynamic == 0:
            return np.zeros(G.shape[:1] + (0, 0))
        turned = np.swapaxes(u, -1, -2) @ G @ np.swapaxes(vt, -1, -2)
        g11, g12 = turned[:, :dynamic, :dynamic], turned[:, :dynamic, dynamic:]
        g21, g22 = turned[:, dynamic:, :dynamic], turned[:, dynamic:, dynamic:]
        weights = sigma[:, :dynamic]
        if dynamic == size:
            return -g11 / weights[:, :, None]

        # algebraic rows that fix an algebraic unknown are eliminated at once
        u2, sigma2, vt2 = _svd(g22)
        fixed = _rank(sigma2, np.abs(turned).max(axis=(1, 2)))
        g12 = g12 @ np.swapaxes(vt2, -1, -2)
        g21 = np.swapaxes(u2, -1, -2) @ g21
        reduced = g11 - g12[:, :, :fixed] @ (g21[:, :fixed, :] / sigma2[:, :fixed, None])
        if fixed == size - dynamic:
            return -reduced / weights[:, :, None]

        # the rest constrain the dynamic unknowns, with the free algebraic ones as multipliers
        constraints, multipliers = g21[:, fixed:, :], g12[:, :, fixed:]
        count = size - dynamic - fixed
        if (_rank(_svd(constraints, compute_uv=False), np.abs(constraints).max(axis=(1, 2))) != count
                or _rank(_svd(multipliers, compute_uv=False), np.abs(multipliers).max(axis=(1, 2))) != count):
            raise PencilError("the pencil is singular: det(G + sC) vanishes for every s")
        keep = _null_space(constraints, count, left=False)
        rows = _null_space(multipliers, count, left=True)
        weights_matrix = np.zeros_like(g11)
        weights_matrix[:, np.arange(dynamic), np.arange(dynamic)] = weights
        G = np.swapaxes(rows, -1, -2) @ reduced @ keep
        C = np.swapaxes(rows, -1, -2) @ weights_matrix @ keep
    raise PencilError("the pencil could not be reduced")


def roots_of_stack(G, C):
    """Finite roots of det(G + s C) for each matrix pair of a stack, sorted, as a list of arrays."""
    G, C = np.asarray(G, float), np.asarray(C, float)
    try:
        standard = standard_form(G, C)
        values = np.linalg.eigvals(standard) if standard.shape[-1] else np.zeros((len(G), 0))
        return list(np.sort_complex(values))
    except PencilError as error:
        if len(G) == 1 or "singular" in str(error):
            raise
    return [roots_of_stack(g[None], c[None])[0] for g, c in zip(G, C)]


def pencil_roots(G, C):
    return roots_of_stack(np.asarray(G, float)[None], np.asarray(C, float)[None])[0]


def closed_loop_poles(circuit, models=None, values=None):
    system = mna.build(circuit, models, values=values)
    return pencil_roots(system.G, system.C)


def loop_poles(circuit, reference, models=None, values=None):
    system = mna.build(circuit, models, values=values)
    open_g, *_ = without_reference(system, reference)
    return pencil_roots(open_g, system.C)


def bordered(G, C, inputs, outputs):
    """Pencil whose finite roots are the zeros of sum(output_k^T (G + sC)^-1 input_k), one copy of G per pair."""
    size, count = len(G), len(inputs)
    big_g = np.zeros((count * size + 1, count * size + 1))
    big_c = np.zeros_like(big_g)
    for position, (vector_in, vector_out) in enumerate(zip(inputs, outputs)):
        block = slice(position * size, (position + 1) * size)
        big_g[block, block] = G
        big_c[block, block] = C
        big_g[block, -1] = vector_in
        big_g[-1, block] = vector_out
    return big_g, big_c


def loop_zeros(circuit, reference, models=None, values=None):
    system = mna.build(circuit, models, values=values)
    open_g, _, u, v = without_reference(system, reference)
    return pencil_roots(*bordered(open_g, system.C, [u], [v]))


def right_half_plane(poles, scale=None):
    """Poles with a positive real part, beyond what rounding gives a pole on the imaginary axis."""
    poles = np.asarray(poles, complex)
    if not len(poles):
        return poles
    floor = 1e-12 * (np.abs(poles).max() if scale is None else scale)
    return poles[poles.real > 1e-9 * np.abs(poles) + floor]


def damping(poles):
    """(pole, damping ratio) of every complex pole with positive imaginary part."""
    return [(pole, -pole.real / abs(pole)) for pole in poles if pole.imag > 1e-9 * abs(pole)]


def check_stable(poles, where=""):
    unstable = right_half_plane(poles)
    if len(unstable):
        listed = ", ".join(hertz(pole) for pole in unstable[:4])
        raise LoopError(f"{len(unstable)} closed-loop pole{'s' if len(unstable) > 1 else ''} in the right "
                        f"half-plane{where}: {listed}")
    return True


def hertz(pole):
    pole = complex(pole) / (2 * np.pi)
    if abs(pole.imag) > 1e-9 * abs(pole):
        return f"{pole.real:.4g} ± j{abs(pole.imag):.4g} Hz"
    return f"{pole.real:+.4g} Hz"


def check_damping(poles, minimum=0.4):
    check_stable(poles)
    low = [(pole, zeta) for pole, zeta in damping(poles) if zeta < minimum]
    if low:
        pole, zeta = min(low, key=lambda item: item[1])
        raise LoopError(f"closed-loop pair at {abs(pole) / (2 * np.pi):.4g} Hz has a damping ratio of {zeta:.3f}, "
                        f"below {minimum}")
    return True


def step(build, values, poles=closed_loop_poles):
    """Poles of build(value) for each value of a parameter, as a list of arrays."""
    return [poles(build(value)) for value in values]


def sweep(circuit, name, values, models=None):
    """Closed-loop poles at each value of the parameter name, in one batched solve."""
    _, G, C = mna.stepped(circuit, name, values, models)
    return roots_of_stack(G, C)


def dominant_pair(poles):
    ordered = sorted(np.asarray(poles, complex), key=abs)
    if len(ordered) < 2:
        raise LoopError("a dominant pair needs at least two poles")
    return ordered[0], ordered[1]


def butterworth_bandwidth(loop_dc, poles):
    """Achievable bandwidth (rad/s) of an n-th order Butterworth servo: ((1 - L_DC) prod |p|)^(1/n)."""
    poles = np.asarray(poles, complex)
    if loop_dc >= 0:
        raise LoopError("the DC loop gain must be negative")
    return float(((1.0 - loop_dc) * np.prod(np.abs(poles))) ** (1.0 / len(poles)))


def butterworth_second_pole(loop_dc, poles):
    """Second pole (rad/s, magnitude) that puts the dominant pair of a two-pole loop on the Butterworth circle.

    With L = L_DC/((1 + s/p1)(1 + s/p2)) the closed loop has w_n^2 = (1 - L_DC) p1 p2 and
    2 zeta w_n = p1 + p2; zeta = 1/sqrt(2) gives (p1 + p2)^2 = 2 (1 - L_DC) p1 p2.
    """
    first, _ = dominant_pair(poles)
    p1 = abs(first)
    k = 1.0 - loop_dc
    if k <= 2.0:
        raise LoopError("a loop gain this small can't give a Butterworth pair")
    # p2^2 - 2 (k - 1) p1 p2 + p1^2 = 0, the larger root
    return float(p1 * ((k - 1.0) + np.sqrt((k - 1.0) ** 2 - 1.0)))


def tick_label(value, _position=None):
    if value == 0:
        return "0"
    mantissa, exponent = f"{value:.0e}".split("e")
    return f"{mantissa}e{int(exponent)}"


def plot(trajectories, values, path, title, note, unit="Hz"):
    # the object interface without pyplot halves the import time of the command
    from matplotlib import colormaps
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    from matplotlib.ticker import FuncFormatter, SymmetricalLogLocator

    scale = 2 * np.pi if unit == "Hz" else 1.0
    figure = Figure(figsize=(4.5, 3.5))
    FigureCanvasAgg(figure)
    axis = figure.add_subplot()
    shades = np.concatenate([np.full(len(poles), share) for poles, share in zip(trajectories, np.linspace(0, 1, len(values)))])
    poles = np.concatenate([np.asarray(poles, complex) for poles in trajectories])
    axis.scatter(poles.real / scale, poles.imag / scale, c=colormaps["viridis"](shades), s=4, marker=".", linewidths=0)
    axis.set_xscale("symlog", linthresh=1.0)
    axis.set_yscale("symlog", linthresh=1.0)
    # plain tick labels, because the mathtext of the default ones takes most of the plot's time
    axis.xaxis.set_major_locator(SymmetricalLogLocator(base=100, linthresh=1.0))
    axis.xaxis.set_major_formatter(FuncFormatter(tick_label))
    axis.yaxis.set_major_formatter(FuncFormatter(tick_label))
    axis.set_xlabel(f"real part ({unit})", fontsize=8)
    axis.set_ylabel(f"imaginary part ({unit})", fontsize=8)
    axis.set_title(title, fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, linewidth=0.3)
    figure.text(0.99, 0.01, note, fontsize=5, ha="right", va="bottom", color="0.4")
    figure.subplots_adjust(left=0.19, right=0.97, bottom=0.15, top=0.92)
    figure.savefig(path, dpi=90, metadata={"Description": note})
