// Self-checking testbench of cam_ctrl, with the array model as the macro

`timescale 1ns/1ps

module cam_ctrl_tb;

    localparam integer SEED        = 20261222;
    localparam integer TRAFFIC_OPS = 2000;

    // A 10 ps step keeps the bench near a minute and a half and moves the model's one-bit miss at tt by under 1 ps.
    localparam real STEP_PS = 10.0;

    // controller and array
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        req = 1'b0;
    logic        op = 1'b0;
    logic [15:0] key = 16'h0000;
    logic [3:0]  addr = 4'd0;
    logic [15:0] mask = 16'h0000;
    logic        ready, hit;
    logic [3:0]  hit_addr;
    logic        pre_n;
    logic [15:0] wl_en, sl_in, slb_in, wd, csel, match;

    always #5 clk = ~clk;

    cam_ctrl dut (.*);

    cam_array_model #(.STEP_PS(STEP_PS)) array (.pre_n, .wl_en, .sl_in, .slb_in, .wd, .csel, .match);

    integer seed = SEED;

    `include "host_requests.svh"

    // reference tag store
    logic [15:0] ref_word  [16];
    logic [15:0] ref_split [16];   // bits whose two copies were made to disagree
    logic        ref_valid [16];

    task automatic ref_reset();
        for (int row = 0; row < 16; row++) begin
            ref_word[row]  = 16'hffff;
            ref_split[row] = 16'h0000;
            ref_valid[row] = 1'b0;
        end
    endtask

    task automatic ref_write(input logic [3:0] row, input logic [15:0] data, input logic [15:0] data_mask);
        ref_word[row]  = (ref_word[row] & data_mask) | (data & ~data_mask);
        ref_split[row] = ref_split[row] & data_mask;
        ref_valid[row] = 1'b1;
    endtask

    // A word with disagreeing copies misses whatever the mask, because its ignore stack pulls ML down.
    function automatic logic [15:0] true_matches(input logic [15:0] search_key, input logic [15:0] search_mask);
        logic [15:0] rows;
        rows = 16'h0000;
        for (int row = 0; row < 16; row++)
            rows[row] = ref_valid[row] && ref_split[row] == 16'h0000
                        && ((ref_word[row] ^ search_key) & ~search_mask) == 16'h0000;
        return rows;
    endfunction

    // Icarus miscounts $countones of an expression that holds a ~, so the difference is stored first.
    function automatic logic one_bit_away(input logic [15:0] search_key, input logic [15:0] search_mask);
        logic [15:0] differing;
        for (int row = 0; row < 16; row++) begin
            differing = (ref_word[row] ^ search_key) & ~search_mask;
            if (ref_valid[row] && $countones(differing) == 1)
                return 1'b1;
        end
        return 1'b0;
    endfunction

    function automatic integer lowest(input logic [15:0] rows);
        for (int row = 0; row < 16; row++)
            if (rows[row]) return row;
        return -1;
    endfunction

    // What the controller took at each rising edge, and what it shows after the next one. Only an
    // accepted search may show a hit; legal holds the valid entries that truly match its key.
    logic        taken_search = 1'b0, shown_search = 1'b0;
    logic        taken_near = 1'b0, shown_near = 1'b0;
    logic [15:0] taken_legal = 16'h0000, shown_legal = 16'h0000;
    logic [15:0] taken_key = 16'h0000, shown_key = 16'h0000;
    logic [15:0] taken_mask = 16'h0000, shown_mask = 16'h0000;

    always @(posedge clk) begin
        shown_search = taken_search;
        shown_near   = taken_near;
        shown_legal  = taken_legal;
        shown_key    = taken_key;
        shown_mask   = taken_mask;

        taken_search = 1'b0;
        taken_near   = 1'b0;
        taken_legal  = 16'h0000;
        if (rst_n === 1'b1 && ready === 1'b1 && req === 1'b1) begin
            taken_key  = key;
            taken_mask = mask;
            if (op == 1'b0) begin
                taken_search = 1'b1;
                taken_legal  = true_matches(key, mask);
                taken_near   = taken_legal == 16'h0000 && one_bit_away(key, mask);
            end else
                ref_write(addr, key, mask);
        end
    end

    always @(negedge rst_n) begin
        taken_search = 1'b0;
        shown_search = 1'b0;
        taken_legal  = 16'h0000;
        shown_legal  = 16'h0000;
        ref_reset();
    end

    // results
    string  case_name = "power-up";
    string  missed [$];
    integer checks = 0;
    integer failures = 0;
    integer printed = 0;
    integer hits_seen = 0;
    integer near_misses_seen = 0;
    logic   judging = 1'b0;
    logic   cycle_failed = 1'b0;

    task automatic fail(input string what);
        failures++;
        if (missed.size() == 0 || missed[missed.size() - 1] != case_name)
            missed.push_back(case_name);
        if (printed < 40) begin
            $display("FAIL %0s at %0t: %0s", case_name, $realtime, what);
            printed++;
        end
    endtask

    task automatic count(input logic ok, input string what);
        checks++;
        if (!ok) fail(what);
    endtask

    function automatic logic display_ok();
        integer expected;
        expected = lowest(shown_legal);
        if (expected < 0)
            return hit === 1'b0;
        return hit === 1'b1 && hit_addr === expected[3:0];
    endfunction

    function automatic string display_text();
        if (!shown_search)
            return $sformatf("no search shown, hit %b hit_addr %h", hit, hit_addr);
        return $sformatf("key %h mask %h, legal rows %h, hit %b hit_addr %h",
                         shown_key, shown_mask, shown_legal, hit, hit_addr);
    endfunction

    // One check of hit and hit_addr per cycle, sampled just after the rising edge and again just before the
    // next one.
    always @(posedge clk) begin
        #1;
        if (judging && rst_n === 1'b1) begin
            checks++;
            cycle_failed = !display_ok();
            if (cycle_failed)
                fail(display_text());
            else if (shown_search) begin
                if (shown_legal != 16'h0000) hits_seen++;
                if (shown_near)              near_misses_seen++;
            end
        end
        #8.95;
        if (judging && rst_n === 1'b1 && !cycle_failed && !display_ok())
            fail({"late in the cycle, ", display_text()});
    end

    // requests, driven 2 ns after each rising edge
    task automatic next_cycle();
        @(posedge clk);
        #2;
    endtask

    // Reset is asserted at any point of a cycle and released 2 ns after a rising edge.
    task automatic reset_at(input real offset_ns, input integer edges);
        #(offset_ns) rst_n = 1'b0;
        repeat (edges) @(posedge clk);
        #2 rst_n = 1'b1;
    endtask

    // reset sweep
    integer sweep_rows;
    integer sweep_rows_not_ready;
    logic   sweep_order_ok;

    // one cycle, with the wordline read in its low phase
    task automatic sweep_cycle();
        @(negedge clk);
        #1;
        if (wl_en != 16'h0000) begin
            if (sweep_rows > 15 || wl_en !== 16'h0001 << sweep_rows || wd !== 16'hffff || csel !== 16'hffff)
                sweep_order_ok = 1'b0;
            if (ready === 1'b0)
                sweep_rows_not_ready++;
            sweep_rows++;
        end
        @(posedge clk);
        #2;
    endtask

    // Called just after reset is released; with busy set, requests made while ready is low must be ignored.
    // ready rises at the edge that issues the sweep's last write, so row 15 is written in the first ready
    // cycle, and the first request that can be taken is an all-ones search at the end of that cycle.
    task automatic check_sweep(input logic busy);
        integer not_ready_cycles;
        logic   copies_ok, valid_ok;

        not_ready_cycles     = 0;
        sweep_rows           = 0;
        sweep_rows_not_ready = 0;
        sweep_order_ok       = 1'b1;
        while (ready !== 1'b1 && not_ready_cycles < 40) begin
            if (busy) random_request();
            not_ready_cycles++;
            sweep_cycle();
        end

        req  = 1'b1;
        op   = 1'b0;
        key  = 16'hffff;
        mask = 16'h0000;
        sweep_cycle();
        req  = 1'b0;

        count(not_ready_cycles >= 16 && not_ready_cycles < 40,
              $sformatf("ready was low for %0d cycles after reset", not_ready_cycles));
        count(sweep_order_ok && sweep_rows == 16 && sweep_rows_not_ready >= 15,
              $sformatf("the sweep wrote %0d rows (%0d with ready low), in order and all ones %b",
                        sweep_rows, sweep_rows_not_ready, sweep_order_ok));
        copies_ok = 1'b1;
        for (int row = 0; row < 16; row++)
            if (array.copy_a[row] !== 16'hffff || array.copy_b[row] !== 16'hffff)
                copies_ok = 1'b0;
        count(copies_ok, "an entry is not all ones in both copies after the sweep");
        valid_ok = {dut.valid_a, dut.valid_b, dut.valid_c} === '0;
        count(valid_ok, "a valid bit is set after the sweep");

        // every entry now matches all ones, but none is valid
        search(16'hffff, 16'h0000);
        idle(1);
    endtask

    // The cycle after a write captures an all-ones match vector, which must not show as a hit.
    task automatic check_search_after_write();
        logic [15:0] word;
        logic [3:0]  row;

        case_name = "search right after a write";
        for (int n = 0; n < 4; n++)
            write_word(pick(16), random_word(), 16'h0000);
        for (int n = 0; n < 32; n++) begin
            row  = pick(16);
            word = random_word();
            write_word(row, word, 16'h0000);
            if (n % 2 == 0)
                search(word, 16'h0000);
            else
                search(word ^ (16'h0001 << pick(16)), sparse_word() & ~word);
        end
        idle(1);
    endtask

    // back-to-back writes to neighbouring rows, both copies of both rows read back
    task automatic check_neighbour_writes();
        logic [15:0] first_word;
        logic [3:0]  first_row, second_row;
        logic        copies_ok;

        for (int row = 0; row < 15; row++)
            for (int order = 0; order < 2; order++) begin
                case_name  = $sformatf("back-to-back writes to rows %0d and %0d, %0s", row, row + 1,
                                       order == 0 ? "upward" : "downward");
                first_row  = order == 0 ? row : row + 1;
                second_row = order == 0 ? row + 1 : row;
                first_word = random_word();
                write_word(first_row, first_word, 16'h0000);
                write_word(second_row, ~first_word, order == 0 ? 16'h0000 : sparse_word());
                idle(1);
                copies_ok = 1'b1;
                foreach (ref_word[i])
                    if (ref_valid[i] && (array.copy_a[i] !== ref_word[i] || array.copy_b[i] !== ref_word[i]))
                        copies_ok = 1'b0;
                count(copies_ok, $sformatf("rows %0d and %0d: copies %h %h and %h %h", first_row, second_row,
                                           array.copy_a[first_row], array.copy_b[first_row],
                                           array.copy_a[second_row], array.copy_b[second_row]));
                search(first_word, 16'h0000);
                search(~first_word, 16'h0000);
            end
        idle(1);
    endtask

    // upset stored bits: the word misses until the bit is written again
    task automatic check_split_words();
        logic [15:0] word;
        logic [3:0]  row;
        integer      position;

        for (int n = 0; n < 32; n++) begin
            row      = pick(15);
            position = pick(16);
            word     = random_word();
            case_name = $sformatf("row %0d with copy %0s of bit %0d upset", row, n % 2 == 0 ? "A" : "B", position);
            write_word(row, word, 16'h0000);
            if (n % 4 == 1)
                write_word(row + 1, word, 16'h0000);
            idle(1);

            if (n % 2 == 0)
                array.copy_a[row][position] = ~array.copy_a[row][position];
            else
                array.copy_b[row][position] = ~array.copy_b[row][position];
            ref_split[row][position] = 1'b1;

            search(word, 16'h0000);
            search(word, 16'h0001 << position);
            search(word, sparse_word());
            search(word, ~(16'h0001 << position));

            // a write that leaves the bit out keeps the disagreement
            write_word(row, word, 16'h0001 << position);
            search(word, 16'h0000);
            write_word(row, word, 16'h0000);
            search(word, 16'h0000);
        end
        idle(1);
    endtask

    // random writes and masked searches near stored words, with resets in the middle of traffic
    task automatic random_traffic();
        logic [15:0] word;
        integer      choice;
        integer      next_reset;

        next_reset = 200 + pick(300);
        for (int n = 0; n < TRAFFIC_OPS; n++) begin
            case_name = "random traffic";
            if (n == next_reset) begin
                case_name = "reset in the middle of traffic";
                random_request();
                reset_at(pick(1000) / 100.0, 1 + pick(3));
                check_sweep(1'b1);
                next_reset = n + 200 + pick(300);
                continue;
            end

            choice = pick(100);
            word   = ref_word[pick(16)];
            if (choice < 35) begin
                if (pick(2) == 0) word = random_word();
                else              word = word ^ (16'h0001 << pick(16));
                write_word(pick(16), word, pick(5) == 0 ? sparse_word() : 16'h0000);
            end else if (choice < 90) begin
                case (pick(5))
                    0:       search(word, 16'h0000);
                    1:       search(word ^ (16'h0001 << pick(16)), 16'h0000);
                    2:       search(word ^ (16'h0001 << pick(16)), sparse_word());
                    3:       search(word ^ (16'h0001 << pick(16)) ^ (16'h0001 << pick(16)), sparse_word());
                    default: search(word ^ sparse_word(), sparse_word());
                endcase
            end else
                idle(1 + pick(2));
        end
        idle(2);
    endtask

    initial begin
        $timeformat(-9, 2, " ns", 0);
        ref_reset();

        // power-up, with random contents in the array
        case_name = "reset sweep from power-up";
        reset_at(1.0, 3);
        judging = 1'b1;
        check_sweep(1'b0);

        check_search_after_write();
        check_neighbour_writes();
        check_split_words();
        random_traffic();

        case_name = "coverage of the random traffic";
        count(hits_seen >= 200, $sformatf("only %0d searches hit", hits_seen));
        count(near_misses_seen >= 200, $sformatf("only %0d searches missed by one bit", near_misses_seen));

        $display("searches that hit: %0d, one-bit misses: %0d", hits_seen, near_misses_seen);
        foreach (missed[i])
            $display("missed: %0s", missed[i]);
        $display("ctrl.failures = %0d", failures);
        $display("ctrl.checks = %0d", checks);
        $finish;
    end

    initial begin
        #1ms;
        $fatal(1, "the controller bench did not finish in 1 ms of simulated time");
    end

endmodule
