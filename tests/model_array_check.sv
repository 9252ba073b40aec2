`timescale 1ps/1fs

// Writes, searches and upsets cam_array_model, run with tests/cases/model_constant.txt; prints one
// "ok" or "FAIL" line per check
module model_array_check;
  logic pre_n = 1'b0;
  logic [15:0] wl_en = '0;
  logic [15:0] sl_in = '0;
  logic [15:0] slb_in = '0;
  logic [15:0] wd = '0;
  logic [15:0] csel = '0;
  logic [15:0] match;
  int failures = 0;

  cam_array_model array (
      .pre_n (pre_n),
      .wl_en (wl_en),
      .sl_in (sl_in),
      .slb_in(slb_in),
      .wd    (wd),
      .csel  (csel),
      .match (match)
  );

  function automatic logic [15:0] word_value(input int i);
    return 16'h1000 * i + 16'h0101 * (i + 1);
  endfunction

  task automatic write(input int i, input logic [15:0] value, input logic [15:0] columns);
    wd = value;
    csel = columns;
    #1000;
    wl_en[i] = 1'b1;
    #1000;
    wl_en[i] = 1'b0;
    #1000;
    csel = '0;
  endtask

  // one cycle: 5 ns of precharge, 5 ns of evaluate; returns match at the end of evaluate
  task automatic search(input logic [15:0] key, output logic [15:0] seen);
    pre_n = 1'b0;
    sl_in = '0;
    slb_in = '0;
    #5000;
    pre_n = 1'b1;
    sl_in = key;
    slb_in = ~key;
    #5000;
    seen = match;
    sl_in = '0;
    slb_in = '0;
  endtask

  task automatic expect_match(input string name, input logic [15:0] seen, input logic [15:0] want);
    if (seen !== want) begin
      $display("FAIL %s: match %b, expected %b", name, seen, want);
      failures++;
    end else begin
      $display("ok   %s: match %b", name, seen);
    end
  endtask

  initial begin
    logic [15:0] seen;
    int disagreeing;

    // power-up leaves random words whose copies disagree
    #1;
    disagreeing = 0;
    for (int i = 0; i < 16; i++) if (array.copy_a[i] !== array.copy_b[i]) disagreeing++;
    if (disagreeing == 0) begin
      $display("FAIL power-up: every word's copies agree");
      failures++;
    end else begin
      $display("ok   power-up: %0d words disagree", disagreeing);
    end

    for (int i = 0; i < 16; i++) write(i, word_value(i), 16'hffff);
    search(word_value(5), seen);
    expect_match("hit on word 5", seen, 16'h0020);
    search(word_value(5) ^ 16'h0008, seen);
    expect_match("one-bit miss", seen, 16'h0000);

    // a masked write changes only the selected columns
    write(5, 16'h0000, 16'h00ff);
    search(word_value(5) & 16'hff00, seen);
    expect_match("masked write", seen, 16'h0020);

    // an upset in copy B alone, which agrees with the key in copy A, misses through the ignore stack
    array.copy_b[5][9] = ~array.copy_b[5][9];
    search(word_value(5) & 16'hff00, seen);
    expect_match("copy B upset", seen, 16'h0000);
    write(5, word_value(5), 16'hffff);
    search(word_value(5), seen);
    expect_match("rewritten", seen, 16'h0020);

    // an upset in copy A misses too
    array.copy_a[12][0] = ~array.copy_a[12][0];
    search(word_value(12), seen);
    expect_match("copy A upset", seen, 16'h0000);

    // in precharge every word reads high, word 12's held disagreement too (precharge 100 uA, ignore 30 uA)
    pre_n = 1'b0;
    write(3, word_value(3), 16'hffff);
    #3000;
    expect_match("precharge", match, 16'hffff);

    $display("%0d failed", failures);
    $finish;
  end
endmodule
