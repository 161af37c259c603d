#!/usr/bin/env python3
"""TritonRoute access points of every signal pin of every cell, in each orientation N, FS, FN, S.

usage: pin_access.py --lef L.lef [..] --work DIR --result RESULT.txt [--jobs N] [--min 2]
       pin_access.py --lef L.lef --work DIR --result R.txt --damage one-access --cell CELL
env:   TECH_LEF PLACE_SITE TRACKS_TCL (as for flow/pin_access.tcl)

One openroad process per cell (flow/pin_access.tcl): one instance, one pin connected at a time, placed in
each orientation in turn, pin_access after each; --split runs one process per (cell, pin, orientation)
instead (same numbers, more start-ups). Counted per pin and orientation: DISTINCT on-grid points
(x a site centre, y a met1 track, in the cell's own coordinates) of met1 access points TritonRoute
found a via for. A pin passes with >= --min of them in every orientation and one or more via access
points. RESULT gets PASS/FAIL, a line "min_on_grid_via_aps N=.. FS=.. FN=.. S=..", and the table
(also DIR/pin_access.txt).

--damage one-access: the cell's macro, copied alone, and a copy whose first signal pin is clipped to one
on-grid access point (signoff/so.py dmg_one_access) are both checked; PASS only if the damaged copy
FAILs with that pin at exactly 1 in every orientation and the undamaged copy PASSes.
"""
import argparse
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "tech"))
from lefcells import parse_lef, classify, signal_pins  # noqa: E402
from template import T  # noqa: E402

# OpenDB orientation names of the LEF/DEF ones
ORIENTS = [("N", "R0"), ("FS", "MX"), ("FN", "MY"), ("S", "R180")]
SUMMARY = ("stdCellGenAp", "stdCellValidPlanarAp", "stdCellValidViaAp")


def run(cell, pins, orients, lefs, work, pa_args):
    """one openroad process -> {(pin, orient): {"aps": [(x, y, layer, via)], summary keys}}, errors, rc, dbu, size"""
    wd = os.path.join(work, "__".join([cell] + (pins if len(pins) == 1 else []) + (orients if len(orients) == 1 else [])))
    env = dict(os.environ, CELL=cell, PINS=" ".join(pins), ORIENTS=" ".join(orients), WORK=wd,
               SC_LEF=" ".join(lefs), PA_ARGS=pa_args)
    p = subprocess.run(["openroad", "-no_init", "-exit", os.path.join(HERE, "pin_access.tcl")],
                       env=env, capture_output=True, text=True, timeout=600)
    log = p.stdout + p.stderr
    os.makedirs(wd, exist_ok=True)
    with open(os.path.join(wd, "log.txt"), "w") as f:
        f.write(log)
    runs, cur, dbu, size = {}, None, None, None
    for line in log.splitlines():
        t = line.split()
        if t[:1] == ["DBU"]:
            dbu, size = int(t[1]), (int(t[3]), int(t[4]))
        elif t[:1] == ["RUN"]:
            cur = runs.setdefault((t[1], t[2]), {"aps": []})
        elif t[:1] == ["AP"] and (t[1], t[2]) in runs:
            runs[(t[1], t[2])]["aps"].append((int(t[3]), int(t[4]), t[5], t[6] == "1"))
        elif cur is not None:
            m = re.match(r"#(\w+)\s*=\s*(\d+)", line)
            if m and m.group(1) in SUMMARY:
                cur[m.group(1)] = int(m.group(2))
    errs = [l for l in log.splitlines() if re.match(r"\[(ERROR|WARNING) (DRT|GRT|ODB|IFP)", l)
            and "DRT-0349" not in l and "LEFPARS-2008" not in l and "IFP-0028" not in l]
    if p.returncode or not runs:
        errs.append(log.strip().splitlines()[-1] if log.strip() else "no output")
    return cell, runs, errs, p.returncode, dbu, size


def count(aps, dbu, size):
    """distinct on-grid points of met1 access points with a via; distinct points with a via (any grid)"""
    gx = {int(round(x * dbu)) for x in T.xs(size[0] / dbu)}
    gy = {int(round(y * dbu)) for y in T.ys(size[1] / dbu)}
    on = sorted({(x, y) for x, y, layer, via in aps if via and layer == "met1" and x in gx and y in gy})
    return on, len({(x, y) for x, y, _, via in aps if via})


