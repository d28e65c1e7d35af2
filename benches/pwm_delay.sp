pwm_delay: pwm_cmp delay at 20 mV overdrive across the sawtooth range
* ---------------------------------------------------------------------------
* pwm_delay.sp  pwm_cmp delay across the sawtooth range
* ---------------------------------------------------------------------------

.param vod = 0.02
.param cm_low = 0.3 cm_mid = 0.6 cm_high = 0.9

* ---------------------------------------------------------------------------
* Supplies, bias and enable
* ---------------------------------------------------------------------------

Vvin        vin           0          {vdd}
Vvdd18      vdd18         0          {vdd18}

Ibias_low   ib_low        0          dc 1u
Rbias_low   ib_low        0          20meg
Cbias_low   ib_low        0          1p
Ibias_mid   ib_mid        0          dc 1u
Rbias_mid   ib_mid        0          20meg
Cbias_mid   ib_mid        0          1p
Ibias_high  ib_high       0          dc 1u
Rbias_high  ib_high       0          20meg
Cbias_high  ib_high       0          1p

Ven         en_src        0          {vdd18}
Ren         en_src        en         1k

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------

* RAMP steps 40 mV through VC at 2 us and back at 4 us, 2 ns edges
Vinp_low    inp_low_src   0  pwl(0 {cm_low-vod}  2u {cm_low-vod}  2.002u {cm_low+vod}  4u {cm_low+vod}  4.002u {cm_low-vod})
Vinp_mid    inp_mid_src   0  pwl(0 {cm_mid-vod}  2u {cm_mid-vod}  2.002u {cm_mid+vod}  4u {cm_mid+vod}  4.002u {cm_mid-vod})
Vinp_high   inp_high_src  0  pwl(0 {cm_high-vod} 2u {cm_high-vod} 2.002u {cm_high+vod} 4u {cm_high+vod} 4.002u {cm_high-vod})
Rinp_low    inp_low_src   inp_low    2k
Rinp_mid    inp_mid_src   inp_mid    2k
Rinp_high   inp_high_src  inp_high   2k

* VC with the error amplifier's output impedance and the network's capacitance
Vinn_low    inn_low_src   0          {cm_low}
Vinn_mid    inn_mid_src   0          {cm_mid}
Vinn_high   inn_high_src  0          {cm_high}
Rinn_low    inn_low_src   inn_low    10k
Rinn_mid    inn_mid_src   inn_mid    10k
Rinn_high   inn_high_src  inn_high   10k
Cinn_low    inn_low       0          1p
Cinn_mid    inn_mid       0          1p
Cinn_high   inn_high      0          1p

* ---------------------------------------------------------------------------
* Devices under test
* ---------------------------------------------------------------------------

Xlow        vin 0 vdd18 ib_low  en inp_low  inn_low  out_low   pwm_cmp
Xmid        vin 0 vdd18 ib_mid  en inp_mid  inn_mid  out_mid   pwm_cmp
Xhigh       vin 0 vdd18 ib_high en inp_high inn_high out_high  pwm_cmp

* hd cell input and 20 fF of route
Cload_low   out_low       0          22.3f
Cload_mid   out_mid       0          22.3f
Cload_high  out_high      0          22.3f

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

.csparam half = {vdd18/2}
.csparam cm_low = {cm_low}
.csparam cm_mid = {cm_mid}
.csparam cm_high = {cm_high}

.control
save v(inp_low) v(inp_mid) v(inp_high) v(out_low) v(out_mid) v(out_high)
tran 1n 6u

meas tran rise_low  trig v(inp_low)  val=$&cm_low  rise=1 targ v(out_low)  val=$&half rise=1 td=1.9u
meas tran fall_low  trig v(inp_low)  val=$&cm_low  fall=1 targ v(out_low)  val=$&half fall=1 td=3.9u
meas tran rise_mid  trig v(inp_mid)  val=$&cm_mid  rise=1 targ v(out_mid)  val=$&half rise=1 td=1.9u
meas tran fall_mid  trig v(inp_mid)  val=$&cm_mid  fall=1 targ v(out_mid)  val=$&half fall=1 td=3.9u
meas tran rise_high trig v(inp_high) val=$&cm_high rise=1 targ v(out_high) val=$&half rise=1 td=1.9u
meas tran fall_high trig v(inp_high) val=$&cm_high fall=1 targ v(out_high) val=$&half fall=1 td=3.9u

let rise_ns  = 1e9*max(max(rise_low, rise_mid), rise_high)
let fall_ns  = 1e9*max(max(fall_low, fall_mid), fall_high)
let delay_ns = max(rise_ns, fall_ns)
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "delay_ns = $&delay_ns"
.endc

.end
