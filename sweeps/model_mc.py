"""Runs the model's calibration on mismatch samples at both crossings and writes sweeps/model_mc.md,
failures included. With --report it reads the runs already in build/model_mc instead."""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sweeps"))

from mismatch import commit_of, figures  # noqa: E402

CONFIG = "sweeps/crossings.toml"
CORNERS = ["hot_crossing", "cold_crossing"]
LOW, HIGH = 302.1, 333.9


def simulate(corner, samples, jobs):
    out = ROOT / "build" / "model_mc" / corner
    if "--report" not in sys.argv:
        done = subprocess.run(["signoff", "sim", CONFIG, "model_mc", "--corner", corner, "--samples", str(samples),
                               "-j", str(jobs), "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
        print(done.stdout + done.stderr, flush=True)
    return figures(out / "spec" / "model_mc")


def main():
    numbers = [int(argument) for argument in sys.argv[1:] if argument.isdigit()]
    samples = numbers[0] if numbers else 30
    jobs = numbers[1] if len(numbers) > 1 else 3
    commit = commit_of(ROOT / "build" / "model_mc")
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        runs = dict(zip(CORNERS, pool.map(lambda corner: simulate(corner, samples, jobs), CORNERS)))

    lines = ["# Model calibration on mismatch samples at the crossings", "",
             f"Written by sweeps/model_mc.py (`make model_mc`) from commit {commit}: the model_mc bench on samples",
             f"1 to {samples} at each crossing. Each sample takes the model's parameters from the short transistor",
             f"benches of that sample and must lock with f0 within {LOW} to {HIGH} kHz.", "",
             "| corner | sample | vos mV | comparator mV | code | f0 kHz | Q | cycles | verdict |",
             "|---|---|---|---|---|---|---|---|---|"]
    misses = 0
    for corner in CORNERS:
        for sample in range(1, samples + 1):
            result = runs[corner].get(sample, {})
            cells = [result.get(key, "none") for key in ("vos_mv", "comparator_offset_mv", "code", "f0_khz", "q",
                                                         "lock_cycles")]
            try:
                good = LOW <= float(result["f0_khz"]) <= HIGH and float(result["lock_cycles"]) <= 60
            except (KeyError, ValueError):
                good = False
            misses += not good
            lines.append(f"| {corner} | {sample} | " + " | ".join(cells) + f" | {'met' if good else 'MISSED'} |")
    lines += ["", f"Samples missed: {misses} of {samples * len(CORNERS)}.", ""]
    (ROOT / "sweeps" / "model_mc.md").write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
