"""Runs the whole-circuit calibration at the typical corner with the reference clock's duty and edges off
their nominal timing, and writes sweeps/clock_tolerance.md, failures included."""

import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sweeps"))

from crossings import run  # noqa: E402

CONFIG = "sweeps/clock_tolerance.toml"


def cases():
    """(corner, duty, shift in ns) for the nominal clock and every corner of the sweep's configuration."""
    corners = tomllib.loads((ROOT / CONFIG).read_text())["corner"]
    return [("tt", 0.5, 0.0)] + [(corner["name"], corner["params"]["clock_duty"], corner["params"]["clock_shift_ns"])
                                 for corner in corners]


def values(figures):
    found = {}
    for text in figures:
        for pair in text.split(", "):
            name, _, value = pair.partition("=")
            found[name] = value
    return found


def main():
    jobs = int(sys.argv[1]) if len(sys.argv) > 1 else 4
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD"], cwd=ROOT).returncode
    timing = cases()
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda case: run(case[0], "calibration", CONFIG, "clock_tolerance"), timing))

    lines = ["# Clock tolerance", "",
             f"Written by sweeps/clock_tolerance.py (`make clock_tolerance`) from commit {commit}"
             + (" with uncommitted changes" if dirty else "") + ". The whole-circuit calibration at tt,",
             "with the layout keys of signoff/lumquad.toml, and the reference clock's duty (high time over the period)",
             "or both of its edges moved. A negative shift is an early clock.", "",
             "| case | duty % | shift ns | code | ideal | code error | f0 kHz | Q | cycles | verdict |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    misses = 0
    for (corner, duty, shift), (_, _, figures, _, failed, log) in zip(timing, results):
        found = values(figures)
        cells = [found.get(name, "none") for name in ("code", "ideal_code", "code_error", "f0_khz", "q", "lock_cycles")]
        if failed:
            tail = [line for line in log.splitlines() if line.strip()][-1:] or ["no output"]
            verdict = f"RUN FAILED: {tail[0]}"
        elif int(found["code_error"]) <= 1 and int(found["lock_cycles"]) <= 60:
            verdict = "within one code"
        else:
            verdict = "MISSED"
        misses += verdict != "within one code"
        lines.append(f"| {corner} | {100 * duty:g} | {shift:+g} | " + " | ".join(cells) + f" | {verdict} |")
    lines += ["", f"Cases outside one code or failed: {misses}.", ""]
    (ROOT / "sweeps" / "clock_tolerance.md").write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
