import re
import subprocess

import numpy as np
import pytest

from measure.bandpass import f0_q
from measure.table import read_wrdata
from model.simulate import OSDI, TYPICAL, model_card

FREQUENCY_POINTS = 20
NON_IDEAL = {
    "gain_p": 0.95, "delay_p": 30e-9, "gain_n": 0.97, "delay_n": 20e-9,
    "rx_p": 200.0, "rx_n": 300.0,
    "copy_p": 0.96, "delay_copy_p": 15e-9, "copy_n": 1.03, "delay_copy_n": 25e-9,
    "gz_p": 2e-7, "cz_p": 1e-12, "gz_n": 3e-7, "cz_n": 2e-12,
    "cx_p": 3e-12, "cx_n": 3.5e-12, "gm_curvature": -0.05,
    "delay_gm": 40e-9, "c2": 45e-12, "r1": 11e3,
}
LOAD = 0.5e-12


def tail_current(parameters, code):
    return parameters["i_base"] + sum(parameters[f"i_bit{bit}"] for bit in range(7) if code >> bit & 1)


def gm_of(parameters, code):
    x = np.log(tail_current(parameters, code) / parameters["i_ref"])
    return parameters["gm_ref"] * np.exp(parameters["gm_exponent"] * x + parameters["gm_curvature"] * x ** 2)


def equation_3(frequency, parameters, code):
    s = 2j * np.pi * frequency
    c1, c2, r1, gm = parameters["c1"], parameters["c2"], parameters["r1"], gm_of(parameters, code)
    return s * c1 * r1 / (s ** 2 * c1 * c2 * r1 / gm + s * c1 * r1 + 1)


def port_model(frequency, parameters, code, load, gm=None):
    """V(bp)/V(v3) from the node equations of the port model, small signal about vcm."""
    return np.array([node_voltages(f, parameters, gm_of(parameters, code) if gm is None else gm, load)[2]
                     for f in np.asarray(frequency)])


def node_voltages(frequency, parameters, gm, load):
    """y, zn1, bp, bpn and the X port currents for a unit drive on v3, with the OTA at gm."""
    p = parameters
    s = 2j * np.pi * frequency
    follow_p = p["gain_p"] / (1 + s * p["delay_p"])
    follow_n = p["gain_n"] / (1 + s * p["delay_n"])
    mirror_p = p["copy_p"] / (1 + s * p["delay_copy_p"])
    mirror_n = p["copy_n"] / (1 + s * p["delay_copy_n"])
    ota = gm / (1 + s * p["delay_gm"])
    # unknowns: y, zn1, bp, bpn, current into the xp port, current into the xn port
    matrix = np.array([
        [-follow_p, 0, 1, 0, -p["rx_p"], 0],
        [follow_n, 0, 0, 1, 0, -p["rx_n"]],
        [-ota, ota, s * load, 0, 1, 0],
        [0, 0, 0, s * load + 1 / p["r1"], 0, 1],
        [p["gz_p"] + s * (p["cz_p"] + p["c2"]), 0, -mirror_p * s * p["cx_p"], 0, mirror_p, 0],
        [0, p["gz_n"] + s * (p["cz_n"] + p["c1"]), 0, -mirror_n * s * p["cx_n"], 0, mirror_n],
    ], dtype=complex)
    drive = np.array([0, 0, 0, 0, 0, s * p["c1"]], dtype=complex)
    return np.linalg.solve(matrix, drive)


def run_deck(folder, name, cases, control):
    """One deck with an independent filter for each case (name, parameters, code, load, bit level)."""
    lines = [f"lumquad model test {name}", "vcommon vcm 0 dc 0.9", "vtone v3 0 dc 0.9 ac 1"]
    for label, parameters, code, load, level in cases:
        pins = " ".join(f"{label}_c{bit}" for bit in range(6, -1, -1))
        lines += [f"n{label} vcm 0 vcm v3 {label}_bp {label}_bpn {pins} {label}_model",
                  model_card(parameters).replace("lumquad_filter", f"{label}_model")]
        lines += [f"v{label}_c{bit} {label}_c{bit} 0 dc {level * (code >> bit & 1)}" for bit in range(7)]
        if load:
            lines += [f"c{label}_bp {label}_bp 0 {load}", f"c{label}_bpn {label}_bpn 0 {load}"]
    lines += [".control", f"pre_osdi {OSDI}", "set num_threads=1", "set numdgt=15", *control, ".endc", ".end", ""]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert not re.search(r"^\s*(Error|Fatal)\b|error:|unknown model|Could not find", log, re.M | re.I), log[-2000:]
    return log


