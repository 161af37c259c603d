# Glimmet

Glimmet is a layout synthesiser written in Tcl that drives Magic 8.3 (sky130A
technology, batch mode) to paint, route and label SKY130 standard cells, and
the library it makes: `glimmet_sc7t`, a 7-track (2.38 um) library with its own
site `unit7t` (0.46 x 2.38 um). Its purpose is hardened master-slave
flip-flops for dense blocks; the row cells (inverters, buffers, tie, tap,
fill, decap) come first and carry the template, the synthesiser and the
sign-off suite that the flip-flops will use.

## Two commands

```
make            # build the library: every cell (Magic .mag, GDS, LEF), lef/glimmet_sc7t.lef, Liberty, reports
make test       # rebuild every cell from source and run the whole sign-off suite; ends with "N passed, N failed"
```

One cell alone: `make cell C=glimmet_sc7t__inv_1` (rebuild, sign off, PNG of the layout in
`build/cells/<cell>/`). Parallel builds: `make -j$(nproc)`. Everything built lands in `build/`
(git-ignored); the committed views are `lef/glimmet_sc7t.lef`, `lib/*.lib` and `verilog/`.
The tools are the ones of this kind of machine (magic, netgen, klayout, ngspice, openroad, sta,
iverilog, Python 3 with the `klayout` module); `make deps` installs the Python module if missing.

## Where things are

| path | what |
|---|---|
| `tech/template.tcl` | the template: row, site, rails, tracks, device rows and every rule value (with its SKY130 rule name) |
| `synth/` | the synthesiser: `netlist.tcl` (schematic reader), `place.tcl` (fingers, gate columns, whole-cell diffusion sharing), `route.tcl` (grid, spacing model, net-by-net router), `negotiate.tcl` (PathFinder router for large cells), `paint.tcl` (Magic drawing), `cell.tcl` (devices, rails, taps), `build.tcl` (pins, retries, outputs), `glimmet.tcl` (entry) |
| `cells/<cell>/` | per cell: hand-written schematic `<cell>.spice` (the LVS reference), Verilog model `<cell>.v` (its port list in the order of the `.subckt` line, power pins in their place under `USE_POWER_PINS`: LVS checks the order), optional `<cell>.hints` (`class`, `width`, `storage`, `separate`, `seed`) |
| `signoff/` | per-cell checks (Magic and KLayout DRC, LVS, LEF access, XOR against the kit, damaged copies) and the R+C netlists (`pex.py`: each capacitance once, checked per net against a C-only extraction); see `signoff/README.md` |
| `flow/` | OpenROAD platform for the library and the routed test block |
| `char/` | characterisation (ngspice) and Liberty |
| `reports/` | short Markdown reports written by the build |
| `spec/` | the brief as data (cells, faults, figures, block constraints): an exact copy of `../shared/spec`, `make spec` |
| `tests/` | the suite's driver (`suite.sh`), the UNMET list (`unmet.py`), the tally, and test inputs (`tests/cases/`) |

## The template

* Row 2.38 um = 7 met1 pitches of 0.34 um; cells are multiples of the 0.46 um site.
* VGND (y = 0) and VPWR (y = 2.38): met1 0.48 um and li1 0.17 um, centred on the cell edge, with
  mcons on the vertical tracks; rows abut and flip (N / FS) like sky130_fd_sc_hd. The n-well covers
  y = 1.27 .. 2.38 across the cell so abutting cells merge it. Cells are tapless: the tap cell
  `glimmet_sc7t__tapvpwrvgnd_1` ties n-well to VPWR and substrate to VGND.
* Tracks: met1 horizontal at y = 0.17 + 0.34k; the rails take the first and last, so signal pins use
  y = 0.51, 0.85, 1.19, 1.53, 1.87. Vertical tracks at x = 0.23 + 0.46k (the site centres).
  Signal pins are met1 bars 0.26 um tall over two vertical tracks: each pin has two on-grid
  via1 landings.
* Devices: NMOS bottom-aligned (y = 0.295), PMOS top-aligned (y = 2.085), fingers 0.42 .. 0.595 um,
  L = 0.15; gate contacts in one row in the channel (y = 1.17), fanned out by 0.02 um where
  contacted gates are 0.46 um apart (poly.2). Gates and diffusion contacts alternate on the
  0.23 um half-site grid; a diffusion break costs 3 half-sites.
* Routing grid: half-sites (0.23 um) by half-pitches (0.17 um), li1 and met1 with mcon vias, and in
  large cells met2 (rows y = 0.51 .. 1.87, via1) as a last resort. Nets keep one grid step apart in
  both axes, which is li.3 / m1.2 on this grid; via pads keep one column and two rows.

## The synthesiser, in short

1. Read the schematic (errors name the file and line: unknown device, bad W/L, missing pins).
2. Fold wide devices into fingers; pair NMOS and PMOS fingers with the same gate net into gate
   columns; order and flip all columns of the cell (branch and bound over the whole cell, not
   stage by stage) for the fewest half-sites, sharing diffusion wherever nets allow. An NMOS and a
   PMOS of different gate nets never share a column: the channel has room for one gate contact per
   column position, and two contacts of different nets at one x break poly.2 whichever way they are
   drawn (`make split-probe`, reports/split_columns.md).
