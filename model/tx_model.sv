// ----------------------------------------------------------------------------
// tx_model.sv    real-number lane model around tx_logic
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module tx_model (
  input  wire        rst_n,
  input  wire [15:0] word16,
  input  wire        psel,
  input  wire        penable,
  input  wire        pwrite,
  input  wire [5:0]  paddr,
  input  wire [15:0] pwdata,
  output wire [15:0] prdata,
  output wire        pready,
  output reg         clk_word,
  output reg         ck312,
  output wire [7:0]  word8,
  output wire        ser_rst,
  output wire        en_clk,
  output wire        en_drv,
  output wire        en_pre,
  output wire [4:0]  dcc,
  output wire        dcc_half,
  output wire [3:0]  post,
  output wire [2:0]  pre,
  output wire [3:0]  swing,
  output wire        det_clk,
  output wire        det_swap,
  output reg         det_out,
  output wire        ready,
  output wire        dcc_fail,
  output wire        timeout
);

  localparam integer SETTINGS   = 64;
  localparam integer MAX_CURSOR = 64;
  localparam integer MAX_BITS   = 8192;

  // ==========================================================================
  // Parameters from model_params.txt
  // ==========================================================================

  real vdd, period_ps, input_duty;
  real high_ps [0:SETTINGS-1];
  real det_gain_mv_per_ps, det_offset_mv, det_tau_ns, det_ripple_mv;
  real det_cm_min_v, det_cm_max_v, det_stop_p_v, det_stop_n_v;

  // Cursors from model_cursors.txt, even parity is the ckp-high UI
  // pre_cursor[p][k] is the pre tap of a bit of parity p in the sample k - 1
  // bits after it, at the file's fixed pre code
  integer cursor_count, cursor_post_code, cursor_pre_code;
  real    main_cursor [0:1][0:MAX_CURSOR-1];
  real    post_cursor [0:1][0:MAX_CURSOR-1];
  real    pre_cursor  [0:1][0:MAX_CURSOR-1];
  reg     cursors_loaded;

  // Bench knobs
  integer word_phase_ps;      // clk_word rising edge after the 1.25 GHz edge
  integer ck312_delay;        // ckp cycles from ser_rst release to ck312
  integer clock_dead;         // no input clock at all
  integer ck312_dead;         // the serialiser's divider never runs
  integer det_stuck;          // -1, or the constant det_out
  integer settle_cycles;      // T_SETTLE as the logic holds it

  integer assertion_failures;

  // Detector filter state, volts
  real filter_p, filter_n, target_p, target_n, filter_time;

  // ==========================================================================
  // Reading the parameter files
  // ==========================================================================

  // One "name value" line with '#' comments; found is 0 on a blank line
  task automatic split_line(input string line, output bit found, output string name,
                            output real value);
    string  text, value_text, extra;
    integer i, count;
    found = 0;
    text  = line;
    for (i = 0; i < text.len(); i++)
      if (text[i] == "#") break;
    if (i == 0) return;
    text  = text.substr(0, i - 1);
    count = $sscanf(text, "%s %s %s", name, value_text, extra);
    if (count <= 0) return;
    if (count != 2 || !numeric(value_text))
      $fatal(1, "model error: cannot read line '%s'", line);
    value = value_text.atoreal();
    found = 1;
  endtask

  function automatic bit numeric(input string text);
    integer i;
    bit     digit;
    byte    c;
    digit = 0;
    for (i = 0; i < text.len(); i++) begin
      c = text[i];
      if (c >= "0" && c <= "9") digit = 1;
      else if (!(c == "+" || c == "-" || c == "." || c == "e" || c == "E")) return 0;
    end
    return digit;
  endfunction

  task automatic load_params(input string path);
    integer fd, index, found, table_found, count;
    bit     found_line;
    string  line, name, extra;
    real    value;
    bit     seen [0:SETTINGS-1];
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model error: cannot open params file %s", path);
    found = 0;
    table_found = 0;
    for (index = 0; index < SETTINGS; index++) seen[index] = 0;

    while ($fgets(line, fd) > 0) begin
      split_line(line, found_line, name, value);
      if (!found_line) continue;
      count = $sscanf(name, "dcc_high_ps_%d%s", index, extra);
      if (count == 1) begin
        if (index < 0 || index >= SETTINGS) $fatal(1, "model error: %s out of range", name);
        if (!seen[index]) table_found++;
        seen[index] = 1;
        high_ps[index] = value;
        continue;
      end
      if      (name == "vdd")                begin vdd = value;                found |= 1 << 0;  end
      else if (name == "period_ps")          begin period_ps = value;          found |= 1 << 1;  end
      else if (name == "input_duty")         begin input_duty = value;         found |= 1 << 2;  end
      else if (name == "det_gain_mv_per_ps") begin det_gain_mv_per_ps = value; found |= 1 << 3;  end
      else if (name == "det_offset_mv")      begin det_offset_mv = value;      found |= 1 << 4;  end
      else if (name == "det_tau_ns")         begin det_tau_ns = value;         found |= 1 << 5;  end
      else if (name == "det_ripple_mv")      begin det_ripple_mv = value;      found |= 1 << 6;  end
      else if (name == "det_cm_min_v")       begin det_cm_min_v = value;       found |= 1 << 7;  end
      else if (name == "det_cm_max_v")       begin det_cm_max_v = value;       found |= 1 << 8;  end
      else if (name == "det_stop_p_v")       begin det_stop_p_v = value;       found |= 1 << 9;  end
      else if (name == "det_stop_n_v")       begin det_stop_n_v = value;       found |= 1 << 10; end
    end
    $fclose(fd);

    if (found != 11'h7ff)
      $fatal(1, "model error: params file %s lacks keys (mask %03h of 7ff)", path, found);
    if (table_found != SETTINGS)
      $fatal(1, "model error: params file %s holds %0d of 64 dcc_high_ps entries", path, table_found);
    if (period_ps <= 0.0 || det_tau_ns <= 0.0 || vdd <= 0.0)
      $fatal(1, "model error: params file %s has a non-positive period, tau or vdd", path);
    for (index = 0; index < SETTINGS; index++)
      if (high_ps[index] <= 0.0 || high_ps[index] >= period_ps)
        $fatal(1, "model error: dcc_high_ps_%0d = %g outside the period", index, high_ps[index]);
  endtask

  task automatic load_cursors(input string path);
    integer fd, index, parity, count;
    bit     found_line;
    string  line, name, extra;
    real    value;
    integer seen_main [0:1][0:MAX_CURSOR-1];
    integer seen_post [0:1][0:MAX_CURSOR-1];
    integer seen_pre  [0:1][0:MAX_CURSOR-1];
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model error: cannot open cursors file %s", path);
    cursor_count = -1;
    cursor_post_code = -1;
    cursor_pre_code = -1;
    for (parity = 0; parity < 2; parity++) begin
      for (index = 0; index < MAX_CURSOR; index++) begin
        seen_main[parity][index]   = 0;
        seen_post[parity][index]   = 0;
        seen_pre[parity][index]    = 0;
        main_cursor[parity][index] = 0.0;
        post_cursor[parity][index] = 0.0;
        pre_cursor[parity][index]  = 0.0;
      end
    end

    while ($fgets(line, fd) > 0) begin
      split_line(line, found_line, name, value);
      if (!found_line) continue;
      if (name == "cursor_count" || name == "post_code" || name == "pre_code") begin
        if (value != $rtoi(value)) $fatal(1, "model error: %s = %g is not a whole number", name, value);
        if (name == "cursor_count")   cursor_count = $rtoi(value);
        else if (name == "post_code") cursor_post_code = $rtoi(value);
        else                          cursor_pre_code = $rtoi(value);
        continue;
      end
      for (parity = 0; parity < 2; parity++) begin
        count = $sscanf(name, parity ? "main_odd_%d%s" : "main_even_%d%s", index, extra);
        if (count == 1) begin
          if (index < 0 || index >= MAX_CURSOR) $fatal(1, "model error: %s out of range", name);
          main_cursor[parity][index] = value;
          seen_main[parity][index]++;
        end
        count = $sscanf(name, parity ? "post_odd_%d%s" : "post_even_%d%s", index, extra);
        if (count == 1) begin
          if (index < 0 || index >= MAX_CURSOR) $fatal(1, "model error: %s out of range", name);
          post_cursor[parity][index] = value;
          seen_post[parity][index]++;
        end
        count = $sscanf(name, parity ? "pre_odd_%d%s" : "pre_even_%d%s", index, extra);
        if (count == 1) begin
          if (index < 0 || index >= MAX_CURSOR) $fatal(1, "model error: %s out of range", name);
          pre_cursor[parity][index] = value;
          seen_pre[parity][index]++;
        end
      end
    end
    $fclose(fd);

    if (cursor_count < 1 || cursor_count > MAX_CURSOR)
      $fatal(1, "model error: cursors file %s has no valid cursor_count", path);
    if (cursor_post_code < 0 || cursor_post_code > 15)
      $fatal(1, "model error: cursors file %s has no valid post_code", path);
    if (cursor_pre_code < 0 || cursor_pre_code > 7)
      $fatal(1, "model error: cursors file %s has no valid pre_code", path);
    for (parity = 0; parity < 2; parity++)
      for (index = 0; index < MAX_CURSOR; index++)
        if (seen_main[parity][index] != (index < cursor_count) || seen_post[parity][index] != (index < cursor_count)
            || seen_pre[parity][index] != (index < cursor_count))
          $fatal(1, "model error: cursors file %s does not hold cursors 0..%0d once each",
                 path, cursor_count - 1);
    cursors_loaded = 1;
  endtask

  // ==========================================================================
  // Set-up
  // ==========================================================================

  string params_path, cursors_path;

  initial begin
    assertion_failures = 0;
    cursors_loaded     = 0;
    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "model error: no +params=FILE");
    load_params(params_path);
    if ($value$plusargs("cursors=%s", cursors_path)) load_cursors(cursors_path);

    if (!$value$plusargs("word_phase_ps=%d", word_phase_ps)) word_phase_ps = 0;
    if (!$value$plusargs("ck312_delay=%d", ck312_delay))     ck312_delay   = 3;
    if (!$value$plusargs("clock_dead=%d", clock_dead))       clock_dead    = 0;
    if (!$value$plusargs("ck312_dead=%d", ck312_dead))       ck312_dead    = 0;
    if (!$value$plusargs("det_stuck=%d", det_stuck))         det_stuck     = -1;
    if (!$value$plusargs("t_settle=%d", settle_cycles))      settle_cycles = logic_top.T_SETTLE;

    filter_p    = det_stop_p_v;
    filter_n    = det_stop_n_v;
    target_p    = det_stop_p_v;
    target_n    = det_stop_n_v;
    filter_time = 0.0;
  end

  // ==========================================================================
  // Bench clocks
  // ==========================================================================

  // The 1.25 GHz input and clk_word share one time base, so they stay
  // frequency-locked at any phase.
  reg ckin;

  initial begin
    ckin = 0;
    #1;
    if (!clock_dead)
      forever begin
        ckin = 1;
        #(input_duty * period_ps);
        ckin = 0;
        #((1.0 - input_duty) * period_ps);
      end
  end

  initial begin
    clk_word = 0;
    #1;
    #(word_phase_ps % $rtoi(8.0 * period_ps));
    forever begin
      clk_word = 1;
      #(4.0 * period_ps);
      clk_word = 0;
      #(4.0 * period_ps);
    end
  end

  // ==========================================================================
  // Clock path
  // ==========================================================================

  wire [5:0] setting = {dcc, dcc_half};

  reg  ckp, ckn;
  reg  running;

  initial begin
    ckp     = 0;
    ckn     = 0;
    running = 0;
  end

  always @(posedge ckin) begin
    if (en_clk === 1'b1 && ^setting !== 1'bx) begin
      running = 1;
      ckp = 1;
      ckn = 0;
      ckp <= #(high_ps[setting]) 1'b0;
      ckn <= #(high_ps[setting]) 1'b1;
    end else if (running) begin
      running = 0;
      ckp = 0;
      ckn = 0;
    end
  end

  // ==========================================================================
  // Duty detector
  // ==========================================================================


  // Filters follow their target exactly between events, so no time step is needed.
  task automatic advance_filters;
    real decay;
    decay       = $exp(-($realtime - filter_time) / (1000.0 * det_tau_ns));
    filter_p    = target_p + (filter_p - target_p) * decay;
    filter_n    = target_n + (filter_n - target_n) * decay;
    filter_time = $realtime;
  endtask

  function automatic real settled_difference_mv(input integer s);
    return det_gain_mv_per_ps * (2.0 * high_ps[s] - period_ps);
  endfunction

  always @(running or setting) begin
    advance_filters();
    if (running && ^setting !== 1'bx) begin
      target_p = 0.5 * vdd + 0.5e-3 * settled_difference_mv(setting);
      target_n = 0.5 * vdd - 0.5e-3 * settled_difference_mv(setting);
    end else begin
      target_p = det_stop_p_v;
      target_n = det_stop_n_v;
    end
  end

  // StrongARM, sign only
  function automatic bit decide(input real p, input real n, input bit swap);
    real difference_mv, common_v;
    difference_mv = 1000.0 * (p - n) + det_ripple_mv;
    common_v      = 0.5 * (p + n);
    if (common_v < det_cm_min_v || common_v > det_cm_max_v) return 0;
    return swap ? (-difference_mv > det_offset_mv) : (difference_mv > det_offset_mv);
  endfunction

  initial det_out = 0;

  always @(posedge det_clk) begin
    advance_filters();
    if (det_stuck >= 0) det_out <= #100 det_stuck[0];
    else                det_out <= #100 decide(filter_p, filter_n, det_swap === 1'b1);
  end

  // Settled decisions, for the bench's expected trips
  function automatic bit settled_decision(input integer s, input bit swap);
    real difference_mv;
    difference_mv = settled_difference_mv(s);
    return decide(0.5 * vdd + 0.5e-3 * difference_mv, 0.5 * vdd - 0.5e-3 * difference_mv, swap);
  endfunction

  function automatic integer ideal_trip(input bit swap);
    integer s;
    ideal_trip = 0;
    for (s = 0; s < SETTINGS; s++)
      if (settled_decision(s, swap) == swap) ideal_trip = s;
  endfunction

  // Fractional setting where the detector input crosses zero, -1 when none
  function automatic real ideal_zero;
    integer s;
    real    low, high;
    ideal_zero = -1.0;
    for (s = 0; s < SETTINGS - 1; s++) begin
      low  = settled_difference_mv(s) + det_ripple_mv;
      high = settled_difference_mv(s + 1) + det_ripple_mv;
      if (low <= 0.0 && high > 0.0) ideal_zero = s + low / (low - high);
    end
  endfunction

  // ==========================================================================
  // Serialiser clock
  // ==========================================================================

  wire    divider_reset = (ser_rst !== 1'b0) || (ck312_dead != 0);
  integer divider_count;
  reg     divider_half;

  initial ck312 = 0;

  always @(posedge ckp or posedge divider_reset) begin
    if (divider_reset) begin
      divider_count <= 0;
      divider_half  <= 0;
      ck312         <= 0;
    end else if (divider_count < ck312_delay) begin
      divider_count <= divider_count + 1;
    end else begin
      divider_half <= ~divider_half;
      if (divider_half) ck312 <= ~ck312;
    end
  end

  // ==========================================================================
  // Data path
  // ==========================================================================

  reg     collect;
  integer bit_count;
  reg     bit_value  [0:MAX_BITS-1];
  integer bit_post   [0:MAX_BITS-1];

  initial begin
    collect   = 0;
    bit_count = 0;
  end

  // The serialiser loads word8 on the falling edge of ck312, bit 0 first.
  always @(negedge ck312) begin
    integer i;
    if (collect)
      for (i = 0; i < 8; i++)
        if (bit_count < MAX_BITS) begin
          bit_value[bit_count] = word8[i];
          bit_post[bit_count]  = post;
          bit_count++;
        end
  end

  function automatic real far_end_mv(input integer n);
    integer k, parity;
    real    sum, cursor;
    sum = 0.0;
    for (k = 0; k < cursor_count; k++) begin
      parity = (n - k) % 2;
      cursor = main_cursor[parity][k] + bit_post[n - k] * post_cursor[parity][k];
      sum    = sum + (bit_value[n - k] ? cursor : -cursor);
      parity = (n + 1 - k) % 2;
      sum    = sum + (bit_value[n + 1 - k] ? pre_cursor[parity][k] : -pre_cursor[parity][k]);
    end
    return sum;
  endfunction

  // Eye over the first `bits` samples whose whole history and next bit were collected
  task automatic eye(input integer bits, output real height_mv, output integer errors,
                     output integer counted);
    integer n;
    real    sample, least_one, greatest_zero;
    least_one     = 1.0e9;
    greatest_zero = -1.0e9;
    errors        = 0;
    counted       = 0;
    for (n = cursor_count - 1; n + 1 < bit_count && counted < bits; n++) begin
      sample = far_end_mv(n);
      if (bit_value[n]) begin
        if (sample < least_one) least_one = sample;
        if (sample <= 0.0) errors++;
      end else begin
        if (sample > greatest_zero) greatest_zero = sample;
        if (sample >= 0.0) errors++;
      end
      counted++;
    end
    height_mv = least_one - greatest_zero;
  endtask

  // ==========================================================================
  // Logic
  // ==========================================================================

  tx_logic logic_top (
    .clk_word (clk_word),
    .rst_n    (rst_n),
    .word16   (word16),
    .psel     (psel),
    .penable  (penable),
    .pwrite   (pwrite),
    .paddr    (paddr),
    .pwdata   (pwdata),
    .prdata   (prdata),
    .pready   (pready),
    .ck312    (ck312),
    .word8    (word8),
    .ser_rst  (ser_rst),
    .en_clk   (en_clk),
    .en_drv   (en_drv),
    .en_pre   (en_pre),
    .dcc      (dcc),
    .dcc_half (dcc_half),
    .post     (post),
    .pre      (pre),
    .swing    (swing),
    .det_clk  (det_clk),
    .det_swap (det_swap),
    .det_out  (det_out),
    .ready    (ready),
    .dcc_fail (dcc_fail),
    .timeout  (timeout)
  );

  // ==========================================================================
  // Decision trace
  // ==========================================================================

  // With +trace=1 every search decision is printed on the edge that takes it.
  // The probe names the duty loop's own state, because the synchronised
  // det_out the loop acts on is not visible at the logic's ports.
  integer trace;

  initial if (!$value$plusargs("trace=%d", trace)) trace = 0;

  always @(posedge clk_word)
    if (trace != 0 && logic_top.dutyloop.state == logic_top.dutyloop.SAMPLE
        && logic_top.dutyloop.sample_count == logic_top.dutyloop.SAMPLE_LAST)
      $display("decision %0.1f ns setting %0d swap %0d det_out %0d", $realtime / 1000.0,
               logic_top.dutyloop.setting, logic_top.dutyloop.det_swap, logic_top.dutyloop.decision);

  // ==========================================================================
  // Assertions
  // ==========================================================================

  // Every failure is counted, the first few are printed
  task automatic report(input string what);
    assertion_failures++;
    if (assertion_failures <= 20)
      $display("assertion failed: %s at %0.1f ns", what, $realtime / 1000.0);
  endtask

  // Register writes of T_SETTLE reach the check too
  always @(posedge clk_word)
    if (psel && penable && pwrite && paddr == 6'h10) settle_cycles = pwdata;

  // Codes known and in range once reset has been released
  integer reset_cycles;
  initial reset_cycles = 0;

  always @(posedge clk_word) begin
    if (rst_n !== 1'b1) reset_cycles = 0;
    else if (reset_cycles < 4) reset_cycles++;
    else begin
      assert (^{dcc, dcc_half, post, pre, swing, det_swap, det_clk, en_clk, en_drv, en_pre, ser_rst} !== 1'bx)
      else report("code or enable unknown");
      assert (^{ready, dcc_fail, timeout} !== 1'bx)
      else report("status unknown");
      assert (!(en_drv === 1'b1 && en_clk !== 1'b1))
      else report("en_drv high with the clock stopped");
    end
  end

  // Pre-cursor tap and swing. A change of code seen at one edge was made by
  // the edge before, which found en_drv at en_drv_seen.
  reg [2:0] pre_seen;
  reg [3:0] swing_seen;
  reg       en_drv_seen;

  always @(posedge clk_word) begin
    if (rst_n === 1'b1 && reset_cycles >= 4) begin
      assert (en_pre === (en_drv === 1'b1 && pre !== 3'd0))
      else report($sformatf("en_pre %b with en_drv %b and pre %0d", en_pre, en_drv, pre));
      assert (pre === pre_seen || en_drv_seen === 1'b0)
      else report($sformatf("pre changed from %0d to %0d with en_drv high", pre_seen, pre));
      assert (swing === swing_seen || en_drv_seen === 1'b0)
      else report($sformatf("swing changed from %0d to %0d with en_drv high", swing_seen, swing));
    end
    pre_seen    = pre;
    swing_seen  = swing;
    en_drv_seen = en_drv;
  end

  // Settle wait, at least T_SETTLE and at least six filter time constants.
  // A code or swap change that comes at least two clk_word cycles
  // after a detector strobe is taken as a search step, and it must come at
  // least T_SETTLE cycles after the previous change or the clock's start. A
  // change with no strobe before it (the start code, the swap B start) sets
  // the reference without a check.
  integer cycle, reference_cycle, first_strobe_cycle;
  reg     [6:0] codes_seen;
  reg     det_clk_seen, en_clk_seen;

  initial begin
    cycle              = 0;
    reference_cycle    = 0;
    first_strobe_cycle = -1;
    codes_seen         = 7'bx;
    det_clk_seen       = 0;
    en_clk_seen        = 0;
  end

  integer settle_floor;

  initial begin
    #1;
    settle_floor = $rtoi($ceil(6000.0 * det_tau_ns / (8.0 * period_ps)));
  end

  always @(posedge clk_word) begin
    cycle++;
    if (rst_n !== 1'b1) begin
      reference_cycle    = cycle;
      first_strobe_cycle = -1;
    end else begin
      if (en_clk === 1'b1 && en_clk_seen !== 1'b1) begin
        reference_cycle    = cycle;
        first_strobe_cycle = -1;
      end
      if (det_clk === 1'b1 && det_clk_seen === 1'b0 && first_strobe_cycle < 0)
        first_strobe_cycle = cycle;
      if ({setting, det_swap} !== codes_seen && en_clk === 1'b1) begin
        if (first_strobe_cycle >= 0 && cycle - first_strobe_cycle >= 2)
          assert (cycle - reference_cycle >= settle_cycles && cycle - reference_cycle >= settle_floor)
          else report($sformatf("decision %0d clk_word cycles after a code, swap or clock change (T_SETTLE %0d, 6 tau %0d)",
                                cycle - reference_cycle, settle_cycles, settle_floor));
        reference_cycle    = cycle;
        first_strobe_cycle = -1;
      end
    end
    codes_seen   = {setting, det_swap};
    det_clk_seen = det_clk;
    en_clk_seen  = en_clk;
  end

  // Gearbox FIFO once running. These probes name the gearbox's own signals,
  // because neither condition is visible at the logic's ports.
  always @(posedge clk_word)
    if (logic_top.gearbox.enable === 1'b1 && logic_top.gearbox.full === 1'b1)
      report("gearbox FIFO full at a write");

  always @(posedge ck312)
    if (logic_top.gearbox.primed === 1'b1 && logic_top.gearbox.high_byte === 1'b0
        && logic_top.gearbox.read_fill == 0)
      report("gearbox FIFO empty at a read");

endmodule
