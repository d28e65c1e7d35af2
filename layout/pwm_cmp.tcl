# ---------------------------------------------------------------------------
# pwm_cmp.tcl  PWM comparator layout from the kit generators
# ---------------------------------------------------------------------------

drc off
units microns
load pwm_cmp -silent

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# Every device is one finger with its own guard ring, centred on (cx, cy).
# The generator puts the drain strip on the west side and the source strip on
# the east side, each 0.145 um from the gate edge, and the gate contacts
# 0.32 um (pfet) or 0.275 um (nfet) beyond the channel ends.
proc device {name kind w l cx cy rings} {
    global geo
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind}_g5v0d10v5 $name \
        w $w l $l nf 1 guard 1 {*}$rings
    select cell $name
    set bb [box values]
    move to [expr {$cx - ([lindex $bb 2] - [lindex $bb 0]) / 2.0}] \
            [expr {$cy - ([lindex $bb 3] - [lindex $bb 1]) / 2.0}]
    set pad [expr {$kind eq "pfet" ? 0.32 : 0.275}]
    set geo($name) [list $kind $w $l $cx $cy $pad]
    select clear
}

# Terminal point: d, s or g, at the top (n) or bottom (s) end.
proc pin {name term side} {
    global geo
    lassign $geo($name) kind w l cx cy pad
    set sign [expr {$side eq "n" ? 1 : -1}]
    switch $term {
        d {return [list [expr {$cx - $l / 2.0 - 0.145}] [expr {$cy + $sign * ($w / 2.0 - 0.13)}]]}
        s {return [list [expr {$cx + $l / 2.0 + 0.145}] [expr {$cy + $sign * ($w / 2.0 - 0.13)}]]}
        g {return [list $cx [expr {$cy + $sign * ($w / 2.0 + $pad)}]]}
    }
}

# resistor and capacitor, centred on (cx, cy)
proc passive {name gencell params cx cy} {
    box values 0 0 0 0
    magic::gencell sky130::$gencell $name {*}$params
    select cell $name
    set bb [box values]
    move to [expr {$cx - ([lindex $bb 2] - [lindex $bb 0]) / 2.0}] \
            [expr {$cy - ([lindex $bb 3] - [lindex $bb 1]) / 2.0}]
    select clear
}

# x of the west (w) or east (e) guard ring line
proc ring_x {name side} {
    global geo
    lassign $geo($name) kind w l cx
    return [expr {$side eq "e" ? $cx + $l / 2.0 + 0.815 : $cx - $l / 2.0 - 0.815}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
               [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Horizontal metal1 track at y, a metal2 drop to each point {x y}. Drops
# closer than 0.5 um are bridged on metal2 at the track, where their pads
# would otherwise stand too close.
proc track {y points} {
    set xs {}
    foreach point $points {
        lassign $point x y_pin
        via1 $x $y_pin
        via1 $x $y
        rect metal2 [expr {$x - 0.07}] $y_pin [expr {$x + 0.07}] $y
        lappend xs $x
    }
    set xs [lsort -real $xs]
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        if {$right - $left < 0.5} {
            rect metal2 [expr {$left - 0.13}] [expr {$y - 0.16}] [expr {$right + 0.13}] [expr {$y + 0.16}]
        }
    }
    rect metal1 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.13}] \
                [expr {[lindex $xs end] + 0.16}] [expr {$y + 0.13}]
}

proc port_label {name x y layer} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

# Rings of unequal height are kept 0.8 um apart, because their tap contacts
# do not line up; the pair's equal rings are shared.
set gap 0.8

# Row A: bias and boost pfets in the VIN well, ring bottoms on y = 0; the
# tail boost copy is split into four fingers of 14 um
set x 0.0
foreach {name w l} {
    xps    20  0.5  xptb_a 14  2    xptb_b 14  2    xptb_c 14  2
    xptb_d 14  2    xpt    4   2    xpb    4   2    xpl    4   2
    xplb   4   2    xps2   2   0.5  xp8    0.5 1    xp7    0.5 1
} {
    set half [expr {$l / 2.0 + 0.815}]
    device $name pfet $w $l [expr {$x + $half}] [expr {$w / 2.0 + 1.01}] {viagb 100}
    set x [expr {$x + 2 * $half + $gap}]
}

