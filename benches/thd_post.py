import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.table import read_wrdata  # noqa: E402
from measure.thd import thd_percent  # noqa: E402

table = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "thd_bp.txt", 1)
print(f"thd_pct = {thd_percent(table[:, 0], table[:, 1], 318e3, periods=8):.6g}")
