.. ---------------------------------------------------------------------------
.. design_review.rst  review findings on the ruby-burst plan
.. ---------------------------------------------------------------------------

==========================
ruby-burst design review
==========================

1 Findings on the plan
======================

The plan was reviewed before design work by working concrete cases through it
by hand. The table below gives each finding, its severity, the fix and the
test or run that covers it. Where the covering run belongs to a part that is
not built yet, the row says so and signoff/pending holds an entry for it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The load step from pseudo-PFM at ss (2.7 V, network RC +27 %) gave
       125 to 215 mV undershoot and up to 150 us recovery with a 12 kHz
       double zero and 30 to 50 kHz crossover.
     - serious
     - Double zero near 15 kHz, both poles at 250 kHz or above, crossover
       near 60 kHz nominal and 45 kHz or more at ss.
     - Rows step_undershoot and step_recovery (step bench, every corner).
       loop_phase_margin and the margin sweep need the model (pending).
   * - R2
     - A 200 kOhm network loaded VC with 14 pF, so 3 MHz took 10 to 22 uA in
       the second stage and the idle sum reached 31 to 44 uA.
     - serious
     - Divider of 1 MOhm and 0.8 MOhm, network near 45 pF of MIM, about
       1.5 pF on VC.
     - Rows ea_phase_margin (ea_loop bench) and idle_current (idle bench).
   * - R3
     - The MIM corner with a free CLK-high width and an uncascoded charging
       source took the frequency to 700 kHz at ff and 514 kHz at ss.
     - serious
     - Oscillator centred near 590 kHz with a cascoded charging current and
       CLK high for 60 ns.
     - Row pwm_freq (steady bench at 150 mA, every corner). The crossing
       fast and hot at 2.7 V is pending with the crossings run.
   * - R4
     - A large standard-cell netlist made each whole-circuit run take 8 to
       60 minutes.
     - serious
     - ruby_ctrl kept near 15 cells (7 after synthesis); each run covers only
       the span that its figure needs.
     - Run times of every bench and of CI, recorded with each change.
   * - R5
     - osc_start measured the release of the stopped clock, which needs no
       charging current at all.
     - serious
     - first_pulse_us runs to the first CLK rising edge, which ends the first
       full charge.
     - Row osc_start. The planted fault that removes the charging current is
       pending with the faults.
   * - R6
     - A 400 kOhm VREF divider behind the 5 kOhm source moved VOUT by 22 mV.
     - serious
     - No DC current from VREF.
     - Project row vref_pin_current (steady bench, every corner and load).
   * - R7
     - A transient started above the mode trip took about 400 us to bleed
       down and skewed the mean and the ripple.
     - serious
     - Start with VC below the lowest trip and VOUT a few mV low, and open
       the window after the burst spacing has settled.
     - steady and step start so; steady prints the spacing of the first and
       last bursts.
   * - R8
     - With MODE high, CE release could start a cycle on a half-biased PWM
       comparator.
     - serious
     - Logic reset held until BIAS_OK; reset dominates the MODE and HEAVY
       sets.
     - Project rows ce_start_max_on, ce_start_vout_max and
       ce_start_vout_min (ce_start bench, MODE 0 and 1, every corner). The
       case in the logic testbench is pending with the logic bench.
   * - R9
     - The switch node rings for about 50 us after a burst, so a short idle
       window moved the mean by up to 8 uA.
     - serious
     - iq_ua is taken over a whole gap of 40 us or more.
     - Row idle_current; steady prints the SW peak (sw_peak_v).
   * - R10
     - The idle text contradicted the idle table.
     - minor
     - The oscillator and ramp currents are switched off between bursts.
     - Row idle_current.
   * - R11
     - A 15 mm pfet gives about 0.55 Ohm at 2.7 V.
     - minor
     - 21 mm, 0.43 Ohm at 2.7 V and 27 C from the gate_drv bench.
     - gate_drv bench (rdson_ohm). Its use in the model is pending.
   * - R12
     - The stated reason for the mode threshold's spread was wrong.
     - minor
     - Reason corrected, numbers unchanged.
     - Rows mode_threshold and mode_threshold_mismatch.
   * - R13
     - The 0.5 mA efficiency gain depends on the forced-PWM minimum pulse.
     - minor
     - The model reports the pulse width that it used.
     - Row model_pfm_gain, pending with the model.

2 Later cases
=============

Two more cases were raised against the plan after the first review. Both
held, and both are now rows of the project's configuration.

