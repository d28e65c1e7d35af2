* ----------------------------------------------------------------------------
* model_blocks_stand_ins.spice  ideal blocks with known answers
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Network: R1 1 MOhm, R2 0.8 MOhm, 2 MOhm from FB to VC
* ----------------------------------------------------------------------------

.subckt loop_filter VOUT FB VC GND
R1          VOUT         FB           1meg
R2          FB           GND          0.8meg
R4          FB           VC           2meg
.ends loop_filter

* ----------------------------------------------------------------------------
* Amplifier: 1 mS into 10 MOhm and 160 pF, VC rising with INP
* ----------------------------------------------------------------------------

.subckt error_amp VIN GND VDD18 IB INP INN VC HOLD VLO MODE SENSE
Gamp        GND          VC           INP INN      1m
Rout        VC           GND          10meg
Cout        VC           GND          160p
.ends error_amp

* ----------------------------------------------------------------------------
* Comparators: OUT rises 5 mV (pwm_cmp) and 120 mV (mode_cmp) above INN
* ----------------------------------------------------------------------------

.subckt pwm_cmp VIN GND VDD18 IB EN INP INN OUT
Bo2         o2           GND          v = 0.9 - 0.8*tanh(50*(v(INP) - v(INN) - 0.005))
Bout        OUT          GND          v = 0.9 + 0.9*tanh(50*(v(INP) - v(INN) - 0.005))
Rib         IB           GND          1meg
.ends pwm_cmp

.subckt mode_cmp VIN GND VDD18 IB INP INN OUT
Bo2         o2           GND          v = 0.9 - 0.8*tanh(50*(v(INP) - v(INN) - 0.12))
Bout        OUT          GND          v = 0.9 + 0.9*tanh(50*(v(INP) - v(INN) - 0.12))
Rib         IB           GND          1meg
.ends mode_cmp

* ----------------------------------------------------------------------------
* Bias and ramp
* ----------------------------------------------------------------------------

.subckt bias VIN GND VDD18 IBIAS CE IB_EA IB_OSC IB_RAMP IB_PWM IB_MODE IB_OV BIAS_OK
Rin         IBIAS        GND          100k
Rok         BIAS_OK      VDD18        100k
Rea         IB_EA        GND          1meg
Rosc        IB_OSC       GND          1meg
Rramp       IB_RAMP      GND          1meg
Rpwm        IB_PWM       GND          1meg
Rmode       IB_MODE      GND          1meg
Rov         IB_OV        GND          1meg
.ends bias

.subckt ramp VIN GND VDD18 IB OSC_EN CLK RAMP VLO
Vvalley     valley       GND          0.3
Rvlo        valley       VLO          300k
Rramp       valley       RAMP         1k
Rib         IB           GND          1meg
.ends ramp
