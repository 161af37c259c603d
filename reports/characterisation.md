# Characterisation: char/

Tools: tclsh 8.6 drives ngspice-45 in batch mode (`-b`), using the kit models `libs.tech/combined/sky130.lib.spice`, section `tt` (1.80 V, 25 C)
or `ss` (1.60 V, 100 C). Every table point of a cell is a separate copy of the DUT in ONE deck, and each copy has its own supply source
(for energy and leakage). Only the vectors that `.meas` reads are saved (`.save`); saving every node was the main cost. `OMP_NUM_THREADS=1` is set.

## Parasitics: each capacitance counted once

Every number of the Liberty files, of reports/metastability.md and reports/seu.md stands on the R+C netlist
`build/cells/<cell>/<cell>_pex.spice`. Up to commit bfc0e4f that netlist was Magic's own (`extresist tolerance 10;
extresist all; ext2spice extresist on`), and with Magic 8.3.629 it gets the capacitance of a net wrong in two ways
(open Magic issue 550): `extresist` moves each coupling capacitor to the substrate on both of its nets and leaves the
net's own substrate capacitance off its network nodes; `ext2spice` then keeps the original net node, with its
substrate capacitance and its coupling capacitors, wherever a network node keeps the net's name. So a labelled net
(every net of our cells) carries its coupling twice, and an unlabelled one (the kit's internal nets, `a_N_M#`) loses
its substrate capacitance and has its coupling turned into ground capacitance.

**Recipe now** (`signoff/pex.py`, `so.py pex`): one Magic run writes the C-only netlist (`ext2spice lvs; ext2spice
cthresh 0`) and Magic's R+C netlist of the same extraction; the library's netlist keeps Magic's devices and resistor
networks and takes every capacitor of the C-only netlist once: a capacitor to VNB spread over the net's network
nodes in proportion to the capacitance `extresist` gave each (its `rnode` records, to 3 digits), a coupling
capacitor kept as a coupling capacitor between the two nets' anchor nodes (the node of the net's own name, else the
one with the most). The kit's dfxtp_1 and dfrtp_1 go through the same code (`build/kit/`). An extraction from a
copy without internal labels would not do: it gives our nets the kit's behaviour, which the kit's own rows below
show to be wrong both ways.

Which recipe counts each capacitance once (commit eae9931, netlists of `make -j8 pex`; per net R+C total over the
C-only total, `python3 signoff/pex.py RC.spice C.spice MAGIC.spice CELL`; signal nets = all but VPWR VGND VPB VNB,
internal nets over 0.1 fF):

| cell | signal nets C-only fF | Magic's R+C fF | ports, Magic's R+C / C-only | labelled internal nets | unlabelled internal nets | library's R+C fF (largest net difference) |
|---|---|---|---|---|---|---|
| dfxtp_c2mos_1 | 14.96 | 27.81 (1.86x) | 1.75-1.87 | 1.82-1.92 | - | 14.96 (0.00 %) |
| dfxtp_dicec2mos_1 | 35.68 | 66.99 (1.88x) | 1.83-1.92 | 1.82-1.93 | - | 35.68 (0.00 %) |
| dfxtp_dicehazucha_1 | 36.45 | 68.85 (1.89x) | 1.85-1.96 | 1.83-1.99 | - | 36.45 (0.00 %) |
| dfxtp_pdffse_1 | 34.47 | 65.09 (1.89x) | 1.60-1.98 | 1.82-1.99 | - | 34.47 (0.00 %) |
| dfxtp_quatroc2mos_1 | 32.00 | 59.94 (1.87x) | 1.80-1.99 | 1.84-1.99 | - | 32.00 (0.00 %) |
| dfxtp_quatrohazucha_1 | 44.17 | 83.39 (1.89x) | 1.85-1.99 | 1.78-1.99 | - | 44.17 (0.00 %) |
| dfxtp_satgse_1 | 36.45 | 68.59 (1.88x) | 1.83-1.99 | 1.85-1.99 | - | 36.45 (0.00 %) |
| inv_1 | 0.80 | 1.30 (1.62x) | 1.54-1.69 | - | - | 0.80 (0.01 %) |
| kit dfxtp_1 | 11.70 | 11.11 (0.95x) | 1.22-1.54 | - | 0.85-0.97 | 11.70 (0.01 %) |
| kit dfrtp_1 | 15.59 | 15.52 (1.00x) | 1.20-1.55 | - | 0.85-1.00 | 15.59 (0.01 %) |

