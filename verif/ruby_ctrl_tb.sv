// ----------------------------------------------------------------------------
// ruby_ctrl_tb.sv  self-checking testbench of the control logic
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ruby_ctrl_tb;

    localparam real PERIOD_NS     = 1694.9;
    localparam real CLK_HIGH_NS   = 60.0;
    localparam real LOW_NS        = PERIOD_NS - CLK_HIGH_NS;
    localparam real RESTART_NS    = 3.0;
    localparam real VALLEY        = 0.3;
    localparam real PEAK          = 0.9;
    localparam real PWM_DELAY_NS  = 25.0;
    localparam real FAST_DELAY_NS = 25.5;
    localparam real SLOW_DELAY_NS = 61.5;
    localparam real MODE_TRIP     = VALLEY + 0.18 * (PEAK - VALLEY);
    localparam real MODE_HYST     = 0.004;
    localparam real MODE_DELAY_NS = 150.0;
    localparam real OV_TRIP       = 1.828;
    localparam real OV_HYST       = 0.004;
    localparam real OV_DELAY_NS   = 500.0;
    localparam real SETTLE_NS     = 0.1;
    localparam real ON_TOLERANCE  = 3.0;
    localparam int  SHOWN_FAILS   = 100;

    // ------------------------------------------------------------------------
    // Stimulus, model and logic
    // ------------------------------------------------------------------------
    real  vc;
    real  vout;
    real  pwm_delay;
    logic ce;
    logic bias_ok;
    logic mode;

    // HEAVY and OV can be driven by the bench, to place their edges to the
    // nanosecond
    logic override_heavy;
    logic heavy_value;
    logic override_ov;
    logic ov_value;

    // While the bias is absent the comparators' outputs are set by leakage,
    // and the oscillator's state is not known, so these can be forced.
    logic leak;
    logic leak_clk;
    logic leak_pwm_off;
    logic leak_heavy;

    logic model_clk;
    logic model_pwm_off;
    logic model_heavy;
    logic model_ov;
    real  ramp;

    logic clk;
    logic pwm_off;
    logic heavy;
    logic ov;
    logic gate_on;
    logic osc_en;
    logic hold;

    analog_model #(
        .PERIOD_NS     (PERIOD_NS),
        .CLK_HIGH_NS   (CLK_HIGH_NS),
        .RESTART_NS    (RESTART_NS),
        .VALLEY        (VALLEY),
        .PEAK          (PEAK),
        .MODE_TRIP     (MODE_TRIP),
        .MODE_HYST     (MODE_HYST),
        .MODE_DELAY_NS (MODE_DELAY_NS),
        .OV_TRIP       (OV_TRIP),
        .OV_HYST       (OV_HYST),
        .OV_DELAY_NS   (OV_DELAY_NS)
    ) analog (
        .osc_en       (osc_en),
        .vc           (vc),
        .vout         (vout),
        .pwm_delay_ns (pwm_delay),
        .clk          (model_clk),
        .pwm_off      (model_pwm_off),
        .heavy        (model_heavy),
        .ov           (model_ov),
        .ramp         (ramp)
    );

    assign clk     = leak ? leak_clk     : model_clk;
    assign pwm_off = leak ? leak_pwm_off : model_pwm_off;
    assign heavy   = leak ? leak_heavy   : override_heavy ? heavy_value : model_heavy;
    assign ov      = override_ov ? ov_value : model_ov;

    ruby_ctrl dut (
        .clk     (clk),
        .pwm_off (pwm_off),
        .heavy   (heavy),
        .mode    (mode),
        .ce      (ce),
        .bias_ok (bias_ok),
        .ov      (ov),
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

    // PWM latch: set by a falling CLK, cleared by PWM_OFF or OV, the clear
    // winning
    always @(negedge clk)
        if (!expected_reset && pwm_off === 1'b0 && ov === 1'b0)
            expected_latch = 1'b1;

    always @(posedge pwm_off or posedge ov or posedge expected_reset)
        expected_latch = 1'b0;

    always @(expected_latch or clk)
        expected_gate = expected_latch && clk === 1'b0;

    // Burst gate: up at once with HEAVY or MODE, down at a rising CLK, or at
    // once with OV
    always @(expected_reset or heavy or mode or ov)
        if (expected_reset || ov === 1'b1)
            expected_osc_en = 1'b0;
        else if (heavy === 1'b1 || mode === 1'b1)
            expected_osc_en = 1'b1;

    always @(posedge clk)
        if (expected_reset || ov === 1'b1 || !(heavy === 1'b1 || mode === 1'b1))
            expected_osc_en = 1'b0;

    initial begin
        expected_reset  = 1'b1;
        expected_latch  = 1'b0;
        expected_gate   = 1'b0;
        expected_osc_en = 1'b0;
    end

    // Outputs against the reference after every event
    always @(clk or pwm_off or heavy or mode or ce or bias_ok or ov or gate_on or osc_en or hold) begin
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
    int   clk_falls    = 0;
    int   clk_rises    = 0;
    int   gate_pulses  = 0;
    real  fall_time    = 0.0;
    real  rise_time    = 0.0;
    real  gate_rise    = 0.0;
    real  compare_time = 0.0;
    real  wake_time    = 0.0;
    real  wake_fall    = -1.0;
    real  model_rise   = 0.0;
    logic fall_pwm_off = 1'b0;
    bit   waking       = 0;

    always @(negedge clk) begin
        clk_falls++;
        fall_time    = $realtime;
        fall_pwm_off = pwm_off;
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

    always @(vc or pwm_delay)
        compare_time = $realtime;

    // A wake is timed from HEAVY or MODE rising, or OV falling, while the
    // oscillator is stopped
    always @(posedge heavy or posedge mode or negedge ov)
        if (!expected_reset && !leak && ov === 1'b0 && (heavy === 1'b1 || mode === 1'b1)
                && clk === 1'b1 && $realtime - rise_time > CLK_HIGH_NS + 1.0) begin
            wake_time = $realtime;
            wake_fall = -1.0;
            waking    = 1;
        end

    // Every ramp reset lasts the full pulse
    always @(posedge model_clk)
        model_rise = $realtime;

    always @(negedge model_clk)
        check($realtime - model_rise > CLK_HIGH_NS - 0.01,
              $sformatf("ramp reset of %0.3f ns", $realtime - model_rise));

    // ------------------------------------------------------------------------
    // On-time of each cycle against the ramp crossing
    // ------------------------------------------------------------------------
    real cycle_vc;
    real cycle_delay;
    real cycle_on;
    int  cycle_pulses;
    bit  cycle_blocked;
    bit  cycle_clean;

    function automatic real expected_on(input real level, input real low_time, input real delay);
        real crossing;
        if (level <= VALLEY)
            return 0.0;
        crossing = (level - VALLEY) / (PEAK - VALLEY) * LOW_NS;
        if (crossing + delay >= low_time)
            return low_time;
        return crossing + delay;
    endfunction

    // A cycle whose falling edge finds PWM_OFF still high is skipped
    always @(negedge clk) begin
        cycle_vc      = vc;
        cycle_delay   = pwm_delay;
        cycle_on      = 0.0;
        cycle_pulses  = 0;
        cycle_blocked = pwm_off !== 1'b0 || ov !== 1'b0;
        cycle_clean   = !expected_reset && !leak && compare_time < $realtime - pwm_delay - 2.0;
    end

    always @(ce or bias_ok or leak or vc or pwm_delay or ov)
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
            want     = cycle_blocked ? 0.0 : expected_on(cycle_vc, low_time, cycle_delay);
            if (want == 0.0) begin
                check(cycle_pulses == 0,
                      $sformatf("%0d gate pulses in a skipped cycle, VC %0.3f V", cycle_pulses, cycle_vc));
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

    // OV rises a given time into an on-time: the on-time ends and the
    // oscillator stops at once, and the converter wakes when OV falls.
    task automatic ov_inside_on_time(input int after_ns, input string what);
        wait_fall();
        #(after_ns);
        ov_value = 1'b1;
        #(SETTLE_NS);
        check(gate_on === 1'b0 && osc_en === 1'b0 && clk === 1'b1,
              $sformatf("OV did not end the on-time %s", what));
        check_stopped(5000.0, $sformatf("OV high %s", what));
        ov_value = 1'b0;
        check_wake($sformatf("OV fell %s", what));
    endtask

    // Leaked CLK toggles while the bias is absent
    bit leak_toggle = 0;

    always #200
        if (leak_toggle)
            leak_clk = !leak_clk;

    // The comparator delay changes 10 ns after a falling CLK, when no PWM_OFF
    // edge is in flight, because a transport delay that shrinks can reorder
    // them.
    task automatic set_pwm_delay(input real delay);
        wait_fall();
        #10;
        pwm_delay = delay;
        run_cycles(2);
    endtask

    // ------------------------------------------------------------------------
    // Early restart
    // ------------------------------------------------------------------------
    // The oscillator is stopped at a rising CLK edge and its enable returns a
    // given time later, inside the pulse. The pulse must still run its full
    // length, and the latch must set at the falling edge only if PWM_OFF has
    // fallen by then. Both comparator delays lie half a nanosecond off the
    // grid of the falling edges, so a release never meets an edge in the same
    // time slot, where Verilog leaves their order open.
    typedef enum {BY_HEAVY, BY_MODE, BY_OV} stop_source;

    task automatic stop_and_return(input stop_source source, input int delay_ns);
        real   start;
        real   want;
        string name;
        string what;
        case (source)
            BY_HEAVY: name = "HEAVY";
            BY_MODE:  name = "MODE";
            BY_OV:    name = "OV";
        endcase
        what = $sformatf("%s back %0d ns after the rise, PWM_OFF delay %0.1f ns", name, delay_ns, pwm_delay);

        // HEAVY and MODE fall late in the ramp, OV forces the rise itself
        wait_fall();
        if (source == BY_OV) begin
            #(LOW_NS - 400.0);
            ov_value = 1'b1;
        end else begin
            #(LOW_NS - 200.0);
            if (source == BY_HEAVY)
                heavy_value = 1'b0;
            else
                mode = 1'b0;
        end
        wait_rise(300);
        start = rise_time;
        #(SETTLE_NS);
        check(osc_en === 1'b0, $sformatf("%s: OSC_EN high in the pulse", what));

        if (start + delay_ns > $realtime)
            #(start + delay_ns - $realtime);
        case (source)
            BY_HEAVY: heavy_value = 1'b1;
            BY_MODE:  mode        = 1'b1;
            BY_OV:    ov_value    = 1'b0;
        endcase
        wait_fall(100);

        want = delay_ns + RESTART_NS > CLK_HIGH_NS ? delay_ns + RESTART_NS : CLK_HIGH_NS;
        check(fall_time - start > want - 0.01 && fall_time - start < want + SETTLE_NS,
              $sformatf("%s: CLK high %0.3f ns, expected %0.3f ns", what, fall_time - start, want));
        #(SETTLE_NS);
        check(gate_on === (fall_pwm_off === 1'b0),
              $sformatf("%s: GATE_ON %b after a falling CLK with PWM_OFF %b", what, gate_on, fall_pwm_off));
        wait_rise();
    endtask

    task automatic restart_sweep(input stop_source source, input logic forced);
        if (forced)
            phase = "early restart in forced PWM";
        else
            phase = "early restart in automatic mode";
        override_heavy = 1'b1;
        heavy_value    = !forced;
        mode           = forced;
        ov_value       = 1'b0;
        vc             = forced ? 0.36 : 0.6;
        #(RESTART_NS + 100.0);
        run_cycles(2);
        for (int slow = 0; slow < 2; slow++) begin
            set_pwm_delay(slow ? SLOW_DELAY_NS : FAST_DELAY_NS);
            for (int delay_ns = 5; delay_ns <= 60; delay_ns++)
                stop_and_return(source, delay_ns);
        end
        set_pwm_delay(PWM_DELAY_NS);
    endtask

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------
    initial begin
        leak           = 1'b0;
        leak_clk       = 1'b1;
        leak_pwm_off   = 1'b0;
        leak_heavy     = 1'b0;
        ce             = 1'b0;
        bias_ok        = 1'b0;
        mode           = 1'b0;
        override_heavy = 1'b0;
        heavy_value    = 1'b0;
        override_ov    = 1'b0;
        ov_value       = 1'b0;
        pwm_delay      = PWM_DELAY_NS;
        vc             = 0.35;
        vout           = 1.8;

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
        check_stopped(4000.0, "light load after CE toggles");

        // Over-voltage in automatic mode, OV driven by the bench
        phase = "OV, automatic mode";
        ov_value    = 1'b0;
        override_ov = 1'b1;
        vc          = 0.6;
        check_wake("HEAVY before OV");
        run_cycles(3);
        wait_fall();
        #300;
        ov_value = 1'b1;
        #(SETTLE_NS);
        check(gate_on === 1'b0 && osc_en === 1'b0 && clk === 1'b1, "OV did not end the on-time");
        check_stopped(5000.0, "OV high with HEAVY high");
        ov_value = 1'b0;
        check_wake("OV fell with HEAVY high");
        run_cycles(3);

        wait_rise();
        #20;
        ov_value = 1'b1;
        #(SETTLE_NS);
        check(osc_en === 1'b0 && hold === 1'b0, "OV in CLK high left OSC_EN high or raised HOLD");
        check_stopped(4000.0, "OV rose in CLK high");
        vc = 0.36;
        #1000;
        ov_value = 1'b0;
        check_stopped(5000.0, "OV fell with HEAVY low");

        ov_value = 1'b1;
        vc = 0.6;
        check_stopped(4000.0, "HEAVY rose with OV high");
        ov_value = 1'b0;
        check_wake("OV fell after HEAVY rose");
        run_cycles(2);

        // An OV pulse shorter than the CLK pulse, inside an on-time
        wait_fall();
        #200;
        ov_value = 1'b1;
        #20;
        ov_value = 1'b0;
        #(CLK_HIGH_NS);
        check(clk_falls > 0 && $realtime - fall_time < CLK_HIGH_NS && fall_time - rise_time > CLK_HIGH_NS - 0.01,
              "no full CLK pulse after a short OV");
        check_running(3, "after a short OV");
        set_vc_between_cycles(0.36);
        run_cycles(1);
        check_stopped(4000.0, "HEAVY fell after a short OV");

        // Over-voltage in forced PWM
        phase = "OV, forced PWM";
        mode = 1'b1;
        check_wake("MODE before OV");
        run_cycles(3);
        ov_inside_on_time(100, "with MODE high and HEAVY low");
        run_cycles(3);
        set_vc_between_cycles(0.6);
        run_cycles(3);
        ov_inside_on_time(300, "with MODE and HEAVY high");
        run_cycles(3);
        set_vc_between_cycles(0.36);
        run_cycles(3);
        mode = 1'b0;
        run_cycles(1);
        check_stopped(4000.0, "MODE fell after OV");

        // OV across clock edges, with CLK and the comparators driven by the
        // bench as if the oscillator had not stopped
        phase = "OV with a free CLK";
        leak_clk     = 1'b1;
        leak_pwm_off = 1'b0;
        leak_heavy   = 1'b1;
        ov_value     = 1'b1;
        leak         = 1'b1;
        leak_toggle  = 1;
        check_no_pulses(3000.0, "OV high, HEAVY high, free CLK");
        check(osc_en === 1'b0, "OSC_EN high with OV and a free CLK");
        mode = 1'b1;
        check_no_pulses(3000.0, "OV high, MODE high, free CLK");
        check(osc_en === 1'b0, "OSC_EN high with OV, MODE and a free CLK");
        ov_value = 1'b0;
        #2000;
        check(gate_pulses > 0 && osc_en === 1'b1, "no gate pulses after OV fell with a free CLK");
        @(negedge leak_clk);
        #50;
        ov_value = 1'b1;
        #(SETTLE_NS);
        check(gate_on === 1'b0 && osc_en === 1'b0, "OV did not end an on-time with a free CLK");
        check_no_pulses(3000.0, "OV high again, free CLK");
        leak_toggle = 0;
        leak_clk    = 1'b1;
        leak_heavy  = 1'b0;
        mode        = 1'b0;
        #500;
        leak     = 1'b0;
        ov_value = 1'b0;
        check_stopped(4000.0, "OV fell after a free CLK");

        // OV through a reset
        phase = "OV in reset";
        ce       = 1'b0;
        bias_ok  = 1'b0;
        ov_value = 1'b1;
        mode     = 1'b1;
        #2000;
        ce = 1'b1;
        #1000;
        bias_ok = 1'b1;
        #(SETTLE_NS);
        check(hold === 1'b0 && osc_en === 1'b0, "release with OV high: HOLD or OSC_EN wrong");
        check_stopped(4000.0, "released with OV high");
        ov_value = 1'b0;
        check_wake("OV fell after a release");
        check_running(3, "OV fell after a release");
        mode = 1'b0;
        run_cycles(1);
        check_stopped(4000.0, "MODE fell after a release under OV");

        // Early restart of the oscillator, each stop source in each mode
        restart_sweep(BY_HEAVY, 1'b0);
        restart_sweep(BY_MODE, 1'b1);
        restart_sweep(BY_OV, 1'b0);
        restart_sweep(BY_OV, 1'b1);
        override_heavy = 1'b0;
        mode           = 1'b0;
        vc             = 0.36;
        #500;
        run_cycles(1);
        check_stopped(4000.0, "after the early restarts");

        // Over-voltage from VOUT, through the comparator's delay
        phase = "OV from VOUT";
        override_ov = 1'b0;
        vc          = 0.6;
        check_wake("HEAVY before VOUT rose");
        run_cycles(2);
        wait_fall();
        vout = OV_TRIP + 0.02;
        #(OV_DELAY_NS + SETTLE_NS);
        check(ov === 1'b1 && gate_on === 1'b0 && osc_en === 1'b0, "VOUT above the trip did not stop switching");
        check_stopped(5000.0, "VOUT above the trip");
        vout = OV_TRIP - OV_HYST / 4;
        check_stopped(3000.0, "VOUT inside the hysteresis");
        vout = 1.8;
        #(OV_DELAY_NS);
        check_wake("VOUT back below the trip");
        run_cycles(2);
        set_vc_between_cycles(0.36);
        run_cycles(1);
        check_stopped(4000.0, "end of the run");

        $display("FAILURES %0d CHECKS %0d", failures, checks);
        $finish(0);
    end

endmodule
