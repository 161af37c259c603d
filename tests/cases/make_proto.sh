#!/bin/bash
# Make run-time prototype cells from the kit (sky130_fd_sc_hd) under temporary names proto__<x>
# in $BUILD/proto/{cells,src}/<name>/ so the sign-off suite can be exercised before Glimmet cells exist.
# Nothing produced here may be committed (kit-derived).
# usage: tests/cases/make_proto.sh [BUILD]   then: make -f signoff/signoff.mk ... BUILD=build/proto-run CELLDIR=build/proto/cells SRCDIR=build/proto/src TAP=proto__tapvpwrvgnd_1
set -e
BUILD=${1:-build}
P=$BUILD/proto
KIT=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
CELLS="inv_1 buf_2 nand2_1 dfxtp_1 tapvpwrvgnd_1 fill_1"
rm -rf $P; mkdir -p $P/tmp
python3 - "$KIT/gds/sky130_fd_sc_hd.gds" "$P" $CELLS <<'PY'
import sys, klayout.db as db
src, out, cells = sys.argv[1], sys.argv[2], sys.argv[3:]
ly = db.Layout(); ly.read(src)
for c in cells:
    l2 = db.Layout(); l2.dbu = ly.dbu
    t = l2.create_cell("proto__" + c)
    t.copy_tree(ly.cell("sky130_fd_sc_hd__" + c))
    l2.write(f"{out}/tmp/proto__{c}.gds")
PY
for c in $CELLS; do
  n=proto__$c; d=$P/cells/$n; mkdir -p $d $P/src/$n
  awk -v s="sky130_fd_sc_hd__$c" -v n="$n" '$1==".subckt"&&$2==s{p=1;sub(s,n)} p{print} p&&$1==".ends"{exit}' \
     $KIT/spice/sky130_fd_sc_hd.spice > $P/src/$n/$n.spice
  # kit FIXED_BBOX (boundary) taken from the kit LEF SIZE
  read W H < <(awk -v m="sky130_fd_sc_hd__$c" '$1=="MACRO"{x=($2==m)} x&&$1=="SIZE"{print $2,$4; exit}' $KIT/lef/sky130_fd_sc_hd.lef)
  cat > $P/tmp/$n.tcl <<TCL
gds read $P/tmp/$n.gds
load $n
property GDS_FILE ""; property GDS_START ""; property GDS_END ""
cd $d
save $n
quit -noprompt
TCL
  # second session: a fresh Magic so the internal grid is the standard one (gds read may rescale it)
  cat > $P/tmp/${n}_2.tcl <<TCL
cd $d
load $n
select top cell
lef write $n.lef
gds write $n.gds
quit -noprompt
TCL
  magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc $P/tmp/$n.tcl > $P/tmp/$n.log 2>&1
  # FIXED_BBOX in .mag file units (0.005 um with magscale 1 2), written as the kit .mag does
  python3 -c "import sys;f='$d/$n.mag';s=open(f).read();s=s.replace('<< properties >>','<< properties >>\nstring FIXED_BBOX 0 0 %d %d'%(round($W/0.005),round($H/0.005)),1) if '<< properties >>' in s else s.replace('<< end >>','<< properties >>\nstring FIXED_BBOX 0 0 %d %d\n<< end >>'%(round($W/0.005),round($H/0.005)));open(f,'w').write(s)"
  magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc $P/tmp/${n}_2.tcl >> $P/tmp/$n.log 2>&1
  ls $d/$n.mag $d/$n.lef $d/$n.gds >/dev/null
  touch $d/.built   # the views exist: signoff.mk takes them as built
done
echo "proto cells in $P/cells"
