# Glimmet per-cell sign-off: every check is a file target $(BUILD)/results/<check>__<subject>.txt
# with the views it reads as prerequisites (make -n shows the graph). Included by the top Makefile.
#   make signoff-cell C=<cell>   Magic DRC (tap sandwich), KLayout deck, LVS, LEF access, XOR of one cell
#   make signoff                 every cell, the abutment array, the XOR against the kit, the damaged copies
#   make pex                     the R+C netlists the characterisation and the benches read (and the kit's
#                                flip-flops', $(SO_KITDIR)), each checked by pexcap
#   make split-probe             reports/split_columns.md: a split gate column drawn three ways, through the DRC
# Logs: $(BUILD)/signoff/<subject>/. Prototype on kit copies (nothing committed):
#   tests/cases/make_proto.sh build && make -f signoff/signoff.mk signoff -j8 BUILD=build/proto-run \
#       SO_CELLDIR=build/proto/cells SO_SRCDIR=build/proto/src SO_TAP=proto__tapvpwrvgnd_1
PDK_ROOT   ?= /opt/pdk
BUILD      ?= build
CELLS      ?= $(notdir $(wildcard cells/*))
SO_CELLDIR ?= $(BUILD)/cells
SO_SRCDIR  ?= cells
SO_TAP     ?= glimmet_sc7t__tapvpwrvgnd_1
SO_CELLS   ?= $(CELLS)
SO_PY      := PDK_ROOT=$(PDK_ROOT) python3 signoff/so.py --build $(BUILD) --celldir $(SO_CELLDIR) \
              --srcdir $(SO_SRCDIR) --tap $(SO_TAP)
SO_SRC     := $(wildcard signoff/*.py) tech/template.py tech/template.tcl
SO_R       := $(BUILD)/results
# the kit's cells that the benches and reports set beside ours, extracted by the same recipe
SO_KIT     ?= sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfrtp_1
SO_KITDIR  := $(BUILD)/kit
SO_KITGDS  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
SO_PEXSRC  := signoff/so.py signoff/pex.py
SO_PEXVIEWS = $(foreach c,$(1),$(2)/$(c)/$(c)_pex.spice $(2)/$(c)/$(c)_pex_c.spice $(2)/$(c)/$(c)_pex_magic.spice)
SO_VIEWS    = $(foreach c,$(1),$(SO_CELLDIR)/$(c)/$(c).gds $(SO_CELLDIR)/$(c)/$(c).lef)

.PHONY: signoff signoff-cell pex split-probe
.SECONDEXPANSION:

# A cell's views come from its build (one Magic run writes .mag, .gds, .lef and .info).
$(SO_CELLDIR)/%.gds $(SO_CELLDIR)/%.lef $(SO_CELLDIR)/%.mag $(SO_CELLDIR)/%.info: $$(@D)/.built
	@test -f $@ || { echo "$@ missing after the cell's build"; exit 1; }

# The R+C netlist read by the characterisation and the benches (each capacitance once, signoff/pex.py),
# with the C-only extraction and Magic's own R+C netlist of the same run; the check of its capacitance.
$(SO_CELLDIR)/%_pex.spice $(SO_CELLDIR)/%_pex_c.spice $(SO_CELLDIR)/%_pex_magic.spice &: $(SO_CELLDIR)/%.gds $(SO_PEXSRC)
	$(SO_PY) pex $(notdir $*)
$(SO_R)/pexcap__%.txt: $$(call SO_PEXVIEWS,$$*,$(SO_CELLDIR)) $(SO_PEXSRC)
	@mkdir -p $(@D)
	@$(SO_PY) pexcap $*
$(SO_KITDIR)/%_pex.spice $(SO_KITDIR)/%_pex_c.spice $(SO_KITDIR)/%_pex_magic.spice &: $(SO_KITGDS) $(SO_PEXSRC)
	$(SO_PY) pex --celldir $(SO_KITDIR) --gds $(SO_KITGDS) $(notdir $*)
$(foreach c,$(SO_KIT),$(SO_R)/pexcap__$(c).txt): $(SO_R)/pexcap__%.txt: $$(call SO_PEXVIEWS,$$*,$(SO_KITDIR)) $(SO_PEXSRC)
	@mkdir -p $(@D)
	@$(SO_PY) pexcap --celldir $(SO_KITDIR) $*
pex: $(call SO_PEXVIEWS,$(SO_CELLS),$(SO_CELLDIR)) $(call SO_PEXVIEWS,$(SO_KIT),$(SO_KITDIR))

# A split gate column drawn three ways through the sign-off DRC (not part of the suite; the report names its run).
split-probe: reports/split_columns.md
reports/split_columns.md: tests/cases/split_column/probe.tcl signoff/split_probe.py tech/template.tcl synth/paint.tcl \
    synth/cell.tcl $(call SO_VIEWS,$(SO_TAP)) signoff/so.py
	PDK_ROOT=$(PDK_ROOT) python3 signoff/split_probe.py $(BUILD) $@

# Magic DRC in a tap sandwich, the KLayout deck on it, LVS and LEF access: one process per cell.
SO_CELL_CHECKS := drc_magic drc_klayout lvs lef
$(foreach k,$(SO_CELL_CHECKS),$(SO_R)/$(k)__%.txt): $$(call SO_VIEWS,$$* $(SO_TAP)) $(SO_SRCDIR)/$$*/$$*.spice \
    $(SO_SRCDIR)/$$*/$$*.v $(SO_SRC)
	@mkdir -p $(@D)
	@$(SO_PY) cell --no-xor $*

# The abutment array (every ordered pair, flipped rows) and the XOR against the kit: one run for all cells.
$(SO_R)/drc_magic__array.txt $(SO_R)/drc_klayout__array.txt &: \
    $(call SO_VIEWS,$(SO_CELLS)) $(foreach c,$(SO_CELLS),$(SO_CELLDIR)/$(c)/$(c).mag) $(SO_SRC)
	@mkdir -p $(@D)
	$(SO_PY) array $(SO_CELLS)

$(foreach c,$(SO_CELLS),$(SO_R)/xor__$(c).txt) &: $(call SO_VIEWS,$(SO_CELLS)) $(SO_SRC)
	@mkdir -p $(@D)
	$(SO_PY) xor $(SO_CELLS)

# The damaged copies (results damage_<fault>_<check>__<cell>): their names depend on what the cells
# hold, so a stamp per area of so.py's damage stands for them; the areas run in parallel.
SO_DAMAGE_AREAS := unread drc array schematic lvs lef inputs xor pex
$(BUILD)/signoff/damage_%.done: $(call SO_VIEWS,$(SO_CELLS)) $(foreach c,$(SO_CELLS),$(SO_CELLDIR)/$(c)/$(c).mag $(SO_CELLDIR)/$(c)/$(c).info) \
    $(call SO_PEXVIEWS,$(SO_CELLS),$(SO_CELLDIR)) \
    $(foreach c,$(SO_CELLS),$(SO_SRCDIR)/$(c)/$(c).spice $(SO_SRCDIR)/$(c)/$(c).v) $(SO_SRC)
	@mkdir -p $(@D)
	$(SO_PY) damage --areas $* $(SO_CELLS)
	@touch $@
$(BUILD)/signoff/damage.done: $(foreach a,$(SO_DAMAGE_AREAS),$(BUILD)/signoff/damage_$(a).done)
	@touch $@

SO_RESULTS := $(SO_R)/drc_magic__array.txt $(SO_R)/drc_klayout__array.txt \
  $(foreach c,$(SO_CELLS),$(foreach k,$(SO_CELL_CHECKS) xor pexcap,$(SO_R)/$(k)__$(c).txt)) \
  $(foreach c,$(SO_KIT),$(SO_R)/pexcap__$(c).txt) $(BUILD)/signoff/damage.done

signoff-cell:
	@test -n "$(C)" || { echo "usage: make signoff-cell C=<cell>"; exit 2; }
	@rm -f $(foreach k,$(SO_CELL_CHECKS) pexcap,$(SO_R)/$(k)__$(C).txt)
	$(MAKE) --no-print-directory $(foreach k,$(SO_CELL_CHECKS) pexcap,$(SO_R)/$(k)__$(C).txt)
	$(SO_PY) xor $(C)

# the array is the longest single job: it comes first so that make -j starts it early
signoff: $(SO_RESULTS)
	@n=$$(cat $(SO_R)/*.txt 2>/dev/null | grep -c '^PASS'); f=$$(cat $(SO_R)/*.txt 2>/dev/null | grep -c '^FAIL'); \
	  echo "signoff: results in $(SO_R) ($$n PASS, $$f FAIL over all checks)"
