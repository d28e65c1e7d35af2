# ruby-burst

ruby-burst is the controller of a step-down regulator for the power-management chip of a battery-powered handheld. It holds 1.8 V from a 2.7 V to 5.5 V input with 600 kHz voltage-mode PWM and an on-chip pfet switch. Below about 20 % duty it enters pseudo-PFM and stops its oscillator between bursts, so that its own supply current stays small at milliampere loads. The load is read from the error-amplifier output against the sawtooth by a comparator with a built-in offset, so no current sensor is needed. All analog devices are SKY130 g5v0d10v5, from -20 C to 85 C, and the control logic is synthesised to sky130_fd_sc_hd cells on the 1.8 V rail.

## 1 Block diagram

```
 VOUT ─► loop_filter ─► error_amp ─► VC ─┬─► pwm_cmp ◄── RAMP ◄── ramp ◄── CLK ◄── osc ◄── OSC_EN ┐
         (divider and   (VREF at +in)    │      │ PWM_OFF          │ VLO                          │
          type III)                      └─► mode_cmp ◄───────────┘                              │
                                                │ HEAVY                                          │
 CE, MODE ──────────────────────────────────► ruby_ctrl (VDD18 logic) ──► OSC_EN ───────────────┘
                                                │ GATE_ON, HOLD
 IBIAS ─► bias ─► every block              gate_drv (level shift, taper) ─► power pfet ─► SW ─► L ─► VOUT
```

## 2 Results

The table below gives each row's worst figure at each corner and its source. Transistor rows have every analog block as transistors, pwm_cmp, mode_cmp and ramp as their extracted layouts (capacitance only), the other blocks as schematics and the synthesised logic as the kit's cell netlists. Model rows come from the cycle-by-cycle model, whose parameters the model bench simulates at the same corner on the same netlists. The corners are tt (3.6 V, 27 C, VDD18 1.8 V), ss (2.7 V, -20 C, resistors and capacitors high, VDD18 1.62 V) and ff (5.5 V, 85 C, resistors and capacitors low, VDD18 1.98 V). The figures come from the `signoff run` that .ci/run made on a clean clone of commit 1e8d923, and the table was generated from its spec/values.csv files by scripts/corner_table.py. Rows from release_vout_max down to ov_delay are the project's own, and the last four come from the drawn blocks' own configurations.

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

The model's ripple at 5 mA and tt is within 6.3 % of the transistors' (goal model_ripple_error_pct, at most 20 %). Two project rows are missed and stand in signoff/pending with their figures: ce_start_max_on (0.76 us at ss) and ce_start_vout_drop (1.56 % at ff), which the soft-start of the power-up work takes up. At ss the step's undershoot of 63.97 mV is taken against a pre-step mean (1.7945 V) still below the settled level, so it understates the undershoot from a settled output; the lowest output after the step is 1.7305 V (datasheet section 4). Every converter figure holds from a settled output. There is no soft-start yet: a start into an empty output, by CE or by the supplies, runs at full duty until ov_cmp trips and overshoots far above the 3 % band. VREF must be at 0.8 V before CE rises: with CE high while VREF rises the oscillator parks with its timing capacitor charged, and the converter does not start until CE is taken low and high again (datasheet section 3.5). The ce_start rows come from CE held low for 200 us at 0.5 mA or 20 us at 5 mA and raised again, with MODE at 0 and 1, and their VOUT figures are taken against the output's level just before CE rises. The datasheet (doc/datasheet.md) gives the efficiency, the model's agreement with the transistors and the loop's margin over load.

## 3 Using the repository

The project needs ngspice 45, Yosys, Magic, Icarus Verilog, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with numpy, scipy and pytest (matplotlib for the plots), the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off; SIGNOFF OPEN means that every failure is on the pending list (signoff/pending), and is not a sign-off.

Run the whole converter at the typical corner and print its figures:

```
make tt
```

Run the tests, which build the logic netlist and the three layouts, run pytest and run `signoff run` whole on every configuration in signoff/ (ruby_burst, pwm_cmp, mode_cmp and ramp). .ci/run calls this after installing the dependencies:

```
make test
```

Run the logic's self-checking testbench and reset test in Icarus, and take the logic through the OpenROAD flow on sky130_fd_sc_hd (work in build/flow):

```
make logic-bench
make flow
```

Run the model's long records: the block benches and the model at tt, ss and ff with VIN 2.7, 3.6 and 5.5 V, then efficiency from 0.5 to 150 mA, the loop's margin over load and the load steps. It took 2 min 38 s on 8 cores in this revision and rewrites doc/records and doc/plots/efficiency.png, failed points included:

```
make records
```

Run each block's shortest bench and the whole converter at 5 and 150 mA at the crossings of the specification's ranges (crossings/corners.toml), outside sign-off. It takes about 20 minutes on 8 cores and leaves its logs in build/crossings:

```
make crossings
```

## 4 Contents

The repository holds the following.

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit for each analog block, and the top level ruby_burst.spice |
| layout/ | Magic Tcl scripts that draw pwm_cmp, mode_cmp and ramp from the kit's device generators |
| rtl/ | ruby_ctrl.sv, the control logic |
| verif/ | the logic's self-checking testbench, reset test and their runner |
| flow/ | the OpenROAD flow script, its configuration and constraints, and the flow bench's report reader |
| model/ | the cycle-by-cycle model, its block benches (model/decks) and its long records |
| scripts/ | synthesis script and the generator of the logic's transistor netlist, table and plot generators |
| benches/ | ngspice testbenches; converter.inc holds the board parts |
| measure/ | Python measurements that run after the decks, with tests in tests/ |
| signoff/ | sign-off configurations, the copied limits and the pending list |
| crossings/ | configurations that add the crossing corners, for `make crossings` |
| tests/ | pytest tests of the measurements, the model, the logic bench and flow readers, and the logic netlist generator; test inputs in tests/cases, planted faults in tests/faults |
| doc/ | datasheet, design review table, design notes, plots and the model's records (doc/records) |

The logic netlist (build/logic/ruby_ctrl.spice) is generated by `make logic`, and the layouts (build/layout/*.gds) by `make layout`. Neither is committed.
