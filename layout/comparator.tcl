# The latch input pair is drawn by its own script, without its labels here, because the flattened
# comparator would otherwise carry two names on each of its nets.
set building_comparator 1
source layout/comparator_latch_input.tcl

load comparator
select top cell
edit

set mirror_map {
    inp inn inn inp pre_p pre_n pre_n pre_p drain_p drain_n drain_n drain_p
    set_b reset_b reset_b set_b set reset reset set out_b out out out_b
    mid_out_b mid_out mid_out mid_out_b a1 b1 b1 a1 a2 b2 b2 a2 a3 b3 b3 a3
}

proc next_channel {name top tracks} {
    global margin pitch
    return [channel $name [expr {$top + $pitch}] $tracks]
}

# MIRROR ROW
# Tail units T and reference units R of 4 um each, interdigitated as D T R T | T R T D
channel row0_sd [expr {-$margin - 2 * $pitch}] {vss tail bias}
set y0 0
set top [channel row0_gate [expr {$y0 + 5.26 + $margin}] {bias vss}]
set below row0_sd
set above row0_gate
pair mirror_tail_inner nfet_01v8 4 1 [slot 0 2.43] $y0 vss bias tail
pair mirror_reference nfet_01v8 4 1 [slot 1 2.43] $y0 vss bias bias
pair mirror_tail_outer nfet_01v8 4 1 [slot 2 2.43] $y0 vss bias tail
pair mirror_dummy nfet_01v8 4 1 [slot 3 2.43] $y0 vss vss vss

# RESISTORS
# Ten 25 um load segments in one guard ring, D A B A B | A B A B D, where A is xrlp and B xrln; the
# halves are mirror images. The bias string is four 27 um bars beside them. The loads sit under the
# quad and turn their outputs up to it, which keeps pre_p and pre_n short.
set top [next_channel row3_sd $top {vss}]
set y3 [expr {$top + $margin}]
set load_x -6.175
set reference_x -11.145
box values [um $load_x] [um $y3] [um $load_x] [um $y3]
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 loads l 25 nx 10
box values [um $reference_x] [um $y3] [um $reference_x] [um $y3]
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 reference l 27 nx 4
set load_top [expr {$y3 + 30.29}]
set reference_top [expr {$y3 + 32.29}]

proc load_bar {i} {
    global load_x
    return [expr {$load_x + 0.91 + 1.17 * $i}]
}
proc reference_bar {i} {
    global reference_x
    return [expr {$reference_x + 0.74 + 0.83 * $i}]
}

# Head tracks run over the bars' contact heads, 2.1 um tall
channel load_bottom [expr {$y3 + 0.85}] {vdd a1|b1 b3|a3}
channel load_top [expr {$load_top - 2.35}] {vdd a2 b2}

proc head {chan net x} {
    global track_y
    via1 $x $track_y($chan,$net)
    reach $chan $net $x
}

# A: vdd, bar 1, bottom to bar 3, top to bar 5, bottom to bar 7, pre_p; B is its mirror image
foreach {chan net bar} {load_top vdd 1 load_bottom a1 1 load_bottom a1 3 load_top a2 3
    load_top a2 5 load_bottom a3 5 load_bottom a3 7} {
    head $chan $net [load_bar $bar]
    head $chan [mirrored $net] [expr {-[load_bar $bar]}]
}
foreach chan {load_bottom load_top} {
    head $chan vdd [load_bar 0]
    head $chan vdd [load_bar 9]
}

# The outputs leave the tops of bars 2 and 7 on the pre_n and pre_p trunks
proc stack {x y1 y2} {
    via1 $x $y1
    rect metal2 [expr {$x - 0.16}] [expr {$y1 - 0.16}] [expr {$x + 0.16}] [expr {$y2 + 0.2}]
    via2 $x $y2
}
stack [load_bar 2] [expr {$load_top - 1.85}] [expr {$load_top - 0.85}]
stack [load_bar 7] [expr {$load_top - 1.85}] [expr {$load_top - 0.85}]

