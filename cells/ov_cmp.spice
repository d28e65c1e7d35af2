* ---------------------------------------------------------------------------
* ov_cmp.spice  over-voltage comparator, VOUT divider against VREF
* ---------------------------------------------------------------------------

.subckt ov_cmp VIN GND VDD18 IB VOUT VREF OV

* ---------------------------------------------------------------------------
* VOUT divider
* ---------------------------------------------------------------------------

* identical 500 kOhm units, five over four, so TAP is 4/9 of VOUT
XRT1   VOUT      top_1     GND   sky130_fd_pr__res_high_po   w=0.35 l=500.9
XRT2   top_1     top_2     GND   sky130_fd_pr__res_high_po   w=0.35 l=500.9
XRT3   top_2     top_3     GND   sky130_fd_pr__res_high_po   w=0.35 l=500.9
XRT4   top_3     top_4     GND   sky130_fd_pr__res_high_po   w=0.35 l=500.9
XRT5   top_4     TAP       GND   sky130_fd_pr__res_high_po   w=0.35 l=500.9
XRB1   TAP       bottom_1  GND   sky130_fd_pr__res_high_po   w=0.35 l=500.9
XRB2   bottom_1  bottom_2  GND   sky130_fd_pr__res_high_po   w=0.35 l=500.9
XRB3   bottom_2  bottom_3  GND   sky130_fd_pr__res_high_po   w=0.35 l=500.9
XRB4   bottom_3  GND       GND   sky130_fd_pr__res_high_po   w=0.35 l=500.9

* compensation across the top, 4/5 of the pair's gates and the poly at TAP
XCTOP  VOUT      TAP                sky130_fd_pr__cap_mim_m3_1  w=12  l=12

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

* unit copies of W/L 0.5, 0.25 uA each: four in the IB diode, two for each
* tail and one for the output load
XPB1   IB    IB    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2   l=4   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XPB2   IB    IB    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2   l=4   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XPB3   IB    IB    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2   l=4   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XPB4   IB    IB    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2   l=4   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XPT1   TAIL  IB    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2   l=4   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XPT2   TAIL  IB    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2   l=4   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XPS1   TAIL2 IB    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2   l=4   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XPS2   TAIL2 IB    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2   l=4   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XPL    O2    IB    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2   l=4   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---------------------------------------------------------------------------
* Preamplifier
* ---------------------------------------------------------------------------

* Ratioed pair in row order D A B A B A B A B A B A D, A on TAP and B on
* VREF. Six A fingers against five B fingers put TAP about 12 mV above VREF
* at the trip, and 48 um2 a finger holds the pair's sigma near 1 mV. Every
* finger is its own instance to draw its own mismatch. Body on TAIL.
XD0    TAIL  TAIL  TAIL  TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=12  nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
XA1    D1    TAP   TAIL  TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=12  nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
XB2    D2    VREF  TAIL  TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=12  nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
XA3    D1    TAP   TAIL  TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=12  nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
XB4    D2    VREF  TAIL  TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=12  nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
XA5    D1    TAP   TAIL  TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=12  nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
XB6    D2    VREF  TAIL  TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=12  nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
XA7    D1    TAP   TAIL  TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=12  nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
XB8    D2    VREF  TAIL  TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=12  nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
XA9    D1    TAP   TAIL  TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=12  nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
XB10   D2    VREF  TAIL  TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=12  nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
XA11   D1    TAP   TAIL  TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=12  nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
XD12   TAIL  TAIL  TAIL  TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=12  nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58

* Resistor loads of four divider units, for a gain near 9. A mirror load
* here would rest at ground 12 mV below the trip and need over 1 us to slew
* back at 6.8 mV/us, whereas D1 and D2 stay linear.
XRL1   D1        load1_1   GND   sky130_fd_pr__res_high_po   w=0.35 l=500.9
XRL2   load1_1   load1_2   GND   sky130_fd_pr__res_high_po   w=0.35 l=500.9
XRL3   load1_2   load1_3   GND   sky130_fd_pr__res_high_po   w=0.35 l=500.9
XRL4   load1_3   GND       GND   sky130_fd_pr__res_high_po   w=0.35 l=500.9
XRL5   D2        load2_1   GND   sky130_fd_pr__res_high_po   w=0.35 l=500.9
XRL6   load2_1   load2_2   GND   sky130_fd_pr__res_high_po   w=0.35 l=500.9
XRL7   load2_2   load2_3   GND   sky130_fd_pr__res_high_po   w=0.35 l=500.9
XRL8   load2_3   GND       GND   sky130_fd_pr__res_high_po   w=0.35 l=500.9

* ---------------------------------------------------------------------------
* Comparator, mode_cmp's two stages
* ---------------------------------------------------------------------------

* small pair to keep D1 and D2 light, its offset divided by the gain ahead
XC1    M1    D2    TAIL2 TAIL2 sky130_fd_pr__pfet_g5v0d10v5 w=3   l=3   nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58
XC2    M2    D1    TAIL2 TAIL2 sky130_fd_pr__pfet_g5v0d10v5 w=3   l=3   nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58

* mirror load, long for a low gm against the pair's
XN1    M1    M1    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8   nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58
XN2    M2    M1    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8   nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58

* small gate to keep M2 light
XN3    O2    M2    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58

* inverter on VDD18, pfet three times wider against its low drive at 1.62 V
XN5    OV    O2    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58
XP5    OV    O2    VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58

* ---------------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------------

Cwire_tap   TAP   GND  15f
Cwire_tail  TAIL  GND  10f
Cwire_d1    D1    GND  15f
Cwire_d2    D2    GND  15f
Cwire_tail2 TAIL2 GND  3f
Cwire_m1    M1    GND  3f
Cwire_m2    M2    GND  3f
Cwire_o2    O2    GND  5f

.ends ov_cmp
