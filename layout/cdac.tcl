# GEOMETRY, UM
# The generator's 2 x 2 um unit has its bottom plate (m3) 3.86 x 2.4 um about the cell origin, capm
# off centre towards one side and a via3 pad to the bottom plate on the other. Unrelated m3 must stay
# 1.34 um from capm (capm.11), which sets the 1.2 um gap between facing top sides.
set half_w 1.93
set pad_gap 0.4
set top_gap 1.2
set row_pitch 3.6
set track_pitch 0.44
set columns 32
set rows 32

set pair_pitch [expr {4 * $half_w + $pad_gap + $top_gap}]

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc tag {text layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $text c $layer
}

# Odd columns have capm on the left and the pad on the right; even columns are mirrored. Top sides
# face top sides within the pairs 2p, 2p + 1, and the outer columns turn their pads to the dummies, so
# every unit sees a unit's bottom plate across its top side.
proc column_x {c} {
    global half_w top_gap pair_pitch
    set pair [expr {int(floor($c / 2.0))}]
    return [expr {$pair * $pair_pitch + ($c % 2) * (2 * $half_w + $top_gap)}]
}

proc mirrored {c} {
    return [expr {$c % 2 == 0}]
}

proc row_y {r} {
    global row_pitch
    return [expr {$r * $row_pitch}]
}

proc gap_y {g} {
    global row_pitch
    return [expr {($g + 0.5) * $row_pitch}]
}

# Rows 4k and 4k + 3 are top_p's, rows 4k + 1 and 4k + 2 top_n's. A strip runs between the two rows
# of a side, and none between rows of different sides.
proc side_of_row {r} {
    return [expr {$r % 4 == 0 || $r % 4 == 3 ? "p" : "n"}]
}

proc strip_of_gap {g} {
    return [expr {$g % 4 == 3 ? "p" : ($g % 4 == 1 ? "n" : "")}]
}

# PLACEMENT PLAN
# Every position (r, c) and its point image (31 - r, 31 - c) hold the same bit and side, so each bit's
# centroid is the array's centre. Column pairs 2p, 2p + 1 at the same distance from the centre carry one
# bit, interleaved; the centre four columns hold bit 5 and the small bits, smallest nearest the centre.
# The two centre rows are top_p's, so bpd sits at the centre and bnd diagonally one row lower; the lone
# units of each side (dither and bit 0) share the centre as their joint centroid.
array set net {}
set pair_bit {1 8 2 7 3 8 4 6 5 8 6 7 7 8}
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set side [side_of_row $r]
        set ring [expr {int(abs(int($c / 2) - 7.5) - 0.5)}]
        if {$ring > 0} {
            set net($r,$c) b$side[dict get $pair_bit $ring]
        }
    }
}

set net(15,15) bpd
set net(16,16) bp0
set net(14,16) bnd
set net(17,15) bn0

set centre {}
for {set r 0} {$r < $rows} {incr r} {
    for {set c 14} {$c < 18} {incr c} {
        if {[info exists net($r,$c)]} continue
        set distance [expr {($r - 15.5) ** 2 + ($c - 15.5) ** 2}]
        lappend centre [list $distance $r $c]
    }
}
set queue(p) {1 2 2 3 3 3 3 4 4 4 4 4 4 4 4 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5}
set queue(n) $queue(p)
foreach entry [lsort -real -index 0 [lsort -integer -index 1 $centre]] {
    lassign $entry distance r c
    if {[info exists net($r,$c)]} continue
    set side [side_of_row $r]
    set queue($side) [lassign $queue($side) bit]
    set net($r,$c) b$side$bit
    set net([expr {$rows - 1 - $r}],[expr {$columns - 1 - $c}]) b$side$bit
}

# TRUNK TRACKS
# The columns 2t - 1 and 2t, whose pads face, share 18 m1 tracks under their bottom plates; the
# outer columns have 9 each. A group's nets take tracks in order, the first half under its left column.
proc group_of {c} {
    return [expr {($c + 1) / 2}]
}

for {set t 0} {$t <= $columns / 2} {incr t} {
    set members {}
    foreach c [list [expr {2 * $t - 1}] [expr {2 * $t}]] {
        if {$c >= 0 && $c < $columns} {lappend members $c}
    }
    set nets {}
    for {set r 0} {$r < $rows} {incr r} {
        foreach c $members {
            if {[lsearch $nets $net($r,$c)] < 0} {lappend nets $net($r,$c)}
        }
    }
    set nets [lsort $nets]
    set count [llength $nets]
    set left [expr {[llength $members] == 1 ? $count : ($count + 1) / 2}]
    for {set i 0} {$i < $count} {incr i} {
        if {$i < $left} {
            set c [lindex $members 0]
            set k [expr {$i - ($left - 1) / 2.0}]
        } else {
            set c [lindex $members 1]
            set k [expr {$i - $left - ($count - $left - 1) / 2.0}]
        }
        set track($t,[lindex $nets $i]) [expr {[column_x $c] + round($k) * $track_pitch}]
    }
}

