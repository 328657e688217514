"""Types out tail_dac.spice: a base sink and 127 repeated unit cells."""

from pathlib import Path

UNIT = "sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
SWITCH = "sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"


def netlist(base_w, base_l):
    ports = "vdd vss tail vbn vbn_unit " + " ".join(f"code{k}" for k in range(7)) + " " + " ".join(f"codeb{k}" for k in range(7))
    ad = round(0.29 * base_w, 4)
    pd = round(2 * (base_w + 0.29), 4)
    lines = [
        "* Typed out by tail_dac.py; edit that script, not this file.",
        f".subckt tail_dac {ports}",
        "* The cells are switched at the drain, so codeb and vdd have no connection here.",
        "",
        "* BASE",
        f"Xbase tail vbn vss vss sky130_fd_pr__nfet_01v8 W={base_w} L={base_l} nf=1 ad={ad} as={ad} pd={pd} ps={pd} $ 3.35 uA, 15 units",
    ]
    lines += [
        "",
        "* UNIT CELLS",
        "* Each cell is a W=0.42 L=4 sink on vbn_unit (0.227 uA, about 0.14 V of VDS,sat) under a W=0.42 L=0.5 switch.",
        "* The switch is longer than minimum to keep its leakage off the tail at ff, 85 C.",
    ]
    nodes = []
    for bit in range(7):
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


if __name__ == "__main__":
    Path(__file__).with_suffix(".spice").write_text(netlist(3.5, 3))
