* ---------------------------------------------------------------------------
* ramp.spice  sawtooth on a resistor pedestal
* ---------------------------------------------------------------------------

.subckt ramp VIN GND VDD18 IB OSC_EN CLK RAMP VLO

* ---------------------------------------------------------------------------
* Bias reference
* ---------------------------------------------------------------------------

* self-biased cascode, four 0.25 uA units of W/L 4/8 in strong inversion
XPref1     ref_mid     mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58
XPref2     ref_mid     mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58
XPref3     ref_mid     mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58
XPref4     ref_mid     mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58
XPrefc     mirror      IB     ref_mid     VIN  sky130_fd_pr__pfet_g5v0d10v5 w=32   l=2   ad=9.28   as=9.28   pd=64.58  ps=64.58
XRcas      mirror      IB     GND              sky130_fd_pr__res_high_po    w=0.35 l=350

* IB is the foot of the self-biased cascode; the bias block sinks 1 uA here

* ---------------------------------------------------------------------------
* OSC_EN level shift
* ---------------------------------------------------------------------------

XPen18     en_low18    OSC_EN      VDD18       VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=0.58   as=0.58   pd=4.58   ps=4.58
XNen18     en_low18    OSC_EN      GND         GND  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58

XNshifta   shift_a     OSC_EN      GND         GND  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 ad=1.16   as=1.16   pd=8.58   ps=8.58
XNshiftb   shift_b     en_low18    GND         GND  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 ad=1.16   as=1.16   pd=8.58   ps=8.58
XPshifta   shift_a     shift_b     VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPshiftb   shift_b     shift_a     VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2   ad=0.1218 as=0.1218 pd=1.42   ps=1.42

XPstop     stop        shift_b     VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58   as=0.58   pd=4.58   ps=4.58
XNstop     stop        shift_b     GND         GND  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58

* ---------------------------------------------------------------------------
* Ramp
* ---------------------------------------------------------------------------

* 5 uA in twenty units, cascoded for the ratio to the valley copy
XPramp1    ramp_mid    mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58
XPramp2    ramp_mid    mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58
XPramp3    ramp_mid    mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58
XPramp4    ramp_mid    mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58
XPramp5    ramp_mid    mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58
XPramp6    ramp_mid    mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58
XPramp7    ramp_mid    mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58
XPramp8    ramp_mid    mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58
XPramp9    ramp_mid    mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58
XPramp10   ramp_mid    mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58
XPramp11   ramp_mid    mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58
XPramp12   ramp_mid    mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58
XPramp13   ramp_mid    mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58
XPramp14   ramp_mid    mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58
XPramp15   ramp_mid    mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58
XPramp16   ramp_mid    mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58
XPramp17   ramp_mid    mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58
XPramp18   ramp_mid    mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58
XPramp19   ramp_mid    mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58
XPramp20   ramp_mid    mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58
XPramps    ramp_cas    stop        ramp_mid    VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 ad=1.16   as=1.16   pd=8.58   ps=8.58
XPrampc    RAMP        IB     ramp_cas    VIN  sky130_fd_pr__pfet_g5v0d10v5 w=120  l=6   ad=34.8   as=34.8   pd=240.58 ps=240.58

* 13.6 pF gives 0.6 V in 1.63 us at 5 uA
XCramp     RAMP        pedestal    sky130_fd_pr__cap_mim_m3_1 w=82 l=82
Cwire_RAMP RAMP        GND         20f

* wide reset switch settles the capacitor within a few ns at VDD18 drive
XNreset    RAMP        CLK         pedestal    GND  sky130_fd_pr__nfet_g5v0d10v5 w=25   l=0.5 ad=7.25   as=7.25   pd=50.58  ps=50.58

* ---------------------------------------------------------------------------
* Pedestal
* ---------------------------------------------------------------------------

* 60 kOhm unit carries the whole ramp current, 0.3 V
XRped      pedestal    pedestal_foot GND            sky130_fd_pr__res_high_po    w=1    l=188
XNfoot     pedestal_foot OSC_EN    GND         GND  sky130_fd_pr__nfet_g5v0d10v5 w=20   l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58
* 10 pF takes the load's charge at each reset
XCpedestal pedestal    GND         sky130_fd_pr__cap_mim_m3_1 w=71 l=71
Cwire_pedestal pedestal GND        5f

* ---------------------------------------------------------------------------
* Valley copy
* ---------------------------------------------------------------------------

* one unit of current into twenty units of resistance
XPvalley   valley_mid  mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58
XPvalleyc  VLO         IB     valley_mid  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=24   l=6   ad=6.96   as=6.96   pd=48.58  ps=48.58

XRvalley1  VLO         valley1     GND              sky130_fd_pr__res_high_po    w=1    l=188
XRvalley2  valley1     valley2     GND              sky130_fd_pr__res_high_po    w=1    l=188
XRvalley3  valley2     valley3     GND              sky130_fd_pr__res_high_po    w=1    l=188
XRvalley4  valley3     valley4     GND              sky130_fd_pr__res_high_po    w=1    l=188
XRvalley5  valley4     valley5     GND              sky130_fd_pr__res_high_po    w=1    l=188
XRvalley6  valley5     valley6     GND              sky130_fd_pr__res_high_po    w=1    l=188
XRvalley7  valley6     valley7     GND              sky130_fd_pr__res_high_po    w=1    l=188
XRvalley8  valley7     valley8     GND              sky130_fd_pr__res_high_po    w=1    l=188
XRvalley9  valley8     valley9     GND              sky130_fd_pr__res_high_po    w=1    l=188
XRvalley10 valley9     valley10    GND              sky130_fd_pr__res_high_po    w=1    l=188
XRvalley11 valley10    valley11    GND              sky130_fd_pr__res_high_po    w=1    l=188
XRvalley12 valley11    valley12    GND              sky130_fd_pr__res_high_po    w=1    l=188
XRvalley13 valley12    valley13    GND              sky130_fd_pr__res_high_po    w=1    l=188
XRvalley14 valley13    valley14    GND              sky130_fd_pr__res_high_po    w=1    l=188
XRvalley15 valley14    valley15    GND              sky130_fd_pr__res_high_po    w=1    l=188
XRvalley16 valley15    valley16    GND              sky130_fd_pr__res_high_po    w=1    l=188
XRvalley17 valley16    valley17    GND              sky130_fd_pr__res_high_po    w=1    l=188
XRvalley18 valley17    valley18    GND              sky130_fd_pr__res_high_po    w=1    l=188
XRvalley19 valley18    valley19    GND              sky130_fd_pr__res_high_po    w=1    l=188
XRvalley20 valley19    valley_foot GND              sky130_fd_pr__res_high_po    w=1    l=188

* always-on copy of the pedestal foot switch at 1/20 width
XNvfoot    valley_foot VDD18       GND         GND  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58

* 0.5 pF holds VLO against the mode comparator's kickback
XCvalley   VLO         GND         sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Cwire_VLO  VLO         GND         20f

* While stopped the pedestal rests on VLO, so the first ramp starts at the valley
XNlink     pedestal    en_low18    VLO         GND  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58

.ends ramp
