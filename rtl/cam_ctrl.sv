// Search controller of the ocotillo-match macro. It takes one search or write per clock, precharges while
// the clock is high and evaluates or writes while it is low, and captures the matchlines at the next rising
// edge, where only a search cycle's matches, masked by the valid bits, reach the priority encoder. After
// reset it writes every entry with all ones and holds ready low until that sweep is done. Every register
// whose single upset could turn a miss into a hit is a pair, combined so that a disagreeing pair can only
// stop a hit.

`timescale 1ns/1ps

module cam_ctrl (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        req,
    input  logic        op,          // 0 search, 1 write
    input  logic [15:0] key,
    input  logic [3:0]  addr,
    input  logic [15:0] mask,        // 1 ignores the bit in a search and leaves it unwritten
    output logic        ready,
    output logic        hit,
    output logic [3:0]  hit_addr,

    output logic        pre_n,
    output logic [15:0] wl_en,
    output logic [15:0] sl_in,
    output logic [15:0] slb_in,
    output logic [15:0] wd,
    output logic [15:0] csel,
    input  logic [15:0] match
);

    localparam logic OP_WRITE = 1'b1;

    // reset release
    logic [1:0] rst_sync;
    logic       rst_q_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};

    assign rst_q_n = rst_sync[1];

    // reset sweep
    logic       sweeping;
    logic [3:0] sweep_addr;

    always_ff @(posedge clk or negedge rst_q_n)
        if (!rst_q_n) begin
            sweeping   <= 1'b1;
            sweep_addr <= 4'd0;
        end else if (sweeping) begin
            sweep_addr <= sweep_addr + 4'd1;
            if (sweep_addr == 4'd15) sweeping <= 1'b0;
        end

    assign ready = !sweeping;

    // request, registered at the rising edge
    logic        accept;
    logic        search_a, search_b;
    logic [15:0] key_a, key_b;
    logic [15:0] mask_a, mask_b;
    logic        write_q, sweep_write_q;
    logic [3:0]  write_addr_q;
    logic [15:0] write_data_q, write_cols_q;

    assign accept = ready && req;

    // Each register of a pair has its own always block with a keep attribute, so that synthesis can't
    // merge the two into one flip-flop.
    (* keep *)
    always_ff @(posedge clk or negedge rst_q_n)
        if (!rst_q_n) search_a <= 1'b0;
        else          search_a <= accept && op != OP_WRITE;

    (* keep *)
    always_ff @(posedge clk or negedge rst_q_n)
        if (!rst_q_n) search_b <= 1'b0;
        else          search_b <= accept && op != OP_WRITE;

    (* keep *)
    always_ff @(posedge clk or negedge rst_q_n)
        if (!rst_q_n)    key_a <= 16'h0000;
        else if (accept) key_a <= key;

    (* keep *)
    always_ff @(posedge clk or negedge rst_q_n)
        if (!rst_q_n)    key_b <= 16'h0000;
        else if (accept) key_b <= key;

    (* keep *)
    always_ff @(posedge clk or negedge rst_q_n)
        if (!rst_q_n)    mask_a <= 16'h0000;
        else if (accept) mask_a <= mask;

    (* keep *)
    always_ff @(posedge clk or negedge rst_q_n)
        if (!rst_q_n)    mask_b <= 16'h0000;
        else if (accept) mask_b <= mask;

    // write request
    always_ff @(posedge clk or negedge rst_q_n)
        if (!rst_q_n) begin
            write_q       <= 1'b0;
            sweep_write_q <= 1'b0;
            write_addr_q  <= 4'd0;
            write_data_q  <= 16'h0000;
            write_cols_q  <= 16'h0000;
        end else begin
            write_q       <= sweeping || (accept && op == OP_WRITE);
            sweep_write_q <= sweeping;
            if (sweeping) begin
                write_addr_q <= sweep_addr;
                write_data_q <= 16'hffff;
                write_cols_q <= 16'hffff;
            end else if (accept && op == OP_WRITE) begin
                write_addr_q <= addr;
                write_data_q <= key;
                write_cols_q <= ~mask;
            end
        end

    // Data reaches the bitlines at the falling edge with the wordline, and stays until the next write's
    // falling edge, so a falling wordline meets only its own data or the no-write state.
    logic [15:0] row_fall, row_rise, col_fall, col_rise;

    always_ff @(negedge clk or negedge rst_q_n)
        if (!rst_q_n) begin
            row_fall <= 16'h0000;
            col_fall <= 16'h0000;
            wd       <= 16'h0000;
        end else if (write_q) begin
            row_fall <= row_fall ^ (16'h0001 << write_addr_q);
            col_fall <= col_fall ^ write_cols_q;
            wd       <= write_data_q;
        end

    always_ff @(posedge clk or negedge rst_q_n)
        if (!rst_q_n) begin
            row_rise <= 16'h0000;
            col_rise <= 16'h0000;
        end else begin
            row_rise <= row_fall;
            col_rise <= col_fall;
        end

    assign wl_en = row_fall ^ row_rise;
    assign csel  = col_fall ^ col_rise;

    // Evaluate and drive latches. Each is set straight from the clock pin while the clock is low in a search
    // cycle, so no clock tree and no clock-to-output delay sit before the rise of pre_n or the search lines.
    // They open at the rising edge through the tree: the drive latches clear at once, and the evaluate
    // latches follow the search-line enable, so pre_n falls only after that enable. Reset holds them
    // open, so that pre_n and the search lines are known without a clock.
    logic latch_gate;
    logic latch_set_n_a, latch_set_n_b;
    logic evaluate_a_n, evaluate_b_n, drive_a_n, drive_b_n;
    logic drive;

    assign latch_gate    = clk | !rst_q_n;
    assign latch_set_n_a = clk | !search_a;
    assign latch_set_n_b = clk | !search_b;

`ifdef SYNTHESIS
    // Yosys maps no latch with a reset, so the kit's latch is placed by hand. It stores the complement, so
    // its reset sets the bit and its D input is the inverted next value.
    (* keep *)
    sky130_fd_sc_hd__dlrtp_4 evaluate_a (
        .GATE(latch_gate), .RESET_B(latch_set_n_a), .D(!drive), .Q(evaluate_a_n));
    (* keep *)
    sky130_fd_sc_hd__dlrtp_4 evaluate_b (
        .GATE(latch_gate), .RESET_B(latch_set_n_b), .D(!drive), .Q(evaluate_b_n));
    (* keep *)
    sky130_fd_sc_hd__dlrtp_4 drive_a (
        .GATE(latch_gate), .RESET_B(latch_set_n_a), .D(1'b1), .Q(drive_a_n));
    (* keep *)
    sky130_fd_sc_hd__dlrtp_4 drive_b (
        .GATE(latch_gate), .RESET_B(latch_set_n_b), .D(1'b1), .Q(drive_b_n));
`else
    logic evaluate_a, evaluate_b, drive_a, drive_b;

    always_latch
        if (!latch_set_n_a)  evaluate_a <= 1'b1;
        else if (latch_gate) evaluate_a <= drive;

    always_latch
        if (!latch_set_n_b)  evaluate_b <= 1'b1;
        else if (latch_gate) evaluate_b <= drive;

    always_latch
        if (!latch_set_n_a)  drive_a <= 1'b1;
        else if (latch_gate) drive_a <= 1'b0;

    always_latch
        if (!latch_set_n_b)  drive_b <= 1'b1;
        else if (latch_gate) drive_b <= 1'b0;

    assign evaluate_a_n = !evaluate_a;
    assign evaluate_b_n = !evaluate_b;
    assign drive_a_n    = !drive_a;
    assign drive_b_n    = !drive_b;
`endif

    assign drive = !(drive_a_n & drive_b_n);
    assign pre_n = !(evaluate_a_n & evaluate_b_n);

    // A disagreeing key pair drives both lines, so the bit misses; a bit is masked only if both masks say so.
    // The line selects settle in the high phase and are kept apart, so that drive meets each line in one gate.
    logic [15:0] masked;
    (* keep *) logic [15:0] sl_select, slb_select;

    assign masked     = mask_a & mask_b;
    assign sl_select  = ~masked & (key_a | key_b);
    assign slb_select = ~masked & ~(key_a & key_b);
    assign sl_in      = {16{drive}} & sl_select;
    assign slb_in     = {16{drive}} & slb_select;

    // match capture, and the operation it belongs to
    logic [15:0] match_a, match_b;
    logic        searched_a, searched_b;
    logic [15:0] valid_a, valid_b;

    (* keep *)
    always_ff @(posedge clk or negedge rst_q_n)
        if (!rst_q_n) match_a <= 16'h0000;
        else          match_a <= match;

    (* keep *)
    always_ff @(posedge clk or negedge rst_q_n)
        if (!rst_q_n) match_b <= 16'h0000;
        else          match_b <= match;

    (* keep *)
    always_ff @(posedge clk or negedge rst_q_n)
        if (!rst_q_n) searched_a <= 1'b0;
        else          searched_a <= search_a;

    (* keep *)
    always_ff @(posedge clk or negedge rst_q_n)
        if (!rst_q_n) searched_b <= 1'b0;
        else          searched_b <= search_b;

    // valid bits: set by a write, cleared by the sweep
    (* keep *)
    always_ff @(posedge clk or negedge rst_q_n)
        if (!rst_q_n)     valid_a <= 16'h0000;
        else if (write_q) valid_a[write_addr_q] <= !sweep_write_q;

    (* keep *)
    always_ff @(posedge clk or negedge rst_q_n)
        if (!rst_q_n)     valid_b <= 16'h0000;
        else if (write_q) valid_b[write_addr_q] <= !sweep_write_q;

    // priority encoder, lowest index first
    logic [15:0] hits;

    assign hits = match_a & match_b & valid_a & valid_b & {16{searched_a & searched_b}};
    assign hit  = |hits;

    always_comb begin
        hit_addr = 4'd0;
        for (int i = 15; i >= 0; i--)
            if (hits[i]) hit_addr = 4'(i);
    end

endmodule
