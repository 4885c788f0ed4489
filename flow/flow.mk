# flow/flow.mk: the OpenROAD flow of the calibration logic sar_cal, included by the project's Makefile.
#   make flow       the kit's stock ORFS flow (platform ihp-sg13g2) on rtl/sar_cal.sv at 10 MHz, slow
#                   and fast Liberty corners with a 5 % derate, from a clean build/flow on two cores (no
#                   LVS); prints setup_slack_ns, hold_slack_ns, drc_violations and antenna_violations
#                   (flow/flow.sh, configuration flow/config.mk, constraints flow/sar_cal.sdc)
#   make flow-png   docs/sar_cal_routed.png from the last run's 6_final.gds (KLayout's Python module)
FLOW_GDS := build/flow/results/ihp-sg13g2/sar_cal/base/6_final.gds

.PHONY: flow flow-png
flow:
	@flow/flow.sh

flow-png:
	@test -f $(FLOW_GDS) || { echo "flow-png: no $(FLOW_GDS); run make flow first"; exit 1; }
	$(PYTHON_EXE) flow/render_png.py $(FLOW_GDS) docs/sar_cal_routed.png
