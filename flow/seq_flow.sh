#!/bin/sh
# ----------------------------------------------------------------------------
# seq_flow.sh : fanif_seq through the stock ORFS flow
# ----------------------------------------------------------------------------
set -eu

# A short TMPDIR, because Yosys's abc hangs where TERM is unset or dumb
# and TMPDIR is long
export TMPDIR=/tmp
SEQ_ROOT=$(pwd)
export SEQ_ROOT
out=${SIGNOFF_DIR:-$SEQ_ROOT/build/seq_flow}
work=$out/orfs
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A

# Two threads at most, so the flow shares the machine with the other benches.
# nproc is asked without OMP_NUM_THREADS, which the sign-off sets to 1 for
# the simulators and which nproc would otherwise report.
cores=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
[ "$cores" -gt 2 ] && cores=2

fail() {
  echo "seq_flow.sh: $1" >&2
  exit 1
}

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$SEQ_ROOT/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="$cores" finish > "$out/flow.log" 2>&1; then
  tail -40 "$out/flow.log"
  fail "the flow failed, see $out/flow.log"
fi
echo "flow took $(( $(date +%s) - start )) s"

odb=$work/results/sky130hd/fanif_seq/base/6_final.odb
[ -s "$odb" ] || fail "no $odb"
grep '^Cell type report' -A40 "$work/logs/sky130hd/fanif_seq/base/6_report.log" \
  | sed '/^$/q' || true

# ----------------------------------------------------------------------------
# Timing and violations of the routed design
# ----------------------------------------------------------------------------
# Each corner has its own session with one Liberty view and its own RC rules
# (maximum with the slow views, minimum with the fast).
report=$out/report
mkdir -p "$report"
: > "$report/figures.txt"
for corner in ss_n40C_1v60:max ss_100C_1v60:max ff_n40C_1v95:min ff_100C_1v95:min; do
  name=${corner%%:*}
  layout=0
  [ "$name" = ss_n40C_1v60 ] && layout=1
  if ! env SEQ_CORNER="$name" SEQ_OUT="$report" SEQ_ODB="$odb" SEQ_LAYOUT=$layout \
      SEQ_LIB="$liberty/sky130_fd_sc_hd__$name.lib" \
      SEQ_RULES="$rules.${corner##*:}.calibre" \
      SEQ_SDC="$SEQ_ROOT/flow/fanif_seq.sdc" \
      openroad -no_init -no_splash -threads 1 -exit "$SEQ_ROOT/flow/seq_report.tcl" \
      > "$report/$name.log" 2>&1; then
    tail -20 "$report/$name.log"
    fail "openroad failed at $name, see $report/$name.log"
  fi
  if grep -q '^\[ERROR' "$report/$name.log"; then
    grep '^\[ERROR' "$report/$name.log"
    fail "openroad reported errors at $name"
  fi
  grep '^corner \|^layout ' "$report/$name.log" | tee -a "$report/figures.txt"
done

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# Counted as violations: markers of the router's own DRC on the routed
# design, nets that break the antenna rule, and the worst corner's count of
# max slew, max capacitance and max fanout violations.
[ -f "$report/route_drc.rpt" ] || fail "no routing DRC report"
drc=$(grep -c '^violation type' "$report/route_drc.rpt" || true)
awk -v drc="$drc" '
  function unread() { print "seq_flow.sh: unread line: " $0; bad = 1; exit 1 }
  $1 == "corner" {
    if (NF != 10 || $4 !~ /^-?[0-9]+\.[0-9]+$/ || $6 !~ /^-?[0-9]+\.[0-9]+$/ \
        || $8 !~ /^[0-9]+$/ || $10 !~ /^[0-9]+$/ || $4 > 1e9 || $6 > 1e9)
      unread()
    corners++
    bare += $10
    if (corners == 1 || $4 < setup) setup = $4
    if (corners == 1 || $6 < hold)  hold = $6
    if ($8 > electrical)            electrical = $8
  }
  $1 == "layout" {
    if (NF != 5 || $3 !~ /^[0-9]+$/ || $5 !~ /^[01]$/)
      unread()
    layouts++
    antennas = $3
    routed = $5
  }
  END {
    if (bad) exit 1
    if (corners != 4 || layouts != 1) { print "seq_flow.sh: missing corner results"; exit 1 }
    if (bare != 0)                    { print "seq_flow.sh: loaded nets without parasitics"; exit 1 }
    if (routed != 1)                  { print "seq_flow.sh: design not fully routed"; exit 1 }
    printf "routing DRC markers %d, antenna nets %d, electrical %d\n", drc, antennas, electrical
    printf "setup_slack_ns = %.3f\nhold_slack_ns = %.3f\nviolations = %d\n", setup, hold, drc + antennas + electrical
  }' "$report/figures.txt"
