#!/usr/bin/env python3
"""SEU bench: double-exponential current pulse on one storage node at a time.

Pulse: I(t) = Q / (TF - TR) * (exp(-(t-ts)/TF) - exp(-(t-ts)/TR)) for t > ts, TR = 5 ps, TF = 50 ps;
its integral is Q. 'down' pulls the node towards VGND (charge collected at an NMOS drain, can upset a node
holding 1), 'up' pulls it towards VPWR (PMOS drain, can upset a node holding 0).

Which nodes (from the cell's .hints):
  storage  : every storage node of every latch (m_* master, s_* slave);
  hardened : the nodes named in `separate` lines = the four nodes of each DICE / Quatro cell.
Clock phase: master nodes (m_*) are struck while CLK = 1 (master holding), slave nodes (s_*) while CLK = 0
(slave holding). Timing from the cell (Seu.calibrate): u = the time the latest storage node or Q needs to settle
after a capturing clock edge (measured with D changing, so that the slave must flip); the master strike comes
1.5 u + 0.1 ns after the clock rises, the clock falls SETTLE + 0.1 ns after it, the slave strike 0.5 u + 0.1 ns
after the fall; SETTLE = max(0.7 ns, u). A master strike's run ends SETTLE after it.
Each node is struck for both stored values (D = 0, D = 1), which gives it both upsetting
polarities (down while it holds 1, up while it holds 0); --check also fires the other polarity (towards the
level it already holds), which cannot upset a node in principle and is run to show it does not.
A strike 'flips' the cell when, SETTLE after the strike, any storage node of the struck latch or Q has another
logic value than just before the strike.

--qcrit        : bisect the critical charge of every storage node, both stored values (reference cell).
--qref J...    : (with or without --sweep) strike every hardened node at factor x the reference Qcrit -- must not
                 flip -- then the negative control of each hardened latch with the same charge -- must flip. The
                 reference is the JSON measured in the same kind of view as this cell (schematic against schematic,
                 extraction against extraction: a schematic has no junction or wiring capacitance, which roughly
                 halves Qcrit); if none matches, the largest.
--sweep        : also bisect the charge of every storage node of the cell (hardened nodes: the largest charge
                 tried that did not flip, up to QMAX).
View: a cell under cells/ with build/cells/<cell>/<cell>_pex.spice is run on that extracted R+C netlist (the
strike is injected at the labelled net that keeps the schematic name); otherwise on its schematic (pre-layout).
"""
import argparse
import json
import os
import re
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402
from ngshared import NgSpice  # noqa: E402

TRISE, TFALL = 5e-12, 50e-12
T_RISE_CLK = 0.3e-9                      # clock rises (captures D); the rest of the timing scales with the cell
SETTLE_MIN = 0.7e-9
QMAX = 400.0                             # fC, upper end of every bisection


def latch_of(node):
    return node.split("_")[0] if node[:2] in ("m_", "s_") else "s"


def base(term):
    """extracted netlists name device terminals <net>.tN; the net itself keeps its schematic label"""
    return term.split(".")[0]


def damage(src, cell, out, hard):
    """negative control of one hardened latch (nodes `hard`, in .hints order: n0 n2 n1 n3): the pull-up PMOS of the
    cell's last node (n3; the Quatro's D) has its gate (the neighbour node) tied to its own drain node: one
    interlock link broken. That node then floats while it holds 1, so a strike that disturbs its pull-down's gate
    node is no longer resisted. Falls back to the first interlocking PMOS (netlist order) if n3 has none."""
    lines = open(src).read().splitlines()
    cand = []
    for i, l in enumerate(lines):
        t = l.split()
        if len(t) >= 6 and t[0][0] in "Xx" and "pfet" in t[5] and base(t[1]) in hard and base(t[2]) in hard \
                and base(t[2]) != base(t[1]):
            cand.append(i)
    if not cand:
        raise RuntimeError("%s: no interlocking PMOS between the nodes %s" % (cell, " ".join(hard)))
    pick = [i for i in cand if base(lines[i].split()[1]) == hard[-1]] or cand
    i = pick[0]
    t = lines[i].split()
    old = t[2]
    t[2] = base(t[1])
    lines[i] = " ".join(t) + "   $ NEGATIVE CONTROL: gate tied to its own node"
    open(out, "w").write("\n".join(lines) + "\n")
    return "%s (pull-up of %s): gate %s -> %s" % (t[0], base(t[1]), base(old), base(t[1]))


