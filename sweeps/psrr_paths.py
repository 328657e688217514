"""Splits the psrr bench's supply rejection into the paths of each block, each block's vdd alone at AC 1
after the bench's own trim search, and writes sweeps/psrr_paths.md."""

import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = "psrr"


# GROUPS
# Each function takes one element line of a cell (its name and nodes) and names the group of its vdd.
def conveyor_group(name, nodes, is_pfet):
    others = set(nodes) - {"vdd"}
    if not others:
        return "dx_dummies"
    if others & {"p_d", "p_g"} and not others & {"p_oc", "p_zc"}:
        return "dx_load_xp"
    if others & {"n_d", "n_g"} and not others & {"n_oc", "n_zc"}:
        return "dx_load_xn"
    if others & {"p_oc", "xp"}:
        return "dx_out_xp"
    if others & {"n_oc", "xn"}:
        return "dx_out_xn"
    if others & {"p_zc", "zp1"}:
        return "dx_copy_zp1"
    if others & {"n_zc", "zn1"}:
        return "dx_copy_zn1"
    return "dx_other"


def ota_group(name, nodes, is_pfet):
    others = set(nodes) - {"vdd"}
    if is_pfet and "out" in others and "mirror" in others:
        return "ota_out_device"
    if is_pfet and others == {"mirror"}:
        return "ota_mirror_diode"
    if others == {"mirror"} or others == {"out"}:
        return "ota_wiring_" + others.pop()
    return "ota_other"


def bias_group(name, nodes, is_pfet):
    key = name.lower()
    for prefix, group in (("xvbp_", "bias_vbp"), ("xvbnc_source", "bias_vbnc_source"), ("xvbpc_", "bias_vbpc"),
                          ("xunit_source", "bias_unit_line"), ("xunit_switch", "bias_replica_gates")):
        if key.startswith(prefix):
            return group
    return "bias_other"


CELLS = {"dxccii": conveyor_group, "ota": ota_group, "bias_mirror": bias_group,
         "strongarm": lambda *a: "comparator", "clock_delay": lambda *a: "clock_delay"}
# Elements of lumquad_loop itself and of the bench, by instance name.
LOOP = {"xclamp_yp": "reset_clamps", "xclamp_zp": "reset_clamps",
        "xrelease_pullup": "latch_release", "xrelease_lift": "latch_release"}
TOP = {"ireference": "bench_reference", "rreference": "bench_reference"}


def split_cells(text, groups):
    """Gives each cell of CELLS one vdd port a group, appended to its ports."""
    out, cell, added, tied = [], None, [], None
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt" and fields[1] in CELLS:
            cell, added, tied = fields[1], [], []
            out.append(None)  # header, written at .ends
            header_at = len(out) - 1
            header = line
            continue
        if cell and fields and fields[0].lower() == ".ends":
            out[header_at] = header + " " + " ".join(f"vdd_{g}" for g in added)
            groups[cell] = list(added)
            out.append(line)
            cell = None
            continue
        if cell and fields and not line.startswith("*") and "vdd" in fields[1:]:
            name = fields[0]
            kind = name[0].lower()
            if kind == "x":
                nodes = [f for f in fields[1:] if "=" not in f][:-1]
                is_pfet = "pfet" in line
                count = len(nodes)
            else:  # C, R, V, I: two nodes
                nodes, is_pfet, count = fields[1:3], False, 2
            group = CELLS[cell](name, nodes, is_pfet)
            if group not in added:
                added.append(group)
            fields[1:1 + count] = [f"vdd_{group}" if n == "vdd" else n for n in fields[1:1 + count]]
            line = " ".join(fields)
        out.append(line)
    return "\n".join(out) + "\n"


