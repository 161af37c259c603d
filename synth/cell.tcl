# One cell from its folder: schematic (+hints) -> placement -> routing ->
# Magic layout, GDS and LEF in build/cells/<cell>/.

namespace eval glimmet::cell {
    variable hints {}
    variable pads {}     ;# gate net -> x of its gate contacts (for reports and damage tests)
    namespace import ::glimmet::paint::rect ::glimmet::paint::u
}

proc glimmet::cell::hints {file} {
    set h [dict create class logic width 0 separate {} storage {} seed {}]
    if {![file exists $file]} { return $h }
    set fh [open $file]; set n 0
    foreach l [split [read $fh] "\n"] {
        incr n
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        set w [regexp -all -inline {\S+} $l]
        switch -- [lindex $w 0] {
            class {
                if {[lindex $w 1] ni {logic seq tie tap fill decap}} { close $fh; error "$file:$n: unknown class '[lindex $w 1]'" {} GLIMMET }
                dict set h class [lindex $w 1]
            }
            separate {
                if {[llength $w] != 3} { close $fh; error "$file:$n: separate wants two nets" {} GLIMMET }
                dict lappend h separate [lrange $w 1 2]
            }
            storage { dict set h storage [lrange $w 1 end] }
            width {
                if {![string is integer -strict [lindex $w 1]]} { close $fh; error "$file:$n: width wants a number of sites" {} GLIMMET }
                dict set h width [lindex $w 1]
            }
            seed {
                # the random seed of a large cell's placement search (greedy
                # restarts and annealing); without the hint the placer's default_seed
                if {[llength $w] != 2 || ![string is digit -strict [lindex $w 1]] || [string length [lindex $w 1]] > 9} {
                    close $fh; error "$file:$n: seed wants one whole number (the placer's random seed, 0 to 999999999)" {} GLIMMET
                }
                dict set h seed [scan [lindex $w 1] %d]
            }
            default { close $fh; error "$file:$n: unknown hint '[lindex $w 0]'" {} GLIMMET }
        }
    }
    close $fh
    return $h
}

