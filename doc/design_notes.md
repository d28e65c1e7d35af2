# ruby-burst design notes

## 1 Comparators (pwm_cmp, mode_cmp)

Both comparators are two-stage PMOS-input circuits. The first stage is a pfet pair with an nfet mirror load, and the second is an nfet common-source stage with a pfet current load from VIN. An inverter on VDD18 gives the logic level. pwm_cmp raises its tail from 1 uA to 8 uA and its second-stage load from 1 uA to 2 uA while EN is high, through a level shifter and pfet switches. mode_cmp always runs at its idle bias and takes its threshold from a pair of 6 and 2 unit fingers.

### 1.1 Results

The figures below come from the schematic, with IB fed as 1 uA in parallel with 20 MOhm. Mismatch figures are the sigma of 16 fixed-seed samples.

| Figure | Bench | tt | ss | ff |
|---|---|---|---|---|
| pwm_cmp delay at 20 mV, worst edge (ns) | cmp_delay | 43.9 | 46.1 | 45.2 |
| pwm_cmp delay, first steps 0.2 us after EN (ns) | cmp_delay | 44.2 | 46.2 | 45.2 |
| pwm_cmp delay with EN low (ns) | cmp_delay | 182 | 191 | 164 |
| pwm_cmp supply, EN low (uA) | cmp_delay | 3.53 | 3.37 | 4.03 |
| pwm_cmp supply, EN high (uA) | cmp_delay | 11.1 | 10.1 | 13.0 |
| pwm_cmp offset at 0.6 V (mV) | cmp_offset | -0.39 | -0.09 | -0.85 |
| pwm_cmp offset sigma (mV) | cmp_offset | 1.27 | 1.33 | 1.22 |
| mode_cmp threshold (mV) | cmp_offset | 119.6 | 108.8 | 134.9 |
| mode_cmp threshold sigma (mV) | cmp_offset | 3.03 | 3.06 | 3.01 |
| mode_cmp supply (uA) | cmp_offset | 3.41 | 3.22 | 3.83 |
| mode_cmp delay, 50 mV or more past the threshold (ns) | cmp_delay | 140 | 122 | 169 |

Supply currents are VIN and VDD18 together in the worse output state, and they include the 1 uA that IB carries. Two more draws of 16 samples at tt gave offset sigmas of 2.14 mV and 2.28 mV for pwm_cmp and 3.57 mV and 4.04 mV for mode_cmp (cmp_offset, seeds 2 and 3), which shows how loose a 16-sample estimate is. With mismatch, the worst pwm_cmp delay over 16 samples was 53.8 ns at tt, 52.9 ns at ss and 54.9 ns at ff (cmp_delay).

At the crossings of the ranges, the worst pwm_cmp delay was 47.0 ns at ff with 2.7 V and 35.0 ns at ss with 5.5 V (cmp_delay), and the mode threshold was 125.9 mV and 117.2 mV (cmp_offset).

### 1.2 Failures met and fixed

The cases below were met while the first cut was sized.

**Pair in triode at 0.35 V input, ff.** In the first cut, pwm_cmp at 0.35 V common mode never switched at ff once the tail was boosted (cmp_delay, ff). The mirror load (W=2, L=10) held D1 near 1.3 V, which is above INP plus the pfet threshold at 85 C, and the pair left saturation. The load was changed to W=6, L=6 (Vgs near 1 V), and the pair's body was moved from TAIL to VIN. Body effect then lifts the tail at low input, where VIN has headroom to spare.

**Delay near 80 ns at ss.** With a 32/3 pair in moderate inversion, 20 mV of overdrive steered little of the tail current, and D2 had to slew about 1 V (cmp_delay, ss, 77 ns). The pair was changed to W=48, L=2 in two fingers, the boosted tail was raised to 8 uA, the second-stage nfet was sized to trip near the middle of the D2 swing, and 1 uA of load is added while EN is high.

**Boost lost in its switch.** A W=2 pfet switch in the source of the boosted tail copy let through 5.2 uA of the 7.8 uA intended (cmp_delay, tt). The copy runs in weak inversion, where a drop of about 15 mV across the switch costs a third of the current. The switch was widened to W=10.

**Sneak path through a shared switch node.** When the tail and load boost copies shared one switch, the idle current rose from 2.18 uA to 2.63 uA (cmp_delay at 0.3 V and 1.1 V common mode, ff, 2.7 V). With EN low, O2 at VIN fed the tail through the two copies in series. Each copy now has its own switch.

**Pull-up mirror on VDD18.** A push-pull second stage with its pfet mirror on VDD18 was tried to limit the O2 swing, and dropped. At ss the mirror's gate sat at 0.21 V, which put its nfet feed in triode, and the worst delay was 74 ns (cmp_delay, ss). The three mirrors in the path also raised the offset sigma to 2.65 mV, against 1.82 mV for a mirror load with the same pair area (cmp_offset, tt, 16 samples).

### 1.3 Hazards

The output inverter has a dead band at 1.62 V and -20 C, because the sum of the nfet and pfet thresholds exceeds VDD18. O2 must fall to about 0.5 V or rise to about 0.95 V before OUT moves, and the second stage therefore swings O2 from rail to rail.

With IB not sunk, every mirror is off and each comparator draws only leakage. OUT is then set by leakage (low at tt and ss, high at ff), and the logic must not read PWM_OFF or HEAVY before BIAS_OK.

The mode threshold goes as the square root of the tail current. It moves from 117 mV at 2.7 V to 126 mV at 5.5 V (cmp_offset, tt), mostly because the 20 MOhm source impedance of the bias passes more current at high VIN.
