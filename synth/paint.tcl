# Drawing in Magic: every shape goes through rect, in um, snapped to the
# 5 nm manufacturing grid (Magic internal units for sky130A).

namespace eval glimmet::paint {
    namespace export rect u label_port
    variable shapes {}   ;# net,layer -> metal rectangles (internal units)
}

proc glimmet::paint::u {x} { return [expr {int(round($x / 0.005))}] }

# net: the metal1/metal2 shapes of a net are recorded for close_gaps
proc glimmet::paint::rect {layer x0 y0 x1 y1 {net ""}} {
    variable shapes
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    paint $layer
    if {$net ne "" && $layer in {metal1 metal2}} { dict lappend shapes $net,$layer [list [u $x0] [u $y0] [u $x1] [u $y1]] }
}

# Two shapes of one net closer than m1.2 / m2.2 (0.14) leave a notch or a slot
# that DRC flags (a pin beside a pad two rows away, a 2 x 2 block of nodes with
# a 0.09 x 0.03 hole): fill the gap over the span where the shapes face each
# other. Other nets are at least 0.14 from both shapes, so never in the gap.
proc glimmet::paint::close_gaps {} {
    variable shapes
    set sp [u 0.14]
    dict for {key rs} $shapes {
        lassign [split $key ,] net layer
        # a fill may face another shape of the net in turn: repeat until none is
        # new (two fills can recreate each other's copies: keep each once)
        set from 0
        array unset seen
        foreach r $rs { set seen($r) 1 }
        while 1 {
            set n [llength $rs]
            set fills {}
            for {set a 0} {$a < $n} {incr a} {
                lassign [lindex $rs $a] ax0 ay0 ax1 ay1
                for {set b [expr {max($a + 1, $from)}]} {$b < $n} {incr b} {
                    lassign [lindex $rs $b] bx0 by0 bx1 by1
                    set gx [expr {max($bx0 - $ax1, $ax0 - $bx1)}]
                    set gy [expr {max($by0 - $ay1, $ay0 - $by1)}]
                    if {$gx < 0 && $gy > 0 && $gy < $sp} {
                        lappend fills [list [expr {max($ax0, $bx0)}] [expr {min($ay1, $by1)}] [expr {min($ax1, $bx1)}] [expr {max($ay0, $by0)}]]
                    } elseif {$gy < 0 && $gx > 0 && $gx < $sp} {
                        lappend fills [list [expr {min($ax1, $bx1)}] [expr {max($ay0, $by0)}] [expr {max($ax0, $bx0)}] [expr {min($ay1, $by1)}]]
                    }
                }
            }
            set fresh {}
            foreach f $fills { if {![info exists seen($f)]} { set seen($f) 1; lappend fresh $f } }
            if {![llength $fresh]} break
            foreach f $fresh { box values {*}$f; paint $layer }
            set from $n
            lappend rs {*}$fresh
        }
    }
    set shapes {}
}

proc glimmet::paint::label_port {name layer x0 y0 x1 y1 idx class use} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    label $name c $layer
    port make $idx
    port class $class
    port use $use
    port shape abutment
}

# li1 or met1 box of grid node (i,j).
proc glimmet::paint::node_box {L i j} {
    set x [expr {$i * $::glimmet::tpl::gx}]; set y [expr {$j * $::glimmet::tpl::gy}]
    set h [expr {$L == 0 ? 0.085 : 0.07}]   ;# li1 0.17, met1/met2 0.14
    return [list [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
}

proc glimmet::paint::bbox2 {a b} {
    return [list [expr {min([lindex $a 0],[lindex $b 0])}] [expr {min([lindex $a 1],[lindex $b 1])}] \
                 [expr {max([lindex $a 2],[lindex $b 2])}] [expr {max([lindex $a 3],[lindex $b 3])}]]
}

# Paint the routed grid: node boxes, merged same-net neighbours, mcons.
proc glimmet::paint::routing {} {
    upvar #0 ::glimmet::route::own own ::glimmet::route::vias vias ::glimmet::route::vias1 vias1
    set W $::glimmet::route::W
    foreach k [array names own] {
        lassign [split $k ,] L i j
        if {$i < 1 || $i > $W - 1} continue
        set net $own($k)
        # the rails themselves are drawn by the cell frame
        set top $::glimmet::tpl::nrows
        if {$net in {VPWR VGND} && ($j in [list 0 $top] || ($L == 1 && $j in [list 1 [expr {$top - 1}]]))} continue
        set layer [lindex {locali metal1 metal2} $L]
        rect $layer {*}[node_box $L $i $j] $net
        foreach {di dj} {1 0 0 1 1 1 1 -1} {
            set nk $L,[expr {$i+$di}],[expr {$j+$dj}]
            if {![info exists own($nk)] || $own($nk) ne $net || $i + $di > $W - 1} continue
            # a diagonal pair already joined through a corner node needs no fill
            # (the fill would reach the other corner, which other nets may touch)
            if {$di && $dj} {
                set c1 $L,[expr {$i+$di}],$j; set c2 $L,$i,[expr {$j+$dj}]
                if {([info exists own($c1)] && $own($c1) eq $net) || ([info exists own($c2)] && $own($c2) eq $net)} continue
            }
            rect $layer {*}[bbox2 [node_box $L $i $j] [node_box $L [expr {$i+$di}] [expr {$j+$dj}]]] $net
        }
    }
    foreach k [array names vias] {
        lassign [split $k ,] i j
        set x [expr {$i * $::glimmet::tpl::gx}]; set y [expr {$j * $::glimmet::tpl::gy}]
        # m1.4 0.03 all round, m1.5 0.06 on the left/right pair
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}] $vias($k)
        # stretch the wider pad to the near edge of each same-net neighbour so no
        # notch is left between pad and wire (other nets keep the pad's own
        # clearance: they are two steps from any neighbour)
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set nk 1,[expr {$i+$di}],[expr {$j+$dj}]
            if {![info exists own($nk)] || $own($nk) ne $vias($k)} continue
            set xn [expr {$x + $di * ($::glimmet::tpl::gx - 0.07)}]; set yn [expr {$y + $dj * ($::glimmet::tpl::gy - 0.07)}]
            rect metal1 [expr {min($xn, $x - 0.145)}] [expr {min($yn, $y - 0.115)}] [expr {max($xn, $x + 0.145)}] [expr {max($yn, $y + 0.115)}] $vias($k)
        }
        rect viali  [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    # via1 (met2 cells only): Magic's via1 area 0.26 (one 0.15 cut, via.4a),
    # met1 and met2 pads 0.32 x 0.26 (via.5a / m2.5 0.085 on the left/right
    # pair), stretched to same-net neighbours as the mcon pads
    lassign $::glimmet::tpl::via1_pad px py
    foreach k [array names vias1] {
        lassign [split $k ,] i j
        set x [expr {$i * $::glimmet::tpl::gx}]; set y [expr {$j * $::glimmet::tpl::gy}]
        foreach L {1 2} layer {metal1 metal2} {
            rect $layer [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}] $vias1($k)
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set nk $L,[expr {$i+$di}],[expr {$j+$dj}]
                if {![info exists own($nk)] || $own($nk) ne $vias1($k)} continue
                set xn [expr {$x + $di * ($::glimmet::tpl::gx - 0.07)}]; set yn [expr {$y + $dj * ($::glimmet::tpl::gy - 0.07)}]
                rect $layer [expr {min($xn, $x - $px)}] [expr {min($yn, $y - $py)}] [expr {max($xn, $x + $px)}] [expr {max($yn, $y + $py)}] $vias1($k)
            }
        }
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
}
