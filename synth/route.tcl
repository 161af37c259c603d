# Grid router over li1 (layer 0) and met1 (layer 1) on the template's
# half-site x half-pitch grid. A node owned by a net keeps every node of
# another net at least one step away in both axes (Chebyshev 1), which on
# this grid is li.3 / m1.2 spacing; same-net nodes one step apart are painted
# merged. Two mcons of different nets also keep two rows apart (their 0.23 um
# met1 pads at 0.34 um pitch would break m1.2).

namespace eval glimmet::route {
    variable own      ;# own(L,i,j) -> net
    variable vias     ;# vias(i,j) -> net (mcon, li1-met1)
    variable vias1    ;# vias1(i,j) -> net (via1, met1-met2)
    variable layers 2 ;# 3 when the cell may use met2 (a last resort: placements whose cuts carry more nets than the met1 tracks)
    variable keep     ;# keep(i,j) -> pins' nets: only those may put an mcon there (pin access)
    variable W        ;# last half-site index (the cell width)
    variable cost {0 1 2 2}   ;# li step, met1 step (met1 is kept for the block router), via
    variable cost2 {3 12 6}   ;# met2 horizontal step, vertical step, via1 (met2 cells only)
    variable resv             ;# resv(L,i,j) -> nets whose terminal escapes upwards there (met2 cells)
    variable resv_cost 40
}

proc glimmet::route::reset {width} {
    variable own; variable vias; variable vias1; variable keep; variable W
    array unset own; array unset vias; array unset vias1; array unset keep
    array set own {}; array set vias {}; array set vias1 {}; array set keep {}
    array unset ::glimmet::route::keep2; array set ::glimmet::route::keep2 {}
    set W $width
    for {set i 0} {$i <= $W} {incr i} {
        set own(0,$i,0) VGND;  set own(0,$i,$::glimmet::tpl::nrows) VPWR
        foreach j {0 1} { set own(1,$i,$j) VGND }
        foreach j [list [expr {$::glimmet::tpl::nrows - 1}] $::glimmet::tpl::nrows] { set own(1,$i,$j) VPWR }
    }
}

proc glimmet::route::inside {L i j} {
    variable W
    if {$i < 1 || $i > $W - 1} { return 0 }
    if {$L == 0} { return [expr {$j >= 1 && $j <= $::glimmet::tpl::nrows - 1}] }
    if {$L == 2 && ($::glimmet::route::layers < 3 || [info exists ::glimmet::route::keep2($i,$j)])} { return 0 }
    lassign $::glimmet::tpl::m1_rows lo hi
    return [expr {$j >= $lo && $j <= $hi}]
}

proc glimmet::route::free {L i j net} {
    variable own; variable keep
    if {[info exists own($L,$i,$j)]} { return [expr {$own($L,$i,$j) eq $net}] }
    if {![inside $L $i $j]} { return 0 }
    foreach di {-1 0 1} {
        foreach dj {-1 0 1} {
            set k $L,[expr {$i+$di}],[expr {$j+$dj}]
            if {[info exists own($k)] && $own($k) ne $net} { return 0 }
        }
    }
    return 1
}

proc glimmet::route::via_ok {i j net {V 0}} {
    variable vias; variable vias1
    variable keep
    if {![free $V $i $j $net] || ![free [expr {$V + 1}] $i $j $net]} { return 0 }
    if {[info exists keep($i,$j)] && [lsearch -exact -not $keep($i,$j) $net] >= 0} { return 0 }
    # met1 pads of mcons and via1s (and, for via1, the met2 pads) keep m1.2 /
    # m2.2: another pad within one column and two rows must be the net's own,
    # vertically touching (one contact) or on the same node (stacked)
    foreach di {-1 0 1} {
        foreach dj {-2 -1 0 1 2} {
            set k [expr {$i+$di}],[expr {$j+$dj}]
            foreach arr {vias vias1} {
                if {![info exists ${arr}($k)]} continue
                set o [set ${arr}($k)]
                # mcon.2 (0.19) and the pads' m1.2 hold for the net's own mcons too;
                # only a vertically touching pair merges into one contact
                if {$o ne $net || !($di == 0 && abs($dj) <= 1)} { return 0 }
            }
        }
    }
    return 1
}

# Claim a node for a net (terminals, pins); fails loudly on a clash.
proc glimmet::route::claim {L i j net} {
    variable own
    if {[info exists own($L,$i,$j)] && $own($L,$i,$j) ne $net} {
        error "node $L,$i,$j wanted by $net is taken by $own($L,$i,$j)" {} GLIMMET
    }
    set own($L,$i,$j) $net
}

