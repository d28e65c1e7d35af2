* ----------------------------------------------------------------------------
* gate_drv.spice  level shifter, tapered driver and power pfet
* ----------------------------------------------------------------------------
.subckt gate_drv PVIN GND PGND VDD18 GATE_ON SW

* input buffer on VDD18
XMB1P onb GATE_ON VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1N onb GATE_ON GND GND sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2P on onb VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2N on onb GND GND sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* level shifter
* The pull-downs see only VDD18 (1.62 V, nfet Vt near 0.9 V slow and cold)
* while the pull-ups see up to 5.5 V, so the nfets are 40 times the pfets in
* W/L.
XMLSN1 lsb on GND GND sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLSN2 ls onb GND GND sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLSP1 lsb ls PVIN PVIN sky130_fd_pr__pfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLSP2 ls lsb PVIN PVIN sky130_fd_pr__pfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* taper
* Five stages of about 3 from the shifter to the 40 pF gate; an odd count, so
* GATE_ON high pulls the gate low and closes the switch.
XMD1P d1 ls PVIN PVIN sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD1N d1 ls PGND PGND sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2P d2 d1 PVIN PVIN sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMD2N d2 d1 PGND PGND sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMD3P d3 d2 PVIN PVIN sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=36 nf=2 ad=10.44 as=10.44 pd=73.16 ps=73.16
XMD3N d3 d2 PGND PGND sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=18 nf=2 ad=5.22 as=5.22 pd=37.16 ps=37.16
XMD4P d4 d3 PVIN PVIN sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=110 nf=4 ad=31.9 as=31.9 pd=222.32 ps=222.32
XMD4N d4 d3 PGND PGND sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=55 nf=2 ad=15.95 as=15.95 pd=111.16 ps=111.16
XMD5P pg d4 PVIN PVIN sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=330 nf=10 ad=95.7 as=95.7 pd=665.8 ps=665.8
XMD5N pg d4 PGND PGND sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=165 nf=6 ad=47.85 as=47.85 pd=333.48 ps=333.48

* power switch
* 21 mm for 0.43 Ohm at 2.7 V and 27 C; the drain diode to the n-well clamps SW
* at PVIN during the DCM ring.
XMSW SW pg PVIN PVIN sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=21000 nf=210 ad=6090.0 as=6090.0 pd=42121.8 ps=42121.8

* wire estimate
Cwire_ls ls GND 5f
Cwire_lsb lsb GND 5f
Cwire_pg pg PGND 0.5p
Cwire_sw SW PGND 1p
.ends gate_drv
