# Split gate columns drawn three ways on the glimmet_sc7t template, for the
# sign-off DRC (tap sandwich, Magic drc(full) and the kit KLayout deck):
#   stagger   its own two gate contacts side by side, 0.48 apart (two 0.27
#             pads and poly.2), with one more half-site to the right
#             neighbour than a paired column has
#   stack     its own two gate contacts at one x, one above the other: the NMOS
#             gate's licon.14 above the ndiff, the PMOS gate's licon.9 +
#             psdm.5a (0.235) below the pdiff
#   strap     no contact of its own: the NMOS gate strapped along the low band
#             to the left neighbour's contact, the PMOS gate along the high
#             band to the right neighbour's (tech/template.tcl strap_*)
# Each split column stands between two paired columns at the nearest
# positions; fingers as named (0.42: the narrowest, the most room in the
# channel; max: the template's widest, wn_max / wp_max).
#   GLIMMET_PROBE_OUT=<dir> magic -dnull -noconsole -rcfile <sky130A.magicrc> probe.tcl
# writes <dir>/<cell>/<cell>.{gds,lef,spice} for each probe cell.

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
foreach f {tech/template.tcl synth/paint.tcl synth/cell.tcl} { source [file join $root $f] }
namespace import ::glimmet::paint::rect
set gx $::glimmet::tpl::gx
set yc $::glimmet::tpl::gate_y
set ec [::glimmet::tpl::rule poly_endcap]