def ac_responses(folder, name, cases):
    control = ["ac dec 20 30k 3meg"]
    for label, *_ in cases:
        control.append(f"wrdata {label}.txt real(v({label}_bp)) imag(v({label}_bp))")
    run_deck(folder, name, cases, control)
    found = {}
    for label, *_ in cases:
        table = read_wrdata(folder / f"{label}.txt", 2)
        found[label] = table[:, 0], table[:, 1] + 1j * table[:, 2]
    return found


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    # A missing model is a failure, never a skip.
    assert OSDI.is_file(), f"{OSDI} is missing; make model builds it"
    return tmp_path_factory.mktemp("model")


# IDEAL PORTS AGAINST EQ. 3
IDEAL_CODES = {"code30": 30, "code0": 0, "code127": 127, "odd": 0b1010101, "even": 0b0101010}


@pytest.fixture(scope="module")
def ideal(folder):
    cases = [(label, {}, code, 0, 1.8) for label, code in IDEAL_CODES.items()]
    # Bit levels above vdig must count as one, exactly.
    cases.append(("over", {}, 0b0110011, 0, 1.95))
    return ac_responses(folder, "ideal", cases)


@pytest.mark.parametrize("label, code", [*IDEAL_CODES.items(), ("over", 0b0110011)])
def test_ideal_ports_give_equation_3(ideal, label, code):
    frequency, measured = ideal[label]
    expected = equation_3(frequency, TYPICAL, code)
    assert np.max(np.abs(measured - expected) / np.abs(expected)) < 1e-4


def test_linear_range_leaves_small_signal_gm_alone(folder):
    cases = [(f"range{index}", {"linear_range": value}, code, 0, 1.8)
             for index, (value, code) in enumerate([(0.3, 30), (0.3, 5), (40.0, 100)])]
    found = ac_responses(folder, "linear_range", cases)
    for label, _, code, _, _ in cases:
        frequency, measured = found[label]
        expected = equation_3(frequency, TYPICAL, code)
        assert np.max(np.abs(measured - expected) / np.abs(expected)) < 1e-4


def test_ideal_f0_and_q(folder):
    cases = [("fine", {}, 30, 0, 1.8), ("scaled", {"c1": 40e-12, "r1": 15e3, "gm_ref": 80e-6}, 100, 0, 1.8)]
    control = ["ac dec 200 30k 3meg"] + [f"wrdata {label}.txt real(v({label}_bp)) imag(v({label}_bp))"
                                         for label, *_ in cases]
    run_deck(folder, "ideal_f0_q", cases, control)
    for label, changes, code, _, _ in cases:
        parameters = TYPICAL | changes
        table = read_wrdata(folder / f"{label}.txt", 2)
        assert len(table) == 401
        f0, q, gain = f0_q(table[:, 0], table[:, 1] + 1j * table[:, 2])
        gm, c1, c2, r1 = gm_of(parameters, code), parameters["c1"], parameters["c2"], parameters["r1"]
        assert f0 == pytest.approx(np.sqrt(gm / (c1 * c2 * r1)) / (2 * np.pi), rel=2e-3)
        assert q == pytest.approx(np.sqrt(c2 / (gm * c1 * r1)), rel=5e-3)
        assert gain == pytest.approx(1, rel=2e-3)


def test_typical_code_30_is_near_318_khz():
    gm = gm_of(TYPICAL, 30)
    assert np.sqrt(gm / (50e-12 * 50e-12 * 10e3)) / (2 * np.pi) == pytest.approx(318e3, rel=2e-3)


# NON-IDEAL PORTS AGAINST THE NODE EQUATIONS
def test_non_ideal_ports_match_node_equations(folder):
    parameters = TYPICAL | NON_IDEAL
    found = ac_responses(folder, "non_ideal", [("real", NON_IDEAL, 45, LOAD, 1.8), ("plain", {}, 45, LOAD, 1.8)])
    frequency, measured = found["real"]
    expected = port_model(frequency, parameters, 45, LOAD)
    assert np.max(np.abs(measured - expected) / np.abs(expected)) < 1e-4

    # The non-ideal terms must move the response by far more than the tolerance.
    plain_frequency, plain = found["plain"]
    assert np.max(np.abs(plain - port_model(plain_frequency, TYPICAL, 45, LOAD)) / np.abs(plain)) < 1e-4
    assert np.max(np.abs(measured - plain) / np.abs(plain)) > 0.05


@pytest.mark.parametrize("name, value", [("delay_p", 60e-9), ("delay_copy_n", 60e-9), ("rx_n", 1e3), ("cz_p", 5e-12),
                                         ("delay_gm", 60e-9), ("gain_n", 0.9),
                                         ("cx_p", 3e-12), ("cx_n", 3e-12), ("gm_curvature", -0.1)])
