// ----------------------------------------------------------------------------
// analog_model.sv  behavioural oscillator, ramp and comparators
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module analog_model #(
    parameter real PERIOD_NS     = 1694.9,
    parameter real CLK_HIGH_NS   = 60.0,
    parameter real RESTART_NS    = 3.0,
    parameter real VALLEY        = 0.3,
    parameter real PEAK          = 0.9,
    parameter real MODE_TRIP     = 0.408,
    parameter real MODE_HYST     = 0.004,
    parameter real MODE_DELAY_NS = 150.0,
    parameter real OV_TRIP       = 1.828,
    parameter real OV_HYST       = 0.004,
    parameter real OV_DELAY_NS   = 500.0,
    parameter real STEP_NS       = 1.0
) (
    input  logic osc_en,
    input  real  vc,
    input  real  vout,
    input  real  pwm_delay_ns,
    output logic clk,
    output logic pwm_off,
    output logic heavy,
    output logic ov,
    output real  ramp
);

    localparam real LOW_NS = PERIOD_NS - CLK_HIGH_NS;

    // Times are kept to the picosecond, so a due time may read up to half a
    // picosecond early.
    localparam real EPSILON_NS = 0.001;

    real  rise_time;
    real  fall_time;
    real  enable_time;
    logic enabled;
    int   timers;
    int   timer;
    logic pwm_raw;
    logic heavy_raw;
    logic ov_raw;

    // ------------------------------------------------------------------------
    // Oscillator
    // ------------------------------------------------------------------------
    // A pulse, once begun, lasts CLK_HIGH_NS even when OSC_EN falls and rises
    // inside it. OSC_EN low forces CLK high at once and holds it there, and
    // CLK falls RESTART_NS after OSC_EN returns or at the end of the pulse,
    // whichever is later.
    initial begin
        clk         = 1'b1;
        rise_time   = 0.0;
        fall_time   = 0.0;
        enable_time = 0.0;
        enabled     = 1'b0;
        timers      = 0;
        timer       = 0;
    end

    // Each wake-up is its own transport event, so several can be pending.
    task automatic wake_at(input real due);
        timers++;
        timer <= #(due - $realtime) timers;
    endtask

    // The enable's edge is taken here and not in its own process, because a
    // wake-up in the same time slot may see OSC_EN high first. The fall time is
    // written ahead of the edge, so a ramp step in the same time slot never
    // reads the last cycle's time.
    task automatic oscillate();
        real due;
        if (osc_en === 1'b1 && !enabled)
            enable_time = $realtime;
        enabled = osc_en === 1'b1;
        if (clk === 1'b0) begin
            if (osc_en !== 1'b1 || $realtime >= fall_time + LOW_NS - EPSILON_NS) begin
                rise_time = $realtime;
                clk       = 1'b1;
            end
        end
        if (clk === 1'b1 && osc_en === 1'b1) begin
            due = rise_time + CLK_HIGH_NS;
            if (enable_time + RESTART_NS > due)
                due = enable_time + RESTART_NS;
            if ($realtime >= due - EPSILON_NS) begin
                fall_time = $realtime;
                clk       = 1'b0;
                wake_at(fall_time + LOW_NS);
            end else begin
                wake_at(due);
            end
        end
    endtask

    always @(osc_en)
        oscillate();

    always @(timer)
        oscillate();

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
    // Every output is a transport delay of the ideal decision, so a change
    // shorter than the delay still reaches the logic. The PWM delay is an
    // input, because pwm_cmp slows as VC nears the valley.
    initial begin
        pwm_raw   = 1'b0;
        heavy_raw = 1'b0;
        ov_raw    = 1'b0;
        pwm_off   = 1'b0;
        heavy     = 1'b0;
        ov        = 1'b0;
    end

    always @(ramp or vc)
        pwm_raw = ramp > vc;

    always @(pwm_raw)
        pwm_off <= #(pwm_delay_ns) pwm_raw;

    always @(vc)
        if (!heavy_raw && vc > MODE_TRIP + MODE_HYST / 2)
            heavy_raw = 1'b1;
        else if (heavy_raw && vc < MODE_TRIP - MODE_HYST / 2)
            heavy_raw = 1'b0;

    always @(heavy_raw)
        heavy <= #(MODE_DELAY_NS) heavy_raw;

    always @(vout)
        if (!ov_raw && vout > OV_TRIP + OV_HYST / 2)
            ov_raw = 1'b1;
        else if (ov_raw && vout < OV_TRIP - OV_HYST / 2)
            ov_raw = 1'b0;

    always @(ov_raw)
        ov <= #(OV_DELAY_NS) ov_raw;

endmodule
