import numpy as np

from . import locus, mna

STEP = 1e-4


def match(reference, candidates):
    remaining = list(candidates)
    matched = []
    for pole in reference:
        if not remaining:
            matched.append(np.nan)
            continue
        index = int(np.argmin([abs(candidate - pole) for candidate in remaining]))
        matched.append(remaining.pop(index))
    return np.array(matched)


def roots_of(circuit, kind, reference):
    if kind == "closed":
        return locus.closed_loop_poles(circuit)
    if kind == "poles":
        return locus.loop_poles(circuit, reference)
    if kind == "zeros":
        return locus.loop_zeros(circuit, reference)
    raise ValueError(f"unknown kind {kind}")


def sensitivities(circuit, kind="closed", reference=None, models=None, values=None):
    """Normalised sensitivity (x/|p|) d|p|/dx of every root to every element value x."""
    flat = mna.resolved(circuit, models, values)
    base = roots_of(flat, kind, reference)
    table = {}
    for element in flat.elements:
        if mna.kind_of(element) not in mna.VALUED or not element.value:
            continue
        if element.name == reference and kind != "closed":
            continue
        nudged = flat.copy()
        nudged.element(element.name).value = element.value * (1 + STEP)
        moved = match(base, roots_of(nudged, kind, reference))
        table[element.name] = (np.abs(moved) - np.abs(base)) / np.abs(base) / STEP
    return base, table


def explain(circuit, kind="closed", reference=None, models=None, values=None, top=3):
    base, table = sensitivities(circuit, kind, reference, models, values)
    rows = []
    for index, root in enumerate(base):
        if root.imag < -1e-9 * abs(root):
            continue
        ranked = sorted(((name, float(np.nan_to_num(series[index]))) for name, series in table.items()),
                        key=lambda item: -abs(item[1]))
        zeta = -root.real / abs(root) if abs(root) > 0 else 1.0
        rows.append({"root": root, "hz": abs(root) / (2 * np.pi), "zeta": zeta,
                     "elements": [item for item in ranked[:top] if abs(item[1]) > 0.01]})
    return rows


def table(rows, title):
    lines = [title, "", "| root | f (Hz) | damping | set by (normalised sensitivity of the magnitude) |", "|---|---|---|---|"]
    for row in rows:
        root = row["root"]
        text = f"{root.real / (2 * np.pi):.4g}" + (f" ± j{abs(root.imag) / (2 * np.pi):.4g}" if abs(root.imag) > 1e-9 * abs(root) else "")
        names = ", ".join(f"{name} {value:+.2f}" for name, value in row["elements"]) or "none above 0.01"
        lines.append(f"| {text} | {row['hz']:.4g} | {row['zeta']:.3f} | {names} |")
    return "\n".join(lines) + "\n"
