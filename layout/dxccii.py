import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from devices import (BREAK, TAP_WIDTH, Canvas, Router, routed_row, span, tap_ring, tap_strip,  # noqa: E402
                     with_dummies)

PORTS = ["vdd", "vss", "vcm", "y", "xp", "xn", "xp_sense", "xn_sense", "zp1", "zn1", "vbn", "vbnc", "vbp",
         "vbpc", "vbnc_p", "vbnc_n", "cc_p", "cc_n"]
MARGIN = 1.0         # ring to the widest row
WELL_GAP = 0.85      # p ring to n ring, outer edges

# The followers' high-impedance nodes. Their drains are contacted at the foot alone, which takes about 10 fF of
# li coupling off each. The few kOhm of diffusion left in series carry 5 uA into a node of megohms.
QUIET = ["p_g", "n_g"]


def chain(*parts):
    nets = list(parts[0])
    for part in parts[1:]:
        assert part[0] == nets[-1], (nets[-1], part[0])
        nets += part[1:]
    return nets


def string(drain, name):
    """Three W=4 L=2 sink units in series, from vss up to drain."""
    return ["vss", "vbn", f"{name}_2", "vbn", f"{name}_1", "vbn", drain]


def down(part):
    return part[::-1]


def fingers(source, gate, drain, count):
    nets = [source]
    for index in range(count):
        nets += [gate, drain if index % 2 == 0 else source]
    return nets


def tail_pair(drain):
    return ["vss", "vbn", drain, "vbn", "vss"]


# FLOORPLAN
# Three regions, bottom to top: the followers' NMOS, the PMOS, and the NMOS sinks. Each row is (width, length,
# nets, lvt, flip); a flipped row has its pads below it. The xp follower's p_g is its most sensitive node
# (about 1 degree of margin for each 10 fF), so its cascode, output devices and loads are stacked across the
# first well edge. The output cascodes meet their sinks across the second.
FOLLOWERS = [
    # tails: xp in the outer pairs, the two xn tails crossed in the middle
    (4, 2, chain(tail_pair("p_t"), tail_pair("p_t"), tail_pair("n_ta"), tail_pair("n_tb"), tail_pair("p_t"),
                 tail_pair("n_tb"), tail_pair("n_ta"), tail_pair("p_t"), tail_pair("p_t")), False, False),
    # xp pair, ABBA in W=12 halves
    (12, 4, ["p_qd", "xp_sense", "p_t", "y", "cc_p", "y", "p_t", "xp_sense", "p_qd"], True, False),
    # xn pairs, each ABBA in W=16 halves
    (16, 6, ["n_qd", "xn_sense", "n_ta", "vcm", "cc_n", "vcm", "n_ta", "xn_sense", "n_qd",
             "y", "n_tb", "vcm", "cc_n", "vcm", "n_tb", "y", "n_qd"], True, False),
    # pair cascodes in W=15 fingers, each p_g and n_g under its output devices
    (15, 1, fingers("n_qd", "vbnc_n", "n_d", 8) + [BREAK] + fingers("cc_n", "vbnc_n", "n_g", 8), True, True),
    (15, 1, fingers("cc_p", "vbnc_p", "p_g", 10) + [BREAK] + fingers("p_qd", "vbnc_p", "p_d", 10), True, True),
]

LOADS = [
    # output devices with their copies on one gate line: OZZO at L=1, OZZOOZ at L=5
    (8, [1] * 4 + [5] * 6,
     ["p_oc", "p_g", "vdd", "p_g", "p_zc", "p_g", "vdd", "p_g", "p_oc", BREAK,
      "n_oc", "n_g", "vdd", "n_g", "n_zc", "n_g", "vdd", "n_g", "n_oc", "n_g", "vdd", "n_g", "n_zc"], True, True),
    # xp loads ABBAABBAAB
    (16, 2, ["p_d", "p_d", "vdd", "p_d", "p_g", "p_d", "vdd", "p_d", "p_d", "p_d", "vdd", "p_d", "p_g", "p_d",
             "vdd", "p_d", "p_d", "p_d", "vdd", "p_d", "p_g"], True, False),
    # xn loads ABBAABBA, then their cascodes in W=16 fingers
    (12, 4, ["n_ds", "n_d", "vdd", "n_d", "n_gs", "n_d", "vdd", "n_d", "n_ds", "n_d", "vdd", "n_d", "n_gs", "n_d",
             "vdd", "n_d", "n_ds"], True, False),
    (16, 1, fingers("n_ds", "vbpc", "n_d", 8) + [BREAK] + fingers("n_gs", "vbpc", "n_g", 8), True, False),
    # output and copy cascodes, OZZO on each side
    (16, 1, ["p_oc", "vbpc", "xp", BREAK, "zp1", "vbpc", "p_zc", "vbpc", "zp1", BREAK, "xp", "vbpc", "p_oc", BREAK,
             "n_oc", "vbpc", "xn", BREAK, "zn1", "vbpc", "n_zc", "vbpc", "zn1", BREAK, "xn", "vbpc", "n_oc"],
     True, True),
]

