* ----------------------------------------------------------------------------
* converter.inc  board parts and pin sources around ruby_burst
* ----------------------------------------------------------------------------
.include cells/ruby_burst.spice
.include build/logic/ruby_ctrl.spice

* battery and input capacitor
VBAT  bat 0 {vdd}
RBAT  bat vin_board 0.1
CIN   vin_board cin_esr 10u
RCIN  cin_esr 0 5m

* pin ammeters
VMVIN   vin_board vin  0
VMPVIN  vin_board pvin 0
VDD18S  vdd18_src 0 {vdd18}
VMVDD18 vdd18_src vdd18 0

* reference and bias current, with their source impedances
VREFS vref_src 0 0.8
RREF  vref_src vref_r 5k
VMREF vref_r vref 0
CREF  vref 0 10p
IBS   0 ibias 1u
RBS   ibias 0 20meg
CBS   ibias 0 1p

* inductor, output capacitor and catch diode
L1    sw lx 4.7u
RL    lx vout 0.15
LESL  vout cout_a 0.5n
RESR  cout_a cout_b 5m
COUT  cout_b 0 22u
D1    0 sw schottky
.include benches/schottky.inc

XDUT vin pvin vdd18 0 0 sw vout vref ibias ce mode ruby_burst

* settled start
* VC starts just below the lowest mode trip and VOUT a few mV low, since a
* start from above bleeds away only through the load. The error amplifier's
* first-stage output starts near its operating point, because the operating
* point leaves it at a rail with VC forced and the Miller capacitor would
* take microseconds to pull it back. The gate is held off and the
* oscillator's timing nodes are empty during the operating point, so the
* inductor starts empty and the oscillator at the start of a cycle; a DC
* solution can otherwise leave both timing nodes charged, which the
* oscillator never leaves. BIAS_OK's hold-off starts discharged, so the
* logic is out of reset from the first step.
* VC starts at the duty that the load needs at t = 0 (start_load, set by each
* deck), from the CCM and DCM duty estimates, and never below 0.39 V.
.param duty_ccm = {(1.8 + 0.6*start_load)/vdd}
.param duty_dcm = {sqrt(2*4.7u*590k*start_load*1.8/(vdd*(vdd - 1.8)))}
.param vc_start = {max(0.39, 0.3 + 0.56*min(duty_ccm, duty_dcm))}
.ic v(vout)=1.797 v(xdut.xfilt.lead)=0.8 v(xdut.xfilt.integrate)=0.8 v(xdut.vc)={vc_start}
+ v(xdut.xea.stage1)=0.82 v(xdut.xbias.okn)=0
+ v(xdut.gate_on)=0 v(xdut.xosc.timing)=0 v(xdut.xosc.pulse)=0 v(xdut.ramp)=0.3
