# ruby-burst datasheet

## 1 Description

ruby-burst is a voltage-mode step-down controller with an on-chip pfet switch. It regulates 1.8 V from a 2.7 V to 5.5 V battery at 600 kHz, with a 4.7 uH inductor, a 22 uF output capacitor and an external Schottky catch diode. Below about 20 % duty the controller enters pseudo-PFM: the oscillator and the ramp stop between bursts while the bias, the error amplifier and both comparators stay on. The mode decision is taken by a comparator whose input pair is ratioed 3 to 1, so its built-in offset of about 0.12 V, against the sawtooth's 0.56 V swing, marks the threshold without a current sensor.

The figures in this datasheet come from three sources, and each table says which. Transistor figures come from ngspice 45 with the sky130A models, every analog block as transistors, pwm_cmp, mode_cmp and ramp as their extracted layouts (capacitance only) and the logic as the kit's standard-cell transistor netlists. Model figures come from the cycle-by-cycle model (model/), whose parameters are simulated by block benches at the same corner on the same netlists. Logic figures come from RTL simulation in Icarus and from the OpenROAD flow.

## 2 Pins

The IP has the following pins. Logic levels are those of VDD18.

| Pin | Direction | Range | Function |
|---|---|---|---|
| VIN | supply | 2.7 to 5.5 V | analog supply |
| PVIN | supply | 2.7 to 5.5 V | source of the power pfet and its driver |
| VDD18 | supply | 1.62 to 1.98 V | logic supply, always on |
| GND, PGND | ground | | analog and power ground, joined on the board |
| SW | output | -0.5 V to PVIN + 0.7 V | switch node |
| VOUT | input | 1.8 V | output sense, into the on-chip dividers (1.0 uA and 0.4 uA) |
| VREF | input | 0.800 V | reference; no DC current is drawn; must be at 0.800 V before CE rises (section 3.5) |
| IBIAS | input | 1.00 uA | bias current sunk by the IP, pin near 1.0 V (1.01 V at tt, bias_check) |
| CE | input | logic | enable, active high |
| MODE | input | logic | 1 forces PWM, 0 selects automatic mode |

## 3 Operation

### 3.1 PWM

A cycle starts at the falling edge of CLK, which ends the sawtooth's reset and sets the PWM latch. The latch is cleared when RAMP rises above VC, and the gate is driven only while CLK is low, so the longest on-time is the period less the 55 to 64 ns clock pulse (osc_run and osc_start, tt, ss and ff). The clear dominates, so a cycle whose VC lies below the ramp's valley is skipped. The loop is a type III voltage-mode loop with its crossover at 60 to 95 kHz at 2.7 V and 150 mA (section 7).

### 3.2 Pseudo-PFM

In automatic mode OSC_EN falls at the first rising CLK edge after HEAVY has fallen, which stops the oscillator with CLK high and the switch open. The ramp's current source is off while the oscillator is stopped. When the output sags, VC rises above the mode threshold, HEAVY rises and sets OSC_EN at once, and the first cycle starts within a few nanoseconds. At 5 mA and 3.6 V each burst is a single cycle of about 0.43 us on-time, repeated every 11 to 13 us (steady bench at tt, sign-off run of section 4). The mode threshold is 14 to 25 % of the sawtooth's swing over corners and mismatch (section 9).

VC has a floor a little below the mode threshold (about 0.69 of it above VLO), so a falling load or a rising battery cannot wind it far down.

### 3.3 Forced PWM

MODE high holds OSC_EN high, and the VC floor moves to about 47 mV below VLO. At light load VC then sits below the valley in most cycles and the converter skips pulses, so the output stays in regulation (forced_light_load) at the cost of the oscillator's and the PWM comparator's running current.

### 3.4 Over-voltage skip

ov_cmp compares VOUT, through its own 4.5 MOhm divider, with VREF, and trips near 1.828 V (1.817 to 1.837 V over corners and mismatch, section 4). While it is tripped the logic clears the PWM latch and OSC_EN at once, in either mode, so a load that falls from a running level to a light one cannot keep the converter switching while VC slews down to the mode threshold. The output then waits near the trip and bleeds into the load, and the converter resumes with the error amplifier still in regulation. ov_cmp reads VOUT and not FB, because the amplifier holds FB at VREF for as long as VC is inside its range.

### 3.5 Enable and start

