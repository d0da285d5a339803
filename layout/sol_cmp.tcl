# LOADS
# Each load is two series segments of res_high_po 2.85 um wide, interleaved A B A B between two
# dummies. The segments are 7.2 um long, so the pair of them with its two heads gives the
# schematic's two series resistors exactly.
set segment_length 7.2
set segment_gap 2.0       ;# poly to poly, for the rpm spacing
set loads {
    RDUMMY1 VSS  VSS
    R1B     CALA RA
    R2B     CALB RB
    R1A     VDD  RA
    R2A     VDD  RB
    RDUMMY2 VSS  VSS
}

# MOS DEVICES
# name model finger-width length fingers drain gate source body gate-side, left to right. The latch,
# its resets and its buffers are mirrored about the tail, which is split in two halves. The input
# pair is split in halves placed A B about the tail and B A after it, so both share its centroid.
set devices {
    M2  pfet_01v8     1 0.15 1 CKN   EN    VDD   VDD  left
    M1  pfet_01v8     1 0.15 1 CKN   CK    VDD   VDD  left
    M3  nfet_01v8     1 0.15 1 CKN   CK    NANDX VSS  left
    M4  nfet_01v8     1 0.15 1 NANDX EN    VSS   VSS  left
    M28 pfet_01v8     2 0.15 1 CKP   CKN   VDD   VDD  left
    M29 nfet_01v8     1 0.15 1 CKP   CKN   VSS   VSS  left
    M31 nfet_01v8     1 0.15 1 IA    OA    VSS   VSS  left
    M30 pfet_01v8     1 0.15 1 IA    OA    VDD   VDD  left
    M12 pfet_01v8     1 0.15 1 PA    CKP   VDD   VDD  left
    M14 pfet_01v8     1 0.15 1 OA    CKP   VDD   VDD  left
    M8  pfet_01v8     2 0.15 1 OA    OB    VDD   VDD  left
    M10 nfet_01v8     2 0.15 1 OA    OB    PA    VSS  left
    M6A nfet_01v8_lvt 16 0.5 1 PA    CALA  TAIL  VSS  left
    M7A nfet_01v8_lvt 16 0.5 1 PB    CALB  TAIL  VSS  left
    M5A nfet_01v8     1 0.5  1 TAIL  CKP   VSS   VSS  left
    M5B nfet_01v8     1 0.5  1 TAIL  CKP   VSS   VSS  right
    M7B nfet_01v8_lvt 16 0.5 1 PB    CALB  TAIL  VSS  right
    M6B nfet_01v8_lvt 16 0.5 1 PA    CALA  TAIL  VSS  right
    M11 nfet_01v8     2 0.15 1 OB    OA    PB    VSS  right
    M9  pfet_01v8     2 0.15 1 OB    OA    VDD   VDD  right
    M15 pfet_01v8     1 0.15 1 OB    CKP   VDD   VDD  right
    M13 pfet_01v8     1 0.15 1 PB    CKP   VDD   VDD  right
    M32 pfet_01v8     1 0.15 1 IB    OB    VDD   VDD  right
    M33 nfet_01v8     1 0.15 1 IB    OB    VSS   VSS  right
    M16 pfet_01v8     2 0.15 1 QX    IA    VDD   VDD  left
    M17 pfet_01v8     2 0.15 1 Q     QB    QX    VDD  left
    M18 nfet_01v8     1 0.15 1 Q     IA    VSS   VSS  left
    M19 nfet_01v8     1 0.15 1 Q     QB    VSS   VSS  left
    M20 pfet_01v8     2 0.15 1 QBX   IB    VDD   VDD  left
    M21 pfet_01v8     2 0.15 1 QB    Q     QBX   VDD  left
    M22 nfet_01v8     1 0.15 1 QB    IB    VSS   VSS  left
    M23 nfet_01v8     1 0.15 1 QB    Q     VSS   VSS  left
    M24 pfet_01v8     2 0.15 1 DEC   QB    VDD   VDD  left
    M25 nfet_01v8     1 0.15 1 DEC   QB    VSS   VSS  left
    M26 pfet_01v8     2 0.15 1 QD    Q     VDD   VDD  left
    M27 nfet_01v8     1 0.15 1 QD    Q     VSS   VSS  left
}
set group_gap {M31 M16}   ;# a wider gap before each, between the clock, the latch and the SR latch
set device_gap 4.0

