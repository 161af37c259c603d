#!/usr/bin/env python3
"""Glimmet per-cell sign-off checks (checks 1-6).

Each check writes <results>/<check>__<subject>.txt whose first word is PASS or FAIL,
and keeps its logs in <build>/signoff/<subject>/.

  so.py drc_magic   CELL     Magic DRC drc(full) of tap|CELL|tap (built from the GDS), writes the sandwich GDS
  so.py drc_klayout CELL     kit KLayout deck on the sandwich GDS (feol beol offgrid floating_met, thr=2)
  so.py lvs         CELL     Magic extraction (own dir) + netgen vs cells/CELL/CELL.spice, port order against the
                             .subckt line and the Verilog model
  so.py pex         CELL     R+C netlist <celldir>/CELL/CELL_pex.spice from the cell GDS (--gds: from that library),
                             each capacitance once (pex.py), beside the C-only and Magic's own R+C netlists
  so.py pexcap      CELL     capacitance conservation of the R+C netlist: every net's total against the C-only
                             extraction (within 2 %), its resistor count against Magic's network
  so.py lef         CELL     the cell LEF against layout and schematic (pins, USE, DIRECTION, geometry, SIZE) + pin
                             access points on the met1 grid
  so.py xor  CELL...         XOR 65/20 66/20 67/20 68/20 vs every kit sky130_fd_sc_hd cell in R0 MY MX R180, aligned
  so.py array                abutment arrays of all cells, every ordered pair in N|N N|FN FN|N FN|FN and the
                             same in FS rows, in Magic (DRC full) + KLayout deck on the same placement from GDS
  so.py damage [--areas A,..] damaged copies under <build>/damage/: the checkers must catch them (areas: the keys of
                             DAMAGE_AREAS; faults.py makes the copies)

Common options (env or flags): --build (BUILD, default build), --celldir (default BUILD/cells),
--srcdir (default cells), --tap (default glimmet_sc7t__tapvpwrvgnd_1), --results (default BUILD/results).
"""
import argparse, json, math, os, re, shutil, subprocess, sys, tempfile, time, xml.etree.ElementTree as ET

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tech"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from template import T  # noqa: E402
import faults  # noqa: E402
import pex as pexnet  # noqa: E402
import kitxor  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = os.path.join(PDK_ROOT, "sky130A")
MAGICRC = f"{PDK}/libs.tech/magic/sky130A.magicrc"
DECK = f"{PDK}/libs.tech/klayout/drc/sky130A_mr.drc"
NETGEN_SETUP = f"{PDK}/libs.tech/netgen/sky130A_setup.tcl"
KIT_GDS = f"{PDK}/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
POWER_PINS = {"VPWR", "VGND", "VPB", "VNB"}
SUBSTRATE_PIN = "VNB"   # the NMOS body, on the substrate: capacitance to it is a net's ground capacitance
A = None  # parsed args


# ----------------------------------------------------------------------------- helpers
def paths(cell, celldir=None, src=None):
    """a cell's views (in celldir) and its written sources, schematic and Verilog model (in src, by default
    the cell's folder of the sources)"""
    d = os.path.join(celldir or A.celldir, cell)
    sd = src or os.path.join(A.srcdir, cell)
    return {"dir": d, "gds": f"{d}/{cell}.gds", "mag": f"{d}/{cell}.mag", "lef": f"{d}/{cell}.lef",
            "spice": os.path.join(sd, f"{cell}.spice"), "v": os.path.join(sd, f"{cell}.v")}


def logdir(subject, base=None):
    d = os.path.abspath(os.path.join(base or os.path.join(A.build, "signoff"), subject))
    os.makedirs(d, exist_ok=True)
    return os.path.abspath(d)


def result(check, subject, ok, reason, results=None):
    rd = results or A.results
    os.makedirs(rd, exist_ok=True)
    word = "PASS" if ok else "FAIL"
    quiet = results is not None and os.path.abspath(results) != os.path.abspath(A.results)
    with open(os.path.join(rd, f"{check}__{subject}.txt"), "w") as f:
        f.write(f"{word} {reason}\n")
    if not quiet:
        print(f"{word} {check}__{subject}: {reason.splitlines()[0]}")
    return ok


# A tool run ends by itself; this watchdog only ever fails a check: when it fires, the run's exit status is
# WATCHDOG_RC and no check passes with it.
WATCHDOG_S, WATCHDOG_RC = 1800, -9
TOOL_MISSING_RC = 127


def run(cmd, cwd, log, timeout=WATCHDOG_S):
    """(exit status, seconds) of a tool run with its output in `log`; a tool not on PATH gives
    TOOL_MISSING_RC, a run the watchdog stopped WATCHDOG_RC (both noted in the log)"""
    t = time.time()
    with open(log, "w") as f:
        try:
            p = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT, timeout=timeout)
            rc = p.returncode
        except FileNotFoundError:
            f.write(f"\n{cmd[0]}: not found on PATH\n"); rc = TOOL_MISSING_RC
        except subprocess.TimeoutExpired:
            f.write(f"\nwatchdog: {cmd[0]} stopped after {timeout} s\n"); rc = WATCHDOG_RC
    return rc, time.time() - t


def tool_failed(rc, tool, log):
    """why a tool run cannot be read as a verdict, or None"""
    if rc == TOOL_MISSING_RC:
        return f"{tool} not found on PATH"
    if rc == WATCHDOG_RC:
        return f"{tool} stopped by the watchdog after {WATCHDOG_S} s (see {log})"
    if rc != 0:
        return f"{tool} exited with status {rc} (see {log})"
    return None


def magic(script_text, cwd, name):
    tcl = os.path.join(cwd, name + ".tcl")
    with open(tcl, "w") as f:
        f.write(script_text)
    return run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, tcl], cwd, os.path.join(cwd, name + ".log"))


def lef_size(lef):
    """(width, height) in um from the first SIZE statement of a LEF file."""
    with open(lef) as f:
        m = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", f.read(), re.M)
    if not m:
        raise RuntimeError(f"no SIZE in {lef}")
    return float(m.group(1)), float(m.group(2))


def missing(*files):
    return [f for f in files if not os.path.isfile(f)]


# ----------------------------------------------------------------------------- 1a Magic DRC, tap sandwich
MAGIC_DRC_COUNT = r"""
drc euclidean on
drc style drc(full)
drc on
select top cell
drc check
drc catchup
set n 0
set fo [open "%(report)s" a]
foreach {why boxes} [drc listall why] {
    incr n [llength $boxes]
    puts $fo "[llength $boxes]\t$why"
    foreach b $boxes { puts $fo "\t$b" }
}
puts $fo "TOTAL $n"
close $fo
"""

# The cell as Magic read it, before the sandwich is built: its name among the cells read, its bounding box
# in um (it must cover the LEF's SIZE) and the devices its extraction finds (the schematic's count); a GDS
# that was not read shows here.
MAGIC_CELL_READ = r"""
set fo [open "%(report)s" w]
if {[lsearch -exact [cellname list allcells] %(cell)s] < 0} {
    puts $fo "CELL absent: [cellname list allcells]"
} else {
    load %(cell)s
    select top cell
    set sc [cif scale out]
    puts $fo "CELL %(cell)s [lmap v [box values] {format %%.3f [expr {$v * $sc}]}]"
    extract no all
    extract all
    set n 0
    if {[file exists %(cell)s.ext]} {
        set fe [open %(cell)s.ext]
        foreach l [split [read $fe] \n] { if {[string match "device *" $l]} { incr n } }
        close $fe
    }
    puts $fo "DEVICES $n"
}
close $fo
"""


def drc_magic(cell, celldir=None, out=None, results=None, check="drc_magic", src=None):
    """Tap sandwich tap|cell|tap built in Magic from the GDS files; full DRC; sandwich GDS written. The
    verdict needs Magic's exit status 0, no read error in its log, and the cell read whole: present under its
    own name, with a bounding box that covers its LEF SIZE and the schematic's device count."""
    p, pt = paths(cell, celldir, src), paths(A.tap)   # the tap always comes from the real library
    if celldir and os.path.isfile(os.path.join(celldir, A.tap, A.tap + ".gds")):
        pt = paths(A.tap, celldir)
    miss = missing(p["gds"], p["lef"], p["spice"], pt["gds"], pt["lef"])
    if miss:
        return result(check, cell, False, f"missing input {' '.join(miss)}", results)
    ld = os.path.abspath(out) if out else logdir(cell)
    try:
        (cw, ch), (tw, _) = (parse_lef(f)["size"] for f in (p["lef"], pt["lef"]))
        ports, ndev = spice_subckt(p["spice"], cell)
        if ports is None:
            raise ValueError(f"no .subckt {cell} in {p['spice']}")
    except Exception as e:
        return result(check, cell, False, f"cannot read: {e}", results)
    top = f"{cell}__tapsw"
    inst = [(A.tap, 0.0), (cell, tw), (A.tap, tw + cw)] if cell != A.tap else [(A.tap, 0.0), (A.tap, tw), (A.tap, 2 * tw)]
    rpt = f"{ld}/drc_magic.rpt"
    if os.path.exists(rpt):
        os.remove(rpt)
    s = "drc off\ngds readonly true\n"
    s += f"gds read {os.path.abspath(pt['gds'])}\n"
    if cell != A.tap:
        s += f"gds read {os.path.abspath(p['gds'])}\n"
    s += MAGIC_CELL_READ % {"report": rpt, "cell": cell}
    s += f"load {top} -quiet\nbox 0 0 0 0\n"
    for n, x in inst:
        s += f"getcell {n} child 0 0 parent {x:.3f}um 0um\n"
    s += f"select top cell\ngds write {ld}/{top}.gds\n"
    s += MAGIC_DRC_COUNT % {"report": rpt} + "quit -noprompt\n"
    rc, dt = magic(s, ld, "drc_magic")
    return drc_magic_verdict(check, cell, rpt, dt, results, rc, os.path.join(ld, "drc_magic.log"), ndev, (cw, ch))


def magic_read_errors(log):
    """Magic's error lines (a GDS it could not read whole prints them and goes on)"""
    try:
        return [l.strip() for l in open(log, errors="replace") if l.startswith("Error")]
    except OSError:
        return [f"no log {log}"]


def drc_magic_verdict(check, subject, rpt, dt, results, rc, log, ndev, size):
    bad = tool_failed(rc, "magic", log)
    if bad:
        return result(check, subject, False, bad, results)
    errs = magic_read_errors(log)
    if errs:
        return result(check, subject, False, f"Magic reported {len(errs)} error(s): {errs[0]}", results)
    if not os.path.isfile(rpt):
        return result(check, subject, False, f"Magic did not produce {rpt} (see log)", results)
    txt = open(rpt).read()
    cl = re.search(r"^CELL (.*)$", txt, re.M)
    if not cl:
        return result(check, subject, False, "Magic report has no CELL line", results)
    w = cl.group(1).split()
    if w[0] != subject or len(w) != 5:
        return result(check, subject, False, f"cell {subject} not read: {cl.group(1)}", results)
    x0, y0, x1, y1 = map(float, w[1:])
    if x0 > 0 or y0 > 0 or x1 < size[0] or y1 < size[1]:
        return result(check, subject, False, f"cell {subject} read empty or in part: its bounding box {' '.join(w[1:])} "
                      f"does not cover its {size[0]:.3f} x {size[1]:.3f} um", results)
    dm = re.search(r"^DEVICES (\d+)$", txt, re.M)
    if not dm or int(dm.group(1)) != ndev:
        return result(check, subject, False, f"cell {subject} read with {dm.group(1) if dm else 'no'} devices, "
                      f"its schematic has {ndev}", results)
    m = re.search(r"^TOTAL (\d+)$", txt, re.M)
    if not m:
        return result(check, subject, False, "Magic report incomplete", results)
    rules = [l for l in txt.splitlines() if re.match(r"\d+\t", l)]
    n = int(m.group(1))
    if n != sum(int(l.split("\t")[0]) for l in rules):
        return result(check, subject, False, f"Magic TOTAL {n} is not the sum of its rule lines", results)
    reason = (f"magic drc(full) {n} error boxes ({dt:.1f} s); cell read: {ndev} devices, bounding box "
              f"{' '.join(w[1:])}" + "".join("\n  " + r for r in rules))
    return result(check, subject, n == 0, reason, results)


# ----------------------------------------------------------------------------- 2 KLayout kit deck
def lyrdb_counts(path):
    root = ET.parse(path).getroot()
    ncat = len(root.findall(".//categories//category"))
    per = {}
    for it in root.findall("./items/item"):
        c = (it.findtext("category") or "?").strip("'")
        per[c] = per.get(c, 0) + 1
    return ncat, per


def read_gds(path):
    """a KLayout layout of a GDS file; a file it cannot read whole raises"""
    import klayout.db as db
    ly = db.Layout()
    ly.read(path)
    return ly


def sandwich_holds(sw, cell, own):
    """why the sandwich layout does not hold `cell` exactly as the cell's own layout draws it, or None"""
    import klayout.db as db
    a, b = own.cell(cell), sw.cell(cell)
    if a is None or b is None:
        return f"cell {cell} not in {'its own GDS' if a is None else 'the sandwich'}"
    if a.bbox().empty():
        return f"cell {cell} is empty in its own GDS"
    def reg(ly, c, ld):
        li = ly.find_layer(*ld)
        return db.Region(c.begin_shapes_rec(li)) if li is not None else db.Region()
    for ld in sorted({(i.layer, i.datatype) for ly in (own, sw) for i in ly.layer_infos()}):
        if not (reg(own, a, ld) ^ reg(sw, b, ld)).is_empty():
            return f"cell {cell} in the sandwich differs from its own GDS on {ld[0]}/{ld[1]}"
    return None