# Rails, wells and the rail mcons common to every cell; w in half-sites.
proc glimmet::cell::frame {w} {
    set X [expr {$w * $::glimmet::tpl::gx}]
    set H $::glimmet::tpl::row_h
    set m $::glimmet::tpl::rail_m1_half; set l $::glimmet::tpl::rail_li_half
    rect nwell 0 $::glimmet::tpl::nwell_bot $X $H
    rect pwell 0 0 $X $::glimmet::tpl::nwell_bot
    foreach y [list 0 $H] {
        rect metal1 0 [expr {$y - $m}] $X [expr {$y + $m}]
        rect locali 0 [expr {$y - $l}] $X [expr {$y + $l}]
        for {set i 1} {$i < $w} {incr i 2} {
            set x [expr {$i * $::glimmet::tpl::gx}]
            rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }
}

proc glimmet::cell::power_labels {w ports} {
    set X [expr {$w * $::glimmet::tpl::gx}]
    set H $::glimmet::tpl::row_h
    set m $::glimmet::tpl::rail_m1_half
    set idx [expr {[llength $ports] + 1}]
    foreach {name layer y0 y1 cls use} [list \
            VGND metal1 [expr {-$m}] $m inout ground \
            VPWR metal1 [expr {$H - $m}] [expr {$H + $m}] inout power \
            VNB pwell 0 0.2 inout ground \
            VPB nwell [expr {$H - 0.2}] $H inout power] {
        set i [lsearch $ports $name]
        if {$i < 0} continue
        ::glimmet::paint::label_port $name $layer 0 $y0 $X $y1 [expr {$i + 1}] $cls $use
    }
}

# Implants as bands across the cell, reaching 0.19 um past the rail edge into
# the flipped neighbour row (as sky130_fd_sc_hd does): Magic alone derives
# nsdm/psdm/hvtp from each device and would leave 2 x 0.17 um between rows,
# or corner-only contacts between diagonal neighbours (nsdm.1/.2, psdm.1/.2,
# hvtp.1/.2 want 0.38 um); Magic's mask hints add the bands.
proc glimmet::cell::hint {name value} {
    variable hints
    property $name $value
    dict set hints $name $value
}

proc glimmet::cell::implant_hints {w devs} {
    set X [::glimmet::paint::u [expr {$w * $::glimmet::tpl::gx}]]
    set H $::glimmet::tpl::row_h
    set o 0.19
    set e 0.125 ;# nsdm/psdm enclosure of diffusion
    set nb [expr {$::glimmet::tpl::ndiff_bot + $::glimmet::tpl::wn_max + $e}]
    set pb [expr {$::glimmet::tpl::pdiff_top - $::glimmet::tpl::wp_max}]
    set u ::glimmet::paint::u
    hint MASKHINTS_NSDM "0 [$u -$o] $X [$u $nb]"
    hint MASKHINTS_PSDM "0 [$u [expr {$pb - $e}]] $X [$u [expr {$H + $o}]]"
    if {"p" in [lmap d $devs {dict get $d type}]} {
        hint MASKHINTS_HVTP "0 [$u [expr {$pb - 0.18}]] $X [$u [expr {$H + $o}]]"
    }
}

# The tap continues the rows' bands at its edges and implants its own taps
# inside them (p+ above the VGND band, n+ below the VPWR band).
proc glimmet::cell::tap_hints {w} {
    set X [::glimmet::paint::u [expr {$w * $::glimmet::tpl::gx}]]
    set H $::glimmet::tpl::row_h
    set u ::glimmet::paint::u
    hint MASKHINTS_NSDM "0 [$u -0.19] $X [$u 0.19] 0 [$u [expr {$H - 0.9}]] $X [$u [expr {$H - 0.19}]]"
    hint MASKHINTS_PSDM "0 [$u 0.19] $X [$u 0.9] 0 [$u [expr {$H - 0.19}]] $X [$u [expr {$H + 0.19}]]"
}

# Substrate and well ties: one site, ptap on VGND below, ntap on VPWR above.
proc glimmet::cell::draw_tap {w} {
    set x [expr {($w / 2) * $::glimmet::tpl::gx}]
    set H $::glimmet::tpl::row_h
    # diff/tap.10: the n-well encloses the n-tap by 0.18 even at a row end
    rect nwell -0.19 $::glimmet::tpl::nwell_bot [expr {$w * $::glimmet::tpl::gx + 0.19}] $H
    # licon.7: tap encloses its contact by 0.12 in one direction (here vertical)
    # tap as wide as its contact, so that two abutting taps keep difftap.3;
    # 0.315 from the rail edge so its implant (0.125 around) stays 0.19 off
    # the edge and a tap in the flipped row, even one site aside, keeps 0.38
    rect psubdiff [expr {$x - 0.085}] 0.315 [expr {$x + 0.085}] 0.775
    rect psubdiffcont [expr {$x - 0.085}] 0.435 [expr {$x + 0.085}] 0.655
    rect locali [expr {$x - 0.085}] 0 [expr {$x + 0.085}] 0.735
    rect nsubdiff [expr {$x - 0.085}] [expr {$H - 0.775}] [expr {$x + 0.085}] [expr {$H - 0.315}]
    rect nsubdiffcont [expr {$x - 0.085}] [expr {$H - 0.655}] [expr {$x + 0.085}] [expr {$H - 0.435}]
    rect locali [expr {$x - 0.085}] [expr {$H - 0.735}] [expr {$x + 0.085}] $H
}

# A gate contact centred at (x, y): a 0.27 x 0.33 poly pad (licon.8 0.05 across,
# licon.8a 0.08 along the gate), its licon, and li1 over it.
proc glimmet::cell::gate_contact {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# Devices of a placement: diffusion, gates, contacts; claims the li nodes of
# every contact and gate pad and returns the terminal groups per net.
proc glimmet::cell::draw_devices {pl ports} {
    set gx $::glimmet::tpl::gx
    set groups [dict create]
    set ::glimmet::cell::pads {}
    set kept {}
    set cols [dict get $pl cols]
    set bot(n) $::glimmet::tpl::ndiff_bot
    set top(p) $::glimmet::tpl::pdiff_top
    set diff(n) ndiff; set diff(p) pdiff; set fet(n) nmos; set fet(p) pmoshvt
    set cont(n) ndiffc; set cont(p) pdiffc
    # device rectangle [y0 y1] of a side with width w
    proc span {side w} {
        if {$side eq "n"} { return [list $::glimmet::tpl::ndiff_bot [expr {$::glimmet::tpl::ndiff_bot + $w}]] }
        return [list [expr {$::glimmet::tpl::pdiff_top - $w}] $::glimmet::tpl::pdiff_top]
    }
    # widths of each side by gate position
    array set wat {}
    foreach c $cols {
        foreach side {n p} {
            set d [dict get $c $side]
            if {$d ne ""} { set wat($side,[dict get $c g]) [dict get $d w] }
        }
    }
    # diffusion wings around each gate (no step within 0.075 of the poly)
    foreach c $cols {
        set x [expr {[dict get $c g] * $gx}]
        foreach side {n p} {
            set d [dict get $c $side]
            if {$d eq ""} continue
            rect $diff($side) [expr {$x - 0.15}] {*}[lindex [span $side [dict get $d w]] 0] \
                [expr {$x + 0.15}] [lindex [span $side [dict get $d w]] 1]
        }
    }
    # a node that is only the shared diffusion between two series devices
    # needs no contact: leaving it out keeps li1 free for routing
    set uses [dict create]
    foreach c $cols { dict incr uses [dict get $c gate] 2 }
    foreach ct [dict get $pl contacts] { dict incr uses [lindex $ct 3] }
    foreach ct [dict get $pl contacts] {
        lassign $ct side i0 i1 net
        if {$i0 == $i1 && [dict get $uses $net] == 1 && $net ni $ports && $net ni {VPWR VGND}} { continue }
        lappend kept $ct
    }
    # contacts and the diffusion between gates of an island
    foreach ct [dict get $pl contacts] {
        lassign $ct side i0 i1 net
        set drawcut [expr {$ct in $kept}]
        set ws {}
        foreach g [list [expr {$i0 - 1}] [expr {$i1 + 1}]] {
            if {[info exists wat($side,$g)]} { lappend ws $wat($side,$g) }
        }
        set wc [tcl::mathfunc::min {*}$ws]
        lassign [span $side $wc] y0 y1
        set xa [expr {$i0 * $gx - 0.145}]; set xb [expr {$i1 * $gx + 0.145}]
        # stretch to the neighbouring gate wings when the contact is not adjacent
        foreach g [list [expr {$i0 - 1}] [expr {$i1 + 1}]] {
            if {[info exists wat($side,$g)]} {
                set xa [expr {min($xa, $g * $gx + 0.15)}]; set xb [expr {max($xb, $g * $gx - 0.15)}]
            }
        }
        rect $diff($side) $xa $y0 $xb $y1
        # the wider finger's diffusion runs on to the narrower finger's wing
        if {[llength $ws] == 2 && abs([lindex $ws 0] - [lindex $ws 1]) > 1e-6} {
            set gl [expr {$i0 - 1}]; set gr [expr {$i1 + 1}]
            lassign [span $side [tcl::mathfunc::max {*}$ws]] ty0 ty1
            rect $diff($side) [expr {$gl * $gx + 0.15}] $ty0 [expr {$gr * $gx - 0.15}] $ty1
        }
        if {$side eq "n"} {
            set cy0 $::glimmet::tpl::ncont_lo; set cy1 [expr {min($::glimmet::tpl::ncont_hi, $y1 - 0.04)}]
            set rows $::glimmet::tpl::ncont_rows
        } else {
            set cy1 $::glimmet::tpl::pcont_hi; set cy0 [expr {max($::glimmet::tpl::pcont_lo, $y0 + 0.04)}]
            set rows $::glimmet::tpl::pcont_rows
        }
        if {!$drawcut} continue
        rect $cont($side) [expr {$i0 * $gx - 0.085}] $cy0 [expr {$i1 * $gx + 0.085}] $cy1
        set grp {}
        for {set i $i0} {$i <= $i1} {incr i} {
            for {set j [lindex $rows 0]} {$j <= [lindex $rows 1]} {incr j} {
                ::glimmet::route::claim 0 $i $j $net
                lappend grp 0,$i,$j
            }
        }
        dict lappend groups $net $grp
    }
    # diffusion between shared, stretched gates (contacts at both ends)
    foreach side {n p} {
        foreach isl [dict get $pl islands $side] {
            lassign $isl a b
            set gs [lsort -integer [lmap k [array names wat $side,*] {lindex [split $k ,] 1}]]
            set prev ""
            foreach g $gs {
                if {$g < $a || $g > $b} continue
                if {$prev ne "" && $g - $prev > 2} {
                    # at the wider finger's width up to the narrower finger's
                    # wing (diff/tap.1, poly.7 on the wider side)
                    set wc [expr {max($wat($side,$prev), $wat($side,$g))}]
                    lassign [span $side $wc] y0 y1
                    rect $diff($side) [expr {$prev * $gx + 0.15}] $y0 [expr {$g * $gx - 0.15}] $y1
                }
                set prev $g
            }
        }
    }
    # gates: poly line and transistor per column; consecutive columns on the
    # same gate net are strapped with poly in the channel and share one gate
    # contact, which leaves the channel free for li1 between the others
    set yc $::glimmet::tpl::gate_y
    set ggroups {}
    foreach c $cols {
        if {[llength $ggroups] && [dict get [lindex $ggroups end 0] gate] eq [dict get $c gate]} {
            lset ggroups end [concat [lindex $ggroups end] [list $c]]
        } else { lappend ggroups [list $c] }
    }
    foreach c $cols {
        set x [expr {[dict get $c g] * $gx}]
        set y0 [expr {$yc - 0.075}]; set y1 [expr {$yc + 0.075}]
        if {[dict get $c n] ne ""} { set y0 [expr {$bot(n) - [::glimmet::tpl::rule poly_endcap]}] }
        if {[dict get $c p] ne ""} { set y1 [expr {$top(p) + [::glimmet::tpl::rule poly_endcap]}] }
        rect poly [expr {$x - 0.075}] $y0 [expr {$x + 0.075}] $y1
        foreach side {n p} {
            set d [dict get $c $side]
            if {$d eq ""} continue
            rect $fet($side) [expr {$x - 0.075}] {*}[lindex [span $side [dict get $d w]] 0] \
                [expr {$x + 0.075}] [lindex [span $side [dict get $d w]] 1]
        }
    }
    set padcols {}
    foreach gg $ggroups {
        set xa [expr {[dict get [lindex $gg 0] g] * $gx}]; set xb [expr {[dict get [lindex $gg end] g] * $gx}]
        if {[llength $gg] > 1} { rect poly [expr {$xa - 0.075}] [expr {$yc - 0.075}] [expr {$xb + 0.075}] [expr {$yc + 0.075}] }
        lappend padcols [lindex $gg [expr {([llength $gg] - 1) / 2}]]
    }
    # pads 0.46 apart are fanned out (poly.2 between their 0.27 pads)
    set runs {}
    foreach c $padcols {
        if {[llength $runs] && [dict get $c g] - [dict get [lindex $runs end end] g] == 2} {
            lset runs end [concat [lindex $runs end] [list $c]]
        } else { lappend runs [list $c] }
    }
    foreach run $runs {
        set r [llength $run]
        if {$r > $::glimmet::tpl::pad_run_max} { error "more than $::glimmet::tpl::pad_run_max gate contacts in a row" {} GLIMMET }
        set k 0
        foreach c $run {
            set o [expr {$::glimmet::tpl::pad_fan * ($k - ($r - 1) / 2.0)}]
            incr k
            set x [expr {[dict get $c g] * $gx + $o}]
            gate_contact $x $yc
            dict lappend ::glimmet::cell::pads [dict get $c gate] [format %.3f $x]
            # the pad's li1 also covers the grid nodes (rows 6-7) that routing
            # paints on it, so that a fanned pad leaves no 5 nm notch
            set xg [expr {[dict get $c g] * $gx}]
            rect locali [expr {min($x, $xg) - 0.085}] [expr {[lindex $::glimmet::tpl::gate_pad_rows_all 0] * $::glimmet::tpl::gy - 0.085}] \
                [expr {max($x, $xg) + 0.085}] [expr {[lindex $::glimmet::tpl::gate_pad_rows_all end] * $::glimmet::tpl::gy + 0.085}]
            set net [dict get $c gate]
            set grp {}
            foreach j $::glimmet::tpl::gate_pad_rows_all {
                ::glimmet::route::claim 0 [dict get $c g] $j $net
                lappend grp 0,[dict get $c g],$j
            }
            dict lappend groups $net $grp
        }
    }
    return $groups
}
