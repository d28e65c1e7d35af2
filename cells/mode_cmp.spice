* ---------------------------------------------------------------------------
* mode_cmp.spice  mode comparator, VC against the ramp valley
* ---------------------------------------------------------------------------

.subckt mode_cmp VIN GND VDD18 IB INP INN OUT

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

* Tail and load copy IB 1 to 1. The tail sets Vov of the B fingers and with it
* the threshold, and L=4 keeps the copy steady across VIN.
XPB    IB    IB    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=4   l=4   nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XPT    TAIL  IB    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=4   l=4   nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XPL    O2    IB    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=4   l=4   nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58

* ---------------------------------------------------------------------------
* First stage
* ---------------------------------------------------------------------------

* Ratioed pair in row order, A on INP (VC) and B on INN (VLO), dummies at both
* ends. Every finger is its own instance so that each draws its own mismatch.
* W/L 0.25 puts the B fingers near Vov 0.28 V for the 0.12 V threshold, and
* 9 um2 a finger holds the mismatch sigma under 6 mV. The body is on TAIL to
* keep body effect, and so VIN, out of the threshold.
XD0    TAIL  TAIL  TAIL  TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=6   nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58
XA1    D1    INP   TAIL  TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=6   nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58
XB2    D2    INN   TAIL  TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=6   nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58
XA3    D1    INP   TAIL  TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=6   nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58
XA4    D1    INP   TAIL  TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=6   nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58
XA5    D1    INP   TAIL  TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=6   nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58
XA6    D1    INP   TAIL  TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=6   nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58
XB7    D2    INN   TAIL  TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=6   nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58
XA8    D1    INP   TAIL  TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=6   nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58
XD9    TAIL  TAIL  TAIL  TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=6   nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58

* Mirror load, long and in strong inversion. The pair's gm/I is low here, so a
* load in weak inversion would add more offset than the pair itself.
XN1    D1    D1    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=4   l=16  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XN2    D2    D1    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=4   l=16  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58

* ---------------------------------------------------------------------------
* Second stage and output
* ---------------------------------------------------------------------------

* small gate to keep D2 light
XN3    O2    D2    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=1   l=1   nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58

* inverter on VDD18, pfet three times wider against its low drive at 1.62 V
XN5    OUT   O2    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58
XP5    OUT   O2    VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58

.ends mode_cmp
