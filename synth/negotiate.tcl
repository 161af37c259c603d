# Negotiated-congestion routing (PathFinder) on the same grid and spacing
# model as route.tcl, for cells the greedy net-by-net router cannot close:
# every net is routed with sharing allowed but priced, then the nets in
# conflict are ripped up and rerouted with growing present and history costs
# until no two nets come within one grid step.
# Nodes are integers n = (L*NJ + j)*NI + i so that the search runs on flat
# lists and integer-keyed arrays (the string-keyed version took minutes per
# attempt on a flip-flop); A* towards the bounding box of the targets.

namespace eval glimmet::negotiate {
    variable NI; variable NJ; variable NL
    variable fixnet   ;# list: net that owns node n before routing, or ""
    variable fixnear  ;# list: the fixed nets within one step of n (same layer)
    variable nbrs     ;# list: {m cost via} triples of the moves out of n
    variable cnt      ;# cnt(n) -> other routed nodes within one step of n
    variable used     ;# used(n) -> nets routed through n
    variable vcnt     ;# vcnt(i,j) -> vias (mcon or via1) of routed nets in the pad window of (i,j)
    variable vused    ;# vused(i,j) -> nets with a via there
    variable hist     ;# hist(n) -> history cost
    variable pf 0.5
    variable hot {}   ;# x (half-sites) of the conflicts left by a failed run
    # li step, met1 step, mcon, met2 step along / across, via1 (route.tcl's costs x10)
    variable base {li 10 m1 20 mcon 20 m2h 30 m2v 120 via1 60}
}

proc glimmet::negotiate::id {L i j} {
    variable NI; variable NJ
    return [expr {($L * $NJ + $j) * $NI + $i}]
}

proc glimmet::negotiate::key {n} {
    variable NI; variable NJ
    return [expr {$n / ($NI * $NJ)}],[expr {$n % $NI}],[expr {($n / $NI) % $NJ}]
}

# Static tables of the grid for this attempt: which nodes exist, who owns
# them, which fixed nets crowd them, and the moves with their base costs.
proc glimmet::negotiate::setup {} {
    variable NI; variable NJ; variable NL; variable fixnet; variable fixnear; variable nbrs; variable base
    upvar #0 ::glimmet::route::own own ::glimmet::route::keep keep
    set NI [expr {$::glimmet::route::W + 1}]
    set NJ [expr {$::glimmet::tpl::nrows + 1}]
    set NL $::glimmet::route::layers
    set N [expr {$NL * $NJ * $NI}]
    set fixnet [lrepeat $N ""]
    set ok [lrepeat $N 0]
    for {set L 0} {$L < $NL} {incr L} {
        for {set j 0} {$j < $NJ} {incr j} {
            for {set i 0} {$i < $NI} {incr i} {
                set n [id $L $i $j]
                if {[info exists own($L,$i,$j)]} { lset fixnet $n $own($L,$i,$j); lset ok $n 1 } \
                elseif {[::glimmet::route::inside $L $i $j]} { lset ok $n 1 }
            }
        }
    }
    set fixnear [lrepeat $N {}]
    set nbrs [lrepeat $N {}]
    dict with base {}
    for {set L 0} {$L < $NL} {incr L} {
        set along [lindex [list $li $m1 $m2h] $L]; set across [lindex [list $li $m1 $m2v] $L]
        for {set j 0} {$j < $NJ} {incr j} {
            for {set i 0} {$i < $NI} {incr i} {
                set n [id $L $i $j]
                if {![lindex $ok $n]} continue
                set near {}
                foreach di {-1 0 1} { foreach dj {-1 0 1} {
                    set k $L,[expr {$i+$di}],[expr {$j+$dj}]
                    if {[info exists own($k)] && $own($k) ni $near} { lappend near $own($k) }
                } }
                lset fixnear $n $near
                set mv {}
                foreach {di dj c} [list 1 0 $along -1 0 $along 0 1 $across 0 -1 $across] {
                    set ni [expr {$i+$di}]; set nj [expr {$j+$dj}]
                    if {$ni < 0 || $ni >= $NI || $nj < 0 || $nj >= $NJ} continue
                    set m [id $L $ni $nj]
                    if {[lindex $ok $m]} { lappend mv $m $c 0 }
                }
                # v: 1 an mcon, 2 a via1
                foreach {nL c v} [list [expr {$L - 1}] [expr {$L == 1 ? $mcon : $via1}] $L [expr {$L + 1}] [expr {$L == 0 ? $mcon : $via1}] [expr {$L + 1}]] {
                    if {$nL < 0 || $nL >= $NL} continue
                    set m [id $nL $i $j]
                    if {[lindex $ok $m]} { lappend mv $m $c $v }
                }
                lset nbrs $n $mv
            }
        }
    }
}

