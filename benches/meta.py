#!/usr/bin/env python3
"""Metastability / delay / energy bench, one flip-flop and one corner per process.

Bench (paper Fig. 10): D and CLK come from 50 ps sources through two inverters each: the first on the
'other' supply, the last (local) one on the counted supply vcnt together with the flip-flop
(data: inv_1 -> inv_1, clock: inv_2 -> inv_2). Q drives a buf_2 (other supply) loaded by 20 fF.
Counted power = current of vcnt = flip-flop + last local data and clock inverters.

tau: the data edge (source) is moved against the clock edge; bisection finds the metastable point
x_meta (last data time still captured); clk-to-Q is then measured at log-spaced offsets dt on the
capture side, and clk-to-Q = T0 - tau ln(dt) is fitted over the range where the excess delay is
exponential (see fit_tau). Both data edges (0->1, 1->0); the worst tau is reported.

Timing from the cell, not from constants: a calibration run (three clock edges, generous periods, doubled until
Q follows) measures the settled clk-to-Q of both data edges; u = the larger. The loading pulse (clock high 1.5 u,
loads the old value), the clock edge under test (old-value load + 0.25 u gap + bracket + the largest sweep offset,
set before the bisection), the bisection bracket
(data 0.75 u before .. 0.5 u after the clock edge, widened if an end is not on its side) and the window after the
edge (quick 3.5 u, full 5 u) all scale with u. The window is checked against the fit: the bisection judges Q at the
end of the window, so it finds the point whose resolution time equals the window, dt* = exp((T0 - window)/tau)
from the true metastable point; if dt* exceeds 2 % of the smallest offset in the fit, or a point on the capture
side has not resolved (Q not within 10 % of a rail) by the end of the window, the window grows 1.6x and the edge is run again (up to 3 times).
D-Q delay: minimum over the data arrival of D(50%) -> Q(50%), at the flip-flop pins; worst edge.
Power: 20-cycle pattern at 250 MHz, 10 % (1 rise + 1 fall) and 50 % (5 + 5) data activity.
Writes a JSON with every raw point.
"""
import argparse
import json
import math
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402
from ngshared import NgSpice  # noqa: E402

TR = 50e-12          # source edges
CLOAD = 20e-15
TMAX = float(os.environ.get("BENCH_TMAX", "5e-12"))  # largest time step
T_LOAD = 0.1e-9      # clock source rising edge that loads the old value (the DC point has CLK low)
# bench timing in units of u, the cell's settled clk-to-Q (Bench.calibrate)
K_LOAD = 1.5         # loading pulse: clock source high time
K_GAP = 0.25         # loading pulse fall -> data edge at the capture end of the bracket
K_HI, K_LO = 0.75, 0.5   # bisection bracket: data K_HI u before .. K_LO u after the clock edge
K_WIN = {True: 3.5, False: 5.0}   # window after the clock edge under test (quick, full)
K_ANCHOR = 1.0       # settled point of the sweep (base of the fit): offset u from x_meta
DTSTAR_MAX = 0.02    # window-limited bisection bias allowed, fraction of the smallest offset in the fit
PERIOD_P = 4e-9      # power run: 250 MHz
NCYC_P = 20
SPAN_MIN = 2.0      # decades of dt the tau fit must span


def deck(ff, corner, path, build):
    vdd = common.CORNERS[corner][0]
    s = [f"* metastability/energy bench: {ff.name} ({ff.view}) at {corner}", common.header(corner, build, kit=ff.kit),
         f".include {ff.netlist}",
         f"Vcnt vcnt 0 {vdd}", f"Vo vo 0 {vdd}",
         # sources: altered by the driver
         f"VD dsrc 0 pwl(0 0 3n 0 {3e-9 + TR} {vdd})",
         f"VCP csrc csrc1 pulse(0 0 0.5n {TR} {TR} {PERIOD_P / 2 - TR} {PERIOD_P})",
         f"VC csrc1 0 pwl(0 0 {T_LOAD} 0 {T_LOAD + TR} {vdd} 1n {vdd} {1e-9 + TR} 0)",   # set by Bench
         "XD1 dsrc 0 0 vo vo dn glimmet_sc7t__inv_1",
         "XD2 dn 0 0 vcnt vcnt d glimmet_sc7t__inv_1",
         "XC1 csrc 0 0 vo vo cn glimmet_sc7t__inv_2",
         "XC2 cn 0 0 vcnt vcnt clk glimmet_sc7t__inv_2",
         ff.instance("XFF", {"CLK": "clk", "D": "d", "Q": "q"}),
         "XOB q 0 0 vo vo qo glimmet_sc7t__buf_2",
         f"CL qo 0 {CLOAD}",
         os.environ.get("BENCH_OPTS", ".options reltol=1e-6 abstol=1e-14 vntol=1e-7 method=gear"),
         ".end"]
    open(path, "w").write("\n".join(s) + "\n")


