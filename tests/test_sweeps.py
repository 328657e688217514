import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sweeps"))

from crossings import judge  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crossings"


def test_met_run_keeps_its_figures_and_rows():
    figures, rows, failed = judge((CASES / "met.log").read_text(), "ss_cold_rc_low", "psrr")
    assert not failed
    assert figures == ["trim_code=9, psrr_db=38.12"]
    assert [(name, verdict) for name, verdict, _, _ in rows] == [("psrr", "met"), ("psrr_stretch", "missed")]
    assert rows[0][2] == "38.12 dB"


def test_time_out_is_a_failed_run():
    figures, rows, failed = judge((CASES / "timed_out.log").read_text(), "ss_cold_rc_low", "calibration")
    assert failed
    assert figures == []
    assert rows == []


def test_error_beside_figures_is_a_failed_run():
    figures, _, failed = judge((CASES / "half_printed.log").read_text(), "ff_hot_rc_high", "calibration")
    assert failed
    assert len(figures) == 1


def test_other_corner_or_empty_log_gives_no_figures():
    log = (CASES / "met.log").read_text()
    assert judge(log, "ff_hot_rc_high", "psrr")[2]
    assert judge(log, "ss_cold_rc_low", "noise")[2]
    assert judge("", "ss_cold_rc_low", "psrr")[2]
