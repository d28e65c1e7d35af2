// ----------------------------------------------------------------------------
// ruby_ctrl_reset_tb.sv  unknown outputs after reset, every input state
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ruby_ctrl_reset_tb;

    localparam int STATES = 32;

    int unknown = 0;
    int vectors = 0;

    event scramble;

    // One copy of the logic for each state of clk, pwm_off, heavy, mode and
    // bias_ok
    logic [STATES-1:0] clk;
    logic [STATES-1:0] pwm_off;
    logic [STATES-1:0] heavy;
    logic [STATES-1:0] mode;
    logic [STATES-1:0] ce;
    logic [STATES-1:0] bias_ok;
    wire  [STATES-1:0] gate_on;
    wire  [STATES-1:0] osc_en;
    wire  [STATES-1:0] hold;

    for (genvar state = 0; state < STATES; state++) begin : copy
        ruby_ctrl dut (
            .clk     (clk[state]),
            .pwm_off (pwm_off[state]),
            .heavy   (heavy[state]),
            .mode    (mode[state]),
            .ce      (ce[state]),
            .bias_ok (bias_ok[state]),
            .gate_on (gate_on[state]),
            .osc_en  (osc_en[state]),
            .hold    (hold[state])
        );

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

    task automatic count(input string when);
        for (int state = 0; state < STATES; state++) begin
            int found;
            found = $isunknown(gate_on[state]) + $isunknown(osc_en[state]) + $isunknown(hold[state]);
            if (found != 0)
                $display("UNKNOWN %s, state %05b: gate_on %b osc_en %b hold %b",
                         when, state[4:0], gate_on[state], osc_en[state], hold[state]);
            unknown += found;
            vectors++;
        end
    endtask

    initial begin

        // Input state with the registers unknown
        #10;
        ce      = '1;
        bias_ok = '1;
        for (int state = 0; state < STATES; state++)
            {clk[state], pwm_off[state], heavy[state], mode[state]} = state[4:1];
        #10;
        -> scramble;
        #10;

        // Reset
        for (int state = 0; state < STATES; state++)
            bias_ok[state] = state[0];
        ce = '0;
        #10;
        count("in reset");

        // Release
        ce = '1;
        #10;
        bias_ok = '1;
        #10;
        count("after release");

        $display("UNKNOWN %0d VECTORS %0d", unknown, vectors);
        $finish(0);
    end

endmodule
