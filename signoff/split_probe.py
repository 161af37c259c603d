#!/usr/bin/env python3
"""reports/split_columns.md: a split gate column drawn three ways (tests/cases/split_column/probe.tcl) and put
through the sign-off DRC (so.py drc_magic: Magic drc(full) in a tap sandwich; so.py drc_klayout: the kit deck on
the same sandwich). Exits 1 when a DRC run did not finish with a count (a missing tool or input is no result).

usage: split_probe.py BUILD OUT.md
"""
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
PROBE = os.path.join(ROOT, "tests", "cases", "split_column", "probe.tcl")
TAP = "glimmet_sc7t__tapvpwrvgnd_1"
VARIANTS = [("stagger", "own two contacts side by side, 0.48 apart, one more half-site to the right neighbour"),
            ("stack", "own two contacts at one x, one above the other"),
            ("strap", "no contact of its own: each gate strapped in poly to a neighbour's contact")]
FINGERS = [("042", "0.42 / 0.42"), ("max", "0.535 / 0.595")]


def counts(text):
    """(verdict, {rule: count}) of a drc_magic or drc_klayout result, or (None, why) when the run gave no count"""
    first = text.splitlines()[0] if text else ""
    if not re.match(r"^(PASS|FAIL) (magic drc\(full\) \d+ error boxes|klayout deck \d+ items)", first):
        return None, first or "empty result"
    rules = {}
    for line in text.splitlines()[1:]:
        m = re.match(r"^\s+(\d+)\t.*\(([^()]+)\)\s*$", line) or re.match(r"^\s+(\S+): (\d+)$", line)
        if not m:
            continue
        a, b = m.groups()
        rule, n = (b, int(a)) if a.isdigit() else (a, int(b))
        rules[rule] = rules.get(rule, 0) + n
    return first.split()[0], rules


def main():
    build, out = sys.argv[1], sys.argv[2]
    pd = os.path.abspath(os.path.join(build, "probe"))
    shutil.rmtree(pd, ignore_errors=True)
    cells = os.path.join(pd, "cells")
    os.makedirs(cells)
    rc = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")
    with open(os.path.join(pd, "probe.log"), "w") as log:
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, PROBE], cwd=pd, stdout=log,
                           stderr=subprocess.STDOUT, env=dict(os.environ, GLIMMET_PROBE_OUT=cells))
    if p.returncode:
        sys.exit(f"split_probe: Magic exited with status {p.returncode} (see {pd}/probe.log)")
    shutil.copytree(os.path.join(build, "cells", TAP), os.path.join(cells, TAP))
    names = [f"glimmet_probe__{v}_{f}" for v, _ in VARIANTS for f, _ in FINGERS]
    res = os.path.join(pd, "results")
    for check in ("drc_magic", "drc_klayout"):
        subprocess.run([sys.executable, os.path.join(HERE, "so.py"), check, *names, "--build", pd, "--celldir", cells,
                        "--srcdir", cells, "--results", res], cwd=ROOT, stdout=subprocess.DEVNULL)
    rows, bad = [], []
    for v, what in VARIANTS:
        for f, fw in FINGERS:
            cols = []
            for check in ("drc_magic", "drc_klayout"):
                path = os.path.join(res, f"{check}__glimmet_probe__{v}_{f}.txt")
                text = open(path).read() if os.path.isfile(path) else ""
                verdict, rules = counts(text)
                if verdict is None:
                    bad.append(f"{check} {v}_{f}: {rules}")
                    cols.append("no result")
                    continue
                cols.append("clean" if verdict == "PASS" else ", ".join(f"{r} {n}" for r, n in sorted(rules.items())))
            rows.append(f"| {v} | {what} | {fw} | {cols[0]} | {cols[1]} |")
    if bad:
        sys.exit("split_probe: " + "; ".join(bad))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    with open(out, "w") as fh:
        fh.write("# Split gate columns drawn three ways\n\n")
        fh.write(f"Run: commit {commit}, `make split-probe` (signoff/split_probe.py; the drawing: "
                 "tests/cases/split_column/probe.tcl).\n\n")
        fh.write("An NMOS and a PMOS of different gate nets at one x (a split column) between two paired columns at "
                 "the nearest positions, on the glimmet_sc7t template. Each probe cell goes through the library's "
                 "sign-off DRC: Magic drc(full) in a tap sandwich and the kit KLayout deck on the same sandwich "
                 "(error boxes, or items, per rule). Fingers NMOS / PMOS: the narrowest (most room in the channel) "
                 "and the template's widest.\n\n")
        fh.write("| drawn | how the gates are contacted | fingers um | Magic drc(full) | KLayout deck |\n")
        fh.write("|---|---|---|---|---|\n")
        fh.write("\n".join(rows) + "\n\n")
        fh.write("Why (tech/template.tcl): a gate contact's licon keeps licon.14 (0.19) above the ndiff and licon.9 "
                 "(0.11 from the row's psdm band, 0.235 from the pdiff) below the pdiff, which leaves one window "
                 "for every contact in the channel; two contacts of different nets then need 0.48 side by side "
                 "(two 0.27 pads and poly.2), and each pad 0.21 from the neighbours' gates, which the 0.46 column "
                 "pitch does not leave even with one more half-site. Strapping each gate along its own band to a "
                 "neighbour's contact needs no room of its own; the placer does not make such columns "
                 "(reports/characterisation.md, 'Split gate columns tried').\n")


if __name__ == "__main__":
    main()
