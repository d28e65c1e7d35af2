* ---------------------------------------------------------------------------
* error_amp.spice  folded-cascode error amplifier with hold clamp
* ---------------------------------------------------------------------------

.subckt error_amp VIN GND IB INP INN VC HOLD

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

* Current ratios are set by counting identical units (pfet w=2 l=4 at the
* reference current, nfet w=2 l=8 at half of it), because the thick-oxide
* models do not scale current with width or length at these sizes.

* reference diode, one unit
XMPREF    IB          IB          VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 l=4 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58

* tail 2 uA, two units
XMPTAIL1  tail        IB          VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 l=4 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMPTAIL2  tail        IB          VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 l=4 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58

* sink bias 0.5 uA, two stacked units
XMPBIAS1  bias_stack  IB          VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 l=4 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMPBIAS2  bias_nc     IB          bias_stack  VIN  sky130_fd_pr__pfet_g5v0d10v5 l=4 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58

* nfet cascode gate 0.15 V above the sink diode
XRSHIFT   bias_nc     bias_n      GND              sky130_fd_pr__res_high_po    w=0.35 l=307

* pfet cascode bias 0.25 uA; the weak diode leaves 0.4 V across the mirror
XMNBPC1   pc_stack    bias_n      GND         GND  sky130_fd_pr__nfet_g5v0d10v5 l=8 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMNBPC2   bias_pc     bias_n      pc_stack    GND  sky130_fd_pr__nfet_g5v0d10v5 l=8 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMPBPC    bias_pc     bias_pc     VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 l=20 w=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58

* sink diode, one unit
XMNBIAS   bias_n      bias_n      GND         GND  sky130_fd_pr__nfet_g5v0d10v5 l=8 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---------------------------------------------------------------------------
* Input pair
* ---------------------------------------------------------------------------

* weak inversion for gm, 160 um2 for offset, own well on the tail
XMPINP    fold_p      INP         source_p    tail sky130_fd_pr__pfet_g5v0d10v5 l=4 w=40  ad=11.6  as=11.6  pd=80.58 ps=80.58
XMPINN    fold_n      INN         source_n    tail sky130_fd_pr__pfet_g5v0d10v5 l=4 w=40  ad=11.6  as=11.6  pd=80.58 ps=80.58

* degeneration 20 kOhm, gm times R near 0.4
XRDEGP    tail        source_p    GND              sky130_fd_pr__res_high_po    w=0.35 l=19.6
XRDEGN    tail        source_n    GND              sky130_fd_pr__res_high_po    w=0.35 l=19.6

* ---------------------------------------------------------------------------
* Folded cascode
* ---------------------------------------------------------------------------

* sinks 1.5 uA, three units each, long for matching
XMNSP1    fold_p      bias_n      GND         GND  sky130_fd_pr__nfet_g5v0d10v5 l=8 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMNSP2    fold_p      bias_n      GND         GND  sky130_fd_pr__nfet_g5v0d10v5 l=8 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMNSP3    fold_p      bias_n      GND         GND  sky130_fd_pr__nfet_g5v0d10v5 l=8 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMNSN1    fold_n      bias_n      GND         GND  sky130_fd_pr__nfet_g5v0d10v5 l=8 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMNSN2    fold_n      bias_n      GND         GND  sky130_fd_pr__nfet_g5v0d10v5 l=8 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMNSN3    fold_n      bias_n      GND         GND  sky130_fd_pr__nfet_g5v0d10v5 l=8 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58

* nfet cascodes, wide for a low gate-source drop
XMNCP     stage1      bias_nc     fold_p      GND  sky130_fd_pr__nfet_g5v0d10v5 l=1 w=4   ad=1.16  as=1.16  pd=8.58  ps=8.58
XMNCN     mirror      bias_nc     fold_n      GND  sky130_fd_pr__nfet_g5v0d10v5 l=1 w=4   ad=1.16  as=1.16  pd=8.58  ps=8.58

* pfet cascode mirror 0.5 uA, long for matching, input on the INN side
XMPMN     top_n       mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 l=8 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMPMP     top_p       mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 l=8 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMPCN     mirror      bias_pc     top_n       VIN  sky130_fd_pr__pfet_g5v0d10v5 l=1 w=4   ad=1.16  as=1.16  pd=8.58  ps=8.58
XMPCP     stage1      bias_pc     top_p       VIN  sky130_fd_pr__pfet_g5v0d10v5 l=1 w=4   ad=1.16  as=1.16  pd=8.58  ps=8.58

* ---------------------------------------------------------------------------
* Output stage
* ---------------------------------------------------------------------------

* common source 2 uA in weak inversion; two load units cap the pull-up current
XMNOUT    VC          stage1      GND         GND  sky130_fd_pr__nfet_g5v0d10v5 l=1 w=8   ad=2.32  as=2.32  pd=16.58 ps=16.58
XMPLOAD1  VC          IB          VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 l=4 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMPLOAD2  VC          IB          VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 l=4 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58

* Miller capacitor 0.3 pF, bottom plate on VC; 60 kOhm puts its zero in the left half-plane
XCCOMP    compensate  VC                           sky130_fd_pr__cap_mim_m3_1   w=12.1 l=12.1
XRZERO    stage1      compensate  GND              sky130_fd_pr__res_high_po    w=0.35 l=60

* ---------------------------------------------------------------------------
* Hold clamp
* ---------------------------------------------------------------------------

* sinks far more than the 2 uA pull-up with VC below 0.1 V
XMNHOLD   VC          HOLD        GND         GND  sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---------------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------------

Cwire_tail       tail        GND  2f
Cwire_fold_p     fold_p      GND  2f
Cwire_fold_n     fold_n      GND  2f
Cwire_mirror     mirror      GND  2f
Cwire_stage1     stage1      GND  3f
Cwire_vc         VC          GND  20f

.ends error_amp
