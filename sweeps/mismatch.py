"""Runs the whole-circuit calibration and the offset benches on the first mismatch samples at tt, both
crossings and the two ends of Q's spread, and writes sweeps/mismatch.md, failures included. With --report
it reads the runs already in build/mismatch instead."""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "sweeps/mismatch.toml"
CORNERS = ["tt", "hot_crossing", "cold_crossing", "ss_cold_rc_low", "ff_hot_rc_high"]
Q_LOW, Q_HIGH = 0.7, 1.4
FIGURE = re.compile(r"^(\w+) = (\S+)")


def figures(folder):
    """Figures printed by each sample's run, by sample number."""
    found = {}
    for log in [*folder.glob("*_sample_*/run.log"), *folder.glob("*_sample_*/command.log")]:
        sample = int(log.parent.name.rsplit("_", 1)[1])
        found[sample] = dict(FIGURE.match(line).groups() for line in log.read_text().splitlines() if FIGURE.match(line))
    return found


def commit_of(folder):
    """The commit that the runs in folder were made from. A new run stamps it, so that --report names it."""
    stamp = folder / "commit.txt"
    if "--report" not in sys.argv:
        stamp.parent.mkdir(parents=True, exist_ok=True)
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        stamp.write_text(head.stdout.strip() + (" with uncommitted changes" if subprocess.run(
            ["git", "diff", "--quiet", "HEAD"], cwd=ROOT).returncode else ""))
    return stamp.read_text().strip()


def simulate(corner, bench, samples, jobs):
    out = ROOT / "build" / "mismatch" / f"{corner}_{bench}"
    if "--report" in sys.argv:
        return figures(out / "spec" / bench)
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples),
                           "-j", str(jobs), "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr, flush=True)
    return figures(out / "spec" / bench)


def main():
    numbers = [int(argument) for argument in sys.argv[1:] if argument.isdigit()]
    samples = numbers[0] if numbers else 8
    jobs = numbers[1] if len(numbers) > 1 else 2
    commit = commit_of(ROOT / "build" / "mismatch")
    lines = ["# Calibration on mismatch samples", "",
             f"Written by `python3 sweeps/mismatch.py {' '.join(sys.argv[1:])}` (`make mismatch` runs 8 samples) from",
             f"the runs of commit {commit}: samples 1 to {samples} at each corner, with the offsets of the same samples.",
             "The comparator sees bp - bpn less its own offset, so a pass is pushed by bpxn - vos_cmp.", "",
             "| corner | sample | bpxn mV | vos_cmp mV | push mV | code | ideal | f0 kHz | Q | cycles | verdict |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    def corner_runs(corner):
        return [simulate(corner, bench, samples, jobs) for bench in ("offsets", "comparator", "calibration")]

    with ThreadPoolExecutor(len(CORNERS)) as pool:
        runs = dict(zip(CORNERS, pool.map(corner_runs, CORNERS)))
    misses = 0
    for corner in CORNERS:
        offsets, comparator, calibration = runs[corner]
        for sample in range(1, samples + 1):
            bpxn = float(offsets.get(sample, {}).get("bpxn_mv", "nan"))
            vos = float(comparator.get(sample, {}).get("vos_mv", "nan"))
            result = calibration.get(sample, {})
            cells = [result.get(key, "none") for key in ("code", "ideal_code", "f0_khz", "q", "lock_cycles")]
            locked = result.get("code_error") not in (None, "none") and float(result["code_error"]) <= 1 \
                and float(result.get("lock_cycles", 999)) <= 60
            q_inside = result.get("q") not in (None, "none") and Q_LOW <= float(result["q"]) <= Q_HIGH
            verdict = "locked within 1 code, Q inside its row" if locked and q_inside else \
                "MISSED: " + ", ".join(miss for miss, bad in (("code", not locked), ("Q", not q_inside)) if bad)
            misses += not (locked and q_inside)
            lines.append(f"| {corner} | {sample} | {bpxn:.2f} | {vos:.2f} | {bpxn - vos:.2f} | "
                         + " | ".join(cells) + f" | {verdict} |")
    lines += ["", f"Samples missed: {misses}.", ""]
    (ROOT / "sweeps" / "mismatch.md").write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
