# MIM CAPACITORS
# Top plate net first. The network's decoupling may grow, so each capacitor is one line here.
# The kit's generator clips a side to 30 um without a word, so a larger one needs a second line.
set capacitors {
    CG1  30 30 G1 VSS
    CG3  30 30 G3 OUT
    CG2U 19 19 G2 G3
    CG2L 19 19 G2 G1
    CG1T 20 20 G1 VHH
}

# RESISTORS
# Segments of one snake and their length in um; every one is res_high_po 0.35 um wide.
# A two-segment snake extracts 4.03 um short, so RFLOOR and RBOT are drawn that much longer.
set resistors {
    RFLOOR 2  102.015 G1          floor
    RBOT   2  67.015  ladder_foot floor
    RTOP   10 95    floor       VHH
    RPASS  20 100   pass_gate   floor
    RPULL  40 100   G3          VHH
}
set divider_blocks 5      ;# RUPPER and RLOWER are each cut into this many snakes, interleaved
set divider_segments 16
set divider_length 93.75
set divider_gap 2.0       ;# poly to poly between snakes, for the rpm spacing
set dummy_segments 4

# MOS DEVICES
# name model finger-width length fingers drain gate source body
set devices {
    MTRACK  pfet_01v8 1  1   1 N2          OUT         G3         G3
    MKEEP   nfet_01v8 2  2   1 SUM         ladder_foot VSS        VSS
    MLADDER nfet_01v8 2  2   2 ladder_foot ladder_foot VSS        VSS
    MSWITCH nfet_01v8 1  1   1 pass_gate   VDD         VSS        VSS
    MPASS   pfet_01v8 2  0.5 1 g1_replica  pass_gate   G1         G1
    MFEED   pfet_01v8 5  1   8 g1_replica  IREP        VDD        VDD
    MMIRROR pfet_01v8 5  1   8 IREP        IREP        VDD        VDD
    MBRANCH pfet_01v8 5  1   4 vbn_local   IREP        VDD        VDD
    MVBN    nfet_01v8 8  2   1 vbn_local   vbn_local   VSS        VSS
    MUNIT   nfet_01v8 4  2   8 unit_drain  vbn_local   VSS        VSS
    MHEAD   nfet_01v8 10 0.5 6 sum_replica sum_replica unit_drain VSS
}

# CHANNEL TRACKS
# Track order from the bottom of the routing channel.
set tracks {
    VSS rlo rup G2 G1 floor VHH ladder_foot pass_gate G3 OUT N2 SUM
    sum_replica g1_replica unit_drain vbn_local IREP VDD
}

# DRAWING HELPERS
# Shared by the layout scripts: grid, rectangles, via stacks and the channel routing record.
source [file join [file dirname [info script]] channel.tcl]

# The links inside the divider (rup1, rup2 ...) share one track each for RUPPER and RLOWER.
proc track_of {net} {
    global track_y
    regsub {^(rup|rlo)[0-9]+$} $net {\1} track
    if {![dict exists $track_y $track]} {
        error "net $net has no track"
    }
    return [dict get $track_y $track]
}

# DIODE
# A kit diode array with its lower-left corner at x y. Returns its box and the pitch of its elements.
proc diode {name model w l nx ny x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nx $nx ny $ny guard 0
    select cell $name
    move to [on_grid $x]um [on_grid $y]um
    select clear
    lassign [cell_box $name] x0 y0 x1 y1
    # box edge to diffusion: the n-well's edge for pd2nw, the tap implant's for pw2nd
    set margin [expr {$model eq "diode_pd2nw_05v5" ? 0.69 : 0.635}]
    set pitch_x [expr {$nx > 1 ? ($x1 - $x0 - 2 * $margin - $w) / ($nx - 1) : 0}]
    set pitch_y [expr {$ny > 1 ? ($y1 - $y0 - 2 * $margin - $l) / ($ny - 1) : 0}]
    return [list $x0 $y0 $x1 $y1 $margin $pitch_x $pitch_y]
}

