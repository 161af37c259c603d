# Placement: fold devices into fingers, pair NMOS and PMOS fingers that share a
# gate net into gate columns, then order and flip the columns across the whole
# cell (not stage by stage) so that diffusion is shared wherever the nets allow.
# Positions are in half-sites (i); gates and contacts alternate, a shared
# contact sits between two gates 2 half-sites apart, a diffusion break costs 3.

namespace eval glimmet::place {
    namespace import ::glimmet::tpl::rule
    variable budget 400000
    variable exact_max 9      ;# exact branch and bound up to this many columns
    variable restarts 100     ;# randomised greedy beyond, then annealing
    variable anneal_moves 20000
    variable tracks 5         ;# signal nets a vertical cut may carry before the placer pays for it
    variable separate {}      ;# storage-node pairs to keep apart (from the cell's hints)
    variable sep_target 12    ;# half-sites (2.76 um) wanted between such a pair's diffusions
    variable over_weight 1.0  ;# per half-site and net that a cut carries over the track count
    variable max_gaps 12      ;# sites of routing space the router may ask for in a large cell
    variable default_seed 11  ;# random seed of a large cell's greedy restarts and annealing (hint: seed)
    variable seed             ;# the seed of the cell being placed (run)
}

# Width of a column order (list of {col on op}).
proc glimmet::place::width_of {cols seq} {
    set state {-1 0 {} {}}
    foreach item $seq {
        lassign $item c on op
        lassign [step $state [lindex $cols $c] $on $op] state
    }
    return [lindex $state 0]
}

# Cost of an order: width, plus the routing demand it leaves: the most
# signal nets that any vertical cut of the cell has to carry (a 7-track row
# has about six horizontal tracks), and the summed net spans.
proc glimmet::place::cost_of {cols seq} {
    set state {-1 0 {} {}}
    array set lo {}; array set hi {}; array set xs {}
    foreach item $seq {
        lassign $item c on op
        set col [lindex $cols $c]
        lassign [step $state $col $on $op] state
        set g [lindex $state 0]
        set pts [list [list [dict get $col gate] $g]]
        foreach side {n p} o [list $on $op] {
            set d [dict get $col $side]
            if {$d eq ""} continue
            lassign [terms $d $o] l r
            lappend pts [list $l [expr {$g - 1}]] [list $r [expr {$g + 1}]]
            lappend xs($l) [expr {$g - 1}]; lappend xs($r) [expr {$g + 1}]
        }
        foreach pt $pts {
            lassign $pt net x
            if {$net in {VPWR VGND}} continue
            if {![info exists lo($net)] || $x < $lo($net)} { set lo($net) $x }
            if {![info exists hi($net)] || $x > $hi($net)} { set hi($net) $x }
        }
    }
    set w [lindex $state 0]
    # storage-node pairs whose joint upset flips a hardened latch: pay for
    # every half-site their diffusions are closer than sep_target
    set sep 0
    foreach pair $::glimmet::place::separate {
        lassign $pair a b
        if {![info exists xs($a)] || ![info exists xs($b)]} continue
        set d 1000
        foreach xa $xs($a) { foreach xb $xs($b) { set d [expr {min($d, abs($xa - $xb))}] } }
        set sep [expr {$sep + max(0, $::glimmet::place::sep_target - $d)}]
    }
    set ev {}
    set span 0
    foreach net [array names lo] {
        if {$hi($net) > $lo($net)} { lappend ev [list $lo($net) 1] [list $hi($net) -1]; incr span [expr {$hi($net) - $lo($net)}] }
    }
    # and how far the cuts over the track count stretch (half-sites x nets)
    set cut 0; set maxcut 0; set over 0; set x0 0
    foreach e [lsort -integer -index 0 [lsort -integer -index 1 -decreasing $ev]] {
        set x [lindex $e 0]
        incr over [expr {($x - $x0) * max(0, $cut - $::glimmet::place::tracks)}]
        set x0 $x
        incr cut [lindex $e 1]
        if {$cut > $maxcut} { set maxcut $cut }
    }
    return [expr {$w + 6.0 * max(0, $maxcut - $::glimmet::place::tracks) + $::glimmet::place::over_weight * $over + 0.05 * $span + 0.5 * $sep}]
}