# May net put a via of kind v (1 mcon, 2 via1) at (i,j)? Returns its extra
# price or -1. mine: the net's own vias so far (mine(i,j): their kinds).
proc glimmet::negotiate::via_price {i j net v minev} {
    variable vcnt; variable pf
    upvar #0 ::glimmet::route::keep keep
    upvar $minev mine
    if {[info exists keep($i,$j)] && [lsearch -exact -not $keep($i,$j) $net] >= 0} { return -1 }
    # the net's own pads keep m1.2 unless they share a column (where paint
    # merges them); two cuts of one kind two rows apart would break mcon.2
    foreach di {-1 1} { foreach dj {-2 -1 0 1 2} {
        if {[info exists mine([expr {$i+$di}],[expr {$j+$dj}])]} { return -1 }
    } }
    foreach dj {-2 2} {
        if {[info exists mine($i,[expr {$j+$dj}])] && $v in $mine($i,[expr {$j+$dj}])} { return -1 }
    }
    return [expr {[info exists vcnt($i,$j)] ? $pf * $vcnt($i,$j) : 0}]
}

# Cheapest path (A*) from the tree (node ids) to any target id; returns the
# node list target..source or "".
proc glimmet::negotiate::path {net tree target minev} {
    variable NI; variable NJ; variable fixnet; variable fixnear; variable nbrs
    variable cnt; variable hist; variable pf
    upvar $minev mine
    set i0 1000; set i1 -1; set j0 1000; set j1 -1
    array set tgt {}
    foreach t $target {
        set tgt($t) 1
        set ti [expr {$t % $NI}]; set tj [expr {($t / $NI) % $NJ}]
        if {$ti < $i0} { set i0 $ti }; if {$ti > $i1} { set i1 $ti }
        if {$tj < $j0} { set j0 $tj }; if {$tj > $j1} { set j1 $tj }
    }
    array set dist {}; array set from {}
    set h {}
    foreach k $tree { set dist($k) 0; set from($k) -1; lappend h [list 0 $k] }
    set h [lsort -integer -index 0 $h]
    set NIJ [expr {$NI * $NJ}]
    while {[llength $h]} {
        # pop the heap's root
        lassign [lindex $h 0] f k
        set last [lindex $h end]
        set h [lreplace $h[set h {}] end end]
        set sz [llength $h]
        if {$sz} {
            lset h 0 $last
            set p 0
            while 1 {
                set l [expr {2 * $p + 1}]; set r [expr {$l + 1}]; set s $p
                if {$l < $sz && [lindex $h $l 0] < [lindex $h $s 0]} { set s $l }
                if {$r < $sz && [lindex $h $r 0] < [lindex $h $s 0]} { set s $r }
                if {$s == $p} break
                set t [lindex $h $s]; lset h $s [lindex $h $p]; lset h $p $t
                set p $s
            }
        }
        set d $dist($k)
        set ki [expr {$k % $NI}]; set kj [expr {($k / $NI) % $NJ}]
        if {$f > $d + 10 * (($ki < $i0 ? $i0 - $ki : ($ki > $i1 ? $ki - $i1 : 0)) + ($kj < $j0 ? $j0 - $kj : ($kj > $j1 ? $kj - $j1 : 0)))} continue
        if {[info exists tgt($k)]} {
            set res [list $k]
            while {$from($k) >= 0} { set k $from($k); lappend res $k }
            return $res
        }
        foreach {m c v} [lindex $nbrs $k] {
            set fn [lindex $fixnet $m]
            if {$fn ne ""} {
                if {$fn ne $net} continue
                set c 1
            } else {
                set near [lindex $fixnear $m]
                if {[llength $near] && ($near ne $net)} continue
                set c [expr {($c + ([info exists hist($m)] ? $hist($m) : 0)) * (1 + $pf * ([info exists cnt($m)] ? $cnt($m) : 0))}]
            }
            if {$v} {
                set vp [via_price $ki $kj $net $v mine]
                if {$vp < 0} continue
                set c [expr {$c + [lindex {0 20 60} $v] * $vp}]
            }
            set nd [expr {$d + int($c)}]
            if {![info exists dist($m)] || $nd < $dist($m)} {
                set dist($m) $nd; set from($m) $k
                set mi [expr {$m % $NI}]; set mj [expr {($m / $NI) % $NJ}]
                set nf [expr {$nd + 10 * (($mi < $i0 ? $i0 - $mi : ($mi > $i1 ? $mi - $i1 : 0)) + ($mj < $j0 ? $j0 - $mj : ($mj > $j1 ? $mj - $j1 : 0)))}]
                lappend h [list $nf $m]
                set p [expr {[llength $h] - 1}]
                while {$p > 0} {
                    set q [expr {($p - 1) / 2}]
                    if {[lindex $h $q 0] <= $nf} break
                    lset h $p [lindex $h $q]; lset h $q [list $nf $m]
                    set p $q
                }
            }
        }
    }
    return ""
}