CE low resets the logic, opens the switch and cuts the bias, and VC keeps most of its value. After CE rises the logic stays in reset until BIAS_OK, about 10 us later, and HOLD parks VC near the automatic floor until then. The first on-time after CE and the output's excursion are project rows (ce_start), two of which are still missed (section 14).

VREF must be at its value before CE rises. A start with CE high while VREF is still rising fails: the oscillator's main comparator and its pulse timer trip together, so the clock latch never sets, the timing capacitor charges to VIN and stays there when VREF arrives, and CLK stops. The converter then does not start, in either mode, until CE is taken low and high again.

There is no soft-start yet. A start into an empty output, by CE or by the supplies, runs the switch at full duty until ov_cmp trips, and the output overshoots far above the 3 % band. Every converter figure of this datasheet holds from a settled output: the benches start from one, and the ce_start rows raise CE after a short time low, with the output still near 1.8 V.

## 4 Electrical characteristics

The table below gives each row's worst figure at each corner and its source. The corners are tt (3.6 V, 27 C, VDD18 1.8 V), ss (2.7 V, -20 C, resistors and capacitors high, VDD18 1.62 V) and ff (5.5 V, 85 C, resistors and capacitors low, VDD18 1.98 V). The model rows run at the VIN that they name (2.7 V for loop_phase_margin, 3.6 V for the others) with each corner's process, temperature and passives. The figures come from the `signoff run` of .ci/run on a clean clone of commit 1e8d923, and the table was generated from that run's spec/values.csv files by scripts/corner_table.py. Rows from release_vout_max down to ov_delay are the project's own, and the last four come from the drawn blocks' own configurations. The release rows from 100 to 5 mA are judged on the step bench, whose load falls back 100 us after the step. The step rows take the undershoot against the output's mean 30 to 60 us after the bench's preset start. At ss that mean, 1.7945 V, is still below the settled level at 5 mA (1.8000 V, section 6), so the ss figure of 63.97 mV understates the undershoot from a settled output; the lowest output after the step is 1.7305 V (step bench at ss, `signoff sim` on commit 8a15bcb, which repeats the sign-off run's 63.97 mV and 49.66 us). The three-sigma rows list the worse of mean less and mean plus three sigma.

