import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
BITS = 7
REPLICAS = 16  # units on the bias mirror's unit line
UNIT = "sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26"
SWITCH = "sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
BASE_W, BASE_L, BASE_UA, BASE_UNITS = 2.92, 3, 2.7, 12

REPLICA_BEGIN = "* Written by spice/tail_dac.py down to the end marker; edit the script, not these lines."
REPLICA_END = "* End of the lines written by spice/tail_dac.py."


def diffusion(width):
    area = round(0.29 * width, 4)
    perimeter = round(2 * (width + 0.29), 4)
    return f"ad={area} as={area} pd={perimeter} ps={perimeter}"


def tail_dac():
    codes = " ".join(f"code{bit}" for bit in range(BITS))
    lines = [
        "* Written by spice/tail_dac.py; edit the script, not this file.",
        f".subckt tail_dac vss tail vbn vbn_unit {codes}",
        "",
        "* BASE",
        f"Xbase tail vbn vss vss sky130_fd_pr__nfet_01v8 W={BASE_W} L={BASE_L} nf=1 {diffusion(BASE_W)}"
        f" $ {BASE_UA} uA, {BASE_UNITS} units",
        "",
        "* UNIT CELLS",
        "* Each cell is a W=0.84 L=8 sink on vbn_unit (0.227 uA, about 0.14 V of VDS,sat) under a W=0.42 L=0.5 switch.",
        "* At W=0.42 L=4 the midscale step (64 units against 63) spread from -1.24 to +1.69 LSB over 30 samples at",
        "* tt, so the DAC was not monotonic on three of them. Four times the area halves the spread.",
        "* The switch is longer than minimum to keep its leakage off the tail at ff, 85 C.",
    ]
    nodes = []
    for bit in range(BITS):
        lines += ["", f"* bit {bit}"]
        for cell in range(2 ** bit):
            node = f"bit{bit}_{cell}"
            nodes.append(node)
            lines.append(f"Xswitch{bit}_{cell} tail code{bit} {node} vss {SWITCH}")
            lines.append(f"Xunit{bit}_{cell} {node} vbn_unit vss vss {UNIT}")
    lines += ["", "* WIRE ESTIMATES"]
    lines += [f"Cw_{node} {node} vss 2f" for node in nodes]
    lines += [".ends tail_dac", ""]
    return "\n".join(lines)


def replicas():
    lines = [REPLICA_BEGIN, "* Each replica is a DAC unit cell with its switch held on."]
    for unit in range(1, REPLICAS + 1):
        lines.append(f"Xunit{unit} unit_drain vbn_unit vss vss {UNIT}")
        lines.append(f"Xunit_switch{unit} vbn_unit vdd unit_drain vss {SWITCH}")
    lines.append(REPLICA_END)
    return lines


def bias_mirror(text):
    lines = text.split("\n")
    if lines.count(REPLICA_BEGIN) != 1 or lines.count(REPLICA_END) != 1:
        raise SystemExit("bias_mirror.spice must hold the replica markers once each")
    begin, end = lines.index(REPLICA_BEGIN), lines.index(REPLICA_END)
    return "\n".join(lines[:begin] + replicas() + lines[end + 1:])


def outputs():
    mirror = HERE / "bias_mirror.spice"
    return {HERE / "tail_dac.spice": tail_dac(), mirror: bias_mirror(mirror.read_text())}


# With --check, nothing is written and the exit code tells whether the committed files are current.
if __name__ == "__main__":
    stale = [path.name for path, text in outputs().items() if path.read_text() != text]
    if "--check" in sys.argv[1:]:
        if stale:
            sys.exit(f"out of date, run spice/tail_dac.py: {' '.join(stale)}")
    else:
        for path, text in outputs().items():
            path.write_text(text)
