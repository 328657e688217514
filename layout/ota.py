import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from devices import Canvas, Row, tap_ring  # noqa: E402

WIDTH_N, WIDTH_P, LENGTH_N, LENGTH_P = 20, 8, 4, 3
SD = 0.6
TRACK = 0.5

canvas = Canvas("ota")

# INPUT QUAD
# Two rows, each a shared tail between one device of either side: AB over BA.
lower = Row(canvas, 0, 0, WIDTH_N, LENGTH_N, ["out", "inn", "tail", "inp", "mirror"], ["top", "top"], sd=SD)
upper = Row(canvas, 0, WIDTH_N + 3.5, WIDTH_N, LENGTH_N, ["mirror", "inp", "tail", "inn", "out"], ["bottom", "bottom"], sd=SD)
left, right = lower.columns[0][1:], lower.columns[2][1:]
middle = lower.columns[1][1:]

# Gate tracks between the rows
inn_track = (WIDTH_N + 1.1, WIDTH_N + 1.1 + TRACK)
inp_track = (WIDTH_N + 1.9, WIDTH_N + 1.9 + TRACK)
canvas.pin("m2", "inn", left[1], inn_track[0], right[0], inn_track[1])
canvas.pin("m2", "inp", left[1], inp_track[0], right[0], inp_track[1])
for row, half in ((upper, 0), (lower, 1)):
    for net, x1, x2, pad in row.gates:
        track = inp_track if net == "inp" else inn_track
        strip = (pad.left, pad.left + 0.7) if half == 0 else (pad.right - 0.7, pad.right)
        if row is upper:
            canvas.rect("m1", strip[0], track[0], strip[1], pad.bottom)
        else:
            canvas.rect("m1", strip[0], pad.top, strip[1], track[1])
        canvas.via(strip[0], track[0], strip[1], track[1], "m1", "m2")

# Shared tail
canvas.pin("m1", "tail", middle[0], lower.top, middle[1], upper.y)

# Drain tracks below the quad
out_track = (-0.8, -0.3)
mirror_track = (-1.6, -1.1)
canvas.rect("m2", left[0], out_track[0], right[1], out_track[1])
canvas.rect("m2", left[0], mirror_track[0], right[1], mirror_track[1])
canvas.rect("m1", left[0], out_track[0], left[1], 0)
canvas.via(left[0], out_track[0], left[1], out_track[1], "m1", "m2")
canvas.rect("m1", right[0], mirror_track[0], right[1], 0)
canvas.via(right[0], mirror_track[0], right[1], mirror_track[1], "m1", "m2")

# SUBSTRATE RING
tap_ring(canvas, -1.0, -2.0, upper.right + 1.0, upper.top + 1.1, kind="p")
canvas.label("m1", "vss", upper.right / 2, -2.0 - 0.2)

# MIRROR LOAD
# The load's columns are widened by the difference in length, so that they sit over the pair's columns.
load = Row(canvas, 0, upper.top + 4.3, WIDTH_P, LENGTH_P, ["mirror", "mirror", "vdd", "mirror", "out"], ["bottom", "bottom"],
           kind="p", sd=SD + LENGTH_N - LENGTH_P)
pads = [pad for *_, pad in load.gates]
canvas.rect("m1", left[0], pads[0].bottom, pads[-1].right, pads[0].top)
canvas.rect("m1", left[0], pads[0].bottom, left[1], load.y)
ring = tap_ring(canvas, -1.0, upper.top + 2.85, load.right + 1.0, load.top + 0.8, kind="n")
canvas.rect("m1", middle[0], load.top, middle[1], ring.top)
canvas.label("m1", "vdd", load.right / 2, ring.top - 0.2)

# DRAIN RISERS
# Upper row and load drains meet on m2 over their columns; m3 takes each down to the lower row's track.
middle_y = upper.y + WIDTH_N / 2
for (x1, x2), track in ((left, mirror_track), (right, out_track)):
    canvas.via(x1, load.y + 0.2, x2, load.y + 0.7, "m1", "m2")
    canvas.via(x1, middle_y - 0.25, x2, middle_y + 0.25, "m1", "m3")
    canvas.rect("m2", x1, middle_y - 0.25, x2, load.y + 0.7)
    canvas.rect("m3", x1, track[0], x2, middle_y + 0.25)
    canvas.via(x1, track[0], x2, track[1], "m2", "m3")
canvas.label("m2", "out", right[0] + SD / 2, (middle_y + load.y) / 2)

canvas.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota.gds")
