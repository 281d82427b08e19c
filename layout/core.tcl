# integrating capacitor units, as in the core netlist
set mim_units [dict create x 68 y 79 z 92]

# chua diode sizes, as in its netlist
set diode [dict create n 27 tail_fingers 30 fold_fingers 35 load_fingers 11 clamp_fingers 2 \
    gate_source 2 gate_cascode 4 replica_source 2 replica_cascode 2 replica_mirror 2 lr 770 lk 450]

set island_gap 0.7
set spine_pitch 0.7
# metal2 tracks at twice the minimum pitch, because at the minimum their side coupling
# doubled the fold and mirror nodes of every transconductor
set track_pitch 0.84
set mim_pitch_x 7.06
set mim_pitch_y 5.6

# vias are painted last, so that no later metal paint lands on a contact
set vias {}

# the generator procedures that the core and the unit share
source [file join [file dirname [file normalize [info script]]] drawing.tcl]

proc paint_vias {} {
    foreach entry $::vias {
        lassign $entry kind x y
        switch $kind {
            1 {
                rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
                rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
            }
            default {
                rect m1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
                rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
                rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
                if {$kind eq "stack"} { rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] }
            }
        }
    }
    foreach entry $::vias {
        lassign $entry kind x y
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        if {$kind ne "1"} { rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }
        if {$kind eq "stack"} { rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }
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

# columns: vertical metal1 spines at the left, one a net, rows to the right
set spine_x [dict create]
set spine_span [dict create]
set columns {}
set wide {vss vdd}
set busy_m2 [dict create]

# one row of islands on a common diffusion height, returning its top edge and right end
proc row {y x0 islands} {
    # a tap row whenever 14 um have passed keeps all diffusion within the 15 um latch-up distance
    if {$y - $::last_tap > 14.0} { set y [tap_row $y $x0 [expr {$::right - 0.5}] $::tap_net] }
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
    set capacity [expr {int(floor(($w - 0.34) / $::track_pitch + 1e-6)) + 1}]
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
        set dbot [expr {$y + 0.6 + ([llength $bottom_gates] - 1) * $::track_pitch}]
    } elseif {[llength $below]} {
        set dbot [expr {$y + 0.58 + ([llength $below] - 1) * $::track_pitch}]
    } else {
        set dbot [expr {$y + 0.35}]
    }
    set dbot [on_grid $dbot]
    set dtop [expr {$dbot + $w}]
    set center [expr {$dbot + $w / 2.0}]

    set ends [dict create]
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
            if {![dict exists $ends $net] || [dict get $ends $net] < $sx} { dict set ends $net $sx }
            set k [lsearch $over $net]
            if {$k >= 0} {
                via 1 $sx [expr {$dbot + 0.18 + $k * $::track_pitch}]
            } else {
                set k [lsearch $below $net]
                set ty [expr {$dbot - 0.33 - $k * $::track_pitch}]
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
                        set ty [expr {$dtop + 0.34 + $k * $::track_pitch}]
                        if {$k > 0} { rect m1 [expr {$x1 - 0.13}] [expr {$dtop + 0.3}] [expr {$x1 + 0.13}] [expr {$ty + 0.18}] }
                    } else {
                        rect m1 [expr {$x1 - $half}] [expr {$dbot - 0.46}] [expr {$x2 + $half}] [expr {$dbot - 0.16}]
                        set k [lsearch $bottom_gates $gate]
                        set ty [expr {$dbot - 0.34 - $k * $::track_pitch}]
                        if {$k > 0} { rect m1 [expr {$x1 - 0.13}] [expr {$ty - 0.18}] [expr {$x1 + 0.13}] [expr {$dbot - 0.3}] }
                    }
                    via 1 $x1 $ty
                    if {![dict exists $ends $gate] || [dict get $ends $gate] < $x1} { dict set ends $gate $x1 }
                }
            }
        }
        set x [expr {$x + $width + $::island_gap}]
    }
    set x_end [expr {$x - $::island_gap + 0.1}]
    if {$x_end > $::right - 0.4} { error "row at $y runs past the column edge ($x_end)" }

    # each track stops at its own net's last contact
    set k 0
    foreach net $over { track $net [expr {$dbot + 0.18 + $k * $::track_pitch}] [expr {[dict get $ends $net] + 0.2}]; incr k }
    set k 0
    foreach net $below { track $net [expr {$dbot - 0.33 - $k * $::track_pitch}] [expr {[dict get $ends $net] + 0.2}]; incr k }
    set k 0
    foreach net $top_gates { track $net [expr {$dtop + 0.34 + $k * $::track_pitch}] [expr {[dict get $ends $net] + 0.2}]; incr k }
    set k 0
    foreach net $bottom_gates { track $net [expr {$dbot - 0.34 - $k * $::track_pitch}] [expr {[dict get $ends $net] + 0.2}]; incr k }

    set top [expr {$dtop + 0.6}]
    if {[llength $top_gates]} { set top [expr {max($top, $dtop + 0.34 + ([llength $top_gates] - 1) * $::track_pitch + 0.25)}] }
    return [list [on_grid $top] $x_end]
}

