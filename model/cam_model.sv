`timescale 1ps/1fs

// One word's search as the charge balance of its matchline. In evaluate the matchline obeys
// C_ML dV/dt = I_keeper(V) - n_miss I_pd(V) - n_ignore I_ign(V), stepped in fixed steps of real time, and
// match follows V against the sense trip one sense delay later. While pre_n is low the precharge table
// takes the keeper's place. Every circuit value comes from the parameter file named by +params=FILE.
module cam_word_model #(
    parameter real STEP_PS = 1.0
) (
    input  logic        pre_n,
    input  logic [15:0] sl_in,
    input  logic [15:0] slb_in,
    input  logic [15:0] copy_a,
    input  logic [15:0] copy_b,
    output logic        match
);
  localparam int MAX_POINTS = 1024;
  localparam int KEEPER = 0, PULLDOWN = 1, IGNORE = 2, PRECHARGE = 3;
  localparam real SETTLED_V = 1e-6;

  // parameters
  real vdd_v, c_ml_ff, trip_v, sense_ps, search_sl_ps, search_slb_ps;
  int  points;
  real table_v [MAX_POINTS];
  real current_ua [4][MAX_POINTS];
  real table_step;
  logic loaded = 1'b0;

  // search lines as they reach the cells
  logic [15:0] sl_cell = '0;
  logic [15:0] slb_cell = '0;

  always @(sl_in or loaded) if (loaded) sl_cell <= #(search_sl_ps) sl_in;
  always @(slb_in or loaded) if (loaded) slb_cell <= #(search_slb_ps) slb_in;

  // matchline state
  real v_ml = 0.0;
  real v_next;
  logic above = 1'b0;
  logic target = 1'b0;
  logic pending = 1'b0;
  real change_at;

  initial match = 1'b0;

  task automatic load_parameters();
    string path, line, key, extra;
    int fd, fields, line_number, rows;
    real value, v, keeper, compare, ignore, precharge;
    bit [6:0] seen;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "cam_word_model: no +params=FILE given");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cam_word_model: cannot open parameter file %s", path);

    seen = '0;
    rows = 0;
    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number++;
      fields = $sscanf(line, "%s", key);
      if (fields < 1 || key[0] == "#") continue;

      if (key == "row") begin
        fields = $sscanf(line, "%s %f %f %f %f %f %s", key, v, keeper, compare, ignore, precharge, extra);
        if (fields != 6) $fatal(1, "%s:%0d: garbled table row", path, line_number);
        if (rows >= MAX_POINTS) $fatal(1, "%s:%0d: more than %0d table rows", path, line_number, MAX_POINTS);
        table_v[rows] = v;
        current_ua[KEEPER][rows] = keeper;
        current_ua[PULLDOWN][rows] = compare;
        current_ua[IGNORE][rows] = ignore;
        current_ua[PRECHARGE][rows] = precharge;
        rows++;
        continue;
      end

      fields = $sscanf(line, "%s %f %s", key, value, extra);
      if (fields != 2) $fatal(1, "%s:%0d: garbled line", path, line_number);
      if (key == "vdd_v") begin vdd_v = value; set_seen(seen, 0, path, line_number); end
      else if (key == "c_ml_ff") begin c_ml_ff = value; set_seen(seen, 1, path, line_number); end
      else if (key == "trip_v") begin trip_v = value; set_seen(seen, 2, path, line_number); end
      else if (key == "sense_ps") begin sense_ps = value; set_seen(seen, 3, path, line_number); end
      else if (key == "search_sl_ps") begin search_sl_ps = value; set_seen(seen, 4, path, line_number); end
      else if (key == "search_slb_ps") begin search_slb_ps = value; set_seen(seen, 5, path, line_number); end
      else if (key == "points") begin points = $rtoi(value); set_seen(seen, 6, path, line_number); end
      else $fatal(1, "%s:%0d: unknown key %s", path, line_number, key);
    end
    $fclose(fd);

    for (int index = 0; index < 7; index++)
      if (!seen[index]) $fatal(1, "%s: missing key %s", path, key_name(index));
    if (points < 2 || rows != points) $fatal(1, "%s: %0d table rows for points %0d", path, rows, points);
    if (c_ml_ff <= 0.0) $fatal(1, "%s: c_ml_ff must be positive", path);
    if (trip_v <= 0.0 || trip_v >= vdd_v) $fatal(1, "%s: trip_v outside 0 to vdd_v", path);
    if (sense_ps < 0.0 || search_sl_ps < 0.0 || search_slb_ps < 0.0) $fatal(1, "%s: negative delay", path);

    // the interpolation indexes an even grid
    table_step = (table_v[points-1] - table_v[0]) / (points - 1);
    if (table_step <= 0.0) $fatal(1, "%s: table voltages do not rise", path);
    for (int k = 1; k < points; k++)
      if ((table_v[k] - table_v[k-1] - table_step) > 1e-6 || (table_v[k] - table_v[k-1] - table_step) < -1e-6)
        $fatal(1, "%s: table voltages are not evenly spaced at row %0d", path, k);
  endtask

  function automatic string key_name(input int index);
    case (index)
      0: return "vdd_v";
      1: return "c_ml_ff";
      2: return "trip_v";
      3: return "sense_ps";
      4: return "search_sl_ps";
      5: return "search_slb_ps";
      default: return "points";
    endcase
  endfunction

  task automatic set_seen(inout bit [6:0] seen, input int index, input string path, input int line_number);
    if (seen[index]) $fatal(1, "%s:%0d: key given twice", path, line_number);
    seen[index] = 1'b1;
  endtask

  function automatic real table_at(input int which, input real v);
    int k;
    real fraction;
    k = $rtoi((v - table_v[0]) / table_step);
    if (k < 0) k = 0;
    if (k > points - 2) k = points - 2;
    fraction = (v - table_v[k]) / table_step;
    if (fraction < 0.0) fraction = 0.0;
    if (fraction > 1.0) fraction = 1.0;
    return current_ua[which][k] + fraction * (current_ua[which][k+1] - current_ua[which][k]);
  endfunction

  // Bits that pull ML down, counted only when an input moves. Icarus 13 miscounts $countones of an
  // expression, so the bits are counted in a loop.
  int misses = 0;
  int ignores = 0;

  always @(sl_cell or slb_cell or copy_a or copy_b) begin
    logic [15:0] missing, disagreeing;
    missing = (sl_cell & ~copy_a) | (slb_cell & copy_a);
    disagreeing = copy_a ^ copy_b;
    misses = 0;
    ignores = 0;
    for (int j = 0; j < 16; j++) begin
      if (missing[j] === 1'b1) misses++;
      if (disagreeing[j] === 1'b1) ignores++;
    end
  end

  // net current into ML, in uA
  function automatic real ml_current(input real v);
    real total;
    total = (pre_n === 1'b1) ? table_at(KEEPER, v) : table_at(PRECHARGE, v);
    if (misses > 0) total -= misses * table_at(PULLDOWN, v);
    if (ignores > 0) total -= ignores * table_at(IGNORE, v);
    return total;
  endfunction

  // one step ahead, held inside the table's range
  function automatic real step_ahead(input real v);
    real ahead;
    ahead = v + ml_current(v) * STEP_PS / c_ml_ff * 1e-3;
    if (ahead < table_v[0]) ahead = table_v[0];
    if (ahead > table_v[points-1]) ahead = table_v[points-1];
    return ahead;
  endfunction

  // One step from v_ml to v_next, which the caller has worked out. Match changes inside the step at its
  // own time, so its edges are not held to the step grid.
  task automatic advance();
    real step_end, crossing;
    logic side;

    step_end = $realtime + STEP_PS;
    side = v_next > trip_v;
    if (side != above) begin
      crossing = $realtime + STEP_PS * (v_ml - trip_v) / (v_ml - v_next);
      above = side;
      target = side;
      change_at = crossing + sense_ps;
      pending = (target != match);
    end

    if (pending && change_at < step_end) begin
      #(change_at - $realtime);
      match = target;
      pending = 1'b0;
      #(step_end - $realtime);
    end else begin
      #(STEP_PS);
    end
    v_ml = v_next;
  endtask

  initial begin
    load_parameters();
    loaded = 1'b1;
    forever begin
      v_next = step_ahead(v_ml);

      // Sleep while ML is settled and match has caught up. After a wake the check runs again, because
      // a count that changes in the same time step arrives later in it.
      if (!pending && v_next - v_ml < SETTLED_V && v_ml - v_next < SETTLED_V) begin
        @(pre_n or misses or ignores);
        continue;
      end
      advance();
    end
  end
endmodule

// The 16-word array at the macro's pins, for the controller's bench. Both copies of every word are
// module variables (copy_a, copy_b), so a bench can upset one copy by a hierarchical assignment; the
// disagreement then holds until the word is written again. Power-up contents are random from SEED.
module cam_array_model #(
    parameter real STEP_PS = 1.0,
    parameter int  SEED = 1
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
    cam_word_model #(.STEP_PS(STEP_PS)) model (
        .pre_n (pre_n),
        .sl_in (sl_in),
        .slb_in(slb_in),
        .copy_a(copy_a[i]),
        .copy_b(copy_b[i]),
        .match (match[i])
    );
  end
endmodule
