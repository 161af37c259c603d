# Count TritonRoute access points of ONE signal pin of one cell (toolchain.md section 6):
# a one-instance design in which only that pin is connected, then pin_access -verbose 1.
# env: TECH_LEF SC_LEF PLACE_SITE TRACKS_TCL CELL PIN WORK
proc env {k {d ""}} { if {[info exists ::env($k)]} { return $::env($k) }; return $d }
set cell [env CELL]; set pin [env PIN]; set work [env WORK]
file mkdir $work
set v [open $work/pa.v w]
puts $v "module pa (p);\n  inout p;\n  $cell u0 (.$pin (p));\nendmodule"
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
place_inst -name u0 -location {9.66 9.52} -status PLACED
set_routing_layers -signal [env MIN_ROUTING_LAYER met1]-[env MAX_ROUTING_LAYER met5]
pin_access -verbose 1
