* ---------------------------------------------------------------------------
* bias.spice  bias current mirrors, enable and BIAS_OK
* ---------------------------------------------------------------------------

.subckt bias VIN GND VDD18 IBIAS CE IB_EA IB_OSC IB_RAMP IB_PWM IB_MODE IB_OV BIAS_OK

* ---------------------------------------------------------------------------
* Enable
* ---------------------------------------------------------------------------

* CE low grounds the mirror gate and parks the IBIAS source at the pin
XMCEP     ceb       CE        VDD18     VDD18  sky130_fd_pr__pfet_g5v0d10v5 w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMCEN     ceb       CE        GND       GND    sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMOFF     IBIAS     ceb       GND       GND    sky130_fd_pr__nfet_g5v0d10v5 w=2     l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58

* ---------------------------------------------------------------------------
* Input diode
* ---------------------------------------------------------------------------

* Two strings of two units in strong inversion, W/L 0.4 in all, so the pin
* sits near 1.0 V and the oscillator's copy matches to about 0.3 %
XMD1a     IBIAS     IBIAS     in_a      GND    sky130_fd_pr__nfet_g5v0d10v5 w=8     l=20   ad=2.32   as=2.32   pd=16.58  ps=16.58
XMD1b     in_a      IBIAS     GND       GND    sky130_fd_pr__nfet_g5v0d10v5 w=8     l=20   ad=2.32   as=2.32   pd=16.58  ps=16.58
XMD2a     IBIAS     IBIAS     in_b      GND    sky130_fd_pr__nfet_g5v0d10v5 w=8     l=20   ad=2.32   as=2.32   pd=16.58  ps=16.58
XMD2b     in_b      IBIAS     GND       GND    sky130_fd_pr__nfet_g5v0d10v5 w=8     l=20   ad=2.32   as=2.32   pd=16.58  ps=16.58

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------

* The copies load IBIAS with about 4 pF, which 1 uA alone takes 5 us to
* settle. A pfet from VDD18 lifts IBIAS until a small copy pulls det low
* near 0.9 V. CE low holds det low, so it never fights XMOFF.
XMSPU1    det       ceb       det_pu1   VDD18  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMSPU2    det_pu1   ceb       det_pu2   VDD18  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMSPU3    det_pu2   ceb       det_pu3   VDD18  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMSPU4    det_pu3   ceb       VDD18     VDD18  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMSCE     det       ceb       GND       GND    sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMSDET    det       IBIAS     GND       GND    sky130_fd_pr__nfet_g5v0d10v5 w=2     l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSIP     sup_g     det       VDD18     VDD18  sky130_fd_pr__pfet_g5v0d10v5 w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMSIN     sup_g     det       GND       GND    sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMSUP     IBIAS     sup_g     VDD18     VDD18  sky130_fd_pr__pfet_g5v0d10v5 w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58

* ---------------------------------------------------------------------------
* Cascode bias
* ---------------------------------------------------------------------------

* A half-current string into a pfet mirror feeds a cascode replica on a
* weak-inversion diode, so each copy's string sees about 0.7 V
XMCNa     pcg       IBIAS     cn_a      GND    sky130_fd_pr__nfet_g5v0d10v5 w=4     l=10   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMCNb     cn_a      IBIAS     GND       GND    sky130_fd_pr__nfet_g5v0d10v5 w=4     l=10   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMCP1     pcg       pcg       VIN       VIN    sky130_fd_pr__pfet_g5v0d10v5 w=4     l=4    ad=1.16   as=1.16   pd=8.58   ps=8.58
XMCP2     vcasn     pcg       VIN       VIN    sky130_fd_pr__pfet_g5v0d10v5 w=4     l=4    ad=1.16   as=1.16   pd=8.58   ps=8.58
XMCG2     vcasn     vcasn     cgm       GND    sky130_fd_pr__nfet_g5v0d10v5 w=5     l=1    ad=1.45   as=1.45   pd=10.58  ps=10.58
XMCG1     cgm       cgm       GND       GND    sky130_fd_pr__nfet_g5v0d10v5 w=20    l=2    ad=5.8    as=5.8    pd=40.58  ps=40.58

* ---------------------------------------------------------------------------
* Output copies
* ---------------------------------------------------------------------------