.. list-table::
   :header-rows: 1
   :widths: 30 8 35 27

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - VIN and VDD18 are independent, so the level shifter must switch at
       5.5 V with VDD18 at 1.62 V, slow and cold, where the pull-downs are
       weakest against the pull-ups. A stuck shifter would leave the switch
       on.
     - serious
     - Shifter nfets are 40 times the pfets in W/L.
     - Project rows shifter_on_delay and shifter_off_delay (gate_drv bench,
       ss with VIN 5.5 V). The sf and fs crossings are run outside CI with
       the crossings.
   * - With CE low the error amplifier is unbiased and VC has no DC path, so
       it can drift above the ramp's peak. After CE rises the first cycle
       would run at full duty and VOUT would overshoot.
     - serious
     - VC is clamped to ground while the logic is in reset (HOLD), which
       lasts until BIAS_OK.
     - ce_start drops CE for 200 us at 0.5 mA and raises it again with no
       preset after CE falls, MODE 0 and 1, every corner; project rows hold
       the longest on-time after CE (ce_start_max_on) and VOUT.

3 Review of the first circuit
=============================

The first circuit's netlists and waveforms were reviewed against the revised
plan. Each finding below was fixed at its cause, and the table names the run
or project row that would catch it again.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Every whole-circuit run started with the error amplifier's first
       stage at a rail, so VC fell to ground for about 2 us. At ff, steady
       at 5 mA then held one pulse and a start-up decay, and its 35 mV ripple
       and 1.790 V were not steady-state figures.
     - serious
     - The settled start sets the first-stage output, BIAS_OK's hold-off
       and VC from the load's duty estimate, and the load ramps in over 1 us
       so the board's ESL sees no step. Windows open after the start.
     - Project row steady_bursts (at least three bursts inside the steady
       window at 5 mA, every corner).
   * - C2
     - VC wound down to 0.12 to 0.25 V after anything that lifted VOUT, and
       the clamp to ground saturated the first stage, so VC overshot to
       0.7 V when it opened.
     - serious
     - A VC floor from a replica of mode_cmp's unit fingers (4 to 2 in
       automatic mode), acting on stage1. HOLD parks VC on a stronger copy
       of the same floor, and VC keeps its value while CE is low.
     - Project rows floor_margin, release_vout_max, release_vout_min and
       the ce_start rows.
   * - C3
     - The PWM comparator pulled VC down by 145 mV at each ramp reset.
     - serious
     - VC reaches the pair through an RC filter inside pwm_cmp, which takes
       the gate charge, and a clamp keeps the INN fingers out of triode.
     - Project row vc_kick (steady at 50 mA, every corner).
   * - C4
     - The mode threshold's mismatch sigma was 2.5 to 2.8 % of duty,
       dominated by a one-unit valley copy.
     - serious
     - The valley copy is matched to the pedestal in units and drawn in
       common centroid with it.
     - Project row mode_threshold_3sigma (16 samples, every corner).
   * - C5
     - The loop crossed over at 3 to 19 kHz wherever the converter ran in
       DCM, and the step at ss recovered in 92 us against 100 us.
     - serious
     - Network retuned as in C8.
     - Rows step_undershoot and step_recovery; release bench rows (the
       maximum at ss is still missed and listed as pending).
   * - C6
     - A floor above the valley would stop forced PWM from skipping pulses
       (13 mA pumped at 0.5 mA with MODE high).
     - serious
     - With MODE high the floor uses a 2 to 3 replica, about 47 mV below
       VLO.
     - Project rows forced_light_load (steady at 0.5 mA, MODE high) and
       the ce_start rows with MODE 1.
   * - C7
     - A clamp at VC loses to the common-source nfet once the first stage
       saturates.
     - serious
     - The floor sinks current from stage1, inside the amplifier, so it
       turns the common-source nfet off instead of fighting it.
     - Release bench rows at every corner.
   * - C8
     - Lowering the double zero to lift the DCM crossover destroys the CCM
       margin at ss.
     - serious
     - Zeros at 18 kHz, poles at 450 kHz and 1 MHz, R4 of 1 MOhm: DCM
       crossover 8.8 to 10.5 kHz, CCM margin 54 to 60 deg by hand
       calculation.
     - ea_phase_margin; loop_phase_margin with the model (pending).
   * - C9
     - A floor offset of current into res_high_po moves against the trip
       over corners.
     - serious
     - The offset is a ratio of mode_cmp's own unit fingers on a copy of
       the same tail.
     - Project row floor_margin (16 samples at every corner).
   * - C10
     - The CI budget was stated per run and already exceeded.
     - minor
     - Runs shortened after the settled start; run times recorded.
     - The CI run's time, recorded with each change.
   * - S1
     - The kit's standard-cell netlists carry no junction areas, so the
       logic's transistors had none in every whole-circuit run.
     - minor
     - scripts/logic_spice.py adds ad, as, pd and ps from each width and one
       contacted diffusion length (0.29 um).
     - tests/test_logic_spice.py.
   * - S2
     - ce_start's rows said 1 ms where the deck held CE low for 200 us.
     - minor
     - The rows say what the deck does: 200 us at 0.5 mA and 20 us at 5 mA.
     - ce_start rows.
   * - S3
     - An old note had the ramp's valley 185 mV from VLO at ss with VIN
       5.5 V.
     - minor
     - Settled: 2.0 mV with the L = 6 um cascodes and the matched valley
       copy.
     - The ss_cold_5v5 crossing of `make crossings`.

