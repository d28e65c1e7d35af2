* ---------------------------------------------------------------------------
* loop_filter.spice  output divider and type III compensation network
* ---------------------------------------------------------------------------

.subckt loop_filter VOUT FB VC GND

* ---------------------------------------------------------------------------
* Divider, 1 MOhm over 0.8 MOhm
* ---------------------------------------------------------------------------

* identical 200 kOhm units, so the 5 to 4 ratio holds to the unit match
XRTOP1    VOUT      top_1     GND   sky130_fd_pr__res_high_po   w=0.35 l=204.9
XRTOP2    top_1     top_2     GND   sky130_fd_pr__res_high_po   w=0.35 l=204.9
XRTOP3    top_2     top_3     GND   sky130_fd_pr__res_high_po   w=0.35 l=204.9
XRTOP4    top_3     top_4     GND   sky130_fd_pr__res_high_po   w=0.35 l=204.9
XRTOP5    top_4     FB        GND   sky130_fd_pr__res_high_po   w=0.35 l=204.9
XRBOT1    FB        bottom_1  GND   sky130_fd_pr__res_high_po   w=0.35 l=204.9
XRBOT2    bottom_1  bottom_2  GND   sky130_fd_pr__res_high_po   w=0.35 l=204.9
XRBOT3    bottom_2  bottom_3  GND   sky130_fd_pr__res_high_po   w=0.35 l=204.9
XRBOT4    bottom_3  GND       GND   sky130_fd_pr__res_high_po   w=0.35 l=204.9

* ---------------------------------------------------------------------------
* Input branch, zero 18 kHz and pole 450 kHz
* ---------------------------------------------------------------------------

* C3 8.84 pF, bottom plate on VOUT
XC3       lead      VOUT            sky130_fd_pr__cap_mim_m3_1  w=66.3 l=66.3
* R3 40 kOhm, a pole low enough to keep the amplifier's own loop stable
XR3       lead      FB        GND   sky130_fd_pr__res_high_po   w=0.35 l=39.2

* ---------------------------------------------------------------------------
* Feedback branch, zero 18 kHz and pole 1 MHz
* ---------------------------------------------------------------------------

* R4 1.0 MOhm
XR4       FB        integrate GND   sky130_fd_pr__res_high_po   w=0.35 l=1004
* C1 8.84 pF, bottom plate on VC
XC1       integrate VC              sky130_fd_pr__cap_mim_m3_1  w=66.3 l=66.3
* C2 0.16 pF, bottom plate on VC
XC2       FB        VC              sky130_fd_pr__cap_mim_m3_1  w=8.7 l=8.7

* ---------------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------------

Cwire_fb        FB         GND  20f
Cwire_lead      lead       GND  3f
Cwire_integrate integrate  GND  3f

.ends loop_filter