# Route one net as a tree from its first terminal group to the others.
# Returns {nodes vias}: routed (non-fixed) node ids, and vias as {i j kind}.
proc glimmet::negotiate::route_net {net groups} {
    variable NI; variable NJ; variable fixnet
    set gids [lmap g $groups { lmap k $g { id {*}[split $k ,] } }]
    set tree [lindex $gids 0]
    set rest [lrange $gids 1 end]
    set nodes {}; set vias {}
    array set mine {}
    while {[llength $rest]} {
        set target [concat {*}$rest]
        set p [path $net $tree $target mine]
        if {$p eq ""} { return -code error "no path" }
        set prev -1
        foreach k $p {
            if {$k ni $tree} { lappend tree $k; if {[lindex $fixnet $k] eq ""} { lappend nodes $k } }
            if {$prev >= 0 && abs($prev - $k) >= $NI * $NJ} {
                set i [expr {$k % $NI}]; set j [expr {($k / $NI) % $NJ}]
                set kind [expr {max($prev, $k) / ($NI * $NJ)}]
                lappend vias [list $i $j $kind]
                lappend mine($i,$j) $kind
            }
            set prev $k
        }
        set hit [lindex $p 0]
        set nrest {}
        foreach g $rest { if {$hit in $g} { lappend tree {*}$g } else { lappend nrest $g } }
        set rest $nrest
    }
    return [list $nodes $vias]
}

# Add (s = 1) or remove (s = -1) a net's route from the usage tables.
proc glimmet::negotiate::account {net r s} {
    variable NI; variable NJ; variable cnt; variable used; variable vcnt; variable vused
    lassign $r nodes vias
    set NIJ [expr {$NI * $NJ}]
    foreach n $nodes {
        if {$s > 0} { lappend used($n) $net } else { set used($n) [lsearch -all -inline -not -exact $used($n) $net] }
        set i [expr {$n % $NI}]; set j [expr {($n / $NI) % $NJ}]
        foreach di {-1 0 1} { foreach dj {-1 0 1} {
            set ii [expr {$i+$di}]; set jj [expr {$j+$dj}]
            if {$ii < 0 || $ii >= $NI || $jj < 0 || $jj >= $NJ} continue
            incr cnt([expr {$n + $dj * $NI + $di}]) $s
        } }
    }
    foreach v $vias {
        lassign $v i j
        if {$s > 0} { lappend vused($i,$j) $net } else { set vused($i,$j) [lsearch -all -inline -not -exact $vused($i,$j) $net] }
        foreach di {-1 0 1} { foreach dj {-2 -1 0 1 2} { incr vcnt([expr {$i+$di}],[expr {$j+$dj}]) $s } }
    }
}

# Nets in conflict and the nodes where they meet another net.
proc glimmet::negotiate::conflicts {routes} {
    variable NI; variable NJ; variable used; variable vused
    set bad {}; set nets {}
    dict for {net r} $routes {
        lassign $r nodes vias
        set hit 0
        foreach n $nodes {
            foreach di {-1 0 1} { foreach dj {-1 0 1} {
                set m [expr {$n + $dj * $NI + $di}]
                if {![info exists used($m)]} continue
                foreach o $used($m) { if {$o ne $net} { lappend bad $n; set hit 1 } }
            } }
        }
        foreach v $vias {
            lassign $v i j kind
            foreach di {-1 0 1} { foreach dj {-2 -1 0 1 2} {
                set k [expr {$i+$di}],[expr {$j+$dj}]
                if {![info exists vused($k)]} continue
                foreach o $vused($k) {
                    # another net's pad, or one of the net's own pads in the next column
                    if {$o ne $net || $di} { lappend bad [id 1 $i $j]; set hit 1 }
                }
                # one of the net's own cuts of the same kind two rows away (mcon.2 / via.2)
                if {!$di && abs($dj) == 2 && [lsearch -exact $vias [list $i [expr {$j+$dj}] $kind]] >= 0} { lappend bad [id 1 $i $j]; set hit 1 }
            } }
        }
        if {$hit} { lappend nets $net }
    }
    return [list $nets [lsort -unique -integer $bad]]
}

