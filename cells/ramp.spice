* ---------------------------------------------------------------------------
* ramp.spice  sawtooth on a resistor pedestal
* ---------------------------------------------------------------------------

.subckt ramp VIN GND VDD18 IB OSC_EN CLK RAMP VLO

* ---------------------------------------------------------------------------
* Bias reference
* ---------------------------------------------------------------------------

* Every current ratio is built from one pfet unit of W/L 4/8 at 0.25 uA.
* Longer units would match better, but the switched ramp units' channel
* charge kicks the mirror gate at wake, and at L = 16 the first ramp after
* wake ran 19 % steep, which shortened every pseudo-PFM pulse.
XPref1     ref_mid       mirror        VIN           VIN           sky130_fd_pr__pfet_g5v0d10v5   w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPref2     ref_mid       mirror        VIN           VIN           sky130_fd_pr__pfet_g5v0d10v5   w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPref3     ref_mid       mirror        VIN           VIN           sky130_fd_pr__pfet_g5v0d10v5   w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPref4     ref_mid       mirror        VIN           VIN           sky130_fd_pr__pfet_g5v0d10v5   w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPrefc     mirror        IB            ref_mid       VIN           sky130_fd_pr__pfet_g5v0d10v5   w=32   l=2    nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* IB is the foot of the self-biased cascode, where the bias block sinks 1 uA
XRcas1     mirror        cas1          GND                         sky130_fd_pr__res_high_po      w=0.35 l=76
XRcas2     cas1          cas2          GND                         sky130_fd_pr__res_high_po      w=0.35 l=76
XRcas3     cas2          cas3          GND                         sky130_fd_pr__res_high_po      w=0.35 l=76
XRcas4     cas3          IB            GND                         sky130_fd_pr__res_high_po      w=0.35 l=76

* ---------------------------------------------------------------------------
* OSC_EN level shift
* ---------------------------------------------------------------------------

XPen18     en_low18      OSC_EN        VDD18         VDD18         sky130_fd_pr__pfet_g5v0d10v5   w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
XNen18     en_low18      OSC_EN        GND           GND           sky130_fd_pr__nfet_g5v0d10v5   w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58

XNshifta   shift_a       OSC_EN        GND           GND           sky130_fd_pr__nfet_g5v0d10v5   w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
XNshiftb   shift_b       en_low18      GND           GND           sky130_fd_pr__nfet_g5v0d10v5   w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
XPshifta   shift_a       shift_b       VIN           VIN           sky130_fd_pr__pfet_g5v0d10v5   w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPshiftb   shift_b       shift_a       VIN           VIN           sky130_fd_pr__pfet_g5v0d10v5   w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XPstop     stop          shift_b       VIN           VIN           sky130_fd_pr__pfet_g5v0d10v5   w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
XNstop     stop          shift_b       GND           GND           sky130_fd_pr__nfet_g5v0d10v5   w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Ramp
* ---------------------------------------------------------------------------

* 5 uA in twenty units, cascoded for the ratio to the valley copy
XPramp1    ramp_mid      mirror        VIN           VIN           sky130_fd_pr__pfet_g5v0d10v5   w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPramp2    ramp_mid      mirror        VIN           VIN           sky130_fd_pr__pfet_g5v0d10v5   w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPramp3    ramp_mid      mirror        VIN           VIN           sky130_fd_pr__pfet_g5v0d10v5   w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPramp4    ramp_mid      mirror        VIN           VIN           sky130_fd_pr__pfet_g5v0d10v5   w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPramp5    ramp_mid      mirror        VIN           VIN           sky130_fd_pr__pfet_g5v0d10v5   w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPramp6    ramp_mid      mirror        VIN           VIN           sky130_fd_pr__pfet_g5v0d10v5   w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPramp7    ramp_mid      mirror        VIN           VIN           sky130_fd_pr__pfet_g5v0d10v5   w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPramp8    ramp_mid      mirror        VIN           VIN           sky130_fd_pr__pfet_g5v0d10v5   w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPramp9    ramp_mid      mirror        VIN           VIN           sky130_fd_pr__pfet_g5v0d10v5   w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPramp10   ramp_mid      mirror        VIN           VIN           sky130_fd_pr__pfet_g5v0d10v5   w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPramp11   ramp_mid      mirror        VIN           VIN           sky130_fd_pr__pfet_g5v0d10v5   w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPramp12   ramp_mid      mirror        VIN           VIN           sky130_fd_pr__pfet_g5v0d10v5   w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPramp13   ramp_mid      mirror        VIN           VIN           sky130_fd_pr__pfet_g5v0d10v5   w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPramp14   ramp_mid      mirror        VIN           VIN           sky130_fd_pr__pfet_g5v0d10v5   w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPramp15   ramp_mid      mirror        VIN           VIN           sky130_fd_pr__pfet_g5v0d10v5   w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPramp16   ramp_mid      mirror        VIN           VIN           sky130_fd_pr__pfet_g5v0d10v5   w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPramp17   ramp_mid      mirror        VIN           VIN           sky130_fd_pr__pfet_g5v0d10v5   w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPramp18   ramp_mid      mirror        VIN           VIN           sky130_fd_pr__pfet_g5v0d10v5   w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPramp19   ramp_mid      mirror        VIN           VIN           sky130_fd_pr__pfet_g5v0d10v5   w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPramp20   ramp_mid      mirror        VIN           VIN           sky130_fd_pr__pfet_g5v0d10v5   w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPramps    ramp_cas      stop          ramp_mid      VIN           sky130_fd_pr__pfet_g5v0d10v5   w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
XPrampc    RAMP          IB            ramp_cas      VIN           sky130_fd_pr__pfet_g5v0d10v5   w=120  l=6    nf=10 ad=17.4 as=20.88 pd=122.9 ps=147.48

