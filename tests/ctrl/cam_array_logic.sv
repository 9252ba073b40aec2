// Logic-level stand-in of the 16 x 16 array macro at its pins, with search timing drawn inside the array's range

`timescale 1ns/1ps

// One word. Match falls a miss delay after pre_n is high and a pull-down is on (a mismatching bit whose
// search line has reached the cell, or copies that disagree), and rises a release delay after pre_n falls.
// Both timers are inertial, so a pull-down that goes away first leaves match high. The three delays are
// drawn again at every fall of pre_n, for the next search.
module cam_word_logic #(
    parameter int SEED = 1
) (
    input  logic        pre_n,
    input  logic [15:0] sl_in,
    input  logic [15:0] slb_in,
    input  logic [15:0] copy_a,
    input  logic [15:0] copy_b,
    output logic        match
);
    // ranges in ps
    localparam int MISS_MIN = 500, MISS_MAX = 3000;
    localparam int LINE_MIN = 200, LINE_MAX = 600;
    localparam int RELEASE_MIN = 350, RELEASE_MAX = 1200;

    int  seed = SEED;
    real line_ns, miss_ns, release_ns;

    function automatic real draw(input int low, input int high);
        return (low + $unsigned($random(seed)) % (high - low + 1)) / 1000.0;
    endfunction

    task automatic draw_delays();
        line_ns    = draw(LINE_MIN, LINE_MAX);
        miss_ns    = draw(MISS_MIN, MISS_MAX);
        release_ns = draw(RELEASE_MIN, RELEASE_MAX);
    endtask

    initial draw_delays();

    // search lines as they reach the cells
    logic [15:0] sl_cell = '0;
    logic [15:0] slb_cell = '0;

    always @(sl_in)  sl_cell  <= #(line_ns) sl_in;
    always @(slb_in) slb_cell <= #(line_ns) slb_in;

    logic pulling;

    assign pulling = |((sl_cell & ~copy_a) | (slb_cell & copy_a) | (copy_a ^ copy_b));

    // Each start of evaluate or precharge and each change of the pull-downs in evaluate starts a new
    // generation, and a timer that fires into an older generation is dropped. Pull-downs that change
    // during precharge (the search lines falling after pre_n) do not delay the rise.
    int   generation = 0;
    int   fall_due = 0, rise_due = 0;
    logic precharging = 1'b0, discharging = 1'b0;

    initial match = 1'b1;

    always @(pre_n or pulling) begin
        if (pre_n === 1'b1) begin
            if (precharging || (pulling === 1'b1) != discharging) begin
                generation++;
                discharging = pulling === 1'b1;
                if (discharging)
                    fall_due <= #(miss_ns) generation;
            end
            precharging = 1'b0;
        end else begin
            if (!precharging) begin
                generation++;
                rise_due <= #(release_ns) generation;
                draw_delays();
            end
            precharging = 1'b1;
            discharging = 1'b0;
        end
    end

    always @(fall_due) if (fall_due == generation) match = 1'b0;
    always @(rise_due) if (rise_due == generation) match = 1'b1;
endmodule

// The array: both copies of every word are variables (copy_a, copy_b), written exactly as in the
// real-number model. Power-up contents are random from SEED.
module cam_array_logic #(
    parameter int SEED = 1
) (
    input  logic        pre_n,
    input  logic [15:0] wl_en,
    input  logic [15:0] sl_in,
    input  logic [15:0] slb_in,
    input  logic [15:0] wd,
    input  logic [15:0] csel,
    output logic [15:0] match
);
    logic [15:0] copy_a [16];
    logic [15:0] copy_b [16];

    // power-up
    initial begin
        int seed;
        seed = SEED;
        for (int i = 0; i < 16; i++) begin
            copy_a[i] = $random(seed);
            copy_b[i] = $random(seed);
        end
    end

    // write: a selected column's bitlines carry wd into both copies; an unselected one holds both at VDD
    always @(wl_en or wd or csel) begin
        for (int i = 0; i < 16; i++) begin
            if (wl_en[i] === 1'b1) begin
                copy_a[i] = (copy_a[i] & ~csel) | (wd & csel);
                copy_b[i] = (copy_b[i] & ~csel) | (wd & csel);
            end
        end
    end

    for (genvar i = 0; i < 16; i++) begin : word
        cam_word_logic #(.SEED(SEED * 16 + i + 1)) logic_word (
            .pre_n (pre_n),
            .sl_in (sl_in),
            .slb_in(slb_in),
            .copy_a(copy_a[i]),
            .copy_b(copy_b[i]),
            .match (match[i])
        );
    end
endmodule