4 Review of the built specification
===================================

The built specification was reviewed with pwm_cmp, mode_cmp and ramp drawn,
from the netlists, the logic, the model and the waveforms of a clean-clone
run, with whole-circuit cases outside the benches. Each finding below was
fixed at its cause, except D2, which the power-up work takes up, and the
table names the run or project row that would catch it again.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The oscillator's frequency left 510 to 690 kHz in 9 of 32 mismatch
       samples (494 to 596 kHz at ss, 640 to 736 kHz at ff), a sigma near
       5 %, from one 1 uA copy of W/L 10 in weak inversion.
     - serious
     - The bias block's copy for the oscillator and the oscillator's own
       mirror run in strong inversion with 1600 um2 a side, the pulse timer's
       units are separate instances, and the frequency is centred again.
     - Locked row pwm_freq_mismatch (osc_run, 16 samples at every corner).
   * - D2
     - BIAS_OK's hold-off starts empty at power-up, so the flip-flops leave
       reset in their power-up state while the comparators are unbiased.
     - serious
     - Open. A power-on reset, an undervoltage lockout and a power-up bench
       from zero supplies are the next step.
     - Not covered yet. The power-up bench comes with that work.
   * - D3
     - Steady at 150 mA and tt held one clock period of 0.945 us against
       1.695 us.
     - serious
     - A 2 ns step limit removed it, so it was the solver: at one time
       point the PWM latch's storage nodes flipped and came back. The
       converter decks cap the step at 5 ns, which removed it at 3 to 4 %
       more time points. A charge tolerance of 1 fC also removed it but
       cost 12 to 45 % more. At light load 5 ns was not enough: the
       oscillator's clock latch flipped in one step three times at ss and
       5 mA, so steady caps light loads at 2 ns.
     - Project rows period_shortest and period_longest (150 mA at every
       corner, 50 mA at tt and ss, since 50 mA at ff and 5.5 V is
       pseudo-PFM in bursts of one pulse); periods_outside_band (5, 50 and
       150 mA at every corner, inside bursts as well); vc_kick at 50 and
       150 mA.
   * - D4
     - The floor and HOLD loops' stability was not shown; ea_loop ran with
       VC at 0.6 V, where the floor replica carries nothing.
     - serious
     - The replica reads VC on its own wire, where ea_loop breaks the
       floor and HOLD loops. The first cut gave 44.8 and 40.3 deg at ff.
       The copies' diode node was the second pole, so the copies are
       shorter (L = 1 um).
     - Project rows ea_floor_phase_margin and ea_hold_phase_margin (MODE
       low and high, every corner); ea_mirror_headroom.
   * - D5
     - OSC_EN returning d ns after a rising CLK edge ended the ramp reset
       after d + 3 ns, while the PWM latch's reset release raced its clock.
     - serious
     - A begun clock pulse runs to its end in osc; the logic bench's model
       follows osc.spice with a sweep of d from 5 to 60 ns; the
       asynchronous inputs are false paths in the flow's constraints.
     - Project row clk_pulse_shortest (osc_start); logic_bench.
   * - D6
     - After a release from 150 mA to 0.5 mA VOUT reached 1.878 V at ss and
       stayed above the band for about 1 ms.
     - serious
     - ov_cmp reads VOUT through its own divider and stops switching while
       VOUT is above 1.811 to 1.844 V. It cannot read FB, which the
       amplifier holds at VREF while VC is inside its range.
     - Project rows light_release_vout_max, light_release_vout_late and
       light_release_vout_min (release bench), release_vout_max and
       release_vout_min (step bench, 100 us after its step), ov_threshold
       and ov_delay (16 samples at every corner), steady_ov_trips; the
       finger-swap fault.
   * - D7
     - The documents gave no power-up order and no start from an empty
       output, understated the ss undershoot and misquoted the ripple
       agreement.
     - minor
     - Datasheet sections 2, 3.5, 4, 6 and 14 and README section 2 state
       them.
     - Not covered; documents only.
