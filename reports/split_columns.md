# Split gate columns drawn three ways

Run: commit 76a6cb8, `make split-probe` (signoff/split_probe.py; the drawing: tests/cases/split_column/probe.tcl).

An NMOS and a PMOS of different gate nets at one x (a split column) between two paired columns at the nearest positions, on the glimmet_sc7t template. Each probe cell goes through the library's sign-off DRC: Magic drc(full) in a tap sandwich and the kit KLayout deck on the same sandwich (error boxes, or items, per rule). Fingers NMOS / PMOS: the narrowest (most room in the channel) and the template's widest.

| drawn | how the gates are contacted | fingers um | Magic drc(full) | KLayout deck |
|---|---|---|---|---|
| stagger | own two contacts side by side, 0.48 apart, one more half-site to the right neighbour | 0.42 / 0.42 | li.3 12, licon.2 3, poly.1a 1, poly.2 31 | li.3 1, licon.2 1, poly.1a 2, poly.2 21 |
| stagger | own two contacts side by side, 0.48 apart, one more half-site to the right neighbour | 0.535 / 0.595 | li.3 12, licon.2 3, poly.2 23 | li.3 1, licon.2 1, poly.2 23 |
| stack | own two contacts at one x, one above the other | 0.42 / 0.42 | li.3 4, li.c2 2, poly.2 20 | li.3 1, poly.2 5 |
| stack | own two contacts at one x, one above the other | 0.535 / 0.595 | poly.2 11 | poly.2 2 |
| strap | no contact of its own: each gate strapped in poly to a neighbour's contact | 0.42 / 0.42 | clean | clean |
| strap | no contact of its own: each gate strapped in poly to a neighbour's contact | 0.535 / 0.595 | clean | clean |

Why (tech/template.tcl): a gate contact's licon keeps licon.14 (0.19) above the ndiff and licon.9 (0.11 from the row's psdm band, 0.235 from the pdiff) below the pdiff, which leaves one window for every contact in the channel; two contacts of different nets then need 0.48 side by side (two 0.27 pads and poly.2), and each pad 0.21 from the neighbours' gates, which the 0.46 column pitch does not leave even with one more half-site. Strapping each gate along its own band to a neighbour's contact needs no room of its own; the placer does not make such columns (reports/characterisation.md, 'Split gate columns tried').
