regulation: output set by the error amplifier and its divider
* ---------------------------------------------------------------------------
* regulation.sp  output set by the error amplifier and its divider
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies, reference and bias
* ---------------------------------------------------------------------------

Vvin        vin          0            {vdd}
Vvdd18      vdd18        0            {vdd18}
Vhold       hold_drive   0            0
Rhold       hold_drive   hold         1k
Vmode       mode_drive   0            0
Rmode       mode_drive   mode         1k
Vce         ce_drive     0            {vdd18}
Rce         ce_drive     ce           1k

Vref        vref_source  0            0.8
Rref        vref_source  vref_r       5k
Vmref       vref_r       vref         0
Cref        vref         0            10p

Ibias       0            ibias        dc 1u
Rbias       ibias        0            20meg
Cbias       ibias        0            1p

Xbias       vin 0 vdd18 ibias ce ib_ea ib_osc ib_ramp ib_pwm ib_mode ib_ov bias_ok bias

* the other blocks' bias diodes
Xdiode_osc  ib_osc  ib_osc  vin vin sky130_fd_pr__pfet_g5v0d10v5 l=4 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdiode_ramp ib_ramp ib_ramp vin vin sky130_fd_pr__pfet_g5v0d10v5 l=4 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdiode_pwm  ib_pwm  ib_pwm  vin vin sky130_fd_pr__pfet_g5v0d10v5 l=4 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdiode_mode ib_mode ib_mode vin vin sky130_fd_pr__pfet_g5v0d10v5 l=4 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdiode_ov   ib_ov   ib_ov   vin vin sky130_fd_pr__pfet_g5v0d10v5 l=4 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* Amplifier in its network
* ---------------------------------------------------------------------------

* VLO as the ramp's valley copy drives it
Vvlo        vlo_source   0            0.3
Rvlo        vlo_source   vlo          310k

Xamp        vin 0 vdd18 ib_ea vref fb vc hold vlo mode vc  error_amp
Xnetwork    vout fb vc 0               loop_filter

* both comparators' gates on VC
Cnext       vc           0            0.2p

* ---------------------------------------------------------------------------
* Power stage and board
* ---------------------------------------------------------------------------

* The modulator and the LC filter, reduced to their DC gain from VC to VOUT
* (VIN over the 0.6 V ramp) around the duty that gives 1.8 V
Eservo      vout_drive   0            vol='1.8 + {vdd}/0.6*(v(vc) - 0.3 - 0.6*1.8/{vdd})'
Rservo      vout_drive   vout         50m

.control
save v(vout) v(fb) v(vc) v(vref) i(Vmref)
op
let vout_v = v(vout)
let fb_error_mv = (v(fb) - v(vref))*1e3
let vc_v = v(vc)
let vref_pin_ua = abs(i(Vmref))*1e6
echo "vout_v = $&vout_v"
echo "fb_error_mv = $&fb_error_mv"
echo "vc_v = $&vc_v"
echo "vref_pin_ua = $&vref_pin_ua"
.endc

.end
