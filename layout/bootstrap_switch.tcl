# GEOMETRY, UM
# Devices are placed by the centre of their diffusion. The generator centres a device's bounding box,
# so a device drawn without its top (or bottom) gate contact moves by the shift below, and its guard
# ring loses twice that on the side without the contact.
set row_low 4.0
set row_high 12.0
set width 27.1
set ring_width 0.41
set cap_x 13.75
set cap_y 30.2

# Strip pitch, gate contact and guard ring offsets of the generator's cells, read from its output
array set pitch {nfet 0.48 pfet 0.48 nfet_hv 0.79 pfet_hv 0.79}
array set single {nfet 0.22 pfet 0.22 nfet_hv 0.395 pfet_hv 0.395}
array set pad_gap {nfet 0.275 pfet 0.32 nfet_hv 0.275 pfet_hv 0.32}
array set shift {nfet 0.155 pfet 0.18 nfet_hv 0.155 pfet_hv 0.18}
array set ring_side {nfet 0.655 pfet 0.655 nfet_hv 0.815 pfet_hv 0.815}
array set ring_end {nfet 0.87 pfet 0.915 nfet_hv 1.11 pfet_hv 1.155}
array set ring_core {nfet 0.085 pfet 0.085 nfet_hv 0.145 pfet_hv 0.145}
array set generator {
    nfet sky130_fd_pr__nfet_01v8
    pfet sky130_fd_pr__pfet_01v8
    nfet_hv sky130_fd_pr__nfet_g5v0d10v5
    pfet_hv sky130_fd_pr__pfet_g5v0d10v5
}

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Horizontal and vertical wires of a given width about their centre line
proc hwire {layer y x1 x2 {size 0.23}} {
    set h [expr {$size / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {size 0.23}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc mcon {x y} {
    square mcon $x $y 0.17
    square metal1 $x $y 0.3
}

proc via1 {x y} {
    square via1 $x $y 0.26
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
}

proc via2 {x y} {
    square via2 $x $y 0.28
    square metal2 $x $y 0.37
    square metal3 $x $y 0.37
}

proc via3 {x y} {
    square via3 $x $y 0.32
    square metal3 $x $y 0.4
    square metal4 $x $y 0.4
}

proc tag {text layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $text c $layer
}

# The generator puts a new cell's corner at the box, so each cell is moved to centre it on its place
proc centre {name x y} {
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 400.0}]
    set dy [expr {$y - ($y1 + $y2) / 400.0}]
    move [expr {$dx < 0 ? "w" : "e"}] [um [expr {abs($dx)}]]
    move [expr {$dy < 0 ? "s" : "n"}] [um [expr {abs($dy)}]]
    select clear
}

# DEVICES
# place records, for each device, its strip x positions, the y of its diffusion centre, the y of its
# gate contacts and the centre lines of its guard ring.
proc place {name kind x y w l nf {contacts both}} {
    global pitch single pad_gap shift ring_side ring_end ring_core generator dev
    set params [list w $w l $l nf $nf]
    set offset 0
    set trim_top 0
    set trim_bottom 0
    if {$contacts eq "top"} {
        lappend params botc 0
        set offset [expr {-$shift($kind)}]
        set trim_bottom [expr {2 * $shift($kind)}]
    } elseif {$contacts eq "bottom"} {
        lappend params topc 0
        set offset $shift($kind)
        set trim_top [expr {2 * $shift($kind)}]
    }
    box position 0 0
    magic::gencell sky130::$generator($kind) $name {*}$params
    centre $name $x [expr {$y - $offset}]

    set strips {}
    if {$nf == 1} {
        set strips [list [expr {$x - $single($kind)}] [expr {$x + $single($kind)}]]
    } else {
        for {set k 0} {$k <= $nf} {incr k} {
            lappend strips [expr {$x + ($k - $nf / 2.0) * $pitch($kind)}]
        }
    }
    set half [expr {$w / 2.0}]
    set outer_x [expr {[lindex $strips end] - $x + $ring_side($kind)}]
    set dev($name,strips) $strips
    set dev($name,w) $w
    set dev($name,y) $y
    set dev($name,top) [expr {$y + $half + $pad_gap($kind)}]
    set dev($name,bottom) [expr {$y - $half - $pad_gap($kind)}]
    set dev($name,left) [expr {$x - $outer_x + $ring_core($kind)}]
    set dev($name,right) [expr {$x + $outer_x - $ring_core($kind)}]
    set dev($name,ring_top) [expr {$y + $half + $ring_end($kind) - $trim_top - $ring_core($kind)}]
    set dev($name,ring_bottom) [expr {$y - $half - $ring_end($kind) + $trim_bottom + $ring_core($kind)}]
}

proc strip {name k} {
    global dev
    return [lindex $dev($name,strips) $k]
}

drc off
load bootstrap_switch
select top cell
edit

# Lower row: control inverter, precharge, bottom-plate pull-down, input device and main switch
place Minvp pfet 2.0 $row_low 4 0.15 1 top
place Minvn nfet 4.36 $row_low 0.5 0.15 1 top
place Mchg pfet 6.5 4.955 2 0.15 1 top
place Mbot nfet 8.8 $row_low 2 0.15 1 top
place Min nfet 11.1 $row_low 4 0.15 1 top
place Ms nfet 14.14 $row_low 4 0.15 4

# Upper row: pgate pull-down, top-plate devices, gate discharge
place Mpdn nfet 1.6 $row_high 1 0.15 1 bottom
place Mpcas nfet_hv 4.195 $row_high 1 0.5 1 bottom
place Mpup pfet_hv 7.43 $row_high 1 0.5 1 bottom
place Mtop pfet_hv 10.51 $row_high 4 0.5 1 top
place Mgcas nfet_hv 14.14 $row_high 4 0.5 2 top
place Mgoff nfet 17.39 $row_high 4 0.15 2

box position 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 Cb w 24 l 24
centre Cb $cap_x $cap_y
set plate_bottom [expr {$cap_y - 12.2}]
set top_plate_bottom [expr {$cap_y - 11.805}]
set height [expr {$cap_y + 12.2 + 0.5 + $ring_width}]

# GATE
# The gate runs on m1 only, as a bar over the top contacts of the lower row that closes round the main
# switch on its vin side, with straight drops from the drains of Mtop and Mgcas.
set gate_y $dev(Ms,top)
set ms_left [expr {[strip Ms 0] - 0.51}]
hwire metal1 $gate_y [expr {6.5 - 0.145}] [expr {[strip Ms 4] - 0.095}]
hwire metal1 $dev(Ms,bottom) $ms_left [expr {14.38 + 0.145}]
vwire metal1 $ms_left $dev(Ms,bottom) $gate_y
set drop [strip Mtop 0]
vwire metal1 $drop [expr {$gate_y - 0.115}] $row_high
vwire metal1 [strip Mgcas 1] [expr {$gate_y - 0.115}] $row_high
hwire metal1 $dev(Mpup,bottom) [expr {7.43 - 0.23}] [expr {$drop + 0.115}]
tag gate metal1 12.0 $gate_y

# VIN
set vin_y 2.6
hwire metal2 $vin_y 0 [expr {[strip Ms 4] + 0.16}] 0.4
foreach x [list [strip Min 1] [strip Ms 0] [strip Ms 2] [strip Ms 4]] {
    via1 $x $vin_y
}
tag vin metal2 0.2 $vin_y

# VOUT
# The sampled side leaves on the opposite edge, away from the gate bar
set vout_y 5.4
hwire metal2 $vout_y [expr {[strip Ms 1] - 0.16}] $width 0.4
foreach x [list [strip Ms 1] [strip Ms 3]] {
    via1 $x $vout_y
}
tag vout metal2 [expr {$width - 0.2}] $vout_y

# BOTTOM PLATE
set bottom_y 4.6
set bottom_x 9.5
via1 [strip Mbot 1] $bottom_y
via1 [strip Min 0] $bottom_y
hwire metal2 $bottom_y [strip Mbot 1] [strip Min 0] 0.37
via2 $bottom_x $bottom_y
vwire metal3 $bottom_x $bottom_y [expr {$plate_bottom + 0.3}] 0.4

# TOP PLATE
set top_x [strip Mchg 1]
set top_y 4.5
set top_bus 16.0
hwire metal1 $top_y $top_x $dev(Mchg,right)
mcon $dev(Mchg,right) $top_y
via1 $top_x $top_y
via2 $top_x $top_y
vwire metal3 $top_x $top_y 16.75 0.4
via2 $top_x $top_bus
via3 $top_x 16.5
vwire metal4 $top_x 16.5 [expr {$top_plate_bottom + 0.3}] 0.4
foreach name {Mpup Mtop} {
    set x [strip $name 1]
    via1 $x [expr {$name eq "Mtop" ? 13.7 : 12.3}]
    mcon $x $dev($name,ring_top)
    via1 $x $dev($name,ring_top)
    vwire metal2 $x [expr {$name eq "Mtop" ? 13.7 : 12.3}] $top_bus 0.26
}
hwire metal2 $top_bus [expr {$top_x - 0.185}] [expr {[strip Mtop 1] + 0.13}] 0.3

# PGATE AND PMID
hwire metal1 $row_high [strip Mpdn 1] [strip Mpcas 0]
hwire metal1 $row_high [strip Mpcas 1] [strip Mpup 0]
set pgate_x [strip Mpup 0]
vwire metal1 $pgate_x $row_high [expr {$dev(Mtop,top) + 0.115}]
hwire metal1 $dev(Mtop,top) [expr {$pgate_x - 0.115}] 10.74

# GATE DISCHARGE PATH
# gdis takes the lower half of the strips and the sources of Mgoff the upper half
set gdis_y [expr {$row_high - $dev(Mgoff,w) / 4.0}]
set goff_source_y [expr {$row_high + $dev(Mgoff,w) / 4.0}]
foreach x [list [strip Mgcas 0] [strip Mgcas 2] [strip Mgoff 1]] {
    via1 $x $gdis_y
}
hwire metal2 $gdis_y [expr {[strip Mgcas 0] - 0.16}] [expr {[strip Mgoff 1] + 0.16}] 0.3

# VDD
set vdd_y 7.4
hwire metal2 $vdd_y 0 16.25 0.3
foreach x [list [strip Minvp 0] [strip Mchg 0]] {
    via1 $x 5.7
    vwire metal2 $x 5.7 $vdd_y 0.26
}
vwire metal1 [strip Minvp 0] $dev(Minvp,ring_bottom) $row_low
mcon [strip Minvp 0] $dev(Minvp,ring_bottom)
vwire metal1 4.195 $vdd_y $dev(Mpcas,bottom)
via1 4.195 $vdd_y
set cascode_gate_x 16.065
rect metal1 13.515 [expr {$dev(Mgcas,top) - 0.115}] [expr {$cascode_gate_x + 0.115}] [expr {$dev(Mgcas,top) + 0.115}]
vwire metal1 $cascode_gate_x $vdd_y [expr {$dev(Mgcas,top) + 0.115}]
via1 $cascode_gate_x $vdd_y
tag vdd metal2 0.2 $vdd_y

# SAMPLE AND SAMPLEB
set sample_x 1.6
rect metal1 [expr {$sample_x - 0.145}] [expr {$dev(Minvp,top) - 0.115}] 4.505 [expr {$dev(Minvp,top) + 0.115}]
vwire metal1 $sample_x [expr {$dev(Minvp,top) - 0.115}] [expr {$dev(Mpdn,bottom) + 0.115}] 0.29
vwire metal1 4.36 $dev(Minvn,top) $dev(Minvp,top)
via1 $sample_x 9.0
hwire metal2 9.0 0 $sample_x 0.3
tag sample metal2 0.2 9.0

set sampleb_y 8.0
hwire metal1 $row_low [strip Minvp 1] [strip Minvn 0]
foreach {x y} [list 3.2 $row_low 8.8 5.6] {
    via1 $x $y
    via2 $x $y
    vwire metal3 $x $y $sampleb_y 0.3
    via2 $x $sampleb_y
}
vwire metal1 8.8 $dev(Mbot,top) 5.6 0.29
set finger_x 17.15
hwire metal2 $sampleb_y 3.2 [expr {$finger_x + 0.16}] 0.3
via1 $finger_x $sampleb_y
vwire metal1 $finger_x $sampleb_y $dev(Mgoff,bottom)
set loop_x 18.315
rect metal1 [expr {$finger_x - 0.145}] [expr {$dev(Mgoff,bottom) - 0.115}] [expr {$loop_x + 0.115}] [expr {$dev(Mgoff,bottom) + 0.115}]
rect metal1 [expr {17.63 - 0.145}] [expr {$dev(Mgoff,top) - 0.115}] [expr {$loop_x + 0.115}] [expr {$dev(Mgoff,top) + 0.115}]
vwire metal1 $loop_x $dev(Mgoff,bottom) $dev(Mgoff,top)

# VSS
# Sources at vss join their own guard rings, and the rings join the outer ring in li
vwire metal1 [strip Minvn 1] $dev(Minvn,ring_bottom) $row_low
mcon [strip Minvn 1] $dev(Minvn,ring_bottom)
vwire metal1 [strip Mbot 0] $dev(Mbot,ring_bottom) $row_low
mcon [strip Mbot 0] $dev(Mbot,ring_bottom)
vwire metal1 [strip Mpdn 0] $row_high $dev(Mpdn,ring_top)
mcon [strip Mpdn 0] $dev(Mpdn,ring_top)
foreach x [list [strip Mgoff 0] [strip Mgoff 2] [expr {$width - $ring_width / 2.0}]] {
    via1 $x $goff_source_y
}
hwire metal2 $goff_source_y [expr {[strip Mgoff 0] - 0.16}] $width 0.3
foreach {name x} {Minvn 4.36 Mbot 8.8 Min 11.1 Ms 15.3} {
    vwire li $x [expr {$ring_width / 2.0}] $dev($name,ring_bottom) 0.17
}
hwire li $row_high [expr {$ring_width / 2.0}] $dev(Mpdn,left) 0.17
hwire li 10.9 $dev(Mpdn,right) $dev(Mpcas,left) 0.17

# GUARD RING
# A p+ tap ring round the whole cell, strapped in m1, keeps the carriers that pmid injects below
# ground at each falling edge of sample away from the sampled node.
set inset [expr {$ring_width / 2.0}]
foreach {x1 y1 x2 y2} [list 0 0 $width $ring_width \
    0 [expr {$height - $ring_width}] $width $height \
    0 0 $ring_width $height \
    [expr {$width - $ring_width}] 0 $width $height] {
    rect psd $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list 0.12 $inset [expr {$width - 0.12}] $inset \
    0.12 [expr {$height - $inset}] [expr {$width - 0.12}] [expr {$height - $inset}] \
    $inset 0.12 $inset [expr {$height - 0.12}] \
    [expr {$width - $inset}] 0.12 [expr {$width - $inset}] [expr {$height - 0.12}]] {
    if {$y1 == $y2} {
        hwire psc $y1 $x1 $x2 0.17
        hwire li $y1 [expr {$x1 - 0.08}] [expr {$x2 + 0.08}] 0.33
        hwire mcon $y1 [expr {$x1 + 0.1}] [expr {$x2 - 0.1}] 0.17
        hwire metal1 $y1 $x1 $x2 0.3
    } else {
        vwire psc $x1 $y1 $y2 0.17
        vwire li $x1 [expr {$y1 - 0.08}] [expr {$y2 + 0.08}] 0.33
        vwire mcon $x1 [expr {$y1 + 0.1}] [expr {$y2 - 0.1}] 0.17
        vwire metal1 $x1 $y1 $y2 0.3
    }
}
tag vss metal1 $inset 20.0

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/bootstrap_switch.gds
quit -noprompt
