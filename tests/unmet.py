#!/usr/bin/env python3
"""The UNMET list: every row of spec/ that the library does not hold yet.

  unmet.py --spec spec --results build/results --figures build/figures reports/figures [--lef L] [--libdir lib]
           [--cells-dir cells] [--block-def build/block/glimmet_block.def] [--flow-dir flow]

One line per row that does not hold, then a count:
  UNMET <file> <id or cell> target <t> now <value or "not built" / "not measured">
- cells.tsv: a cell is held when it is built and signed off: every result of it passes (build, Magic and KLayout
  DRC, LVS, LEF access, XOR, the post-extraction characterisation checks), the abutment array and the committed
  LEF and Liberty checks pass, it is in the library LEF and in both Liberty files, and the routed block uses it.
- faults.tsv: a fault is held when damage results damage_<fault>_<check>__<subject>.txt exist and all pass (each
  says the damaged copy failed its check and the undamaged twin passed), with every check the fault names; a
  fault of every gate (input-missing, input-garbled) needs a result for every check the suite's results name, a
  fault made on every cell (EVERY_CELL) one for every cell of the library LEF it applies to.
- figures.tsv: measured values come only from figure files (rows "quantity subject corner value unit") that the
  suite's stages write (build/figures) or that committed reports carry (reports/figures); a kit target
  "F*kit:CELL" is F times the same quantity measured on that kit cell.
- block.tsv: each constraint must appear with its value in the block's SDC; each corner row must be paired
  with its OpenRCX rules file in the block's timing scripts.
Exit status 0 (an unmet row is not a failure of the suite); 2 on unreadable input (file:line).
"""
import argparse
import glob
import os
import re
import sys


def die(msg):
    print(f"unmet.py: {msg}", file=sys.stderr)
    sys.exit(2)


def read_tsv(path, ncols):
    """rows of a spec file (comments and blank lines skipped); a row with too few columns is an error"""
    rows = []
    try:
        lines = open(path).read().split("\n")
    except OSError as e:
        die(f"{path}: {e.strerror}")
    for n, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        cols = line.split("\t")
        if len(cols) < ncols:
            die(f"{path}:{n}: {len(cols)} columns, expected {ncols}")
        rows.append((n, cols))
    return rows


def read_results(d):
    """{name: (verdict, first line)} of every <check>__<subject>.txt"""
    out = {}
    for f in glob.glob(os.path.join(d, "*.txt")):
        line = open(f).readline().strip()
        out[os.path.basename(f)[:-4]] = (line.split(" ", 1)[0], line)
    return out


def read_figures(dirs):
    """{(quantity, subject, corner): (value, unit)}; the first directory that has a key wins"""
    figs = {}
    for d in dirs:
        for f in sorted(glob.glob(os.path.join(d, "*.tsv"))):
            for n, line in enumerate(open(f), 1):
                if not line.strip() or line.startswith("#"):
                    continue
                c = line.rstrip("\n").split("\t")
                if len(c) != 5:
                    die(f"{f}:{n}: expected 5 columns (quantity subject corner value unit), got {len(c)}")
                try:
                    v = float(c[3])
                except ValueError:
                    die(f"{f}:{n}: value '{c[3]}' is not a number")
                figs.setdefault((c[0], c[1], c[2]), (v, c[4]))
    return figs


def fmt(v):
    return f"{v:.5g}" if isinstance(v, float) else str(v)


def decimals(t):
    """the number of decimals a target is written with"""
    return len(t.split(".")[1]) if "." in t else 0


# ------------------------------------------------------------------ cells
SIGNOFF_CHECKS = ["build", "drc_magic", "drc_klayout", "lvs", "lef", "xor"]
# results every cell stands on: the abutment array, and the committed views regenerated from the build
LIBRARY_CHECKS = ["drc_magic__array", "drc_klayout__array", "lef_committed__library",
                  "char_uptodate__glimmet_sc7t__tt_025C_1v80", "char_uptodate__glimmet_sc7t__ss_100C_1v60"]


