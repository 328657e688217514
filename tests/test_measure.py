import math

import numpy as np
import pytest

from measure.bandpass import f0_q, fit_biquad
from measure.lock import NotLocked, lock
from measure.table import MeasureError, read_wrdata
from measure.thd import thd_percent


def biquad(frequency, f0, q, gain=1.0):
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * f0
    return gain * (w0 / q) * s / (s ** 2 + (w0 / q) * s + w0 ** 2)


SWEEP = np.logspace(4, 7, 601)


# BAND-PASS

@pytest.mark.parametrize("f0, q", [(318e3, 1.0), (300e3, 0.7), (340e3, 1.4), (159e3, 2.0)])
def test_f0_q_of_known_biquads(f0, q):
    found_f0, found_q, gain = f0_q(SWEEP, biquad(SWEEP, f0, q, 0.9))
    assert found_f0 == pytest.approx(f0, rel=2e-3)
    assert found_q == pytest.approx(q, rel=5e-3)
    assert gain == pytest.approx(0.9, rel=1e-3)


def test_fit_agrees_with_peak():
    f0, q, gain = fit_biquad(SWEEP, biquad(SWEEP, 312e3, 0.85, 1.1))
    assert (f0, q, gain) == pytest.approx((312e3, 0.85, 1.1), rel=1e-4)


def test_inverted_response_keeps_f0():
    assert f0_q(SWEEP, -biquad(SWEEP, 318e3, 1.0))[0] == pytest.approx(318e3, rel=2e-3)


def test_peak_at_sweep_end_fails():
    with pytest.raises(MeasureError):
        f0_q(SWEEP, biquad(SWEEP, 20e6, 1.0))


def test_low_pass_has_no_band_edge_below():
    s = 2j * np.pi * SWEEP
    w0 = 2 * np.pi * 318e3
    with pytest.raises(MeasureError):
        f0_q(SWEEP, w0 ** 2 / (s ** 2 + w0 * s / 0.9 + w0 ** 2))


def test_garbled_sweep_fails():
    response = biquad(SWEEP, 318e3, 1.0)
    response[100] = np.nan
    with pytest.raises(MeasureError):
        f0_q(SWEEP, response)
    with pytest.raises(MeasureError):
        f0_q(SWEEP[::-1], biquad(SWEEP, 318e3, 1.0)[::-1])


# WRDATA TABLES

def test_read_wrdata(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 1.0 2.0 1.0 3.0\n 2.0 4.0 2.0 5.0\n")
    assert read_wrdata(path, 2).tolist() == [[1, 2, 3], [2, 4, 5]]


@pytest.mark.parametrize("text", ["", "1 2 1 3\n", "1 2 1 3\n2 x 2 5\n", "1 2 1 3\n2 4 2\n", "1 2 1 3\n2 4 9 5\n",
                                  "1 2 1 3\n2 nan 2 5\n"])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, 2)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", 2)


# THD

def tone(distortion, periods=8, phase=0.3, points=4000):
    time = np.sort(np.random.default_rng(1).uniform(0, periods / 318e3, points))
    angle = 2 * np.pi * 318e3 * time + phase
    return time, 0.9 + 0.01 * np.sin(angle) + distortion[0] * 0.01 * np.sin(2 * angle) + distortion[1] * 0.01 * np.sin(3 * angle)


@pytest.mark.parametrize("second, third", [(0.0, 0.0), (0.01, 0.0), (0.0, 0.02), (0.003, 0.004)])
def test_thd_of_known_tones(second, third):
    time, value = tone((second, third))
    expected = 100 * math.hypot(second, third)
    assert thd_percent(time, value, 318e3, periods=6) == pytest.approx(expected, abs=0.01)


def test_thd_at_wrong_frequency_is_not_small():
    time, value = tone((0.0, 0.0))
    assert thd_percent(time, value, 159e3, periods=3) > 50


def test_thd_needs_whole_periods():
    time, value = tone((0.0, 0.0), periods=2)
    with pytest.raises(MeasureError):
        thd_percent(time, value, 318e3, periods=5)


def test_thd_garbled_fails():
    time, value = tone((0.0, 0.0))
    value[10] = np.inf
    with pytest.raises(MeasureError):
        thd_percent(time, value, 318e3)


# LOCK

