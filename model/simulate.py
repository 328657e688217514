"""Runs of the Verilog-A band-pass model in ngspice: AC response, ideal code and the search with the RTL."""

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.bandpass import f0_q
from measure.lock import NotLocked, lock
from measure.table import MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "lumquad.osdi"
RTL = ROOT / "rtl" / "lumquad_cal.sv"
TONE = 318e3
PERIOD = 1 / TONE
RESET = 25e-6
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted"
                     r"|Could not find|unknown model|Unable to find")

TYPICAL = {
    "c1": 50e-12, "c2": 50e-12, "r1": 10e3,
    "gain_p": 1.0, "delay_p": 0.0, "gain_n": 1.0, "delay_n": 0.0,
    "rx_p": 0.0, "rx_n": 0.0,
    "copy_p": 1.0, "delay_copy_p": 0.0, "copy_n": 1.0, "delay_copy_n": 0.0, "cx_p": 0.0, "cx_n": 0.0,
    "gz_p": 0.0, "cz_p": 0.0, "gz_n": 0.0, "cz_n": 0.0,
    "i_base": 2.7e-6, **{f"i_bit{bit}": 2 ** bit * 0.227e-6 for bit in range(7)},
    "i_ref": 9.5e-6, "gm_ref": 100e-6, "gm_exponent": 0.7, "gm_curvature": 0.0, "delay_gm": 0.0,
    "linear_range": 1.12, "vos": 0.0, "vdig": 1.8,
}


class SimulationError(Exception):
    """ngspice or Icarus failed, or left no result to read."""


@dataclass
class Calibration:
    locked: bool
    lock_cycles: int | None  # None when locked never rose
    code: int                # locked code, or the code on the pins at the end
    trace: Path              # wrdata columns: clk rst_n locked code0 ... code6


def complete(parameters):
    unknown = set(parameters) - set(TYPICAL)
    if unknown:
        raise ValueError(f"unknown model parameters: {sorted(unknown)}")
    return TYPICAL | parameters


def model_card(parameters):
    values = " ".join(f"{name}={value:.12g}" for name, value in complete(parameters).items())
    return f".model lumquad_filter lumquad {values}"


def code_sources(code, vdig):
    if not 0 <= code <= 127:
        raise ValueError(f"code {code} is outside 0 to 127")
    return [f"vcode{bit} c{bit} 0 dc {vdig * (code >> bit & 1):.6g}" for bit in range(7)]


def ngspice(run, name, lines):
    """Write and run one deck in run, keep its log beside it and raise on any error in it."""
    if not OSDI.is_file():
        raise SimulationError(f"{OSDI} is missing; run make model")
    run.mkdir(parents=True, exist_ok=True)
    deck = run / f"{name}.sp"
    deck.write_text("\n".join(lines + [".end", ""]))
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=run, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice timed out in {deck}") from None
    log = done.stdout + done.stderr
    (run / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if FAILURE.search(line)]
    if done.returncode or bad:
        raise SimulationError(f"ngspice failed in {deck} (exit {done.returncode}): {bad[:3]}")
    return log


def control(*lines):
    # The OSDI library must be loaded before the netlist is parsed, hence pre_osdi.
    # Sparse 1.3 took near-zero pivots on the ideal ports once the OTA had its tanh, and the search deck
    # stalled at its first clock edge for some offsets; KLU solves the same decks.
    return [".options klu", ".control", f"pre_osdi {OSDI}", "set num_threads=1", "set numdgt=15", *lines, ".endc"]


# AC RESPONSE
def ac_lines(parameters):
    vdig = complete(parameters)["vdig"]
    return [
        "vcommon vcm_source 0 dc 0.9",
        "rcommon vcm_source vcm 100",
        "vtone tone 0 dc 0.9 ac 1",
        "rtone tone v3 100",
        "nfilter vcm 0 vcm v3 bp bpn c6 c5 c4 c3 c2 c1 c0 lumquad_filter",
        model_card(parameters),
        "cnext_bp bp 0 0.5p",
        "cnext_bpn bpn 0 0.5p",
    ], vdig


def response(run_folder, parameters, code):
    """(f0 in Hz, Q) of the model at one code, from .ac over 30 kHz to 3 MHz."""
    run = Path(run_folder)
    lines, vdig = ac_lines(parameters)
    table = run / "response.txt"
    table.unlink(missing_ok=True)
    ngspice(run, "response", ["lumquad model response", *lines, *code_sources(code, vdig), *control(
        "ac dec 200 30k 3meg",
        "let gain = v(bp)/v(v3)",
        "wrdata response.txt real(gain) imag(gain)")])
    data = read_wrdata(table, 2)
    f0, q, _ = f0_q(data[:, 0], data[:, 1] + 1j * data[:, 2])
    return f0, q


def ideal_code(run_folder, parameters):
    """The code whose model f0 lies nearest 318 kHz, from one deck that steps all 128 codes."""
    run = Path(run_folder)
    lines, vdig = ac_lines(parameters)
    steps = []
    for code in range(128):
        steps += [f"alter vcode{bit} dc = {vdig * (code >> bit & 1):.6g}" for bit in range(7)]
        steps += ["ac dec 100 30k 3meg", "let gain = v(bp)/v(v3)", f"wrdata ideal{code}.txt real(gain) imag(gain)"]
    for code in range(128):
        (run / f"ideal{code}.txt").unlink(missing_ok=True)
    ngspice(run, "ideal_code", ["lumquad model ideal code", *lines, *code_sources(0, vdig), *control(*steps)])
    f0s = []
    for code in range(128):
        data = read_wrdata(run / f"ideal{code}.txt", 2)
        f0s.append(f0_q(data[:, 0], data[:, 1] + 1j * data[:, 2])[0])
    if np.any(np.diff(f0s) <= 0):
        raise MeasureError("the model's f0 does not rise with the code")
    return int(np.argmin(np.abs(np.array(f0s) - TONE)))


