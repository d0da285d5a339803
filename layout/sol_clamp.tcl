# METAL FOR THE DISCHARGE
# The discharge path is the met2 plates of the stack, as wide as the devices (96 um), and each
# finger's met1 strap (0.26 um, 13 mA of the 1.33 A). We hold a pulse of 150 ns to 60 mA per um of
# met1 or met2 width, a sixth of the fusing density of their 0.36 um of aluminium (about 1e8 A/cm2),
# so the plates run at 14 mA/um and the straps at 51 mA/um. The channel carries microamperes only.

# MIM CAPACITORS
# name w l top bottom; the top plate comes first, and no side may pass 30 um.
set capacitors {
    CD1 22 22 N1  trig1
    CH1 30 30 N1  hold1
    CT1 30 27 N1  VSS
    CD2 22 22 N2  trig2
    CH2 30 30 N2  hold2
    CT2 30 26 N2  N1
    CD3 22 22 VHH trig3
    CH3 30 30 VHH hold3
    CT3 30 28 VHH N2
}

# RESISTORS
# Segments of one snake and their length in um; every one is res_high_po 0.35 um wide.
# A two-segment snake extracts 4.03 um short, so RD and RG are drawn that much longer.
set resistors {
    RD1 2  57.015  trig1 VSS
    RG1 2  13.015  G1    VSS
    RH1 14 100     hold1 N1
    RL1 24 100     N1    VSS
    RD2 2  57.015  trig2 N1
    RG2 2  13.015  G2    N1
    RH2 14 100     hold2 N2
    RL2 24 100     N2    N1
    RD3 2  57.015  trig3 N2
    RG3 2  13.015  G3    N2
    RH3 14 100     hold3 VHH
    RL3 24 100     VHH   N2
}

# DRIVERS
# name finger-width length fingers drain gate source; each in its own n-well tied to its source,
# outside the deep n-well, since an n-well that touches it joins VHH.
set drivers {
    MD1 10 0.15 60 G1 hold1 N1
    MD2 10 0.15 60 G2 hold2 N2
    MD3 10 0.15 60 G3 hold3 VHH
}

# CHANNEL TRACKS
# Track order from the bottom of the routing channel.
set tracks {
    VSS N1 N2 VHH trig1 trig2 trig3 hold1 hold2 hold3 G1 G2 G3
}

# DRAWING HELPERS
# Shared by the layout scripts: grid, rectangles, via stacks and the channel routing record.
source [file join [file dirname [info script]] channel.tcl]

proc track_of {net} {
    global track_y
    if {![dict exists $track_y $net]} {
        error "net $net has no track"
    }
    return [dict get $track_y $net]
}

# START
drc off
load sol_clamp -silent
snap internal
box values 0 0 0 0

# FLOOR PLAN
set row_b_top 112.0       ;# contacts of the resistor row
set channel_lo [expr {$row_b_top + 3.0}]
set track_pitch 1.0
set track_y [dict create]
set index 0
foreach net $tracks {
    dict set track_y $net [expr {$channel_lo + 0.5 + $index * $track_pitch}]
    incr index
}
set channel_hi [expr {$channel_lo + 0.5 + $index * $track_pitch}]
set row_a_y [expr {$channel_hi + 4.0}]

# STACK
# M1 at the bottom, M3 at the top, each in its own p-well with its trigger MT to its right.
set stack_nf 200
set stack_w 15
set stack_ring_w [expr {1.14 + $stack_nf * 0.48}]
set stack_ring_h [expr {$stack_w + 1.57}]
set trigger_nf 32
set trigger_ring_w [expr {1.14 + $trigger_nf * 0.48}]
set trigger_gap 3.0       ;# stack ring to the trigger's gate joiner and ring
set well_margin 1.065     ;# ring centre to p-well edge
set well_gap 1.5          ;# n-well between two p-wells
set well_to_dnw 1.6       ;# p-well to deep n-well edge
set dnw_x0 2.0
set dnw_y0 12.0
set stack_x [expr {$dnw_x0 + $well_to_dnw + $well_margin}]
set trigger_x [expr {$stack_x + $stack_ring_w + $trigger_gap}]
set well_x1 [expr {$trigger_x + $trigger_ring_w + $well_margin}]
set device_step [expr {$stack_ring_h + 2 * $well_margin + $well_gap}]
set stack_y [list [expr {$dnw_y0 + $well_to_dnw + $well_margin}]]
lappend stack_y [expr {[lindex $stack_y 0] + $device_step}]
lappend stack_y [expr {[lindex $stack_y 1] + $device_step}]
set dnw_x1 [expr {$well_x1 + $well_to_dnw}]
set dnw_y1 [expr {[lindex $stack_y 2] + $stack_ring_h + $well_margin + $well_to_dnw}]

