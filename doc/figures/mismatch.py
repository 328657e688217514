import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
ROW = "f0_mismatch"
FOLDER = re.compile(r"^(\w+?)_sample_(\d+)$")
FIGURE = re.compile(r"^f0_khz = (\S+)\s*$", re.MULTILINE)


def fail(message):
    sys.exit(f"mismatch: {message}")


def limits_row(name):
    path = ROOT / "signoff" / "lumquad.limits.toml"
    rows = [row for row in tomllib.loads(path.read_text()).get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or not all(key in rows[0] for key in ("min", "max", "corners", "samples")):
        fail(f"{path} has no row {name} with min, max, corners and samples")
    return rows[0]


def read_f0(log):
    if not log.is_file():
        fail(f"no {log}")
    found = FIGURE.findall(log.read_text(errors="replace"))
    if len(found) != 1:
        fail(f"{log} has {len(found)} lines 'f0_khz = X', one is needed")
    try:
        value = float(found[0])
    except ValueError:
        fail(f"{log}: f0_khz is not a number: {found[0]!r}")
    if not math.isfinite(value) or value <= 0:
        fail(f"{log}: f0_khz = {found[0]} is not a frequency")
    return value


parser = argparse.ArgumentParser(description="Calibrated f0 of the model across mismatch samples")
parser.add_argument("--run", required=True, type=Path, help="sign-off run folder of lumquad")
parser.add_argument("--label", required=True, help="name of the run, printed in the figure")
parser.add_argument("--output", type=Path, default=Path(__file__).with_name("mismatch.png"))
args = parser.parse_args()

row = limits_row(ROW)
bench = args.run / "spec" / "model_mc"
if not bench.is_dir():
    fail(f"no {bench}: the run has no model_mc bench")

# SAMPLES
samples = {corner: {} for corner in row["corners"]}
for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
    match = FOLDER.match(folder.name)
    if not match:
        fail(f"{folder} is not named CORNER_sample_K")
    corner, number = match.group(1), int(match.group(2))
    if corner not in samples:
        fail(f"{folder}: corner {corner} is not one of {row['corners']}")
    samples[corner][number] = read_f0(folder / "command.log")
for corner, found in samples.items():
    if sorted(found) != list(range(1, row["samples"] + 1)):
        fail(f"{bench} holds samples {sorted(found)} at {corner}, where 1 to {row['samples']} are needed")

# PLOT
low, high = row["min"], row["max"]
figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
for position, (corner, found) in enumerate(samples.items()):
    numbers = sorted(found)
    values = [found[number] for number in numbers]
    spread = [position + 0.6 * (number - 0.5) / max(numbers) - 0.3 for number in numbers]
    axes.plot(spread, values, "o", markersize=3.5)
    outside = sum(not low <= value <= high for value in values)
    axes.text(position, low - 0.03 * (high - low), f"{len(values)} samples, {min(values):.1f} to {max(values):.1f} kHz\n"
              f"{outside} outside the limits", ha="center", va="top", fontsize=7)
for limit in (low, high):
    axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
axes.axhline((low + high) / 2, color="0.5", linewidth=0.6)
axes.text(2.45, high, f"{high:g} kHz", color="tab:red", fontsize=7, ha="right", va="bottom")
axes.text(2.45, low, f"{low:g} kHz", color="tab:red", fontsize=7, ha="right", va="top")

values = [value for found in samples.values() for value in found.values()]
margin = 0.25 * (high - low)
axes.set_ylim(min(low - margin, min(values) - 2), max(high + margin, max(values) + 2))
axes.set_xlim(-0.55, 2.55)
axes.set_xticks(range(len(samples)), list(samples))
axes.set_ylabel("calibrated f0 (kHz)")
axes.set_title("Calibrated f0 across mismatch samples (model)", fontsize=10)
axes.grid(True, axis="y", linewidth=0.3)
figure.text(0.99, 0.005, args.label, ha="right", va="bottom", fontsize=8)
figure.tight_layout(rect=(0, 0.03, 1, 1))
figure.savefig(args.output)
print(f"mismatch: wrote {args.output}")
