# glimmet_sc7t template: the one home of grid, tracks, rails, site and rule values.
# Rule values follow the idiom of $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tcl
# (a ruleset dict kept apart from the drawing procs); the SKY130 rule name is
# beside each value. All lengths in um.

namespace eval glimmet::tpl {
    namespace export rule
    variable rules [dict create]
    dict set rules poly_width        0.15  ;# poly.1a  (also the gate length L)
    dict set rules poly_space        0.21  ;# poly.2
    dict set rules poly_endcap       0.13  ;# poly.8   poly extension beyond diff
    dict set rules poly_diff_space   0.075 ;# poly.4   poly on field to diff
    dict set rules diff_space        0.27  ;# difftap.3
    dict set rules ndiff_nwell       0.34  ;# difftap.9  ndiff to nwell space
    dict set rules pdiff_nwell_encl  0.18  ;# difftap.8  nwell enclosure of pdiff
    dict set rules licon_size        0.17  ;# licon.1
    dict set rules licon_diff_encl   0.04  ;# licon.5a
    dict set rules licon_diff_encl1  0.06  ;# licon.5c (one of two adjacent sides)
    dict set rules licon_gate_space  0.055 ;# licon.11  diff contact to gate
    dict set rules licon_poly_encl   0.05  ;# licon.8
    dict set rules licon_poly_encl1  0.08  ;# licon.8a (one of two adjacent sides)
    dict set rules polycont_diff     0.19  ;# licon.14  poly contact to diff
    dict set rules li_width          0.17  ;# li.1
    dict set rules li_space          0.17  ;# li.3
    dict set rules li_licon_encl1    0.08  ;# li.5 (one of two adjacent sides)
    dict set rules li_area           0.0561 ;# li.6
    dict set rules mcon_size         0.17  ;# ct.1
    dict set rules m1_width          0.14  ;# m1.1
    dict set rules m1_space          0.14  ;# m1.2
    dict set rules m1_mcon_encl      0.03  ;# m1.4
    dict set rules m1_mcon_encl1     0.06  ;# m1.5 (one of two adjacent sides)
    dict set rules m1_area           0.083 ;# m1.6
    dict set rules m2_width          0.14  ;# m2.1
    dict set rules m2_space          0.14  ;# m2.2
    dict set rules via1_size         0.15  ;# via.1a  (the cut a block router drops, M1M2_PR)
    dict set rules m2_via1_encl1     0.085 ;# m2.5 (one of two adjacent sides)
    dict set rules nwell_width       0.84  ;# nwell.1
    dict set rules tap_licon_encl    0.12  ;# licon.7 tap enclosure of licon (one direction)

    # Row: 7 met1 pitches of 0.34; SITE unit7t 0.46 x 2.38 (CLASS CORE, SYMMETRY Y).
    variable site        unit7t
    variable site_w      0.46
    variable row_h       2.38
    # Routing grid of the synthesiser: half-sites in x, half-pitches in y.
    # Node (i,j) sits at (i*gx, j*gy). Odd i are the site centres (the vertical
    # routing tracks, x = 0.23 + 0.46k); odd j are the met1 horizontal tracks
    # (y = 0.17 + 0.34k). The rails take j = 0..1 and 13..14, so the free met1
    # signal tracks are j = 3 5 7 9 11 (y = 0.51 0.85 1.19 1.53 1.87).
    variable gx 0.23
    variable gy 0.17
    # the kit's manufacturing grid (MANUFACTURINGGRID of its tech LEF): every drawn coordinate is on it
    variable mfg_grid 0.005
    variable nrows 14
    variable rail_m1_half 0.24    ;# met1 rail 0.48 tall, centred on the cell edge
    variable rail_li_half 0.085   ;# li1 rail 0.17 tall
    variable m1_rows {3 11}       ;# first and last row free for signal met1
    variable pin_rows {3 5 7 9 11}
    # Half sizes (x y) of the met1 and met2 pads of the cell's own via1s (0.32 x 0.26).
    variable via1_pad {0.16 0.13}

    # Device rows. NMOS diffusion is bottom-aligned, PMOS top-aligned (mirror).
    variable ndiff_bot 0.295
    variable pdiff_top 2.085
    variable wn_max    0.535      ;# widest nfet finger: licon.14 (0.19) below the gate contact
    variable wp_max    0.595      ;# widest pfet finger: licon.9 (0.235) above it
    variable w_min     0.42
    variable nwell_bot 1.27       ;# difftap.9 above ndiff (<=0.915), difftap.8 below pdiff (>=1.465)
    # Diffusion contact cut spans and the li rows they occupy.
    variable ncont_lo  0.335
    variable ncont_hi  0.505
    variable ncont_rows {2 3}
    variable pcont_lo  1.875
    variable pcont_hi  2.045
    variable pcont_rows {11 12}
    # Gate contacts: one row in the channel, li1 nodes j = 6..8 around the
    # contact at y = 1.17 (0.02 below the row so that the p side keeps licon.9
    # 0.235 and the n side licon.14 0.19 with equal finger widths); consecutive
    # contacted gates 0.46 apart are fanned out by up to +-0.04 so that their
    # 0.27 poly pads keep poly.2 (0.46 - 0.27 + 0.02 = 0.21).
    variable gate_y    1.105
    variable gate_pad_rows_all {6 7}
    variable pad_fan   0.02
    variable pad_run_max 5
    # Split columns (an NMOS and a PMOS of different gate nets at one x). The
    # channel holds one gate contact per column position. Two contacts of
    # different nets cannot stack: their licons lie between licon.14 (0.19
    # above the ndiff) and licon.9 (0.11 below the row's psdm band, 1.365), a
    # window of 0.35 even at 0.42 NMOS fingers, and two pads one above the
    # other take 0.17 + 0.05 + 0.21 + 0.05 + 0.17 = 0.65. Side by side they need
    # 0.48 (two 0.27 pads and poly.2), and each pad 0.21 from the neighbours'
    # gates, which the 0.46 column pitch does not leave even with one more
    # half-site. What fits is a split column without contacts of its own: its
    # NMOS gate strapped in poly along a low band to a neighbour that carries
    # that net's contact, its PMOS gate along a high band to the neighbour on
    # the other side. Low band: poly.4 (0.075) above the widest ndiff, one poly
    # width tall; high band: poly.2 (0.21) above it, and poly.4 below the
    # widest pdiff (2.085 - 0.595 - 0.075 = 1.415). `make split-probe` draws all
    # three (reports/split_columns.md); the placer makes no split columns.
    variable strap_n_lo [expr {$ndiff_bot + $wn_max + [dict get $rules poly_diff_space]}]
    variable strap_n_hi [expr {$strap_n_lo + [dict get $rules poly_width]}]
    variable strap_p_lo [expr {$strap_n_hi + [dict get $rules poly_space]}]
    variable strap_p_hi [expr {$strap_p_lo + [dict get $rules poly_width]}]
    if {$strap_p_hi > $pdiff_top - $wp_max - [dict get $rules poly_diff_space] + 1e-9} { error "template: the split-column straps do not fit the channel" }
    # A diffusion break: last contact to next first contact >= 3 half-sites
    # (0.125 + 0.27 + 0.125 = 0.52 > 0.46).
    variable break_halfcols 3
    variable edge_cont_i 2        ;# first/last contact at least 0.46 from the cell edge
    # Most signal nets a vertical cut may carry with li1 and met1 alone (the
    # C2MOS flip-flop, 5 counting touching spans, routes); placements above it may route on met2.
    variable cut_max_m1 5
}

proc glimmet::tpl::rule {name} {
    variable rules
    return [dict get $rules $name]
}
