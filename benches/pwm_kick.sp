pwm_kick: pwm_cmp kickback on VC at the ramp reset
* ---------------------------------------------------------------------------
* pwm_kick.sp  pwm_cmp kickback on VC at the ramp reset
* ---------------------------------------------------------------------------

.include cells/bias.spice
.include cells/osc.spice
.include cells/ramp.spice
.include cells/error_amp.spice
.include cells/loop_filter.spice
.include cells/mode_cmp.spice

.param vset = 0.6

* ---------------------------------------------------------------------------
* Supplies, reference and bias
* ---------------------------------------------------------------------------

Vvin        vin          0            {vdd}
Vvdd18      vdd18        0            {vdd18}
Vce         ce_src       0            {vdd18}
Rce         ce_src       ce           1k
Vhold       hold_src     0            0
Rhold       hold_src     hold         1k
Vmode       mode_src     0            0
Rmode       mode_src     mode         1k

Vref        vref_src     0            0.8
Rref        vref_src     vref         5k
Cref        vref         0            10p

Ibias       0            ibias        dc 1u
Rbias       ibias        0            20meg
Cbias       ibias        0            1p

* oscillator stopped through the operating point, as after a burst
Ven         en_src       0            pwl(0 0 1u 0 1.002u {vdd18})
Ren         en_src       osc_en       1k

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------

Xbias       vin 0 vdd18 ibias ce ib_ea ib_osc ib_ramp ib_pwm ib_mode ib_ov bias_ok  bias
Xosc        vin 0 vdd18 ib_osc vref osc_en clk                               osc
Xramp       vin 0 vdd18 ib_ramp osc_en clk ramp vlo                          ramp
Xamp        vin 0 vdd18 ib_ea vref fb vc hold vlo mode vc                      error_amp
Xnetwork    vout fb vc 0                                                     loop_filter
Xpwm        vin 0 vdd18 ib_pwm osc_en ramp vc pwm_off                        pwm_cmp
Xmode       vin 0 vdd18 ib_mode vc vlo heavy                                 mode_cmp

* top-level wires and logic inputs
Cwire_vc    vc           0            30f
Cwire_fb    fb           0            20f
Cwire_ramp  ramp         0            20f
Cwire_vlo   vlo          0            20f
Cwire_clk   clk          0            45f
Cnext_pwm   pwm_off      0            25f
Cnext_mode  heavy        0            25f

* ---------------------------------------------------------------------------
* VOUT servo
* ---------------------------------------------------------------------------

* VOUT follows VC through a 1e9 s low-pass, which puts VC at vset in the
* operating point and then holds VOUT still through the transient.
Ebuffer     vc_copy      0            vc 0 1
Rslow       vc_copy      vc_slow      1g
Cslow       vc_slow      0            1
Eservo      vout         0            vol='1.8 + 4*(v(vc_slow) - vset)'

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

.control
save v(vc) v(ramp) v(clk) v(pwm_off) v(vout)
tran 1n 10u 0 5n
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vc) v(ramp) v(clk) v(pwm_off)

* third and fourth resets, VC just before against its lowest point after
meas tran reset_3 when v(clk)=0.9 rise=3
meas tran reset_4 when v(clk)=0.9 rise=4
let before_3 = reset_3 - 20n
let after_3  = reset_3 + 400n
let before_4 = reset_4 - 20n
let after_4  = reset_4 + 400n
meas tran vc_ref_3 find v(vc) at=$&before_3
meas tran vc_min_3 min  v(vc) from=$&reset_3 to=$&after_3
meas tran vc_ref_4 find v(vc) at=$&before_4
meas tran vc_min_4 min  v(vc) from=$&reset_4 to=$&after_4
let kick_mv = 1e3*max(vc_ref_3 - vc_min_3, vc_ref_4 - vc_min_4)
let vc_v    = vc_ref_4
echo "kick_mv = $&kick_mv"
echo "vc_v = $&vc_v"
.endc

.end