# CHANNEL TRACKS
# Track order from the bottom of the routing channel. The two nets of each latch pair lie side by
# side between shields at VSS and run over the same length, because a femtofarad more on one side
# of the latch is an offset of millivolts.
set tracks {
    VSS CALA CALB VDD CK EN DEC CKN NANDX CKP TAIL
    shield1 PA PB shield2 OA OB shield3 IA IB shield4 QX QBX shield5 Q QB shield6 QD
}
set pairs {{CALA CALB} {PA PB} {OA OB} {IA IB} {QX QBX} {Q QB}}
set ports {VDD VSS CALA CALB CK EN DEC}

# Extra track length in um at the right end of a track. The lengths null the extracted
# comparator's own offset (within 0.25 uA at tt, ss and ff), because 0.2 fF more on one latch
# node moves the threshold by about 1 uA at the fast corner.
set balance {PA 1.0 PB 0 OA 0 OB 5.0 IA 0 IB 2.2}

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

# MOS DEVICE
# Places a kit transistor with its ring's lower-left centre at x y and straps it. Returns the
# pad positions of its terminals, each a met2 pad ready for a via2. With the gate on the right the
# device is the mirror image of one with its gate on the left (one finger only), so the two halves
# of the latch see the same neighbours.
proc mos {name model w l nf x y gate_side tie} {
    set x [on_grid $x]
    set y [on_grid $y]
    set mirror [expr {$gate_side eq "right"}]
    if {$mirror && $nf != 1} {
        error "$name: a mirrored device has one finger"
    }
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 1 full_metal 1

    # generator geometry, relative to the ring's lower-left centre
    set pitch [expr {$l + 0.29}]
    if {$l < 0.19 && $nf > 1} {
        set pitch 0.48
    }
    set d0 [expr {$model eq "pfet_01v8" ? 0.83 : 0.785}]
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
    if {!$mirror} {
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
        if {($k % 2 == 0) != $mirror} {
            set lo $source_lo; set hi $source_hi
        } else {
            set lo $drain_lo; set hi $drain_hi
        }
        rect metal1 [expr {$xs - 0.13}] [expr {$lo - 0.03}] [expr {$xs + 0.13}] [expr {$hi + 0.03}]
        rect via1 [expr {$xs - 0.13}] $lo [expr {$xs + 0.13}] $hi
    }
    if {!$mirror} {
        set last_source [expr {$first + 2 * ($nf / 2) * $pitch}]
        set last_drain [expr {$first + (2 * (($nf - 1) / 2) + 1) * $pitch}]
        rect metal2 [expr {$first - 0.16}] $source_lo [expr {$last_source + 0.16}] $source_hi
        rect metal2 [expr {$first + $pitch - 0.16}] $drain_lo [expr {$last_drain + 0.16}] $drain_hi
    } else {
        rect metal2 [expr {$last - 0.16}] $source_lo [expr {$last + 0.16}] $source_hi
    }

    # ring contacts on the bottom side
    rect metal1 [expr {$x + 0.395}] [expr {$y - 0.145}] [expr {$x + $ring_w - 0.395}] [expr {$y + 0.145}]
    rect viali [expr {$x + 0.455}] [expr {$y - 0.085}] [expr {$x + $ring_w - 0.455}] [expr {$y + 0.085}]
    rect via1 [expr {$x + 0.6}] [expr {$y - 0.13}] [expr {$x + $ring_w - 0.6}] [expr {$y + 0.13}]
    set source_x [expr {$mirror ? $x + $ring_w - 0.7 : $x + 0.7}]
    if {$tie eq "source"} {
        rect metal2 [expr {$x + 0.4}] [expr {$y - 0.16}] [expr {$x + $ring_w - 0.4}] $source_hi
        set source_pad [list $source_x $y]
        set body_pad $source_pad
    } elseif {!$mirror} {
        rect metal2 [expr {$x + 0.4}] [expr {$y - 0.16}] [expr {$x + $ring_w + 1.6}] [expr {$y + 0.16}]
        set source_pad [list $source_x [expr {($source_lo + $source_hi) / 2}]]
        set body_pad [list [expr {$x + $ring_w + 1.4}] $y]
    } else {
        rect metal2 [expr {$x - 1.6}] [expr {$y - 0.16}] [expr {$x + $ring_w - 0.4}] [expr {$y + 0.16}]
        set source_pad [list $source_x [expr {($source_lo + $source_hi) / 2}]]
        set body_pad [list [expr {$x - 1.4}] $y]
    }

    set drain_y [expr {($drain_lo + $drain_hi) / 2}]
    if {!$mirror} {
        set drain_x [expr {$x + $ring_w + 0.6}]
        rect metal2 $last_drain $drain_lo [expr {$drain_x + 0.2}] $drain_hi
    } else {
        set drain_x [expr {$x - 0.6}]
        rect metal2 [expr {$drain_x - 0.2}] $drain_lo [expr {$first + 0.16}] $drain_hi
    }
    return [dict create gate [list $joiner [expr {$y - 0.9}]] source $source_pad body $body_pad \
        drain [list $drain_x $drain_y] width $ring_w height $ring_h \
        first $first last $last pitch $pitch \
        source_band [list $source_lo $source_hi] drain_band [list $drain_lo $drain_hi]]
}