* 1 uA each, one string of two units, cascoded against VIN. Their W is
* trimmed so that the string tracks the input diode within 0.4 % over corners.
XMEAa     cea       IBIAS     ea_a      GND    sky130_fd_pr__nfet_g5v0d10v5 w=9.57  l=12   ad=2.7753 as=2.7753 pd=19.72  ps=19.72
XMEAb     ea_a      IBIAS     GND       GND    sky130_fd_pr__nfet_g5v0d10v5 w=9.57  l=12   ad=2.7753 as=2.7753 pd=19.72  ps=19.72
XMEAC     IB_EA     vcasn     cea       GND    sky130_fd_pr__nfet_g5v0d10v5 w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
XMRAa     cra       IBIAS     ra_a      GND    sky130_fd_pr__nfet_g5v0d10v5 w=9.57  l=12   ad=2.7753 as=2.7753 pd=19.72  ps=19.72
XMRAb     ra_a      IBIAS     GND       GND    sky130_fd_pr__nfet_g5v0d10v5 w=9.57  l=12   ad=2.7753 as=2.7753 pd=19.72  ps=19.72
XMRAC     IB_RAMP   vcasn     cra       GND    sky130_fd_pr__nfet_g5v0d10v5 w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
XMPWa     cpw       IBIAS     pw_a      GND    sky130_fd_pr__nfet_g5v0d10v5 w=9.57  l=12   ad=2.7753 as=2.7753 pd=19.72  ps=19.72
XMPWb     pw_a      IBIAS     GND       GND    sky130_fd_pr__nfet_g5v0d10v5 w=9.57  l=12   ad=2.7753 as=2.7753 pd=19.72  ps=19.72
XMPWC     IB_PWM    vcasn     cpw       GND    sky130_fd_pr__nfet_g5v0d10v5 w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
XMMOa     cmo       IBIAS     mo_a      GND    sky130_fd_pr__nfet_g5v0d10v5 w=9.57  l=12   ad=2.7753 as=2.7753 pd=19.72  ps=19.72
XMMOb     mo_a      IBIAS     GND       GND    sky130_fd_pr__nfet_g5v0d10v5 w=9.57  l=12   ad=2.7753 as=2.7753 pd=19.72  ps=19.72
XMMOC     IB_MODE   vcasn     cmo       GND    sky130_fd_pr__nfet_g5v0d10v5 w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
XMOVa     cov       IBIAS     ov_a      GND    sky130_fd_pr__nfet_g5v0d10v5 w=9.57  l=12   ad=2.7753 as=2.7753 pd=19.72  ps=19.72
XMOVb     ov_a      IBIAS     GND       GND    sky130_fd_pr__nfet_g5v0d10v5 w=9.57  l=12   ad=2.7753 as=2.7753 pd=19.72  ps=19.72
XMOVC     IB_OV     vcasn     cov       GND    sky130_fd_pr__nfet_g5v0d10v5 w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58

* Oscillator copy, the input diode's own geometry for the frequency's
* matching. Its gates sit on IBIAS unfiltered, so that kicks there move it
* as they move the diode; behind an RC filter it lost 1.5 % to a hard kick.
* The cascode gate is filtered against kicks from the other cascodes.
XROSC     vcasn     osc_cas   GND              sky130_fd_pr__res_high_po      w=0.35  l=220
XCOSC     osc_cas   GND                        sky130_fd_pr__cap_mim_m3_1   w=10    l=10
XMOS1a    cos       IBIAS     os_a      GND    sky130_fd_pr__nfet_g5v0d10v5 w=8     l=20   ad=2.32   as=2.32   pd=16.58  ps=16.58
XMOS1b    os_a      IBIAS     GND       GND    sky130_fd_pr__nfet_g5v0d10v5 w=8     l=20   ad=2.32   as=2.32   pd=16.58  ps=16.58
XMOS2a    cos       IBIAS     os_b      GND    sky130_fd_pr__nfet_g5v0d10v5 w=8     l=20   ad=2.32   as=2.32   pd=16.58  ps=16.58
XMOS2b    os_b      IBIAS     GND       GND    sky130_fd_pr__nfet_g5v0d10v5 w=8     l=20   ad=2.32   as=2.32   pd=16.58  ps=16.58
XMOSC     IB_OSC    osc_cas   cos       GND    sky130_fd_pr__nfet_g5v0d10v5 w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58

* ---------------------------------------------------------------------------
* Bias-good detector
* ---------------------------------------------------------------------------

* A half-current string against a weak pull-up to VDD18 (about 0.1 uA),
* with a hold-off capacitor in two plates, so BIAS_OK rises about 10 us after
* CE. That covers the ramp's VLO, which HOLD's floor needs settled. CE low
* resets the hold-off at once.
XMOKa     okn       IBIAS     ok_a      GND    sky130_fd_pr__nfet_g5v0d10v5 w=4     l=10   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMOKb     ok_a      IBIAS     GND       GND    sky130_fd_pr__nfet_g5v0d10v5 w=4     l=10   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMOKP1    okn       GND       okm       VDD18  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMOKP2    okm       GND       VDD18     VDD18  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XCOK1     okn       GND                        sky130_fd_pr__cap_mim_m3_1   w=28.28 l=28.28
XCOK2     okn       GND                        sky130_fd_pr__cap_mim_m3_1   w=28.28 l=28.28
XMOKR     okn       CE        VDD18     VDD18  sky130_fd_pr__pfet_g5v0d10v5 w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMOIP     BIAS_OK   okn       VDD18     VDD18  sky130_fd_pr__pfet_g5v0d10v5 w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMOIN     BIAS_OK   okn       GND       GND    sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ---------------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------------

Cwire_ibias         IBIAS     GND       20f
Cwire_vcasn         vcasn     GND       30f
Cwire_ib_ea         IB_EA     GND       20f
Cwire_ib_osc        IB_OSC    GND       20f
Cwire_ib_ramp       IB_RAMP   GND       20f
Cwire_ib_pwm        IB_PWM    GND       20f
Cwire_ib_mode       IB_MODE   GND       20f
Cwire_ib_ov         IB_OV     GND       20f
Cwire_bias_ok       BIAS_OK   GND       10f

.ends bias
