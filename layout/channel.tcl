proc on_grid {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    set x0 [on_grid $x0]; set y0 [on_grid $y0]; set x1 [on_grid $x1]; set y1 [on_grid $y1]
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc cell_box {name} {
    select cell $name
    set values [box values]
    set result {}
    foreach value $values {
        lappend result [expr {$value * 0.005}]
    }
    select clear
    return $result
}

# Stacked vias from level "from" to level "to" (0 li, 1 met1 ... 4 met4), centred on x y.
proc via_stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        switch $level {
            0 {
                rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
                rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            }
            1 {
                rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
                rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
                rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            }
            2 {
                rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
                rect metal3 [expr {$x - 0.2}] [expr {$y - 0.31}] [expr {$x + 0.2}] [expr {$y + 0.31}]
                rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
            }
            3 {
                rect metal3 [expr {$x - 0.2}] [expr {$y - 0.31}] [expr {$x + 0.2}] [expr {$y + 0.31}]
                rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
                rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
            }
        }
    }
}

# ROUTING RECORD
# Every drop into the channel is kept so that the tracks can be drawn last, and so that two
# nets that would touch in one column are reported before any GDS is written.
set drops {}
set pads {}

# A vertical run on met3 (level 3) or met4 (level 4) from a met2 or met4 pad at x y to the net's track.
proc drop {net x y level} {
    global drops
    lappend drops [list $net [on_grid $x] [on_grid $y] $level]
}

proc draw_drops {} {
    global drops track_y pads
    foreach entry $drops {
        lassign $entry net x y level
        set yt [track_of $net]
        set layer [expr {$level == 3 ? "metal3" : "metal4"}]
        rect $layer [expr {$x - 0.2}] [expr {min($y, $yt) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $yt) + 0.2}]
        via_stack $x $yt 2 $level
        lappend pads [list $net $x $yt $level $y]
    }
}


# Reports met3 and met4 runs of different nets that come closer than their spacing.
proc check_drops {} {
    global pads
    set clashes 0
    foreach a $pads {
        lassign $a net_a xa ya level_a start_a
        foreach b $pads {
            lassign $b net_b xb yb level_b start_b
            if {$net_a eq $net_b} continue
            if {abs($xa - $xb) >= 0.75} continue
            set lo_a [expr {min($ya, $start_a) - 0.2}]; set hi_a [expr {max($ya, $start_a) + 0.2}]
            set lo_b [expr {min($yb, $start_b) - 0.2}]; set hi_b [expr {max($yb, $start_b) + 0.2}]
            # Runs on one level clash over their whole length; a met4 run only meets the met3 pad of a met3 run's track.
            if {$level_a == $level_b} {
                if {$lo_a < $hi_b + 0.3 && $lo_b < $hi_a + 0.3} {
                    puts stderr "clash: $net_a and $net_b at x $xa"
                    incr clashes
                }
            } elseif {$level_a == 4 && $level_b == 3} {
                if {$ya - 0.2 < $hi_b + 0.3 && $lo_b < $ya + 0.2 + 0.3} {
                    puts stderr "clash: met3 pad of $net_a on the run of $net_b at x $xa"
                    incr clashes
                }
            }
        }
    }
    if {$clashes > 0} {
        error "$clashes routing clashes"
    }
}