# substrate or well tap strip with its supply track
set last_tap 0
set tap_net vss

# kit resistors laid on their side, each entry {a b length}
# a long one folds into segments joined at alternate ends, its ends on the left (a) and wherever the last segment ends (b)
proc resistor_rows {y x0 resistors} {
    set base [expr {$y + 0.9}]
    set longest [expr {$::right - 0.9 - $x0 - 4.3}]
    foreach entry $resistors {
        lassign $entry a b length
        set segments [expr {int(ceil($length / $longest))}]
        set piece [expr {round(double($length) / $segments * 100) / 100.0}]
        set cell [device sky130_fd_pr__res_high_po_0p35 w 0.35 l $piece guard 0]
        set half [expr {$piece / 2.0}]
        set cx [on_grid [expr {$x0 + $half + 2.3}]]
        set left [expr {$cx - $half - 0.98}]
        set right [expr {$cx + $half + 0.98}]
        for {set s 0} {$s < $segments} {incr s} {
            set ry [expr {$base + $s * 1.27}]
            place $cell $cx $ry 90
            if {$s > 0} {
                set joint [expr {$s % 2 ? $right : $left}]
                rect m1 [expr {$joint - 0.125}] [expr {$ry - 1.27}] [expr {$joint + 0.125}] $ry
            }
        }
        via 1 $left $base
        track $a $base [expr {$left + 0.2}]
        set last [expr {$base + ($segments - 1) * 1.27}]
        if {$segments == 1} {
            set ty [expr {$base + 0.635}]
            rect m1 [expr {$right - 0.13}] $base [expr {$right + 0.13}] [expr {$ty + 0.18}]
            via 1 $right $ty
            track $b $ty [expr {$right + 0.2}]
            set base [expr {$base + 1.27 + 0.635}]
        } elseif {$segments % 2} {
            via 1 $right $last
            track $b $last [expr {$right + 0.2}]
            set base [expr {$last + 1.27}]
        } else {
            via 1 $left $last
            track $b $last [expr {$left + 0.2}]
            set base [expr {$last + 1.27}]
        }
    }
    return [on_grid [expr {$base - 1.27 + 0.9}]]
}

# single device in as many rows as needed, source at the ends, extra islands on the last row
proc device_rows {y x0 model w l source gate drain fingers {extra {}}} {
    set p [pitch_of $l]
    set per_row [expr {int(floor(([room $x0] - 0.29) / $p))}]
    set extra_width 0
    foreach isl $extra { set extra_width [expr {$extra_width + [island_width $isl] + $::island_gap}] }
    set sizes [split_even $fingers $per_row]
    if {[llength $extra] && [lindex $sizes end] * $p + 0.29 + $extra_width > [room $x0]} { lappend sizes 0 }
    set index 0
    foreach count $sizes {
        set islands {}
        if {$count > 0} {
            set strips {}
            for {set i 0} {$i <= $count} {incr i} { lappend strips [expr {$i % 2 ? $drain : $source}] }
            lappend islands [island $model $w $l $strips [lrepeat $count $gate]]
        }
        incr index
        if {$index == [llength $sizes]} { lappend islands {*}$extra }
        set y [lindex [row $y $x0 $islands] 0]
    }
    return $y
}