def drc_klayout(subject, gds, ld, results=None, check="drc_klayout", cell_gds=None):
    """the kit deck on `gds`; with cell_gds, the cell `subject` in it must first equal its own GDS"""
    if cell_gds:
        if not os.path.isfile(cell_gds):
            return result(check, subject, False, f"missing input {cell_gds}", results)
        try:
            own = read_gds(cell_gds)
        except Exception as e:
            return result(check, subject, False, f"cannot read {cell_gds}: {str(e).splitlines()[0]}", results)
    if not os.path.isfile(gds):
        return result(check, subject, False, f"missing {gds} (Magic sandwich/array step must run first)", results)
    if cell_gds:
        try:
            bad = sandwich_holds(read_gds(gds), subject, own)
        except Exception as e:
            bad = f"cannot read it: {str(e).splitlines()[0]}"
        if bad:
            return result(check, subject, False, f"sandwich does not hold the cell: {bad}", results)
    rpt = os.path.join(ld, "drc_klayout.lyrdb")
    if os.path.exists(rpt):
        os.remove(rpt)
    log = os.path.join(ld, "drc_klayout.log")
    rc, dt = run(["klayout", "-b", "-r", DECK, "-rd", f"input={os.path.abspath(gds)}", "-rd", f"report={rpt}",
                  "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "floating_met=1", "-rd", "thr=2"],
                 ld, log)
    bad = tool_failed(rc, "klayout", log)
    if bad:
        return result(check, subject, False, bad, results)
    if not os.path.isfile(rpt):
        return result(check, subject, False, f"KLayout wrote no report (rc {rc})", results)
    try:
        ncat, per = lyrdb_counts(rpt)
    except ET.ParseError as e:
        return result(check, subject, False, f"KLayout report unreadable: {e}", results)
    n = sum(per.values())
    reason = f"klayout deck {n} items, {ncat} rule categories ran ({dt:.1f} s)" + "".join(
        f"\n  {k}: {v}" for k, v in sorted(per.items()))
    if ncat == 0:
        return result(check, subject, False, "klayout deck ran no rules (0 categories)", results)
    return result(check, subject, n == 0, reason, results)


# ----------------------------------------------------------------------------- 3 LVS + PEX
def sig3(value):
    """a capacitance to 3 significant digits: Magic sums a node's tiles in hash order and prints 5 digits, so a
    sum near a rounding boundary printed either way from run to run (seen: 0.16867f / 0.16866f on PDFF-SE, which
    moved its Liberty in the 6th digit); 3 digits make that a hundred times rarer, far inside extraction accuracy"""
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", value)
    if not m:
        return value
    return f"{float(m.group(1)):.3g}{m.group(2)}"


def canonical_caps(text):
    """Magic writes the coupling capacitors of a cell in a hash order that changes from run to run (same
    elements); the order changes ngspice's matrix and so the last digits of the Liberty. Sort them by their
    node pair, number them again and round their values (sig3), so that the same layout gives the same netlist."""
    lines = text.split("\n")
    idx = [i for i, l in enumerate(lines) if re.match(r"C\d+ ", l)]
    caps = []
    for i in idx:
        w = lines[i].split()
        caps.append((tuple(sorted(w[1:3])), w[3:]))
    caps.sort()
    for k, (i, (nodes, rest)) in enumerate(zip(idx, caps)):
        lines[i] = " ".join([f"C{k}", *nodes, sig3(rest[0]), *rest[1:]])
    return "\n".join(lines)


PEX_VIEWS = {"pex": "_pex.spice", "c": "_pex_c.spice", "magic": "_pex_magic.spice"}


def pex_paths(cell, celldir=None):
    """a cell's R+C netlist (the view the characterisation and the benches read), its C-only extraction and
    Magic's own R+C netlist, all from one Magic run"""
    d = os.path.join(celldir or A.celldir, cell)
    return {k: os.path.join(d, cell + x) for k, x in PEX_VIEWS.items()}


def pex(cell, celldir=None, gds=None):
    """R+C netlist <celldir>/<cell>/<cell>_pex.spice from the cell GDS (or the cell of `gds`, a library): one
    Magic extraction written twice, C only (cthresh 0) and with extresist tolerance 10 (resistor networks),
    then assembled by pex.assemble so that every capacitor of the C-only extraction is counted once"""
    p = paths(cell, celldir)
    gds = gds or p["gds"]
    if missing(gds):
        sys.exit(f"pex: missing {gds}")
    ed = os.path.join(logdir(cell), "pex")
    shutil.rmtree(ed, ignore_errors=True)
    os.makedirs(ed)
    s = (f"drc off\ngds read {os.path.abspath(gds)}\nload {cell}\nselect top cell\n"
         f"extract all\next2spice lvs\next2spice cthresh 0\next2spice -o {cell}_c.spice\n"
         "select top cell\nextresist tolerance 10\nextresist all\n"
         f"ext2spice extresist on\next2spice -o {cell}_rc.spice\nquit -noprompt\n")
    rc, _ = magic(s, ed, "pex")
    log = os.path.join(ed, "pex.log")
    bad = tool_failed(rc, "magic", log) or "".join(magic_read_errors(log)[:1])
    if bad:
        sys.exit(f"pex: {bad}")
    made = {"c": f"{ed}/{cell}_c.spice", "rc": f"{ed}/{cell}_rc.spice", "res": f"{ed}/{cell}.res.ext"}
    gone = missing(*made.values())
    if gone:
        sys.exit(f"pex: Magic wrote no {' '.join(gone)} (see {log})")
    out = pex_paths(cell, celldir)
    os.makedirs(os.path.dirname(out["pex"]), exist_ok=True)

    def write(k, text):
        with open(out[k] + ".tmp", "w") as f:
            f.write(text)
        os.replace(out[k] + ".tmp", out[k])
    write("c", canonical_caps(open(made["c"]).read()))
    write("magic", canonical_caps(open(made["rc"]).read()))
    try:
        write("pex", pexnet.assemble(out["magic"], out["c"], made["res"], cell))
    except ValueError as e:
        sys.exit(f"pex: {e}")


def pexcap(cell, celldir=None, results=None, check="pexcap"):
    """capacitance conservation: the R+C netlist against the C-only extraction (every net's total within
    pex.CAP_TOL) and against Magic's R+C netlist (every net's resistor count)"""
    p = pex_paths(cell, celldir)
    gone = missing(*p.values())
    if gone:
        return result(check, cell, False, "missing input " + " ".join(gone), results)
    try:
        ok, why, rows = pexnet.conservation(p["pex"], p["c"], p["magic"], cell)
    except (OSError, ValueError) as e:
        return result(check, cell, False, f"cannot read: {e}", results)
    return result(check, cell, ok, why + "\n" + "\n".join(rows), results)


def extract_lvs(cell, gds, ed):
    """Magic's LVS netlist of a cell GDS in its own folder ed -> (netlist path or None, why, seconds)"""
    shutil.rmtree(ed, ignore_errors=True)
    os.makedirs(ed)
    s = f"drc off\ngds read {os.path.abspath(gds)}\nload {cell}\nselect top cell\n"
    s += f"extract all\next2spice lvs\next2spice -o {cell}_lvs.spice\nquit -noprompt\n"
    rc, dt = magic(s, ed, "ext")
    log = os.path.join(ed, "ext.log")
    bad = tool_failed(rc, "magic", log)
    errs = magic_read_errors(log)
    lay = os.path.join(ed, f"{cell}_lvs.spice")
    if bad or errs:
        return None, bad or f"Magic reported {len(errs)} error(s): {errs[0]}", dt
    if not os.path.isfile(lay):
        return None, f"extraction produced no netlist (see {log})", dt
    return lay, None, dt


_VPORTS = {}


def verilog_ports(path, cell):
    """[(port, direction)] of module `cell` in its Verilog model, in port-list order, as yosys reads it with
    USE_POWER_PINS defined (the power pins take their places)"""
    key = (os.path.abspath(path), os.path.getmtime(path))
    if key not in _VPORTS:
        with tempfile.TemporaryDirectory() as td:
            js = os.path.join(td, "m.json")
            rc, _ = run(["yosys", "-q", "-p", f"read_verilog -DUSE_POWER_PINS {os.path.abspath(path)}; proc; write_json {js}"],
                        td, os.path.join(td, "yosys.log"))
            bad = tool_failed(rc, "yosys", "its log")
            if bad:
                raise RuntimeError(f"{path}: {bad}: {open(os.path.join(td, 'yosys.log')).read().strip()[-300:]}")
            mods = json.load(open(js))["modules"]
        if cell not in mods:
            raise RuntimeError(f"{path}: no module {cell}")
        _VPORTS[key] = [(n, d["direction"]) for n, d in mods[cell]["ports"].items()]
    return _VPORTS[key]


def port_order(cell, lay_ports, ref_ports, vfile):
    """why the extracted ports, the schematic's .subckt line and the Verilog model's port list do not agree
    in order (every netlist that instantiates the cell connects by position), or None"""
    vports = [n for n, _ in verilog_ports(vfile, cell)]
    if lay_ports != ref_ports:
        return f"port order: layout {' '.join(lay_ports or [])} / schematic {' '.join(ref_ports)}"
    if vports != ref_ports:
        return f"port order: Verilog model {' '.join(vports)} / schematic {' '.join(ref_ports)}"
    return None


def lvs(cell, celldir=None, out=None, results=None, check="lvs", src=None, lay=None):
    """Magic extraction and netgen against the schematic; the ports must agree in order with the schematic's
    .subckt line and the Verilog model. lay: an extraction of the same GDS to compare instead of
    extracting again."""
    p = paths(cell, celldir, src)
    spice = p["spice"]
    miss = missing(p["gds"], spice, p["v"])
    if miss:
        return result(check, cell, False, f"missing input {' '.join(miss)}", results)
    ld = os.path.abspath(out) if out else logdir(cell)
    dt_ext = 0.0
    if lay is None:
        lay, bad, dt_ext = extract_lvs(cell, p["gds"], os.path.join(ld, "ext"))
        if bad:
            return result(check, cell, False, bad, results)
    try:
        ref_ports, ref_dev = spice_subckt(spice, cell)
        lay_ports, lay_dev = spice_subckt(lay, cell)
        if ref_ports is None:
            raise RuntimeError(f"no .subckt {cell} in {spice}")
        order = port_order(cell, lay_ports, ref_ports, p["v"])
    except (RuntimeError, ValueError, OSError) as e:
        return result(check, cell, False, f"cannot read: {e}", results)
    tail = f"; {order}" if order else f"; port order {' '.join(ref_ports)}"
    if ref_dev == 0:
        # netgen refuses to compare a cell without devices ("Not checked"): compare ports and devices directly
        ok = lay_dev == 0 and sorted(lay_ports) == sorted(ref_ports) and not order
        return result(check, cell, ok, f"device-less cell: layout ports {' '.join(lay_ports)} / "
                      f"{lay_dev} devices vs schematic ports {' '.join(ref_ports)} / 0 devices "
                      f"(netgen cannot check it; extract {dt_ext:.1f} s){tail}", results)
    outf, js = os.path.join(ld, "lvs.out"), os.path.join(ld, "lvs.json")
    for f in (outf, js):
        if os.path.exists(f):
            os.remove(f)
    log = os.path.join(ld, "netgen.log")
    rc, dt = run(["netgen", "-batch", "lvs", f"{lay} {cell}", f"{os.path.abspath(spice)} {cell}",
                  NETGEN_SETUP, outf, "-json"], ld, log)
    bad = tool_failed(rc, "netgen", log)
    ok, why = (False, bad) if bad else lvs_verdict(outf, js)
    return result(check, cell, ok and not order, f"{why}{tail} (extract {dt_ext:.1f} s, netgen {dt:.1f} s)", results)


def spice_subckt(path, cell):
    """(ports, number of device lines) of .subckt cell in a SPICE file (continuation lines joined)"""
    lines, ports, ndev, inside = [], None, 0, False
    for l in open(path):
        l = l.rstrip("\n")
        if l.startswith("+") and lines:
            lines[-1] += " " + l[1:]
        else:
            lines.append(l)
    for l in lines:
        t = l.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt" and t[1] == cell:
            ports = [x for x in t[2:] if "=" not in x]; inside = True; continue
        if inside and t[0].lower() == ".ends":
            return ports, ndev
        if inside and t[0][0].upper() in "XMRCDQ":
            ndev += 1
    if inside:
        raise ValueError(f"{path}: .subckt {cell} has no .ends")
    return ports, ndev


def lvs_verdict(outf, js):
    if not os.path.isfile(outf):
        return False, "netgen wrote no report"
    txt = open(outf).read()
    if "Property errors were found" in txt:
        return False, "property (W/L) errors"
    if not re.search(r"Final result:\s*Circuits match uniquely\.", txt):
        m = re.findall(r"Final result:\s*(.*)", txt)
        return False, "netgen: " + (m[-1] if m else "no final result") 
    if not os.path.isfile(js):
        return False, "no JSON report"
    try:
        data = json.load(open(js))
    except Exception as e:
        return False, f"bad JSON {e}"
    if isinstance(data, dict):
        data = [data]
    last = data[-1]
    for k in ("badnets", "badelements"):
        if last.get(k):
            return False, f"JSON {k} not empty"
    if last.get("properties"):
        return False, "JSON property errors"
    pins = last.get("pins")
    if not pins or len(pins) != 2 or sorted(pins[0]) != sorted(pins[1]):
        return False, f"JSON pins differ: {pins}"
    nets = last.get("nets", [0, 0])
    dev = last.get("devices", [0, 0])
    return True, f"Circuits match uniquely; devices {dev[0]}={dev[1]}, nets {nets[0]}={nets[1]}, pins {' '.join(sorted(pins[0]))}"


# ----------------------------------------------------------------------------- 4 LEF
def parse_lef(path):
    """one MACRO's LEF -> {"macro", "size", "origin", "pins": {pin: {"use", "dir", "ports", "rects": [(layer,
    x1, y1, x2, y2)]}}, "obs": rects}; a file that does not close its MACRO and LIBRARY, or a RECT that is not
    four numbers, raises (a truncated or garbled LEF is never read as a smaller cell)"""
    text = re.sub(r"#[^\n]*", "", open(path).read())
    toks = text.replace(";", " ; ").split()
    out = {"macro": None, "size": None, "origin": None, "pins": {}, "obs": []}
    pins, obs = out["pins"], out["obs"]
    i, cur, layer, mode, closed = 0, None, None, None, set()
    while i < len(toks):
        t = toks[i]
        if t == "MACRO" and mode is None:
            if out["macro"] is not None:
                raise ValueError(f"{path}: more than one MACRO")
            out["macro"] = toks[i + 1]; mode = "macro"; i += 2; continue
        if t == "SIZE" and mode == "macro":
            out["size"] = (float(toks[i + 1]), float(toks[i + 3])); i += 4; continue
        if t == "ORIGIN" and mode == "macro":
            out["origin"] = (float(toks[i + 1]), float(toks[i + 2])); i += 3; continue
        if t == "PIN" and mode == "macro":
            cur = toks[i + 1]
            if cur in pins:
                raise ValueError(f"{path}: PIN {cur} twice")
            pins[cur] = {"use": None, "dir": None, "ports": 0, "rects": []}; mode = "pin"; i += 2; continue
        if t == "END" and mode == "pin" and toks[i + 1] == cur:
            mode = "macro"; cur = None; i += 2; continue
        if t == "OBS" and mode == "macro":
            mode = "obs"; i += 1; continue
        if t == "END" and mode == "obs" and toks[i + 1] not in pins and toks[i + 1] != out["macro"]:
            mode = "macro"; i += 1; continue
        if t == "END" and mode == "macro" and toks[i + 1] == out["macro"]:
            closed.add("macro"); mode = None; i += 2; continue
        if t == "END" and mode is None and toks[i + 1:i + 2] == ["LIBRARY"]:
            closed.add("library"); i += 2; continue
        if t in ("USE", "DIRECTION") and mode == "pin":
            pins[cur]["use" if t == "USE" else "dir"] = toks[i + 1]; i += 2; continue
        if t == "PORT" and mode == "pin":
            pins[cur]["ports"] += 1; i += 1; continue
        if t == "LAYER" and mode in ("pin", "obs"):
            layer = toks[i + 1]; i += 2; continue
        if t == "RECT" and mode in ("pin", "obs"):
            j = i + 1
            if toks[j] == "MASK":
                j += 2
            r = (layer,) + tuple(float(v) for v in toks[j:j + 4])
            if toks[j + 4] != ";":
                raise ValueError(f"{path}: RECT {' '.join(toks[j:j + 5])} is not four numbers")
            (pins[cur]["rects"] if mode == "pin" else obs).append(r); i = j + 5; continue
        if t == "POLYGON" and mode in ("pin", "obs"):
            raise ValueError("LEF POLYGON not supported by this checker")
        i += 1
    if closed != {"macro", "library"}:
        raise ValueError(f"{path}: {' and '.join(sorted({'macro', 'library'} - closed))} not closed by END "
                         "(truncated?)")
    return out


GDS_DRAW = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20)}
GDS_LABEL = {"li1": [(67, 5), (67, 16)], "met1": [(68, 5), (68, 16)]}
# the drawn nwell and cell boundary: a LEF pin's nwell equals the nwell, its pwell the cell outside it
GDS_WELLS = {"nwell": (64, 20), "boundary": (235, 4)}
MCON = (67, 44)
VIA1 = (68, 44)