def lef_macros(path):
    """{macro: [its signal pins]} of the library LEF"""
    try:
        text = open(path).read()
    except OSError:
        return {}
    out = {}
    for m in re.finditer(r"^MACRO (\S+)$(.*?)^END \1$", text, re.M | re.S):
        out[m.group(1)] = re.findall(r"^\s*PIN (\S+)\s*$(?:(?!^\s*END \S).)*?^\s*USE SIGNAL\b", m.group(2), re.M | re.S)
    return out


def lib_cells(path):
    try:
        return set(re.findall(r'^\s*cell \("([^"]+)"\)', open(path).read(), re.M))
    except OSError:
        return set()


def block_cells(block_def):
    """masters used in the routed block (COMPONENTS of its DEF)"""
    if not os.path.isfile(block_def):
        return None
    text = open(block_def).read()
    m = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S)
    return set(re.findall(r"^\s*-\s+\S+\s+(\S+)", m.group(1), re.M)) if m else set()


def cell_state(cell, res, lef, libs, used):
    if cell not in lef and res.get(f"build__{cell}", ("",))[0] != "PASS":
        return "not built"
    missing, failed = [], []
    for k in SIGNOFF_CHECKS:
        v = res.get(f"{k}__{cell}")
        if v is None:
            missing.append(k)
        elif v[0] != "PASS":
            failed.append(k)
    # every other result of the cell (damage results judge a checker on a damaged copy, not the cell)
    failed += sorted(n.split("__")[0] for n, v in res.items() if n.endswith("__" + cell) and v[0] != "PASS"
                     and n.split("__")[0] not in failed and not n.startswith("damage_"))
    # the post-extraction checks of its class (function, arc, DC) at both corners
    if not any(n.startswith("char_") and n.endswith("__" + cell) for n in res):
        missing.append("char (function/arc/DC)")
    for k in LIBRARY_CHECKS:
        if res.get(k, ("",))[0] != "PASS":
            failed.append(k)
    notin = [what for what, s in (("library LEF", lef),) + tuple((f"lib/{os.path.basename(p)}", c) for p, c in libs)
             if cell not in s]
    if used is not None and cell not in used:
        notin.append("routed block")
    if used is None:
        missing.append("routed block (no DEF)")
    if not (missing or failed or notin):
        return None
    parts = []
    if failed:
        parts.append("failed " + ",".join(failed))
    if missing:
        parts.append("not run " + ",".join(missing))
    if notin:
        parts.append("not in " + ",".join(notin))
    return "not signed off: " + "; ".join(parts)


# ------------------------------------------------------------------ faults
# checks a fault needs beyond "at least one damage result": both DRC tools for the DRC faults, and
# every Liberty entry type for the entry-type faults
BOTH_DRC = ["drc_magic", "drc_klayout"]
ENTRY_TYPES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
               "capacitance", "leakage", "setup", "hold", "min_pulse_width"]
FAULT_CHECKS = {f: BOTH_DRC for f in ("space-li1", "space-met1", "space-poly", "space-diff", "width-met1",
                                      "encl-mcon", "space-half", "rows-unflipped", "orient-fn")}
FAULT_CHECKS.update({f: ENTRY_TYPES for f in ("lib-plus", "lib-minus", "lib-inside")})
FAULT_CHECKS["lib-edge"] = ["delay-swap", "transition-swap", "setup-hold-swap", "timing-sense"]


# faults made on every gate: every check that can fail the suite (each name <check> of a result
# <check>__<subject> that is not a damage result or a stage) needs one damage_<fault>_<check>[-<input>]
EVERY_GATE = ("input-missing", "input-garbled")


def gates(res):
    return sorted({n.split("__")[0] for n in res if not n.startswith("damage_") and not n.startswith("stage__")})


# faults made on every library cell they apply to (spec/faults.tsv: "on every cell"): which cells those are
EVERY_CELL = {"gds-unread": "every cell", "lef-pin-missing": "every cell", "lef-power-pin": "every cell",
              "lef-size": "every cell", "lef-pin-inside": "with a signal pin", "ports-swapped": "with two signal pins",
              "device-w": "with a device", "device-l": "with a device"}


