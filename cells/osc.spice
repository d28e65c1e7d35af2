* ---------------------------------------------------------------------------
* osc.spice  gated relaxation oscillator
* ---------------------------------------------------------------------------

.subckt osc VIN GND VDD18 IB VREF OSC_EN CLK

* ---------------------------------------------------------------------------
* Bias reference
* ---------------------------------------------------------------------------

* self-biased cascode, four 0.25 uA units of W/L 4/8 in strong inversion
XPref1     ref_mid     mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58
XPref2     ref_mid     mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58
XPref3     ref_mid     mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58
XPref4     ref_mid     mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58
XPrefc     mirror      IB     ref_mid     VIN  sky130_fd_pr__pfet_g5v0d10v5 w=32   l=2   ad=9.28   as=9.28   pd=64.58  ps=64.58
XRcas      mirror      IB     GND              sky130_fd_pr__res_high_po    w=0.35 l=350

* IB is the foot of the self-biased cascode; the bias block sinks 1 uA here.
* The cascode and mirror gates are bypassed to VIN, because the switched
* branches kick them at every edge and shift the mean charging current.
XCbyp_cas  VIN         IB          sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCbyp_mir  VIN         mirror      sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ---------------------------------------------------------------------------
* OSC_EN level shift
* ---------------------------------------------------------------------------

XPen18     en_low18    OSC_EN      VDD18       VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=0.58   as=0.58   pd=4.58   ps=4.58
XNen18     en_low18    OSC_EN      GND         GND  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58

* weak long pfets so the nfets win at VDD18 gate drive and VIN 5.5 V
XNshifta   shift_a     OSC_EN      GND         GND  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 ad=1.16   as=1.16   pd=8.58   ps=8.58
XNshiftb   shift_b     en_low18    GND         GND  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 ad=1.16   as=1.16   pd=8.58   ps=8.58
XPshifta   shift_a     shift_b     VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPshiftb   shift_b     shift_a     VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2   ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* stop is high while OSC_EN is low, run is its complement
XPstop     stop        shift_b     VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58   as=0.58   pd=4.58   ps=4.58
XNstop     stop        shift_b     GND         GND  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58
XPrun      run         stop        VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58   as=0.58   pd=4.58   ps=4.58
XNrun      run         stop        GND         GND  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58

* ---------------------------------------------------------------------------
* Timing capacitor
* ---------------------------------------------------------------------------

* four units, cascoded for VIN independence, with the gate switch below the
* cascode so that its drain never charges to VIN
XPchg1     charge_mid  mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58
XPchg2     charge_mid  mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58
XPchg3     charge_mid  mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58
XPchg4     charge_mid  mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58
XPchgs     charge_cas  stop        charge_mid  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58   as=0.58   pd=4.58   ps=4.58
XPchgc     timing      IB     charge_cas  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=96   l=6   ad=27.84  as=27.84  pd=192.58 ps=192.58

* 1.8 pF, about 1.55 us from 0 to VREF at the bias block's 0.96 uA
XCtiming   timing      GND         sky130_fd_pr__cap_mim_m3_1 w=30.2 l=30.2
XNtiming   timing      clk_high    GND         GND  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 ad=1.16   as=1.16   pd=8.58   ps=8.58
Cwire_timing timing    GND         5f

* ---------------------------------------------------------------------------
* Main comparator
* ---------------------------------------------------------------------------

* 8 uA tail
XPmaint    main_tmid   mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=32   l=2   ad=9.28   as=9.28   pd=64.58  ps=64.58
XPmaintc   main_tcas   IB     main_tmid   VIN  sky130_fd_pr__pfet_g5v0d10v5 w=32   l=2   ad=9.28   as=9.28   pd=64.58  ps=64.58
XPmaints   main_tail   stop        main_tcas   VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 ad=1.16   as=1.16   pd=8.58   ps=8.58

* pair small to keep gate load off the timing node
XPmaina    main_left   timing      main_tail   main_tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
XPmainb    main_right  VREF        main_tail   main_tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
XNmaina    main_left   main_left   GND         GND  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1   ad=0.58   as=0.58   pd=4.58   ps=4.58
XNmainb    main_right  main_left   GND         GND  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1   ad=0.58   as=0.58   pd=4.58   ps=4.58
Cwire_main_right main_right GND    3f

* second stage, 8 uA against twice the load fingers
XPmains    main_smid   mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=32   l=2   ad=9.28   as=9.28   pd=64.58  ps=64.58
XPmainsc   main_scas   IB     main_smid   VIN  sky130_fd_pr__pfet_g5v0d10v5 w=32   l=2   ad=9.28   as=9.28   pd=64.58  ps=64.58
XPmainss   main_out    stop        main_scas   VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 ad=1.16   as=1.16   pd=8.58   ps=8.58
XNmain2    main_out    main_right  GND         GND  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=1   ad=1.16   as=1.16   pd=8.58   ps=8.58
XPmainoff  main_out    run         VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58

* Hold the trip for the whole pulse, so the reset of the timing node cannot
* race the latch and leave a runt
XNmainset  main_out    hold        GND         GND  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58
Cwire_main_out main_out GND        3f

