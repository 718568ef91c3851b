# ============================================================================
# Makefile : dependencies, characterisation and unit tests
# ============================================================================
# make deps     Debian packages the project uses
# make          characterise CELLS into build/lib/tt/
# make models   nominal sweep, design, shift check and fit of CELLS
# make gate     unseen-point gate of CELLS
# make windows  windowed against fixed-window passes of CELLS
# make committed-points  committed slow3s files against direct ngspice at their points
# make read-check  OpenSTA and Yosys read every slow3s file and merge
# make factor-mapping  the product's factor mapping against literal alter lines
# make mapping     abc maps synth/ on each merged corner library, OpenSTA times it
# make coverage    arcs of every written library against recognition
# make library  every characterised cell, into build/lib/ and the committed samples
# make test     build and run the unit tests, and show that each fault patch
#               changes its program

CELLS     ?= inv_1 bufinv_8 a21oi_1
# every characterised cell; CI builds the fixed sample above and judges the
# others from their committed files
LIBRARY_CELLS := inv_1 bufinv_8 a21oi_1 buf_1 nand2_1
LIBRARY   := sky130_fd_sc_hd
BUILD     := build
JOBS      ?= $(shell nproc)
ROUNDS    := 4
SWEEP_ROUNDS := 5
DESIGN    ?= on-cube

# Decks run on every core unless -j is given.
ifeq ($(findstring -j,$(MAKEFLAGS)),)
MAKEFLAGS += -j$(JOBS)
endif

AE_BIN    := $(BUILD)/cmake/approxeffort
AE        := $(AE_BIN) --build $(BUILD)
WORK      := $(BUILD)/work
RUN       := $(MAKE) --no-print-directory -f mk/runs.mk BUILD=$(BUILD)

full      = $(LIBRARY)__$(1)
FULL      := $(foreach cell,$(CELLS),$(call full,$(cell)))
TAU_CELL  := $(call full,inv_1)

.PHONY: all models gate windows deps build test clean-runs reports library committed-points read-check coverage \
        factor-mapping mapping
.DELETE_ON_ERROR:

all: $(BUILD)/lib/tt/approxeffort_tt.lib $(BUILD)/lib/slow3s/approxeffort_slow3s.lib

models: $(foreach cell,$(FULL),$(BUILD)/model/$(cell).json)

gate: $(foreach cell,$(FULL),$(WORK)/$(cell)/unseen.json)

# windowed against fixed-window passes at 4 places of every group
windows: $(foreach cell,$(FULL),$(WORK)/$(cell)/windows.json)
	@mkdir -p $(BUILD)/reports
	@$(AE) windows-report $(CELLS)

# ----------------------------------------------------------------------------
# packages and build
# ----------------------------------------------------------------------------

deps:
	@bash mk/deps.sh

build: deps
	@cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release > /dev/null
	@cmake --build $(BUILD)/cmake -j $(JOBS)

$(AE_BIN): build

# The planted-fault patches must each change the program that their check runs.
test: build
	@cd $(BUILD)/cmake && ctest --output-on-failure -j $(JOBS)
	@bash tests/faults/planted.sh

# ----------------------------------------------------------------------------
# device bench and factor table
# ----------------------------------------------------------------------------

$(WORK)/factors.json: reports/factor_table.json decks/vth.sp | build
	@$(AE) vth
	@$(RUN) RUNS="$$(cat $(WORK)/vth.runs)"
	@$(AE) factors reports/factor_table.json

# ----------------------------------------------------------------------------
# one cell: recognition, pin capacitance, nominal sweep, design, fit
# ----------------------------------------------------------------------------
# tau comes from inv_1, so every other fit waits for it.

# The index gains points until the interpolation error is within its share.
# The sweep's first round runs the kit index alone, whose edge times window
# the rest, so it has one round more than the other loops.
define cell_rules
$(WORK)/$(1)/recognition.json: decks/truth.sp | build
	@$(AE) truth $(1)
	@$(RUN) RUNS="$$$$(cat $(WORK)/$(1)/truth.runs)"
	@$(AE) recognise $(1)

$(WORK)/$(1)/pincap.done: $(WORK)/$(1)/recognition.json decks/pincap.sp
	@$(AE) pincap $(1)
	@$(RUN) RUNS="$$$$(cat $(WORK)/$(1)/pincap.runs)"
	@touch $$@

$(WORK)/$(1)/sweep.done: $(WORK)/$(1)/recognition.json $(WORK)/factors.json decks/arc.sp
	@for round in $$$$(seq 1 $(SWEEP_ROUNDS)); do \
	  $(AE) sweep $(1) && exit 0; status=$$$$?; [ $$$$status -eq 3 ] || exit $$$$status; \
	  $(RUN) RUNS="$$$$(cat $(WORK)/$(1)/sweep.runs)" || exit 1; \
	done; $(AE) sweep $(1) || { echo "$(1): index not settled after $(SWEEP_ROUNDS) rounds"; exit 1; }
	@touch $$@

