* ----------------------------------------------------------------------------
* bias.spice  bias current mirrors, enable and BIAS_OK
* ----------------------------------------------------------------------------
.subckt bias VIN GND VDD18 IBIAS CE IB_EA IB_OSC IB_RAMP IB_PWM IB_MODE BIAS_OK

* enable
* CE low grounds the mirror gate, so every block loses its current and the
* IBIAS source is parked at the pin.
XMCEP ceb CE VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCEN ceb CE GND GND sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMOFF IBIAS ceb GND GND sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input diode
* W/L of 10 keeps the pin near 0.8 V, so the source's 20 MOhm takes little
XMD IBIAS IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 l=2 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode bias
* Half a unit copy into a pfet mirror, then a stack of half-size copies of
* the input diode and of an output cascode, so each output sits at the input
* diode's drain voltage.
XMCN1 pcg IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 l=2 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCP1 pcg pcg VIN VIN sky130_fd_pr__pfet_g5v0d10v5 l=4 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCP2 vcasn pcg VIN VIN sky130_fd_pr__pfet_g5v0d10v5 l=4 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCG2 vcasn vcasn cgm GND sky130_fd_pr__nfet_g5v0d10v5 l=1 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMCG1 cgm cgm GND GND sky130_fd_pr__nfet_g5v0d10v5 l=2 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output copies, 1 uA each
* Unit of the input diode, cascoded against the VIN swing of the block
* diodes (2.7 to 5.5 V).
XMEA  cea  IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 l=2 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMEAC IB_EA vcasn cea GND sky130_fd_pr__nfet_g5v0d10v5 l=1 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMOS  cos  IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 l=2 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMOSC IB_OSC vcasn cos GND sky130_fd_pr__nfet_g5v0d10v5 l=1 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMRA  cra  IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 l=2 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRAC IB_RAMP vcasn cra GND sky130_fd_pr__nfet_g5v0d10v5 l=1 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPW  cpw  IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 l=2 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPWC IB_PWM vcasn cpw GND sky130_fd_pr__nfet_g5v0d10v5 l=1 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMMO  cmo  IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 l=2 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMMOC IB_MODE vcasn cmo GND sky130_fd_pr__nfet_g5v0d10v5 l=1 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* bias-good detector
* Half a unit copy against a weak pull-up to VDD18 (about 0.1 uA), with a
* 3.7 pF hold-off, so BIAS_OK rises about 10 us after CE. That covers the
* ramp's VLO, which needs about 8 us to settle, because HOLD parks VC on a
* floor taken from VLO. CE low resets the hold-off at once.
XMOK  okn IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 l=2 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMOKP1 okn GND okm VDD18 sky130_fd_pr__pfet_g5v0d10v5 l=20 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMOKP2 okm GND VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 l=20 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCOK  okn GND sky130_fd_pr__cap_mim_m3_1 w=43 l=43
XMOKR okn CE VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOIP BIAS_OK okn VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOIN BIAS_OK okn GND GND sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire estimate
Cwire_ibias IBIAS GND 20f
Cwire_vcasn vcasn GND 30f
Cwire_ib_ea IB_EA GND 20f
Cwire_ib_osc IB_OSC GND 20f
Cwire_ib_ramp IB_RAMP GND 20f
Cwire_ib_pwm IB_PWM GND 20f
Cwire_ib_mode IB_MODE GND 20f
Cwire_bias_ok BIAS_OK GND 10f
.ends bias
