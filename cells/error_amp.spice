* ---------------------------------------------------------------------------
* error_amp.spice  folded-cascode error amplifier with VC floor
* ---------------------------------------------------------------------------

.subckt error_amp VIN GND VDD18 IB INP INN VC HOLD VLO MODE SENSE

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
* VC floor
* ---------------------------------------------------------------------------

* A replica of the mode comparator's pair compares VC with VLO. In automatic
* mode four A fingers on VC against two B fingers on VLO balance at about
* 0.69 of the mode trip; with MODE high two against three balance about
* 40 mV below VLO, so forced PWM can still skip pulses. Fingers and tails are
* the mode comparator's own units, so the floor follows the trip over corners.
* The A gates read VC on their own wire (SENSE), where a bench can break the
* floor loop.
XMPFTA    float_auto  IB          VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 l=4 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMPFTF    float_forced IB         VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 l=4 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58

XMPFAD1   float_auto  float_auto  float_auto  float_auto  sky130_fd_pr__pfet_g5v0d10v5 l=6 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPFAA1   auto_a      SENSE       float_auto  float_auto  sky130_fd_pr__pfet_g5v0d10v5 l=6 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPFAB1   auto_b      VLO         float_auto  float_auto  sky130_fd_pr__pfet_g5v0d10v5 l=6 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPFAA2   auto_a      SENSE       float_auto  float_auto  sky130_fd_pr__pfet_g5v0d10v5 l=6 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPFAA3   auto_a      SENSE       float_auto  float_auto  sky130_fd_pr__pfet_g5v0d10v5 l=6 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPFAB2   auto_b      VLO         float_auto  float_auto  sky130_fd_pr__pfet_g5v0d10v5 l=6 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPFAA4   auto_a      SENSE       float_auto  float_auto  sky130_fd_pr__pfet_g5v0d10v5 l=6 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPFAD2   float_auto  float_auto  float_auto  float_auto  sky130_fd_pr__pfet_g5v0d10v5 l=6 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

XMPFFD1   float_forced float_forced float_forced float_forced sky130_fd_pr__pfet_g5v0d10v5 l=6 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPFFB1   forced_b    VLO         float_forced float_forced sky130_fd_pr__pfet_g5v0d10v5 l=6 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPFFA1   forced_a    SENSE       float_forced float_forced sky130_fd_pr__pfet_g5v0d10v5 l=6 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPFFB2   forced_b    VLO         float_forced float_forced sky130_fd_pr__pfet_g5v0d10v5 l=6 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPFFA2   forced_a    SENSE       float_forced float_forced sky130_fd_pr__pfet_g5v0d10v5 l=6 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPFFB3   forced_b    VLO         float_forced float_forced sky130_fd_pr__pfet_g5v0d10v5 l=6 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPFFD2   float_forced float_forced float_forced float_forced sky130_fd_pr__pfet_g5v0d10v5 l=6 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Mirror loads pass on only the A side's excess over the B side: below the
* floor the excess flows into a diode, and above it the diode is off, so the
* floor adds nothing to the integrator.
XMNFAB    auto_b      auto_b      GND         GND  sky130_fd_pr__nfet_g5v0d10v5 l=8 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMNFAA    auto_a      auto_b      GND         GND  sky130_fd_pr__nfet_g5v0d10v5 l=8 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMNFAX    auto_a      auto_a      GND         GND  sky130_fd_pr__nfet_g5v0d10v5 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNFFB    forced_b    forced_b    GND         GND  sky130_fd_pr__nfet_g5v0d10v5 l=8 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMNFFA    forced_a    forced_b    GND         GND  sky130_fd_pr__nfet_g5v0d10v5 l=8 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMNFFX    forced_a    forced_a    GND         GND  sky130_fd_pr__nfet_g5v0d10v5 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* In operation a copy of the excess sinks from stage1, which lifts VC. The
* floor acts inside the amplifier because the common-source nfet can sink
* milliamperes once the first stage saturates, more than any clamp at VC.
* W = 2 keeps this local loop well damped.
XMNFAS    stage1      auto_a      auto_on     GND  sky130_fd_pr__nfet_g5v0d10v5 l=1 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNFFS    stage1      forced_a    forced_on   GND  sky130_fd_pr__nfet_g5v0d10v5 l=1 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* During HOLD a copy twice as strong takes the hold push. It parks VC at the
* automatic floor in either mode, so forced PWM restarts near light-load
* duty instead of below the valley.
XMNFAH    stage1      auto_a      auto_hold   GND  sky130_fd_pr__nfet_g5v0d10v5 l=1 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNFAK    auto_hold   HOLD        GND         GND  sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* mode select
XMNFAE    auto_on     mode_b      GND         GND  sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMNFFE    forced_on   MODE        GND         GND  sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* MODE inverter on VDD18
XMPMB     mode_b      MODE        VDD18       VDD18 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMNMB     mode_b      MODE        GND         GND  sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Hold
* ---------------------------------------------------------------------------

* HOLD adds four sink units (2 uA) on the INN side, more than the first
* stage's whole output range, which pushes stage1 up and VC down onto the
* strong floor copy. Once VC rests there the push and the copy cancel at
* stage1, so the first stage sits at its operating point and VC does not move
* when HOLD falls. A clamp to ground would saturate the first stage instead,
* and VC would overshoot when it opened.
XMNHOLDS1 fold_n      bias_n      hold_on     GND  sky130_fd_pr__nfet_g5v0d10v5 l=8 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMNHOLDS2 fold_n      bias_n      hold_on     GND  sky130_fd_pr__nfet_g5v0d10v5 l=8 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMNHOLDS3 fold_n      bias_n      hold_on     GND  sky130_fd_pr__nfet_g5v0d10v5 l=8 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMNHOLDS4 fold_n      bias_n      hold_on     GND  sky130_fd_pr__nfet_g5v0d10v5 l=8 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMNHOLDE  hold_on     HOLD        GND         GND  sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---------------------------------------------------------------------------
* Freeze while unbiased
* ---------------------------------------------------------------------------

* When CE cuts the bias the output's pull-up dies at once, while stage1 still
* holds the common-source nfet on, so VC would fall to ground and drag the
* network's charge with it. A unit copy into 2.4 MOhm marks the bias, and
* without it stage1 is grounded, so VC keeps its value through CE low.
XMPDET    biased      IB          VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 l=4 w=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
XRDET     biased      GND         GND              sky130_fd_pr__res_high_po    w=0.35 l=2410
XMPUB     unbiased    biased      VDD18       VDD18 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMNUB     unbiased    biased      GND         GND  sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMNFRZ    stage1      unbiased    GND         GND  sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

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
