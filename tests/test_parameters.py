import math

import numpy as np
import pytest

from measure.table import MeasureError
from model.parameters import deck, from_figures, gm_law, linear_range, need

GM_CODES = [0, 3, 6, 10, 15, 22, 30, 40, 52, 66, 82, 100, 127]
SWING_CODES = [10, 22, 40, 66]
SWING_MV = 20.0
BASE_UA = 2.7
BITS_UA = [0.23 * 2 ** bit * (1 + 0.01 * bit) for bit in range(7)]


def tail_ua(code):
    return BASE_UA + sum(current for bit, current in enumerate(BITS_UA) if code >> bit & 1)


def pair_gain(argument):
    """Fundamental of tanh(a sin t) over a sin t, from a quarter period."""
    angle = np.linspace(0, np.pi / 2, 20001)
    return 4 / (np.pi * argument) * np.trapezoid(np.tanh(argument * np.sin(angle)) * np.sin(angle), angle)


def dac_figures(exponent=0.8, curvature=-0.05, gm_30_us=96.0, ranges=lambda code: 1.1):
    """Figures of the dac bench for a known gm law, with gm at swing from a tanh pair of the given range."""
    reference = tail_ua(30)
    figures = {"tail_0_ua": BASE_UA, "input_pf": 0.24, "span": tail_ua(127) / BASE_UA, "swing_mv": SWING_MV}
    figures |= {f"tail_{1 << bit}_ua": BASE_UA + BITS_UA[bit] for bit in range(7)}
    for code in GM_CODES:
        x = math.log(tail_ua(code) / reference)
        figures[f"gm_{code}_us"] = gm_30_us * math.exp(exponent * x + curvature * x * x)
        figures[f"gm_lag_{code}_ns"] = 6.0 - 0.03 * code
    for code in SWING_CODES:
        gm = figures[f"gm_{code}_us"]
        figures[f"gm_swing_{code}_us"] = gm * pair_gain(SWING_MV * gm / (ranges(code) * tail_ua(code) * 1e3))
    return figures


def bench_figures():
    return {
        "ports": {"c1_pf": 50.0, "c2_pf": 48.0, "r1_ohms": 10000.0, "gain_p": 0.99, "gain_n": 0.98,
                  "delay_p_ns": 11.0, "delay_n_ns": 44.0, "rx_p_ohms": 100.0, "rx_n_ohms": 200.0, "cy_pf": 0.6,
                  "zp1_pf": 3.5, "zn1_pf": 4.0, "gz_p_us": 0.07, "cz_p_pf": 0.04, "gz_n_us": 0.015,
                  "cz_n_pf": 0.05},
        "conveyor": {"gain_zp1": 0.97, "gain_zn1": 1.01, "phase_zp1_mrad": 72.0, "phase_zn1_mrad": 80.0,
                     "vos_p_mv": 1.2, "vos_n_mv": -0.5, "copy_error_zn1_ua": 0.05},
        "dac": dac_figures(),
        "comparator": {"vos_mv": -1.1},
        "decision": {"decision_delay_ns": 33.0},
    }


# GM LAW
def test_gm_law_recovers_a_known_law():
    law, tails, gm, lags, residual = gm_law(dac_figures(0.8, -0.05, 96.0))
    assert law["gm_exponent"] == pytest.approx(0.8, abs=1e-6)
    assert law["gm_curvature"] == pytest.approx(-0.05, abs=1e-6)
    assert law["gm_ref"] == pytest.approx(96e-6, rel=1e-6)
    assert law["i_ref"] == pytest.approx(tail_ua(30) * 1e-6, rel=1e-9)
    assert law["i_base"] == pytest.approx(2.7e-6)
    assert [law[f"i_bit{bit}"] for bit in range(7)] == pytest.approx([current * 1e-6 for current in BITS_UA])
    assert residual < 1e-9
    assert np.all(np.diff(tails) > 0)


def test_gm_law_tells_exponents_apart():
    low = gm_law(dac_figures(0.6, 0.0))[0]
    high = gm_law(dac_figures(0.9, 0.0))[0]
    assert low["gm_exponent"] == pytest.approx(0.6, abs=1e-6)
    assert high["gm_exponent"] == pytest.approx(0.9, abs=1e-6)


def test_gm_law_needs_six_codes():
    figures = dac_figures()
    for code in GM_CODES[5:]:
        del figures[f"gm_{code}_us"], figures[f"gm_lag_{code}_ns"]
    with pytest.raises(MeasureError, match="six or more"):
        gm_law(figures)


def test_gm_law_rejects_a_gm_that_is_not_positive():
    figures = dac_figures()
    figures["gm_15_us"] = -3.0
    with pytest.raises(MeasureError, match="not positive"):
        gm_law(figures)


def test_gm_law_needs_every_bit():
    figures = dac_figures()
    del figures["tail_16_ua"]
    with pytest.raises(MeasureError, match="tail_16_ua"):
        gm_law(figures)


# LINEAR RANGE
@pytest.mark.parametrize("expected", [0.55, 1.1, 2.2])
def test_linear_range_recovers_a_known_range(expected):
    figures = dac_figures(ranges=lambda code: expected)
    gm, ranges = linear_range(figures, gm_law(figures)[0])
    assert gm == pytest.approx([figures[f"gm_{code}_us"] * 1e-6 for code in SWING_CODES])
    assert ranges == pytest.approx([expected] * len(SWING_CODES), rel=1e-4)


