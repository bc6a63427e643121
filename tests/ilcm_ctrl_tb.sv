// ILCM controller search bench

`timescale 1ps / 1ps

module ilcm_ctrl_tb;

  localparam int REF_PERIOD = 10000;
  localparam int RELEASE_TIME = 52000;
  localparam int TIMEOUT_CYCLES = 40000;

  logic ref_clock = 1'b0;
  logic cnt_clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b1;
  logic [4:0] mult;
  logic [1:0] win;
  logic [7:0] code;
  logic inj_en, div_en, locked, err;

  int period_ps [256];
  int phase_permille;
  int mult_arg, win_arg;
  string table_file;

  ilcm_ctrl dut (
    .\ref    (ref_clock),
    .cnt_clk (cnt_clk),
    .rst_n   (rst_n),
    .en      (en),
    .mult    (mult),
    .win     (win),
    .manual  (1'b0),
    .code_in (8'h00),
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

  // report each decision
  always @(posedge ref_clock)
    if (dut.state == dut.HOLD && dut.timer == 0)
      $display("trial code=%0d count=%0d", dut.code_reg, dut.count);

  // release reset, count ref edges up to the outcome
  initial begin
    int edges;
    #(RELEASE_TIME) rst_n = 1'b1;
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
