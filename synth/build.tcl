# Build one cell end to end.

namespace eval glimmet::build {
    variable keepout_weight 0.05  ;# pin placement price of a met2 node kept free for its landings, per net crossing its column (met2 cells)
}

proc glimmet::build::pin_class {net devs} {
    foreach d $devs {
        if {[dict get $d d] eq $net || [dict get $d s] eq $net} { return output }
    }
    return input
}

# Grid steps {di dj} from a via1 landing on a pin bar to the nodes where the
# cell may have no met2. A block router drops a via1 at any grid column of the
# bar (the on-track columns, the half-track column between them), as M1M2_PR
# either way round: met2 pad half sizes up to via1_size / 2 + m2_via1_encl1
# (0.16) both ways. The cell's met2 at a node reaches at most its via1 pad
# (tpl via1_pad). A node is kept free when the two would be closer than m2.2:
# columns -1..1 and rows -2..2 on this grid.
proc glimmet::build::landing_keepout {} {
    variable keepout
    if {[info exists keepout]} { return $keepout }
    set s [::glimmet::paint::u [::glimmet::tpl::rule m2_space]]
    set land [::glimmet::paint::u [expr {[::glimmet::tpl::rule via1_size] / 2.0 + [::glimmet::tpl::rule m2_via1_encl1]}]]
    lassign $::glimmet::tpl::via1_pad px py
    set hx [::glimmet::paint::u [expr {max($px, [::glimmet::tpl::rule m2_width] / 2.0)}]]
    set hy [::glimmet::paint::u [expr {max($py, [::glimmet::tpl::rule m2_width] / 2.0)}]]
    set gx [::glimmet::paint::u $::glimmet::tpl::gx]; set gy [::glimmet::paint::u $::glimmet::tpl::gy]
    set keepout {}
    set ri [expr {($s + $land + $hx) / $gx + 1}]; set rj [expr {($s + $land + $hy) / $gy + 1}]
    for {set di -$ri} {$di <= $ri} {incr di} {
        for {set dj -$rj} {$dj <= $rj} {incr dj} {
            set ex [expr {max(0, abs($di) * $gx - $hx - $land)}]
            set ey [expr {max(0, abs($dj) * $gy - $hy - $land)}]
            if {$ex * $ex + $ey * $ey < $s * $s} { lappend keepout [list $di $dj] }
        }
    }
    return $keepout
}

# The met2 nodes (i,j keys) inside the cell's met2 area, not kept free yet,
# that a pin bar at i0..i0+2 on row j keeps free (landing_keepout).
proc glimmet::build::keepout_nodes {i0 j} {
    set res {}
    for {set i $i0} {$i <= $i0 + 2} {incr i} {
        foreach d [landing_keepout] {
            lassign $d di dj
            set k [expr {$i + $di}],[expr {$j + $dj}]
            if {$k in $res || [info exists ::glimmet::route::keep2($k)]} continue
            if {[::glimmet::route::inside 2 {*}[split $k ,]]} { lappend res $k }
        }
    }
    return $res
}