def test_linear_range_is_taken_where_f0_is_318_khz():
    # gm at the code that puts f0 at 318 kHz with the bench figures below is about 80 uS, near code 22
    figures = bench_figures()
    figures["dac"] = dac_figures(ranges=lambda code: 0.8 + 0.01 * code)
    parameters = from_figures(figures, 1.8)[0]
    gm = [figures["dac"][f"gm_{code}_us"] * 1e-6 for code in SWING_CODES]
    needed = (2 * math.pi * 318e3) ** 2 * 50e-12 * 48e-12 * 1e4 / (parameters["copy_p"] * parameters["copy_n"])
    assert gm[0] < needed < gm[-1]
    expected = np.interp(needed, gm, [0.8 + 0.01 * code for code in SWING_CODES])
    assert parameters["linear_range"] == pytest.approx(expected, rel=1e-4)


def test_a_gm_at_swing_that_does_not_compress_fails():
    figures = dac_figures()
    figures["gm_swing_22_us"] = figures["gm_22_us"] * 1.002
    with pytest.raises(MeasureError, match="must compress"):
        linear_range(figures, gm_law(figures)[0])
    figures["gm_swing_22_us"] = -figures["gm_22_us"]
    with pytest.raises(MeasureError, match="must compress"):
        linear_range(figures, gm_law(figures)[0])


def test_a_missing_or_garbled_swing_fails():
    figures = dac_figures()
    del figures["swing_mv"]
    with pytest.raises(MeasureError, match="swing_mv"):
        linear_range(figures, gm_law(figures)[0])
    figures = dac_figures()
    figures["swing_mv"] = 0.0
    with pytest.raises(MeasureError, match="swing"):
        linear_range(figures, gm_law(figures)[0])
    figures = dac_figures()
    for code in SWING_CODES[1:]:
        del figures[f"gm_swing_{code}_us"]
    with pytest.raises(MeasureError, match="two or more"):
        linear_range(figures, gm_law(figures)[0])
    figures = dac_figures()
    del figures["gm_40_us"]
    with pytest.raises(MeasureError, match="gm_40_us"):
        linear_range(figures, gm_law(figures)[0])


# PARAMETERS FROM THE BENCHES
def test_offset_is_both_followers_plus_twice_the_copy_error_across_r1():
    parameters = from_figures(bench_figures(), 1.8)[0]
    assert parameters["vos"] == pytest.approx(1.2e-3 - 0.5e-3 + 2 * 10000 * 0.05e-6)


def test_copy_gain_is_the_in_phase_part_and_the_lead_becomes_capacitance():
    parameters = from_figures(bench_figures(), 1.8)[0]
    assert parameters["copy_p"] == pytest.approx(0.97 * math.cos(0.072))
    assert parameters["copy_n"] == pytest.approx(1.01 * math.cos(0.080))
    assert parameters["cx_p"] == pytest.approx(3.5e-12 / parameters["copy_p"] - 0.5e-12)
    assert parameters["cx_n"] == pytest.approx(4.0e-12 / parameters["copy_n"] - 0.5e-12)


def test_xn_gain_is_taken_open_circuit():
    parameters = from_figures(bench_figures(), 1.8)[0]
    assert parameters["gain_n"] == pytest.approx(0.98 * 10200 / 10000)
    assert parameters["gain_p"] == pytest.approx(0.99)


def test_units_and_comparator():
    parameters, comparator, decision, notes = from_figures(bench_figures(), 1.62)
    assert (parameters["c1"], parameters["c2"], parameters["r1"]) == pytest.approx((50e-12, 48e-12, 1e4))
    assert (parameters["delay_p"], parameters["delay_n"]) == pytest.approx((11e-9, 44e-9))
    assert parameters["cz_p"] == pytest.approx((0.04 + 0.6 + 0.24) * 1e-12 + 20e-15)
    assert parameters["cz_n"] == pytest.approx((0.05 + 0.24) * 1e-12 + 20e-15)
    assert parameters["vdig"] == 1.62
    assert comparator == pytest.approx(-1.1e-3)
    assert decision == pytest.approx(33e-9)
    assert notes["vos_mv"] == pytest.approx(1e3 * parameters["vos"])


def test_a_missing_figure_or_bench_fails():
    figures = bench_figures()
    del figures["conveyor"]["copy_error_zn1_ua"]
    with pytest.raises(MeasureError, match="copy_error_zn1_ua"):
        from_figures(figures, 1.8)
    figures = bench_figures()
    del figures["decision"]
    with pytest.raises(MeasureError, match="decision"):
        from_figures(figures, 1.8)
    with pytest.raises(MeasureError, match="did not print x"):
        need({}, "some", ["x"])


# DECKS
def test_deck_takes_the_run_models_and_cells():
    text = deck("comparator", "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("lumquad comparator")
    assert lines[1:3] == ['.include "/run/header.spice"', '.include "/run/cells.spice"']
    assert not any("../spice/" in line for line in lines)
    assert not any(line.startswith(".param") and "vdig=" in line for line in lines)
    assert any(line.startswith(".param") and "difference=0" in line for line in lines)


def test_deck_points_bench_includes_at_the_project():
    text = deck("clock_delay", "/h", "/n")
    includes = [line for line in text.splitlines() if line.startswith(".include")][2:]
    assert includes and all('/benches/' in line for line in includes)


def test_a_delay_or_gm_that_cannot_be_fails():
    figures = bench_figures()
    figures["decision"]["decision_delay_ns"] = -2.0
    with pytest.raises(MeasureError, match="decision bench"):
        from_figures(figures, 1.8)
    figures = bench_figures()
    figures["dac"]["gm_40_us"] = figures["dac"]["gm_30_us"] * 0.9
    with pytest.raises(MeasureError, match="does not rise"):
        from_figures(figures, 1.8)