# LOAD SEGMENT
# A kit res_high_po 2.85 um wide with its contacts at the top and bottom. Returns the two contact
# centres and the poly box.
proc load_segment {name length x y0} {
    box values [on_grid $x]um [on_grid $y0]um [on_grid $x]um [on_grid $y0]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 $name w 2.85 l $length nx 1 snake 0 guard 0
    lassign [cell_box $name] x0 y0 x1 y1
    set xc [expr {($x0 + $x1) / 2}]
    return [list [list $xc [expr {$y1 - 1.08}]] [list $xc [expr {$y0 + 1.08}]] [list $x0 $y0 $x1 $y1]]
}

# A met4 run up from a load contact must clear the met3 pads of the row's runs into the lowest
# tracks, so it takes the first place along the contact bar that does.
proc contact_x {xc net} {
    global drops
    for {set step 0} {$step < 40} {incr step} {
        set x [expr {$xc + ($step % 2 ? 1 : -1) * ($step / 2) * 0.05}]
        set clear 1
        foreach entry $drops {
            lassign $entry other xo
            if {$other ne $net && $other in {VSS CALA CALB VDD} && abs($xo - $x) < 0.85} {
                set clear 0
            }
        }
        if {$clear} {
            return [on_grid $x]
        }
    }
    error "no clear place on the load contact at $xc for $net"
}

# START
drc off
load sol_cmp -silent
snap internal
box values 0 0 0 0

# FLOOR PLAN
set loads_y0 6.0
set loads_top [expr {$loads_y0 + $segment_length + 4.16}]
set channel_lo [expr {$loads_top + 3.0}]
set track_pitch 1.0
set track_y [dict create]
set index 0
foreach net $tracks {
    dict set track_y $net [expr {$channel_lo + 0.5 + $index * $track_pitch}]
    incr index
}
set channel_hi [expr {$channel_lo + 0.5 + $index * $track_pitch}]
set row_y [expr {$channel_hi + 4.0}]
set left_x 2.0

# MOS ROW
set x [expr {$left_x + 3.0}]
set tail_x 0
foreach {name model w l nf drain gate source body side} $devices {
    set tie [expr {$body eq $source ? "source" : "body"}]
    if {$name in $group_gap} {
        set x [expr {$x + 6.0}]
    }
    if {$side eq "right" && $tie eq "body"} {
        set x [expr {$x + 2.0}]
    }
    set device [mos $name $model $w $l $nf $x $row_y $side $tie]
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
    if {$name eq "M5A"} {
        set tail_x [expr {$x + [dict get $device width] + $device_gap / 2}]
    }
    set x [expr {$x + [dict get $device width] + $device_gap}]
    if {$side eq "left" && $tie eq "body"} {
        set x [expr {$x + 2.0}]
    }
}
set right_x [expr {$x + 1.0}]

