# ============================================================================
# study.mk : time-step study against a 0.25 ps reference step
# ============================================================================
# make study-timestep   flow step against the reference, reports/time_step.*

STUDY_CELLS := inv_1 bufinv_8 a21oi_1
STUDY_FULL  := $(foreach cell,$(STUDY_CELLS),$(call full,$(cell)))

.PHONY: study-timestep

# The study cells keep their sweep rules when CELLS names other cells.
$(foreach cell,$(filter-out $(sort $(FULL) $(TAU_CELL)),$(STUDY_FULL)),$(eval $(call cell_rules,$(cell))))

study-timestep: $(AE) $(foreach cell,$(STUDY_FULL),$(WORK)/$(cell)/sweep.done)
	@for cell in $(STUDY_FULL); do $(AE) timestep $$cell || exit 1; done
	@$(RUN) RUNS="$$(cat $(foreach cell,$(STUDY_FULL),$(WORK)/$(cell)/timestep.runs))"
	@$(AE) timestep-report $(STUDY_CELLS)
