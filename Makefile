# esker-wake
#   make typ                 gain, NF, S11 and power at the typical corner, on transistors
#   make wake CORNER=NAME    enable pulse, calibration under d_cosim, settling of the core current (PNG in build/)
#   make layout              draws the core (Magic), DRC, LVS and extraction of the core's sign-off, then gain,
#                            NF and S11 at tt on the extracted core beside the schematic's; docs/lna_core.png
#   make model CORNER=NAME   the model fitted from its block benches at the corner: its parameters, gain, NF,
#                            S11 and IIP3 (NF and S11 beside the noise and s11 benches'), and its agreement
#                            with the transistors at codes 0, 16, 32, 48, 63 and the worst code
#   make flow                the kit's stock OpenROAD flow on the calibration logic sar_cal (slack, DRC, antenna)
#   make mc                  trim bench with 64 mismatch samples at tt and ss_cold, report in docs/mc.md
#   make datasheet           docs/datasheet.md and its PNGs from the last sign-off run (RUN=FOLDER for another)
#   make test                pytest, the core's sign-off, the whole sign-off (signoff run), the pending list
#   make rx                  what-if: NF, gain and S11 at tt and ss_hot on the core's resistance extraction beside
#                            the capacitance-only core's, the drawn wiring as lumped resistors, and the cost by
#                            net group (benches/rx.mk; build/rx/rx.txt, which the datasheet reads)
#   make netlist | venv | cosim | rtl-bench | rtl-reset | layout-gds
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lna_core core_passives rf_input bias_mirror idac6 cal_comparator sf_buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)
VENV := build/venv
PY := $(VENV)/bin/python
CONFIG := signoff/esker_wake.toml
CORE_CONFIG := signoff/lna_core.toml
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
CORNER ?= tt

# A corner is checked before anything builds (DR-16): `make wake CORNER=nokit` stops here, and so
# does `make model CORNER=nokit`.
ifneq ($(filter wake model,$(MAKECMDGOALS)),)
ifneq ($(words $(CORNER))$(filter $(CORNER),$(CORNERS)),1$(CORNER))
$(error unknown corner '$(CORNER)'; the corners are: $(CORNERS))
endif
endif

.PHONY: typ wake model test netlist venv cosim
netlist: $(NETLISTS)

# xschem needs a ~/.xschem folder (an empty HOME has none) and undo in memory when many start at once.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat build/netlist/$*.log; exit 1; }

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

-include rtl/rtl.mk
-include layout/layout.mk
-include docs/docs.mk
-include flow/flow.mk
-include benches/rx.mk

# What every simulation of the LNA needs: the leaf netlists, the venv, the d_cosim library, and the
# core's GDS (signoff/esker_wake.toml gives the core its layout, so each bench simulates it extracted).
inputs: netlist venv cosim layout-gds
.PHONY: inputs layout mc

# The typical corner's four figures, each from its own bench (signoff sim), as `name = value`, printed
# whatever the rows say; then each row that missed at tt, by name. signoff sim exits 1 when a row misses:
# that alone is not a failure of make typ, but a missing figure, or an exit with no missed row (a crash, a
# bench that did not run), is.
typ: inputs
	@signoff sim $(CONFIG) ac noise s11 power --corner tt --samples 0 --out build/typ >build/typ.log 2>&1; rc=$$?; \
	  python3 benches/figures.py build/typ.log gain_db nf_db s11_max_db p_active_mw || { tail -30 build/typ.log; exit 1; }; \
	  missed=$$(grep -E '^row [^ ,]+, missed' build/typ.log); \
	  if [ -n "$$missed" ]; then echo "rows missed at tt (signoff/pending says why):"; echo "$$missed" | sed 's/^/  /'; \
	  elif [ $$rc -ne 0 ]; then tail -30 build/typ.log; exit 1; fi

wake: inputs
	@signoff sim $(CONFIG) wake --corner $(CORNER) --out build/wake-$(CORNER) >build/wake-$(CORNER).log 2>&1 || { tail -30 build/wake-$(CORNER).log; exit 1; }
	@python3 benches/figures.py build/wake-$(CORNER).log t_settle_us code done
	@$(PY) benches/plot_wake.py build/wake-$(CORNER) build/wake-$(CORNER).png

# The model and, beside its NF and S11, the noise and s11 benches at the same corner (signoff sim runs
# the three at once); then the report from the model's model.json and the benches' figures.
model: inputs
	@echo "make model: fitting the model at $(CORNER) (block benches, then the whole LNA at 64 codes; about 3 minutes)"
	@signoff sim $(CONFIG) model noise s11 --corner $(CORNER) --samples 0 --out build/model-$(CORNER) >build/model-$(CORNER).log 2>&1 || { tail -30 build/model-$(CORNER).log; exit 1; }
	@$(PY) model/bench.py --report build/model-$(CORNER)

# The core drawn and checked, then the typical corner's gain, NF and S11 on the extracted core beside
# the schematic's (the same benches with --schematic).
layout: inputs layout-check layout-png
	@signoff sim $(CONFIG) ac noise s11 --corner tt --samples 0 --out build/layout-ext >build/layout-ext.log 2>&1 || { tail -30 build/layout-ext.log; exit 1; }
	@signoff sim $(CONFIG) ac noise s11 --corner tt --samples 0 --schematic --out build/layout-sch >build/layout-sch.log 2>&1 || { tail -30 build/layout-sch.log; exit 1; }
	@python3 benches/figures.py build/layout-ext.log gain_db nf_db s11_max_db >build/layout-ext.fig
	@python3 benches/figures.py build/layout-sch.log gain_db nf_db s11_max_db >build/layout-sch.fig
	@echo "at tt, extracted core | schematic core"; paste -d'|' build/layout-ext.fig build/layout-sch.fig | sed 's/|/  |  /'

mc: inputs
	python3 docs/mc.py

# pytest, the pending list, the core's sign-off, then the whole sign-off: each must end SIGNOFF PASS, or
# OPEN with everything that failed on the pending list. Both stream their output as they run.
test: inputs
	$(PY) -m pytest -q tests
	@test -f signoff/pending || { echo "signoff/pending is missing"; exit 1; }
	@echo "--- signoff/pending (what is not met or not built yet)"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || echo "(empty)"
	set -o pipefail; signoff run $(CORE_CONFIG) -j $$(nproc) 2>&1 | tee build/signoff-core.log; rc=$$?; \
	  tail -1 build/signoff-core.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' && [ $$rc = 0 ]
	set -o pipefail; signoff run $(CONFIG) -j $$(nproc) 2>&1 | tee build/signoff.log; rc=$$?; \
	  tail -1 build/signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' && [ $$rc = 0 ]
