# GEOMETRY, UM
# Every device comes from the generator with its own guard ring and no gate contact at the bottom,
# so its source and drain leave downwards and its gate upwards on m1. Each row has a channel of m2
# tracks below it for sources and drains and one above it for gates; m3 trunks join the channels.
set gap 0.6
set pitch 0.5
set margin 0.45

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Pads of 0.32 um give every via the 0.085 um enclosure on two adjacent edges
proc via1 {x y} {
    square m2contact $x $y 0.26
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
}

proc via2 {x y} {
    square m3contact $x $y 0.28
    square metal2 $x $y 0.32
    square metal3 $x $y 0.4
}

proc tag {text layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $text c $layer
}

# CHANNELS
# A channel is a list of tracks upwards from base. A track named a|b carries net a on the left half
# and its mirror image b on the right.
proc channel {name base tracks} {
    global track_y pitch channel_low channel_high
    set channel_low($name) $base
    set channel_high($name) [expr {$base + ([llength $tracks] - 1) * $pitch}]
    set k 0
    foreach track $tracks {
        foreach net [split $track |] {
            set track_y($name,$net) [expr {$base + $k * $pitch}]
        }
        incr k
    }
    return [expr {$base + ($k - 1) * $pitch}]
}

proc reach {chan net x} {
    global points
    lappend points($chan,$net) $x
}

# Tracks are drawn once every point is known, then the labels go on them midway between the first
# two points, away from any via.
set pending_tags {}
proc tag_track {chan net text} {
    global pending_tags
    lappend pending_tags $chan $net $text
}

proc draw_tracks {} {
    global points track_y pending_tags
    foreach {chan net text} $pending_tags {
        if {[llength $points($chan,$net)] == 1} {
            lappend points($chan,$net) [expr {$points($chan,$net) - 0.6}]
        }
    }
    foreach key [array names points] {
        set y $track_y($key)
        set xs [lsort -real $points($key)]
        rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.16}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.16}]
    }
    foreach {chan net text} $pending_tags {
        set xs [lsort -real $points($chan,$net)]
        tag $text metal2 [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}] $track_y($chan,$net)
    }
    set pending_tags {}
    array unset points
}

# A vertical m3 trunk through the listed tracks of one net, with via2 at each
proc trunk {net x args} {
    global track_y
    set ys {}
    foreach chan $args {
        set y $track_y($chan,$net)
        lappend ys $y
        via2 $x $y
        reach $chan $net $x
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

# DEVICES
# Every stub runs across its whole channel, whichever track it takes, so that a device and its
# mirror image cross the same tracks although the two nets of a crossing pair sit at different heights.
# Generator cells put their boundary's lower left at the box. A device of length l is l + 1.43 wide;
# its diffusion starts 0.475 above the boundary, and the gate pad sits 0.275 (nfet) or 0.32 (pfet)
# above the diffusion. below and above name the channels of the current row.
proc device {name kind w l x y left gate right tie_side} {
    global track_y below above channel_low channel_high
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf 1 botc 0
    set width [expr {$l + 1.43}]
    set pfet [string match pfet* $kind]

    # source and drain down
    foreach sx [list [expr {$x + 0.57}] [expr {$x + $width - 0.57}]] net [list $left $right] {
        set ty $track_y($below,$net)
        rect metal1 [expr {$sx - 0.115}] [expr {$channel_low($below) - 0.13}] [expr {$sx + 0.115}] [expr {$y + 0.6}]
        via1 $sx $ty
        reach $below $net $sx
    }

    # gate up
    set gx [expr {$x + $width / 2.0}]
    set gy [expr {$y + $w + 0.475 + ($pfet ? 0.32 : 0.275)}]
    set ty $track_y($above,$gate)
    rect metal1 [expr {$gx - 0.115}] $gy [expr {$gx + 0.115}] [expr {$channel_high($above) + 0.13}]
    via1 $gx $ty
    reach $above $gate $gx

    # guard ring to vss, or to vdd for a pfet
    set ex [expr {$tie_side eq "left" ? $x : $x + $width}]
    set ring [expr {$pfet ? "vdd" : "vss"}]
    set ty $track_y($below,$ring)
    rect li [expr {$ex - 0.15}] [expr {$y - 0.15}] [expr {$ex + 0.15}] [expr {$y + 0.45}]
    square mcon $ex [expr {$y + 0.3}] 0.17
    rect metal1 [expr {$ex - 0.115}] [expr {$ty - 0.13}] [expr {$ex + 0.115}] [expr {$y + 0.45}]
    via1 $ex $ty
    reach $below $ring $ex
}

# Left and right halves mirrored about x = 0, nets swapped by the map
set mirror_map {}
proc mirrored {net} {
    global mirror_map
    if {[dict exists $mirror_map $net]} {return [dict get $mirror_map $net]}
    return $net
}

proc pair {name kind w l inner y left gate right} {
    set width [expr {$l + 1.43}]
    device ${name}_left $kind $w $l [expr {-$inner - $width}] $y $left $gate $right left
    device ${name}_right $kind $w $l $inner $y [mirrored $right] [mirrored $gate] [mirrored $left] right
}

# Inner edge of the k-th device from the axis in a row of equal widths
proc slot {k width} {
    global gap
    return [expr {0.3 + $k * ($width + $gap)}]
}

# LATCH INPUT PAIR
# The pair sits on both sides of a tail split in two halves, so that every device has a mirror image.
# The comparator places this cell with its tracks in its own channels, so base is kept in globals.
set latch_sd_base [expr {-$margin - 2 * $pitch}]
set latch_gate_base [expr {4 + 1.26 + $margin}]

proc draw_latch_input {} {
    global below above mirror_map latch_sd_base latch_gate_base
    set mirror_map {gatep gaten gaten gatep drainp drainn drainn drainp}
    channel latch_sd $latch_sd_base {drainp|drainn tail vss}
    channel latch_gate $latch_gate_base {gatep clk gaten}
    set below latch_sd
    set above latch_gate
    pair tail nfet_01v8 0.5 0.15 [slot 0 1.58] 0 tail clk vss
    pair input nfet_01v8 4 0.15 [slot 1 1.58] 0 drainp gatep tail
}

drc off
load comparator_latch_input
select top cell
edit
draw_latch_input
if {![info exists building_comparator]} {
    foreach {chan net} {latch_sd drainp latch_sd drainn latch_sd vss latch_gate clk latch_gate gatep latch_gate gaten} {
        tag_track $chan $net $net
    }
    draw_tracks
    select top cell
    file mkdir build/layout
    gds write build/layout/comparator_latch_input.gds
    quit -noprompt
}
array set latch_points [array get points]
draw_tracks
