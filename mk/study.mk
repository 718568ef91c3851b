# ============================================================================
# study.mk : time-step study and design comparison, outside CI
# ============================================================================
# make study-timestep   flow step against the reference, reports/time_step.*
# make study-designs    every design at the gate's unseen points, reports/design_study.*

STUDY_CELLS   := inv_1 bufinv_8 a21oi_1
STUDY_FULL    := $(foreach cell,$(STUDY_CELLS),$(call full,$(cell)))
STUDY_DESIGNS := full3 full2 axial circumscribed inscribed on-cube

.PHONY: study-timestep study-designs

# The study cells keep their sweep rules when CELLS names other cells.
$(foreach cell,$(filter-out $(sort $(FULL) $(TAU_CELL)),$(STUDY_FULL)),$(eval $(call cell_rules,$(cell))))

study-timestep: $(AE_BIN) $(foreach cell,$(STUDY_FULL),$(WORK)/$(cell)/sweep.done)
	@for cell in $(STUDY_FULL); do $(AE) timestep $$cell || exit 1; done
	@$(RUN) RUNS="$$(cat $(foreach cell,$(STUDY_FULL),$(WORK)/$(cell)/timestep.runs))"
	@$(AE) timestep-report $(STUDY_CELLS)

# ----------------------------------------------------------------------------
# designs of experiments
# ----------------------------------------------------------------------------
# The surface step writes one run list per cell, so the designs of a cell
# take turns at it and the decks of all of them run together. The default
# flow's own surface step of the cell finishes first for the same reason.
define study_rules
$(WORK)/$(1)/designs.done: $(WORK)/$(1)/surface.done reports/time_step.json
	@for round in $$$$(seq 1 $(ROUNDS)); do \
	  : > $(WORK)/$(1)/designs.runs; \
	  for design in $(STUDY_DESIGNS); do \
	    $(AE) surface $(1) --design $$$$design; status=$$$$?; \
	    [ $$$$status -eq 0 ] && continue; [ $$$$status -eq 3 ] || exit $$$$status; \
	    cat $(WORK)/$(1)/surface.runs >> $(WORK)/$(1)/designs.runs; \
	  done; \
	  [ -s $(WORK)/$(1)/designs.runs ] || exit 0; \
	  $(RUN) RUNS="$$$$(sort -u $(WORK)/$(1)/designs.runs)" || exit 1; \
	done; \
	for design in $(STUDY_DESIGNS); do \
	  $(AE) surface $(1) --design $$$$design || { echo "$(1): design $$$$design not settled after $(ROUNDS) rounds"; exit 1; }; \
	done
	@touch $$@
endef

$(foreach cell,$(STUDY_FULL),$(eval $(call study_rules,$(cell))))

# The gate of every cell runs first: its direct runs are the study's, and its
# verdict is checked against the study's row of the same design.
study-designs: $(AE_BIN) $(foreach cell,$(STUDY_FULL),$(WORK)/$(cell)/designs.done $(WORK)/$(cell)/unseen.json)
	@$(AE) design-study $(STUDY_CELLS); status=$$?; [ $$status -eq 3 ] || exit $$status; \
	  $(RUN) RUNS="$$(cat $(BUILD)/study/designs/unseen.runs)" || exit 1; \
	  $(AE) design-study $(STUDY_CELLS)
