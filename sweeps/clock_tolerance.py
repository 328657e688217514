"""Runs the whole-circuit calibration at the typical corner with the reference clock's duty and edges off
their nominal timing, and writes sweeps/clock_tolerance.md, failures included. With --resume it runs only
the cases whose run folder holds no figures yet, and with --report it runs nothing."""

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


FIGURES = ("lock_cycles", "code", "ideal_code", "code_error", "f0_khz", "q")


def folder(corner):
    return ROOT / "build" / "clock_tolerance" / f"{corner}_calibration"


def figures(corner):
    """The calibration's figures from the case's run folder, empty where the run left none."""
    log = folder(corner) / "spec" / "calibration" / corner / "command.log"
    found = {}
    for line in log.read_text().splitlines() if log.exists() else []:
        name, _, value = line.partition(" = ")
        if name in FIGURES:
            found[name] = value.strip()
    return found if all(name in found for name in FIGURES) else {}


def main():
    numbers = [int(argument) for argument in sys.argv[1:] if argument.isdigit()]
    jobs = numbers[0] if numbers else 4
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD"], cwd=ROOT).returncode
    stamp = ROOT / "build" / "clock_tolerance" / "commit.txt"
    timing = cases()
    if "--report" in sys.argv:
        todo = []
    elif "--resume" in sys.argv:
        todo = [case for case in timing if not figures(case[0])]
    else:
        todo = timing
    if todo:
        stamp.parent.mkdir(parents=True, exist_ok=True)
        here = commit + (" with uncommitted changes" if dirty else "")
        if not stamp.exists() or "--resume" not in sys.argv:
            stamp.write_text(here)
        elif not stamp.read_text().startswith(here):
            # A resume names both trees, so that a record never passes off old runs as the current commit's.
            stamp.write_text(f"{stamp.read_text().strip()}; the cases left were resumed from {here}")
    with ThreadPoolExecutor(jobs) as pool:
        logs = dict(zip([case[0] for case in todo],
                        pool.map(lambda case: run(case[0], "calibration", CONFIG, "clock_tolerance")[-1], todo)))

    lines = ["# Clock tolerance", "",
             f"Written by sweeps/clock_tolerance.py (`make clock_tolerance`) from commit {stamp.read_text().strip()}."
             " The whole-circuit calibration at tt,",
             "with the layout keys of signoff/lumquad.toml, and the reference clock's duty (high time over the period)",
             "or both of its edges moved. A negative shift is an early clock.", "",
             "| case | duty % | shift ns | code | ideal | code error | f0 kHz | Q | cycles | verdict |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    misses = 0
    for corner, duty, shift in timing:
        found = figures(corner)
        cells = [found.get(name, "none") for name in ("code", "ideal_code", "code_error", "f0_khz", "q", "lock_cycles")]
        if not found:
            tail = [line for line in logs.get(corner, "").splitlines() if line.strip()][-1:] or ["no figures in its run folder"]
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
