#!/bin/sh
# A committed view (lef/*.lef, lib/*.lib, verilog/*.v) must be the file the build makes now, byte for byte.
#   uptodate.sh COMMITTED REGENERATED RESULT
#       RESULT gets PASS, or FAIL with the first line that differs; exit 1 on FAIL
#   uptodate.sh -damage lef|lib COMMITTED REGENERATED RESULT WORKDIR
#       the same comparison on copies of COMMITTED in WORKDIR: the copy with one number changed
#       (lef: by one manufacturing grid step of tech/template.tcl; lib: in its last printed digit) must
#       FAIL at that line, the undamaged copy must PASS; RESULT gets PASS if both hold
here=$(dirname "$0")

# one verdict line on stdout; status 0 for PASS
verdict() {
  c=$1; g=$2
  case $c in *.lef) how="make lef";; *) how="make lib";; esac
  if [ ! -f "$c" ]; then echo "FAIL $c missing"; return 1; fi
  if [ ! -f "$g" ]; then echo "FAIL regenerated $g missing"; return 1; fi
  if cmp -s "$c" "$g"; then echo "PASS $c equals the regenerated $g"; return 0; fi
  n=$(cmp "$c" "$g" 2>&1 | sed -n 's/.*line \([0-9][0-9]*\).*/\1/p' | head -1)
  if [ -z "$n" ]; then echo "FAIL $c differs from the regenerated $g (one ends first; run $how and commit)"; return 1; fi
  echo "FAIL $c differs from the regenerated $g at line $n: '$(sed -n "${n}p" "$c" | cut -c1-100)' vs '$(sed -n "${n}p" "$g" | cut -c1-100)' (run $how and commit)"
  return 1
}

if [ "$1" != "-damage" ]; then
  [ $# -eq 3 ] || { echo "usage: uptodate.sh COMMITTED REGENERATED RESULT" >&2; exit 2; }
  mkdir -p "$(dirname "$3")"
  verdict "$1" "$2" > "$3"; rc=$?
  cat "$3"
  exit $rc
fi

[ $# -eq 6 ] || { echo "usage: uptodate.sh -damage lef|lib COMMITTED REGENERATED RESULT WORKDIR" >&2; exit 2; }
kind=$2; c=$3; g=$4; res=$5; w=$6
mkdir -p "$w" "$(dirname "$res")"
base=$(basename "$c")
same=$w/$base; dmg=$w/damaged_$base
if [ ! -f "$c" ]; then echo "FAIL $c missing" > "$res"; cat "$res"; exit 1; fi
cp "$c" "$same"
# the damaged copy and "LINE OLD NEW" of the number changed
case $kind in
  lef)  # first RECT: its first coordinate moved by one grid step, printed with its own decimals
    grid=$(printf 'source %s\nputs $glimmet::tpl::mfg_grid\n' "$here/../tech/template.tcl" | tclsh)
    what=$(awk -v g="$grid" -v out="$dmg" '
      !done && $1 == "RECT" && match($0, /RECT -?[0-9]+\.[0-9]+/) {
        old = substr($0, RSTART + 5, RLENGTH - 5); nd = length(old) - index(old, ".")
        new = sprintf("%." nd "f", old + g)
        $0 = substr($0, 1, RSTART + 4) new substr($0, RSTART + RLENGTH); done = 1; print NR, old, new > "/dev/stderr"
      }
      { print > out }' "$c" 2>&1 >/dev/null) ;;
  lib)  # first table value of the first cell: its last printed digit changed by one (down from 9, so no carry)
    what=$(awk -v out="$dmg" '
      /^ *cell \(/ { incell = 1 }
      !done && incell && /values\("/ && match($0, /values\("-?[0-9]+\.[0-9]+/) {
        old = substr($0, RSTART + 8, RLENGTH - 8); d = substr(old, length(old), 1)
        new = substr(old, 1, length(old) - 1) (d < 9 ? d + 1 : d - 1)
        $0 = substr($0, 1, RSTART + 7) new substr($0, RSTART + RLENGTH); done = 1; print NR, old, new > "/dev/stderr"
      }
      { print > out }' "$c" 2>&1 >/dev/null) ;;
  *) echo "bad kind $kind" >&2; exit 2 ;;
esac
set -- $what; line=$1; old=$2; new=$3
if [ -z "$line" ]; then echo "FAIL could not damage $c (no number to change for $kind)" > "$res"; cat "$res"; exit 1; fi
vd=$(verdict "$dmg" "$g"); vs=$(verdict "$same" "$g")
case "$vs" in PASS*) ;; *) echo "FAIL undamaged copy does not pass, so the damage proves nothing: $vs" > "$res"; cat "$res"; exit 1;; esac
case "$vd" in
  FAIL*"at line $line:"*) echo "PASS line $line $old -> $new caught ($vd); undamaged copy passes" > "$res" ;;
  *) echo "FAIL line $line $old -> $new not caught at that line: $vd" > "$res" ;;
esac
cat "$res"
! grep -q '^FAIL' "$res"