# islands packed left to right into as many rows as they need
proc flow {y x0 islands} {
    set line {}
    set used 0
    foreach isl $islands {
        set width [expr {[island_width $isl] + $::island_gap}]
        set nets [lsort -unique [concat {*}[lmap one [list {*}$line $isl] {lindex $one 3}]]]
        set capacity [expr {int(floor(([lindex $isl 1] - 0.34) / $::track_pitch + 1e-6)) + 1}]
        set crowded [expr {[interleaved $isl] && [llength $nets] > $capacity}]
        if {[llength $line] && ($crowded || $used + $width > [room $x0] + $::island_gap)} {
            set y [lindex [row $y $x0 $line] 0]
            set line {}
            set used 0
        }
        lappend line $isl
        set used [expr {$used + $width}]
    }
    if {[llength $line]} { set y [lindex [row $y $x0 $line] 0] }
    return $y
}

proc nfet {w l strips gates} { return [island sky130_fd_pr__nfet_01v8 $w $l $strips $gates] }
proc lvt {w l strips gates} { return [island sky130_fd_pr__nfet_01v8_lvt $w $l $strips $gates] }
proc pfet {w l strips gates} { return [island sky130_fd_pr__pfet_01v8 $w $l $strips $gates] }
proc native {w l strips gates} { return [island sky130_fd_pr__nfet_03v3_nvt $w $l $strips $gates] }

# one device of the given fingers, source at the left, split into islands that fit a row
proc fingers {kind w l source gate drain count} {
    set most [expr {int(floor(([room $::rows_x0] - 0.29) / [pitch_of $l]))}]
    set islands {}
    foreach size [split_even $count $most] {
        set strips {}
        for {set i 0} {$i <= $size} {incr i} { lappend strips [expr {$i % 2 ? $drain : $source}] }
        lappend islands [$kind $w $l $strips [lrepeat $size $gate]]
    }
    return $islands
}

# pieces that stay together in a row, packed left to right
proc flow_pieces {y x0 pieces} {
    set line {}
    set used 0
    foreach piece $pieces {
        set width 0
        foreach isl $piece { set width [expr {$width + [island_width $isl] + $::island_gap}] }
        if {[llength $line] && $used + $width > [room $x0] + $::island_gap} {
            set y [lindex [row $y $x0 $line] 0]
            set line {}
            set used 0
        }
        lappend line {*}$piece
        set used [expr {$used + $width}]
    }
    if {[llength $line]} { set y [lindex [row $y $x0 $line] 0] }
    return $y
}

proc abba {a b count} {
    set sequence {}
    for {set i 0} {$i < 2 * $count} {incr i} { lappend sequence [expr {($i % 4 == 0 || $i % 4 == 3) ? $a : $b}] }
    return $sequence
}

# folded transconductors of n units sharing rows, each entry {name n inp inn out tail_bias}
# every cell keeps its own islands, and its own nets are prefixed by its name
proc gm_cells {y cells} {
    set locals {}
    foreach cell $cells {
        set name [lindex $cell 0]
        foreach net {f1 f2 tail a1 g o2 b1 b2} { lappend locals $name.$net }
    }
    set x0 [local_spines $locals]
    set y [n_begin $y $x0]

    set resistors {}
    set tails {}
    set pairs {}
    set mirrors {}
    set cascodes {}
    set folds {}
    set loads {}
    foreach cell $cells {
        lassign $cell name n inp inn out tail_bias
        foreach net {f1 f2 tail a1 g o2 b1 b2} { set $net $name.$net }
        set length [expr {485.0 / $n - 0.77}]
        lappend resistors [list $a1 $g $length] [list $out $o2 $length]
        lappend tails {*}[fingers nfet 3 1 vss $tail_bias $tail [expr {4 * $n}]]
        lappend pairs {*}[pair_islands sky130_fd_pr__nfet_01v8_lvt 0.42 3.3 $tail $f1 $f2 $inp $inn $n vss]
        lappend mirrors {*}[pair_islands sky130_fd_pr__nfet_01v8 0.42 0.5 vss $b1 $b2 $g $g [expr {2 * $n}]]
        lappend cascodes {*}[abba [nfet 0.42 1 [list $g $b1 $g] {vcn vcn}] [nfet 0.42 1 [list $o2 $b2 $o2] {vcn vcn}] $n]
        lappend loads {*}[abba [pfet 0.84 0.47 [list $a1 $f1 $a1] {vcp vcp}] [pfet 0.84 0.47 [list $out $f2 $out] {vcp vcp}] $n]
        lappend folds {*}[pair_islands sky130_fd_pr__pfet_01v8 1.5 2 vdd $f1 $f2 vbp vbp [expr {2 * $n}]]
    }
    set y [resistor_rows $y $x0 $resistors]
    set y [flow $y $x0 $tails]
    set y [flow_pieces $y $x0 $pairs]
    set y [flow_pieces $y $x0 $mirrors]
    set y [flow $y $x0 $cascodes]

    set y [n_to_p $y $x0]
    set y [flow $y $x0 $loads]
    set y [flow_pieces $y $x0 $folds]
    return [p_end $y $x0]
}