# The design runs on the sub-grid, and the shift check adds sub-grid points
# for at most three rounds, the third for one segment in each axis.
$(WORK)/$(1)/surface.done: $(WORK)/$(1)/sweep.done reports/time_step.json
	@for round in $$$$(seq 1 $(ROUNDS)); do \
	  $(AE) surface $(1) --design $(DESIGN) && exit 0; status=$$$$?; [ $$$$status -eq 3 ] || exit $$$$status; \
	  $(RUN) RUNS="$$$$(cat $(WORK)/$(1)/surface.runs)" || exit 1; \
	done; $(AE) surface $(1) --design $(DESIGN) || { echo "$(1): sub-grid not settled after $(ROUNDS) rounds"; exit 1; }
	@touch $$@

$(BUILD)/model/$(1).json: $(WORK)/$(1)/surface.done $(WORK)/$(1)/pincap.done $(if $(filter-out $(TAU_CELL),$(1)),$(BUILD)/model/$(TAU_CELL).json)
	@$(AE) fit $(1) --design $(DESIGN) > /dev/null

$(WORK)/$(1)/unseen.json: $(BUILD)/model/$(1).json
	@$(AE) unseen $(1) > /dev/null; status=$$$$?; [ $$$$status -eq 3 ] || exit $$$$status; \
	  $(RUN) RUNS="$$$$(cat $(WORK)/$(1)/unseen.runs)" || exit 1; \
	  $(AE) unseen $(1)

$(WORK)/$(1)/windows.json: $(WORK)/$(1)/sweep.done
	@$(AE) windows $(1) > /dev/null; status=$$$$?; [ $$$$status -eq 3 ] || exit $$$$status; \
	  $(RUN) RUNS="$$$$(cat $(WORK)/$(1)/windows.runs)" || exit 1; \
	  $(AE) windows $(1)

# A cell that misses a share or a gate is left out; its .left_out file says why.
$(BUILD)/cells/tt/$(1).done: $(WORK)/$(1)/unseen.json signoff/pending
	@$(AE) liberty $(1)
	@touch $$@

# slow3s: a candidate at each entry's slow point, its playback through
# OpenSTA and its sigma check, then the whole-cell rule
$(WORK)/$(1)/slow3s.done: $(BUILD)/cells/tt/$(1).done
	@$(AE) liberty $(1) --corner slow3s
	@touch $$@

$(WORK)/$(1)/playback.json: $(WORK)/slow3s/approxeffort_slow3s.lib
	@$(AE) playback $(1) > /dev/null; status=$$$$?; [ $$$$status -eq 3 ] || exit $$$$status; \
	  $(RUN) RUNS="$$$$(cat $(WORK)/$(1)/playback.runs)" || exit 1; \
	  $(AE) playback $(1)

$(WORK)/$(1)/sigma.json: $(WORK)/$(1)/slow3s.done
	@$(AE) sigma $(1) > /dev/null; status=$$$$?; [ $$$$status -eq 3 ] || exit $$$$status; \
	  $(RUN) RUNS="$$$$(cat $(WORK)/$(1)/sigma.runs)" || exit 1; \
	  $(AE) sigma $(1)

$(BUILD)/cells/slow3s/$(1).done: $(WORK)/$(1)/playback.json $(WORK)/$(1)/sigma.json signoff/pending
	@$(AE) slow3s-use $(1)
	@touch $$@
endef

# Every characterised cell has its rules, so that a check of the committed
# files (coverage) can make the recognition of a cell outside CELLS.
$(foreach cell,$(sort $(FULL) $(TAU_CELL) $(foreach cell,$(LIBRARY_CELLS),$(call full,$(cell)))),$(eval $(call cell_rules,$(cell))))

$(BUILD)/lib/tt/approxeffort_tt.lib: $(foreach cell,$(FULL),$(BUILD)/cells/tt/$(cell).done)
	@mkdir -p $(@D)
	@$(AE) merge $@ approxeffort_tt_x0_0_0_0 $(foreach cell,$(FULL),$$([ -f $(BUILD)/cells/tt/$(cell).lib ] && echo $(BUILD)/cells/tt/$(cell).lib))
	@echo "library $@"

# The playback reads the merge of the candidates, which is the slow3s library
# when no cell misses.
$(WORK)/slow3s/approxeffort_slow3s.lib: $(foreach cell,$(FULL),$(WORK)/$(cell)/slow3s.done)
	@mkdir -p $(@D)
	@$(AE) merge $@ approxeffort_slow3s $(foreach cell,$(FULL),$$([ -f $(WORK)/$(cell)/slow3s.lib ] && echo $(WORK)/$(cell)/slow3s.lib))

$(BUILD)/lib/slow3s/approxeffort_slow3s.lib: $(foreach cell,$(FULL),$(BUILD)/cells/slow3s/$(cell).done)
	@mkdir -p $(@D)
	@$(AE) merge $@ approxeffort_slow3s $(foreach cell,$(FULL),$$([ -f $(BUILD)/cells/slow3s/$(cell).lib ] && echo $(BUILD)/cells/slow3s/$(cell).lib))
	@echo "library $@"

