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
