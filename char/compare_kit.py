#!/usr/bin/env python3
"""Compare Liberty cells at one (slew, load) point: delay, transition, input cap, leakage.
Logic cells: the first arc and pin A; flip-flops: the CLK->Q arc and pin CLK.
usage: compare_kit.py SLEW_NS LOAD_PF LIB:CELL [LIB:CELL ...]
Tables are interpolated bilinearly (the point need not be a table point).  Prints a Markdown table."""
import re, sys

def cell_block(text, cell):
    i = text.find('cell ("%s")' % cell)
    if i < 0:
        sys.exit("cell %s not found" % cell)
    j = text.find('{', i); d = 0
    for k in range(j, len(text)):
        if text[k] == '{': d += 1
        elif text[k] == '}':
            d -= 1
            if d == 0: return text[i:k + 1]

def group(text, name):
    i = text.find(name + ' (')
    j = text.find('{', i); d = 0
    for k in range(j, len(text)):
        if text[k] == '{': d += 1
        elif text[k] == '}':
            d -= 1
            if d == 0: return text[i:k + 1]

def nums(s): return [float(x) for x in re.split(r'[,\s]+', s.strip()) if x]

def table(block, name):
    g = group(block, name)
    i1 = nums(re.search(r'index_1\("([^"]+)"\)', g).group(1))
    i2 = nums(re.search(r'index_2\("([^"]+)"\)', g).group(1))
    rows = [nums(r) for r in re.findall(r'"([^"]+)"', re.search(r'values\((.*?)\);', g, re.S).group(1))]
    return i1, i2, rows

def interp(t, x, y):
    i1, i2, v = t
    def seg(ax, q):
        for a in range(len(ax) - 1):
            if q <= ax[a + 1] or a == len(ax) - 2: return a, (q - ax[a]) / (ax[a + 1] - ax[a])
    a, fa = seg(i1, x); b, fb = seg(i2, y)
    return (v[a][b] * (1 - fa) * (1 - fb) + v[a + 1][b] * fa * (1 - fb)
            + v[a][b + 1] * (1 - fa) * fb + v[a + 1][b + 1] * fa * fb)

slew, load = float(sys.argv[1]), float(sys.argv[2])
print("| cell (lib) | cell_rise ns | cell_fall ns | rise_tr ns | fall_tr ns | A / CLK cap fF | leakage nW |")
print("|---|---|---|---|---|---|---|")
for spec in sys.argv[3:]:
    lib, cell = spec.rsplit(':', 1)
    b = cell_block(open(lib).read(), cell)
    t = b[b.rfind('timing ()', 0, b.find('cell_rise (')):]   # the first timing group with a delay table
    vals = [interp(table(t, n), slew, load) for n in ('cell_rise', 'cell_fall', 'rise_transition', 'fall_transition')]
    m = re.search(r'pin \("(?:A|CLK)"\)\s*\{[^}]*?\bcapacitance : ([-0-9.e]+)', b)
    if not m:
        sys.exit("%s: no pin A or CLK with a capacitance" % cell)
    cap = float(m.group(1)) * 1000
    leak = float(re.search(r'cell_leakage_power : ([-0-9.e]+)', b).group(1))
    print("| %s (%s) | %s | %.2f | %.4f |" % (cell, lib.split('/')[-1], " | ".join("%.4f" % v for v in vals), cap, leak))
