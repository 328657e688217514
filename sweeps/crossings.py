"""Runs the shortest bench of each block and the whole-circuit calibration at the crossings of
sweeps/crossings.toml and writes sweeps/crossings.md, failures included."""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "sweeps/crossings.toml"
CORNERS = ["ss_cold_rc_low", "ff_hot_rc_high", "hot_crossing", "cold_crossing"]
BENCHES = ["conveyor", "stability", "comparator", "clock_delay", "power", "psrr", "startup", "calibration"]
ROW = re.compile(r"^row (\S+), (met|missed)\b[^:]*: (.+?) \(([^)]*)\)")
FIGURES = re.compile(r"^\w+=[^\s,]+(, \w+=[^\s,]+)*( and \d+ more)?$")


def judge(log, corner, bench):
    """Figures, row verdicts and whether the run failed, from what signoff sim printed for one bench."""
    printed = [line.split(": ", 1)[1] for line in log.splitlines() if line.startswith(f"{bench} {corner}: ")]
    figures = [text for text in printed if FIGURES.match(text)]
    rows = [ROW.match(line).groups() for line in log.splitlines() if ROW.match(line)]
    # signoff sim exits non-zero for a missed row too; that is counted from the rows. A time-out or a crash
    # prints its message where the figures go, so only name=value lists count as figures.
    failed = ("SIGNOFF ERROR" in log or "runs failed" in log or "Traceback" in log or "had not finished" in log
              or "not measured" in log or not figures or len(figures) < len(printed))
    return figures, rows, failed


def run(corner, bench, config=CONFIG, folder="crossings"):
    out = ROOT / "build" / folder / f"{corner}_{bench}"
    done = subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    log = done.stdout + done.stderr
    return (corner, bench, *judge(log, corner, bench), log)


def main():
    jobs = int(sys.argv[1]) if len(sys.argv) > 1 else 4
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda pair: run(*pair), [(c, b) for b in BENCHES for c in CORNERS]))

    lines = ["# Crossing runs", "",
             f"Written by sweeps/crossings.py (`make crossings`) from commit {commit}, schematic unless a layout",
             "key in signoff/lumquad.toml names the drawn cell. Mismatch rows are left out (--samples 0).", "",
             "| corner | bench | figures | rows |", "|---|---|---|---|"]
    misses = 0
    for corner, bench, figures, rows, failed, log in results:
        verdicts = "; ".join(f"{name} {verdict} ({value}, {limit})" for name, verdict, value, limit in rows)
        misses += failed + sum(verdict == "missed" for _, verdict, _, _ in rows)
        if failed:
            tail = [line for line in log.splitlines() if line.strip()][-1:] or ["no output"]
            verdicts = f"RUN FAILED: {tail[0]}" + (f"; {verdicts}" if verdicts else "")
        lines.append(f"| {corner} | {bench} | {' '.join(figures)} | {verdicts} |")
    lines += ["", f"Runs failed or rows missed: {misses}.", ""]
    (ROOT / "sweeps" / "crossings.md").write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
