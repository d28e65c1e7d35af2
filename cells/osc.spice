* ---------------------------------------------------------------------------
* osc.spice  gated relaxation oscillator
* ---------------------------------------------------------------------------

.subckt osc VIN GND VDD18 IB VREF OSC_EN CLK

* ---------------------------------------------------------------------------
* Bias reference
* ---------------------------------------------------------------------------

* Self-biased cascode on the bias block's 1 uA. The units are W/L 1 in two
* series pairs, 1600 um2 a side, so the charging copy matches to 0.35 %.
XPref1      ref_a       mirror      VIN         VIN         sky130_fd_pr__pfet_g5v0d10v5 w=20    l=20   ad=5.8     as=5.8     pd=40.58   ps=40.58
XPref2      ref_mid     mirror      ref_a       VIN         sky130_fd_pr__pfet_g5v0d10v5 w=20    l=20   ad=5.8     as=5.8     pd=40.58   ps=40.58
XPref3      ref_b       mirror      VIN         VIN         sky130_fd_pr__pfet_g5v0d10v5 w=20    l=20   ad=5.8     as=5.8     pd=40.58   ps=40.58
XPref4      ref_mid     mirror      ref_b       VIN         sky130_fd_pr__pfet_g5v0d10v5 w=20    l=20   ad=5.8     as=5.8     pd=40.58   ps=40.58
XPrefc      mirror      IB          ref_mid     VIN         sky130_fd_pr__pfet_g5v0d10v5 w=32    l=2    ad=9.28    as=9.28    pd=64.58   ps=64.58
XRcas       mirror      IB          GND                     sky130_fd_pr__res_high_po      w=0.35  l=350

* IB is the foot of the self-biased cascode, where the bias block sinks 1 uA.
* Both gates are bypassed to VIN against the switched branches' kicks.
XCbyp_cas   VIN         IB                                  sky130_fd_pr__cap_mim_m3_1   w=22    l=22
XCbyp_mir   VIN         mirror                              sky130_fd_pr__cap_mim_m3_1   w=22    l=22

* ---------------------------------------------------------------------------
* OSC_EN level shift
* ---------------------------------------------------------------------------

XPen18      en_low18    OSC_EN      VDD18       VDD18       sky130_fd_pr__pfet_g5v0d10v5 w=2     l=0.5  ad=0.58    as=0.58    pd=4.58    ps=4.58
XNen18      en_low18    OSC_EN      GND         GND         sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5  ad=0.29    as=0.29    pd=2.58    ps=2.58

* weak long pfets so the nfets win at VDD18 gate drive and VIN 5.5 V
XNshifta    shift_a     OSC_EN      GND         GND         sky130_fd_pr__nfet_g5v0d10v5 w=4     l=0.5  ad=1.16    as=1.16    pd=8.58    ps=8.58
XNshiftb    shift_b     en_low18    GND         GND         sky130_fd_pr__nfet_g5v0d10v5 w=4     l=0.5  ad=1.16    as=1.16    pd=8.58    ps=8.58
XPshifta    shift_a     shift_b     VIN         VIN         sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=2    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XPshiftb    shift_b     shift_a     VIN         VIN         sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=2    ad=0.1218  as=0.1218  pd=1.42    ps=1.42

* stop is high while OSC_EN is low, run is its complement
XPstop      stop        shift_b     VIN         VIN         sky130_fd_pr__pfet_g5v0d10v5 w=2     l=0.5  ad=0.58    as=0.58    pd=4.58    ps=4.58
XNstop      stop        shift_b     GND         GND         sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5  ad=0.29    as=0.29    pd=2.58    ps=2.58
XPrun       run         stop        VIN         VIN         sky130_fd_pr__pfet_g5v0d10v5 w=2     l=0.5  ad=0.58    as=0.58    pd=4.58    ps=4.58
XNrun       run         stop        GND         GND         sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5  ad=0.29    as=0.29    pd=2.58    ps=2.58

* ---------------------------------------------------------------------------
* Timing capacitor
* ---------------------------------------------------------------------------

* charging copy, the reference's units at its drain voltage
XPchg1      charge_a    mirror      VIN         VIN         sky130_fd_pr__pfet_g5v0d10v5 w=20    l=20   ad=5.8     as=5.8     pd=40.58   ps=40.58
XPchg2      charge_mid  mirror      charge_a    VIN         sky130_fd_pr__pfet_g5v0d10v5 w=20    l=20   ad=5.8     as=5.8     pd=40.58   ps=40.58
XPchg3      charge_b    mirror      VIN         VIN         sky130_fd_pr__pfet_g5v0d10v5 w=20    l=20   ad=5.8     as=5.8     pd=40.58   ps=40.58
XPchg4      charge_mid  mirror      charge_b    VIN         sky130_fd_pr__pfet_g5v0d10v5 w=20    l=20   ad=5.8     as=5.8     pd=40.58   ps=40.58

