// ILCM controller search bench

`timescale 1ps / 1ps

module ilcm_ctrl_tb;

  localparam int REF_PERIOD = 10000;
  localparam int RELEASE_TIME = 52000;
  localparam int TIMEOUT_CYCLES = 40000;
  localparam int RELEASE_AFTER_EDGE = (RELEASE_TIME - REF_PERIOD / 2) % REF_PERIOD;
  localparam int SAMPLE_DELAY = 300;
  localparam int INTERRUPT_PROBE = 2 * REF_PERIOD + 1;

  logic ref_clock = 1'b0;
  logic cnt_clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b1;
  logic [4:0] mult;
  logic [1:0] win;
  logic manual = 1'b0;
  logic [7:0] code_in = 8'h00;
  logic slow = 1'b0;
  logic [7:0] code;
  logic inj_en, div_en, locked, err;

  int period_ps [256];
  int phase_permille;
  int mult_arg, win_arg;
  string interrupt = "";
  int interrupt_from = 0;
  int interrupt_to = 0;
  int code_in_arg;
  string table_file;
  string samples_file;
  bit sample [$];

  int edges = 0;
  bit counting = 0;
  bit window_pending = 0;
  int pulse = 0;
  bit watching = 0;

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
    .slow    (slow),
    .code    (code),
    .inj_en  (inj_en),
    .div_en  (div_en),
    .locked  (locked),
    .err     (err)
  );

  // read the stand-in DCO, the settings and the slow samples
  initial begin
    int fd, index, value;
    integer level;
    if (!$value$plusargs("table=%s", table_file)) $fatal(1, "missing +table=FILE");
    if (!$value$plusargs("mult=%d", mult_arg)) $fatal(1, "missing +mult=N");
    if (!$value$plusargs("win=%d", win_arg)) $fatal(1, "missing +win=W");
    if (!$value$plusargs("phase=%d", phase_permille)) $fatal(1, "missing +phase=PERMILLE");
    mult = mult_arg[4:0];
    win = win_arg[1:0];
    void'($value$plusargs("interrupt=%s", interrupt));
    void'($value$plusargs("interrupt_from=%d", interrupt_from));
    void'($value$plusargs("interrupt_to=%d", interrupt_to));
    if ($value$plusargs("code_in=%d", code_in_arg)) code_in = code_in_arg[7:0];
    if (interrupt_to < interrupt_from) $fatal(1, "the interrupt ends at cycle %0d, before it starts", interrupt_to);
    if (interrupt != "" && interrupt != "manual" && interrupt != "en" && interrupt != "rst_n")
      $fatal(1, "no interrupt of %s", interrupt);

    fd = $fopen(table_file, "r");
    if (fd == 0) $fatal(1, "cannot open %s", table_file);
    for (index = 0; index < 256; index++) begin
      if ($fscanf(fd, "%d\n", value) != 1) $fatal(1, "table %s ends at code %0d", table_file, index);
      if (value < 2 || value % 2 != 0) $fatal(1, "period %0d at code %0d is not even", value, index);
      period_ps[index] = value;
    end
    $fclose(fd);

    if ($value$plusargs("samples=%s", samples_file)) begin
      if (interrupt != "") $fatal(1, "slow samples and an interrupt in one run");
      fd = $fopen(samples_file, "r");
      if (fd == 0) $fatal(1, "cannot open %s", samples_file);
      while ($fscanf(fd, "%d\n", level) == 1) begin
        if (level !== 0 && level !== 1) $fatal(1, "slow sample %0d is not 0 or 1", level);
        sample.push_back(level[0]);
      end
      if (!$feof(fd)) $fatal(1, "samples file %s holds other than 0 and 1", samples_file);
      $fclose(fd);
      if (sample.size() == 0) $fatal(1, "samples file %s is empty", samples_file);
    end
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

  // count ref edges from each release up to the outcome
  always @(posedge ref_clock)
    if (counting) edges++;

  always @(posedge inj_en or posedge err) counting = 0;

  always @(posedge dut.gate)
    if (window_pending) begin
      window_pending = 0;
      $display("window edge=%0d", edges);
    end

  // report each decision, the code after the last one and each lock
  always @(posedge ref_clock)
    if (dut.state == dut.HOLD && dut.timer == 0) begin
      $display("trial code=%0d count=%0d", dut.code_reg, dut.count);
      if (dut.trial[0]) #1 $display("decided edge=%0d code=%0d", edges, code);
    end

  always @(posedge locked) $display("locked code=%0d", code);

  // Stand in for the slow flop. Pulse k comes on the k-th ref rise after
  // inj_en rises, and its sample, from the samples file, appears 300 ps after
  // that rise and holds to the next pulse. The detector ignores pulses 1 to
  // 32, and eight highs in a row, the last from pulse p, step the code at rise
  // p + 2 and drop LOCKED for 44 cycles. Counting restarts with the pulse after
  // LOCKED rises again, and a step at code 255 is a fault.
  always @(posedge inj_en)
    if (sample.size() != 0 && !watching) begin
      watching = 1;
      pulse = 0;
      #1 report_outputs("fall");
    end

  always @(posedge ref_clock)
    if (watching) begin
      pulse++;
      if (inj_en) #(SAMPLE_DELAY) slow = pulse <= sample.size() ? sample[pulse - 1] : 1'b0;
    end

  always @(negedge inj_en) slow = 1'b0;

  // print the outputs 1 ps after each ref edge where they change
  logic [11:0] reported = 'x;

  task automatic report_outputs(string edge_name);
    if ({code, locked, inj_en, div_en, err} !== reported) begin
      reported = {code, locked, inj_en, div_en, err};
      $display("output cycle=%0d edge=%s code=%0d locked=%0d inj_en=%0d div_en=%0d err=%0d",
               pulse, edge_name, code, locked, inj_en, div_en, err);
    end
  endtask

  always @(ref_clock)
    if (watching) #1 report_outputs(ref_clock ? "rise" : "fall");

  // drive one of MANUAL, EN or RST_N to its other level
  task automatic set_interrupt(bit active);
    if (interrupt == "manual") manual = active;
    else if (interrupt == "en") en = !active;
    else if (interrupt == "rst_n") rst_n = !active;
  endtask

  // release reset, count ref edges up to the outcome
  initial begin
    #(RELEASE_TIME) rst_n = 1'b1;
    edges = 0;
    counting = 1;
    window_pending = 1;

    // Apply the interrupt at the phase of the reset release, so the fresh
    // search takes as many edges as one from reset. One from cycle 0 is
    // never applied.
    if (interrupt != "" && interrupt_from > 0) begin
      if (interrupt_to - interrupt_from < 3) $fatal(1, "an interrupt needs three cycles for its probe");
      repeat (interrupt_from) @(posedge ref_clock);
      #(RELEASE_AFTER_EDGE) set_interrupt(1);
      $display("interrupt on");
      #(INTERRUPT_PROBE);
      $display("interrupt outputs code=%0d inj_en=%0d div_en=%0d locked=%0d err=%0d",
               code, inj_en, div_en, locked, err);
      repeat (interrupt_to - interrupt_from - 2) @(posedge ref_clock);
      #(RELEASE_AFTER_EDGE) set_interrupt(0);
      $display("interrupt off");
      edges = 0;
      counting = 1;
      window_pending = 1;
    end

    while (!inj_en && !err && edges < TIMEOUT_CYCLES) @(posedge ref_clock or posedge err or posedge inj_en);
    #(REF_PERIOD);
    $display("result code=%0d err=%0d locked=%0d inj_en=%0d div_en=%0d edges=%0d",
             code, err, locked, inj_en, div_en, edges);

    // run the slow samples through, up to the falling edge after the last pulse
    if (watching) begin
      wait (pulse >= sample.size());
      @(negedge ref_clock);
      #2;
      $display("samples end cycle=%0d", pulse);
    end
    $finish;
  end

endmodule
