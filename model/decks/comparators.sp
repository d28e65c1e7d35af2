comparators: pwm_cmp offset, mode_cmp trip points and delays
* ---------------------------------------------------------------------------
* comparators.sp  comparator offset, trip points and delays
* ---------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------

Vvin        vin          0            {vdd}
Vvdd18      vdd18        0            {vdd18}

Ibias       0            ibias        dc 1u
Rbias       ibias        0            20meg
Cbias       ibias        0            1p
Vce         ce_src       0            {vdd18}
Rce         ce_src       ce           1k

Xbias       vin 0 vdd18 ibias ce ib_step_fall ib_step_rise ib_ramp ib_pwm ib_mode ib_ov bias_ok  bias
Cbias_ok    bias_ok      0            22.3f

* ---------------------------------------------------------------------------
* VLO from the stopped ramp
* ---------------------------------------------------------------------------

Ven         en_src       0            0
Ren         en_src       osc_en       1k
Vclk        clk_src      0            {vdd18}
Rclk        clk_src      clk          1k

Xramp       vin 0 vdd18 ib_ramp osc_en clk ramp vlo  ramp
Cramp       ramp         0            20f
Cvlo        vlo          0            20f

* ---------------------------------------------------------------------------
* pwm_cmp offset, RAMP rising at 2 mV/us past VC at 0.5 V
* ---------------------------------------------------------------------------

Vpwm_en     pwm_en_src   0            {vdd18}
Rpwm_en     pwm_en_src   pwm_en       1k
Vpwm_inp    pwm_inp_src  0            pwl(0 0.485 1u 0.485 16u 0.515)
Rpwm_inp    pwm_inp_src  pwm_inp      2k
Vpwm_inn    pwm_inn_src  0            0.5
Rpwm_inn    pwm_inn_src  pwm_inn      10k
Cpwm_inn    pwm_inn      0            1p

Xpwm        vin 0 vdd18 ib_pwm pwm_en pwm_inp pwm_inn pwm_out  pwm_cmp
Cpwm_out    pwm_out      0            22.3f

* ---------------------------------------------------------------------------
* mode_cmp trip, VC 70 to 170 mV above VLO and back at 10 mV/us
* ---------------------------------------------------------------------------

Vmode_over  mode_over    0            pwl(0 0.07 2u 0.07 12u 0.17 22u 0.07)
Emode_inp   mode_inp_src 0            vol='v(vlo) + v(mode_over)'
Rmode_inp   mode_inp_src mode_inp     10k
Cmode_inp   mode_inp     0            1p

Xmode       vin 0 vdd18 ib_mode mode_inp vlo mode_out  mode_cmp
Cmode_out   mode_out     0            22.3f

* ---------------------------------------------------------------------------
* mode_cmp delay, VC stepped 20 mV through each trip at 1 us
* ---------------------------------------------------------------------------

* The bases are set from the first run, 10 mV short of each trip
Vrise_base  rise_base    0            0.1
Vrise_step  rise_step    0            pulse(0 0.02 1u 2n 2n 10u 20u)
Erise_inp   rise_src     0            vol='v(vlo) + v(rise_base) + v(rise_step)'
Rrise_inp   rise_src     rise_inp     10k
Crise_inp   rise_inp     0            1p
Xrise       vin 0 vdd18 ib_step_rise rise_inp vlo rise_out  mode_cmp
Crise_out   rise_out     0            22.3f

Vfall_base  fall_base    0            0.14
Vfall_step  fall_step    0            pulse(0 -0.02 1u 2n 2n 10u 20u)
Efall_inp   fall_src     0            vol='v(vlo) + v(fall_base) + v(fall_step)'
Rfall_inp   fall_src     fall_inp     10k
Cfall_inp   fall_inp     0            1p
Xfall       vin 0 vdd18 ib_step_fall fall_inp vlo fall_out  mode_cmp
Cfall_out   fall_out     0            22.3f

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

.csparam half = {vdd18/2}

.control
save v(vlo) v(pwm_inp) v(pwm_inn) v(pwm_out) v(mode_inp) v(mode_out) v(rise_inp) v(rise_out) v(fall_inp) v(fall_out)

* slow ramps
tran 20n 22u 0 20n
let pwm_over = v(pwm_inp) - v(pwm_inn)
let mode_over = v(mode_inp) - v(vlo)
meas tran offset_at   find pwm_over  when v(pwm_out)=$&half  rise=1
meas tran rise_trip   find mode_over when v(mode_out)=$&half rise=1
meas tran fall_trip   find mode_over when v(mode_out)=$&half fall=1
let pwm_offset_v = offset_at
let mode_trip_rising_v = rise_trip
let mode_trip_falling_v = fall_trip
print pwm_offset_v mode_trip_rising_v mode_trip_falling_v

* steps
* The trips are kept as control variables, because the vectors of the first
* run are out of scope once the second one starts.
set rise_trip = $&rise_trip
set fall_trip = $&fall_trip
let rise_base = rise_trip - 0.01
let fall_base = fall_trip + 0.01
alter vrise_base dc = $&rise_base
alter vfall_base dc = $&fall_base
tran 0.5n 3u 0 2n
let rise_over = v(rise_inp) - v(vlo)
let fall_over = v(fall_inp) - v(vlo)
meas tran rise_delay trig rise_over val=$rise_trip rise=1 td=0.9u targ v(rise_out) val=$&half rise=1 td=0.9u
meas tran fall_delay trig fall_over val=$fall_trip fall=1 td=0.9u targ v(fall_out) val=$&half fall=1 td=0.9u
let mode_delay_rising_s = rise_delay
let mode_delay_falling_s = fall_delay
print mode_delay_rising_s mode_delay_falling_s
.endc

.end