def split_deck(text, groups):
    """Rewires lumquad_loop and the bench to the groups' supplies and replaces the psrr control block."""
    lines = text.splitlines()
    out, in_loop, sources = [], False, []
    params = set()
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt" and fields[1] == "lumquad_loop":
            in_loop = True
            out.append(line)
            continue
        if in_loop and fields and fields[0].lower() == ".ends":
            for group in sorted({g for gs in groups.values() for g in gs} | set(LOOP.values())):
                out.append(f"vg_{group} vdd_{group} vss dc {{vdd}} ac {{ac_{group}}}")
                params.add(group)
            in_loop = False
            out.append(line)
            continue
        if in_loop and fields:
            name = fields[0]
            subckt = next((f for f in reversed(fields) if "=" not in f), None)
            if name in LOOP:
                fields = [f"vdd_{LOOP[name]}" if f == "vdd" else f for f in fields]
                line = " ".join(fields)
            elif subckt in groups:
                at = len(fields) - 1 - fields[::-1].index(subckt)
                line = " ".join(fields[:at] + [f"vdd_{g}" for g in groups[subckt]] + fields[at:])
            out.append(line)
            continue
        if fields and fields[0] in TOP:
            group = TOP[fields[0]]
            fields = [f"vdd_{group}" if f == "vdd" else f for f in fields]
            line = " ".join(fields)
            if f"vg_{group}" not in sources:
                sources.append(f"vg_{group}")
                out.append(f"vg_{group} vdd_{group} 0 dc {{vdd}} ac {{ac_{group}}}")
                params.add(group)
        out.append(line)
    # Every group at AC 0 during the trim search; the psrr bench's own control block is replaced.
    text = "\n".join(out) + "\n"
    blocks = re.findall(r"^\.control\n.*?^\.endc\n", text, flags=re.S | re.M)
    psrr = next(b for b in blocks if "psrr_db" in b)
    names = sorted(params)
    control = [".control", "alterparam tone_ac = 0"]
    for name in names:
        control += [f"alterparam ac_{name} = 1", "reset", "ac lin 1 318k 318k",
                    f"let re_{name} = real(v(bp))", f"let im_{name} = imag(v(bp))",
                    f"echo path {name} $&re_{name} $&im_{name}", f"alterparam ac_{name} = 0"]
    control += [f"alterparam ac_{name} = 1" for name in names]
    control += ["reset", "ac lin 1 318k 318k", "let re_all = real(v(bp))", "let im_all = imag(v(bp))",
                "echo whole $&re_all $&im_all", ".endc"]
    text = text.replace(psrr, "\n".join(control) + "\n")
    text = text.rstrip()
    if text.lower().endswith("\n.end"):
        text = text[:-4]
    text += "\n.param " + " ".join(f"ac_{name}=0" for name in names) + "\n.end\n"
    return text, names


def run_corner(config, corner, schematic, reuse):
    where = ROOT / "build" / "psrr_paths" / corner
    base = where / "base"
    command = ["signoff", "sim", config, BENCH, "--corner", corner, "--samples", "0", "--out", str(base)]
    if schematic:
        command.append("--schematic")
    log = base / "signoff.log"
    if not (reuse and log.exists()):
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        base.mkdir(parents=True, exist_ok=True)
        log.write_text(done.stdout + done.stderr)
    found = re.search(r"psrr_db=([-\d.e+]+)", log.read_text())
    if not found:
        return corner, None, None, log.read_text()
    bench_db = float(found.group(1))
    run = base / "spec" / BENCH / corner
    groups = {}
    cells = split_cells((run / "cells.spice").read_text(), groups)
    deck, names = split_deck((run / "run.sp").read_text(), groups)
    split = where / "split"
    split.mkdir(parents=True, exist_ok=True)
    (split / "cells.spice").write_text(cells)
    (split / "run.sp").write_text(deck)
    leftover = [line.split()[0] for line in (cells + deck).splitlines()
                if "vdd" in line.split()[1:] and not line.lower().startswith((".subckt", "vsupply", "xcore", "xloop"))
                and line.split()[-1] not in groups]
    env = dict(os.environ, SPICE_USERINIT_DIR=str(base / "spice"))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=split, capture_output=True, text=True, env=env)
    (split / "run.log").write_text(done.stdout + done.stderr)
    paths = {}
    whole = None
    for line in done.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["path"] and len(fields) == 4:
            paths[fields[1]] = complex(float(fields[2]), float(fields[3]))
        if fields[:1] == ["whole"] and len(fields) == 3:
            whole = complex(float(fields[1]), float(fields[2]))
    if whole is None:
        return corner, None, None, done.stdout[-3000:] + done.stderr[-3000:]
    return corner, (bench_db, whole, paths, leftover), names, ""


def db(value):
    return -20 * math.log10(abs(value)) if abs(value) > 0 else float("inf")