def cross(t, v, level, after, rising=None):
    """first time after `after` where v crosses level (linear interpolation)."""
    i0 = np.searchsorted(t, after)
    a = v[i0:] - level
    s = np.sign(a)
    idx = np.nonzero(s[1:] * s[:-1] < 0)[0]
    for i in idx:
        up = a[i + 1] > a[i]
        if rising is None or up == rising:
            j = i0 + i
            return t[j] + (level - v[j]) * (t[j + 1] - t[j]) / (v[j + 1] - v[j])
    return None


class Bench:
    def __init__(self, ff, corner, work, build, quick=False):
        self.ff, self.corner, self.quick = ff, corner, quick
        self.vdd = common.CORNERS[corner][0]
        os.makedirs(work, exist_ok=True)
        self.path = os.path.join(work, f"meta_{ff.name}_{corner}.spice")
        deck(ff, corner, self.path, build)
        self.ng = NgSpice()
        self.ng.load(self.path)
        self.runs = 0
        self.clk_altered = False
        self.timing = None
        self.reach = 0.0

    def _pwl(self, name, pts):
        self.ng.cmd(f"alter @{name}[pwl] = [ " + " ".join(f"{a:.18e} {b:g}" for a, b in pts) + " ]")

    def calibrate(self):
        """settled clk-to-Q of both data edges: CLK source rises at T_LOAD (loads 0), 2P (captures 1), 4P (captures
        0); D changes half a period before each capture edge. P doubles until Q follows every edge."""
        vdd, h = self.vdd, self.vdd / 2
        P = 1e-9
        while True:
            clk, dat = [(0, 0)], [(0, 0)]
            for k in range(3):
                tr = T_LOAD + 2 * k * P
                clk += [(tr, 0), (tr + TR, vdd), (tr + P, vdd), (tr + P + TR, 0)]
            dat += [(T_LOAD + 1.5 * P, 0), (T_LOAD + 1.5 * P + TR, vdd), (T_LOAD + 3.5 * P, vdd), (T_LOAD + 3.5 * P + TR, 0)]
            self._pwl("vc", clk)
            self._pwl("vd", dat)
            self.ng.tran(1e-12, T_LOAD + 5 * P, "0 %g" % TMAX)
            self.runs += 1
            t, q, c = self.ng.vec("time"), self.ng.vec("v(q)"), self.ng.vec("v(clk)")
            ok, tcq = True, {}
            for k, v1, lab in ((0, 0, "load"), (1, 1, "rise"), (2, 0, "fall")):
                tr = T_LOAD + 2 * k * P
                tc = cross(t, c, h, tr - 0.1e-9, rising=True)
                iend = np.searchsorted(t, tr + P) - 1       # end of the high phase: Q settled at the new value
                settled = abs(q[iend] - (vdd if v1 else 0)) < 0.1 * vdd
                if k == 0:
                    ok &= bool(settled)
                    continue
                tq = cross(t, q, h, tc, rising=bool(v1)) if tc is not None else None
                if tq is None or not settled or tq > tr + P:
                    ok = False
                else:
                    tcq[lab] = tq - tc
            if ok or P >= 16e-9:
                break
            P *= 2
        if not ok:
            raise RuntimeError(f"{self.ff.name}: calibration: Q does not follow D with clock periods of {2 * P * 1e9:g} ns")
        u = max(tcq.values())
        self.timing = {"clkq_rise": tcq["rise"], "clkq_fall": tcq["fall"], "u": u, "calib_period": 2 * P}
        self.set_window(K_WIN[self.quick] * u)
        self.set_bracket(K_HI * u, -K_LO * u)
        return self.timing

    def set_reach(self, reach):
        """the sweep runs data edges up to `reach` before x_meta: the clock edge is placed for them before the
        bisection, because x_meta is only valid for the clock timing it was bisected under (moving the edge after
        it shifts the simulator's metastable point by more than the smallest offsets)"""
        self.reach = reach
        self.set_bracket(self.hi, self.lo)

    def set_bracket(self, hi, lo):
        """the clock edge under test follows the loading pulse by K_GAP u + hi + reach (a data edge at x = hi + reach
        is K_GAP u after the loading pulse falls)"""
        u = self.timing["u"]
        self.hi, self.lo = hi, lo
        self.t_edge = T_LOAD + K_LOAD * u + K_GAP * u + hi + self.reach
        self.timing.update({"t_edge": self.t_edge, "t_stop": self.t_edge + self.win, "bracket": [lo, hi],
                            "load_high": K_LOAD * u})
        vdd = self.vdd
        tl = T_LOAD + K_LOAD * u
        self.clk_tau = [(0, 0), (T_LOAD, 0), (T_LOAD + TR, vdd), (tl, vdd), (tl + TR, 0), (self.t_edge, 0),
                        (self.t_edge + TR, vdd)]
        self.clk_altered = True

    def set_window(self, win):
        self.win = win
        if self.timing is not None:
            self.timing["window"] = win
            if "t_edge" in self.timing:
                self.timing["t_stop"] = self.t_edge + win

    def run(self, x, v1):
        """data source edge x seconds before the clock source edge; old value !v1, new v1.
        Returns (captured, t_clk, t_d, t_q, resolved) at the flip-flop pins."""
        vdd = self.vdd
        v0 = 0 if v1 else vdd
        vv1 = vdd if v1 else 0
        u = self.timing["u"]
        # the data path has two inversions: source polarity = data polarity
        td = self.t_edge - x
        if td < T_LOAD + 0.5 * u:
            raise RuntimeError(f"{self.ff.name}: data edge {td:.3e} s too close to the loading clock edge")
        self._pwl("vd", [(0, v0), (td, v0), (td + TR, vv1)])
        if self.clk_altered:
            self._pwl("vc", self.clk_tau)
            self.ng.cmd(f"alter @vcp[pulse] = [ 0 0 0.5n {TR} {TR} {PERIOD_P / 2 - TR} {PERIOD_P} ]")
            self.clk_altered = False
        self.ng.tran(1e-12, self.t_edge + self.win, "0 %g" % TMAX)
        self.runs += 1
        t = self.ng.vec("time")
        q = self.ng.vec("v(q)")
        c = self.ng.vec("v(clk)")
        d = self.ng.vec("v(d)")
        h = vdd / 2
        tclk = cross(t, c, h, self.t_edge - 0.1e-9, rising=True)
        tdd = cross(t, d, h, td - 0.05e-9)
        qend = bool(q[-1] > h)
        captured = (qend == bool(v1))
        resolved = abs(q[-1] - h) > 0.4 * vdd
        # Q must hold the old value until the clock edge under test (else the loading pulse failed)
        i0 = np.searchsorted(t, self.t_edge)
        if abs(q[i0] - v0) > 0.1 * vdd:
            raise RuntimeError(f"{self.ff.name}: Q is not at the old value {v0:g} V at the clock edge under test")
        tq = cross(t, q, h, self.t_edge - 0.5 * u, rising=bool(v1)) if captured else None
        return captured, tclk, tdd, tq, resolved

    def bisect(self, v1, res=2e-18):
        u = self.timing["u"]
        for _ in range(4):
            c_hi = self.run(self.hi, v1)[0]
            c_lo = self.run(self.lo, v1)[0]
            if c_hi and not c_lo:
                break
            # widen the end that is on the wrong side (the bracket is a guess in units of u)
            self.set_bracket(self.hi + (0 if c_hi else u), self.lo - (u if c_lo else 0))
        else:
            raise RuntimeError(f"{self.ff.name}: no capture window (captured at x={self.hi:.3e}: {c_hi}, "
                               f"at x={self.lo:.3e}: {c_lo})")
        lo, hi = self.lo, self.hi
        n = 0
        while hi - lo > res and n < 80:
            mid = 0.5 * (lo + hi)
            if self.run(mid, v1)[0]:
                hi = mid
            else:
                lo = mid
            n += 1
        return hi, hi - lo, n

    def sweep(self, v1, offsets, res=2e-18):
        xm, width, nb = self.bisect(v1, res=res)
        pts = []
        for off in offsets:
            cap, tc, tdd, tq, rs = self.run(xm + off, v1)
            if cap and rs and tq is not None and tc is not None:
                pts.append({"off": off, "clkq": tq - tc, "dq": (tq - tdd) if tdd is not None else None,
                            "setup": (tc - tdd) if tdd is not None else None, "t_clk": tc})
            else:
                pts.append({"off": off, "clkq": None, "dq": None, "setup": None, "captured": bool(cap),
                            "resolved": bool(rs), "t_clk": tc})
        return {"x_meta": xm, "bisect_width": width, "bisect_steps": nb, "points": pts}

    def edge(self, v1, offsets, res):
        """bisection + sweep + fit of one data edge; the window grows until it does not limit the bisection"""
        tries = []
        for k in range(4):
            sw = self.sweep(v1, offsets, res)
            fit = fit_tau(sw["points"])
            # Q not back at a rail at the end of the window (a point resolved to the old value is below the
            # simulator's noise floor of x_meta, which fit_tau drops; a longer window would not change it)
            unresolved = [p["off"] for p in sw["points"] if p.get("resolved") is False]
            tclk = next((p["t_clk"] for p in sw["points"] if p.get("t_clk")), self.t_edge)
            win_pin = self.t_edge + self.win - tclk     # window after the clock pin edge
            dts = math.exp((fit["T0"] - win_pin) / fit["tau"]) if fit and fit["tau"] > 0 else None
            ok = not unresolved and fit is not None and dts is not None and dts <= DTSTAR_MAX * fit["off_min"]
            tries.append({"window": self.win, "unresolved_offsets": unresolved, "dt_star": dts})
            if ok or fit is None and not unresolved or k == 3:
                break
            self.set_window(self.win * 1.6)
        sw["fit"] = fit
        sw["window_tries"] = tries
        sw["dt_star"] = dts
        sw["window"] = self.win
        return sw

    def power(self, activity):
        """average vcnt power over NCYC_P cycles at 1/PERIOD_P with the given data activity
        (equal numbers of 0->1 and 1->0 data transitions, spread over the pattern)."""
        vdd = self.vdd
        ntr = int(round(activity * NCYC_P))
        ntr -= ntr % 2
        steps = sorted(set(int(k * NCYC_P / ntr) for k in range(ntr)))
        assert len(steps) == ntr
        t0 = 2 * PERIOD_P                       # 2 warm-up cycles; clock rises at t0 + k T
        dat = [(0.0, 0.0)]
        v = 0.0
        for k in steps:                         # data changes 3/4 of a period after a clock edge
            tk = 0.5e-9 + t0 + k * PERIOD_P + 0.75 * PERIOD_P
            dat += [(tk, v), (tk + TR, vdd - v)]
            v = vdd - v
        assert v == 0.0
        ta = 0.5e-9 + t0 + 0.25 * PERIOD_P      # integration window: whole cycles
        tb = ta + NCYC_P * PERIOD_P
        fmt = lambda pw: " ".join(f"{a * 1e9:.4f}n {b:g}" for a, b in pw)
        self.ng.cmd(f"alter @vd[pwl] = [ {fmt(dat)} ]")
        self.ng.cmd("alter @vc[pwl] = [ 0 0 1 0 ]")
        self.clk_altered = True
        self.ng.cmd(f"alter @vcp[pulse] = [ 0 {vdd} 0.5n {TR} {TR} {PERIOD_P / 2 - TR} {PERIOD_P} ]")
        self.clk_altered = True
        self.ng.tran(1e-12, tb + 0.1e-9, "0 %g" % (4 * TMAX))
        t = self.ng.vec("time")
        i = -self.ng.vec("i(vcnt)")
        q = self.ng.vec("v(q)")
        m = (t >= ta) & (t <= tb)
        e = float(np.trapezoid(i[m], t[m])) * vdd
        # the flip-flop must have followed the pattern (else the power is meaningless)
        nq = 0
        h = vdd / 2
        nq = int(np.sum(np.abs(np.diff((q[m] > h).astype(int)))))
        return {"activity": activity, "transitions": ntr, "power": e / (tb - ta), "energy_per_cycle": e / NCYC_P,
                "q_transitions": nq, "ok": nq == ntr, "period": PERIOD_P, "cycles": NCYC_P}

    def close(self):
        pass


