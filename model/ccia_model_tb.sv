// CCIA model testbench

`timescale 1ns/1ps

module ccia_model_tb;

    localparam real PI = 3.14159265358979;

    // Stimulus settings
    localparam int STATIC = 0, CHOP = 1, TOP = 2;
    string mode_name, out_name, handover_name;
    integer mode;
    real vdd, vpk, vdc, stop_ns, every_ns, tdead_ns, tick_ns;
    integer out_file;

    // itune profile of the chopping run, time (s) and current (A) per point
    localparam int PROFILE_SIZE = 64;
    real profile_time[0:PROFILE_SIZE-1];
    real profile_current[0:PROFILE_SIZE-1];
    integer profile_count;

    real inp, inn, outp, outn, fast;
    logic p1, p1b, p2, p2b, rst_vg, rst_vg_b, hold, hold_b;

    ccia_model dut (.inp, .inn, .p1, .p1b, .p2, .p2b, .rst_vg, .rst_vg_b,
                    .hold, .hold_b, .fast, .outp, .outn);

    assign p1b = ~p1;
    assign p2b = ~p2;
    assign rst_vg_b = ~rst_vg;
    assign hold_b = ~hold;

    // Read the settings
    initial begin
        if (!$value$plusargs("mode=%s", mode_name)) mode_name = "static";
        if (!$value$plusargs("out=%s", out_name)) out_name = "model_out.txt";
        if (!$value$plusargs("vdd=%f", vdd)) vdd = 1.8;
        if (!$value$plusargs("vpk=%f", vpk)) vpk = 0.5e-3;
        if (!$value$plusargs("vdc=%f", vdc)) vdc = 0;
        if (!$value$plusargs("stop=%f", stop_ns)) stop_ns = 3e6;
        if (!$value$plusargs("every=%f", every_ns)) every_ns = 50;
        if (!$value$plusargs("tdead=%f", tdead_ns)) tdead_ns = 10;
        if (!$value$plusargs("tick=%f", tick_ns)) tick_ns = 1;
        mode = -1;
        if (mode_name == "static") mode = STATIC;
        if (mode_name == "chop") mode = CHOP;
        if (mode_name == "top") mode = TOP;
        if (mode < 0) $fatal(1, "ccia_model_tb: unknown mode %0s", mode_name);
        if (mode == CHOP) begin
            if (!$value$plusargs("handover=%s", handover_name))
                $fatal(1, "ccia_model_tb: the chop mode needs +handover=FILE");
            read_profile();
        end
        out_file = $fopen(out_name, "w");
        if (out_file == 0) $fatal(1, "ccia_model_tb: cannot write %0s", out_name);
        $fdisplay(out_file, "time outp outn p1");
    end

    // Read the itune profile, one point a line
    task automatic read_profile;
        integer fd, found;
        reg [8*256-1:0] line;
        string extra;
        real seconds, amps;
        begin
            fd = $fopen(handover_name, "r");
            if (fd == 0) $fatal(1, "ccia_model_tb: cannot open %0s", handover_name);
            profile_count = 0;
            while ($fgets(line, fd)) begin
                found = $sscanf(line, "%f %f %s", seconds, amps, extra);
                if (found != 2 || amps <= 0 || profile_count >= PROFILE_SIZE
                    || (profile_count > 0 && seconds <= profile_time[profile_count - 1]))
                    $fatal(1, "ccia_model_tb: bad point in %0s: %0s", handover_name, line);
                profile_time[profile_count] = seconds;
                profile_current[profile_count] = amps;
                profile_count++;
            end
            $fclose(fd);
            if (profile_count < 2 || profile_current[0] == profile_current[profile_count - 1])
                $fatal(1, "ccia_model_tb: %0s does not go from one setting to another", handover_name);
        end
    endtask

    // Servo setting at a time on the profile
    // The current is interpolated linearly, as a PWL source does. The first
    // point is the fast setting and the last the slow one, where the model's
    // two Rint tables were taken.
    function automatic real setting_at(input real seconds);
        real amps, share;
        int k;
        amps = profile_current[profile_count - 1];
        for (k = 1; k < profile_count; k++) begin
            if (seconds < profile_time[k]) begin
                share = (seconds - profile_time[k - 1]) / (profile_time[k] - profile_time[k - 1]);
                if (share < 0) share = 0;
                amps = profile_current[k - 1] + share * (profile_current[k] - profile_current[k - 1]);
                break;
            end
        end
        setting_at = $ln(amps / profile_current[profile_count - 1])
                     / $ln(profile_current[0] / profile_current[profile_count - 1]);
    endfunction

    // Drive the sensor, phases, reset and servo as each bench does
    real t, since, tone;

    initial begin
        #0.1;
        forever begin
            drive();
            #(tick_ns);
        end
    end

    task automatic drive;
        t = $realtime;

        // sensor: residual DC and a 1 kHz sine, differential about mid-supply
        tone = vpk * $sin(2 * PI * 1e3 * t * 1e-9);
        inp = vdd / 2 + vdc / 2 + tone;
        inn = vdd / 2 - vdc / 2 - tone;

        case (mode)
            STATIC: begin
                // static phase 1, vg released, slow servo running
                {p1, p2, rst_vg, hold} = 4'b1000;
                fast = 0;
            end
            CHOP: begin
                // bench/chopping.inc: all on and vg tied until 30 us, chopping
                // from 40 us in phase 2, itune as bench/handover.inc
                fast = setting_at(t * 1e-9);
                hold = 0;
                rst_vg = t < 30e3;
                since = t - 40e3;
                if (since < 0) {p1, p2} = 2'b11;
                else if (since < 10e3) {p1, p2} = 2'b01;
                else begin
                    since = since - 20e3 * $floor(since / 20e3);
                    p2 = since >= tdead_ns && since < 10e3;
                    p1 = since >= 10e3 + tdead_ns;
                end
            end
            default: begin
                // bench/top.sp through chop_clock: reset released at 10 us, vg
                // tied until the clock edge at 41 us, every gate on and the
                // servo held until 51 us, then chopping in phase 1
                fast = 0;
                rst_vg = t < 41e3;
                hold = t < 51e3;
                since = t - 51e3;
                if (since < 0) {p1, p2} = 2'b11;
                else begin
                    since = since - 20e3 * $floor(since / 20e3);
                    p1 = since < 10e3 && (since >= tdead_ns || t < 52e3);
                    p2 = since >= 10e3 + tdead_ns;
                end
            end
        endcase
    endtask

    // Record the outputs
    initial begin
        #0.5;
        forever begin
            $fdisplay(out_file, "%.9e %.9e %.9e %0d", $realtime * 1e-9, outp, outn, p1 ? 1 : 0);
            #(every_ns);
        end
    end

    initial begin
        #(stop_ns);
        $fclose(out_file);
        $finish;
    end

endmodule
