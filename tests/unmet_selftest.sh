#!/bin/bash
# The UNMET program on the fixture tests/cases/unmet (a spec in which every row holds) and on damaged
# copies of it, each of which must list exactly the row it breaks. Prints one PASS/FAIL line and the cases.
#   tests/unmet_selftest.sh WORKDIR
set -u
W=${1:?usage: unmet_selftest.sh WORKDIR}
F=tests/cases/unmet
C=glimmet_tc__inv_1
rm -rf "$W"; mkdir -p "$W"
run() {  # run DIR: unmet.py on a copy of the fixture
    python3 tests/unmet.py --spec "$1/spec" --results "$1/results" --figures "$1/figures" \
        --lef "$1/lef/glimmet_sc7t.lef" --libdir "$1/lib" --block-def "$1/block/routed_def.txt" --flow-dir "$1/flow"
}
fails=0; log=""
check() {  # check NAME EDIT EXPECT-REGEX ROWS: copy the fixture, apply EDIT in it, expect the regex and ROWS rows
    local name=$1 edit=$2 expect=$3 rows=$4 d=$W/$1
    cp -r $F "$d"
    (cd "$d" && eval "$edit")
    out=$(run "$d" 2>&1); rc=$?
    if [ $rc -eq 0 ] && echo "$out" | grep -qE "$expect" && echo "$out" | grep -q "^UNMET: $rows rows"; then
        log+="  ok   $name"$'\n'
    else
        fails=$((fails+1)); log+="  FAIL $name (rc $rc): $(echo "$out" | tr '\n' '|' | cut -c1-300)"$'\n'
    fi
}
check held        ":"                                                             "^UNMET: 0 rows"                       0
check extra-cell  "printf 'glimmet_tc__extra_1\tinverter\t1\tbrief\tx\n' >> spec/cells.tsv" \
                  "^UNMET cells.tsv glimmet_tc__extra_1 target .* now not built$"                                          1
check target-met  "sed -i 's/\t3.284\t/\t3.285\t/' spec/figures.tsv"            "^UNMET: 0 rows"                       0
check target-not  "sed -i 's/\t3.284\t/\t3.283\t/' spec/figures.tsv"            "^UNMET figures.tsv area-inv1 .* now 3.2844" 1
check cell-fail   "echo 'FAIL damaged' > results/lvs__$C.txt"                    "^UNMET cells.tsv $C .*failed lvs"     1
check fault-half  "rm results/damage_space-li1_drc_klayout__$C.txt"             "^UNMET faults.tsv space-li1 .*not made for drc_klayout" 1
check fault-miss  "echo 'FAIL missed' > results/damage_space-li1_drc_magic__$C.txt" "^UNMET faults.tsv space-li1 .*missed 1 of 2" 1
check sdc-off     "sed -i 's/-period 5.0/-period 5.1/' flow/block.sdc"           "^UNMET block.tsv clock_period target 5.0 ns now 5.1" 1
check corner-off  "rm flow/corners.tcl"                                           "^UNMET block.tsv corner:tt_025C_1v80" 1
check gate-held   "printf 'input-missing\tevery gate\tx\trequired\n' >> spec/faults.tsv; for g in \$(ls results | grep -v '^damage_' | sed 's/__.*//' | sort -u); do echo PASS > results/damage_input-missing_\${g}-x__$C.txt; done" \
                  "^UNMET: 0 rows"                                                                                           0
check gate-half   "printf 'input-missing\tevery gate\tx\trequired\n' >> spec/faults.tsv; echo PASS > results/damage_input-missing_lvs-x__$C.txt" \
                  "^UNMET faults.tsv input-missing .*caught by lvs-x; not made for build,char_arc,.*,drc_klayout,drc_magic,lef,lef_committed,xor$" 1
check cell-held   "printf 'lef-size\tLEF check\tx\trequired\n' >> spec/faults.tsv; echo PASS > results/damage_lef-size_lef-larger__$C.txt" \
                  "^UNMET: 0 rows"                                                                                           0
check cell-half   "printf 'lef-size\tLEF check\tx\trequired\n' >> spec/faults.tsv; echo PASS > results/damage_lef-size_lef-larger__$C.txt; sed -i 's/^END LIBRARY/MACRO glimmet_tc__inv_2\nEND glimmet_tc__inv_2\nEND LIBRARY/' lef/glimmet_sc7t.lef" \
                  "^UNMET faults.tsv lef-size .*now made on 1 of 2 cells \(every cell\); not on glimmet_tc__inv_2$"          1
check cell-unjudged "printf 'device-w\tLVS\tx\trequired\n' >> spec/faults.tsv; echo PASS > results/damage_device-w_lvs-1.011__$C.txt" \
                  "^UNMET faults.tsv device-w .*now not judged: no device count \(figure transistors\) of $C$"             1
check cpu-over    "sed -i 's/\t42.0\t/\t110.5\t/' figures/cells.tsv"            "^UNMET figures.tsv suite-cpu .* now 110.5" 1
# bad input stops with file:line
d=$W/bad-figure; cp -r $F "$d"; printf 'area\tx\t-\tabc\tum2\n' >> "$d/figures/cells.tsv"
out=$(run "$d" 2>&1); rc=$?
if [ $rc -eq 2 ] && echo "$out" | grep -q "figures/cells.tsv:3: value 'abc' is not a number"; then log+="  ok   bad-figure"$'\n'
else fails=$((fails+1)); log+="  FAIL bad-figure (rc $rc): $out"$'\n'; fi
n=$(printf '%s' "$log" | grep -c .)
if [ $fails -eq 0 ]; then echo "PASS UNMET program: $n cases (held spec lists nothing; each damaged copy lists its row)"
else echo "FAIL UNMET program: $fails of $n cases wrong"; fi
printf '%s' "$log"
