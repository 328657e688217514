import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure.lock import code_at, edges, lock  # noqa: E402
from measure.table import MeasureError, read_wrdata  # noqa: E402

# SCHEDULE OF rtl/lumquad_cal.sv
# Cycles count rising clock edges after reset release. The code is read a quarter period after each
# edge, so a cycle shows what that edge wrote.
FIRST_TRIAL = 4  # the fourth edge after release loads the first trial code
BIT_CYCLES = 3
BITS = 7
PASS = BIT_CYCLES * BITS
SUPPLY = re.compile(r"^\.param\s+vdig\s*=\s*([0-9.eE+-]+)\s*$", re.MULTILINE | re.IGNORECASE)

parser = argparse.ArgumentParser(description="DAC code during the start-up search at tt")
parser.add_argument("--run", required=True, type=Path, help="sign-off run folder of lumquad")
parser.add_argument("--label", required=True, help="name of the run, printed in the figure")
parser.add_argument("--corner", default="tt")
parser.add_argument("--output", type=Path, default=Path(__file__).with_name("code_trace.png"))
args = parser.parse_args()

folder = args.run / "spec" / "calibration" / args.corner
header = folder / "header.spice"
if not header.is_file():
    sys.exit(f"code_trace: no {header}, which gives the logic supply")
supply = SUPPLY.findall(header.read_text())
if len(supply) != 1:
    sys.exit(f"code_trace: {header} has {len(supply)} '.param vdig' lines, one is needed")
threshold = float(supply[0]) / 2

# CODE AT EACH CYCLE
try:
    trace = read_wrdata(folder / "search.txt", 10)
    time, clock, reset, locked = trace[:, 0], trace[:, 1], trace[:, 2], trace[:, 3]
    bits = [trace[:, 4 + bit] for bit in range(BITS)]
    lock_cycles, held = lock(time, clock, reset, locked, bits, 2 * threshold)
except MeasureError as error:
    sys.exit(f"code_trace: {error}")
release = edges(time, reset, threshold)[-1]
rising = edges(time, clock, threshold)
rising = rising[rising > release]
quarter = np.median(np.diff(rising)) / 4
rising = rising[rising + quarter < time[-1]]
cycles = np.arange(1, len(rising) + 1)
codes = code_at(time, bits, threshold, rising + quarter)

first_start = FIRST_TRIAL
second_start = first_start + PASS
combine = second_start + PASS + 1
if len(codes) < combine + 1 or codes[first_start - 1] != 64 or codes[second_start - 1] != 64:
    sys.exit(f"code_trace: the trace does not follow the schedule of two {PASS}-cycle passes from cycle {first_start}")
first = codes[second_start - 2]
second = codes[combine - 2]

# PLOT
figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
axes.axvspan(first_start, second_start, color="tab:blue", alpha=0.08)
axes.axvspan(second_start, combine - 1, color="tab:orange", alpha=0.10)
axes.step(cycles, codes, where="post", color="black", linewidth=1.2)
axes.axvline(lock_cycles, color="tab:green", linestyle="--", linewidth=1)

top = max(79, codes.max() + 15)
axes.text(first_start + 0.5, top, "pass 1\nrising edges", fontsize=8, va="top")
axes.text(second_start + 0.5, top, "pass 2\nfalling edges", fontsize=8, va="top")
axes.text(lock_cycles + 0.8, top, f"locked at\ncycle {lock_cycles}", fontsize=8, va="top", color="tab:green")
axes.annotate(f"{first}", (second_start - 0.5, first), xytext=(0, -12), textcoords="offset points", ha="center", fontsize=8)
axes.annotate(f"{second}", (combine - 1.5, second), xytext=(0, 5), textcoords="offset points", ha="center", fontsize=8)
axes.annotate(f"combined and held, {held}", (combine + 2, held), xytext=(0, -12), textcoords="offset points", fontsize=8)

axes.set_xlim(0, cycles[-1] + 1)
axes.set_ylim(0, max(82, codes.max() + 18))
axes.set_yticks(range(0, max(81, codes.max() + 18), 16))
axes.set_xlabel("clock cycles after reset release")
axes.set_ylabel("DAC code")
axes.set_title(f"Start-up search at {args.corner}", fontsize=10)
axes.grid(True, linewidth=0.3)
figure.text(0.99, 0.005, args.label, ha="right", va="bottom", fontsize=8)
figure.tight_layout(rect=(0, 0.03, 1, 1))
figure.savefig(args.output)
print(f"code_trace: wrote {args.output}")