# Bias string: vdd, bar 0, top to bar 1, bottom to bar 2, top to bar 3, bias, all ends at the bottom
proc bridge {x1 x2 y} {
    rect metal1 [expr {$x1 - 0.125}] [expr {$y - 0.15}] [expr {$x2 + 0.125}] [expr {$y + 0.15}]
}
bridge [reference_bar 0] [reference_bar 1] [expr {$reference_top - 1.6}]
bridge [reference_bar 1] [reference_bar 2] [expr {$y3 + 2.3}]
bridge [reference_bar 2] [reference_bar 3] [expr {$reference_top - 1.6}]
head load_bottom vdd [reference_bar 0]
stack [reference_bar 3] [expr {$y3 + 1.35}] [expr {$y3 + 2.35}]

# guard rings to vss
foreach x [list $load_x [expr {-$load_x}] $reference_x] {
    set ty $track_y(row3_sd,vss)
    rect li [expr {$x - 0.15}] [expr {$y3 - 0.15}] [expr {$x + 0.15}] [expr {$y3 + 0.45}]
    square mcon $x [expr {$y3 + 0.3}] 0.17
    rect metal1 [expr {$x - 0.115}] [expr {$ty - 0.13}] [expr {$x + 0.115}] [expr {$y3 + 0.45}]
    via1 $x $ty
    reach row3_sd vss $x
}

# INPUT QUAD
# Each input device is two units of 4 um in a cross-coupled quad, A B over B A, with a dummy at
# every row end. A is xmp (inp, drain pre_n), B is xmn (inn, drain pre_p).
set top [next_channel row1_sd [expr {$reference_top + $margin - $pitch}] {pre_p tail pre_n vss}]
set y1 [expr {$top + $margin}]
set top [channel row1_gate [expr {$y1 + 5.26 + $margin}] {inp inn vss}]
set below row1_sd
set above row1_gate
pair quad_lower nfet_01v8_lvt 4 0.5 [slot 0 1.93] $y1 pre_n inp tail
pair quad_lower_dummy nfet_01v8_lvt 4 0.5 [slot 1 1.93] $y1 vss vss vss

set top [next_channel row2_sd $top {pre_p tail pre_n vss}]
set y2 [expr {$top + $margin}]
set top [channel row2_gate [expr {$y2 + 5.26 + $margin}] {inp inn vss}]
set below row2_sd
set above row2_gate
pair quad_upper nfet_01v8_lvt 4 0.5 [slot 0 1.93] $y2 pre_p inn tail
pair quad_upper_dummy nfet_01v8_lvt 4 0.5 [slot 1 1.93] $y2 vss vss vss

# LATCH INPUT PAIR
# Its tracks continue in the comparator's channels at the same heights.
set y5 [expr {$top + $pitch - $latch_sd_base}]
getcell comparator_latch_input child 0 0 parent 0um [um $y5]
channel row5_sd [expr {$y5 + $latch_sd_base}] {drain_p|drain_n tail_latch vss}
set top [channel row5_gate [expr {$y5 + $latch_gate_base}] {pre_p clk_cmp pre_n}]
foreach {key chan net} {latch_sd,drainp row5_sd drain_p latch_sd,drainn row5_sd drain_n
    latch_sd,vss row5_sd vss latch_gate,clk row5_gate clk_cmp latch_gate,gatep row5_gate pre_p
    latch_gate,gaten row5_gate pre_n} {
    foreach x $latch_points($key) {reach $chan $net $x}
}

