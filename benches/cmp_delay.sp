pwm_cmp delay testbench
* ---------------------------------------------------------------------------
* cmp_delay.sp  comparator delays and pwm_cmp supply current
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------

Vvin        vin      0  {vdd}
Vvdd18      vdd18    0  {vdd18}

Ibias_low   ib_low   0  dc 1u
Rbias_low   ib_low   0  20meg
Cbias_low   ib_low   0  1p
Ibias_high  ib_high  0  dc 1u
Rbias_high  ib_high  0  20meg
Cbias_high  ib_high  0  1p
Ibias_mode  ib_mode  0  dc 1u
Rbias_mode  ib_mode  0  20meg
Cbias_mode  ib_mode  0  1p

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------

* EN low until the wake edge at 10 us
Ven         en_src   0   pwl(0 0 10u 0 10.002u {vdd18})
Ren         en_src   en  1k

* INP steps of 20 mV about INN (idle 2 to 4 us, wake 10.2 to 12 us, running 14 to 16 us)
.param vod = 0.02
.param cm_low = 0.35 cm_high = 0.9
Vinp_low    inp_low_src   0  pwl(0 {cm_low-vod}
+                                2u    {cm_low-vod}   2.002u  {cm_low+vod}   4u  {cm_low+vod}   4.002u  {cm_low-vod}
+                                10.2u {cm_low-vod}   10.202u {cm_low+vod}   12u {cm_low+vod}   12.002u {cm_low-vod}
+                                14u   {cm_low-vod}   14.002u {cm_low+vod}   16u {cm_low+vod}   16.002u {cm_low-vod})
Vinp_high   inp_high_src  0  pwl(0 {cm_high-vod}
+                                2u    {cm_high-vod}  2.002u  {cm_high+vod}  4u  {cm_high+vod}  4.002u  {cm_high-vod}
+                                10.2u {cm_high-vod}  10.202u {cm_high+vod}  12u {cm_high+vod}  12.002u {cm_high-vod}
+                                14u   {cm_high-vod}  14.002u {cm_high+vod}  16u {cm_high+vod}  16.002u {cm_high-vod})
Rinp_low    inp_low_src   inp_low   2k
Rinp_high   inp_high_src  inp_high  2k

* INN held at the common mode, as VC with its capacitance
Vinn_low    inn_low_src   0  {cm_low}
Vinn_high   inn_high_src  0  {cm_high}
Rinn_low    inn_low_src   inn_low   10k
Rinn_high   inn_high_src  inn_high  10k
Cinn_low    inn_low   0  1p
Cinn_high   inn_high  0  1p

* mode_cmp, VC stepped from 0.05 to 0.2 V above VLO, which clears the threshold
* by 50 mV or more at every corner
.param vlo = 0.3
Vinp_mode   inp_mode_src  0  pwl(0 {vlo+0.05}  2u {vlo+0.05}  2.002u {vlo+0.2}  4u {vlo+0.2}  4.002u {vlo+0.05})
Rinp_mode   inp_mode_src  inp_mode  10k
Vinn_mode   inn_mode_src  0  {vlo}
Rinn_mode   inn_mode_src  inn_mode  10k
Cinn_mode   inn_mode  0  1p

* ---------------------------------------------------------------------------
* Devices under test
* ---------------------------------------------------------------------------

Vsense_low   vin    vin_low     0
Vsense_high  vin    vin_high    0
V18_low      vdd18  vdd18_low   0
V18_high     vdd18  vdd18_high  0

Xlow   vin_low  0 vdd18_low  ib_low  en inp_low  inn_low  out_low  pwm_cmp
Xhigh  vin_high 0 vdd18_high ib_high en inp_high inn_high out_high pwm_cmp
Xmode  vin      0 vdd18      ib_mode    inp_mode inn_mode out_mode mode_cmp

* hd cell input and 20 fF of route
Cgate_low    out_low   0  2.3f
Cgate_high   out_high  0  2.3f
Croute_low   out_low   0  20f
Croute_high  out_high  0  20f
Cgate_mode   out_mode  0  2.3f
Croute_mode  out_mode  0  20f

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

