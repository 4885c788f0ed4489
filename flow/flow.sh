#!/usr/bin/env bash
# flow/flow.sh: the kit's stock OpenROAD flow (ORFS in $FLOW_HOME, platform ihp-sg13g2) on sar_cal,
# then its figures as `name = number` lines, each read from the routed design:
#   setup_slack_ns      worst setup slack, slow Liberty alone, 5 % derate, extracted parasitics
#   hold_slack_ns       worst hold slack, fast Liberty alone, 5 % derate, extracted parasitics
#   drc_violations      detailed route's final count of DRC violations
#   antenna_violations  nets that break the antenna rule (check_antennas on 6_final.odb)
#   leakage_uw          leakage power of the routed block from the slow Liberty (1.08 V, 125 C), the
#                       hottest of the kit's standard-cell Liberty files; leakage_typ_uw from the
#                       typical one (1.20 V, 25 C), run as a third query
# Everything is written under build/flow (run from a clean one on every call). A missing report or a
# number that can't be read prints no figure and exits non-zero.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
cores=2   # it runs beside the analog benches
[ -n "${FLOW_HOME:-}" ] || { echo "flow: FLOW_HOME is not set (the ORFS flow directory of the kit)"; exit 1; }

rm -rf "$work" && mkdir -p "$work/runtime" && chmod 700 "$work/runtime"
# yosys keeps a history and KLayout a settings folder in HOME, and OpenROAD renders its report images
# offscreen with a Qt runtime folder: all of them go under build/flow, whatever HOME is (or if empty).
mkdir -p "$work/home"
export HOME=$work/home XDG_RUNTIME_DIR=$work/runtime
start=$(date +%s)
orfs=(make -f "$FLOW_HOME/Makefile" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES="$cores")
(cd "$work" && "${orfs[@]}" finish) >"$work/flow.log" 2>&1 \
  || { tail -40 "$work/flow.log"; echo "flow: the ORFS flow failed (log: build/flow/flow.log)"; exit 1; }
results=$work/results/ihp-sg13g2/sar_cal/base
logs=$work/logs/ihp-sg13g2/sar_cal/base
echo "flow: ORFS took $(( $(date +%s) - start )) s"

status=0
fail() { echo "flow: $*"; status=1; }

# Timing and antennas on 6_final.odb: one corner's Liberty alone, the project's SDC, RCX parasitics.
cat >"$work/figures.tcl" <<'TCL'
read_db $::env(FIG_ODB)
read_liberty $::env(FIG_LIB)
read_sdc $::env(FIG_SDC)
set_propagated_clock [all_clocks]
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules
# OpenSTA times with the extracted parasitics only once they are read back as SPEF.
write_spef $::env(FIG_SPEF)
read_spef $::env(FIG_SPEF)
report_parasitic_annotation
set kind $::env(FIG_KIND)
puts "figure $kind [sta::format_time [sta::worst_slack_cmd $kind] 4]"
report_checks -path_delay $kind -format full_clock_expanded -digits 3
if { $kind == "max" } { puts "figure antenna [check_antennas]" }
# Leakage power of the whole block from this corner's Liberty (its cells' leakage_power, averaged over
# their states as OpenSTA does with no activity file): the power-down estimate of the logic (DR-24).
puts "figure power_report"
report_power -digits 6
TCL
# The corners' Liberty as the flow's configuration names them.
orfs_var() { (cd "$work" && "${orfs[@]}" -s "print-$1") | sed -n "s/^$1: *//p" | xargs; }
for corner in slow:max fast:min typ:max; do
  name=${corner%%:*} kind=${corner#*:}
  if [ "$name" = typ ]; then lib=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
  else lib=$(orfs_var "$(echo "$name" | tr a-z A-Z)_LIB_FILES"); fi
  [ -f "$lib" ] || { fail "no single $name Liberty file in the flow's configuration: '$lib'"; continue; }
  (cd "$work" && FIG_ODB=$results/6_final.odb FIG_SDC=$root/flow/sar_cal.sdc FIG_LIB=$lib \
     FIG_KIND=$kind FIG_SPEF=$work/sta_$name.spef openroad -no_init -no_splash -exit -threads "$cores" figures.tcl) \
     >"$work/sta_$name.log" 2>&1 || fail "the $name-corner query failed (build/flow/sta_$name.log)"
done

num='^-?[0-9]+(\.[0-9]+)?$'
setup=$(sed -n 's/^figure max //p' "$work/sta_slow.log")
hold=$(sed -n 's/^figure min //p' "$work/sta_fast.log")
ant=$(sed -n 's/^figure antenna //p' "$work/sta_slow.log")
# The detailed route's last count, and its final report (one 'violation type' entry a violation).
drc=$(sed -n 's/.*Number of violations = \([0-9]*\)\..*/\1/p' "$logs/5_2_route.log" 2>/dev/null | tail -1)
drc_rpt=$work/reports/ihp-sg13g2/sar_cal/base/5_route_drc.rpt
if [ ! -f "$drc_rpt" ]; then drc=; fail "the detailed route wrote no DRC report"
elif [ "$(grep -c '^ *violation type' "$drc_rpt")" != "${drc:-x}" ]; then
  fail "the detailed route's last count (${drc:-none}) and its report ($(grep -c '^ *violation type' "$drc_rpt")) differ"; drc=; fi
[[ $setup =~ $num ]] && echo "setup_slack_ns = $setup" || fail "no setup slack in build/flow/sta_slow.log"
[[ $hold =~ $num ]] && echo "hold_slack_ns = $hold" || fail "no hold slack in build/flow/sta_fast.log"
[[ $drc =~ $num ]] && echo "drc_violations = $drc" || fail "no final DRC count in the detailed route's log"
[[ $ant =~ $num ]] && echo "antenna_violations = $ant" || fail "no antenna count in build/flow/sta_slow.log"
# Leakage in uW (OpenSTA gives watts, e.g. 1.23e-07); named with its Liberty's supply and temperature.
for c in slow:leakage_uw:1.08:125 typ:leakage_typ_uw:1.20:25; do
  IFS=: read -r name fig v t <<<"$c"
  # the Total row of report_power (after its marker line): Internal Switching Leakage Total, in watts
  w=$(sed -n '/^figure power_report/,$p' "$work/sta_$name.log" | awk '$1 == "Total" && NF >= 5 { print $4; exit }')
  if [[ $w =~ ^[0-9.]+([eE][-+]?[0-9]+)?$ ]]; then
    uw=$(python3 -c "print(f'{float(\"$w\")*1e6:.6g}')")
    echo "$fig = $uw"
    echo "flow: $fig from sg13g2_stdcell_${name} Liberty at $v V and $t C: $uw uW, $(python3 -c "print(f'{float(\"$w\")/$v*1e6:.4g}')") uA at $v V"
  else fail "no leakage power in build/flow/sta_$name.log"; fi
done
for c in slow:setup fast:hold; do
  path=$(awk '/^Startpoint:/ { s = $2 } /^Endpoint:/ { print s " -> " $2; exit }' "$work/sta_${c%%:*}.log")
  echo "flow: worst ${c#*:} path at the ${c%%:*} corner: ${path:-none reported}"
done
n=$(grep -A5 'sg13g2_dl[hl]rq_1 ' "$results/1_2_yosys.v" | grep -c '\.RESET_B(en)' || true)
echo "flow: $n latches of the synchroniser's latch copy have EN on their reset pin (1_2_yosys.v)"
echo "flow: took $(( $(date +%s) - start )) s in all"
exit $status