3. Draw diffusion, gates, contacts (none on a node that is only a series junction), strap
   same-net neighbouring gates with poly so that they share one gate contact.
4. Place pins on free tracks next to their terminals and route every net on the grid. Small cells:
   net by net (li1/met1), with retries over pin tracks and net orders, then one more site if needed.
   Large cells (the flip-flops): negotiated-congestion routing (PathFinder, `negotiate.tcl`: every
   net ripped up and rerouted each iteration with growing present and history costs, A* on integer
   node ids); if li1/met1 do not close, met2 joins (horizontal preferred, one m2.2 space plus half a via1 pad away from every grid column of a pin bar, so that a block router can drop a via1 on each pin), and if
   that does not close either, a site of routing space is opened in the placement where the last
   attempt left most conflicts. Same-net metal gaps under 0.14 um are closed when painting.
5. Save `.mag`, write GDS and LEF (`lef write`), and a `.info` with size, devices and diffusion breaks.

A cell whose input is wrong or that cannot be routed stops with `ERROR <file>:<line>: ...`
(or the net that could not be routed); the other cells still build (`make -k`). Hints
(`cells/<cell>/<cell>.hints`): `class logic|seq|tie|tap|fill|decap`, `width <sites>`,
`storage <net>...` and `separate <net> <net>` (storage nodes of hardened latches; the placer keeps
each sensitive pair apart and the report gives their separation and extracted capacitance), and
`seed <n>`: the random seed of a large cell's placement search (greedy restarts and annealing; 11
without the hint, unused by small cells, which are placed exactly). Another seed gives another
placement: the way out for a cell whose best-cost placement does not route.

## The library now

Row cells inv_1/2/4, buf_1/2/4, conb_1, tapvpwrvgnd_1, fill_1/2/4/8, decap_4/8 and the seven positive-edge
D flip-flops: C2MOS (`glimmet_sc7t__dfxtp_c2mos_1`) and the hardened `_dicec2mos_1`, `_quatroc2mos_1`,
`_dicehazucha_1`, `_quatrohazucha_1`, `_pdffse_1` and `_satgse_1`, all built by the same synthesiser and
signed off (Magic and KLayout DRC between taps and in an abutment array of every ordered pair in flipped
rows; LVS; LEF access; XOR against the kit; damaged copies), characterised from their extractions, in the
routed block and in the benches. Quatro-Hazucha carries a `seed 19` placement hint (its lowest-cost
placement does not route with the met2 keep-out around the pin bars): see staging/README.md.
`reports/cells.md` gives sizes, diffusion breaks against their lower bound (per row for the flip-flops),
the separation of each
sensitive storage-node pair and the storage nodes' extracted capacitance.

In the library LEF a signal pin is its pin bar (the labelled met1 segment with its two via1 landings)
and the met1 of its net within 0.14 um of it; the rest of the net's met1 and li1 is an obstruction, so
that a block router lands on the bar and not on an inner wire under the cell's met2.

## The suite

`make test` (`tests/suite.sh`) rebuilds every cell and runs, each writing `build/results/<check>__<subject>.txt`:
`spec/` equal to the brief's data, cell build, committed LEF equal to the rebuilt one, bad-input cases
(`tests/cases/synth_errors`), per-cell sign-off and damaged copies (`signoff/`), Liberty regeneration and
checks (`char/`), the routed block (`flow/`), the benches' reduced check (`benches/`), the reports, and the
test of the UNMET program. `make prefunc` (not in the suite) simulates the flip-flop schematics waiting in
`staging/` (D from an ideal source). A stage that fails without writing a result counts as a failure.
Every checker is proven on damaged copies just past its limit (`damage_<fault>_<check>__<subject>`, the
fault ids of `spec/faults.tsv`): the damaged copy must fail and its undamaged twin must pass.

The suite ends with its CPU time, the **UNMET** list (`tests/unmet.py`) and `tests/summarize.sh`'s closing
`N passed, N failed`. UNMET has one line per row of `spec/` that does not hold yet:
`UNMET <file> <id or cell> target <t> now <value>`: each cell of `spec/cells.tsv` not built and signed off,
each fault of `spec/faults.tsv` not made and caught, each figure of `spec/figures.tsv` not measured or not
met, each row of `spec/block.tsv` the block's files do not match. Figures come from rows
`quantity subject corner value unit` that the stages write to `build/figures/*.tsv` (or that committed
reports carry in `reports/figures/*.tsv`), never from the program. An unmet row does not fail the suite.
`spec/` is an exact copy of `../shared/spec/*.tsv`, made by `make spec` and never edited.

`.ci/run` runs the suite on a clean checkout: it installs the Debian packages and Python modules it uses,
checks that the EDA tools and `$PDK_ROOT/sky130A` are there, and passes with an empty HOME
(`env HOME=$(mktemp -d) bash .ci/run`).
