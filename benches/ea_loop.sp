ea_loop  error amplifier loop gain inside its network
* ---------------------------------------------------------------------------
* ea_loop.sp  error amplifier loop gain inside its network
* ---------------------------------------------------------------------------

.param vset = 0.6

* ---------------------------------------------------------------------------
* Supplies, reference and bias
* ---------------------------------------------------------------------------

Vvin        vin          0            {vdd}
Vhold       hold_drive   0            0
Rhold       hold_drive   hold         1k
Vmode       mode_drive   0            0
Rmode       mode_drive   mode         1k

Vref        vref_source  0            0.8
Rref        vref_source  vref         5k
Cref        vref         0            10p

Ibias       ib           0            dc 1u
Rbias       ib           0            20meg
Cbias       ib           0            1p

* ---------------------------------------------------------------------------
* Amplifier in its network
* ---------------------------------------------------------------------------

Xamp        vin 0 vdd18 ib vref inn vc hold vlo mode  error_amp
Xnetwork    vout fb vc 0               loop_filter

* both comparators load VC, RAMP and VLO held at mid-ramp and valley
Vvdd18      vdd18        0            {vdd18}
Vramp       ramp_source  0            0.6
Rramp       ramp_source  ramp         10k
Vvlo        vlo_source   0            0.3
Rvlo        vlo_source   vlo          10k
Ipwm        ib_pwm       0            dc 1u
Imode       ib_mode      0            dc 1u
Xpwm        vin 0 vdd18 ib_pwm vdd18 ramp vc pwm_off  pwm_cmp
Xmode       vin 0 vdd18 ib_mode vc vlo heavy          mode_cmp
Cnext       pwm_off      0            25f
Cnext2      heavy        0            25f

* ---------------------------------------------------------------------------
* Loop break at the INN gate, Tian's two-injection method
* ---------------------------------------------------------------------------

Vprobe      inn          fb           dc 0 ac 0
Iprobe      0            fb           dc 0 ac 0

* ---------------------------------------------------------------------------
* VOUT servo
* ---------------------------------------------------------------------------

* The network has no DC path from VC to FB, so VOUT follows VC through a
* 1e9 s low-pass. It sets the operating point with VC near vset and is an AC
* ground at every analysed frequency.
Ebuffer     vc_copy      0            vc 0 1
Rslow       vc_copy      vc_slow      1g
Cslow       vc_slow      0            1
Eservo      vout         0            vol='1.8 + 4*(v(vc_slow) - vset)'

.control
save v(inn) v(fb) v(vc) v(vref) v(vout) i(vprobe)

* operating point
op
echo "vc_op_v = $&v(vc)"
echo "vout_op_v = $&v(vout)"

* voltage injection, then current injection
alter vprobe acmag = 1
ac dec 20 0.1 100meg
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 0.1 100meg

* loop gain from both runs, amplifier gain from the first
let tv = -ac1.v(fb)/ac1.v(inn)
let forward = -i(vprobe)
let ti = (1 - forward)/forward
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180 + 180/pi*cph(loop)
let amp = ac1.v(vc)/(ac1.v(vref) - ac1.v(inn))
let amp_mag = mag(amp)
meas ac loop_ugf_hz when loop_mag=1 fall=last
meas ac pm_deg find loop_phase at=loop_ugf_hz
meas ac ugb_hz when amp_mag=1 fall=last
let gain_db = db(amp_mag[0])
let ugb_mhz = ugb_hz/1e6
let loop_ugf_khz = loop_ugf_hz/1e3
echo "gain_db = $&gain_db"
echo "ugb_mhz = $&ugb_mhz"
echo "loop_ugf_khz = $&loop_ugf_khz"
.endc

.end