def applies(fid, lef, F):
    """the library cells fault fid is made on, and the cells whose device count is not measured"""
    kind = EVERY_CELL[fid]
    if kind == "every cell":
        return sorted(lef), []
    if kind in ("with a signal pin", "with two signal pins"):
        return sorted(c for c, pins in lef.items() if len(pins) >= (1 if kind == "with a signal pin" else 2)), []
    n = {c: F.get("transistors", c) for c in lef}
    return sorted(c for c, v in n.items() if v), sorted(c for c, v in n.items() if v is None)


def fault_state(fid, res, lef=None, F=None):
    mine = {n: v for n, v in res.items() if n.startswith(f"damage_{fid}_")}
    if not mine:
        return "not made"
    bad = sorted(n for n, v in mine.items() if v[0] != "PASS")
    if bad:
        return f"missed {len(bad)} of {len(mine)}: " + " ".join(bad[:4])
    checks = {n[len(f"damage_{fid}_"):].split("__")[0] for n in mine}
    if fid in EVERY_GATE:
        need = [g for g in gates(res) if not any(k == g or k.startswith(g + "-") for k in checks)]
    else:
        need = [c for c in FAULT_CHECKS.get(fid, [])
                if not any(k == c or k.startswith(c) or k.endswith(c) for k in checks)]
    if need:
        return f"caught by {','.join(sorted(checks))}; not made for " + ",".join(need)
    if fid in EVERY_CELL and lef is not None:
        cells, unknown = applies(fid, lef, F)
        subjects = {n.split("__", 1)[1] for n in mine}
        absent = [c for c in cells if c not in subjects]
        if unknown:
            return f"not judged: no device count (figure transistors) of {' '.join(unknown[:4])}"
        if absent:
            return f"made on {len(cells) - len(absent)} of {len(cells)} cells ({EVERY_CELL[fid]}); not on " + \
                " ".join(absent[:4])
    return None


# ------------------------------------------------------------------ figures
class Figures:
    def __init__(self, figs, cells):
        self.f = figs
        self.cells = cells

    def get(self, q, subject, corner="-"):
        v = self.f.get((q, subject, corner))
        return None if v is None else v[0]

    def subjects(self, q, corner="-", prefix=""):
        return sorted({s for (qq, s, c) in self.f if qq == q and c == corner and s.startswith(prefix)})


def flipflops(cells):
    return [c for c in cells if re.search(r"__s?df[a-z]*_", c)]


def hardened(F):
    """cells with sensitive storage-node pairs (DICE/Quatro latches)"""
    return sorted({s.split(":")[0] for s in F.subjects("pair_separation")})


def target_value(t, q, corner, F):
    """a number, or F*kit:CELL -> (value, text) ; (None, why) when the kit figure is not measured"""
    m = re.fullmatch(r"(?:([0-9.]+)\*)?kit:(\S+)", t)
    if not m:
        return float(t), t
    k = float(m.group(1) or 1.0)
    v = F.get(q, m.group(2), corner)
    if v is None:
        return None, f"{t} (kit figure not measured)"
    return k * v, f"{t} = {k * v:.4g}"


OPS = {"<=": lambda a, b: a <= b + 1e-9, ">=": lambda a, b: a >= b - 1e-9, "<": lambda a, b: a < b,
       "=": lambda a, b: abs(a - b) < 1e-9}


def each(F, q, subjects, corner, op, tval, worst, nd=None):
    """every subject must meet op tval, compared at the nd decimals the target is written with;
    -> (held, now text)"""
    vals = [(F.get(q, s, corner), s) for s in subjects]
    miss = [s for v, s in vals if v is None]
    got = [(v, s) for v, s in vals if v is not None]
    if not subjects:
        return False, "not measured (no subject built)"
    if miss and not got:
        return False, f"not measured ({len(miss)} of {len(subjects)}: {' '.join(miss[:3])})"
    v, s = worst(got)
    text = f"{fmt(v)} ({s})"
    if miss:
        text += f"; not measured for {len(miss)} of {len(subjects)}: {' '.join(miss[:3])}"
    if tval is None:
        return False, text
    return (not miss) and all(OPS[op](x if nd is None else round(x, nd), tval) for x, _ in got), text


