#!/bin/sh
# Per-corner library checks: libcheck.sh CORNER BUILD
# (char_uptodate__<lib>, the committed lib against the regenerated one, is signoff/uptodate.sh, wired in char.mk)
#  char_sta__<lib>       OpenSTA reads the committed lib with no Warning/Error (rc alone is not enough)
#  char_sta_damage__<lib> a copy with a bad related_pin must make OpenSTA warn (the check can fail)
corner=$1; B=${2:-build}
case $corner in tt) name=glimmet_sc7t__tt_025C_1v80;; ss) name=glimmet_sc7t__ss_100C_1v60;; *) echo "bad corner"; exit 2;; esac
R=$B/results; W=$B/char/sta; mkdir -p "$R" "$W"
lib=lib/$name.lib

sta_read() {  # $1 lib, $2 log ; prints number of Warning/Error lines
  printf 'read_liberty %s\n' "$1" > "$2.tcl"
  sta -no_init -no_splash -exit "$2.tcl" > "$2" 2>&1; rc=$?
  n=$(grep -c -E '^(Warning|Error)' "$2")
  [ $rc -ne 0 ] && n=$((n+1))
  echo $n
}
# a BUILD given as an absolute path must not be prefixed with $PWD (OpenSTA then "cannot read file",
# which the damage case below took for the warning it expects)
abs() { case $1 in /*) echo "$1";; *) echo "$PWD/$1";; esac; }
n=$(sta_read "$(abs "$lib")" "$W/$name.log")
ncell=$(grep -c '^    cell (' "$lib" 2>/dev/null)
if [ "$n" -eq 0 ] && [ "${ncell:-0}" -gt 0 ]; then echo "PASS OpenSTA read $lib ($ncell cells) with no Warning/Error" > "$R/char_sta__$name.txt"
else echo "FAIL OpenSTA on $lib: $n Warning/Error lines, $ncell cells; $(grep -m1 -E '^(Warning|Error)' "$W/$name.log")" > "$R/char_sta__$name.txt"; fi

dmg=$W/${name}_damaged.lib
awk 'BEGIN{d=0} /related_pin : "/ && !d {sub(/related_pin : "[^"]*"/, "related_pin : \"ZZZ\""); d=1} {print}' "$lib" > "$dmg"
if cmp -s "$lib" "$dmg"; then echo "FAIL could not damage $lib (no related_pin)" > "$R/char_sta_damage__$name.txt"
else
  n=$(sta_read "$(abs "$dmg")" "$W/${name}_damaged.log")
  # the evidence: a Warning/Error that names the bad pin
  e=$(grep -m1 -E '^(Warning|Error).*ZZZ' "$W/${name}_damaged.log")
  if [ "$n" -gt 0 ] && [ -n "$e" ]; then echo "PASS damaged copy (related_pin ZZZ) caught: $e" > "$R/char_sta_damage__$name.txt"
  else echo "FAIL damaged copy with related_pin ZZZ read without a Warning naming ZZZ ($n Warning/Error lines: $(grep -m1 -E '^(Warning|Error)' "$W/${name}_damaged.log"))" > "$R/char_sta_damage__$name.txt"; fi
fi
cat "$R/char_sta__$name.txt" "$R/char_sta_damage__$name.txt"
# any FAIL makes the exit code non-zero
! cat "$R/char_sta__$name.txt" "$R/char_sta_damage__$name.txt" | grep -q '^FAIL'
