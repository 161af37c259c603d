"""Makers of damaged copies for the sign-off checks (the damage harness of so.py calls them).

Every maker writes a copy; called with no edit it writes the undamaged twin by the same code. Copies of
written sources (schematic, LEF) start with a line that says they are a deliberate test copy.

GDS: KLayout writes a cell layer by layer, but Magic reads a label as a port only when the pin
rectangle it sits on follows the text in the stream, as Magic itself writes them, and numbers the ports
in stream order. `write_gds` puts every text back before its pin rectangle, in the original order, so a
rewritten cell extracts like the original.
"""
import re
import struct

import pex

# GDS record types used here
BOUNDARY, PATH, SREF, AREF, TEXT, NODE, BOX = 0x08, 0x09, 0x0A, 0x0B, 0x0C, 0x15, 0x2D
BGNSTR, STRNAME, ENDSTR, LAYER, DATATYPE, XY, ENDEL, SNAME, TEXTTYPE, BOXTYPE = \
    0x05, 0x06, 0x07, 0x0D, 0x0E, 0x10, 0x11, 0x12, 0x16, 0x2E
ELEMENTS = {BOUNDARY, PATH, SREF, AREF, TEXT, NODE, BOX}
BANNER = "deliberate test copy"


# ----------------------------------------------------------------------------- GDS records
def records(data):
    """[(type, raw record bytes)] of a GDS stream; a record that runs past the end raises"""
    out, i = [], 0
    while i < len(data):
        if i + 4 > len(data):
            raise ValueError(f"GDS ends inside a record header at byte {i}")
        n, t = struct.unpack(">HB", data[i:i + 3])
        if n < 4 or i + n > len(data):
            raise ValueError(f"GDS record at byte {i} runs past the end")
        out.append((t, data[i:i + n]))
        i += n
        if t == 0x04:   # ENDLIB
            break
    return out


def _structures(recs):
    """[(head records, [element record lists], tail records)] per structure, plus the records around them"""
    pre, structs, post, cur, el = [], [], [], None, None
    for t, r in recs:
        if cur is None:
            if t == BGNSTR:
                cur = ([(t, r)], [], [])
            elif structs:
                post.append((t, r))
            else:
                pre.append((t, r))
            continue
        if el is not None:
            el.append((t, r))
            if t == ENDEL:
                cur[1].append(el); el = None
        elif t in ELEMENTS:
            el = [(t, r)]
        elif t == ENDSTR:
            cur[2].append((t, r)); structs.append(cur); cur = None
        else:
            cur[0].append((t, r))
    return pre, structs, post


