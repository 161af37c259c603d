# flow/: OpenROAD platform for glimmet_sc7t and the routed test block

`flow/platform/` is an OpenROAD platform for the library (site `unit7t`, 0.46 x 2.38 um; tracks, tap cells
every 14 um, met1 follow-pin rails + met4/met5 straps). It serves two flows:

* the project's own block flow (`flow/flow.mk`, included by the top Makefile):

  | target | what |
  |---|---|
  | `make block` | builds the library LEF (`$(LIBLEF)`, so the cells first), generates a ~800-instance netlist with every logic/seq/tie cell (`flow/gen_block.py`), places and routes it (`flow/block.tcl`), and, when `lib/glimmet_sc7t__tt_025C_1v80.lib` exists, times it with OpenSTA (`build/block/timing.txt`) |
  | `make block-signoff` | route check, per-pin TritonRoute access points (distinct on-grid met1 via points >= 2 in each of N, FS, FN, S; `block_pinaccess`, and `damage_one-access_pinaccess__glimmet_sc7t__buf_1`: a copy with one pin clipped to one such point must fail it), Magic drc(full) and the KLayout deck on the merged GDS, Magic extraction + netgen LVS, a DRC self-test (injected error), a damaged copy (LEF pin moved; counted only for checks that pass on the good block and fail on the damaged one), and the ORFS run below; `build/results/block_*.txt` |
  | `make block-report` | `reports/block.md` and `build/block/block.png` |
  | `make block-orfs` | the example design below through `$FLOW_HOME`'s Makefile up to `route` (`build/results/block_orfs.txt`) |

  Knobs: `BLOCK_TARGET` (instances, 800), `BLOCK_SEED`, `NUM_CORES` (2), `CLOCK_PERIOD` (5.0 ns), `PLACE_DENSITY`, `CORE_UTILIZATION`.

* OpenROAD-flow-scripts. `flow/platform/config.mk` is also an ORFS platform config: ORFS includes
  `$(PLATFORM_DIR)/config.mk`, and the ORFS-only part (library views, tie/buffer cells, setRC.tcl) is taken
  when `PLATFORM_DIR` is set.

## Pointing your own design at the platform

1. In the Glimmet checkout build the views the platform reads: `make lef lib tlef` (tech LEF
   `build/tech/glimmet_sc7t_tech.tlef`, library LEF `lef/glimmet_sc7t.lef`, Liberty `lib/glimmet_sc7t__tt_025C_1v80.lib`,
   cell GDS in `build/cells/`).
2. Write a design config like `flow/designs/glimmet_sc7t/invmesh/config.mk`; the lines that select the platform are

   ```make
   export PLATFORM     = glimmet_sc7t
   export PLATFORM_DIR = /path/to/glimmet/flow/platform      # GLIMMET_ROOT = two levels up
   export DESIGN_NAME  = mytop
   export VERILOG_FILES = /path/to/mytop.v
   export SDC_FILE      = /path/to/constraint.sdc
   export CORE_UTILIZATION = 40          # or DIE_AREA/CORE_AREA for a very small design (the met5 straps need > 30 um)
   ```
3. Run ORFS with results outside its tree:

   ```sh
   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=/path/to/config.mk WORK_HOME=$PWD/build/orfs NUM_CORES=2 route
   ```

Limits today: the Liberty has inverters, buffers, tie, fill, decap and tap cells only (no gates, no flip-flop
in the Liberty yet), so Yosys/ABC can only map inverting/buffering logic; there are no latch, clock-gate or adder
map files (set empty). Stop at `route`: the `finish` stage wants a KLayout tech file and fill rules, which the
platform does not have yet. Use `NUM_CORES` equal to the free cores (OpenMP placement slows down badly when
oversubscribed).