Summed as above (each net's total, a capacitor between two signal nets counted on both), Magic's netlists carried
1.86-1.89x the C-only capacitance of our flip-flops' signal nets. The check `pexcap__<cell>` (signoff/README.md) holds every net of every cell
and of the two kit cells within 2 % of the C-only extraction with Magic's resistor count, and fails Magic's own
netlist on every cell where a network keeps a labelled net's name (`damage_c-double_pexcap-magic__<cell>`).

**Before / after** at the Liberty point (tt, CLK slew 0.1225 ns, load 7.67 fF; ps, rise / fall of Q). *Bench*:
`make bench-clkq` at commit eae9931 (benches/clkq.py: ideal CLK ramp and D, Q into 7.67 fF, one ngspice run per
netlist, no code shared with char/), on the hand-written schematic, the C-only extraction, Magic's R+C netlist
(before: byte-identical to the `_pex.spice` of bfc0e4f for all 21 cells, `cmp`) and the library's R+C netlist
(after). *Liberty*: table point (3,3) of `lib/glimmet_sc7t__tt_025C_1v80.lib` at bfc0e4f (before) and at eae9931
(after, `make -j8 lib`), read by `char/compare_kit.py 0.1224745 0.0076681`. The kit's cells have no Liberty of ours
(the characteriser does not take RESET_B yet).

| flip-flop | schematic | C only | before: Magic's R+C (bench) | after: library's R+C (bench) | Liberty before | Liberty after | worst edge after / before |
|---|---|---|---|---|---|---|---|
| dfxtp_c2mos_1 | 271 / 328 | 433 / 483 | 590 / 620 | 473 / 529 | 590 / 618 | 474 / 527 | 0.85 |
| dfxtp_dicec2mos_1 | 314 / 379 | 538 / 744 | 745 / 1099 | 572 / 812 | 744 / 1097 | 573 / 811 | 0.74 |
| dfxtp_dicehazucha_1 | 300 / 287 | 581 / 500 | 874 / 689 | 647 / 535 | 872 / 685 | 646 / 531 | 0.74 |
| dfxtp_pdffse_1 | 471 / 463 | 840 / 832 | 1194 / 1178 | 931 / 909 | 1183 / 1171 | 926 / 906 | 0.78 |
| dfxtp_quatroc2mos_1 | 371 / 404 | 590 / 680 | 820 / 922 | 653 / 739 | 820 / 920 | 654 / 738 | 0.80 |
| dfxtp_quatrohazucha_1 | 381 / 379 | 687 / 693 | 949 / 951 | 730 / 740 | 947 / 949 | 728 / 738 | 0.78 |
| dfxtp_satgse_1 | 336 / 341 | 544 / 601 | 787 / 831 | 617 / 639 | 787 / 829 | 618 / 638 | 0.77 |
| kit dfxtp_1 | 261 / 218 | 370 / 362 | 380 / 352 | 392 / 389 | - | - | 1.03 |
| kit dfrtp_1 | 261 / 261 | 406 / 436 | 410 / 429 | 430 / 469 | - | - | 1.09 |

The kit's cells get slower (their internal nets regain the substrate capacitance that Magic dropped), ours faster.
**The double count was 34-48 % of the gap to the kit's dfxtp_1** (worst edge, bench, both through the same recipe):
C2MOS 239 -> 137 ps, DICE-C2MOS 719 -> 420, DICE-Hazucha 493 -> 255, PDFF-SE 814 -> 540, Quatro-C2MOS 541 -> 348,
Quatro-Hazucha 571 -> 348, SATG-SE 451 -> 247. The bench and the Liberty agree within 1 % on every flip-flop and both
edges (after: at most 0.6 %).

Other figures, before / after:
- inv_1, Liberty (3,3), tt: cell_rise 190.5 / 186.2 ps, cell_fall 101.4 / 99.6 ps, pin A 1.87 / 1.67 fF.
- Flip-flop CLK pin capacitance, Liberty tt: C2MOS 2.21 / 1.86 fF, DICE-C2MOS 3.40 / 2.45, PDFF-SE 5.56 / 3.65 (the kit's
  dfxtp_1: 1.79).
- tau (benches/meta.py full run, tt, worst data edge): C2MOS 119.8 / 85.2 ps, DICE-C2MOS 104.0 / 75.5 ps. Before:
  `python3 benches/meta.py --cell C --corner tt --build build/before` at eae9931 with `build/before/cells/C/C_pex.spice`
  a link to Magic's R+C netlist (`_pex_magic.spice`) and `build/before/models` to `build/models`; after: the
  `make bench` run named in reports/metastability.md (commit ebf8d9d, same simulation sources). The kit's dfxtp_1 through
  the new recipe: 75.9 ps (49.2 in the previous report, on Magic's netlist and an older bench).
- Reference critical charge of C2MOS (reports/seu.md, tt, extracted): 11.52 / 9.91 fC; DICE-C2MOS and PDFF-SE hold at
  3x the new value (29.74 fC) and their negative controls flip.

## Split gate columns tried (not in the library)

A split column puts an NMOS and a PMOS of different gate nets at one x. With a contact of its own for each gate it
cannot be drawn on this row: `make split-probe` (reports/split_columns.md) draws it with the two contacts side by
side and stacked, at the narrowest and the widest fingers, and both DRC tools find poly.2 errors in every one. What
the rules allow is a split column with no contact of its own, each gate strapped in poly (low band for the NMOS
gate, high band for the PMOS gate, tech/template.tcl) to a neighbour that carries its net's contact; clean in both
tools in the probe.

That column was built into the synthesiser at commit f5656d9 (placer: after the usual annealing, a second one that
may also join an NMOS-only and a PMOS-only column, only between two such neighbours and keeping every storage-node
pair at least as far apart; its result kept only where the placement gets narrower) and the library rebuilt:
`make -j7 cells`, `make -k -j4 signoff` (1022 PASS, 0 FAIL: every cell, the abutment array and the damaged copies),
`make -j8 lib`. Before: the same flip-flops built at a5239ad in a second checkout. CLK->Q at the Liberty point
(tt, CLK slew 0.1225 ns, Q load 7.67 fF; ps, rise / fall): *bench* = `benches/clkq.py --corner tt --views pex`
on the library's R+C netlists of each build (no code shared with char/); *Liberty* = table point (3,3) of
`lib/glimmet_sc7t__tt_025C_1v80.lib` of a5239ad and of the f5656d9 run, read by `char/compare_kit.py 0.1224745 0.0076681`.

| flip-flop | placement sites a5239ad / f5656d9 | split columns | cell sites a5239ad / f5656d9 | bench a5239ad | bench f5656d9 | Liberty a5239ad | Liberty f5656d9 | CLK cap fF |
|---|---|---|---|---|---|---|---|---|
| dfxtp_c2mos_1 | 24 / 24 | 0 | 24 / 24 | 473 / 529 | 473 / 529 | 474 / 527 | 474 / 527 | 1.86 / 1.86 |
| dfxtp_dicec2mos_1 | 44 / 43 | 0 | 44 / 43 | 572 / 812 | 653 / 836 | 573 / 811 | 652 / 835 | 2.45 / 2.65 |
| dfxtp_dicehazucha_1 | 44 / 44 | 0 | 45 / 45 | 647 / 535 | 647 / 535 | 646 / 531 | 646 / 531 | 1.99 / 1.99 |
| dfxtp_pdffse_1 | 42 / 42 | 0 | 44 / 44 | 931 / 909 | 931 / 909 | 926 / 906 | 926 / 906 | 3.65 / 3.65 |
| dfxtp_quatroc2mos_1 | 41 / 41 | 0 | 41 / 41 | 653 / 739 | 653 / 739 | 654 / 738 | 654 / 738 | 2.40 / 2.40 |
| dfxtp_quatrohazucha_1 | 55 / 52 | 2 | 56 / 56 | 730 / 740 | 736 / 774 | 728 / 738 | 734 / 772 | 1.99 / 2.12 |
| dfxtp_satgse_1 | 46 / 44 | 1 | 47 / 45 | 617 / 639 | 662 / 688 | 618 / 638 | 663 / 686 | 2.15 / 3.22 |

Four flip-flops kept their layout (byte-identical .mag). The three that changed are narrower by at most 2 sites
(Quatro-Hazucha's narrower placement asked the router for 4 sites of routing space instead of 1) and all three
are slower, by up to 14 % (DICE-C2MOS rise): their wiring capacitance went up (C-only extraction, all nets:
DICE-C2MOS 63.3 -> 66.6 fF, SATG-SE 66.0 -> 69.9, Quatro-Hazucha 79.3 -> 83.0; most on s_n2 and m_a, on clkn and
CLK, on s_ib and clkn). Of the two cells narrower only SATG-SE holds a split column; DICE-C2MOS's site came from the
second annealing alone. The placer's cost weighs width and congestion but hardly wire length, so it trades wire for
width. Not worth a slower flip-flop: the placer makes no split columns (the code stays in the history at f5656d9);
reaching the narrower widths without losing speed is the work of whole-cell placement.

## Tables
- NLDM `del_1_7_7`: 7 input slews (20-80 %), geometric from 0.01 ns to 1.5 ns, x 7 loads, geometric from 0.5 fF to Cmax.
  Cmax = 0.28 pF/um x (nfet width on the output net in the schematic). For inv_1 at w 0.65 that gives 0.182 pF, the same as the kit's inv_1 max_capacitance.
  Input ramps are linear: 0-100 % takes slew/0.6. Liberty `normalized_driver_waveform` says the same thing.
- internal_power (`power_outputs_1`, 7x7) = supply energy over the edge window - 1/2 C V^2. This is the kit's convention: the kit inv_1 fall values are about -1/2 C V^2.
- Pin capacitance: charge from the input source over the rise and fall windows, divided by VDD.
- Leakage: every input state (flip-flops: every (CLK, D, IQ) state, with Q loaded first). The value is the average supply current over the last ns, times VDD.
- Flip-flops (`char/seq.tcl`): CLK->Q 7x7; setup_rising and hold_rising, 3x3 (`vio_3_3_1`, slews 0.01/0.5/1.5), for D rise and D fall;
  min_pulse_width high and low (`constraint_3_0_1`). **One DUT per ngspice process**: every measurement is its own short transient in a
  `.control` script that re-draws the CLK and D sources (`alter @vc[pwl]`) and the load (`alter cl_Q`), so no run pays for another run's edges
  (the old decks put 42-71 copies with staggered edges into one transient, and every copy took every other copy's time steps).
  Four processes run at once: CLK->Q tables (49 runs, 17.6 ns each, max step 20 ps); pin caps and input power (14), leakage (8), pulse widths;
  setup; hold. Setup/hold/width are bisected **inside ngspice** (`while` loops, 5 ps resolution). The first point of each table starts from the
  wide bracket (setup [-1.5, 3], hold [-3, 2], width [0, 4] ns); every later point starts from a prediction (a plane through three neighbours or a
  line through two) +- 0.12 ns (a copied neighbour +- 0.24 ns), and falls back to the wide bracket when the search never leaves an end of the
  narrow one. A result at an end of the wide bracket stops the run ("widen the bracket"). Bisection transients only decide pass/fail and use a
  50 ps max step (measured on a CLK->Q delay: 100 ps moved it by 1.8 %, 20 ps by 0.02 % against a 2 ps reference); they load the old state
  with a fast CLK pulse so that only the edge under test has the table's slew. Setup passes when Q crosses 50 % before
  edge + 1.1 x nominal CLK->Q delay (10 % degradation). Hold passes when Q keeps the old value 2.5 ns after the edge.
  Pulse widths are at least the ramp time, like the kit.
- Flip-flop leakage: the state is set, then the transient runs to 5 us (max step 50 ns) and the supply current is averaged over the last 0.5 us.
  Measured on dfxtp_c2mos_1 (tt, state !CLK&!D&IQ): 5.2 nA at 11 ns, 0.74 nA at 29 ns, 26 pA at 1 us, 25 pA at 5 us. The previous library read it
  at 28-29.5 ns and stated 0.88 nW for the cell; settled it is 0.050 nW.
- Determinism: fixed `%.7f` formatting, no random numbers in characterisation, and a fixed LCG seed for the check stimulus.
  Re-characterising from scratch gave a byte-identical .lib.

## Measured speed (development, SCHEMATIC netlists: no pex exists yet; machine shared, load average 7-13 on 8 cores)
| cell / corner | DUT copies | ngspice runs | wall |
|---|---|---|---|
| inv_1 tt (49 points, 2 caps, 2 leakage states) | 52 | 1 | 3.9 s idle machine, 14-20 s under load |
| nand2b test case tt (98 points) | 104 | 1 | 10 s |
| conb/decap/fill | 1 | 1 | 3-10 s (model loading only) |
| dfxtp_c2mos_1 tt (26 devices) | 581 over 13 runs | 13 | **7.6 min** (454 s of ngspice) under load |

Simulations per second: for combinational cells, one deck covers 49 table points in about 4 s, so about 12 points/s on an idle core.
Model loading is about 3 s per ngspice process.
The flip-flop is the bottleneck: one bisection step, 42 copies over 17 ns, takes 10-27 s. The estimate for CI on 2 cores with 7 flip-flops x 2 corners is
14 x 7.6 min / 2, which is about 53 min. **That is too slow.** Options: fewer bisection steps (8), a 2x2 sweep-then-refine, or skipping the constraint tables
of the hardened variants that share a topology. Measure again on an unloaded machine.

## Checks (make char-check), result files in build/results
- `char_uptodate__<lib>` (committed lib equals the regenerated one), `char_uptodate__verilog`: `signoff/uptodate.sh`, the one comparison of
  every committed view (also the LEF's `lef_committed__library`). `damage_lib-stale_uptodate__<lib>`: a copy of the committed lib with its first
  table value changed in the last printed digit must FAIL at that line, the undamaged copy must PASS
- `char_sta__<lib>` (OpenSTA reads it with no Warning/Error and at least 1 cell), `char_sta_damage__<lib>` (a copy with related_pin "ZZZ" must warn)
- `char_func__<cell>`: ngspice at both corners against iverilog on the Verilog model. Logic: every input combination, then random vectors.
  Flip-flops: 32 random D bits, one clock per vector. Tie cells: unloaded levels, and levels under a 10 uA resistive load (>= 90 % / <= 10 % VDD)
- `char_arc__<cell>`: the first arc with cell_rise is simulated again at table point (3,3). cell_rise, cell_fall and both transitions must be within
  the gate `ARC_GATE` (10 %) of `char/check.tcl`. Damaged Liberty copies, each written as a file, re-read by the same reader and judged by the same
  compare against the same simulation (no further ngspice run), both corners in one result:
  `damage_lib-delay-half_arc__<cell>` (cell_rise table halved must fail cell_rise);
  `damage_lib-plus_<entry>__<cell>`, `damage_lib-minus_<entry>__<cell>` (the entry at (3,3) set to sim x 1.11 / x 0.89 must fail that entry),
  `damage_lib-inside_<entry>__<cell>` (x 1.09 and x 0.91 must pass) for entry cell_rise, cell_fall, rise_transition, fall_transition;
  `damage_lib-edge_delay-swap__<cell>`, `damage_lib-edge_transition-swap__<cell>` (the rise and fall tables exchanged must fail), written only
  where the two simulated values differ by more than the gate; `char_edgecover__<lib>`: each swap carried by at least one cell per corner
- `char_dc__<cell>` (tap/fill/decap/tie): measured leakage <= max(1.5 x stated, stated + 0.05 nW), stated <= 1 nW for tap/fill/decap. The check states the decap
  C(VPWR-VGND), which must be 0.4-2.5 x the gate-oxide estimate (W L x 8.3 fF/um^2)
- `char_func__glimmet_tc__nand2b_1` and `char_damage_swap__glimmet_tc__nand2b_1`: the asymmetric test case in tests/cases/. A_N and B are swapped
  inside the body, and the function check must FAIL (measured: 11/28 vectors differ)

Development run (schematics, dev cells inv_1/buf_2/conb_1/decap_4/fill_1 + test case): everything passed except conb_1, a made-up cross-coupled
tie that really flips under the 10 uA load. So the tie check bites. Values are close to the kit's (inv_1 fall power -0.296 pJ at 0.182 pF, against the kit's -0.294).

## Library run on the laid-out cells: extracted R+C netlists, 14 cells + the flip-flop
Netlists: `build/cells/<cell>/<cell>_pex.spice` from `make -j8 signoff-cells` (Magic extresist R+C). All cells use pex; no schematic fall-back.
Verilog models `cells/<cell>/<cell>.v` (14, written here): power pins under `USE_POWER_PINS` (then the output is X unless VPWR=1/VGND=0),
`supply1/supply0` otherwise; conb_1 drives HI=1 (pullup) and LO=0 (pulldown); tap (VPWR, VGND only, as its LEF and schematic), fill and decap have only power pins.
The char parser reads every model directly: no `function` hints were needed; the existing hints (class tie/tap/fill/decap) are what char.tcl expects.

Fixes in char/ found on these cells:
- **ss half period 20 ns** (tt stays 10 ns). At ss the rising output of inv_4/buf_4 at Cmax (0.47 pF) was still 1.563 V (expected 1.6 V +- 2 %) after 10 ns
  and characterisation stopped ("output not settled"). The half period is now a corner field in `common.tcl`.
- `make char-check` now exits non-zero whenever a check fails (check.tcl, damage_swap.tcl, libcheck.sh and the verilog check exit 1 on FAIL);
  a run that crashes (ERROR, missing pex, unsettled output) leaves `build/results/char_run_<corner>__<cell>.txt` / `char_run_check__<cell>.txt` = FAIL (`char/run.sh`).
- The checks always run again (`char-check` deletes `build/char/done` first): before, `make test` deleted `build/results` but the done stamps
  stayed, so the char results silently disappeared from the tally. Fragments are still cached (they depend on pex, .v, .hints, scripts).
- `seq.tcl` was missing from the fragment dependencies.

### Table sizes and ranges (tt 1.80 V 25 C / ss 1.60 V 100 C)
Every logic cell: one timing arc, 7x7 NLDM (`del_1_7_7`) for cell_rise/fall and rise/fall_transition, 7x7 internal power, 2 leakage states.
Slew axis 0.01..1.5 ns (20-80 %), load axis 0.5 fF..Cmax, Cmax = 0.28 pF/um x output nfet width (inv_1/buf_1 0.1176 pF, _2 0.2352, _4 0.4704).

| cell | A cap fF tt/ss | cell_rise ns tt | cell_fall ns tt | rise_tr ns tt (ss) | fall_tr ns tt (ss) | leakage nW tt/ss |
|---|---|---|---|---|---|---|
| inv_1 | 1.87 / 1.85 | 0.040..2.35 | 0.019..1.23 | 0.040..2.38 (3.37) | 0.015..0.98 (1.45) | 0.0046 / 0.0051 |
| inv_2 | 3.53 / 3.45 | 0.032..2.36 | -0.001..1.23 | 0.029..2.43 (3.41) | 0.011..0.99 (1.46) | 0.0091 / 0.0076 |
| inv_4 | 6.63 / 6.46 | 0.028..2.41 | -0.018..1.25 | 0.023..2.51 (3.49) | 0.009..1.01 (1.49) | 0.018 / 0.015 |
| buf_1 | 2.15 / 2.13 | 0.076..1.81 | 0.094..1.18 | 0.043..2.37 (3.35) | 0.031..0.88 (1.44) | 0.0091 / 0.010 |
| buf_2 | 2.16 / 2.15 | 0.076..1.87 | 0.109..1.26 | 0.031..2.40 (3.38) | 0.030..0.89 (1.45) | 0.014 / 0.013 |
| buf_4 | 2.12 / 2.09 | 0.096..2.04 | 0.157..1.43 | 0.035..2.51 (3.50) | 0.038..0.92 (1.48) | 0.023 / 0.020 |
| conb_1, tap, fill_1/2/4/8, decap_4/8 | - | - | - | - | - | <= 1e-7 |

Negative cell_fall at the slowest input ramp and smallest load (inv_2/inv_4) is the usual NLDM effect (output crosses 50 % before the input does).
**Finding:** the Cmax rule counts only the nfet width; with pfet/nfet = 0.59/0.42 (hvt) the rising output at Cmax takes 2.4 ns (tt) and
3.5 ns (ss) 20-80 %, more than the 1.5 ns max_transition that the inputs accept. A Cmax based on the weaker (pull-up) side, or wider pfets, would
keep the tables inside the range the tools use.

### Comparison with sky130_fd_sc_hd (tt, slew 0.1225 ns, load 7.67 fF: our table point (3,3); kit tables interpolated bilinearly)
`python3 char/compare_kit.py 0.1224745 0.0076681 LIB:CELL ...`. The third row of each cell is **our characteriser run on the kit's own schematic**
(kit spice subckt copied to build/char_kitcmp at run time, no parasitics): it lands within about 10-15 % of the kit Liberty, so the method is sound and
the gap is the cells themselves.

| cell (lib) | cell_rise ns | cell_fall ns | rise_tr ns | fall_tr ns | A cap fF | leakage nW |
|---|---|---|---|---|---|---|
| glimmet_sc7t__inv_1 (pex) | 0.1905 | 0.1014 | 0.1829 | 0.0778 | 1.87 | 0.0046 |
| sky130_fd_sc_hd__inv_1 (kit tt lib) | 0.1098 | 0.0782 | 0.0800 | 0.0539 | 2.30 | 0.0053 |
| sky130_fd_sc_hd__inv_1 (our char on kit schematic) | 0.1221 | 0.0704 | 0.0932 | 0.0526 | 2.03 | 0.0047 |
| glimmet_sc7t__buf_1 (pex) | 0.2126 | 0.1942 | 0.1837 | 0.0797 | 2.15 | 0.0091 |
| sky130_fd_sc_hd__buf_1 (kit tt lib) | 0.1408 | 0.1447 | 0.1011 | 0.0534 | 2.10 | 0.0012 |
| sky130_fd_sc_hd__buf_1 (our char on kit schematic) | 0.1340 | 0.1283 | 0.1097 | 0.0513 | 1.61 | 0.0093 |

Our inv_1 has nfet 0.42 / pfet 0.59 um against the kit's 0.65 / 1.00, so rise delay and transition are about 1.7-2.3x the kit's at this load, fall 1.3x.
The kit's buf_1 leakage (0.0012 nW) is not reproduced by the same models on its own schematic (0.0093 nW); our leakages are in that second scale.

### Measured speed (extracted netlists; shared 8-core machine, load average 11-16 from other jobs all the time, so wall times are upper bounds)
| item | value |
|---|---|
| inv_1 tt, 52 copies (49 table points + cap + leakage), one ngspice run | 5.6 s alone on an idle core; 14-50 s inside `make -j8` under load |
| buf_4 tt (largest pex of the combinational cells) | 21 s alone; 50-70 s under load |
| ss logic decks (20 ns half period) | about 1.5x the tt deck |
| tap/fill/decap/tie | 2.4-2.8 s alone (model loading only) |
| simulations/s (combinational) | 49 table points in 5.6 s = about 9 points/s per core on the idle core |
| minutes per cell-corner | combinational 0.1-0.4 min idle, up to 1.2 min under load; **flip-flop dfxtp_c2mos_1: 19.5-28 min per corner** (581 copies over 13 runs; 1660 s of ngspice per corner under load, 1165 s on a nearly idle machine) |
| `taskset -c 0,1 make -j2 char-check`, 14 cells, from an empty build/char | **14.5 min wall, 16.9 min CPU** (loaded machine). Characterisation ~9 min CPU, checks the rest |
| `make -j8 char-check`, 14 cells + FF, fragments cached | 2.6 min wall under load, 34 s idle: **39 PASS, 0 FAIL, exit 0** |
| `make -j8 lib`, 15 cells | 28.5 min wall under load, 19.5 min nearly idle: the flip-flop alone; the 14 other cells finish in about 4 min |
| same, second run, machine mostly idle (load about 3.5) | **13.1 min wall, 25.9 min CPU**: 6.5 min of it in the checks (the slow decks below); all checks PASS except char_uptodate (a 14-cell library against the committed 15-cell one, expected) |
| determinism | two independent runs (`-j2` in build/char2core and `-j8` in build/char) gave byte-identical fragments for all 28 cell-corners |

Wall time is dominated by contention: the same inv_1 check deck took 7.6 s alone and 122 s inside the loaded 2-core run.
**Open problem:** in a second `taskset -c 0,1` run on a mostly idle machine (load about 3.5) four single-copy check decks (buf_1 tt, buf_2 tt, inv_1 ss, inv_2 tt)
again took 93-96 s while the others took 4-8 s; the same deck run by hand takes 0.36 s of analysis (5373 time points, none rejected).
Not explained yet (another job pinned to cores 0-1 is one candidate); it alone costs about 3 min of the 2-core char-check.
`make char-check` exit code: a damaged run (one-cell library against the committed 15-cell one) gave 3 FAIL results and exit 2; the old conb_1 FAIL gave exit 2 as well.
The 10-minute target for the 14 cells is met only on an unloaded machine (about 8.5 min for 16.9 CPU-min on 2 cores).
**The flip-flop does not fit**: 2 corners x 20-28 min on 2 cores is a third to a half of the CI hour. It must be cut before the suite runs it on every commit
(ideas: run the bisection inside one ngspice process with a .control loop so each step simulates one copy at a time instead of 42 copies
sharing one time step; 6-7 bisection steps (20-35 ps); or characterise the flip-flop only when its pex changes, with the cached fragment in CI).

### Measured speed, second run (flip-flop one DUT per process; 8-core machine shared with two other jobs, load 20-60)
| item | value |
|---|---|
| dfxtp_c2mos_1, one corner, alone (nice -15, load about 30) | 244 s wall before the leakage fix, 420 s with the 5 us leakage runs at load 30-45; 397 transients actually run (49 tables, 82 for pins, leakage and pulse width, 136 setup, 130 hold; the .stats print 697, the upper bound) |
| dfxtp_c2mos_1 inside `make -j8 lib` (15 cells, both corners) | tt 266-293 s, ss 189-217 s wall per corner (was 1165-1660 s per corner) |
| `make -j8 lib`, 15 cells, both corners, from an empty build/char | **5.1 min wall, 12.5 min CPU** (load about 20 at the start, falling to 2) |
| determinism | two independent regenerations of both libraries: byte-identical |
| setup and hold bisection, c2mos tt | 18 points each, 16 of them from predictions: 1 fell back to the wide bracket in each; 136 (setup, with 6 nominal runs) and 130 (hold) transients |

With 12.5 CPU-min for the whole library, characterisation on 2 cores is about 6.5 min. Each hardened flip-flop (40-51 transistors) is
expected to cost about twice the C2MOS one (a larger netlist per run, the same number of runs).

### Tie cell conb_1
- Old (cross-coupled, 2 transistors, commit b13304b..0cb74c5) on its pex: **FAIL**. Unloaded HI 1.800 V / LO 0.000 V (tt), 1.600 / 0.000 (ss);
  under the 10 uA resistive load **HI 0.000 V, LO 1.800 V (tt); HI 0.000 V, LO 1.600 V (ss)**: the DC solution with the load is the wrong state
  (both devices off). A hand run: started in the right state (.ic) it holds (HI 1.712 V, LO 0.029 V at tt); a 10 us supply ramp with the resistive load
  comes up wrong (HI 0.000, LO 1.800); with only 2 fF loads it comes up right. So the cell is bistable and can power up wrong.
- New (diode-tied, 4 transistors, commit ce118cb) on its pex: **PASS**: unloaded 1.800/0.000 V, under 10 uA HI 1.705 V (94.7 %) LO 0.028 V (tt);
  HI 1.473 V (92.1 %), LO 0.044 V (ss). The ss HI margin to the 90 % limit is 0.033 V.

### Measured speed, third run (seven flip-flops, 8-core machine)

| run | result |
|---|---|
| `make -j8 lib`, 21 cells, each flip-flop's four decks in parallel (7 x 4 = 28 ngspice processes plus the other cells, load 42-50) | tt flip-flop fragments 3160-3470 s of ngspice each (53-58 min wall); a lone 2-transient table deck took 130-152 s wall in that load |
| same decks one at a time per fragment (`CHAR_JOBS=1`, 8 ngspice processes, load 8-13) | ss fragments of the hardened flip-flops 973-994 s each (16-17 min wall), C2MOS 12 min |
| C2MOS fragments, `CHAR_JOBS=1`, with the block flow and a bench running beside them (load about 16) | 2375-2436 s |
| the suite on 2 cores (`taskset -c 0,1 bash .ci/run`, clean clone of a0ec4d7, 15 cells) | **3883 s (64.7 min), 179 passed, 0 failed**; char-check 42 min of it, block 6.5 min, prefunc 6 min, bench-check 7 min |

More ngspice processes than cores made each one 2.5-3.5x slower (cache and memory contention), so
a flip-flop fragment now runs its decks one after another (`CHAR_JOBS`, default 1 in `char/char.mk`)
and make starts the flip-flops' fragments of both corners first. The suite is still over 60 min on
2 cores with one flip-flop; with seven it would need about 14 x 16 min of flip-flop
characterisation (about 2 h on 2 cores): the table deck (49 transients of 17.6 ns at a 20 ps
maximum step, about 40 % of a fragment) and the bisections are what to cut next.

### Fourth run (three flip-flops in the library; 8-core machine)

| item | value |
|---|---|
| solver | `.option klu` in every deck: the same library to the 7th digit (inv_1 tt: one leakage value 0.0032954 -> 0.0032953 nW), about half the transient time on an extracted flip-flop |
| table stimulus | the loading CLK pulse is 2 ns (was 1 ns) and the capture edges move 1 ns later: the extracted PDFF-SE, SATG-SE and Quatro-Hazucha stopped at ss with `d1_q_0_0_q` / `t1_q_0_3_q` / `t1_q_0_5_q failed`, their Q still settling from a 1 ns pulse (CLK->Q 1.2-1.7 ns at ss on the extraction) |
| function check of a flip-flop | 8 ns vectors, CLK high 4 ns (was 4 / 1): PDFF-SE extracted, 32 of 32 vectors at tt and ss |
| flip-flop fragments, `CHAR_JOBS=1`, `make -j8 lib` beside a block route and a bench (load 18-25) | C2MOS 731-761 s, hardened 1330-2680 s per cell-corner |
| the same in the clean-clone suite (`.ci/run`, 17 cells, nothing else running but a niced bench) | C2MOS 425 / 433 s, DICE-C2MOS 727 / 736 s, PDFF-SE 728 / 736 s (tt / ss); both libraries regenerated byte-identical to the committed ones |

(Magic's R+C netlists of that time counted the coupling of labelled nets twice and dropped the substrate capacitance of the kit's
unlabelled nets; see 'Parasitics: each capacitance counted once' for the numbers now.) Why the extracted flip-flops are 2.3-3x slower than their schematics (DICE-C2MOS, CLK->Q rise with 5 fF at tt, one
deck, four netlists): schematic 0.26 ns; with the extracted junction areas only (no wire C) 0.30 ns; with the extracted
capacitances 0.52 ns; with R and C 0.74 ns. The kit's dfxtp_1, extracted the same way: 0.21 -> 0.32 ns. The
resistance is almost all contacts, as Magic's sky130A tech models them (585 ohm per p-diffusion licon, 185 per
n-diffusion licon, 152 per poly contact; one licon on each 0.42-0.595 um finger), and the capacitance is the
wiring of 12-14 gates on clkn/clkb (6.7 / 4.3 fF) driven by 0.42 / 0.535 um clock inverters. Liberty at slew
0.1225 ns, load 7.67 fF, tt: C2MOS 0.618 / 0.633 ns, DICE-C2MOS 0.798 / 1.090 ns, PDFF-SE 1.198 / 1.198 ns
(rise / fall) against the kit's dfxtp_1 0.361 / 0.340 and dfrtp_1 0.377 / 0.409 ns.

### Fifth run: what made the flip-flops slow (8-core machine)

| item | value |
|---|---|
| ngspice threads | ngspice-45 starts a second OpenMP thread for device evaluation and ignores `OMP_NUM_THREADS=1`; on a flip-flop it gains nothing (the C2MOS table deck: 19.0 s wall / 37.1 s CPU with it, 19.7 s / 19.1 s with `.option num_threads=1`, the same 49 x 8 measurements) but it spins a whole core, so `make -jN` ran 2N busy threads on N cores. Every deck now says `num_threads=1` |
| model loading | `.lib sky130.lib.spice tt` parsed every device family of the kit: 8.4 s per ngspice process before the first time point. `char/models.tcl` (`make models`) writes `build/models/sky130_<corner>.spice`: the section's `.param` lines, `.include` of its parameter files and models_global.spice where they lie, and only the subckts of sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt from models_fet.spice. A 4-transient deck: 11.9 s -> 3.4 s, the same measurements to the last printed digit |
| `make -j4 lib`, 17 cells, both corners, from stale fragments | **3.6 min wall, 10.4 CPU-min**; both Liberty files byte-identical to the committed ones |
| flip-flop fragments (ngspice s, tt / ss) | C2MOS 59 / 64, DICE-C2MOS 115 / 126, PDFF-SE 114 / 135 (fourth run, in the suite: 425-736 s each) |
| `make -j4 char-check`, fragments cached | 43 s wall, 1.9 CPU-min, 46 results, 0 FAIL |
| the whole suite on 2 cores (`taskset -c 6,7 bash .ci/run`, clean clone of aeffddb, 17 cells, 3 flip-flops) | **1813 s (30.2 min), 202 passed, 0 failed**: cells 1.8 min, sign-off 2.1, char-check 6.5, block 11.5 (8.2 of it the damage test, since cut to about 1 min), bench-check 8.3 |
| the same, clean clone of 576bf13 (20 cells, 6 flip-flops) | **2564 s (42.7 min), 247 passed, 0 failed**: cells 5.6 min, sign-off 2.9, char-check 12.3, block 4.5, bench-check about 18 |

### Flip-flops beside the kit's Liberty at one table point (slew 0.1225 ns, load 7.67 fF; `char/compare_kit.py`, kit tables interpolated)
CLK->Q arc of Q, CLK pin capacitance, cell leakage. Ours: the Liberty of commit eae9931 (`make -j8 lib`), on the R+C
netlists that count each capacitance once; the kit's: its own Liberty files.


tt_025C_1v80:

| cell (lib) | cell_rise ns | cell_fall ns | rise_tr ns | fall_tr ns | A / CLK cap fF | leakage nW |
|---|---|---|---|---|---|---|
| glimmet_sc7t__dfxtp_c2mos_1 | 0.4740 | 0.5270 | 0.1224 | 0.1291 | 1.86 | 0.0488 |
| glimmet_sc7t__dfxtp_dicec2mos_1 | 0.5727 | 0.8107 | 0.1118 | 0.0914 | 2.45 | 0.0851 |
| glimmet_sc7t__dfxtp_dicehazucha_1 | 0.6464 | 0.5314 | 0.1288 | 0.1099 | 1.99 | 0.1102 |
| glimmet_sc7t__dfxtp_pdffse_1 | 0.9258 | 0.9061 | 0.1555 | 0.1063 | 3.65 | 0.0952 |
| glimmet_sc7t__dfxtp_quatroc2mos_1 | 0.6542 | 0.7382 | 0.1894 | 0.1339 | 2.40 | 0.0806 |
| glimmet_sc7t__dfxtp_satgse_1 | 0.6178 | 0.6377 | 0.1964 | 0.1385 | 2.15 | 0.1017 |
| glimmet_sc7t__dfxtp_quatrohazucha_1 | 0.7281 | 0.7381 | 0.1585 | 0.1478 | 1.99 | 0.1172 |
| sky130_fd_sc_hd__dfxtp_1 (kit) | 0.3609 | 0.3401 | 0.0847 | 0.0478 | 1.79 | 0.0084 |
| sky130_fd_sc_hd__dfrtp_1 (kit) | 0.3768 | 0.4088 | 0.0848 | 0.0629 | 1.79 | 0.0117 |

ss_100C_1v60:

| cell (lib) | cell_rise ns | cell_fall ns | rise_tr ns | fall_tr ns | A / CLK cap fF | leakage nW |
|---|---|---|---|---|---|---|
| glimmet_sc7t__dfxtp_c2mos_1 | 0.7441 | 0.8093 | 0.1783 | 0.1892 | 1.81 | 0.0484 |
| glimmet_sc7t__dfxtp_dicec2mos_1 | 0.9031 | 1.3117 | 0.1572 | 0.1350 | 2.40 | 0.0884 |
| glimmet_sc7t__dfxtp_dicehazucha_1 | 1.0046 | 0.8272 | 0.1865 | 0.1697 | 1.94 | 0.1160 |
| glimmet_sc7t__dfxtp_pdffse_1 | 1.4153 | 1.4038 | 0.2237 | 0.1542 | 3.60 | 0.1126 |
| glimmet_sc7t__dfxtp_quatroc2mos_1 | 1.0281 | 1.1387 | 0.2935 | 0.1963 | 2.35 | 0.0883 |
| glimmet_sc7t__dfxtp_satgse_1 | 0.9722 | 1.0215 | 0.3114 | 0.2036 | 2.10 | 0.1188 |
| glimmet_sc7t__dfxtp_quatrohazucha_1 | 1.1568 | 1.1491 | 0.2491 | 0.2164 | 1.93 | 0.1324 |
| sky130_fd_sc_hd__dfxtp_1 (kit) | 0.7012 | 0.6344 | 0.1379 | 0.0888 | 1.66 | 14.6520 |
| sky130_fd_sc_hd__dfrtp_1 (kit) | 0.7163 | 0.8060 | 0.1410 | 0.1210 | 1.69 | 18.8462 |

The kit's ss leakage (dfxtp_1 14.7 nW, inv_1 4.03 nW) is not what the kit's ngspice models give: its own inv_1
schematic at ss, 1.60 V, 100 C, operating point, draws 0.0071 nW with the same models (ours 0.0027 nW); at ss our
leakage is of that scale too. Our flip-flops are 1.3-2.7x slower than dfxtp_1's Liberty at tt (see the fourth run above on
contact resistance and clock-net wiring capacitance).

Clean clone of 7069ee2 (21 cells, all 7 flip-flops), `.ci/run` on the 8-core machine: **1048 s, 263 passed, 0 failed**
(both Liberty files regenerated byte-identical to the committed ones). Not yet measured on 2 cores; from the
6-flip-flop run, Quatro-Hazucha adds about 1 min of cells, 2.5 of char-check and 4 of bench-check (about 50 min).