def _field(el, t, fmt):
    for tt, r in el:
        if tt == t:
            body = r[4:]
            return struct.unpack(">%d%s" % (len(body) // struct.calcsize(fmt), fmt), body)
    return None


def _layer(el):
    """(layer, datatype) of a BOUNDARY or BOX element"""
    return _field(el, LAYER, "h")[0], (_field(el, DATATYPE, "h") or _field(el, BOXTYPE, "h"))[0]


def _name(record):
    """the string of a STRNAME or SNAME record"""
    return record[4:].rstrip(b"\0").decode()


def _text_key(el):
    """(layer, texttype, x, y) of a TEXT element: its place, whatever its string says"""
    return _field(el, LAYER, "h")[0], _field(el, TEXTTYPE, "h")[0], *_field(el, XY, "i")[:2]


def _contains(el, x, y):
    import klayout.db as db
    xy = _field(el, XY, "i")
    pts = [db.Point(xy[k], xy[k + 1]) for k in range(0, len(xy), 2)]
    return db.Polygon(pts).inside(db.Point(x, y))


def label_pairs(data):
    """[(text place, (layer, datatype) of the boundary that follows it)] in stream order (Magic numbers the
    ports of a cell it reads in that order)"""
    pairs = []
    for _, els, _ in _structures(records(data))[1]:
        for a, b in zip(els, els[1:]):
            if a[0][0] == TEXT and b[0][0] in (BOUNDARY, BOX):
                pairs.append((_text_key(a), _layer(b)))
    return pairs


def reorder_labels(data, pairs):
    """the stream with each text of `pairs` and the first boundary of its pin layer that holds the text's
    point moved, text first, to the end of its structure, in the order of `pairs`"""
    order = {k: n for n, (k, _) in enumerate(pairs)}
    pin = dict(pairs)
    pre, structs, post = _structures(records(data))
    out = [r for _, r in pre]
    for head, els, tail in structs:
        texts = sorted((e for e in els if e[0][0] == TEXT and _text_key(e) in pin), key=lambda e: order[_text_key(e)])
        rest = [e for e in els if not (e[0][0] == TEXT and _text_key(e) in pin)]
        moved = []
        for tx in texts:
            key = _text_key(tx)
            at = next((k for k, e in enumerate(rest) if e[0][0] in (BOUNDARY, BOX)
                       and _layer(e) == pin[key] and _contains(e, key[2], key[3])), None)
            moved += [tx] + ([rest.pop(at)] if at is not None else [])
        out += [r for _, r in head] + [r for e in rest + moved for _, r in e] + [r for _, r in tail]
    return b"".join(out + [r for _, r in post])


def write_gds(ly, path):
    """write a KLayout layout over the GDS file it was read from, with Magic's label order kept"""
    import klayout.db as db
    with open(path, "rb") as f:
        pairs = label_pairs(f.read())
    opt = db.SaveLayoutOptions()
    opt.gds2_libname = BANNER.replace(" ", "_")   # what a GDS header can say of it
    ly.write(path, opt)
    with open(path, "rb") as f:
        data = reorder_labels(f.read(), pairs)
    with open(path, "wb") as f:
        f.write(data)


def _name_record(t, name):
    b = name.encode()
    if len(b) % 2:
        b += b"\0"
    return struct.pack(">HBB", 4 + len(b), t, 6) + b


def rename_cell(path, old, new=None):
    """rename structure `old` (and references to it) in a GDS file, record by record; new=None rewrites
    the same name (the twin)"""
    with open(path, "rb") as f:
        recs = records(f.read())
    out, n = [], 0
    for t, r in recs:
        if t in (STRNAME, SNAME) and _name(r) == old:
            r = _name_record(t, new or old); n += 1
        out.append(r)
    if not n:
        raise RuntimeError(f"no structure {old}")
    with open(path, "wb") as f:
        f.write(b"".join(out))
    return f"structure {old} renamed {new}" if new else f"structure {old} rewritten under its own name"


def empty_cell(path, name, empty=True):
    """every element of structure `name` removed, record by record (empty=False: rewritten whole, the twin)"""
    with open(path, "rb") as f:
        pre, structs, post = _structures(records(f.read()))
    out, n = [r for _, r in pre], 0
    for head, els, tail in structs:
        mine = any(t == STRNAME and _name(r) == name for t, r in head)
        n += bool(mine)
        out += [r for _, r in head] + ([] if mine and empty else [r for e in els for _, r in e]) + [r for _, r in tail]
    if not n:
        raise RuntimeError(f"no structure {name}")
    with open(path, "wb") as f:
        f.write(b"".join(out + [r for _, r in post]))
    return f"structure {name} emptied of its elements" if empty else f"structure {name} rewritten whole"


def truncate(path, keep):
    """cut a file to `keep` bytes (keep given as a function of its size); keep = size is the twin"""
    with open(path, "rb") as f:
        data = f.read()
    k = keep(len(data))
    with open(path, "wb") as f:
        f.write(data[:k])
    return f"{path.rsplit('/', 1)[-1]} cut from {len(data)} to {k} bytes"


# ----------------------------------------------------------------------------- R+C netlist copies
def edit_rc(path, cell, edit=None):
    """rewrite an R+C netlist with its element lines edited: edit(netlist, lines) gets the read netlist
    (pex.read_netlist) and its lines, edits the lines in place and returns a description; None rewrites it
    through the same writer"""
    nl = pex.read_netlist(path, cell)
    lines = open(path).read().split("\n")
    desc = edit(nl, lines) if edit else "no edit"
    with open(path, "w") as f:
        f.write("\n".join([f"* {BANNER}: {desc}"] + lines))
    return desc


def _caps(lines):
    """[(line index, a, b, fF)] of the capacitor lines"""
    out = []
    for i, l in enumerate(lines):
        w = l.split()
        if len(w) == 4 and w[0][0] in "Cc":
            out.append((i, w[1], w[2], pex.cap_value(w[3])))
    return out


def double_coupling(sub):
    """every capacitor between two nets, neither of them the substrate `sub`, counted twice"""
    def ed(nl, lines):
        n = 0
        for i, a, b, v in _caps(lines):
            if sub not in (pex.net_of(a), pex.net_of(b)):
                w = lines[i].split()
                lines[i] = f"{w[0]} {a} {b} {v:.6g}f\n{w[0]}d {a} {b} {v:.6g}f"
                n += 1
        if not n:
            raise RuntimeError("no coupling capacitor")
        return f"{n} coupling capacitors counted twice"
    return ed


def one_net(nl):
    """(net, partner): the partner is the net with the most capacitance; the net, of those joined to it with
    at most 0.45 of its total, the one with the most capacitance to it. A change of 2.1 % of the net's total
    on the capacitors between the two moves the partner's total by under 1 %"""
    tot = pex.net_caps(nl)
    if not tot:
        raise RuntimeError("no capacitor")
    big = max(sorted(tot), key=tot.get)
    pair = {}
    for a, b, v in nl["caps"]:
        na, nb = pex.net_of(a), pex.net_of(b)
        if big in (na, nb) and na != nb:
            n = nb if na == big else na
            pair[n] = pair.get(n, 0.0) + v
    cands = sorted(n for n, v in pair.items() if v > 0 and tot[n] <= 0.45 * tot[big])
    if not cands:
        raise RuntimeError(f"no net of under 0.45 of {big}'s capacitance joined to it")
    return max(cands, key=pair.get), big


def scale_net(frac):
    """the capacitance of one net (one_net) changed by `frac` of its total, on its capacitors to its partner
    only, so that every other net keeps its own and the partner's moves by under 1 %"""
    def ed(nl, lines):
        net, big = one_net(nl)
        tot = pex.net_caps(nl)[net]
        caps = [(i, a, b, v) for i, a, b, v in _caps(lines) if {pex.net_of(a), pex.net_of(b)} == {net, big}]
        g = 1 + frac * tot / sum(v for _, _, _, v in caps)
        for i, a, b, v in caps:
            lines[i] = f"{lines[i].split()[0]} {a} {b} {v * g:.9g}f"
        return f"net {net} capacitance {100 * frac:+.1f} % ({tot:.4f} fF, on its capacitors to {big})"
    return ed


def _net_resistor(nl, lines):
    """(line index, words, net, its resistor count) of the first resistor of the net with the most resistors"""
    cnt = pex.net_resistors(nl)
    if not cnt:
        raise RuntimeError("no resistor")
    net = max(sorted(cnt), key=cnt.get)
    for i, l in enumerate(lines):
        w = l.split()
        if len(w) == 4 and w[0][0] in "Rr" and pex.net_of(w[1]) == net:
            return i, w, net, cnt[net]
    raise RuntimeError(f"no resistor line of net {net}")


def drop_resistor(nl, lines):
    i, w, net, n = _net_resistor(nl, lines)
    lines[i] = "* " + lines[i]
    return f"resistor {w[0]} of net {net} ({n} resistors) removed"


def split_resistor(nl, lines):
    i, w, net, n = _net_resistor(nl, lines)
    mid = f"{net}.n{len(lines)}"
    lines[i] = f"{w[0]} {w[1]} {mid} {float(w[3]) / 2:g}\n{w[0]}s {mid} {w[2]} {float(w[3]) / 2:g}"
    return f"resistor {w[0]} of net {net} ({n} resistors) split in two"


def garble_cap(nl, lines):
    i, a, b, v = _caps(lines)[0]
    lines[i] = f"{lines[i].split()[0]} {a} {b} {v:g}q"
    return f"capacitor value of line {i + 1} garbled"


# ----------------------------------------------------------------------------- schematic copies
def _logical(lines):
    """[(first line index, last line index, text)] with SPICE continuation lines joined"""
    out = []
    for i, l in enumerate(lines):
        if l.startswith("+") and out:
            a, _, t = out[-1]
            out[-1] = (a, i, t + " " + l[1:].strip())
        else:
            out.append((i, i, l.rstrip("\n")))
    return out


def edit_subckt(src, dst, cell, edit=None):
    """copy a schematic with its `.subckt cell` ports or devices edited: edit(ports, devices) gets the port
    list and the device lines [(name, nets, model, {param: value})] and returns a description; None
    copies the schematic through the same writer"""
    lines = open(src).read().split("\n")
    log = _logical(lines)
    at, ports, devs, inside = None, None, [], False
    for a, b, t in log:
        w = t.split()
        if w and w[0].lower() == ".subckt" and len(w) > 1 and w[1] == cell:
            at, ports, inside = (a, b), [x for x in w[2:] if "=" not in x], True
            continue
        if inside and w and w[0].lower() == ".ends":
            break
        if inside and w and w[0][0].upper() in "XM":
            prm = dict(x.split("=", 1) for x in w if "=" in x)
            pos = [x for x in w if "=" not in x]
            devs.append({"at": (a, b), "name": pos[0], "nets": pos[1:5], "model": pos[5], "p": prm})
    if at is None:
        raise RuntimeError(f"no .subckt {cell} in {src}")
    new_ports = list(ports)
    desc = edit(new_ports, devs) if edit else "no edit"
    repl = {at: ".subckt " + " ".join([cell] + new_ports)}
    for d in devs:
        repl[d["at"]] = " ".join([d["name"], *d["nets"], d["model"]] + [f"{k}={v}" for k, v in d["p"].items()])
    out = [f"* {BANNER}: {desc}"]
    for a, b, t in log:
        out.append(repl.get((a, b), "\n".join(lines[a:b + 1])))
    with open(dst, "w") as f:
        f.write("\n".join(out))
    return desc


def swap_ports(signals):
    """edit: the first two of `signals` swapped on the .subckt line"""
    def ed(ports, devs):
        i, j = ports.index(signals[0]), ports.index(signals[1])
        ports[i], ports[j] = ports[j], ports[i]
        return f"ports {signals[0]} and {signals[1]} swapped on the .subckt line: {' '.join(ports)}"
    return ed


def parallel_group(devs):
    """the device with the most parallel fingers (same gate, bulk, model, L and drain/source pair; the first
    such in the schematic), as its fingers: netgen sums their W into one device"""
    def key(d):
        n = d["nets"]
        return (frozenset((n[0], n[2])), n[1], n[3], d["model"], d["p"].get("l"))
    groups = {}
    for d in devs:
        groups.setdefault(key(d), []).append(d)
    return max(groups.values(), key=len)


def scale_device(param, factor):
    """edit: `param` (w or l) of one device (parallel_group: all its fingers) times `factor`"""
    def ed(ports, devs):
        if not devs:
            raise RuntimeError("no device")
        grp = parallel_group(devs)
        old = [float(d["p"][param]) for d in grp]
        for d in grp:
            d["p"][param] = f"{float(d['p'][param]) * factor:.6g}"
        total = ("summed " if param == "w" and len(grp) > 1 else "")
        return (f"{param} of {' '.join(d['name'] for d in grp)} ({total}{sum(old) if param == 'w' else old[0]:.4g} um) "
                f"times {factor}: {' '.join(d['p'][param] for d in grp)}")
    return ed


def edit_verilog_ports(path, cell, swap=None):
    """the Verilog model with two ports of its module port list swapped (swap=None: rewritten with no edit);
    the copy starts with a comment that says it is a test copy"""
    text = open(path).read()
    m = re.search(r"(module\s+%s\s*\()(.*?)(\)\s*;)" % re.escape(cell), text, re.S)
    if not m:
        raise RuntimeError(f"no module {cell} in {path}")
    head = m.group(2)
    desc = "no edit"
    if swap:
        a, b = swap
        head = re.sub(r"\b(%s|%s)\b" % (re.escape(a), re.escape(b)), lambda x: b if x.group(1) == a else a, head)
        desc = f"ports {a} and {b} swapped in the module port list"
    with open(path, "w") as f:
        f.write(f"// {BANNER}: {desc}\n" + text[:m.start(2)] + head + text[m.end(2):])
    return desc


# ----------------------------------------------------------------------------- LEF copies
def edit_lef(path, edit=None):
    """rewrite a LEF file line by line: edit(lines) returns the new lines and a description; None rewrites
    it through the same writer. The copy starts with a comment that says it is a test copy."""
    lines = open(path).read().split("\n")
    if lines and lines[0].startswith(f"# {BANNER}"):
        lines = lines[1:]
    new, desc = edit(lines) if edit else (lines, "no edit")
    with open(path, "w") as f:
        f.write("\n".join([f"# {BANNER}: {desc}"] + new))
    return desc


def _pin_span(lines, pin):
    a = next((i for i, l in enumerate(lines) if l.split()[:2] == ["PIN", pin]), None)
    if a is None:
        raise RuntimeError(f"no PIN {pin}")
    b = next(i for i in range(a, len(lines)) if lines[i].split()[:2] == ["END", pin])
    return a, b


def delete_pin(pin):
    def ed(lines):
        a, b = _pin_span(lines, pin)
        return lines[:a] + lines[b + 1:], f"PIN {pin} deleted"
    return ed


def add_pin(like, name):
    """an extra pin: a copy of pin `like` under a name the cell does not have"""
    def ed(lines):
        a, b = _pin_span(lines, like)
        block = [re.sub(r"\b%s\b" % re.escape(like), name, l) if l.split()[:1] in (["PIN"], ["END"]) else l
                 for l in lines[a:b + 1]]
        return lines[:b + 1] + block + lines[b + 1:], f"extra PIN {name} (a copy of {like}) added"
    return ed


def set_pin(pin, key, value):
    """the pin's DIRECTION or USE statement set to `value`"""
    def ed(lines):
        a, b = _pin_span(lines, pin)
        lines = list(lines)
        for i in range(a, b):
            w = lines[i].split()
            if w[:1] == [key]:
                lines[i] = lines[i].replace(w[1], value, 1)
                return lines, f"PIN {pin} {key} {w[1]} -> {value}"
        raise RuntimeError(f"PIN {pin} has no {key}")
    return ed


def delete_port(pin):
    """the PORT ... END of a pin deleted (the pin is left with no geometry)"""
    def ed(lines):
        a, b = _pin_span(lines, pin)
        p = next(i for i in range(a, b) if lines[i].split() == ["PORT"])
        e = next(i for i in range(p, b) if lines[i].split() == ["END"])
        return lines[:p] + lines[e + 1:], f"PORT of PIN {pin} deleted"
    return ed


def _first_number(keyword, dx):
    """the first number after `keyword` (SIZE: the width, ORIGIN: x) moved by dx um"""
    def ed(lines):
        for i, l in enumerate(lines):
            m = re.match(r"(\s*%s\s+)(-?[\d.]+)(\s.*;.*)" % keyword, l)
            if m:
                v = float(m.group(2))
                lines = list(lines)
                lines[i] = f"{m.group(1)}{v + dx:.3f}{m.group(3)}"
                return lines, f"{keyword} {v:.3f} -> {v + dx:.3f}"
        raise RuntimeError(f"no {keyword}")
    return ed


def resize(dx):
    """SIZE of the macro made dx um wider"""
    return _first_number("SIZE", dx)


def move_origin(dx):
    """ORIGIN of the macro moved dx um in x"""
    return _first_number("ORIGIN", dx)


def edit_rect(pin, choose):
    """one RECT of a pin changed: choose(rects) -> (index among the pin's rects, new rect, why); rects are
    (line, layer, (x1, y1, x2, y2))"""
    def ed(lines):
        a, b = _pin_span(lines, pin)
        layer, rects = None, []
        for i in range(a, b):
            w = lines[i].split()
            if w[:1] == ["LAYER"]:
                layer = w[1]
            elif w[:1] == ["RECT"]:
                rects.append((i, layer, tuple(float(v) for v in w[1:5])))
        k, r, why = choose(rects)
        i = rects[k][0]
        lines = list(lines)
        ind = lines[i][:len(lines[i]) - len(lines[i].lstrip())]
        lines[i] = ind + "RECT %.3f %.3f %.3f %.3f ;" % r
        return lines, f"PIN {pin} {rects[k][1]} RECT {' '.join('%.3f' % v for v in rects[k][2])} {why}"
    return ed