def gds_net_geometry(gdsfile, cell):
    """{net label: {"li1": Region, "met1": Region, "met2": Region}} for every label on li1/met1,
    grown through mcon and via1 (flip-flops may route inside on met2)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(gdsfile)
    top = ly.cell(cell)
    if top is None:
        raise RuntimeError(f"cell {cell} not in {gdsfile}")
    def reg(ld):
        li = ly.find_layer(*ld)
        return db.Region(top.begin_shapes_rec(li)) if li is not None else db.Region()
    draw = {k: reg(v).merged() for k, v in GDS_DRAW.items()}
    mcon = reg(MCON)
    via1 = reg(VIA1)
    labels = {}
    for lay, lds in GDS_LABEL.items():
        for ld in lds:
            li = ly.find_layer(*ld)
            if li is None:
                continue
            it = top.begin_shapes_rec(li)
            while not it.at_end():
                sh = it.shape()
                if sh.is_text():
                    t = sh.text.transformed(it.trans())
                    labels.setdefault(t.string, []).append((lay, t.x, t.y))
                it.next()
    nets = {}
    for name, pts in labels.items():
        g = {"li1": db.Region(), "met1": db.Region(), "met2": db.Region()}
        for lay, x, y in pts:
            probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
            g[lay] += draw[lay].interacting(probe)
        for _ in range(12):   # grow li1 <-> mcon <-> met1 <-> via1 <-> met2
            mc = mcon.interacting(g["li1"]) + mcon.interacting(g["met1"])
            v1 = via1.interacting(g["met1"]) + via1.interacting(g["met2"])
            g2 = {"li1": draw["li1"].interacting(mc) + g["li1"],
                  "met1": draw["met1"].interacting(mc) + draw["met1"].interacting(v1) + g["met1"],
                  "met2": draw["met2"].interacting(v1) + g["met2"]}
            g2 = {k: v.merged() for k, v in g2.items()}
            if all(g2[k].area() == g[k].area() for k in g):
                break
            g = g2
        nets[name] = g
    draw.update({k: reg(v).merged() for k, v in GDS_WELLS.items()})
    return ly.dbu, nets, draw


# what a LEF pin's USE and DIRECTION must be: the power and well pins by name (as the kit's cells), the
# signal pins from the Verilog model's port directions
POWER_USE = {"VPWR": "POWER", "VPB": "POWER", "VGND": "GROUND", "VNB": "GROUND"}
LEF_DIR = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}


def lef_pins_problems(L, ports, vports):
    """the cell LEF's pins against the schematic's ports and the Verilog model's directions"""
    problems = []
    pins = L["pins"]
    for pn in ports:
        if pn not in pins:
            problems.append(f"pin {pn}: port of the schematic missing from the LEF")
    for pn in pins:
        if pn not in ports:
            problems.append(f"pin {pn}: not a port of the schematic")
    vdir = dict(vports)
    for pn, pd in pins.items():
        if pn not in ports:
            continue
        use = POWER_USE.get(pn, "SIGNAL")
        want = "INOUT" if pn in POWER_USE else LEF_DIR.get(vdir.get(pn), f"(no Verilog port {pn})")
        if pd["use"] != use:
            problems.append(f"pin {pn}: USE {pd['use']}, expected {use}")
        if pd["dir"] != want:
            problems.append(f"pin {pn}: DIRECTION {pd['dir']}, expected {want}")
        if pd["ports"] == 0 or not pd["rects"]:
            problems.append(f"pin {pn}: no PORT geometry")
    return problems


