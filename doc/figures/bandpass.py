import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

from measure.table import MeasureError, read_wrdata  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
TONE_KHZ = 318
CODE = re.compile(r"^code = (\d+)\s*$", re.MULTILINE)


def locked_code(folder):
    log = folder / "command.log"
    if not log.is_file():
        sys.exit(f"bandpass: no {log}")
    found = CODE.findall(log.read_text())
    if len(found) != 1:
        sys.exit(f"bandpass: {log} has {len(found)} lines 'code = N', one is needed")
    return int(found[0])


parser = argparse.ArgumentParser(description="Band-pass response at the calibrated code of each corner")
parser.add_argument("--run", required=True, type=Path, help="sign-off run folder of lumquad")
parser.add_argument("--label", required=True, help="name of the run, printed in the figure")
parser.add_argument("--output", type=Path, default=Path(__file__).with_name("bandpass.png"))
args = parser.parse_args()

# RESPONSES
curves = {}
for corner in CORNERS:
    folder = args.run / "spec" / "calibration" / corner
    code = locked_code(folder)
    try:
        table = read_wrdata(folder / f"ac{code}.txt", 2)
    except MeasureError as error:
        sys.exit(f"bandpass: {error}")
    curves[corner] = (code, table[:, 0], table[:, 1] + 1j * table[:, 2])

# PLOT
figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.0), dpi=100)
for corner, (code, frequency, response) in curves.items():
    label = f"{corner}, code {code}"
    magnitude.semilogx(frequency / 1e3, 20 * np.log10(np.abs(response)), label=label, linewidth=1.2)
    phase.semilogx(frequency / 1e3, np.degrees(np.angle(response)), label=label, linewidth=1.2)

for axes in (magnitude, phase):
    axes.axvline(TONE_KHZ, color="0.4", linestyle="--", linewidth=0.8)
    axes.grid(True, which="both", linewidth=0.3)
magnitude.text(TONE_KHZ * 1.05, -33, f"{TONE_KHZ} kHz", color="0.3", fontsize=8)
magnitude.set_ylabel("|bp / v3| (dB)")
magnitude.set_ylim(-35, 5)
magnitude.legend(fontsize=8, loc="lower left")
phase.set_ylabel("phase (deg)")
phase.set_yticks(range(-90, 91, 45))
phase.set_xlabel("frequency (kHz)")
phase.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
magnitude.set_title("Band-pass response at the calibrated code", fontsize=10)
figure.text(0.99, 0.005, args.label, ha="right", va="bottom", fontsize=8)
figure.tight_layout(rect=(0, 0.02, 1, 1))
figure.savefig(args.output)
print(f"bandpass: wrote {args.output}")
