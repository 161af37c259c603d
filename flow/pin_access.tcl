# TritonRoute access points of the signal pins of one cell, one pin connected at a time, in each
# orientation (toolchain.md section 6): a one-instance design whose net p is moved from pin to pin,
# the instance re-placed in each orientation, then pin_access. After each run the access points
# TritonRoute wrote to odb for that pin are printed in the cell's own coordinates:
#   RUN <pin> <orient>          (then the pin_access summary, #stdCellGenAp ...)
#   AP <pin> <orient> <x> <y> <layer> <via 0|1>      (dbu, orientation undone)
# env: TECH_LEF SC_LEF PLACE_SITE TRACKS_TCL CELL PINS WORK [ORIENTS] [PA_ARGS]
proc env {k {d ""}} { if {[info exists ::env($k)]} { return $::env($k) }; return $d }
set cell [env CELL]; set pins [env PINS]; set work [env WORK]
# OpenDB names: R0 = N, MX = FS, MY = FN, R180 = S
set orients [env ORIENTS "R0 MX MY R180"]
file mkdir $work
set v [open $work/pa.v w]
puts $v "module pa (p);\n  inout p;\n  $cell u0 (.[lindex $pins 0] (p));\nendmodule"
close $v
# OpenROAD names a LEF library after the file's base name: build/tech/glimmet_sc7t.tlef and
# lef/glimmet_sc7t.lef would both be "glimmet_sc7t" (ODB-0229), so read the tech LEF via a link.
file delete -force $work/tech_glimmet.tlef
file link -symbolic $work/tech_glimmet.tlef [file normalize [env TECH_LEF]]
read_lef $work/tech_glimmet.tlef
foreach l [env SC_LEF] { read_lef $l }
read_verilog $work/pa.v
link_design pa
# the core holds the cell with 10 sites or more either side (the widest flip-flops are 25 um)
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set cw [expr {[[[ord::get_db] findMaster $cell] getWidth] / double($dbu)}]
set cx1 [expr {max(25.3, 9.66 + $cw + 4.6)}]
initialize_floorplan -die_area [list 0 0 [expr {$cx1 + 4.7}] 23.8] -core_area [list 4.6 4.76 $cx1 19.04] -site [env PLACE_SITE unit7t]
source [env TRACKS_TCL]
place_pins -hor_layers met3 -ver_layers met2
set_routing_layers -signal [env MIN_ROUTING_LAYER met1]-[env MAX_ROUTING_LAYER met5]
set blk [ord::get_db_block]
set inst [$blk findInst u0]
set net [$blk findNet p]
set W [[$inst getMaster] getWidth]; set H [[$inst getMaster] getHeight]
puts "DBU $dbu SIZE $W $H"
foreach pin $pins {
    foreach it [$inst getITerms] { if {[$it getNet] ne "NULL"} { $it disconnect } }
    [$inst findITerm $pin] connect $net
    foreach o $orients {
        place_inst -name u0 -location {9.66 9.52} -orientation $o -status PLACED
        puts "RUN $pin $o"
        pin_access -verbose 1 {*}[env PA_ARGS]
        # odb keeps every access point of the pin (not only the chosen one), relative to the
        # placed instance's lower-left corner in its orientation
        foreach ap [$blk getAccessPoints] {
            set mp [$ap getMPin]
            if {$mp eq "NULL" || [[$mp getMTerm] getName] ne $pin} { continue }
            lassign [$ap getPoint] x y
            if {$o in {MY R180}} { set x [expr {$W - $x}] }
            if {$o in {MX R180}} { set y [expr {$H - $y}] }
            puts "AP $pin $o $x $y [[$ap getLayer] getName] [$ap hasAccess UP]"
        }
    }
}
