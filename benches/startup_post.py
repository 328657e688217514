import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.settle import settle_time  # noqa: E402
from measure.table import read_wrdata  # noqa: E402

RUN = Path(os.environ["SIGNOFF_DIR"])
RAMP_END = 2e-6  # t_ramp of the deck

nodes = read_wrdata(RUN / "startup_nodes.txt", 6)
branches = read_wrdata(RUN / "startup_branches.txt", 7)
if len(nodes) != len(branches) or (nodes[:, 0] != branches[:, 0]).any():
    sys.exit("the node and branch records do not share one time base")
time = nodes[:, 0]
settle = settle_time(time, [branches[:, column] for column in range(1, 8)], [nodes[:, column] for column in range(3, 7)],
                     nodes[:, 2], RAMP_END)
print(f"settle_us = {settle * 1e6:.4f}")
