// Search controller of the ocotillo-match macro. It takes one search or write per clock, precharges while
// the clock is high and evaluates or writes while it is low, and captures the matchlines at the next rising
// edge, where only a search cycle's matches, masked by the valid bits, reach the priority encoder. After
// reset it writes every entry with all ones and holds ready low until that sweep is done. One upset in any
// register or latch can only turn a hit into a miss: the registers that reach the array are pairs whose
// disagreement forces a miss there, and every other register is a triple behind a majority vote.

`timescale 1ns/1ps

// bitwise majority of three copies
`define MAJORITY(a, b, c) (((a) & (b)) | ((a) & (c)) | ((b) & (c)))

// One copy of a voted register. Each copy has its own always block with a keep attribute, so that
// synthesis can't merge the copies, and each takes the next value worked out from the vote.
`define VOTED_COPY(copy, edge_kind, reset_n, start, next) \
    (* keep *) \
    always_ff @(edge_kind clk or negedge reset_n) \
        if (!reset_n) copy <= start; \
        else          copy <= next;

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
    logic [1:0] rst_sync_a, rst_sync_b, rst_sync_c, rst_sync;
    logic       rst_q_n;

    assign rst_sync = `MAJORITY(rst_sync_a, rst_sync_b, rst_sync_c);
    assign rst_q_n  = rst_sync[1];

    `VOTED_COPY(rst_sync_a, posedge, rst_n, 2'b00, {rst_sync[0], 1'b1})
    `VOTED_COPY(rst_sync_b, posedge, rst_n, 2'b00, {rst_sync[0], 1'b1})
    `VOTED_COPY(rst_sync_c, posedge, rst_n, 2'b00, {rst_sync[0], 1'b1})

    // reset sweep
    logic       sweeping_a, sweeping_b, sweeping_c, sweeping, sweeping_next;
    logic [3:0] sweep_addr_a, sweep_addr_b, sweep_addr_c, sweep_addr, sweep_addr_next;

    assign sweeping        = `MAJORITY(sweeping_a, sweeping_b, sweeping_c);
    assign sweep_addr      = `MAJORITY(sweep_addr_a, sweep_addr_b, sweep_addr_c);
    assign sweeping_next   = sweeping && sweep_addr != 4'd15;
    assign sweep_addr_next = sweeping ? sweep_addr + 4'd1 : sweep_addr;

    `VOTED_COPY(sweeping_a, posedge, rst_q_n, 1'b1, sweeping_next)
    `VOTED_COPY(sweeping_b, posedge, rst_q_n, 1'b1, sweeping_next)
    `VOTED_COPY(sweeping_c, posedge, rst_q_n, 1'b1, sweeping_next)
    `VOTED_COPY(sweep_addr_a, posedge, rst_q_n, 4'd0, sweep_addr_next)
    `VOTED_COPY(sweep_addr_b, posedge, rst_q_n, 4'd0, sweep_addr_next)
    `VOTED_COPY(sweep_addr_c, posedge, rst_q_n, 4'd0, sweep_addr_next)

    assign ready = !sweeping;

    // search request, registered at the rising edge as pairs
    logic        accept, accept_search, accept_write;
    logic        search_a, search_b;
    logic [15:0] key_a, key_b;
    logic [15:0] mask_a, mask_b;

    assign accept        = ready && req;
    assign accept_search = accept && op != OP_WRITE;
    assign accept_write  = accept && op == OP_WRITE;

    (* keep *)
    always_ff @(posedge clk or negedge rst_q_n)
        if (!rst_q_n) search_a <= 1'b0;
        else          search_a <= accept_search;

    (* keep *)
    always_ff @(posedge clk or negedge rst_q_n)
        if (!rst_q_n) search_b <= 1'b0;
        else          search_b <= accept_search;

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

    // write request, voted
    logic        write_a, write_b, write_c, write, write_next;
    logic        sweep_write_a, sweep_write_b, sweep_write_c, sweep_write;
    logic [3:0]  write_addr_a, write_addr_b, write_addr_c, write_addr, write_addr_next;
    logic [15:0] write_data_a, write_data_b, write_data_c, write_data, write_data_next;
    logic [15:0] write_cols_a, write_cols_b, write_cols_c, write_cols, write_cols_next;

    assign write       = `MAJORITY(write_a, write_b, write_c);
    assign sweep_write = `MAJORITY(sweep_write_a, sweep_write_b, sweep_write_c);
    assign write_addr  = `MAJORITY(write_addr_a, write_addr_b, write_addr_c);
    assign write_data  = `MAJORITY(write_data_a, write_data_b, write_data_c);
    assign write_cols  = `MAJORITY(write_cols_a, write_cols_b, write_cols_c);

    always_comb begin
        write_next      = sweeping || accept_write;
        write_addr_next = write_addr;
        write_data_next = write_data;
        write_cols_next = write_cols;
        if (sweeping) begin
            write_addr_next = sweep_addr;
            write_data_next = 16'hffff;
            write_cols_next = 16'hffff;
        end else if (accept_write) begin
            write_addr_next = addr;
            write_data_next = key;
            write_cols_next = ~mask;
        end
    end

    `VOTED_COPY(write_a, posedge, rst_q_n, 1'b0, write_next)
    `VOTED_COPY(write_b, posedge, rst_q_n, 1'b0, write_next)
    `VOTED_COPY(write_c, posedge, rst_q_n, 1'b0, write_next)
    `VOTED_COPY(sweep_write_a, posedge, rst_q_n, 1'b0, sweeping)
    `VOTED_COPY(sweep_write_b, posedge, rst_q_n, 1'b0, sweeping)
    `VOTED_COPY(sweep_write_c, posedge, rst_q_n, 1'b0, sweeping)
    `VOTED_COPY(write_addr_a, posedge, rst_q_n, 4'd0, write_addr_next)
    `VOTED_COPY(write_addr_b, posedge, rst_q_n, 4'd0, write_addr_next)
    `VOTED_COPY(write_addr_c, posedge, rst_q_n, 4'd0, write_addr_next)
    `VOTED_COPY(write_data_a, posedge, rst_q_n, 16'h0000, write_data_next)
    `VOTED_COPY(write_data_b, posedge, rst_q_n, 16'h0000, write_data_next)
    `VOTED_COPY(write_data_c, posedge, rst_q_n, 16'h0000, write_data_next)
    `VOTED_COPY(write_cols_a, posedge, rst_q_n, 16'h0000, write_cols_next)
    `VOTED_COPY(write_cols_b, posedge, rst_q_n, 16'h0000, write_cols_next)
    `VOTED_COPY(write_cols_c, posedge, rst_q_n, 16'h0000, write_cols_next)

    // Write data reaches the bitlines at the falling edge and stays until the next write's falling edge, so
    // a falling wordline meets only its own data or the no-write state.
    logic [15:0] wd_a, wd_b, wd_c, wd_next;

    assign wd      = `MAJORITY(wd_a, wd_b, wd_c);
    assign wd_next = write ? write_data : wd;

    `VOTED_COPY(wd_a, negedge, rst_q_n, 16'h0000, wd_next)
    `VOTED_COPY(wd_b, negedge, rst_q_n, 16'h0000, wd_next)
    `VOTED_COPY(wd_c, negedge, rst_q_n, 16'h0000, wd_next)

    // Wordline and column selects. The row and columns of the write are latched while the clock is high,
    // and the vote of the three latches is gated by the low clock, so the wordline and column selects rise
    // and fall with the clock itself and no register or vote sits between the falling edge and the pins.
    // The latches close at the falling edge, so the selects can't move while the gate is open.
    logic [15:0] row_next, col_next;
    logic [15:0] row_hold_a, row_hold_b, row_hold_c, col_hold_a, col_hold_b, col_hold_c;

    assign row_next = write ? 16'h0001 << write_addr : 16'h0000;
    assign col_next = write ? write_cols : 16'h0000;

    (* keep *) always_latch if (clk) row_hold_a <= row_next;
    (* keep *) always_latch if (clk) row_hold_b <= row_next;
    (* keep *) always_latch if (clk) row_hold_c <= row_next;
    (* keep *) always_latch if (clk) col_hold_a <= col_next;
    (* keep *) always_latch if (clk) col_hold_b <= col_next;
    (* keep *) always_latch if (clk) col_hold_c <= col_next;

    assign wl_en = `MAJORITY(row_hold_a, row_hold_b, row_hold_c) & {16{!clk}};
    assign csel  = `MAJORITY(col_hold_a, col_hold_b, col_hold_c) & {16{!clk}};

    // Evaluate and drive latches. Each is set straight from the clock pin while the clock is low in a search
    // cycle, so no clock tree and no clock-to-output delay sit before the rise of pre_n or the search lines.
    // They open at the rising edge through the tree: the drive latches clear at once, and the evaluate
    // latches hold pre_n high until the enable and every search line at the pins are low, so precharge
    // never meets a compare pull-down that is still on. Reset holds them open, so that pre_n and the search
    // lines are known without a clock.
    logic latch_gate;
    logic latch_set_n_a, latch_set_n_b;
    logic evaluate_a_n, evaluate_b_n, drive_a_n, drive_b_n;
    logic drive, lines_up;

    assign latch_gate    = clk | !rst_q_n;
    assign latch_set_n_a = clk | !search_a;
    assign latch_set_n_b = clk | !search_b;
    assign lines_up      = |{sl_in, slb_in};

`ifdef SYNTHESIS
    // The array turns a compare pull-down off up to 0.7 ns after its search line falls at the pin (0.35 ns
    // at the fast corner), so the evaluate latches see the lines through a clock delay buffer as well.
    logic lines_held;

    (* keep *)
    sky130_fd_sc_hd__clkdlybuf4s25_1 return_delay (.A(drive | lines_up), .X(lines_held));

    // Yosys maps no latch with a reset, so the kit's latch is placed by hand. It stores the complement, so
    // its reset sets the bit and its D input is the inverted next value.
    (* keep *)
    sky130_fd_sc_hd__dlrtp_4 evaluate_a (
        .GATE(latch_gate), .RESET_B(latch_set_n_a), .D(!lines_held), .Q(evaluate_a_n));
    (* keep *)
    sky130_fd_sc_hd__dlrtp_4 evaluate_b (
        .GATE(latch_gate), .RESET_B(latch_set_n_b), .D(!lines_held), .Q(evaluate_b_n));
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
        else if (latch_gate) evaluate_a <= drive | lines_up;

    always_latch
        if (!latch_set_n_b)  evaluate_b <= 1'b1;
        else if (latch_gate) evaluate_b <= drive | lines_up;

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

    // Search-line selects. The key and mask pairs take the next request at the same rising edge at which
    // drive starts to fall, so the selects are held in latches that are open only while drive is low. A
    // line whose select changes can then never pulse after the capture edge. The latches are enabled by
    // drive rather than by a gated clock, because clock-tree synthesis would balance the whole register
    // tree against such a gate.
    logic [15:0] key_hold_a, key_hold_b, mask_hold_a, mask_hold_b;

    (* keep *) always_latch if (!drive) key_hold_a  <= key_a;
    (* keep *) always_latch if (!drive) key_hold_b  <= key_b;
    (* keep *) always_latch if (!drive) mask_hold_a <= mask_a;
    (* keep *) always_latch if (!drive) mask_hold_b <= mask_b;

    // A disagreeing key pair drives both lines, so the bit misses. A bit is masked only if both masks say
    // so, and a disagreeing mask pair drives both lines too: compared instead of masked, the bit could turn
    // the lowest matching row into a miss and leave a higher one to hit.
    logic [15:0] masked, mask_split;
    (* keep *) logic [15:0] sl_select, slb_select;

    assign masked     = mask_hold_a & mask_hold_b;
    assign mask_split = mask_hold_a ^ mask_hold_b;
    assign sl_select  = ~masked & ((key_hold_a | key_hold_b) | mask_split);
    assign slb_select = ~masked & (~(key_hold_a & key_hold_b) | mask_split);
    assign sl_in      = {16{drive}} & sl_select;
    assign slb_in     = {16{drive}} & slb_select;

    // A held select that an upset changes during evaluate starts the pull-downs part-way through it, and
    // the words that resolve before the capture edge could move a hit to a higher row. Each held latch is
    // compared with the register it was taken from, and a difference is captured with match and forces a
    // miss. While drive is low the latches follow their registers, so only an upset makes them differ.
    logic held_moved;

    assign held_moved = |{key_hold_a ^ key_a, key_hold_b ^ key_b, mask_hold_a ^ mask_a, mask_hold_b ^ mask_b};

    // match capture and the operation it belongs to. The third searched copy is set only when both search
    // flags agree, so one upset search flag can't report a search in a write or idle cycle.
    logic [15:0] match_a, match_b, match_c, match_q;
    logic        searched_a, searched_b, searched_c, searched;
    logic        select_moved_a, select_moved_b, select_moved_c, select_moved;

    assign match_q      = `MAJORITY(match_a, match_b, match_c);
    assign searched     = `MAJORITY(searched_a, searched_b, searched_c);
    assign select_moved = `MAJORITY(select_moved_a, select_moved_b, select_moved_c);

    `VOTED_COPY(match_a, posedge, rst_q_n, 16'h0000, match)
    `VOTED_COPY(match_b, posedge, rst_q_n, 16'h0000, match)
    `VOTED_COPY(match_c, posedge, rst_q_n, 16'h0000, match)
    `VOTED_COPY(searched_a, posedge, rst_q_n, 1'b0, search_a)
    `VOTED_COPY(searched_b, posedge, rst_q_n, 1'b0, search_b)
    `VOTED_COPY(searched_c, posedge, rst_q_n, 1'b0, search_a & search_b)
    `VOTED_COPY(select_moved_a, posedge, rst_q_n, 1'b0, held_moved)
    `VOTED_COPY(select_moved_b, posedge, rst_q_n, 1'b0, held_moved)
    `VOTED_COPY(select_moved_c, posedge, rst_q_n, 1'b0, held_moved)

    // valid bits: set by a write, cleared by the sweep
    logic [15:0] valid_a, valid_b, valid_c, valid, valid_next;

    assign valid = `MAJORITY(valid_a, valid_b, valid_c);

    always_comb begin
        valid_next = valid;
        if (write) valid_next[write_addr] = !sweep_write;
    end

    `VOTED_COPY(valid_a, posedge, rst_q_n, 16'h0000, valid_next)
    `VOTED_COPY(valid_b, posedge, rst_q_n, 16'h0000, valid_next)
    `VOTED_COPY(valid_c, posedge, rst_q_n, 16'h0000, valid_next)

    // priority encoder, lowest index first
    logic [15:0] hits;

    assign hits = match_q & valid & {16{searched && !select_moved}};
    assign hit  = |hits;

    always_comb begin
        hit_addr = 4'd0;
        for (int i = 15; i >= 0; i--)
            if (hits[i]) hit_addr = 4'(i);
    end

endmodule

`undef VOTED_COPY
`undef MAJORITY
