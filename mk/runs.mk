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

# A deck that reached its completion line is finished whatever ngspice's exit
# status, because a failed pass is already written as its own row. The status
# is kept in exit.txt next to the results, and the run's user, system and
# elapsed seconds in cpu.txt.
$(BUILD)/runs/%/results.txt: $(BUILD)/decks/%.sp
	@mkdir -p $(@D)
	@rm -f $(@D)/exit.txt
	@echo "deck $* started"
	@cd $(@D) && { OMP_NUM_THREADS=1 $(SPICE_LAUNCH) /usr/bin/time -o cpu.partial -f '%U %S %e' \
	  stdbuf -oL -eL $(NGSPICE) -b ../../decks/$*.sp > results.partial 2>&1; echo $$? > exit.partial; }
	@status=$$(cat $(@D)/exit.partial); \
	if $(call completed,$(@D)/results.partial); then \
	  [ "$$status" = 0 ] || echo "deck $* note: ngspice exit status $$status after the completion line"; \
	elif [ "$$status" != 0 ]; then \
	  echo "deck $* failed: ngspice exit status $$status"; grep -i 'error' $(@D)/results.partial | head -5; exit 1; \
	else \
	  echo "deck $* failed: no completion line"; tail -5 $(@D)/results.partial; exit 1; \
	fi
	@mv $(@D)/exit.partial $(@D)/exit.txt
	@mv $(@D)/cpu.partial $(@D)/cpu.txt
	@mv $(@D)/results.partial $@
	@echo "deck $* done ($$(ls $(BUILD)/runs/*/results.txt | wc -l) decks done)"
