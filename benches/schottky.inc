* ----------------------------------------------------------------------------
* schottky.inc  catch diode of the board
* ----------------------------------------------------------------------------
* 1 A, 30 V class: about 0.3 V at 100 mA, 80 pF at zero bias
.model schottky d(is=1.5u n=1.05 rs=0.1 cjo=80p m=0.5 vj=0.35 bv=30 ibv=1m eg=0.69 xti=2)
