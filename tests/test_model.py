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


def port_model(frequency, parameters, code, load):
    """V(bp)/V(v3) from the node equations of the port model, small signal about vcm."""
    p = parameters
    gm = gm_of(p, code)
    result = []
    for s in 2j * np.pi * np.asarray(frequency):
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
        result.append(np.linalg.solve(matrix, drive)[2])
    return np.array(result)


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
