#!/usr/bin/env python3
"""Write a structural Verilog test block that uses every logic/seq/tie cell of the library.

usage: gen_block.py --lef LEF [LEF ...] [--cells-dir cells] [--only REGEX] [--target N]
                    [--top NAME] [--seed S] -o OUT.v [--summary OUT.txt]

Cell list: macros of the given LEF(s) (the merged lef/glimmet_sc7t.lef), filtered to the
cells that have a folder under --cells-dir (when that folder has any cells) or to --only.
Class from cells/<cell>/<cell>.hints ("class ..."), otherwise from the LEF (lefcells.classify).
Structure (deterministic for a given seed):
  * tie cells: every tie output net drives at most 2 loads (unused inputs, RESET_B/SET_B).
  * 1-input 1-output cells (inverters, buffers): chains of 8 and fan-out trees (1 -> 3 -> 9).
  * all logic cells: random DAG, inputs taken preferably from nets without a load yet,
    fan-out capped at 4 (no Liberty yet, so no sizing).
  * sequential cells (with CLK): shift registers clocked from a buffer tree on port clk;
    RESET_B/SET_B tied inactive via tie cells, other inputs from the DAG.
  * leftover unloaded nets are reduced with multi-input cells to at most 32 outputs.
Tap, fill and decap cells are placed by the flow, except the fill cells as wide as a decap cell: the filler
takes one master per width, so those are instantiated here (FILL_SHADOWED each, no signal pins).
"""
import argparse
import math
import os
import random
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lefcells import parse_lef, classify, signal_pins  # noqa: E402