* 12.1 pF in eight units. Magic's extraction adds about 0.5 pF of plate
* overlap in parallel, and the 12.6 pF total gives 0.6 V in 1.6 us at 4.8 uA.
XCramp1    RAMP          pedestal                                  sky130_fd_pr__cap_mim_m3_1     w=27.3 l=27.3
XCramp2    RAMP          pedestal                                  sky130_fd_pr__cap_mim_m3_1     w=27.3 l=27.3
XCramp3    RAMP          pedestal                                  sky130_fd_pr__cap_mim_m3_1     w=27.3 l=27.3
XCramp4    RAMP          pedestal                                  sky130_fd_pr__cap_mim_m3_1     w=27.3 l=27.3
XCramp5    RAMP          pedestal                                  sky130_fd_pr__cap_mim_m3_1     w=27.3 l=27.3
XCramp6    RAMP          pedestal                                  sky130_fd_pr__cap_mim_m3_1     w=27.3 l=27.3
XCramp7    RAMP          pedestal                                  sky130_fd_pr__cap_mim_m3_1     w=27.3 l=27.3
XCramp8    RAMP          pedestal                                  sky130_fd_pr__cap_mim_m3_1     w=27.3 l=27.3

* wide reset switch settles the capacitor within a few ns at VDD18 drive
XNreset    RAMP          CLK           pedestal      GND           sky130_fd_pr__nfet_g5v0d10v5   w=25   l=0.5  nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74

* ---------------------------------------------------------------------------
* Pedestal
* ---------------------------------------------------------------------------

