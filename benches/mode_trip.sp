mode_trip: mode_cmp threshold against a fixed valley
* ---------------------------------------------------------------------------
* mode_trip.sp  mode_cmp built-in threshold, both senses
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------

Vvin      vin     0  {vdd}
Vvdd18    vdd18   0  {vdd18}

Ibias     ib      0  dc 1u
Rbias     ib      0  20meg
Cbias     ib      0  1p

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------

.param valley = 0.3 peak = 0.9
.param low = 0.33 high = 0.51

* VLO as the ramp drives it, 1.2 MOhm of resistor string and its 0.5 pF
Vinn      inn_src  0    {valley}
Rinn      inn_src  inn  1.2meg
Cinn      inn      0    0.5p

* VC at 5 mV/us up and back down through the trip
Vinp      inp_src  0    pwl(0 {low} 2u {low} 38u {high} 74u {low})
Rinp      inp_src  inp  10k
Cinp      inp      0    1p

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------

Xmode     vin 0 vdd18 ib inp inn out mode_cmp

* hd cell input and 20 fF of route
Cgate     out     0  2.3f
Croute    out     0  20f

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

.csparam half   = {vdd18/2}
.csparam valley = {valley}
.csparam span   = {peak-valley}
.save v(inp) v(inn) v(out)

.control
tran 20n 74u

meas tran rising  find v(inp) when v(out)=$&half rise=1
meas tran falling find v(inp) when v(out)=$&half fall=1

* both senses under the one figure name
let threshold_pct = 100*(rising - valley)/span
print threshold_pct
let threshold_pct = 100*(falling - valley)/span
print threshold_pct
.endc

.end