MAX_FANOUT = 4
FILL_SHADOWED = 4
NOUT = 32
NIN = 16


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--lef", nargs="+", required=True)
    ap.add_argument("--cells-dir", default="cells")
    ap.add_argument("--only", default=None, help="regex of macro names to use")
    ap.add_argument("--target", type=int, default=1200, help="approx. number of instances")
    ap.add_argument("--top", default="glimmet_block")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("-o", "--out", required=True)
    ap.add_argument("--summary", default=None)
    a = ap.parse_args()
    rnd = random.Random(a.seed)

    macros = parse_lef(a.lef)
    folders = set()
    if os.path.isdir(a.cells_dir):
        folders = {d for d in os.listdir(a.cells_dir) if os.path.isdir(os.path.join(a.cells_dir, d))}
    names = sorted(macros)
    if a.only:
        names = [n for n in names if re.search(a.only, n)]
    elif folders:
        names = [n for n in names if n in folders]
        missing = sorted(folders - set(macros))
        if missing:
            print("gen_block: cells without a LEF macro (not used): " + " ".join(missing), file=sys.stderr)
    cls = {n: classify(n, macros[n], a.cells_dir) for n in names}

    logic, seq, tie = [], [], []
    for n in names:
        sp = signal_pins(macros[n])
        ins = [p for p, d in sp.items() if d["dir"] == "INPUT"]
        outs = [p for p, d in sp.items() if d["dir"] == "OUTPUT"]
        if cls[n] == "logic" and outs:
            logic.append((n, sorted(ins), sorted(outs)))
        elif cls[n] == "seq" and outs:
            seq.append((n, sorted(ins), sorted(outs)))
        elif cls[n] == "tie" and outs:
            tie.append((n, sorted(ins), sorted(outs)))
    if not logic:
        sys.exit("gen_block: no logic cell found")

    insts = []          # (cell, name, {pin: net})
    fanout = {}         # net -> loads
    const = {"1": [], "0": []}   # lists of tie nets with remaining capacity
    nets_order = []     # driven signal nets in creation order
    cnt = {"n": 0, "u": 0}

    def newnet():
        cnt["n"] += 1
        return "n%d" % cnt["n"]

    def add(cell, conns):
        cnt["u"] += 1
        insts.append((cell, "u%d" % cnt["u"], conns))

    def drive(net, is_const=False):
        fanout[net] = 0
        if not is_const:
            nets_order.append(net)

    def pick_signal():
        # prefer nets with no load; otherwise any with fanout < MAX_FANOUT (recent first)
        free = [n for n in nets_order[-400:] if fanout[n] == 0]
        if free and rnd.random() < 0.85:
            n = rnd.choice(free[:64])
        else:
            cand = [n for n in nets_order[-200:] if fanout[n] < MAX_FANOUT]
            n = rnd.choice(cand)
        fanout[n] += 1
        return n

    def new_tie():
        cell, ins, outs = tie[cnt["u"] % len(tie)]
        conns = {}
        for o in outs:
            net = newnet()
            conns[o] = net
            drive(net, True)
            val = "1" if o in ("HI", "H", "Y1") else "0"
            const[val].append(net)
        add(cell, conns)

    def pick_const(val):
        """tie net of value val ('1'/'0') with < 2 loads, making a new tie cell if needed"""
        if not tie:
            return None
        for _ in range(len(tie) + 1):
            for n in const[val]:
                if fanout[n] < 2:
                    fanout[n] += 1
                    return n
            new_tie()
        return None

    # primary inputs
    pis = ["in[%d]" % i for i in range(NIN)]
    for p in pis:
        drive(p)

    # several instances of every tie cell first (each output gets used below)
    for cell, ins, outs in tie:
        for _ in range(4):
            conns = {}
            for o in outs:
                net = newnet()
                conns[o] = net
                drive(net, True)
                const["1" if o == "HI" else "0"].append(net)
            add(cell, conns)

    n_cells = len(logic) + len(seq)
    per_cell = max(6, int(math.ceil(0.85 * a.target / max(1, n_cells))))

    single = [c for c in logic if len(c[1]) == 1 and len(c[2]) == 1]
    multi = [c for c in logic if len(c[1]) >= 2 and len(c[2]) >= 1]

    # chains and trees of inverters/buffers
    for cell, ins, outs in single:
        for _ in range(2):      # two chains of 8
            src = pick_signal()
            for _k in range(8):
                y = newnet()
                add(cell, {ins[0]: src, outs[0]: y})
                drive(y)
                src = y
                if _k < 7:
                    fanout[y] += 1
        root = pick_signal()  # tree 1 -> 3 -> 9
        level = [root]
        for depth in range(2):
            nxt = []
            for r in level:
                for _k in range(3):
                    y = newnet()
                    add(cell, {ins[0]: r, outs[0]: y})
                    if _k:
                        fanout[r] += 1
                    drive(y)
                    nxt.append(y)
            level = nxt

    # random DAG over all logic cells
    pool = []
    for c in logic:
        pool += [c] * per_cell
    rnd.shuffle(pool)
    for cell, ins, outs in pool:
        conns = {}
        for i in ins:
            if tie and rnd.random() < 0.04:
                conns[i] = pick_const(rnd.choice("10"))
            else:
                conns[i] = pick_signal()
        for o in outs:
            y = newnet()
            conns[o] = y
            drive(y)
        add(cell, conns)

    # shift registers with a clock buffer tree
    if seq:
        clkbuf = None
        for c in single:
            if re.search(r"__(clk)?buf", c[0]):
                clkbuf = c
                break
        leaves = ["clk"]
        fanout["clk"] = 0
        if clkbuf:
            leaves = []
            for _k in range(3):
                y = newnet()
                add(clkbuf[0], {clkbuf[1][0]: "clk", clkbuf[2][0]: y})
                fanout[y] = 0
                leaves.append(y)
        for cell, ins, outs in seq:
            qpin = "Q" if "Q" in outs else outs[0]
            # a flip-flop is 10-20 inverters of area: a third as many of each keeps the block near
            # its target size (chains of 8, at least two per flip-flop)
            for chain in range(max(2, per_cell // 24)):
                d = pick_signal()
                for k in range(8):
                    conns = {}
                    for i in ins:
                        if i in ("CLK", "GATE", "GATE_N"):
                            conns[i] = leaves[(chain + k) % len(leaves)]
                        elif i in ("RESET_B", "SET_B"):
                            conns[i] = pick_const("1") or pick_signal()
                        elif i in ("RESET", "SET"):
                            conns[i] = pick_const("0") or pick_signal()
                        elif i == "D":
                            conns[i] = d
                        else:
                            conns[i] = pick_signal()
                    for o in outs:
                        y = newnet()
                        conns[o] = y
                        drive(y)
                    add(cell, conns)
                    d = conns[qpin]
                    if k < 7:
                        fanout[d] += 1

    # every primary input drives something: an unconnected port is a lone met2 pin shape in the
    # routed block (KLayout floating-metal rule m2.x). Give each unused one an inverter/buffer.
    sink = (single or logic)[0]
    for p in pis:
        if fanout[p] == 0:
            cell, ins, outs = sink
            conns = {}
            for i in ins:
                conns[i] = p
                fanout[p] += 1
            for o in outs:
                y = newnet()
                conns[o] = y
                drive(y)
            add(cell, conns)

    # reduce unloaded nets to at most NOUT outputs
    def unloaded():
        return [n for n in nets_order if fanout[n] == 0 and n not in pis]
    left = unloaded()
    red = [c for c in multi if len(c[2]) == 1] or multi
    while len(left) > NOUT and red:
        cell, ins, outs = rnd.choice(red)
        take = left[:len(ins)]
        if len(take) < len(ins):
            break
        conns = {}
        for i, n in zip(ins, take):
            conns[i] = n
            fanout[n] += 1
        for o in outs:
            y = newnet()
            conns[o] = y
            drive(y)
        add(cell, conns)
        left = unloaded()
    outs_ports = left
    unused_pi = [p for p in pis if fanout[p] == 0]
    decap_w = {macros[n]["size"][0] for n in names if cls[n] == "decap"}
    for n in names:
        if cls[n] == "fill" and macros[n]["size"][0] in decap_w:
            for _ in range(FILL_SHADOWED):
                add(n, {})

    # write verilog
    nout = len(outs_ports)
    alias = {n: "out[%d]" % i for i, n in enumerate(outs_ports)}
    used_pis = [p for p in pis if fanout[p] > 0]
    with open(a.out, "w") as f:
        f.write("// Generated by flow/gen_block.py (seed %d) -- do not edit\n" % a.seed)
        ports = ["in", "out"] + (["clk"] if seq else [])
        f.write("module %s (%s);\n" % (a.top, ", ".join(ports)))
        f.write("  input [%d:0] in;\n  output [%d:0] out;\n" % (NIN - 1, max(0, nout - 1)))
        if seq:
            f.write("  input clk;\n")
        wires = sorted({n for _, _, c in insts for n in c.values()
                        if n and not n.startswith("in[") and n != "clk" and n not in alias},
                       key=lambda s: int(s[1:]))
        for w in wires:
            f.write("  wire %s;\n" % w)
        for cell, name, conns in insts:
            pins = ", ".join(".%s(%s)" % (p, alias.get(n, n)) for p, n in sorted(conns.items()))
            f.write("  %s %s (%s);\n" % (cell, name, pins))
        f.write("endmodule\n")
    # summary
    use = {}
    for cell, _, _ in insts:
        use[cell] = use.get(cell, 0) + 1
    lines = ["instances %d" % len(insts), "outputs %d" % nout, "unused_inputs %d" % len(unused_pi)]
    for n in names:
        lines.append("%-40s %-6s %d" % (n, cls[n], use.get(n, 0)))
    txt = "\n".join(lines) + "\n"
    if a.summary:
        with open(a.summary, "w") as f:
            f.write(txt)
    print(txt, end="")
    if unused_pi:
        sys.exit("gen_block: primary inputs without a load: " + " ".join(unused_pi))
    bad = [n for n in names if cls[n] in ("logic", "seq", "tie") and use.get(n, 0) < 3]
    if bad:
        sys.exit("gen_block: cells used fewer than 3 times: " + " ".join(bad))


if __name__ == "__main__":
    main()
