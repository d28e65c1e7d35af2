# ---------------------------------------------------------------------------
# rings.tcl  well and substrate guard rings for the drawn blocks
# ---------------------------------------------------------------------------
# Sourced by the block scripts, which define rect.

proc nwell_ring {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::mvnwell_draw
}

# The horizontal sides are widened because the HVI that Magic writes over a
# plain ring tap is 0.54 um there, under the 0.6 um minimum.
proc substrate_ring {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::mvsubconn_guard_draw
    foreach y [list $y1 $y2] {
        rect mvpsd $x1 [expr {$y + 0.085}] $x2 [expr {$y + 0.3}]
        rect mvpsd $x1 [expr {$y - 0.3}] $x2 [expr {$y - 0.085}]
    }
}
