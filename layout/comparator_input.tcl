# GEOMETRY, UM
# Every device comes from the generator with its own tap ring. P-channel rings sit on the channel's top
# edge and n-channel rings hang from its bottom edge, so every bottom gate pad of a pfet lies at
# +pad_y and every top gate pad of an nfet at -pad_y. Gate lines and strip lines cross the channel to
# m3 tracks, one a net.
set channel 3.0
set pad_y 3.595
set column_pitch 3.0
set gate_x 0.7
set switch_x 19.0
set reset_x 22.0
set shield_x 17.0
set vdd_y 12.85
set vss_y -8.85
set vcm_y -10.0
set in_y -11.0
set bottom_y -11.4
set top_y 14.0

array set track {
    connect_b 2.1 connect 1.4 reset 0.7 early 0.0 late -0.7
    enable_b -1.4 late_b -1.4 sample_b -1.4 enable -2.1 sample -2.1
}

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc tag {text layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $text c $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2contact [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect m3contact [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc mcon {x y} {
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# DEVICE SEEDS
# One generator cell for each size, made before anything is placed and then placed by its centre
drc off
load comparator_input
select top cell
edit

array set seed {}
foreach {type w l} {
    nfet_01v8 0.42 0.15 nfet_01v8 0.84 0.15 pfet_01v8 0.84 0.15 pfet_01v8 2.52 0.15
    nfet_01v8_lvt 4 0.15 nfet_01v8_lvt 1 0.15 pfet_01v8_lvt 8 0.35
} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type seed_cell w $w l $l nf 1
    set seed($type/$w/$l) [lindex [cellname list children comparator_input] 0]
    select cell seed_cell
    delete
    select clear
}

proc seed_of {type w l} {
    global seed
    return $seed($type/$w/$l)
}

# Ring half height over the channel edge and strip offset from the gate
proc ring_half {type w} {
    return [expr {[string match pfet* $type] ? $w / 2.0 + 0.915 : $w / 2.0 + 0.87}]
}

proc strip_x {l} {
    return [expr {$l > 0.2 ? 0.32 : 0.22}]
}

proc centre_y {type w} {
    global channel
    set half [ring_half $type $w]
    return [expr {[string match pfet* $type] ? $channel + $half : -$channel - $half}]
}

# Places a device centred at x on its row and draws the strip vias and the tap-ring tie to its rail.
# Mirrored devices are flipped about their own centre.
proc place {type w l x mirrored} {
    global vdd_y vss_y
    set cell [seed_of $type $w $l]
    set y [centre_y $type $w]
    if {$mirrored} {
        getcell $cell h child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell child 0 0 parent [um $x] [um $y]
    }
    # The gate pad facing away from the channel stays unused, and is widened to the minimum m1 area
    set half [ring_half $type $w]
    if {[string match pfet* $type]} {
        set pad [expr {$y + $w / 2.0 + 0.32}]
    } else {
        set pad [expr {$y - $w / 2.0 - 0.275}]
    }
    rect metal1 [expr {$x - 0.25}] [expr {$pad - 0.115}] [expr {$x + 0.25}] [expr {$pad + 0.115}]

    if {[string match pfet* $type]} {
        set ring [expr {$y + $half - 0.085}]
        mcon $x $ring
        rect metal1 [expr {$x - 0.15}] [expr {$ring - 0.145}] [expr {$x + 0.15}] $vdd_y
    } else {
        set ring [expr {$y - $half + 0.085}]
        mcon $x $ring
        rect metal1 [expr {$x - 0.15}] [expr {$ring + 0.145}] [expr {$x + 0.15}] $vss_y
    }
    set count [expr {max(1, int(($w - 0.32) / 0.5) + 1)}]
    set sx [strip_x $l]
    foreach side {-1 1} {
        for {set i 0} {$i < $count} {incr i} {
            via1 [expr {$x + $side * $sx}] [expr {$y + ($i - ($count - 1) / 2.0) * 0.5}]
        }
    }
}

# The strip of a device on one side, as the y extent of its vias
proc strip_ends {type w} {
    set y [centre_y $type $w]
    set count [expr {max(1, int(($w - 0.32) / 0.5) + 1)}]
    set reach [expr {($count - 1) / 2.0 * 0.5}]
    return [list [expr {$y - $reach}] [expr {$y + $reach}]]
}

# m2 line over a strip from y1 to y2, wide enough to cover both strip offsets in a switch column
proc strip_line {x1 x2 y1 y2} {
    rect metal2 [expr {min($x1, $x2) - 0.13}] $y1 [expr {max($x1, $x2) + 0.13}] $y2
}

proc to_rail {x type w} {
    global vdd_y vss_y
    lassign [strip_ends $type $w] low high
    if {[string match pfet* $type]} {
        strip_line $x $x $low $vdd_y
        via1 $x $vdd_y
    } else {
        strip_line $x $x $vss_y $high
        via1 $x $vss_y
    }
}

# Gate line from a pad to a track, turned aside to a stacked via so that the via clears the strip lines
proc gate_to_track {x from to aside} {
    rect metal1 [expr {$x - 0.15}] $from [expr {$x + 0.15}] [expr {$to + ($from > $to ? -0.15 : 0.15)}]
    rect metal1 $x [expr {$to - 0.15}] [expr {$x + $aside}] [expr {$to + 0.15}]
    via1 [expr {$x + $aside}] $to
    via2 [expr {$x + $aside}] $to
}

array set reach {}
proc on_track {net x} {
    global reach
    lappend reach($net) $x
}

# LOGIC
# Columns of one pfet over one nfet sharing a gate. Each strip goes to its rail, to the track of its
# net (through the channel, joining the strip across when both carry the net), or by an m1 strap to
# the facing strip of the next column.
set columns {
    enable   {pfet_01v8 0.84 rail enable_b}   {nfet_01v8 0.42 rail enable_b}
    enable_b {pfet_01v8 0.84 rail early}      {nfet_01v8 0.42 rail early}
    early    {pfet_01v8 0.84 rail late_b}     {nfet_01v8 0.42 rail late_b}
    late_b   {pfet_01v8 0.84 rail late}       {nfet_01v8 0.42 rail late}
    early    {pfet_01v8 0.84 connect_b rail}  {nfet_01v8 0.84 connect_b strap}
    late     {pfet_01v8 0.84 rail connect_b}  {nfet_01v8 0.84 strap rail}
    connect_b {pfet_01v8 0.84 rail connect}   {nfet_01v8 0.42 rail connect}
    sample   {pfet_01v8 0.84 rail sample_b}   {nfet_01v8 0.42 rail sample_b}
    sample_b {pfet_01v8 2.52 rail strap}      {nfet_01v8 0.42 reset rail}
    early    {pfet_01v8 2.52 strap strap}     {nfet_01v8 0.42 reset rail}
    late     {pfet_01v8 2.52 strap reset}     {nfet_01v8 0.42 rail reset}
}

set count [expr {[llength $columns] / 3}]
for {set i 0} {$i < $count} {incr i} {
    lassign [lrange $columns [expr {3 * $i}] [expr {3 * $i + 2}]] gate pfet nfet
    set x [expr {($i - ($count - 1) / 2.0) * $column_pitch}]
    lassign $pfet ptype pw pleft pright
    lassign $nfet ntype nw nleft nright
    place $ptype $pw 0.15 $x 0
    place $ntype $nw 0.15 $x 0

    # gate
    rect metal1 [expr {$x - 0.15}] [expr {-$pad_y}] [expr {$x + 0.15}] $pad_y
    set ty $track($gate)
    rect metal1 [expr {$x - $gate_x}] [expr {$ty - 0.15}] $x [expr {$ty + 0.15}]
    via1 [expr {$x - $gate_x}] $ty
    via2 [expr {$x - $gate_x}] $ty
    on_track $gate [expr {$x - $gate_x}]

    # strips
    lassign [strip_ends $ptype $pw] plow phigh
    lassign [strip_ends $ntype $nw] nlow nhigh
    foreach side {-1 1} p [list $pleft $pright] n [list $nleft $nright] {
        set sx [expr {$x + $side * 0.22}]
        if {$p eq "rail"} {to_rail $sx $ptype $pw}
        if {$n eq "rail"} {to_rail $sx $ntype $nw}
        if {$p eq "strap" && $side == 1} {
            set sy [centre_y $ptype $pw]
            rect metal1 $sx [expr {$sy - 0.15}] [expr {$sx + $column_pitch - 0.44}] [expr {$sy + 0.15}]
        }
        if {$n eq "strap" && $side == 1} {
            set sy [centre_y $ntype $nw]
            rect metal1 $sx [expr {$sy - 0.15}] [expr {$sx + $column_pitch - 0.44}] [expr {$sy + 0.15}]
        }
        if {$p ni {rail strap}} {
            set bottom [expr {$n eq $p ? $nlow : $track($p) - 0.185}]
            strip_line $sx $sx $bottom $phigh
            via2 $sx $track($p)
            on_track $p $sx
        } elseif {$n ni {rail strap}} {
            strip_line $sx $sx $nlow [expr {$track($n) + 0.185}]
            via2 $sx $track($n)
            on_track $n $sx
        }
    }
}

# Pins of the two logic inputs enter from the comparator's edge between columns
set enable_x [expr {(0.5 - ($count - 1) / 2.0) * $column_pitch}]
set sample_x [expr {(6.5 - ($count - 1) / 2.0) * $column_pitch}]
foreach net {enable sample} x [list $enable_x $sample_x] {
    rect metal2 [expr {$x - 0.14}] $bottom_y [expr {$x + 0.14}] $track($net)
    via2 $x $track($net)
    on_track $net $x
    tag $net metal2 $x [expr {$bottom_y + 0.2}]
}

# SWITCHES
# The halves are mirror images about x = 0: top_p and inp on the left, top_n and inn on the right.
# In each transmission gate the inner strips carry the top plate and the outer strips the comparator
# side; the reset device sits outside with vcm on its outer strip.
foreach s {-1 1} top {top_p top_n} in {inp inn} {
    set mirrored [expr {$s < 0}]
    set x [expr {$s * $switch_x}]
    place pfet_01v8_lvt 8 0.35 $x $mirrored
    place nfet_01v8_lvt 4 0.15 $x $mirrored
    lassign [strip_ends pfet_01v8_lvt 8] plow phigh
    lassign [strip_ends nfet_01v8_lvt 4] nlow nhigh

    # top plate up to the array's edge, comparator side down to its bus
    strip_line [expr {$x - $s * 0.22}] [expr {$x - $s * 0.32}] $nlow $top_y
    tag $top metal2 [expr {$x - $s * 0.27}] [expr {$top_y - 0.2}]
    strip_line [expr {$x + $s * 0.22}] [expr {$x + $s * 0.32}] $in_y $phigh
    via2 [expr {$x + $s * 0.27}] $in_y

    # gates
    gate_to_track $x $pad_y $track(connect_b) [expr {$s * 0.8}]
    on_track connect_b [expr {$x + $s * 0.8}]
    gate_to_track $x [expr {-$pad_y}] $track(connect) [expr {$s * 0.8}]
    on_track connect [expr {$x + $s * 0.8}]

    # reset to vcm
    set r [expr {$s * $reset_x}]
    place nfet_01v8_lvt 1 0.15 $r $mirrored
    lassign [strip_ends nfet_01v8_lvt 1] rlow rhigh
    strip_line [expr {$r - $s * 0.22}] [expr {$r - $s * 0.22}] $in_y $rhigh
    via2 [expr {$r - $s * 0.22}] $in_y
    strip_line [expr {$r + $s * 0.22}] [expr {$r + $s * 0.22}] $vcm_y $rhigh
    via2 [expr {$r + $s * 0.22}] $vcm_y
    gate_to_track $r [expr {-$pad_y}] $track(reset) [expr {$s * 0.7}]
    on_track reset [expr {$r + $s * 0.7}]

    set ends [lsort -real [list [expr {$r - $s * 0.22}] [expr {$x + $s * 0.27}]]]
    rect metal3 [expr {[lindex $ends 0] - 0.25}] [expr {$in_y - 0.25}] [expr {[lindex $ends 1] + 0.25}] [expr {$in_y + 0.25}]
    tag $in metal3 [expr {([lindex $ends 0] + [lindex $ends 1]) / 2.0}] $in_y
}

# SHIELDS
# Magic couples lines up to 8 um apart, and the two outer logic columns differ, so a vss line in m1 and
# m2 stands between the logic and each switch column. The m1 part stops short of the vdd rail.
foreach s {-1 1} {
    set x [expr {$s * $shield_x}]
    rect metal2 [expr {$x - 0.15}] $bottom_y [expr {$x + 0.15}] $top_y
    rect metal1 [expr {$x - 0.15}] $vss_y [expr {$x + 0.15}] [expr {$vdd_y - 0.55}]
    for {set y [expr {$vss_y + 1.0}]} {$y < $vdd_y - 0.8} {set y [expr {$y + 2.0}]} {
        via1 $x $y
    }
    via1 $x $vss_y
}

# TRACKS
# One m3 line a net segment, from its first via to its last
foreach net [array names reach] {
    set xs [lsort -real $reach($net)]
    set y $track($net)
    rect metal3 [expr {[lindex $xs 0] - 0.165}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.165}] [expr {$y + 0.15}]
}
foreach net {connect connect_b reset} {
    tag $net metal3 [expr {$column_pitch / 2.0}] $track($net)
}

# SUPPLIES
# One nwell over every pfet, so that the rings of neighbouring columns need no well spacing
set well_x [expr {$switch_x + 1.155}]
rect nwell [expr {-$well_x}] [expr {$channel - 0.18}] $well_x [expr {$vdd_y + 0.18}]
set rail_x [expr {$reset_x + 1.0}]
rect metal1 [expr {-$rail_x}] [expr {$vdd_y - 0.25}] $rail_x [expr {$vdd_y + 0.25}]
rect metal1 [expr {-$rail_x}] [expr {$vss_y - 0.25}] $rail_x [expr {$vss_y + 0.25}]
rect metal3 [expr {-$reset_x - 0.5}] [expr {$vcm_y - 0.2}] [expr {$reset_x + 0.5}] [expr {$vcm_y + 0.2}]
tag vdd metal1 0 $vdd_y
tag vss metal1 0 $vss_y
tag vcm metal3 0 $vcm_y

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/comparator_input.gds
quit -noprompt
