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

The table below gives each row's worst figure at each corner, all from the schematic, with every analog block as transistors and the synthesised logic as the kit's cell netlists. The corners are tt (3.6 V, 27 C, VDD18 1.8 V), ss (2.7 V, -20 C, resistors and capacitors high, VDD18 1.62 V) and ff (5.5 V, 85 C, resistors and capacitors low, VDD18 1.98 V); mode_threshold_mismatch is the worst of 16 mismatch samples at each corner. The figures come from the `signoff run` that .ci/run made on a clean clone of commit a30279f, and the table was generated from its spec/values.csv by scripts/corner_table.py. Rows from vref_pin_current down are the project's own. No block is drawn yet, so no figure comes from an extracted layout, and the rows of the model, the logic bench and the flow are open (signoff/pending).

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

The ce_start rows come from CE held low for 200 us at 0.5 mA and raised again, with MODE at 0 and 1; an on-time of 0 means that no switch pulse was needed within the 500 us that follow.

## 3 Using the repository

The project needs ngspice 45, Yosys, Magic, Python 3 with numpy and pytest, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off; SIGNOFF OPEN means that every failure is on the pending list (signoff/pending), and is not a sign-off.

Run the whole converter at the typical corner and print its figures:

```
make tt
```

Run the tests, which build the logic netlist and the three layouts, run pytest on the measurement scripts and run `signoff run` whole on every configuration in signoff/ (ruby_burst, pwm_cmp, mode_cmp and ramp). .ci/run calls this after installing the dependencies:

```
make test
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
| scripts/ | synthesis script and the generator of the logic's transistor netlist, plot generator |
| benches/ | ngspice testbenches; converter.inc holds the board parts |
| measure/ | Python measurements that run after the decks, with tests in tests/ |
| signoff/ | sign-off configurations, the copied limits and the pending list |
| crossings/ | configurations that add the crossing corners, for `make crossings` |
| tests/ | pytest tests of the measurements and of the logic netlist generator; planted faults in tests/faults |
| doc/ | datasheet, design review table, design notes and plots |

The logic netlist (build/logic/ruby_ctrl.spice) is generated by `make logic`, and the layouts (build/layout/*.gds) by `make layout`. Neither is committed.
