bias_check: bias copies and BIAS_OK after CE
* ----------------------------------------------------------------------------
* bias_check.sp  bias copies and BIAS_OK after CE
* ----------------------------------------------------------------------------

* supplies and pins
VIN   vin   0 {vdd}
VDD18 vdd18 0 {vdd18}
IBS   0 ibias 1u
RBS   ibias 0 20meg
CBS   ibias 0 1p
VCE   ce_src 0 pwl(0 0 2u 0 2.002u {vdd18})
RCE   ce_src ce 1k

XBIAS vin 0 vdd18 ibias ce ib1 ib2 ib3 ib4 ib5 ib6 bias_ok bias

* block diodes as loads, each read by its own ammeter
VA1 vin a1 0
VA2 vin a2 0
VA3 vin a3 0
VA4 vin a4 0
VA5 vin a5 0
VA6 vin a6 0
XL1 ib1 ib1 a1 a1 sky130_fd_pr__pfet_g5v0d10v5 l=4 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2 ib2 ib2 a2 a2 sky130_fd_pr__pfet_g5v0d10v5 l=4 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3 ib3 ib3 a3 a3 sky130_fd_pr__pfet_g5v0d10v5 l=4 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL4 ib4 ib4 a4 a4 sky130_fd_pr__pfet_g5v0d10v5 l=4 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL5 ib5 ib5 a5 a5 sky130_fd_pr__pfet_g5v0d10v5 l=4 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL6 ib6 ib6 a6 a6 sky130_fd_pr__pfet_g5v0d10v5 l=4 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The copies are read after the hold-off node has bottomed out near 20 us,
* because its half copy drops out of saturation there and nudges IBIAS.
.tran 10n 30u
.meas tran ib_ea_ua   avg par('1e6*i(VA1)') from=25u to=30u
.meas tran ib_osc_ua  avg par('1e6*i(VA2)') from=25u to=30u
.meas tran ib_ramp_ua avg par('1e6*i(VA3)') from=25u to=30u
.meas tran ib_pwm_ua  avg par('1e6*i(VA4)') from=25u to=30u
.meas tran ib_mode_ua avg par('1e6*i(VA5)') from=25u to=30u
.meas tran ib_ov_ua   avg par('1e6*i(VA6)') from=25u to=30u
.meas tran i_vin_ua avg par('-1e6*i(VIN)') from=25u to=30u
.meas tran i_vdd18_ua avg par('-1e6*i(VDD18)') from=25u to=30u
.meas tran ce_at   when v(ce)='vdd18/2' rise=1
.meas tran ok_at   when v(bias_ok)='vdd18/2' rise=1
.meas tran bias_ok_us param='(ok_at-ce_at)*1e6'
.meas tran ibias_pin_v avg v(ibias) from=25u to=30u

* ratio of each copy to the input diode's current, which is the source's
* 1 uA less what its 20 MOhm takes at the pin
.meas tran ib_in_ua param='1 - ibias_pin_v/20'
.meas tran copy_error_pct param='100*max(max(max(abs(ib_ea_ua/ib_in_ua-1), abs(ib_osc_ua/ib_in_ua-1)), max(abs(ib_ramp_ua/ib_in_ua-1), abs(ib_pwm_ua/ib_in_ua-1))), max(abs(ib_mode_ua/ib_in_ua-1), abs(ib_ov_ua/ib_in_ua-1)))'
.end
