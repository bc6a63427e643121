// ILCM controller search bench

`timescale 1ps / 1ps

module ilcm_ctrl_tb;

  localparam int REF_PERIOD = 10000;
  localparam int RELEASE_TIME = 52000;
  localparam int TIMEOUT_CYCLES = 40000;
  localparam int RELEASE_AFTER_EDGE = (RELEASE_TIME - REF_PERIOD / 2) % REF_PERIOD;

  logic ref_clock = 1'b0;
  logic cnt_clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b1;
  logic [4:0] mult;
  logic [1:0] win;
  logic manual = 1'b0;
  logic [7:0] code_in = 8'h00;
  logic [7:0] code;
  logic inj_en, div_en, locked, err;

  int period_ps [256];
  int phase_permille;
  int mult_arg, win_arg;
  int manual_from = 0;
  int manual_to = 0;
  int code_in_arg;
  string table_file;

  ilcm_ctrl dut (
    .\ref    (ref_clock),
    .cnt_clk (cnt_clk),
    .rst_n   (rst_n),
    .en      (en),
    .mult    (mult),
    .win     (win),
    .manual  (manual),
    .code_in (code_in),
    .inj_in  (1'b0),
    .code    (code),
    .inj_en  (inj_en),
    .div_en  (div_en),
    .locked  (locked),
    .err     (err)
  );

  // read the stand-in DCO and the settings
  initial begin
    int fd, index, value;
    if (!$value$plusargs("table=%s", table_file)) $fatal(1, "missing +table=FILE");
    if (!$value$plusargs("mult=%d", mult_arg)) $fatal(1, "missing +mult=N");
    if (!$value$plusargs("win=%d", win_arg)) $fatal(1, "missing +win=W");
    if (!$value$plusargs("phase=%d", phase_permille)) $fatal(1, "missing +phase=PERMILLE");
    mult = mult_arg[4:0];
    win = win_arg[1:0];
    void'($value$plusargs("manual_from=%d", manual_from));
    void'($value$plusargs("manual_to=%d", manual_to));
    if ($value$plusargs("code_in=%d", code_in_arg)) code_in = code_in_arg[7:0];
    if (manual_to < manual_from) $fatal(1, "MANUAL falls at cycle %0d, before it rises", manual_to);
    fd = $fopen(table_file, "r");
    if (fd == 0) $fatal(1, "cannot open %s", table_file);
    for (index = 0; index < 256; index++) begin
      if ($fscanf(fd, "%d\n", value) != 1) $fatal(1, "table %s ends at code %0d", table_file, index);
      if (value < 2 || value % 2 != 0) $fatal(1, "period %0d at code %0d is not even", value, index);
      period_ps[index] = value;
    end
    $fclose(fd);
  end

  // reference clock
  always #(REF_PERIOD / 2) ref_clock = ~ref_clock;

  // Restart cnt_clk at each window opening, so the first rising edge comes
  // phase/1000 of a period after the opening ref edge.
  event window_open;
  always @(posedge dut.gate) -> window_open;

  initial begin : stand_in_dco
    int period;
    bit restarted;
    #1;
    forever begin
      period = (^code === 1'bx) ? 1000 : period_ps[code];
      restarted = 0;
      fork : step
        begin #(period / 2); disable step; end
        begin @(window_open); restarted = 1; disable step; end
      join
      if (restarted) begin
        cnt_clk = 1'b0;
        #(period * phase_permille / 1000);
        cnt_clk = 1'b1;
      end else begin
        cnt_clk = ~cnt_clk;
      end
    end
  end

  // report each decision and each lock
  always @(posedge ref_clock)
    if (dut.state == dut.HOLD && dut.timer == 0)
      $display("trial code=%0d count=%0d", dut.code_reg, dut.count);

  always @(posedge locked) $display("locked code=%0d", code);

  // release reset, count ref edges up to the outcome
  initial begin
    int edges;
    #(RELEASE_TIME) rst_n = 1'b1;

    // Raise and drop MANUAL at the phase of the reset release, so the
    // fresh search takes as many edges as one from reset.
    if (manual_from > 0) begin
      repeat (manual_from) @(posedge ref_clock);
      #(RELEASE_AFTER_EDGE) manual = 1'b1;
      $display("manual on");
      repeat (manual_to - manual_from) @(posedge ref_clock);
      #(RELEASE_AFTER_EDGE) manual = 1'b0;
      $display("manual off");
    end

    edges = 0;
    while (!inj_en && !err && edges < TIMEOUT_CYCLES) begin
      @(posedge ref_clock or posedge err or posedge inj_en);
      if (ref_clock && !inj_en && !err) edges++;
    end
    #(REF_PERIOD);
    $display("result code=%0d err=%0d locked=%0d inj_en=%0d div_en=%0d edges=%0d",
             code, err, locked, inj_en, div_en, edges);
    $finish;
  end

endmodule
