# ruby-burst datasheet

## 1 Description

ruby-burst is a voltage-mode step-down controller with an on-chip pfet switch. It regulates 1.8 V from a 2.7 V to 5.5 V battery at 600 kHz, with a 4.7 uH inductor, a 22 uF output capacitor and an external Schottky catch diode. Below about 20 % duty the controller enters pseudo-PFM: the oscillator and the ramp stop between bursts while the bias, the error amplifier and both comparators stay on. The mode decision is taken by a comparator whose input pair is ratioed 3 to 1, so its built-in offset of about 0.12 V, against the sawtooth's 0.56 V swing, marks the threshold without a current sensor.

All figures in this datasheet come from the schematic (no block is drawn yet), simulated in ngspice 45 with the sky130A models, the analog blocks as transistors and the logic as the kit's standard-cell transistor netlists. Each figure names the bench and corner that made it.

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

In automatic mode OSC_EN falls at the first rising CLK edge after HEAVY has fallen, which stops the oscillator with CLK high and the switch open. When the output sags, VC rises above the mode threshold, HEAVY rises and sets OSC_EN at once, and the first cycle starts within about 0.2 us. MODE high holds OSC_EN high. CE low resets the logic, opens the switch, cuts the bias and clamps VC to ground (HOLD); after CE rises the logic stays in reset until BIAS_OK, about 3.6 us later.

## 4 Electrical characteristics

The table below gives each row's worst figure at each corner. The corners are tt (3.6 V, 27 C, VDD18 1.8 V), ss (2.7 V, -20 C, resistors and capacitors high, VDD18 1.62 V) and ff (5.5 V, 85 C, resistors and capacitors low, VDD18 1.98 V). The figures come from the schematic in the `signoff run` of .ci/run on a clean clone of commit a30279f; the table was generated from that run's spec/values.csv by scripts/corner_table.py.

| Row | Limit | Unit | tt | ss | ff |
|---|---|---|---|---|---|
| vout_tt | 1.746 to 1.854 | V | 1.8 |  |  |
| vout | 1.746 to 1.854 | V | 1.802 | 1.796 | 1.79 |
| pwm_freq | 510 to 690 | kHz | 589.9 | 530.2 | 673 |
| pfm_ripple | at most 40 | mV | 4.992 | 11.14 | 34.97 |
| pfm_ripple_tt | at most 40 | mV | 4.992 |  |  |
| step_undershoot | at most 150 | mV | 50.14 | 99.09 | 80.65 |
| step_recovery | at most 100 | us | 0 | 91.64 | 40.12 |
| idle_current | at most 30 | uA | 13.83 |  |  |
| mode_threshold | 10 to 30 | % | 18.93 | 17.26 | 22.52 |
| mode_threshold_mismatch | 10 to 30 | % | 14.44 | 12.14 | 26.09 |
| ea_phase_margin | at least 45 | deg | 92.91 | 102.2 | 86.39 |
| osc_start | at most 2.0 | us | 1.58 | 1.767 | 1.385 |
| vref_pin_current | at most 0.4 | uA | 5.897e-05 | 8.8e-05 | 4.467e-05 |
| shifter_on_delay | at most 20 | ns |  | 4.278 |  |
| shifter_off_delay | at most 20 | ns |  | 2.654 |  |
| ce_start_max_on | at most 1.0 | us | 0.2704 | 0.3271 | 0 |
| ce_start_vout_max | at most 1.854 | V | 1.812 | 1.799 | 1.832 |
| ce_start_vout_min | at least 1.746 | V | 1.782 | 1.78 | 1.801 |

At 150 mA the switching frequency is 590 kHz at tt, 530 kHz at ss and 673 kHz at ff. The step from 5 to 100 mA is hardest at ss, where the output falls 99 mV and is back inside 3 % after 92 us. The VREF pin draws under 0.1 nA. The shifter rows are taken at ss with VIN raised to 5.5 V, so VDD18 is 1.62 V against the highest VIN.

## 5 Blocks

The blocks and their supply currents between bursts are listed below.

| Block | Circuit | Supply current at 3.6 V, 27 C |
|---|---|---|
| bias | IBIAS into an nfet diode, cascoded 1 uA copies, BIAS_OK detector | 1.1 uA (bias_check, tt) |
| error_amp | folded cascode, degenerated PMOS pair, common-source second stage, Miller | 7.1 uA (ea_swing, tt) |
| loop_filter | divider 1 MOhm / 0.8 MOhm, type III network, 35 pF of MIM | 1.0 uA from VOUT |
| osc | cascoded charging current into 1.8 pF, compared with VREF, 60 ns reset pulse | 0.96 uA stopped (osc_run, tt) |
| ramp | 5 uA into 13.4 pF on a 0.3 V res_high_po pedestal, valley copy VLO | 1.2 uA stopped (osc_run, tt) |
| pwm_cmp | two-stage PMOS-input comparator, tail raised from 1 to 8 uA while running | 3.5 uA idle (cmp_delay, tt) |
| mode_cmp | same topology, 6 to 2 unit fingers | 3.4 uA (cmp_offset, tt) |
| gate_drv | ratioed level shifter, five-stage taper, 21 mm power pfet | leakage only |
| ruby_ctrl | 7 sky130_fd_sc_hd cells | leakage only |

The converter's supply current between bursts is 13.8 uA at tt (idle bench, VIN, PVIN and VDD18 together, averaged over a 76 us gap at 1 mA).

## 6 Waveforms

The two plots below are from the steady bench at tt, drawn by scripts/plot_steady.py. At 5 mA each burst is a single switching cycle, about every 16 us, and the oscillator is stopped between bursts. SW rings for a few microseconds after each pulse. VC sits at the mode threshold, near 0.41 V, and dips by about 0.15 V at each ramp reset.

![steady at 5 mA](plots/steady_5ma_tt.png)

At 150 mA the oscillator runs continuously at 590 kHz with about 53 % duty, VC near 0.58 V.

![steady at 150 mA](plots/steady_150ma_tt.png)

## 7 Verification status

Every locked transistor row has a bench that runs at tt, ss and ff in the sign-off run. The model, the logic testbench and reset test, the flow, the drawn blocks, the planted faults and the crossings run are not built yet; each stands in signoff/pending, as does every row that is not met, with its measured figure.