| Row | Limit | Unit | tt | ss | ff | Source |
|---|---|---|---|---|---|---|
| vout_tt | 1.746 to 1.854 | V | 1.8 |  |  | transistors, core extracted |
| vout | 1.746 to 1.854 | V | 1.8 | 1.797 | 1.797 | transistors, core extracted |
| pwm_freq | 510 to 690 | kHz | 587 | 524.7 | 665.7 | transistors, core extracted |
| pwm_freq_mismatch | 510 to 690 | kHz | 583.9 | 522.2 | 674.6 | transistors, core extracted |
| vout_mismatch | 1.746 to 1.854 | V | 1.788 | 1.788 | 1.786 | transistors, core extracted |
| pfm_ripple | at most 40 | mV | 3.185 | 3.407 | 15.28 | transistors, core extracted |
| pfm_ripple_tt | at most 40 | mV | 3.185 |  |  | transistors, core extracted |
| step_undershoot | at most 150 | mV | 37.01 | 63.97 | 8.589 | transistors, core extracted |
| step_recovery | at most 100 | us | 0 | 49.66 | 0 | transistors, core extracted |
| idle_current | at most 30 | uA | 19.27 |  |  | transistors, core extracted |
| mode_threshold | 10 to 30 | % | 17.48 | 16.28 | 21.74 | transistors, core extracted |
| mode_threshold_mismatch | 10 to 30 | % | 15.96 | 14.06 | 23.62 | transistors, core extracted |
| ea_phase_margin | at least 45 | deg | 54.6 | 59.19 | 50.55 | transistors, core extracted |
| osc_start | at most 2.0 | us | 1.575 | 1.749 | 1.398 | transistors, core extracted |
| loop_phase_margin | at least 45 | deg | 62.24 | 58.33 | 59.75 | model, block benches on the core extracted |
| model_ripple | at most 40 | mV | 2.983 |  |  | model, block benches on the core extracted |
| model_eff_2ma | at least 75 | % |  | 87.95 |  | model, block benches on the core extracted |
| model_pfm_gain | at least 10 | points | 21.81 | 20.01 | 24.07 | model, block benches on the core extracted |
| logic_bench | at most 0 |  | 0 |  |  | RTL in Icarus |
| logic_reset | at most 0 |  | 0 |  |  | RTL in Icarus |
| flow_setup_slack | at least 0 | ns | 19.99 |  |  | routed layout of the logic |
| flow_hold_slack | at least 0 | ns | 0.456 |  |  | routed layout of the logic |
| flow_violations | at most 0 |  | 0 |  |  | routed layout of the logic |
| release_vout_max | at most 1.854 | V | 1.828 | 1.825 | 1.809 | transistors, core extracted |
| release_vout_min | at least 1.746 | V | 1.79 | 1.79 | 1.79 | transistors, core extracted |
| light_release_vout_max | at most 1.854 | V | 1.83 | 1.826 | 1.814 | transistors, core extracted |
| light_release_vout_late | at most 1.83 | V | 1.827 | 1.824 | 1.811 | transistors, core extracted |
| light_release_vout_min | at least 1.746 | V | 1.798 | 1.797 | 1.796 | transistors, core extracted |
| ce_start_max_on | at most 0.5 | us | 0.5908 | 0.763 | 0.45 | transistors, core extracted |
| ce_start_vout_rise | at most 1 | % | 0.5173 | 0.5302 | 0.5441 | transistors, core extracted |
| ce_start_vout_drop | at most 1 | % | 0.8073 | 0.5839 | 1.556 | transistors, core extracted |
| forced_light_load | 1.746 to 1.854 | V | 1.813 | 1.807 | 1.819 | transistors, core extracted |
| vref_pin_current | at most 0.4 | uA | 8.782e-05 | 0.0001594 | 3.828e-05 | transistors, core extracted |
| steady_bursts | at least 3 |  | 12 | 9 | 3 | transistors, core extracted |
| vc_kick | at most 20 | mV | 2.69 | 4.299 | 19.34 | transistors, core extracted |
| period_shortest | 1.45 to 1.96 | us | 1.703 | 1.906 | 1.501 | transistors, core extracted |
| period_longest | 1.45 to 1.96 | us | 1.704 | 1.906 | 1.503 | transistors, core extracted |
| period_shortest_50ma | 1.45 to 1.96 | us | 1.704 | 1.906 |  | transistors, core extracted |
| period_longest_50ma | 1.45 to 1.96 | us | 1.704 | 1.906 |  | transistors, core extracted |
| periods_outside_band | at most 0 |  | 0 | 0 | 0 | transistors, core extracted |
| steady_ov_trips | at most 0 |  | 0 | 0 | 0 | transistors, core extracted |
| shifter_on_delay | at most 20 | ns |  | 4.278 |  | transistors, core extracted |
| shifter_off_delay | at most 20 | ns |  | 2.654 |  | transistors, core extracted |
| clk_pulse_shortest | at least 50 | ns | 59.91 | 63.2 | 55.43 | transistors, core extracted |
| ea_floor_phase_margin | at least 45 | deg | 68.68 | 76.12 | 62.04 | transistors, core extracted |
| ea_hold_phase_margin | at least 45 | deg | 60.53 | 70.5 | 52.11 | transistors, core extracted |
| ea_mirror_headroom | at least 0 | mV | 284.1 | 238.2 | 343 | transistors, core extracted |
| floor_margin | at least 0 | mV | 47.79 | 44.57 | 54.25 | transistors, core extracted |
| mode_threshold_rising_3sigma | 10 to 30 | % | 16.8 | 15.03 | 24.86 | transistors, core extracted |
| mode_threshold_falling_3sigma | 10 to 30 | % | 14.8 | 12.12 | 16.39 | transistors, core extracted |
| ov_threshold | 1.811 to 1.844 | V | 1.82 | 1.817 | 1.837 | transistors, core extracted |
| ov_delay | at most 0.5 | us | 0.4195 | 0.4103 | 0.3979 | transistors, core extracted |
| pwm_cmp_delay | at most 60 | ns | 22.61 | 25.87 | 20.12 | block alone, extracted |
| pwm_kick | at most 20 | mV | 3.999 | 3.3 | 5.232 | block alone, extracted |
| mode_cmp_threshold | 10 to 30 | % | 17.66 | 15.81 | 24.07 | block alone, extracted |
| ramp_peak | 0.8 to 1.0 | V | 0.8902 | 0.8429 | 0.9544 | block alone, extracted |