def lef_check(cell, celldir=None, lef=None, results=None, check="lef", src=None):
    """The cell LEF against its layout and schematic: its pins are the schematic's ports (USE, DIRECTION from
    the Verilog model), every pin's geometry equals its net's drawn geometry on li1/met1/met2, a well in a pin
    equals the drawn nwell or the cell outside it (each drawn well in one pin), SIZE equals the drawn boundary
    at ORIGIN 0 0; and every signal pin has two distinct on-grid met1 access points."""
    import klayout.db as db
    p = paths(cell, celldir, src)
    lef = lef or p["lef"]
    miss = missing(p["gds"], lef, p["spice"], p["v"])
    if miss:
        return result(check, cell, False, f"missing input {' '.join(miss)}", results)
    t0 = time.time()
    try:
        L = parse_lef(lef)
        ports, _ = spice_subckt(p["spice"], cell)
        if ports is None:
            raise ValueError(f"no .subckt {cell} in {p['spice']}")
        vports = verilog_ports(p["v"], cell)
        dbu, nets, draw = gds_net_geometry(p["gds"], cell)
    except Exception as e:
        return result(check, cell, False, f"cannot read: {e}", results)
    if L["macro"] != cell:
        return result(check, cell, False, f"LEF MACRO {L['macro']}, not {cell}", results)
    if L["size"] is None:
        return result(check, cell, False, "LEF has no SIZE", results)
    size, pins, obs = L["size"], L["pins"], L["obs"]
    u = lambda v: int(round(v / dbu))
    um = lambda v: v * dbu
    def rects(rs, layer):
        return db.Region([db.Box(u(r[1]), u(r[2]), u(r[3]), u(r[4])) for r in rs if r[0] == layer])
    problems = lef_pins_problems(L, ports, vports)
    lines = []
    # SIZE and ORIGIN against the drawn boundary
    bb = draw["boundary"].bbox()
    if draw["boundary"].is_empty():
        problems.append("no drawn cell boundary (235/4) in the GDS")
    elif (L["origin"] or (0, 0)) != (0, 0) or (u(size[0]), u(size[1])) != (bb.width(), bb.height()) \
            or (bb.left, bb.bottom) != (0, 0):
        problems.append(f"SIZE {size[0]:.3f} BY {size[1]:.3f} ORIGIN {L['origin']} is not the drawn boundary "
                        f"{um(bb.left):.3f},{um(bb.bottom):.3f};{um(bb.right):.3f},{um(bb.top):.3f}")
    # every pin's geometry equals the drawn geometry of its net; a well in a pin (VPB, VNB, or the tap's rails)
    # equals the drawn nwell, or the cell outside it for the pwell, and each drawn well is in one pin
    wells = {"nwell": draw["nwell"], "pwell": (draw["boundary"] - draw["nwell"]).merged()}
    for w, drawn in wells.items():
        holders = [pn for pn, pd in pins.items() if not rects(pd["rects"], w).is_empty()]
        if len(holders) != (0 if drawn.is_empty() else 1):
            problems.append(f"{w}: in the LEF pins {' '.join(holders) or '(none)'}, drawn "
                            f"{'nowhere' if drawn.is_empty() else 'once'}")
    for pn, pd in pins.items():
        if pn not in ports:
            continue
        for layer in ("li1", "met1", "met2", "nwell", "pwell"):
            lr = rects(pd["rects"], layer).merged()
            if layer in wells:
                if lr.is_empty():
                    continue
                drawn = wells[layer]
            else:
                drawn = nets[pn][layer] if pn in nets else db.Region()
            if lr.is_empty() and drawn.is_empty():
                continue
            if pn not in nets and layer not in wells:
                problems.append(f"pin {pn}: no label '{pn}' on li1/met1 in the GDS")
                break
            off, lost = lr - drawn, drawn - lr
            if not off.is_empty():
                b = off.bbox()
                problems.append(f"pin {pn} {layer}: {off.area() * dbu * dbu:.4f} um2 of LEF pin not on drawn net '{pn}' "
                                f"(near {um(b.left):.3f},{um(b.bottom):.3f})")
            if not lost.is_empty():
                b = lost.bbox()
                problems.append(f"pin {pn} {layer}: {lost.area() * dbu * dbu:.4f} um2 of drawn net '{pn}' not in the "
                                f"LEF pin (near {um(b.left):.3f},{um(b.bottom):.3f})")
    # (a) distinct access points on the met1 grid (x = site centres, y = met1 tracks)
    all_m1 = {pn: rects(pd["rects"], "met1").merged() for pn, pd in pins.items()}
    obs_m1 = rects(obs, "met1").merged()
    sig = [pn for pn, pd in pins.items() if pd["use"] not in ("POWER", "GROUND") and pn not in POWER_PINS]
    W, H = size
    xs, ys = T.xs(W), T.ys(H)
    sp = u(T.rule("m1_space")) - 1   # touching at exactly m1.2 is legal
    w1 = T.rule("m1_width")
    land = 2 * T.via1_pad[1]                                           # via1 with its met1 enclosure
    mcs = T.rule("mcon_size")
    pads = [mcs + 2 * T.rule("m1_mcon_encl"), mcs + 2 * T.rule("m1_mcon_encl1")]   # met1 pad over an mcon
    def box(cx, cy, w, h):
        return db.Region(db.Box(cx - u(w) // 2, cy - u(h) // 2, cx + u(w) - u(w) // 2, cy + u(h) - u(h) // 2))
    for pn in sig:
        pm1 = all_m1[pn]
        pli = rects(pins[pn]["rects"], "li1").merged()
        other = obs_m1.dup()
        for on, r in all_m1.items():
            if on != pn:
                other += r
        other = other.merged()
        aps, planar = [], []
        for x in xs:
            for y in ys:   # one grid point counts once, whichever way it is reached
                cx, cy = u(x), u(y)
                if not pm1.is_empty() and (box(cx, cy, w1, w1) - pm1).is_empty():
                    planar.append(f"{x:.2f},{y:.2f}")   # information only: a min-width met1 wire end fits
                lb = box(cx, cy, land, land)
                if not pm1.is_empty() and (lb - pm1).is_empty() and (lb.sized(sp) & other).is_empty():
                    aps.append(f"met1@{x:.2f},{y:.2f}")
                    continue
                if not pli.is_empty() and (box(cx, cy, mcs, mcs) - pli).is_empty():
                    for pw, ph in (pads, pads[::-1]):
                        if (box(cx, cy, pw, ph).sized(sp) & other).is_empty():
                            aps.append(f"li1+mcon@{x:.2f},{y:.2f}")
                            break
        lines.append(f"  pin {pn}: {len(aps)} access points {' '.join(aps)}"
                     + (f"\n    (info, not counted: {w1:.2f} um met1 wire ends fit at {' '.join(planar)})" if planar else ""))
        if len(aps) < 2:
            problems.append(f"pin {pn}: only {len(aps)} distinct access point(s) on the met1 grid")
    if not sig:
        lines.append("  (no signal pins)")
    dt = time.time() - t0
    head = (f"{len(problems)} problems; signal pins " +
            ", ".join(f"{l.split()[1][:-1]}={l.split()[2]}" for l in lines if l.startswith("  pin")) + f" ({dt:.2f} s)")
    return result(check, cell, not problems, head + "".join("\n  " + q for q in problems) + "\n" + "\n".join(lines), results)


# ----------------------------------------------------------------------------- 5 XOR vs kit
# A library cell whose nearest kit cell differs by less than this (XOR area / union area over 65/20 66/20 67/20
# 68/20) is taken for a traced kit cell. Measured: the library's nearest kit cells differ by 0.47 to 0.73 (the
# 2.38 um rows never line up with the 2.72 um kit rails); a kit cell with its li1 moved one 5 nm grid step
# differs from it by 0.01, with every layer grown 5 nm by 0.04 (kit dfxtp_1 to dfxtp_2: 0.06).
XOR_NEAR = 0.10


def xor_check(cells, celldir=None, results=None, check="xor", kit=KIT_GDS):
    """every cell in R0 MY MX R180, bbox-normalised, against every kit cell: FAIL if equal to one (empty XOR on
    every layer) or nearer than XOR_NEAR; the result names the nearest kit cell and its difference"""
    K = kitxor.kit(os.path.abspath(kit))   # loaded once per process
    lnames = " ".join(f"{l}/{d}" for l, d in kitxor.LAYERS)
    ok_all = True
    for cell in cells:
        t1 = time.time()
        p = paths(cell, celldir)
        if missing(p["gds"]):
            ok_all &= result(check, cell, False, f"missing {p['gds']}", results); continue
        ly = kitxor.db.Layout(); ly.read(p["gds"])
        c = ly.cell(cell)
        if c is None:
            ok_all &= result(check, cell, False, f"cell {cell} not in GDS", results); continue
        rs = kitxor.regions(ly, c, K.ly.dbu)
        if all(r.is_empty() for r in rs):
            ok_all &= result(check, cell, False, f"no shapes on {lnames}", results); continue
        m = K.compare(rs)
        d, kn, o = m["nearest"]
        um2 = K.ly.dbu ** 2
        x, u = sum(l[0] for l in m["layer"]), sum(l[1] for l in m["layer"])
        near = (f"nearest kit cell {kn} in orientation {o}: difference {d:.4f} (XOR {x * um2:.3f} um2 / union "
                f"{u * um2:.3f} um2; per layer " + " ".join(f"{l}/{t} {a / b:.3f}" if b else f"{l}/{t} -"
                                                             for (l, t), (a, b) in zip(kitxor.LAYERS, m["layer"])) + ")")
        stats = (f"{len(K.cells)} kit cells x R0 MY MX R180, bbox-normalised; {m['compared']} (kit cell, orientation) "
                 f"pairs compared in full; {time.time() - t1:.2f} s, kit load {K.load_s:.2f} s")
        if m["equal"]:
            ok, head = False, "; ".join(f"equal to kit cell {k} in orientation {q}" for k, q in m["equal"]) + \
                f" (empty XOR on {lnames})"
        elif d < XOR_NEAR:
            ok, head = False, f"near kit cell {kn} in orientation {o}: difference {d:.4f} < {XOR_NEAR:.2f} (a traced copy)"
        else:
            ok, head = True, f"no kit cell equal or within {XOR_NEAR:.2f}"
        ok_all &= result(check, cell, ok, f"{head}; {near}\n  {stats}", results)
    return ok_all


# ----------------------------------------------------------------------------- 1b array
# A row's orientation -> its cells' orientations, unmirrored and mirrored about Y (a placer uses all four).
ROW_ORIENTS = {"N": ("N", "FN"), "FS": ("FS", "S")}
MAGIC_ORIENT = {"N": "", "FS": "v ", "FN": "h ", "S": "180 "}   # getcell orientation words
ARRAY_SEG, ARRAY_ROWW = 14.0, 60.0   # um of cells between taps (latch-up 15 um), um of a row
ARRAY_PART_ROWS = 150                 # cell rows of one array (Magic DRC time grows faster than the array)
ARRAY_JOBS = 2                       # arrays checked at a time


def euler_sequence(n):
    """Node index sequence in which every ordered pair (i, j), i == j included, appears adjacent once."""
    adj = {i: list(range(n)) for i in range(n)}   # complete digraph with loops: Eulerian
    stack, seq = [0], []
    while stack:
        v = stack[-1]
        if adj[v]:
            stack.append(adj[v].pop())
        else:
            seq.append(stack.pop())
    return seq[::-1]


def slot_origin(orient, x, w, r, rh):
    """where the cell's (0, 0) lands when it fills the slot [x, x+w] x [r*rh, (r+1)*rh] in `orient`:
    a mirror about Y moves the origin to the slot's right edge, a mirror about X to its top"""
    return (x + w if orient in ("FN", "S") else x), ((r + 1) * rh if orient in ("FS", "S") else r * rh)


def array_plan(cells, width, tw, fills, fw, flip, mirror):
    """parts [(name, place)], place [(cell, x, row, orient, w)], and the abutments the plan must hold.
    Nodes are (cell, mirrored about Y); an Euler circuit of the complete digraph over them abuts every
    ordered pair of nodes once. Its segments tap | n_i .. n_j | tap (<= ARRAY_SEG um of cells; consecutive
    segments share their boundary node) fill rows of <= ARRAY_ROWW um, which go into parts of
    ARRAY_PART_ROWS cell rows; each part is placed once with its cell rows N and once with them FS (flip),
    so every pair abuts as N|N N|FN FN|N FN|FN and FS|FS FS|S S|FS S|S."""
    nodes = [(c, m) for c in cells for m in ((0, 1) if mirror else (0,))]
    seq = [nodes[i] for i in euler_sequence(len(nodes))]
    segs, i = [], 0
    while i < len(seq) - 1:
        j, w = i + 1, width[seq[i][0]] + width[seq[i + 1][0]]
        while j + 1 < len(seq) and w + width[seq[j + 1][0]] <= ARRAY_SEG:
            j += 1; w += width[seq[j][0]]
        segs.append(seq[i:j + 1]); i = j
    rows, cur, cw = [], [], 0.0
    for s in segs:
        sw = sum(width[c] for c, _ in s) + tw
        if cur and cw + sw > ARRAY_ROWW:
            rows.append(cur); cur, cw = [], 0.0
        cur.append(s); cw += sw
    if cur:
        rows.append(cur)

    # Latch-up (LU.2/LU.3, 15 um to a tap): a pair of wide cells (a flip-flop is up to ~26 um) leaves
    # diffusion far from its segment's end taps. As in a placed block, whose tap checkerboard lets a row
    # lean on the taps of the rows that share its wells, each cell row lies between two helper rows of taps
    # every 20 sites (fill between): rows go H C H C ... H, the helper rows in the other orientation.
    def helper(W, r, o):
        out, x = [], 0.0
        while x < W - 1e-6:
            out.append((A.tap, x, r, o, tw)); x += tw
            nxt = min(W, x + 20 * tw - tw)
            for c in fills:
                while x + fw[c] <= nxt + 1e-6:
                    out.append((c, x, r, o, fw[c])); x += fw[c]
        return out

    parts = []
    for k in range(0, len(rows), ARRAY_PART_ROWS):
        chunk = rows[k:k + ARRAY_PART_ROWS]
        for ro in (("N", "FS") if flip else ("N",)):
            ho = ("FS" if ro == "N" else "N") if flip else "N"
            place, W = [], 0.0
            for q, row in enumerate(chunk):
                r, x = 2 * q + 1, 0.0
                for s in row:
                    place.append((A.tap, x, r, ro, tw)); x += tw
                    for c, m in s:
                        place.append((c, x, r, ROW_ORIENTS[ro][m], width[c])); x += width[c]
                place.append((A.tap, x, r, ro, tw)); x += tw
                W = max(W, x)
            for q in range(len(chunk) + 1):
                place += helper(W, 2 * q, ho)
            parts.append((f"{ro}{k // ARRAY_PART_ROWS}", place))
    want = {(ro, a, ROW_ORIENTS[ro][ma], b, ROW_ORIENTS[ro][mb])
            for ro in (("N", "FS") if flip else ("N",)) for a, ma in nodes for b, mb in nodes}
    return parts, want, len(rows)


def abutments(place):
    """(row orientation, left cell, its orientation, right cell, its orientation) of every abutting pair"""
    out, byrow = set(), {}
    for c, x, r, o, w in place:
        byrow.setdefault(r, []).append((x, w, c, o))
    for r, row in byrow.items():
        row.sort()
        ro = "N" if row[0][3] in ("N", "FN") else "FS"
        for (x1, w1, c1, o1), (x2, w2, c2, o2) in zip(row, row[1:]):
            if abs(x1 + w1 - x2) < 1e-6:
                out.add((ro, c1, o1, c2, o2))
    return out


def array(cells, celldir=None, flip=True, ld=None, results=None, mirror=True):
    """abutment arrays of `cells` (see array_plan) in Magic from the .mag files (drc full) and with the kit
    deck on the same placement built from the cell GDS; one result per checker over all parts"""
    cells = sorted(cells)
    ld = ld or logdir("array")
    os.makedirs(ld, exist_ok=True)
    pt = paths(A.tap, celldir)
    absent = [c for c in cells if missing(paths(c, celldir)["mag"], paths(c, celldir)["lef"])]
    cells = [c for c in cells if c not in absent]
    miss = missing(pt["mag"], pt["lef"])
    if miss or not cells:
        result("drc_magic", "array", False, f"missing input {' '.join(miss[:5])}", results)
        return result("drc_klayout", "array", False, "no array GDS (inputs missing)", results)
    width = {c: lef_size(paths(c, celldir)["lef"])[0] for c in cells}
    tw, rh = lef_size(pt["lef"])
    fills = sorted((c for c in A.fills if os.path.isfile(paths(c, celldir)["lef"])),
                   key=lambda c: -lef_size(paths(c, celldir)["lef"])[0])
    fw = {c: lef_size(paths(c, celldir)["lef"])[0] for c in fills}
    parts, want, nrows = array_plan(cells, width, tw, fills, fw, flip, mirror)
    have = set().union(*(abutments(p) for _, p in parts))
    lost = sorted(want - have)
    top = "glimmet_signoff_array"
    used = {c for _, p in parts for c, *_ in p}
    with open(os.path.join(ld, "placement.txt"), "w") as f:
        for name, place in parts:
            for c, x, r, o, w in place:
                f.write(f"{name} {r} {o} {x:.3f} {c}\n")
    jobs = []
    for name, place in parts:
        pd = os.path.join(ld, name)
        shutil.rmtree(pd, ignore_errors=True)   # a stale top .mag would be loaded and placed on top of
        os.makedirs(pd)                         # (found: old + new placement overlapped)
        s = "drc off\n" + "".join(f"addpath {os.path.abspath(paths(c, celldir)['dir'])}\n" for c in sorted(used))
        s += f"load {top} -quiet\nbox 0 0 0 0\n"
        for c, x, r, o, w in place:
            ox, oy = slot_origin(o, x, w, r, rh)
            s += f"getcell {c} {MAGIC_ORIENT[o]}child 0 0 parent {ox:.3f}um {oy:.3f}um\n"
        s += f"select top cell\ngds write {pd}/array.gds\n"
        s += MAGIC_DRC_COUNT % {"report": f"{pd}/drc_magic.rpt"} + "quit -noprompt\n"
        # The kit deck runs on the shipped cell GDS placed side by side, as a block
        # merge does: Magic's own array GDS regenerates implants across cell
        # boundaries (bridge/close) and would hide implant gaps between cells.
        gds_array(place, rh, celldir, f"{pd}/array_cells.gds", top)
        jobs.append((name, pd, s))

    def check(job):
        name, pd, s = job
        rc, dm = magic(s, pd, "drc_magic")
        log = os.path.join(pd, "drc_magic.log")
        merr = tool_failed(rc, "magic", log) or "".join(magic_read_errors(log)[:1])
        t = time.time()
        drc_klayout("array", f"{pd}/array_cells.gds", pd, os.path.join(pd, "results"))
        return name, dm, time.time() - t, merr

    from concurrent.futures import ThreadPoolExecutor
    t0 = time.time()
    with ThreadPoolExecutor(ARRAY_JOBS) as ex:
        runs = list(ex.map(check, jobs))
    times = {n: (dm, dk) for n, dm, dk, _ in runs}
    merrs = {n: e for n, _, _, e in runs if e}
    wall = time.time() - t0
    # both views must hold the same placement (getcell h / v / 180 against M90 / M0 / R180)
    differ = [n for n, pd, _ in jobs if os.path.isfile(f"{pd}/array.gds") and
              placed(f"{pd}/array.gds", top) != placed(f"{pd}/array_cells.gds", top + "_gds")]
    # one verdict per checker over all parts; rule lines summed over the parts
    mag, kl, mbad, kbad, ncat, totals = {}, {}, [], [], [], 0
    for name, pd, _ in jobs:
        rpt = f"{pd}/drc_magic.rpt"
        txt = open(rpt).read() if os.path.isfile(rpt) else ""
        tm = re.search(r"^TOTAL (\d+)$", txt, re.M)
        part = 0
        for l in txt.splitlines():
            m = re.match(r"(\d+)\t(.*)", l)
            if m:
                mag[m.group(2)] = mag.get(m.group(2), 0) + int(m.group(1))
                part += int(m.group(1))
        # Magic ran clean, and the report's own TOTAL is read and is the sum of its rule lines
        if name in merrs or not tm or int(tm.group(1)) != part:
            mbad.append(f"{name} ({merrs.get(name) or 'no TOTAL, or not the sum of its rule lines'})")
        else:
            totals += int(tm.group(1))
        lyr = f"{pd}/drc_klayout.lyrdb"
        if not os.path.isfile(lyr):
            kbad.append(name); continue
        nc, per = lyrdb_counts(lyr)
        ncat.append(nc)
        for k, v in per.items():
            kl[k] = kl.get(k, 0) + v
    npl = sum(len(p) for _, p in parts)
    combos = "4 orientation pairs" if mirror else "1 orientation pair"
    info = (f"; {len(parts)} array(s) checked {ARRAY_JOBS} at a time ({wall:.1f} s wall), {npl} instances, "
            f"{nrows} cell rows in each of {'N and FS' if flip else 'N only'} rows, {len(cells) ** 2} ordered "
            f"pairs x {combos} x {2 if flip else 1} = {len(want)} abutments, {len(want) - len(lost)} found in the placement")
    fails = []
    if lost:
        fails.append(f"{len(lost)} abutments missing from the placement, e.g. {' '.join(map(str, lost[:3]))}")
    if absent:
        fails.append(f"{len(absent)} cells not built and left out: {' '.join(absent)}")
    if differ:
        fails.append(f"Magic's and the GDS array differ in placement: {' '.join(differ)}")
    nm, nk = totals, sum(kl.values())
    tm, tk = sum(v[0] for v in times.values()), sum(v[1] for v in times.values())
    heads = {
        "drc_magic": (nm == 0 and not mbad, f"magic drc(full) {nm} error boxes ({tm:.1f} s)",
                      [f"{v}\t{k}" for k, v in sorted(mag.items())], mbad),
        "drc_klayout": (nk == 0 and not kbad and min(ncat, default=0) > 0,
                        f"klayout deck {nk} items, {min(ncat, default=0)} rule categories ran ({tk:.1f} s)",
                        [f"{k}: {v}" for k, v in sorted(kl.items())], kbad)}
    ok = True
    rd = results or A.results
    os.makedirs(rd, exist_ok=True)
    for chk, (clean, head, lines, bad) in heads.items():
        f = fails + ([f"no report from array(s) {' '.join(bad)}"] if bad else [])
        good = clean and not f
        text = ("PASS " if good else "FAIL ") + head + info + "".join(f"; FAIL: {x}" for x in f)
        open(os.path.join(rd, f"{chk}__array.txt"), "w").write(text + "".join("\n  " + l for l in lines) + "\n")
        if results is None or os.path.abspath(results) == os.path.abspath(A.results):
            print(f"{text.split()[0]} {chk}__array: {text[5:]}")
        ok &= good
    return ok


def placed(gds, top):
    """(cell, transformation) of every instance in `top` of a GDS file"""
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    return sorted((i.cell.name, str(i.trans)) for i in ly.cell(top).each_inst())


def gds_array(place, rh, celldir, out, top):
    """the array of `place` (cell, x, row, orientation, width) built from each cell's own GDS"""
    import klayout.db as db
    tr_of = {"N": db.Trans.R0, "FS": db.Trans.M0, "FN": db.Trans.M90, "S": db.Trans.R180}
    ly = db.Layout()
    ly.dbu = 0.001
    for c in sorted({c for c, *_ in place}):
        ly.read(paths(c, celldir)["gds"])
    t = ly.create_cell(top + "_gds")
    for c, x, r, o, w in place:
        ox, oy = slot_origin(o, x, w, r, rh)
        tr = db.Trans(tr_of[o], int(round(ox / ly.dbu)), int(round(oy / ly.dbu)))
        t.insert(db.CellInstArray(ly.cell(c).cell_index(), tr))
    ly.write(out)


# ----------------------------------------------------------------------------- 6 damage
def pick_subject(cells, prefs):
    for p in prefs:
        for c in cells:
            if c.endswith("__" + p):
                return c
    return None


def copy_cell(cell, dst):
    """fresh copy of the cell's build outputs (gds, lef, mag, the R+C netlists) and its sources (schematic,
    Verilog model) into dst/<cell>/, where the damage runners read all of them"""
    src = paths(cell)
    d = os.path.join(dst, cell)
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    for f in [src[k] for k in ("gds", "lef", "mag", "spice", "v")] + list(pex_paths(cell).values()):
        if os.path.isfile(f):
            shutil.copy(f, d)
    return d


def load_flat(gds, cell):
    import klayout.db as db
    ly = db.Layout(); ly.read(gds)
    c = ly.cell(cell)
    c.flatten(True)
    return ly, c


def _facing(ep):
    """(across low, across high, along low, along high, vertical) of a pair of parallel edges, else None"""
    e1, e2 = ep.first, ep.second
    if e1.dx() == 0 and e2.dx() == 0:
        a, b = sorted((e1.x1, e2.x1))
        return a, b, max(min(e1.y1, e1.y2), min(e2.y1, e2.y2)), min(max(e1.y1, e1.y2), max(e2.y1, e2.y2)), True
    if e1.dy() == 0 and e2.dy() == 0:
        a, b = sorted((e1.y1, e2.y1))
        return a, b, max(min(e1.x1, e1.x2), min(e2.x1, e2.x2)), min(max(e1.x1, e1.x2), max(e2.x1, e2.x2)), False
    return None


def _box(a, b, lo, hi, vertical):
    import klayout.db as db
    return db.Box(a, lo, b, hi) if vertical else db.Box(lo, a, hi, b)


def _free_runs(a, b, lo, hi, vertical, away):
    """stretches of [lo, hi] along which the box [a, b] x [lo, hi] stays clear of the region `away`"""
    import klayout.db as db
    cuts = sorted((p.bbox().bottom, p.bbox().top) if vertical else (p.bbox().left, p.bbox().right)
                  for p in (away & db.Region(_box(a, b, lo, hi, vertical))).each())
    runs, x = [], lo
    for c0, c1 in cuts:
        if c0 > x:
            runs.append((x, c0))
        x = max(x, c1)
    if hi > x:
        runs.append((x, hi))
    return runs


def _layer_region(ly, c, *layers):
    import klayout.db as db
    r = db.Region()
    for L in layers:
        r += db.Region(c.shapes(ly.layer(*L)))
    return r.merged()


def _um(v, ly):
    return int(round(v / ly.dbu))


def _measured(eps, ly, target, what):
    """(smallest distance in um, count) of the edge pairs a damage made; it must be exactly `target`"""
    ds = sorted(ep.distance() for ep in eps.each())
    if not ds:
        raise RuntimeError("damage made no violation")
    got = ds[0] * ly.dbu
    if abs(got - target) > ly.dbu / 2:
        raise RuntimeError(f"{what} measured {got:.3f} um, not {target:.3f}")
    return got, len(ds)


def dmg_spacing(gds, cell, layer, gap, rule, keep=None):
    """Grow one shape of `layer` toward a facing one, over their common run, to leave `gap` um between them:
    the pair closest to the rule first (the smallest change), then the longest run. `keep(ly, c)` gives a
    region the grown box stays off (other layers the growth must not reach). The space is measured in the
    damaged layout (euclidean, as both decks) and must be `gap`."""
    import klayout.db as db
    ly, c = load_flat(gds, cell)
    r = _layer_region(ly, c, layer)
    g, rl = _um(gap, ly), _um(rule, ly)
    away = keep(ly, c) if keep else db.Region()
    best = None
    for ep in r.space_check(3 * rl, False, db.Metrics.Projection).each():
        f = _facing(ep)
        if f is None or f[1] - f[0] <= g:
            continue
        a, b, lo, hi, v = f
        for s0, s1 in _free_runs(a, b - g, lo, hi, v, away):
            if s1 - s0 >= rl:
                key = (b - a, -(s1 - s0), v, a, s0)
                if best is None or key < best[0]:
                    best = (key, _box(a, b - g, s0, s1, v), b - a)
    if best is None:
        raise RuntimeError(f"no facing pair on {layer[0]}/{layer[1]} with a free run of {rule} um")
    _, bx, d = best
    c.shapes(ly.layer(*layer)).insert(bx)
    after = _layer_region(ly, c, layer)
    if after.count() != r.count():
        raise RuntimeError("grown box joined two shapes")
    got, n = _measured(after.space_check(rl), ly, gap, "space")
    faults.write_gds(ly, gds)
    return (f"{layer[0]}/{layer[1]} box {bx.left*ly.dbu:.3f},{bx.bottom*ly.dbu:.3f};{bx.right*ly.dbu:.3f},"
            f"{bx.top*ly.dbu:.3f} cuts a {d*ly.dbu:.3f} um space to {gap:.3f} um (measured in the damaged "
            f"layout: {n} edge pair(s) under {rule} um, closest {got:.3f} um)")


def _cut(ly, c, layer, box):
    """take `box` out of `layer`'s drawing, pin and label polygons (Magic reads all three as the one metal,
    the deck only the drawing: a pin shape left whole hides the cut from Magic)"""
    import klayout.db as db
    for p in (layer[1], 16, 5):
        sh = c.shapes(ly.layer(layer[0], p))
        r = db.Region(sh)
        if not (r & db.Region(box)).is_empty():
            for s in [s for s in sh.each() if not s.is_text()]:
                sh.erase(s)
            sh.insert(r - db.Region(box))


def dmg_width(gds, cell, layer, width, rule, keep=None, min_area=None):
    """Narrow the narrowest stretch of one `layer` wire to `width` um, cutting from one side along its run
    clear of `keep(ly, c)` (the cuts it lands on and their enclosure); the first such cut that makes no
    other narrow place and leaves no polygon under `min_area`. Measured afterwards."""
    import klayout.db as db
    ly, c = load_flat(gds, cell)
    r = _layer_region(ly, c, layer)
    w, rl = _um(width, ly), _um(rule, ly)
    away = keep(ly, c) if keep else db.Region()
    cands = []
    for ep in r.width_check(3 * rl, False, db.Metrics.Projection).each():
        f = _facing(ep)
        if f is None or f[1] - f[0] <= w:
            continue
        a, b, lo, hi, v = f
        for s0, s1 in _free_runs(a + w, b, lo, hi, v, away):
            if s1 - s0 >= rl:
                cands.append(((b - a, -(s1 - s0), v, a, s0), _box(a + w, b, s0, s1, v), b - a))
    for _, cut, w0 in sorted(cands, key=lambda k: k[0]):
        new = r - db.Region(cut)
        if min_area and any(p.area() < _um(1, ly) ** 2 * min_area for p in new.each()):
            continue
        if all(ep.distance() == w for ep in new.width_check(rl).each()):   # no other narrow place made
            break
    else:
        raise RuntimeError(f"no wire on {layer[0]}/{layer[1]} to narrow with a free run of {rule} um")
    _cut(ly, c, layer, cut)
    got, n = _measured(_layer_region(ly, c, layer).width_check(rl), ly, width, "width")
    faults.write_gds(ly, gds)
    return (f"{layer[0]}/{layer[1]} strip {cut.left*ly.dbu:.3f},{cut.bottom*ly.dbu:.3f};{cut.right*ly.dbu:.3f},"
            f"{cut.top*ly.dbu:.3f} removed: a {w0*ly.dbu:.3f} um wire narrowed to {width:.3f} um (measured: "
            f"{n} edge pair(s) under {rule} um, narrowest {got:.3f} um)")


def dmg_enclosure(gds, cell, metal, cut, encl, rule, encl1, width, space, min_area=None):
    """Cut the `metal` enclosure of one `cut` on one side to `encl` um, a notch as long as that side: the
    side enclosed least first, among those whose cut keeps a pair of opposite sides enclosed by `encl1`
    (m1.5 stays met), leaves every other cut enclosed, makes no width or space violation and no polygon
    under `min_area`. Measured afterwards."""
    import klayout.db as db
    ly, c = load_flat(gds, cell)
    m = _layer_region(ly, c, metal)
    cuts = _layer_region(ly, c, cut)
    step, e_, rl, e1 = _um(T.mfg_grid, ly), _um(encl, ly), _um(rule, ly), _um(encl1, ly)
    cands = []
    for p in cuts.each():
        B = p.bbox()
        if not (db.Region(B) - m).is_empty():
            continue
        def reach(side):   # enclosure of this side, up to encl1 + one step
            t = 0
            while t <= e1:
                d = t + step
                ext = db.Box(B.left - d * (side == "l"), B.bottom - d * (side == "b"),
                             B.right + d * (side == "r"), B.top + d * (side == "t"))
                if not (db.Region(ext) - m).is_empty():
                    return t
                t = d
            return t
        e = {s: reach(s) for s in "lrbt"}
        for s in "lrbt":
            if not rl <= e[s] <= e1:
                continue
            after = dict(e, **{s: e_})
            if not ((after["l"] >= e1 and after["r"] >= e1) or (after["b"] >= e1 and after["t"] >= e1)):
                continue
            notch = {"l": db.Box(B.left - e[s], B.bottom, B.left - e_, B.top),
                     "r": db.Box(B.right + e_, B.bottom, B.right + e[s], B.top),
                     "b": db.Box(B.left, B.bottom - e[s], B.right, B.bottom - e_),
                     "t": db.Box(B.left, B.top + e_, B.right, B.top + e[s])}[s]
            cands.append(((e[s], B.left, B.bottom, s), notch, e[s], B))
    for _, notch, e0, B in sorted(cands, key=lambda k: k[0]):
        new = m - db.Region(notch)
        if min_area and any(q.area() < _um(1, ly) ** 2 * min_area for q in new.each()):
            continue
        if not (new.width_check(_um(width, ly)).is_empty() and new.space_check(_um(space, ly)).is_empty()):
            continue
        if all(B.contains(ep.second.p1) and B.contains(ep.second.p2) for ep in new.enclosing_check(cuts, rl).each()):
            break   # the other cuts stay enclosed
    else:
        raise RuntimeError(f"no {cut[0]}/{cut[1]} whose enclosure can be cut alone")
    _cut(ly, c, metal, notch)
    got, n = _measured(_layer_region(ly, c, metal).enclosing_check(cuts, rl), ly, encl, "enclosure")
    faults.write_gds(ly, gds)
    return (f"{metal[0]}/{metal[1]} notch {notch.left*ly.dbu:.3f},{notch.bottom*ly.dbu:.3f};{notch.right*ly.dbu:.3f},"
            f"{notch.top*ly.dbu:.3f} cuts the enclosure of the {cut[0]}/{cut[1]} at {B.left*ly.dbu:.3f},"
            f"{B.bottom*ly.dbu:.3f} from {e0*ly.dbu:.3f} to {encl:.3f} um (measured: {n} edge pair(s) under "
            f"{rule} um, least {got:.3f} um)")


def dmg_orient_fn(d, cell):
    """An li1 box r from the cell's right edge (and li.3 from its own shapes): its
    right edge meets another right edge only when a neighbour is mirrored about Y (N|FN, FS|S), where the
    space is 2r < li.3; against a left edge (N|N) or the tap it is r + l >= li.3, l the least li1
    clearance of the cell's left edge and of both tap edges. Drawn in both the GDS and the .mag (the array
    is built from the .mag in Magic and from the GDS for the deck)."""
    import klayout.db as db
    gds, mag = os.path.join(d, cell + ".gds"), os.path.join(d, cell + ".mag")
    if missing(mag):
        raise RuntimeError(f"no {mag}")
    grid, sp, lw = T.mfg_grid, T.rule("li_space"), T.rule("li_width")
    rr = round(math.floor((sp - grid) / 2 / grid + 1e-9) * grid, 6)   # the largest r on the grid with 2r < li.3
    h = math.ceil(T.rule("li_area") / lw / (2 * T.gy)) * 2 * T.gy   # whole track pitches, li.6 kept
    w, _ = lef_size(os.path.join(d, cell + ".lef"))
    ly, c = load_flat(gds, cell)
    li = _layer_region(ly, c, (67, 20))

    def clear(lay, cc, cw, right):   # least li1 clearance of an edge, off the rails (they run across it)
        band = db.Region(db.Box(-_um(cw, lay), _um(T.rail_li_half, lay) + 1, _um(2 * cw, lay),
                                _um(T.row_h - T.rail_li_half, lay) - 1))
        bbs = [p.bbox() for p in (_layer_region(lay, cc, (67, 20)) & band).each()]
        return min([(_um(cw, lay) - b.right if right else b.left) * lay.dbu for b in bbs], default=cw)
    tl, tc = load_flat(paths(A.tap)["gds"], A.tap)
    tw = lef_size(paths(A.tap)["lef"])[0]
    l = min(clear(ly, c, w, False), clear(tl, tc, tw, False), clear(tl, tc, tw, True))
    if rr + l < sp - 1e-9:
        raise RuntimeError(f"left li1 clearance {l:.3f} um + {rr:.3f} < li.3")
    x1, x0 = _um(w - rr, ly), _um(w - rr - lw, ly)
    ys = [k * grid for k in range(int(round(T.row_h / grid)) + 1)]
    for y0 in ys:   # lowest free place
        bx = db.Box(x0, _um(y0, ly), x1, _um(y0 + h, ly))
        if (li & db.Region(bx).sized(_um(sp, ly) - 1)).is_empty():
            break
    else:
        raise RuntimeError(f"no free place for a {lw} x {h} li1 box {rr} um from the right edge")
    c.shapes(ly.layer(67, 20)).insert(bx)
    # measured on the cell beside a copy of itself: mirrored about Y (N|FN) and not (N|N)
    me = _layer_region(ly, c, (67, 20))
    fn = [ep.distance() * ly.dbu for ep in (me + me.transformed(db.Trans(db.Trans.M90, _um(2 * w, ly), 0)))
          .merged().space_check(_um(sp, ly)).each()]
    nn = (me + me.moved(_um(w, ly), 0)).merged().space_check(_um(sp, ly))
    if not fn or abs(min(fn) - 2 * rr) > ly.dbu / 2 or not nn.is_empty():
        raise RuntimeError(f"N|FN li1 space {min(fn, default=None)}, N|N {nn.count()} pairs under li.3")
    faults.write_gds(ly, gds)
    txt = open(mag).read()
    s = float(re.search(r"FIXED_BBOX \S+ \S+ (\S+)", txt).group(1)) / w   # .mag units per um
    rect = f"rect {round(bx.left*ly.dbu*s)} {round(bx.bottom*ly.dbu*s)} {round(bx.right*ly.dbu*s)} {round(bx.top*ly.dbu*s)}"
    if "<< locali >>\n" not in txt:
        raise RuntimeError("no locali in the .mag")
    open(mag, "w").write(txt.replace("<< locali >>\n", "<< locali >>\n" + rect + "\n", 1))
    return (f"li1 box {bx.left*ly.dbu:.3f},{bx.bottom*ly.dbu:.3f};{bx.right*ly.dbu:.3f},{bx.top*ly.dbu:.3f}, "
            f"{rr:.3f} um from the right edge: N|FN leaves {2*rr:.3f} um < li.3 {sp}, N|N or tap {rr + l:.3f} um "
            f"(measured on the cell beside its copy: N|FN {min(fn):.3f} um, N|N none under li.3)")


def dmg_contact(gds, cell):
    """remove the only licon of a poly shape (a gate contact)"""
    import klayout.db as db
    ly, c = load_flat(gds, cell)
    lc, lp = ly.layer(66, 44), ly.layer(66, 20)
    licon = db.Region(c.shapes(lc))
    for poly in db.Region(c.shapes(lp)).merged().each():
        pr = db.Region(poly)
        hits = licon.interacting(pr)
        if hits.count() == 1:
            victim = hits[0] if hasattr(hits, "__getitem__") else list(hits.each())[0]
            vb = victim.bbox()
            for sh in list(c.shapes(lc).each_overlapping(vb)):
                if sh.bbox() == vb or pr.interacting(db.Region(sh.bbox())).count():
                    c.shapes(lc).erase(sh)
            faults.write_gds(ly, gds)
            return f"removed licon at {vb.center().x*ly.dbu:.3f},{vb.center().y*ly.dbu:.3f} (only contact of a poly node)"
    raise RuntimeError("no single-contact poly found")


def _components(li1, met1, mcon):
    """union-find over li1 and met1 polygons joined by mcon -> (list of polygons, parent function)"""
    import klayout.db as db
    polys = [("li1", q) for q in li1.each()] + [("met1", q) for q in met1.each()]
    par = list(range(len(polys)))
    def find(i):
        while par[i] != i:
            par[i] = par[par[i]]; i = par[i]
        return i
    regs = [db.Region(q) for _, q in polys]
    for m in mcon.each():
        mr = db.Region(m)
        hit = [i for i, r in enumerate(regs) if not r.interacting(mr).is_empty()]
        for i in hit[1:]:
            par[find(i)] = find(hit[0])
    return polys, regs, find


def dmg_cut(gds, cell, dry=False):
    """split an li1 wire of an inner (non-port) net by a 0.2 um cut between two of its licons (else a met1
    wire between two of its mcons); the cut is accepted only if, with met1 and mcon taken into account,
    the contacts end up on >= 2 separate nets"""
    import klayout.db as db
    ly, c = load_flat(gds, cell)
    l1, lc, lm, l2 = ly.layer(67, 20), ly.layer(66, 44), ly.layer(67, 44), ly.layer(68, 20)
    labels = []
    ports = set(spice_ports(paths(cell)["spice"], cell))   # inner nets carry name labels too: cut only non-ports
    for ld in [(67, 5), (67, 16), (68, 5), (68, 16)]:
        li = ly.find_layer(*ld)
        if li is not None:
            labels += [db.Box(s.text.x - 1, s.text.y - 1, s.text.x + 1, s.text.y + 1) for s in c.shapes(li).each()
                       if s.is_text() and (not ports or s.text.string in ports)]
    lab = db.Region(labels)
    licon, mcon = db.Region(c.shapes(lc)), db.Region(c.shapes(lm))
    li1, met1 = db.Region(c.shapes(l1)).merged(), db.Region(c.shapes(l2)).merged()
    polys, regs, find = _components(li1, met1, mcon)
    labelled = {find(i) for i, r in enumerate(regs) if not r.interacting(lab).is_empty()}
    w = int(round(0.2 / ly.dbu))
    # li1 between two licons first; a cell that joins its inner nets on met1 only: met1 between two mcons
    passes = [("li1", l1, licon, licon + mcon, "licons"), ("met1", l2, mcon, mcon, "mcons")]
    for wire, lid, contacts, keepout, cname in passes:
        for k, (layer, poly) in enumerate(polys):
            if layer != wire or find(k) in labelled:
                continue
            pr = regs[k]
            cons = list(contacts.interacting(pr).each())
            if len(cons) < 2:
                continue
            cs = sorted([q.bbox().center() for q in cons], key=lambda p: (p.x, p.y))
            for a in cs:
                for b in cs:
                    if (b.x - a.x, b.y - a.y) <= (0, 0):
                        continue
                    bb = poly.bbox()
                    if abs(b.x - a.x) >= abs(b.y - a.y):
                        m = (a.x + b.x) // 2; strip = db.Box(m - w // 2, bb.bottom - 10, m + w // 2, bb.top + 10)
                    else:
                        m = (a.y + b.y) // 2; strip = db.Box(bb.left - 10, m - w // 2, bb.right + 10, m + w // 2)
                    if not keepout.interacting(db.Region(strip)).is_empty():
                        continue
                    whole = li1 if wire == "li1" else met1
                    cut = ((whole - pr) + (pr - db.Region(strip))).merged()
                    p2, r2, f2 = _components(cut, met1, mcon) if wire == "li1" else _components(li1, cut, mcon)
                    comps = set()
                    for q in cons:
                        qr = db.Region(q)
                        comps |= {f2(i) for i, r in enumerate(r2) if p2[i][0] == "li1" and not r.interacting(qr).is_empty()}
                    if len(comps) >= 2:
                        if dry:
                            return True
                        c.shapes(lid).clear()
                        c.shapes(lid).insert(cut)
                        faults.write_gds(ly, gds)
                        return f"cut {wire} of an inner net with strip {strip.left*ly.dbu:.3f},{strip.bottom*ly.dbu:.3f};" \
                               f"{strip.right*ly.dbu:.3f},{strip.top*ly.dbu:.3f}: its {cname} now on {len(comps)} separate nets"
    if dry:
        return False
    raise RuntimeError("no inner li1 or met1 wire found")


def spice_ports(spice, cell):
    for l in open(spice):
        w = l.split()
        if len(w) > 1 and w[0].lower() == ".subckt" and w[1] == cell:
            return w[2:]
    return []


def dmg_swap_labels(gds, cell, a, b):
    """swap two pin labels (texts) in the layout"""
    ly, c = load_flat(gds, cell)
    n = 0
    for li in ly.layer_indexes():
        for sh in list(c.shapes(li).each()):
            if sh.is_text() and sh.text.string in (a, b):
                t = sh.text.dup(); t.string = b if t.string == a else a
                sh.text = t; n += 1
    if not n:
        raise RuntimeError(f"no labels {a}/{b}")
    faults.write_gds(ly, gds)
    return f"pin labels {a} and {b} swapped ({n} texts)"


def cell_info(cell):
    """the synthesiser's .info (a Tcl dict) -> python dict of its flat entries we need"""
    f = os.path.join(A.celldir, cell, cell + ".info")
    t = open(f).read()
    out = {}
    for key in ("storage",):
        m = re.search(r"\b%s \{([^}]*)\}" % key, t) or re.search(r"\b%s (\S+)" % key, t)
        out[key] = m.group(1).split() if m else []
    m = re.search(r"\bpads \{(.*?)\}\s*$", t) or re.search(r"\bpads \{(.*)\}", t)
    pads = {}
    if m:
        toks = re.findall(r"\{[^}]*\}|\S+", m.group(1))
        for k in range(0, len(toks) - 1, 2):
            pads[toks[k]] = [float(x) for x in toks[k + 1].strip("{}").split()]
    out["pads"] = pads
    return out


def dmg_storage_contact(gds, cell):
    """remove the gate contact of a storage node's gate poly (each strapped gate run has exactly one);
    storage nodes with a single gate contact first, else the first contact of the first storage node"""
    import klayout.db as db
    info = cell_info(cell)
    ly, c = load_flat(gds, cell)
    lc = ly.layer(66, 44)
    nets = info["storage"] or sorted(info["pads"])
    nets = sorted(nets, key=lambda n: len(info["pads"].get(n, [])) != 1)   # stable: single-contact nodes first
    for net in nets:
        xs = info["pads"].get(net, [])
        if not xs:
            continue
        x = int(round(xs[0] / ly.dbu))
        victims = [sh for sh in c.shapes(lc).each() if abs(sh.bbox().center().x - x) <= 5
                   and 900 < sh.bbox().center().y < 1400]
        if len(victims) == 1:
            vb = victims[0].bbox()
            c.shapes(lc).erase(victims[0])
            faults.write_gds(ly, gds)
            return (f"removed the gate contact of storage node {net} at {vb.center().x*ly.dbu:.3f},{vb.center().y*ly.dbu:.3f} "
                    f"(the only contact of its gate poly; {len(xs)} such on the node)")
    raise RuntimeError("no storage node with a gate contact")


def dmg_railshort(gds, lef, cell):
    """li1 strip from VGND rail to VPWR rail through the cell centre (a short in a device-less cell)"""
    import klayout.db as db
    W, H = lef_size(lef)
    ly, c = load_flat(gds, cell)
    u = lambda v: int(round(v / ly.dbu))
    x = u(W / 2)
    c.shapes(ly.layer(67, 20)).insert(db.Box(x - u(0.085), 0, x + u(0.085), u(H)))
    faults.write_gds(ly, gds)
    return f"li1 strip x {W/2-0.085:.3f}..{W/2+0.085:.3f} shorts VGND to VPWR"


def first_signal_pin(pins):
    sig = [p for p, d in pins.items() if d["use"] not in ("POWER", "GROUND") and p not in POWER_PINS and d["rects"]]
    if not sig:
        raise RuntimeError("no signal pin")
    return sig[0]


def edit_pin_rects(lef, pn, fn):
    """rewrite the RECTs of pin pn: fn(layer, (x1, y1, x2, y2)) -> new rect or None (dropped); a LAYER left
    without rects is dropped too"""
    out, inpin, layer, held = [], False, None, []
    for l in open(lef).read().split("\n"):
        t = l.split()
        if t[:2] == ["PIN", pn]:
            inpin = True
        elif t[:2] == ["END", pn]:
            inpin = False
        if inpin and t and t[0] == "LAYER":
            layer, held = t[1], [l]
            continue
        if inpin and t and t[0] == "RECT":
            r = fn(layer, tuple(float(x) for x in t[1:5]))
            if r is not None:
                out += held + [l[:len(l) - len(l.lstrip())] + "RECT %.3f %.3f %.3f %.3f ;" % r]
                held = []
            continue
        held = []
        out.append(l)
    open(lef, "w").write("\n".join(out))


def dmg_lefpin(lef, cell, dx=None):
    """move every rect of the first signal pin in x, off its drawn shape: by dx, or by the pin's
    bbox width plus one site"""
    L = parse_lef(lef)
    size, pins = L["size"], L["pins"]
    pn = first_signal_pin(pins)
    rs = pins[pn]["rects"]
    if dx is None:
        dx = max(r[3] for r in rs) - min(r[1] for r in rs) + T.site_w
    edit_pin_rects(lef, pn, lambda layer, r: (r[0] + dx, r[1], r[2] + dx, r[3]))
    return f"pin {pn} moved by {dx:.3f} um in x"


def dmg_one_access(lef, cell):
    """clip the first signal pin (li1 and met1 rects) to one site by one met1 pitch around its first
    on-grid point where a via1 lands inside its met1: exactly one on-grid access point is left"""
    import klayout.db as db
    L = parse_lef(lef)
    size, pins = L["size"], L["pins"]
    pn = first_signal_pin(pins)
    u = lambda v: int(round(v * 1000))
    m1 = db.Region([db.Box(*(u(v) for v in r[1:])) for r in pins[pn]["rects"] if r[0] == "met1"]).merged()
    h = T.via1_pad[1]
    pts = [(x, y) for x in T.xs(size[0]) for y in T.ys(size[1])
           if (db.Region(db.Box(u(x - h), u(y - h), u(x + h), u(y + h))) - m1).is_empty()]
    if not pts:
        raise RuntimeError(f"pin {pn} has no on-grid via1 landing in met1")
    x, y = pts[0]
    k = (x - T.site_w / 2, y - T.gy, x + T.site_w / 2, y + T.gy)
    def clip(layer, r):
        c = (max(r[0], k[0]), max(r[1], k[1]), min(r[2], k[2]), min(r[3], k[3]))
        return c if c[0] < c[2] and c[1] < c[3] else None
    edit_pin_rects(lef, pn, clip)
    return f"pin {pn} clipped to {k[0]:.3f},{k[1]:.3f} {k[2]:.3f},{k[3]:.3f} around {x:.2f},{y:.2f} (of {len(pts)} on-grid via1 landings)"


def gds_null(d, cell):
    """the GDS damage path with no edit: read and flattened by KLayout, written back"""
    ly, _ = load_flat(os.path.join(d, cell + ".gds"), cell)
    faults.write_gds(ly, os.path.join(d, cell + ".gds"))
    return "GDS rewritten with no edit"


def no_edit(d, cell):
    return "plain copy"


class Damage:
    """damaged copies under <build>/damage/<fault>/<cell>/<variant>/: every variant damages a fresh copy of
    the cell; every named checker must FAIL with the case's evidence (a variant inside the limit must PASS)
    and, on the twin, the copy written by the same path with no edit, must PASS (a crash or a missing file
    does not count as caught). Results are named damage_<fault>_<check>[-<variant>]__<cell>, <fault> an id
    of spec/faults.tsv where the case is one of its rows; a fault with no cell to damage is a FAIL."""

    def __init__(self, cells):
        self.base = os.path.abspath(os.path.join(A.build, "damage"))
        self.cells = cells
        pref = ["inv_1", "buf_1", "buf_2", "inv_2", "nand2_1"]
        order = [c for c in [pick_subject(cells, [p]) for p in pref] if c]
        order += [c for c in sorted(cells) if c not in order and c != A.tap]
        self.order = [c for c in order if os.path.isfile(paths(c)["gds"])]
        self.ok = True

    def _run(self, subject, root, checks):
        cd = os.path.join(root, "cells")
        texts = {}
        for chk, runner, _ in checks:
            rres = os.path.join(root, "results")
            ld = os.path.join(root, "log_" + chk); os.makedirs(ld, exist_ok=True)
            try:
                runner(subject, cd, ld, rres)
                texts[chk] = open(os.path.join(rres, f"{chk}__{subject}.txt")).read()
            except Exception as e:
                texts[chk] = f"ERROR {type(e).__name__}: {e}"
        return texts

    def variants(self, name, subject, variants, null, probe=False, where=None, twin_runners=None):
        """variants [(suffix, maker, checks, inside)] of one fault on one cell, one twin for all (made by
        `null`); inside: the copy is inside the limit and must PASS (with the evidence, if any). probe: a maker
        that cannot damage this cell writes nothing and returns its reason (the caller tries another cell). where: the folder under
        the fault's (default: the cell's name). The twin runs each check as the first variant that names it
        does, or as twin_runners says (where a variant's damage is its runner: a tool taken off PATH)."""
        d = os.path.join(self.base, name, where or subject)
        shutil.rmtree(d, ignore_errors=True)
        made = []
        for suffix, maker, checks, inside in variants:
            root = os.path.join(d, suffix or "damaged")
            cd = os.path.join(root, "cells")
            copy_cell(subject, cd)
            try:
                made.append((suffix, maker(os.path.join(cd, subject), subject), checks, inside, root))
            except Exception as e:
                if probe:
                    return str(e)
                for chk, _, _ in checks:
                    self.ok &= result(f"damage_{name}_{chk}" + (f"-{suffix}" if suffix else ""), subject, False,
                                      f"could not damage {subject}: {e}")
        checks = {}
        for _, _, cs, _, _ in made:
            for chk, r, x in cs:
                checks.setdefault(chk, (chk, (twin_runners or {}).get(chk, r), x))
        checks = list(checks.values())
        troot = os.path.join(d, "twin")
        tcd = os.path.join(troot, "cells")
        copy_cell(subject, tcd)
        try:
            tdesc = null(os.path.join(tcd, subject), subject)
            twin = self._run(subject, troot, checks)
        except Exception as e:
            tdesc, twin = f"twin not made: {e}", {}
        for suffix, desc, cks, inside, root in made:
            texts = self._run(subject, root, cks)
            for chk, _, expect in cks:
                full, bfull = texts[chk], twin.get(chk, f"ERROR {tdesc}")
                word, bword = full.split("\n")[0], bfull.split("\n")[0]
                if inside:
                    ok = word.startswith("PASS") and all(re.search(x, full) for x in expect) and bword.startswith("PASS")
                    why = "held inside the limit: " if ok else "MISSED (a copy inside the limit or its twin fails): "
                else:
                    shows = full.startswith("FAIL") and all(re.search(x, full) for x in expect)
                    ok = shows and bword.startswith("PASS")
                    why = "caught: " if ok else ("MISSED (the twin does not pass): " if not bword.startswith("PASS")
                                                 else "MISSED: ")
                self.ok &= result(f"damage_{name}_{chk}" + (f"-{suffix}" if suffix else ""), subject, ok,
                                  why + desc + f" -> {chk}: {word}\n  twin ({tdesc}): {bword}")
        return None

    def case(self, name, fn, checks, candidates, null=gds_null):
        """one damage on the first of `candidates` it applies to"""
        errs = []
        for cand in candidates:
            err = self.variants(name, cand, [("", fn, checks, False)], null, probe=True)
            if err is None:
                return
            errs.append(f"{cand}: {err}")
        for chk, _, _ in checks:
            self.ok &= result(f"damage_{name}_{chk}", "none", False, "could not damage any cell: " +
                              ("; ".join(errs[:3]) if errs else "no candidate cell"))

    def every(self, name, subjects, variants, null):
        """the variants of one fault on every cell of `subjects` (the cells it applies to)"""
        if not subjects:
            self.ok &= result(f"damage_{name}_all", "none", False, "no cell to damage")
        for s in subjects:
            vs = variants(s) if callable(variants) else variants
            self.variants(name, s, vs, null)


DRC_M = r"magic drc\(full\) [1-9]\d* error boxes"
DRC_K = r"klayout deck [1-9]\d* items, [1-9]\d* rule categories"
LVS_X = r"^FAIL (netgen: |property|JSON)"


def r_dm(s, cd, ld, rr):
    return drc_magic(s, cd, ld, rr, src=os.path.join(cd, s))


def r_dk(s, cd, ld, rr):
    return drc_klayout(s, os.path.join(os.path.dirname(ld), "log_drc_magic", f"{s}__tapsw.gds"), ld, rr,
                       cell_gds=paths(s, cd)["gds"])


def r_dk_own(s, cd, ld, rr):
    """the deck after its own Magic run (which writes the sandwich it reads)"""
    root = os.path.dirname(ld)
    os.makedirs(os.path.join(root, "log_drc_magic"), exist_ok=True)
    r_dm(s, cd, os.path.join(root, "log_drc_magic"), os.path.join(root, "results_drc_magic"))
    return r_dk(s, cd, ld, rr)


def r_lvs(s, cd, ld, rr):
    return lvs(s, cd, ld, rr, src=os.path.join(cd, s))


_EXTRACTED = {}


def r_lvs_shared(s, cd, ld, rr):
    """LVS of a schematic copy: copies of one cell whose GDS is the same bytes share one extraction"""
    import hashlib
    key = (s, hashlib.sha1(open(paths(s, cd)["gds"], "rb").read()).hexdigest())
    lay = _EXTRACTED.get(key)
    ok = lvs(s, cd, ld, rr, src=os.path.join(cd, s), lay=lay)
    made = os.path.join(ld, "ext", f"{s}_lvs.spice")
    if lay is None and os.path.isfile(made):
        _EXTRACTED[key] = made
    return ok


def r_lef(s, cd, ld, rr):
    return lef_check(s, cd, None, rr, src=os.path.join(cd, s))


def lef_null(d, cell):
    """the LEF pin-edit path with no edit"""
    lef = os.path.join(d, cell + ".lef")
    edit_pin_rects(lef, first_signal_pin(parse_lef(lef)["pins"]), lambda layer, r: r)
    return "LEF pin rewritten with no edit"


def gd(d, s):
    return os.path.join(d, s + ".gds")


def only(rules, magic=True):
    """evidence that the report names `rules` (a regex of rule names) and no other rule"""
    line = (r"\n  \d+\t[^\n]*\((?:%s)\)" if magic else r"\n  (?:%s): \d+") % rules
    return r"\A[^\n]*(?:%s)+\s*\Z" % line


def damage_drc(D):
    """each fault one grid step past its rule (spec/faults.tsv), caught by both decks with that rule alone"""
    grid = T.mfg_grid
    li, m1, poly, diff = (67, 20), (68, 20), (66, 20), (65, 20)
    under = lambda rule: round(T.rule(rule) - grid, 6)
    half = lambda rule: round(math.floor(T.rule(rule) / 2 / grid + 1e-9) * grid, 6)
    def drc(rm, rk, each=False):   # each: every rule of the alternatives must be there too
        return [("drc_magic", r_dm, [DRC_M, only(rm)] + ([r"\(%s\)" % x for x in rm.split("|")] if each else [])),
                ("drc_klayout", r_dk, [DRC_K, only(rk, False)] + ([r"\n  %s: " % x for x in rk.split("|")] if each else []))]
    # what the grown poly / diffusion must stay off: diffusion (a new or wider gate, poly.4, licon.14) and
    # poly (the same), and the nwell edge (difftap.8/.9 for the grown diffusion)
    pc = lambda ly: _um(T.rule("polycont_diff"), ly)
    keep_poly = lambda ly, c: _layer_region(ly, c, diff, (65, 44)).sized(pc(ly))
    def keep_diff(ly, c):
        nw, m = _layer_region(ly, c, (64, 20)), _um(T.rule("ndiff_nwell"), ly)
        return _layer_region(ly, c, poly).sized(pc(ly)) + (nw.sized(m) - nw.sized(-m))
    # what the narrowed met1 must stay off: the cuts it lands on, with their one-direction enclosure (m1.5)
    keep_cuts = lambda ly, c: _layer_region(ly, c, (67, 44), (68, 44)).sized(_um(T.rule("m1_mcon_encl1"), ly))
    for name, layer, rule, keep, rm, rk in (("space-li1", li, "li_space", None, r"li\.3", r"li\.3"),
                                            ("space-met1", m1, "m1_space", None, r"met1\.2", r"m1\.2"),
                                            ("space-poly", poly, "poly_space", keep_poly, r"poly\.2", r"poly\.2"),
                                            ("space-diff", diff, "diff_space", keep_diff, r"diff/tap\.3", r"difftap\.3")):
        D.case(name, lambda d, s, layer=layer, rule=rule, keep=keep:
               dmg_spacing(gd(d, s), s, layer, under(rule), T.rule(rule), keep), drc(rm, rk), D.order)
    D.case("width-met1", lambda d, s: dmg_width(gd(d, s), s, m1, under("m1_width"), T.rule("m1_width"), keep_cuts,
                                                T.rule("m1_area")), drc(r"met1\.1", r"m1\.1"), D.order)
    D.case("encl-mcon", lambda d, s: dmg_enclosure(gd(d, s), s, m1, (67, 44), under("m1_mcon_encl"),
                                                   T.rule("m1_mcon_encl"), T.rule("m1_mcon_encl1"), T.rule("m1_width"),
                                                   T.rule("m1_space"), T.rule("m1_area")),
           drc(r"met1\.4", r"791_m1\.4"), D.order)
    D.case("space-half", lambda d, s: dmg_spacing(gd(d, s), s, li, half("li_space"), T.rule("li_space")) + "; " +
           dmg_spacing(gd(d, s), s, m1, half("m1_space"), T.rule("m1_space")),
           drc(r"li\.3|met1\.2", r"li\.3|m1\.2", True), D.order)


def damage_lvs(D):
    cells, order = D.cells, D.order
    D.case("contact-only", lambda d, s: dmg_contact(gd(d, s), s), [("lvs", r_lvs, [LVS_X])], order)
    cut_order = [c for c in [pick_subject(cells, [p]) for p in ["buf_2", "buf_1", "buf_4", "and2_1", "or2_1"]] if c]
    cut_order += [c for c in order if c not in cut_order]
    cut_order = [c for c in cut_order if os.path.isfile(paths(c)["gds"])]
    D.case("node-cut", lambda d, s: dmg_cut(gd(d, s), s), [("lvs", r_lvs, [LVS_X])], cut_order)
    devless = [c for c in [A.tap] + sorted(cells) if os.path.isfile(paths(c)["gds"]) and os.path.isfile(paths(c)["spice"])
               and spice_subckt(paths(c)["spice"], c)[1] == 0]
    D.case("railshort", lambda d, s: dmg_railshort(gd(d, s), os.path.join(d, s + ".lef"), s),
           [("lvs", r_lvs, [r"^FAIL device-less cell"])], devless)
    # flip-flops: D and CLK swapped, an inner node cut, the only contact of a storage node removed
    ffs = [c for c in sorted(cells) if os.path.isfile(paths(c)["gds"]) and os.path.isfile(paths(c)["spice"])
           and {"D", "CLK"} <= set(spice_ports(paths(c)["spice"], c))]
    for ff in ffs:   # every flip-flop, each damage on its own copy
        D.case("inputs-swapped", lambda d, s: dmg_swap_labels(gd(d, s), s, "D", "CLK"), [("lvs", r_lvs, [LVS_X])], [ff])
        D.case("node-cut", lambda d, s: dmg_cut(gd(d, s), s), [("lvs", r_lvs, [LVS_X])], [ff])
        D.case("storage-contact", lambda d, s: dmg_storage_contact(gd(d, s), s), [("lvs", r_lvs, [LVS_X])], [ff])
    if not ffs:   # no flip-flop to damage is a failure, not an empty result
        for f in ("inputs-swapped", "storage-contact"):
            D.case(f, None, [("lvs", r_lvs, [LVS_X])], [])


def signal_ports(cell):
    ports, _ = spice_subckt(paths(cell)["spice"], cell)
    return [x for x in ports or [] if x not in POWER_PINS]


def damage_schematic(D):
    """copies of the schematic: two signal ports swapped on the .subckt line (every cell with two), one
    device's W and L just past netgen's 1 % either way and just inside it (every cell with a device)"""
    cells = [c for c in sorted(D.cells) if not missing(paths(c)["gds"], paths(c)["spice"])]
    sch = lambda edit: lambda d, s: faults.edit_subckt(paths(s)["spice"], os.path.join(d, s + ".spice"), s, edit)
    null = sch(None)
    ver = lambda swap: lambda d, s: faults.edit_verilog_ports(os.path.join(d, s + ".v"), s, swap)
    D.every("ports-swapped", [c for c in cells if len(signal_ports(c)) >= 2],
            lambda c: [("", sch(faults.swap_ports(signal_ports(c)[:2])), [("lvs", r_lvs_shared, [r"port order: layout "])],
                        False),
                       ("verilog", ver(signal_ports(c)[:2]), [("lvs", r_lvs_shared, [r"port order: Verilog model "])],
                        False)],
            lambda d, s: null(d, s) + "; " + ver(None)(d, s))
    devices = [c for c in cells if spice_subckt(paths(c)["spice"], c)[1] > 0]
    lvs_x = lambda inside: [("lvs", r_lvs_shared, [] if inside else [LVS_X])]
    for prm in ("w", "l"):
        D.every(f"device-{prm}", devices, [(str(k), sch(faults.scale_device(prm, k)), lvs_x(inside), inside)
                                           for k, inside in ((1.011, False), (0.989, False), (1.009, True), (0.991, True))],
                null)
    # the GDS damage path with no edit must extract as the original (Magic's ports kept): every cell
    for c in cells:
        root = os.path.join(D.base, "rewrite", c)
        shutil.rmtree(root, ignore_errors=True)
        cd = os.path.join(root, "cells")
        copy_cell(c, cd)
        try:
            desc = gds_null(os.path.join(cd, c), c)
            r_lvs(c, cd, os.path.join(root, "log_lvs"), os.path.join(root, "results"))
            word = open(os.path.join(root, "results", f"lvs__{c}.txt")).readline().strip()
        except Exception as e:
            desc, word = "not rewritten", f"ERROR {e}"
        D.ok &= result("rewrite_lvs", c, word.startswith("PASS"), f"{desc} (the damage path's GDS writer): {word}")


def lef_pin_inside(d, cell):
    """the first signal pin (with li1/met1 geometry) whose rectangle can move one grid step and stay on its
    net's metal while the pin's shape changes: moved; else its largest met1 rectangle shrunk one grid step"""
    import klayout.db as db
    lef = os.path.join(d, cell + ".lef")
    pins = parse_lef(lef)["pins"]
    g = T.mfg_grid
    u = lambda v: int(round(v * 1000))
    box = lambda r: db.Box(*(u(v) for v in r))
    for pn in [p for p in pins if p not in POWER_PINS]:
        for layer in ("met1", "li1"):
            rs = [r[1:] for r in pins[pn]["rects"] if r[0] == layer]
            whole = db.Region([box(r) for r in rs]).merged()
            for k, r in enumerate(rs):
                for dx, dy in ((g, 0), (-g, 0), (0, g), (0, -g)):
                    m = (r[0] + dx, r[1] + dy, r[2] + dx, r[3] + dy)
                    rest = db.Region([box(q) for j, q in enumerate(rs) if j != k])
                    new = (rest + db.Region(box(m))).merged()
                    if (db.Region(box(m)) - whole).is_empty() and not (new ^ whole).is_empty():
                        return faults.edit_lef(lef, faults.edit_rect(pn, lambda rects, k=k, m=m: (
                            [i for i, q in enumerate(rects) if q[1] == layer][k], m,
                            f"moved by {dx:.3f},{dy:.3f} um: on its net's metal, the pin shape changed")))
    pn = first_signal_pin(pins)
    def shrink(rects):
        k = max((i for i, q in enumerate(rects) if q[1] == "met1"), key=lambda i: (rects[i][2][2] - rects[i][2][0]) *
                (rects[i][2][3] - rects[i][2][1]))
        r = rects[k][2]
        return k, (r[0], r[1], r[2] - g, r[3]), f"right edge in by {g} um (inside its net's metal)"
    return faults.edit_lef(lef, faults.edit_rect(pn, shrink))


def damage_lef(D):
    off = [("lef", r_lef, [r"pin \S+ (li1|met1): .* not on drawn net"])]
    D.case("lef-pin-far", lambda d, s: dmg_lefpin(os.path.join(d, s + ".lef"), s), off, D.order, lef_null)
    D.case("lef-pin-off", lambda d, s: dmg_lefpin(os.path.join(d, s + ".lef"), s, T.mfg_grid), off, D.order, lef_null)
    D.case("one-access", lambda d, s: dmg_one_access(os.path.join(d, s + ".lef"), s),
           [("lef", r_lef, [r"pin \S+: only 1 distinct access point"])], D.order, lef_null)
    # the LEF against the layout and the schematic, on every cell
    cells = [c for c in sorted(D.cells) if not missing(paths(c)["gds"], paths(c)["lef"])]
    lef = lambda edit: lambda d, s: faults.edit_lef(os.path.join(d, s + ".lef"), edit)
    null = lef(None)
    pins = lambda c: parse_lef(paths(c)["lef"])["pins"]
    sig = lambda c: [p for p in pins(c) if p not in POWER_PINS]
    def missing_pin(c):
        v = [("extra", lef(faults.add_pin(list(pins(c))[0], "EXTRA")),
              [("lef", r_lef, [r"pin EXTRA: not a port of the schematic"])], False)]
        if sig(c):
            p0 = sig(c)[0]
            flip = {"INPUT": "OUTPUT"}.get(pins(c)[p0]["dir"], "INPUT")
            v[:0] = [("deleted", lef(faults.delete_pin(p0)),
                      [("lef", r_lef, [r"pin %s: port of the schematic missing from the LEF" % p0])], False),
                     ("direction", lef(faults.set_pin(p0, "DIRECTION", flip)),
                      [("lef", r_lef, [r"pin %s: DIRECTION %s, expected " % (p0, flip)])], False)]
        return v
    D.every("lef-pin-missing", cells, missing_pin, null)
    other = {"POWER": "GROUND", "GROUND": "POWER"}
    D.every("lef-power-pin", cells, lambda c: [
        v for pn in pins(c) if pn in POWER_PINS for v in (
            (pn, lef(faults.delete_port(pn)), [("lef", r_lef, [r"pin %s: no PORT geometry" % pn])], False),
            (f"{pn}-use", lef(faults.set_pin(pn, "USE", other[POWER_USE[pn]])),
             [("lef", r_lef, [r"pin %s: USE %s, expected %s" % (pn, other[POWER_USE[pn]], POWER_USE[pn])])], False))],
        null)
    size = [("lef", r_lef, [r"SIZE \S+ BY \S+ ORIGIN .* is not the drawn boundary"])]
    D.every("lef-size", cells, [("larger", lef(faults.resize(T.site_w)), size, False),
                                ("smaller", lef(faults.resize(-T.site_w)), size, False),
                                ("origin", lef(faults.move_origin(T.mfg_grid)), size, False)], null)
    D.every("lef-pin-inside", [c for c in cells if sig(c)],
            [("", lef_pin_inside, [("lef", r_lef, [r"of drawn net '\S+' not in the LEF pin"])], False)], null)


def damage_unread(D):
    """the cell's GDS truncated (to half, and by its last record only), its top cell renamed, and its top cell
    emptied (a GDS that reads without error and holds nothing): Magic and the deck must fail, on every cell"""
    cells = [c for c in sorted(D.cells) if not missing(paths(c)["gds"])]
    chk = [("drc_magic", r_dm, [r"^FAIL (Magic reported|cell \S+ (not read|read empty|read with))"]),
           ("drc_klayout", r_dk, [r"^FAIL (cannot read|sandwich does not hold the cell)"])]
    def null(d, s):
        return "; ".join([faults.truncate(gd(d, s), lambda n: n), faults.rename_cell(gd(d, s), s),
                          faults.empty_cell(gd(d, s), s, False)])
    unread = [("truncated", lambda d, s: faults.truncate(gd(d, s), lambda n: n // 2), chk, False),
              ("endlib", lambda d, s: faults.truncate(gd(d, s), lambda n: n - 4), chk, False),
              ("renamed", lambda d, s: faults.rename_cell(gd(d, s), s, s + "_renamed"), chk, False),
              ("emptied", lambda d, s: faults.empty_cell(gd(d, s), s), chk, False)]
    # the device-count term of Magic's verdict alone: a cell read whole but for one gate's poly
    lost = ("device-lost", lambda d, s: dmg_gate_poly(gd(d, s), s),
            [("drc_magic", r_dm, [r"^FAIL cell \S+ read with \d+ devices, its schematic has \d+"])], False)
    D.every("gds-unread", cells, lambda c: unread + ([lost] if spice_subckt(paths(c)["spice"], c)[1] else []),
            lambda d, s: gds_null(d, s) + "; " + null(d, s))


def dmg_gate_poly(gds, cell):
    """the poly of one gate (the first poly shape over diffusion) removed: the cell reads whole, one device
    fewer"""
    import klayout.db as db
    ly, c = load_flat(gds, cell)
    lp = ly.layer(66, 20)
    diff = db.Region(c.shapes(ly.layer(65, 20)))
    for sh in list(c.shapes(lp).each()):
        if not db.Region(sh.polygon).interacting(diff).is_empty():
            b = sh.bbox()
            c.shapes(lp).erase(sh)
            faults.write_gds(ly, gds)
            return f"poly {b.left * ly.dbu:.3f},{b.bottom * ly.dbu:.3f};{b.right * ly.dbu:.3f},{b.top * ly.dbu:.3f} over diffusion removed"
    raise RuntimeError("no poly over diffusion")


def path_without(tool):
    """a PATH on which `tool` is not found and every other program still is"""
    where = [d for d in os.environ.get("PATH", "").split(os.pathsep) if d and os.path.isfile(os.path.join(d, tool))]
    shim = tempfile.mkdtemp(prefix=f"no-{tool}-", dir=os.path.abspath(os.path.join(A.build, "damage")))
    for d in where:
        for f in os.listdir(d):
            if f != tool and not os.path.exists(os.path.join(shim, f)):
                os.symlink(os.path.join(d, f), os.path.join(shim, f))
    return os.pathsep.join([shim] + [d for d in os.environ.get("PATH", "").split(os.pathsep) if d not in where])


def without(tool, runner):
    """the runner with `tool` missing from PATH"""
    def run_(s, cd, ld, rr):
        old = os.environ["PATH"]
        os.environ["PATH"] = path_without(tool)
        try:
            return runner(s, cd, ld, rr)
        finally:
            os.environ["PATH"] = old
    return run_


def damage_inputs(D):
    """every input of the cell checks removed, and garbled: the file deleted or truncated, the tool missing
    from PATH; on the first cell, each with its twin (a plain copy)"""
    s = D.order[0] if D.order else None
    plain = {"drc_magic": r_dm, "drc_klayout": r_dk_own, "lvs": r_lvs, "lef": r_lef, "pexcap": r_pexcap}
    rm = lambda ext: lambda d, c: (os.remove(os.path.join(d, c + ext)), f"{c}{ext} deleted")[1]
    cut = lambda ext: lambda d, c: faults.truncate(os.path.join(d, c + ext), lambda n: n // 2)
    gone = lambda tool: lambda d, c: f"{tool} removed from PATH"
    cases = {
        "input-missing": [
            ("drc_magic-gds", rm(".gds"), "drc_magic", r_dm, r"^FAIL missing input"),
            ("drc_magic-schematic", rm(".spice"), "drc_magic", r_dm, r"^FAIL missing input"),
            ("drc_magic-tool", gone("magic"), "drc_magic", without("magic", r_dm), r"^FAIL magic not found on PATH"),
            ("drc_klayout-gds", rm(".gds"), "drc_klayout", r_dk_own, r"^FAIL missing input"),
            ("drc_klayout-tool", gone("klayout"), "drc_klayout", without("klayout", r_dk_own), r"^FAIL klayout not found"),
            ("lvs-schematic", rm(".spice"), "lvs", r_lvs, r"^FAIL missing input"),
            ("lvs-verilog", rm(".v"), "lvs", r_lvs, r"^FAIL missing input"),
            ("lvs-tool", gone("netgen"), "lvs", without("netgen", r_lvs), r"^FAIL netgen not found"),
            ("lvs-extractor", gone("magic"), "lvs", without("magic", r_lvs), r"^FAIL magic not found"),
            ("lef-lef", rm(".lef"), "lef", r_lef, r"^FAIL missing input"),
            ("lef-verilog-tool", gone("yosys"), "lef", without("yosys", r_lef), r"^FAIL cannot read: .*yosys not found"),
            ("pexcap-pex", rm(PEX_VIEWS["pex"]), "pexcap", r_pexcap, r"^FAIL missing input"),
            ("pexcap-c", rm(PEX_VIEWS["c"]), "pexcap", r_pexcap, r"^FAIL missing input"),
            ("pexcap-magic", rm(PEX_VIEWS["magic"]), "pexcap", r_pexcap, r"^FAIL missing input")],
        "input-garbled": [
            ("drc_magic-gds", cut(".gds"), "drc_magic", r_dm, r"^FAIL Magic reported"),
            ("drc_magic-schematic", cut(".spice"), "drc_magic", r_dm, r"^FAIL cannot read"),
            ("drc_magic-lef", cut(".lef"), "drc_magic", r_dm, r"^FAIL cannot read"),
            ("drc_klayout-gds", cut(".gds"), "drc_klayout", r_dk_own, r"^FAIL cannot read"),
            ("lvs-schematic", cut(".spice"), "lvs", r_lvs, r"^FAIL cannot read"),
            ("lvs-verilog", cut(".v"), "lvs", r_lvs, r"^FAIL cannot read"),
            ("lvs-gds", cut(".gds"), "lvs", r_lvs, r"^FAIL Magic reported"),
            ("lef-lef", cut(".lef"), "lef", r_lef, r"^FAIL cannot read"),
            ("lef-gds", cut(".gds"), "lef", r_lef, r"^FAIL cannot read"),
            ("pexcap-pex", cut(PEX_VIEWS["pex"]), "pexcap", r_pexcap, r"^FAIL cannot read: "),
            ("pexcap-c", cut(PEX_VIEWS["c"]), "pexcap", r_pexcap, r"^FAIL cannot read: "),
            ("pexcap-magic", cut(PEX_VIEWS["magic"]), "pexcap", r_pexcap, r"^FAIL cannot read: "),
            ("pexcap-value", rc_edit(faults.garble_cap), "pexcap", r_pexcap, r"^FAIL cannot read: .*capacitor value")]}
    for fault, vs in cases.items():
        if s is None:
            D.ok &= result(f"damage_{fault}_cell-checks", "none", False, "no cell to damage")
            continue
        # results damage_<fault>_<check>-<input>__<cell>, one twin per check
        for chk in dict.fromkeys(c for _, _, c, _, _ in vs):
            D.variants(fault, s, [(v.split("-", 1)[1], maker, [(c, runner, [ev])], False)
                                  for v, maker, c, runner, ev in vs if c == chk], no_edit, where=os.path.join(chk, s),
                       twin_runners=plain)


def r_pexcap(s, cd, ld, rr):
    return pexcap(s, cd, rr)


def rc_edit(edit):
    """a maker: the cell's R+C netlist copy edited (faults.edit_rc)"""
    return lambda d, s: faults.edit_rc(os.path.join(d, s + PEX_VIEWS["pex"]), s, edit)


def magic_rc(d, s):
    """a maker: Magic's own R+C netlist in the place of the cell's"""
    shutil.copy(os.path.join(d, s + PEX_VIEWS["magic"]), os.path.join(d, s + PEX_VIEWS["pex"]))
    return "Magic's own R+C netlist"


def damage_pex(D):
    """the capacitance-conservation check on every cell: the netlist with every coupling capacitor counted
    twice (spec/faults.tsv c-double) and Magic's own R+C netlist (where a network keeps a labelled net's
    name, the double count of Magic issue 550) must fail; one net's total 2.1 % over or under (its partner
    net moving by under 1 %) must fail at that net alone and 1.9 % must pass; one resistor fewer or more
    on a net must fail. The twin: the netlist rewritten by the same path with no edit."""
    for c in sorted(D.cells):
        p = pex_paths(c)
        if missing(p["pex"], p["magic"]):
            D.ok &= result("damage_c-double_pexcap", c, False, "missing input " + " ".join(missing(*p.values())))
            continue
        nl, mg = pexnet.read_netlist(p["pex"], c), pexnet.read_netlist(p["magic"], c)
        sub = SUBSTRATE_PIN if SUBSTRATE_PIN in nl["ports"] else None
        chk = lambda x: [("pexcap", r_pexcap, [x])]
        vs = [("doubled", rc_edit(faults.double_coupling(sub)), chk(r"^FAIL \d+ problem\(s\): net \S+ capacitance"), False)]
        if pexnet.kept_names(mg):
            vs.append(("magic", magic_rc, chk(r"^FAIL \d+ problem\(s\): net \S+ capacitance"), False))
        try:
            net, _ = faults.one_net(nl)
        except RuntimeError:
            net = None
        if net:
            e = re.escape(net)
            vs += [("over", rc_edit(faults.scale_net(0.021)), chk(rf"^FAIL 1 problem\(s\): net {e} capacitance \S+ fF, C-only \S+ fF \(\+2\.[01]\d %"), False),
                   ("under", rc_edit(faults.scale_net(-0.021)), chk(rf"^FAIL 1 problem\(s\): net {e} capacitance \S+ fF, C-only \S+ fF \(-2\.[01]\d %"), False),
                   ("inside-over", rc_edit(faults.scale_net(0.019)), chk(rf"^PASS .*largest difference {e} \+1\.[89]\d %"), True),
                   ("inside-under", rc_edit(faults.scale_net(-0.019)), chk(rf"^PASS .*largest difference {e} -1\.[89]\d %"), True)]
        D.variants("c-double", c, vs, rc_edit(None))
        if nl["res"]:
            rx = r"^FAIL 1 problem\(s\): net \S+ has \d+ resistors, Magic's extresist network \d+"
            D.variants("r-network", c, [("fewer", rc_edit(faults.drop_resistor), chk(rx), False),
                                        ("more", rc_edit(faults.split_resistor), chk(rx), False)], rc_edit(None))


def r_orient(chk):
    """the subject alone in the array (with the library's tap and fills) in all four orientations, and again
    with N/FS only (the twin: that one must pass, so the mirrored neighbours are what catch it); the Magic
    runner builds both, the deck's runner reads their verdicts"""
    def run_(s, cd, ld, rr):
        md = os.path.join(os.path.dirname(ld), "log_drc_magic")
        if chk == "drc_magic":
            for c in [A.tap] + A.fills:
                if not os.path.exists(os.path.join(cd, c)):
                    os.symlink(os.path.abspath(paths(c)["dir"]), os.path.join(cd, c))
            for tag, mirror in (("all", True), ("nfs", False)):
                array([s], cd, True, os.path.join(md, tag), os.path.join(md, tag, "results"), mirror)
        txt = {t: open(os.path.join(md, t, "results", f"{chk}__array.txt")).read() for t in ("all", "nfs")}
        first, rest = (txt["all"].split("\n", 1) + [""])[:2]
        os.makedirs(rr, exist_ok=True)
        open(os.path.join(rr, f"{chk}__{s}.txt"), "w").write(
            f"{first}; N/FS-only array: {txt['nfs'].split(chr(10))[0]}\n{rest}")
    return run_


def damage_array(D):
    # rows-unflipped: every row N (a wrong placement) must fail; the same cells with rows N / FS (the twin)
    # must not (the array builder is the same for any cell set: four small cells keep this run short)
    sub = [c for c in D.order if os.path.isfile(paths(c)["mag"])][:4]
    txt = {}
    for tag, flip in (("damaged", False), ("baseline", True)):
        d = os.path.join(D.base, "rows-unflipped", tag)
        shutil.rmtree(d, ignore_errors=True)
        array(sub, None, flip, d, os.path.join(d, "results"))
        txt[tag] = {k: open(os.path.join(d, "results", f"{k}__array.txt")).read() for k in ("drc_magic", "drc_klayout")}
    # Magic: ndiff meets the nwell of the row below (diff/tap.9). The deck has no difftap.9 and the nwell
    # gap of N over N is exactly nwell.2a (1.27); it sees the implants (psdm 0.19 over the row top meets the
    # next row's nsdm and the taps' psdm: psdm.1/.2, nsdm.1/.2)
    for chk, expect in (("drc_magic", [DRC_M, r"\(diff/tap\.9\)"]),
                        ("drc_klayout", [DRC_K, r"\n  [np]sdm\.[12]: "])):
        full, base = txt["damaged"][chk], txt["baseline"][chk]
        shows = lambda t: t.startswith("FAIL") and all(re.search(x, t) for x in expect)
        caught = shows(full) and base.startswith("PASS")   # the twin, rows N / FS, must pass
        D.ok &= result(f"damage_rows-unflipped_{chk}", "array", caught,
                       ("caught: " if caught else "MISSED: ") + f"array rows all N (no FS flip) of {len(sub)} cells -> "
                       f"{chk}: {full.split(chr(10))[0]}\n  rows N / FS: {base.split(chr(10))[0]}")
    # orient-fn: a cell that breaks li.3 only beside a copy mirrored about Y
    D.case("orient-fn", dmg_orient_fn,
           [(k, r_orient(k), [ev, only(r"li\.3", k == "drc_magic"), r"; N/FS-only array: PASS"])
            for k, ev in (("drc_magic", DRC_M), ("drc_klayout", DRC_K))],
           [c for c in D.order if os.path.isfile(paths(c)["mag"])])


def damage_xor(D):
    import klayout.db as db

    kl = kitxor.kit(os.path.abspath(KIT_GDS)).ly

    def kit_as(d, s, kn, trans=None, cut=None):   # kit cell kn, flattened, (transformed, cut,) saved as s
        ly = db.Layout(); ly.dbu = kl.dbu
        t = ly.create_cell(s); t.copy_tree(kl.cell(kn)); t.flatten(True)
        if trans is not None:
            t.transform(trans)
        if cut is not None:   # (layer index in kitxor.LAYERS, box) removed from that layer
            li = ly.find_layer(*kitxor.LAYERS[cut[0]])
            r = db.Region(t.shapes(li)).merged() - db.Region(cut[1])
            t.shapes(li).clear(); t.shapes(li).insert(r)
        os.makedirs(d, exist_ok=True)
        ly.write(os.path.join(d, s + ".gds"))

    def kitcopy(d, s):   # XOR: a kit cell saved under the Glimmet name must be reported equal
        kit_as(d, s, "sky130_fd_sc_hd__inv_1")
        return "kit sky130_fd_sc_hd__inv_1 saved under the Glimmet name"

    def kitmirror(d, s):   # mirrored about Y and moved one site: equal only in orientation MY
        for kn in ("sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__o21ai_1"):
            r = kitxor.regions(kl, kl.cell(kn))
            if any(not (a ^ b).is_empty() for a, b in zip(kitxor.normalised(r), kitxor.normalised(r, db.Trans.M90))):
                kit_as(d, s, kn, db.Trans(db.Trans.M90, int(round(T.site_w / kl.dbu)), 0))
                return f"kit {kn} (not symmetric about Y) mirrored about Y, shifted by one site ({T.site_w} um), " \
                       "saved under the Glimmet name"
        raise RuntimeError("no kit cell asymmetric about Y among the picks")
    xr = lambda s, cd, ld, rr: xor_check([s], cd, rr)
    D.case("kit-copy", kitcopy, [("xor", xr, [r"equal to kit cell sky130_fd_sc_hd__inv_1 in orientation R0"])], D.order)
    D.case("kit-mirror", kitmirror, [("xor", xr, [r"^FAIL equal to kit cell sky130_fd_sc_hd__\w+ in orientation MY"])],
           D.order)

    # XOR_NEAR from both sides: a kit cell with a rectangle cut out of the inside of its largest box shape (one
    # grid step of it left all round, so the bbox and thus the alignment stay), which makes the difference
    # exactly cut area / kit area; the cut grows in manufacturing-grid steps across the box: the last step
    # under XOR_NEAR must FAIL as near, the next step (second copy, <case>/<cell>/over/cells/) must PASS
    t0 = time.time()
    K = kitxor.kit(os.path.abspath(KIT_GDS))
    g = int(round(T.mfg_grid / kl.dbu))

    def near_plan():
        for kn in ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__buf_1"):
            rs = kitxor.regions(kl, kl.cell(kn))
            sb = sum(r.area() for r in rs)
            boxes = sorted(((i, p.bbox()) for i, r in enumerate(rs) for p in r.each() if p.is_box()),
                           key=lambda b: (-b[1].area(), b[0], b[1].left, b[1].bottom))
            for i, b in boxes:
                h = b.height() - 2 * g
                if h <= 0:
                    continue
                n = math.ceil(XOR_NEAR * sb / (g * h)) - 1   # cut widths n*g and (n+1)*g straddle XOR_NEAR
                if n < 1 or (n + 1) * g > b.width() - 2 * g:
                    continue
                cuts, ds = [], []
                for k in (n, n + 1):
                    c = db.Box(b.left + g, b.bottom + g, b.left + g + k * g, b.top - g)
                    m = K.compare([r - db.Region(c) if j == i else r for j, r in enumerate(rs)])
                    cuts.append(c); ds.append(m["nearest"][0])
                    if m["equal"] or m["nearest"] != (c.area() / sb, kn, "R0"):   # the check's own measure
                        break
                else:
                    if ds[0] < XOR_NEAR <= ds[1]:
                        return kn, i, b, cuts, ds, sb
        raise RuntimeError("no kit cell with a box shape wide enough for a cut of XOR_NEAR")
    kn, li, box, cuts, ds, sb = near_plan()
    um = kl.dbu
    plan_s = time.time() - t0

    def kitnear(d, s):
        root = os.path.dirname(os.path.dirname(d))   # d = <root>/cells/<s>
        kit_as(d, s, kn, cut=(li, cuts[0]))
        kit_as(os.path.join(root, "over", "cells", s), s, kn, cut=(li, cuts[1]))
        (l, t), w = kitxor.LAYERS[li], lambda c: c.width() * um
        return (f"kit {kn} with {l}/{t} cut inside its {box.width() * um:.3f}x{box.height() * um:.3f} um box at "
                f"({box.left * um:.3f},{box.bottom * um:.3f}): {w(cuts[0]):.3f}x{cuts[0].height() * um:.3f} um, "
                f"difference {ds[0]:.4f} (kit area {sb * um * um:.3f} um2), saved under the Glimmet name; "
                f"over-limit copy cut {w(cuts[1]):.3f} um wide (one {T.mfg_grid} um grid step more): "
                f"difference {ds[1]:.4f}; XOR_NEAR {XOR_NEAR}; computed and verified with kitxor in {plan_s:.3f} s")

    def xr_near(s, cd, ld, rr):   # the damaged side also runs the over-limit copy, its verdict on the first line
        ok = xor_check([s], cd, rr)
        oc, orr = (os.path.join(os.path.dirname(cd), "over", x) for x in ("cells", "results"))
        if os.path.isdir(os.path.join(oc, s)):
            xor_check([s], oc, orr)
            f = os.path.join(rr, f"xor__{s}.txt")
            first, rest = open(f).read().split("\n", 1)
            over = open(os.path.join(orr, f"xor__{s}.txt")).read().split("\n")[0]
            with open(f, "w") as fo:
                fo.write(f"{first} | over-limit copy: {over}\n{rest}")
        return ok
    e = re.escape
    D.case("kit-near", kitnear, [("xor", xr_near, [
        "^" + e(f"FAIL near kit cell {kn} in orientation R0: difference {ds[0]:.4f} < {XOR_NEAR:.2f}"),
        e(f"| over-limit copy: PASS no kit cell equal or within {XOR_NEAR:.2f}; nearest kit cell {kn} in "
          f"orientation R0: difference {ds[1]:.4f} ")])], D.order)


DAMAGE_AREAS = {"pex": damage_pex, "drc": damage_drc, "lvs": damage_lvs, "lef": damage_lef, "array": damage_array, "xor": damage_xor,
                "schematic": damage_schematic, "unread": damage_unread, "inputs": damage_inputs}


def damage(cells, areas=None):
    D = Damage(cells)
    for a in areas or DAMAGE_AREAS:
        DAMAGE_AREAS[a](D)
    return D.ok


# ----------------------------------------------------------------------------- main
def main():
    global A
    ap = argparse.ArgumentParser()
    ap.add_argument("cmd")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--build", default=os.environ.get("BUILD", "build"))
    ap.add_argument("--celldir", default=None)
    ap.add_argument("--srcdir", default=os.environ.get("SRCDIR", "cells"))
    ap.add_argument("--tap", default=os.environ.get("TAP", "glimmet_sc7t__tapvpwrvgnd_1"))
    ap.add_argument("--fills", type=lambda v: v.split(","),
                    default=[f"glimmet_sc7t__fill_{n}" for n in (1, 2, 4, 8)], help="fill cells for the array's tap rows")
    ap.add_argument("--results", default=None)
    ap.add_argument("--no-xor", action="store_true")
    ap.add_argument("--gds", default=None, help="pex: the library GDS that holds the cells (default: each cell's own)")
    ap.add_argument("--areas", type=lambda v: v.split(","), default=None,
                    help="damage: only these areas (" + ",".join(DAMAGE_AREAS) + ")")
    A = ap.parse_intermixed_args()
    A.celldir = A.celldir or os.environ.get("CELLDIR") or os.path.join(A.build, "cells")
    A.results = A.results or os.path.join(A.build, "results")
    t = time.time()
    if A.cmd == "drc_magic":
        for c in A.cells: drc_magic(c)
    elif A.cmd == "drc_klayout":
        for c in A.cells: drc_klayout(c, os.path.join(logdir(c), f"{c}__tapsw.gds"), logdir(c), cell_gds=paths(c)["gds"])
    elif A.cmd == "lvs":
        for c in A.cells: lvs(c)
    elif A.cmd == "pex":
        for c in A.cells: pex(c, gds=A.gds)
    elif A.cmd == "pexcap":
        for c in A.cells: pexcap(c)
    elif A.cmd == "lef":
        for c in A.cells: lef_check(c)
    elif A.cmd == "cell":      # checks 1a, 2, 3, 4 (+5 unless --no-xor) for each cell, one process
        for c in A.cells:
            drc_magic(c)
            drc_klayout(c, os.path.join(logdir(c), f"{c}__tapsw.gds"), logdir(c), cell_gds=paths(c)["gds"])
            lvs(c)
            lef_check(c)
        if not A.no_xor:
            xor_check(A.cells)
    elif A.cmd == "xor":
        xor_check(A.cells)
    elif A.cmd == "array":
        array(A.cells)
    elif A.cmd == "damage":
        damage(A.cells, A.areas)
    else:
        sys.exit(f"unknown command {A.cmd}")
    print(f"[so.py {A.cmd} {' '.join(A.cells[:3])}{' ...' if len(A.cells) > 3 else ''}] {time.time() - t:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
