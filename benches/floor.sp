floor: VC floor against the mode trip, idle converter state
* ---------------------------------------------------------------------------
* floor.sp  VC floor against the mode trip
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and pins
* ---------------------------------------------------------------------------

VIN        vin         0           {vdd}
VDD18      vdd18       0           {vdd18}
VREFS      vref_src    0           0.8
RREF       vref_src    vref        5k
CREF       vref        0           10p
IBS        0           ibias       1u
RBS        ibias       0           20meg
CBS        ibias       0           1p
VCE        ce_src      0           {vdd18}
RCE        ce_src      ce          1k
VMODE      mode_src    0           0
RMODE      mode_src    mode        1k
VHOLD      hold_src    0           0
RHOLD      hold_src    hold        1k

* stopped oscillator: OSC_EN low, CLK high
VEN        en_src      0           0
REN        en_src      osc_en      1k
VCLK       clk_src     0           {vdd18}
RCLK       clk_src     clk         1k

* VOUT 30 mV high until 30 us, so VC rests on the floor, then a slow fall
* to 40 mV low walks VC up through the mode trip, whatever the offset
VOUTS      vout_src    0           pwl(0 1.83 30u 1.83 70u 1.76)
ROUT       vout_src    vout        10m

* ---------------------------------------------------------------------------
* Blocks in their idle state
* ---------------------------------------------------------------------------

XBIAS      vin 0 vdd18 ibias ce ib_ea ib_osc ib_ramp ib_pwm ib_mode ib_ov bias_ok bias
XFILT      vout fb vc 0 loop_filter
XEA        vin 0 vdd18 ib_ea vref fb vc hold vlo mode vc error_amp
XRAMP      vin 0 vdd18 ib_ramp osc_en clk ramp vlo ramp
XPWM       vin 0 vdd18 ib_pwm osc_en ramp vc pwm_off pwm_cmp
XMODE      vin 0 vdd18 ib_mode vc vlo heavy mode_cmp

* the oscillator's and ov_cmp's bias diodes, and the logic inputs
XLOSC      ib_osc ib_osc vin vin sky130_fd_pr__pfet_g5v0d10v5 l=4 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOV       ib_ov ib_ov vin vin sky130_fd_pr__pfet_g5v0d10v5 l=4 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
CPWM       pwm_off     0           25f
CHVY       heavy       0           25f

.ic v(vc)=0.38

.control
save v(vc) v(vlo) v(heavy) v(vout) v(xea.stage1) v(xea.auto_a)
tran 10n 100u 0 50n

meas tran floor_v avg v(vc) from=25u to=30u
meas tran vlo_v avg v(vlo) from=25u to=30u
meas tran trip_s when v(heavy)=0.8 rise=1 td=30u
meas tran trip_v find v(vc) at=trip_s
meas tran vlo_trip_v find v(vlo) at=trip_s
let floor_mv = (floor_v - vlo_v)*1e3
let trip_mv = (trip_v - vlo_trip_v)*1e3
let margin_mv = trip_mv - floor_mv
echo "floor_mv = $&floor_mv"
echo "trip_mv = $&trip_mv"
echo "margin_mv = $&margin_mv"
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vc) v(vlo) v(heavy) v(vout) v(xea.stage1) v(xea.auto_a)
.endc
.end