def worst_for(op):
    return max if op in ("<=", "<") else min


# figures held by every subject that has the quantity (every pin, every sensitive pair, every DICE/Quatro latch)
EVERY_MEASURED = {"pin-ap-all-orient": "pin_access_points", "pair-separation": "pair_separation",
                  "node-c-balance": "node_c_spread"}


def figure_state(fid, subject, op, target, corner, F, ctx):
    """None when held, else the 'now' text"""
    corners = corner.split() if corner != "-" else ["-"]
    # the corner of a measurement: spec corners named by the Liberty corner, tt/ss in the figure files
    cmap = {"tt": "tt", "ss_100C_1v60": "ss", "ff_n40C_1v95": "ff", "-": "-"}
    ff, cells = flipflops(F.cells), F.cells
    hard = hardened(F)
    nd = decimals(target) if re.fullmatch(r"[0-9.]+", target) else None

    def kitcmp(q, subjects, kc="tt", agg=None):
        tval, ttext = target_value(target, q, kc, F)
        if agg == "best":
            vals = [(F.get(q, s, kc), s) for s in subjects if F.get(q, s, kc) is not None]
            if not vals:
                return f"not measured; target {ttext}"
            v, s = min(vals)
            if tval is not None and OPS[op](v, tval):
                return None
            return f"{fmt(v)} ({s}); target {ttext}"
        ok, now = each(F, q, subjects, kc, op, tval, worst_for(op), nd=nd)
        return None if ok else f"{now}; target {ttext}"

    if fid == "cells-built":
        n = ctx["cells_unmet"]
        return None if n == 0 else f"{ctx['cells_total'] - n} of {ctx['cells_total']}"
    if fid == "faults-caught":
        n = ctx["faults_unmet"]
        return None if n == 0 else f"{ctx['faults_total'] - n} of {ctx['faults_total']}"
    if fid == "block-every-cell":
        used = ctx["used"]
        if used is None:
            return "not measured (no routed block)"
        lib = sorted(ctx["lef"])
        unused = [c for c in lib if c not in used]
        return None if not unused else f"{len(lib) - len(unused)} of {len(lib)} (unused: {' '.join(unused[:4])})"
    if fid == "block-pin-access":
        v = F.get("drt_violations", "block")
        if v is None:
            return "not measured"
        return None if v == 0 else fmt(v)
    if fid in EVERY_MEASURED:
        q = EVERY_MEASURED[fid]
        subs = F.subjects(q)
        if not subs:
            return "not measured"
        ok, now = each(F, q, subs, "-", op, float(target), worst_for(op), nd=nd)
        return None if ok else now
    if fid == "lib-corner-ff":
        return None if os.path.isfile(ctx["ff_lib"]) else f"missing ({ctx['ff_lib']})"
    if fid in ("seu-3x", "seu-3x-ss", "seu-4x"):
        c = cmap[corners[0]]
        tval = float(target)
        ok, now = each(F, "seu_noflip_ratio", hard, c, op, tval, min, nd=nd)
        return None if ok else now + " (largest ratio struck without a flip)"
    if fid == "proof-report":
        need = ff + ["sky130_fd_sc_hd__dfrtp_1"]
        miss = [f"{s}@{c}" for c in ("tt", "ss") for s in need if F.get("proof_row", s, c) is None]
        return None if not miss else f"missing {len(miss)} of {2 * len(need)} rows: {' '.join(miss[:4])}"
    if fid == "tau-hardened":
        return kitcmp("tau", hard)
    if fid == "tau-proposed":
        return kitcmp("tau", subject.split())
    if fid == "tau-ss":
        return kitcmp("tau", hard, "ss")
    if fid == "dq-every":
        return kitcmp("dq", ff)
    if fid == "dq-c2mos":
        return kitcmp("dq", subject.split())
    if fid == "mdp-best":
        return kitcmp("mdp", hard, agg="best")
    if fid == "energy-satgse":
        return kitcmp("energy10", subject.split())
    if fid == "energy-every":
        return kitcmp("energy10", ff)
    if fid == "area-per-t":
        for s in ff:
            a, n = F.get("area", s), F.get("transistors", s)
            if a is not None and n:
                F.f.setdefault(("area_per_t", s, "-"), (a / n, "um2"))
        ok, now = each(F, "area_per_t", ff, "-", op, float(target), max, nd=nd)
        return None if ok else now
    if fid in ("area-c2mos", "area-inv1"):
        return kitcmp("area", subject.split(), "-")
    if fid == "breaks-bound":
        for s in cells:
            b, lb = F.get("breaks", s), F.get("breaks_bound", s)
            if b is not None and lb is not None:
                F.f.setdefault(("breaks_over_bound", s, "-"), (b - lb, "-"))
        ok, now = each(F, "breaks_over_bound", cells, "-", op, float(target), max, nd=nd)
        return None if ok else now
    if fid == "lib-independent":
        subs = F.subjects("lib_independent_err", "tt") + F.subjects("lib_independent_err", "ss")
        if not subs:
            return "not measured"
        worst = max(F.get("lib_independent_err", s, c) for c in ("tt", "ss") for s in F.subjects("lib_independent_err", c))
        return None if worst <= float(target) and set(cells) <= {s.split(":")[0] for s in subs} else fmt(worst)
    if fid == "suite-cpu":
        v = F.get("suite_cpu", "suite")
        if v is None:
            return "not measured"
        return None if OPS[op](v, float(target)) else fmt(v)
    # a figure with no measurement defined yet (e.g. the real block's): its quantity is the figure id
    q = fid.replace("-", "_")
    subs = F.subjects(q, cmap.get(corners[0], corners[0]))
    if not subs:
        return "not measured"
    try:
        tval = float(target)
    except ValueError:
        return "not measured (no rule to judge '%s')" % target
    ok, now = each(F, q, subs, cmap.get(corners[0], corners[0]), op, tval, worst_for(op), nd=nd)
    return None if ok else now


