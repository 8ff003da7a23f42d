import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import ThumbruleError

KITS = {
    "ihp-sg13g2": {
        "sg13_hv_nmos": ("cornerMOShv.lib", +1),
        "sg13_hv_pmos": ("cornerMOShv.lib", -1),
        "sg13_lv_nmos": ("cornerMOSlv.lib", +1),
        "sg13_lv_pmos": ("cornerMOSlv.lib", -1),
    },
}

FIELDS = ("vgs", "id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cgb", "cjd", "cjs")
FREQUENCY = 1e6
PASSIVES = {"rhigh": "resistor", "rsil": "resistor", "rppd": "resistor", "cap_cmim": "capacitor"}
CASES = ("typ", "wcs", "bcs")
RESISTOR_FREQUENCY = 1e3


class SweepError(ThumbruleError):
    pass


@dataclass(frozen=True)
class Sweep:
    kit: str
    device: str
    process: str
    temp: float
    w_um: float
    l_um: float
    vds: float
    vgs: tuple
    fingers: int = 1
    vsb: float = 0.0

    @property
    def name(self):
        name = f"{self.device}_{self.process}_{self.temp:g}C_l{self.l_um:g}_vds{self.vds:g}"
        if self.vsb:
            name += f"_vsb{self.vsb:g}"
        return name if self.fingers == 1 else f"{name}_ng{self.fingers}"


def kit_root(kit):
    if kit not in KITS:
        raise SweepError(f"unknown kit {kit!r}: this tool knows {', '.join(sorted(KITS))}")
    if not os.environ.get("PDK_ROOT"):
        raise SweepError("PDK_ROOT is not set: it must name the folder that holds the process kits")
    root = Path(os.environ["PDK_ROOT"]) / kit
    if not (root / "libs.tech/ngspice/.spiceinit").exists():
        raise SweepError(f"kit {kit} is not installed under {root.parent} (set PDK_ROOT)")
    return root


def device_info(kit, device):
    kit_root(kit)
    if device not in KITS[kit]:
        raise SweepError(f"kit {kit} has no device {device!r}")
    return KITS[kit][device]