# Simulated annealing from the greedy order: swap two columns, move one,
# reverse a run (flipping every column in it) or flip one half.
proc glimmet::place::anneal {cols} {
    variable best; variable bestseq
    set n [llength $cols]
    set cur $bestseq; set curw [cost_of $cols $cur]; set bestc $curw
    set T 3.0
    for {set it 0} {$it < $::glimmet::place::anneal_moves} {incr it} {
        set new $cur
        set a [expr {int(rand() * $n)}]; set b [expr {int(rand() * $n)}]
        switch [expr {int(rand() * 4)}] {
            0 { set t [lindex $new $a]; lset new $a [lindex $new $b]; lset new $b $t }
            1 { set t [lindex $new $a]; set new [linsert [lreplace $new $a $a] $b $t] }
            2 {
                if {$a > $b} { lassign [list $b $a] a b }
                set run {}
                foreach x [lreverse [lrange $new $a $b]] {
                    lassign $x c on op
                    set col [lindex $cols $c]
                    lappend run [list $c [expr {[dict get $col n] eq "" ? 0 : 1 - $on}] [expr {[dict get $col p] eq "" ? 0 : 1 - $op}]]
                }
                set new [concat [lrange $new 0 [expr {$a - 1}]] $run [lrange $new [expr {$b + 1}] end]]
            }
            3 {
                lassign [lindex $new $a] c on op
                set col [lindex $cols $c]
                if {rand() < 0.5} { if {[dict get $col n] ne ""} { set on [expr {1 - $on}] } } elseif {[dict get $col p] ne ""} { set op [expr {1 - $op}] }
                lset new $a [list $c $on $op]
            }
        }
        set w [cost_of $cols $new]
        if {$w <= $curw || rand() < exp(($curw - $w) / $T)} {
            set cur $new; set curw $w
            if {$w < $bestc} { set bestc $w; set best [width_of $cols $new]; set bestseq $new }
        }
        set T [expr {max(0.05, $T * 0.9995)}]
    }
}

# Randomised greedy over the whole cell: repeatedly extend the row with the
# column and orientation that adds the fewest half-sites (ties broken at
# random, and a little noise so restarts explore); keep the narrowest.
proc glimmet::place::greedy {cols} {
    variable best; variable bestseq
    expr {srand($::glimmet::place::seed)}
    set n [llength $cols]
    for {set r 0} {$r < $::glimmet::place::restarts} {incr r} {
        set used [lrepeat $n 0]
        set state {-1 0 {} {}}
        set seq {}
        set noise [expr {$r ? 1.5 : 0.0}]
        for {set k 0} {$k < $n} {incr k} {
            set bestc 1e9; set pick {}
            set tried {}
            for {set c 0} {$c < $n} {incr c} {
                if {[lindex $used $c]} continue
                set col [lindex $cols $c]
                set sg [sig $col]
                if {$sg in $tried} continue
                lappend tried $sg
                foreach oo [orients $col] {
                    lassign [step $state $col {*}$oo] nst sh
                    set cost [expr {[lindex $nst 0] - [lindex $state 0] - 0.5 * $sh + $noise * rand()}]
                    if {$cost < $bestc} { set bestc $cost; set pick [list $c $oo $nst] }
                }
            }
            lassign $pick c oo state
            lset used $c 1
            lappend seq [list $c {*}$oo]
            if {[lindex $state 0] >= $best} break
        }
        if {[llength $seq] == $n && [lindex $state 0] < $best} { set best [lindex $state 0]; set bestseq $seq }
    }
}

# Split devices wider than w_max into near-equal fingers on the 5 nm grid.
proc glimmet::place::fold {devs} {
    set out {}
    set wmax(n) $::glimmet::tpl::wn_max; set wmax(p) $::glimmet::tpl::wp_max
    foreach d $devs {
        set wi [expr {int(round([dict get $d w] / 0.005))}]
        set nf [expr {int(ceil($wi / ($wmax([dict get $d type]) / 0.005) - 1e-9))}]
        set base [expr {$wi / $nf}]; set extra [expr {$wi % $nf}]
        for {set f 0} {$f < $nf} {incr f} {
            set fw [expr {($base + ($f < $extra ? 1 : 0)) * 0.005}]
            lappend out [dict replace $d w $fw finger $f]
        }
    }
    return $out
}

