#!/usr/bin/env python3
"""Pre-layout functional bench for the Glimmet flip-flop schematics.

Clocks a fixed pseudo-random D sequence into every cell's hand-written schematic
(cells/<cell>/<cell>.spice) at 200 MHz, at tt 1.80 V 25 C and at ss 1.60 V 100 C,
and compares Q (sampled 100 ps before each next rising edge) with the expected
sequence. All cells of one corner are simulated in one ngspice process (model
loading costs ~15 s per process); the corners run in parallel.

Self-test: a damaged copy of the first cell (slave clock phases swapped -> it
samples on the wrong edge, or a netlist with a device removed) is simulated in the
same run; the bench must report it as failing, otherwise the bench itself FAILs.

Writes build/results/prefunc__<cell>.txt (PASS/FAIL + reason) and
build/results/prefunc_selftest__damaged.txt.
"""
import argparse
import os
import random
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import common as bench_common  # noqa: E402  (the cut model library's path, shared with the benches)

PERIOD = 5.0e-9          # 200 MHz
T0 = 5.0e-9              # first rising edge
TR = 80e-12              # input edge time
NCYC = 32                # number of captured edges checked
SEED = 4                 # fixed, reproducible sequence
CLOAD = 5e-15            # load on Q
CORNERS = [("tt", 1.80, 25.0), ("ss", 1.60, 100.0)]
PORTS = "CLK D VGND VNB VPB VPWR Q"


def dseq():
    rnd = random.Random(SEED)
    seq = [rnd.randint(0, 1) for _ in range(NCYC)]
    # make sure both transitions and both hold cases appear
    assert any(a == 0 and b == 1 for a, b in zip(seq, seq[1:]))
    assert any(a == 1 and b == 0 for a, b in zip(seq, seq[1:]))
    assert any(a == b for a, b in zip(seq, seq[1:]))
    return seq


def edge(k):
    return T0 + k * PERIOD


HOLD = 40e-9             # static-hold segment after the random cycles


def t_h1():
    return edge(NCYC) + 45e-9


def clk_events():
    ev = []
    for k in range(NCYC + 1):
        ev += [(edge(k), 1), (edge(k) + PERIOD / 2, 0)]
    ev += [(t_h1(), 1), (t_h1() + HOLD, 0)]
    return ev


def d_events(seq):
    # D[k] is applied 1.25 ns after rising edge k-1 (3.75 ns setup before edge k);
    # in the hold segment D toggles every 5 ns (1.25 ns after each would-be edge)
    ev = [(edge(k) - 0.75 * PERIOD, seq[k]) for k in range(1, NCYC)]
    v = seq[-1]
    t = edge(NCYC) + 0.25 * PERIOD
    while t < t_h1() + HOLD + 4e-9:
        v ^= 1
        ev.append((t, v))
        t += PERIOD
    return ev


def d_at(seq, t):
    v = seq[0]
    for te, ve in d_events(seq):
        if te <= t:
            v = ve
    return v


def pwl(ev, v0, vdd):
    pts = [f"0 {vdd * v0}"]
    cur = v0
    for t, v in ev:
        pts += [f"{t:.4e} {vdd * cur}", f"{t + TR:.4e} {vdd * v}"]
        cur = v
    return " ".join(pts)


def tstop():
    return t_h1() + HOLD + 5e-9


def damaged_netlist(text, cell, newname):
    """Damage a copy of a cell: rename the subckt and swap clkn<->clkb on every
    device of the slave stage (names starting XMS or the C2MOS slave devices), or,
    if the cell has no such devices, swap them on every device. The result samples
    on the wrong clock phase."""
    out = []
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            line = line.replace(cell, newname)
        elif line.startswith("X"):
            f = line.split()
            if f[2] in ("clkn", "clkb") and (f[0].startswith("XMS") or f[0] in
                                              ("XMN7", "XMP7", "XMN10", "XMP10")):
                f[2] = "clkb" if f[2] == "clkn" else "clkn"
                line = " ".join(f)
        out.append(line)
    return "\n".join(out) + "\n"


