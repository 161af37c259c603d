# char/prefunc.mk -- pre-layout functional bench of the D flip-flop schematics (included by the top Makefile).
# make prefunc : simulates every staging/*__dfxtp_*/<cell>.spice (schematics not yet laid out) at tt 1.80 V 25 C and ss 1.60 V 100 C
#                (one ngspice process per corner, run in parallel: ~80 s wall on a loaded 8-core machine),
#                writes $(BUILD)/results/prefunc__<cell>.txt and $(BUILD)/results/prefunc_selftest__damaged.txt.
PDK_ROOT ?= /opt/pdk
BUILD ?= build
PREFUNC_DIR ?= staging
PREFUNC_CELLS ?= $(notdir $(wildcard $(PREFUNC_DIR)/*__dfxtp_*))

.PHONY: prefunc
prefunc: $(MODELS)
	$(if $(PREFUNC_CELLS),PDK_ROOT=$(PDK_ROOT) python3 char/prefunc.py --build $(BUILD) --celldir $(PREFUNC_DIR) --cells $(PREFUNC_CELLS),@echo "prefunc: no flip-flop schematics in $(PREFUNC_DIR)/")
