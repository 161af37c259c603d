# Glimmet OpenROAD platform + routed test block. Included by the top Makefile.
#   make block           generate the block netlist, place and route it (build/block/)
#   make block-signoff   route check, per-pin access points, merged-GDS Magic + KLayout DRC,
#                        Magic-extract + netgen LVS, damaged-LEF copy; results in build/results/block_*.txt
#   make block-report    reports/block.md (+ build/block/block.png)
PDK_ROOT ?= /opt/pdk
BUILD ?= build
CELLS ?= $(notdir $(wildcard cells/*))
FLOW_PLATFORM := flow/platform
include $(FLOW_PLATFORM)/config.mk

BLOCK_TOP    ?= glimmet_block
BLOCK_TARGET ?= 800
BLOCK_SEED   ?= 1
BLOCK_DIR    := $(BUILD)/block
BLOCK_DMG    := $(BUILD)/block_damaged
RESULTS      := $(BUILD)/results
export TECH_LEF := $(abspath $(BUILD)/tech/glimmet_sc7t.tlef)
export TOP := $(BLOCK_TOP)
export FLOW_PLATFORM := $(abspath $(FLOW_PLATFORM))

# library views: the merged library LEF made by the top Makefile's $(LIBLEF) rule (which depends on
# every cell's build stamp, so a clean clone builds the cells and the LEF before the block), the cell
# GDS named from CELLS (they exist once $(LIBLEF) is made), and the schematics.
LIBLEF      ?= lef/glimmet_sc7t.lef
BLOCK_LEF   ?= $(LIBLEF)
BLOCK_GDS   ?= $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/$(c).gds)
BLOCK_GDS_DEPS = $(LIBLEF) $(wildcard $(BLOCK_GDS))
BLOCK_SPICE ?= $(wildcard cells/*/*.spice)
FLOW_SCRIPTS := $(wildcard flow/*.py flow/*.tcl flow/*.sh $(FLOW_PLATFORM)/*)
# what the place-and-route result depends on (not the sign-off scripts)
PNR_SCRIPTS  := flow/run_block.sh flow/block.tcl flow/lefcells.py $(wildcard $(FLOW_PLATFORM)/*)

.PHONY: block block-signoff block-report tlef flow-force

# ORFS names a LEF library after the file's base name, so for the ORFS platform the tech LEF must not
# be called glimmet_sc7t.* like the library LEF (ODB-0229); same content under another name.
TECH_LEF_ORFS := $(BUILD)/tech/glimmet_sc7t_tech.tlef
tlef: $(TECH_LEF) $(TECH_LEF_ORFS)
$(TECH_LEF_ORFS): $(TECH_LEF)
	cp $< $@
$(TECH_LEF): $(TECH_LEF_KIT) $(FLOW_PLATFORM)/make_tlef.sh
	$(FLOW_PLATFORM)/make_tlef.sh $< $@

$(BLOCK_DIR)/$(BLOCK_TOP).v: $(BLOCK_LEF) flow/gen_block.py flow/lefcells.py
	@mkdir -p $(@D)
	python3 flow/gen_block.py --lef $(BLOCK_LEF) --target $(BLOCK_TARGET) --seed $(BLOCK_SEED) \
	  --top $(BLOCK_TOP) -o $@ --summary $(BLOCK_DIR)/cell_use.txt

# content stamp of the library views the route reads: a LEF/Liberty rewritten with an old mtime
# (seen: the routed block kept an older flip-flop abstract than the GDS it was merged with) still
# forces a new route.
$(BLOCK_DIR)/inputs.sha256: flow-force
	@mkdir -p $(@D)
	@sha256sum $(BLOCK_LEF) $(LIB_FILES) > $@.tmp; if cmp -s $@.tmp $@; then rm $@.tmp; else mv $@.tmp $@; fi
flow-force:

$(BLOCK_DIR)/$(BLOCK_TOP).def: $(BLOCK_DIR)/$(BLOCK_TOP).v $(TECH_LEF) $(BLOCK_LEF) $(PNR_SCRIPTS) $(LIB_FILES) $(BLOCK_DIR)/inputs.sha256
	rm -f $(BLOCK_DIR)/times.txt
	flow/run_block.sh $(abspath $(BLOCK_DIR)) $(abspath $<) "$(abspath $(BLOCK_LEF))"

block: $(LIBLEF) $(BLOCK_DIR)/$(BLOCK_TOP).def

# ---- sign-off --------------------------------------------------------------
CHK = flow/check_block.sh
LEFS_ABS = "$(abspath $(BLOCK_LEF))"
GDS_ABS = "$(abspath $(BLOCK_GDS))"
SPICE_ABS = "$(abspath $(BLOCK_SPICE))"

$(RESULTS)/block_route.txt: $(BLOCK_DIR)/$(BLOCK_TOP).def flow/route_check.py
	@mkdir -p $(@D)
	@mkdir -p $(BUILD)/figures
	-python3 flow/route_check.py $(BLOCK_DIR)/openroad.log $(BLOCK_DIR)/drt_drc.rpt $(BUILD)/figures/block_route.tsv > $@; head -1 $@

# TritonRoute access points per signal pin in N, FS, FN, S, one pin connected at a time (one openroad
# process per cell); a copy of one cell's macro with a pin clipped to one on-grid access point must fail it
PA_DEPS = $(TECH_LEF) $(BLOCK_LEF) flow/pin_access.py flow/pin_access.tcl flow/lefcells.py tech/template.py tech/template.tcl
$(RESULTS)/block_pinaccess.txt: $(PA_DEPS)
	@mkdir -p $(@D) $(BLOCK_DIR)
	-python3 flow/pin_access.py --lef $(abspath $(BLOCK_LEF)) --work $(BLOCK_DIR)/pa --result $@ \
	  --jobs $(NUM_CORES) --figures $(BUILD)/figures/pinaccess.tsv > $(BLOCK_DIR)/pa.log 2>&1; head -1 $@
PA_DMG_CELL ?= glimmet_sc7t__buf_1
PA_DMG := $(RESULTS)/damage_one-access_pinaccess__$(PA_DMG_CELL).txt
$(PA_DMG): $(PA_DEPS) signoff/so.py signoff/faults.py
	@mkdir -p $(@D) $(BLOCK_DIR)
	-python3 flow/pin_access.py --lef $(abspath $(BLOCK_LEF)) --work $(BLOCK_DIR)/pa_damage --result $@ \
	  --damage one-access --cell $(PA_DMG_CELL) > $(BLOCK_DIR)/pa_damage.log 2>&1; head -1 $@

$(BLOCK_DIR)/merged.gds: $(BLOCK_DIR)/$(BLOCK_TOP).def $(BLOCK_GDS_DEPS) flow/merge_gds.py
	$(CHK) merge $(BLOCK_DIR) /dev/null $(LEFS_ABS) $(GDS_ABS) ""

$(RESULTS)/block_drc_magic.txt: $(BLOCK_DIR)/merged.gds flow/magic_drc.tcl
	-$(CHK) drc_magic $(BLOCK_DIR) $@ "" "" ""
$(RESULTS)/block_drc_klayout.txt: $(BLOCK_DIR)/merged.gds flow/lyrdb_count.py
	-$(CHK) drc_klayout $(BLOCK_DIR) $@ "" "" ""
$(RESULTS)/block_lvs.txt: $(BLOCK_DIR)/merged.gds $(BLOCK_SPICE) flow/netgen_lvs.tcl flow/lvs_check.py
	-$(CHK) lvs $(BLOCK_DIR) $@ "" "" $(SPICE_ABS)

# The checkers must be able to fail: a merged GDS with one injected met1 spacing error must be
# caught by both DRC decks (block_drc_selftest).
$(RESULTS)/block_drc_selftest.txt: $(BLOCK_DIR)/merged.gds flow/inject_drc.py
	-flow/selftest_drc.sh $(BLOCK_DIR) $@

# Damaged copy: one LEF pin moved off its drawn shape; a small block (BLOCK_DMG_TARGET instances) is
# routed and checked with the good and with the damaged LEF. Only a check that passes on the good
# block (full block result and small good copy) and fails on the damaged copy counts.
BLOCK_DMG_TARGET ?= 200
# the damaged copy's block is built from the row cells only: the damage is an inverter's pin, and with
# the flip-flops in it TritonRoute spent 7-12 minutes of stubborn-tiles iterations on each copy
BLOCK_DMG_ONLY ?= __(inv|buf|conb|tapvpwrvgnd|fill|decap)_
GOOD_RESULTS = $(addprefix $(RESULTS)/block_,route.txt drc_magic.txt drc_klayout.txt lvs.txt)
$(BLOCK_DMG)/$(BLOCK_TOP).v: $(BLOCK_LEF) flow/gen_block.py flow/lefcells.py flow/flow.mk
	@mkdir -p $(@D)
	python3 flow/gen_block.py --lef $(BLOCK_LEF) --target $(BLOCK_DMG_TARGET) --seed $(BLOCK_SEED) \
	  --only '$(BLOCK_DMG_ONLY)' --top $(BLOCK_TOP) -o $@ > /dev/null
$(RESULTS)/damage_block-pin-moved_block__$(BLOCK_TOP).txt: $(BLOCK_DMG)/$(BLOCK_TOP).v $(GOOD_RESULTS) $(TECH_LEF) $(BLOCK_GDS_DEPS) $(FLOW_SCRIPTS)
	-flow/damage_block.sh $(abspath $(BLOCK_DMG)/run) $(abspath $<) $(LEFS_ABS) $(GDS_ABS) $(SPICE_ABS) $(abspath $(RESULTS)) $@

BLOCK_RESULTS = $(addprefix $(RESULTS)/block_,route.txt pinaccess.txt drc_magic.txt drc_klayout.txt lvs.txt drc_selftest.txt) \
  $(RESULTS)/damage_block-pin-moved_block__$(BLOCK_TOP).txt \
  $(if $(and $(LIB_FILES),$(FLOW_HOME)),$(RESULTS)/block_orfs.txt)
BLOCK_RESULTS += $(PA_DMG)
block-signoff: $(BLOCK_RESULTS)
	@cat $(BLOCK_RESULTS) | grep -E '^(PASS|FAIL)' | cut -c1-160
	@! grep -l '^FAIL' $(BLOCK_RESULTS)

block-report: $(BLOCK_RESULTS)
	python3 flow/report_block.py $(BLOCK_DIR) $(RESULTS) reports/block.md

# ---- the same platform through OpenROAD-flow-scripts (example design flow/designs/glimmet_sc7t/invmesh)
# (clean environment: the block flow's exported settings, e.g. CORE_UTILIZATION, must not leak into ORFS)
ORFS_DESIGN ?= flow/designs/glimmet_sc7t/invmesh/config.mk
ORFS_WORK   := $(abspath $(BUILD)/orfs)
.PHONY: block-orfs
block-orfs: $(RESULTS)/block_orfs.txt
$(RESULTS)/block_orfs.txt: $(ORFS_DESIGN) $(wildcard $(dir $(ORFS_DESIGN))*) $(BLOCK_LEF) $(LIB_FILES) $(TECH_LEF_ORFS) $(wildcard $(FLOW_PLATFORM)/*)
	@mkdir -p $(@D)
	rm -rf $(ORFS_WORK)
	-t0=$$(date +%s); env -i PATH="$$PATH" HOME="$$HOME" PDK_ROOT=$(PDK_ROOT) FLOW_HOME=$(FLOW_HOME) \
	  $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath $(ORFS_DESIGN)) \
	  WORK_HOME=$(ORFS_WORK) NUM_CORES=$(NUM_CORES) route > $(BUILD)/orfs.log 2>&1; \
	python3 flow/orfs_check.py $(ORFS_WORK) $$(( $$(date +%s) - t0 )) > $@; head -1 $@
