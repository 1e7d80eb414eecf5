// CCIA real-number model

// Time unit 1 ns, precision 1 ps. The model advances at the fixed step of its
// parameter file. Node voltages are differential; capacitances are per side.
`timescale 1ns/1ps

module ccia_model #(parameter string PARAMS = "params.txt", parameter integer SEED = 1)
  (input real inp, input real inn,
   input logic p1, input logic p1b, input logic p2, input logic p2b,
   input logic rst_vg, input logic rst_vg_b, input logic hold, input logic hold_b,
   input real fast,             // servo setting: 1 fast, 0 slow, log of itune between them
   output real outp, output real outn);

    // Parameters from the block runs
    real step;          // s
    real vdd;
    real cin, cfb, chp, cp;
    real cota, cload, cw_fb, cw_c;
    real cres, cint;
    real g_rfb, r_iso, r_hold;
    real pole2;         // Hz, folding node of the OTA
    real noise_density; // V/rtHz, input-referred

    // Tables: OTA short-circuit current against gate voltage, gate voltage
    // needed for each OTA output level, servo summing node against the charge
    // on Cint over Cint, and Rint current against voltage per side
    localparam int OTA_ISC = 0, OTA_VIN = 1, SERVO_SUM = 2, RINT_FAST = 3, RINT_SLOW = 4;
    localparam int TABLES = 5, TABLE_SIZE = 1024;
    real table_start[0:TABLES-1];
    real table_step[0:TABLES-1];
    integer table_count[0:TABLES-1];
    real table_value[0:TABLES*TABLE_SIZE-1];

    // Topologies of the four choppers
    localparam int ALL_ON = 0, PHASE_1 = 1, PHASE_2 = 2, DEAD = 3;

    // Node voltages
    real v_a, v_vg, v_fb, v_oa, v_out, v_c, v_hp;
    real v_sum, v_op;

    // Charges of the joined nodes while a phase is on, and of Cint
    real q_o, q_v, q_h, q_int;

    real i_fold;
    real vin, noise, sigma, alpha2;
    real c_o, c_v, c_h, c_det;
    integer topology, last_topology, sign, seed;

    // Read the parameter file
    function automatic real lookup(input int which, input real x);
        real position, share;
        int index;
        position = (x - table_start[which]) / table_step[which];
        index = $floor(position);
        if (index < 0) index = 0;
        if (index > table_count[which] - 2) index = table_count[which] - 2;
        share = position - index;
        lookup = table_value[which*TABLE_SIZE + index]
                 + share * (table_value[which*TABLE_SIZE + index + 1] - table_value[which*TABLE_SIZE + index]);
    endfunction

    // Rint current at a setting between the two tables
    // Interpolate geometrically, which is exact when the current goes as a
    // power of itune, and linearly near zero where the two tables may differ
    // in sign.
    function automatic real rint_current(input real v, input real setting);
        real i_fast, i_slow, polarity;
        i_fast = lookup(RINT_FAST, v);
        i_slow = lookup(RINT_SLOW, v);
        polarity = i_fast > 0 ? 1.0 : -1.0;
        if (setting >= 1.0) rint_current = i_fast;
        else if (setting <= 0.0) rint_current = i_slow;
        else if (i_fast * i_slow > 0)
            rint_current = polarity * $exp(setting * $ln(polarity * i_fast)
                                          + (1.0 - setting) * $ln(polarity * i_slow));
        else rint_current = setting * i_fast + (1.0 - setting) * i_slow;
    endfunction

    function automatic int table_index(input string name);
        table_index = -1;
        if (name == "ota_isc") table_index = OTA_ISC;
        if (name == "ota_vin") table_index = OTA_VIN;
        if (name == "servo_sum") table_index = SERVO_SUM;
        if (name == "rint_fast") table_index = RINT_FAST;
        if (name == "rint_slow") table_index = RINT_SLOW;
    endfunction

    task automatic read_params;
        integer fd, found, count, which, loaded, k;
        reg [8*256-1:0] line;
        string name, keyword, extra;
        real value, start, spacing;
        begin
            fd = $fopen(PARAMS, "r");
            if (fd == 0) $fatal(1, "ccia_model: cannot open %0s", PARAMS);
            loaded = 0;
            for (k = 0; k < TABLES; k++) table_count[k] = 0;
            while ($fgets(line, fd)) begin
                found = $sscanf(line, "%s", keyword);
                if (found < 1 || keyword.substr(0, 0) == "#") continue;
                if (keyword == "table") begin
                    found = $sscanf(line, "%s %s %f %f %d %s", keyword, name, start, spacing, count, extra);
                    which = table_index(name);
                    if (found != 5 || which < 0 || count < 2 || count > TABLE_SIZE || spacing <= 0)
                        $fatal(1, "ccia_model: bad table line in %0s: %0s", PARAMS, line);
                    table_start[which] = start;
                    table_step[which] = spacing;
                    table_count[which] = count;
                    for (k = 0; k < count; k++) begin
                        if (!$fgets(line, fd) || $sscanf(line, "%f %s", value, extra) != 1)
                            $fatal(1, "ccia_model: table %0s ends after %0d of %0d points", name, k, count);
                        table_value[which*TABLE_SIZE + k] = value;
                    end
                end else begin
                    found = $sscanf(line, "%s %f %s", name, value, extra);
                    if (found != 2) $fatal(1, "ccia_model: bad line in %0s: %0s", PARAMS, line);
                    loaded++;
                    if (0) ;
                    else if (name == "step") step = value;
                    else if (name == "vdd") vdd = value;
                    else if (name == "cin") cin = value;
                    else if (name == "cfb") cfb = value;
                    else if (name == "chp") chp = value;
                    else if (name == "cp") cp = value;
                    else if (name == "cota") cota = value;
                    else if (name == "cload") cload = value;
                    else if (name == "cw_fb") cw_fb = value;
                    else if (name == "cw_c") cw_c = value;
                    else if (name == "cres") cres = value;
                    else if (name == "cint") cint = value;
                    else if (name == "g_rfb") g_rfb = value;
                    else if (name == "r_iso") r_iso = value;
                    else if (name == "r_hold") r_hold = value;
                    else if (name == "pole2") pole2 = value;
                    else if (name == "noise_density") noise_density = value;
                    else $fatal(1, "ccia_model: unknown parameter %0s", name);
                end
            end
            $fclose(fd);
            if (loaded != 17) $fatal(1, "ccia_model: %0d of 17 parameters in %0s", loaded, PARAMS);
            for (k = 0; k < TABLES; k++)
                if (table_count[k] < 2) $fatal(1, "ccia_model: table %0d missing in %0s", k, PARAMS);
            if (step <= 0 || step > 100e-9 || cota <= 0 || cin <= 0 || cfb <= 0 || cint <= 0)
                $fatal(1, "ccia_model: a parameter in %0s is out of range", PARAMS);
        end
    endtask

    initial begin
        read_params();
        seed = SEED;
        sigma = noise_density * $sqrt(0.5 / step);
        alpha2 = 1.0 - $exp(-2.0 * 3.14159265358979 * pole2 * step);

        // joined-node capacitances while a phase is on
        c_o = cota + cload + cw_fb + cfb;
        c_v = cp + cin + cfb + chp;
        c_h = cres + cw_c + chp;
        c_det = c_v - cfb * cfb / c_o - chp * chp / c_h;

        v_a = 0; v_vg = 0; v_fb = 0; v_oa = 0; v_out = 0; v_c = 0; v_hp = 0;
        v_sum = 0; v_op = 0;
        q_o = 0; q_v = 0; q_h = 0; q_int = 0;
        i_fold = 0;
        last_topology = ALL_ON;
        outp = vdd / 2;
        outn = vdd / 2;
        forever #(step * 1e9) advance();
    end

    // Step the circuit
    real i_ota, i_load, i_rfb, i_hp, v_rint;

    task automatic advance;
        if (p1 && p2) topology = ALL_ON;
        else if (p1) topology = PHASE_1;
        else if (p2) topology = PHASE_2;
        else topology = DEAD;
        sign = topology == PHASE_2 ? -1 : 1;

        // sensor and input-referred noise
        noise = sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
        vin = inp - inn + noise;

        // servo: Rint onto Cint, clipped by the amplifier's transfer
        v_rint = (v_out - v_sum) / 2;
        i_load = 2 * rint_current(v_rint, fast);
        if (hold) q_int = 0;
        else q_int = q_int + step * i_load;
        v_sum = lookup(SERVO_SUM, q_int / cint);
        v_op = v_sum - q_int / cint;
        i_hp = hold ? -v_hp / r_hold : (v_op - v_hp) / r_iso;

        // OTA: pair current through the folding node, less what the output level needs
        i_fold = i_fold + alpha2 * (lookup(OTA_ISC, v_vg) - i_fold);
        i_ota = i_fold - lookup(OTA_ISC, lookup(OTA_VIN, v_oa));

        // Rfb from fb to vg
        i_rfb = g_rfb * (v_fb - v_vg);

        // join the nodes of a phase, keeping their charge
        if (topology != last_topology && (topology == PHASE_1 || topology == PHASE_2)) begin
            q_o = cota * v_oa + sign * cload * v_out - (cw_fb * v_fb + cfb * (v_fb - v_vg));
            q_v = cp * v_vg + cin * (v_vg - v_a) + cfb * (v_vg - v_fb) + chp * (v_vg - v_c);
            q_h = cres * v_hp + sign * (cw_c * v_c + chp * (v_c - v_vg));
        end

        case (topology)
            PHASE_1, PHASE_2: begin
                // CH_in drives Cin; OTA, CH_out and CH_fb make one node, CH_hp joins c to hp
                q_o = q_o + step * (i_ota + i_rfb - sign * i_load);
                q_v = q_v + step * i_rfb;
                q_h = q_h + step * i_hp;
                v_a = sign * vin;
                v_vg = (q_v + cin * v_a - cfb * q_o / c_o + sign * chp * q_h / c_h) / c_det;
                if (rst_vg) begin
                    v_vg = 0;
                    q_v = c_det * v_vg - cin * v_a + cfb * q_o / c_o - sign * chp * q_h / c_h;
                end
                v_oa = (q_o - cfb * v_vg) / c_o;
                v_hp = (q_h + sign * chp * v_vg) / c_h;
                v_out = sign * v_oa;
                v_fb = -v_oa;
                v_c = sign * v_hp;
            end
            DEAD: begin
                // every chopper open: vg and its plates hold, the OTA drives its own node
                v_oa = v_oa + step * i_ota / cota;
                v_out = v_out - step * i_load / cload;
                v_hp = v_hp + step * i_hp / cres;
            end
            default: begin
                // every gate on shorts each chopper's two sides
                v_a = 0; v_fb = 0; v_oa = 0; v_out = 0; v_c = 0; v_hp = 0;
                if (rst_vg) v_vg = 0;
                else v_vg = v_vg - step * g_rfb * v_vg / c_v;
            end
        endcase
        last_topology = topology;

        outp = vdd / 2 + v_out / 2;
        outn = vdd / 2 - v_out / 2;
    endtask

endmodule