The model's ripple at 5 mA and tt is 2.98 mV against the transistors' 3.19 mV, an error of 6.3 % (the specification allows 20 %). Two project rows are missed, and section 14 lists them.

## 5 Efficiency

The efficiency below comes from the model at tt, from doc/records/efficiency.csv, which `make records` wrote for commit 5151ef1 (the model's decks are unchanged in 1e8d923) (the model bench's block decks at tt, ss and ff, then `python3 -m model.records`). The record also holds ss and ff. It counts the switch's conduction and gate charge, the diode, the inductor's 0.15 Ohm, the divider and the controller's own supply at its running or idle current, but not ov_cmp's supply (section 14).

![efficiency](plots/efficiency.png)

The table gives the model's efficiency at the three supplies in automatic mode, with forced PWM beside it at 3.6 V.

| Load (mA) | 2.7 V | 3.6 V | 5.5 V | 3.6 V, MODE high |
|---|---|---|---|---|
| 0.5 | 88.7 | 84.9 | 78.9 | 63.1 |
| 1 | 91.0 | 87.7 | 82.7 | 78.4 |
| 2 | 92.1 | 89.1 | 84.6 | 82.6 |
| 5 | 92.8 | 90.0 | 85.9 | 88.4 |
| 10 | 93.2 | 90.3 | 86.3 | 90.1 |
| 20 | 93.4 | 90.5 | 86.5 | 90.7 |
| 50 | 92.9 | 90.4 | 86.6 | 90.4 |
| 100 | 92.2 | 89.6 | 86.2 | 89.6 |
| 150 | 91.4 | 89.0 | 85.7 | 89.0 |

## 6 Model against transistors

The table below puts the model beside the transistors at each corner's own VIN. The transistor figures come from the same sign-off run as section 4. The model figures come from the record of section 5 (steady state after 200 to 1000 us, the same windows as the model bench's, and the load step from 5 to 100 mA in 1 us), so they do not depend on the transistor benches' start. The burst spacing on transistors is the last spacing in the steady window. The transistors' undershoot at ss understates the one from a settled output (section 4).

| Figure | Corner | Transistors | Model | Error |
|---|---|---|---|---|
| VOUT at 5 mA (V) | tt | 1.7997 | 1.7997 | +0 % |
| ripple at 5 mA (mV) | tt | 3.19 | 2.98 | -6 % |
| burst spacing at 5 mA (us) | tt | 12.6 | 13.2 | +4 % |
| VOUT at 50 mA (V) | tt | 1.7996 | 1.7997 | +0 % |
| VOUT at 150 mA (V) | tt | 1.7995 | 1.7997 | +0 % |
| switching frequency at 150 mA (kHz) | tt | 587.0 | 587.0 | +0 % |
| undershoot, 5 to 100 mA (mV) | tt | 37.0 | 35.6 | -4 % |
| recovery, 5 to 100 mA (us) | tt | 0.0 | 0.0 |  |
| VOUT at 5 mA (V) | ss | 1.8000 | 1.7999 | -0 % |
| ripple at 5 mA (mV) | ss | 3.41 | 5.51 | +62 % |
| burst spacing at 5 mA (us) | ss | 19.6 | 52.0 | +165 % |
| VOUT at 50 mA (V) | ss | 1.7971 | 1.7998 | +0 % |
| VOUT at 150 mA (V) | ss | 1.7989 | 1.7999 | +0 % |
| switching frequency at 150 mA (kHz) | ss | 524.7 | 524.8 | +0 % |
| undershoot, 5 to 100 mA (mV) | ss | 64.0 | 70.2 | +10 % |
| recovery, 5 to 100 mA (us) | ss | 49.7 | 51.0 | +3 % |
| VOUT at 5 mA (V) | ff | 1.7987 | 1.7971 | -0 % |
| ripple at 5 mA (mV) | ff | 15.28 | 8.32 | -46 % |
| burst spacing at 5 mA (us) | ff | 39.4 | 37.6 | -5 % |
| VOUT at 50 mA (V) | ff | 1.7976 | 1.7971 | -0 % |
| VOUT at 150 mA (V) | ff | 1.7971 | 1.7971 | +0 % |
| switching frequency at 150 mA (kHz) | ff | 665.7 | 665.8 | +0 % |
| undershoot, 5 to 100 mA (mV) | ff | 8.6 | 3.1 | -64 % |
| recovery, 5 to 100 mA (us) | ff | 0.0 | 0.0 |  |