# SEARCH WITH THE RTL
def reset_source(vdig, reset_pulses):
    points = [(0.0, 0.0), (RESET, 0.0), (RESET + 1e-9, vdig)]
    for assert_time, release_time in reset_pulses:
        if not points[-1][0] < assert_time < release_time:
            raise ValueError(f"reset pulse ({assert_time}, {release_time}) is out of order")
        points += [(assert_time, vdig), (assert_time + 1e-9, 0.0), (release_time, 0.0), (release_time + 1e-9, vdig)]
    return "vreset rst_n 0 pwl(" + " ".join(f"{time:.9g} {level:.6g}" for time, level in points) + ")"


def calibrate(run_folder, parameters, comparator_offset, decision_delay, tone_amplitude=0.02, reset_pulses=(),
              cycles=66):
    """Run the RTL search against the model for cycles clock periods after the last reset release."""
    run = Path(run_folder)
    run.mkdir(parents=True, exist_ok=True)
    vdig = complete(parameters)["vdig"]
    last_release = max([RESET] + [release for _, release in reset_pulses])
    stop = last_release + cycles * PERIOD
    vvp = run / "lumquad_cal.vvp"
    vvp.unlink(missing_ok=True)
    built = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(RTL)], capture_output=True, text=True)
    if built.returncode:
        raise SimulationError(f"iverilog failed: {built.stderr.strip()[:400]}")
    trace = run / "search.txt"
    trace.unlink(missing_ok=True)
    signals = "v(clk) v(rst_n) v(locked) " + " ".join(f"v(c{bit})" for bit in range(7))

    ngspice(run, "search", [
        "lumquad model search",
        f".param vdig={vdig:.6g} f_tone={TONE:.6g}",

        "* STIMULUS",
        "vcommon vcm_source 0 dc 0.9",
        "rcommon vcm_source vcm 100",
        f"vtone tone 0 dc 0.9 sin(0.9 {tone_amplitude:.6g} {{f_tone}})",
        "rtone tone v3 100",
        "vclock clk 0 pulse(0 {vdig} 0 1n 1n {0.5/f_tone-1n} {1/f_tone})",
        reset_source(vdig, reset_pulses),

        "* FILTER",
        "nfilter vcm 0 vcm v3 bp bpn c6 c5 c4 c3 c2 c1 c0 lumquad_filter",
        model_card(parameters),
        "cnext_bp bp 0 0.5p",
        "cnext_bpn bpn 0 0.5p",

        "* SEARCH LOGIC",
        "* Same port order as the transistor bench: one input and one output vector, first node the MSB.",
        "abridge_in [clk rst_n] [clk_d rst_n_d] to_logic",
        ".model to_logic adc_bridge in_low={vdig/2} in_high={vdig/2} rise_delay=10p fall_delay=10p",
        "acalibration [clk_d rst_n_d cmp_q_d] [code6_d code5_d code4_d code3_d code2_d code1_d code0_d cmp_clk_d"
        " locked_d] search_logic",
        '.model search_logic d_cosim simulation="ivlng" sim_args=["./lumquad_cal.vvp"] delay=10p',
        "abridge_out [code6_d code5_d code4_d code3_d code2_d code1_d code0_d locked_d] [c6 c5 c4 c3 c2 c1 c0 locked]"
        " to_analog",
        ".model to_analog dac_bridge out_low=0 out_high={vdig} t_rise=100p t_fall=100p",

        "* COMPARATOR",
        "* The strobe is bridged back to analog only to force a time point at the decision instant; the latch",
        "* clocks 50 ps later, so it takes the threshold decision of that time point rather than of the one before.",
        "bdifference difference 0 v = v(bp) - v(bpn)",
        "athreshold [difference] [above] threshold",
        f".model threshold adc_bridge in_low={comparator_offset:.9g} in_high={comparator_offset:.9g}"
        " rise_delay=10p fall_delay=10p",
        "adecision cmp_clk_d strobe decision",
        f".model decision d_buffer rise_delay={max(decision_delay, 1e-12):.9g} fall_delay={max(decision_delay, 1e-12):.9g}",
        "astrobe_bridge [strobe] [strobe_analog] to_analog",
        "astrobe_late strobe strobe_late latch_clock",
        ".model latch_clock d_buffer rise_delay=50p fall_delay=50p",
        "alatch above strobe_late null null cmp_q_d cmp_qb_d latch",
        ".model latch d_dff clk_delay=10p",
        *control(
            f"save {signals}",
            f"tran 20n {stop:.9g} 0 20n",
            f"wrdata search.txt {signals}"),
    ])

    data = read_wrdata(trace, 10)
    try:
        cycles_seen, code = lock(data[:, 0], data[:, 1], data[:, 2], data[:, 3], [data[:, 4 + bit] for bit in range(7)],
                                 vdig)
    except NotLocked as failure:
        return Calibration(False, None, failure.code, trace)
    return Calibration(True, cycles_seen, code, trace)
