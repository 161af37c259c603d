# staging: cells whose schematics exist but whose layouts do not yet

A cell starts here (hand-written schematic, Verilog model, hints) while its circuit is sized
and the synthesiser is brought to lay it out; `make prefunc` simulates the flip-flop schematics
found here (pre-layout, tt and ss, with a damaged-copy self-test). It moves to `cells/` with
`git mv` once it builds and signs off, and from then on it is in the library, the sign-off
suite, the block and the Liberty.

Empty now: the seven flip-flops of issue 4 all moved to `cells/` (2026-12-16).

Try a cell without touching `cells/`:
`GLIMMET_CELLDIR=staging GLIMMET_CELL=<cell> GLIMMET_DEBUG=1 magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc synth/glimmet.tcl`
(`GLIMMET_DEBUG=1` prints each routing attempt and PathFinder iteration and writes the routed
grid to `<cell>.route`; `=2` also prints the grid of a failed attempt, one character per net.)