# deep n-well with the kit's ring, n-well everywhere inside, then one p-well for each tier
box values ${dnw_x0}um ${dnw_y0}um ${dnw_x1}um ${dnw_y1}um
sky130::deep_nwell_draw
rect nwell [expr {$dnw_x0 + 0.5}] [expr {$dnw_y0 + 0.5}] [expr {$dnw_x1 - 0.5}] [expr {$dnw_y1 - 0.5}]
foreach y $stack_y {
    rect pwell [expr {$stack_x - $well_margin}] [expr {$y - $well_margin}] \
        $well_x1 [expr {$y + $stack_ring_h + $well_margin}]
}

set stack {}
set triggers {}
foreach k {1 2 3} y $stack_y {
    lappend stack [mos M$k nfet_01v8 $stack_w 0.15 $stack_nf $stack_x $y right source]
    lappend triggers [mos MT$k nfet_01v8 5 0.15 $trigger_nf $trigger_x [expr {$y + 4.0}] left source]
}

# stack plates on met2, as wide as the devices
set plate_x0 [expr {$stack_x + 0.4}]
set plate_x1 [expr {$stack_x + $stack_ring_w - 0.4}]
set vss_lo [expr {$dnw_y0 - 5.0}]
rect metal2 $plate_x0 $vss_lo $plate_x1 [lindex [dict get [lindex $stack 0] source_band] 1]
rect metal2 $plate_x0 [lindex [dict get [lindex $stack 0] drain_band] 0] $plate_x1 [lindex [dict get [lindex $stack 1] source_band] 1]
rect metal2 $plate_x0 [lindex [dict get [lindex $stack 1] drain_band] 0] $plate_x1 [lindex [dict get [lindex $stack 2] source_band] 1]
set vhh_hi [expr {$dnw_y1 + 5.0}]
rect metal2 $plate_x0 [lindex [dict get [lindex $stack 2] drain_band] 0] $plate_x1 $vhh_hi

# COLUMN FROM THE STACK TO THE CHANNEL
set column_x0 [expr {$dnw_x1 + 2.0}]
set column 0

set sources {VSS N1 N2}
foreach device $stack trigger $triggers k {1 2 3} {
    lassign [dict get $device gate] x y
    column_line G$k $x $y
    lassign [dict get $trigger gate] x y
    column_line trig$k $x $y
    lassign [dict get $trigger drain] x y
    column_line hold$k $x $y
    lassign [dict get $trigger source] x y
    column_line [lindex $sources [expr {$k - 1}]] $x $y
}

# plates to the column: VSS below the deep n-well, N1 and N2 between the p-wells, VHH above
column_line VSS $plate_x1 [expr {$vss_lo + 1.0}]
column_line N1 $plate_x1 [expr {[lindex $stack_y 0] + $stack_ring_h + 1.2}]
column_line N2 $plate_x1 [expr {[lindex $stack_y 1] + $stack_ring_h + 1.2}]
column_line VHH $plate_x1 [expr {$vhh_hi - 1.0}]

# VHH on the deep n-well ring, right side
set vhh_y [expr {([lindex $stack_y 1] + [lindex $stack_y 2]) / 2.0 + 2.0}]
set ring_x [expr {$dnw_x1 + 0.03}]
rect metal1 [expr {$ring_x - 0.145}] [expr {$vhh_y - 1.0}] [expr {$ring_x + 0.145}] [expr {$vhh_y + 1.0}]
rect viali [expr {$ring_x - 0.085}] [expr {$vhh_y - 0.9}] [expr {$ring_x + 0.085}] [expr {$vhh_y + 0.9}]
via_stack $ring_x $vhh_y 1 2
column_line VHH $ring_x $vhh_y

# SUBSTRATE TAP
# The resistors' bodies and the drivers' n-wells sit on the substrate, which is tied to VSS
# here, between the column and the resistor row.
set tap_x [expr {$column_x0 + 14.0}]
set tap_y0 40.0
set tap_y1 60.0
rect psubstratepdiff [expr {$tap_x - 0.25}] $tap_y0 [expr {$tap_x + 0.25}] $tap_y1
rect psubstratepcontact [expr {$tap_x - 0.085}] [expr {$tap_y0 + 0.2}] [expr {$tap_x + 0.085}] [expr {$tap_y1 - 0.2}]
rect locali [expr {$tap_x - 0.17}] [expr {$tap_y0 + 0.1}] [expr {$tap_x + 0.17}] [expr {$tap_y1 - 0.1}]
rect viali [expr {$tap_x - 0.085}] [expr {$tap_y0 + 0.3}] [expr {$tap_x + 0.085}] [expr {$tap_y1 - 0.3}]
rect metal1 [expr {$tap_x - 0.145}] [expr {$tap_y0 + 0.25}] [expr {$tap_x + 0.145}] [expr {$tap_y1 - 0.25}]
set tap_mid [expr {($tap_y0 + $tap_y1) / 2.0}]
via_stack $tap_x $tap_mid 1 3
drop VSS $tap_x $tap_mid 3

