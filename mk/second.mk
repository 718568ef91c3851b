# ============================================================================
# second.mk : second computations of the reported figures
# ============================================================================
# make check-second   own ngspice runs against the figures of the reports

BUILD         ?= build
SECOND_CHECKS := $(BUILD)/second_checks
SECOND_MODELS := $(BUILD)/model/sky130_fd_sc_hd__inv_1.json $(BUILD)/model/sky130_fd_sc_hd__bufinv_8.json \
                 $(BUILD)/model/sky130_fd_sc_hd__a21oi_1.json
SECOND_CELLS  := $(BUILD)/cells/slow3s/sky130_fd_sc_hd__inv_1.points.json \
                 $(BUILD)/cells/slow3s/sky130_fd_sc_hd__inv_1.lib \
                 $(BUILD)/cells/tt/sky130_fd_sc_hd__inv_1.lib

.PHONY: check-second

$(SECOND_CHECKS): tests/second/second_checks.cpp tests/second/second_lib.hpp
	@mkdir -p $(@D)
	g++ -std=c++17 -O2 -I src tests/second/second_checks.cpp -o $@ -pthread

# A model or cell file that exists is compared as it stands, and only a
# missing one is made first. The cell files have no rule of their own, so a
# missing one brings in the .done stamp of its folder, which writes it.
SECOND_MISSING := $(filter-out $(wildcard $(SECOND_MODELS) $(SECOND_CELLS)),$(SECOND_MODELS) $(SECOND_CELLS))

# Check 8 reads the mapping check's tt library and OpenSTA log, which the
# mapping writes again when they are missing or older than its scripts.
SECOND_MAPPING := $(BUILD)/work/mapping/tt/sta.log

$(SECOND_MAPPING): sta/time_mapped.tcl synth/map.ys synth/adder_mux.v
	@$(MAKE) --no-print-directory mapping

check-second: $(SECOND_CHECKS) reports/factor_table.json $(SECOND_MAPPING) \
              $(filter $(SECOND_MODELS),$(SECOND_MISSING)) \
              $(sort $(addsuffix .done,$(basename $(basename $(filter $(SECOND_CELLS),$(SECOND_MISSING))))))
	@$(SECOND_CHECKS) . $(BUILD)