# MOS DEVICE
# Places a kit transistor with its ring's lower-left centre at x y and straps it, its ring tied to
# its source when tie is "source". Used by the stage's and the clamp's scripts; the comparator's
# mirrors its devices and keeps its own. Returns the pad positions of its terminals, each a met2
# pad ready for a via2.
proc mos {name model w l nf x y gate_side tie} {
    set x [on_grid $x]
    set y [on_grid $y]
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 1 full_metal 1

    # generator geometry, relative to the ring's lower-left centre
    set pitch [expr {$l + 0.29}]
    if {$l < 0.19 && $nf > 1} {
        set pitch 0.48
    }
    set d0 [expr {[string match pfet* $model] ? 0.83 : 0.785}]
    set ring_w [expr {1.14 + $nf * $pitch}]
    set ring_h [expr {$w + 2 * $d0}]
    set band [expr {min(3.5, $w / 2.0 - 0.18)}]
    set source_lo [expr {$y + $d0 + 0.03}]
    set source_hi [expr {$source_lo + $band}]
    set drain_hi [expr {$y + $w + $d0 - 0.03}]
    set drain_lo [expr {$drain_hi - $band}]
    set first [expr {$x + 0.57}]
    set last [expr {$x + $ring_w - 0.57}]

    # gate bars and joiner
    set bottom_lo [expr {$y + 0.395}]
    set top_lo [expr {$y + $ring_h - 0.625}]
    if {$gate_side eq "left"} {
        set joiner [expr {$x - 0.6}]
        rect metal1 [expr {$joiner - 0.15}] $bottom_lo $last [expr {$bottom_lo + 0.23}]
        rect metal1 [expr {$joiner - 0.15}] $top_lo $last [expr {$top_lo + 0.23}]
    } else {
        set joiner [expr {$x + $ring_w + 0.6}]
        rect metal1 $first $bottom_lo [expr {$joiner + 0.15}] [expr {$bottom_lo + 0.23}]
        rect metal1 $first $top_lo [expr {$joiner + 0.15}] [expr {$top_lo + 0.23}]
    }
    rect metal1 [expr {$joiner - 0.15}] [expr {$y - 1.1}] [expr {$joiner + 0.15}] [expr {$top_lo + 0.23}]
    via_stack $joiner [expr {$y - 0.9}] 1 2

    # source and drain straps on met2
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$first + $k * $pitch}]
        if {$k % 2 == 0} {
            set lo $source_lo; set hi $source_hi
        } else {
            set lo $drain_lo; set hi $drain_hi
        }
        rect metal1 [expr {$xs - 0.13}] [expr {$lo - 0.03}] [expr {$xs + 0.13}] [expr {$hi + 0.03}]
        rect via1 [expr {$xs - 0.13}] $lo [expr {$xs + 0.13}] $hi
    }
    set last_source [expr {$first + 2 * ($nf / 2) * $pitch}]
    set last_drain [expr {$first + (2 * (($nf - 1) / 2) + 1) * $pitch}]
    rect metal2 [expr {$first - 0.16}] $source_lo [expr {$last_source + 0.16}] $source_hi
    rect metal2 [expr {$first + $pitch - 0.16}] $drain_lo [expr {$last_drain + 0.16}] $drain_hi

    # ring contacts on the bottom side
    rect metal1 [expr {$x + 0.395}] [expr {$y - 0.145}] [expr {$x + $ring_w - 0.395}] [expr {$y + 0.145}]
    rect viali [expr {$x + 0.455}] [expr {$y - 0.085}] [expr {$x + $ring_w - 0.455}] [expr {$y + 0.085}]
    rect via1 [expr {$x + 0.6}] [expr {$y - 0.13}] [expr {$x + $ring_w - 0.6}] [expr {$y + 0.13}]
    if {$tie eq "source"} {
        rect metal2 [expr {$x + 0.4}] [expr {$y - 0.16}] [expr {$x + $ring_w - 0.4}] $source_hi
        set source_pad [list [expr {$x + 0.7}] $y]
        set body_pad $source_pad
    } else {
        rect metal2 [expr {$x + 0.4}] [expr {$y - 0.16}] [expr {$x + $ring_w - 0.4}] [expr {$y + 0.16}]
        set source_pad [list [expr {$x + 0.7}] [expr {($source_lo + $source_hi) / 2}]]
        set body_pad [list [expr {$x + $ring_w - 0.7}] $y]
    }

    set drain_y [expr {($drain_lo + $drain_hi) / 2}]
    set drain_x [expr {$x + $ring_w + 0.6}]
    if {$gate_side eq "left"} {
        rect metal2 $last_drain $drain_lo [expr {$drain_x + 0.2}] $drain_hi
    }
    return [dict create gate [list $joiner [expr {$y - 0.9}]] source $source_pad body $body_pad \
        drain [list $drain_x $drain_y] width $ring_w height $ring_h \
        first $first last $last pitch $pitch \
        source_band [list $source_lo $source_hi] drain_band [list $drain_lo $drain_hi]]
}

# RESISTOR
# A kit snake turned upside down, so its two contacts face the channel above it. Returns the
# two contact centres.
proc resistor {name segments length x y_top} {
    box values ${x}um [on_grid [expr {$y_top - $length}]]um ${x}um [on_grid [expr {$y_top - $length}]]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $length nx $segments snake 1 guard 0
    select cell $name
    upsidedown
    select clear
    lassign [cell_box $name] x0 y0 x1 y1
    set y_contact [expr {$y1 - 1.08}]
    return [list [list [expr {$x0 + 0.175}] $y_contact] [list [expr {$x0 + 0.175 + ($segments - 1) * 0.83}] $y_contact] [expr {$x1 - $x0}] $y0]
}

proc resistor_drops {ends net_first net_second} {
    lassign $ends first second
    lassign $first x y
    via_stack $x $y 0 4
    drop $net_first $x $y 4
    lassign $second x y
    via_stack $x $y 0 4
    drop $net_second $x $y 4
}

# First x from lo to hi whose met4 run stays clear of every run recorded so far.
proc free_x {lo hi} {
    global drops
    for {set x $lo} {$x <= $hi + 0.001} {set x [expr {$x + 0.05}]} {
        set clear 1
        foreach entry $drops {
            if {abs([lindex $entry 1] - $x) < 0.8} {
                set clear 0
                break
            }
        }
        if {$clear} {
            return [on_grid $x]
        }
    }
    return ""
}

proc column_line {net x y} {
    global column column_x0 column_of
    if {![info exists column_of($net)]} {
        set column_of($net) [expr {$column_x0 + $column * 1.0}]
        incr column
    }
    set xc $column_of($net)
    drop $net $xc $y 3
    rect metal2 $x [expr {$y - 0.2}] [expr {$xc + 0.2}] [expr {$y + 0.2}]
    via_stack $xc $y 2 3
}

# PORTS
proc port_label {net layer x0 y0 x1 y1 index} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    label $net c $layer
    port make $index
}
