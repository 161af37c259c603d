#!/usr/bin/env python3
"""Per-pin TritonRoute access-point count for every signal pin of every cell.

usage: pin_access.py --lef L.lef [..] --work DIR --result RESULT.txt [--jobs N] [--min 2]
env:   TECH_LEF PLACE_SITE TRACKS_TCL (as for flow/pin_access.tcl)
One openroad process per (cell, pin) (0.2-6 s each), N in parallel. Valid APs = valid planar +
valid via APs from the pin-access summary; a pin also needs one or more via APs. RESULT gets PASS/FAIL;
DIR/pin_access.txt the table.
"""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lefcells import parse_lef, classify, signal_pins  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))


def run(cell, pin, lefs, work):
    wd = os.path.join(work, "%s__%s" % (cell, pin))
    env = dict(os.environ, CELL=cell, PIN=pin, WORK=wd, SC_LEF=" ".join(lefs))
    p = subprocess.run(["openroad", "-no_init", "-exit", os.path.join(HERE, "pin_access.tcl")],
                       env=env, capture_output=True, text=True, timeout=600)
    log = p.stdout + p.stderr
    os.makedirs(wd, exist_ok=True)
    with open(os.path.join(wd, "log.txt"), "w") as f:
        f.write(log)
    val = {}
    for k in ("stdCellGenAp", "stdCellValidPlanarAp", "stdCellValidViaAp", "stdCellPinNoAp", "stdCellPinCnt"):
        m = re.search(r"#%s\s*=\s*(\d+)" % k, log)
        val[k] = int(m.group(1)) if m else None
    errs = [l for l in log.splitlines() if re.match(r"\[(ERROR|WARNING) (DRT|GRT|ODB|IFP)", l)
            and "DRT-0349" not in l and "LEFPARS-2008" not in l and "IFP-0028" not in l]
    return cell, pin, val, errs, p.returncode


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--lef", nargs="+", required=True)
    ap.add_argument("--work", required=True)
    ap.add_argument("--result", required=True)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--min", type=int, default=2)
    ap.add_argument("--cells-dir", default="cells")
    ap.add_argument("--only", default=None)
    a = ap.parse_args()
    macros = parse_lef(a.lef)
    folders = set(os.listdir(a.cells_dir)) if os.path.isdir(a.cells_dir) else set()
    jobs = []
    for n in sorted(macros):
        if a.only and not re.search(a.only, n):
            continue
        if not a.only and folders and n not in folders:
            continue
        if classify(n, macros[n], a.cells_dir) not in ("logic", "seq", "tie", "other"):
            continue
        for pin in sorted(signal_pins(macros[n])):
            jobs.append((n, pin))
    os.makedirs(a.work, exist_ok=True)
    with ThreadPoolExecutor(a.jobs) as ex:
        res = list(ex.map(lambda j: run(j[0], j[1], a.lef, a.work), jobs))
    bad = []
    lines = ["%-40s %-8s %6s %6s %6s %s" % ("cell", "pin", "genAP", "planar", "via", "valid")]
    for cell, pin, v, errs, rc in res:
        if v["stdCellValidViaAp"] is None or v["stdCellValidPlanarAp"] is None:
            valid = -1
        else:
            valid = v["stdCellValidViaAp"] + v["stdCellValidPlanarAp"]
        note = ""
        if valid < a.min:
            note = " <-- fewer than %d" % a.min
            bad.append("%s/%s=%d" % (cell, pin, valid))
        # a pin reached only in met1 must be left through the cell's own met1: in a block of hardened
        # flip-flops the router then cut through their wiring (DRT shorts and spacing at such pins)
        elif v["stdCellValidViaAp"] < 1:
            note = " <-- no via access point"
            bad.append("%s/%s=no via" % (cell, pin))
        if errs or rc:
            note += " <-- rc=%d %s" % (rc, errs[0] if errs else "")
            bad.append("%s/%s:%s" % (cell, pin, errs[0] if errs else "rc %d" % rc))
        lines.append("%-40s %-8s %6s %6s %6s %d%s" % (cell, pin, v["stdCellGenAp"], v["stdCellValidPlanarAp"],
                                                    v["stdCellValidViaAp"], valid, note))
    table = "\n".join(lines) + "\n"
    with open(os.path.join(a.work, "pin_access.txt"), "w") as f:
        f.write(table)
    print(table, end="")
    if not jobs:
        verdict = "FAIL no signal pins found"
    elif bad:
        verdict = "FAIL %d of %d pins: %s" % (len(bad), len(jobs), " ".join(bad[:12]))
    else:
        mn = min(r[2]["stdCellValidViaAp"] + r[2]["stdCellValidPlanarAp"] for r in res)
        verdict = "PASS %d pins of %d cells, every pin >= %d valid access points, one or more of them a via (min %d)" % (
            len(jobs), len({j[0] for j in jobs}), a.min, mn)
    os.makedirs(os.path.dirname(a.result) or ".", exist_ok=True)
    with open(a.result, "w") as f:
        f.write(verdict + "\n" + table)
    print(verdict)
    return 0 if verdict.startswith("PASS") else 1


if __name__ == "__main__":
    sys.exit(main())
