#!/usr/bin/env python3
"""Verdicts of the reduced bench run (make bench-check): one build/results/bench_*.txt per check.

bench_tau__<ff>      tau fit on both data edges, R^2 > R2_MIN, >= 4 points, tau > 0
bench_selftest__tau_fit  the same fit check run on damaged copies of a sweep it accepted must reject them: noise
                     (+-60..180 ps), flat (no metastable growth), bent (monotone power law over the same clk-to-Q range,
                     not log-linear: the R^2 / span bounds must catch it)
bench_qcrit__<ref>[__schematic]  critical charge of the plain C2MOS flip-flop found on every storage node (its
                     extracted view where laid out, and its schematic)
bench_seu__<ff>      every node of every DICE/Quatro cell of the flip-flop, both stored values, both polarities, with
                     the larger reference Qcrit x 3: no flip
damage_interlock-broken_seu__<ff>  per DICE/Quatro cell, one interlock link broken (a PMOS gate tied to its own
                     node): the broken copy must hold without a strike and the same charge must flip it, while the
                     intact cell (its twin, bench_seu) holds
damage_tau-noisy_fit__<ff>  the fit check on copies of a sweep it accepted, with noise scaled so that the fit's R^2
                     lands just below R2_MIN (must be rejected for its R^2) and just above it (must be accepted)
Figure rows (figures.tsv of --figures): seu_noflip_ratio <ff> tt <factor> for a hardened cell with no flip.
"""
import argparse
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from meta import fit_tau, SPAN_MIN  # noqa: E402

R2_MIN = 0.98
R2_STEP = 0.002   # how far past the R^2 bound the noisy sweeps land, each side


def write(res, name, ok, msg):
    with open(os.path.join(res, name + ".txt"), "w") as f:
        f.write(("PASS " if ok else "FAIL ") + msg + "\n")
    print(("PASS " if ok else "FAIL ") + name + ": " + msg)


def load(path):
    try:
        return json.load(open(path))
    except (OSError, ValueError):
        return None


def judge_fit(fit):
    if fit is None:
        return False, "no log-linear region found"
    if not fit["tau"] > 0:
        return False, "tau %.3g <= 0" % fit["tau"]
    if fit["n"] < 4:
        return False, "only %d points in the fit" % fit["n"]
    if fit["span_decades"] < SPAN_MIN - 1e-9:
        return False, "fit spans only %.1f decades of dt" % fit["span_decades"]
    if fit["r2"] < R2_MIN:
        return False, "R^2 %.4f < %.2f" % (fit["r2"], R2_MIN)
    return True, "tau %.1f ps R^2 %.4f (%d pts, dt %.0e..%.0e s)" % (fit["tau"] * 1e12, fit["r2"], fit["n"],
                                                                    fit["off_min"], fit["off_max"])


def with_noise(sample, amp):
    """the sweep with a fixed alternating noise pattern of amplitude amp (s) on every point"""
    out = [dict(p) for p in sample]
    for i, p in enumerate(out):
        if p["clkq"] is not None:
            p["clkq"] += (1 if i % 2 else -1) * amp * (1 + i % 3) / 2
    return out


def noisy_at(sample, r2_target):
    """the noise amplitude whose fit lands at r2_target, by bisection (a fixed number of steps): the fit
    drops bent end points itself, so R^2 is found by running it"""
    def r2(amp):
        f = fit_tau(with_noise(sample, amp))
        return f["r2"] if f else 0.0
    lo, hi = 0.0, 200e-12
    for _ in range(60):
        mid = (lo + hi) / 2
        if r2(mid) > r2_target:
            lo = mid
        else:
            hi = mid
    amp = hi if r2_target < R2_MIN else lo
    return with_noise(sample, amp), amp


