// ----------------------------------------------------------------------------
// analog_model.sv  behavioural oscillator, ramp and comparators
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module analog_model #(
    parameter real PERIOD_NS     = 1694.9,
    parameter real CLK_HIGH_NS   = 60.0,
    parameter real RESTART_NS    = 150.0,
    parameter real VALLEY        = 0.3,
    parameter real PEAK          = 0.9,
    parameter real PWM_DELAY_NS  = 25.0,
    parameter real MODE_TRIP     = 0.408,
    parameter real MODE_HYST     = 0.004,
    parameter real MODE_DELAY_NS = 150.0,
    parameter real STEP_NS       = 1.0
) (
    input  logic osc_en,
    input  real  vc,
    output logic clk,
    output logic pwm_off,
    output logic heavy,
    output real  ramp
);

    localparam real LOW_NS = PERIOD_NS - CLK_HIGH_NS;

    real  fall_time;
    logic pwm_raw;
    logic heavy_raw;

    // ------------------------------------------------------------------------
    // Oscillator
    // ------------------------------------------------------------------------
    // The enable is looked at only at the end of the CLK-high pulse, so a
    // cycle that has begun always runs to its end and the clock stops high.
    // The fall time is written here, ahead of the edge, so a ramp step in the
    // same time slot never reads the last cycle's time.
    initial begin
        clk       = 1'b1;
        fall_time = 0.0;
        forever begin
            if (osc_en !== 1'b1) begin
                wait (osc_en === 1'b1);
                #(RESTART_NS);
            end
            fall_time = $realtime;
            clk       = 1'b0;
            #(LOW_NS);
            clk = 1'b1;
            #(CLK_HIGH_NS);
        end
    end

    // ------------------------------------------------------------------------
    // Ramp
    // ------------------------------------------------------------------------
    initial
        ramp = VALLEY;

    always @(posedge clk)
        ramp = VALLEY;

    always #(STEP_NS)
        if (clk === 1'b0)
            ramp = VALLEY + (PEAK - VALLEY) * ($realtime - fall_time) / LOW_NS;
        else
            ramp = VALLEY;

    // ------------------------------------------------------------------------
    // Comparators
    // ------------------------------------------------------------------------
    // Both outputs are transport delays of the ideal decision, so a change
    // shorter than the delay still reaches the logic.
    initial begin
        pwm_raw   = 1'b0;
        heavy_raw = 1'b0;
        pwm_off   = 1'b0;
        heavy     = 1'b0;
    end

    always @(ramp or vc)
        pwm_raw = ramp > vc;

    always @(pwm_raw)
        pwm_off <= #(PWM_DELAY_NS) pwm_raw;

    always @(vc)
        if (!heavy_raw && vc > MODE_TRIP + MODE_HYST / 2)
            heavy_raw = 1'b1;
        else if (heavy_raw && vc < MODE_TRIP - MODE_HYST / 2)
            heavy_raw = 1'b0;

    always @(heavy_raw)
        heavy <= #(MODE_DELAY_NS) heavy_raw;

endmodule
