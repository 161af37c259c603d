# signoff/ — per-cell sign-off suite

`so.py` holds every checker and the damage harness; `faults.py` the makers of damaged copies of GDS records,
schematics and LEF; `signoff.mk` wires them into make (included by the top Makefile), one damage stamp per area.

| result file | check | pass condition |
|---|---|---|
| `drc_magic__<cell>` | 1a Magic `drc(full)`, `drc euclidean on`, `select top cell`, boxes of `drc listall why` (subcells included) on tap\|cell\|tap built in Magic from the GDS files (`gds readonly true`, `getcell ... child 0 0 parent x 0`); before the sandwich is built, the cell as Magic read it: present under its own name, its bounding box, the devices its extraction (`extract no all; extract all`) finds | Magic exit status 0, no `Error` line in its log (a GDS it cannot read whole prints them and goes on), the cell read with a non-empty bounding box and the schematic's device count, TOTAL the sum of the rule lines and 0 boxes |
| `drc_magic__array` | 1b every ordered pair of cells (self included) abutted in every orientation pair a row holds: N\|N N\|FN FN\|N FN\|FN in N rows and FS\|FS FS\|S S\|FS S\|S in FS rows (Euler circuit of the complete digraph over (cell, mirrored about Y) nodes, laid out once in N rows and once in FS rows; the plan is checked to hold all of them); segments of <= 14 um between tap cells, consecutive segments share their boundary node; each cell row between helper rows of taps every 20 sites (rows H C H ... H, helpers in the other orientation); split into arrays of <= 150 cell rows, checked 2 at a time, one verdict over all; built from the `.mag` files (`getcell C [v\|h\|180] child 0 0 parent` at the slot's corner: x+w for FN/S, (r+1)*H for FS/S); placement list (array, row, orientation, x, cell) in `build/signoff/array/placement.txt`, each array's GDS in `build/signoff/array/<N0\|FS0...>/array.gds` | 0 boxes, all abutments in the plan, the Magic and the GDS array hold the same instances and transformations |
| `drc_klayout__<cell>`, `drc_klayout__array` | 2 kit deck `sky130A_mr.drc` feol beol offgrid floating_met thr=2 on the sandwich GDS / on each array built from the cell GDS (klayout.db, R0 M0 M90 R180 for N FS FN S, origin as in Magic); for a cell, the sandwich must first hold the cell exactly as its own GDS draws it (XOR on every layer), so a GDS that KLayout cannot read or whose top cell is missing fails | exit status 0, 0 `<item>` and > 0 `<category>` |
| `lvs__<cell>` | 3 Magic `extract all; ext2spice lvs` from the cell GDS in `build/signoff/<cell>/ext`, netgen `-json` vs `cells/<cell>/<cell>.spice`; the port order of the extracted netlist, of the schematic's `.subckt` line and of the Verilog model's port list (yosys `read_verilog -DUSE_POWER_PINS`, power pins in their place) | Magic and netgen exit status 0, no Magic `Error` line, "Circuits match uniquely.", no "Property errors" (netgen's sky130A setup: 1 % on W, summed over parallel fingers, and on L), JSON badnets/badelements empty, no properties, equal pins, and the three port lists equal in order (every netlist that instantiates a cell connects by position). Cells without devices (tap, fill): netgen refuses them ("Not checked"), so ports and device count are compared directly |
| (files) `build/cells/<cell>/<cell>_pex.spice`, `_pex_c.spice`, `_pex_magic.spice` | 3 R+C netlist (`pex.py`): one Magic run from the cell GDS writes the C-only netlist (`ext2spice lvs; ext2spice cthresh 0`) and, after `extresist tolerance 10; extresist all`, Magic's R+C netlist (`ext2spice extresist on`); both with capacitors sorted by node pair and renumbered (Magic writes them in a hash order that changes between runs). Magic 8.3.629's R+C netlist counts the coupling of every labelled net twice and drops the substrate capacitance of unlabelled ones (Magic issue 550; reports/characterisation.md has the numbers), so `_pex.spice` keeps Magic's devices and resistor networks and takes every capacitor of the C-only netlist once: a capacitor to VNB spread over the net's network nodes by the capacitance `extresist` gave each (`rnode` records of the `.res.ext`), a coupling capacitor between the two nets' anchor nodes (the node of the net's own name, else the one with the most). The kit's flip-flops (`SO_KIT`) go through the same recipe into `build/kit/<cell>/` | — |
| `pexcap__<cell>`, `pexcap__<kit cell>` | capacitance conservation (`pex.conservation`): per net (network nodes `<net>.t<k>`/`.n<k>` belong to `<net>`), the total capacitance of `_pex.spice` against `_pex_c.spice`, and its resistor count against `_pex_magic.spice` | every net within 2 % (`pex.CAP_TOL`, spec/faults.tsv `c-double`), every net's resistor count equal, every net of either netlist in the C-only one with capacitance > 0; a missing file, a value that does not read or a missing `.ends` fails |
| `lef__<cell>` | 4 the cell LEF (a truncated or garbled file is not read: MACRO and LIBRARY must close, a RECT is four numbers) against its layout and schematic: its pins are the schematic's ports, power and well pins included; USE POWER/GROUND for VPWR VPB / VGND VNB and SIGNAL else; DIRECTION INOUT for power and well pins, the Verilog model's direction for signal pins; every pin with PORT geometry; every pin's li1/met1/met2 geometry equal (XOR empty) to the drawn geometry of its net (traced from its label through mcon and via1), a well in a pin equal to the drawn nwell or, for the pwell, the cell outside it, each drawn well in exactly one pin; SIZE equal to the drawn boundary (235/4) at ORIGIN 0 0. Every signal pin has >= 2 distinct access points (x = site centres `T.xs`, y = met1 tracks `T.ys`; a point reached both ways counts once): either a 0.26x0.26 met1 landing inside the pin's met1, or a 0.17 mcon inside the pin's li1 with a 0.23x0.29 (either orientation) met1 pad; landing/pad >= 0.14 um from other pins' met1 and OBS met1 | 0 problems |
| `xor__<cell>` | 5 `kitxor.py`: merged 65/20 66/20 67/20 68/20 of the cell in R0, MY, MX, R180, each moved so the union bbox of those layers sits at the origin (a copy shifted by any amount lines up), against every kit `sky130_fd_sc_hd` cell normalised the same way (kit loaded once). Equal: full XOR on every kit cell with the same normalised per-layer bboxes and polygon counts (which equal layouts always share). Nearest: difference = XOR area / union area summed over the layers, exact over all kit cells (kit cells taken in order of the lower bound the per-layer areas give, stopping when the bound reaches the best; at least the first kit cell in full for every cell; measured 3 to 308 kit cells per library cell; R90 and its mirrors are no standard-cell placement and are not compared). The result names the nearest kit cell, orientation, difference and per-layer differences. Built library: nearest 0.472 (tap vs tapvgnd_1) to 0.733; a kit cell with li1 moved 5 nm: 0.009-0.010, every layer grown 5 nm: 0.036-0.040. 21 cells 8 s CPU | no kit cell equal in any orientation, nearest difference >= 0.10 (`XOR_NEAR`) |
| `lef_committed__library`, `damage_lef-stale_uptodate__library` | `uptodate.sh` (the comparison of every committed view: LEF here, Liberty and Verilog in `char/char.mk`): `lef/glimmet_sc7t.lef` byte for byte against the LEF merged from the build (`build/check/glimmet_sc7t.lef`); damage: a copy with its first RECT coordinate moved by one manufacturing grid step (`mfg_grid` of tech/template.tcl) must FAIL at that line, the undamaged copy must PASS (`make lef-check`) | equal; damaged copy caught |
| `damage_<fault>_<check>[-<variant>]__<cell>` | 6 damaged copies made fresh under `build/damage/<fault>/<cell>/<variant>/` with klayout.db on the GDS, or by `faults.py` on copies of the schematic and LEF (the first line of such a copy says it is a deliberate test copy); the checker must FAIL with the case's evidence (a variant inside the limit must PASS) **and** the same checker must PASS on the twin: the copy written by the same code with no edit (`gds_null`, `lef_null`, `faults.edit_subckt`/`edit_lef` with no edit) | caught |
| `rewrite_lvs__<cell>` | the damage path's GDS writer with no edit, on every cell: KLayout writes a cell layer by layer, Magic reads a label as a port only when its pin rectangle follows the text and numbers the ports in stream order; `faults.write_gds` puts each text back before its pin rectangle in the original order | LVS passes |

Damage cases, by the fault ids of `spec/faults.tsv` (subject: the first cell of inv_1, buf_1, buf_2, inv_2, then the rest sorted,
that the damage applies to). Grid steps are `mfg_grid` of tech/template.tcl (0.005 um), rules its rule table.

* DRC, each one grid step past its rule, made with klayout.db and measured in the damaged layout; caught by Magic and by the deck
  with that rule alone (the evidence matches every rule line of the report):
  `space-li1` / `space-met1` / `space-poly` / `space-diff` (one shape grown over its run with the closest facing one to leave
  li_space / m1_space / poly_space / diff_space - 0.005: Magic li.3 / met1.2 / poly.2 / diff/tap.3, deck li.3 / m1.2 / poly.2 /
  difftap.3; grown poly stays polycont_diff from diffusion, grown diffusion polycont_diff from poly and ndiff_nwell from the nwell),
  `width-met1` (the narrowest met1 stretch clear of cuts by m1_mcon_encl1 narrowed to m1_width - 0.005: met1.1 / m1.1),
  `encl-mcon` (the least-enclosed side of one mcon notched to m1_mcon_encl - 0.005, keeping m1.5 and every other rule: met1.4 /
  m1.4), `space-half` (one li1 and one met1 space cut to half the rule, 0.085 / 0.07). Cuts of met1 take the pin (68/16) and label
  (68/5) purposes too: Magic reads them as metal1, the deck does not, so a whole pin shape hid a narrowed wire from Magic.
* Array: `rows-unflipped` (four cells with every row N -> Magic diff/tap.9 and the deck's implant rules psdm.1/.2, nsdm.1/.2: the
  deck has no difftap.9, and an N row over an N row leaves exactly nwell.2a, 1.27 um, between the nwells; the same cells with rows
  N / FS must pass), `orient-fn` (an li1 box r = 0.08 um from the subject's right edge, in its GDS and .mag: 2r = 0.16 < li.3 only
  where a right edge meets a right edge; the subject's array in all four orientations must fail li.3 in Magic and the deck, the same
  with N / FS only must pass, and the undamaged subject's array must pass).
* LVS: `contact-only` (the only licon of a poly node removed), `node-cut` (0.2 um cut through an unlabelled li1 wire with >= 2
  licons, checked to leave its licons on >= 2 separate nets counting met1/mcon; on a row cell and on every flip-flop),
  `inputs-swapped` (D and CLK labels swapped, every flip-flop), `storage-contact` (the only gate contact of a storage node, every
  flip-flop), `railshort` (li1 strip VGND-VPWR in a device-less cell, the tap first -> the port check; no fault row of its own).
* LEF: `lef-pin-far` (first signal pin moved by its width + one site), `lef-pin-off` (the same pin moved by one grid step: "not on
  drawn net"), `one-access` (that pin's li1/met1 clipped to one site by one met1 pitch around its first on-grid via1 landing: "only 1
  distinct access point"; the same damage on the library macro goes through TritonRoute, `flow/pin_access.py --damage one-access`).
* XOR: `kit-copy` (kit inv_1 saved under the subject's name: equal in R0), `kit-mirror` (a kit cell not symmetric about Y, nand2_1
  first, mirrored about Y and moved one site: equal in MY), `kit-near` (kit inv_1 with a rectangle cut out of its largest box shape,
  one grid step left all round so that the alignment stays, sized in grid steps to the last difference under `XOR_NEAR`: near inv_1,
  0.0991; a copy cut one step wider, 0.1002, must PASS in the same run; no fault row of its own).
* Committed views: `lef-stale` (`damage_lef-stale_uptodate__library`, above); `lib-stale` in `char/`.
* A layout that was not read, on every cell (`damage_gds-unread_drc_magic-<v>`, `..._drc_klayout-<v>`): the GDS cut to half
  its bytes (`truncated`), cut by its last record only (`endlib`: Magic reads the whole cell, prints "Unexpected EOF" and goes
  on), its top cell renamed record by record (`renamed`), its top cell emptied of its elements (`emptied`: Magic's bounding
  box must cover the LEF SIZE) and, for Magic's device count alone, the poly of one gate removed (`device-lost`, cells with a
  device); twin: the same cut, rename, emptying and GDS rewrite with no edit.
* The cell LEF against layout and schematic, on every cell: `lef-pin-missing` (the first signal pin deleted, `deleted`, or
  its DIRECTION flipped, `direction`; a copy of the first pin added as `EXTRA`, `extra`), `lef-power-pin` (the PORT of each
  power and well pin of the LEF in turn, variant = the pin; its USE POWER/GROUND swapped, `<pin>-use`), `lef-size` (SIZE one
  site `larger` and one site `smaller`, ORIGIN one grid step off, `origin`), `lef-pin-inside` (every cell with a signal
  pin: one rectangle of the first signal pin that can move one grid step and stay on its net's metal while the pin's shape
  changes is moved, else its largest met1 rectangle shrunk one grid step); twin: the LEF rewritten with no edit.
* Copies of the schematic, against the unchanged layout (one extraction per cell): `ports-swapped` (every cell with two
  signal ports: the first two swapped on the `.subckt` line, and in a copy of the Verilog model's port list, `verilog`), `device-w` / `device-l` (every cell with a device: the device
  with the most parallel fingers, each finger's W or L times 1.011 and 0.989, which must FAIL, and 1.009 and 0.991, variants
  inside the limit that must PASS); twin: the schematic written with no edit.
* Inputs of the cell checks, on the first cell (`input-missing`, `input-garbled`, variant `<check>-<input>`): GDS, schematic,
  Verilog model or LEF deleted, or cut to half its bytes; magic, klayout, netgen or yosys taken off PATH (a PATH of links to
  every other program); twin: a plain copy with the tools on PATH.
* The R+C netlist's capacitance, on every cell (`c-double`, check `pexcap`): every coupling capacitor (not to VNB) counted
  twice (`doubled`); Magic's own R+C netlist (`magic`, every cell where a resistor network keeps a labelled net's name);
  one net's total 2.1 % `over` and `under` (the net of at most 0.45 of the largest net's capacitance with the most
  capacitance to it, changed on its capacitors to that net, which moves by under 1 %), which must fail at that net alone,
  and 1.9 % (`inside-over`, `inside-under`), which must pass (not on fill_8 and the tap: no such net). The network
  (`r-network`, cells with resistors): the first resistor of the net with the most removed (`fewer`) or split in two
  (`more`). Twin: the netlist rewritten by `faults.edit_rc` with no edit. Inputs (`input-missing`, `input-garbled`): each
  of the three netlists deleted or cut to half, one capacitor value garbled.
* Tool runs end by themselves; a watchdog (`WATCHDOG_S`) only fails: a run it stops, or a tool missing from PATH, has an
  exit status no check passes with. A fault with no cell to damage writes a FAIL (`__none`), never no result.

Commands:
```
make signoff-cell C=glimmet_sc7t__inv_1      # 1a 2 3 4 5 for one cell
make -j8 signoff                             # all cells (one job per cell) + array + XOR + damage
# prototype on kit copies (never committed):
tests/cases/make_proto.sh build
make -f signoff/signoff.mk -j8 signoff BUILD=build/proto-run SO_CELLDIR=build/proto/cells \
     SO_SRCDIR=build/proto/src SO_TAP=proto__tapvpwrvgnd_1 CELLS="$(echo $(ls build/proto/cells))"
```
Trap found on the way: after `gds read`, Magic's internal grid may be halved, and a `property FIXED_BBOX [box values]` set in that
session is saved with doubled values (LEF SIZE doubled). Set FIXED_BBOX in a fresh session.