def check(lefs, work, jobs, least, cells_dir, only, split, pa_args):
    """-> (verdict, table text, {(cell, pin): {orient: n}})"""
    macros = parse_lef(lefs)
    folders = set(os.listdir(cells_dir)) if os.path.isdir(cells_dir) else set()
    want = []
    for n in sorted(macros):
        if only and not re.search(only, n):
            continue
        if not only and folders and n not in folders:
            continue
        if classify(n, macros[n], cells_dir) not in ("logic", "seq", "tie", "other"):
            continue
        pins = sorted(signal_pins(macros[n]))
        if pins:
            want.append((n, pins))
    ors = [o for _, o in ORIENTS]
    tasks = [(c, [p], [o]) for c, pins in want for p in pins for o in ors] if split else [(c, pins, ors) for c, pins in want]
    os.makedirs(work, exist_ok=True)
    t0 = time.time()
    with ThreadPoolExecutor(jobs) as ex:
        res = list(ex.map(lambda t: run(t[0], t[1], t[2], lefs, work, pa_args), tasks))
    wall = time.time() - t0
    runs, errs, geo = {}, {}, {}
    for cell, r, e, rc, dbu, size in res:
        for (pin, o), v in r.items():
            runs[(cell, pin, o)] = v
        if e or rc:
            errs.setdefault(cell, []).append("rc=%d %s" % (rc, e[0] if e else ""))
        if dbu:
            geo[cell] = (dbu, size)
    bad, counts, mins = [], {}, {n: None for n, _ in ORIENTS}
    lines = ["%-36s %-8s %5s %6s %4s %4s %3s %3s %3s %3s  %s" % (
        "cell", "pin", "genAP", "planar", "via", "min", "N", "FS", "FN", "S", "on-grid via points in N (um)")]
    for cell, pins in want:
        for pin in pins:
            per, note = {}, ""
            on_n = None
            for name, o in ORIENTS:
                v = runs.get((cell, pin, o))
                if v is None or cell not in geo:
                    per[name] = -1
                    continue
                on, nvia = count(v["aps"], *geo[cell])
                per[name] = len(on)
                if name == "N":
                    on_n = on
                if nvia < 1:
                    note += " <-- no via access point in %s" % name
            counts[(cell, pin)] = per
            for name in per:
                mins[name] = per[name] if mins[name] is None else min(mins[name], per[name])
            mn = min(per.values())
            if mn < least:
                note = " <-- fewer than %d in %s" % (least, ",".join(n for n in per if per[n] < least)) + note
                bad.append("%s/%s %s" % (cell, pin, " ".join("%s=%d" % kv for kv in per.items())))
            elif note:
                bad.append("%s/%s no via AP" % (cell, pin))
            vn = runs.get((cell, pin, "R0"), {})
            pts = " ".join("%.2f,%.2f" % (x / geo[cell][0], y / geo[cell][0]) for x, y in on_n) if on_n else "-"
            lines.append("%-36s %-8s %5s %6s %4s %4d %3d %3d %3d %3d  %s%s" % (
                cell, pin, vn.get("stdCellGenAp"), vn.get("stdCellValidPlanarAp"), vn.get("stdCellValidViaAp"),
                mn, per["N"], per["FS"], per["FN"], per["S"], pts, note))
    for cell, e in errs.items():
        bad.append("%s:%s" % (cell, e[0]))
        lines.append("%s: %s" % (cell, "; ".join(e)))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    mline = "min_on_grid_via_aps " + " ".join("%s=%s" % kv for kv in mins.items())
    cost = "%d openroad processes, %.1f s wall, children CPU %.1f s" % (len(tasks), wall, cpu.ru_utime + cpu.ru_stime)
    table = mline + "\n" + "\n".join(lines) + "\n" + cost + "\n"
    npins = sum(len(p) for _, p in want)
    if not want:
        verdict = "FAIL no signal pins found"
    elif bad:
        verdict = "FAIL %d problems (%d pins checked): %s" % (len(bad), npins, "; ".join(bad[:12]))
    else:
        verdict = ("PASS %d pins of %d cells, every pin >= %d distinct on-grid met1 via access points in each of "
                   "N FS FN S, one or more via APs (min %s)" % (
                       npins, len(want), least, " ".join("%s=%s" % kv for kv in mins.items())))
    return verdict, table, counts