SINKS = [
    # sink cascodes, each output's pair around its copy's
    (4, 1, ["p_om", "vbnc", "xp", BREAK, "zp1", "vbnc", "p_zm", "vbnc", "zp1", BREAK, "xp", "vbnc", "p_om", BREAK,
            "n_om", "vbnc", "xn", BREAK, "zn1", "vbnc", "n_zm", "vbnc", "zn1", BREAK, "xn", "vbnc", "n_om"],
     False, False),
    # xn and zn1 strings OZZOOZ, then xp and zp1 strings OOZZOO over ZZOOZZ
    (4, 2, chain(down(string("n_om", "n_os0")), string("n_zm", "n_zs0"), down(string("n_zm", "n_zs1")),
                 string("n_om", "n_os1"), down(string("n_om", "n_os2")), string("n_zm", "n_zs2")), False, False),
    (4, 2, chain(string("p_om", "p_os0"), down(string("p_om", "p_os1")), string("p_zm", "p_zs0"),
                 down(string("p_zm", "p_zs1")), string("p_om", "p_os2"), down(string("p_om", "p_os3"))), False, False),
    (4, 2, chain(string("p_zm", "p_zs2"), down(string("p_zm", "p_zs3")), string("p_om", "p_os4"),
                 down(string("p_om", "p_os5")), string("p_zm", "p_zs4"), down(string("p_zm", "p_zs5"))), False, False),
]

canvas = Canvas("dxccii")
router = Router(canvas, quiet=QUIET)
regions = []
for rows, kind in ((FOLLOWERS, "n"), (LOADS, "p"), (SINKS, "n")):
    regions.append([(width, *with_dummies(nets, length, kind), lvt, flip, kind)
                    for width, length, nets, lvt, flip in rows])
every_row = [row for region in regions for row in region]
uses = Counter(net for _, nets, *_ in every_row for net in nets if net != BREAK)
routed = {net for net, count in uses.items() if count > 1 or net in PORTS}
inner = max(span(nets, length) for _, nets, length, *_ in every_row) + 2 * MARGIN


def stack(region, strip_y):
    """Rows bottom up from the ring's lower side, a tap strip between each two. Returns the ring's inner top."""
    for index, (width, nets, length, lvt, flip, kind) in enumerate(region):
        if index:
            tap_strip(canvas, 0, strip_y, inner, kind="p" if kind == "n" else "n")
        x = (inner - span(nets, length)) / 2
        _, strip_y = routed_row(canvas, router, strip_y, x, width, length, nets, routed, kind=kind, lvt=lvt,
                                flip=flip, bare=QUIET)
    return strip_y


# REGIONS
bottom = 0.0
rings = []
for region in regions:
    kind = region[0][-1]
    top = stack(region, bottom - TAP_WIDTH)
    rings.append(tap_ring(canvas, 0, bottom, inner, top, kind="p" if kind == "n" else "n"))
    canvas.label("m1", "vss" if kind == "n" else "vdd", inner / 2, bottom - TAP_WIDTH / 2)
    bottom = top + TAP_WIDTH + WELL_GAP + TAP_WIDTH

# The two vss rings meet on m2 up both sides, over the n ring's m1
for x1 in (-TAP_WIDTH, inner):
    canvas.rect("m2", x1, rings[0].top - TAP_WIDTH, x1 + TAP_WIDTH, rings[2].bottom + TAP_WIDTH)
    for ring in (rings[0], rings[2]):
        y = ring.top - TAP_WIDTH if ring is rings[0] else ring.bottom
        canvas.via(x1, y, x1 + TAP_WIDTH, y + TAP_WIDTH, "m1", "m2")

# WIRING
router.finish(0, inner, rings[-1].top - TAP_WIDTH, ports=[net for net in PORTS if net not in ("vdd", "vss")])

canvas.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/dxccii.gds")