# RESISTOR ROW
set row_b_x [expr {$column_x0 + 16.0}]
set x $row_b_x
foreach {name segments length net_first net_second} $resistors {
    set ends [resistor $name $segments $length $x $row_b_top]
    resistor_drops [lrange $ends 0 1] $net_first $net_second
    set x [expr {$x + [lindex $ends 2] + 3.0}]
}

# DRIVER ROW
set x [expr {$column_x0 + 14.0}]
foreach {name w l nf drain gate source} $drivers {
    # Each driver slides right until its three runs clear the runs of the resistors below.
    set ring_w [expr {1.14 + $nf * 0.48}]
    for {set step 0} {$step < 80} {incr step} {
        set clear 1
        foreach offset [list -0.6 0.7 [expr {$ring_w + 0.6}]] {
            set pad_x [on_grid [expr {$x + $offset}]]
            if {[free_x $pad_x $pad_x] eq ""} {
                set clear 0
            }
        }
        if {$clear} break
        set x [expr {$x + 0.5}]
    }
    set device [mos $name pfet_01v8_hvt $w $l $nf $x $row_a_y left source]
    foreach terminal {gate source drain} net [list $gate $source $drain] {
        lassign [dict get $device $terminal] px py
        via_stack $px $py 2 3
        drop $net $px $py 3
    }
    set x [expr {$x + [dict get $device width] + 8.0}]
}

# MIM CAPACITORS
# One row over the resistors and on to their right.
set x [expr {$row_b_x + 2.0}]
set cap_top [expr {$row_b_top - 14.0}]
foreach {name w l net_top net_bottom} $capacitors {
    # The bottom plate's run lies 1.6 um right of the plate's width, so the capacitor slides right
    # until that run clears every contact and device run already placed.
    for {set step 0} {$step < 40 && [free_x [expr {$x + $w + 1.6}] [expr {$x + $w + 1.6}]] eq ""} {incr step} {
        set x [expr {$x + 0.5}]
    }
    set y0 [expr {$cap_top - $l - 0.4}]
    box values ${x}um ${y0}um ${x}um ${y0}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    lassign [cell_box $name] x0 y0 x1 y1
    set top_x [free_x [expr {$x0 + 1.0}] [expr {$x1 - 2.5}]]
    if {$top_x eq ""} {
        error "$name: no room for the top plate's run"
    }
    rect metal4 [expr {$top_x - 0.2}] [expr {$y1 - 1.0}] [expr {$top_x + 0.2}] $y1
    drop $net_top $top_x [expr {$y1 - 0.6}] 4
    set bottom_x [expr {$x1 - 0.26}]
    if {[free_x $bottom_x $bottom_x] eq ""} {
        error "$name: bottom plate run meets another run"
    }
    drop $net_bottom $bottom_x [expr {$y1 - 0.6}] 4
    set x [expr {$x1 + 4.0}]
}

# TRACKS
draw_drops
check_drops
set routed {}
foreach entry $pads {
    if {[lindex $entry 0] ni $routed} {
        lappend routed [lindex $entry 0]
    }
}
foreach net $tracks {
    if {$net ni $routed} {
        error "track $net has no connection"
    }
}
foreach net $routed {
    set xs {}
    foreach entry $pads {
        if {[lindex $entry 0] eq $net} {
            lappend xs [lindex $entry 1]
        }
    }
    set y [track_of $net]
    set xs [lsort -real $xs]
    rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.25}]
}

# NET NAMES
# Inner nets are labelled on their tracks so the extracted netlist keeps the schematic's names.
foreach net $tracks {
    if {$net in {VHH VSS}} continue
    set y [track_of $net]
    lassign [lsort -real [lmap entry $pads {expr {[lindex $entry 0] eq $net ? [lindex $entry 1] : 1e9}}]] xl
    box values [on_grid [expr {$xl - 0.2}]]um [on_grid [expr {$y - 0.25}]]um [on_grid [expr {$xl + 0.2}]]um [on_grid [expr {$y + 0.25}]]um
    label $net c metal2
}

port_label VHH metal2 $plate_x0 [expr {$vhh_hi - 0.5}] $plate_x1 $vhh_hi 1
port_label VSS metal2 $plate_x0 $vss_lo $plate_x1 [expr {$vss_lo + 0.5}] 2

# OUTPUT
select top cell
gds write sol_clamp.gds
quit -noprompt
