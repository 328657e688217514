import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from measure.bandpass import f0_q  # noqa: E402
from measure.lock import NotLocked, lock  # noqa: E402
from measure.table import MeasureError, read_wrdata  # noqa: E402

TONE = 318e3
PERIOD = 1 / TONE
RESET = 25e-6
CYCLES = 66
RUN = Path(os.environ["SIGNOFF_DIR"])
SUPPLY = float(os.environ["SIGNOFF_VDIG"])

# Reference clock: 50 % duty on the tone's zero crossings, unless the corner sets another duty or moves
# both edges (the clock tolerance sweep)
DUTY = float(os.environ.get("SIGNOFF_CLOCK_DUTY", "0.5"))
SHIFT = float(os.environ.get("SIGNOFF_CLOCK_SHIFT_NS", "0")) * 1e-9
if not 0.4 <= DUTY <= 0.6 or abs(SHIFT) >= PERIOD / 4:
    sys.exit(f"clock duty {DUTY} or edge shift {SHIFT * 1e9} ns is outside what the bench can apply")
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted")


def ngspice(name, fixtures, body):
    """Run a deck of the bench in the run folder; stop on any error in its log."""
    deck = RUN / f"{name}.sp"
    deck.write_text("\n".join([
        f"lumquad calibration, {name}",
        ".param code=30 f_tone=318k tone_amplitude=0.02 tone_ac=1 supply_ac=0 t_reset=25u",
        f".param clock_high={DUTY * PERIOD:.9g} clock_first_edge={SHIFT % PERIOD:.9g}",
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        f'.include "{ROOT}/spice/lumquad_core.spice"',
        f'.include "{ROOT}/benches/receiver.spice"',
        *(f'.include "{ROOT}/benches/{fixture}"' for fixture in fixtures),
        body, ".end", ""]))
    # The bench's minutes in the configuration bound the run; the sweeps raise them with patience.
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=RUN, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (RUN / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if FAILURE.search(line)]
    if done.returncode or bad:
        sys.exit(f"ngspice failed in {name} (exit {done.returncode}): {bad[:2]}")
    return log


# SEARCH ON THE WHOLE CIRCUIT
subprocess.run(["iverilog", "-g2012", "-o", str(RUN / "lumquad_cal.vvp"), str(ROOT / "rtl/lumquad_cal.sv")], check=True)
stop = RESET + CYCLES * PERIOD
ngspice("search", ["filter_core.spice", "cosim.spice"], "\n".join([
    ".options method=gear reltol=1e-4",
    ".control",
    "set num_threads=1",
    "set numdgt=15",
    "save v(clk) v(rst_n) v(locked) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)",
    f"tran 20n {stop:.6g} 0 20n",
    "wrdata search.txt v(clk) v(rst_n) v(locked) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)",
    ".endc"]))
trace = read_wrdata(RUN / "search.txt", 10)
try:
    cycles, code = lock(trace[:, 0], trace[:, 1], trace[:, 2], trace[:, 3], [trace[:, 4 + bit] for bit in range(7)], SUPPLY)
except NotLocked as failure:
    # A search that never locks is a result, not a broken run: it is scored as one cycle past the record,
    # with whatever code the pins hold at the end.
    print(f"note: {failure}")
    cycles, code = CYCLES + 1, failure.code


# BAND-PASS PEAK AGAINST CODE
def sweep(codes):
    lines = [".control", "set num_threads=1"]
    for trial in codes:
        lines += [f"alterparam code = {trial}", "reset", "op",
                  "let hold_y = abs(v(xcore.y) - v(xcore.hold_y)) / 1k",
                  "let hold_zn1 = abs(v(xcore.zn1) - v(xcore.hold_zn1)) / 1k",
                  "if hold_y gt 20u or hold_zn1 gt 20u",
                  f"  echo Error: at code {trial} the operating point hold carries $&hold_y A at y and $&hold_zn1 A at zn1", "end",
                  "ac dec 200 30k 3meg", "let response = v(bp)/v(v3)",
                  f"wrdata ac{trial}.txt real(response) imag(response)"]
    ngspice(f"ac{codes[0]}_{codes[-1]}", ["filter_held.spice", "static_code.spice"], "\n".join(lines + [".endc"]))
    found = {}
    for trial in codes:
        table = read_wrdata(RUN / f"ac{trial}.txt", 2)
        found[trial] = f0_q(table[:, 0], table[:, 1] + 1j * table[:, 2])
    return found


low, high = max(code - 3, 0), min(code + 3, 127)
peaks = sweep(list(range(low, high + 1)))
for _ in range(4):
    f0s = [peaks[trial][0] for trial in sorted(peaks)]
    if np.any(np.diff(f0s) <= 0):
        raise MeasureError(f"f0 does not rise with the code: {[round(f / 1e3, 2) for f in f0s]} kHz")
    if f0s[0] > TONE and low > 0:
        low, more = max(low - 8, 0), range(max(low - 8, 0), low)
    elif f0s[-1] < TONE and high < 127:
        high, more = min(high + 8, 127), range(high + 1, min(high + 8, 127) + 1)
    else:
        break
    peaks |= sweep(list(more))
ideal = min(peaks, key=lambda trial: abs(peaks[trial][0] - TONE))
if ideal in (0, 127) and not min(f for f, _, _ in peaks.values()) <= TONE <= max(f for f, _, _ in peaks.values()):
    sys.exit("no code of the DAC brings f0 to 318 kHz")

f0, q, _ = peaks[code]
print(f"lock_cycles = {cycles}")
print(f"code = {code}")
print(f"ideal_code = {ideal}")
print(f"code_error = {abs(code - ideal)}")
print(f"f0_khz = {f0 / 1e3:.4f}")
print(f"q = {q:.4f}")