Four figures disagree by far more than the others. At ss and 5 mA the transistors' bursts hold four to six cycles 16 to 20 us apart, while the model's come every 52 us, with a ripple of 5.51 mV against 3.41 mV. At ff and 5 mA one of the transistors' three bursts in the window holds two cycles, and their ripple is 15.3 mV against the model's 8.3 mV. At ff the undershoot is small in both (8.6 and 3.1 mV), because at 5.5 V a load of 100 mA still sits close to the mode threshold, and the difference lies in how soon the first cycles come after the step.

## 7 Loop stability

The converter's phase margin comes from the averaged loop with the simulated transfer of the error amplifier in its network (section 9 of the design notes). The table gives the model's margin and crossover at 150 mA over the corners and supplies, from the record of section 5 (doc/records/loop.csv, which also holds 20 to 125 mA). Below about 105 mA at 2.7 V and everywhere at 3.6 V and 5.5 V the converter runs in DCM, where the crossover is 5 to 31 kHz.

| Corner | VIN (V) | Conduction | Crossover (kHz) | Phase margin (deg) |
|---|---|---|---|---|
| ff | 2.7 | CCM | 62.2 | 59.8 |
| ff | 3.6 | DCM | 14.5 | 72.0 |
| ff | 5.5 | DCM | 23.7 | 94.6 |
| ss | 2.7 | CCM | 92.2 | 58.6 |
| ss | 3.6 | DCM | 14.8 | 93.9 |
| ss | 5.5 | DCM | 199.3 | 98.8 |
| tt | 2.7 | CCM | 75.3 | 62.3 |
| tt | 3.6 | DCM | 14.4 | 82.5 |
| tt | 5.5 | DCM | 27.3 | 111.7 |

At ss and 5.5 V the loop gain rises above unity a second time near 200 kHz, where the amplifier's own loop peaks, and the table gives that crossing (99 deg). In DCM at 2.7 V the margin falls with the load, to 33 deg at 20 mA at ff, 37 deg at tt and 42 deg at ss (doc/records/loop.csv). No locked row covers these loads, and section 14 lists them.

The error amplifier's own loop inside its network has a phase margin of 50.5 to 59.1 deg (row ea_phase_margin).

## 8 Waveforms

The plots below come from the transistor benches at tt, the last at ss, in the sign-off run of section 4, drawn by scripts/plot_steady.py and scripts/plot_step.py. At 5 mA each burst is a single switching cycle, and the oscillator is stopped between bursts. SW rings for a few microseconds after each pulse. VC sits at the mode threshold and moves by about 10 mV at a burst.

![steady at 5 mA](plots/steady_5ma_tt.png)

At 150 mA the oscillator runs continuously at 590 kHz with about 52 % duty.

![steady at 150 mA](plots/steady_150ma_tt.png)

The load steps from 5 to 100 mA at 60 us. The oscillator runs from the first burst after the step, VC climbs from the mode threshold to the duty of 100 mA over about 40 us, and the output returns with it.

![load step](plots/step_tt.png)

The load falls from 150 to 0.5 mA at 60 us, at ss. VOUT rises at about 7 mV/us until ov_cmp trips, 6 us after the release, near 1.826 V. OSC_EN and the gate stop at once, VOUT holds near the trip and bleeds into the load, and VC slews down at about 2 mV/us. Twice OV falls for one burst, which lifts VOUT back to the trip, and OV falls for good about 145 us after the release, when VC is near the floor. VOUT stays at or below 1.826 V throughout and is at 1.824 V 100 to 150 us after the release.

![load release](plots/release_ss.png)

## 9 Mode threshold over mismatch

The mode threshold was simulated on 16 fixed-seed mismatch samples at each corner (mode bench, untrimmed, sign-off run of section 4). The table and the plot were generated by scripts/mode_distribution.py.

| Corner | VC | Samples | Mean (%) | Sigma (%) | Lowest (%) | Highest (%) |
|---|---|---|---|---|---|---|
| tt | rising | 16 | 19.80 | 1.00 | 18.56 | 21.69 |
| tt | falling | 16 | 17.53 | 0.91 | 15.96 | 18.78 |
| ss | rising | 16 | 18.30 | 1.09 | 16.98 | 20.45 |
| ss | falling | 16 | 15.82 | 1.23 | 14.06 | 18.06 |
| ff | rising | 16 | 21.94 | 0.98 | 20.59 | 23.62 |
| ff | falling | 16 | 19.45 | 1.02 | 17.70 | 21.21 |

