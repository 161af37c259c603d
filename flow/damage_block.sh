#!/bin/bash
# Damaged copy for the block flow: one cell's LEF pin moved off its drawn shape; a small block
# (same generator, same flow, same checks) is routed once with the good LEF and once with the damaged
# LEF, and both are merged with the real cell GDS and checked. A check counts as having caught the
# damage only if it PASSES on the good block (the full block's GOOD_RESULTS/block_<check>.txt and the
# small good copy) and FAILS on the damaged copy; the verdict names the checks that did.
# (The small block keeps this under a minute; the full block's detailed route takes minutes.)
# usage: damage_block.sh DIR VERILOG "LEF..." "GDS..." "SPICE..." GOOD_RESULTS_DIR RESULT
dir=$1; v=$2; lefs=$3; gds=$4; spice=$5; good=$6; res=$7
here=$(cd "$(dirname "$0")" && pwd)
checks="route drc_magic drc_klayout lvs"
rm -rf "$dir"; mkdir -p "$dir/good" "$dir/damaged"
fail() { echo "FAIL $*" > "$res"; head -1 "$res"; exit 1; }
for c in $checks; do
  [ -s "$good/block_$c.txt" ] || fail "no good-block result $good/block_$c.txt to compare with"
done
what=$(python3 "$here/damage_lef.py" "$dir/damaged/damaged.lef" $lefs) || fail "could not damage LEF"
src=$(echo "$what" | awk '{print $5}')
dlefs=""
for l in $lefs; do if [ "$l" = "$src" ]; then dlefs="$dlefs $dir/damaged/damaged.lef"; else dlefs="$dlefs $l"; fi; done
what=$(echo "$what" | awk '{print $1, "pin", $2, "moved by (" $3 ", " $4 ") um"}')

# route + sign-off one copy; one verdict file per check (FAIL written when a step could not run)
copy() {
  local d=$1 l=$2
  if NUM_CORES=1 DRT_END_ITER=$3 "$here/run_block.sh" "$d" "$v" "$l" > "$d/run.log" 2>&1; then
    python3 "$here/route_check.py" "$d/openroad.log" "$d/drt_drc.rpt" > "$d/route.txt"
    if "$here/check_block.sh" merge "$d" /dev/null "$l" "$gds" "" > /dev/null; then
      "$here/check_block.sh" drc_magic "$d" "$d/drc_magic.txt" "" "" "" > /dev/null
      "$here/check_block.sh" drc_klayout "$d" "$d/drc_klayout.txt" "" "" "" > /dev/null
      "$here/check_block.sh" lvs "$d" "$d/lvs.txt" "" "" "$spice" > /dev/null
    else
      for c in drc_magic drc_klayout lvs; do echo "FAIL merge failed" > "$d/$c.txt"; done
    fi
  else
    for c in $checks; do echo "FAIL OpenROAD stopped: $(grep -m1 '^\[ERROR' "$d/openroad.log")" > "$d/$c.txt"; done
  fi
}
# The damaged copy gets the detailed-route iterations the good copy needed, no more: left alone it
# spent 7 of its 8 minutes in a stubborn-tiles iteration on 2 violations.
copy "$dir/good" "$lefs" ""
iters=$(grep -c 'DRT-0195\] Start' "$dir/good/openroad.log")
copy "$dir/damaged" "$dlefs" $((iters > 0 ? iters - 1 : 0))

caught=(); ignored=()
for c in $checks; do
  g=$(head -1 "$good/block_$c.txt"); s=$(head -1 "$dir/good/$c.txt" 2>/dev/null); d=$(head -1 "$dir/damaged/$c.txt" 2>/dev/null)
  case "${g%% *}/${s%% *}/${d%% *}" in
    PASS/PASS/FAIL) caught+=("$c: ${d:0:110}") ;;
    FAIL/*|*/FAIL/*) ignored+=("$c(fails on a good block)") ;;
  esac
done
if [ ${#caught[@]} -gt 0 ]; then
  echo "PASS damaged LEF ($what) caught by ${#caught[@]} check(s) that pass on the good block: $(IFS='|'; echo "${caught[*]}")${ignored:+; not counted: ${ignored[*]}}" > "$res"
else
  echo "FAIL damaged LEF ($what) not caught by any check that passes on the good block${ignored:+; not counted: ${ignored[*]}}" > "$res"
fi
for c in $checks; do
  echo "$c: full good: $(head -1 "$good/block_$c.txt") | small good: $(head -1 "$dir/good/$c.txt" 2>/dev/null) | damaged: $(head -1 "$dir/damaged/$c.txt" 2>/dev/null)"
done >> "$res"
head -1 "$res"
grep -q ^PASS "$res"