# UNIT CELL
drc off
load cdac
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_seed w 2 l 2
set unit [lindex [cellname list children cdac] 0]
select cell unit_seed
delete
select clear

proc place_unit {r c} {
    global unit
    set x [column_x $c]
    set y [row_y $r]
    if {[mirrored $c]} {
        getcell $unit h child 0 0 parent [um $x] [um $y]
    } else {
        getcell $unit child 0 0 parent [um $x] [um $y]
    }
}

# Bottom-plate via2 and its m2 tap, kept 0.1 um clear of capm; mirrored units tap below the row
# centre so that the two taps of a pad-facing pair never meet.
proc tap_point {r c} {
    set x [column_x $c]
    set y [row_y $r]
    if {[mirrored $c]} {
        return [list [expr {$x - 0.75}] [expr {$y - 0.45}]]
    }
    return [list [expr {$x + 0.75}] [expr {$y + 0.45}]]
}

# REAL UNITS
set highest [dict create]
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        place_unit $r $c
        set x [column_x $c]
        set y [row_y $r]
        set name $net($r,$c)
        set side [string index $name 1]

        # top plate stub to the strip of its side
        set up [expr {[strip_of_gap $r] eq $side}]
        set stub [expr {[mirrored $c] ? $x + 0.53 : $x - 0.93}]
        if {$up} {
            rect metal4 $stub [expr {$y + 0.7}] [expr {$stub + 0.4}] [expr {[gap_y $r] + 0.2}]
        } else {
            rect metal4 $stub [expr {[gap_y [expr {$r - 1}]] - 0.2}] [expr {$stub + 0.4}] [expr {$y - 0.7}]
        }

        # bottom plate down to its trunk
        lassign [tap_point $r $c] tx ty
        set p [group_of $c]
        set trunk $track($p,$name)
        square m3contact $tx $ty 0.28
        rect metal2 [expr {min($tx, $trunk) - 0.25}] [expr {$ty - 0.15}] [expr {max($tx, $trunk) + 0.25}] [expr {$ty + 0.15}]
        square m2contact $trunk $ty 0.26
        set key $p,$name
        if {![dict exists $highest $key] || [dict get $highest $key] < $ty} {
            dict set highest $key $ty
        }
    }
}

# DUMMY RING
# Both plates of a dummy go to vss through its via3 pad and a short m2 drop to the nearest shield.
for {set r -1} {$r <= $rows} {incr r} {
    for {set c -1} {$c <= $columns} {incr c} {
        if {$r >= 0 && $r < $rows && $c >= 0 && $c < $columns} continue
        place_unit $r $c
        set x [column_x $c]
        set y [row_y $r]
        if {[mirrored $c]} {
            rect metal4 [expr {$x - 1.6}] [expr {$y - 0.2}] [expr {$x + 0.5}] [expr {$y + 0.2}]
        } else {
            rect metal4 [expr {$x - 0.5}] [expr {$y - 0.2}] [expr {$x + 1.6}] [expr {$y + 0.2}]
        }
        lassign [tap_point $r $c] tx ty
        square m3contact $tx $ty 0.28
        if {[mirrored $c]} {
            rect metal2 [expr {$tx - 0.15}] [expr {$y - 1.5}] [expr {$tx + 0.15}] [expr {$ty + 0.25}]
        } else {
            rect metal2 [expr {$tx - 0.15}] [expr {$ty - 0.25}] [expr {$tx + 0.15}] [expr {$y + 1.5}]
        }
    }
}

# EXTENT
set left_edge [expr {[column_x -1] - $half_w}]
set right_edge [expr {[column_x $columns] + $half_w}]
set bottom_shield [expr {[gap_y -2] - 0.6}]
set top_shield [expr {[gap_y $rows] + 0.6}]

