#!/usr/bin/env bash
# ============================================================================
# run_encoder.sh: stock OpenROAD flow and corner STA of the encoder
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
design=$root/flow/encoder
work=${SIGNOFF_DIR:-$root/build/flow}
cores=${NUM_CORES:-1}
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() { echo "run_encoder: $*" >&2; exit 1; }

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold ORFS"
mkdir -p "$work"
work=$(cd "$work" && pwd)
case $work/ in
  "$root"/build/*) ;;
  "$root"/*|"$FLOW_HOME"/*|/opt/*) fail "work folder $work is inside the repository or the flow" ;;
esac

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------
orfs=$work/orfs
rm -rf "$orfs" "$work/sta" "$work/summary.txt"
mkdir -p "$orfs" "$work/sta"
start=$(date +%s)

(cd "$orfs" && make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$design/config.mk" WORK_HOME="$orfs" NUM_CORES="$cores" finish) \
  > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; fail "flow failed, see $work/flow.log"; }

flow_end=$(date +%s)

results=$orfs/results/sky130hd/encoder/base
reports=$orfs/reports/sky130hd/encoder/base
logs=$orfs/logs/sky130hd/encoder/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log" "$logs/6_report.log"; do
  [ -s "$file" ] || fail "missing $file"
done

# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------
# The last count that the detailed router logs is the final route's
violations=$(awk '/Number of violations =/ { count = $NF; sub(/\.$/, "", count) } END { print count }' "$logs/5_2_route.log")
[[ $violations =~ ^[0-9]+$ ]] || fail "no violation count in $logs/5_2_route.log"
if [ -f "$reports/5_route_drc.rpt" ]; then
  listed=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
  [ "$listed" -eq "$violations" ] || fail "route log gives $violations violations, its report lists $listed"
fi

# ----------------------------------------------------------------------------
# STA, one corner a session
# ----------------------------------------------------------------------------
# The library has no slow corner at -20 C and 1.71 V. cold takes the nearest,
# -40 C and 1.76 V.
for corner in slow cold fast; do
  case $corner in
    slow) lib=$libs/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    cold) lib=$libs/sky130_fd_sc_hd__ss_n40C_1v76.lib ;;
    fast) lib=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  ENCODER_CORNER=$corner ENCODER_LIB=$lib ENCODER_SDC=$design/constraint.sdc \
  ENCODER_ODB=$results/6_final.odb ENCODER_SPEF=$results/6_final.spef \
    openroad -no_init -no_splash -exit -threads 1 "$design/sta.tcl" \
    > "$work/sta/$corner.rpt" 2>&1 || { tail -n 20 "$work/sta/$corner.rpt" >&2; fail "STA failed at $corner"; }
done

end=$(date +%s)

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
worst=
for corner in slow cold fast; do
  report=$work/sta/$corner.rpt
  grep -q '^== check_setup' "$report" || fail "no constraint check in $report"
  if sed -n '/^== check_setup/,/^== worst/p' "$report" | grep -q '^Warning'; then
    fail "check_setup warns at $corner, see $report"
  fi
  for check in setup hold; do
    slack=$(awk -v key="corner_${corner}_${check}_slack_ns" '$1 == key { print $2 }' "$report")
    [[ $slack =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no $check slack in $report"
    if [ -z "$worst" ] || awk -v a="$slack" -v b="$worst" 'BEGIN { exit !(a < b) }'; then
      worst=$slack
    fi
    [ "$corner" = cold ] && echo "cold_${check}_slack_ns = $slack"
  done
done

# Worst paths, size and run time for the record
{
  for corner in slow cold fast; do
    awk -v corner="$corner" '
      /^== worst (setup|hold) path/ { check = $3 }
      /^Startpoint:/ { start = $2 }
      /^Endpoint:/   { end = $2 }
      /slack \((MET|VIOLATED)\)/ { printf "%s %s: %s to %s, slack %s ns\n", corner, check, start, end, $1 }
    ' "$work/sta/$corner.rpt"
  done
  awk '/^Cell type report/,/^ *Total/' "$logs/6_report.log"
  grep -m1 'Design area' "$logs/6_report.log" || true
  echo "flow $((flow_end - start)) s, STA $((end - flow_end)) s, on $cores core(s)"
} > "$work/summary.txt"

echo "worst_slack_ns = $worst"
echo "route_violations = $violations"
