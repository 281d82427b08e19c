proc on_grid {value} { return [expr {round($value * 200) / 200.0}] }

proc um {value} { return [format %.3fum [on_grid $value]] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {kind x y} { lappend ::vias [list $kind $x $y] }

proc place {cell x y {orient {}}} {
    box values 0 0 0 0
    if {$orient eq {}} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
}

proc key {net} { return "$::column/$net" }

proc spine_add {net x} { dict set ::spine_x [key $net] $x }

proc reach {net y {column {}}} {
    if {$column eq {}} { set column $::column }
    set k "$column/$net"
    if {[dict exists $::spine_span $k]} {
        lassign [dict get $::spine_span $k] low high
        dict set ::spine_span $k [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set ::spine_span $k [list $y $y]
    }
}

# horizontal metal2 track from the net's spine to x_end
proc track {net y x_end} {
    set x [dict get $::spine_x [key $net]]
    dict lappend ::busy_m2 $::column [list $y [expr {$x - ($net in $::wide ? 0.5 : 0.2)}] $net]
    if {$net in $::wide} {
        rect m2 [expr {$x - 0.5}] [expr {$y - 0.14}] $x_end [expr {$y + 0.14}]
        foreach dx {-0.25 0.25} { via 1 [expr {$x + $dx}] $y }
    } else {
        rect m2 [expr {$x - 0.2}] [expr {$y - 0.14}] $x_end [expr {$y + 0.14}]
        via 1 $x $y
    }
    reach $net $y
}

proc draw_spines {} {
    dict for {k x} $::spine_x {
        if {![dict exists $::spine_span $k]} continue
        lassign [dict get $::spine_span $k] low high
        set net [lindex [split $k /] 1]
        set half [expr {$net in $::wide ? 0.45 : 0.13}]
        rect m1 [expr {$x - $half}] [expr {$low - 0.25}] [expr {$x + $half}] [expr {$high + 0.25}]
    }
}

# a column: global spines from its left edge, then room for the local spines of its blocks
proc column {name left width globals} {
    set ::column $name
    lappend ::columns $name
    set ::right [expr {$left + $width}]
    set x [expr {$left + 0.6}]
    foreach net $globals {
        if {$net in $::wide} {
            set x [expr {$x + 0.25}]
            spine_add $net $x
            set x [expr {$x + 0.95}]
        } else {
            spine_add $net $x
            set x [expr {$x + $::spine_pitch}]
        }
    }
    set ::local_base $x
    dict set ::column_left $name $left
    dict set ::column_right $name $::right
}

proc local_spines {names} {
    set x $::local_base
    foreach net $names {
        spine_add $net $x
        set x [expr {$x + $::spine_pitch}]
    }
    return [expr {$x + 0.3}]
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

proc room {x0} { return [expr {$::right - 0.5 - $x0}] }

# nwell over the p rows, with room for the n rows around it
proc well {y0 y1 x0} {
    rect nwell [expr {$x0 - 0.5}] $y0 [expr {$::right - 0.2}] $y1
}

# n region and p region of a block, each between tap rows, the well around the p region
proc n_begin {y x0} {
    set ::rows_x0 $x0
    return [tap_row $y $x0 [expr {$::right - 0.5}] vss]
}

proc n_to_p {y x0} {
    set y [tap_row $y $x0 [expr {$::right - 0.5}] vss]
    set y [expr {$y + 0.6}]
    set ::well_bottom $y
    return [tap_row [expr {$y + 0.3}] $x0 [expr {$::right - 0.5}] vdd]
}

proc p_end {y x0} {
    set y [tap_row $y $x0 [expr {$::right - 0.5}] vdd]
    set y [expr {$y + 0.3}]
    well $::well_bottom $y $x0
    return [expr {$y + 0.6}]
}

# islands of a pair whose drains alternate, each finger taking the gate of its drain, cut to fit a row
# every piece starts on the other drain from the one before, and dummies close both ends
proc pair_islands {model w l source a b ga gb per_side {dummy {}}} {
    set p [pitch_of $l]
    set space [room $::rows_x0]
    if {$dummy ne {}} { set space [expr {$space - 2 * (2 * $p + 0.29 + $::island_gap)}] }
    set per_row [expr {int(floor(($space - 0.29) / $p / 2))}]
    set start 0
    set islands {}
    foreach k [split_even $per_side $per_row] {
        set strips [pair_strips $k $source $a $b $start]
        set gates {}
        for {set i 0} {$i < [llength $strips] - 1} {incr i} {
            set left [lindex $strips $i]
            set drain [expr {$left eq $source ? [lindex $strips [expr {$i + 1}]] : $left}]
            lappend gates [expr {$drain eq $a ? $ga : $gb}]
        }
        set piece [list [island $model $w $l $strips $gates]]
        if {$dummy ne {}} {
            set d [island $model $w $l [list $dummy $dummy $dummy] [list $dummy $dummy] 1]
            set piece [list $d {*}$piece $d]
        }
        lappend islands $piece
        set start [expr {!$start}]
    }
    return $islands
}
