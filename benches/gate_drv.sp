gate_drv: shifter and driver delays, switch resistance
* ----------------------------------------------------------------------------
* gate_drv.sp  shifter and driver delays, switch resistance
* ----------------------------------------------------------------------------

* supplies
VIN   pvin  0 {vdd}
VDD18 vdd18 0 {vdd18}

* GATE_ON from a 1.8 V gate, 1 ns edges
VON on_src 0 pulse(0 {vdd18} 100n 1n 1n 400n 1u)
RON on_src gate_on 1k

XDRV pvin 0 0 vdd18 gate_on sw gate_drv

* switch load: 0.5 A while on, 20 Ohm to ground
ILD sw 0 pulse(0 0.5 150n 1n 1n 300n 1u)
RLD sw 0 20

.tran 0.1n 1.1u
.meas tran t_in_rise  when v(gate_on)='vdd18/2' rise=1
.meas tran t_pg_fall  when v(xdrv.pg)='vdd/2' fall=1
.meas tran t_in_fall  when v(gate_on)='vdd18/2' fall=1
.meas tran t_pg_rise  when v(xdrv.pg)='vdd/2' rise=1
.meas tran on_delay_ns  param='(t_pg_fall-t_in_rise)*1e9'
.meas tran off_delay_ns param='(t_pg_rise-t_in_fall)*1e9'
.meas tran pg_fall_a when v(xdrv.pg)='0.9*vdd' fall=1
.meas tran pg_fall_b when v(xdrv.pg)='0.1*vdd' fall=1
.meas tran pg_rise_a when v(xdrv.pg)='0.1*vdd' rise=1
.meas tran pg_rise_b when v(xdrv.pg)='0.9*vdd' rise=1
.meas tran edge_fall_ns param='(pg_fall_b-pg_fall_a)*1e9'
.meas tran edge_rise_ns param='(pg_rise_b-pg_rise_a)*1e9'
.meas tran vsw_on avg v(sw) from=300n to=440n
.meas tran rdson_ohm param='(vdd-vsw_on)/(0.5+vsw_on/20)'
.meas tran iq_off_ua avg par('-1e6*i(VIN)') from=900n to=1u
.end
