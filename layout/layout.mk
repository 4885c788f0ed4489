# The drawn core, lna_core (included by the Makefile; also runs alone as make -f layout/layout.mk).
#   make layout-gds     build/layout/lna_core.gds from layout/lna_core.tcl (Magic in batch, the kit's tech)
#   make layout-check   signoff run signoff/lna_core.toml (DRC, LVS, extraction, the core's bench, the drawn
#                       bench and the fault), then the DRC error count, the LVS result, the extracted wiring
#                       capacitance and the drawn bench's figures (wiring resistance, tie distance, P/N
#                       coupling; layout/drawn.py, run in the venv)
#   make layout-png     docs/lna_core.png, the layout drawn by KLayout's Python module
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
LAYOUT_MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS := build/layout/lna_core.gds
LAYOUT_CONFIG := signoff/lna_core.toml
LAYOUT_JOBS ?= 2

.PHONY: layout-gds layout-check layout-png

layout-gds: $(LAYOUT_GDS)

# The GDS depends on the script and the kit's Magic setup alone. Magic reads stdin after a script that
# fails, so stdin is empty; the script writes the GDS last, so a GDS is there only if it ran through.
$(LAYOUT_GDS): layout/lna_core.tcl $(LAYOUT_MAGICRC)
	@mkdir -p $(@D)
	@rm -f $@
	@magic -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) layout/lna_core.tcl </dev/null >$(@D)/lna_core.log 2>&1; \
	  test -s $@ && grep -q '^lna_core: wrote' $(@D)/lna_core.log || { tail -20 $(@D)/lna_core.log; echo "magic wrote no $@"; rm -f $@; exit 1; }
	@grep '^lna_core:' $(@D)/lna_core.log

layout-check: $(LAYOUT_GDS) build/netlist/lna_core.spice
	@signoff run $(LAYOUT_CONFIG) -j $(LAYOUT_JOBS) >build/layout/check.log 2>&1; rc=$$?; \
	  grep -v '^\s*$$' build/layout/check.log | tail -n 25; \
	  $(PYTHON_EXE) layout/check_report.py build/signoff/lna_core/report.json || rc=1; exit $$rc

layout-png: docs/lna_core.png

docs/lna_core.png: $(LAYOUT_GDS) layout/render_png.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/render_png.py $< $@ 520