![mode threshold](plots/mode_threshold.png)

## 10 Supply current

The blocks and their supply currents between bursts are listed below. Each block's current comes from a `signoff sim` run of the bench named beside it, on its schematic; the bias, osc and ov_cmp figures from runs of this revision, the others from runs made while those blocks were designed.

| Block | Circuit | Supply current at 3.6 V, 27 C |
|---|---|---|
| bias | IBIAS into two strings of nfet diodes, six cascoded 1 uA copies in strong inversion, start-up pfet, BIAS_OK detector with a 10 us hold-off | 1.1 uA (bias_check, tt) |
| error_amp | folded cascode, degenerated PMOS pair, common-source second stage, Miller, VC floor from a replica of mode_cmp's fingers | 10.5 uA (ea_swing, tt) |
| loop_filter | divider 1 MOhm / 0.8 MOhm, type III network, 17.8 pF of MIM | 1.0 uA from VOUT |
| osc | cascoded charging current from 20/20 pfet units into two MIM plates, compared with VREF, 60 ns reset pulse that runs to its end | 0.95 uA stopped (osc_run, tt) |
| ramp | 5 uA into 12.6 pF on a 0.3 V res_high_po pedestal, valley copy VLO from four matched units | 1.9 uA stopped (osc_run, tt) |
| pwm_cmp | two-stage PMOS-input comparator, RC filter on VC, tail raised from 1 to 15 uA while running | 3.5 uA idle (cmp_delay, tt) |
| mode_cmp | same topology, 6 to 2 unit fingers | 3.4 uA (cmp_offset, tt) |
| ov_cmp | VOUT through a 4.5 MOhm res_high_po divider against VREF, six-to-five finger preamplifier on 2 MOhm loads, mode_cmp's two stages | 2.26 uA, and 0.40 uA from VOUT (ov_trip, tt) |
| gate_drv | ratioed level shifter, five-stage taper, 21 mm power pfet | leakage only |
| ruby_ctrl | 7 sky130_fd_sc_hd cells (9 with the flow's tie cells) | leakage only |

The converter's supply current between bursts is 19.3 uA at tt (idle bench, VIN, PVIN and VDD18 together, sign-off run of section 4); ov_cmp raised it from 17.3 uA. With the oscillator running and the switch not toggling, the controller draws 57 uA (model bench, controller deck, tt, sign-off run of section 4), and every switch cycle takes 129 pC of gate charge from PVIN.

## 11 Noise

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the comparators' noise is an estimate. Each comparator's output noise was integrated from 1 kHz to 100 MHz by .noise at its trip point and referred to its input by its gain at 1 kHz (model bench, small_signal deck, sign-off run of section 4). The model draws a seeded Gaussian of that size once a cycle. The estimates are listed below.

| Corner | VIN (V) | pwm_cmp (uV rms) | mode_cmp (uV rms) |
|---|---|---|---|
| tt | 2.7 | 43 | 122 |
| tt | 3.6 | 42 | 116 |
| ss | 2.7 | 44 | 94 |
| ss | 3.6 | 45 | 88 |
| ff | 2.7 | 43 | 66 |
| ff | 3.6 | 41 | 67 |

## 12 Logic

ruby_ctrl holds the PWM latch (set at the falling CLK edge, cleared by PWM_OFF, clear dominant), the burst gate OSC_EN (set at once by HEAVY or MODE, cleared at a rising CLK edge, and cleared at once by OV), and the reset from CE and BIAS_OK. While OV is high the latch is held clear, so no on-time starts. It is verified in Icarus by a self-checking testbench of 22617 checks around a behavioural model of the analog side, which includes HEAVY, MODE or OV returning 5 to 60 ns after a rising CLK edge, and by a reset test of 288 vectors that starts copies with unknown registers for each of 32 input states and checks the values that reset must give: GATE_ON low, the PWM latch clear and OSC_EN as MODE asks (logic bench, design notes section 10). Both found no failure and no unknown output in the sign-off run.

The logic is placed and routed on sky130_fd_sc_hd by the stock OpenROAD flow scripts (flow bench), on a 40.0 by 40.8 um die. CLK is constrained at 690 kHz with a 60 ns high pulse, and timing is derated by 5 % at a slow corner (ss, 100 C, 1.60 V) and a fast corner (ff, -40 C, 1.95 V). HEAVY, MODE, CE, BIAS_OK and OV have no phase relation to CLK and act only through the flip-flops' asynchronous sets and clears, so they are false paths. The setup figure times PWM_OFF against the falling CLK edge, and the hold figure times GATE_ON falling through the clock buffers and its NOR gate after a rising CLK edge, against the outputs' zero minimum delay. The results after routing, from the flow bench of the sign-off run of section 4, are listed below.

| Figure | Value |
|---|---|
| Worst setup or recovery slack, slow and fast (ns) | 19.991 |
| Worst hold or removal slack, slow and fast (ns) | 0.456 |
| Routing DRC, antenna and design-rule violations | 0 |

## 13 Layout

The three drawn blocks are shown below, from their built GDS, and then the routed logic.

![pwm_cmp layout](plots/pwm_cmp_layout.png)

![mode_cmp layout](plots/mode_cmp_layout.png)

![ramp layout](plots/ramp_layout.png)

![ruby_ctrl layout](plots/ruby_ctrl_layout.png)

## 14 Open items

Every locked row has a bench that runs at tt, ss and ff in the sign-off run, and all locked rows are met. The five planted faults (a dead oscillator, a mode_cmp finger wired to the wrong input, a C3 drawn a tenth of its size, the burst gate sampling the falling CLK edge, and a finger of ov_cmp's ratioed pair moved to the other side) are each caught. Two project rows are missed, both after CE rises again. Each stands in signoff/pending with its figure after three recorded attempts, and the soft-start of the power-up work takes them up.

| Row | Limit | Worst figure | Attempts |
|---|---|---|---|
| ce_start_max_on | at most 0.5 us | 0.76 us at ss, 5 mA, MODE low | a floor at INN during HOLD, a 10 us BIAS_OK hold-off, VC held through CE low |
| ce_start_vout_drop | at most 1 % | 1.56 % at ff, 5 mA, MODE high | the same three |

The following points are known and are not rows.

- There is no power-on reset yet. BIAS_OK's hold-off starts empty at power-up, so the flip-flops can leave reset in their power-up state while the comparators are unbiased (finding D2 of the design review).
- There is no soft-start yet. A start into an empty output, by CE or by the supplies, runs at full duty until ov_cmp trips and overshoots far above the 3 % band (section 3.5). Every bench starts from a settled output with the bias good, so every converter figure of this datasheet holds from a settled output.
- vc_kick at ff and 50 mA, where 5.5 V puts 50 mA in pseudo-PFM, is 19.34 mV in the sign-off run (5 ns step) and 19.99 mV in a rerun with a 2 ns step, against 20 mV.
- The light-load steady runs cap the step at 2 ns, because with 5 ns the oscillator's clock latch flipped in one step at ss and 5 mA (design notes, section 11.2). With 2 ns it still flipped once at ff and 5 mA, ending the first cycle of a two-cycle burst after 0.81 us, as HEAVY fell; no row times a burst's first cycle, and the cause is not settled. The step, release and ce_start benches keep 5 ns (ce_start 50 ns) and have no period rows, so a flip there would show only through their VOUT figures.
- In DCM at 2.7 V the averaged loop's margin falls to 33 to 42 deg at 20 mA (section 7). In the model at ff and 2.7 V, steps to 20 and 40 mA dip by 12 to 14 mV and then overshoot by 4 to 7 mV before settling, as such a margin gives (a run outside the record, with the output averaged over a cycle). No transistor run covers these loads.
- The cycle-by-cycle model has no over-voltage skip, so its release figures (doc/records/steps.csv) are those of a converter without ov_cmp, and its controller deck leaves out ov_cmp's 2.26 uA, which would take about 0.6 points from the efficiency at 0.5 mA and 3.6 V (section 5).
- The oscillator draws 0.95 uA while stopped (osc_run, tt), against 0.5 uA in the plan's budget; the idle current is 19.3 uA against 30 uA.
- The loop network, the error amplifier, the oscillator, the bias, ov_cmp and the gate driver are simulated as schematics with estimated wire loads. Only pwm_cmp, mode_cmp and ramp are drawn.
