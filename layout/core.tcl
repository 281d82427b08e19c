set core_width 140.0
set island_gap 0.7
set track_pitch 0.42

proc on_grid {value} { return [expr {round($value * 200) / 200.0}] }
proc um {value} { return [format %.3fum [on_grid $value]] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# vias are painted last, so that no later metal paint lands on a contact
set vias {}
proc via {kind x y} { lappend ::vias [list $kind $x $y] }

proc paint_vias {} {
    foreach entry $::vias {
        lassign $entry kind x y
        switch $kind {
            1 {
                rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
                rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
                rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            }
            stack {
                rect m1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
                rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
                rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
                rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
            }
        }
    }
    foreach entry $::vias {
        lassign $entry kind x y
        switch $kind {
            1 { rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }
            stack {
                rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
                rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
                rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
            }
        }
    }
}

# kit devices, one cell per size
set made [dict create]
proc device {model args} {
    set key [list $model {*}$args]
    if {![dict exists $::made $key]} {
        dict set ::made $key [magic::gencell_makecell sky130::$model {*}$args]
        load core
    }
    return [dict get $::made $key]
}

proc place {cell x y {orient {}}} {
    box values 0 0 0 0
    if {$orient eq {}} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
}

# spines: vertical metal1 on the left, one column a net
set spine_x [dict create]
set spine_span [dict create]
set wide {vss vdd}
proc spine_add {net x} { dict set ::spine_x $net $x }

proc reach {net y} {
    if {[dict exists $::spine_span $net]} {
        lassign [dict get $::spine_span $net] low high
        dict set ::spine_span $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set ::spine_span $net [list $y $y]
    }
}

# horizontal metal2 track from the net's spine to x_end
proc track {net y x_end} {
    set x [dict get $::spine_x $net]
    if {$net in $::wide} {
        rect m2 [expr {$x - 0.8}] [expr {$y - 0.14}] $x_end [expr {$y + 0.14}]
        foreach dx {-0.6 0 0.6} { via 1 [expr {$x + $dx}] $y }
    } else {
        rect m2 [expr {$x - 0.2}] [expr {$y - 0.14}] $x_end [expr {$y + 0.14}]
        via 1 $x $y
    }
    reach $net $y
}

proc draw_spines {} {
    dict for {net x} $::spine_x {
        if {![dict exists $::spine_span $net]} continue
        lassign [dict get $::spine_span $net] low high
        set half [expr {$net in $::wide ? 1.0 : 0.15}]
        rect m1 [expr {$x - $half}] [expr {$low - 0.25}] [expr {$x + $half}] [expr {$high + 0.25}]
    }
}

# island: model w l strips gates ?dummy?
# strips are the nets of the source and drain stripes left to right, gates the nets of the fingers
proc island {model w l strips gates {dummy 0}} {
    return [list $model $w $l $strips $gates $dummy]
}

proc pitch_of {l} { return [expr {$l + 0.29}] }
proc island_width {isl} {
    lassign $isl model w l strips
    return [expr {([llength $strips] - 1) * [pitch_of $l] + 0.29}]
}
proc interleaved {isl} {
    lassign $isl model w l strips
    return [expr {[llength $strips] > 2 && $l < 0.26}]
}

# one row of islands on a common diffusion height, returning its top edge and right end
proc row {y x0 islands} {
    # a tap row at least every 8 um keeps all diffusion within the 15 um latch-up distance
    if {$y - $::last_tap > 8.0} { set y [tap_row $y $x0 [expr {$::core_width - 0.5}] $::tap_net] }
    set w [lindex $islands 0 1]
    set pmos [string match *pfet* [lindex $islands 0 0]]
    set count [dict create]
    set alternate 0
    foreach isl $islands {
        foreach net [lindex $isl 3] { dict incr count $net }
        if {[interleaved $isl]} { set alternate 1 }
    }
    set order [lsort -stride 2 -index 1 -integer -decreasing $count]
    set nets [dict keys $order]
    set capacity [expr {int(floor(($w - 0.34) / 0.42 + 1e-6)) + 1}]
    set over [lrange $nets 0 [expr {$capacity - 1}]]
    set below [lrange $nets $capacity end]
    if {$alternate && [llength $below]} { error "row at $y: too many nets for an interleaved row" }

    set top_gates {}
    set bottom_gates {}
    foreach isl $islands {
        if {[lindex $isl 5]} continue
        set j 0
        foreach gate [lindex $isl 4] {
            if {[interleaved $isl] && $j % 2 == 0} {
                if {$gate ni $bottom_gates} { lappend bottom_gates $gate }
            } else {
                if {$gate ni $top_gates} { lappend top_gates $gate }
            }
            incr j
        }
    }

    if {[llength $bottom_gates]} {
        set dbot [expr {$y + 0.6 + ([llength $bottom_gates] - 1) * 0.42}]
    } elseif {[llength $below]} {
        set dbot [expr {$y + 0.58 + ([llength $below] - 1) * 0.42}]
    } else {
        set dbot [expr {$y + 0.35}]
    }
    set dbot [on_grid $dbot]
    set dtop [expr {$dbot + $w}]
    set center [expr {$dbot + $w / 2.0}]

    set x $x0
    foreach isl $islands {
        lassign $isl model w l strips gates dummy
        set nf [llength $gates]
        set p [pitch_of $l]
        set width [island_width $isl]
        set cx [expr {$x + $width / 2.0}]
        if {[interleaved $isl]} {
            set offset 0
        } elseif {$pmos} {
            set offset -0.18
        } else {
            set offset -0.155
        }
        place [device $model w $w l $l nf $nf guard 0 topc 1 botc 0] $cx [expr {$center - $offset}]

        if {$dummy} {
            rect m1 [expr {$cx - $nf * $p / 2.0 - 0.13}] $dbot [expr {$cx + $nf * $p / 2.0 + 0.13}] [expr {$dtop + 0.39}]
        }

        # source and drain stripes
        set i 0
        foreach net $strips {
            set sx [expr {$cx + ($i - $nf / 2.0) * $p}]
            set k [lsearch $over $net]
            if {$k >= 0} {
                via 1 $sx [expr {$dbot + 0.18 + $k * 0.42}]
            } else {
                set k [lsearch $below $net]
                set ty [expr {$dbot - 0.33 - $k * 0.42}]
                rect m1 [expr {$sx - 0.13}] [expr {$ty - 0.18}] [expr {$sx + 0.13}] [expr {$dbot + 0.1}]
                via 1 $sx $ty
            }
            incr i
        }

        # gates, one bar a run of equal gates on each side
        if {!$dummy} {
            set half [expr {max($l - 0.04, 0.29) / 2.0}]
            foreach side {top bottom} {
                set runs {}
                set j 0
                foreach gate $gates {
                    set bottom [expr {[interleaved $isl] && $j % 2 == 0}]
                    if {($side eq "bottom") == $bottom} {
                        if {[llength $runs] && [lindex $runs end 0] eq $gate} {
                            lset runs end 2 $j
                        } else {
                            lappend runs [list $gate $j $j]
                        }
                    }
                    incr j
                }
                foreach run $runs {
                    lassign $run gate first last
                    set x1 [expr {$cx + ($first + 0.5 - $nf / 2.0) * $p}]
                    set x2 [expr {$cx + ($last + 0.5 - $nf / 2.0) * $p}]
                    if {$side eq "top"} {
                        rect m1 [expr {$x1 - $half}] [expr {$dtop + 0.16}] [expr {$x2 + $half}] [expr {$dtop + 0.46}]
                        set k [lsearch $top_gates $gate]
                        set ty [expr {$dtop + 0.34 + $k * 0.42}]
                        if {$k > 0} { rect m1 [expr {$x1 - 0.13}] [expr {$dtop + 0.3}] [expr {$x1 + 0.13}] [expr {$ty + 0.18}] }
                    } else {
                        rect m1 [expr {$x1 - $half}] [expr {$dbot - 0.46}] [expr {$x2 + $half}] [expr {$dbot - 0.16}]
                        set k [lsearch $bottom_gates $gate]
                        set ty [expr {$dbot - 0.34 - $k * 0.42}]
                        if {$k > 0} { rect m1 [expr {$x1 - 0.13}] [expr {$ty - 0.18}] [expr {$x1 + 0.13}] [expr {$dbot - 0.3}] }
                    }
                    via 1 $x1 $ty
                }
            }
        }
        set x [expr {$x + $width + $::island_gap}]
    }
    set x_end [expr {$x - $::island_gap + 0.1}]

    set k 0
    foreach net $over { track $net [expr {$dbot + 0.18 + $k * 0.42}] $x_end; incr k }
    set k 0
    foreach net $below { track $net [expr {$dbot - 0.33 - $k * 0.42}] $x_end; incr k }
    set k 0
    foreach net $top_gates { track $net [expr {$dtop + 0.34 + $k * 0.42}] $x_end; incr k }
    set k 0
    foreach net $bottom_gates { track $net [expr {$dbot - 0.34 - $k * 0.42}] $x_end; incr k }

    set top [expr {$dtop + 0.6}]
    if {[llength $top_gates]} { set top [expr {max($top, $dtop + 0.34 + ([llength $top_gates] - 1) * 0.42 + 0.25)}] }
    return [list [on_grid $top] $x_end]
}

# substrate or well tap strip with its supply track
set last_tap 0
set tap_net vss
proc tap_row {y x0 x1 net} {
    set ::tap_net $net
    set ::last_tap [expr {$y + 0.92}]
    if {$net eq "vdd"} { set diff nsd; set cont nsc } else { set diff psd; set cont psc }
    rect $diff $x0 [expr {$y + 0.25}] $x1 [expr {$y + 0.67}]
    rect li [expr {$x0 + 0.04}] [expr {$y + 0.375}] [expr {$x1 - 0.04}] [expr {$y + 0.545}]
    rect $cont [expr {$x0 + 0.12}] [expr {$y + 0.375}] [expr {$x1 - 0.12}] [expr {$y + 0.545}]
    rect m1 [expr {$x0 + 0.24}] [expr {$y + 0.315}] [expr {$x1 - 0.24}] [expr {$y + 0.605}]
    rect mcon [expr {$x0 + 0.3}] [expr {$y + 0.375}] [expr {$x1 - 0.3}] [expr {$y + 0.545}]
    for {set x [expr {$x0 + 1.0}]} {$x < $x1 - 0.8} {set x [expr {$x + 8.0}]} { via 1 $x [expr {$y + 0.46}] }
    track $net [expr {$y + 0.46}] [expr {$x0 + 1.2}]
    return [expr {$y + 0.92}]
}

# kit resistors laid on their side, each entry {a b length segments}
# a single segment ends left (a) and right (b), two segments both end on the left
proc resistor_rows {y x0 resistors} {
    set base [expr {$y + 0.9}]
    foreach entry $resistors {
        lassign $entry a b length segments
        set piece [expr {round($length / $segments * 100) / 100.0}]
        set cell [device sky130_fd_pr__res_high_po_0p35 w 0.35 l $piece guard 0]
        set half [expr {$piece / 2.0}]
        set cx [on_grid [expr {$x0 + $half + 2.3}]]
        set heads [list [expr {$cx - $half - 0.98}] [expr {$cx + $half + 0.98}]]
        for {set s 0} {$s < $segments} {incr s} {
            set ry [expr {$base + $s * 1.27}]
            place $cell $cx $ry 90
        }
        set left [lindex $heads 0]
        set right [lindex $heads 1]
        via 1 $left $base
        track $a $base [expr {$left + 0.2}]
        if {$segments == 1} {
            set ty [expr {$base + 0.635}]
            rect m1 [expr {$right - 0.13}] $base [expr {$right + 0.13}] [expr {$ty + 0.18}]
            via 1 $right $ty
            track $b $ty [expr {$right + 0.2}]
            set base [expr {$base + 1.27 + 0.635}]
        } else {
            set ty [expr {$base + 1.27}]
            rect m1 [expr {$right - 0.125}] $base [expr {$right + 0.125}] $ty
            via 1 $left $ty
            track $b $ty [expr {$left + 0.2}]
            set base [expr {$base + 2 * 1.27}]
        }
    }
    return [on_grid [expr {$base - 1.27 + 0.9}]]
}

# two devices sharing a source, drains alternating so that a row reads a bb aa bb .. a
proc pair_strips {fingers_a source a b start} {
    set drains [expr {$start ? [list $b $a] : [list $a $b]}]
    set strips {}
    for {set k 0} {$k <= $fingers_a} {incr k} {
        if {$k > 0} { lappend strips $source }
        lappend strips [lindex $drains [expr {$k % 2}]]
    }
    return $strips
}

proc split_even {total per_row_max} {
    set rows [expr {int(ceil(double($total) / $per_row_max))}]
    set sizes {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend sizes [expr {($total * ($r + 1)) / $rows - ($total * $r) / $rows}]
    }
    return $sizes
}

proc room {x0} { return [expr {$::core_width - 0.5 - $x0}] }

# rows of a pair whose drains alternate, each finger taking the gate of its drain
proc pair_rows {y x0 model w l source a b ga gb per_side {dummy {}}} {
    set p [pitch_of $l]
    set space [room $x0]
    if {$dummy ne {}} { set space [expr {$space - 2 * (2 * $p + 0.29 + $::island_gap)}] }
    set per_row [expr {int(floor(($space - 0.29) / $p / 2))}]
    set start 0
    foreach k [split_even $per_side $per_row] {
        set strips [pair_strips $k $source $a $b $start]
        set gates {}
        for {set i 0} {$i < [llength $strips] - 1} {incr i} {
            set left [lindex $strips $i]
            set drain [expr {$left eq $source ? [lindex $strips [expr {$i + 1}]] : $left}]
            lappend gates [expr {$drain eq $a ? $ga : $gb}]
        }
        set islands [list [island $model $w $l $strips $gates]]
        if {$dummy ne {}} {
            set d [island $model $w $l [list $dummy $dummy $dummy] [list $dummy $dummy] 1]
            set islands [list $d {*}$islands $d]
        }
        set y [lindex [row $y $x0 $islands] 0]
        set start [expr {!$start}]
    }
    return $y
}

# single device in as many rows as needed, source at the ends
proc device_rows {y x0 model w l source gate drain fingers} {
    set p [pitch_of $l]
    set per_row [expr {int(floor(([room $x0] - 0.29) / $p))}]
    foreach count [split_even $fingers $per_row] {
        set strips {}
        for {set i 0} {$i <= $count} {incr i} { lappend strips [expr {$i % 2 ? $drain : $source}] }
        set gates [lrepeat $count $gate]
        set y [lindex [row $y $x0 [list [island $model $w $l $strips $gates]]] 0]
    }
    return $y
}

# two-finger islands of two devices in abba order
proc island_rows {y x0 l a b count} {
    set width [expr {2 * [pitch_of $l] + 0.29 + $::island_gap}]
    set per_row [expr {int(floor(([room $x0] + $::island_gap) / $width))}]
    set sequence {}
    for {set i 0} {$i < 2 * $count} {incr i} { lappend sequence [expr {($i % 4 == 0 || $i % 4 == 3) ? $a : $b}] }
    set index 0
    foreach size [split_even [expr {2 * $count}] $per_row] {
        set islands [lrange $sequence $index [expr {$index + $size - 1}]]
        set y [lindex [row $y $x0 $islands] 0]
        incr index $size
    }
    return $y
}

proc local_spines {names} {
    set x 9.8
    foreach net $names {
        spine_add $net $x
        set x [expr {$x + 0.5}]
    }
    return [expr {$x + 0.3}]
}

# nwell over the p rows, with room for the n rows around it
proc well {y0 y1 x0} {
    rect nwell [expr {$x0 - 0.5}] $y0 [expr {$::core_width - 0.2}] $y1
}

# folded transconductor of n units, its own nets prefixed by its name
proc gm_cell {y name n inp inn out tail_bias} {
    foreach net {f1 f2 tail a1 g o2 b1 b2} { set $net $name.$net }
    set x0 [local_spines [list $f1 $f2 $tail $a1 $g $o2 $b1 $b2]]
    set x1 [expr {$::core_width - 0.5}]

    set y [tap_row $y $x0 $x1 vss]
    set y [resistor_rows $y $x0 [list [list $a1 $g [expr {485.0 / $n - 0.77}] 1] [list $out $o2 [expr {485.0 / $n - 0.77}] 1]]]
    set y [device_rows $y $x0 sky130_fd_pr__nfet_01v8 3 1 vss $tail_bias $tail [expr {4 * $n}]]
    set y [pair_rows $y $x0 sky130_fd_pr__nfet_01v8_lvt 0.42 3.3 $tail $f1 $f2 $inp $inn $n vss]
    set y [pair_rows $y $x0 sky130_fd_pr__nfet_01v8 0.42 0.5 vss $b1 $b2 $g $g [expr {2 * $n}]]
    set a [island sky130_fd_pr__nfet_01v8 0.42 1 [list $g $b1 $g] {vcn vcn}]
    set b [island sky130_fd_pr__nfet_01v8 0.42 1 [list $o2 $b2 $o2] {vcn vcn}]
    set y [island_rows $y $x0 1 $a $b $n]
    set y [tap_row $y $x0 $x1 vss]

    set y [expr {$y + 0.6}]
    set well_bottom $y
    set y [tap_row [expr {$y + 0.3}] $x0 $x1 vdd]
    set a [island sky130_fd_pr__pfet_01v8 0.84 0.47 [list $a1 $f1 $a1] {vcp vcp}]
    set b [island sky130_fd_pr__pfet_01v8 0.84 0.47 [list $out $f2 $out] {vcp vcp}]
    set y [island_rows $y $x0 0.47 $a $b $n]
    set y [pair_rows $y $x0 sky130_fd_pr__pfet_01v8 1.5 2 vdd $f1 $f2 vbp vbp [expr {2 * $n}]]
    set y [tap_row $y $x0 $x1 vdd]
    set y [expr {$y + 0.3}]
    well $well_bottom $y $x0
    return [expr {$y + 0.6}]
}

proc nfet {w l strips gates} { return [island sky130_fd_pr__nfet_01v8 $w $l $strips $gates] }
proc lvt {w l strips gates} { return [island sky130_fd_pr__nfet_01v8_lvt $w $l $strips $gates] }
proc pfet {w l strips gates} { return [island sky130_fd_pr__pfet_01v8 $w $l $strips $gates] }

# one device of the given fingers, source at the left
proc fingers {kind w l source gate drain count} {
    set strips {}
    for {set i 0} {$i <= $count} {incr i} { lappend strips [expr {$i % 2 ? $drain : $source}] }
    return [$kind $w $l $strips [lrepeat $count $gate]]
}

# bias lines and the beta DAC
proc gm_bias {y} {
    set locals {td ps1 pf cr cs1 nr nd df dsum d3 e3 d2 e2 d1a d1 e1 d0a d0b d0c d0 e0 dp op bd ibias b0 b1 b2 b3}
    set x0 [local_spines $locals]
    set x1 [expr {$::core_width - 0.5}]

    set y [tap_row $y $x0 $x1 vss]
    set y [resistor_rows $y $x0 {{ibias vtn 2 1} {vdd cr 160 2} {vcn nd 95 1}}]
    set y [row $y $x0 [list \
        [fingers nfet 3 1 vss vtn td 6] [fingers nfet 3 1 vss vtn ps1 9] [fingers nfet 3 1 vss vtn cs1 6] \
        [fingers nfet 3 1 vss vtn df 6] [fingers nfet 3 1 vss vtn d3 2] [fingers nfet 3 1 vss vtn d2 1] \
        [nfet 3 1 {vss d1a d1} {vtn vtn}] [nfet 3 1 {vss d0a d0b d0c d0} {vtn vtn vtn vtn}] \
        [fingers nfet 3 1 vss vtb bd 8]]]
    set y [lindex $y 0]
    set y [lindex [row $y $x0 [list \
        [fingers lvt 4.2 0.25 td ibias ibias 24] [fingers lvt 4.2 0.25 ps1 ibias vbp 36] \
        [fingers lvt 4.2 0.25 cs1 ibias vcp 24] [fingers lvt 4.2 0.25 bd vtb vtb 32]]] 0]
    set y [lindex [row $y $x0 [list \
        [fingers lvt 4.2 0.25 df ibias dsum 24] [fingers lvt 4.2 0.25 d3 ibias e3 8] \
        [fingers lvt 4.2 0.25 d2 ibias e2 4] [fingers lvt 4.2 0.25 d1 ibias e1 4] \
        [fingers lvt 4.2 0.25 d0 ibias e0 4]]] 0]
    set y [lindex [row $y $x0 [list \
        [fingers nfet 0.42 1 vss nd nd 9] [fingers nfet 0.42 0.5 e3 b3 dsum 2] \
        [fingers nfet 0.42 0.5 e2 b2 dsum 1] [fingers nfet 0.42 0.5 e1 b1 dsum 1] \
        [fingers nfet 0.42 0.5 e0 b0 dsum 1]]] 0]
    set y [tap_row $y $x0 $x1 vss]

    set y [expr {$y + 0.6}]
    set well_bottom $y
    set y [tap_row [expr {$y + 0.3}] $x0 $x1 vdd]
    set y [lindex [row $y $x0 [list \
        [fingers pfet 0.84 0.5 pf vcp vbp 5] [fingers pfet 0.84 0.5 cr vcp vcp 8] \
        [fingers pfet 0.84 0.5 nr vcp vcn 4] [fingers pfet 0.84 0.5 dp vcp dsum 4] \
        [fingers pfet 0.84 0.5 op vcp vtb 4]]] 0]
    set y [lindex [row $y $x0 [list \
        [fingers pfet 1.5 2 vdd vbp pf 5] [fingers pfet 1.5 2 vdd vbp nr 4] \
        [fingers pfet 1.5 2 vdd dsum dp 4] [fingers pfet 1.5 2 vdd dsum op 4]]] 0]
    set y [tap_row $y $x0 $x1 vdd]
    set y [expr {$y + 0.3}]
    well $well_bottom $y $x0
    return [expr {$y + 0.6}]
}

# hold switches, a finger an island
proc hold_switches {y} {
    set x0 [local_spines {hold hold_n}]
    set x1 [expr {$::core_width - 0.5}]
    set y [tap_row $y $x0 $x1 vss]
    set islands {}
    foreach node {x y z} {
        lappend islands [nfet 2 0.15 [list vcm $node] hold] [nfet 2 0.15 [list vcm $node] hold]
    }
    set y [lindex [row $y $x0 $islands] 0]
    set y [tap_row $y $x0 $x1 vss]
    set y [expr {$y + 0.6}]
    set well_bottom $y
    set y [tap_row [expr {$y + 0.3}] $x0 $x1 vdd]
    set islands {}
    foreach node {x y z} {
        for {set i 0} {$i < 4} {incr i} { lappend islands [pfet 2 0.15 [list vcm $node] hold_n] }
    }
    set y [lindex [row $y $x0 $islands] 0]
    set y [tap_row $y $x0 $x1 vdd]
    set y [expr {$y + 0.3}]
    well $well_bottom $y $x0
    return [expr {$y + 0.6}]
}

# integrating capacitors, columns of 4 x 4 um units from the top edge down
proc capacitors {top} {
    set rows 9
    set columns {x {9 8 8 8 8} y {9 9 9 9 9} z {9 9 9 9 8 8}}
    set cx 14.0
    set level 0
    set bottom [expr {$top - $rows * 5.6}]
    set bus_vss [expr {$bottom - 0.65}]
    foreach {net heights} $columns {
        set bus [expr {$top + 0.65 + $level * 0.9}]
        foreach height $heights {
            set cell [device sky130_fd_pr__cap_mim_m3_1 w 4 l 4 nx 1 ny $height]
            place $cell $cx [expr {$top - $height * 2.8}]
            rect m4 [expr {$cx - 0.99}] $top [expr {$cx - 0.47}] [expr {$bus + 0.25}]
            set low [expr {$top - $height * 5.6}]
            rect m4 [expr {$cx + 2.41}] [expr {$bus_vss - 0.25}] [expr {$cx + 2.93}] $low
            set last $cx
            set cx [expr {$cx + 7.06}]
        }
        set spine [dict get $::spine_x $net]
        rect m4 [expr {$spine - 0.25}] [expr {$bus - 0.25}] [expr {$last - 0.47}] [expr {$bus + 0.25}]
        via stack $spine $bus
        reach $net $bus
        incr level
    }
    set spine [dict get $::spine_x vss]
    rect m4 [expr {$spine - 1.0}] [expr {$bus_vss - 0.25}] [expr {$last + 2.93}] [expr {$bus_vss + 0.25}]
    foreach dx {-0.8 0 0.8} { via stack [expr {$spine + $dx}] $bus_vss }
    return [expr {$top + 0.65 + ($level - 1) * 0.9 + 0.25}]
}

cellname create core
load core
box values 0 0 0 0

spine_add vss 1.3
spine_add vdd 3.8
set x 5.3
foreach net {vtn vtb vbp vcp vcn x y z vcm} {
    spine_add $net $x
    set x [expr {$x + 0.5}]
}

set y 1.0
set y [hold_switches $y]
set y [gm_bias $y]
set y [gm_cell $y b 25 vcm y z vtb]
set y [gm_cell $y yc 7 vcm y y vtn]
set y [gm_cell $y zy 28 z vcm y vtn]
set y [gm_cell $y xy 7 x y y vtn]
set y [gm_cell $y x 18 vcm x x vtn]
set y [gm_cell $y a 63 y vcm x vtn]
set top [capacitors $y]

foreach net {vss vdd vtn vtb vbp vcp vcn x y z vcm} { reach $net [expr {$top - 0.25}] ; reach $net 0.5 }
paint_vias
draw_spines

# ports on the spines
foreach net {x y z vcm ibias b0 b1 b2 b3 hold hold_n vdd vss} {
    set x [dict get $spine_x $net]
    lassign [dict get $spine_span $net] low high
    box [um [expr {$x - 0.1}]] [um [expr {$high}]] [um [expr {$x + 0.1}]] [um [expr {$high + 0.2}]]
    label $net c metal1
}

puts "core: [format %.2f $core_width] x [format %.2f [expr {$top + 0.5}]] um"

gds write build/layout/core.gds
quit -noprompt