proc glimmet::route::nodes_of {net} {
    variable own
    set res {}
    foreach k [array names own] { if {$own($k) eq $net} { lappend res $k } }
    return $res
}

# Dijkstra from every node the net owns to any node of target (a list of
# L,i,j keys). Returns the path (list of keys) or "".
proc glimmet::route::search {net target} {
    variable own; variable vias; variable vias1; variable cost; variable cost2; variable layers
    variable resv; variable resv_cost
    array set tgt {}
    foreach t $target { set tgt($t) 1 }
    array set dist {}; array set from {}
    set buckets [dict create]
    foreach k [nodes_of $net] {
        if {[info exists tgt($k)]} continue
        set dist($k) 0; set from($k) ""
        dict lappend buckets 0 $k
    }
    set d 0; set maxd 100000
    while {$d < $maxd} {
        if {![dict exists $buckets $d]} { incr d; if {![dict size $buckets]} break; continue }
        set list [dict get $buckets $d]; dict unset buckets $d
        foreach k $list {
            if {$dist($k) != $d} continue
            if {[info exists tgt($k)]} {
                set path [list $k]
                while {$from($k) ne ""} { set k $from($k); lappend path $k }
                return $path
            }
            lassign [split $k ,] L i j
            set nbrs {}
            set sc [expr {$L == 2 ? [lindex $cost2 0] : [lindex $cost [expr {$L+1}]]}]
            set sv [expr {$L == 2 ? [lindex $cost2 1] : $sc}]
            foreach {di dj} {1 0 -1 0} {
                lappend nbrs [list $L [expr {$i+$di}] [expr {$j+$dj}] $sc]
            }
            foreach {di dj} {0 1 0 -1} {
                lappend nbrs [list $L [expr {$i+$di}] [expr {$j+$dj}] $sv]
            }
            if {$L < 2} {
                if {(![info exists vias($i,$j)] && [via_ok $i $j $net]) || ([info exists vias($i,$j)] && $vias($i,$j) eq $net)} {
                    lappend nbrs [list [expr {1 - $L}] $i $j [lindex $cost 3]]
                }
            }
            if {$L > 0 && $layers > 2} {
                if {(![info exists vias1($i,$j)] && [via_ok $i $j $net 1]) || ([info exists vias1($i,$j)] && $vias1($i,$j) eq $net)} {
                    lappend nbrs [list [expr {3 - $L}] $i $j [lindex $cost2 2]]
                }
            }
            foreach nb $nbrs {
                lassign $nb nL ni nj c
                set nk $nL,$ni,$nj
                if {![info exists tgt($nk)] && ![free $nL $ni $nj $net]} continue
                if {[info exists resv($nk)] && [lsearch -exact -not $resv($nk) $net] >= 0} { incr c $resv_cost }
                if {$nL != $L && [info exists resv(v,$ni,$nj)] && [lsearch -exact -not $resv(v,$ni,$nj) $net] >= 0} { incr c $resv_cost }
                set nd [expr {$d + $c}]
                if {![info exists dist($nk)] || $nd < $dist($nk)} {
                    set dist($nk) $nd; set from($nk) $k
                    dict lappend buckets $nd $nk
                }
            }
        }
        if {![dict size $buckets]} break
        incr d
    }
    return ""
}

proc glimmet::route::commit {net path} {
    variable own; variable vias; variable vias1
    set prev ""
    foreach k $path {
        set own($k) $net
        if {$prev ne ""} {
            lassign [split $prev ,] pL pi pj
            lassign [split $k ,] L i j
            if {$pL != $L} { if {min($pL, $L) == 0} { set vias($i,$j) $net } else { set vias1($i,$j) $net } }
        }
        set prev $k
    }
}