* Dummy units on kick give back the channel charge that the charging units
* take from the mirror gate at each start. kick rises with run but falls over
* a few microseconds after a stop, so the pulse timer, which runs on through
* a stop, sees no step.
XPkick1     kick        mirror      kick        VIN         sky130_fd_pr__pfet_g5v0d10v5 w=20    l=20   ad=5.8     as=5.8     pd=40.58   ps=40.58
XPkick2     kick        mirror      kick        VIN         sky130_fd_pr__pfet_g5v0d10v5 w=20    l=20   ad=5.8     as=5.8     pd=40.58   ps=40.58
XPkickup    kick        stop        VIN         VIN         sky130_fd_pr__pfet_g5v0d10v5 w=2     l=0.5  ad=0.58    as=0.58    pd=4.58    ps=4.58
XNkickdn1   kick        stop        kick_1      GND         sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=20   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XNkickdn2   kick_1      stop        kick_2      GND         sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=20   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XNkickdn3   kick_2      stop        kick_3      GND         sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=20   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XNkickdn4   kick_3      stop        GND         GND         sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=20   ad=0.1218  as=0.1218  pd=1.42    ps=1.42

* switch below the units, so the cascode holds their drain while stopped
XPchgs      charge_cas  stop        charge_mid  VIN         sky130_fd_pr__pfet_g5v0d10v5 w=2     l=0.5  ad=0.58    as=0.58    pd=4.58    ps=4.58
XPchgc      timing      IB          charge_cas  VIN         sky130_fd_pr__pfet_g5v0d10v5 w=96    l=6    ad=27.84   as=27.84   pd=192.58  ps=192.58

* two plates, sized to centre the frequency near 590 kHz
XCtiming1   timing      GND                                 sky130_fd_pr__cap_mim_m3_1   w=20.77 l=20.77
XCtiming2   timing      GND                                 sky130_fd_pr__cap_mim_m3_1   w=20.77 l=20.77
XNtiming    timing      clk_high    GND         GND         sky130_fd_pr__nfet_g5v0d10v5 w=4     l=0.5  ad=1.16    as=1.16    pd=8.58    ps=8.58
Cwire_timing            timing      GND         5f

* ---------------------------------------------------------------------------
* Main comparator
* ---------------------------------------------------------------------------

* tail and second stage near 5 uA each
XPmaint     main_tmid   mirror      VIN         VIN         sky130_fd_pr__pfet_g5v0d10v5 w=16    l=2    ad=4.64    as=4.64    pd=32.58   ps=32.58
XPmaintc    main_tcas   IB          main_tmid   VIN         sky130_fd_pr__pfet_g5v0d10v5 w=32    l=2    ad=9.28    as=9.28    pd=64.58   ps=64.58
XPmaints    main_tail   stop        main_tcas   VIN         sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5  ad=1.16    as=1.16    pd=8.58    ps=8.58

* Pair of 64 um2 a side, for an offset sigma near 2 mV. The body on VIN
* lifts the tail, so the pair stays saturated over the load's Vgs and its
* gate adds little to the timing capacitance.
XPmaina     main_left   timing      main_tail   VIN         sky130_fd_pr__pfet_g5v0d10v5 w=16    l=4    ad=4.64    as=4.64    pd=32.58   ps=32.58
XPmainb     main_right  VREF        main_tail   VIN         sky130_fd_pr__pfet_g5v0d10v5 w=16    l=4    ad=4.64    as=4.64    pd=32.58   ps=32.58

* long mirror load, a third of the pair's offset
XNmaina     main_left   main_left   GND         GND         sky130_fd_pr__nfet_g5v0d10v5 w=8     l=8    ad=2.32    as=2.32    pd=16.58   ps=16.58
XNmainb     main_right  main_left   GND         GND         sky130_fd_pr__nfet_g5v0d10v5 w=8     l=8    ad=2.32    as=2.32    pd=16.58   ps=16.58
Cwire_main_right        main_right  GND         3f

* second stage
XPmains     main_smid   mirror      VIN         VIN         sky130_fd_pr__pfet_g5v0d10v5 w=16    l=2    ad=4.64    as=4.64    pd=32.58   ps=32.58
XPmainsc    main_scas   IB          main_smid   VIN         sky130_fd_pr__pfet_g5v0d10v5 w=32    l=2    ad=9.28    as=9.28    pd=64.58   ps=64.58
XPmainss    main_out    stop        main_scas   VIN         sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5  ad=1.16    as=1.16    pd=8.58    ps=8.58
XNmain2     main_out    main_right  GND         GND         sky130_fd_pr__nfet_g5v0d10v5 w=4     l=1    ad=1.16    as=1.16    pd=8.58    ps=8.58
XPmainoff   main_out    run         VIN         VIN         sky130_fd_pr__pfet_g5v0d10v5 w=1     l=0.5  ad=0.29    as=0.29    pd=2.58    ps=2.58

