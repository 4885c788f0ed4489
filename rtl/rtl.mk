# rtl/rtl.mk: rules for the calibration logic sar_cal, included by the project's Makefile.
# Run from the project root. Nothing here reads HOME; Verilator builds with -j 2 and the
# compiler's defaults (no -march=native).
#   make rtl-bench   Verilator bench (rtl/tb/), prints `failures = N`
#   make rtl-reset   Icarus (four-state) reset test of sar_cal (rtl/tb/tb_sar_cal_reset.sv), prints
#                    `reset_failures = N` and last `unknown_outputs = N`
#   make rtl-cosim   build/rtl/sar_cal_cosim.so for ngspice d_cosim (spice/sar_cal.sp); `cosim`
#                    is the same
#   make rtl-smoke   ngspice deck tests/cases/cosim_smoke.sp on that library
#   make rtl-lint    verilator -Wall lint of the synthesisable sources

RTL_SRC      := rtl/sar_cal.sv
RTL_COSIM    := rtl/sar_cal_cosim.sv
RTL_TB       := rtl/tb/tb_sar_cal.sv
RTL_RESET_TB := rtl/tb/tb_sar_cal_reset.sv
RTL_OUT      := build/rtl
RTL_SO       := $(RTL_OUT)/sar_cal_cosim.so
RTL_TB_BIN   := $(RTL_OUT)/tb/obj/tb_sar_cal
RTL_VFLAGS   := -j 2
# Runs of the bench: Verilator's default zero initialisation (what d_cosim gets), then random
# register initialisation with three fixed seeds after two CLK edges with EN low, then random
# initialisation with four more fixed seeds and no CLK edge before EN rises (DR-14: EN low from
# t = 0 gives no reset edge, so only the level of EN can clear the registers).
RTL_TB_RUNS  := zero: rand1:+verilator+rand+reset+2,+verilator+seed+1,+clocked_start \
                rand2:+verilator+rand+reset+2,+verilator+seed+2,+clocked_start \
                rand3:+verilator+rand+reset+2,+verilator+seed+3,+clocked_start \
                noclk4:+verilator+rand+reset+2,+verilator+seed+4 \
                noclk5:+verilator+rand+reset+2,+verilator+seed+5 \
                noclk6:+verilator+rand+reset+2,+verilator+seed+6 \
                noclk7:+verilator+rand+reset+2,+verilator+seed+7

.PHONY: rtl-bench rtl-reset rtl-cosim cosim rtl-smoke rtl-lint

rtl-lint:
	verilator --lint-only -Wall $(RTL_SRC)
	verilator --lint-only -Wall --top-module sar_cal_cosim $(RTL_COSIM) $(RTL_SRC)

# The bench: one binary, run once per initialisation; the failures of all runs are added up
# into one `failures = N` line. A run that prints no failures line makes the rule fail.
$(RTL_TB_BIN): $(RTL_SRC) $(RTL_TB) rtl/rtl.mk
	@mkdir -p $(RTL_OUT)/tb
	@verilator --binary --timing --timescale 1ns/1ps $(RTL_VFLAGS) --top-module tb_sar_cal \
	  --Mdir $(RTL_OUT)/tb/obj -o tb_sar_cal $(RTL_SRC) $(RTL_TB) \
	  >$(RTL_OUT)/tb/build.log 2>&1 || { cat $(RTL_OUT)/tb/build.log; exit 1; }

rtl-bench: $(RTL_TB_BIN)
	@total=0; \
	for run in $(RTL_TB_RUNS); do \
	  name=$${run%%:*}; args=$$(echo "$${run#*:}" | tr ',' ' '); \
	  log=$(RTL_OUT)/tb/$$name.log; \
	  $(RTL_TB_BIN) $$args >$$log 2>&1 || { cat $$log; echo "rtl bench run $$name did not finish"; exit 1; }; \
	  n=$$(sed -n 's/^failures = \([0-9][0-9]*\)$$/\1/p' $$log); \
	  [ -n "$$n" ] || { cat $$log; echo "rtl bench run $$name printed no failures line"; exit 1; }; \
	  grep '^FAIL' $$log | head -20; \
	  echo "run $$name: $$n failed, $$(sed -n 's/^sar_cal bench: //p' $$log | tr '\n' ';')"; \
	  total=$$((total + n)); \
	done; \
	echo "failures = $$total"

