#!/usr/bin/env python3
"""Routing sign-off from the OpenROAD log: 0 DRT violations at the end, no pin-access problem.
usage: route_check.py OPENROAD.log DRC.rpt [FIGURES.tsv] -> PASS/FAIL line on stdout, rc 0 only for PASS;
FIGURES.tsv gets the row "drt_violations block - N -" (violations + pins without access + router pin-access
warnings), unless the route did not finish."""
import re
import sys

log = open(sys.argv[1]).read()
reasons = []
viol = re.findall(r"Number of violations = (\d+)", log)
if not viol:
    reasons.append("detailed_route did not finish")
elif int(viol[-1]):
    reasons.append("%s DRT violations after detailed_route" % viol[-1])
noap = re.findall(r"#stdCellPinNoAp\s*=\s*(\d+)", log)
if not noap:
    reasons.append("no pin-access summary")
elif any(int(x) for x in noap):
    reasons.append("%s pins without access point" % max(int(x) for x in noap))
ignore = ("DRT-0349", "ORD-2011", "LEFPARS-2008", "IFP-0028", "GRT-0300")
bad = [l for l in log.splitlines() if re.match(r"\[(ERROR|WARNING) ", l) and not any(i in l for i in ignore)]
pa = [l for l in bad if re.search(r"DRT|pin access|access point", l, re.I)]
if pa:
    reasons.append("%d router warnings/errors, first: %s" % (len(pa), pa[0]))
other_err = [l for l in bad if l.startswith("[ERROR")]
if other_err:
    reasons.append(other_err[0])
try:
    drc = open(sys.argv[2]).read()
    n = drc.count("violation type")
    if n:
        reasons.append("%d markers in %s" % (n, sys.argv[2]))
except OSError:
    pass
if viol and noap and len(sys.argv) > 3:
    n = int(viol[-1]) + max(int(x) for x in noap) + len(pa)
    with open(sys.argv[3], "w") as f:
        f.write(f"drt_violations\tblock\t-\t{n}\t-\n")
wl = re.findall(r"Total wire length = (\d+) um", log)
vias = re.findall(r"Total number of vias = (\d+)", log)
if reasons:
    print("FAIL " + "; ".join(reasons))
    sys.exit(1)
print("PASS 0 DRT violations, every pin accessed; wirelength %s um, %s vias" % (wl[-1] if wl else "?", vias[-1] if vias else "?"))
