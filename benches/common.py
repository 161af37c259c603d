"""Shared helpers of the hardening benches: which flip-flops, which netlist, corners, stimulus."""
import glob
import os
import re

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_LIB = os.path.join(PDK_ROOT, "sky130A/libs.tech/combined/sky130.lib.spice")
CORNERS = {"tt": (1.80, 25.0), "ss": (1.60, 100.0)}
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
KIT_FFS = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_1"]
# bench buffering, the same for every flip-flop (Glimmet schematics of the library inverters/buffer)
BENCH_CELLS = ["glimmet_sc7t__inv_1", "glimmet_sc7t__inv_2", "glimmet_sc7t__buf_2"]


def subckt_ports(path, name):
    with open(path) as f:
        for line in f:
            t = line.split()
            if len(t) > 2 and t[0].lower() == ".subckt" and t[1] == name:
                return t[2:]
    raise ValueError("no .subckt %s in %s" % (name, path))


class FF:
    """One flip-flop under test: name, netlist file, view ('extracted R+C', 'pre-layout schematic', ...)."""

    def __init__(self, name, netlist, view, src_dir=None):
        self.name, self.netlist, self.view, self.src_dir = name, netlist, view, src_dir
        self.ports = subckt_ports(netlist, name)

    @property
    def kit(self):
        return self.view.startswith("kit")

    @property
    def prelayout(self):
        return self.view.startswith("pre-layout")

    def instance(self, inst, conn, vdd="vcnt"):
        m = {"VPWR": vdd, "VPB": vdd, "VGND": "0", "VNB": "0", "RESET_B": vdd, "SET_B": vdd}
        m.update(conn)
        return "%s %s %s" % (inst, " ".join(m[p] for p in self.ports), self.name)


def library_ffs(build):
    """Library flip-flops (cells/*__dfxtp_*) first; a laid-out one uses its extracted netlist, else its
    schematic (pre-layout); then staging/ schematics (pre-layout); then the kit's extracted flip-flops."""
    out = []
    for d in sorted(glob.glob(os.path.join(ROOT, "cells", "*__df*"))) + \
            sorted(glob.glob(os.path.join(ROOT, "staging", "*__df*"))):
        c = os.path.basename(d)
        if any(f.name == c for f in out):
            continue
        pex = os.path.join(build, "cells", c, c + "_pex.spice")
        sch = os.path.join(d, c + ".spice")
        if os.path.basename(os.path.dirname(d)) == "cells" and os.path.exists(pex):
            out.append(FF(c, pex, "extracted R+C", d))
        else:
            out.append(FF(c, sch, "pre-layout schematic", d))
    return out


def kit_ffs(build):
    out = []
    for c in KIT_FFS:
        p = os.path.join(build, "kit", c, c + "_pex.spice")
        if os.path.exists(p):
            out.append(FF(c, p, "kit GDS, extracted R+C"))
    return out


def schematic(cell):
    for base in ("cells", "staging"):
        p = os.path.join(ROOT, base, cell, cell + ".spice")
        if os.path.exists(p):
            return p
    raise FileNotFoundError(cell)


def storage_nodes(cell):
    """Storage nodes of a flip-flop: `storage ...` in its .hints, else the header's 'Storage nodes:' line."""
    sch = schematic(cell)
    hints = os.path.join(os.path.dirname(sch), cell + ".hints")
    if os.path.exists(hints):
        for line in open(hints):
            t = line.split()
            if t and t[0] == "storage":
                return t[1:]
    nets = set()
    text = open(sch).read()
    for line in text.splitlines():
        t = line.split()
        if t and t[0][0] in "Xx":
            nets.update(t[1:-3] if True else [])
    ports = set(subckt_ports(sch, cell))
    m = re.search(r"^\*\s*Storage nodes:(.*)$", text, re.M)
    if not m:
        raise ValueError("%s: no storage nodes named" % cell)
    words = re.findall(r"[A-Za-z_][A-Za-z0-9_]*", m.group(1))
    return [w for w in dict.fromkeys(words) if w in nets and w not in ports]


def pairs(cell):
    sch = schematic(cell)
    hints = os.path.join(os.path.dirname(sch), cell + ".hints")
    out = []
    if os.path.exists(hints):
        for line in open(hints):
            t = line.split()
            if t and t[0] == "separate":
                out.append((t[1], t[2]))
    return out


def models(build, corner):
    """the kit's model library of the corner cut to the library's devices (make models, char/models.tcl)"""
    p = os.path.abspath(os.path.join(build, "models", "sky130_%s.spice" % corner))
    if not os.path.exists(p):
        raise FileNotFoundError("%s missing (make models)" % p)
    return p


def header(corner, build, extra="", kit=False):
    """kit=True: the kit's whole model library (its cells also use sky130_fd_pr__special_nfet_01v8, which only
    the legacy cards define); the same cards as the cut file for the two devices they share"""
    vdd, temp = CORNERS[corner]
    lib = (".lib %s %s" % (KIT_LIB, corner)) if kit else (".include %s" % models(build, corner))
    # num_threads=1: ngspice's second OpenMP thread (it ignores OMP_NUM_THREADS) only spins on a cell
    s = [lib, ".options num_threads=1", ".temp %g" % temp, ".param vdd=%g" % vdd]
    for c in BENCH_CELLS:
        s.append(".include %s" % schematic(c))
    s.append(extra)
    return "\n".join(s)