* Hold the trip for the whole pulse, so the reset of the timing node cannot
* race the latch. hold stays set while stopped, so the run switch keeps
* this pull-down off the stop pull-up.
XNmainset   main_out    hold        main_set    GND         sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5  ad=0.29    as=0.29    pd=2.58    ps=2.58
XNmainrun   main_set    run         GND         GND         sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5  ad=0.29    as=0.29    pd=2.58    ps=2.58
Cwire_main_out          main_out    GND         3f

XPmaini     main_trip   main_out    VIN         VIN         sky130_fd_pr__pfet_g5v0d10v5 w=2     l=0.5  ad=0.58    as=0.58    pd=4.58    ps=4.58
XNmaini     main_trip   main_out    GND         GND         sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5  ad=0.29    as=0.29    pd=2.58    ps=2.58

* ---------------------------------------------------------------------------
* Pulse timer
* ---------------------------------------------------------------------------

* about 4 uA in three units into 0.2 pF, 60 ns with the comparator
XPpls1      pulse_mid   mirror      VIN         VIN         sky130_fd_pr__pfet_g5v0d10v5 w=4     l=4    ad=1.16    as=1.16    pd=8.58    ps=8.58
XPpls2      pulse_mid   mirror      VIN         VIN         sky130_fd_pr__pfet_g5v0d10v5 w=4     l=4    ad=1.16    as=1.16    pd=8.58    ps=8.58
XPpls3      pulse_mid   mirror      VIN         VIN         sky130_fd_pr__pfet_g5v0d10v5 w=4     l=4    ad=1.16    as=1.16    pd=8.58    ps=8.58
XPplsc      pulse       IB          pulse_mid   VIN         sky130_fd_pr__pfet_g5v0d10v5 w=32    l=2    ad=9.28    as=9.28    pd=64.58   ps=64.58
XCpulse     pulse       GND                                 sky130_fd_pr__cap_mim_m3_1   w=9.9   l=9.9

* Cleared between pulses only. While stopped the node charges on to VIN, so
* a pulse that began before a stop still times out in full, and after a
* long stop CLK falls as soon as the comparator wakes.
XNpulse     pulse       hold_b      GND         GND         sky130_fd_pr__nfet_g5v0d10v5 w=2     l=0.5  ad=0.58    as=0.58    pd=4.58    ps=4.58
Cwire_pulse             pulse       GND         5f

* comparator, small because its ramp is steep
XPpulset    pulse_tmid  mirror      VIN         VIN         sky130_fd_pr__pfet_g5v0d10v5 w=8     l=2    ad=2.32    as=2.32    pd=16.58   ps=16.58
XPpulsetc   pulse_tcas  IB          pulse_tmid  VIN         sky130_fd_pr__pfet_g5v0d10v5 w=32    l=2    ad=9.28    as=9.28    pd=64.58   ps=64.58
XPpulsets   pulse_tail  stop        pulse_tcas  VIN         sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5  ad=1.16    as=1.16    pd=8.58    ps=8.58

XPpulsea    pulse_left  pulse       pulse_tail  pulse_tail  sky130_fd_pr__pfet_g5v0d10v5 w=10    l=1    ad=2.9     as=2.9     pd=20.58   ps=20.58
XPpulseb    pulse_right VREF        pulse_tail  pulse_tail  sky130_fd_pr__pfet_g5v0d10v5 w=10    l=1    ad=2.9     as=2.9     pd=20.58   ps=20.58
XNpulsea    pulse_left  pulse_left  GND         GND         sky130_fd_pr__nfet_g5v0d10v5 w=2     l=1    ad=0.58    as=0.58    pd=4.58    ps=4.58
XNpulseb    pulse_right pulse_left  GND         GND         sky130_fd_pr__nfet_g5v0d10v5 w=2     l=1    ad=0.58    as=0.58    pd=4.58    ps=4.58

* Holds pulse_right low while stopped, because with the pulse node at VIN the
* pair leaves it floating and leakage would turn the output stage on
XNpulseclr  pulse_right stop        GND         GND         sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5  ad=0.29    as=0.29    pd=2.58    ps=2.58
Cwire_pulse_right       pulse_right GND         3f