class Seu:
    def __init__(self, cell, netlist, nodes, corner, work, build, tag=""):
        self.cell, self.nodes, self.corner = cell, nodes, corner
        self.vdd = common.CORNERS[corner][0]
        vdd = self.vdd
        os.makedirs(work, exist_ok=True)
        path = os.path.join(work, f"seu_{cell}{tag}_{corner}.spice")
        ports = common.subckt_ports(netlist, cell)
        conn = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", "CLK": "clk", "D": "d", "Q": "q",
                "RESET_B": "vdd", "SET_B": "vdd"}
        s = [f"* SEU bench {cell}{tag} ({corner})", common.header(corner, build), f".include {netlist}",
             f"Vdd vdd 0 {vdd}", "VD d 0 pwl(0 0 1 0)",
             f"VC clk 0 pwl(0 0 {T_RISE_CLK} 0 {T_RISE_CLK + 50e-12} {vdd})",   # set by calibrate()
             "VTS_m ts_m 0 1", "VTS_s ts_s 0 1",                                  # strike times (s), set by calibrate()
             f"XFF {' '.join(conn[p] for p in ports)} {cell}", "CQ q 0 2f"]
        for n in nodes:
            ts = "v(ts_%s)" % latch_of(n)
            s.append(f"VQ_{n} qs_{n} 0 0")
            s.append(f"B_{n} XFF.{n} 0 I = v(qs_{n}) * 1e-15 / ({TFALL} - {TRISE}) * "
                     f"(time > {ts} ? (exp(-(time - {ts}) / {TFALL}) - exp(-(time - {ts}) / {TRISE})) : 0)")
        s += [".options reltol=1e-5 method=gear", ".end"]
        open(path, "w").write("\n".join(s) + "\n")
        self.ng = NgSpice()
        self.ng.load(path)
        self.runs = 0
        self.cur = {n: 0.0 for n in nodes}
        self.dval = None
        self.ref = {}
        self.ts = None

    def _set(self, d, charges):
        if d != self.dval:
            v = self.vdd if d else 0
            self.ng.cmd(f"alter @vd[pwl] = [ 0 {v} 1 {v} ]")
            self.dval = d
        for n in self.nodes:
            q = charges.get(n, 0.0)
            if q != self.cur[n]:
                self.ng.cmd(f"alter vq_{n} dc = {q}")
                self.cur[n] = q

    def calibrate(self):
        """u: per stored value d, D is !d until the clock pulse at T_RISE_CLK has loaded it, then d; the clock rises
        again 2P after T_RISE_CLK and captures d. u = the last time any storage node or Q crosses VDD/2 after that
        edge (or after the following fall), over both d. P doubles until everything settles in 0.7 P."""
        vdd, h = self.vdd, self.vdd / 2
        P = 1.5e-9
        while True:
            u, ok = 0.0, True
            for d in (0, 1):
                v1, v0 = (vdd if d else 0), (0 if d else vdd)
                tr, te = T_RISE_CLK, T_RISE_CLK + 2 * P
                self.ng.cmd(f"alter @vd[pwl] = [ 0 {v0} {tr + 1.5 * P:.6e} {v0} {tr + 1.5 * P + 50e-12:.6e} {v1} ]")
                self.ng.cmd(f"alter @vc[pwl] = [ 0 0 {tr:.6e} 0 {tr + 50e-12:.6e} {vdd} {tr + P:.6e} {vdd} "
                            f"{tr + P + 50e-12:.6e} 0 {te:.6e} 0 {te + 50e-12:.6e} {vdd} {te + P:.6e} {vdd} "
                            f"{te + P + 50e-12:.6e} 0 ]")
                self.ng.tran(1e-12, te + 2 * P, "0 2p")
                self.runs += 1
                tt = self.ng.vec("time")
                for edge in (te, te + P):
                    i0 = np.searchsorted(tt, edge)
                    i1 = np.searchsorted(tt, edge + P) - 1
                    for n in self.nodes + ["q"]:
                        v = self.ng.vec("v(xff.%s)" % n if n != "q" else "v(q)")[i0:i1 + 1] - h
                        idx = np.nonzero(np.sign(v[1:]) * np.sign(v[:-1]) < 0)[0]
                        if len(idx):
                            u = max(u, tt[i0 + idx[-1] + 1] - edge)
                q = self.ng.vec("v(q)")
                if (q[np.searchsorted(tt, te + P) - 1] > h) != bool(d):
                    ok = False
            if ok and u < 0.7 * P or P >= 16e-9:
                break
            P *= 2
        if not (ok and u < 0.7 * P):
            raise RuntimeError(f"{self.cell}: calibration: storage nodes/Q do not settle within {0.7 * P * 1e9:g} ns")
        self.u = u
        self.settle = max(SETTLE_MIN, u)
        ts_m = T_RISE_CLK + 1.5 * u + 0.1e-9
        t_fall = ts_m + self.settle + 0.1e-9
        ts_s = t_fall + 0.5 * u + 0.1e-9
        self.ts = {"m": ts_m, "s": ts_s}
        self.t_stop = {"m": ts_m + self.settle + 0.02e-9, "s": ts_s + self.settle + 0.02e-9}
        self.timing = {"u": u, "settle": self.settle, "t_rise": T_RISE_CLK, "t_fall": t_fall, "ts_m": ts_m, "ts_s": ts_s,
                       "t_stop": self.t_stop["s"], "calib_period": 2 * P}
        self.apply_timing()
        return self.timing

    def use_timing(self, other):
        """the timing of another bench of the same cell (the negative control runs with the intact cell's timing)"""
        self.u, self.settle, self.ts, self.t_stop, self.timing = other.u, other.settle, other.ts, other.t_stop, other.timing
        self.apply_timing()

    def apply_timing(self):
        vdd, t_fall, ts_m, ts_s = self.vdd, self.timing["t_fall"], self.ts["m"], self.ts["s"]
        self.ng.cmd(f"alter @vc[pwl] = [ 0 0 {T_RISE_CLK:.6e} 0 {T_RISE_CLK + 50e-12:.6e} {vdd} {t_fall:.6e} {vdd} "
                    f"{t_fall + 50e-12:.6e} 0 ]")
        self.ng.cmd(f"alter vts_m dc = {ts_m:.6e}")
        self.ng.cmd(f"alter vts_s dc = {ts_s:.6e}")
        self.dval = None

    def _states(self, t):
        tt = self.ng.vec("time")
        out = {}
        for n in self.nodes + ["q"]:
            v = self.ng.vec("v(xff.%s)" % n if n != "q" else "v(q)")
            out[n] = float(np.interp(t, tt, v))
        return out

    def sim(self, d, charges, t_stop=None):
        self._set(d, charges)
        self.ng.tran(1e-12, t_stop or self.t_stop["s"], "0 2p")
        self.runs += 1

    def reference(self):
        """unstruck runs: levels before each strike time, and the cell must hold D."""
        if self.ts is None:
            self.calibrate()
        TS, SETTLE = self.ts, self.settle
        for d in (0, 1):
            self.sim(d, {})
            st = {k: self._states(TS[k] - 20e-12) for k in TS}
            after = {k: self._states(TS[k] + SETTLE) for k in TS}
            for k in TS:
                if (st[k]["q"] > self.vdd / 2) != bool(d) or (after[k]["q"] > self.vdd / 2) != bool(d):
                    raise RuntimeError(f"{self.cell}: Q does not hold D={d} in the unstruck run")
                bad = [n for n in self.nodes if latch_of(n) == k and
                       (st[k][n] > self.vdd / 2) != (after[k][n] > self.vdd / 2)]
                if bad:
                    raise RuntimeError(f"{self.cell}: {' '.join(bad)} change without a strike (D={d})")
            self.ref[d] = (st, after)

    def level(self, node, d):
        return self.ref[d][0][latch_of(node)][node] > self.vdd / 2

    def upset_polarity(self, node, d):
        return "down" if self.level(node, d) else "up"

    def flips(self, node, d, q, pol=None):
        """strike node (stored value from D=d) with |q| fC; pol 'down'/'up' (default: against its level)."""
        lat = latch_of(node)
        before = self.ref[d][0][lat]
        pol = pol or self.upset_polarity(node, d)
        self.sim(d, {node: (1.0 if pol == "down" else -1.0) * q}, self.t_stop[lat])
        after = self._states(self.ts[lat] + self.settle)
        h = self.vdd / 2
        watch = [n for n in self.nodes if latch_of(n) == lat] + ["q"]
        return any((after[n] > h) != (before[n] > h) for n in watch)

    def bisect(self, node, d, lo=0.0, hi=QMAX, rel=0.02):
        """(largest charge tried that did not flip, smallest that flipped); (lo, None) if QMAX does not flip."""
        if not self.flips(node, d, hi):
            return hi, None
        while hi - lo > rel * hi:
            mid = 0.5 * (lo + hi) if lo > 0 else hi / 4
            if self.flips(node, d, mid):
                hi = mid
            else:
                lo = mid
        return lo, hi


