#!/usr/bin/env python3
"""CLK->Q of every flip-flop at one Liberty table point, on each of its netlists (shares no code with char/).

The point is the characteriser's table point (3,3): CLK ramp of 0.1225 ns from 20 to 80 % (linear, 0-100 % in
slew/0.6), Q loaded by 7.67 fF, D settled long before the edge, RESET_B/SET_B high. Both edges: CLK rises with
D = 1 (Q rises), then with D = 0 (Q falls); delay from CLK 50 % to Q 50 %. One ngspice batch run per netlist,
at most --jobs at a time.

Views: schematic (cells/ or the kit's spice library), c (C-only extraction), magic (Magic's own extresist R+C
netlist), pex (the library's R+C netlist: each capacitance once, signoff/pex.py).

usage: clkq.py --corner tt --build build --out F.json [--views schematic c magic pex] [--cells C ...] [--jobs N]
(prints the table in Markdown; exits 1 if any run gave no measurement)
"""
import argparse
import concurrent.futures
import json
import os
import re
import subprocess
import tempfile

import common

SLEW = 0.1225e-9     # 20-80 %
LOAD = 7.67e-15
HALF = 10e-9         # CLK high and low time: every flip-flop settles in it at ss
PDK_SPICE = os.path.join(common.PDK_ROOT, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def netlist(cell, view, build):
    """(netlist path, None) of a flip-flop's view, or (None, why it is missing)"""
    kit = cell.startswith("sky130_fd_sc_hd__")
    if view == "schematic":
        p = PDK_SPICE if kit else common.schematic(cell)
    else:
        d = os.path.join(build, "kit" if kit else "cells", cell)
        p = os.path.join(d, cell + {"c": "_pex_c", "magic": "_pex_magic", "pex": "_pex"}[view] + ".spice")
    return (p, None) if os.path.isfile(p) else (None, f"{p} missing")


def measure(cell, view, corner, build, work):
    path, why = netlist(cell, view, build)
    if path is None:
        raise RuntimeError(why)
    vdd = common.CORNERS[corner][0]
    ff = common.FF(cell, path, "kit" if cell.startswith("sky130_fd_sc_hd__") else view)
    ramp = SLEW / 0.6
    edges = [HALF, 3 * HALF, 5 * HALF]            # CLK rises: loads D = 0, captures 1, captures 0
    clk = [(0, 0)]
    for t in edges:
        clk += [(t, 0), (t + ramp, vdd), (t + HALF, vdd), (t + HALF + ramp, 0)]
    dat = [(0, 0), (2 * HALF, 0), (2 * HALF + ramp, vdd), (4 * HALF, vdd), (4 * HALF + ramp, 0)]
    pwl = lambda pts: "pwl(" + " ".join(f"{a:.6e} {b:g}" for a, b in pts) + ")"
    h = vdd / 2
    deck = [f"* CLK->Q at slew {SLEW * 1e9:g} ns, load {LOAD * 1e15:g} fF: {cell} ({view}) at {corner}",
            common.header(corner, build, kit=ff.kit), f".include {path}",
            f"Vdd vdd 0 {vdd}", f"VC clk 0 {pwl(clk)}", f"VD d 0 {pwl(dat)}",
            ff.instance("XFF", {"CLK": "clk", "D": "d", "Q": "q"}, vdd="vdd"),
            f"CL q 0 {LOAD:g}",
            ".options reltol=1e-4 method=gear",
            f".tran 1p {6 * HALF:g} 0 5p",
            f".meas tran rise TRIG v(clk) VAL={h} TD={edges[1] - 1e-10:g} RISE=1 TARG v(q) VAL={h} TD={edges[1]:g} RISE=1",
            f".meas tran fall TRIG v(clk) VAL={h} TD={edges[2] - 1e-10:g} RISE=1 TARG v(q) VAL={h} TD={edges[2]:g} FALL=1",
            ".end"]
    os.makedirs(work, exist_ok=True)
    sp = os.path.join(work, f"clkq_{cell}_{view}_{corner}.spice")
    open(sp, "w").write("\n".join(deck) + "\n")
    p = subprocess.run(["ngspice", "-b", sp], capture_output=True, text=True, cwd=work, timeout=1800)
    out = p.stdout + p.stderr
    open(sp[:-6] + ".log", "w").write(out)
    vals = {}
    for k in ("rise", "fall"):
        m = re.search(rf"^{k}\s*=\s*([-+0-9.eE]+)", out, re.M)
        if not m:
            raise RuntimeError(f"{cell} {view}: no measurement '{k}' (see {sp[:-6]}.log)")
        vals[k] = float(m.group(1))
        if not 0 < vals[k] < HALF:
            raise RuntimeError(f"{cell} {view}: CLK->Q {k} {vals[k]:g} s outside (0, {HALF:g})")
    return vals


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--build", default="build")
    ap.add_argument("--views", nargs="+", default=["schematic", "c", "magic", "pex"])
    ap.add_argument("--cells", nargs="*", default=None)
    ap.add_argument("--out", required=True)
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    a = ap.parse_args()
    cells = a.cells or [f.name for f in common.library_ffs(a.build)] + common.KIT_FFS
    work = tempfile.mkdtemp(prefix="clkq_", dir=os.path.abspath(a.build))
    res, errs = {}, []
    with concurrent.futures.ThreadPoolExecutor(a.jobs) as ex:
        jobs = {ex.submit(measure, c, v, a.corner, os.path.abspath(a.build), work): (c, v) for c in cells for v in a.views}
        for j in concurrent.futures.as_completed(jobs):
            c, v = jobs[j]
            try:
                res.setdefault(c, {})[v] = j.result()
            except Exception as e:
                errs.append(str(e))
    json.dump({"corner": a.corner, "slew_ns": SLEW * 1e9, "load_fF": LOAD * 1e15, "views": a.views,
               "cells": {c: res.get(c, {}) for c in cells}, "errors": errs}, open(a.out, "w"), indent=1)
    print("| flip-flop | " + " | ".join(f"{v} rise / fall ps" for v in a.views) + " |")
    print("|---|" + "---|" * len(a.views))
    for c in cells:
        r = res.get(c, {})
        print(f"| {c} | " + " | ".join(f"{r[v]['rise'] * 1e12:.0f} / {r[v]['fall'] * 1e12:.0f}" if v in r else "-"
                                       for v in a.views) + " |")
    for e in errs:
        print("ERROR", e)
    return 1 if errs else 0


if __name__ == "__main__":
    raise SystemExit(main())
