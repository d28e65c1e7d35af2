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
    output logic gate_on,
    output logic osc_en,
    output logic hold
);

    logic rst_n;
    logic pwm_q;
    logic run;

    assign rst_n = ce & bias_ok;
    assign hold  = ~rst_n;
    // The wake is gated by the reset, so HEAVY or MODE already high as the
    // reset ends still gives the set an edge.
    assign run   = (heavy | mode) & rst_n;

    // PWM latch
    // Set at the falling edge of CLK, cleared by PWM_OFF. The clear wins, so a
    // cycle whose VC lies below the valley is skipped.
    always_ff @(negedge clk or posedge pwm_off or negedge rst_n)
        if (!rst_n)
            pwm_q <= 1'b0;
        else if (pwm_off)
            pwm_q <= 1'b0;
        else
            pwm_q <= 1'b1;

    assign gate_on = pwm_q & ~clk;

    // Burst gating
    // Wake is asynchronous, so the first cycle follows HEAVY at once. Sleep is
    // taken at a rising CLK edge, which is the end of a cycle.
    always_ff @(posedge clk or posedge run or negedge rst_n)
        if (!rst_n)
            osc_en <= 1'b0;
        else if (run)
            osc_en <= 1'b1;
        else
            osc_en <= 1'b0;

endmodule