# Put each signal port on a met1 pin segment of three half-sites on a free
# track (two on-grid access columns), next to one of its terminals.
# Other nets' mcon pads are kept off the tracks next to a pin so that a
# via1 landing (0.26 um) on the pin keeps m1.2; plain wires there are fine.
proc glimmet::build::place_pins {signals groups width attempt} {
    set pins [dict create]
    # met2 cells: the node above each terminal (its way up) stays free of
    # other nets' pins
    set spots {}
    if {$::glimmet::route::layers > 2} {
        dict for {n gs} $groups {
            foreach g $gs {
                lassign [split [lindex $g end] ,] L i j
                if {$L != 0} continue
                if {$j > $::glimmet::tpl::nrows / 2 + 2} { lassign [split [lindex $g 0] ,] L i j }
                lappend spots [list $n $i $j]
            }
        }
    }
    # nets whose terminals lie on both sides of each column (met2 cells)
    array set demand {}
    for {set i 0} {$i <= $width} {incr i} { set demand($i) 0 }
    dict for {n gs} $groups {
        if {$n in {VGND VPWR}} continue
        set xs [lmap k [concat {*}$gs] {lindex [split $k ,] 1}]
        for {set i [expr {[tcl::mathfunc::min {*}$xs] + 1}]} {$i < [tcl::mathfunc::max {*}$xs]} {incr i} { incr demand($i) }
    }
    foreach net $signals {
        if {![dict exists $groups $net]} { error "port $net connects to no device" {} GLIMMET }
        set tn {}
        foreach g [dict get $groups $net] { foreach k $g { lappend tn [lrange [split $k ,] 1 2] } }
        set cands {}
        foreach j $::glimmet::tpl::pin_rows {
            for {set i0 1} {$i0 + 2 <= $width - 1} {incr i0 2} {
                set ok 1
                foreach i [list $i0 [expr {$i0+1}] [expr {$i0+2}]] {
                    if {![::glimmet::route::free 1 $i $j $net]} { set ok 0 }
                }
                set pen 0
                foreach sp $spots {
                    lassign $sp sn si sj
                    if {$sn ne $net && abs($sj - $j) <= 2 && $si >= $i0 - 1 && $si <= $i0 + 3} { incr pen 100 }
                }
                # met2 cells: the met2 nodes the pin's landings take from the
                # router, each priced by the nets whose span crosses its column
                if {$::glimmet::route::layers > 2} {
                    foreach k [keepout_nodes $i0 $j] {
                        set pen [expr {$pen + $::glimmet::build::keepout_weight * $demand([lindex [split $k ,] 0])}]
                    }
                }
                # 0.26 um tall pins on tracks 0.34 apart would break m1.2
                dict for {other at} $pins {
                    lassign $at oi oj
                    if {abs($oj - $j) <= 2 && $oi <= $i0 + 4 && $oi + 2 >= $i0 - 2} { set ok 0 }
                }
                if {!$ok} continue
                # nearest to a terminal (ideally right above it: one via)
                set c 1e9
                foreach t $tn {
                    lassign $t ti tj
                    set dx [expr {$ti < $i0 ? $i0 - $ti : ($ti > $i0 + 2 ? $ti - $i0 - 2 : 0)}]
                    set c [expr {min($c, $dx + abs($tj - $j))}]
                }
                set c [expr {$c + $pen + 0.01 * abs($i0 + 1 - $width / 2.0)}]
                lappend cands [list $c $i0 $j]
            }
        }
        set cands [lsort -real -index 0 $cands]
        set pick [expr {$attempt ? int(rand() * min(3, [llength $cands])) : 0}]
        set best [lrange [lindex $cands $pick] 1 2]
        if {$best eq ""} { error "no free met1 track for pin $net" {} GLIMMET }
        lassign $best i0 j
        set grp {}
        for {set i $i0} {$i <= $i0 + 2} {incr i} {
            ::glimmet::route::claim 1 $i $j $net
            lappend grp 1,$i,$j
        }
        for {set i [expr {$i0 - 1}]} {$i <= $i0 + 3} {incr i} {
            foreach jj [list [expr {$j-2}] [expr {$j+2}]] { lappend ::glimmet::route::keep($i,$jj) $net }
        }
        # no met2 of the cell (any net, the pin's own too: it is an obstruction
        # in the library LEF) near a via1 the block router may land on the pin bar
        foreach k [keepout_nodes $i0 $j] { set ::glimmet::route::keep2($k) 1 }
        dict set pins $net [list $i0 $j]
        dict lappend groups $net $grp
    }
    return [list $pins $groups]
}