# Metal on the tap rings and the diffusions. The rings carry licons along their centre lines, so
# their mcons go beside them: in the 0.64 um gaps between rings and 0.2 um outside the array. A
# via1 field over each diffusion reaches the plate above.
proc diode_metal {geometry w l nx ny} {
    lassign $geometry x0 y0 x1 y1 margin pitch_x pitch_y
    set ring_x0 [expr {$x0 + $margin - 0.51}]
    set ring_y0 [expr {$y0 + $margin - 0.51}]
    set ring_x1 [expr {$x1 - $margin + 0.51}]
    set ring_y1 [expr {$y1 - $margin + 0.51}]
    set lines_x [list [expr {$ring_x0 - 0.2}] [expr {$ring_x1 + 0.2}]]
    for {set i 1} {$i < $nx} {incr i} {
        lappend lines_x [expr {$x0 + $margin + $i * $pitch_x - ($pitch_x - $w) / 2.0}]
    }
    set lines_y [list [expr {$ring_y0 - 0.2}] [expr {$ring_y1 + 0.2}]]
    for {set j 1} {$j < $ny} {incr j} {
        lappend lines_y [expr {$y0 + $margin + $j * $pitch_y - ($pitch_y - $l) / 2.0}]
    }
    # li reaches 0.17 um onto each ring it touches
    set reach_x [list [list -0.25 0.37] [list -0.37 0.25]]
    for {set i 1} {$i < $nx} {incr i} {
        lappend reach_x [list -0.49 0.49]
    }
    set reach_y [list [list -0.25 0.37] [list -0.37 0.25]]
    for {set j 1} {$j < $ny} {incr j} {
        lappend reach_y [list -0.49 0.49]
    }
    foreach x $lines_x reach $reach_x {
        lassign $reach lo hi
        rect li [expr {$x + $lo}] [expr {$ring_y0 - 0.45}] [expr {$x + $hi}] [expr {$ring_y1 + 0.45}]
        rect viali [expr {$x - 0.085}] [expr {$ring_y0 + 0.3}] [expr {$x + 0.085}] [expr {$ring_y1 - 0.3}]
        rect metal1 [expr {$x - 0.115}] [expr {$ring_y0 + 0.24}] [expr {$x + 0.115}] [expr {$ring_y1 - 0.24}]
    }
    foreach y $lines_y reach $reach_y {
        lassign $reach lo hi
        rect li [expr {$ring_x0 - 0.45}] [expr {$y + $lo}] [expr {$ring_x1 + 0.45}] [expr {$y + $hi}]
        rect viali [expr {$ring_x0 + 0.3}] [expr {$y - 0.085}] [expr {$ring_x1 - 0.3}] [expr {$y + 0.085}]
        rect metal1 [expr {$ring_x0 + 0.24}] [expr {$y - 0.115}] [expr {$ring_x1 - 0.24}] [expr {$y + 0.115}]
    }
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set cx [expr {$x0 + $margin + $w / 2.0 + $i * $pitch_x}]
            set cy [expr {$y0 + $margin + $l / 2.0 + $j * $pitch_y}]
            rect via1 [expr {$cx - $w / 2.0 + 0.35}] [expr {$cy - $l / 2.0 + 0.35}] \
                [expr {$cx + $w / 2.0 - 0.35}] [expr {$cy + $l / 2.0 - 0.35}]
        }
    }
}

