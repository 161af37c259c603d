# Glimmet: SKY130 7-track standard cells from a Tcl synthesiser driving Magic.
#   make            build the library: every cell, LEF, Liberty, reports
#   make test       rebuild everything from source and run the whole sign-off suite
#   make cell C=x   rebuild and check one cell
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
BUILD    ?= build
CELLS    ?= $(notdir $(wildcard cells/*))
NPROC    := $(shell nproc)
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SYNTH    := $(wildcard tech/*.tcl synth/*.tcl)
LIBLEF   := lef/glimmet_sc7t.lef
# the library's flip-flops, and those of them that are hardened (benches in the suite)
LIBFFS   := $(foreach c,$(CELLS),$(if $(findstring __dfxtp_,$(c)),$(c)))
LIBHARD  := $(foreach c,$(LIBFFS),$(if $(shell grep -l '^separate' cells/$(c)/$(c).hints 2>/dev/null),$(c)))

.PHONY: all cells cell lef reports test clean deps lef-check pngs synth-errors spec unmet
.SECONDEXPANSION:

all: deps cells lef lib reports pngs

# spec/ is an exact copy of the brief's data, made by this command and never edited.
SHARED_SPEC ?= ../shared/spec
spec:
	cp $(SHARED_SPEC)/*.tsv spec/

# one cell: its folder's files and the synthesiser; on bad input the error
# (file:line) goes to the cell's build log and result, the other cells go on
$(BUILD)/cells/%/.built: $(SYNTH) $$(wildcard cells/$$*/*)
	@mkdir -p $(@D) $(BUILD)/results
	@if GLIMMET_CELL=$* BUILD=$(BUILD) $(MAGIC) synth/glimmet.tcl > $(@D)/build.log 2>&1 && ! grep -q '^ERROR' $(@D)/build.log; then \
	   echo "PASS built" > $(BUILD)/results/build__$*.txt; touch $@; echo "built $*"; \
	 else m=$$(grep -m1 '^ERROR' $(@D)/build.log); echo "FAIL $${m:-magic failed, see $(@D)/build.log}" > $(BUILD)/results/build__$*.txt; \
	   echo "$*: $${m:-magic failed}" >&2; exit 1; fi

cells: $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/.built)

$(LIBLEF): $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/.built)
	tclsh synth/merge_lef.tcl $@ $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/$(c).lef)

lef: $(LIBLEF)

cell:
	@test -n "$(C)" || { echo "usage: make cell C=<cell>"; exit 2; }
	$(MAKE) --no-print-directory $(BUILD)/cells/$(C)/.built
	$(MAKE) --no-print-directory signoff-cell C=$(C)
	$(MAKE) --no-print-directory $(BUILD)/cells/$(C)/$(C).png

# a picture of every layout (build/cells/<cell>/<cell>.png)
$(BUILD)/cells/%.png: $(BUILD)/cells/%.gds signoff/layout_png.py
	@klayout -zz -r signoff/layout_png.py -rd gds=$< -rd png=$@

pngs: $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/$(c).png)

reports: reports/cells.md

# reports/cells.md (with each cell's DRC and LVS verdicts) and its measurements as figure rows for the UNMET list
reports/cells.md $(BUILD)/figures/cells.tsv &: signoff/report_cells.tcl tech/template.tcl \
    $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/.built $(BUILD)/cells/$(c)/$(c)_pex.spice \
      $(foreach k,drc_magic drc_klayout lvs,$(BUILD)/results/$(k)__$(c).txt))
	tclsh signoff/report_cells.tcl $(BUILD) reports/cells.md $(BUILD)/figures/cells.tsv $(CELLS)

# Bad input stops a cell with file:line and leaves the others' builds alone.
synth-errors:
	tests/synth_errors.sh $(BUILD)

# The committed LEF must be what the build makes now (signoff/uptodate.sh), and the comparison must
# catch a copy with one number moved by one grid step. The committed file is named by its absolute
# path: as $(LIBLEF) make would first remake it by the rule above and the check could never fail.
LEFCHECK := $(BUILD)/check/glimmet_sc7t.lef
$(LEFCHECK): synth/merge_lef.tcl $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/.built) $(BUILD)/char/cells.list
	@mkdir -p $(@D)
	@tclsh synth/merge_lef.tcl $@ $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/$(c).lef)
$(BUILD)/results/lef_committed__library.txt: $(abspath $(LIBLEF)) $(LEFCHECK) signoff/uptodate.sh
	@sh signoff/uptodate.sh $(LIBLEF) $(LEFCHECK) $@ > /dev/null || true
$(BUILD)/results/damage_lef-stale_uptodate__library.txt: $(abspath $(LIBLEF)) $(LEFCHECK) signoff/uptodate.sh tech/template.tcl
	@sh signoff/uptodate.sh -damage lef $(LIBLEF) $(LEFCHECK) $@ $(BUILD)/damage/lef-stale > /dev/null || true
LEFCHECK_RESULTS := $(BUILD)/results/lef_committed__library.txt $(BUILD)/results/damage_lef-stale_uptodate__library.txt
lef-check: $(LEFCHECK_RESULTS)
	@cat $(LEFCHECK_RESULTS)
	@! grep -q '^FAIL' $(LEFCHECK_RESULTS)

# Whole suite from a clean build (tests/suite.sh): the stages, the UNMET list, "N passed, N failed".
test: deps
	BUILD=$(BUILD) NPROC=$(NPROC) LIBFFS="$(LIBFFS)" LIBHARD="$(LIBHARD)" tests/suite.sh

# spec/ must be the brief's data as it is now
$(BUILD)/results/spec__copy.txt: $(wildcard spec/*.tsv $(SHARED_SPEC)/*.tsv)
	@mkdir -p $(@D)
	@if [ ! -d $(SHARED_SPEC) ]; then echo "FAIL $(SHARED_SPEC) not found: cannot compare spec/ with it"; \
	 elif d=$$(diff -r -x README.md $(SHARED_SPEC) spec 2>&1); then echo "PASS spec/ equals $(SHARED_SPEC) (*.tsv)"; \
	 else echo "FAIL spec/ differs from $(SHARED_SPEC) (run make spec): $$(echo "$$d" | head -3 | tr '\n' ' ')"; fi > $@
	@cat $@

# The UNMET list and its own test (tests/cases/unmet: a spec with one extra cell, a target met and one not).
UNMET := python3 tests/unmet.py --spec spec --results $(BUILD)/results --figures $(BUILD)/figures reports/figures
$(BUILD)/results/unmet_selftest__cases.txt: tests/unmet.py tests/unmet_selftest.sh $(wildcard tests/cases/unmet/* tests/cases/unmet/*/*)
	@mkdir -p $(@D)
	@tests/unmet_selftest.sh $(BUILD)/unmet_selftest > $@; cat $@
unmet:
	@$(UNMET)

clean:
	rm -rf $(BUILD)

include signoff/signoff.mk
include flow/flow.mk
include char/char.mk
include char/prefunc.mk
include benches/benches.mk

deps:
	@python3 -c "import klayout.db" 2>/dev/null || python3 -m pip install --quiet klayout