# chua diode: the unit's V-I stage with its own tail, fold and load counts, the native clamps,
# the tail gate loop and the clamp level
proc chua_diode {y} {
    dict with ::diode {}
    set names {f1 f2 tail a1 g b1 b2 vk fr rd rg kq vt tf ds}
    foreach net $names { set $net d.$net }
    set x0 [local_spines [lmap net $names {set $net}]]

    set y [n_begin $y $x0]
    set y [resistor_rows $y $x0 [list [list $a1 $g [expr {double($lr) / $load_fingers}]] \
        [list $rd $rg [expr {$lr / 2.0}]] [list $fr $kq $lk]]]
    set extra [concat [fingers nfet 3 0.5 vss $vt $ds 1] [fingers nfet 3 0.5 vss $vt $kq 1]]
    set y [device_rows $y $x0 sky130_fd_pr__nfet_01v8 3 0.5 vss $vt $tail $tail_fingers $extra]
    set pairs [pair_islands sky130_fd_pr__nfet_01v8_lvt 0.42 3.3 $tail $f1 $f2 x vcm $n vss]
    lappend pairs [list [lvt 0.42 3.3 [list $vt $ds $vt] {x vcm}]]
    set y [flow_pieces $y $x0 $pairs]

    # the natives sit alone in their row, inside their own thick-oxide marker
    set strips [list $f1]
    for {set i 0} {$i < 2 * $clamp_fingers} {incr i} { lappend strips [expr {$i % 2 ? $f1 : $f2}] }
    set natives [list [native 1 0.5 $strips [lrepeat [expr {2 * $clamp_fingers}] $vk]] [native 1 0.5 [list $kq $vk] $vk]]
    set y [row [expr {$y + 0.3}] $x0 $natives]
    set y [expr {[lindex $y 0] + 0.3}]

    set mirrors [pair_islands sky130_fd_pr__nfet_01v8 0.42 0.5 vss $b1 $b2 $g $g $load_fingers]
    lappend mirrors [fingers nfet 0.42 0.5 vss $rg $rg $replica_mirror]
    set y [flow_pieces $y $x0 $mirrors]
    set cascodes [abba [nfet 0.42 1 [list $g $b1 $g] {vcn vcn}] [nfet 0.42 1 [list x $b2 x] {vcn vcn}] [expr {$load_fingers / 2}]]
    if {$load_fingers % 2} { lappend cascodes [nfet 0.42 1 [list $g $b1] vcn] [nfet 0.42 1 [list x $b2] vcn] }
    set y [flow $y $x0 $cascodes]

    set y [n_to_p $y $x0]
    set loads [abba [pfet 0.84 0.47 [list $a1 $f1 $a1] {vcp vcp}] [pfet 0.84 0.47 [list x $f2 x] {vcp vcp}] [expr {$load_fingers / 2}]]
    if {$load_fingers % 2} { lappend loads [pfet 0.84 0.47 [list $a1 $f1] vcp] [pfet 0.84 0.47 [list x $f2] vcp] }
    lappend loads {*}[fingers pfet 0.84 0.47 $fr vcp $rd $replica_cascode] {*}[fingers pfet 0.84 0.47 $tf vcp $vt $gate_cascode]
    set y [flow $y $x0 $loads]
    set folds [pair_islands sky130_fd_pr__pfet_01v8 1.5 2 vdd $f1 $f2 vbp vbp $fold_fingers]
    lappend folds [concat [fingers pfet 1.5 2 vdd vbp $fr $replica_source] [fingers pfet 1.5 2 vdd vbp $tf $gate_source] \
        [fingers pfet 1.5 2 vdd vbp $vk 1]]
    set y [flow_pieces $y $x0 $folds]
    return [p_end $y $x0]
}