# START
drc off
load sol_stage -silent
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
# M1 at the bottom, M3 at the top, each in its own p-well. MREP sits right of M1 in its own p-well.
set stack_nf 40
set stack_w 10
set stack_ring_w [expr {1.14 + $stack_nf * 0.48}]
set stack_ring_h [expr {$stack_w + 1.57}]
set well_margin 1.065     ;# ring centre to p-well edge
set well_gap 1.5          ;# n-well between two p-wells
set well_to_dnw 1.6       ;# p-well to deep n-well edge
set dnw_x0 2.0
set dnw_y0 12.0
set stack_x [expr {$dnw_x0 + $well_to_dnw + $well_margin}]
set device_step [expr {$stack_ring_h + 2 * $well_margin + $well_gap}]
set stack_y [list [expr {$dnw_y0 + $well_to_dnw + $well_margin}]]
lappend stack_y [expr {[lindex $stack_y 0] + $device_step}]
lappend stack_y [expr {[lindex $stack_y 1] + $device_step}]
set replica_x [expr {$stack_x + $stack_ring_w + 2 * $well_margin + $well_gap}]
set replica_y [expr {[lindex $stack_y 0] + 4.0}]
set replica_ring_w 1.58
set dnw_x1 [expr {$replica_x + $replica_ring_w + $well_margin + $well_to_dnw}]

# PAD DIODE TO VHH
# DUP sits above M3 in the same deep n-well, so its cathode is VHH. Four P+ of 20 x 25 um under the
# OUT plate; the sizes must match DUP in the schematic.
set pad_w 20
set pad_l 25
set stack_top [expr {[lindex $stack_y 2] + $stack_ring_h + $well_margin}]
set pad_cx [expr {$stack_x + $stack_ring_w / 2.0}]
set up [diode DUP diode_pd2nw_05v5 $pad_w $pad_l 1 4 [expr {$pad_cx - $pad_w / 2.0 - 0.69}] [expr {$stack_top + 1.5}]]
diode_metal $up $pad_w $pad_l 1 4
lassign $up up_x0 up_y0 up_x1 up_y1
set dnw_y1 [expr {$up_y1 + 2.0}]

# deep n-well with the kit's ring, n-well everywhere inside, then the four p-wells
box values ${dnw_x0}um ${dnw_y0}um ${dnw_x1}um ${dnw_y1}um
sky130::deep_nwell_draw
rect nwell [expr {$dnw_x0 + 0.5}] [expr {$dnw_y0 + 0.5}] [expr {$dnw_x1 - 0.5}] [expr {$dnw_y1 - 0.5}]
foreach y $stack_y {
    rect pwell [expr {$stack_x - $well_margin}] [expr {$y - $well_margin}] \
        [expr {$stack_x + $stack_ring_w + $well_margin}] [expr {$y + $stack_ring_h + $well_margin}]
}
rect pwell [expr {$replica_x - $well_margin}] [expr {$replica_y - $well_margin}] \
    [expr {$replica_x + $replica_ring_w + $well_margin}] [expr {$replica_y + 3.07 + $well_margin}]

set names {M1 M2 M3}
set stack {}
foreach name $names y $stack_y {
    lappend stack [mos $name nfet_01v8 $stack_w 0.15 $stack_nf $stack_x $y right source]
}

# stack plates on met2, wide for the 8 mA path
set plate_x0 [expr {$stack_x + 0.4}]
set plate_x1 [expr {$stack_x + $stack_ring_w - 0.4}]
set sum_lo [expr {$dnw_y0 - 5.0}]
rect metal2 $plate_x0 $sum_lo $plate_x1 [lindex [dict get [lindex $stack 0] source_band] 1]
rect metal2 $plate_x0 [lindex [dict get [lindex $stack 0] drain_band] 0] $plate_x1 [lindex [dict get [lindex $stack 1] source_band] 1]
rect metal2 $plate_x0 [lindex [dict get [lindex $stack 1] drain_band] 0] $plate_x1 [lindex [dict get [lindex $stack 2] source_band] 1]
set out_hi [expr {$dnw_y1 + 5.0}]
rect metal2 $plate_x0 [lindex [dict get [lindex $stack 2] drain_band] 0] $plate_x1 $out_hi

