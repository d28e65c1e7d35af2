# ---------------------------------------------------------------------------
# mode_cmp.tcl  layout of the mode comparator
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Drawing helpers, all coordinates in um
# ---------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# One generated cell for each size, placed with its origin at x y
proc device {name kind w l x y} {
    global devices
    set key $kind/$w/$l
    if {![info exists devices($key)]} {
        set devices($key) [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_g5v0d10v5 \
            w $w l $l nf 1 m 1 guard 0 topc 1 botc 0]
    }
    getcell $devices($key) child 0 0 parent ${x}um ${y}um
    identify $name
}

proc via {x y} {
    rect metal1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via1   [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# m1 stub onto a guard ring, whose contacts are on li only
proc tie {x y} {
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    rect mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc stub {x y1 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc bus {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

source layout/rings.tcl

proc port_label {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

cellname create mode_cmp
load mode_cmp

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# Rows of device origins, and the m2 bus of each net. Every vertical run is
# m1 and every horizontal run m2, so the two never short by crossing.
set pair_y      0.0
set bias_y     13.5
set nfet_y    -13.5
set pitch       8.0

array set rail {
    IB     18.2
    VIN     9.0
    TAILUP  7.8
    O2UP    6.6
    INN     5.2
    INP     4.0
    TAIL   -4.0
    D1     -5.2
    D2     -6.4
    O2     -7.6
    OUT    -8.8
}

# ---------------------------------------------------------------------------
# Input pair
# ---------------------------------------------------------------------------

# Finger order A B A A A A B A with a dummy at each end. The unit cell has its
# drain on the left (x - 3.145), source on the right (x + 3.145) and gate bar
# on top (y + 0.89).
set pair {
    XD0  dummy  dummy
    XA1  D1     INP
    XB2  D2     INN
    XA3  D1     INP
    XA4  D1     INP
    XA5  D1     INP
    XA6  D1     INP
    XB7  D2     INN
    XA8  D1     INP
    XD9  dummy  dummy
}

set finger 0
foreach {name drain gate} $pair {
    set x [expr {$finger * $pitch}]
    device $name pfet 1.5 6 $x $pair_y

    if {$gate eq "dummy"} {
        # gate, drain and source of a dummy on TAIL
        rect metal1 [expr {$x - 3.26}] 0.40 [expr {$x - 2.90}] 1.005
        rect metal1 [expr {$x + 2.90}] 0.40 [expr {$x + 3.26}] 1.005
    } else {
        stub $x 0.775 $rail($gate) 0.3
        via $x $rail($gate)
        stub [expr {$x - 3.145}] -0.93 $rail($drain)
        via [expr {$x - 3.145}] $rail($drain)
    }

    stub [expr {$x + 3.145}] -0.93 $rail(TAIL)
    via [expr {$x + 3.145}] $rail(TAIL)
    tie [expr {$x + 3.145}] -2.2
    incr finger
}

# well of the pair on TAIL
nwell_ring -4.5 -2.2 76.5 2.3

bus $rail(INP)  -1.5 73.0
bus $rail(INN)  -1.5 57.0
bus $rail(TAIL) -7.2 75.5
bus $rail(D1)    4.5 61.2
bus $rail(D2)   12.5 53.2

# ---------------------------------------------------------------------------
# Bias copies
# ---------------------------------------------------------------------------

device XPB pfet 4 4 20 $bias_y
device XPT pfet 4 4 28 $bias_y
device XPL pfet 4 4 36 $bias_y

# diode of XPB
rect metal1 17.74 15.10 18.40 15.755

foreach x {20 28 36} {
    stub $x 15.525 $rail(IB) 0.3
    via $x $rail(IB)
    stub [expr {$x + 2.145}] 11.32 $rail(VIN)
    via [expr {$x + 2.145}] $rail(VIN)
    tie [expr {$x + 2.145}] 10.1
}

stub 25.855 11.32 $rail(TAILUP)
via 25.855 $rail(TAILUP)
stub 33.855 11.32 $rail(O2UP)
via 33.855 $rail(O2UP)

nwell_ring 16.0 10.1 40.0 17.0

bus $rail(IB)     19.5 41.0
bus $rail(VIN)    21.8 41.0
bus $rail(TAILUP) -7.2 26.2
bus $rail(O2UP)   33.5 80.2

# TAIL down the left side, O2 down the right side
stub -7.0 $rail(TAIL) $rail(TAILUP) 0.4
via -7.0 $rail(TAIL)
via -7.0 $rail(TAILUP)
stub 80.0 $rail(O2) $rail(O2UP) 0.4
via 80.0 $rail(O2)
via 80.0 $rail(O2UP)

# ---------------------------------------------------------------------------
# Mirror load and second stage
# ---------------------------------------------------------------------------

device XN1 nfet 4   16  10 $nfet_y
device XN2 nfet 4   16  31 $nfet_y
device XN3 nfet 1   1   45 $nfet_y
device XN5 nfet 0.5 0.5 50 $nfet_y

# diode of XN1
rect metal1 1.74 -11.90 2.40 -11.265
stub 10.0 -11.495 $rail(D1) 0.3
via 10.0 $rail(D1)

# Drains leave sideways first because the gate bar covers the cell's top.
stub 33.0 -11.495 $rail(D1) 0.3
via 33.0 $rail(D1)
rect metal1 21.94 -12.055 22.97 -11.655
stub 22.09 -12.055 $rail(D2) 0.3
via 22.09 $rail(D2)

stub 45.0 -12.995 $rail(D2) 0.3
via 45.0 $rail(D2)
rect metal1 43.44 -13.555 44.47 -13.155
stub 43.59 -13.555 $rail(O2) 0.3
via 43.59 $rail(O2)

stub 50.0 -13.245 $rail(O2) 0.3
via 50.0 $rail(O2)
rect metal1 48.69 -13.905 49.72 -13.405
stub 48.84 -13.905 $rail(OUT) 0.3
via 48.84 $rail(OUT)

# sources onto the ground bar
stub 18.145 -15.655 -20.145
stub 39.145 -15.655 -17.15
stub 45.645 -14.155 -17.15
stub 50.395 -13.905 -17.15
foreach x {18.145 39.145 45.645 50.395} {
    tie $x -17.0
}
rect metal1 0.0 -17.15 52.5 -16.85

substrate_ring 0.0 -17.0 52.5 -10.0

bus $rail(O2)  43.2 80.2
bus $rail(OUT) 48.5 64.0

# ---------------------------------------------------------------------------
# Output inverter pfet on VDD18
# ---------------------------------------------------------------------------

device XP5 pfet 1.5 0.5 60 $nfet_y

stub 60.0 -12.725 $rail(O2) 0.3
via 60.0 $rail(O2)
rect metal1 58.69 -13.33 59.72 -12.93
stub 58.84 -13.33 $rail(OUT) 0.3
via 58.84 $rail(OUT)

stub 60.395 -14.43 -16.8
tie 60.395 -15.5
rect metal1 60.0 -16.8 60.8 -16.3

nwell_ring 57.5 -15.5 62.5 -11.0

# ---------------------------------------------------------------------------
# Outer guard ring and ports
# ---------------------------------------------------------------------------

substrate_ring -9.5 -20.0 82.5 20.0
tie 18.145 -20.0

port_label VIN   metal2 40.0 8.75 41.0 9.25
port_label GND   metal1 0.0 -17.15 1.0 -16.85
port_label VDD18 metal1 60.0 -16.8 60.8 -16.3
port_label IB    metal2 40.0 17.95 41.0 18.45
port_label INP   metal2 -1.5 3.75 -0.5 4.25
port_label INN   metal2 -1.5 4.95 -0.5 5.45
port_label OUT   metal2 63.0 -9.05 64.0 -8.55

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
file mkdir build/layout
gds write build/layout/mode_cmp.gds
quit -noprompt
