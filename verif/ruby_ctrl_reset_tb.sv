// ----------------------------------------------------------------------------
// ruby_ctrl_reset_tb.sv  outputs in and after reset, every input state
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ruby_ctrl_reset_tb;

    localparam int INPUTS = 32;
    localparam int RESETS = 3;
    localparam int STATES = INPUTS * RESETS;

    int unknown = 0;
    int wrong   = 0;
    int vectors = 0;

    event scramble;

    // One copy of the logic for each state of clk, pwm_off, heavy, mode and
    // ov, under each way into reset: CE low with BIAS_OK low, CE low with
    // BIAS_OK high, and BIAS_OK low alone
    logic [STATES-1:0] clk;
    logic [STATES-1:0] pwm_off;
    logic [STATES-1:0] heavy;
    logic [STATES-1:0] mode;
    logic [STATES-1:0] ov;
    logic [STATES-1:0] ce;
    logic [STATES-1:0] bias_ok;
    wire  [STATES-1:0] gate_on;
    wire  [STATES-1:0] osc_en;
    wire  [STATES-1:0] hold;
    wire  [STATES-1:0] latch;

    for (genvar state = 0; state < STATES; state++) begin : copy
        ruby_ctrl dut (
            .clk     (clk[state]),
            .pwm_off (pwm_off[state]),
            .heavy   (heavy[state]),
            .mode    (mode[state]),
            .ce      (ce[state]),
            .bias_ok (bias_ok[state]),
            .ov      (ov[state]),
            .gate_on (gate_on[state]),
            .osc_en  (osc_en[state]),
            .hold    (hold[state])
        );

        assign latch[state] = dut.pwm_q;

        // An input that leaves X is an edge that can load a register, so the
        // registers are made unknown again once the inputs have settled.
        always @(scramble) begin
            force dut.pwm_q  = 1'bx;
            force dut.osc_en = 1'bx;
            #1;
            release dut.pwm_q;
            release dut.osc_en;
        end
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    // Every vector checks GATE_ON, the PWM latch, OSC_EN and HOLD. An unknown
    // output is counted as unknown and as a wrong value.
    task automatic compare(input string when, input int state, input string name,
                           input logic value, input logic want);
        if (value !== want) begin
            wrong++;
            $display("WRONG %s, state %07b: %s %b, expected %b", when, state[6:0], name, value, want);
        end
    endtask

    task automatic count(input string when, input bit in_reset, input bit clocked);
        for (int state = 0; state < STATES; state++) begin
            int   found;
            logic set;
            logic wake;
            found = $isunknown(gate_on[state]) + $isunknown(osc_en[state]) + $isunknown(hold[state]);
            if (found != 0)
                $display("UNKNOWN %s, state %07b: gate_on %b osc_en %b hold %b",
                         when, state[6:0], gate_on[state], osc_en[state], hold[state]);
            unknown += found;
            vectors++;

            // The latch may set only at a falling CLK after the release
            set  = clocked && !in_reset && !pwm_off[state] && !ov[state];
            wake = !in_reset && (heavy[state] || mode[state]) && !ov[state];
            compare(when, state, "GATE_ON", gate_on[state], set);
            compare(when, state, "PWM latch", latch[state], set);
            compare(when, state, "OSC_EN", osc_en[state], wake);
            compare(when, state, "HOLD", hold[state], in_reset);
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin

        // Input state with the registers unknown
        // OV rises after the scramble, because its clear holds the registers
        // at its level in the cells but acts only at its edge in the RTL.
        #10;
        ce      = '1;
        bias_ok = '1;
        ov      = '0;
        for (int state = 0; state < STATES; state++)
            {clk[state], pwm_off[state], heavy[state], mode[state]} = state[4:1];
        #10;
        -> scramble;
        #10;
        for (int state = 0; state < STATES; state++)
            ov[state] = state[0];
        #10;

        // Reset
        for (int state = 0; state < STATES; state++) begin
            ce[state]      = state / INPUTS == 2;
            bias_ok[state] = state / INPUTS == 1;
        end
        #10;
        count("in reset", 1'b1, 1'b0);

        // Release, CE first
        ce = '1;
        #10;
        bias_ok = '1;
        #10;
        count("after release", 1'b0, 1'b0);

        // First CLK cycle
        clk = '1;
        #10;
        clk = '0;
        #10;
        count("after the first falling CLK", 1'b0, 1'b1);

        $display("UNKNOWN %0d WRONG %0d VECTORS %0d", unknown, wrong, vectors);
        $finish(0);
    end

endmodule