set replica [mos MREP nfet_01v8 1.5 0.15 1 $replica_x $replica_y right source]

# COLUMN FROM THE STACK TO THE CHANNEL
set column_x0 [expr {$dnw_x1 + 2.0}]
set column 0

foreach device $stack net {G1 G2 G3} {
    lassign [dict get $device gate] x y
    column_line $net $x $y
}
lassign [dict get $replica gate] x y
column_line g1_replica $x $y
lassign [dict get $replica drain] x y
rect metal2 [expr {$replica_x + 1.0}] [expr {$y - 0.275}] $x [expr {$y + 0.275}]
column_line g1_replica $x $y
rect metal2 [expr {$replica_x + 0.4}] [expr {$replica_y - 0.16}] [expr {$replica_x + $replica_ring_w + 0.6}] [expr {$replica_y + 0.16}]
column_line sum_replica [expr {$replica_x + $replica_ring_w + 0.6}] $replica_y

# plates to the column: SUM below the deep n-well, N2 between M2 and M3, OUT above
column_line SUM $plate_x1 [expr {$sum_lo + 1.0}]
set n2_y [expr {[lindex $stack_y 1] + $stack_ring_h + 1.2}]
column_line N2 $plate_x1 $n2_y
column_line OUT $plate_x1 [expr {$out_hi - 1.0}]

# VHH on the deep n-well ring, right side
set vhh_y [expr {([lindex $stack_y 1] + [lindex $stack_y 2]) / 2.0 + 2.0}]
set ring_x [expr {$dnw_x1 + 0.03}]
rect metal1 [expr {$ring_x - 0.145}] [expr {$vhh_y - 1.0}] [expr {$ring_x + 0.145}] [expr {$vhh_y + 1.0}]
rect viali [expr {$ring_x - 0.085}] [expr {$vhh_y - 0.9}] [expr {$ring_x + 0.085}] [expr {$vhh_y + 0.9}]
via_stack $ring_x $vhh_y 1 2
column_line VHH $ring_x $vhh_y

# VHH FROM THE PAD DIODE
# The ring's right side goes up to a met3 rail labelled VHH. Metal on the discharge path is sized
# for the 1.33 A peak at 2e7 A/cm2: 19 um of met2 (0.36 um thick) or 8 um of met3 (0.845 um).
set rail_x [expr {$pad_cx + $pad_w / 2.0 + 0.71}]
rect metal1 [expr {$rail_x - 0.115}] [expr {$up_y0 + 0.4}] [expr {$rail_x + 0.9}] [expr {$up_y1 - 0.4}]
rect via1 [expr {$rail_x + 0.25}] [expr {$up_y0 + 0.6}] [expr {$rail_x + 0.65}] [expr {$up_y1 - 0.6}]
rect metal2 [expr {$rail_x + 0.1}] [expr {$up_y0 + 0.4}] [expr {$dnw_x1 - 0.6}] [expr {$up_y1 - 0.4}]
rect via2 [expr {$rail_x + 1.0}] [expr {$up_y0 + 0.6}] [expr {$dnw_x1 - 1.0}] [expr {$up_y1 - 0.6}]
set vhh_rail [list [expr {$dnw_x1 - 8.0}] [expr {$up_y0 + 0.4}] [expr {$dnw_x1 - 0.2}] [expr {$dnw_y1 + 2.5}]]
rect metal3 {*}$vhh_rail