# ----------------------------------------------------------------------------
# checks of the written and committed libraries
# ----------------------------------------------------------------------------

committed-points: $(WORK)/factors.json | build
	@$(AE) committed-points > /dev/null; status=$$?; [ $$status -eq 3 ] || exit $$status; \
	  $(RUN) RUNS="$$(cat $(WORK)/committed-points.runs)" || exit 1; \
	  $(AE) committed-points

# prints the report also when its run is cached
factor-mapping: $(WORK)/factors.json | build
	@$(AE) factor-mapping > /dev/null; status=$$?; [ $$status -eq 3 ] || { $(AE) factor-mapping; exit $$?; }; \
	  $(RUN) RUNS="$$(cat $(WORK)/factor-mapping.runs)" || exit 1; \
	  $(AE) factor-mapping

read-check: all
	@$(AE) read-check $(wildcard liberty/slow3s/*.lib) $(wildcard $(BUILD)/cells/slow3s/*.lib) \
	  $(BUILD)/lib/slow3s/approxeffort_slow3s.lib

# abc maps synth/ on three merged libraries and OpenSTA times each: the
# build's tt cells with the committed files of the cells outside the build,
# and the committed files of each corner. abc cannot map a one-cell library,
# so per-cell files are only read (read-check). Every library is mapped
# before the verdict.
MAPPING := $(WORK)/mapping
OUTSIDE := $(filter-out $(CELLS),$(LIBRARY_CELLS))

mapping: all
	@mkdir -p $(MAPPING)
	@$(AE) merge $(MAPPING)/tt_build.lib approxeffort_tt_x0_0_0_0 \
	  $(wildcard $(foreach cell,$(FULL),$(BUILD)/cells/tt/$(cell).lib)) \
	  $(wildcard $(foreach cell,$(OUTSIDE),liberty/tt/$(call full,$(cell)).lib))
	@$(AE) merge $(MAPPING)/tt.lib approxeffort_tt_x0_0_0_0 $(wildcard liberty/tt/*.lib)
	@$(AE) merge $(MAPPING)/slow3s.lib approxeffort_slow3s $(wildcard liberty/slow3s/*.lib)
	@status=0; \
	  $(AE) mapping --corner tt --label tt-build $(MAPPING)/tt_build.lib || status=1; \
	  $(AE) mapping --corner tt $(MAPPING)/tt.lib || status=1; \
	  $(AE) mapping --corner slow3s $(MAPPING)/slow3s.lib || status=1; \
	  exit $$status

# The built merges and the committed per-cell files are judged apart, so that
# a cell dropped from one merge is not hidden by its per-cell file.
coverage: all $(foreach cell,$(LIBRARY_CELLS),$(WORK)/$(call full,$(cell))/recognition.json)
	@$(AE) coverage --tt $(BUILD)/lib/tt/approxeffort_tt.lib --slow3s $(BUILD)/lib/slow3s/approxeffort_slow3s.lib
	@$(AE) coverage --tt $(wildcard liberty/tt/*.lib) --slow3s $(wildcard liberty/slow3s/*.lib)

# ----------------------------------------------------------------------------
# committed samples and reports
# ----------------------------------------------------------------------------

reports: all windows
	@cp $(BUILD)/reports/windows.txt reports/windows.txt
	@mkdir -p liberty/tt liberty/slow3s
	@for cell in $(FULL); do \
	  if [ -f $(BUILD)/cells/tt/$$cell.lib ]; then cp $(BUILD)/cells/tt/$$cell.lib liberty/tt/$$cell.lib; \
	  else rm -f liberty/tt/$$cell.lib; fi; \
	  if [ -f $(BUILD)/cells/slow3s/$$cell.lib ]; then \
	    cp $(BUILD)/cells/slow3s/$$cell.lib $(BUILD)/cells/slow3s/$$cell.points.json liberty/slow3s/ && \
	    cp $(BUILD)/reports/$$cell.playback.txt $(BUILD)/reports/$$cell.sigma.txt \
	      $(BUILD)/reports/$$cell.slow_not_faster.txt reports/ || exit 1; \
	  else rm -f liberty/slow3s/$$cell.lib liberty/slow3s/$$cell.points.json; fi; \
	  cp $(BUILD)/reports/$$cell.txt $(BUILD)/reports/$$cell.unseen.txt reports/ || exit 1; done

library:
	@$(MAKE) --no-print-directory reports CELLS="$(LIBRARY_CELLS)"

clean-runs:
	rm -rf $(BUILD)/decks $(BUILD)/runs $(BUILD)/work $(BUILD)/model $(BUILD)/cells $(BUILD)/lib

# ----------------------------------------------------------------------------
# second computations of the reported figures
# ----------------------------------------------------------------------------

include mk/second.mk
include mk/study.mk