# bias lines and the beta DAC
proc gm_bias {y} {
    set locals {td ps1 pf cr cs1 nr nd df dsum d1a d1b d1c d1 e1 d0a d0b d0c d0 e0 dp op o2 o2c o3 o3c o23 o23c o23m b2_n b3_n bd}
    set x0 [local_spines $locals]

    set y [n_begin $y $x0]
    set y [resistor_rows $y $x0 {{ibias vtn 2} {vdd cr 160} {vcn nd 95}}]
    set y [flow $y $x0 [concat \
        [fingers nfet 3 1 vss vtn td 6] [fingers nfet 3 1 vss vtn ps1 9] [fingers nfet 3 1 vss vtn cs1 6] \
        [fingers nfet 3 1 vss vtn df 6] \
        [list [nfet 3 1 {vss d1a d1b d1c d1 d1c d1b d1a vss} [lrepeat 8 vtn]] [nfet 3 1 {vss d0a d0b d0c d0} [lrepeat 4 vtn]]] \
        [fingers nfet 3 1 vss vtb bd 8]]]
    set y [flow $y $x0 [concat \
        [fingers lvt 4.2 0.25 td ibias ibias 24] [fingers lvt 4.2 0.25 ps1 ibias vbp 36] \
        [fingers lvt 4.2 0.25 cs1 ibias vcp 24] [fingers lvt 4.2 0.25 bd vtb vtb 32] \
        [fingers lvt 4.2 0.25 df ibias dsum 24] [fingers lvt 4.2 0.25 d1 ibias e1 8] \
        [fingers lvt 4.2 0.25 d0 ibias e0 4]]]
    set y [flow $y $x0 [concat \
        [fingers nfet 0.42 1 vss nd nd 9] [fingers nfet 0.42 0.5 e1 b1 dsum 2] [fingers nfet 0.42 0.5 e0 b0 dsum 1] \
        [list [nfet 0.42 0.15 {vss b2_n} b2] [nfet 0.42 0.15 {vss b3_n} b3]]]]

    set y [n_to_p $y $x0]
    set y [flow $y $x0 [concat \
        [fingers pfet 0.84 0.5 pf vcp vbp 5] [fingers pfet 0.84 0.5 cr vcp vcp 8] \
        [fingers pfet 0.84 0.5 nr vcp vcn 4] [fingers pfet 0.84 0.5 dp vcp dsum 34] \
        [fingers pfet 0.84 0.5 op vcp vtb 33] [fingers pfet 0.84 0.5 o2 vcp o2c 6] \
        [fingers pfet 0.84 0.5 o3 vcp o3c 13] [fingers pfet 0.84 0.5 o23 vcp o23c 2] \
        [list [pfet 0.84 0.15 {o2c vtb} b2_n] [pfet 0.84 0.15 {o2c vss} b2] \
            [pfet 0.84 0.15 {o3c vtb} b3_n] [pfet 0.84 0.15 {o3c vss} b3] \
            [pfet 0.84 0.15 {o23c o23m} b2_n] [pfet 0.84 0.15 {o23m vtb} b3_n] \
            [pfet 0.84 0.15 {o23c vss} b2] [pfet 0.84 0.15 {o23c vss} b3] \
            [pfet 0.84 0.15 {vdd b2_n} b2] [pfet 0.84 0.15 {vdd b3_n} b3]]]]
    set y [flow $y $x0 [concat \
        [fingers pfet 1.5 2 vdd vbp pf 5] [fingers pfet 1.5 2 vdd vbp nr 4] \
        [fingers pfet 1.5 2 vdd dsum dp 34] [fingers pfet 1.5 2 vdd dsum op 33] \
        [fingers pfet 1.5 2 vdd dsum o2 6] [fingers pfet 1.5 2 vdd dsum o3 13] [fingers pfet 1.5 2 vdd dsum o23 2]]]
    return [p_end $y $x0]
}