# Row B: input pair ABBAABBA with a dummy at each end, D2 clamp beside it
set y_b_top -3.6
set x 0.0
foreach name {xdp0 xp1a xp2a xp2b xp1b xp1c xp2c xp2d xp1d xdp9} {
    device $name pfet 8 0.5 [expr {$x + 1.065}] [expr {$y_b_top - 5.01}] {viagt 100}
    set x [expr {$x + 2.13}]
}
set y_b_bottom [expr {$y_b_top - 10.02}]
device xpk pfet 2 0.5 [expr {$x + $gap + 1.065}] [expr {$y_b_bottom + 2.01}] {}

# Row D: nfets on GND, ring tops on one line
set y_d_top -17.82
set x 0.0
foreach {name w l} {
    xn1 6 6  xn2 6 6  xn3 0.5 1  xn5 0.5 0.5  xn8 2 0.5  xn7 2 0.5  xn6 1 0.5
} {
    set half [expr {$l / 2.0 + 0.815}]
    device $name nfet $w $l [expr {$x + $half}] [expr {$y_d_top - $w / 2.0 - 0.965}] {viagt 100}
    set x [expr {$x + 2 * $half + $gap}]
}

# Row C: output and EN inverter pfets in their own VDD18 well, under row D
set y_dc [expr {$y_d_top - 3.93}]
set y_c_top [expr {$y_dc - 3.0}]
set x [expr {[lindex [pin xn5 g n] 0] + 1.0}]
device xp5 pfet 1.5 0.5 $x [expr {$y_c_top - 1.76}] {viagt 100}
device xp6 pfet 2   0.5 [expr {$x + 2.13 + $gap}] [expr {$y_c_top - 2.01}] {viagt 100}

# VC filter: resistor left of rows A to D, capacitor under row D
set x_filter -3.0
set y_filter [expr {$y_c_top - 7.55}]
set y_cap [expr {$y_filter - 13.0}]
passive xrf sky130_fd_pr__res_high_po_0p35 {l 29.7} $x_filter [expr {$y_filter + 15.85}]
passive xcf sky130_fd_pr__cap_mim_m3_1 {w 30 l 30} 15.93 $y_cap

# ---------------------------------------------------------------------------
# Supply rails on the guard rings
# ---------------------------------------------------------------------------

rect metal1 -0.76 -0.13 [ring_x xp7 e] 0.13
rect metal1 -0.76 [expr {$y_b_top - 0.13}] [ring_x xdp9 e] [expr {$y_b_top + 0.13}]
rect metal1 [expr {$x_filter - 0.9}] [expr {$y_d_top - 0.13}] [ring_x xn6 e] [expr {$y_d_top + 0.13}]
rect metal1 [ring_x xp5 w] [expr {$y_c_top - 0.13}] [ring_x xp6 e] [expr {$y_c_top + 0.13}]

# VIN from row A to the pair's ring
via1 -0.6 0
via1 -0.6 $y_b_top
rect metal2 -0.67 $y_b_top -0.53 0

# GND onto the resistor's guard ring
foreach side {-0.74 0.74} {
    rect mcon [expr {$x_filter + $side - 0.085}] [expr {$y_d_top - 0.085}] \
              [expr {$x_filter + $side + 0.085}] [expr {$y_d_top + 0.085}]
}

# ---------------------------------------------------------------------------
# Wiring
# ---------------------------------------------------------------------------

# channel between rows A and B
track 0 [list [pin xps s s] [pin xpt s s] [pin xpb s s] [pin xpl s s] \
    [pin xps2 s s] [pin xp8 s s] [pin xp7 s s]]
track -0.6 [list [pin xptb_a g s] [pin xptb_b g s] [pin xptb_c g s] [pin xptb_d g s] \
    [pin xpt g s] [pin xpb d s] [pin xpb g s] [pin xpl g s] [pin xplb g s]]
track -1.2 [list [pin xps g s] [pin xps2 g s] [pin xp8 g s] [pin xp7 d s]]
track -1.8 [list [pin xps d s] [pin xptb_a s s] [pin xptb_b s s] [pin xptb_c s s] [pin xptb_d s s]]
track -1.8 [list [pin xpl d s] [pin xplb d s]]
track -1.8 [list [pin xp8 d s] [pin xp7 g s]]
track -2.4 [list [pin xptb_a d s] [pin xptb_b d s] [pin xptb_c d s] [pin xptb_d d s] [pin xpt d s] \
    [pin xp1a s n] [pin xp2a s n] [pin xp2b s n] [pin xp1b s n] \
    [pin xp1c s n] [pin xp2c s n] [pin xp2d s n] [pin xp1d s n]]
