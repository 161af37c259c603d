"""XOR of a cell against every kit cell, aligned and mirrored.

Both sides are compared on LAYERS, merged, in the kit's database unit. The library cell is taken in each
orientation of ORIENTS and normalised: the union bbox of the compared layers moved to the origin, so a copy
shifted by any amount still lines up. The kit cells are normalised once in R0 (the four orientations form a
group, so this covers every relative orientation).

Two results per cell:
  equal    kit cells whose XOR with the cell is empty on every layer in some orientation. Screened by the
           normalised per-layer bboxes and polygon counts, which equal layouts always share; the XOR is run
           on every kit cell that passes the screen.
  nearest  the kit cell and orientation with the smallest difference d = XOR area / union area summed over
           the layers, exact over all kit cells: with the intersection area I, d = 1 - I / (Sa + Sb - I),
           and I <= sum over layers of min(area_a, area_b) bounds d from below without any boolean, so kit
           cells are compared in order of that bound and the search stops when the bound reaches the best d.
"""
import functools
import time
import klayout.db as db

LAYERS = [(65, 20), (66, 20), (67, 20), (68, 20)]
ORIENTS = [("R0", db.Trans.R0), ("MY", db.Trans.M90), ("MX", db.Trans.M0), ("R180", db.Trans.R180)]
KIT_PREFIX = "sky130_fd_sc_hd__"


def regions(ly, c, dbu=None):
    """merged region per compared layer of cell c (hierarchy flattened), scaled to database unit dbu"""
    out = []
    for ld in LAYERS:
        li = ly.find_layer(*ld)
        out.append(db.Region(c.begin_shapes_rec(li)).merged() if li is not None else db.Region())
    if dbu is not None and abs(ly.dbu - dbu) > 1e-12:
        out = [r.transformed(db.ICplxTrans(ly.dbu / dbu)).merged() for r in out]
    return out


def normalised(rs, rot=db.Trans.R0):
    """the regions in orientation rot, their union bbox moved to the origin"""
    rs = [r.transformed(db.Trans(rot, 0, 0)) for r in rs]
    bb = db.Box()
    for r in rs:
        bb += r.bbox()
    if bb.empty():
        return [r.merged() for r in rs]
    t = db.Trans(-bb.left, -bb.bottom)
    return [r.transformed(t).merged() for r in rs]


def key(rs):
    """invariant of a normalised layout: equal layouts have equal keys"""
    return tuple((r.bbox().left, r.bbox().bottom, r.bbox().right, r.bbox().top, r.count()) for r in rs)


class Kit:
    def __init__(self, gds):
        t0 = time.time()
        self.ly = db.Layout()
        self.ly.read(gds)
        self.cells = []          # (name, normalised regions, per-layer areas)
        self.by_key = {}
        for c in self.ly.each_cell():
            if c.name.startswith(KIT_PREFIX):
                rs = normalised(regions(self.ly, c))
                self.cells.append((c.name, rs, [r.area() for r in rs]))
                self.by_key.setdefault(key(rs), []).append(len(self.cells) - 1)
        if not self.cells:
            raise RuntimeError(f"no {KIT_PREFIX}* cell in {gds}")
        self.load_s = time.time() - t0

    def compare(self, rs):
        """rs: the cell's regions (kit dbu). Returns dict: equal [(kit, orient)], nearest (d, kit, orient),
        layer (per-layer (xor area, union area) of the nearest, in dbu^2), compared (kit x orientation pairs
        with a full boolean)"""
        views = [(o, normalised(rs, t)) for o, t in ORIENTS]
        equal, compared = [], 0
        for o, v in views:
            for i in self.by_key.get(key(v), []):
                kn, kr, _ = self.cells[i]
                compared += 1
                if all((a ^ b).is_empty() for a, b in zip(v, kr)):
                    equal.append((kn, o))
        la = [r.area() for r in rs]
        sa = sum(la)

        def bound(ka):   # lowest difference the areas allow
            imax = sum(min(a, b) for a, b in zip(la, ka))
            u = sa + sum(ka) - imax
            return 1.0 - imax / u if u else 0.0
        order = sorted(range(len(self.cells)), key=lambda i: (bound(self.cells[i][2]), self.cells[i][0]))
        best = (2.0, None, None)
        for i in order:
            kn, kr, ka = self.cells[i]
            if bound(ka) >= best[0]:
                break
            sb = sum(ka)
            for o, v in views:
                inter = sum((a & b).area() for a, b in zip(v, kr))
                compared += 1
                u = sa + sb - inter
                d = (sa + sb - 2 * inter) / u if u else 0.0
                if d < best[0]:
                    best = (d, kn, o)
        d, kn, o = best
        v = dict(views)[o]
        kr = self.cells[[c[0] for c in self.cells].index(kn)][1]
        layer = [((a ^ b).area(), (a | b).area()) for a, b in zip(v, kr)]
        x, u = sum(l[0] for l in layer), sum(l[1] for l in layer)
        if (x == 0) != bool(equal) or abs((x / u if u else 0.0) - d) > 1e-9:   # the two routes must agree
            raise RuntimeError(f"XOR area {x} / union {u} disagrees with d={d} or equal={equal}")
        return {"equal": equal, "nearest": best, "layer": layer, "compared": compared}


@functools.lru_cache(maxsize=2)
def kit(gds):
    return Kit(gds)