proc glimmet::place::columns {devs} {
    set gates {}
    foreach d $devs { dict lappend gates [dict get $d g] $d }
    set cols {}
    dict for {g ds} $gates {
        set ns {}; set ps {}
        foreach d $ds { if {[dict get $d type] eq "n"} { lappend ns $d } else { lappend ps $d } }
        # pair the NMOS and PMOS fingers that share a source/drain net (the
        # output of a stage), so that a column's two halves meet the same
        # neighbours; equal widths next
        while {[llength $ns] && [llength $ps]} {
            set best -1; set bi 0; set bj 0
            for {set i 0} {$i < [llength $ns]} {incr i} {
                set a [lindex $ns $i]
                for {set j 0} {$j < [llength $ps]} {incr j} {
                    set b [lindex $ps $j]
                    set sc 0
                    foreach t [list [dict get $a s] [dict get $a d]] {
                        if {$t in [list [dict get $b s] [dict get $b d]]} { incr sc 10 }
                    }
                    if {abs([dict get $a w] - [dict get $b w]) < 1e-6} { incr sc }
                    if {$sc > $best} { set best $sc; set bi $i; set bj $j }
                }
            }
            # in a large cell, halves that share no net gain nothing from one
            # column: leave them single-sided, free to sit where their row
            # wants them (small cells are searched exactly, paired)
            set a [lindex $ns $bi]; set b [lindex $ps $bj]
            set rails [expr {[dict get $a s] in {VGND VPWR} && [dict get $a d] in {VGND VPWR} && [dict get $b s] in {VGND VPWR} && [dict get $b d] in {VGND VPWR}}]
            if {$best < 10 && !$rails && [llength $devs] > $::glimmet::place::exact_max} break
            lappend cols [dict create gate $g n [lindex $ns $bi] p [lindex $ps $bj]]
            set ns [lreplace $ns $bi $bi]; set ps [lreplace $ps $bj $bj]
        }
        foreach d $ns { lappend cols [dict create gate $g n $d p ""] }
        foreach d $ps { lappend cols [dict create gate $g n "" p $d] }
    }
    return $cols
}

# Terminal nets of a column side for orientation bit o: {left right}.
proc glimmet::place::terms {dev o} {
    if {$dev eq ""} { return {} }
    set a [dict get $dev s]; set b [dict get $dev d]
    return [expr {$o ? [list $b $a] : [list $a $b]}]
}

# Gate position of a column given the state of both diffusion rows.
# state: {lastg run nstate pstate}; side state {pos rightnet} or {}.
proc glimmet::place::step {state col on op} {
    lassign $state lastg run ns ps
    set g [expr {$lastg < 0 ? $::glimmet::tpl::edge_cont_i + 1 : $lastg + 2}]
    set sh 0
    foreach side {n p} o [list $on $op] st [list $ns $ps] {
        set dev [dict get $col $side]
        if {$dev eq "" || $st eq ""} continue
        lassign [terms $dev $o] l r
        lassign $st pos rnet wprev
        # a shared contact between fingers of unequal width needs one more
        # half-site, so that the wider finger keeps poly.7 (0.25 overhang)
        set pitch [expr {abs($wprev - [dict get $dev w]) < 1e-6 ? 2 : 3}]
        if {$rnet eq $l} { set g [expr {max($g, $pos + $pitch)}]; incr sh } else { set g [expr {max($g, $pos + 2 + $::glimmet::tpl::break_halfcols)}] }
    }
    if {$lastg >= 0 && $g == $lastg + 2} {
        if {$run + 1 > $::glimmet::tpl::pad_run_max} { incr g; set run 1 } else { set run [expr {$run + 1}] }
    } else { set run 1 }
    set nst $ns; set pst $ps
    if {[dict get $col n] ne ""} { set nst [list $g [lindex [terms [dict get $col n] $on] 1] [dict get $col n w]] }
    if {[dict get $col p] ne ""} { set pst [list $g [lindex [terms [dict get $col p] $op] 1] [dict get $col p w]] }
    return [list [list $g $run $nst $pst] $sh]
}

proc glimmet::place::orients {col} {
    set res {}
    foreach on [expr {[dict get $col n] eq "" ? {0} : {0 1}}] {
        foreach op [expr {[dict get $col p] eq "" ? {0} : {0 1}}] { lappend res [list $on $op] }
    }
    return $res
}

