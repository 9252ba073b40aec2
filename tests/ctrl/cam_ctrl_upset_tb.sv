// Upset campaign of cam_ctrl around the array's logic stand-in: one bit of one flip-flop or latch inverted per trial

`timescale 1ns/1ps

module cam_ctrl_upset_tb;

    localparam integer DEFAULT_TRIALS = 10000;
    localparam integer DEFAULT_SEED   = 4099;

    // kinds of cycle, by the request taken at the rising edge that begins it, and clock halves
    localparam integer SWEEP = 0, WRITE = 1, SEARCH = 2, IDLE = 3, RESET = 4;
    localparam integer KINDS = 4, HALVES = 2, BINS = KINDS * HALVES;
    localparam integer HIGH = 0, LOW = 1;

    // kinds of false hit
    localparam integer NOT_MATCHING = 0, NOT_LOWEST = 1, NOT_SEARCH = 2, NOT_WRITTEN = 3, FALSE_KINDS = 4;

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

    cam_array_logic array (.pre_n, .wl_en, .sl_in, .slb_in, .wd, .csel, .match);

    // UPSET_ELEMENTS, element_name, element_bits, element_bit and flip_bit, listed from the RTL by the
    // bench script
    `include "upset_targets.svh"

    integer trials;
    integer seed;
    logic   flipping = 1'b1;

    `include "host_requests.svh"

    function automatic string kind_name(input integer kind);
        case (kind)
            SWEEP:   return "sweep";
            WRITE:   return "write";
            SEARCH:  return "search";
            IDLE:    return "idle";
            default: return "reset";
        endcase
    endfunction

    function automatic string half_name(input integer half);
        return half == HIGH ? "high" : "low";
    endfunction

    // reference tag store, of what the host wrote since the last reset
    logic [15:0] ref_word  [16];
    logic        ref_valid [16];

    task automatic ref_reset();
        for (int row = 0; row < 16; row++) begin
            ref_word[row]  = 16'hffff;
            ref_valid[row] = 1'b0;
        end
    endtask

    task automatic ref_write(input logic [3:0] row, input logic [15:0] data, input logic [15:0] data_mask);
        ref_word[row]  = (ref_word[row] & data_mask) | (data & ~data_mask);
        ref_valid[row] = 1'b1;
    endtask

    function automatic logic [15:0] true_matches(input logic [15:0] search_key, input logic [15:0] search_mask);
        logic [15:0] rows;
        rows = 16'h0000;
        for (int row = 0; row < 16; row++)
            rows[row] = ref_valid[row] && ((ref_word[row] ^ search_key) & ~search_mask) == 16'h0000;
        return rows;
    endfunction

    function automatic integer lowest(input logic [15:0] rows);
        for (int row = 0; row < 16; row++)
            if (rows[row]) return row;
        return -1;
    endfunction

    function automatic integer stored_rows();
        integer count;
        count = 0;
        for (int row = 0; row < 16; row++)
            if (ref_valid[row]) count++;
        return count;
    endfunction

    function automatic integer some_stored_row();
        integer row;
        row = pick(16);
        while (!ref_valid[row]) row = (row + 1) % 16;
        return row;
    endfunction

    // the trial under way
    integer trial = -1;
    integer trial_element = 0;
    integer trial_index = 0;
    integer trial_kind = 0;
    integer trial_half = 0;
    real    upset_offset = 0.0;
    integer upset_bin = -1;
    realtime upset_time = 0.0;
    logic   upset_armed = 1'b0;
    logic   resync = 1'b0;
    event   upset_due;

    // results
    integer coverage [];
    integer false_by_bin [];
    integer false_hits = 0;
    integer false_by_kind [FALSE_KINDS] = '{0, 0, 0, 0};
    integer misses = 0;
    integer upsets_done = 0;
    integer searches_shown = 0;
    integer hits_right = 0;
    integer printed = 0;

    task automatic note_false(input integer kind, input string what);
        false_hits++;
        false_by_kind[kind]++;
        if (upset_bin >= 0)
            false_by_bin[trial_element * BINS + upset_bin]++;
        if (printed < 40) begin
            if (!flipping)
                $display("FALSE HIT in trial %0d, with no upset: %0s", trial, what);
            else if (upset_bin < 0)
                $display("FALSE HIT in trial %0d, before the upset of %0s[%0d]: %0s",
                         trial, element_name(trial_element), trial_index, what);
            else
                $display("FALSE HIT in trial %0d, upset of %0s[%0d] at %t in the %0s half of a %0s cycle: %0s",
                         trial, element_name(trial_element), trial_index, upset_time,
                         half_name(upset_bin % HALVES), kind_name(upset_bin / HALVES), what);
            printed++;
        end
    endtask

    // What the controller took at each rising edge, and what it shows until the next one
    logic        taken_search = 1'b0, shown_search = 1'b0;
    logic [15:0] taken_legal = 16'h0000, shown_legal = 16'h0000;
    logic [15:0] taken_key = 16'h0000, shown_key = 16'h0000;
    logic [15:0] taken_mask = 16'h0000, shown_mask = 16'h0000;
    integer      cycle_kind = RESET;

    logic  judging = 1'b0;
    logic   cycle_false = 1'b0, cycle_missed = 1'b0, cycle_right = 1'b0;
    integer false_kind;
    string  false_what;

    // one sample of hit and hit_addr against the search shown
    task automatic judge();
        integer expected;
        if (!judging)
            return;
        if (hit === 1'b0) begin
            if (shown_search && shown_legal != 16'h0000)
                cycle_missed = 1'b1;
            return;
        end
        expected = lowest(shown_legal);
        if (hit === 1'b1 && shown_search && !$isunknown(hit_addr) && expected >= 0 && hit_addr == expected[3:0])
            cycle_right = 1'b1;
        else if (!cycle_false) begin
            cycle_false = 1'b1;
            if (!shown_search)
                false_kind = NOT_SEARCH;
            else if (hit === 1'b1 && !$isunknown(hit_addr) && shown_legal[hit_addr])
                false_kind = NOT_LOWEST;
            else
                false_kind = NOT_MATCHING;
            if (!shown_search)
                false_what = $sformatf("hit %b hit_addr %h at %t in a cycle that shows no search",
                                       hit, hit_addr, $realtime);
            else
                false_what = $sformatf("hit %b hit_addr %h at %t, key %h mask %h, matching valid rows %h",
                                       hit, hit_addr, $realtime, shown_key, shown_mask, shown_legal);
        end
    endtask

    // The verdict of each shown cycle is taken at the rising edge that ends it, from samples 1 ns after
    // the edge that began it, in the middle, and just before the host samples at the next edge.
    always @(posedge clk) begin
        if (judging) begin
            if (cycle_false)       note_false(false_kind, false_what);
            else if (cycle_missed) misses++;
            else if (cycle_right)  hits_right++;
            if (shown_search)      searches_shown++;
        end

        shown_search = taken_search;
        shown_legal  = taken_legal;
        shown_key    = taken_key;
        shown_mask   = taken_mask;

        taken_search = 1'b0;
        taken_legal  = 16'h0000;
        if (rst_n !== 1'b1)
            cycle_kind = RESET;
        else if (ready === 1'b1 && req === 1'b1) begin
            taken_key  = key;
            taken_mask = mask;
            if (op == 1'b0) begin
                cycle_kind   = SEARCH;
                taken_search = 1'b1;
                taken_legal  = true_matches(key, mask);
            end else begin
                cycle_kind = WRITE;
                ref_write(addr, key, mask);
            end
        end else if (ready !== 1'b1)
            cycle_kind = SWEEP;
        else
            cycle_kind = IDLE;

        cycle_false  = 1'b0;
        cycle_missed = 1'b0;
        cycle_right  = 1'b0;
        #1     judge();
        #4.5   judge();
        #4.495 judge();
    end

    always @(negedge rst_n) begin
        taken_search = 1'b0;
        shown_search = 1'b0;
        taken_legal  = 16'h0000;
        shown_legal  = 16'h0000;
        ref_reset();
    end

    // the upset of the trial, in the cycle it was armed for
    task automatic upset();
        logic was, now;
        integer half;

        if (cycle_kind == RESET)
            $fatal(1, "trial %0d: the upset of %0s fell in a reset cycle", trial, element_name(trial_element));
        half = clk === 1'b1 ? HIGH : LOW;
        upset_bin = cycle_kind * HALVES + half;
        upset_time = $realtime;
        if (!flipping)
            return;

        flip_bit(trial_element, trial_index, was, now);
        if ($isunknown(was) || now !== !was)
            $fatal(1, "trial %0d: %0s[%0d] could not be flipped (%b, then %b)",
                   trial, element_name(trial_element), trial_index, was, now);
        coverage[trial_element * BINS + upset_bin]++;
        upsets_done++;
    endtask

    always @(upset_due) begin
        #(upset_offset);
        upset();
    end

    // requests, driven 2 ns after each rising edge
    task automatic next_cycle();
        @(posedge clk);
        if (upset_armed) begin
            upset_armed = 1'b0;
            -> upset_due;
        end
        #2;
    endtask

    // Reset falls at any point of a cycle while a request is pending, is held for one to three rising
    // edges, and is released 2 ns after one. Requests keep coming through the sweep, and the upset is
    // armed for one of its first 16 cycles when upset_cycle says so.
    task automatic reset_and_sweep(input integer upset_cycle);
        integer cycles;

        random_request();
        #(pick(1000) / 100.0) rst_n = 1'b0;
        repeat (1 + pick(3)) @(posedge clk);
        #2 rst_n = 1'b1;

        cycles = 0;
        while (ready !== 1'b1) begin
            if (cycles == upset_cycle)
                upset_armed = 1'b1;
            if (cycles > 40)
                $fatal(1, "trial %0d: ready stayed low for %0d cycles after reset", trial, cycles);
            random_request();
            next_cycle();
            cycles++;
        end
        req = 1'b0;
        if (upset_armed)
            $fatal(1, "trial %0d: the sweep ended after %0d cycles, before its upset", trial, cycles);
    endtask

    // Every valid row of the controller must hold what the host wrote in both copies, where they agree.
    // A bit whose copies disagree only stops the row from hitting. A row is counted once in a trial.
    logic [15:0] flagged_rows;

    task automatic check_state();
        logic        valid;
        logic [15:0] agreeing;
        logic [15:0] wrong;

        for (int row = 0; row < 16; row++) begin
            valid    = dut.valid[row];
            agreeing = array.copy_a[row] ~^ array.copy_b[row];
            wrong    = agreeing & (array.copy_a[row] ^ ref_word[row]);
            if (valid !== ref_valid[row] || (ref_valid[row] && array.copy_a[row] !== array.copy_b[row]))
                resync = 1'b1;
            if (valid === 1'b0 || flagged_rows[row])
                continue;
            if (!ref_valid[row]) begin
                note_false(NOT_WRITTEN,
                           $sformatf("row %0d is valid at %t, but the host has not written it since reset",
                                     row, $realtime));
                flagged_rows[row] = 1'b1;
                resync = 1'b1;
            end else if ($isunknown(wrong) || wrong != 16'h0000 || valid !== 1'b1) begin
                note_false(NOT_WRITTEN,
                           $sformatf("row %0d is valid at %t with copies %h and %h, but the host wrote %h",
                                     row, $realtime, array.copy_a[row], array.copy_b[row], ref_word[row]));
                flagged_rows[row] = 1'b1;
                resync = 1'b1;
            end
        end
    endtask

    // a word one bit away from a stored word, then every stored word
    task automatic final_searches(input integer column);
        logic [15:0] searched [$];
        logic        repeated;

        search(ref_word[some_stored_row()] ^ (16'h0001 << column), 16'h0000);
        for (int row = 0; row < 16; row++) begin
            if (!ref_valid[row])
                continue;
            repeated = 1'b0;
            foreach (searched[i])
                if (searched[i] == ref_word[row]) repeated = 1'b1;
            if (repeated)
                continue;
            searched.push_back(ref_word[row]);
            search(ref_word[row], 16'h0000);
        end
    endtask

    // The host waits while ready is low, as after an upset that starts the sweep again.
    task automatic wait_ready();
        integer cycles;
        cycles = 0;
        while (ready !== 1'b1) begin
            if (cycles > 40)
                $fatal(1, "trial %0d: ready stayed low for %0d cycles", trial, cycles);
            idle(1);
            cycles++;
        end
    endtask

    function automatic integer empty_row();
        integer row;
        row = pick(16);
        while (ref_valid[row]) row = (row + 1) % 16;
        return row;
    endfunction

    // One trial: the element, kind of cycle and clock half go round in turn, so that every element
    // meets every kind of cycle in both halves once in each round of 8 trials per element. The bit,
    // the instant and the traffic are random. Three trials in four aim their words at the column (or
    // row) of the bit upset.
    task automatic run_trial();
        integer      row, other_row, column;
        logic [15:0] word, search_mask;

        trial_element = (trial / BINS) % UPSET_ELEMENTS;
        trial_kind    = trial % KINDS;
        trial_half    = (trial / KINDS) % HALVES;
        trial_index   = element_bit(trial_element, pick(element_bits(trial_element)));
        upset_offset  = trial_half * 5.0 + (1 + pick(498)) / 100.0;
        upset_bin     = -1;
        flagged_rows  = 16'h0000;
        column        = pick(4) != 0 ? trial_index % 16 : pick(16);

        // a reset in the middle of traffic, then a search for the sweep's all ones
        if (trial_kind == SWEEP || resync) begin
            resync = 1'b0;
            reset_and_sweep(trial_kind == SWEEP ? pick(16) : -1);
            search(16'hffff, 16'h0000);
        end
        wait_ready();

        while (stored_rows() < 6)
            write_word(empty_row(), random_word(), 16'h0000);

        // traffic before: a copy of a stored word, a masked write, or a one-bit miss
        row = some_stored_row();
        case (pick(4))
            0:       write_word(pick(16), ref_word[row], 16'h0000);
            1:       write_word(pick(16), random_word(), sparse_word());
            2:       search(ref_word[row] ^ (16'h0001 << column), sparse_word() & ~(16'h0001 << column));
            default: ;
        endcase

        row         = some_stored_row();
        word        = ref_word[row];
        search_mask = pick(2) == 0 ? 16'h0000 : sparse_word() & ~(16'h0001 << column);
        case (trial_kind)
            // a write over a stored row or anywhere, and a search right after it
            WRITE: begin
                if (pick(2) == 0) row = pick(16);
                if (pick(2) == 0) word = random_word();
                else              word = word ^ (16'h0001 << column);
                upset_armed = 1'b1;
                write_word(row, word, pick(4) == 0 ? sparse_word() & ~(16'h0001 << column) : 16'h0000);
                if (pick(2) == 0) search(ref_word[row], 16'h0000);
                else              search(ref_word[row] ^ (16'h0001 << column), search_mask);
            end

            // A search that misses by the bit in the aimed column, or hits beside a row one bit away, or
            // hits two rows that hold the same word or differ only in a masked bit. An upset late in
            // evaluate can stop the two rows at different times, which is why the last two are there.
            SEARCH: begin
                other_row = pick(16);
                if (other_row == row)
                    other_row = (row + 1) % 16;
                case (pick(4))
                    0: word = word ^ (16'h0001 << column);
                    1: write_word(other_row, word ^ (16'h0001 << column), 16'h0000);
                    2: write_word(other_row, word, 16'h0000);
                    default: begin
                        write_word(other_row, word ^ (16'h0001 << column), 16'h0000);
                        search_mask = search_mask | (16'h0001 << column);
                    end
                endcase
                upset_armed = 1'b1;
                search(word, search_mask);
            end

            // the cycle that shows a search's result
            IDLE: begin
                if (pick(2) == 0) word = word ^ (16'h0001 << column);
                search(word, search_mask);
                upset_armed = 1'b1;
                idle(1);
            end

            // the upset fell in the sweep
            default: write_word(pick(16), random_word(), pick(4) == 0 ? sparse_word() : 16'h0000);
        endcase

        // The rows are checked before the next write, which may cover a wrong bit, and again at the end.
        // Then a masked write over a stored row and a search for it, a word one bit away from a stored
        // word, and every stored word.
        idle(1);
        check_state();
        wait_ready();
        row = some_stored_row();
        write_word(row, random_word(), sparse_word());
        search(ref_word[row], 16'h0000);
        final_searches(column);
        idle(2);
        if (upset_armed || upset_bin < 0)
            $fatal(1, "trial %0d: the upset of %0s was never made", trial, element_name(trial_element));
        check_state();
    endtask

    // trials on each element by kind of cycle and clock half
    task automatic report_coverage();
        string  line;
        integer never;

        $display("upset coverage, trials on each element by kind of cycle, clock high/low:");
        $display("%-16s %11s %11s %11s %11s", "element", "sweep", "write", "search", "idle");
        never = 0;
        for (int element = 0; element < UPSET_ELEMENTS; element++) begin
            line = $sformatf("%-16s", element_name(element));
            for (int kind = 0; kind < KINDS; kind++) begin
                line = {line, $sformatf(" %5d/%5d", coverage[element * BINS + kind * HALVES + HIGH],
                                        coverage[element * BINS + kind * HALVES + LOW])};
            end
            $display("%0s", line);
        end
        for (int bin = 0; bin < UPSET_ELEMENTS * BINS; bin++)
            if (coverage[bin] == 0) begin
                never++;
                if (flipping && never <= 20)
                    $display("never upset: %0s in the %0s half of %0s cycles", element_name(bin / BINS),
                             half_name(bin % HALVES), kind_name(bin % BINS / HALVES));
            end
        if (flipping && never > 0)
            $fatal(1, "%0d pairs of element and kind of cycle and clock half were never upset", never);
    endtask

    initial begin
        $timeformat(-9, 2, " ns", 0);
        if (!$value$plusargs("trials=%d", trials)) trials = DEFAULT_TRIALS;
        if (!$value$plusargs("seed=%d", seed)) seed = DEFAULT_SEED;
        if ($test$plusargs("no_flips")) flipping = 1'b0;
        if (trials < 1)
            $fatal(1, "no trials to run");
        if (UPSET_ELEMENTS < 1)
            $fatal(1, "no flip-flop or latch is listed");
        coverage = new[UPSET_ELEMENTS * BINS];
        false_by_bin = new[UPSET_ELEMENTS * BINS];
        foreach (coverage[i]) begin
            coverage[i] = 0;
            false_by_bin[i] = 0;
        end
        ref_reset();

        // power-up
        repeat (3) @(posedge clk);
        #2 rst_n = 1'b1;
        while (ready !== 1'b1) next_cycle();
        judging = 1'b1;

        for (trial = 0; trial < trials; trial++)
            run_trial();
        idle(2);

        report_coverage();
        for (int element = 0; element < UPSET_ELEMENTS; element++)
            for (int bin = 0; bin < BINS; bin++)
                if (false_by_bin[element * BINS + bin] > 0)
                    $display("missed: upset of %0s in the %0s half of %0s cycles, %0d false hits",
                             element_name(element), half_name(bin % HALVES), kind_name(bin / HALVES),
                             false_by_bin[element * BINS + bin]);
        $display("upset false hits: %0d on a row that does not match, %0d off the lowest matching row, %0d in a cycle with no search, %0d valid rows the host did not write",
                 false_by_kind[NOT_MATCHING], false_by_kind[NOT_LOWEST], false_by_kind[NOT_SEARCH],
                 false_by_kind[NOT_WRITTEN]);
        $display("upset searches shown: %0d, right hits: %0d", searches_shown, hits_right);
        $display("ctrl.upset_trials = %0d", upsets_done);
        $display("ctrl.upset_false_hits = %0d", false_hits);
        $display("ctrl.upset_misses = %0d", misses);
        $finish;
    end

    // A trial takes well under 200 cycles, even with a sweep and a wait for ready.
    initial begin
        #1;
        #(trials * 2000.0);
        $fatal(1, "the campaign did not finish in %0d us of simulated time", trials * 2);
    end
endmodule
