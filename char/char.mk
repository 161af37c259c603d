# Glimmet characterisation: Liberty generation and checks.  Included by the top Makefile.
#   make lib         both corners, all cells (parallel with -j), writes lib/*.lib and verilog/glimmet_sc7t.v
#   make char-check  regenerates both libraries under $(BUILD)/char/lib, compares them with lib/, reads them
#                    with OpenSTA, runs the per-cell function / arc / DC checks and the damage tests
# CHAR_REQUIRE_PEX=1 (default) reads $(BUILD)/cells/<cell>/<cell>_pex.spice and the cell LEF (made here if missing);
# CHAR_REQUIRE_PEX=0 falls back to the schematic with a loud WARNING (development only).
PDK_ROOT ?= /opt/pdk
BUILD ?= build
CELLS ?= $(notdir $(wildcard cells/*))
CHAR_REQUIRE_PEX ?= 1
CHAR_CORNERS := tt ss
CHAR_LIBNAME_tt := glimmet_sc7t__tt_025C_1v80
CHAR_LIBNAME_ss := glimmet_sc7t__ss_100C_1v60
CHAR_TCASES := $(notdir $(wildcard tests/cases/glimmet_tc__*))
CHAR_SCRIPTS := char/common.tcl char/char.tcl char/seq.tcl char/mklib.tcl
# the kit's model library per corner, cut to the library's two devices (char/models.tcl)
MODELS := $(foreach k,$(CHAR_CORNERS),$(BUILD)/models/sky130_$(k).spice)
# one ngspice process per flip-flop fragment (its four decks in turn): make -j runs many cells at
# once, and more ngspice processes than cores made each several times slower
CHAR_JOBS ?= 1
CHAR_ENV := OMP_NUM_THREADS=1 PDK_ROOT=$(PDK_ROOT) CHAR_REQUIRE_PEX=$(CHAR_REQUIRE_PEX) CHAR_JOBS=$(CHAR_JOBS)
CHAR_CELLSRC = $(wildcard cells/$(1)/$(1).spice cells/$(1)/$(1).v cells/$(1)/$(1).hints) \
               $(if $(filter 1,$(CHAR_REQUIRE_PEX)),$(BUILD)/cells/$(1)/$(1)_pex.spice $(BUILD)/cells/$(1)/$(1).lef)

.PHONY: lib char-check char-check-run char-clean models

$(BUILD)/models/sky130_%.spice: char/models.tcl synth/netlist.tcl
	PDK_ROOT=$(PDK_ROOT) tclsh char/models.tcl $* $@
models: $(MODELS)

# one fragment per cell and corner
define CHAR_FRAG_RULE
$(BUILD)/char/frag/$(2)/$(1).frag: $(call CHAR_CELLSRC,$(1)) $(CHAR_SCRIPTS) $(BUILD)/models/sky130_$(2).spice
	@mkdir -p $$(@D)
	@sh char/run.sh $(BUILD)/results/char_run_$(2)__$(1).txt $(BUILD)/char/log/char_$(1)_$(2).log \
	  env $(CHAR_ENV) tclsh char/char.tcl $(1) $(2) $$@ -dir cells/$(1) -build $(BUILD)
endef
$(foreach c,$(CELLS),$(foreach k,$(CHAR_CORNERS),$(eval $(call CHAR_FRAG_RULE,$(c),$(k)))))

define CHAR_LIB_RULE
$(BUILD)/char/lib/$(CHAR_LIBNAME_$(1)).lib: $(foreach c,$(CELLS),$(BUILD)/char/frag/$(1)/$(c).frag) char/mklib.tcl $(BUILD)/char/cells.list
	tclsh char/mklib.tcl $(1) $$@ $(foreach c,$(CELLS),$(BUILD)/char/frag/$(1)/$(c).frag)
endef
$(foreach k,$(CHAR_CORNERS),$(eval $(call CHAR_LIB_RULE,$(k))))

CHAR_BUILT_LIBS := $(foreach k,$(CHAR_CORNERS),$(BUILD)/char/lib/$(CHAR_LIBNAME_$(k)).lib)
# longest first: the flip-flops' fragments (both corners) start before the other cells', so that
# make -j does not end on a few long flip-flop runs alone
CHAR_FFS := $(foreach c,$(CELLS),$(if $(findstring __dfxtp_,$(c)),$(c)))
CHAR_FRAGS := $(foreach c,$(CHAR_FFS) $(filter-out $(CHAR_FFS),$(CELLS)),$(foreach k,$(CHAR_CORNERS),$(BUILD)/char/frag/$(k)/$(c).frag))
.PHONY: char-frags
char-frags: $(CHAR_FRAGS)
CHAR_LIBS := $(foreach k,$(CHAR_CORNERS),lib/$(CHAR_LIBNAME_$(k)).lib)

# the cell list itself: a cell moved in from staging/ keeps its old file times
$(BUILD)/char/cells.list: FORCE
	@mkdir -p $(@D); echo "$(CELLS)" | cmp -s - $@ || echo "$(CELLS)" > $@
.PHONY: FORCE
FORCE:

$(BUILD)/char/verilog/glimmet_sc7t.v: $(foreach c,$(CELLS),cells/$(c)/$(c).v) char/mkverilog.sh $(BUILD)/char/cells.list
	sh char/mkverilog.sh $@ $(foreach c,$(CELLS),cells/$(c)/$(c).v)

lib: char-frags $(CHAR_BUILT_LIBS) $(BUILD)/char/verilog/glimmet_sc7t.v
	@mkdir -p lib verilog
	cp $(CHAR_BUILT_LIBS) lib/
	cp $(BUILD)/char/verilog/glimmet_sc7t.v verilog/glimmet_sc7t.v

# ---------------------------------------------------------------- checks
CHAR_CHECK_DONE := $(foreach c,$(CELLS),$(BUILD)/char/done/$(c).check) \
                   $(foreach c,$(CHAR_TCASES),$(BUILD)/char/done/$(c).tcase) \
                   $(foreach k,$(CHAR_CORNERS),$(BUILD)/char/done/$(k).libcheck $(BUILD)/char/done/$(k).edgecover) \
                   $(BUILD)/char/done/verilog.libcheck

define CHAR_CHECK_RULE
$(BUILD)/char/done/$(1).check: $(CHAR_LIBS) char/check.tcl char/common.tcl $(call CHAR_CELLSRC,$(1)) $(MODELS)
	@mkdir -p $$(@D) $(BUILD)/results
	@rm -f $(foreach k,func arc dc,$(BUILD)/results/char_$(k)__$(1).txt) $(BUILD)/results/damage_lib-*__$(1).txt
	@sh char/run.sh $(BUILD)/results/char_run_check__$(1).txt $(BUILD)/char/log/check_$(1).log \
	  env $(CHAR_ENV) tclsh char/check.tcl $(1) -dir cells/$(1) -build $(BUILD) \
	  -libs "tt lib/$(CHAR_LIBNAME_tt).lib ss lib/$(CHAR_LIBNAME_ss).lib"
	@touch $$@
endef
$(foreach c,$(CELLS),$(eval $(call CHAR_CHECK_RULE,$(c))))

# test cases (no layout): function check on the schematic, and the input-swap damage test
define CHAR_TCASE_RULE
$(BUILD)/char/done/$(1).tcase: char/check.tcl char/damage_swap.tcl char/common.tcl $(wildcard tests/cases/$(1)/*) $(MODELS)
	@mkdir -p $$(@D) $(BUILD)/results
	@rm -f $(BUILD)/results/char_func__$(1).txt $(BUILD)/results/char_damage_swap__$(1).txt
	@sh char/run.sh $(BUILD)/results/char_run_check__$(1).txt $(BUILD)/char/log/check_$(1).log \
	  env OMP_NUM_THREADS=1 PDK_ROOT=$(PDK_ROOT) tclsh char/check.tcl $(1) -dir tests/cases/$(1) -build $(BUILD) -what func -schematic-ok 1
	@sh char/run.sh $(BUILD)/results/char_run_damage_swap__$(1).txt $(BUILD)/char/log/damage_swap_$(1).log \
	  env OMP_NUM_THREADS=1 PDK_ROOT=$(PDK_ROOT) tclsh char/damage_swap.tcl $(1) -dir tests/cases/$(1) -build $(BUILD)
	@touch $$@
endef
$(foreach c,$(CHAR_TCASES),$(eval $(call CHAR_TCASE_RULE,$(c))))

# committed views against the regenerated ones (signoff/uptodate.sh), each comparison proven on a
# damaged copy (one number changed in its last printed digit); the results are file targets
define CHAR_UPTODATE_RULE
$(BUILD)/results/char_uptodate__$(1).txt: lib/$(1).lib $(BUILD)/char/lib/$(1).lib signoff/uptodate.sh
	@sh signoff/uptodate.sh lib/$(1).lib $(BUILD)/char/lib/$(1).lib $$@ > /dev/null || true
$(BUILD)/results/damage_lib-stale_uptodate__$(1).txt: lib/$(1).lib $(BUILD)/char/lib/$(1).lib signoff/uptodate.sh
	@sh signoff/uptodate.sh -damage lib lib/$(1).lib $(BUILD)/char/lib/$(1).lib $$@ $(BUILD)/char/damage/lib-stale > /dev/null || true
endef
$(foreach k,$(CHAR_CORNERS),$(eval $(call CHAR_UPTODATE_RULE,$(CHAR_LIBNAME_$(k)))))
$(BUILD)/results/char_uptodate__verilog.txt: verilog/glimmet_sc7t.v $(BUILD)/char/verilog/glimmet_sc7t.v signoff/uptodate.sh
	@sh signoff/uptodate.sh verilog/glimmet_sc7t.v $(BUILD)/char/verilog/glimmet_sc7t.v $@ > /dev/null || true

# per corner: the committed-view results, then OpenSTA on the committed library (char/libcheck.sh)
define CHAR_LIBCHECK_RULE
CHAR_VIEWS_$(1) := $(BUILD)/results/char_uptodate__$(CHAR_LIBNAME_$(1)).txt $(BUILD)/results/damage_lib-stale_uptodate__$(CHAR_LIBNAME_$(1)).txt
$(BUILD)/char/done/$(1).libcheck: $$(CHAR_VIEWS_$(1)) lib/$(CHAR_LIBNAME_$(1)).lib char/libcheck.sh
	@mkdir -p $$(@D) $(BUILD)/results
	@cat $$(CHAR_VIEWS_$(1))
	sh char/libcheck.sh $(1) $(BUILD)
	@! grep -q '^FAIL' $$(CHAR_VIEWS_$(1))
	@touch $$@
endef
$(foreach k,$(CHAR_CORNERS),$(eval $(call CHAR_LIBCHECK_RULE,$(k))))

$(BUILD)/char/done/verilog.libcheck: $(BUILD)/results/char_uptodate__verilog.txt
	@mkdir -p $(@D)
	@cat $<
	@! grep -q '^FAIL' $<
	@touch $@

# each rise/fall swap of check.tcl must be carried by at least one cell per corner (it applies only
# where the cell's rise and fall differ by more than the arc gate)
CHAR_EDGE_CASES := delay-swap transition-swap
define CHAR_EDGECOVER_RULE
$(BUILD)/char/done/$(1).edgecover: $(foreach c,$(CELLS),$(BUILD)/char/done/$(c).check)
	@mkdir -p $$(@D)
	@r=$(BUILD)/results/char_edgecover__$(CHAR_LIBNAME_$(1)).txt; v=PASS; m=""; \
	 for w in $(CHAR_EDGE_CASES); do \
	   n=$$$$(grep -l -E '^PASS (.*; )?$(1) caught:' $(BUILD)/results/damage_lib-edge_$$$${w}__*.txt 2>/dev/null | wc -l); \
	   [ "$$$$n" -gt 0 ] || v=FAIL; m="$$$$m $$$$w caught on $$$$n cells;"; \
	 done; echo "$$$$v $(1):$$$$m" > $$$$r; cat $$$$r; [ $$$$v = PASS ]
	@touch $$@
endef
$(foreach k,$(CHAR_CORNERS),$(eval $(call CHAR_EDGECOVER_RULE,$(k))))

# the checks always run again (their results may have been deleted, e.g. by make test); the
# characterisation fragments are only remade when their sources change
char-check:
	@rm -rf $(BUILD)/char/done
	@$(MAKE) --no-print-directory char-check-run

char-check-run: char-frags $(CHAR_CHECK_DONE)

char-clean:
	rm -rf $(BUILD)/char
