`timescale 1ps/1fs

// One-bit miss on bit 0 of a word, both stored polarities, timed from pre_n to match as the miss bench
// times the transistors. +offset_ps=T puts the search lines T after pre_n (or before it, when T is
// negative), as the miss bench's pins see them.
module word_miss_tb #(
    parameter real STEP_PS = 1.0
);
  localparam logic [15:0] WORD = 16'b1011_0011_0110_1010;
  localparam real PRECHARGE_PS = 10000.0;
  localparam real EVALUATE_PS = 5000.0;

  logic pre_n = 1'b0;
  logic [15:0] sl_in = '0;
  logic [15:0] slb_in = '0;
  logic [15:0] copy = WORD;
  logic match;
  real offset_ps;

  cam_word_model #(.STEP_PS(STEP_PS)) model (
      .pre_n (pre_n),
      .sl_in (sl_in),
      .slb_in(slb_in),
      .copy_a(copy),
      .copy_b(copy),
      .match (match)
  );

  task automatic search(input logic stored);
    logic [15:0] key;
    real start;

    copy = {WORD[15:1], stored};
    key = {WORD[15:1], !stored};
    pre_n = 1'b0;
    sl_in = '0;
    slb_in = '0;
    #(PRECHARGE_PS);
    if (match !== 1'b1) $fatal(1, "match is not high after precharge");

    // at a slow corner the search lines can reach their pins before pre_n does
    if (offset_ps < 0.0) begin
      sl_in = key;
      slb_in = ~key;
      #(-offset_ps);
      pre_n = 1'b1;
      start = $realtime;
    end else begin
      pre_n = 1'b1;
      start = $realtime;
      #(offset_ps);
      sl_in = key;
      slb_in = ~key;
    end
    fork
      @(negedge match);
      #(EVALUATE_PS);
    join_any
    disable fork;
    if (match !== 1'b0) $fatal(1, "stored %0d: match did not fall within %0.0f ps", stored, EVALUATE_PS);
    $display("resolve%0d_ps = %.3f", stored, $realtime - start);
  endtask

  initial begin
    if (!$value$plusargs("offset_ps=%f", offset_ps)) $fatal(1, "no +offset_ps given");
    search(1'b1);
    search(1'b0);
    $finish;
  end
endmodule
