// ----------------------------------------------------------------------------
// ruby_ctrl_tb.sv  self-checking testbench of the control logic
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ruby_ctrl_tb;

    localparam real PERIOD_NS     = 1694.9;
    localparam real CLK_HIGH_NS   = 60.0;
    localparam real LOW_NS        = PERIOD_NS - CLK_HIGH_NS;
    localparam real RESTART_NS    = 150.0;
    localparam real VALLEY        = 0.3;
    localparam real PEAK          = 0.9;
    localparam real PWM_DELAY_NS  = 25.0;
    localparam real MODE_TRIP     = VALLEY + 0.18 * (PEAK - VALLEY);
    localparam real MODE_HYST     = 0.004;
    localparam real MODE_DELAY_NS = 150.0;
    localparam real SETTLE_NS     = 0.1;
    localparam real ON_TOLERANCE  = 3.0;
    localparam int  SHOWN_FAILS   = 100;

    // ------------------------------------------------------------------------
    // Stimulus, model and logic
    // ------------------------------------------------------------------------
    real  vc;
    logic ce;
    logic bias_ok;
    logic mode;

    // While the bias is absent the comparators' outputs are set by leakage,
    // and the oscillator's state is not known, so these can be forced.
    logic leak;
    logic leak_clk;
    logic leak_pwm_off;
    logic leak_heavy;

    logic model_clk;
    logic model_pwm_off;
    logic model_heavy;
    real  ramp;

    logic clk;
    logic pwm_off;
    logic heavy;
    logic gate_on;
    logic osc_en;
    logic hold;

    analog_model #(
        .PERIOD_NS     (PERIOD_NS),
        .CLK_HIGH_NS   (CLK_HIGH_NS),
        .RESTART_NS    (RESTART_NS),
        .VALLEY        (VALLEY),
        .PEAK          (PEAK),
        .PWM_DELAY_NS  (PWM_DELAY_NS),
        .MODE_TRIP     (MODE_TRIP),
        .MODE_HYST     (MODE_HYST),
        .MODE_DELAY_NS (MODE_DELAY_NS)
    ) analog (
        .osc_en  (osc_en),
        .vc      (vc),
        .clk     (model_clk),
        .pwm_off (model_pwm_off),
        .heavy   (model_heavy),
        .ramp    (ramp)
    );

    assign clk     = leak ? leak_clk     : model_clk;
    assign pwm_off = leak ? leak_pwm_off : model_pwm_off;
    assign heavy   = leak ? leak_heavy   : model_heavy;

    ruby_ctrl dut (
        .clk     (clk),
        .pwm_off (pwm_off),
        .heavy   (heavy),
        .mode    (mode),
        .ce      (ce),
        .bias_ok (bias_ok),
        .gate_on (gate_on),
        .osc_en  (osc_en),
        .hold    (hold)
    );

    // ------------------------------------------------------------------------
    // Check counting
    // ------------------------------------------------------------------------
    int    checks   = 0;
    int    failures = 0;
    string phase    = "power-up";

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= SHOWN_FAILS)
                $display("FAIL %0.1f ns  %s: %s", $realtime, phase, what);
        end
    endtask

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------
    logic expected_reset;
    logic expected_latch;
    logic expected_osc_en;
    logic expected_gate;

    always @(ce or bias_ok)
        expected_reset = !(ce === 1'b1 && bias_ok === 1'b1);

    // PWM latch: set by a falling CLK, cleared by PWM_OFF, the clear winning
    always @(negedge clk)
        if (!expected_reset && pwm_off === 1'b0)
            expected_latch = 1'b1;

    always @(posedge pwm_off or posedge expected_reset)
        expected_latch = 1'b0;

    always @(expected_latch or clk)
        expected_gate = expected_latch && clk === 1'b0;

    // Burst gate: up at once with HEAVY or MODE, down only at a rising CLK
    always @(expected_reset or heavy or mode)
        if (expected_reset)
            expected_osc_en = 1'b0;
        else if (heavy === 1'b1 || mode === 1'b1)
            expected_osc_en = 1'b1;

    always @(posedge clk)
        if (expected_reset || !(heavy === 1'b1 || mode === 1'b1))
            expected_osc_en = 1'b0;

    initial begin
        expected_reset  = 1'b1;
        expected_latch  = 1'b0;
        expected_gate   = 1'b0;
        expected_osc_en = 1'b0;
    end

    // Outputs against the reference after every event
    always @(clk or pwm_off or heavy or mode or ce or bias_ok or gate_on or osc_en or hold) begin
        #(SETTLE_NS);
        check(gate_on === expected_gate,
              $sformatf("GATE_ON %b, expected %b", gate_on, expected_gate));
        check(osc_en === expected_osc_en,
              $sformatf("OSC_EN %b, expected %b", osc_en, expected_osc_en));
        check(hold === expected_reset,
              $sformatf("HOLD %b with CE %b and BIAS_OK %b", hold, ce, bias_ok));
    end

    // ------------------------------------------------------------------------
    // Edge records
    // ------------------------------------------------------------------------
    int  clk_falls   = 0;
    int  clk_rises   = 0;
    int  gate_pulses = 0;
    real fall_time   = 0.0;
    real rise_time   = 0.0;
    real gate_rise   = 0.0;
    real vc_time     = 0.0;
    real wake_time   = 0.0;
    real wake_fall   = -1.0;
    bit  waking      = 0;

    always @(negedge clk) begin
        clk_falls++;
        fall_time = $realtime;
        if (waking) begin
            wake_fall = $realtime;
            waking    = 0;
        end
    end

    always @(posedge clk) begin
        clk_rises++;
        rise_time = $realtime;
    end

    always @(posedge gate_on) begin
        gate_pulses++;
        gate_rise = $realtime;
    end

    always @(vc)
        vc_time = $realtime;

    // A wake is timed from HEAVY or MODE rising while the oscillator is stopped
    always @(posedge heavy or posedge mode)
        if (!expected_reset && !leak && clk === 1'b1 && $realtime - rise_time > CLK_HIGH_NS + 1.0) begin
            wake_time = $realtime;
            wake_fall = -1.0;
            waking    = 1;
        end

    // ------------------------------------------------------------------------
    // On-time of each cycle against the ramp crossing
    // ------------------------------------------------------------------------
    real cycle_vc;
    real cycle_on;
    int  cycle_pulses;
    bit  cycle_clean;

    function automatic real expected_on(input real level, input real low_time);
        real crossing;
        if (level <= VALLEY)
            return 0.0;
        crossing = (level - VALLEY) / (PEAK - VALLEY) * LOW_NS;
        if (crossing + PWM_DELAY_NS >= low_time)
            return low_time;
        return crossing + PWM_DELAY_NS;
    endfunction

    always @(negedge clk) begin
        cycle_vc     = vc;
        cycle_on     = 0.0;
        cycle_pulses = 0;
        cycle_clean  = !expected_reset && !leak && vc_time < $realtime - PWM_DELAY_NS - 2.0;
    end

    always @(ce or bias_ok or leak or vc)
        cycle_clean = 0;

    always @(posedge gate_on)
        cycle_pulses++;

    always @(negedge gate_on)
        cycle_on += $realtime - gate_rise;

    always @(posedge clk) begin : cycle_end
        real want;
        real low_time;
        #(SETTLE_NS);
        if (cycle_clean) begin
            low_time = rise_time - fall_time;
            want     = expected_on(cycle_vc, low_time);
            if (want == 0.0) begin
                check(cycle_pulses == 0,
                      $sformatf("%0d gate pulses with VC %0.3f V below the valley", cycle_pulses, cycle_vc));
            end else begin
                check(cycle_pulses == 1,
                      $sformatf("%0d gate pulses in one cycle, VC %0.3f V", cycle_pulses, cycle_vc));
                check(cycle_on >= want - ON_TOLERANCE && cycle_on <= want + ON_TOLERANCE,
                      $sformatf("on-time %0.1f ns, expected %0.1f ns at VC %0.3f V", cycle_on, want, cycle_vc));
                check(gate_rise >= fall_time && gate_rise <= fall_time + SETTLE_NS,
                      $sformatf("gate rose %0.1f ns after the falling CLK", gate_rise - fall_time));
            end
        end
    end

    // ------------------------------------------------------------------------
    // Sequence helpers
    // ------------------------------------------------------------------------
    // Waits poll in 1 ns steps with a limit, so a logic that stops the
    // oscillator by mistake fails a check instead of hanging the run.
    task automatic wait_edge(input bit rising, input int limit_ns);
        int start;
        int waited;
        start  = rising ? clk_rises : clk_falls;
        waited = 0;
        while ((rising ? clk_rises : clk_falls) == start && waited < limit_ns) begin
            #1;
            waited++;
        end
        check((rising ? clk_rises : clk_falls) != start,
              $sformatf("no %s CLK within %0d ns", rising ? "rising" : "falling", limit_ns));
    endtask

    task automatic wait_rise(input int limit_ns = 4000);
        wait_edge(1'b1, limit_ns);
    endtask

    task automatic wait_fall(input int limit_ns = 4000);
        wait_edge(1'b0, limit_ns);
    endtask

    // VC moves 10 ns into CLK high, so the next cycle sees a settled comparator
    task automatic set_vc_between_cycles(input real level);
        wait_rise();
        #10;
        vc = level;
    endtask

    task automatic run_cycles(input int count);
        repeat (count)
            wait_rise();
    endtask

    task automatic reset_logic();
        leak    = 1'b0;
        ce      = 1'b0;
        bias_ok = 1'b0;
        mode    = 1'b0;
        vc      = 0.35;
        #2000;
        ce = 1'b1;
        #1000;
        bias_ok = 1'b1;
        #1000;
    endtask

    task automatic check_wake(input string what);
        #(MODE_DELAY_NS + RESTART_NS + 200.0);
        check(wake_fall >= 0.0 && wake_fall - wake_time <= RESTART_NS + 1.0,
              $sformatf("%s: first falling CLK %0.1f ns after the wake", what,
                        wake_fall < 0.0 ? -1.0 : wake_fall - wake_time));
    endtask

    task automatic check_stopped(input real duration, input string what);
        int falls;
        int pulses;
        falls  = clk_falls;
        pulses = gate_pulses;
        #(duration);
        check(clk_falls == falls && clk === 1'b1, $sformatf("%s: oscillator still runs", what));
        check(osc_en === 1'b0, $sformatf("%s: OSC_EN %b", what, osc_en));
        check(gate_pulses == pulses, $sformatf("%s: %0d gate pulses", what, gate_pulses - pulses));
    endtask

    task automatic check_no_pulses(input real duration, input string what);
        int pulses;
        pulses = gate_pulses;
        #(duration);
        check(gate_pulses == pulses, $sformatf("%s: %0d gate pulses", what, gate_pulses - pulses));
    endtask

    task automatic check_running(input int count, input string what);
        int falls;
        falls = clk_falls;
        #(count * PERIOD_NS + 10.0);
        check(clk_falls - falls >= count, $sformatf("%s: %0d cycles of %0d", what, clk_falls - falls, count));
    endtask

    // Leaked CLK toggles while the bias is absent
    bit leak_toggle = 0;

    always #200
        if (leak_toggle)
            leak_clk = !leak_clk;

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------
    initial begin
        leak         = 1'b0;
        leak_clk     = 1'b1;
        leak_pwm_off = 1'b0;
        leak_heavy   = 1'b0;
        ce           = 1'b0;
        bias_ok      = 1'b0;
        mode         = 1'b0;
        vc           = 0.35;

        // Normal start, CE then BIAS_OK
        phase = "start";
        #2000;
        ce = 1'b1;
        #1000;
        check(hold === 1'b1 && osc_en === 1'b0 && gate_on === 1'b0, "reset left before BIAS_OK");
        #9000;
        bias_ok = 1'b1;
        #(SETTLE_NS);
        check(hold === 1'b0, "HOLD still high after BIAS_OK");
        check_stopped(5000.0, "light load after release");

        // Wake from a stop
        phase = "pseudo-PFM exit";
        vc = 0.6;
        check_wake("HEAVY");
        run_cycles(3);

        // PWM at several duties
        phase = "PWM";
        set_vc_between_cycles(0.45);
        run_cycles(6);
        set_vc_between_cycles(0.6);
        run_cycles(6);
        set_vc_between_cycles(0.75);
        run_cycles(6);
        set_vc_between_cycles(0.85);
        run_cycles(6);
        set_vc_between_cycles(0.5);
        run_cycles(6);

        // Crossing so late that the CLK edge ends the pulse
        set_vc_between_cycles(0.89);
        run_cycles(4);

        // VC above the peak
        phase = "VC above peak";
        set_vc_between_cycles(1.0);
        run_cycles(6);
        set_vc_between_cycles(1.5);
        run_cycles(3);

        // Pseudo-PFM entry with HEAVY falling inside a pulse
        phase = "pseudo-PFM entry";
        set_vc_between_cycles(0.6);
        run_cycles(2);
        set_vc_between_cycles(0.38);
        run_cycles(1);
        check_stopped(6000.0, "stop after HEAVY fell inside a pulse");

        // Bursts, with HEAVY falling at other points of the cycle
        phase = "pseudo-PFM bursts";
        vc = 0.42;
        check_wake("burst 1");
        run_cycles(2);
        wait_fall();
        #700;
        vc = 0.40;
        run_cycles(1);
        check_stopped(5000.0, "stop after HEAVY fell mid-ramp");

        vc = 0.44;
        check_wake("burst 2");
        run_cycles(1);
        wait_rise();
        #20;
        vc = 0.39;
        run_cycles(1);
        check_stopped(5000.0, "stop after HEAVY fell in CLK high");

        vc = 0.5;
        check_wake("burst 3");
        wait_fall();
        #50;
        vc = 0.37;
        run_cycles(1);
        check_stopped(5000.0, "stop after a one-cycle burst");

        // Forced PWM at light load
        phase = "MODE";
        vc = 0.36;
        #2000;
        mode = 1'b1;
        check_wake("MODE");
        run_cycles(6);
        set_vc_between_cycles(0.31);
        run_cycles(4);
        wait_fall();
        #30;
        mode = 1'b0;
        run_cycles(1);
        check_stopped(5000.0, "MODE fell inside a pulse");

        mode = 1'b1;
        check_wake("MODE again");
        run_cycles(2);
        wait_rise();
        #5;
        mode = 1'b0;
        #200;
        check_stopped(4000.0, "MODE fell in CLK high");

        // MODE against HEAVY
        vc = 0.7;
        check_wake("HEAVY before MODE");
        run_cycles(2);
        mode = 1'b1;
        run_cycles(3);
        mode = 1'b0;
        check_running(4, "HEAVY high after MODE fell");
        set_vc_between_cycles(0.36);
        run_cycles(1);
        check_stopped(4000.0, "HEAVY fell after MODE");

        // VC below the valley
        phase = "VC below valley";
        vc = 0.25;
        #1000;
        mode = 1'b1;
        check_wake("MODE below the valley");
        check_running(6, "forced PWM below the valley");
        mode = 1'b0;
        check_stopped(5000.0, "automatic mode below the valley");
        check_no_pulses(10000.0, "VC below the valley, MODE low");
        mode = 1'b1;
        check_no_pulses(10000.0, "VC below the valley, MODE high");
        mode = 1'b0;
        #4000;

        // CE falls inside a pulse, then returns with BIAS_OK still high
        phase = "CE cut";
        reset_logic();
        vc = 0.7;
        #4000;
        run_cycles(2);
        wait_fall();
        #100;
        ce = 1'b0;
        #(SETTLE_NS);
        check(gate_on === 1'b0 && osc_en === 1'b0 && hold === 1'b1, "CE low did not end the pulse");
        check_no_pulses(4000.0, "CE low");
        ce = 1'b1;
        #(SETTLE_NS);
        check(osc_en === 1'b1, "OSC_EN low after CE returned with HEAVY high");
        check_running(4, "CE returned with HEAVY high");

        // BIAS_OK falls inside a pulse, then returns with MODE high
        phase = "BIAS_OK drop";
        reset_logic();
        vc = 0.6;
        #4000;
        run_cycles(2);
        wait_fall();
        #50;
        mode = 1'b1;
        bias_ok = 1'b0;
        #(SETTLE_NS);
        check(gate_on === 1'b0 && osc_en === 1'b0 && hold === 1'b1, "BIAS_OK low did not end the pulse");
        check_no_pulses(4000.0, "BIAS_OK low with MODE high");
        vc = 0.35;
        #1000;
        bias_ok = 1'b1;
        #(SETTLE_NS);
        check(osc_en === 1'b1, "OSC_EN low after BIAS_OK returned with MODE high");
        check_running(4, "BIAS_OK returned with MODE high");
        mode = 1'b0;
        #4000;

        // Start in forced PWM
        phase = "forced start";
        ce      = 1'b0;
        bias_ok = 1'b0;
        #2000;
        mode = 1'b1;
        vc   = 0.35;
        ce   = 1'b1;
        check_no_pulses(8000.0, "CE high, BIAS_OK low, MODE high");
        bias_ok = 1'b1;
        #(SETTLE_NS);
        check(osc_en === 1'b1, "OSC_EN low after release with MODE high");
        check_running(4, "release with MODE high");
        mode = 1'b0;
        #4000;

        // BIAS_OK before CE
        phase = "BIAS_OK first";
        ce      = 1'b0;
        bias_ok = 1'b0;
        vc      = 0.35;
        #2000;
        bias_ok = 1'b1;
        check_no_pulses(5000.0, "BIAS_OK high, CE low");
        check(hold === 1'b1 && osc_en === 1'b0, "reset left before CE");
        ce = 1'b1;
        check_stopped(4000.0, "light load after CE");
        vc = 0.6;
        check_wake("HEAVY after BIAS_OK first");
        run_cycles(3);

        // Half-biased starts with leaked comparator outputs and a toggling CLK
        phase = "half-biased start";
        ce      = 1'b0;
        bias_ok = 1'b0;
        vc      = 0.35;
        #4000;
        leak         = 1'b1;
        leak_pwm_off = 1'b0;
        leak_heavy   = 1'b1;
        leak_toggle  = 1;
        mode         = 1'b1;
        ce           = 1'b1;
        check_no_pulses(8000.0, "CE high, BIAS_OK low, leaked inputs");
        check(osc_en === 1'b0 && hold === 1'b1, "OSC_EN or HOLD wrong with CE only");
        ce      = 1'b0;
        bias_ok = 1'b1;
        check_no_pulses(8000.0, "BIAS_OK high, CE low, leaked inputs");
        check(osc_en === 1'b0 && hold === 1'b1, "OSC_EN or HOLD wrong with BIAS_OK only");
        bias_ok = 1'b0;
        mode    = 1'b0;
        ce      = 1'b1;
        check_no_pulses(8000.0, "CE high, MODE low, leaked inputs");
        leak_toggle = 0;
        leak_clk    = 1'b1;
        leak        = 1'b0;
        #2000;
        bias_ok = 1'b1;
        check_stopped(4000.0, "light load after a half-biased start");

        // Reset toggling during a burst
        phase = "CE toggles";
        vc = 0.6;
        check_wake("HEAVY before CE toggles");
        run_cycles(2);
        repeat (3) begin
            wait_fall();
            #200;
            ce = 1'b0;
            #300;
            ce = 1'b1;
            #(SETTLE_NS);
            check(osc_en === 1'b1, "OSC_EN low after a short CE low with HEAVY high");
            run_cycles(2);
        end
        vc = 0.36;
        #500;
        run_cycles(1);
        check_stopped(4000.0, "end of the run");

        $display("FAILURES %0d CHECKS %0d", failures, checks);
        $finish(0);
    end

endmodule
