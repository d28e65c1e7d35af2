// ----------------------------------------------------------------------------
// ruby_ctrl.sv  PWM latch, burst gating and reset of the buck
// ----------------------------------------------------------------------------
module ruby_ctrl (
    input  logic clk,       // CLK from osc, high during the ramp reset
    input  logic pwm_off,   // RAMP above VC
    input  logic heavy,     // VC above the mode threshold
    input  logic mode,      // 1 forces PWM
    input  logic ce,
    input  logic bias_ok,
    input  logic ov,        // VOUT above the over-voltage trip
    output logic gate_on,
    output logic osc_en,
    output logic hold
);

    logic rst_n;
    logic active;
    logic pwm_q;
    logic run;

    // Reset and over-voltage
    // OV stops switching without touching HOLD, so the error amplifier keeps
    // regulating while VOUT bleeds down.
    assign rst_n  = ce & bias_ok;
    assign active = rst_n & ~ov;
    assign hold   = ~rst_n;
    // The wake is gated by the reset and OV, so HEAVY or MODE already high as
    // either ends still gives the set an edge.
    assign run    = (heavy | mode) & active;

    // PWM latch
    // Set at the falling edge of CLK, cleared by PWM_OFF or OV. The clear wins,
    // so a cycle whose VC lies below the valley is skipped, and an OV that
    // rises during an on-time ends it.
    always_ff @(negedge clk or posedge pwm_off or negedge active)
        if (!active)
            pwm_q <= 1'b0;
        else if (pwm_off)
            pwm_q <= 1'b0;
        else
            pwm_q <= 1'b1;

    assign gate_on = pwm_q & ~clk;

    // Burst gating
    // Wake is asynchronous, so the first cycle follows HEAVY at once. Sleep is
    // taken at a rising CLK edge, which is the end of a cycle, except for OV,
    // which stops the oscillator at once.
    always_ff @(posedge clk or posedge run or negedge active)
        if (!active)
            osc_en <= 1'b0;
        else if (run)
            osc_en <= 1'b1;
        else
            osc_en <= 1'b0;

endmodule
