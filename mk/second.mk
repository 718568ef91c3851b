# ============================================================================
# second.mk : second computations of the reported figures
# ============================================================================
# make check-second   own ngspice runs against the figures of the reports

BUILD         ?= build
SECOND_CHECKS := $(BUILD)/second_checks
SECOND_MODELS := $(BUILD)/model/sky130_fd_sc_hd__inv_1.json $(BUILD)/model/sky130_fd_sc_hd__a21oi_1.json

.PHONY: check-second

$(SECOND_CHECKS): tests/second/second_checks.cpp tests/second/second_lib.hpp
	@mkdir -p $(@D)
	g++ -std=c++17 -O2 -I src tests/second/second_checks.cpp -o $@ -pthread

# A model that exists is compared as it stands, and only a missing one is
# characterised first.
check-second: $(SECOND_CHECKS) reports/factor_table.json $(filter-out $(wildcard $(SECOND_MODELS)),$(SECOND_MODELS))
	@$(SECOND_CHECKS) . $(BUILD)
