// Chopper clock logic

module chop_clock (
    input  wire clk,
    input  wire rst_n,
    input  wire chop_en,
    input  wire phase,
    input  wire servo_hold,
    output wire p1_in,
    output wire p1b_in,
    output wire p2_in,
    output wire p2b_in,
    output wire p1_out,
    output wire p1b_out,
    output wire p2_out,
    output wire p2b_out,
    output wire rst_vg,
    output wire rst_vg_b,
    output wire hold,
    output wire hold_b
);

    // The chain sets the dead time between one phase falling and the other rising.
    localparam int DELAY_CELLS = 32;

    // Buffer the clock
    // The pin arrives from off the block with edges of a few ns, so one buffer gives
    // every register the same sharp edge.
    wire clk_buf;

    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__clkbuf_2 clock_buf (.A(clk), .X(clk_buf));

    // Synchronise reset release
    logic sync_first;
    logic ready;

    always_ff @(posedge clk_buf or negedge rst_n)
        if (!rst_n) {ready, sync_first} <= 2'b00;
        else        {ready, sync_first} <= {sync_first, 1'b1};

    // Sample chop_en
    // enable_q is the only register that samples chop_en, so a late edge cannot split the
    // start of the sequence between registers. The select register alone also sees the raw
    // pin, which only lets a fall reach the static state one edge sooner.
    logic enable_q;
    logic enable_d;

    always_ff @(posedge clk_buf or negedge rst_n)
        if (!rst_n) {enable_d, enable_q} <= 2'b00;
        else        {enable_d, enable_q} <= {enable_q, chop_en};

    wire enable_rise = enable_q & ~enable_d;

    // Step through the start sequence
    // The sequence is a thermometer code (011, 111, 101, 100 in vg_first, vg_reset, all_on)
    // whose bits drive the vg reset and all-on lines directly. A code or select that normal
    // operation never holds restarts the sequence, so no power-up state can start chopping
    // before vg has been reset.
    logic vg_first;
    logic vg_reset;
    logic all_on;
    logic select;

    wire code_valid = {vg_first, vg_reset, all_on} == 3'b011 ||
                      {vg_first, vg_reset, all_on} == 3'b111 ||
                      {vg_first, vg_reset, all_on} == 3'b101 ||
                      {vg_first, vg_reset, all_on} == 3'b100;
    wire restart = !(ready && sync_first) || enable_rise || !code_valid || (select && all_on);

    always_ff @(posedge clk_buf or negedge rst_n)
        if (!rst_n)       {vg_first, vg_reset, all_on} <= 3'b011;
        else if (restart) {vg_first, vg_reset, all_on} <= 3'b011;
        else              {vg_first, vg_reset, all_on} <= {1'b1, ~vg_first, vg_reset};

    // Select the phase, 0 for phase 1
    // The first chopping edge leaves the all-on state in phase 1.
    logic select_next;
    wire  done_next = !restart && !vg_reset;
    wire  chopping = chop_en & enable_q & enable_d;

    always_comb begin
        if (!done_next)
            select_next = 1'b0;
        else if (chopping)
            select_next = all_on ? 1'b0 : ~select;
        else
            select_next = phase;
    end

    always_ff @(posedge clk_buf or negedge rst_n)
        if (!rst_n) select <= 1'b0;
        else        select <= select_next;

    // Combine the servo hold terms
    // enable_d keeps the hold over the cycle in which chop_en is sampled but not yet acted on.
    wire hold_n = ~(servo_hold | ~rst_n | ~chop_en | ~enable_d | all_on);

    // Break before make
    wire select_n;
    wire select_late_n;
    wire phase1_on;
    wire phase2_on;
    wire [DELAY_CELLS:0] select_tap;

    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__inv_1 select_inv (.A(select), .Y(select_n));

    // Delay the select
    // A phase turns off on the select edge itself and on again only when the delayed select
    // agrees, so the one chain gives the dead time in both directions.
    assign select_tap[0] = select;

    for (genvar i = 0; i < DELAY_CELLS; i++) begin : delay
        (* keep, dont_touch = "true" *)
        sky130_fd_sc_hd__dlygate4sd3_1 select_dly (.A(select_tap[i]), .X(select_tap[i+1]));
    end

    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__inv_1 select_late_inv (.A(select_tap[DELAY_CELLS]), .Y(select_late_n));

    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__nor2_1 phase1_nor (.A(select), .B(select_tap[DELAY_CELLS]), .Y(phase1_on));

    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__nor2_1 phase2_nor (.A(select_n), .B(select_late_n), .Y(phase2_on));

    // Force both phases on in the start sequence
    // Each gate drives the four line drivers of its phase.
    wire p1_n;
    wire p2_n;

    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__nor2_8 p1_gate (.A(phase1_on), .B(all_on), .Y(p1_n));

    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__nor2_8 p2_gate (.A(phase2_on), .B(all_on), .Y(p2_n));

    // Drive the chopper gates
    // Each phase has one line for the input side (CH_in, CH_hp) and one for the output side
    // (CH_out, CH_fb). Each true and complement pair is driven from one node to keep the two
    // edges together. Clock inverter and buffer cells are used because their balanced rise
    // and fall keep the p to pb skew near 0.2 ns, where inv_4 and buf_4 gave 0.7 ns at tt and
    // 1.4 ns at ss_cold.
    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__clkinv_16 p1_in_drv (.A(p1_n), .Y(p1_in));

    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__clkbuf_16 p1b_in_drv (.A(p1_n), .X(p1b_in));

    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__clkinv_16 p2_in_drv (.A(p2_n), .Y(p2_in));

    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__clkbuf_16 p2b_in_drv (.A(p2_n), .X(p2b_in));

    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__clkinv_16 p1_out_drv (.A(p1_n), .Y(p1_out));

    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__clkbuf_16 p1b_out_drv (.A(p1_n), .X(p1b_out));

    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__clkinv_16 p2_out_drv (.A(p2_n), .Y(p2_out));

    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__clkbuf_16 p2b_out_drv (.A(p2_n), .X(p2b_out));

    // Drive the vg reset and servo hold lines
    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__buf_2 rst_vg_drv (.A(vg_reset), .X(rst_vg));

    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__inv_2 rst_vg_b_drv (.A(vg_reset), .Y(rst_vg_b));

    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__inv_2 hold_drv (.A(hold_n), .Y(hold));

    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__buf_2 hold_b_drv (.A(hold_n), .X(hold_b));

endmodule