# hold switches, a finger an island
proc hold_switches {y} {
    set x0 [local_spines {}]
    set y [n_begin $y $x0]
    set islands {}
    foreach node {x y z} {
        lappend islands [nfet 2 0.15 [list vcm $node] hold] [nfet 2 0.15 [list vcm $node] hold]
    }
    set y [flow $y $x0 $islands]
    set y [n_to_p $y $x0]
    set islands {}
    foreach node {x y z} {
        for {set i 0} {$i < 4} {incr i} { lappend islands [pfet 2 0.15 [list vcm $node] hold_n] }
    }
    set y [flow $y $x0 $islands]
    return [p_end $y $x0]
}

# heights of the metal2 tracks that pass over the spine of net in column
proc blocking {column net {own 0}} {
    set x [dict get $::spine_x "$column/$net"]
    set ys {}
    if {[dict exists $::busy_m2 $column]} {
        foreach entry [dict get $::busy_m2 $column] {
            lassign $entry y start other
            if {($own || $other ne $net) && $start < $x + 0.6} { lappend ys $y }
        }
    }
    return $ys
}

# first height at or beyond y, going in direction step, clear of the given heights
proc free_y {busy y step clearance} {
    while 1 {
        set clear 1
        foreach t $busy { if {abs($t - $y) < $clearance} { set clear 0; break } }
        if {$clear} { return [on_grid $y] }
        set y [expr {$y + $step}]
    }
}

# integrating capacitor of one node, unit columns hung from the column top over the rows
# the arrays of one column sit side by side, each with its own bus level above them
proc capacitor {net units x0 top level} {
    set rows [expr {int(ceil(double($units) / $::mim_columns))}]
    set heights [split_even $units $rows]
    set cx [expr {$x0 + 3.0}]
    set bus [expr {$top + 0.65 + $level * 0.9}]
    set low_most $top
    foreach height $heights {
        set cell [device sky130_fd_pr__cap_mim_m3_1 w 4 l 4 nx 1 ny $height]
        place $cell $cx [expr {$top - $height * $::mim_pitch_y / 2.0}]
        rect m4 [expr {$cx - 0.99}] $top [expr {$cx - 0.47}] [expr {$bus + 0.25}]
        set low [expr {$top - $height * $::mim_pitch_y}]
        lappend lows $cx $low
        set low_most [expr {min($low_most, $low)}]
        set last $cx
        set cx [expr {$cx + $::mim_pitch_x}]
    }
    if {$last + 3.2 > $::right} { error "capacitor $net runs past the column edge" }
    set next [expr {$cx - 3.0}]
    set spine [dict get $::spine_x [key $net]]
    rect m4 [expr {$spine - 0.25}] [expr {$bus - 0.25}] [expr {$last - 0.47}] [expr {$bus + 0.25}]
    via stack $spine $bus
    reach $net $bus

    set bus_vss [free_y [blocking $::column vss 1] [expr {$low_most - 0.65}] -0.05 0.6]
    foreach {column_x low} $lows { rect m4 [expr {$column_x + 2.41}] [expr {$bus_vss - 0.25}] [expr {$column_x + 2.93}] $low }
    set spine [dict get $::spine_x [key vss]]
    rect m4 [expr {$spine - 0.5}] [expr {$bus_vss - 0.25}] [expr {$last + 2.93}] [expr {$bus_vss + 0.25}]
    foreach dx {-0.25 0.25} { via stack [expr {$spine + $dx}] $bus_vss }
    rect m2 [expr {$spine - 0.45}] [expr {$bus_vss - 0.2}] [expr {$spine + 0.45}] [expr {$bus_vss + 0.2}]
    reach vss $bus_vss
    lappend ::m3_busy [list $bus_vss 0.5]
    lappend ::mim_bottoms $bus_vss
    return [list $next [expr {$bus + 0.25}]]
}