# Draw the devices and route them; when the routing does not close, retry
# with other pin tracks and net orders, then with more width: one site at the
# end of a small cell, or a site of routing space in a large cell's placement
# where the last attempt left most conflicts. Returns {width pins placement}.
proc glimmet::build::route_cell {pl width signals sp} {
    set big [expr {[llength [dict get $pl cols]] > $::glimmet::place::exact_max}]
    set rounds [expr {$big ? $::glimmet::place::max_gaps : 2}]
    for {set round 0} {$round <= $rounds} {incr round} {
        set w [expr {$big ? max($width, [dict get $pl width]) : $width + 2 * $round}]
        set X [expr {($w + 6) * $::glimmet::tpl::gx}]
        box values [::glimmet::paint::u -1] [::glimmet::paint::u -1] [::glimmet::paint::u [expr {$X + 1}]] [::glimmet::paint::u 4]
        erase *
        ::glimmet::route::reset $w
        ::glimmet::cell::frame $w
        set groups0 [::glimmet::cell::draw_devices $pl $signals]
        # rails are terminals of the supply nets
        foreach {net j} [list VGND 0 VPWR $::glimmet::tpl::nrows] {
            if {[dict exists $groups0 $net]} {
                set g {}
                for {set i 1} {$i < $w} {incr i} { lappend g 0,$i,$j }
                dict set groups0 $net [linsert [dict get $groups0 $net] 0 $g]
            }
        }
        set snap_own [array get ::glimmet::route::own]
        expr {srand(7)}
        # net by net with varied pin tracks and net orders first (fast, enough
        # for small cells), then negotiated congestion routing (a large cell
        # tries four pin tracks and net orders before it gets wider)
        set hot {}
        foreach mode {greedy negotiate} tries [list [expr {$big ? 0 : 40}] [expr {$big ? 4 : 3}]] {
            for {set attempt 0} {$attempt < $tries} {incr attempt} {
                array unset ::glimmet::route::own; array set ::glimmet::route::own $snap_own
                array unset ::glimmet::route::keep; array set ::glimmet::route::keep {}
                array unset ::glimmet::route::vias; array set ::glimmet::route::vias {}
                array unset ::glimmet::route::vias1; array set ::glimmet::route::vias1 {}
                array unset ::glimmet::route::keep2; array set ::glimmet::route::keep2 {}
                set sigs $signals
                if {$attempt} { set sigs [lsort -command {apply {{a b} {expr {rand() < 0.5 ? -1 : 1}}}} $sigs] }
                lassign [place_pins $sigs $groups0 $w $attempt] pins groups
                set rest [lsearch -all -inline -not -regexp [dict keys $groups] {^(VGND|VPWR)$}]
                if {$attempt} {
                    set rest [lsort -command {apply {{a b} {expr {rand() < 0.5 ? -1 : 1}}}} $rest]
                } else {
                    set rest [lsort -command [list apply {{gs a b} {expr {[llength [dict get $gs $a]] - [llength [dict get $gs $b]]}}} $groups] $rest]
                }
                if {$::glimmet::route::layers > 2} {
                    # met2 cells: the nets with most terminals (the clocks) first
                    set rest [lsort -decreasing -command [list apply {{gs a b} {expr {min(4, [llength [dict get $gs $a]]) - min(4, [llength [dict get $gs $b]])}}} $groups] $rest]
                }
                set order [concat [lsearch -all -inline -regexp [dict keys $groups] {^(VGND|VPWR)$}] $rest]
                if {$mode eq "greedy"} {
                    set fail [::glimmet::route::connect $groups $order]
                } else {
                    set fail [::glimmet::negotiate::run $groups $order]
                    lappend hot {*}$::glimmet::negotiate::hot
                }
                if {[info exists ::env(GLIMMET_DEBUG)] && $::env(GLIMMET_DEBUG) >= 2 && $fail ne "" && $attempt == 0} { ::glimmet::route::dump $fail $groups }
                if {[info exists ::env(GLIMMET_DEBUG)]} { puts "DEBUG [exec date +%T] width $w gaps [dict get $pl gaps] $mode attempt $attempt fail '$fail' met2 $::glimmet::route::layers pins $pins"; flush stdout }
                if {$fail eq ""} { return [list $w $pins $pl] }
            }
        }
        # a large cell gets met2 before it gets wider
        if {$big && $::glimmet::route::layers < 3} { set ::glimmet::route::layers 3 } elseif {$big} { set pl [::glimmet::place::widen $pl $hot] }
    }
    error "$sp: net $fail cannot be routed" {} GLIMMET
}

