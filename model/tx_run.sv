// ----------------------------------------------------------------------------
// tx_run.sv    model top for calibration and data-path runs
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module tx_run;

  wire        clk_word, ck312;
  wire [15:0] prdata;
  wire        pready;
  wire        psel, penable, pwrite;
  wire [5:0]  paddr;
  wire [15:0] pwdata;
  wire [7:0]  word8;
  wire        ser_rst, en_clk, en_drv, en_pre, det_clk, det_swap, det_out;
  wire [4:0]  dcc;
  wire        dcc_half;
  wire [3:0]  post;
  wire [2:0]  pre;
  wire [3:0]  swing;
  wire        ready, dcc_fail, timeout;
  reg         rst_n;

  tx_model model (
    .rst_n    (rst_n),
    .word16   (16'h0000),
    .psel     (psel),
    .penable  (penable),
    .pwrite   (pwrite),
    .paddr    (paddr),
    .pwdata   (pwdata),
    .prdata   (prdata),
    .pready   (pready),
    .clk_word (clk_word),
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

  apb_host host (
    .clk     (clk_word),
    .psel    (psel),
    .penable (penable),
    .pwrite  (pwrite),
    .paddr   (paddr),
    .pwdata  (pwdata),
    .prdata  (prdata)
  );

  string  mode;
  integer max_cycles, bits, cycles, errors, counted;
  real    height_mv;
  reg [15:0] codes, trips, status;

  // ==========================================================================
  // Calibration run
  // ==========================================================================

  task automatic train;
    cycles = 0;
    while (!(ready || dcc_fail || timeout) && cycles < max_cycles) begin
      @(posedge clk_word);
      cycles++;
    end
    repeat (4) @(posedge clk_word);
    host.read(6'h04, codes);
    host.read(6'h0C, trips);
    host.read(6'h08, status);

    $display("setting = %0d", codes[9:4]);
    $display("trip_a = %0d", trips[5:0]);
    $display("trip_b = %0d", trips[11:6]);
    $display("dcc_fail = %0d", status[2]);
    $display("timeout = %0d", status[3]);
    $display("ready = %0d", status[0]);
    $display("cycles = %0d", cycles);
    $display("ideal_trip_a = %0d", model.ideal_trip(0));
    $display("ideal_trip_b = %0d", model.ideal_trip(1));
    $display("ideal_zero = %0.3f", model.ideal_zero());
  endtask

  // ==========================================================================
  // Data-path run
  // ==========================================================================

  task automatic datapath;
    if (!model.cursors_loaded) $fatal(1, "model error: data-path run without +cursors=FILE");
    cycles = 0;
    while (!ready && cycles < max_cycles) begin
      @(posedge clk_word);
      cycles++;
    end
    if (!ready) $fatal(1, "model error: logic not ready after %0d clk_word cycles", cycles);

    // Start on a word boundary once the pattern runs, so bit 0 is even
    repeat (16) @(posedge ck312);
    model.collect = 1;
    while (model.bit_count < bits + model.cursor_count && cycles < max_cycles) begin
      @(posedge clk_word);
      cycles++;
    end
    model.collect = 0;
    model.eye(bits, height_mv, errors, counted);
    if (counted < bits) $fatal(1, "model error: %0d of %0d bits collected", counted, bits);

    $display("post = %0d", post);
    $display("swing = %0d", swing);
    $display("eye_height_mv = %0.4f", height_mv);
    $display("errors = %0d", errors);
    $display("bits = %0d", counted);
  endtask

  initial begin
    if (!$value$plusargs("mode=%s", mode))          mode       = "train";
    if (!$value$plusargs("max_cycles=%d", max_cycles)) max_cycles = 20000;
    if (!$value$plusargs("bits=%d", bits))          bits       = 254;

    rst_n = 0;
    repeat (8) @(posedge clk_word);
    #100 rst_n = 1;

    if (mode == "train")         train();
    else if (mode == "datapath") datapath();
    else $fatal(1, "model error: unknown mode %s", mode);

    $display("assertions = %0d", model.assertion_failures);
    $display("end of run");
    $finish;
  end

endmodule
