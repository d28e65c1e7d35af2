# ---------------------------------------------------------------------------
# ramp.tcl  layout of the sawtooth generator
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Drawing helpers, all coordinates in um
# ---------------------------------------------------------------------------

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.5
    square metal2 $x $y 0.5
    square via1 $x $y 0.3
}

proc via2 {x y} {
    square metal2 $x $y 0.6
    square metal3 $x $y 0.6
    square via2 $x $y 0.4
}

proc via3 {x y} {
    square metal3 $x $y 0.7
    square metal4 $x $y 0.7
    square via3 $x $y 0.4
}

# m1 pad on a strip up to m3
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# m1 stub onto a guard ring, whose contacts are on li only
proc tie {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    square mcon $x $y 0.17
}

source layout/rings.tcl

# n-tap line inside a well, joined to its ring at both ends
proc well_tap {x1 x2 y} {
    rect mvnsd $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect mvnsc [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

proc port_label {name layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# One generated cell for each size. The generator's w is the finger width.
# Strip k of a device (0 to nf, left to right) is a diffusion contact column,
# and its gate pads are joined by an m1 bar along the top.
proc place {name generator parameters x y {orient 0}} {
    global cells
    set key $generator/$parameters
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sky130::$generator {*}$parameters]
    }
    getcell $cells($key) $orient child 0 0 parent [grid $x]um [grid $y]um
    identify $name
}

proc mos {name kind w l nf x y} {
    global mos
    place $name sky130_fd_pr__${kind}_g5v0d10v5 \
        [list w $w l $l nf $nf m 1 guard 0 topc 1 botc 0] $x $y
    if {$kind eq "pfet"} {
        set offset 0.18
        set pad 0.025
    } else {
        set offset 0.155
        set pad 0.005
    }
    set pitch [expr {$l + 0.29}]
    set mos($name,x) $x
    set mos($name,nf) $nf
    set mos($name,pitch) $pitch
    set mos($name,bottom) [expr {$y - $w / 2.0 - $offset}]
    set mos($name,gate) [expr {$y + $w / 2.0 + $pad + 0.23}]
    set first [expr {$x - ($nf - 1) * $pitch / 2.0 - ($l - 0.04) / 2.0}]
    set last [expr {$x + ($nf - 1) * $pitch / 2.0 + ($l - 0.04) / 2.0}]
    rect metal1 $first [expr {$mos($name,gate) - 0.23}] $last $mos($name,gate)
}

proc strip {name k} {
    global mos
    return [expr {$mos($name,x) + ($k - $mos($name,nf) / 2.0) * $mos($name,pitch)}]
}

# via on strip k at height y
proc sd {name k y} {
    via1 [strip $name $k] $y
}

# gate via at height y, at least 0.2 um above the gate bar
proc gate {name y} {
    global mos
    set x $mos($name,x)
    set top $mos($name,gate)
    if {$y < $top + 0.2} {
        set y [expr {$top + 0.2}]
    }
    rect metal1 [expr {$x - 0.25}] [expr {$top - 0.1}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via1 $x $y
}

# strip k extended down to height y
proc drop {name k y} {
    global mos
    vwire metal1 [strip $name $k] $y $mos($name,bottom) 0.23
}

cellname create ramp
load ramp

# ---------------------------------------------------------------------------
# Mirror units
# ---------------------------------------------------------------------------

# Four rows of seven W/L 4/8 units with a dummy at each end. The valley
# copy (V) and the reference (F) sit symmetric about the array centre, so all
# three groups share one centroid with the ramp units (R).
set plan {
    {D R V R R R V R D}
    {D R R F R F R R D}
    {D R R F R F R R D}
    {D R V R R R V R D}
}
array set drain_track {F 0.3 R -0.5 V -1.3}
array set unit_name {F XPref R XPramp V XPvalley}
array set unit_count {F 0 R 0 V 0}
set unit_pitch_x 9.6
set unit_pitch_y 5.6
set dummies 0

for {set row 0} {$row < 4} {incr row} {
    set y [expr {$row * $unit_pitch_y}]
    set kinds [lindex $plan $row]
    for {set column 0} {$column < 9} {incr column} {
        set x [expr {$column * $unit_pitch_x}]
        set kind [lindex $kinds $column]
        if {$kind eq "D"} {
            set name XPdummy[incr dummies]
        } else {
            set name $unit_name($kind)[incr unit_count($kind)]
        }
        mos $name pfet 4 8 1 $x $y
        sd $name 1 [expr {$y + 1.1}]
        if {$kind eq "D"} {
            # gate tied to the source
            rect metal1 [expr {$x + 3.9}] [expr {$y + 1.7}] [expr {$x + 4.26}] [expr {$y + 2.255}]
            sd $name 0 [expr {$y + 1.1}]
        } else {
            gate $name [expr {$y + 2.455}]
            sd $name 0 [expr {$y + $drain_track($kind)}]
        }
    }

    # row tracks
    hwire metal2 [expr {$y + 2.455}] -11.7 [expr {$row == 3 ? 156.7 : 67.5}]
    hwire metal2 [expr {$y + 1.1}] -10.7 83.2
    if {$row == 1 || $row == 2} {
        hwire metal2 [expr {$y + 0.3}] -12.7 44.2
    } else {
        hwire metal2 [expr {$y - 1.3}] 14.7 84.2
    }
    hwire metal2 [expr {$y - 0.5}] -13.7 [expr {$row == 0 ? 84.9 : 63.4}]

    foreach {x net} {-10.5 VIN -11.5 mirror -13.5 R 83 VIN} {
        set offset [dict get {VIN 1.1 mirror 2.455 R -0.5} $net]
        via1 $x [expr {$y + $offset}]
    }
    if {$row == 1 || $row == 2} {
        via1 -12.5 [expr {$y + 0.3}]
    } else {
        via1 84 [expr {$y - 1.3}]
    }
}

# row-to-row verticals
vwire metal1 -10.5 0.85 21.5
vwire metal1 -11.5 -14.75 19.505
vwire metal1 -12.5 -10.75 11.75
vwire metal1 -13.5 -0.75 16.55
vwire metal1 83 0.85 21.5
vwire metal1 84 -8.75 15.75

# ---------------------------------------------------------------------------
# Cascodes and the stop switch
# ---------------------------------------------------------------------------

set yc -12.5
mos XPrefc    pfet 8  2   4  2   $yc
mos XPrampc   pfet 12 6   10 50  $yc
mos XPramps   pfet 4  0.5 1  85  $yc
mos XPvalleyc pfet 12 6   2  95  $yc

# reference cascode: sources on ref_mid, drains on mirror
foreach k {0 2 4} {
    sd XPrefc $k -10.5
}
foreach k {1 3} {
    sd XPrefc $k -14.5
}
hwire metal2 -10.5 -12.7 6.83
hwire metal2 -14.5 -11.7 4.54
via1 -12.5 -10.5
via1 -11.5 -14.5

# IB on every cascode gate
gate XPrefc -6.045
gate XPrampc -6.045
gate XPvalleyc -6.045
hwire metal2 -6.045 1.75 153.8
via2 153.5 -6.045

# ramp cascode and its switch
for {set k 0} {$k <= 10} {incr k} {
    if {$k % 2 == 0} {
        sd XPrampc $k -11.5
    } else {
        sd XPrampc $k -15.5
    }
}
hwire metal2 -11.5 18.3 85.645
hwire metal2 -15.5 24.59 96.3
sd XPramps 1 -11.5
stack [strip XPramps 0] -13.5
vwire metal3 [strip XPramps 0] -13.5 -0.5
via2 [strip XPramps 0] -0.5
gate XPramps -9.3
hwire metal2 -9.3 84.75 160.905

# valley cascode: sources on valley_mid, drain on VLO
sd XPvalleyc 0 -8.5
sd XPvalleyc 2 -8.5
hwire metal2 -8.5 83.8 101.54
via1 84 -8.5
via1 95 -17.0
hwire metal2 -17.0 94.75 196.85

# RAMP down to the ramp cascode
via2 96 -15.5
vwire metal3 96 -15.5 24.3

# ---------------------------------------------------------------------------
# Capacitors
# ---------------------------------------------------------------------------

# Ramp capacitor (top plate RAMP, bottom pedestal) and pedestal capacitor
# (top pedestal, bottom GND). The generator joins the rows of a column but
# not the columns, so top plates are joined by an m4 bus under each array
# and bottom plates by one above it.
proc cap_array {name x y nx w} {
    place $name sky130_fd_pr__cap_mim_m3_1 [list w $w l $w nx $nx ny 2] $x $y
    set pitch [expr {$w + 3.06}]
    set half [expr {($nx * $pitch - 1.2) / 2.0}]
    set edge [expr {$w + 1.0}]
    for {set c 0} {$c < $nx} {incr c} {
        set left [expr {$x - $half + $c * $pitch}]
        lappend tops [expr {$left + $w / 2.0 + 0.2}]
        lappend bottoms [expr {$left + $pitch - 1.2 - 0.26}]
    }
    foreach column $tops {
        vwire metal4 $column [expr {$y - $edge - 1.8}] [expr {$y - $edge}] 0.52
    }
    hwire metal4 [expr {$y - $edge - 1.5}] [expr {[lindex $tops 0] - 0.26}] \
        [expr {[lindex $tops end] + 0.26}] 0.6
    foreach column $bottoms {
        vwire metal4 $column [expr {$y + $edge}] [expr {$y + $edge + 1.8}] 0.52
    }
    hwire metal4 [expr {$y + $edge + 1.5}] [expr {[lindex $bottoms 0] - 0.26}] \
        [expr {[lindex $bottoms end] + 0.26}] 0.6
}
cap_array XCramp 47.5 57 4 27.3
cap_array XCpedestal 166.6 57 3 28.5

# RAMP from the ramp top plates, down to the cascode and across to the switch
vwire metal4 96 24.0 29.5 1.0
via3 96 24.3
hwire metal4 27.2 96 117.5 0.6
vwire metal4 117 27.2 58.5 1.0

# pedestal bus of the pedestal capacitor, extended to the resistor column
hwire metal4 26.0 197.5 208.8 0.6
vwire metal4 208.5 24.8 26.0 0.7
via3 208.5 24.8
via2 208.5 24.8

# ---------------------------------------------------------------------------
# Reset switch
# ---------------------------------------------------------------------------

# Placed between the two arrays, next to both of its plates
mos XNreset nfet 5 0.5 5 113.7 57
foreach k {0 2 4} {
    stack [strip XNreset $k] 55.5
}
hwire metal3 55.5 107.5 118.5 0.6
via3 118.2 55.5
hwire metal4 55.5 117.85 121.0 0.7
foreach k {1 3 5} {
    sd XNreset $k 58.5
}
hwire metal2 58.5 [expr {[strip XNreset 1] - 0.25}] 117.3
via2 117 58.5
via3 117 58.5
gate XNreset 60.0
hwire metal2 60.0 111.5 116.0
substrate_ring 109.6 52.5 117.8 62.5
tie 117.8 61.5
stack 117.8 61.5
hwire metal3 61.5 117.5 120.5 0.6

# ---------------------------------------------------------------------------
# Resistor array
# ---------------------------------------------------------------------------

# Thirty 76 um segments under the pedestal capacitor, whose bottom plate is
# GND, turned to run along x with every string's two ends on the right. From
# the top: dummy, the cascode bias string, pedestal strings 1 and 2, half the
# valley string, pedestal string 3, the other half, pedestal strings 4 and 5,
# dummy. The valley halves straddle string 3, so the valley string and the
# pedestal share one centroid.
set xr 165
set yr 44
place XRarray sky130_fd_pr__res_high_po_0p35 \
    [list w 0.35 l 76 nx 30 m 1 guard 0] $xr $yr 90

proc segment {s} {
    global yr
    return [expr {$yr + (14.5 - $s) * 0.83}]
}
set left [expr {$xr - 39.0}]
set right [expr {$xr + 39.0}]

# m1 jumper between neighbouring segments at one end
proc jumper {x s} {
    rect metal1 [expr {$x - 0.125}] [segment [expr {$s + 1}]] [expr {$x + 0.125}] [segment $s]
}

# stub from a right-end pad to a via at x
proc stub {s x} {
    global right
    hwire metal1 [segment $s] $right $x 0.25
    via1 $x [segment $s]
}

# Columns at the right end, in this order so that each one can leave the
# array to the left or downwards without crossing another
array set lane {
    jumper        205.6
    IB            206.5
    mirror        207.5
    pedestal      208.5
    pedestal_foot 209.5
    valley_foot   210.5
    VLO           211.5
}

# cascode bias string, mirror at segment 1 and IB at segment 4
jumper $left 1
jumper $right 2
jumper $left 3
stub 1 $lane(mirror)
stub 4 $lane(IB)

# pedestal strings: in at the first segment, out at the last
foreach first {5 9 15 21 25} {
    jumper $left $first
    jumper $right [expr {$first + 1}]
    jumper $left [expr {$first + 2}]
    stub $first $lane(pedestal)
    stub [expr {$first + 3}] $lane(pedestal_foot)
}

# valley string
jumper $left 13
stub 14 $lane(jumper)
stub 19 $lane(jumper)
vwire metal2 $lane(jumper) [segment 19] [segment 14]
jumper $left 19
stub 13 $lane(VLO)
stub 20 $lane(valley_foot)

# dummies on the ring
foreach s {0 29} {
    foreach x [list $left $right] {
        vwire metal1 $x [segment $s] [expr {$s == 0 ? 58.0 : 30.0}] 0.25
    }
}
substrate_ring 122.5 30.0 206.0 58.0
foreach x [list $left $right] {
    tie $x 58.0
    tie $x 30.0
}
tie 122.5 54.0
tie 117.8 54.0
hwire metal1 54.0 117.8 122.5 0.3

# IB and mirror leave to the left, the rest go down
vwire metal2 $lane(IB) 24.0 [segment 4]
hwire metal2 24.0 153.3 [expr {$lane(IB) + 0.2}]
via2 153.5 24.0
vwire metal3 153.5 -6.045 24.0
vwire metal2 $lane(mirror) 23.2 [segment 1]
hwire metal2 23.2 156.3 [expr {$lane(mirror) + 0.2}]
vwire metal2 156.5 19.255 23.2
vwire metal2 $lane(pedestal) 1.5 [expr {[segment 5] + 0.25}]
vwire metal2 $lane(pedestal_foot) 0.5 [expr {[segment 8] + 0.25}]
vwire metal2 $lane(valley_foot) -1.5 [segment 20]
vwire metal2 $lane(VLO) -4.5 [segment 13]

# ---------------------------------------------------------------------------
# OSC_EN level shift
# ---------------------------------------------------------------------------

# Pfets on VIN above their nfets, each drain pair joined by an m3 column
set yp 13.5
set yn 0
mos XPstop   pfet 2    0.5 1 161    $yp
mos XPshifta pfet 0.42 2   1 167    $yp
mos XPshiftb pfet 0.42 2   1 173    $yp
mos XNstop   nfet 1    0.5 1 161    $yn
mos XNshifta nfet 4    0.5 1 166.25 $yn
mos XNshiftb nfet 4    0.5 1 172.25 $yn
mos XNen18   nfet 1    0.5 1 178    $yn
mos XPen18   pfet 2    0.5 1 185    $yn

foreach {pfet nfet} {XPstop XNstop XPshifta XNshifta XPshiftb XNshiftb} {
    set x [strip $pfet 0]
    stack $x 13.3
    stack $x -0.2
    vwire metal3 $x -0.2 13.3
}

# pfet sources on VIN
foreach name {XPstop XPshifta XPshiftb} {
    drop $name 1 11.75
    via1 [strip $name 1] 12.0
}
hwire metal2 12.0 161.145 175.7
via1 175.5 12.0
vwire metal1 175.5 12.0 21.5

# stop down to the ramp switch's track
vwire metal3 [strip XPstop 0] -9.3 -0.2
via2 [strip XPstop 0] -9.3

# shift_b on the pfet gates and XNstop, shift_a on XPshiftb
gate XPstop 15.4
gate XPshifta 15.4
hwire metal2 15.4 160.75 172.155
vwire metal3 [strip XPshiftb 0] 13.3 15.4
via2 [strip XPshiftb 0] 15.4
gate XPshiftb 16.4
hwire metal2 16.4 [strip XPshifta 0] 173.25
vwire metal3 [strip XPshifta 0] 13.3 16.4
via2 [strip XPshifta 0] 16.4
gate XNstop 6.8
hwire metal2 6.8 160.75 172.155
via2 [strip XNshiftb 0] 6.8

# en_low18 between XNen18 and XPen18, up to its track
sd XNen18 0 -0.2
sd XPen18 0 -0.2
hwire metal2 -0.2 [strip XNen18 0] [strip XPen18 0]
via2 [strip XNen18 0] -0.2
vwire metal3 [strip XNen18 0] -0.2 6.0
via2 [strip XNen18 0] 6.0

# VDD18 on XPen18's source
stack [strip XPen18 1] -0.2
vwire metal3 [strip XPen18 1] -0.2 5.2
via2 [strip XPen18 1] 5.2

gate XNshifta 4.4
gate XNen18 4.4
gate XPen18 4.4
gate XNshiftb 6.0

foreach name {XNstop XNshifta XNshiftb XNen18} {
    drop $name 1 -4.2
}

# ---------------------------------------------------------------------------
# Link and pedestal feet
# ---------------------------------------------------------------------------

# While OSC_EN is low the link holds the pedestal on VLO
mos XNlink nfet 1 0.5 1 190.5 $yn
gate XNlink 6.0
sd XNlink 0 -0.2
hwire metal2 -0.2 189.1 [strip XNlink 0]
vwire metal2 189.3 -0.45 1.7
sd XNlink 1 -0.2
vwire metal2 191.0 -17.0 -0.2 0.5

# Five pedestal foot fingers and the valley copy's one, in a row
set x 194
foreach name {XNfoot1 XNfoot2 XNfoot3 XNvfoot XNfoot4 XNfoot5} {
    mos $name nfet 4 0.5 1 $x $yn
    drop $name 1 -4.2
    if {$name eq "XNvfoot"} {
        gate $name 5.2
        sd $name 0 -1.5
    } else {
        gate $name 4.4
        sd $name 0 0.5
    }
    set x [expr {$x + 1.6}]
}
hwire metal2 1.5 189.1 [expr {$lane(pedestal) + 0.2}]
hwire metal2 0.5 [expr {[strip XNfoot1 0] - 0.25}] [expr {$lane(pedestal_foot) + 0.2}]
hwire metal2 -1.5 [expr {[strip XNvfoot 0] - 0.25}] [expr {$lane(valley_foot) + 0.2}]

# control tracks and ground bus
hwire metal2 4.4 166.0 202.25
hwire metal2 5.2 183.75 199.05
hwire metal2 6.0 172.0 190.75
hwire metal1 -4.0 160.0 203.0

# ---------------------------------------------------------------------------
# VLO hold capacitor
# ---------------------------------------------------------------------------

place XCvalley sky130_fd_pr__cap_mim_m3_1 [list w 15 l 15 nx 1 ny 1] 206.5 -14
stack 196.5 -17.0
via3 196.5 -17.0
hwire metal4 -17.0 196.15 199.0 0.7
via2 $lane(VLO) -4.5
via3 $lane(VLO) -4.5
vwire metal4 $lane(VLO) -7.0 -4.5 0.7
vwire metal3 206 -23.2 -21.5 1.0
stack 206 -23.2
vwire metal1 206 -23.5 -23.2 0.5

# ---------------------------------------------------------------------------
# Wells, guard rings and ties
# ---------------------------------------------------------------------------

# VIN wells, strapped along their top sides
nwell_ring -16 -20 106 21.5
well_tap -16 106 -4.0
nwell_ring 158.5 10.5 176 18.5
hwire metal1 21.5 -16 176 0.3
for {set x -15} {$x <= 105} {incr x 10} {
    tie $x 21.5
}
vwire metal1 159.5 18.5 21.5 0.3
tie 159.5 18.5

# VDD18 well of the OSC_EN inverter
nwell_ring 183.5 -2 186.5 2.5
tie 184 2.5
vwire metal1 184 2.5 5.2 0.3
via1 184 5.2

# substrate rings
substrate_ring 158.5 -5.0 204.5 7.6
substrate_ring -20.5 -23.5 219 88.5
foreach x {160.0 180.0 203.0} {
    vwire metal1 $x -5.0 -4.0 0.3
    tie $x -5.0
}
vwire metal1 170 -23.5 -5.0 0.3
tie 170 -23.5
tie 206 -23.5

# pedestal capacitor bottom plate to the outer ring
hwire metal3 40 213.0 217.3 1.0
stack 217 40
hwire metal1 40 217 219 0.5
tie 219 40

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

port_label VIN    metal1 100 21.35 101 21.65
port_label GND    metal1 190 -4.2 191 -3.8
port_label VDD18  metal2 192 5.0 193 5.4
port_label IB     metal2 40 -6.245 41 -5.845
port_label OSC_EN metal2 192 4.2 193 4.6
port_label CLK    metal2 115 59.8 116 60.2
port_label RAMP   metal3 95.8 10 96.2 11
port_label VLO    metal2 130 -17.2 131 -16.8

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
file mkdir build/layout
gds write build/layout/ramp.gds
quit -noprompt
