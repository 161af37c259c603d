#!/usr/bin/env python3
"""Damaged copy for the block's DRC checkers: two met1 boxes one grid step closer than m1.2 (0.135 um for
0.14) in the empty die margin of the merged block. usage: inject_drc.py IN.gds OUT.gds"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tech"))
from template import T  # noqa: E402

GAP = T.rule("m1_space") - T.mfg_grid
ly = db.Layout()
ly.read(sys.argv[1])
top = ly.top_cell()
m1 = ly.layer(68, 20)
um = lambda v: int(round(v / ly.dbu))  # noqa: E731
top.shapes(m1).insert(db.Box(um(1.0), um(1.0), um(1.5), um(1.5)))
top.shapes(m1).insert(db.Box(um(1.5 + GAP), um(1.0), um(2.0 + GAP), um(1.5)))
ly.write(sys.argv[2])
print(f"{GAP:.3f}")
