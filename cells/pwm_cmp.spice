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

* Run boost while EN is high, 14 uA more tail and 1 uA more load. The copies
* sit in weak inversion, so the tail switch is wide to keep its drop to a few
* millivolts. Each boost copy has its own switch, because a shared source
* node lets O2 feed the tail through the two copies when EN is low.
XPS    TS    ENL   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=20  l=0.5 nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58
XPTB   TAIL  IB    TS    VIN   sky130_fd_pr__pfet_g5v0d10v5 w=56  l=2   nf=1 ad=16.24 as=16.24 pd=112.58 ps=112.58
XPS2   LS    ENL   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XPLB   O2    IB    LS    VIN   sky130_fd_pr__pfet_g5v0d10v5 w=4   l=2   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58

* ---------------------------------------------------------------------------
* First stage
* ---------------------------------------------------------------------------

* Input pair in ABBAABBA order with dummies, one instance a finger so that
* each draws its own mismatch, 32 um2 a side for an offset sigma near 4 mV.
* The body is on VIN so that body effect lifts the tail at 0.3 V input, which
* keeps the pair out of triode against the mirror's Vgs at ff.
XDP0   VIN   VIN   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=8   l=0.5 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XP1A   D1    INP   TAIL  VIN   sky130_fd_pr__pfet_g5v0d10v5 w=8   l=0.5 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XP2A   D2    INNF  TAIL  VIN   sky130_fd_pr__pfet_g5v0d10v5 w=8   l=0.5 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XP2B   D2    INNF  TAIL  VIN   sky130_fd_pr__pfet_g5v0d10v5 w=8   l=0.5 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XP1B   D1    INP   TAIL  VIN   sky130_fd_pr__pfet_g5v0d10v5 w=8   l=0.5 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XP1C   D1    INP   TAIL  VIN   sky130_fd_pr__pfet_g5v0d10v5 w=8   l=0.5 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XP2C   D2    INNF  TAIL  VIN   sky130_fd_pr__pfet_g5v0d10v5 w=8   l=0.5 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XP2D   D2    INNF  TAIL  VIN   sky130_fd_pr__pfet_g5v0d10v5 w=8   l=0.5 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XP1D   D1    INP   TAIL  VIN   sky130_fd_pr__pfet_g5v0d10v5 w=8   l=0.5 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XDP9   VIN   VIN   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=8   l=0.5 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58

* VC filter, about 27 kOhm and 1.8 pF. The INN gates dump their channel
* charge at every ramp reset. The capacitor takes it, and the resistor lets
* the error amplifier return it over about 50 ns instead of as a step on VC.
XRF    INN   INNF  GND         sky130_fd_pr__res_high_po    w=0.35 l=29.7
XCF    INNF  GND               sky130_fd_pr__cap_mim_m3_1   w=30   l=30

* D2 clamp near 1.6 V. Without it D2 rises to the tail while RAMP is above
* VC, the INN fingers go into triode and carry more channel charge into the
* reset. Gate on GND and body on VIN keep it off near the trip.
XPK    GND   GND   D2    VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58

* mirror load, 36 um2 for matching, Vgs near 1.2 V
XN1    D1    D1    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=6   l=6   nf=1 ad=1.74  as=1.74  pd=12.58 ps=12.58
XN2    D2    D1    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=6   l=6   nf=1 ad=1.74  as=1.74  pd=12.58 ps=12.58

* ---------------------------------------------------------------------------
* Second stage and output
* ---------------------------------------------------------------------------

* Small gate to keep D2 light. W/L 0.5 puts its trip near D1, so the first
* stage's finite gain adds little offset.
XN3    O2    D2    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1   nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58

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

.ends pwm_cmp