# Connect every terminal group of every net. groups: dict net -> list of
# groups, each a list of L,i,j keys already claimed. Returns "" or the name
# of the first net that could not be routed.
proc glimmet::route::connect {groups order} {
    variable resv
    array unset resv; array set resv {}
    # in met2 cells every terminal keeps a way up (mcon, via1 on the same
    # node): other nets pay for the met1/met2 nodes around it, so that a net
    # routed early does not wall in a later one
    if {$::glimmet::route::layers > 2} {
        dict for {net gs} $groups {
            if {$net in {VGND VPWR} || [llength $gs] < 2} continue
            foreach g $gs {
                lassign [split [lindex $g end] ,] L i j
                if {$L != 0} continue
                if {$j > $::glimmet::tpl::nrows / 2 + 2} { lassign [split [lindex $g 0] ,] L i j }
                foreach L {1 2} { foreach di {-1 0 1} { foreach dj {-1 0 1} {
                    lappend resv($L,[expr {$i+$di}],[expr {$j+$dj}]) $net } } }
                # and li1 above/below a gate pad, beside a contact (its way out on li1)
                set lj [switch -- $j 3 {list 4} 11 {list 10} default {list [expr {$j - 2}] [expr {$j + 1}]}]
                foreach jj $lj { foreach di {-1 0 1} { lappend resv(0,[expr {$i+$di}],$jj) $net } }
                # and no other net's via pad too close to its own
                foreach di {-1 0 1} { foreach dj {-2 -1 0 1 2} {
                    lappend resv(v,[expr {$i+$di}],[expr {$j+$dj}]) $net } }
            }
        }
    }
    foreach net $order {
        set gs [dict get $groups $net]
        if {[llength $gs] < 2} continue
        # grow a tree from the first group; each search reaches the nearest
        # remaining group; owned nodes of the net are all sources
        set rest [lrange $gs 1 end]
        set tree [lindex $gs 0]
        # other groups are claimed already: hide them from the source set by
        # searching towards them explicitly
        while {[llength $rest]} {
            set target {}
            foreach g $rest { lappend target {*}$g }
            set path [search_from $net $tree $target]
            if {$path eq ""} { return $net }
            commit $net $path
            set hit [lindex $path 0]
            set nrest {}
            foreach g $rest {
                if {$hit in $g} { lappend tree {*}$g } else { lappend nrest $g }
            }
            lappend tree {*}$path
            set rest $nrest
        }
    }
    return ""
}

# As search, but the sources are the given tree nodes only.
proc glimmet::route::search_from {net tree target} {
    variable own
    # temporarily mark the unconnected groups' nodes as targets, tree as sources
    set saved {}
    foreach k [nodes_of $net] {
        if {$k ni $tree && $k ni $target} { lappend saved $k }
    }
    set tmp {}
    foreach k $target { if {$k ni $tree} { lappend tmp $k; unset own($k) } }
    foreach k $saved { unset own($k) }
    # sources must be owned by the net; targets free or net-owned
    set path [search $net $target]
    foreach k $tmp { set own($k) $net }
    foreach k $saved { set own($k) $net }
    return $path
}

# Every met1 island must meet m1.6 (0.083 um2): grow single-node islands.
proc glimmet::route::met1_area {} {
    variable own
    foreach k [concat [array names own 1,*] [array names own 2,*]] {
        set net $own($k)
        if {$net in {VPWR VGND}} continue
        lassign [split $k ,] L i j
        set alone 1
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set nk $L,[expr {$i+$di}],[expr {$j+$dj}]
            if {[info exists own($nk)] && $own($nk) eq $net} { set alone 0 }
        }
        # a via1 pad (0.32 x 0.26) meets m1.6 by itself
        if {!$alone || ($L == 1 && [info exists ::glimmet::route::vias1($i,$j)])} continue
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set ni [expr {$i+$di}]; set nj [expr {$j+$dj}]
            if {![free $L $ni $nj $net]} continue
            # paint joins a diagonal same-net pair through its corners: those
            # must be clear of other nets too
            set ok 1
            foreach {ei ej} {1 1 1 -1 -1 1 -1 -1} {
                set dk $L,[expr {$ni+$ei}],[expr {$nj+$ej}]
                if {![info exists own($dk)] || $own($dk) ne $net} continue
                if {![free $L [expr {$ni+$ei}] $nj $net] || ![free $L $ni [expr {$nj+$ej}] $net]} { set ok 0 }
            }
            if {$ok} { set own($L,$ni,$nj) $net; break }
        }
    }
}

# Debugging (GLIMMET_DEBUG=2): the grid of every layer as characters, one per net.
proc glimmet::route::dump {fail groups} {
    upvar #0 ::glimmet::route::own own
    set W $::glimmet::route::W
    set nets [lsort -unique [lmap {k v} [array get own] {set v}]]
    set sym {}; set ch "abcdefghijklmnopqrstuvwxyzABCDEFGHIJKLMNOPQRSTUVWXYZ0123456789"
    set n 0; foreach x $nets { dict set sym $x [string index $ch $n]; incr n }
    dict set sym VGND = ; dict set sym VPWR #
    puts "LEGEND $sym fail=$fail [dict get $sym $fail]"
    foreach L {0 1 2} {
        puts "layer $L"
        for {set j 14} {$j >= 0} {incr j -1} {
            set row [format "%2d " $j]
            for {set i 0} {$i <= $W} {incr i} {
                if {[info exists own($L,$i,$j)]} { append row [dict get $sym $own($L,$i,$j)] } else { append row . }
            }
            puts $row
        }
    }
    puts "groups of $fail: [dict get $groups $fail]"
}