# LOADS
# The loads sit under the tail, so the input pair and its loads share one axis.
set pitch [expr {2.85 + $segment_gap}]
set x [expr {$tail_x - 3 * $pitch + $segment_gap / 2}]
set bottoms [dict create]
set index 0
foreach {name top_net bottom_net} $loads {
    lassign [load_segment $name $segment_length $x $loads_y0] top bottom poly
    lassign $top xt yt
    set xt [contact_x $xt $top_net]
    via_stack $xt $yt 1 4
    drop $top_net $xt $yt 4
    lassign $bottom xb yb
    if {$top_net eq "VSS"} {
        # dummy: bottom contact joined to the top one on met1 outside the pair
        lassign $poly px0 py0 px1 py1
        set side [expr {$index == 0 ? $px0 - 0.8 : $px1 + 0.5}]
        set inner [expr {$index == 0 ? $px0 + 1.0 : $px1 - 1.0}]
        foreach yc [list $yt $yb] {
            rect metal1 [expr {min($side, $inner)}] [expr {$yc - 0.3}] [expr {max($side + 0.3, $inner)}] [expr {$yc + 0.3}]
        }
        rect metal1 $side [expr {$yb - 0.3}] [expr {$side + 0.3}] [expr {$yt + 0.3}]
    } else {
        dict lappend bottoms $bottom_net $xb
        if {$bottom_net eq "RA"} {
            via_stack $xb $yb 1 2
            rect metal2 [expr {$xb - 0.2}] [expr {$loads_y0 - 2.25}] [expr {$xb + 0.2}] $yb
        } else {
            via_stack $xb $yb 1 3
            rect metal3 [expr {$xb - 0.2}] [expr {$loads_y0 - 3.75}] [expr {$xb + 0.2}] $yb
        }
    }
    set x [expr {$x + $pitch}]
    incr index
}

# series links under the pair: RA on met2, RB on met3
set xs [lsort -real [dict get $bottoms RA]]
rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$loads_y0 - 2.25}] [expr {[lindex $xs end] + 0.2}] [expr {$loads_y0 - 1.75}]
set xs [lsort -real [dict get $bottoms RB]]
rect metal3 [expr {[lindex $xs 0] - 0.2}] [expr {$loads_y0 - 3.75}] [expr {[lindex $xs end] + 0.2}] [expr {$loads_y0 - 3.25}]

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
    if {$net ni $routed && ![string match shield* $net]} {
        error "track $net has no connection"
    }
}
set span [dict create]
foreach net $routed {
    set xs {}
    foreach entry $pads {
        if {[lindex $entry 0] eq $net} {
            lappend xs [lindex $entry 1]
        }
    }
    set xs [lsort -real $xs]
    dict set span $net [list [lindex $xs 0] [lindex $xs end]]
}
foreach pair $pairs {
    lassign $pair a b
    lassign [dict get $span $a] a0 a1
    lassign [dict get $span $b] b0 b1
    set both [list [expr {min($a0, $b0)}] [expr {max($a1, $b1)}]]
    dict set span $a $both
    dict set span $b $both
}
foreach net $routed {
    lassign [dict get $span $net] left right
    if {$net in $ports} {
        set left $left_x
    }
    if {[dict exists $balance $net]} {
        set right [expr {$right + [dict get $balance $net]}]
    }
    set y [track_of $net]
    rect metal2 [expr {$left - 0.2}] [expr {$y - 0.25}] [expr {$right + 0.2}] [expr {$y + 0.25}]
}

# shields, tied to VSS on met3 at both ends of the channel
set shield_ys {}
foreach net $tracks {
    if {[string match shield* $net]} {
        set y [track_of $net]
        lappend shield_ys $y
        rect metal2 [expr {$left_x + 0.5}] [expr {$y - 0.25}] [expr {$right_x - 0.1}] [expr {$y + 0.25}]
    }
}
set vss_y [track_of VSS]
foreach xs [list [expr {$left_x + 0.9}] [expr {$right_x - 0.5}]] {
    rect metal3 [expr {$xs - 0.2}] [expr {$vss_y - 0.31}] [expr {$xs + 0.2}] [expr {[lindex $shield_ys end] + 0.31}]
    foreach y [concat $vss_y $shield_ys] {
        via_stack $xs $y 2 3
    }
}

# PORTS
set index 1
foreach net $ports {
    set y [dict get $track_y $net]
    box values [on_grid [expr {$left_x - 0.2}]]um [on_grid [expr {$y - 0.25}]]um [on_grid [expr {$left_x + 0.3}]]um [on_grid [expr {$y + 0.25}]]um
    label $net c metal2
    port make $index
    incr index
}

# OUTPUT
select top cell
gds write sol_cmp.gds
quit -noprompt