# Column signature: identical columns are interchangeable (prune symmetric orders).
proc glimmet::place::sig {col} {
    set s [dict get $col gate]
    foreach side {n p} {
        set d [dict get $col $side]
        if {$d eq ""} { append s "|-" } else { append s "|[lsort [list [dict get $d s] [dict get $d d]]]:[dict get $d w]" }
    }
    return $s
}

proc glimmet::place::dfs {cols used seq state} {
    variable best; variable bestseq; variable nodes
    if {[incr nodes] > $::glimmet::place::budget} return
    set n [llength $cols]
    set k [llength $seq]
    set lastg [lindex $state 0]
    if {$k == $n} {
        if {$lastg < $best} { set best $lastg; set bestseq $seq }
        return
    }
    if {$lastg + 2 * ($n - $k) >= $best} return
    set tried {}
    set cands {}
    for {set c 0} {$c < $n} {incr c} {
        if {[lindex $used $c]} continue
        set col [lindex $cols $c]
        set s [sig $col]
        if {$s in $tried} continue
        lappend tried $s
        foreach oo [orients $col] {
            lassign [step $state $col {*}$oo] nst sh
            lappend cands [list [lindex $nst 0] [expr {-$sh}] $c $oo $nst]
        }
    }
    foreach cd [lsort -index 0 -integer [lsort -index 1 -integer $cands]] {
        lassign $cd g - c oo nst
        dfs $cols [lreplace $used $c $c 1] [concat $seq [list [list $c {*}$oo]]] $nst
    }
}

# Returns a placement dict: width (half-sites), cols (each with g, gate, n, p,
# on, op), contacts (side i0 i1 net), islands and breaks ({n N p P}) per row.
# seed: the random seed of a large cell's search (another seed, another
# placement; small cells are searched exactly and do not use it).
proc glimmet::place::run {devs {separate {}} {seed ""}} {
    variable best; variable bestseq; variable nodes
    set ::glimmet::place::separate $separate
    set ::glimmet::place::seed [expr {$seed eq "" ? $::glimmet::place::default_seed : $seed}]
    set cols [columns [fold $devs]]
    set best 1000000; set bestseq {}; set nodes 0
    if {[llength $cols] > $::glimmet::place::exact_max} {
        greedy $cols
        anneal $cols
    } elseif {[llength $cols]} {
        dfs $cols [lrepeat [llength $cols] 0] {} {-1 0 {} {}}
    }
    return [layout $cols $bestseq {}]
}

# One more site of routing space where the router's conflicts (their x, in
# half-sites) crowd most: before the first column right of that spot.
proc glimmet::place::widen {pl hot} {
    set best -1; set x 0
    foreach i [lsort -integer -unique $hot] {
        set n 0
        foreach h $hot { if {abs($h - $i) <= 3} { incr n } }
        if {$n > $best} { set best $n; set x $i }
    }
    set gaps [dict get $pl gaps]
    set cand {}
    set k 0
    foreach c [dict get $pl cols] {
        if {$k ni $gaps} { lappend cand [list [expr {abs([dict get $c g] - 1 - $x)}] $k] }
        incr k
    }
    if {![llength $cand]} { return $pl }
    lappend gaps [lindex [lsort -real -index 0 $cand] 0 1]
    return [layout [dict get $pl colset] [dict get $pl seq] $gaps]
}

# Positions of a column order; gaps: the order's indices before which a site
# of routing space is left (the router asks for them where it is congested).
proc glimmet::place::layout {cols seq gaps} {
    set state {-1 0 {} {}}
    set placed {}
    set k 0
    foreach item $seq {
        lassign $item c on op
        set col [lindex $cols $c]
        if {$k in $gaps} { lset state 0 [expr {[lindex $state 0] + 2}] }
        lassign [step $state $col $on $op] state
        lappend placed [dict merge $col [dict create g [lindex $state 0] on $on op $op]]
        incr k
    }
    set lastg [expr {[llength $placed] ? [lindex $state 0] : 0}]
    set width [expr {$lastg + 3}]
    if {$width % 2} { incr width }
    return [dict create width $width cols $placed maxcut [maxcut $placed] colset $cols seq $seq gaps $gaps {*}[diffusion $placed]]
}

