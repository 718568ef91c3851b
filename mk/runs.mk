# ============================================================================
# runs.mk : one ngspice process per deck, one thread each
# ============================================================================
# make -f mk/runs.mk RUNS="HASH ..." runs build/decks/HASH.sp in build/runs/HASH/.
# A results file without its completion line is removed first, so it is rerun.
# ngspice's output is line-buffered so its messages stay next to their pass.

BUILD       ?= build
RUNS        ?=
SPICE_LAUNCH ?=
NGSPICE     ?= ngspice

results = $(foreach hash,$(RUNS),$(BUILD)/runs/$(hash)/results.txt)

# A finished file ends with the completion line, followed only by ngspice's
# closing banner.
completed = grep -v '^ngspice-[0-9.]* done$$' $(1) | tail -n 1 | grep -q '^approxeffort-complete'

# truncated results
$(foreach file,$(results),$(if $(wildcard $(file)),$(if $(shell $(call completed,$(file)) || echo truncated),$(shell rm -f $(file)))))

.PHONY: all
all: $(results)

$(BUILD)/runs/%/results.txt: $(BUILD)/decks/%.sp
	@mkdir -p $(@D)
	@echo "deck $* started"
	@cd $(@D) && OMP_NUM_THREADS=1 $(SPICE_LAUNCH) stdbuf -oL -eL $(NGSPICE) -b ../../decks/$*.sp > results.partial 2>&1 \
	  || { echo "deck $* failed: ngspice exit status $$?"; grep -i 'error' results.partial | head -5; exit 1; }
	@$(call completed,$(@D)/results.partial) \
	  || { echo "deck $* failed: no completion line"; tail -5 $(@D)/results.partial; exit 1; }
	@mv $(@D)/results.partial $@
	@echo "deck $* done ($$(ls $(BUILD)/runs/*/results.txt | wc -l) decks done)"
