comparator offset testbench
* ---------------------------------------------------------------------------
* cmp_offset.sp  pwm_cmp offset and mode_cmp built-in threshold
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------

Vvin        vin      0  {vdd}
Vvdd18      vdd18    0  {vdd18}

Ibias_pwm   ib_pwm   0  dc 1u
Rbias_pwm   ib_pwm   0  20meg
Cbias_pwm   ib_pwm   0  1p
Ibias_idle  ib_idle  0  dc 1u
Rbias_idle  ib_idle  0  20meg
Cbias_idle  ib_idle  0  1p
Ibias_mode  ib_mode  0  dc 1u
Rbias_mode  ib_mode  0  20meg
Cbias_mode  ib_mode  0  1p

* one pwm_cmp running, one idle
Ven         en_src   0       {vdd18}
Ren         en_src   en      1k
Rdis        en_off   0       1k

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------

* Triangles of 20 us each way. The trip points are averaged over both ways,
* so delay cancels to first order.
.param cm = 0.6 span = 0.03
.param vlo = 0.3 mode_span = 0.25

* RAMP against VC
Vinp_pwm    inp_pwm_src   0  pwl(0 {cm-span}  1u {cm-span}  21u {cm+span}  41u {cm-span})
Rinp_pwm    inp_pwm_src   inp_pwm   2k
Vinn_pwm    inn_pwm_src   0  {cm}
Rinn_pwm    inn_pwm_src   inn_pwm   10k
Cinn_pwm    inn_pwm   0  1p

* VC against VLO
Vinp_mode   inp_mode_src  0  pwl(0 {vlo}  1u {vlo}  21u {vlo+mode_span}  41u {vlo})
Rinp_mode   inp_mode_src  inp_mode  10k
Cinp_mode   inp_mode  0  1p
Vinn_mode   inn_mode_src  0  {vlo}
Rinn_mode   inn_mode_src  inn_mode  10k
Cinn_mode   inn_mode  0  1p

* ---------------------------------------------------------------------------
* Devices under test
* ---------------------------------------------------------------------------

Vsense_mode  vin    vin_mode    0
V18_mode     vdd18  vdd18_mode  0

Xpwm   vin      0 vdd18      ib_pwm  en     inp_pwm  inn_pwm  out_pwm  pwm_cmp
Xidle  vin      0 vdd18      ib_idle en_off inp_pwm  inn_pwm  out_idle pwm_cmp
Xmode  vin_mode 0 vdd18_mode ib_mode        inp_mode inn_mode out_mode mode_cmp

* hd cell input and 20 fF of route
Cload_pwm   out_pwm   0  22.3f
Cload_idle  out_idle  0  22.3f
Cload_mode  out_mode  0  22.3f

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

.csparam half = {vdd18/2}
.csparam cm = {cm}
.csparam vlo = {vlo}
.save v(inp_pwm) v(out_pwm) v(out_idle) v(inp_mode) v(out_mode) i(Vsense_mode) i(V18_mode)

.control
tran 10n 41u

* trip points
meas tran up_pwm    find v(inp_pwm)  when v(out_pwm)=$&half  rise=1
meas tran down_pwm  find v(inp_pwm)  when v(out_pwm)=$&half  fall=1
meas tran up_idle   find v(inp_pwm)  when v(out_idle)=$&half rise=1
meas tran down_idle find v(inp_pwm)  when v(out_idle)=$&half fall=1
meas tran up_mode   find v(inp_mode) when v(out_mode)=$&half rise=1
meas tran down_mode find v(inp_mode) when v(out_mode)=$&half fall=1

* mode_cmp supply, VIN and VDD18 together, OUT low and OUT high
let imode = i(Vsense_mode) + i(V18_mode)
meas tran imode_low  avg imode from=0.5u to=1u
meas tran imode_high avg imode from=20u  to=21u

let offset_mv        = 1000*((up_pwm + down_pwm)/2 - cm)
let trip_gap_mv      = 1000*(up_pwm - down_pwm)
let offset_idle_mv   = 1000*((up_idle + down_idle)/2 - cm)
let mode_offset_mv   = 1000*((up_mode + down_mode)/2 - vlo)
let mode_trip_gap_mv = 1000*(up_mode - down_mode)
let mode_iq_ua       = 1e6*max(imode_low, imode_high)
print offset_mv trip_gap_mv offset_idle_mv mode_offset_mv mode_trip_gap_mv mode_iq_ua
.endc

.end