def macro_copy(lefs, cell, out):
    """cell's MACRO alone, with the header of the LEF it comes from, into out"""
    for path in lefs:
        text = open(path).read()
        m = re.search(r"^MACRO %s\s*$.*?^END %s\s*$" % (re.escape(cell), re.escape(cell)), text, re.M | re.S)
        if m:
            os.makedirs(os.path.dirname(out), exist_ok=True)
            with open(out, "w") as f:
                f.write(text[:re.search(r"^MACRO ", text, re.M).start()] + m.group(0) + "\nEND LIBRARY\n")
            return out
    raise RuntimeError("no MACRO %s in %s" % (cell, " ".join(lefs)))


def damage(a):
    sys.path.insert(0, os.path.join(HERE, "..", "signoff"))
    import so
    twin = macro_copy(a.lef, a.cell, os.path.join(a.work, "undamaged", a.cell + ".lef"))
    bad = macro_copy(a.lef, a.cell, os.path.join(a.work, "damaged", a.cell + ".lef"))
    desc = so.dmg_one_access(bad, a.cell)
    pin = desc.split()[1]
    only = "^%s$" % re.escape(a.cell)
    out = {}
    for tag, lef in (("damaged", bad), ("undamaged", twin)):
        out[tag] = check([lef], os.path.join(a.work, tag), a.jobs, a.min, a.cells_dir, only, a.split, a.pa_args)
    dv, dt, dc = out["damaged"]
    uv, ut, uc = out["undamaged"]
    per = dc.get((a.cell, pin), {})
    exact = per and all(n == 1 for n in per.values())
    caught = dv.startswith("FAIL") and "%s/%s " % (a.cell, pin) in dv and exact and uv.startswith("PASS")
    why = "caught: " if caught else "MISSED: "
    text = "%s%s%s -> pinaccess: %s\n  damaged pin %s on-grid via APs: %s\n  undamaged copy: %s\n\ndamaged:\n%s\nundamaged:\n%s" % (
        "PASS " if caught else "FAIL ", why, desc, dv, pin, " ".join("%s=%d" % kv for kv in per.items()), uv, dt, ut)
    return caught, text


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--lef", nargs="+", required=True)
    ap.add_argument("--work", required=True)
    ap.add_argument("--result", required=True)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--min", type=int, default=2)
    ap.add_argument("--cells-dir", default="cells")
    ap.add_argument("--only", default=None)
    ap.add_argument("--split", action="store_true", help="one openroad process per (cell, pin, orientation)")
    ap.add_argument("--pa-args", default="", help="extra pin_access arguments, e.g. '-min_access_points 20'")
    ap.add_argument("--damage", choices=["one-access"], default=None)
    ap.add_argument("--cell", default=None, help="--damage: the cell to damage")
    ap.add_argument("--figures", default=None, help="figure rows 'pin_access_points <cell>/<pin>/<orient> - n -'")
    a = ap.parse_args()
    a.lef = [os.path.abspath(x) for x in a.lef]
    if a.damage:
        if not a.cell:
            ap.error("--damage needs --cell")
        ok, text = damage(a)
    else:
        verdict, table, counts = check(a.lef, a.work, a.jobs, a.min, a.cells_dir, a.only, a.split, a.pa_args)
        with open(os.path.join(a.work, "pin_access.txt"), "w") as f:
            f.write(table)
        if a.figures:
            os.makedirs(os.path.dirname(os.path.abspath(a.figures)), exist_ok=True)
            with open(a.figures, "w") as f:
                for (cell, pin), per in sorted(counts.items()):
                    for o, n in per.items():
                        f.write("pin_access_points\t%s/%s/%s\t-\t%d\t-\n" % (cell, pin, o, n))
        ok, text = verdict.startswith("PASS"), verdict + "\n" + table
    os.makedirs(os.path.dirname(a.result) or ".", exist_ok=True)
    with open(a.result, "w") as f:
        f.write(text)
    print(text, end="")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
