"""R+C netlists that count each capacitance once, and the check that they do.

Magic 8.3.629's `extresist` gets the capacitance of a net wrong in two ways (open Magic issue 550,
"extresist converts coupling capacitance to substrate capacitance and can double-count preserved coupling
caps"): it moves every coupling capacitor to the substrate on both of its nets and drops the net's own
substrate capacitance from its resistor-network nodes; `ext2spice extresist on` then keeps the original net
node, with its substrate capacitance and its coupling capacitors, wherever a network node keeps the net's
name (every labelled net). A labelled net so carries its coupling twice, an unlabelled one (`a_N_M#`, the
kit's internal nets) loses its substrate capacitance and its coupling turns into ground capacitance.

The netlist written here keeps Magic's devices and resistor networks as they are and takes every capacitor
from the C-only extraction of the same layout, once: a capacitor to the substrate is spread over the net's
network nodes in proportion to the capacitance `extresist` gave each node (its `rnode` records in the
.res.ext file), a coupling capacitor joins the two nets at their anchor nodes (the node that keeps the net's
name, else the one `extresist` gave the most capacitance).
"""
import re

# spec/faults.tsv c-double: an R+C netlist passes within 2 % of the C-only extraction's total per net
CAP_TOL = 0.02
# capacitance units of ext2spice values, to fF
_UNIT = {"": 1e15, "f": 1.0, "p": 1e3, "a": 1e-3}


NETWORK_NODE = re.compile(r"(.+)\.[tn]\d+")


def net_of(node):
    """the net a node belongs to: extresist names its network nodes <net>.t<k> (device terminals) and
    <net>.n<k> (junctions); the C-only netlist ends unlabelled nets in '#'"""
    m = NETWORK_NODE.fullmatch(node)
    return (m.group(1) if m else node).rstrip("#")


def cap_value(text):
    """a capacitor value of ext2spice in fF ('0.173f', '0', '1.2p')"""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpa]?)", text)
    if not m:
        raise ValueError(f"capacitor value {text!r}")
    return float(m.group(1)) * _UNIT[m.group(2)]


def read_netlist(path, cell):
    """one .subckt of an ext2spice netlist: {'ports', 'devices' [line], 'res' [(a, b, ohm)], 'caps' [(a, b, fF)],
    'head' [lines before the subckt], 'nodes' {node}}; any other line inside the subckt, a bad value or a
    missing .ends is an error naming the file and line"""
    out = {"ports": None, "devices": [], "res": [], "caps": [], "head": [], "nodes": set()}
    lines = []
    for i, l in enumerate(open(path), 1):
        l = l.rstrip("\n")
        if l.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + l[1:])
        else:
            lines.append((i, l))
    inside = done = False
    for i, l in lines:
        t = l.split()
        where = f"{path}:{i}"
        if not inside:
            if t and t[0].lower() == ".subckt" and len(t) > 1 and t[1] == cell:
                out["ports"] = t[2:]
                out["nodes"].update(t[2:])
                inside = True
            elif out["ports"] is None:
                out["head"].append(l)
            continue
        if not t or t[0].startswith("*"):
            continue
        k = t[0][0].upper()
        try:
            if t[0].lower() == ".ends":
                done = True
                break
            if k == "X" and len(t) >= 3:
                out["devices"].append(l)
                out["nodes"].update([w for w in t if "=" not in w][1:-1])   # name, terminals, model
            elif k == "R" and len(t) == 4:
                out["res"].append((t[1], t[2], float(t[3])))
                out["nodes"].update(t[1:3])
            elif k == "C" and len(t) == 4:
                out["caps"].append((t[1], t[2], cap_value(t[3])))
                out["nodes"].update(t[1:3])
            else:
                raise ValueError("unparsed line")
        except ValueError as e:
            raise ValueError(f"{where}: {e}: {l.strip()[:80]}")
    if out["ports"] is None:
        raise ValueError(f"{path}: no .subckt {cell}")
    if not done:
        raise ValueError(f"{path}: .subckt {cell} has no .ends")
    return out


def read_rnodes(path):
    """{node: capacitance in aF} of the rnode records of a Magic .res.ext file, to 3 significant digits: Magic
    sums them in a hash order that changes between runs, and their 6th digit with it"""
    out = {}
    for i, l in enumerate(open(path), 1):
        if l.startswith("rnode "):
            m = re.fullmatch(r'rnode "([^"]+)" \S+ (\S+) .*', l.strip())
            if not m:
                raise ValueError(f"{path}:{i}: unparsed rnode record")
            out[m.group(1)] = float(f"{float(m.group(2)):.3g}")
    return out


def _by_net(nodes):
    nets = {}
    for n in sorted(nodes):
        nets.setdefault(net_of(n), []).append(n)
    return nets


