# transconductor unit, one gm_unit with every device in two fingers, for the core to place
# the row, track and spine procedures are those of the core's script

set island_gap 0.7
set spine_pitch 0.7
set track_pitch 0.84
set last_tap 0
set tap_net vss

# sizes, as in the unit's netlist
set unit [dict create wi 0.42 li 1.65 wc 0.6 lc 0.3 wp 3 lp 0.6 wq 2 lq 0.5]

set vias {}
set made [dict create]
set spine_x [dict create]
set spine_span [dict create]
set columns {}
set wide {vss vdd}
set busy_m2 [dict create]

# the generator procedures that the core and the unit share
source [file join [file dirname [file normalize [info script]]] drawing.tcl]

proc device {model args} {
    set key [list $model {*}$args]
    if {![dict exists $::made $key]} {
        dict set ::made $key [magic::gencell_makecell sky130::$model {*}$args]
        load gm_unit
    }
    return [dict get $::made $key]
}

proc paint_vias {} {
    foreach entry $::vias {
        lassign $entry kind x y
        switch $kind {
            23 {
                rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
                rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
            }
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
        if {$kind ne "23"} { rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }
        if {$kind ne "1"} { rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }
        if {$kind eq "stack"} { rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }
    }
}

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
    set starts [dict create]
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
            if {![dict exists $starts $net] || [dict get $starts $net] > $sx} { dict set starts $net $sx }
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
                    if {![dict exists $starts $gate] || [dict get $starts $gate] > $x1} { dict set starts $gate $x1 }
                }
            }
        }
        set x [expr {$x + $width + $::island_gap}]
    }
    set x_end [expr {$x - $::island_gap + 0.1}]
    if {$x_end > $::right - 0.4} { error "row at $y runs past the column edge ($x_end)" }

    # each track stops at its own net's last contact
    set k 0
    foreach net $over { route $net [expr {$dbot + 0.18 + $k * $::track_pitch}] [dict get $starts $net] [dict get $ends $net]; incr k }
    set k 0
    foreach net $below { route $net [expr {$dbot - 0.33 - $k * $::track_pitch}] [dict get $starts $net] [dict get $ends $net]; incr k }
    set k 0
    foreach net $top_gates { route $net [expr {$dtop + 0.34 + $k * $::track_pitch}] [dict get $starts $net] [dict get $ends $net]; incr k }
    set k 0
    foreach net $bottom_gates { route $net [expr {$dbot - 0.34 - $k * $::track_pitch}] [dict get $starts $net] [dict get $ends $net]; incr k }

    set top [expr {$dtop + 0.6}]
    if {[llength $top_gates]} { set top [expr {max($top, $dtop + 0.34 + ([llength $top_gates] - 1) * $::track_pitch + 0.25)}] }
    return [list [on_grid $top] $x_end]
}

# nets inside the unit skip the spines: each row joins its own contacts on metal2, and one
# metal3 strap a net joins the rows, which keeps the mirror and cascode nodes short
set locals {}
set stubs [dict create]
proc route {net y start end} {
    if {$net in $::locals} {
        dict lappend ::stubs $net [list $y $start $end]
    } else {
        track $net $y [expr {$end + 0.2}]
    }
}

proc draw_straps {} {
    set taken {}
    foreach net $::locals {
        if {![dict exists $::stubs $net]} continue
        set pieces [dict get $::stubs $net]
        set sum 0
        foreach piece $pieces { lassign $piece y a b; set sum [expr {$sum + ($a + $b) / 2.0}] }
        set x [on_grid [expr {$sum / [llength $pieces]}]]
        set clash 1
        while {$clash} {
            set clash 0
            foreach t $taken { if {abs($t - $x) < 0.9} { set clash 1 } }
            if {$clash} { set x [expr {$x + 0.9}] }
        }
        lappend taken $x
        set low 1e9
        set high -1e9
        foreach piece $pieces {
            lassign $piece y a b
            rect m2 [expr {min($a, $x) - 0.2}] [expr {$y - 0.14}] [expr {max($b, $x) + 0.2}] [expr {$y + 0.14}]
            if {[llength $pieces] > 1} { via 23 $x $y }
            set low [expr {min($low, $y)}]
            set high [expr {max($high, $y)}]
        }
        if {[llength $pieces] > 1} { rect m3 [expr {$x - 0.15}] [expr {$low - 0.25}] [expr {$x + 0.15}] [expr {$high + 0.25}] }
    }
}

cellname create gm_unit
load gm_unit
box values 0 0 0 0

# one column: ports on metal1 spines at the left, rows to the right
set ports {vss vdd vtn vr vcp inp inn out}
column unit 0 27 $ports
set locals {tail m1 m2 d1 p1 p2}
set x0 [expr {$local_base + 0.3}]
dict with unit {}

# n rows: tail, common-centroid input pair, input cascodes, each closed by dummies
set y [n_begin 0.5 $x0]
set dummy_n [island sky130_fd_pr__nfet_01v8 1 2 {vss vss vss} {vss vss} 1]
set y [lindex [row $y $x0 [list $dummy_n [island sky130_fd_pr__nfet_01v8 1 2 {vss tail vss} {vtn vtn}] $dummy_n]] 0]
set y [lindex [row $y $x0 [lindex [pair_islands sky130_fd_pr__nfet_01v8_lvt $wi $li tail m1 m2 inp inn 2 vss] 0]] 0]
set dummy_c [island sky130_fd_pr__nfet_01v8_lvt $wc $lc {vss vss vss} {vss vss} 1]
set y [lindex [row $y $x0 [list $dummy_c [island sky130_fd_pr__nfet_01v8_lvt $wc $lc [list d1 m1 d1] {vr vr}] \
    [island sky130_fd_pr__nfet_01v8_lvt $wc $lc [list out m2 out] {vr vr}] $dummy_c]] 0]

# p rows in one well on vdd: cascodes next to the n cascodes, then the common-centroid mirror
set y [n_to_p $y $x0]
set dummy_q [island sky130_fd_pr__pfet_01v8_lvt $wq $lq {vdd vdd vdd} {vdd vdd} 1]
set y [lindex [row $y $x0 [list $dummy_q [island sky130_fd_pr__pfet_01v8_lvt $wq $lq [list d1 p1 d1] {vcp vcp}] \
    [island sky130_fd_pr__pfet_01v8_lvt $wq $lq [list out p2 out] {vcp vcp}] $dummy_q]] 0]
set y [lindex [row $y $x0 [lindex [pair_islands sky130_fd_pr__pfet_01v8_lvt $wp $lp vr p1 p2 d1 d1 2 vdd] 0]] 0]
set top [p_end $y $x0]

draw_straps
paint_vias
draw_spines

# ports on the spines
foreach net $ports {
    set k "unit/$net"
    set x [dict get $spine_x $k]
    lassign [dict get $spine_span $k] low high
    box [um [expr {$x - 0.1}]] [um $high] [um [expr {$x + 0.1}]] [um [expr {$high + 0.2}]]
    label $net c metal1
}

puts "gm_unit: [format %.2f $right] x [format %.2f $top] um"

file mkdir build/layout
gds write build/layout/unit.gds
quit -noprompt
