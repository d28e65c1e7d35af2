mode: mode threshold against the running sawtooth
* ----------------------------------------------------------------------------
* mode.sp  mode threshold against the running sawtooth
* ----------------------------------------------------------------------------

* supplies and pins
VIN   vin   0 {vdd}
VDD18 vdd18 0 {vdd18}
VREFS vref_src 0 0.8
RREF  vref_src vref 5k
CREF  vref 0 10p
IBS   0 ibias 1u
RBS   ibias 0 20meg
CBS   ibias 0 1p
VCE   ce_src 0 {vdd18}
RCE   ce_src ce 1k
VEN   en_src 0 pwl(0 0 8u 0 8.002u {vdd18})
REN   en_src osc_en 1k

* VC slowly up and down through the trip, 10 mV/us, from a low impedance
* because the row is the comparator's static threshold; the PWM comparator's
* kickback on the error amplifier's output is seen in the steady bench
VVC   vc_src 0 pwl(0 0.32 10u 0.32 30u 0.52 50u 0.32)
RVC   vc_src vc 100

XBIAS vin 0 vdd18 ibias ce ib_ea ib_osc ib_ramp ib_pwm ib_mode ib_ov bias_ok bias
XOSC  vin 0 vdd18 ib_osc vref osc_en clk osc
XRAMP vin 0 vdd18 ib_ramp osc_en clk ramp vlo ramp
XPWM  vin 0 vdd18 ib_pwm osc_en ramp vc pwm_off pwm_cmp
XMODE vin 0 vdd18 ib_mode vc vlo heavy mode_cmp

* bias diodes stand in for the error amplifier's and ov_cmp's loads
XLEA  ib_ea ib_ea vin vin sky130_fd_pr__pfet_g5v0d10v5 l=4 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOV  ib_ov ib_ov vin vin sky130_fd_pr__pfet_g5v0d10v5 l=4 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* next stages: logic inputs and wires
CPWM pwm_off 0 25f
CHVY heavy   0 25f
CCLK clk     0 25f

.control
set wr_singlescale
set wr_vecnames
save v(ramp) v(heavy) v(vc) v(vlo)
tran 5n 50u 0 20n
wrdata wave.txt v(ramp) v(heavy) v(vc) v(vlo)
.endc
.end
