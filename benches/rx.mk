# benches/rx.mk: the drawn wiring's whole cost in NF and gain (review DR-34), what-if runs beside the
# sign-off's capacitance-only rows (included by the project's Makefile; run from the project root).
#   make rx      on this commit's core (make layout-gds), at tt and ss_hot, two runs at once, under nice:
#     build/rx/commit.txt  the commit simulated (git rev-parse --short HEAD) and clean or dirty
#     build/rx/c       signoff sim signoff/esker_wake.toml ac noise s11: the sign-off's capacitance-only core
#     build/rx/rc      signoff sim signoff/what_if_rx.toml ac noise s11: the core's resistance and
#                      capacitance extraction (Magic's extresist, parasitics = "rc")
#     build/rx/check.txt   benches/rxnet.py check: the rc netlist against the c one (devices, nets,
#                      capacitance) and the wiring resistance of the RF nets solved from its resistors
#     build/rx/drawn.txt   the drawn bench (layout/drawn.py) on the same GDS and c netlist
#     build/rx/v/NAME  the benches ac and noise on a core netlist that benches/rxnet.py made (one variant
#                      each, signoff sim signoff/what_if_variant.toml -D variant=NAME):
#                        wired, wired_drains   the c core with the drawn bench's gate and source (and
#                                              drain) resistances as lumped resistors at its ports
#                        asis                  the rc core as it is (must give the rc run's figures)
#                        short_GROUP           the rc core with the resistors of one net group shorted
#     build/rx/split_CORNER.txt  the rc core's resistors' own noise by net group (benches/rxnet.py split)
#     build/rx/model   signoff sim signoff/esker_wake.toml model: the model's wiring terms per ohm
#     build/rx/rx.txt  the summary (benches/rxreport.py), printed; docs/datasheet.py reads it
# About 40 minutes (RX_J=2); RX_J=6 on an idle machine takes less. RX_CORNERS and RX_VARIANTS narrow it while working (the summary then says what is
# missing and fails). Nothing here is a sign-off row; the sign-off's benches keep capacitance only.
RX := build/rx
RX_CORNERS ?= tt,ss_hot
RX_J ?= 2                      # runs at once within each signoff sim (each has at most 6: 3 benches x 2 corners)
RX_SIM := nice -n 19 signoff sim
RX_SHORTS := gate:GP,GN source:SP,SN drain:DP,DN xp:xp,xn vcg:vcg tail:TAIL vbg:VBG \
             other:VTAIL,VSS,EN,enb,rt,rx,REP,VDD all:all
RX_VARIANTS ?= wired wired_drains asis $(foreach s,$(RX_SHORTS),short_$(firstword $(subst :, ,$(s))))

.PHONY: rx rx-runs rx-variants rx-model rx-report

rx: rx-runs rx-variants rx-model rx-report

# A run that fails stops make rx with its log's tail. signoff sim exits 1 when a row of the included
# limits misses (nf_budget at tt does today): that alone is no failure here, since no row is judged,
# but an exit with no missed row, or a row not measured, is; rxreport.py then needs every figure.
define rx_sim
$(RX_SIM) $(1) --corner $(RX_CORNERS) --samples 0 -j $(RX_J) --out $(2) >$(2).log 2>&1; rc=$$?; \
  if [ $$rc -ne 0 ] && { ! grep -qE '^row [^ ,]+, missed' $(2).log || grep -qE '^row [^ ,]+, not measured' $(2).log; }; \
  then tail -30 $(2).log; exit 1; fi
endef

# The commit that the runs simulate (and whether the tree had uncommitted changes), read by the summary.
rx-runs: inputs
	@mkdir -p $(RX)
	@{ git rev-parse --short HEAD; git status --porcelain --untracked-files=no | grep -q . && echo dirty || echo clean; } >$(RX)/commit.txt
	@echo "make rx: the capacitance-only core (signoff/esker_wake.toml) at $(RX_CORNERS)"
	@$(call rx_sim,$(CONFIG) ac noise s11,$(RX)/c)
	@echo "make rx: the rc extraction (signoff/what_if_rx.toml) at $(RX_CORNERS)"
	@$(call rx_sim,signoff/what_if_rx.toml ac noise s11,$(RX)/rc)
	@$(PY) benches/rxnet.py check $(RX)/rc/netlists/lna_core.spice $(RX)/c/netlists/lna_core.spice >$(RX)/check.txt || { cat $(RX)/check.txt; exit 1; }
	@$(PY) layout/drawn.py $(LAYOUT_GDS) $(RX)/c/netlists/lna_core.spice >$(RX)/drawn.txt || { cat $(RX)/drawn.txt; exit 1; }
	@for c in $$(echo $(RX_CORNERS) | tr , ' '); do \
	  $(PY) benches/rxnet.py split $(RX)/rc/netlists/lna_core.spice $(RX)/rc/spec/noise/$$c >$(RX)/split_$$c.txt || { cat $(RX)/split_$$c.txt; exit 1; }; done

rx-variants: rx-runs
	@mkdir -p $(RX)/core
	@$(PY) benches/rxnet.py wired $(RX)/c/netlists/lna_core.spice $(RX)/drawn.txt $(RX)/core/wired.spice
	@$(PY) benches/rxnet.py wired $(RX)/c/netlists/lna_core.spice $(RX)/drawn.txt $(RX)/core/wired_drains.spice drains
	@cp $(RX)/rc/netlists/lna_core.spice $(RX)/core/asis.spice
	@$(foreach s,$(RX_SHORTS),$(PY) benches/rxnet.py short $(RX)/rc/netlists/lna_core.spice \
	  $(RX)/core/short_$(firstword $(subst :, ,$(s))).spice $(lastword $(subst :, ,$(s))) || exit 1;)
	@for v in $(RX_VARIANTS); do \
	  echo "make rx: variant $$v at $(RX_CORNERS)"; \
	  $(PY) benches/rxnet.py decks $(RX)/core/$$v.spice $(RX)/v/$$v >/dev/null || exit 1; \
	  $(call rx_sim,signoff/what_if_variant.toml ac noise -D variant=$$v,$(RX)/run_$$v); done

rx-model: inputs
	@mkdir -p $(RX)
	@echo "make rx: the model bench at $(RX_CORNERS) (its wiring terms per ohm)"
	@$(call rx_sim,$(CONFIG) model,$(RX)/model)

rx-report:
	@$(PY) benches/rxreport.py $(RX) $(RX_CORNERS) $(RX_VARIANTS)
