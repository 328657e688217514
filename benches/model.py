import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.parameters import calibrated  # noqa: E402

RUN = Path(os.environ["SIGNOFF_DIR"])

# SEARCH ON THE MODEL
notes, search, model_f0, model_q = calibrated(RUN)
for name, value in notes.items():
    print(f"{name} = {value:.6g}")
if not search.locked:
    sys.exit(f"the model's search did not lock (code {search.code} on the pins at the end)")
print(f"model_code = {search.code}")
print(f"model_lock_cycles = {search.lock_cycles}")
print(f"model_f0_khz = {model_f0 / 1e3:.4f}")
print(f"model_q = {model_q:.4f}")

# SEARCH ON THE TRANSISTORS
# The calibration bench itself, run in a folder of its own with this run's corner and cells.
transistors = RUN / "transistors"
transistors.mkdir(exist_ok=True)
done = subprocess.run([sys.executable, str(ROOT / "benches" / "calibration.py")], cwd=ROOT, capture_output=True,
                      text=True, env=os.environ | {"SIGNOFF_DIR": str(transistors)}, timeout=1800)
(transistors / "calibration.log").write_text(done.stdout + done.stderr)
if done.returncode:
    sys.exit(f"the transistors' calibration failed: {done.stderr.strip()[-400:]}")
found = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
if not {"f0_khz", "code", "q"} <= found.keys():
    sys.exit("the transistors' calibration printed no f0_khz, code or q")
circuit_f0 = float(found["f0_khz"]) * 1e3
print(f"circuit_code = {found['code']}")
print(f"circuit_f0_khz = {circuit_f0 / 1e3:.4f}")
print(f"circuit_q = {found['q']}")

# AGREEMENT
# The row bounds the size of the error, so its sign is printed apart.
error = 100 * (model_f0 - circuit_f0) / circuit_f0
print(f"f0_error_signed_pct = {error:.3f}")
print(f"f0_error_pct = {abs(error):.3f}")
