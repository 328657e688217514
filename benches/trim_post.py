import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.bandpass import f0_q  # noqa: E402
from measure.table import read_wrdata  # noqa: E402

table = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "trim_bp.txt", 2)
f0, _, _ = f0_q(table[:, 0], table[:, 1] + 1j * table[:, 2])
print(f"f0_khz = {f0 / 1e3:.6g}")