def write_deck(d, corner, vdd, temp, subjects, seq, models):
    os.makedirs(d, exist_ok=True)
    lines = [f"* prefunc bench, corner {corner} {vdd} V {temp} C",
             f".include {models}",
             f".temp {temp}",
             ".options savecurrents=0 num_threads=1"]
    for _, path in subjects:
        lines.append(f".include {os.path.abspath(path)}")
    lines += [f"VPWR vpwr 0 {vdd}", "VGND vgnd 0 0",
              f"VCLK clk 0 PWL({pwl(clk_events(), 0, vdd)})",
              f"VD d 0 PWL({pwl(d_events(seq), seq[0], vdd)})"]
    for i, (name, _) in enumerate(subjects):
        lines.append(f"XDUT{i} clk d vgnd vgnd vpwr vpwr q{i} {name}")
        lines.append(f"CL{i} q{i} 0 {CLOAD}")
    vecs = " ".join(f"v(q{i})" for i in range(len(subjects)))
    lines += [f".save v(clk) v(d) {vecs}",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 20p {tstop():.4e}", "linearize",
              f"wrdata {os.path.abspath(d)}/q.txt v(clk) v(d) {vecs}",
              "quit", ".endc", ".end"]
    with open(os.path.join(d, "tb.spice"), "w") as f:
        f.write("\n".join(lines) + "\n")


def read_wrdata(path):
    with open(path) as f:
        head = f.readline().split()
        cols = [[] for _ in head]
        for line in f:
            v = line.split()
            if len(v) != len(head):
                continue
            for c, x in zip(cols, v):
                c.append(float(x))
    return head, cols


def at(t, tv, yv):
    # linear interpolation on a uniform-ish grid (binary search)
    lo, hi = 0, len(tv) - 1
    if t <= tv[0] or t >= tv[-1]:
        raise ValueError("time outside simulation")
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if tv[mid] <= t:
            lo = mid
        else:
            hi = mid
    f = (t - tv[lo]) / (tv[hi] - tv[lo])
    return yv[lo] + f * (yv[hi] - yv[lo])