# REGENERATION AND HOLD, NFETS
# One empty track below this row keeps its vss track away from pre_n, the top track of the latch
# input's gates, so that both outputs carry the same load.
set top [next_channel row6_sd [expr {$top + $pitch}] {vss set_b|reset_b drain_p|drain_n set|reset out_b|out}]
set y6 [expr {$top + $margin}]
set top [channel row6_gate [expr {$y6 + 1.76 + $margin}] {shield out_b set_b set|reset reset_b out}]
set below row6_sd
set above row6_gate
pair regen_n nfet_01v8 0.5 0.15 [slot 0 1.58] $y6 set_b reset_b drain_p
pair buffer_n nfet_01v8 0.42 0.15 [slot 1 1.58] $y6 vss set_b set
pair hold_n1 nfet_01v8 0.42 0.15 [slot 2 1.58] $y6 out_b set vss
pair hold_n2 nfet_01v8 0.42 0.15 [slot 3 1.58] $y6 vss out out_b

# REGENERATION AND HOLD, PFETS
set top [next_channel row7_sd $top {vdd drain_p|drain_n set_b|reset_b set|reset mid_out_b|mid_out out_b|out}]
set y7 [expr {$top + $margin}]
channel row7_gate [expr {$y7 + 2.31 + $margin}] {shield out_b set_b set|reset reset_b out vdd clk_cmp}
set below row7_sd
set above row7_gate
pair reset_drain pfet_01v8 0.5 0.15 [slot 0 1.58] $y7 vdd clk_cmp drain_p
pair reset_set pfet_01v8 0.5 0.15 [slot 1 1.58] $y7 vdd clk_cmp set_b
pair regen_p pfet_01v8 1 0.15 [slot 2 1.58] $y7 set_b reset_b vdd
pair buffer_p pfet_01v8 0.84 0.15 [slot 3 1.58] $y7 vdd set_b set
pair hold_p1 pfet_01v8 0.84 0.15 [slot 4 1.58] $y7 vdd set mid_out_b
pair hold_p2 pfet_01v8 0.84 0.15 [slot 5 1.58] $y7 out_b out mid_out_b
set well_x [expr {[slot 6 1.58] - 0.6 + 0.5}]
rect nwell -$well_x [expr {$y7 - 0.5}] $well_x [expr {$y7 + 2.31 + 0.5}]

# TRUNKS
foreach side {-1 1} {
    trunk vss [expr {$side * 13.0}] row0_sd row0_gate row1_sd row1_gate row2_sd row2_gate row3_sd row5_sd row6_sd
    trunk vdd [expr {$side * 14.0}] load_bottom load_top row7_sd row7_gate
    trunk tail [expr {$side * 1.6}] row0_sd row1_sd row2_sd
    trunk shield [expr {$side * 14.0}] row6_gate row7_gate
}
trunk bias [reference_bar 3] row0_sd row0_gate
rect metal3 [expr {[reference_bar 3] - 0.2}] $track_y(row0_gate,bias) [expr {[reference_bar 3] + 0.2}] [expr {$y3 + 2.55}]
foreach {net x} {pre_p 2.925 pre_n -2.925} {
    trunk $net $x row1_sd row2_sd row5_gate
    rect metal3 [expr {$x - 0.2}] [expr {$load_top - 1.05}] [expr {$x + 0.2}] $track_y(row1_sd,$net)
}
trunk inp 4.0 row1_gate row2_gate
trunk inn -4.0 row1_gate row2_gate
trunk clk_cmp 0 row5_gate row7_gate
foreach {net x} {drain_p -1.7 set_b -3.8 set -4.6 out_b -6.2} {
    set right [mirrored $net]
    if {$net eq "drain_p"} {
        trunk $net $x row5_sd row6_sd row7_sd
        trunk $right [expr {-$x}] row5_sd row6_sd row7_sd
    } else {
        trunk $net $x row6_sd row6_gate row7_sd row7_gate
        trunk $right [expr {-$x}] row6_sd row6_gate row7_sd row7_gate
    }
}

# LABELS
foreach {chan net} {row1_gate inp row1_gate inn row7_gate clk_cmp row6_sd out row0_sd vss row7_sd vdd
    row5_gate pre_p row5_gate pre_n row6_sd drain_p row6_sd drain_n row6_sd set_b row6_sd reset_b} {
    tag_track $chan $net $net
}
draw_tracks

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/comparator.gds
quit -noprompt
