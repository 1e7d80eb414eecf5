// Chopper clock logic testbench

`timescale 1ns / 1ps

// The model's parameter file, from a model bench run
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model_params.txt"
`endif

module chop_clock_tb;

    localparam int PERIOD = 10000;
    localparam int SETTLE = 1000;
    localparam int EDGE_TOLERANCE = 2;
    localparam int WATCHDOG = 20_000_000;

    logic clk = 1'b0;
    logic rst_n;
    logic chop_en = 1'b1;
    logic phase = 1'b0;
    logic servo_hold = 1'b0;

    wire p1_in, p1b_in, p2_in, p2b_in, p1_out, p1b_out, p2_out, p2b_out;
    wire rst_vg, rst_vg_b, hold, hold_b;

    chop_clock dut (
        .clk(clk), .rst_n(rst_n), .chop_en(chop_en), .phase(phase), .servo_hold(servo_hold),
        .p1_in(p1_in), .p1b_in(p1b_in), .p2_in(p2_in), .p2b_in(p2b_in),
        .p1_out(p1_out), .p1b_out(p1b_out), .p2_out(p2_out), .p2b_out(p2b_out),
        .rst_vg(rst_vg), .rst_vg_b(rst_vg_b), .hold(hold), .hold_b(hold_b)
    );

    // Judge the phases on the input side lines
    // The output side lines are checked against them at every sample.
    wire p1 = p1_in, p1b = p1b_in, p2 = p2_in, p2b = p2b_in;

    // Amplifier model on the phases, slow servo setting
    localparam real TONE_PEAK = 5e-3;
    localparam real TONE_HZ = 1e3;
    localparam real GAIN = 10.0;
    localparam real FOLLOW_TOLERANCE = 0.05 * GAIN * TONE_PEAK + 1e-3;
    localparam real ZERO_TOLERANCE = 1e-3;
    localparam int ANALOG_SETTLE = 2000;

    real inp, inn, outp, outn, vin;
    logic fast = 1'b0;

    ccia_model #(.PARAMS(`MODEL_PARAMS)) amplifier (
        .inp(inp), .inn(inn), .p1(p1), .p1b(p1b), .p2(p2), .p2b(p2b),
        .rst_vg(rst_vg), .rst_vg_b(rst_vg_b), .hold(hold), .hold_b(hold_b), .fast(fast),
        .outp(outp), .outn(outn)
    );

    int failures = 0;
    int unknown_outputs = 0;
    int samples = 0;
    int overlap_checks = 0;
    int period_checks = 0;
    bit reset_seen = 1'b0;
    bit all_on_allowed = 1'b1;
    bit chopping = 1'b0;

    int half_period = PERIOD / 2;

    always #(half_period) clk = ~clk;

    // Drive the sensor: 10 mVpp at 1 kHz about mid-supply
    initial begin
        forever begin
            vin = TONE_PEAK * $sin(2.0 * 3.14159265358979 * TONE_HZ * $realtime * 1e-9);
            inp = 0.9 + vin / 2;
            inn = 0.9 - vin / 2;
            #50;
        end
    end

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL at %0t: %s (p1=%b p2=%b rst_vg=%b hold=%b)",
                     $time, what, p1, p2, rst_vg, hold);
        end
    endtask

    // Compare the outputs with one expected state
    task automatic expect_state(input bit want_p1, input bit want_p2, input bit want_vg,
                                input bit want_hold, input string what);
        check(p1 === want_p1 && p2 === want_p2, {what, ": phases"});
        check(rst_vg === want_vg, {what, ": rst_vg"});
        check(hold === want_hold, {what, ": hold"});
    endtask

    // Wait for clock edges and let the outputs settle
    task automatic after_edges(input int count);
        repeat (count) @(posedge clk);
        #SETTLE;
    endtask

    // Walk the start sequence edge by edge
    // first_all_on says whether the outputs are already all on after the first edge
    // (reset release) or still static (chop_en rise).
    task automatic expect_sequence(input bit first_all_on, input bit static_p1,
                                   input bit enabled, input string what);
        after_edges(1);
        if (first_all_on) expect_state(1, 1, 1, 1, {what, ", edge 1"});
        else              expect_state(static_p1, !static_p1, 0, 1, {what, ", edge 1"});
        all_on_allowed = 1'b1;
        after_edges(1);
        expect_state(1, 1, 1, 1, {what, ", edge 2"});
        after_edges(1);
        expect_state(1, 1, 1, 1, {what, ", edge 3"});
        after_edges(1);
        expect_state(1, 1, 0, 1, {what, ", edge 4"});
        @(posedge clk);
        #10;
        all_on_allowed = 1'b0;
        #(SETTLE - 10);
        if (enabled) expect_state(1, 0, 0, servo_hold, {what, ", edge 5"});
        else         expect_state(!phase, phase, 0, 1, {what, ", edge 5"});
    endtask

    // Sample between events
    // Stimuli change on multiples of 100 ns, so samples at 50 ns offsets never race them.
    initial begin
        #50;
        forever begin
            #100;
            samples++;
            if (reset_seen) begin
                if ((^{p1, p1b, p2, p2b, rst_vg, rst_vg_b, hold, hold_b}) === 1'bx) begin
                    unknown_outputs++;
                    if (unknown_outputs <= 5)
                        $display("UNKNOWN at %0t: %b", $time, {p1, p1b, p2, p2b, rst_vg, rst_vg_b, hold, hold_b});
                end
                check(p1b === ~p1 && p2b === ~p2, "phase complements");
                check({p1_out, p1b_out, p2_out, p2b_out} === {p1_in, p1b_in, p2_in, p2b_in},
                      "output side lines equal to the input side");
                check(rst_vg_b === ~rst_vg, "rst_vg complement");
                check(hold_b === ~hold, "hold complement");
            end
        end
    end

    // Compare the output with ten times the input
    // Samples wait ANALOG_SETTLE after any phase edge, away from the chopper glitch.
    localparam int ANALOG_OFF = 0, ANALOG_FOLLOW = 1, ANALOG_ZERO = 2;
    int analog_mode = ANALOG_OFF;
    int follow_checks = 0;
    int zero_checks = 0;
    realtime phase_edge_at = 0;

    always @(p1 or p2) phase_edge_at = $realtime;

    initial begin
        #75;
        forever begin
            #100;
            if (reset_seen && (outp != outp || outn != outn)) begin
                unknown_outputs++;
                if (unknown_outputs <= 5) $display("UNKNOWN at %0t: model output", $time);
            end
            if (analog_mode != ANALOG_OFF && $realtime - phase_edge_at >= ANALOG_SETTLE) begin
                if (analog_mode == ANALOG_FOLLOW) begin
                    follow_checks++;
                    check_analog((outp - outn) - GAIN * vin, FOLLOW_TOLERANCE, "output follows ten times the input");
                end else begin
                    zero_checks++;
                    check_analog(outp - outn, ZERO_TOLERANCE, "output shorted in reset");
                end
            end
        end
    end

    task automatic check_analog(input real error, input real tolerance, input string what);
        if (error > tolerance || error < -tolerance) begin
            failures++;
            if (failures <= 20)
                $display("FAIL at %0t: %s, error %0.2f mV (input %0.2f mV, output %0.2f mV)",
                         $time, what, error * 1e3, vin * 1e3, (outp - outn) * 1e3);
        end
    endtask

    // Catch any overlap outside the all-on sequence
    always @(p1_in or p2_in) begin
        if (reset_seen && !all_on_allowed) begin
            overlap_checks++;
            check(!(p1_in === 1'b1 && p2_in === 1'b1), "p1_in and p2_in high together");
        end
    end

    always @(p1_out or p2_out) begin
        if (reset_seen && !all_on_allowed) begin
            overlap_checks++;
            check(!(p1_out === 1'b1 && p2_out === 1'b1), "p1_out and p2_out high together");
        end
    end

    // Check the chopping rate on both phases
    realtime p1_rise_at = 0, p2_rise_at = 0, p1_high_from = 0;

    always @(posedge p1) begin
        if (chopping && p1_rise_at > 0) begin
            period_checks++;
            check($realtime - p1_rise_at >= 2 * PERIOD - EDGE_TOLERANCE &&
                  $realtime - p1_rise_at <= 2 * PERIOD + EDGE_TOLERANCE, "p1 period");
        end
        p1_rise_at = $realtime;
        p1_high_from = $realtime;
    end

    always @(negedge p1) begin
        if (chopping && p1_high_from > 0) begin
            check($realtime - p1_high_from >= PERIOD - 100 &&
                  $realtime - p1_high_from <= PERIOD + EDGE_TOLERANCE, "p1 high time");
        end
    end

    always @(posedge p2) begin
        if (chopping && p2_rise_at > 0) begin
            period_checks++;
            check($realtime - p2_rise_at >= 2 * PERIOD - EDGE_TOLERANCE &&
                  $realtime - p2_rise_at <= 2 * PERIOD + EDGE_TOLERANCE, "p2 period");
        end
        p2_rise_at = $realtime;
    end

    // Count phase edges over a window
    int p1_edges = 0, p2_edges = 0;
    always @(p1) p1_edges++;
    always @(p2) p2_edges++;

    task automatic expect_chopping(input int cycles, input string what);
        int start_p1, start_p2;
        p1_rise_at = 0;
        p2_rise_at = 0;
        p1_high_from = 0;
        chopping = 1'b1;
        start_p1 = p1_edges;
        start_p2 = p2_edges;
        repeat (cycles) @(posedge clk);
        #SETTLE;
        chopping = 1'b0;
        check(p1_edges - start_p1 == cycles && p2_edges - start_p2 == cycles,
              $sformatf("%s: %0d and %0d phase edges in %0d cycles", what,
                        p1_edges - start_p1, p2_edges - start_p2, cycles));
    endtask

    // The first edge may still change the phase, the later ones must not.
    task automatic expect_static(input int cycles, input string what);
        int start_p1, start_p2;
        after_edges(1);
        expect_state(!phase, phase, 0, 1, what);
        start_p1 = p1_edges;
        start_p2 = p2_edges;
        repeat (cycles) begin
            after_edges(1);
            expect_state(!phase, phase, 0, 1, what);
        end
        check(p1_edges == start_p1 && p2_edges == start_p2, {what, ": phases toggled"});
    endtask

    // Sweep every register state with rst_n high
    // A running state is one of the 23 states that the logic reaches from reset under some
    // sequence of its inputs, which running_state lists. From every other state the whole
    // start sequence must run before chopping: at least two periods with vg tied and every
    // gate on, one period with vg released and every gate on, then chopping in phase 1. From
    // a running state the logic must be chopping within five edges. Period 0 holds the loaded
    // state's own outputs before its first edge and is judged only for a phase swap into
    // period 1.
    localparam int SWEEP_EDGES = 10;
    localparam int SWEEP_PERIOD = 3000;
    localparam int RUNNING_START = 5;
    bit sweep_judging = 1'b0;
    logic [7:0] sweep_state;
    byte trace [0:SWEEP_EDGES];
    int swept_states = 0;
    int running_states = 0;
    int sweep_failures = 0;

    // State bits, high to low: sync_first, ready, enable_q, enable_d, vg_first, vg_reset,
    // all_on, select
    function automatic bit running_state(input logic [7:0] state);
        logic sync_first, ready, enable_q, enable_d, select;
        logic [2:0] code;
        {sync_first, ready, enable_q, enable_d, code, select} = state;
        if (ready)
            return sync_first && (code == 3'b011 || code == 3'b111 || code == 3'b101 ||
                                  code == 3'b100) && !(select && code[0]);
        return code == 3'b011 && !select && !enable_d && (sync_first || !enable_q);
    endfunction

    // Load one state at the next clock edge
    // Each register's D is forced over one edge, which works alike on the RTL and on the
    // routed netlist; the gate-level names are those that synthesis gives the registers.
    task load_state();
        @(negedge clk);
`ifdef GATE_LEVEL
        force dut.\sync_first$_DFF_PN0_ .D = sweep_state[7];
        force dut.\ready$_DFF_PN0_ .D = sweep_state[6];
        force dut.\enable_q$_DFF_PN0_ .D = sweep_state[5];
        force dut.\enable_d$_DFF_PN0_ .D = sweep_state[4];
        force dut.\vg_first$_DFF_PN0_ .D = sweep_state[3];
        force dut.\vg_reset$_DFF_PN1_ .D = sweep_state[2];
        force dut.\all_on$_DFF_PN1_ .D = sweep_state[1];
        force dut.\select$_DFF_PN0_ .D = sweep_state[0];
`else
        force dut.sync_first = sweep_state[7];
        force dut.ready = sweep_state[6];
        force dut.enable_q = sweep_state[5];
        force dut.enable_d = sweep_state[4];
        force dut.vg_first = sweep_state[3];
        force dut.vg_reset = sweep_state[2];
        force dut.all_on = sweep_state[1];
        force dut.select = sweep_state[0];
`endif
        @(posedge clk);
        #50;
`ifdef GATE_LEVEL
        release dut.\sync_first$_DFF_PN0_ .D;
        release dut.\ready$_DFF_PN0_ .D;
        release dut.\enable_q$_DFF_PN0_ .D;
        release dut.\enable_d$_DFF_PN0_ .D;
        release dut.\vg_first$_DFF_PN0_ .D;
        release dut.\vg_reset$_DFF_PN1_ .D;
        release dut.\all_on$_DFF_PN1_ .D;
        release dut.\select$_DFF_PN0_ .D;
`else
        release dut.sync_first;
        release dut.ready;
        release dut.enable_q;
        release dut.enable_d;
        release dut.vg_first;
        release dut.vg_reset;
        release dut.all_on;
        release dut.select;
`endif
    endtask

    function automatic logic [7:0] loaded_state();
        logic [7:0] state;
`ifdef GATE_LEVEL
        state[7] = dut.\sync_first$_DFF_PN0_ .Q;
        state[6] = dut.\ready$_DFF_PN0_ .Q;
        state[5] = dut.\enable_q$_DFF_PN0_ .Q;
        state[4] = dut.\enable_d$_DFF_PN0_ .Q;
        state[3] = dut.\vg_first$_DFF_PN0_ .Q;
        state[2] = dut.\vg_reset$_DFF_PN1_ .Q;
        state[1] = dut.\all_on$_DFF_PN1_ .Q;
        state[0] = dut.\select$_DFF_PN0_ .Q;
`else
        state[7] = dut.sync_first;
        state[6] = dut.ready;
        state[5] = dut.enable_q;
        state[4] = dut.enable_d;
        state[3] = dut.vg_first;
        state[2] = dut.vg_reset;
        state[1] = dut.all_on;
        state[0] = dut.select;
`endif
        return state;
    endfunction

    // Name the outputs of one period
    // R: vg tied, every gate on. A: vg released, every gate on. 1, 2: that phase alone.
    function automatic byte period_class();
        if (p1 === 1'b1 && p2 === 1'b1) return rst_vg === 1'b1 ? "R" : (rst_vg === 1'b0 ? "A" : "X");
        if (rst_vg !== 1'b0) return "X";
        if (p1 === 1'b1 && p2 === 1'b0) return "1";
        if (p1 === 1'b0 && p2 === 1'b1) return "2";
        return "X";
    endfunction

    function automatic bit swapped(input byte first, input byte second);
        return (first == "1" && second == "2") || (first == "2" && second == "1");
    endfunction

    // Catch a both-on without the vg reset on either side
    always @(p1_in or p2_in or p1_out or p2_out) begin
        if (sweep_judging && rst_vg !== 1'b1 &&
            ((p1_in === 1'b1 && p2_in === 1'b1) || (p1_out === 1'b1 && p2_out === 1'b1))) begin
            sweep_failures++;
            check(0, $sformatf("state %b: both phases on without the vg reset", sweep_state));
        end
    end

    // Judge the periods after one state
    task automatic judge_trace(input logic [7:0] state);
        bit running = running_state(state);
        bit good;
        int start = SWEEP_EDGES;

        // Find the chopping that lasts to the end
        while (start > 0 && swapped(trace[start - 1], trace[start]))
            start--;
        good = (trace[start] == "1" || trace[start] == "2") && SWEEP_EDGES - start >= 3;
        for (int k = 1; k <= SWEEP_EDGES; k++)
            if (trace[k] == "X") good = 0;

        // Check the start sequence ahead of it
        if (running) begin
            good &= start <= RUNNING_START;
        end else begin
            good &= start >= 3 && trace[start - 3] == "R" && trace[start - 2] == "R" &&
                    trace[start - 1] == "A" && trace[start] == "1";
            for (int k = 0; k + 1 < start - 2; k++)
                if (swapped(trace[k], trace[k + 1])) good = 0;
        end

        if (!good) begin
            failures++;
            sweep_failures++;
            $write("FAIL state %b (%s running): periods ", state, running ? "" : "not");
            for (int k = 0; k <= SWEEP_EDGES; k++) $write("%c", trace[k]);
            $display("");
        end
    endtask

    task automatic sweep_states();
        for (int number = 0; number < 256; number++) begin
            sweep_state = number;
            load_state();
            check(loaded_state() === sweep_state, $sformatf("state %b not loaded", sweep_state));
            #(SETTLE - 50);
            sweep_judging = 1'b1;
            trace[0] = period_class();
            for (int k = 1; k <= SWEEP_EDGES; k++) begin
                after_edges(1);
                trace[k] = period_class();
            end
            sweep_judging = 1'b0;
            judge_trace(sweep_state);
            swept_states++;
            if (running_state(sweep_state)) running_states++;
        end
    endtask

    // Stop a stuck run
    initial begin
        #WATCHDOG;
        $display("watchdog: the testbench did not finish");
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $fatal(1, "watchdog expired");
    end

    initial begin
        $timeformat(-9, 0, " ns", 0);
        $display("chop_clock_tb: start");

        // Assert reset before any clock edge
        // Driving rst_n at time 0 makes the edge that the asynchronous reset waits for.
        rst_n = 1'b0;
        #20;
        reset_seen = 1'b1;
        #980;
        expect_state(1, 1, 1, 1, "reset before clock");
        analog_mode = ANALOG_ZERO;
        after_edges(3);
        expect_state(1, 1, 1, 1, "reset with clock");
        analog_mode = ANALOG_OFF;
        $display("reset: all on, vg reset and hold asserted");

        // Release reset with chop_en high
        @(negedge clk);
        rst_n = 1'b1;
        expect_sequence(1, 1, 1, "release, chopping");
        analog_mode = ANALOG_FOLLOW;
        expect_chopping(20, "chopping after release");
        $display("release: sequence and 50 kHz chopping checked");

        // Follow servo_hold while chopping
        @(negedge clk);
        servo_hold = 1'b1;
        #10;
        check(hold === 1'b1 && hold_b === 1'b0, "hold follows servo_hold high");
        #1990;
        expect_chopping(4, "chopping while held");
        servo_hold = 1'b0;
        #10;
        check(hold === 1'b0 && hold_b === 1'b1, "hold follows servo_hold low");
        $display("servo_hold: hold follows it");

        // Drop chop_en while chopping
        #2990;
        chop_en = 1'b0;
        #10;
        check(hold === 1'b1, "hold follows chop_en low at once");
        expect_static(5, "static after chop_en fall, phase 1");
        $display("chop_en fall: static on the next edge");

        // Change the static phase
        @(negedge clk);
        phase = 1'b1;
        expect_static(4, "static, phase 2");
        @(negedge clk);
        phase = 1'b0;
        expect_static(3, "static, back to phase 1");
        @(negedge clk);
        phase = 1'b1;
        expect_static(2, "static, phase 2 again");
        $display("static: phase selects p1 or p2");

        // Raise chop_en from the static state
        @(negedge clk);
        chop_en = 1'b1;
        analog_mode = ANALOG_OFF;
        expect_sequence(0, 0, 1, "chop_en rise");
        analog_mode = ANALOG_FOLLOW;
        expect_chopping(12, "chopping after chop_en rise");
        $display("chop_en rise: sequence and chopping checked");

        // Assert reset between edges while chopping
        @(posedge clk);
        #3000;
        analog_mode = ANALOG_OFF;
        all_on_allowed = 1'b1;
        rst_n = 1'b0;
        #10;
        expect_state(1, 1, 1, 1, "asynchronous reset");
        check(hold_b === 1'b0, "hold_b low in reset");
        chop_en = 1'b0;
        analog_mode = ANALOG_ZERO;
        after_edges(2);
        expect_state(1, 1, 1, 1, "reset held");
        analog_mode = ANALOG_OFF;

        // Release reset with chop_en low
        @(negedge clk);
        rst_n = 1'b1;
        expect_sequence(1, 1, 0, "release, static");
        analog_mode = ANALOG_FOLLOW;
        expect_static(3, "static after release");
        analog_mode = ANALOG_OFF;
        $display("reset while chopping: all on at once, release to static");

        // Release reset with chop_en high and servo_hold high
        @(negedge clk);
        all_on_allowed = 1'b1;
        rst_n = 1'b0;
        #100;
        chop_en = 1'b1;
        servo_hold = 1'b1;
        phase = 1'b0;
        after_edges(2);
        @(negedge clk);
        rst_n = 1'b1;
        expect_sequence(1, 1, 1, "release, held");
        analog_mode = ANALOG_FOLLOW;
        expect_chopping(6, "chopping under servo_hold");
        analog_mode = ANALOG_OFF;
        servo_hold = 1'b0;
        #10;
        check(hold === 1'b0, "hold drops with servo_hold");
        $display("release with servo_hold: hold kept, chopping checked");

        // Sweep the register states
        // The clock runs at a third of its period here, which the unit-delay logic does not
        // notice, to keep the amplifier model's share of the run time down.
        @(negedge clk);
        half_period = SWEEP_PERIOD / 2;
        chop_en = 1'b1;
        phase = 1'b0;
        all_on_allowed = 1'b1;
        sweep_states();
        $display("state sweep: %0d states, %0d of them running, %0d failures",
                 swept_states, running_states, sweep_failures);

        // Make sure every kind of check ran
        if (samples == 0 || overlap_checks == 0 || period_checks == 0 ||
            follow_checks == 0 || zero_checks == 0 || swept_states != 256 || running_states != 23) begin
            $display("samples %0d, overlap checks %0d, period checks %0d, follow checks %0d, zero checks %0d, states %0d, running %0d",
                     samples, overlap_checks, period_checks, follow_checks, zero_checks, swept_states, running_states);
            $display("failures = %0d", failures + 1);
            $display("unknown_outputs = %0d", unknown_outputs);
            $fatal(1, "a check did not run");
        end
        $display("chop_clock_tb: %0d samples, %0d overlap checks, %0d period checks",
                 samples, overlap_checks, period_checks);
        $display("chop_clock_tb: %0d output follow checks, %0d reset output checks", follow_checks, zero_checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
