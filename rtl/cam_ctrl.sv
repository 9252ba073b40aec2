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

    // Phase signals. Each is the XOR of a flip-flop that toggles at the falling edge and one that copies it
    // at the rising edge, so it is high exactly while the clock is low in an active cycle, returns at the
    // capture edge, and never glitches because only one input moves at each edge.
    logic eval_fall_a, eval_rise_a, eval_fall_b, eval_rise_b;
    logic drive_fall_a, drive_rise_a, drive_fall_b, drive_rise_b;
    logic [15:0] row_fall, row_rise, col_fall, col_rise;

    (* keep *)
    always_ff @(negedge clk or negedge rst_q_n)
        if (!rst_q_n) eval_fall_a <= 1'b0;
        else          eval_fall_a <= eval_fall_a ^ search_a;

    (* keep *)
    always_ff @(negedge clk or negedge rst_q_n)
        if (!rst_q_n) eval_fall_b <= 1'b0;
        else          eval_fall_b <= eval_fall_b ^ search_b;

    (* keep *)
    always_ff @(negedge clk or negedge rst_q_n)
        if (!rst_q_n) drive_fall_a <= 1'b0;
        else          drive_fall_a <= drive_fall_a ^ search_a;

    (* keep *)
    always_ff @(negedge clk or negedge rst_q_n)
        if (!rst_q_n) drive_fall_b <= 1'b0;
        else          drive_fall_b <= drive_fall_b ^ search_b;

    (* keep *)
    always_ff @(posedge clk or negedge rst_q_n)
        if (!rst_q_n) eval_rise_a <= 1'b0;
        else          eval_rise_a <= eval_fall_a;

    (* keep *)
    always_ff @(posedge clk or negedge rst_q_n)
        if (!rst_q_n) eval_rise_b <= 1'b0;
        else          eval_rise_b <= eval_fall_b;

    (* keep *)
    always_ff @(posedge clk or negedge rst_q_n)
        if (!rst_q_n) drive_rise_a <= 1'b0;
        else          drive_rise_a <= drive_fall_a;

    (* keep *)
    always_ff @(posedge clk or negedge rst_q_n)
        if (!rst_q_n) drive_rise_b <= 1'b0;
        else          drive_rise_b <= drive_fall_b;

    // Data reaches the bitlines at the falling edge with the wordline, and stays until the next write's
    // falling edge, so a falling wordline meets only its own data or the no-write state.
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

    // Evaluate and drive go on while either flip-flop of a pair says so. pre_n is the OR of both and the
    // search lines the AND, so at the falling edge pre_n rises before the search lines, and at the capture
    // edge the search lines fall before pre_n.
    logic evaluate, drive, search_lines_on;

    assign evaluate        = (eval_fall_a ^ eval_rise_a) | (eval_fall_b ^ eval_rise_b);
    assign drive           = (drive_fall_a ^ drive_rise_a) | (drive_fall_b ^ drive_rise_b);
    assign search_lines_on = evaluate & drive;
    assign pre_n           = evaluate | drive;

    // A disagreeing key pair drives both lines, so the bit misses; a bit is masked only if both masks say so.
    logic [15:0] masked;

    assign masked = mask_a & mask_b;
    assign sl_in  = {16{search_lines_on}} & ~masked & (key_a | key_b);
    assign slb_in = {16{search_lines_on}} & ~masked & ~(key_a & key_b);

    // write
    assign wl_en = row_fall ^ row_rise;
    assign csel  = col_fall ^ col_rise;

    // match capture, with the cycle's operation
    logic [15:0] match_a, match_b;
    logic [15:0] valid_a, valid_b;

    (* keep *)
    always_ff @(posedge clk or negedge rst_q_n)
        if (!rst_q_n) match_a <= 16'h0000;
        else          match_a <= match & {16{search_a}};

    (* keep *)
    always_ff @(posedge clk or negedge rst_q_n)
        if (!rst_q_n) match_b <= 16'h0000;
        else          match_b <= match & {16{search_b}};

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

    assign hits = match_a & match_b & valid_a & valid_b;
    assign hit  = |hits;

    always_comb begin
        hit_addr = 4'd0;
        for (int i = 15; i >= 0; i--)
            if (hits[i]) hit_addr = 4'(i);
    end

endmodule
