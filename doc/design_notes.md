# ruby-burst design notes

## 1 Oscillator and ramp (osc, ramp)

The failures below were met on the schematic in the osc_run and osc_start testbenches and fixed before the figures were taken.

**1.1 VLO 50% above the pedestal.** Symptom: VLO read 0.455 V against a 0.310 V pedestal at tt. Cause: the valley copy used a W = 2 um pfet against a W = 8 um diode, and the g5v0d10v5 pfet carries about 50% more current per micron at W = 2 um than at W = 8 um (over 2x at ss). Fix: every ratio that matters (IB to the charging current, ramp current to valley copy) is built from one unit pfet of W/L 4/8, repeated as separate instances.

**1.2 Runt CLK pulses and double triggers.** Symptom: at tt some CLK pulses were under 1 ns wide and were followed by a short period, and the pattern changed with the time step. Cause: the reset of the timing capacitor pulled it below VREF within about 1 ns, so the main comparator fell back while the clock latch was still regenerating. Fix: an nfet gated by the latch holds the comparator output tripped for the whole pulse. The latch then sets cleanly and the pulse ends only on the pulse timer.

**1.3 Ramp valley glitch and pedestal lift.** Symptom: RAMP dipped to 0.05 V for about 30 ns after each reset, and the valley sat 11 mV above VLO. Cause: the pedestal node had only its wire capacitance. The reset switch's charge injection and the load charge dumped at each reset moved it by hundreds of millivolts. Fix: 10 pF of MIM on the pedestal, with the ramp cascode reduced to W = 20 um to cut the drain capacitance on RAMP. At tt the valley is now 3 mV above VLO.

**1.4 Charge dumped into the capacitors at wake.** Symptom: the first ramp started about 0.1 V high. Cause: with the enable switch at the output, the cascode drain charged to VIN while stopped and dumped into the capacitor at wake. Fix: the enable switch sits between the mirror and the cascode.

**1.5 CLK-high width out of range at ss.** Symptom: the pulse was 78 ns at ss against 60 ns at ff. Cause: the pulse timer current came from a W/L 16/2 pfet, which does not track the W/L 4/8 diode units across corners. Fix: the timer current is 16 diode units (m = 16, because only their sum matters), and the timer capacitor was resized for a 60 ns pulse at tt.

**1.6 Charging current 1.5% higher at 5.5 V.** Symptom: at tt, fsw moved by 0.96% and VLO by 1.4% between 3.6 V and 5.5 V. Cause: the L = 1 um pfet cascodes changed their VSG with drain voltage, and that moved the drain voltage of the mirror units. Fix: cascodes of L = 2 um and a 350 um cascode resistor, which give the mirror more drain headroom. The spread from 2.7 V to 5.5 V is now 0.45%.

## 2 Open items of the oscillator and ramp

**2.1 ss process at 5.5 V.** At the crossing of ss process, -20 C and VDD18 1.62 V with VIN 5.5 V (osc_run at ss with VIN set to 5.5 V), fsw reads 666 kHz, VLO 0.450 V and the ramp valley 0.635 V, so the valley is 185 mV away from VLO. The cause has not been found. This crossing is not one of the corners, but it must be mended before the corners are closed.

**2.2 Bias kick at wake.** When OSC_EN rises, the enable switches kick the shared mirror and cascode gates by about 50 mV through the gate capacitance of the switched branches. So the first charge is about 20% shorter than a free-running one (first_pulse_us 1.36 at tt against a 1.70 us period), and VLO rises by about 18 mV and settles in about 1 us.

**2.3 Idle current includes the IB leg.** Each block keeps its IB diode leg on while stopped, so VLO is held for the mode comparator and the mirrors need not settle again at wake. The 1 uA sunk by the bias block therefore flows from VIN through each block. Without that leg, the osc draws under 0.05 uA while stopped and the ramp 0.3 uA (the 0.25 uA valley copy).
