ov_trip: ov_cmp trip and release on VOUT, delay and supply
* ---------------------------------------------------------------------------
* ov_trip.sp  ov_cmp trip and release on VOUT, delay and supply
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------

Vvin      vin       0         {vdd}
Vvdd18    vdd18     0         {vdd18}

Ibias     ib        0         dc 1u
Rbias     ib        0         20meg
Cbias     ib        0         1p

Vref_src  vref_src  0         0.8
Rref      vref_src  vref      5k
Cref      vref      0         10p

* ---------------------------------------------------------------------------
* VOUT
* ---------------------------------------------------------------------------

* Held at 1.80 V, up at 1 mV/us through the trip window, on at 5 mV/us to
* 1.95 V so that a trip far off the window still reads, and back the same
* way. Then a rise from 1.80 V at 6.8 mV/us, the fastest after a 150 mA
* release.
.param slow = 1m fast = 6.8m
.param t1 = 4u                     t2 = {t1 + 0.05/slow*1e-6}
.param t3 = {t2 + 20u}             t4 = {t3 + 20u}
.param t5 = {t4 + 0.05/slow*1e-6}  t6 = {t5 + 4u}
.param t7 = {t6 + 0.15/fast*1e-6}
Vdrive    drive     0         pwl(0 1.80 {t1} 1.80 {t2} 1.85 {t3} 1.95 {t4} 1.85 {t5} 1.80
+                                 {t6} 1.80 {t7} 1.95)
Rdrive    drive     vout      10m

* board output capacitor
Cout      vout      cout_esr  22u
Resr      cout_esr  0         5m

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------

Vsense    vout      vout_ov   0
Xov       vin 0 vdd18 ib vout_ov vref ov ov_cmp

* hd cell input and 20 fF of route
Cgate     ov        0         2.3f
Croute    ov        0         20f

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

.csparam half = {vdd18/2}
.csparam t1   = {t1}
.csparam t3   = {t3}
.csparam t6   = {t6}
.csparam t7   = {t7}
.save v(vout) v(ov) i(Vvin) i(Vvdd18) i(Vsense)

.control
tran 20n $&t7

meas tran ov_start_v max v(ov) from=0 to=$&t1
meas tran ivin  avg i(Vvin)   from=1u to=$&t1
meas tran ivdd  avg i(Vvdd18) from=1u to=$&t1
meas tran iout  avg i(Vsense) from=1u to=$&t1

meas tran trip_v    find v(vout) when v(ov)=$&half rise=1 td=$&t1
meas tran release_v find v(vout) when v(ov)=$&half fall=1 td=$&t3

* The slow crossings each lag by about 0.7 mV, so the delay on the fast rise
* is taken from their midpoint, which stands for the static trip.
let static_v = (trip_v + release_v)/2
meas tran t_cross when v(vout)=$&static_v rise=1 td=$&t6
meas tran t_ov    when v(ov)=$&half     rise=1 td=$&t6
let delay_us   = (t_ov - t_cross)*1e6
let supply_ua  = -(ivin + ivdd)*1e6
let divider_ua = iout*1e6
print trip_v release_v delay_us supply_ua divider_ua ov_start_v
.endc

.end