# TOP PLATES
# An m4 strip between the two rows of each side, top_p strips joined on the left and top_n strips on
# the right, as two interleaved combs. A top plate thus lies next to bottom plates of its own side only.
# Between rows of different sides an m4 line at vss, tied to the left dummy's top plate, keeps the
# top_p and top_n units apart.
for {set g -1} {$g < $rows} {incr g} {
    set y [gap_y $g]
    if {[strip_of_gap $g] eq ""} {
        set x [column_x -1]
        rect metal4 [expr {$left_edge - 0.3}] [expr {$y - 0.2}] [expr {$right_edge + 0.3}] [expr {$y + 0.2}]
        rect metal4 [expr {$x - 0.93}] [expr {[row_y $g] + 0.7}] [expr {$x - 0.53}] [expr {$y + 0.2}]
        continue
    }
    if {[strip_of_gap $g] eq "p"} {
        rect metal4 [expr {$left_edge - 1.9}] [expr {$y - 0.2}] [expr {$right_edge + 0.3}] [expr {$y + 0.2}]
    } else {
        rect metal4 [expr {$left_edge - 0.3}] [expr {$y - 0.2}] [expr {$right_edge + 1.9}] [expr {$y + 0.2}]
    }
}
rect metal4 [expr {$left_edge - 1.9}] [expr {[gap_y -1] - 0.2}] [expr {$left_edge - 0.9}] [expr {[gap_y [expr {$rows - 1}]] + 0.2}]
rect metal4 [expr {$right_edge + 0.9}] [expr {[gap_y 1] - 0.2}] [expr {$right_edge + 1.9}] [expr {[gap_y [expr {$rows - 3}]] + 0.2}]
tag top_p metal4 [expr {$left_edge - 1.4}] [gap_y -1]
tag top_n metal4 [expr {$right_edge + 1.4}] [gap_y 1]

# SHIELDS
# An m2 sheet at vss under every strip keeps it off the m1 trunks; under the units the bottom plates
# themselves shield. Gaps with a vss line get m2 only under the dummy columns, for the dummies' drops,
# because a full sheet there would only load the bottom plates.
for {set g -2} {$g <= $rows} {incr g} {
    set y [gap_y $g]
    if {$g < 0 || $g >= $rows - 1 || [strip_of_gap $g] ne ""} {
        rect metal2 [expr {$left_edge - 1.9}] [expr {$y - 0.4}] [expr {$right_edge + 1.9}] [expr {$y + 0.4}]
    } else {
        rect metal2 [expr {$left_edge - 1.9}] [expr {$y - 0.4}] [expr {[column_x 0] - $half_w - 0.3}] [expr {$y + 0.4}]
        rect metal2 [expr {[column_x [expr {$columns - 1}]] + $half_w + 0.3}] [expr {$y - 0.4}] [expr {$right_edge + 1.9}] [expr {$y + 0.4}]
    }
}
rect metal2 [expr {$left_edge - 1.9}] $bottom_shield [expr {$left_edge - 0.9}] $top_shield
rect metal2 [expr {$right_edge + 0.9}] $bottom_shield [expr {$right_edge + 1.9}] $top_shield
tag vss metal2 [expr {$left_edge - 1.4}] [gap_y 0]

# SUBSTRATE TAP
set sx [expr {$left_edge - 1.4}]
set sy [expr {$bottom_shield - 0.8}]
square psd $sx $sy 0.6
square psc $sx $sy 0.17
square li $sx $sy 0.6
rect li $sx [expr {$sy - 0.3}] [expr {$sx + 1.2}] [expr {$sy + 0.3}]
square mcon [expr {$sx + 0.9}] $sy 0.17
square metal1 [expr {$sx + 0.9}] $sy 0.5
square m2contact [expr {$sx + 0.9}] $sy 0.26
rect metal2 [expr {$sx - 0.5}] [expr {$sy - 0.3}] [expr {$sx + 1.2}] $bottom_shield

# BOTTOM-PLATE TRUNKS AND BUSES
# Trunks leave the array downwards, away from the top-plate combs, to one m2 bus a net.
set order {bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd}
set bus_top [expr {$bottom_shield - 1.8}]
for {set i 0} {$i < [llength $order]} {incr i} {
    set name [lindex $order $i]
    set by [expr {$bus_top - $i * 0.7}]
    set xs {}
    dict for {key top} $highest {
        lassign [split $key ,] p trunk_net
        if {$trunk_net ne $name} continue
        set x $track($p,$name)
        lappend xs $x
        rect metal1 [expr {$x - 0.13}] [expr {$by - 0.25}] [expr {$x + 0.13}] [expr {$top + 0.25}]
        square m2contact $x $by 0.26
    }
    set xs [lsort -real $xs]
    rect metal2 [expr {$left_edge - 1.9}] [expr {$by - 0.15}] [expr {[lindex $xs end] + 0.25}] [expr {$by + 0.15}]
    tag $name metal2 [expr {$left_edge - 1.4}] $by
}

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/cdac.gds
quit -noprompt
