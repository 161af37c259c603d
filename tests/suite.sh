#!/bin/bash
# The whole suite (make test): every stage from an empty build, then the UNMET list and the tally.
# A stage that fails is a failed check even if it wrote no result. The suite's CPU time (user + system
# of every process it ran) is measured here, before the UNMET list that reports it as figure suite-cpu.
# env: BUILD NPROC LIBFFS LIBHARD (from the Makefile)
set -u
B=${BUILD:-build}
J=${NPROC:-$(nproc)}
R=$B/results
rm -rf "$B/cells" "$R" "$B/signoff" "$B/damage" "$B/figures"
mkdir -p "$R" "$B/figures"

stage() {  # stage NAME MAKE-ARGS...
    local name=$1; shift
    echo "== $name"
    if make --no-print-directory "$@"; then echo "PASS make $name" > "$R/stage__$name.txt"
    else echo "FAIL make $name exited non-zero" > "$R/stage__$name.txt"; fi
}

stage spec "$R/spec__copy.txt"
stage cells -k -j"$J" cells
stage lef-check lef-check
stage synth-errors synth-errors
stage signoff -k -j"$J" signoff
stage char-check -k -j"$J" char-check
stage block-signoff -k block-signoff
stage bench-check -k -j"$J" bench-check BENCH_FFS="${LIBFFS:-}" BENCH_HARD="${LIBHARD:-}"
stage reports reports
stage unmet-selftest "$R/unmet_selftest__cases.txt"

# user and system time of all finished children (and theirs), as bash's `times` prints them
# (`times` in this shell, not in a pipe: a subshell has no children of its own)
times > "$B/times.txt"
cpu=$(awk -f tests/times_min.awk "$B/times.txt")
printf 'suite_cpu\tsuite\t-\t%s\tmin\n' "$cpu" > "$B/figures/suite.tsv"
echo "suite CPU time: $cpu min (user + system of every process the suite ran)"

echo "== UNMET"
make --no-print-directory unmet
tests/summarize.sh "$R"
