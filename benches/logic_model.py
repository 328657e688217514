import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.lock import code_at, edges  # noqa: E402
from measure.table import MeasureError, read_wrdata  # noqa: E402
from model.simulate import PERIOD, RESET, TONE, TYPICAL, calibrate, ideal_code, response  # noqa: E402

RUN = Path(os.environ.get("SIGNOFF_DIR", "build/logic")) / "model"
LOCK_LIMIT = 60       # clock cycles from the last reset release
F0_LIMIT = 0.05       # calibrated f0 against 318 kHz
CODE_LIMIT = 1        # steps from the model's ideal code
DECISION_DELAY = 0.0  # the ideal model's followers have no lag to match


def ota_for_code(code):
    """OTA scaled so that the bench's f0 sits at 318 kHz on the given code.

    gm_ref and every tail current scale together, as a wider pair with more current would, so gm over the
    tail current at each code stays that of the typical pair and the OTA's compression stays a MOS pair's.
    """
    tail = TYPICAL["i_base"] + code * TYPICAL["i_bit0"]
    # The 0.5 pF on bp is copied into y against C2, and R1 returns through the 100 Ohm of vcm, so the
    # bench's f0 sits about 1 % above the formula's.
    loads = (TYPICAL["c2"] - 0.5e-12) * (TYPICAL["r1"] - 100) / (TYPICAL["c2"] * TYPICAL["r1"])
    gm_ref = loads * TYPICAL["gm_ref"] / (tail / TYPICAL["i_ref"]) ** TYPICAL["gm_exponent"]
    scale = gm_ref / TYPICAL["gm_ref"]
    currents = ["i_base", "i_ref", *(f"i_bit{bit}" for bit in range(7))]
    return {"gm_ref": gm_ref, **{name: scale * TYPICAL[name] for name in currents}}


# CASES
# name, parameter changes, comparator offset, tone amplitude, reset pulses.
# A comparator offset adds to the BP-XN offset with the opposite sign, so the pairs below give
# -10.8 mV and +10.8 mV of combined offset (3 sigma at the 2 mV and 3 mV budgets), split both ways.
MID_PASS = RESET + 30 * PERIOD
CASES = [
    ("typical", {}, 0.0, 0.02, ()),
    ("offset_comparator_plus", {"vos": -4.8e-3}, 6e-3, 0.02, ()),
    ("offset_bpxn_minus", {"vos": -9e-3}, 1.8e-3, 0.02, ()),
    ("offset_comparator_minus", {"vos": 4.8e-3}, -6e-3, 0.02, ()),
    ("offset_bpxn_plus", {"vos": 9e-3}, -1.8e-3, 0.02, ()),
    ("range_low", ota_for_code(2), 0.0, 0.02, ()),
    ("range_high", ota_for_code(125), 0.0, 0.02, ()),
    ("no_tone_plus", {"vos": 2e-3}, 0.0, 0.0, ()),
    ("no_tone_minus", {"vos": -2e-3}, 0.0, 0.0, ()),
    ("reset_in_pass", {}, 0.0, 0.02, ((MID_PASS, MID_PASS + 2 * PERIOD),)),
]


def codes_per_cycle(trace, vdig):
    """Code one quarter period after each rising clock edge that follows the last reset release."""
    data = read_wrdata(trace, 10)
    time = data[:, 0]
    release = edges(time, data[:, 2], vdig / 2)[-1]
    rising = edges(time, data[:, 1], vdig / 2)
    rising = rising[(rising > release) & (rising + PERIOD / 4 < time[-1])]
    bits = [data[:, 4 + bit] for bit in range(7)]
    reset_code = int(code_at(time, bits, vdig / 2, [release - PERIOD / 4])[0])
    return reset_code, code_at(time, bits, vdig / 2, rising + PERIOD / 4), data[:, 3].max() > vdig / 2


def search_case(folder, changes, offset, reset_pulses):
    misses = []
    parameters = TYPICAL | changes
    ideal = ideal_code(folder, parameters)
    try:
        result = calibrate(folder, parameters, offset, DECISION_DELAY, reset_pulses=reset_pulses)
    except MeasureError as error:
        return f"ideal {ideal}", [f"search did not hold: {error}"]
    f0, q = response(folder, parameters, result.code)
    error = f0 / TONE - 1
    cycles = result.lock_cycles if result.locked else "never"
    figures = f"lock {cycles} cycles, code {result.code}, ideal {ideal}, f0 {f0 / 1e3:.2f} kHz ({100 * error:+.2f} %), q {q:.3f}"
    if not result.locked or result.lock_cycles > LOCK_LIMIT:
        misses.append(f"lock not within {LOCK_LIMIT} cycles")
    if abs(result.code - ideal) > CODE_LIMIT:
        misses.append(f"code more than {CODE_LIMIT} step from ideal")
    if abs(error) > F0_LIMIT:
        misses.append(f"f0 outside +-{100 * F0_LIMIT:.0f} %")
    return figures, misses


def no_tone_case(folder, changes, offset):
    parameters = TYPICAL | changes
    result = calibrate(folder, parameters, offset, DECISION_DELAY, tone_amplitude=0.0)
    reset_code, codes, locked_seen = codes_per_cycle(result.trace, parameters["vdig"])
    restarts = [index for index in range(1, len(codes) - 1)
                if codes[index] == reset_code and codes[index - 1] != reset_code and index > 4]
    figures = f"locked {'seen' if locked_seen else 'never'}, reset code {reset_code}, restarts at cycles {restarts}"
    misses = []
    if locked_seen:
        misses.append("locked rose without a tone")
    if not restarts:
        misses.append("the search did not return to the reset code")
    elif not any(code != reset_code for code in codes[restarts[0]:]):
        misses.append("the search did not start again after the restart")
    return figures, misses


failures = 0
for name, changes, offset, amplitude, reset_pulses in CASES:
    folder = RUN / name
    folder.mkdir(parents=True, exist_ok=True)
    if amplitude:
        figures, misses = search_case(folder, changes, offset, reset_pulses)
    else:
        figures, misses = no_tone_case(folder, changes, offset)
    settings = f"vos {1e3 * changes.get('vos', 0):+.1f} mV, comparator {1e3 * offset:+.1f} mV"
    if "gm_ref" in changes:
        settings += f", gm_ref {1e6 * changes['gm_ref']:.1f} uS, i_ref {1e6 * changes['i_ref']:.2f} uA"
    verdict = "pass" if not misses else "FAIL " + "; ".join(misses)
    print(f"{name:24s} {settings}: {figures}: {verdict}")
    failures += bool(misses)

print(f"model_failures {failures}")