# metal3 straps joining the spines of one net across columns, low enough to pass under no capacitor
set m3_busy {}
set mim_bottoms {}
proc straps {nets} {
    set ceiling [expr {[tcl::mathfunc::min {*}$::mim_bottoms] - 1.0}]
    foreach net $nets {
        set found {}
        set half [expr {$net in $::wide ? 0.45 : 0.25}]
        set busy {}
        foreach entry $::m3_busy {
            lassign $entry t other
            set d [expr {max(0, $other - 0.3)}]
            lappend busy [expr {$t - $d}] [expr {$t + $d}]
        }
        foreach column $::columns {
            if {[dict exists $::spine_x "$column/$net"]} {
                lappend found $column [dict get $::spine_x "$column/$net"]
                lappend busy {*}[blocking $column $net]
            }
        }
        if {[llength $found] < 4} continue
        set y [free_y $busy 0.3 0.05 [expr {$half + 0.6}]]
        if {$y > $ceiling} { error "no room for the $net strap" }
        set xs {}
        foreach {column x} $found {
            lappend xs $x
            if {$net in $::wide} {
                foreach dx {-0.25 0.25} { via 2 [expr {$x + $dx}] $y }
                rect m2 [expr {$x - 0.45}] [expr {$y - 0.2}] [expr {$x + 0.45}] [expr {$y + 0.2}]
            } else {
                via 2 $x $y
            }
            reach $net $y $column
            dict lappend ::busy_m2 $column [list $y [expr {$x - 0.5}] $net]
        }
        rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}] [expr {$y - $half}] [expr {[tcl::mathfunc::max {*}$xs] + 0.5}] [expr {$y + $half}]
        lappend ::m3_busy [list $y $half]
    }
}

cellname create core
load core
box values 0 0 0 0

# floorplan: columns left to right, each with its blocks from the bottom up and its capacitors on top
set mim_columns 6
set floorplan {
    a 92 {vss vdd vtn vbp vcp vcn x y z vcm hold hold_n}
        {hold_switches {gm_cells {{a 63 y vcm x vtn}}} {gm_cells {{x 18 vcm x x vtn}}} {gm_cells {{xy 7 x y y vtn}}} {gm_cells {{yc 3 vcm y y vtn}}}}
        {x}
    b 108 {vss vdd vtn vtb vbp vcp vcn x y z vcm ibias b0 b1 b2 b3}
        {gm_bias chua_diode {gm_cells {{b 25 vcm y z vtb}}} {gm_cells {{zy 28 z vcm y vtn}}}}
        {y z}
}

set left 0
set tops {}
foreach {name width globals blocks nodes} $floorplan {
    column $name $left $width $globals
    set y 1.0
    foreach block $blocks {
        set y [{*}[linsert $block 1 $y]]
    }
    dict set tops $name $y
    set left [expr {$left + $width}]
}

set top [tcl::mathfunc::max {*}[dict values $tops]]
foreach {name width globals blocks nodes} $floorplan {
    set ::column $name
    set ::right [dict get $::column_right $name]
    set x0 [expr {[dict get $::column_left $name] + 14.5}]
    set level 0
    foreach node $nodes {
        lassign [capacitor $node [dict get $mim_units $node] $x0 [dict get $tops $name] $level] x0 mim_top
        set top [expr {max($top, $mim_top)}]
        incr level
    }
}

straps {vss vdd vtn vbp vcp vcn x y z vcm}
paint_vias
draw_spines

# ports on the spines
set done {}
foreach k [dict keys $spine_span] {
    lassign [split $k /] column net
    if {$net ni {x y z vcm ibias b0 b1 b2 b3 hold hold_n vdd vss} || $net in $done} continue
    lappend done $net
    set x [dict get $spine_x $k]
    lassign [dict get $spine_span $k] low high
    box [um [expr {$x - 0.1}]] [um [expr {$high}]] [um [expr {$x + 0.1}]] [um [expr {$high + 0.2}]]
    label $net c metal1
}

puts "core: [format %.2f $left] x [format %.2f [expr {$top + 0.5}]] um"

gds write build/layout/core.gds
quit -noprompt
