import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.settle import settle_time  # noqa: E402
from measure.table import read_wrdata  # noqa: E402

RUN = Path(os.environ["SIGNOFF_DIR"])
CASES = {"startup": 2e-6, "second_state": 0.0}  # record name, start of the count (t_ramp of the ramp case)


def case_settle(name, start):
    nodes = read_wrdata(RUN / f"{name}_nodes.txt", 6)
    branches = read_wrdata(RUN / f"{name}_branches.txt", 7)
    if len(nodes) != len(branches) or (nodes[:, 0] != branches[:, 0]).any():
        sys.exit(f"the node and branch records of {name} do not share one time base")
    return settle_time(nodes[:, 0], [branches[:, column] for column in range(1, 8)],
                       [nodes[:, column] for column in range(3, 7)], nodes[:, 2], start)


settles = {name: case_settle(name, start) for name, start in CASES.items()}
for name, settle in settles.items():
    print(f"{name.replace('_', ' ')} case settles in {settle * 1e6:.4f} us")
print(f"settle_us = {max(settles.values()) * 1e6:.4f}")
