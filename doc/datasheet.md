# ruby-burst datasheet

## 1 Description

ruby-burst is a voltage-mode step-down controller with an on-chip pfet switch. It regulates 1.8 V from a 2.7 V to 5.5 V battery at 600 kHz, with a 4.7 uH inductor, a 22 uF output capacitor and an external Schottky catch diode. Below about 20 % duty the controller enters pseudo-PFM: the oscillator and the ramp stop between bursts while the bias, the error amplifier and both comparators stay on. The mode decision is taken by a comparator whose input pair is ratioed 3 to 1, so its built-in offset of about 0.12 V, against the sawtooth's 0.56 V swing, marks the threshold without a current sensor.

All figures in this datasheet come from ngspice 45 with the sky130A models, the analog blocks as transistors, pwm_cmp, mode_cmp and ramp as their extracted layouts, and the logic as the kit's standard-cell transistor netlists. Each figure names the bench and corner that made it.

## 2 Pins

The IP has the following pins. Logic levels are those of VDD18.

| Pin | Direction | Range | Function |
|---|---|---|---|
| VIN | supply | 2.7 to 5.5 V | analog supply |
| PVIN | supply | 2.7 to 5.5 V | source of the power pfet and its driver |
| VDD18 | supply | 1.62 to 1.98 V | logic supply, always on |
| GND, PGND | ground | | analog and power ground, joined on the board |
| SW | output | -0.5 V to PVIN + 0.7 V | switch node |
| VOUT | input | 1.8 V | output sense, into the on-chip divider (1.0 uA) |
| VREF | input | 0.800 V | reference; no DC current is drawn |
| IBIAS | input | 1.00 uA | bias current sunk by the IP, pin near 0.77 V |
| CE | input | logic | enable, active high |
| MODE | input | logic | 1 forces PWM, 0 selects automatic mode |

## 3 Operation

A cycle starts at the falling edge of CLK, which ends the sawtooth's reset and sets the PWM latch. The latch is cleared when RAMP rises above VC, and the gate is driven only while CLK is low, so the longest on-time is the period less the 60 ns clock pulse. A cycle whose VC lies below the ramp's valley is skipped.

In automatic mode OSC_EN falls at the first rising CLK edge after HEAVY has fallen, which stops the oscillator with CLK high and the switch open. When the output sags, VC rises above the mode threshold, HEAVY rises and sets OSC_EN at once, and the first cycle starts within about 0.2 us. MODE high holds OSC_EN high.

VC has a floor a little below the mode threshold in automatic mode (about 0.69 of it above VLO), so a falling load or a rising battery cannot wind it far down. With MODE high the floor sits about 47 mV below VLO, so forced PWM still skips pulses at light load. CE low resets the logic, opens the switch and cuts the bias, and VC keeps most of its value. After CE rises the logic stays in reset until BIAS_OK, about 10 us later, and HOLD parks VC near the automatic floor until then.

## 4 Electrical characteristics

The table below gives each row's worst figure at each corner. The corners are tt (3.6 V, 27 C, VDD18 1.8 V), ss (2.7 V, -20 C, resistors and capacitors high, VDD18 1.62 V) and ff (5.5 V, 85 C, resistors and capacitors low, VDD18 1.98 V). The figures come from the `signoff run` of .ci/run on a clean clone of commit b10d55c, with pwm_cmp, mode_cmp and ramp as their extracted layouts (capacitance only) and the other blocks as schematics. The table was generated from that run's spec/values.csv by scripts/corner_table.py. Rows from vref_pin_current down are the project's own. The three-sigma rows list the worse of mean less and mean plus three sigma.

| Row | Limit | Unit | tt | ss | ff |
|---|---|---|---|---|---|
| vout_tt | 1.746 to 1.854 | V | 1.8 |  |  |
| vout | 1.746 to 1.854 | V | 1.802 | 1.798 | 1.797 |
| pwm_freq | 510 to 690 | kHz | 589.9 | 529.7 | 673 |
| pfm_ripple | at most 40 | mV | 3.705 | 10.71 | 9.771 |
| pfm_ripple_tt | at most 40 | mV | 3.705 |  |  |
| step_undershoot | at most 150 | mV | 36.78 | 64.07 | 12.42 |
| step_recovery | at most 100 | us | 0 | 49.71 | 0 |
| idle_current | at most 30 | uA | 17.26 |  |  |
| mode_threshold | 10 to 30 | % | 17.5 | 16.14 | 21.61 |
| mode_threshold_mismatch | 10 to 30 | % | 15.89 | 13.98 | 24.69 |
| ea_phase_margin | at least 45 | deg | 54.55 | 59.15 | 50.49 |
| osc_start | at most 2.0 | us | 1.58 | 1.767 | 1.384 |
| vref_pin_current | at most 0.4 | uA | 0.0001295 | 0.0001707 | 0.0001902 |
| shifter_on_delay | at most 20 | ns |  | 4.278 |  |
| shifter_off_delay | at most 20 | ns |  | 2.654 |  |
| ce_start_max_on | at most 0.5 | us | 0.5348 | 0.5617 | 0.3987 |
| ce_start_vout_rise | at most 1 | % | 0.5734 | 0.5554 | 0.5978 |
| ce_start_vout_drop | at most 1 | % | 0.7701 | 0.6948 | 1.533 |
| steady_bursts | at least 3 |  | 12 | 5 | 6 |
| vc_kick | at most 20 | mV | 1.548 | 1.34 | 1.574 |
| forced_light_load | 1.746 to 1.854 | V | 1.812 | 1.806 | 1.818 |
| release_vout_max | at most 1.854 | V | 1.84 | 1.863 | 1.809 |
| release_vout_min | at least 1.746 | V | 1.79 | 1.79 | 1.791 |
| floor_margin | at least 0 | mV | 45.39 | 40.81 | 52.45 |
| mode_threshold_rising_3sigma | 10 to 30 | % | 23.85 | 14.42 | 26.19 |
| mode_threshold_falling_3sigma | 10 to 30 | % | 14.43 | 12.37 | 24.01 |