proc glimmet::build::cell {root cell build} {
    set dir [file join [expr {[info exists ::env(GLIMMET_CELLDIR)] ? $::env(GLIMMET_CELLDIR) : [file join $root cells]}] $cell]
    set sp [file join $dir $cell.spice]
    set h [::glimmet::cell::hints [file join $dir $cell.hints]]
    set nl [::glimmet::netlist::read $sp]
    if {[dict get $nl name] ne $cell} { error "$sp:1: subckt is named [dict get $nl name], not $cell" {} GLIMMET }
    set ports [dict get $nl ports]
    set devs [dict get $nl devices]
    set class [dict get $h class]
    # the tap ties the wells to the rails, so only it has no VPB/VNB pins
    foreach p [expr {$class eq "tap" ? {} : {VPB VNB}}] {
        if {$p ni $ports} { error "$sp:1: .subckt $cell lacks power pin $p" {} GLIMMET }
    }
    set out [file normalize [file join $root $build cells $cell]]
    file mkdir $out
    # Magic would load (and add to) a stale layout of the same name
    foreach ext {mag gds lef info ext} { file delete -force [file join $out $cell.$ext] }
    cd $out

    set ::glimmet::cell::hints {}
    set ::glimmet::cell::pads {}
    set ::glimmet::paint::shapes {}
    snap internal
    load $cell -quiet
    box values 0 0 0 0
    set info [dict create class $class devices [llength $devs]]

    if {$class in {tap fill}} {
        if {[llength $devs]} { error "$sp:1: a $class cell has no devices" {} GLIMMET }
        set width [expr {2 * max(1, [dict get $h width])}]
        ::glimmet::cell::frame $width
        if {$class eq "tap"} { ::glimmet::cell::draw_tap $width; ::glimmet::cell::tap_hints $width }
        dict set info breaks {n 0 p 0}; dict set info bound {n 0 p 0}
    } else {
        set pl [::glimmet::place::run $devs [dict get $h separate] [dict get $h seed]]
        set width [expr {max([dict get $pl width], 2 * [dict get $h width])}]
        if {[dict get $h width] && 2 * [dict get $h width] < [dict get $pl width]} {
            error "[file join $dir $cell.hints]:1: width [dict get $h width] is narrower than the placement ([expr {[dict get $pl width] / 2}] sites)" {} GLIMMET
        }
        set signals [lmap p $ports {expr {$p in {VPWR VGND VPB VNB} ? [continue] : $p}}]
        # met2 inside the cell only as a last resort: when some vertical cut
        # of the placement carries more signal nets than li1/met1 can take
        set ::glimmet::route::layers [expr {[dict get $pl maxcut] > $::glimmet::tpl::cut_max_m1 ? 3 : 2}]
        lassign [route_cell $pl $width $signals $sp] width pins pl
        if {[info exists ::env(GLIMMET_DEBUG)]} {
            set fh [open $cell.route w]
            foreach a {own vias vias1} { puts $fh [list $a [array get ::glimmet::route::$a]] }
            close $fh
        }
        dict set info met2 [expr {$::glimmet::route::layers > 2}]
        dict set info extra_sites [expr {($width - max([dict get $pl width], 2 * [dict get $h width])) / 2}]
        dict set info gap_sites [llength [dict get $pl gaps]]
        ::glimmet::route::met1_area
        ::glimmet::paint::routing
        # name the inner nets too, so that extraction keeps the schematic's
        # names (storage-node reports, readable parasitic netlists)
        foreach net [lsort -unique [lmap {k n} [array get ::glimmet::route::own] {set n}]] {
            if {$net in $ports} continue
            foreach k [lsort [array names ::glimmet::route::own 0,*]] {
                if {$::glimmet::route::own($k) ne $net} continue
                lassign [split $k ,] L i j
                set x [expr {$i * $::glimmet::tpl::gx}]; set y [expr {$j * $::glimmet::tpl::gy}]
                box values [::glimmet::paint::u [expr {$x - 0.05}]] [::glimmet::paint::u [expr {$y - 0.05}]] \
                    [::glimmet::paint::u [expr {$x + 0.05}]] [::glimmet::paint::u [expr {$y + 0.05}]]
                label $net c locali
                break
            }
        }
        set W [expr {$width * $::glimmet::tpl::gx}]
        set k 0
        foreach p $ports {
            incr k
            if {![dict exists $pins $p]} continue
            lassign [dict get $pins $p] i0 j
            # the pin holds a 0.26 um via1 landing at both access columns
            set x0 [expr {$i0 * $::glimmet::tpl::gx - 0.13}]; set x1 [expr {($i0 + 2) * $::glimmet::tpl::gx + 0.13}]
            set y [expr {$j * $::glimmet::tpl::gy}]
            ::glimmet::paint::rect metal1 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}] $p
            ::glimmet::paint::label_port $p metal1 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}] $k [pin_class $p $devs] signal
        }
        ::glimmet::paint::close_gaps
        dict set info breaks [dict get $pl breaks]; dict set info bound [::glimmet::place::break_bound $devs]
        # diffusion junctions per net (um, row) for the storage-node report
        set junctions {}
        foreach ct [dict get $pl contacts] {
            lassign $ct side i0 i1 net
            dict lappend junctions $net [list [expr {($i0 + $i1) / 2.0 * $::glimmet::tpl::gx}] $side]
        }
        dict set info junctions $junctions
        dict set info separate [dict get $h separate]
        dict set info storage [dict get $h storage]
        dict set info pads $::glimmet::cell::pads
    }
    if {$class ni {tap fill}} { ::glimmet::cell::implant_hints $width $devs }
    ::glimmet::cell::power_labels $width $ports
    set W [expr {$width * $::glimmet::tpl::gx}]
    property FIXED_BBOX "0 0 [::glimmet::paint::u $W] [::glimmet::paint::u $::glimmet::tpl::row_h]"
    property LEFsite $::glimmet::tpl::site
    property LEFsymmetry "X Y"
    property LEFclass [dict get {logic CORE seq CORE tie CORE tap {CORE WELLTAP} fill {CORE SPACER} decap {CORE SPACER}} $class]
    dict set info sites [expr {$width / 2}]
    select top cell
    save $cell
    # Magic 8.3.629 saves mask hints set from Tcl without their values (the
    # GDS written in this session has them); put the values into the .mag
    set fh [open $cell.mag]; set mag [read $fh]; close $fh
    dict for {k v} $::glimmet::cell::hints { regsub "string $k\n" $mag "string $k $v\n" mag }
    set fh [open $cell.mag w]; puts -nonewline $fh $mag; close $fh
    gds write $cell
    lef write $cell
    set fh [open [file join $out $cell.info] w]
    puts $fh $info
    close $fh
}