def logic_trace(lock_edge, code, moved_at=None, cycles=60, release=5, period=1.0):
    """Square clock of the given period; rst_n rises at release; locked rises just after rising edge lock_edge."""
    time = np.arange(0, (cycles + release + 1) * period, period / 50)
    clock = ((time % period) < period / 2).astype(float) * 1.8
    reset = (time > release - period / 4).astype(float) * 1.8
    edge_time = release + lock_edge * period  # edge k after release is at release + k*period
    locked = (time > edge_time - period + 0.01).astype(float) * 1.8
    values = np.full(time.shape, code)
    values[time < edge_time - period + 0.01] = 64
    if moved_at is not None:
        values[time > release + moved_at * period + 0.01] = code + 1
    bits = [((values >> weight) & 1) * 1.8 for weight in range(7)]
    return time, clock, reset, locked, bits


@pytest.mark.parametrize("edge, code", [(47, 29), (12, 100), (3, 0)])
def test_lock_of_known_trace(edge, code):
    time, clock, reset, locked, bits = logic_trace(edge, code)
    assert lock(time, clock, reset, locked, bits, 1.8) == (edge, code)


def test_lock_bits_in_order():
    time, clock, reset, locked, bits = logic_trace(20, 0b0000011)
    assert lock(time, clock, reset, locked, bits, 1.8)[1] == 3
    assert lock(time, clock, reset, locked, bits[::-1], 1.8)[1] == 0b1100000


def test_code_moving_after_lock_fails():
    time, clock, reset, locked, bits = logic_trace(20, 40, moved_at=40)
    with pytest.raises(MeasureError):
        lock(time, clock, reset, locked, bits, 1.8)


def test_never_locked_fails_with_final_code():
    time, clock, reset, locked, bits = logic_trace(20, 40)
    with pytest.raises(NotLocked) as raised:
        lock(time, clock, reset, np.zeros_like(locked), bits, 1.8)
    assert raised.value.code == 40


def test_lock_without_hold_fails():
    time, clock, reset, locked, bits = logic_trace(59, 40)
    with pytest.raises(MeasureError):
        lock(time, clock, reset, locked, bits, 1.8)


def test_lock_trace_garbled_fails():
    time, clock, reset, locked, bits = logic_trace(20, 40)
    with pytest.raises(MeasureError):
        lock(time, clock, reset, locked, bits[:6], 1.8)
    with pytest.raises(MeasureError):
        lock(time[::-1], clock, reset, locked, bits, 1.8)


# SETTLING

from measure.settle import settle_time  # noqa: E402


def settling_record(branch_time=3e-6, node_time=5e-6, latched=False):
    time = np.linspace(0, 40e-6, 4001)
    branch = 5e-6 * (1 - np.exp(-np.maximum(time - 1e-6, 0) / (branch_time / 3)))
    reference = np.full(time.shape, 0.9)
    node = 0.9 - 0.5 * np.exp(-np.maximum(time - 1e-6, 0) / (node_time / 4))
    if latched:
        node = np.full(time.shape, 0.05)
    return time, branch, node, reference


def test_settle_of_known_record():
    time, branch, node, reference = settling_record(branch_time=3e-6, node_time=8e-6)
    found = settle_time(time, [branch], [node], reference, 1e-6)
    # node: 0.5 exp(-t/2us) < 50 mV after 2us * ln 10 = 4.61 us; branch: 5 % after 1us * ln 20 = 3.0 us
    assert found == pytest.approx(4.605e-6, abs=0.02e-6)


def test_settle_takes_the_slower_in_both_orders():
    time, fast, node, reference = settling_record(branch_time=3e-6, node_time=1e-6)
    _, slow, _, _ = settling_record(branch_time=12e-6)
    assert settle_time(time, [fast, slow], [node], reference, 1e-6) == settle_time(time, [slow, fast], [node], reference, 1e-6)
    assert settle_time(time, [fast, slow], [node], reference, 1e-6) == pytest.approx(12e-6, abs=0.02e-6)


def test_latched_state_fails():
    time, branch, node, reference = settling_record(latched=True)
    with pytest.raises(MeasureError):
        settle_time(time, [branch], [node], reference, 1e-6)


def test_settle_garbled_fails():
    time, branch, node, reference = settling_record()
    with pytest.raises(MeasureError):
        settle_time(time, [branch[:-1]], [node], reference, 1e-6)
    branch[5] = np.nan
    with pytest.raises(MeasureError):
        settle_time(time, [branch], [node], reference, 1e-6)