# ------------------------------------------------------------------ block
SDC_CMDS = {
    "clock_period": (r"create_clock\b.*-period\s+(\S+)", None),
    "io_delay_fraction": (r"set_input_delay\s+(\S+)", "fraction"),
    "input_transition": (r"set_input_transition\s+(\S+)", None),
    "clock_transition": (r"set_clock_transition\s+(\S+)", None),
    "output_load": (r"set_load\s+(\S+)", None),
    "clock_uncertainty": (r"set_clock_uncertainty\s+(?:-\S+\s+)*(\S+)", None),
    "derate_late": (r"set_timing_derate\s+-late\s+(\S+)", None),
    "derate_early": (r"set_timing_derate\s+-early\s+(\S+)", None),
    "max_transition": (r"set_max_transition\s+(\S+)", None),
    "max_fanout": (r"set_max_fanout\s+(\S+)", None),
}


def block_state(key, value, flow_dir, sdc):
    if sdc is None:
        return f"no block SDC ({os.path.join(flow_dir, 'block.sdc')})"
    if key not in SDC_CMDS:
        return "no rule to read it from the SDC"
    rx, kind = SDC_CMDS[key]
    m = re.search(rx, sdc, re.M)
    if not m:
        return "not in the SDC"
    try:
        v = float(m.group(1))
    except ValueError:
        return f"not a number in the SDC: {m.group(1)}"
    if kind == "fraction":
        p = re.search(SDC_CMDS["clock_period"][0], sdc, re.M)
        if not p:
            return "no clock period in the SDC"
        v = v / float(p.group(1))
    return None if abs(v - float(value)) < 1e-9 else fmt(v)