def test_each_term_is_wired(folder, name, value):
    changes = {name: value}
    found = ac_responses(folder, f"term_{name}", [("term", changes, 60, LOAD, 1.8)])
    frequency, measured = found["term"]
    expected = port_model(frequency, TYPICAL | changes, 60, LOAD)
    plain = port_model(frequency, TYPICAL, 60, LOAD)
    assert np.max(np.abs(measured - expected) / np.abs(expected)) < 1e-4
    assert np.max(np.abs(expected - plain) / np.abs(plain)) > 1e-2


# DC OFFSET
@pytest.mark.parametrize("vos", [3e-3, -2e-3])
def test_offset_appears_between_bp_and_bpn(folder, vos):
    log = run_deck(folder, "offset", [("dc", {"vos": vos}, 30, LOAD, 1.8)],
                   ["op", "let difference = v(dc_bp) - v(dc_bpn)", "print difference"])
    found = re.search(r"^difference = (\S+)", log, re.M)
    assert found, log[-1000:]
    assert float(found.group(1)) == pytest.approx(vos, rel=1e-6, abs=1e-9)


# OTA COMPRESSION
def pair_gain(argument):
    """Fundamental of tanh(a sin t) over a sin t."""
    angle = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    return 2 * np.mean(np.tanh(argument * np.sin(angle)) * np.sin(angle)) / argument


def large_signal_phase(parameters, code, amplitude, frequency=318e3):
    """Phase of bp at the tone, with the OTA's gm at the swing across it, solved to a fixed point."""
    gm, limit = gm_of(parameters, code), parameters["linear_range"] * tail_current(parameters, code)
    effective = gm
    for _ in range(200):
        nodes = node_voltages(frequency, parameters, effective, 0)
        swing = amplitude * abs(nodes[0] - nodes[1])
        effective = 0.5 * effective + 0.5 * gm * pair_gain(gm * swing / limit)
    return np.angle(node_voltages(frequency, parameters, effective, 0)[2])


def tone_phase(folder, name, changes, amplitude, code=30):
    """Phase of bp against the tone from a transient of the model alone, over its last six periods."""
    pins = " ".join(f"c{bit}" for bit in range(6, -1, -1))
    lines = [f"lumquad model test {name}", "vcommon vcm 0 dc 0.9",
             f"vtone v3 0 dc 0.9 sin(0.9 {amplitude} 318k)",
             f"nfilter vcm 0 vcm v3 bp bpn {pins} lumquad_filter", model_card(changes),
             *[f"vc{bit} c{bit} 0 dc {1.8 * (code >> bit & 1)}" for bit in range(7)],
             ".control", f"pre_osdi {OSDI}", "set num_threads=1", "set numdgt=15",
             "tran 5n 40u 0 5n", f"wrdata {name}.txt v(bp) v(v3)", ".endc", ".end", ""]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, (done.stdout + done.stderr)[-2000:]
    table = read_wrdata(folder / f"{name}.txt", 2)
    time, bp, tone = table[:, 0], table[:, 1] - 0.9, table[:, 2] - 0.9
    keep = time >= 40e-6 - 6 / 318e3
    basis = np.column_stack([np.sin(2 * np.pi * 318e3 * time[keep]), np.cos(2 * np.pi * 318e3 * time[keep])])
    (bp_sin, bp_cos), *_ = np.linalg.lstsq(basis, bp[keep], rcond=None)
    (tone_sin, tone_cos), *_ = np.linalg.lstsq(basis, tone[keep], rcond=None)
    return np.angle(complex(bp_sin, bp_cos) / complex(tone_sin, tone_cos))


def test_small_tone_follows_the_ac_response(folder):
    expected = np.angle(port_model([318e3], TYPICAL, 30, 0)[0])
    assert tone_phase(folder, "small_tone", {}, 1e-3) == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("name, changes", [("typical", {}), ("narrow", {"linear_range": 0.8}),
                                           ("low_current", {"i_base": 1.35e-6, "gm_ref": 90e-6})])
def test_large_tone_compresses_gm(folder, name, changes):
    # A 60 mV tone lowers gm by a few percent at the typical code, so bp lags its small-signal phase by
    # about 0.1 rad. Half the linear range would make the lag four times as large.
    parameters = TYPICAL | changes
    small = np.angle(port_model([318e3], parameters, 30, 0)[0])
    expected = large_signal_phase(parameters, 30, 0.06)
    assert expected < small - 0.05
    measured = tone_phase(folder, f"large_tone_{name}", changes, 0.06)
    assert measured - small == pytest.approx(expected - small, rel=0.05)