.csparam half = {vdd18/2}
.csparam cm_low = {cm_low}
.csparam cm_high = {cm_high}
.csparam mode_mid = {vlo+0.125}
.save v(inp_low) v(inp_high) v(out_low) v(out_high) v(inp_mode) v(out_mode) i(Vsense_low) i(V18_low)

.control
tran 2n 19u

* running
meas tran rise_low   trig v(inp_low)  val=$&cm_low  rise=1 td=13.9u targ v(out_low)  val=$&half rise=1 td=13.9u
meas tran fall_low   trig v(inp_low)  val=$&cm_low  fall=1 td=15.9u targ v(out_low)  val=$&half fall=1 td=15.9u
meas tran rise_high  trig v(inp_high) val=$&cm_high rise=1 td=13.9u targ v(out_high) val=$&half rise=1 td=13.9u
meas tran fall_high  trig v(inp_high) val=$&cm_high fall=1 td=15.9u targ v(out_high) val=$&half fall=1 td=15.9u

* first steps after wake
meas tran wrise_low  trig v(inp_low)  val=$&cm_low  rise=1 td=10.1u targ v(out_low)  val=$&half rise=1 td=10.1u
meas tran wfall_low  trig v(inp_low)  val=$&cm_low  fall=1 td=11.9u targ v(out_low)  val=$&half fall=1 td=11.9u
meas tran wrise_high trig v(inp_high) val=$&cm_high rise=1 td=10.1u targ v(out_high) val=$&half rise=1 td=10.1u
meas tran wfall_high trig v(inp_high) val=$&cm_high fall=1 td=11.9u targ v(out_high) val=$&half fall=1 td=11.9u

* idle
meas tran irise_low  trig v(inp_low)  val=$&cm_low  rise=1 td=1.9u  targ v(out_low)  val=$&half rise=1 td=1.9u
meas tran ifall_low  trig v(inp_low)  val=$&cm_low  fall=1 td=3.9u  targ v(out_low)  val=$&half fall=1 td=3.9u
meas tran irise_high trig v(inp_high) val=$&cm_high rise=1 td=1.9u  targ v(out_high) val=$&half rise=1 td=1.9u
meas tran ifall_high trig v(inp_high) val=$&cm_high fall=1 td=3.9u  targ v(out_high) val=$&half fall=1 td=3.9u

* mode_cmp
meas tran mrise trig v(inp_mode) val=$&mode_mid rise=1 td=1.9u targ v(out_mode) val=$&half rise=1 td=1.9u
meas tran mfall trig v(inp_mode) val=$&mode_mid fall=1 td=3.9u targ v(out_mode) val=$&half fall=1 td=3.9u

* supply, VIN and VDD18 together, in both output states
let isupply = i(Vsense_low) + i(V18_low)
meas tran iidle_low  avg isupply from=1u  to=1.9u
meas tran iidle_high avg isupply from=3u  to=3.9u
meas tran irun_high  avg isupply from=15u to=15.9u
meas tran irun_low   avg isupply from=17u to=18.9u

let delay_rise_ns  = 1e9*max(rise_low, rise_high)
let delay_fall_ns  = 1e9*max(fall_low, fall_high)
let delay_worst_ns = max(delay_rise_ns, delay_fall_ns)
let delay_wake_ns  = 1e9*max(max(wrise_low, wrise_high), max(wfall_low, wfall_high))
let delay_idle_ns  = 1e9*max(max(irise_low, irise_high), max(ifall_low, ifall_high))
let mode_delay_ns  = 1e9*max(mrise, mfall)
let iq_ua          = 1e6*max(iidle_low, iidle_high)
let iq_run_ua      = 1e6*max(irun_low, irun_high)
print delay_rise_ns delay_fall_ns delay_worst_ns delay_wake_ns delay_idle_ns mode_delay_ns iq_ua iq_run_ua
.endc

.end