def fit_tau(points):
    """Fit clk-to-Q = T0 - tau ln(dt) on the capture side.
    Window: `base` = clk-to-Q at the largest offset (settled). (1) keep the points whose excess delay over
    base is at least 10 % of base (drops the flat tail), (2) drop the smallest offsets until the rest decreases
    strictly (simulator/bisection noise floor), (3) first fit -> tau0, then keep only points with excess
    >= tau0 (the log-linear region), drop the noise floor again and fit."""
    p = sorted([q for q in points if q["clkq"] is not None], key=lambda q: q["off"])
    if len(p) < 5:
        return None
    base = p[-1]["clkq"]

    def lsq(sel):
        x = np.log(np.array([q["off"] for q in sel]))
        y = np.array([q["clkq"] for q in sel])
        A = np.vstack([np.ones_like(x), -x]).T
        (t0, tau), *_ = np.linalg.lstsq(A, y, rcond=None)
        yf = t0 - tau * x
        ss = float(np.sum((y - y.mean()) ** 2))
        return float(t0), float(tau), (1 - float(np.sum((y - yf) ** 2)) / ss) if ss > 0 else 0.0

    def floor(sel):
        k = len(sel) - 1
        while k > 0 and sel[k - 1]["clkq"] > sel[k]["clkq"]:
            k -= 1
        return sel[k:], k

    sel, k = floor([q for q in p if q["clkq"] - base >= 0.1 * base])
    if len(sel) < 4:
        return None
    # (3) end points that bend away from the line (a second, faster mechanism near the settled delay, or
    # the knee into the noise floor) are dropped one at a time, never below a span of SPAN_MIN decades
    t0, tau, r2 = lsq(sel)
    while r2 < 0.995 and len(sel) > 5 and math.log10(sel[-2]["off"] / sel[1]["off"]) >= SPAN_MIN:
        sel = max((sel[1:], sel[:-1]), key=lambda c: lsq(c)[2])   # drop the end point whose removal fits best
        t0, tau, r2 = lsq(sel)
    return {"span_decades": math.log10(sel[-1]["off"] / sel[0]["off"]), "tau": tau, "T0": t0, "r2": r2, "n": len(sel), "off_min": float(sel[0]["off"]),
            "off_max": float(sel[-1]["off"]), "base": float(base), "dropped_noise_floor": k}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cell", required=True)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--build", default="build")
    ap.add_argument("--quick", action="store_true")
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    ffs = {f.name: f for f in common.library_ffs(a.build) + common.kit_ffs(a.build)}
    ff = ffs[a.cell]
    t_start = time.time()
    b = Bench(ff, a.corner, os.path.join(a.build, "bench", "work"), a.build, quick=a.quick)
    res = {"quick": a.quick, "cell": ff.name, "view": ff.view, "corner": a.corner, "netlist": ff.netlist}
    try:
        tm = b.calibrate()
        anchor = max(3e-10, K_ANCHOR * tm["u"])
        if a.quick:
            offsets = list(np.logspace(-14, -10, 9)) + [anchor]
            res_b = 5e-16
        else:
            offsets = list(np.logspace(-16, -9.5, 27)) + [max(5e-10, anchor)]
            res_b = 2e-18
        b.set_reach(max(offsets))
        for v1, lab in ((1, "rise"), (0, "fall")):
            res[lab] = b.edge(v1, offsets, res_b)
        res["timing"] = b.timing
        if not a.quick:
            res["power"] = [b.power(0.1), b.power(0.5)]
    except RuntimeError as e:
        res["error"] = str(e)[:500]
        res["timing"] = b.timing
    res["runs"] = b.runs
    res["seconds"] = time.time() - t_start
    json.dump(res, open(a.out, "w"), indent=1)


if __name__ == "__main__":
    main()
