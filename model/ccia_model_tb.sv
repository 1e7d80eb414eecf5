// CCIA model testbench

`timescale 1ns/1ps

module ccia_model_tb;

    localparam real PI = 3.14159265358979;

    // Stimulus settings
    localparam int STATIC = 0, CHOP = 1, TOP = 2;
    string mode_name, out_name;
    integer mode;
    real vdd, vpk, vdc, stop_ns, every_ns, tdead_ns, tick_ns;
    integer out_file;

    real inp, inn, outp, outn;
    logic p1, p1b, p2, p2b, rst_vg, rst_vg_b, hold, hold_b, fast;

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
        out_file = $fopen(out_name, "w");
        if (out_file == 0) $fatal(1, "ccia_model_tb: cannot write %0s", out_name);
        $fdisplay(out_file, "time outp outn p1");
    end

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
                {p1, p2, rst_vg, hold, fast} = 5'b10000;
            end
            CHOP: begin
                // bench/chopping.inc: all on and vg tied until 30 us, chopping
                // from 40 us in phase 2, fast servo until 1.6 ms
                fast = t < 1.6e6;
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
