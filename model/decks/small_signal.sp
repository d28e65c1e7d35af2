small_signal: loop network, compensator, amplifier gain and comparator noise
* ---------------------------------------------------------------------------
* small_signal.sp  network admittances, compensator and comparator noise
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

Xbias       vin 0 vdd18 ibias ce ib_ea ib_pn ib_mn ib_pwm ib_mode ib_ov bias_ok  bias
Cbias_ok    bias_ok      0            22.3f

* ---------------------------------------------------------------------------
* Network alone, a source on each port
* ---------------------------------------------------------------------------

Vnet_vout   net_vout     0            dc 1.8 ac 0
Vnet_fb     net_fb       0            dc 0.8 ac 0
Vnet_vc     net_vc       0            dc 0.5 ac 0
Xnet        net_vout net_fb net_vc 0  loop_filter

* ---------------------------------------------------------------------------
* Amplifier in its network, VC loaded by both comparators
* ---------------------------------------------------------------------------

Vref        vref_src     0            0.8
Rref        vref_src     vref         5k
Cref        vref         0            10p
Vhold       hold_src     0            0
Rhold       hold_src     hold         1k
Vmode       mode_src     0            0
Rmode       mode_src     mode         1k

Xfilt       vout fb vc 0                                loop_filter
Xea         vin 0 vdd18 ib_ea vref fb vc hold vlo mode vc  error_amp
Cwire_vc    vc           0            30f
Cwire_fb    fb           0            20f

* RAMP held at mid-ramp and VLO at the valley
Vramp       ramp_src     0            0.6
Rramp       ramp_src     ramp         10k
Vvlo        vlo_src      0            0.3
Rvlo        vlo_src      vlo          10k
Vpwm_en     pwm_en_src   0            {vdd18}
Rpwm_en     pwm_en_src   pwm_en       1k
Xpwm        vin 0 vdd18 ib_pwm pwm_en ramp vc pwm_off   pwm_cmp
Xmode       vin 0 vdd18 ib_mode vc vlo heavy            mode_cmp
Cpwm_off    pwm_off      0            22.3f
Cheavy      heavy        0            22.3f

* VOUT follows VC through a 1e12 s low-pass, which sets VC to 0.5 V at the
* operating point and is an AC ground at every analysed frequency
Ebuffer     vc_copy      0            vc 0 1
Rslow       vc_copy      vc_slow      1g noisy=0
Cslow       vc_slow      0            1000
Eservo      vout_servo   0            vol='1.8 + 4*(v(vc_slow) - 0.5)'
Vcomp       vout_servo   vout         dc 0 ac 0

* ---------------------------------------------------------------------------
* pwm_cmp noise, inputs at 0.5 V
* ---------------------------------------------------------------------------

* The input sources are noiseless, so that only the comparator's own noise is
* counted. A slow servo on RAMP holds O2 at mid-supply, where the gain is finite.
Vpn_en      pn_en_src    0            {vdd18}
Rpn_en      pn_en_src    pn_en        1k
Vpn_inn     pn_inn_src   0            0.5
Rpn_inn     pn_inn_src   pn_inn       10k noisy=0
Cpn_inn     pn_inn       0            1p
Epn_copy    pn_copy      0            vol='v(xpn.o2)'
Rpn_slow    pn_copy      pn_slow      1g noisy=0
Cpn_slow    pn_slow      0            1000
Epn_servo   pn_servo     0            vol='0.5 + (v(pn_slow) - vdd18/2)'
Vpn         pn_servo     pn_ac        dc 0 ac 0
Rpn_inp     pn_ac        pn_inp       2k noisy=0
Xpn         vin 0 vdd18 ib_pn pn_en pn_inp pn_inn pn_out  pwm_cmp
Cpn_out     pn_out       0            22.3f

* ---------------------------------------------------------------------------
* mode_cmp noise, VC at the trip
* ---------------------------------------------------------------------------

Vmn_vlo     mn_vlo_src   0            0.3
Rmn_vlo     mn_vlo_src   mn_vlo       300k noisy=0
Cmn_vlo     mn_vlo       0            0.5p
Emn_copy    mn_copy      0            vol='v(xmn.o2)'
Rmn_slow    mn_copy      mn_slow      1g noisy=0
Cmn_slow    mn_slow      0            1000
Emn_servo   mn_servo     0            vol='0.42 + (v(mn_slow) - vdd18/2)'
Vmn         mn_servo     mn_ac        dc 0 ac 0
Rmn_inp     mn_ac        mn_inp       10k noisy=0
Cmn_inp     mn_inp       0            1p
Xmn         vin 0 vdd18 ib_mn mn_inp mn_vlo mn_out  mode_cmp
Cmn_out     mn_out       0            22.3f

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames

* operating point
op
let vout_balance_v = v(vout)
let balance_vc_v = v(vc)
let pwm_noise_o2_v = v(xpn.o2)
let mode_noise_o2_v = v(xmn.o2)
print vout_balance_v balance_vc_v pwm_noise_o2_v mode_noise_o2_v

* VOUT excited, network and compensator
alter vnet_vout acmag = 1
alter vcomp acmag = 1
ac dec 10 0.1 100meg
let y1 = i(vnet_fb)
let gc = v(vc)/v(vout)
let amp_mag = mag(v(vc)/(v(vref) - v(fb)))
meas ac unity when amp_mag=1 fall=last
let error_amp_gain_db = db(amp_mag[0])
let error_amp_gbw_hz = unity
print error_amp_gain_db error_amp_gbw_hz
wrdata compensator.txt real(gc) imag(gc)
alter vnet_vout acmag = 0
alter vcomp acmag = 0

* VC excited, and the pwm_cmp gain
alter vnet_vc acmag = 1
alter vpn acmag = 1
ac dec 10 0.1 100meg
let y2 = i(vnet_fb)
let pwm_gain_hz = real(frequency[40])
let pwm_gain = mag(v(xpn.o2)[40])
print pwm_gain_hz pwm_gain
alter vnet_vc acmag = 0
alter vpn acmag = 0

* FB excited, and the mode_cmp gain
alter vnet_fb acmag = 1
alter vmn acmag = 1
ac dec 10 0.1 100meg
let y0 = -i(vnet_fb) - ac1.y1 - ac2.y2
let mode_gain_hz = real(frequency[40])
let mode_gain = mag(v(xmn.o2)[40])
print mode_gain_hz mode_gain
wrdata network.txt real(ac1.y1) imag(ac1.y1) real(ac2.y2) imag(ac2.y2) real(y0) imag(y0)
alter vnet_fb acmag = 0
alter vmn acmag = 0

* comparator noise at O2, 1 kHz to 100 MHz
alter vpn acmag = 1
noise v(xpn.o2) vpn dec 10 1k 100meg
let pwm_onoise_v = onoise_total
print pwm_onoise_v
alter vpn acmag = 0
alter vmn acmag = 1
noise v(xmn.o2) vmn dec 10 1k 100meg
let mode_onoise_v = onoise_total
print mode_onoise_v
.endc

.end