Four figures miss their rows and stand in signoff/pending. The output reaches 1.863 V at ss when the load falls from 100 to 5 mA, because VC must travel from 72 % duty to the mode threshold through the integrator. After CE, the first pulse is 0.53 us at tt and 0.56 us at ss in automatic mode, and with MODE high at ff the output falls 1.53 % below its level at CE before the first pulse. The rows of the model, the logic testbench and the flow are open with their parts.

The drawn blocks are signed off on their own. The table below gives their rows from the same run, on the extracted layouts; mode_cmp_threshold and mode_cmp_threshold_corners are the worst of 16 mismatch samples, both senses.

| Row | Limit | Unit | tt | ss | ff |
|---|---|---|---|---|---|
| pwm_cmp_delay | at most 60 | ns | 22.61 | 25.87 | 20.12 |
| pwm_kick | at most 20 | mV | 3.825 | 2.963 | 5.139 |
| mode_cmp_threshold | 10 to 30 | % | 17.66 |  |  |
| mode_cmp_threshold_corners | 10 to 30 | % | 17.66 | 15.81 | 24.07 |
| ramp_peak | 0.8 to 1.0 | V | 0.8902 | 0.8429 | 0.9544 |

## 5 Blocks

The blocks and their supply currents between bursts are listed below.

| Block | Circuit | Supply current at 3.6 V, 27 C |
|---|---|---|
| bias | IBIAS into an nfet diode, cascoded 1 uA copies, BIAS_OK detector with a 10 us hold-off | 1.1 uA (bias_check, tt) |
| error_amp | folded cascode, degenerated PMOS pair, common-source second stage, Miller, VC floor from a replica of mode_cmp's fingers | 10.5 uA (ea_swing, tt) |
| loop_filter | divider 1 MOhm / 0.8 MOhm, type III network, 17.8 pF of MIM | 1.0 uA from VOUT |
| osc | cascoded charging current into 1.8 pF, compared with VREF, 60 ns reset pulse | 0.96 uA stopped (osc_run, tt) |
| ramp | 5 uA into 12.6 pF on a 0.3 V res_high_po pedestal, valley copy VLO from four matched units | 1.9 uA stopped (osc_run, tt) |
| pwm_cmp | two-stage PMOS-input comparator, RC filter on VC, tail raised from 1 to 15 uA while running | 3.5 uA idle (cmp_delay, tt) |
| mode_cmp | same topology, 6 to 2 unit fingers | 3.4 uA (cmp_offset, tt) |
| gate_drv | ratioed level shifter, five-stage taper, 21 mm power pfet | leakage only |
| ruby_ctrl | 7 sky130_fd_sc_hd cells | leakage only |

The converter's supply current between bursts is 17.3 uA at tt (idle bench, VIN, PVIN and VDD18 together, averaged over a 61 us gap at 1 mA).

## 6 Waveforms

The two plots below are from the steady bench at tt in the same run, drawn by scripts/plot_steady.py. At 5 mA each burst is a single switching cycle, about every 12.5 us, and the oscillator is stopped between bursts. SW rings for a few microseconds after each pulse. VC sits at the mode threshold, near 0.41 V, and moves by under 10 mV at a burst.

![steady at 5 mA](plots/steady_5ma_tt.png)

At 150 mA the oscillator runs continuously at 590 kHz with about 52 % duty, VC near 0.61 V.

![steady at 150 mA](plots/steady_150ma_tt.png)

The three drawn blocks are shown below, from their built GDS.

![pwm_cmp layout](plots/pwm_cmp_layout.png)

![mode_cmp layout](plots/mode_cmp_layout.png)

![ramp layout](plots/ramp_layout.png)

## 7 Verification status

Every locked transistor row has a bench that runs at tt, ss and ff in the sign-off run, on the extracted comparators and ramp. The three drawn blocks pass DRC, LVS, extraction and their rows in their own configurations. The model, the logic testbench and reset test, the flow, the planted fault that moves a model figure and the logic fault are not built yet, and each stands in signoff/pending, as does every row that is not met, with its measured figure.
