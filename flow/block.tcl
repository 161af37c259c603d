# OpenROAD flow for a glimmet_sc7t test block (no Liberty: timing-free).
# Run: openroad -no_init -exit flow/block.tcl   (settings via environment, see flow/flow.mk)
# Env: TECH_LEF SC_LEF VERILOG TOP OUT_DIR PLACE_SITE CORE_UTILIZATION PLACE_DENSITY
#      TRACKS_TCL TAPCELL_TCL PDN_TCL FILL_CELLS NUM_CORES MIN_ROUTING_LAYER MAX_ROUTING_LAYER
#      LIB_FILES (optional Liberty: if set, the block is timed by OpenSTA after global routing,
#      see timing.txt) CLOCK_PERIOD (ns, default 5.0)
proc env {k {d ""}} { if {[info exists ::env($k)]} { return $::env($k) }; return $d }
proc stamp {what} {
  global t0 tlog
  set t [clock milliseconds]
  puts $tlog [format "%-20s %8.1f s" $what [expr {($t - $t0) / 1000.0}]]
  flush $tlog
  set t0 $t
}
set out [env OUT_DIR build/block]
file mkdir $out
set tlog [open $out/times.txt w]
set t0 [clock milliseconds]
set_thread_count [env NUM_CORES 2]

# OpenROAD names a LEF library after the file's base name: build/tech/glimmet_sc7t.tlef and
# lef/glimmet_sc7t.lef would both be "glimmet_sc7t" (ODB-0229), so read the tech LEF via a link.
file delete -force $out/tech_glimmet.tlef
file link -symbolic $out/tech_glimmet.tlef [file normalize [env TECH_LEF]]
read_lef $out/tech_glimmet.tlef
foreach l [env SC_LEF] { read_lef $l }
set libs [env LIB_FILES]
foreach l $libs { read_liberty $l }
read_verilog [env VERILOG]
link_design [env TOP glimmet_block]
set n_netlist [llength [[ord::get_db_block] getInsts]]
stamp read

initialize_floorplan -utilization [env CORE_UTILIZATION 65] -aspect_ratio 1 \
  -core_space 4.76 -site [env PLACE_SITE unit7t]
source [env TRACKS_TCL]
place_pins -hor_layers met3 -ver_layers met2 -min_distance 1.38
source [env TAPCELL_TCL]
source [env PDN_TCL]
pdngen
stamp floorplan

set block [ord::get_db_block]
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / 1e6}]
proc std_area {} {
  set a 0.0; set n 0
  foreach i [[ord::get_db_block] getInsts] {
    set m [$i getMaster]
    set a [expr {$a + double([$m getWidth]) * [$m getHeight] / 1e6}]
    incr n
  }
  return [list $n $a]
}

global_placement -density [env PLACE_DENSITY 0.65] -skip_io
place_pins -hor_layers met3 -ver_layers met2 -min_distance 1.38
global_placement -density [env PLACE_DENSITY 0.65]
detailed_placement
optimize_mirroring
check_placement -verbose
stamp place
lassign [std_area] n_pre a_pre
filler_placement [env FILL_CELLS]
# connect the power pins of the tap/fill/decap cells added after pdngen's global_connect
global_connect
check_placement -verbose
stamp fill

set_routing_layers -signal [env MIN_ROUTING_LAYER met1]-[env MAX_ROUTING_LAYER met5]
set_global_routing_layer_adjustment [env MIN_ROUTING_LAYER met1]-[env MAX_ROUTING_LAYER met5] 0.2
global_route -congestion_report_file $out/congestion.rpt -verbose
stamp global_route

# Static timing (OpenSTA inside OpenROAD) with the Liberty, wire RC of the tech LEF per layer,
# parasitics estimated from the global routes. Sequential block: clock on port clk; purely
# combinational block: a virtual clock, inputs and outputs at 0 delay, so the worst path is the
# critical input->output delay.
if {[llength $libs]} {
  set per [env CLOCK_PERIOD 5.0]
  if {[llength [all_registers]] && [llength [get_ports -quiet clk]]} {
    create_clock -name clk -period $per [get_ports clk]
    set ins [delete_from_list [all_inputs] [get_ports clk]]
    set kind "clock on port clk"
  } else {
    create_clock -name vclk -period $per
    set ins [all_inputs]
    set kind "virtual clock vclk (no register with Liberty timing: input-to-output paths only)"
  }
  set_input_delay 0 -clock [lindex [all_clocks] 0] $ins
  set_output_delay 0 -clock [lindex [all_clocks] 0] [all_outputs]
  set_load 0.005 [all_outputs]
  set_input_transition 0.1 $ins
  set_wire_rc -signal -layer met2
  set_wire_rc -clock -layer met3
  estimate_parasitics -global_routing
  # instances whose master has no Liberty cell are not timed (paths stop at them): say so
  set nolib {}
  foreach i [[ord::get_db_block] getInsts] {
    set mn [[$i getMaster] getName]
    if {[[$i getMaster] getType] eq "CORE" && [get_lib_cells -quiet */$mn] eq ""} { dict incr nolib $mn }
  }
  set tf [open $out/timing.txt w]
  puts $tf "clock $kind period $per ns; liberty [join $libs { }]"
  set nl {}
  dict for {k v} $nolib { lappend nl "$k x$v" }
  puts $tf "untimed_no_liberty [expr {[llength $nl] ? [join $nl {, }] : {none}}]"
  puts $tf "parasitics estimate_parasitics -global_routing, set_wire_rc met2 (signal) met3 (clock); output load 5 fF, input slew 0.1 ns"
  puts $tf [format "wns %.4f ns" [sta::worst_slack -max]]
  puts $tf [format "tns %.4f ns" [sta::total_negative_slack -max]]
  set p [lindex [find_timing_paths -path_delay max -group_path_count 1] 0]
  puts $tf [format "critical_path_arrival %.4f ns" [expr {[$p data_arrival_time] * 1e9}]]
  puts $tf "critical_path_end [get_full_name [$p pin]]"
  close $tf
  report_checks -path_delay max -fields {slew cap fanout} -digits 3 > $out/timing_path.rpt
  report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/timing_drv.rpt
  stamp sta
}
# DRT_END_ITER: the damage test gives its damaged copy the iterations its good copy needed (the damaged
# one otherwise spent 6.6 of its 8 minutes in a stubborn-tiles iteration on 2 violations)
set drt_args [expr {[env DRT_END_ITER] ne "" ? [list -droute_end_iter [env DRT_END_ITER]] : {}}]
detailed_route -output_drc $out/drt_drc.rpt -output_maze $out/maze.log -verbose 1 {*}$drt_args
stamp detailed_route

write_def $out/[env TOP glimmet_block].def
write_db $out/[env TOP glimmet_block].odb
write_verilog -include_pwr_gnd $out/[env TOP glimmet_block]_pwr.v
stamp write

# metrics (wire length and via count: from the detailed_route log, see flow/report_block.py)
set die [$block getDieArea]
lassign [std_area] n_all a_all
set m [open $out/metrics.txt w]
puts $m "instances_netlist $n_netlist"
puts $m "instances_before_fill $n_pre"
puts $m "instances_after_fill $n_all"
puts $m [format "die_um %.2f %.2f" [expr {[$die dx] / 1000.0}] [expr {[$die dy] / 1000.0}]]
puts $m [format "core_um %.2f %.2f" [expr {[$core dx] / 1000.0}] [expr {[$core dy] / 1000.0}]]
puts $m [format "utilisation_before_fill %.1f" [expr {100.0 * $a_pre / $core_area}]]
close $m
close $tlog
