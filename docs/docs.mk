# docs/docs.mk: the datasheet (included by the project's Makefile; run from the project root).
#   make datasheet                  docs/datasheet.md and its plots docs/datasheet_*.png (docs/datasheet.py)
#                                   from the last sign-off run, build/signoff/esker_wake, and the core's,
#                                   build/signoff/lna_core. A run that has no report.json is made first:
#                                   signoff run signoff/esker_wake.toml (about 25 minutes) and signoff run
#                                   signoff/lna_core.toml (about a minute).
#   make datasheet RUN=FOLDER       from another run's folder (a copy of build/signoff/esker_wake, such as
#                                   CI's); CORE_RUN=FOLDER for the core's; nothing is run then.
#   LABEL="TEXT"                    names the run in every file written (default: the run folder, the time
#                                   of its report and the commit).
#   RX_RUN=FOLDER                   make rx's folder (default build/rx): the what-if figures on the core's
#                                   resistance extraction, which must be of the working tree's commit; the
#                                   datasheet stops when build/rx/rx.txt is missing or of another commit
#                                   (make rx first, about 40 minutes; nothing runs it from here).
# The generator stops, and writes nothing, when anything it needs is missing from the run.

DATASHEET_RUN := $(if $(RUN),$(RUN),build/signoff/esker_wake)
DATASHEET_CORE_RUN := $(if $(CORE_RUN),$(CORE_RUN),build/signoff/lna_core)

# The runs to make first, decided when make reads this file (no recursive make in a recipe, so that
# make -n datasheet starts no sign-off).
DATASHEET_FIRST :=
ifeq ($(RUN)$(wildcard build/signoff/esker_wake/report.json),)
DATASHEET_FIRST += datasheet-signoff
endif
ifeq ($(RUN)$(CORE_RUN)$(wildcard build/signoff/lna_core/report.json),)
DATASHEET_FIRST += datasheet-core-signoff
endif

.PHONY: datasheet datasheet-signoff datasheet-core-signoff
datasheet: venv $(DATASHEET_FIRST)
	$(PY) docs/datasheet.py $(if $(LABEL),--label "$(LABEL)") --rx $(if $(RX_RUN),$(RX_RUN),build/rx) $(DATASHEET_RUN) $(DATASHEET_CORE_RUN)

datasheet-signoff: inputs
	@echo "datasheet: build/signoff/esker_wake/report.json is missing, so the whole sign-off runs first:"
	@echo "  signoff run $(CONFIG) (about 25 minutes; its output streams here and goes to build/signoff.log)"
	signoff run $(CONFIG) -j $$(nproc) 2>&1 | tee build/signoff.log
	@test -f build/signoff/esker_wake/report.json || { echo "datasheet: the sign-off wrote no report.json"; exit 1; }

# after the whole sign-off where both run, never beside it
datasheet-core-signoff: inputs $(filter datasheet-signoff,$(DATASHEET_FIRST))
	@echo "datasheet: build/signoff/lna_core/report.json is missing, so the core's sign-off runs first:"
	@echo "  signoff run $(CORE_CONFIG) (about a minute; its output streams here and goes to build/signoff-core.log)"
	signoff run $(CORE_CONFIG) -j $$(nproc) 2>&1 | tee build/signoff-core.log
	@test -f build/signoff/lna_core/report.json || { echo "datasheet: the core's sign-off wrote no report.json"; exit 1; }
