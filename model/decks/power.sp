power: switch resistance, gate charge and delays, catch diode curve
* ---------------------------------------------------------------------------
* power.sp  gate driver and switch in operation, catch diode
* ---------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include benches/schottky.inc

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

Vpvin       pvin_src     0            {vdd}
Vmpvin      pvin_src     pvin         0
Vvdd18      vdd18_src    0            {vdd18}
Vmvdd18     vdd18_src    vdd18        0

* ---------------------------------------------------------------------------
* Gate driver and switch
* ---------------------------------------------------------------------------

* GATE_ON high for 500 ns from 200 ns, from a 1 kOhm source with 2 ns edges
Vgate       gate_src     0            pulse(0 {vdd18} 200n 2n 2n 500n 2u)
Rgate       gate_src     gate_on      1k
Cgate_on    gate_on      0            20f

Xdrv        pvin 0 0 vdd18 gate_on sw_pin  gate_drv

* SW as in CCM: the inductor carries 0.15 A into VOUT at 1.8 V, and the
* catch diode takes it while the switch is off
Vmsw        sw_pin       sw           0
Iinductor   sw           vout         dc 0.15
Vvout       vout         0            1.8
D1          0            sw           schottky

* ---------------------------------------------------------------------------
* Catch diode alone
* ---------------------------------------------------------------------------

Idiode      0            diode        dc 1m
Ddiode      diode        0            schottky

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

.csparam half = {vdd18/2}
.csparam vin_half = {vdd/2}

.control
save v(gate_on) v(sw) v(pvin) i(vmpvin) i(vmsw) v(diode)

* one on-off cycle
tran 0.1n 1.2u 0 1n
meas tran delay_on  trig v(gate_on) val=$&half rise=1 targ v(sw) val=$&vin_half rise=1
meas tran delay_off trig v(gate_on) val=$&half fall=1 targ v(sw) val=$&vin_half fall=1
let drop = v(pvin) - v(sw)
let channel = i(vmsw)
meas tran drop_on    avg drop    from=550n to=690n
meas tran current_on avg channel from=550n to=690n

* Charge from PVIN that does not leave through SW over the whole cycle, less
* the standing leakage, which the idle current already counts
let excess = i(vmpvin) - i(vmsw)
meas tran leak   avg   excess from=100n to=190n
meas tran charge integ excess from=150n to=1.15u

let switch_ron_ohm = drop_on/current_on
let switch_qg_c = charge - leak*1u
let switch_leak_a = leak
let switch_delay_on_s = delay_on
let switch_delay_off_s = delay_off
print switch_ron_ohm switch_qg_c switch_leak_a switch_delay_on_s switch_delay_off_s

* diode forward curve, 20 points from 1 to 400 mA
foreach current 1m 1.37m 1.88m 2.58m 3.53m 4.84m 6.63m 9.09m 12.5m 17.1m 23.4m 32.1m 44m 60.3m 82.7m 113m 155m 213m 292m 400m
  alter idiode dc = $current
  op
  let diode_current_a = @idiode[dc]
  let diode_voltage_v = v(diode)
  print diode_current_a diode_voltage_v
end
.endc

.end
