* ---------------------------------------------------------------------------
* pwm_cmp.spice  PWM comparator, ramp against VC
* ---------------------------------------------------------------------------

.subckt pwm_cmp VIN GND VDD18 IB EN INP INN OUT

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

* idle copies of 1 uA, L=2 and low Vov for tail headroom at 2.7 V
XPB    IB    IB    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=4   l=2   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
XPT    TAIL  IB    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=4   l=2   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
XPL    O2    IB    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=4   l=2   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58

* Run boost while EN is high, 7 uA more tail and 1 uA more load. The copies
* sit in weak inversion, so the tail switch is wide to keep its drop to a few
* millivolts. Each boost copy has its own switch, because a shared source
* node lets O2 feed the tail through the two copies when EN is low.
XPS    TS    ENL   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=10  l=0.5 nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58
XPTB   TAIL  IB    TS    VIN   sky130_fd_pr__pfet_g5v0d10v5 w=28  l=2   nf=1 ad=8.12  as=8.12  pd=56.58 ps=56.58
XPS2   LS    ENL   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XPLB   O2    IB    LS    VIN   sky130_fd_pr__pfet_g5v0d10v5 w=4   l=2   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58

* ---------------------------------------------------------------------------
* First stage
* ---------------------------------------------------------------------------

* Input pair, 96 um2 each for the offset and W/L 24 for gm/I. The body is on
* VIN so that body effect lifts the tail at 0.3 V input, which keeps the pair
* out of triode against the mirror's Vgs at ff.
XP1    D1    INP   TAIL  VIN   sky130_fd_pr__pfet_g5v0d10v5 w=48  l=2   nf=2 ad=6.96  as=13.92 pd=48.58 ps=97.16
XP2    D2    INN   TAIL  VIN   sky130_fd_pr__pfet_g5v0d10v5 w=48  l=2   nf=2 ad=6.96  as=13.92 pd=48.58 ps=97.16

* mirror load, 36 um2 for matching, Vgs near 1 V
XN1    D1    D1    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=6   l=6   nf=1 ad=1.74  as=1.74  pd=12.58 ps=12.58
XN2    D2    D1    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=6   l=6   nf=1 ad=1.74  as=1.74  pd=12.58 ps=12.58

* ---------------------------------------------------------------------------
* Second stage and output
* ---------------------------------------------------------------------------

* small gate to keep D2 light, trips near mid-swing of D2
XN3    O2    D2    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=1   l=1   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* inverter on VDD18, pfet three times wider against its low drive at 1.62 V
XN5    OUT   O2    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58
XP5    OUT   O2    VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58

* ---------------------------------------------------------------------------
* EN level shift to VIN
* ---------------------------------------------------------------------------

* EN inverter on VDD18
XN6    ENB   EN    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XP6    ENB   EN    VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58

* weak pfets, so 1.62 V on the nfet gates flips the latch at 5.5 V
XN7    ENL   EN    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XN8    ENH   ENB   GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XP7    ENL   ENH   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1   nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58
XP8    ENH   ENL   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1   nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ---------------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------------

Cwire_TAIL  TAIL  GND  5f
Cwire_D1    D1    GND  3f
Cwire_D2    D2    GND  3f
Cwire_O2    O2    GND  3f
Cwire_OUT   OUT   GND  20f

.ends pwm_cmp