# PAD DIODE TO VSS AND SCR
# DDN and the SCR lie above the deep n-well, outside it. DDN is four N+ of 20 x 25 um in the
# substrate, each in a p-tap ring at VSS. The SCR is one N+ cathode of 50 x 5 um at OUT beside
# DDN and a P+ anode of 50 x 5 um at VSS in an n-well of its own, left floating as its base.
set down_y [expr {$dnw_y1 + 6.0}]
set down [diode DDN diode_pw2nd_05v5 $pad_w $pad_l 2 2 [expr {$pad_cx - $pad_w - 1.0}] $down_y]
diode_metal $down $pad_w $pad_l 2 2
lassign $down down_x0 down_y0 down_x1 down_y1
set scr_w 50
set scr_l 5
set cathode [diode DSCRK diode_pw2nd_05v5 $scr_w $scr_l 1 1 $down_x0 [expr {$down_y1 + 1.0}]]
diode_metal $cathode $scr_w $scr_l 1 1
lassign $cathode cathode_x0 cathode_y0 cathode_x1 cathode_y1
set anode [diode DSCRA diode_pd2nw_05v5 $scr_w $scr_l 1 1 $down_x0 [expr {$cathode_y1 + 1.5}]]
lassign $anode anode_x0 anode_y0 anode_x1 anode_y1 anode_margin
set anode_cx [expr {$anode_x0 + $anode_margin + $scr_w / 2.0}]
set anode_cy [expr {$anode_y0 + $anode_margin + $scr_l / 2.0}]
rect via1 [expr {$anode_cx - $scr_w / 2.0 + 0.35}] [expr {$anode_cy - $scr_l / 2.0 + 0.35}] \
    [expr {$anode_cx + $scr_w / 2.0 - 0.35}] [expr {$anode_cy + $scr_l / 2.0 - 0.35}]

# OUT sheet on met2 from the stack's plate over DUP, DDN and the SCR cathode
rect metal2 $plate_x0 $out_hi $plate_x1 [expr {$down_y0 + 1.0}]
set sheet_x0 [expr {$down_x0 + 0.8}]
set sheet_x1 [expr {$cathode_x1 - 0.8}]
set sheet_y1 [expr {$cathode_y1 - 0.4}]
rect metal2 $sheet_x0 [expr {$down_y0 + 0.4}] $sheet_x1 $sheet_y1

# VSS rail on met3 left of DDN, with the p-tap rings' left sides brought out on met1 and met2.
# The SCR anode joins it on met2 above the OUT sheet.
set vss_rail [list [expr {$down_x0 - 9.0}] [expr {$down_y0 + 0.4}] [expr {$down_x0 - 0.4}] [expr {$anode_y1 + 1.0}]]
rect metal3 {*}$vss_rail
foreach {lo hi} [list $down_y0 $down_y1 $cathode_y0 $cathode_y1] {
    rect metal1 [expr {$down_x0 - 1.6}] [expr {$lo + 0.4}] [expr {$down_x0 + 0.2}] [expr {$hi - 0.4}]
    rect via1 [expr {$down_x0 - 0.75}] [expr {$lo + 0.6}] [expr {$down_x0 - 0.35}] [expr {$hi - 0.6}]
    rect metal2 [expr {$down_x0 - 1.6}] [expr {$lo + 0.4}] [expr {$down_x0}] [expr {$hi - 0.4}]
    rect via2 [expr {$down_x0 - 1.45}] [expr {$lo + 0.6}] [expr {$down_x0 - 1.05}] [expr {$hi - 0.6}]
}
rect metal2 [expr {$down_x0 - 1.6}] [expr {$anode_cy - $scr_l / 2.0 + 0.2}] \
    [expr {$anode_cx + $scr_w / 2.0 - 0.2}] [expr {$anode_cy + $scr_l / 2.0 - 0.2}]
rect via2 [expr {$down_x0 - 1.4}] [expr {$anode_cy - $scr_l / 2.0 + 0.4}] [expr {$down_x0 - 0.6}] [expr {$anode_cy + $scr_l / 2.0 - 0.4}]

# RESISTOR ROW
set row_b_x [expr {$column_x0 + 12.0}]
set x $row_b_x
foreach {name segments length net_first net_second} $resistors {
    set ends [resistor $name $segments $length $x $row_b_top]
    resistor_drops [lrange $ends 0 1] $net_first $net_second
    set x [expr {$x + [lindex $ends 2] + 3.0}]
}

