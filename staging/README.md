# staging: cells on their way into the library

A cell starts here (hand-written schematic, Verilog model, hints) while its circuit is sized and
the synthesiser is brought to lay it out; `make prefunc` simulates the flip-flop schematics found
here (pre-layout, tt and ss, with a damaged-copy self-test). It moves to `cells/` with `git mv`
once it builds, signs off, and its Liberty, block and bench checks pass; from then on the suite
runs it everywhere.

## Now

`glimmet_sc7t__dfxtp_satgse_1` (SATG-SE) went back here on 2026-12-16: its master wrote D through an
NMOS pass device whose source was the D pin itself, so the unclocked cross-coupled pair held the pin at
0.26 V and a library inv_1 driving D could not write a new 1 (found by the metastability bench on the
extraction; the schematic behaves the same). The schematic now feeds both pass devices from data
inverters and D drives gates only (45 transistors, 46 sites): Q follows an inv_1-driven D on 24 of 24
edges at tt and ss, on the schematic and on its extraction (CLK->Q 0.72 / 0.79 ns tt, 1.16 / 1.30 ns
ss), and the cell passes the per-cell sign-off (Magic and KLayout DRC 0, LVS unique, LEF access 2-3
points). It still needs its Liberty, the bench and the block before it moves back. `make prefunc`
drives D from an ideal source and cannot see this kind of defect.

`_dicehazucha_1`, `_quatroc2mos_1` and `_quatrohazucha_1` went back too: each has one signal pin
(D, Q and CLK in that order) that OpenROAD's pin access can reach only in met1, with no via access
point (the via1 landings of its pin bar sit too close to the cell's own met2). A routed block with 16
of each flip-flop still had 67 detailed-routing violations after 6 iterations (stopped there); with
C2MOS, DICE-C2MOS and PDFF-SE alone (24 each) it routed to 0 in 4. Their
layout, sign-off, extraction and Liberty otherwise passed (bench: no SEU flip at 3x the C2MOS Qcrit,
tau fitted). To come back they need the synthesiser to keep met2 one m2.2 space away from the
landings of every pin bar, and `make block-signoff` to pass with them.

C2MOS, DICE-C2MOS and PDFF-SE are in `cells/`.

Try a cell without touching `cells/`:
`GLIMMET_CELLDIR=staging GLIMMET_CELL=<cell> GLIMMET_DEBUG=1 magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc synth/glimmet.tcl`
(`GLIMMET_DEBUG=1` prints each routing attempt and PathFinder iteration and writes the routed
grid to `<cell>.route`; `=2` also prints the grid of a failed attempt, one character per net.)