* Five strings of four resistor units, 1 uA and 0.3 V on each string
XRped1a    pedestal      ped1_a        GND                         sky130_fd_pr__res_high_po      w=0.35 l=76
XRped1b    ped1_a        ped1_b        GND                         sky130_fd_pr__res_high_po      w=0.35 l=76
XRped1c    ped1_b        ped1_c        GND                         sky130_fd_pr__res_high_po      w=0.35 l=76
XRped1d    ped1_c        pedestal_foot GND                         sky130_fd_pr__res_high_po      w=0.35 l=76
XRped2a    pedestal      ped2_a        GND                         sky130_fd_pr__res_high_po      w=0.35 l=76
XRped2b    ped2_a        ped2_b        GND                         sky130_fd_pr__res_high_po      w=0.35 l=76
XRped2c    ped2_b        ped2_c        GND                         sky130_fd_pr__res_high_po      w=0.35 l=76
XRped2d    ped2_c        pedestal_foot GND                         sky130_fd_pr__res_high_po      w=0.35 l=76
XRped3a    pedestal      ped3_a        GND                         sky130_fd_pr__res_high_po      w=0.35 l=76
XRped3b    ped3_a        ped3_b        GND                         sky130_fd_pr__res_high_po      w=0.35 l=76
XRped3c    ped3_b        ped3_c        GND                         sky130_fd_pr__res_high_po      w=0.35 l=76
XRped3d    ped3_c        pedestal_foot GND                         sky130_fd_pr__res_high_po      w=0.35 l=76
XRped4a    pedestal      ped4_a        GND                         sky130_fd_pr__res_high_po      w=0.35 l=76
XRped4b    ped4_a        ped4_b        GND                         sky130_fd_pr__res_high_po      w=0.35 l=76
XRped4c    ped4_b        ped4_c        GND                         sky130_fd_pr__res_high_po      w=0.35 l=76
XRped4d    ped4_c        pedestal_foot GND                         sky130_fd_pr__res_high_po      w=0.35 l=76
XRped5a    pedestal      ped5_a        GND                         sky130_fd_pr__res_high_po      w=0.35 l=76
XRped5b    ped5_a        ped5_b        GND                         sky130_fd_pr__res_high_po      w=0.35 l=76
XRped5c    ped5_b        ped5_c        GND                         sky130_fd_pr__res_high_po      w=0.35 l=76
XRped5d    ped5_c        pedestal_foot GND                         sky130_fd_pr__res_high_po      w=0.35 l=76
XNfoot1    pedestal_foot OSC_EN        GND           GND           sky130_fd_pr__nfet_g5v0d10v5   w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
XNfoot2    pedestal_foot OSC_EN        GND           GND           sky130_fd_pr__nfet_g5v0d10v5   w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
XNfoot3    pedestal_foot OSC_EN        GND           GND           sky130_fd_pr__nfet_g5v0d10v5   w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
XNfoot4    pedestal_foot OSC_EN        GND           GND           sky130_fd_pr__nfet_g5v0d10v5   w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
XNfoot5    pedestal_foot OSC_EN        GND           GND           sky130_fd_pr__nfet_g5v0d10v5   w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58

* 10 pF takes the load's charge at each reset
XCpedestal1 pedestal      GND                                       sky130_fd_pr__cap_mim_m3_1     w=28.5 l=28.5
XCpedestal2 pedestal      GND                                       sky130_fd_pr__cap_mim_m3_1     w=28.5 l=28.5
XCpedestal3 pedestal      GND                                       sky130_fd_pr__cap_mim_m3_1     w=28.5 l=28.5
XCpedestal4 pedestal      GND                                       sky130_fd_pr__cap_mim_m3_1     w=28.5 l=28.5
XCpedestal5 pedestal      GND                                       sky130_fd_pr__cap_mim_m3_1     w=28.5 l=28.5
XCpedestal6 pedestal      GND                                       sky130_fd_pr__cap_mim_m3_1     w=28.5 l=28.5

* ---------------------------------------------------------------------------
* Valley copy
* ---------------------------------------------------------------------------

* Four units into one resistor string, so that each string, unit and foot
* finger carries the same current as in the pedestal
XPvalley1  valley_mid    mirror        VIN           VIN           sky130_fd_pr__pfet_g5v0d10v5   w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPvalley2  valley_mid    mirror        VIN           VIN           sky130_fd_pr__pfet_g5v0d10v5   w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPvalley3  valley_mid    mirror        VIN           VIN           sky130_fd_pr__pfet_g5v0d10v5   w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPvalley4  valley_mid    mirror        VIN           VIN           sky130_fd_pr__pfet_g5v0d10v5   w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPvalleyc  VLO           IB            valley_mid    VIN           sky130_fd_pr__pfet_g5v0d10v5   w=24   l=6    nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

XRvalleya  VLO           valley_a      GND                         sky130_fd_pr__res_high_po      w=0.35 l=76
XRvalleyb  valley_a      valley_b      GND                         sky130_fd_pr__res_high_po      w=0.35 l=76
XRvalleyc  valley_b      valley_c      GND                         sky130_fd_pr__res_high_po      w=0.35 l=76
XRvalleyd  valley_c      valley_foot   GND                         sky130_fd_pr__res_high_po      w=0.35 l=76

* always-on copy of one pedestal foot finger
XNvfoot    valley_foot   VDD18         GND           GND           sky130_fd_pr__nfet_g5v0d10v5   w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58

* 0.5 pF holds VLO against the mode comparator's kickback
XCvalley   VLO           GND                                       sky130_fd_pr__cap_mim_m3_1     w=15   l=15

* While stopped the pedestal rests on VLO, so the first ramp starts at the valley
XNlink     pedestal      en_low18      VLO           GND           sky130_fd_pr__nfet_g5v0d10v5   w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ramp
