# ----------------------------------------------------------------------------
# ruby_ctrl.sdc  timing constraints of the buck control logic
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
# CLK runs at 590 kHz (1.7 us) at tt and 673 kHz at ff. It is constrained at
# 690 kHz, the top of the switching frequency range, so the period carries
# 15 % of margin over the typical oscillator. CLK is high for about 60 ns
# while the ramp resets, and the PWM latch is set at the falling edge.
set period 1450.0
set pulse  60.0

create_clock -name clk -period $period -waveform [list 0 $pulse] [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
# Every input comes from a thick-oxide inverter on VDD18 with slow edges, and
# every output drives the gates of g5v0d10v5 devices in the next block.
set inputs  [all_inputs]
set outputs [all_outputs]

set_input_transition 1.0 $inputs
set_load             0.05 $outputs

# ----------------------------------------------------------------------------
# PWM_OFF window
# ----------------------------------------------------------------------------
# The ramp resets from the rising CLK edge. With VC clear of the valley,
# pwm_cmp releases PWM_OFF within 40 ns (its own delay is 20 to 37 ns over
# corners and mismatch). The release must reach the latch's clear before CLK
# falls, or the cycle is skipped, so the recovery check at the falling edge
# is a real limit. A VC right at the valley skips the cycle by design.
set_input_delay -clock clk -max 40.0 [get_ports pwm_off]
set_input_delay -clock clk -min 15.0 [get_ports pwm_off]

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------
# HEAVY, MODE, CE, BIAS_OK and OV have no phase relation to CLK, so they are
# false paths. They reach the registers only through asynchronous sets and
# clears. A set of OSC_EN that ends next to a rising edge stops the burst at
# that edge or the next, and both are correct. A clear of the PWM latch ends
# only while OSC_EN is low and CLK is high, and the next falling edge waits
# for OSC_EN to rise and the oscillator to restart, a few ns later.
set_false_path -from [get_ports {heavy mode ce bias_ok ov}]

# ----------------------------------------------------------------------------
# Output budgets
# ----------------------------------------------------------------------------
# The level shifter ahead of the switch takes up to 20 ns at ss, and the
# oscillator enable and the HOLD switch are slower still but not critical.
set_output_delay -clock clk -max 20.0 $outputs
set_output_delay -clock clk -min 0.0  $outputs