# one probe cell: gates {g kind} in half-sites (kind paired | split), fingers wn wp
proc probe {name variant gates width wn wp} {
    global gx yc ec
    load $name -quiet
    box values 0 0 0 0
    ::glimmet::cell::frame $width
    set nb $::glimmet::tpl::ndiff_bot; set pt $::glimmet::tpl::pdiff_top
    set ntop [expr {$nb + $wn}]; set pbot [expr {$pt - $wp}]
    set g0 [lindex $gates 0 0]; set g1 [lindex $gates end 0]
    # one island per row from the first to the last contact, a contact between
    # every two gates and at both ends
    rect ndiff [expr {($g0 - 1) * $gx - 0.145}] $nb [expr {($g1 + 1) * $gx + 0.145}] $ntop
    rect pdiff [expr {($g0 - 1) * $gx - 0.145}] $pbot [expr {($g1 + 1) * $gx + 0.145}] $pt
    set cs [list [expr {$g0 - 1}]]
    foreach a [lrange $gates 0 end-1] b [lrange $gates 1 end] { lappend cs [expr {([lindex $a 0] + [lindex $b 0]) / 2.0}] }
    lappend cs [expr {$g1 + 1}]
    foreach i $cs {
        set x [expr {$i * $gx}]
        rect ndiffc [expr {$x - 0.085}] $::glimmet::tpl::ncont_lo [expr {$x + 0.085}] [expr {min($::glimmet::tpl::ncont_hi, $ntop - 0.04)}]
        rect locali [expr {$x - 0.085}] 0 [expr {$x + 0.085}] [expr {$::glimmet::tpl::ncont_hi + 0.08}]
        rect pdiffc [expr {$x - 0.085}] [expr {max($::glimmet::tpl::pcont_lo, $pbot + 0.04)}] [expr {$x + 0.085}] $::glimmet::tpl::pcont_hi
        rect locali [expr {$x - 0.085}] [expr {$::glimmet::tpl::pcont_lo - 0.08}] [expr {$x + 0.085}] $::glimmet::tpl::row_h
    }
    foreach gk $gates {
        lassign $gk g kind
        set x [expr {$g * $gx}]
        rect nmos [expr {$x - 0.075}] $nb [expr {$x + 0.075}] $ntop
        rect pmoshvt [expr {$x - 0.075}] $pbot [expr {$x + 0.075}] $pt
        if {$kind eq "paired"} {
            rect poly [expr {$x - 0.075}] [expr {$nb - $ec}] [expr {$x + 0.075}] [expr {$pt + $ec}]
            ::glimmet::cell::gate_contact $x $yc
            continue
        }
        switch $variant {
            stagger {
                # pads 0.48 apart, shifted towards the wider side (right), each
                # as near its diffusion as licon.14 and licon.9 let it (the
                # PMOS gate's licon also 0.11 from the row's psdm band); each
                # gate runs along its own line into its pad
                set xn [expr {$x - 0.105}]; set xp [expr {$x + 0.375}]
                set yn [expr {$ntop + [::glimmet::tpl::rule polycont_diff] + 0.085}]
                set yp [expr {min($pbot - 0.235, $pt - $::glimmet::tpl::wp_max - 0.125 - 0.11) - 0.085}]
                rect poly [expr {$x - 0.075}] [expr {$nb - $ec}] [expr {$x + 0.075}] $yn
                ::glimmet::cell::gate_contact $xn $yn
                rect poly [expr {$x - 0.075}] $yp [expr {$x + 0.075}] [expr {$pt + $ec}]
                rect poly [expr {$x - 0.075}] [expr {$yp - 0.075}] $xp [expr {$yp + 0.075}]
                ::glimmet::cell::gate_contact $xp $yp
            }
            stack {
                # the NMOS gate's licon 0.19 above the ndiff, the PMOS gate's
                # 0.235 below the pdiff, both at the column's x
                set yn [expr {$ntop + [::glimmet::tpl::rule polycont_diff] + 0.085}]
                set yp [expr {$pbot - 0.235 - 0.085}]
                rect poly [expr {$x - 0.075}] [expr {$nb - $ec}] [expr {$x + 0.075}] $yn
                ::glimmet::cell::gate_contact $x $yn
                rect poly [expr {$x - 0.075}] $yp [expr {$x + 0.075}] [expr {$pt + $ec}]
                ::glimmet::cell::gate_contact $x $yp
            }
            strap {
                rect poly [expr {$x - 0.075}] [expr {$nb - $ec}] [expr {$x + 0.075}] $::glimmet::tpl::strap_n_hi
                rect poly [expr {($g - 2) * $gx - 0.075}] $::glimmet::tpl::strap_n_lo [expr {$x + 0.075}] $::glimmet::tpl::strap_n_hi
                rect poly [expr {$x - 0.075}] $::glimmet::tpl::strap_p_lo [expr {$x + 0.075}] [expr {$pt + $ec}]
                rect poly [expr {$x - 0.075}] $::glimmet::tpl::strap_p_lo [expr {($g + 2) * $gx + 0.075}] $::glimmet::tpl::strap_p_hi
            }
        }
    }
    set devs [list [dict create type n] [dict create type p]]
    ::glimmet::cell::implant_hints $width $devs
    ::glimmet::cell::power_labels $width {VGND VNB VPB VPWR}
    property FIXED_BBOX "0 0 [::glimmet::paint::u [expr {$width * $gx}]] [::glimmet::paint::u $::glimmet::tpl::row_h]"
    property LEFsite $::glimmet::tpl::site
    property LEFclass CORE
    select top cell
    set dir [file join $::env(GLIMMET_PROBE_OUT) $name]
    file mkdir $dir
    cd $dir
    save $name
    gds write $name
    lef write $name
    # the device count the sign-off DRC checks the read cell against
    set fh [open $name.spice w]
    puts $fh ".subckt $name VGND VNB VPB VPWR"
    for {set k 0} {$k < [llength $gates]} {incr k} {
        puts $fh "XN$k a$k g$k b$k VNB sky130_fd_pr__nfet_01v8 w=$wn l=0.15"
        puts $fh "XP$k c$k g$k d$k VPB sky130_fd_pr__pfet_01v8_hvt w=$wp l=0.15"
    }
    puts $fh ".ends"
    close $fh
}

snap internal
set wmax [list $::glimmet::tpl::wn_max $::glimmet::tpl::wp_max]
foreach {name variant gates width fingers} [list \
        glimmet_probe__stagger_042 stagger {{3 paired} {5 split} {8 paired}} 12 {0.42 0.42} \
        glimmet_probe__stagger_max stagger {{3 paired} {5 split} {8 paired}} 12 $wmax \
        glimmet_probe__stack_042   stack   {{3 paired} {5 split} {7 paired}} 10 {0.42 0.42} \
        glimmet_probe__stack_max   stack   {{3 paired} {5 split} {7 paired}} 10 $wmax \
        glimmet_probe__strap_042   strap   {{3 paired} {5 split} {7 paired}} 10 {0.42 0.42} \
        glimmet_probe__strap_max   strap   {{3 paired} {5 split} {7 paired}} 10 $wmax] {
    set ::glimmet::cell::hints {}
    probe $name $variant $gates $width {*}$fingers
}
exit 0
