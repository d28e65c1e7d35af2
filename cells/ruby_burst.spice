* ----------------------------------------------------------------------------
* ruby_burst.spice  buck controller top level
* ----------------------------------------------------------------------------
.subckt ruby_burst VIN PVIN VDD18 GND PGND SW VOUT VREF IBIAS CE MODE

XBIAS  VIN GND VDD18 IBIAS CE ib_ea ib_osc ib_ramp ib_pwm ib_mode ib_ov bias_ok bias
XFILT  VOUT fb vc GND loop_filter
XEA    VIN GND VDD18 ib_ea VREF fb vc hold vlo MODE vc error_amp
XOSC   VIN GND VDD18 ib_osc VREF osc_en clk osc
XRAMP  VIN GND VDD18 ib_ramp osc_en clk ramp vlo ramp
XPWM   VIN GND VDD18 ib_pwm osc_en ramp vc pwm_off pwm_cmp
XMODE  VIN GND VDD18 ib_mode vc vlo heavy mode_cmp
XOV    VIN GND VDD18 ib_ov VOUT VREF ov ov_cmp
XCTRL  clk pwm_off heavy MODE CE bias_ok ov gate_on osc_en hold VDD18 GND ruby_ctrl
XDRV   PVIN GND PGND VDD18 gate_on SW gate_drv

* wire estimate
Cwire_vc      vc      GND 30f
Cwire_fb      fb      GND 20f
Cwire_ramp    ramp    GND 20f
Cwire_vlo     vlo     GND 20f
Cwire_clk     clk     GND 20f
Cwire_osc_en  osc_en  GND 20f
Cwire_pwm_off pwm_off GND 20f
Cwire_heavy   heavy   GND 20f
Cwire_ov      ov      GND 20f
Cwire_gate_on gate_on GND 20f
Cwire_hold    hold    GND 20f
Cwire_bias_ok bias_ok GND 20f
.ends ruby_burst