def view(cell, build):
    """(netlist, view): the extracted R+C netlist of a laid-out library cell, else the schematic."""
    sch = common.schematic(cell)
    pex = os.path.join(build, "cells", cell, cell + "_pex.spice")
    if os.path.basename(os.path.dirname(os.path.dirname(sch))) == "cells" and os.path.exists(pex):
        return os.path.abspath(pex), "extracted R+C"
    return sch, "pre-layout schematic"


def hardened_nodes(cell):
    out = []
    for a_, b_ in common.pairs(cell):
        for n in (a_, b_):
            if n not in out:
                out.append(n)
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cell", required=True)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--build", default="build")
    ap.add_argument("--netlist", help="override the netlist (exploration); the view is then 'given netlist'")
    ap.add_argument("--schematic", action="store_true", help="use the schematic even where an extraction exists")
    ap.add_argument("--qcrit", action="store_true")
    ap.add_argument("--qref", nargs="*", help="JSONs of the reference cell's --qcrit runs (the largest Qcrit is used)")
    ap.add_argument("--factor", type=float, default=3.0)
    ap.add_argument("--sweep", action="store_true")
    ap.add_argument("--min-only", action="store_true", help="--qcrit: find the smallest Qcrit only (a node that does "
                    "not flip at the smallest Qcrit found so far is not bisected further)")
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    t0 = time.time()
    if a.netlist:
        net, vw = os.path.abspath(a.netlist), "given netlist " + a.netlist
    elif a.schematic:
        net, vw = common.schematic(a.cell), "pre-layout schematic"
    else:
        net, vw = view(a.cell, a.build)
    nodes = common.storage_nodes(a.cell)
    hard = hardened_nodes(a.cell)
    work = os.path.join(a.build, "bench", "work")
    tag = "__x" if a.netlist else ("__sch" if a.schematic else "")
    res = {"cell": a.cell, "corner": a.corner, "view": vw, "netlist": net,
           "pulse": {"tau_rise": TRISE, "tau_fall": TFALL}, "nodes": nodes, "hardened": hard}
    b = Seu(a.cell, net, nodes, a.corner, work, a.build, tag=tag)
    b.reference()
    res["timing"] = b.timing
    if a.qcrit or a.sweep:
        res["qcrit"] = []
        cap = QMAX
        for n in nodes:
            for d in (0, 1):
                ok, fl = b.bisect(n, d, hi=cap)
                if a.min_only and fl is None and cap < QMAX:
                    ok, fl = None, None          # only shown not to flip at the smallest Qcrit so far
                res["qcrit"].append({"node": n, "d": d, "polarity": b.upset_polarity(n, d), "hardened": n in hard,
                                     "q_max_ok_fC": ok, "qcrit_fC": fl, "above_fC": cap if ok is None else None})
                if a.min_only and fl is not None:
                    cap = fl
        qs = [r["qcrit_fC"] for r in res["qcrit"] if r["qcrit_fC"] is not None]
        res["qcrit_min_fC"] = min(qs) if qs else None
        res["min_only"] = a.min_only
    if a.qref:
        refs = [json.load(open(p)) for p in a.qref]
        # like with like: the reference measured in the same kind of view as this cell (schematic against schematic,
        # extraction against extraction); if none matches, the largest reference Qcrit
        same = [r for r in refs if r["view"].startswith("pre-layout") == vw.startswith("pre-layout") and r["qcrit_min_fC"]]
        best = max(same or refs, key=lambda r: r["qcrit_min_fC"] or 0)
        qc = best["qcrit_min_fC"]
        qt = a.factor * qc
        res.update({"ref_cell": best["cell"], "ref_qcrit_fC": qc, "ref_view": best["view"],
                    "ref_all": [{"view": r["view"], "qcrit_min_fC": r["qcrit_min_fC"]} for r in refs],
                    "factor": a.factor, "q_test_fC": qt})
        res["strikes"] = []
        for n in hard:
            for d in (0, 1):
                up = b.upset_polarity(n, d)
                for pol in (up, "up" if up == "down" else "down"):
                    res["strikes"].append({"node": n, "d": d, "polarity": pol, "upsetting": pol == up,
                                           "level": int(b.level(n, d)), "flip": b.flips(n, d, qt, pol)})
        res["pass"] = bool(hard) and not any(r["flip"] for r in res["strikes"])
        # negative control: per hardened latch, one interlock link broken, same charge on that latch's nodes
        res["neg"] = []
        for lat in sorted({latch_of(n) for n in hard}):
            hl = [n for n in hard if latch_of(n) == lat]
            dmg = os.path.join(work, f"{a.cell}__neg_{lat}_{a.corner}{tag}.spice")
            ent = {"latch": lat, "damage": damage(net, a.cell, dmg, hl), "flips": [], "note": ""}
            nb = Seu(a.cell, dmg, nodes, a.corner, work, a.build, tag=f"__neg_{lat}{tag}")
            nb.use_timing(b)
            try:
                nb.reference()
                for n in hl:
                    for d in (0, 1):
                        if (a.sweep or not ent["flips"]) and nb.flips(n, d, qt):
                            # the reduced check stops at the first flip (one flip is the verdict); --sweep tries all
                            ent["flips"].append({"node": n, "d": d, "polarity": nb.upset_polarity(n, d)})
                ent["pass"] = bool(ent["flips"])
            except RuntimeError as e:
                # a broken copy that cannot hold its value without a strike says nothing about the strike test
                ent["pass"] = False
                ent["note"] = "broken copy does not hold without a strike: " + str(e)
            b.runs += nb.runs
            res["neg"].append(ent)
        res["neg_pass"] = bool(res["neg"]) and all(e["pass"] for e in res["neg"])
    res["runs"] = b.runs
    res["seconds"] = time.time() - t0
    json.dump(res, open(a.out, "w"), indent=1)


if __name__ == "__main__":
    main()