# The most signal nets that cross one vertical cut of a placement.
proc glimmet::place::maxcut {placed} {
    array set lo {}; array set hi {}
    foreach c $placed {
        set g [dict get $c g]
        set pts [list [list [dict get $c gate] $g]]
        foreach side {n p} {
            set d [dict get $c $side]
            if {$d eq ""} continue
            lassign [terms $d [dict get $c o$side]] l r
            lappend pts [list $l [expr {$g - 1}]] [list $r [expr {$g + 1}]]
        }
        foreach pt $pts {
            lassign $pt net x
            if {$net in {VPWR VGND}} continue
            if {![info exists lo($net)] || $x < $lo($net)} { set lo($net) $x }
            if {![info exists hi($net)] || $x > $hi($net)} { set hi($net) $x }
        }
    }
    set ev {}
    foreach net [array names lo] {
        if {$hi($net) > $lo($net)} { lappend ev [list $lo($net) 1] [list $hi($net) -1] }
    }
    set cut 0; set m 0
    foreach e [lsort -integer -index 0 [lsort -integer -index 1 -decreasing $ev]] {
        incr cut [lindex $e 1]
        set m [expr {max($m, $cut)}]
    }
    return $m
}

# Walk each row: islands of shared diffusion and the contacts on them.
proc glimmet::place::diffusion {placed} {
    set contacts {}; set islands {n {} p {}}; set breaks {}
    foreach side {n p} {
        set prev {}
        set isl {}
        foreach col $placed {
            set dev [dict get $col $side]
            if {$dev eq ""} continue
            lassign [terms $dev [dict get $col o$side]] l r
            set g [dict get $col g]
            if {$prev ne "" && [lindex $prev 1] eq $l} {
                # shared: one contact region spanning from the previous gate's
                # right contact to this gate's left contact
                set i0 [expr {[lindex $prev 0] + 1}]; set i1 [expr {$g - 1}]
                if {$i1 - $i0 >= 2} {
                    # continuous diffusion under a column without this side:
                    # one contact is enough
                    lappend contacts [list $side $i0 $i0 $l]
                } else {
                    lappend contacts [list $side $i0 $i1 $l]
                }
                lset isl end 1 [expr {$g + 1}]
            } else {
                if {$prev ne ""} {
                    lappend contacts [list $side [expr {[lindex $prev 0] + 1}] [expr {[lindex $prev 0] + 1}] [lindex $prev 1]]
                }
                lappend contacts [list $side [expr {$g - 1}] [expr {$g - 1}] $l]
                lappend isl [list [expr {$g - 1}] [expr {$g + 1}]]
            }
            set prev [list $g $r]
        }
        if {$prev ne ""} {
            lappend contacts [list $side [expr {[lindex $prev 0] + 1}] [expr {[lindex $prev 0] + 1}] [lindex $prev 1]]
        }
        dict set islands $side $isl
        dict set breaks $side [expr {max(0, [llength $isl] - 1)}]
    }
    return [list contacts $contacts islands $islands breaks $breaks]
}

# Lower bound on diffusion breaks per row ({n N p P}): each connected
# component of a row's diffusion graph needs max(1, odd/2) chains; chains - 1
# breaks.
proc glimmet::place::break_bound {devs} {
    set rows {}
    foreach side {n p} {
        dict set rows $side 0
        set adj {}; set deg {}
        foreach d [fold $devs] {
            if {[dict get $d type] ne $side} continue
            set a [dict get $d s]; set b [dict get $d d]
            dict incr deg $a; dict incr deg $b
            dict lappend adj $a $b; dict lappend adj $b $a
        }
        if {![dict size $deg]} continue
        set seen {}; set chains 0
        foreach v [dict keys $deg] {
            if {[dict exists $seen $v]} continue
            set stack [list $v]; dict set seen $v 1; set odd 0
            while {[llength $stack]} {
                set u [lindex $stack end]; set stack [lrange $stack 0 end-1]
                if {[dict get $deg $u] % 2} { incr odd }
                foreach w [dict get $adj $u] {
                    if {![dict exists $seen $w]} { dict set seen $w 1; lappend stack $w }
                }
            }
            incr chains [expr {max(1, $odd / 2)}]
        }
        dict set rows $side [expr {$chains - 1}]
    }
    return $rows
}
