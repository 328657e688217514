import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.parameters import calibrated  # noqa: E402

# Each short bench draws its own devices from the sample's seed, so the model stands for a die built from
# those draws.
notes, search, f0, q = calibrated(Path(os.environ["SIGNOFF_DIR"]))
for name, value in notes.items():
    print(f"{name} = {value:.6g}")
print(f"code = {search.code}")
print(f"q = {q:.4f}")
print(f"f0_khz = {f0 / 1e3:.4f}")
if not search.locked:
    sys.exit(f"the model's search did not lock (code {search.code} on the pins at the end)")
print(f"lock_cycles = {search.lock_cycles}")
