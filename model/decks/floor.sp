floor: VC floor in automatic and forced mode
* ---------------------------------------------------------------------------
* floor.sp  VC floor in automatic and forced mode
* ---------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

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
VHOLD      hold_src    0           0
RHOLD      hold_src    hold        1k

* MODE low for 25 us, then high
VMODE      mode_src    0           pwl(0 0 25u 0 25.002u {vdd18})
RMODE      mode_src    mode        1k

* stopped oscillator: OSC_EN low, CLK high
VEN        en_src      0           0
REN        en_src      osc_en      1k
VCLK       clk_src     0           {vdd18}
RCLK       clk_src     clk         1k

* VOUT 30 mV high, so VC rests on the floor
VOUTS      vout_src    0           1.83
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
Cwire_vc   vc          0           30f
Cwire_vlo  vlo         0           20f

.ic v(vc)=0.38

.control
save v(vc) v(vlo)
tran 10n 50u 0 50n
meas tran floor_auto_vc avg v(vc) from=20u to=25u
meas tran floor_auto_vlo avg v(vlo) from=20u to=25u
meas tran floor_forced_vc avg v(vc) from=45u to=50u
meas tran floor_forced_vlo avg v(vlo) from=45u to=50u
let floor_auto_v = floor_auto_vc - floor_auto_vlo
let floor_forced_v = floor_forced_vc - floor_forced_vlo
print floor_auto_v floor_forced_v
.endc
.end
