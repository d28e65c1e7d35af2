ea_loop  error amplifier loop gain inside its network
* ---------------------------------------------------------------------------
* ea_loop.sp  error amplifier loop gain inside its network
* ---------------------------------------------------------------------------

.param vset  = 0.6
* 0 VC at vset, 1 VC on its floor with VOUT 30 mV high, 2 HOLD high
.param state = 0
.param mode  = 0
.csparam state = {state}

* ---------------------------------------------------------------------------
* Supplies, reference and bias
* ---------------------------------------------------------------------------

Vvin        vin          0            {vdd}
Vhold       hold_drive   0            {state > 1.5 ? vdd18 : 0}
Rhold       hold_drive   hold         1k
Vmode       mode_drive   0            {mode*vdd18}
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

Xamp        vin 0 vdd18 ib vref inn vc hold vlo mode sense  error_amp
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
* Loop breaks, Tian's two-injection method
* ---------------------------------------------------------------------------

* INN gate, where the network closes the amplifier's loop
Vprobe      inn          fb           dc 0 ac 0
Iprobe      0            fb           dc 0 ac 0

* the floor replica's gates, where the floor and HOLD loops close
Vsense      sense        vc           dc 0 ac 0
Isense      0            vc           dc 0 ac 0

* ---------------------------------------------------------------------------
* VOUT servo
* ---------------------------------------------------------------------------

* The network has no DC path from VC to FB, so VOUT follows VC through a
* 1e9 s low-pass. It sets the operating point with VC near vset and is an AC
* ground at every analysed frequency. On the floor and in HOLD, VOUT is held
* 30 mV high or at 1.8 V instead.
Ebuffer     vc_copy      0            vc 0 1
Rslow       vc_copy      vc_slow      1g
Cslow       vc_slow      0            1
Eservo      vout         0            vol='{state < 0.5} ? 1.8 + 4*(v(vc_slow) - {vset}) : ({state < 1.5} ? 1.83 : 1.8)'

.control
save v(inn) v(fb) v(vc) v(vlo) v(sense) v(vref) v(vout) v(vin) v(xamp.top_n) v(xamp.top_p) i(vprobe) i(vsense)
+ @m.xamp.xmpmn.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xamp.xmpmp.msky130_fd_pr__pfet_g5v0d10v5[vdsat]

* operating point
op
echo "vc_op_v = $&v(vc)"
echo "vout_op_v = $&v(vout)"
let vc_floor_mv = (v(vc) - v(vlo))*1e3
echo "vc_floor_mv = $&vc_floor_mv"

* pfet mirror headroom, source-drain voltage above saturation
if state < 0.5
  let headroom_n = v(vin) - v(xamp.top_n) - abs(@m.xamp.xmpmn.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let headroom_p = v(vin) - v(xamp.top_p) - abs(@m.xamp.xmpmp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let mirror_vsd_v = v(vin) - v(xamp.top_p)
  let mirror_vdsat_v = abs(@m.xamp.xmpmp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let mirror_headroom_mv = 1e3*min(headroom_n, headroom_p)
  echo "mirror_vsd_v = $&mirror_vsd_v"
  echo "mirror_vdsat_v = $&mirror_vdsat_v"
  echo "mirror_headroom_mv = $&mirror_headroom_mv"
end

* voltage injection, then current injection, at the break of this state
if state < 0.5
  alter vprobe acmag = 1
  ac dec 20 0.1 100meg
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 0.1 100meg
  let tv = -ac1.v(fb)/ac1.v(inn)
  let forward = -i(vprobe)
else
  alter vsense acmag = 1
  ac dec 20 0.1 100meg
  alter vsense acmag = 0
  alter isense acmag = 1
  ac dec 20 0.1 100meg
  let tv = -ac1.v(vc)/ac1.v(sense)
  let forward = -i(vsense)
end

* loop gain from both runs, amplifier gain from the first
let ti = (1 - forward)/forward
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180 + 180/pi*cph(loop)
let loop_dc_db = db(loop_mag[0])
echo "loop_dc_db = $&loop_dc_db"
meas ac loop_ugf_hz when loop_mag=1 fall=last
meas ac pm_deg find loop_phase at=loop_ugf_hz
let loop_ugf_khz = loop_ugf_hz/1e3
echo "loop_ugf_khz = $&loop_ugf_khz"
if state < 0.5
  let amp = ac1.v(vc)/(ac1.v(vref) - ac1.v(inn))
  let amp_mag = mag(amp)
  meas ac ugb_hz when amp_mag=1 fall=last
  let gain_db = db(amp_mag[0])
  let ugb_mhz = ugb_hz/1e6
  echo "gain_db = $&gain_db"
  echo "ugb_mhz = $&ugb_mhz"
end
.endc

.end