track -2.4 [list [pin xplb s s] [pin xps2 d s]]
track -3.0 [list [pin xp1a g n] [pin xp1b g n] [pin xp1c g n] [pin xp1d g n]]
track $y_b_top [list [pin xdp0 d n] [pin xdp0 g n] [pin xdp0 s n] \
    [pin xdp9 d n] [pin xdp9 g n] [pin xdp9 s n]]

# channel between rows B and D; INNF comes up from the filter on the left,
# O2, ENL and ENH come down from row A on the right
set o2_up  [lindex [pin xplb d s] 0]
set enh_up [lindex [pin xp8 d s] 0]
set enl_up [lindex [pin xp8 g s] 0]
set o2_down [expr {([ring_x xn3 e] + [ring_x xn5 w]) / 2.0}]
track -14.22 [list [list $x_filter $y_filter] \
    [pin xp2a g s] [pin xp2b g s] [pin xp2c g s] [pin xp2d g s]]
track -14.82 [list [pin xp1a d s] [pin xp1b d s] [pin xp1c d s] [pin xp1d d s] \
    [pin xn1 d n] [pin xn1 g n] [pin xn2 g n]]
track -15.42 [list [pin xp2a d s] [pin xp2b d s] [pin xp2c d s] [pin xp2d d s] \
    [pin xpk s s] [pin xn2 d n] [pin xn3 g n]]
track -16.02 [list [list $o2_up -1.8] [pin xn3 d n] [pin xn5 g n] [list $o2_down -16.02]]
track -16.62 [list [list $enl_up -1.2] [pin xn7 d n]]
track -17.22 [list [list $enh_up -1.8] [pin xn8 d n]]
track $y_d_top [list [pin xpk d s] [pin xpk g s] [pin xn1 s n] [pin xn2 s n] \
    [pin xn3 s n] [pin xn5 s n] [pin xn8 s n] [pin xn7 s n] [pin xn6 s n]]

# channel between rows D and C
track [expr {$y_dc - 0.6}] [list [pin xn7 g s] [pin xn6 g s] [pin xp6 g n]]
track [expr {$y_dc - 1.2}] [list [pin xn8 g s] [pin xn6 d s] [pin xp6 d n]]
track [expr {$y_dc - 1.8}] [list [pin xn5 d s] [pin xp5 d n]]
track [expr {$y_dc - 2.4}] [list [list $o2_down -16.02] [pin xp5 g n]]
track $y_c_top [list [pin xp5 s n] [pin xp6 s n]]

# INNF from the resistor's foot to the capacitor's top plate, on metal4
# from an island of metal3 that keeps clear of the bottom plate
set x_island -1.57
rect metal2 $x_filter [expr {$y_filter - 0.07}] $x_island [expr {$y_filter + 0.07}]
via2 $x_island $y_filter
rect metal3 [expr {$x_island - 0.4}] [expr {$y_filter - 0.4}] \
            [expr {$x_island + 0.4}] [expr {$y_filter + 0.4}]
via3 $x_island $y_filter
rect metal4 [expr {$x_island - 0.4}] [expr {$y_filter - 0.3}] 1.0 [expr {$y_filter + 0.3}]

# GND to the bottom plate, up beside xn6
set x_plate 30.95
set y_plate [expr {$y_cap + 14.2}]
via2 $x_plate $y_plate
rect metal2 [expr {$x_plate - 0.07}] $y_plate [expr {$x_plate + 0.07}] $y_d_top
via1 $x_plate $y_d_top

# ---------------------------------------------------------------------------
# Ports, in the order of the subcircuit
# ---------------------------------------------------------------------------

port_label VIN   [lindex [pin xpt g s] 0]  0                         metal1
port_label GND   [lindex [pin xn1 g n] 0]  $y_d_top                  metal1
port_label VDD18 [ring_x xp6 w]            $y_c_top                  metal1
port_label IB    [lindex [pin xpb g s] 0]  -0.6                      metal1
port_label EN    [lindex [pin xn7 g s] 0]  [expr {$y_dc - 0.6}]      metal1
port_label INP   [lindex [pin xp2a g n] 0] -3.0                      metal1
port_label INN   $x_filter                 [expr {$y_filter + 31.7}] metal1
port_label OUT   [lindex [pin xn5 g s] 0]  [expr {$y_dc - 1.8}]      metal1

select top cell
gds write build/layout/pwm_cmp.gds
quit -noprompt