# groups: dict net -> terminal groups (claimed); returns "" when every net is
# routed without conflict (committed into route::own / vias / vias1), else
# the name of a net still in conflict.
proc glimmet::negotiate::run {groups order {iters 80} {stall 15}} {
    variable hot; variable cnt; variable used; variable vcnt; variable vused; variable hist; variable pf
    variable NI; variable NJ
    foreach a {cnt used vcnt vused hist} { array unset $a; array set $a {} }
    set hot {}
    setup
    set pf 0.5
    set routes [dict create]
    set todo [lmap n $order {expr {[llength [dict get $groups $n]] > 1 && $n ni {VGND VPWR} ? $n : [continue]}}]
    # the supplies are routed once, first, and then fixed
    foreach net [lmap n $order {expr {[llength [dict get $groups $n]] > 1 && $n in {VGND VPWR} ? $n : [continue]}}] {
        if {[catch {route_net $net [dict get $groups $net]} r]} { return $net }
        dict set routes $net $r
        account $net $r 1
    }
    set all $todo
    for {set it 0} {$it < $iters} {incr it} {
        foreach net $todo {
            if {[dict exists $routes $net]} { account $net [dict get $routes $net] -1 }
            if {[catch {route_net $net [dict get $groups $net]} r]} { return $net }
            dict set routes $net $r
            account $net $r 1
        }
        lassign [conflicts $routes] todo bad
        # every net is ripped up next time (VPR's PathFinder): nets already
        # clear of conflict must be free to make way
        if {[llength $todo]} { set todo $all }
        if {[info exists ::env(GLIMMET_DEBUG)]} { puts "DEBUG   [exec date +%T.%3N] pathfinder iteration $it: [llength $todo] nets in conflict at [llength $bad] nodes: [lrange $todo 0 5] [lmap n [lrange $bad 0 3] {key $n}]"; flush stdout }
        if {![llength $todo]} {
            dict for {net r} $routes {
                lassign $r nodes vias
                foreach n $nodes { set ::glimmet::route::own([key $n]) $net }
                foreach v $vias {
                    lassign $v i j kind
                    if {$kind == 1} { set ::glimmet::route::vias($i,$j) $net } else { set ::glimmet::route::vias1($i,$j) $net }
                }
            }
            return ""
        }
        foreach n $bad { set hist($n) [expr {([info exists hist($n)] ? $hist($n) : 0) + 10}] }
        # the present-congestion price grows slowly: at x1.3 a step the
        # flip-flops locked into a few via-pad conflicts once the pins' via1
        # landings kept more met2 free
        set pf [expr {$pf * 1.12}]
        # give up when the conflicts stop shrinking
        if {$it == 0 || [llength $bad] < $fewest} { set fewest [llength $bad]; set since $it }
        if {$it - $since >= $stall} break
    }
    set hot [lmap n $bad {expr {$n % $NI}}]
    if {[info exists ::env(GLIMMET_DEBUG)] && $::env(GLIMMET_DEBUG) >= 2} { dump $routes }
    return [lindex $todo 0]
}

# Debugging (GLIMMET_DEBUG=2): the grid after a failed run, one character per
# net, '*' where nets overlap, and each conflict as net@node / net@node.
proc glimmet::negotiate::dump {routes} {
    variable NI; variable NJ; variable NL; variable fixnet; variable used; variable vused
    set ch "abcdefghijklmnopqrstuvwxyzABCDEFGHIJKLMNOPQRSTUVWXYZ0123456789"
    set sym [dict create VGND = VPWR #]; set k 0
    dict for {net r} $routes { if {![dict exists $sym $net]} { dict set sym $net [string index $ch $k]; incr k } }
    foreach n $fixnet { if {$n ne "" && ![dict exists $sym $n]} { dict set sym $n [string index $ch $k]; incr k } }
    puts "LEGEND $sym"
    for {set L 0} {$L < $NL} {incr L} {
        puts "layer $L"
        for {set j [expr {$NJ - 1}]} {$j >= 0} {incr j -1} {
            set row [format "%2d " $j]
            for {set i 0} {$i < $NI} {incr i} {
                set n [id $L $i $j]
                set f [lindex $fixnet $n]
                if {$f ne ""} { append row [string toupper [dict get $sym $f]] ; continue }
                if {[info exists used($n)] && [llength $used($n)] > 1} { append row * } \
                elseif {[info exists used($n)] && [llength $used($n)]} { append row [dict get $sym [lindex $used($n) 0]] } \
                else { append row . }
            }
            puts $row
        }
    }
    dict for {net r} $routes {
        foreach n [lindex $r 0] {
            foreach di {-1 0 1} { foreach dj {-1 0 1} {
                set m [expr {$n + $dj * $NI + $di}]
                if {![info exists used($m)]} continue
                foreach o $used($m) { if {$o ne $net} { puts "CONFLICT $net@[key $n] $o@[key $m]" } }
            } }
        }
    }
}
