import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BREAKS = {"sense": "SENSE", "fba": "FBA"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PostError(Exception):
    pass


def number(word, what):
    if not re.fullmatch(NUMBER, word):
        raise PostError(f"{what} is '{word}', not a number")
    value = float(word)
    if not math.isfinite(value):
        raise PostError(f"{what} is {word}, not a finite number")
    return value


def one(text, name, what):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S*)\s*$", text)
    if len(found) != 1:
        raise PostError(f"{what} printed {len(found)} lines '{name} = number', not one")
    return number(found[0], f"{name} of {what}")


def sections(log):
    """{break: the part of the bench's log after its 'loop broken at' line}."""
    parts = re.split(r"(?m)^loop broken at (\S+)\s*$", log)
    labels = parts[1::2]
    if sorted(labels) != sorted(BREAKS):
        raise PostError(f"the bench's log names the breaks {labels or 'none'}, not {' and '.join(BREAKS)} once each")
    return dict(zip(labels, parts[2::2]))


def probed(log):
    """{break: (pm_deg, ugf_hz)} of the bench."""
    found = sections(log)
    return {cut: (one(found[cut], "pm_deg", f"the break at {BREAKS[cut]}"),
                  one(found[cut], "ugf_hz", f"the break at {BREAKS[cut]}")) for cut in BREAKS}


def predicted(output):
    """{break: (pm_deg, ugf_hz)} from thumbrule predict."""
    figures = {}
    for cut, port in BREAKS.items():
        found = re.findall(rf"(?m)^{port}: pm_deg = (\S+), ugf_hz = (\S+)\s*$", output)
        if len(found) != 1:
            raise PostError(f"thumbrule predict printed {len(found)} lines of margins at {port}, not one")
        figures[cut] = (number(found[0][0], f"the predicted pm_deg at {port}"),
                        number(found[0][1], f"the predicted ugf_hz at {port}"))
    return figures


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}", "")
    if not value:
        raise PostError(f"SIGNOFF_{name} is not set")
    return value


def predict():
    # run the package of this tree, not the installed one, so that a fault planted in a copy of the project is seen
    environment = dict(os.environ, PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    command = [sys.executable, "-m", "thumbrule.cli", "predict", setting("CORNER"), "--iload", setting("ILOAD"),
               "--cload", setting("CLOAD"), "--vdd", setting("VDD")]
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    if done.returncode != 0:
        said = done.stderr.strip().splitlines()[-1:] or ["nothing on stderr"]
        raise PostError(f"thumbrule predict stopped with exit code {done.returncode}: {said[0]}")
    return predicted(done.stdout)


def main():
    try:
        log = Path(setting("DIR")) / "run.log"
        if not log.is_file():
            raise PostError(f"the bench wrote no {log}")
        probe = probed(log.read_text())
        tool = predict()
        for cut, port in BREAKS.items():
            if probe[cut][1] <= 0 or tool[cut][1] <= 0:
                raise PostError(f"a unity-gain frequency at {port} is not positive")
    except PostError as error:
        print(f"tian_post: {error}", file=sys.stderr)
        return 1

    for cut, port in BREAKS.items():
        (probe_pm, probe_ugf), (tool_pm, tool_ugf) = probe[cut], tool[cut]
        print(f"{port}: probe {probe_pm:.6g} deg at {probe_ugf:.6g} Hz, tool {tool_pm:.6g} deg at {tool_ugf:.6g} Hz")
        print(f"pm_error_deg = {abs(tool_pm - probe_pm):.6g}")
        print(f"ugf_ratio = {tool_ugf / probe_ugf:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
