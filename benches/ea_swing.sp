ea_swing  error amplifier output range, floor, hold and supply current
* ---------------------------------------------------------------------------
* ea_swing.sp  error amplifier output range, floor, hold and supply current
* ---------------------------------------------------------------------------

.param vset        = 0.6
.param servo_gain  = 4
.param hold_forced = 0
.param mode_forced = 0

* ---------------------------------------------------------------------------
* Supplies, reference and bias
* ---------------------------------------------------------------------------

Vvin        vin          0            {vdd}
Vvdd18      vdd18        0            {vdd18}
Vvlo        vlo_source   0            0.3
Rvlo        vlo_source   vlo          10k
Vmode       mode_drive   0            {mode_forced*vdd18}
Rmode       mode_drive   mode         1k

* HOLD rises at 1 us with a 2 ns edge
Vhold       hold_pulse   0            pwl(0 0 1u 0 1.002u {vdd18})
* held high from the start for the IB-open case
Vforce      hold_drive   hold_pulse   {hold_forced*vdd18}
Rhold       hold_drive   hold         1k

Vref        vref_source  0            0.8
Rref        vref_source  vref         5k
Cref        vref         0            10p

Ibias       ib           0            dc 1u
Rbias       ib           0            20meg
Cbias       ib           0            1p

* ---------------------------------------------------------------------------
* Amplifier in its network
* ---------------------------------------------------------------------------

Xamp        vin 0 vdd18 ib vref inn vc hold vlo mode vc  error_amp
Xnetwork    vout fb vc 0               loop_filter

* both comparator inputs, until their cells are instantiated here
Ccomparators vc          0            0.2p

* input offset and AC drive at the INN gate
Vprobe      inn          fb           dc 0 ac 1

* ---------------------------------------------------------------------------
* VOUT servo
* ---------------------------------------------------------------------------

* VOUT follows VC through a 1e9 s low-pass, which holds VC at vset in DC
* and leaves VOUT still through every AC and transient run.
Ebuffer     vc_copy      0            vc 0 1
Rslow       vc_copy      vc_slow      1g
Cslow       vc_slow      0            1
Eservo      vout         0            vol='1.8 + servo_gain*(v(vc_slow) - vset)'

.control
save v(vc) v(inn) v(vref) v(hold) i(vvin)

* supply current
op
let ivin_ua = -i(vvin)*1e6
echo "ivin_ua = $&ivin_ua"

* gain just above the floor and at the top of the range
alterparam vset = 0.45
reset
ac lin 1 0.1 0.1
let gain_low_db = db(v(vc)/(v(vref) - v(inn)))
echo "gain_low_db = $&gain_low_db"
alterparam vset = 1.1
reset
ac lin 1 0.1 0.1
let gain_high_db = db(v(vc)/(v(vref) - v(inn)))
echo "gain_high_db = $&gain_high_db"

* hold from VC = 1.1 V: VC parks on the floor
tran 2n 10u
set wr_singlescale
set wr_vecnames
wrdata hold.txt v(vc) v(hold) v(xamp.stage1) v(xamp.auto_a) v(inn)
meas tran hold_s trig at=1u targ v(vc) val=0.45 fall=1
meas tran vc_hold_v avg v(vc) from=8u to=10u
let hold_ns = hold_s*1e9
let hold_mv = (vc_hold_v - 0.3)*1e3
echo "hold_ns = $&hold_ns"
echo "hold_mv = $&hold_mv"

* output limits, loop opened in DC
alterparam servo_gain = 0
reset
alter vprobe dc = -0.05
op
let vc_max_v = v(vc)
echo "vc_max_v = $&vc_max_v"
alter vprobe dc = 0.05
op
let vc_min_v = v(vc)
echo "vc_min_v = $&vc_min_v"

* IB open, HOLD high
alterparam servo_gain = 4
alterparam hold_forced = 1
reset
alter ibias dc = 0
* lift the source resistance too, since 20 MOhm alone still sinks 0.1 uA
alter rbias = 1e12
op
let vc_open_v = v(vc)
let ivin_open_ua = -i(vvin)*1e6
echo "vc_open_v = $&vc_open_v"
echo "ivin_open_ua = $&ivin_open_ua"
.endc

.end
