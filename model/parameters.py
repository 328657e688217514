"""Model parameters at one corner and mismatch sample, from the short transistor benches."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from measure.table import MeasureError
from model.simulate import calibrate, model_card, response

ROOT = Path(__file__).resolve().parent.parent
TONE = 318e3
OMEGA = 2 * math.pi * TONE
BENCHES = ("ports", "conveyor", "dac", "comparator", "decision")
NEXT_STAGE = 0.5e-12  # on bp and bpn in the benches, and in the model's own deck
WIRE = 20e-15  # cw_y and cw_zn1 of the core
# Parameters printed with each run, in the units of the datasheet
SHOWN = [("c1", 1e12, "_pf"), ("c2", 1e12, "_pf"), ("r1", 1, "_ohms"), ("gain_p", 1, ""), ("delay_p", 1e9, "_ns"),
         ("gain_n", 1, ""), ("delay_n", 1e9, "_ns"), ("rx_p", 1, "_ohms"), ("rx_n", 1, "_ohms"), ("copy_p", 1, ""),
         ("copy_n", 1, ""), ("cx_p", 1e12, "_pf"), ("cx_n", 1e12, "_pf"), ("cz_p", 1e12, "_pf"),
         ("cz_n", 1e12, "_pf"), ("i_base", 1e6, "_ua"), ("i_ref", 1e6, "_ua"), ("gm_ref", 1e6, "_us"),
         ("gm_exponent", 1, ""), ("gm_curvature", 1, ""), ("delay_gm", 1e9, "_ns"), ("linear_range", 1, "")]
FIGURE = re.compile(r"^\s*([A-Za-z]\w*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted")


def deck(bench, header, netlist):
    """The bench's deck with the run's models, corner and cells in place of its own includes.

    The cells come from the netlist, so the deck's includes of spice/ are dropped, and vdig comes from the
    header, so the deck's default is dropped too.
    """
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    text = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    for line in lines[1:]:
        if re.match(r"\.include\s+\.\./spice/", line):
            continue
        include = re.match(r"\.include\s+(\S+)\s*$", line)
        if include:
            line = f'.include "{ROOT / "benches" / include.group(1)}"'
        elif line.startswith(".param"):
            line = re.sub(r"\s+vdig=\S+", "", line)
            if line.strip() == ".param":
                continue
        text.append(line)
    return "\n".join(text) + "\n"


def run(folder, bench):
    """Run one bench in folder and return the figures that it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{bench}.sp"
    path.write_text(deck(bench, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / f"{bench}.log").write_text(log)
    bad = [line for line in log.splitlines() if FAILURE.search(line)]
    if done.returncode or bad:
        raise MeasureError(f"the {bench} bench failed (exit {done.returncode}): {bad[:2]}")
    figures = {}
    for line in log.splitlines():
        found = FIGURE.match(line)
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                raise MeasureError(f"the {bench} bench printed {line.strip()!r}, which is not a number") from None
    return figures


def need(figures, bench, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"the {bench} bench did not print {', '.join(missing)}")
    return [figures[name] for name in names]


def gm_law(dac):
    """DAC currents and a fit of gm against tail current.

    ln gm is fitted as a quadratic in ln(I/i_ref), with i_ref the tail current at code 30. A plain power law
    leaves up to 5 % of error at the ends of the range on this OTA, the quadratic about 0.5 %.
    """
    bits = need(dac, "dac", [f"tail_{1 << bit}_ua" for bit in range(7)])
    base = need(dac, "dac", ["tail_0_ua"])[0]
    currents = [(current - base) * 1e-6 for current in bits]
    codes = sorted(int(name[3:-3]) for name in dac if re.fullmatch(r"gm_\d+_us", name))
    if len(codes) < 6:
        raise MeasureError(f"the dac bench read gm at {len(codes)} codes, six or more are needed")

    def tail(code):
        return base * 1e-6 + sum(current for bit, current in enumerate(currents) if code >> bit & 1)

    reference = tail(30)
    tails = np.array([tail(code) for code in codes])
    gm = np.array([dac[f"gm_{code}_us"] * 1e-6 for code in codes])
    lags = np.array([dac[f"gm_lag_{code}_ns"] * 1e-9 for code in codes])
    if np.any(tails <= 0) or np.any(gm <= 0):
        raise MeasureError("the dac bench gave a tail current or gm that is not positive")
    x = np.log(tails / reference)
    curvature, exponent, offset = np.polyfit(x, np.log(gm), 2)
    residual = float(np.max(np.abs(np.exp(np.polyval([curvature, exponent, offset], x)) / gm - 1)))
    law = {"i_base": base * 1e-6, "i_ref": reference, "gm_ref": math.exp(offset),
           "gm_exponent": exponent, "gm_curvature": curvature}
    law.update({f"i_bit{bit}": current for bit, current in enumerate(currents)})
    return law, tails, gm, lags, residual


def tanh_gain(x):
    """Fundamental of tanh(x sin t) over x sin t."""
    angle = np.linspace(0, 2 * np.pi, 512, endpoint=False)
    return 2 * float(np.mean(np.tanh(x * np.sin(angle)) * np.sin(angle))) / x


def tanh_argument(gain):
    """x at which tanh_gain(x) equals gain, by bisection."""
    low, high = 0.0, 100.0
    for _ in range(60):
        middle = (low + high) / 2
        if tanh_gain(middle) > gain:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def linear_range(dac, law):
    """gm at each code that the dac bench read at swing, and the OTA's linear range k there.

    The model's OTA gives k I_tail tanh(gm V / (k I_tail)). gm at the swing over gm from .ac sets tanh's
    argument at that swing, and so k.
    """
    swing = need(dac, "dac", ["swing_mv"])[0] * 1e-3
    codes = sorted(int(name[9:-3]) for name in dac if re.fullmatch(r"gm_swing_\d+_us", name))
    if len(codes) < 2:
        raise MeasureError(f"the dac bench read gm at swing at {len(codes)} codes, two or more are needed")
    if swing <= 0:
        raise MeasureError(f"the dac bench gave a swing of {swing * 1e3} mV, which cannot be")
    gm, ranges = [], []
    for code in codes:
        small, large = need(dac, "dac", [f"gm_{code}_us", f"gm_swing_{code}_us"])
        ratio = large / small
        if not 0 < ratio < 1:
            raise MeasureError(f"gm at swing over gm is {ratio:.6g} at code {code}, where a pair must compress")
        tail = law["i_base"] + sum(law[f"i_bit{bit}"] for bit in range(7) if code >> bit & 1)
        gm.append(small * 1e-6)
        ranges.append(swing / tanh_argument(ratio) * small * 1e-6 / tail)
    return np.array(gm), np.array(ranges)


def measure(folder):
    """Run the short benches in folder and return (model parameters, comparator offset, decision delay,
    notes), all in SI units."""
    folder = Path(folder)
    figures = {bench: run(folder / bench, bench) for bench in BENCHES}
    return from_figures(figures, float(os.environ["SIGNOFF_VDIG"]))


def from_figures(figures, vdig):
    """The model's parameters from the figures that each short bench printed, by bench name."""
    missing = [bench for bench in BENCHES if bench not in figures]
    if missing:
        raise MeasureError(f"no figures from the {', '.join(missing)} bench")
    ports, conveyor, dac = figures["ports"], figures["conveyor"], figures["dac"]

    c1, c2, r1 = need(ports, "ports", ["c1_pf", "c2_pf", "r1_ohms"])
    gain_p, gain_n, delay_p, delay_n = need(ports, "ports", ["gain_p", "gain_n", "delay_p_ns", "delay_n_ns"])
    rx_p, rx_n, cy = need(ports, "ports", ["rx_p_ohms", "rx_n_ohms", "cy_pf"])
    zp1, zn1 = need(ports, "ports", ["zp1_pf", "zn1_pf"])
    gz_p, cz_p, gz_n, cz_n = need(ports, "ports", ["gz_p_us", "cz_p_pf", "gz_n_us", "cz_n_pf"])
    copy_p, copy_n, lead_p, lead_n = need(conveyor, "conveyor", ["gain_zp1", "gain_zn1", "phase_zp1_mrad",
                                                                   "phase_zn1_mrad"])
    vos_p, vos_n, copy_error = need(conveyor, "conveyor", ["vos_p_mv", "vos_n_mv", "copy_error_zn1_ua"])
    ota_input = need(dac, "dac", ["input_pf"])[0]
    comparator = need(figures["comparator"], "comparator", ["vos_mv"])[0]
    decision = need(figures["decision"], "decision", ["decision_delay_ns"])[0]
    law, tails, gm, lags, residual = gm_law(dac)
    if decision <= 0:
        raise MeasureError(f"the decision bench gave a delay of {decision} ns, which cannot be")

    # gain_n is read across R1, so the open-circuit gain is larger by rx_n over R1. The copies carry the
    # current of the X port's load and of its Cc, so the part that is not the bench's load becomes the
    # X port's internal capacitance, and the copy gain is the in-phase part of the conveyor bench's ratio.
    copy_p *= math.cos(lead_p * 1e-3)
    copy_n *= math.cos(lead_n * 1e-3)

    # With the loop closed zn1 carries no DC current, so xn settles R1 times the ZN1 copy error below v2
    # and y as far above through the xn loop. BP-XN is then the two follower offsets plus 2 R1 times the
    # copy error, as the offsets bench reads it on the held core.
    parameters = {
        "c1": c1 * 1e-12, "c2": c2 * 1e-12, "r1": r1,
        "gain_p": gain_p, "delay_p": delay_p * 1e-9,
        "gain_n": gain_n * (r1 + rx_n) / r1, "delay_n": delay_n * 1e-9,
        "rx_p": rx_p, "rx_n": rx_n,
        "copy_p": copy_p, "copy_n": copy_n,
        "cx_p": zp1 * 1e-12 / copy_p - NEXT_STAGE, "cx_n": zn1 * 1e-12 / copy_n - NEXT_STAGE,
        "gz_p": gz_p * 1e-6, "gz_n": gz_n * 1e-6,
        "cz_p": (cz_p + cy + ota_input) * 1e-12 + WIRE, "cz_n": (cz_n + ota_input) * 1e-12 + WIRE,
        "vos": (vos_p + vos_n) * 1e-3 + 2 * r1 * copy_error * 1e-6,
        "vdig": vdig,
        **law,
    }

    # The OTA's lag and linear range are taken at the tail current that puts f0 at 318 kHz.
    needed = OMEGA ** 2 * parameters["c1"] * parameters["c2"] * r1 / (copy_p * copy_n)
    if np.any(np.diff(gm) <= 0):
        raise MeasureError("the OTA's gm does not rise with the code, so its lag cannot be read against gm")
    parameters["delay_gm"] = float(np.interp(needed, gm, lags))
    swing_gm, ranges = linear_range(dac, law)
    parameters["linear_range"] = float(np.interp(needed, swing_gm, ranges))
    notes = {"gm_fit_error_pct": 100 * residual, "comparator_offset_mv": comparator,
             "decision_delay_ns": decision, "vos_mv": parameters["vos"] * 1e3}
    for name, scale, unit in SHOWN:
        notes[f"{name}{unit}"] = parameters[name] * scale
    return parameters, comparator * 1e-3, decision * 1e-9, notes


def calibrated(folder):
    """Measure the parameters in folder, run the model's search with them and read its f0 and Q at the
    locked code. Returns (notes, search, f0, q)."""
    folder = Path(folder)
    parameters, comparator_offset, decision_delay, notes = measure(folder / "parameters")
    search = calibrate(folder / "model", parameters, comparator_offset, decision_delay)
    f0, q = response(folder / "model", parameters, search.code)
    (folder / "model" / "lumquad_card.spice").write_text(model_card(parameters) + "\n")
    return notes, search, f0, q