# The reset test (architecture "Benches and sign-off", row rtl_reset; DR-14): Icarus starts every
# register at x. Compiled on every run (under a second), so that a changed source is never run
# from an old build. The bench lists its figures last, `unknown_outputs = N` the last of them; a
# missing Icarus, a failed compile, a run that does not finish or prints no such line makes the
# rule fail. The tb comes first on the command line: sar_cal takes its timescale.
RTL_RESET_OUT := $(RTL_OUT)/reset
rtl-reset:
	@command -v iverilog >/dev/null && command -v vvp >/dev/null \
	  || { echo "rtl-reset: Icarus Verilog (iverilog and vvp) is not installed"; exit 1; }
	@rm -rf $(RTL_RESET_OUT) && mkdir -p $(RTL_RESET_OUT)
	@echo "rtl-reset: $$(iverilog -V 2>/dev/null | head -1)"
	@iverilog -g2012 -Wall -Wno-timescale -o $(RTL_RESET_OUT)/tb_sar_cal_reset.vvp \
	  $(RTL_RESET_TB) $(RTL_SRC) >$(RTL_RESET_OUT)/build.log 2>&1 \
	  || { cat $(RTL_RESET_OUT)/build.log; echo "rtl-reset: iverilog failed"; exit 1; }
	@vvp -n $(RTL_RESET_OUT)/tb_sar_cal_reset.vvp >$(RTL_RESET_OUT)/run.log 2>&1 \
	  || { cat $(RTL_RESET_OUT)/run.log; echo "rtl-reset: the run did not finish"; exit 1; }
	@grep -E '^(unknown output|reset failure) ' $(RTL_RESET_OUT)/run.log | head -20; \
	  grep -E '^[a-z_0-9]+ = -?[0-9]+$$' $(RTL_RESET_OUT)/run.log >$(RTL_RESET_OUT)/figures.txt; \
	  tail -1 $(RTL_RESET_OUT)/figures.txt | grep -q '^unknown_outputs = [0-9][0-9]*$$' \
	  || { cat $(RTL_RESET_OUT)/run.log; echo "rtl-reset: the run printed no unknown_outputs line"; exit 1; }; \
	  cat $(RTL_RESET_OUT)/figures.txt

# d_cosim library. vlnggen names its output after the first argument that ends in .v, so it is
# given a stub sar_cal_cosim.v that includes the two sources (parsed as SystemVerilog, -sv).
# It runs in its own folder: it refuses to start where an inputs.h exists and writes there.
rtl-cosim cosim: $(RTL_SO)

$(RTL_SO): $(RTL_SRC) $(RTL_COSIM) rtl/rtl.mk
	@rm -rf $(RTL_OUT)/vlnggen && mkdir -p $(RTL_OUT)/vlnggen
	@printf '%s\n' '// Written by rtl/rtl.mk: the name of this file names the library.' \
	  '`include "sar_cal.sv"' '`include "sar_cal_cosim.sv"' >$(RTL_OUT)/vlnggen/sar_cal_cosim.v
	@cd $(RTL_OUT)/vlnggen && ngspice vlnggen -- -sv $(RTL_VFLAGS) --top-module sar_cal_cosim \
	  -I$(CURDIR)/rtl sar_cal_cosim.v </dev/null >vlnggen.log 2>&1; \
	  [ -f sar_cal_cosim.so ] || { cat vlnggen.log; echo "vlnggen wrote no sar_cal_cosim.so"; exit 1; }
	@mv $(RTL_OUT)/vlnggen/sar_cal_cosim.so $@

# Smoke deck: $ROOT substituted into copies of the deck and of spice/sar_cal.sp.
rtl-smoke: $(RTL_SO)
	@mkdir -p $(RTL_OUT)/smoke
	@sed 's|\$$ROOT|$(CURDIR)|g' spice/sar_cal.sp >$(RTL_OUT)/smoke/sar_cal.sp
	@sed -e 's|\$$ROOT/spice/sar_cal.sp|$(CURDIR)/$(RTL_OUT)/smoke/sar_cal.sp|' \
	  -e 's|\$$ROOT|$(CURDIR)|g' tests/cases/cosim_smoke.sp >$(RTL_OUT)/smoke/cosim_smoke.sp
	@cd $(RTL_OUT)/smoke && ngspice -b cosim_smoke.sp </dev/null >cosim_smoke.log 2>&1 \
	  || { cat cosim_smoke.log; exit 1; }
	@grep -E '^[a-z_0-9]+ = ' $(RTL_OUT)/smoke/cosim_smoke.log