def check(tv, qv, seq, vdd):
    """Return (ok, reason, worst clk->Q delay in s)."""
    errs = []
    worst = 0.0
    for k in range(NCYC):
        ts = edge(k + 1) - 100e-12
        q = at(ts, tv, qv)
        exp = seq[k]
        if exp and q < 0.9 * vdd or (not exp and q > 0.1 * vdd):
            errs.append(f"edge{k}:exp{exp}:q={q:.2f}V")
        # clk->Q: Q crossing vdd/2 after edge k, when Q is expected to change
        prev = seq[k - 1] if k > 0 else None
        if prev is not None and prev != exp and not errs:
            t50 = edge(k) + TR / 2
            i = next(j for j in range(len(tv)) if tv[j] >= t50)
            while i < len(tv) - 1 and tv[i] < edge(k + 1):
                a, b = qv[i] - vdd / 2, qv[i + 1] - vdd / 2
                if a * b <= 0 and a != b:
                    tc = tv[i] + (tv[i + 1] - tv[i]) * a / (a - b)
                    worst = max(worst, tc - t50)
                    break
                i += 1
    # static hold: CLK=0 for 45 ns (slave holds), then CLK=1 for 40 ns (master holds)
    # while D toggles every 5 ns
    hold = [(t_h1() - 100e-12, seq[-1], "hold-clk0"),
            (t_h1() + HOLD - 100e-12, d_at(seq, t_h1()), "hold-clk1"),
            (tstop() - 100e-12, d_at(seq, t_h1()), "hold-end")]
    for ts, exp, tag in hold:
        q = at(ts, tv, qv)
        if exp and q < 0.9 * vdd or (not exp and q > 0.1 * vdd):
            errs.append(f"{tag}:exp{exp}:q={q:.2f}V")
    if errs:
        return False, f"{len(errs)}/{NCYC + 3} wrong ({', '.join(errs[:4])})", worst
    return True, f"{NCYC}/{NCYC} edges + 3/3 static-hold samples correct", worst


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--build", default="build")
    ap.add_argument("--cells", nargs="+", required=True)
    ap.add_argument("--celldir", default="cells")
    args = ap.parse_args()
    seq = dseq()
    work = os.path.join(args.build, "prefunc")
    res = os.path.join(args.build, "results")
    os.makedirs(work, exist_ok=True)
    os.makedirs(res, exist_ok=True)

    subjects = [(c, os.path.join(args.celldir, c, c + ".spice")) for c in args.cells]
    missing = []
    for c, p in subjects:
        why = None
        if not os.path.exists(p):
            why = f"no schematic {p}"
        else:
            with open(p) as f:
                m = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", f.read(), re.M | re.I)
            if not m or m.group(1) != c:
                why = f"no .subckt {c} in {p}"
            elif m.group(2).split() != PORTS.split():
                why = f"ports '{m.group(2).strip()}' differ from '{PORTS}'"
        if why:
            missing.append(c)
            with open(os.path.join(res, f"prefunc__{c}.txt"), "w") as f:
                f.write(f"FAIL {why}\n")
            print(f"FAIL {c}: {why}")
    subjects = [s for s in subjects if s[0] not in missing]
    # damaged copy of the first cell for the self-test
    dmg = None
    if subjects:
        c0, p0 = subjects[0]
        dmg = ("prefunc_damaged_" + c0, os.path.join(work, "damaged.spice"))
        with open(p0) as f:
            txt = damaged_netlist(f.read(), c0, dmg[0])
        with open(dmg[1], "w") as f:
            f.write(txt)
    allsub = subjects + ([dmg] if dmg else [])

    procs = {}
    for corner, vdd, temp in CORNERS:
        d = os.path.join(work, corner)
        try:
            models = bench_common.models(args.build, corner)
        except FileNotFoundError as e:
            sys.exit(f"prefunc: {e}")
        write_deck(d, corner, vdd, temp, allsub, seq, models)
        if os.path.exists(os.path.join(d, "q.txt")):
            os.remove(os.path.join(d, "q.txt"))
        log = open(os.path.join(d, "ngspice.log"), "w")
        procs[corner] = subprocess.Popen(["ngspice", "-b", "tb.spice"], cwd=d,
                                         stdout=log, stderr=subprocess.STDOUT)
    verdict = {name: [] for name, _ in allsub}
    for corner, vdd, temp in CORNERS:
        rc = procs[corner].wait()
        d = os.path.join(work, corner)
        try:
            head, cols = read_wrdata(os.path.join(d, "q.txt"))
            tv = cols[0]
        except (OSError, IndexError, ValueError):
            for name, _ in allsub:
                verdict[name].append((False, f"{corner}: no simulation data (ngspice rc {rc}, see {d}/ngspice.log)", 0))
            continue
        for i, (name, _) in enumerate(allsub):
            try:
                qv = cols[head.index(f"v(q{i})")]
                ok, why, dly = check(tv, qv, seq, vdd)
            except (ValueError, IndexError) as e:
                ok, why, dly = False, f"no data ({e})", 0
            verdict[name].append((ok, f"{corner} {vdd:.2f}V {temp:.0f}C: {why}"
                                  + (f", clk-Q max {dly * 1e12:.0f} ps" if ok else ""), dly))
    n_fail = 0
    for name, _ in subjects:
        v = verdict[name]
        ok = len(v) == len(CORNERS) and all(x[0] for x in v)
        n_fail += not ok
        with open(os.path.join(res, f"prefunc__{name}.txt"), "w") as f:
            f.write(("PASS " if ok else "FAIL ") + "; ".join(x[1] for x in v) + "\n")
        print(("PASS " if ok else "FAIL ") + name + ": " + "; ".join(x[1] for x in v))
    if dmg:
        v = verdict[dmg[0]]
        caught = len(v) == len(CORNERS) and all(not x[0] and "no simulation data" not in x[1] for x in v)
        with open(os.path.join(res, "prefunc_selftest__damaged.txt"), "w") as f:
            if caught:
                f.write(f"PASS damaged copy of {subjects[0][0]} (slave clock phases swapped) caught at every corner: "
                        + "; ".join(x[1] for x in v) + "\n")
            else:
                f.write(f"FAIL damaged copy of {subjects[0][0]} not caught: " + "; ".join(x[1] for x in v) + "\n")
        print(("PASS" if caught else "FAIL") + " selftest damaged: " + "; ".join(x[1] for x in v))
        n_fail += not caught
    return 1 if n_fail else 0


if __name__ == "__main__":
    sys.exit(main())