# Blocks: groups that share a gate reference would show large opposite parts alone (a mirror's diode and
# its output device; an output stage and its Z copy, whose gates the follower loop moves together), so the
# first table sums them into the blocks of the circuit, and the second gives the groups.
BLOCKS = [("bench iref 10 MOhm", ("bench_",)), ("bias mirror", ("bias_",)), ("OTA mirror load", ("ota_",)),
          ("conveyor xp follower loads", ("dx_load_xp",)), ("conveyor xn follower loads", ("dx_load_xn",)),
          ("conveyor xp output stage + ZP1 copy", ("dx_out_xp", "dx_copy_zp1")),
          ("conveyor xn output stage + ZN1 copy", ("dx_out_xn", "dx_copy_zn1")),
          ("conveyor dummies and wiring", ("dx_dummies", "dx_other")),
          ("comparator", ("comparator",)), ("clock delay cell", ("clock_delay",)),
          ("reset clamps", ("reset_clamps",)), ("latch release", ("latch_release",))]


def blocks(paths):
    out = {}
    for block, prefixes in BLOCKS:
        members = [name for name in paths if name.startswith(prefixes)]
        if members:
            out[block] = sum(paths[name] for name in members)
    rest = [name for name in paths if not any(name.startswith(p) for _, ps in BLOCKS for p in ps)]
    for name in rest:
        out[name] = paths[name]
    return out


def rows(paths, whole):
    lines = []
    for name, value in sorted(paths.items(), key=lambda item: -abs(item[1])):
        share = (value * whole.conjugate()).real / abs(whole) ** 2
        lines.append(f"| {name} | {abs(value) * 1e3:.3f} | {math.degrees(cmath.phase(value)):.1f} | {db(value):.1f} "
                     f"| {share * 100:+.1f} % |")
    return lines


def table(corner, result):
    bench_db, whole, paths, leftover = result
    total = sum(paths.values())
    lines = [f"### {corner}", "",
             f"psrr bench {bench_db:.2f} dB; split deck, every group at AC 1: {db(whole):.2f} dB; complex sum of "
             f"the paths: {db(total):.2f} dB (sum against whole: {abs(total - whole) / abs(whole) * 100:.3f} %)."]
    if leftover:
        lines.append(f"Elements left on the shared vdd: {len(leftover)} ({'; '.join(leftover[:3])})")
    head = ["| {} | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |",
            "|---|---|---|---|---|"]
    lines += ["", head[0].format("block"), head[1]] + rows(blocks(paths), whole)
    lines.append(f"| whole | {abs(whole) * 1e3:.3f} | {math.degrees(cmath.phase(whole)):.1f} | {db(whole):.2f} | |")
    # The loads and the stages of one follower share its loop, which moves p_g (n_g) with whichever of their
    # supplies moves, so each follower's side is also given whole.
    sides = {"conveyor xp side, loads + stage + ZP1 copy": ("dx_load_xp", "dx_out_xp", "dx_copy_zp1"),
             "conveyor xn side, loads + stage + ZN1 copy": ("dx_load_xn", "dx_out_xn", "dx_copy_zn1"),
             "everything but the OTA": tuple(name for name in paths if not name.startswith("ota_"))}
    lines += ["", head[0].format("sum"), head[1]] + rows(
        {name: sum(paths.get(m, 0) for m in members) for name, members in sides.items()}, whole)
    lines += ["", head[0].format("group"), head[1]] + rows(paths, whole)
    lines.append(f"| whole | {abs(whole) * 1e3:.3f} | {math.degrees(cmath.phase(whole)):.1f} | {db(whole):.2f} | |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--config", default="signoff/lumquad.toml")
    parser.add_argument("--schematic", action="store_true")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--record")
    parser.add_argument("--append", action="store_true", help="add to the record instead of writing it anew")
    parser.add_argument("--reuse", action="store_true", help="keep an earlier signoff run of the bench")
    args = parser.parse_args()
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda c: run_corner(args.config, c, args.schematic, args.reuse), args.corners))
    text, failed = [], 0
    for corner, result, names, log in results:
        if result is None:
            failed += 1
            text.append(f"### {corner}\n\nRUN FAILED\n\n```\n{log[-2000:]}\n```\n")
        else:
            text.append(table(corner, result))
    report = "\n".join(text)
    print(report)
    if args.record:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True).stdout.strip()
        head = ["# Supply rejection by path", "",
                f"Written by sweeps/psrr_paths.py (`make psrr_paths`) from commit {commit}, config {args.config}"
                + (", schematic" if args.schematic else ", conveyor and OTA extracted") + ". Each path is v(bp) at "
                "318 kHz for 1 V AC on that group's vdd alone, at the psrr bench's trimmed code.", ""]
        path = ROOT / args.record
        if args.append and path.exists():
            path.write_text(path.read_text() + f"\nConfig {args.config}:\n\n" + report)
        else:
            path.write_text("\n".join(head) + "\n" + report)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
