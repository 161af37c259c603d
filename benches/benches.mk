# benches/benches.mk -- proof-of-hardening benches; included by the top Makefile.
#   make bench-check : reduced run for the suite (tt): tau fit of every Glimmet flip-flop (fit quality bounded),
#                      SEU of every hardened cell at 3x the plain C2MOS critical charge + its negative control.
#                      Writes $(BUILD)/results/bench_*.txt.
#   make bench-clkq  : CLK->Q at slew 0.1225 ns, load 7.67 fF of every flip-flop and the kit's on the schematic, the C-only
#                      extraction, Magic's own R+C netlist and the library's R+C netlist (benches/clkq.py)
#   make bench       : full sweeps at tt and ss (Glimmet + kit dfxtp_1/dfrtp_1 extracted from the kit GDS),
#                      SEU charge sweeps; writes reports/metastability.md, reports/seu.md, PNG plots in $(BUILD)/bench/plots.
# Laid-out flip-flops use $(BUILD)/cells/<cell>/<cell>_pex.spice (made by make pex); the others their schematic
# (marked pre-layout everywhere). SEU uses the same view (strikes at the labelled nets of the extraction, which keep
# the schematic names); the reference C2MOS Qcrit is measured on both views and the hardened cells are struck at
# 3x the one of the same kind of view. Bench timing (loading pulse, clock edge, window, bracket, strike times) is
# derived per cell from its measured clk-to-Q (meta.py, seu.py calibrate).
# Hardened strikes: the nodes of each DICE/Quatro cell (the nets of the .hints `separate` lines).
PDK_ROOT ?= /opt/pdk
BUILD ?= build
BENCH_DIR := $(BUILD)/bench
BENCH_PY := OMP_NUM_THREADS=1 PDK_ROOT=$(PDK_ROOT) python3
BENCH_FFS ?= $(sort $(notdir $(wildcard cells/*__dfxtp_* staging/*__dfxtp_*)))
BENCH_HARD ?= $(sort $(foreach h,$(shell grep -l '^separate' $(addsuffix /*.hints,$(wildcard cells/*__dfxtp_* staging/*__dfxtp_*)) /dev/null 2>/dev/null),$(notdir $(patsubst %/,%,$(dir $(h))))))
BENCH_REF ?= glimmet_sc7t__dfxtp_c2mos_1
BENCH_KIT ?= $(SO_KIT)
BENCH_SRC := benches/common.py benches/ngshared.py $(MODELS)
BENCH_CELLSRC = $(wildcard cells/$(1)/$(1).spice staging/$(1)/$(1).spice cells/$(1)/$(1).hints staging/$(1)/$(1).hints) \
                $(if $(wildcard cells/$(1)/$(1).spice),$(BUILD)/cells/$(1)/$(1)_pex.spice)

.PHONY: bench bench-check bench-kit bench-clkq
.SECONDEXPANSION:

# ---- kit flip-flops extracted from the kit GDS by the library's recipe (signoff/signoff.mk, $(SO_KITDIR)) ----
bench-kit: $(call SO_PEXVIEWS,$(BENCH_KIT),$(SO_KITDIR))

# ---- CLK->Q at the Liberty table point (3,3) on each netlist of every flip-flop (reports/characterisation.md) ----
bench-clkq: pex $(MODELS)
	@mkdir -p $(BENCH_DIR)
	$(BENCH_PY) benches/clkq.py --corner tt --build $(BUILD) --out $(BENCH_DIR)/clkq_tt.json

# ---- reduced run (suite) ----
$(BENCH_DIR)/check/meta_%_tt.json: benches/meta.py $(BENCH_SRC) $$(call BENCH_CELLSRC,$$*)
	@mkdir -p $(@D)
	$(BENCH_PY) benches/meta.py --cell $* --corner tt --quick --build $(BUILD) --out $@.tmp && mv $@.tmp $@

$(BENCH_DIR)/check/qcrit_%_tt.json: benches/seu.py $(BENCH_SRC) $$(call BENCH_CELLSRC,$$*)
	@mkdir -p $(@D)
	$(BENCH_PY) benches/seu.py --cell $* --corner tt --qcrit --min-only --build $(BUILD) --out $@.tmp && mv $@.tmp $@

$(BENCH_DIR)/check/qcritsch_%_tt.json: benches/seu.py $(BENCH_SRC) $$(call BENCH_CELLSRC,$$*)
	@mkdir -p $(@D)
	$(BENCH_PY) benches/seu.py --cell $* --corner tt --qcrit --min-only --schematic --build $(BUILD) --out $@.tmp && mv $@.tmp $@

# hardened cells are struck at 3x the reference Qcrit measured in their own kind of view: the reference's schematic
# for pre-layout cells, its extraction (qcrit_, the default view) only once a hardened cell has been laid out
BENCH_HARD_PEX = $(strip $(foreach c,$(BENCH_HARD),$(if $(wildcard cells/$(c)/$(c).spice),$(BUILD)/cells/$(c)/$(c)_pex.spice)))
BENCH_QREF_CHECK = $(BENCH_DIR)/check/qcritsch_$(BENCH_REF)_tt.json $(if $(BENCH_HARD_PEX),$(BENCH_DIR)/check/qcrit_$(BENCH_REF)_tt.json)

$(BENCH_DIR)/check/seu_%_tt.json: benches/seu.py $(BENCH_SRC) $(BENCH_QREF_CHECK) $$(call BENCH_CELLSRC,$$*)
	@mkdir -p $(@D)
	$(BENCH_PY) benches/seu.py --cell $* --corner tt --qref $(BENCH_QREF_CHECK) --build $(BUILD) --out $@.tmp && mv $@.tmp $@

BENCH_CHECK_JSON = $(foreach c,$(BENCH_FFS),$(BENCH_DIR)/check/meta_$(c)_tt.json) \
                   $(BENCH_QREF_CHECK) $(foreach c,$(BENCH_HARD),$(BENCH_DIR)/check/seu_$(c)_tt.json)

bench-check:
	@mkdir -p $(BUILD)/results
	-@$(MAKE) -f $(firstword $(MAKEFILE_LIST)) --no-print-directory -k $(BENCH_CHECK_JSON)
	python3 benches/check.py --results $(BUILD)/results --dir $(BENCH_DIR)/check --ffs $(BENCH_FFS) --hard $(BENCH_HARD) --ref $(BENCH_REF) \
	  --qref $(notdir $(BENCH_QREF_CHECK)) --figures $(BUILD)/figures/bench.tsv

# ---- full sweeps and reports ----
$(BENCH_DIR)/full/meta_%.json: benches/meta.py $(BENCH_SRC) $(call SO_PEXVIEWS,$(BENCH_KIT),$(SO_KITDIR)) $$(call BENCH_CELLSRC,$$(firstword $$(subst __CORNER_, ,$$*)))
	@mkdir -p $(@D)
	$(BENCH_PY) benches/meta.py --cell $(firstword $(subst __CORNER_, ,$*)) --corner $(lastword $(subst __CORNER_, ,$*)) --build $(BUILD) --out $@.tmp && mv $@.tmp $@

$(BENCH_DIR)/full/qcrit_%.json: benches/seu.py $(BENCH_SRC) $$(call BENCH_CELLSRC,$$(firstword $$(subst __CORNER_, ,$$*)))
	@mkdir -p $(@D)
	$(BENCH_PY) benches/seu.py --cell $(firstword $(subst __CORNER_, ,$*)) --corner $(lastword $(subst __CORNER_, ,$*)) --qcrit --build $(BUILD) --out $@.tmp && mv $@.tmp $@

$(BENCH_DIR)/full/qcritsch_%.json: benches/seu.py $(BENCH_SRC) $$(call BENCH_CELLSRC,$$(firstword $$(subst __CORNER_, ,$$*)))
	@mkdir -p $(@D)
	$(BENCH_PY) benches/seu.py --cell $(firstword $(subst __CORNER_, ,$*)) --corner $(lastword $(subst __CORNER_, ,$*)) --qcrit --schematic --build $(BUILD) --out $@.tmp && mv $@.tmp $@

BENCH_QREF_FULL = $(BENCH_DIR)/full/qcrit_$(BENCH_REF)__CORNER_$(1).json $(BENCH_DIR)/full/qcritsch_$(BENCH_REF)__CORNER_$(1).json

$(BENCH_DIR)/full/seu_%.json: benches/seu.py $(BENCH_SRC) $$(call BENCH_QREF_FULL,$$(lastword $$(subst __CORNER_, ,$$*))) $$(call BENCH_CELLSRC,$$(firstword $$(subst __CORNER_, ,$$*)))
	@mkdir -p $(@D)
	$(BENCH_PY) benches/seu.py --cell $(firstword $(subst __CORNER_, ,$*)) --corner $(lastword $(subst __CORNER_, ,$*)) --sweep --qref $(call BENCH_QREF_FULL,$(lastword $(subst __CORNER_, ,$*))) --build $(BUILD) --out $@.tmp && mv $@.tmp $@

BENCH_CORNERS ?= tt ss
BENCH_FULL_JSON = $(foreach k,$(BENCH_CORNERS),$(foreach c,$(BENCH_FFS) $(BENCH_KIT),$(BENCH_DIR)/full/meta_$(c)__CORNER_$(k).json) \
                  $(call BENCH_QREF_FULL,$(k)) $(foreach c,$(BENCH_HARD),$(BENCH_DIR)/full/seu_$(c)__CORNER_$(k).json))

bench:
	-@$(MAKE) -f $(firstword $(MAKEFILE_LIST)) --no-print-directory -k $(BENCH_FULL_JSON)
	python3 benches/report.py --dir $(BENCH_DIR)/full --plots $(BENCH_DIR)/plots --meta-md reports/metastability.md --seu-md reports/seu.md \
	  --figures reports/figures/metastability.tsv \
	  --ffs $(BENCH_FFS) $(BENCH_KIT) --hard $(BENCH_HARD) --ref $(BENCH_REF) --corners $(BENCH_CORNERS)