XPpulses    pulse_smid  mirror      VIN         VIN         sky130_fd_pr__pfet_g5v0d10v5 w=8     l=2    ad=2.32    as=2.32    pd=16.58   ps=16.58
XPpulsesc   pulse_scas  IB          pulse_smid  VIN         sky130_fd_pr__pfet_g5v0d10v5 w=32    l=2    ad=9.28    as=9.28    pd=64.58   ps=64.58
XPpulsess   pulse_out   stop        pulse_scas  VIN         sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5  ad=1.16    as=1.16    pd=8.58    ps=8.58
XNpulse2    pulse_out   pulse_right GND         GND         sky130_fd_pr__nfet_g5v0d10v5 w=4     l=1    ad=1.16    as=1.16    pd=8.58    ps=8.58
XPpulseoff  pulse_out   run         VIN         VIN         sky130_fd_pr__pfet_g5v0d10v5 w=1     l=0.5  ad=0.29    as=0.29    pd=2.58    ps=2.58
Cwire_pulse_out         pulse_out   GND         3f

XPpulsei    pulse_trip  pulse_out   VIN         VIN         sky130_fd_pr__pfet_g5v0d10v5 w=2     l=0.5  ad=0.58    as=0.58    pd=4.58    ps=4.58
XNpulsei    pulse_trip  pulse_out   GND         GND         sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5  ad=0.29    as=0.29    pd=2.58    ps=2.58

* ---------------------------------------------------------------------------
* Clock latch
* ---------------------------------------------------------------------------

* hold_b = NOR(main_trip, stop, hold), so the trip and stop both set hold
XPholdb1    holdb_a     main_trip   VIN         VIN         sky130_fd_pr__pfet_g5v0d10v5 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58    ps=6.58
XPholdb2    holdb_b     stop        holdb_a     VIN         sky130_fd_pr__pfet_g5v0d10v5 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58    ps=6.58
XPholdb3    hold_b      hold        holdb_b     VIN         sky130_fd_pr__pfet_g5v0d10v5 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58    ps=6.58
XNholdb1    hold_b      main_trip   GND         GND         sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5  ad=0.29    as=0.29    pd=2.58    ps=2.58
XNholdb2    hold_b      stop        GND         GND         sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5  ad=0.29    as=0.29    pd=2.58    ps=2.58
XNholdb3    hold_b      hold        GND         GND         sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5  ad=0.29    as=0.29    pd=2.58    ps=2.58

* hold = NOR(pulse_trip, hold_b), so only the pulse timer clears it
XPhold1     hold_mid    pulse_trip  VIN         VIN         sky130_fd_pr__pfet_g5v0d10v5 w=2     l=0.5  ad=0.58    as=0.58    pd=4.58    ps=4.58
XPhold2     hold        hold_b      hold_mid    VIN         sky130_fd_pr__pfet_g5v0d10v5 w=2     l=0.5  ad=0.58    as=0.58    pd=4.58    ps=4.58
XNhold1     hold        pulse_trip  GND         GND         sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5  ad=0.29    as=0.29    pd=2.58    ps=2.58
XNhold2     hold        hold_b      GND         GND         sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5  ad=0.29    as=0.29    pd=2.58    ps=2.58

* clk_low = NOR(hold, stop), so CLK is high while stopped
XPclk1      clk_mid     hold        VIN         VIN         sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5  ad=1.16    as=1.16    pd=8.58    ps=8.58
XPclk2      clk_low     stop        clk_mid     VIN         sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5  ad=1.16    as=1.16    pd=8.58    ps=8.58
XNclk1      clk_low     hold        GND         GND         sky130_fd_pr__nfet_g5v0d10v5 w=2     l=0.5  ad=0.58    as=0.58    pd=4.58    ps=4.58
XNclk2      clk_low     stop        GND         GND         sky130_fd_pr__nfet_g5v0d10v5 w=2     l=0.5  ad=0.58    as=0.58    pd=4.58    ps=4.58

XPclkh      clk_high    clk_low     VIN         VIN         sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5  ad=1.16    as=1.16    pd=8.58    ps=8.58
XNclkh      clk_high    clk_low     GND         GND         sky130_fd_pr__nfet_g5v0d10v5 w=2     l=0.5  ad=0.58    as=0.58    pd=4.58    ps=4.58

* ---------------------------------------------------------------------------
* Output on VDD18
* ---------------------------------------------------------------------------

XPout       CLK         clk_low     VDD18       VDD18       sky130_fd_pr__pfet_g5v0d10v5 w=6     l=0.5  ad=1.74    as=1.74    pd=12.58   ps=12.58
XNout       CLK         clk_low     GND         GND         sky130_fd_pr__nfet_g5v0d10v5 w=3     l=0.5  ad=0.87    as=0.87    pd=6.58    ps=6.58
Cwire_CLK               CLK         GND         20f

.ends osc