def deck(sweep):
    library, polarity = device_info(sweep.kit, sweep.device)
    if not isinstance(sweep.fingers, int) or sweep.fingers < 1:
        raise SweepError(f"{sweep.name}: the finger count must be a whole number of at least 1")
    if not sweep.vsb >= 0:
        raise SweepError(f"{sweep.name}: the source-bulk voltage must be at least 0 V")
    omega = 2 * np.pi * FREQUENCY
    instance = f"@n.xm.n{sweep.device}"
    lines = [
        f"{sweep.name}: vds {sweep.vds:g} V, vsb {sweep.vsb:g} V, w {sweep.w_um:g} um",
        f".lib {library} mos_{sweep.process}",
        f".temp {sweep.temp:g}",
        f"Vd d 0 dc {polarity * sweep.vds:g} ac 0",
        "Vg g 0 dc 0 ac 0",
        "Vs s 0 dc 0 ac 0",
        f"Vb b 0 dc {-polarity * sweep.vsb or 0.0:g} ac 0",
        f"XM d g s b {sweep.device} w={sweep.w_um:g}u l={sweep.l_um:g}u ng={sweep.fingers}",
        ".control",
        "set noaskquit",
        "set num_threads=1",
    ]

    # each point: operating point, then one ac run per driven terminal
    for index, vgs in enumerate(sweep.vgs):
        lines += [
            f"alter vg dc = {polarity * vgs:.6g}",
            "op",
            "let id = abs(i(vd))",
            f"let cjd = {instance}[cjd]",
            f"let cjs = {instance}[cjs]",
            f"echo point {index} vgs {vgs:.6g} id $&id",
            f"echo point {index} cjd $&cjd cjs $&cjs",
        ]
        for source, names in (("vg", ("gm", "cgg")), ("vd", ("gds", "cgd")), ("vb", ("gmb", "cgb")), ("vs", (None, "cgs"))):
            lines += [f"alter @{source}[acmag] = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
            conductance, capacitance = names
            sign = "" if source == "vg" else "-"
            if conductance:
                lines.append(f"let {conductance} = abs(real(i(vd)))")
            lines.append(f"let {capacitance} = {sign}imag(-i(vg))/{omega:.10g}")
            shown = " ".join(f"{name} $&{name}" for name in names if name)
            lines += [f"echo point {index} {shown}", f"alter @{source}[acmag] = 0"]
        lines.append("destroy all")

    lines += ["echo sweep finished", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text, sweep):
    rows = {}
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words[:2] == ["sweep", "finished"]:
            finished = True
            continue
        if not words or words[0] != "point":
            continue
        if len(words) < 4 or len(words) % 2:
            raise SweepError(f"{sweep.name}: line {number} is garbled: {line!r}")
        try:
            index = int(words[1])
            values = {key: float(value) for key, value in zip(words[2::2], words[3::2])}
        except ValueError:
            raise SweepError(f"{sweep.name}: line {number} is garbled: {line!r}")
        if not set(values) <= set(FIELDS):
            raise SweepError(f"{sweep.name}: line {number} has unknown fields: {line!r}")
        rows.setdefault(index, {}).update(values)

    if not finished:
        raise SweepError(f"{sweep.name}: the sweep did not finish (output truncated)")
    if sorted(rows) != list(range(len(sweep.vgs))):
        raise SweepError(f"{sweep.name}: expected {len(sweep.vgs)} points, found {len(rows)}")
    table = np.empty((len(rows), len(FIELDS)))
    for index, row in rows.items():
        missing = [field for field in FIELDS if field not in row]
        if missing:
            raise SweepError(f"{sweep.name}: point {index} lacks {', '.join(missing)}")
        if not all(np.isfinite(row[field]) for field in FIELDS):
            raise SweepError(f"{sweep.name}: point {index} has a value that is not finite")
        table[index] = [row[field] for field in FIELDS]
    return {field: table[:, column] for column, field in enumerate(FIELDS)}


@dataclass(frozen=True)
class Passive:
    kit: str
    res: str
    cap: str
    temp: float
    geometry: tuple

    @property
    def name(self):
        return f"passive_res_{self.res}_cap_{self.cap}_{self.temp:g}C"


def passive_deck(passive):
    kit_root(passive.kit)
    for case in (passive.res, passive.cap):
        if case not in CASES:
            raise SweepError(f"unknown passive case {case!r}: the kit has {', '.join(CASES)}")
    lines = [
        f"{passive.name}",
        f".lib cornerRES.lib res_{passive.res}",
        f".lib cornerCAP.lib cap_{passive.cap}",
        f".temp {passive.temp:g}",
    ]
    for kind, w_um, l_um in passive.geometry:
        bulk = " 0" if PASSIVES[kind] == "resistor" else ""
        lines += [f"V{kind} {kind} 0 dc 0 ac 1", f"X{kind} {kind} 0{bulk} {kind} w={w_um:g}u l={l_um:g}u"]
    lines += [".control", "set noaskquit", "set num_threads=1"]

    # resistors from the small-signal current at zero bias, capacitors from the reactive current
    for kind, frequency in (("resistor", RESISTOR_FREQUENCY), ("capacitor", FREQUENCY)):
        chosen = [name for name, _, _ in passive.geometry if PASSIVES[name] == kind]
        if not chosen:
            continue
        lines.append(f"ac lin 1 {frequency:g} {frequency:g}")
        for name in chosen:
            if kind == "resistor":
                lines.append(f"let value = 1/abs(real(i(v{name})))")
            else:
                lines.append(f"let value = abs(imag(i(v{name})))/{2 * np.pi * frequency:.10g}")
            lines.append(f"echo passive {name} $&value")
    lines += ["echo passive finished", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_passive(text, passive):
    values = {}
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "passive":
            continue
        if words[1:] == ["finished"]:
            finished = True
            continue
        if len(words) != 3 or words[1] not in PASSIVES:
            raise SweepError(f"{passive.name}: line {number} is garbled: {line!r}")
        try:
            value = float(words[2])
        except ValueError:
            raise SweepError(f"{passive.name}: line {number} is garbled: {line!r}")
        if not np.isfinite(value) or value <= 0:
            raise SweepError(f"{passive.name}: {words[1]} = {words[2]} is not a positive value")
        values[words[1]] = value
    if not finished:
        raise SweepError(f"{passive.name}: the run did not finish (output truncated)")
    missing = [kind for kind, _, _ in passive.geometry if kind not in values]
    if missing:
        raise SweepError(f"{passive.name}: no value for {', '.join(missing)}")
    return values


def run_deck(kit, name, text, folder):
    root = kit_root(kit)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(root / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, PDK=kit, PDK_ROOT=str(root.parent), OMP_NUM_THREADS="1", OMP_WAIT_POLICY="passive")
    with open(folder / "deck.out", "w") as output:
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                    stdout=output, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise SweepError(f"{name}: ngspice is not installed or not on PATH")
    text = (folder / "deck.out").read_text(errors="replace")
    if result.returncode != 0:
        raise SweepError(f"{name}: ngspice exited with {result.returncode}, see {folder}/deck.out")
    return text


def run(item, folder):
    if isinstance(item, Passive):
        return parse_passive(run_deck(item.kit, item.name, passive_deck(item), folder), item)
    return parse(run_deck(item.kit, item.name, deck(item), folder), item)


def run_all(items, folder, jobs):
    folder = Path(folder)
    names = [item.name for item in items]
    if len(set(names)) != len(names):
        raise SweepError("two runs share a run folder")
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(run, item, folder / item.name) for item in items]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise
