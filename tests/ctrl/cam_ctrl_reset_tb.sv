// Reset test of cam_ctrl: no output may be unknown once reset is released

`timescale 1ns/1ps

module cam_ctrl_reset_tb;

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

    cam_array_model #(.STEP_PS(10.0)) array (.pre_n, .wl_en, .sl_in, .slb_in, .wd, .csel, .match);

    logic [86:0] outputs;
    integer      unknowns = 0;
    integer      samples = 0;
    integer      ready_cycles = 0;

    assign outputs = {ready, hit, hit_addr, pre_n, wl_en, sl_in, slb_in, wd, csel};

    function automatic integer unknown_bits(input logic [86:0] value);
        integer found;
        found = 0;
        for (int i = 0; i < 87; i++)
            if ($isunknown(value[i])) found++;
        return found;
    endfunction

    // both phases of every cycle
    task automatic sample_cycle();
        @(posedge clk);
        #1;
        unknowns += unknown_bits(outputs);
        #5;
        unknowns += unknown_bits(outputs);
        samples += 2;
        if (ready === 1'b1) ready_cycles++;
    endtask

    initial begin
        // three rising edges in reset, from power-up
        repeat (3) @(posedge clk);
        #2 rst_n = 1'b1;

        // the sweep, then writes and searches
        repeat (24) sample_cycle();
        for (int n = 0; n < 16; n++) begin
            req  = 1'b1;
            op   = n % 2 == 0;
            addr = n;
            key  = 16'h5a5a ^ (16'h0001 << n);
            mask = n % 4 == 3 ? 16'h00f0 : 16'h0000;
            sample_cycle();
        end
        req = 1'b0;
        repeat (8) sample_cycle();

        if (samples != 96 || ready_cycles < 20)
            $fatal(1, "the reset test took %0d samples with ready high in %0d cycles", samples, ready_cycles);
        $display("ctrl.reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