XPmaini    main_trip   main_out    VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58   as=0.58   pd=4.58   ps=4.58
XNmaini    main_trip   main_out    GND         GND  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58

* ---------------------------------------------------------------------------
* Pulse timer
* ---------------------------------------------------------------------------

* sixteen units, 4 uA into 0.27 pF reaches VREF in about 50 ns
XPpls      pulse_mid   mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58 m=16
XPplsc     pulse_cas   IB     pulse_mid   VIN  sky130_fd_pr__pfet_g5v0d10v5 w=32   l=2   ad=9.28   as=9.28   pd=64.58  ps=64.58
XPplss     pulse       stop        pulse_cas   VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 ad=1.16   as=1.16   pd=8.58   ps=8.58
XCpulse    pulse       GND         sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6
XNpulse    pulse       hold_b      GND         GND  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58   as=0.58   pd=4.58   ps=4.58
Cwire_pulse pulse      GND         5f

XPpulset   pulse_tmid  mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=32   l=2   ad=9.28   as=9.28   pd=64.58  ps=64.58
XPpulsetc  pulse_tcas  IB     pulse_tmid  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=32   l=2   ad=9.28   as=9.28   pd=64.58  ps=64.58
XPpulsets  pulse_tail  stop        pulse_tcas  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 ad=1.16   as=1.16   pd=8.58   ps=8.58

XPpulsea   pulse_left  pulse       pulse_tail  pulse_tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
XPpulseb   pulse_right VREF        pulse_tail  pulse_tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
XNpulsea   pulse_left  pulse_left  GND         GND  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1   ad=0.58   as=0.58   pd=4.58   ps=4.58
XNpulseb   pulse_right pulse_left  GND         GND  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1   ad=0.58   as=0.58   pd=4.58   ps=4.58
Cwire_pulse_right pulse_right GND  3f

XPpulses   pulse_smid  mirror      VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=32   l=2   ad=9.28   as=9.28   pd=64.58  ps=64.58
XPpulsesc  pulse_scas  IB     pulse_smid  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=32   l=2   ad=9.28   as=9.28   pd=64.58  ps=64.58
XPpulsess  pulse_out   stop        pulse_scas  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 ad=1.16   as=1.16   pd=8.58   ps=8.58
XNpulse2   pulse_out   pulse_right GND         GND  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=1   ad=1.16   as=1.16   pd=8.58   ps=8.58
XPpulseoff pulse_out   run         VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58
Cwire_pulse_out pulse_out GND      3f

XPpulsei   pulse_trip  pulse_out   VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58   as=0.58   pd=4.58   ps=4.58
XNpulsei   pulse_trip  pulse_out   GND         GND  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58

* ---------------------------------------------------------------------------
* Clock latch
* ---------------------------------------------------------------------------

* hold_b = NOR(main_trip, hold)
XPholdb1   holdb_mid   main_trip   VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58   as=0.58   pd=4.58   ps=4.58
XPholdb2   hold_b      hold        holdb_mid   VIN  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58   as=0.58   pd=4.58   ps=4.58
XNholdb1   hold_b      main_trip   GND         GND  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58
XNholdb2   hold_b      hold        GND         GND  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58

* hold = NOR(pulse_trip, stop, hold_b), cleared while stopped
XPhold1    hold_mid1   pulse_trip  VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=3    l=0.5 ad=0.87   as=0.87   pd=6.58   ps=6.58
XPhold2    hold_mid2   stop        hold_mid1   VIN  sky130_fd_pr__pfet_g5v0d10v5 w=3    l=0.5 ad=0.87   as=0.87   pd=6.58   ps=6.58
XPhold3    hold        hold_b      hold_mid2   VIN  sky130_fd_pr__pfet_g5v0d10v5 w=3    l=0.5 ad=0.87   as=0.87   pd=6.58   ps=6.58
XNhold1    hold        pulse_trip  GND         GND  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58
XNhold2    hold        stop        GND         GND  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58
XNhold3    hold        hold_b      GND         GND  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58

* clk_low = NOR(hold, stop), so CLK is high while stopped
XPclk1     clk_mid     hold        VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 ad=1.16   as=1.16   pd=8.58   ps=8.58
XPclk2     clk_low     stop        clk_mid     VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 ad=1.16   as=1.16   pd=8.58   ps=8.58
XNclk1     clk_low     hold        GND         GND  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58   as=0.58   pd=4.58   ps=4.58
XNclk2     clk_low     stop        GND         GND  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58   as=0.58   pd=4.58   ps=4.58

XPclkh     clk_high    clk_low     VIN         VIN  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 ad=1.16   as=1.16   pd=8.58   ps=8.58
XNclkh     clk_high    clk_low     GND         GND  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58   as=0.58   pd=4.58   ps=4.58

* ---------------------------------------------------------------------------
* Output on VDD18
* ---------------------------------------------------------------------------

XPout      CLK         clk_low     VDD18       VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=6   l=0.5 ad=1.74   as=1.74   pd=12.58  ps=12.58
XNout      CLK         clk_low     GND         GND  sky130_fd_pr__nfet_g5v0d10v5 w=3    l=0.5 ad=0.87   as=0.87   pd=6.58   ps=6.58
Cwire_CLK  CLK         GND         20f

.ends osc