# divider pair, interleaved with a dummy at each end; dummy contacts go to VSS
set pitch [expr {0.83 * ($divider_segments - 1) + 0.35 + $divider_gap}]
set ends [resistor RDUMMY1 $dummy_segments $divider_length $x $row_b_top]
resistor_drops [lrange $ends 0 1] VSS VSS
set x [expr {$x + 0.83 * ($dummy_segments - 1) + 0.35 + $divider_gap}]
for {set block 1} {$block <= $divider_blocks} {incr block} {
    set upper_first [expr {$block == 1 ? "G3" : "rup[expr {$block - 1}]"}]
    set upper_second [expr {$block == $divider_blocks ? "G2" : "rup$block"}]
    set lower_first [expr {$block == 1 ? "G2" : "rlo[expr {$block - 1}]"}]
    set lower_second [expr {$block == $divider_blocks ? "G1" : "rlo$block"}]
    set ends [resistor RUPPER$block $divider_segments $divider_length $x $row_b_top]
    resistor_drops [lrange $ends 0 1] $upper_first $upper_second
    set x [expr {$x + $pitch}]
    set ends [resistor RLOWER$block $divider_segments $divider_length $x $row_b_top]
    resistor_drops [lrange $ends 0 1] $lower_first $lower_second
    set x [expr {$x + $pitch}]
}
set ends [resistor RDUMMY2 $dummy_segments $divider_length $x $row_b_top]
resistor_drops [lrange $ends 0 1] VSS VSS
set row_b_x1 [expr {$x + 0.83 * $dummy_segments}]

# MOS ROW
set x [expr {$column_x0 + 14.0}]
foreach {name model w l nf drain gate source body} $devices {
    set tie [expr {$body eq $source ? "source" : "body"}]
    set device [mos $name $model $w $l $nf $x $row_a_y left $tie]
    foreach terminal {gate source drain} net [list $gate $source $drain] {
        lassign [dict get $device $terminal] px py
        via_stack $px $py 2 3
        drop $net $px $py 3
    }
    if {$tie eq "body"} {
        lassign [dict get $device body] px py
        via_stack $px $py 2 3
        drop $body $px $py 3
    }
    set x [expr {$x + [dict get $device width] + 5.0}]
}

# MIM capacitors over the resistor bodies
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
    if {$net ni $routed && $net ni {rup rlo}} {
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
    set right [lindex $xs end]
    set left [lindex $xs 0]
    if {$net in {VSS VHH VDD IREP}} {
        set left [expr {$column_x0 - 1.0}]
    }
    rect metal2 [expr {$left - 0.2}] [expr {$y - 0.25}] [expr {$right + 0.2}] [expr {$y + 0.25}]
}

set index 1
port_label SUM metal2 $plate_x0 $sum_lo $plate_x1 [expr {$sum_lo + 0.5}] $index
incr index
port_label OUT metal2 $sheet_x0 [expr {$sheet_y1 - 0.5}] $sheet_x1 $sheet_y1 $index
incr index
foreach net {VHH VDD IREP VSS} {
    set y [dict get $track_y $net]
    set left [expr {$column_x0 - 1.2}]
    port_label $net metal2 $left [expr {$y - 0.25}] [expr {$left + 0.5}] [expr {$y + 0.25}] $index
    set port_index($net) $index
    incr index
}

# The pad diodes' rails are labelled as second pieces of VHH and VSS, joined inside the cell.
lassign $vhh_rail x0 y0 x1 y1
port_label VHH metal3 $x0 [expr {$y1 - 0.5}] $x1 $y1 $port_index(VHH)
lassign $vss_rail x0 y0 x1 y1
port_label VSS metal3 $x0 [expr {$y1 - 0.5}] $x1 $y1 $port_index(VSS)

# OUTPUT
select top cell
gds write sol_stage.gds
quit -noprompt