def tau_noisy(res, sample, name):
    """fault tau-noisy: R^2 just below the bound rejected, just above accepted"""
    bad, abad = noisy_at(sample, R2_MIN - R2_STEP)
    good, agood = noisy_at(sample, R2_MIN + R2_STEP)
    fb, fg = fit_tau(bad), fit_tau(good)
    okb, mb = judge_fit(fb)
    okg, mg = judge_fit(fg)
    rb = fb["r2"] if fb else 0.0
    rg = fg["r2"] if fg else 0.0
    caught = (not okb) and "R^2" in mb and R2_MIN - 2 * R2_STEP <= rb < R2_MIN
    twin = okg and R2_MIN <= rg <= R2_MIN + 2 * R2_STEP
    write(res, f"damage_tau-noisy_fit__{name.split()[0]}", caught and twin,
          ("caught: " if caught and twin else "MISSED: ") +
          f"noise {abad * 1e12:.2f} ps -> R^2 {rb:.4f}: {'rejected' if not okb else 'ACCEPTED'} ({mb}); "
          f"twin noise {agood * 1e12:.2f} ps -> R^2 {rg:.4f}: {'accepted' if okg else 'REJECTED'} ({mg}) "
          f"[bound R^2 {R2_MIN}; sample {name}]")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--results", required=True)
    ap.add_argument("--dir", required=True)
    ap.add_argument("--ffs", nargs="*", default=[])
    ap.add_argument("--hard", nargs="*", default=[])
    ap.add_argument("--ref", required=True)
    ap.add_argument("--qref", nargs="*", default=[], help="reference Qcrit JSON names (qcrit_/qcritsch_<ref>_tt.json)")
    ap.add_argument("--figures", required=True, help="figure rows written here")
    a = ap.parse_args()
    os.makedirs(a.results, exist_ok=True)
    figs = []
    sample, sample_name = None, None
    for c in a.ffs:
        r = load(os.path.join(a.dir, f"meta_{c}_tt.json"))
        if r is None:
            write(a.results, f"bench_tau__{c}", False, "metastability bench did not run (see make output)")
            continue
        if "error" in r:
            write(a.results, f"bench_tau__{c}", False, r["error"][:200])
            continue
        oks, msgs = [], []
        for e in ("rise", "fall"):
            ok, m = judge_fit(r[e]["fit"])
            oks.append(ok)
            msgs.append(f"{e}: {m}")
            if sample is None and ok:
                sample, sample_name = r[e]["points"], f"{c} {e}"
        tag = " [pre-layout]" if r["view"].startswith("pre-layout") else " [%s]" % r["view"]
        write(a.results, f"bench_tau__{c}", all(oks), "; ".join(msgs) + tag + " tt")
    # self-test of the fit check on damaged sweeps
    if sample is None:
        write(a.results, "bench_selftest__tau_fit", False, "no good sweep to damage")
    else:
        noisy = [dict(p) for p in sample]
        for i, p in enumerate(noisy):
            if p["clkq"] is not None:
                p["clkq"] += (60e-12 if i % 2 else -60e-12) * (1 + i % 3)
        flat = [dict(p, clkq=(400e-12 if p["clkq"] is not None else None)) for p in sample]
        good = [p for p in sample if p["clkq"] is not None]
        c0, c1 = min(p["clkq"] for p in good), max(p["clkq"] for p in good)
        o0 = min(p["off"] for p in good)
        bent = [dict(p, clkq=(c0 + (c1 - c0) * (o0 / p["off"]) ** 0.5 if p["clkq"] is not None else None)) for p in sample]
        verdicts = {k: judge_fit(fit_tau(v)) for k, v in (("noisy", noisy), ("flat", flat), ("bent", bent))}
        bad = [k for k, (ok, _) in verdicts.items() if ok]
        write(a.results, "bench_selftest__tau_fit", not bad,
              ("damaged sweeps rejected (" if not bad else "fit check accepted a damaged sweep: %s (" % " ".join(bad))
              + "; ".join(f"{k}: {m}" for k, (ok, m) in verdicts.items()) + f") [sample: {sample_name}]")
        tau_noisy(a.results, sample, sample_name)
    refs = []
    for fn in a.qref:
        q = load(os.path.join(a.dir, fn))
        if q is None or not q.get("qcrit_min_fC"):
            write(a.results, f"bench_qcrit__{a.ref}" + ("" if fn.startswith("qcrit_") else "__schematic"), False,
                  "critical charge not found")
            continue
        # a --min-only run stops bisecting a node once it holds at the smallest Qcrit found so far (above_fC)
        miss = [f"{x['node']}/D={x['d']}" for x in q["qcrit"]
                if x["qcrit_fC"] is None and not (q.get("min_only") and x.get("above_fC"))]
        write(a.results, f"bench_qcrit__{a.ref}" + ("" if fn.startswith("qcrit_") else "__schematic"), not miss,
              "Qcrit min %.2f fC (%s) [%s] tt" % (q["qcrit_min_fC"], ", ".join(
                  f"{x['node']}/D={x['d']}" for x in q["qcrit"] if x["qcrit_fC"] == q["qcrit_min_fC"]), q["view"])
              + (("; no flip up to 400 fC on " + ", ".join(miss)) if miss else ""))
    for c in a.hard:
        s = load(os.path.join(a.dir, f"seu_{c}_tt.json"))
        if s is None:
            write(a.results, f"bench_seu__{c}", False, "SEU bench did not run")
            write(a.results, f"damage_interlock-broken_seu__{c}", False, "SEU bench did not run")
            continue
        fl = [f"{x['node']}/D={x['d']}/{x['polarity']}" for x in s["strikes"] if x["flip"]]
        n = len(s["strikes"])
        nodes = sorted({x["node"] for x in s["strikes"]})
        write(a.results, f"bench_seu__{c}", s["pass"] and not fl and n > 0,
              (f"no flip in {n} strikes" if not fl else f"{len(fl)}/{n} strikes flip: " + " ".join(fl))
              + " on %s (both stored values, both polarities) at %.2f fC = %gx Qcrit %.2f fC of %s (%s) [%s] tt"
              % (" ".join(nodes), s["q_test_fC"], s["factor"], s["ref_qcrit_fC"], s["ref_cell"], s["ref_view"], s["view"]))
        msg = []
        for e in s["neg"]:
            if e["pass"]:
                msg.append(f"latch {e['latch']} ({e['damage']}) flips: " +
                           " ".join(f"{x['node']}/D={x['d']}/{x['polarity'].split()[0]}" for x in e["flips"]))
            else:
                msg.append(f"latch {e['latch']} ({e['damage']}) did NOT flip" + (": " + e["note"] if e["note"] else
                           " (the bench cannot see an upset)"))
        held = s["pass"] and not fl and n > 0
        if held:
            figs.append(f"seu_noflip_ratio\t{c}\ttt\t{s['factor']:g}\tx")
        write(a.results, f"damage_interlock-broken_seu__{c}", s["neg_pass"] and held,
              ("caught: " if s["neg_pass"] else "MISSED: ") + "; ".join(msg) + " at %.2f fC" % s["q_test_fC"]
              + f"; intact cell: {'no flip' if held else 'FLIPS or did not run'} (bench_seu__{c})")
    os.makedirs(os.path.dirname(os.path.abspath(a.figures)), exist_ok=True)
    with open(a.figures, "w") as f:
        f.write("".join(l + "\n" for l in figs))


if __name__ == "__main__":
    main()
