# staging: cells on their way into the library

A cell starts here (hand-written schematic, Verilog model, hints) while its circuit is sized and
the synthesiser is brought to lay it out; `make prefunc` simulates the flip-flop schematics found
here (pre-layout, tt and ss, with a damaged-copy self-test). It moves to `cells/` with `git mv`
once it builds, signs off, and its Liberty, block and bench checks pass; from then on the suite
runs it everywhere.

## The six hardened flip-flops (2026-12-16)

They are laid out now: with `GLIMMET_CELLDIR=staging` (or after a `git mv` to `cells/`) each one
builds in 1-4 minutes and passed, in a 21-cell build of this date, Magic drc(full) and the KLayout
deck between taps and in the abutment array of every ordered pair, LVS (unique match), the LEF
access check, the XOR against the kit and the three flip-flop damage cases (D/CLK swapped, an
inner net cut, a storage node's gate contact removed). Sizes, breaks, sensitive-pair separation
and storage-node capacitance: `reports/cells.md`.

What keeps them here:
* Liberty: their characterisation (14 cell-corners) takes 25-40 min per cell-corner on a loaded
  machine and was not finished; the table stimulus needed a longer loading CLK pulse at ss (fixed
  in `char/seq.tcl`).
* Bench: `benches/meta.py --quick` found no capture window for the extracted DICE-C2MOS cell
  (`captured at x=1 ns: False`). The char tables of the extracted cells give CLK->Q 0.69-1.07 ns
  at tt (smallest slew and load; the C2MOS flip-flop 0.50 ns) against 0.20-0.34 ns settled
  clk-to-Q in the pre-layout bench; the bench's 0.5 ns loading pulse and 1.8 ns window were set
  for the schematics. Not explained yet: to be looked at before they move.
* Block: with 48 of each flip-flop the routed block grew to 2.5x its area and detailed routing was
  still iterating after 20 minutes; `flow/gen_block.py` now places 16 of each flip-flop.

Try a cell without touching `cells/`:
`GLIMMET_CELLDIR=staging GLIMMET_CELL=<cell> GLIMMET_DEBUG=1 magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc synth/glimmet.tcl`
(`GLIMMET_DEBUG=1` prints each routing attempt and PathFinder iteration and writes the routed
grid to `<cell>.route`; `=2` also prints the grid of a failed attempt, one character per net.)