def assemble(magic_rc, c_only, res_ext, cell):
    """the text of the R+C netlist: Magic's R+C netlist `magic_rc` with its capacitors replaced by those of
    the C-only netlist `c_only`, each once (module docstring); `res_ext` gives the spreading weights"""
    rc, co = read_netlist(magic_rc, cell), read_netlist(c_only, cell)
    weight = read_rnodes(res_ext)
    nets = _by_net(rc["nodes"])
    # the substrate: the one node extresist hangs its network nodes' capacitance on
    subs = set()
    for a, b, _ in rc["caps"]:
        if bool(NETWORK_NODE.fullmatch(a)) != bool(NETWORK_NODE.fullmatch(b)):
            subs.add(b if NETWORK_NODE.fullmatch(a) else a)
    if len(subs) > 1:
        raise ValueError(f"{magic_rc}: network capacitance on more than one node: {' '.join(sorted(subs))}")
    sub = subs.pop() if subs else None
    for n in sorted({net_of(a) for a, b, _ in co["caps"]} | {net_of(b) for a, b, _ in co["caps"]}):
        if n not in nets:
            raise ValueError(f"net {n} of the C-only extraction {c_only} is not in {magic_rc}")

    def anchor(n):
        ns = nets[n]
        return n if n in ns else max(ns, key=lambda x: (weight.get(x, 0.0), x))

    caps = {}
    def add(a, b, v):
        k = tuple(sorted((a, b)))
        caps[k] = caps.get(k, 0.0) + v
    for a, b, v in sorted(co["caps"]):
        na, nb = net_of(a), net_of(b)
        if na == nb:
            raise ValueError(f"{c_only}: capacitor from net {na} to itself")
        if sub is not None and sub in (na, nb):
            n = nb if na == sub else na
            w = {x: weight.get(x, 0.0) for x in nets[n]}
            tot = sum(w.values())
            if tot > 0:
                for x in nets[n]:
                    if w[x] > 0:
                        add(x, sub, v * w[x] / tot)
                continue
        add(anchor(na), anchor(nb), v)
    out = [f"* R+C netlist of {cell}: Magic's extresist devices and resistor networks, the capacitors of the",
           "* C-only extraction of the same layout, each once (signoff/pex.py)"]
    out += [l for l in rc["head"] if l.strip()]
    out.append(f".subckt {cell} {' '.join(rc['ports'])}")
    out += rc["devices"]
    out += [f"R{k} {a} {b} {v:g}" for k, (a, b, v) in enumerate(rc["res"])]
    out += [f"C{k} {a} {b} {v:.4g}f" for k, ((a, b), v) in enumerate(sorted(caps.items()))]
    out.append(".ends")
    return "\n".join(out) + "\n"


def net_caps(nl):
    """{net: total capacitance in fF} over the capacitors of a read netlist (one between two nodes of the
    same net adds nothing to it)"""
    tot = {}
    for a, b, v in nl["caps"]:
        na, nb = net_of(a), net_of(b)
        if na != nb:
            tot[na] = tot.get(na, 0.0) + v
            tot[nb] = tot.get(nb, 0.0) + v
    return tot


def kept_names(nl):
    """nets whose resistor network keeps a node of the net's own name (labelled nets: Magic issue 550)"""
    return sorted({n for a, b, _ in nl["res"] for n in (a, b) if not NETWORK_NODE.fullmatch(n)})


def net_resistors(nl):
    cnt = {}
    for a, b, _ in nl["res"]:
        cnt[net_of(a)] = cnt.get(net_of(a), 0) + 1
    return cnt


def conservation(pex_path, c_only, magic_rc, cell):
    """(ok, reason, table) of the capacitance-conservation check: every net's total capacitance in the R+C
    netlist equals the C-only extraction's within CAP_TOL, and every net keeps as many resistors as
    Magic's extresist network gave it"""
    px, co, mg = (read_netlist(p, cell) for p in (pex_path, c_only, magic_rc))
    cp, cc = net_caps(px), net_caps(co)
    rp, rm = net_resistors(px), net_resistors(mg)
    bad, rows, worst = [], [], (0.0, None)
    for n in sorted(set(cp) | set(cc)):
        if n not in cc:
            bad.append(f"net {n} has {cp[n]:.4f} fF in the R+C netlist and is not in the C-only extraction")
            continue
        if cc[n] <= 0:
            bad.append(f"net {n}: the C-only extraction gives it {cc[n]:.4f} fF, nothing to compare with")
            continue
        p = cp.get(n, 0.0)
        d = p / cc[n] - 1
        rows.append(f"  {n:24s} C-only {cc[n]:9.4f} fF  R+C {p:9.4f} fF  {100 * d:+7.2f} %  resistors {rm.get(n, 0)} -> {rp.get(n, 0)}")
        if abs(d) > CAP_TOL:
            bad.append(f"net {n} capacitance {p:.4f} fF, C-only {cc[n]:.4f} fF ({100 * d:+.2f} %, limit {100 * CAP_TOL:g} %)")
        if abs(d) >= abs(worst[0]):
            worst = (d, n)
    for n in sorted(set(rp) | set(rm)):
        if rp.get(n, 0) != rm.get(n, 0):
            bad.append(f"net {n} has {rp.get(n, 0)} resistors, Magic's extresist network {rm.get(n, 0)}")
    if not cc:
        bad.append(f"the C-only extraction {c_only} has no capacitor")
    if bad:
        return False, f"{len(bad)} problem(s): " + "; ".join(bad), rows
    return True, (f"{len(cc)} nets within {100 * CAP_TOL:g} % of the C-only extraction's capacitance (largest "
                  f"difference {worst[1]} {100 * worst[0]:+.2f} %), {sum(rm.values())} resistors on "
                  f"{len(rm)} nets as extresist made them"), rows


if __name__ == "__main__":
    # any R+C netlist against a C-only one: python3 signoff/pex.py RC.spice C.spice MAGIC_RC.spice CELL
    import sys
    if len(sys.argv) != 5:
        sys.exit("usage: pex.py RC.spice C_ONLY.spice MAGIC_RC.spice CELL")
    ok, why, rows = conservation(*sys.argv[1:])
    print(("PASS " if ok else "FAIL ") + why)
    print("\n".join(rows))
    sys.exit(0 if ok else 1)