def block_corner_state(corner, rules, flow_dir):
    """the corner's Liberty and its OpenRCX rules file named together on one line of a flow script"""
    for f in sorted(glob.glob(os.path.join(flow_dir, "**", "*"), recursive=True)):
        if not os.path.isfile(f) or f.endswith((".md", ".v")):
            continue
        try:
            for line in open(f, errors="replace"):
                if corner in line and rules in line:
                    return None
        except OSError:
            continue
    return "not paired in the block's scripts"


# ------------------------------------------------------------------ main
def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--spec", default="spec")
    ap.add_argument("--results", default="build/results")
    ap.add_argument("--figures", nargs="*", default=["build/figures", "reports/figures"])
    ap.add_argument("--lef", default="lef/glimmet_sc7t.lef")
    ap.add_argument("--libdir", default="lib")
    ap.add_argument("--cells-dir", default="cells")
    ap.add_argument("--block-def", default="build/block/glimmet_block.def")
    ap.add_argument("--flow-dir", default="flow")
    a = ap.parse_args()

    cells_rows = read_tsv(os.path.join(a.spec, "cells.tsv"), 5)
    fault_rows = read_tsv(os.path.join(a.spec, "faults.tsv"), 4)
    fig_rows = read_tsv(os.path.join(a.spec, "figures.tsv"), 9)
    block_rows = read_tsv(os.path.join(a.spec, "block.tsv"), 4)
    res = read_results(a.results)
    figs = read_figures(a.figures)
    lef = lef_macros(a.lef)
    libs = [(p, lib_cells(p)) for p in (os.path.join(a.libdir, "glimmet_sc7t__tt_025C_1v80.lib"),
                                        os.path.join(a.libdir, "glimmet_sc7t__ss_100C_1v60.lib"))]
    used = block_cells(a.block_def)
    lines = []

    def unmet(f, key, target, now):
        lines.append(f"UNMET {f} {key} target {target} now {now}")

    n_cells = 0
    for n, c in cells_rows:
        st = cell_state(c[0], res, lef, libs, used)
        if st:
            n_cells += 1
            unmet("cells.tsv", c[0], "built and signed off", st)
    libcells = sorted(lef) if lef else sorted(os.listdir(a.cells_dir))
    F = Figures(figs, libcells)
    n_faults = 0
    for n, c in fault_rows:
        st = fault_state(c[0], res, lef, F)
        if st:
            n_faults += 1
            unmet("faults.tsv", c[0], f"made and caught by {c[1]}", st)
    ctx = {"cells_unmet": n_cells, "cells_total": len(cells_rows), "faults_unmet": n_faults,
           "faults_total": len(fault_rows), "used": used, "lef": lef,
           "ff_lib": os.path.join(a.libdir, "glimmet_sc7t__ff_n40C_1v95.lib")}
    for n, c in fig_rows:
        fid, subject, _, op, target, unit, corner = c[:7]
        if op not in OPS:
            die(f"{os.path.join(a.spec, 'figures.tsv')}:{n}: unknown op '{op}'")
        st = figure_state(fid, subject, op, target, corner, F, ctx)
        if st:
            t = f"{op} {target}" + ("" if unit == "-" else f" {unit}") + ("" if corner == "-" else f" at {corner}")
            unmet("figures.tsv", fid, t, st)
    sdc_path = os.path.join(a.flow_dir, "block.sdc")
    sdc = open(sdc_path).read() if os.path.isfile(sdc_path) else None
    for n, c in block_rows:
        key, value = c[0], c[1]
        if key == "corner":
            st = block_corner_state(value, c[2], a.flow_dir)
            if st:
                unmet("block.tsv", f"corner:{value}", c[2], st)
        else:
            st = block_state(key, value, a.flow_dir, sdc)
            if st:
                unmet("block.tsv", key, f"{value} {c[2]}".strip(), st)
    for line in lines:
        print(line)
    print(f"UNMET: {len(lines)} rows (cells {n_cells}, faults {n_faults}, figures "
          f"{sum(1 for l in lines if l.startswith('UNMET figures'))}, block {sum(1 for l in lines if l.startswith('UNMET block'))})")


if __name__ == "__main__":
    main()
