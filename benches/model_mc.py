import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.parameters import measure  # noqa: E402
from model.simulate import calibrate, response  # noqa: E402

RUN = Path(os.environ["SIGNOFF_DIR"])

# PARAMETERS OF THIS SAMPLE
# Each short bench draws its own devices from the sample's seed, so the model stands for a die built from
# those draws.
parameters, comparator_offset, decision_delay, notes = measure(RUN / "parameters")
for name, value in notes.items():
    print(f"{name} = {value:.6g}")

# SEARCH ON THE MODEL
search = calibrate(RUN / "model", parameters, comparator_offset, decision_delay)
f0, q = response(RUN / "model", parameters, search.code)
print(f"code = {search.code}")
print(f"q = {q:.4f}")
print(f"f0_khz = {f0 / 1e3:.4f}")
if not search.locked:
    sys.exit(f"the model's search did not lock (code {search.code} on the pins at the end)")
print(f"lock_cycles = {search.lock_cycles}")
