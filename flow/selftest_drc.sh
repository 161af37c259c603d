#!/bin/bash
# Both block DRC checkers must catch an injected met1 spacing one grid step under m1.2 in a copy of the
# merged block (the block itself, the undamaged twin, passes both: block_drc_magic, block_drc_klayout).
# usage: selftest_drc.sh BLOCK_DIR RESULT
dir=$(cd "$1" && pwd); res=$2; here=$(cd "$(dirname "$0")" && pwd)
st=$dir/selftest; rm -rf "$st"; mkdir -p "$st"
cp "$dir/$TOP.def" "$st/" 2>/dev/null
gap=$(python3 "$here/inject_drc.py" "$dir/merged.gds" "$st/merged.gds") || { echo "FAIL could not inject" > "$res"; exit 1; }
"$here/check_block.sh" drc_magic "$st" "$st/magic.txt" "" "" "" > /dev/null &
"$here/check_block.sh" drc_klayout "$st" "$st/klayout.txt" "" "" "" > /dev/null
wait
m=$(head -c 300 "$st/magic.txt"); k=$(head -c 300 "$st/klayout.txt")
if grep -q 'met1.2' "$st/magic.txt" && grep -q 'm1.2' "$st/klayout.txt"; then
  echo "PASS injected met1 spacing $gap um (one grid step under m1.2) caught by Magic (${m%% (*}) and KLayout (${k%% (*})" > "$res"
else
  echo "FAIL injected met1 spacing error not caught: magic='$m' klayout='$k'" > "$res"
fi
head -1 "$res"
grep -q ^PASS "$res"
