// ILCM controller reset bench

`timescale 1ps / 1ps

module ilcm_ctrl_reset_tb;

  localparam int REF_PERIOD = 10000;

  logic ref_clock = 1'b0;
  logic cnt_clk = 1'b0;
  logic rst_n;
  logic en = 1'b1;
  logic [4:0] mult = 5'd10;
  logic [1:0] win = 2'd0;
  logic manual = 1'b0;
  logic [7:0] code_in = 8'h5a;
  logic inj_in = 1'b0;
  logic slow = 1'b0;
  logic [7:0] code;
  logic inj_en, div_en, locked, err;

  int unknowns = 0;
  int failures = 0;
  bit watching = 0;
  bit phase_watch = 0;
  int inj_changes = 0;
  int div_changes = 0;
  time last_fall = 0;
  time inj_in_rise = 0;
  time inj_en_rise = 0;
  int slow_mode = 1;
  int pulses = 0;
  logic [7:0] lock_code;

  ilcm_ctrl dut (
    .\ref    (ref_clock),
    .cnt_clk (cnt_clk),
    .rst_n   (rst_n),
    .en      (en),
    .mult    (mult),
    .win     (win),
    .manual  (manual),
    .code_in (code_in),
    .inj_in  (inj_in),
    .slow    (slow),
    .code    (code),
    .inj_en  (inj_en),
    .div_en  (div_en),
    .locked  (locked),
    .err     (err)
  );

  always #(REF_PERIOD / 2) ref_clock = ~ref_clock;
  // stand-in DCO, faster with a larger code
  always #((^code === 1'bx) ? 2000 : 2600 - 4 * code) cnt_clk = ~cnt_clk;

  // Stand in for the slow flop, whose sample appears 300 ps after each ref
  // rise while inj_en is high and which is held low otherwise. Mode 0 keeps it
  // low, mode 1 gives seven highs in every eight pulses, short of a step, and
  // mode 2 keeps it high.
  always @(posedge ref_clock) begin
    pulses++;
    if (inj_en) #300 slow = slow_mode == 2 || (slow_mode == 1 && pulses % 8 != 0);
  end

  always @(negedge inj_en) slow = 1'b0;

  // count unknown outputs on every clock edge once reset has been applied
  always @(ref_clock or cnt_clk)
    if (watching) check_known();

  // inj_en and div_en may change on a falling ref edge only
  always @(negedge ref_clock) last_fall = $time;

  always @(inj_en)
    if (phase_watch) begin
      inj_changes++;
      check_phase("inj_en");
    end

  always @(div_en)
    if (phase_watch) begin
      div_changes++;
      check_phase("div_en");
    end

  task automatic check_phase(string name);
    if ($time != last_fall) begin
      failures++;
      $display("FAIL %s changed at %0t ps, not on a falling ref edge (last at %0t ps)", name, $time, last_fall);
    end
  endtask

  always @(posedge inj_en) inj_en_rise = $time;

  task automatic check_known();
    if ((^{code, inj_en, div_en, locked, err}) === 1'bx) begin
      unknowns++;
      if (unknowns <= 10)
        $display("unknown output at %0t ps: code=%b inj_en=%b div_en=%b locked=%b err=%b",
                 $time, code, inj_en, div_en, locked, err);
    end
  endtask

  task automatic expect_outputs(string label, logic [7:0] want_code, logic want_inj,
                                logic want_div, logic want_locked, logic want_err);
    check_known();
    if ({code, inj_en, div_en, locked, err} !== {want_code, want_inj, want_div, want_locked, want_err}) begin
      failures++;
      $display("FAIL %s: code=%0d inj_en=%b div_en=%b locked=%b err=%b, expected %0d %b %b %b %b",
               label, code, inj_en, div_en, locked, err,
               want_code, want_inj, want_div, want_locked, want_err);
    end else begin
      $display("ok   %s", label);
    end
  endtask

  // wait for LOCKED to change, up to a number of ref cycles
  task automatic wait_change(int limit);
    logic level;
    level = locked;
    repeat (limit) begin
      @(posedge ref_clock);
      if (locked != level) return;
    end
    failures++;
    $display("FAIL LOCKED stayed %b for %0d cycles", level, limit);
  endtask

  task automatic wait_outcome(int limit);
    repeat (limit) begin
      @(posedge ref_clock);
      if (locked || err) break;
    end
    repeat (3) @(posedge ref_clock);
  endtask

  initial begin
    // hold reset from time zero
    rst_n = 1'b0;
    #1 watching = 1;
    #(3 * REF_PERIOD + 1234);
    expect_outputs("reset held", 8'h00, 0, 0, 0, 0);

    // search from release
    rst_n = 1'b1;
    #(5 * REF_PERIOD);
    expect_outputs("settling", 8'h80, 0, 1, 0, 0);
    wait_outcome(1000);
    if (!locked && !err) begin
      failures++;
      $display("FAIL search did not finish");
    end
    $display("search ended on code %0d, locked=%b err=%b", code, locked, err);
    lock_code = code;
    repeat (100) @(posedge ref_clock);
    expect_outputs("locked, slow high on seven pulses in eight", lock_code, 1, 0, 1, 0);

    // enable low between edges
    #(1234) en = 1'b0;
    #1 expect_outputs("enable low", 8'h00, 0, 0, 0, 0);
    manual = 1'b1;
    inj_in = 1'b1;
    #1 expect_outputs("enable low in manual", 8'h00, 0, 0, 0, 0);
    manual = 1'b0;
    inj_in = 1'b0;
    #(3 * REF_PERIOD);
    en = 1'b1;
    #(5 * REF_PERIOD);
    expect_outputs("restart after enable", 8'h80, 0, 1, 0, 0);
    wait_outcome(1000);

    // MANUAL raised in the pulse while locked
    if (!locked) begin
      failures++;
      $display("FAIL no lock before manual");
    end
    @(posedge ref_clock);
    #200 manual = 1'b1;
    phase_watch = 1;
    inj_changes = 0;
    div_changes = 0;
    #1 expect_outputs("manual while locked", 8'h5a, 1, 0, 0, 0);
    @(negedge ref_clock);
    #1 expect_outputs("manual while locked, a falling edge later", 8'h5a, 0, 1, 0, 0);
    phase_watch = 0;
    if (inj_changes != 1 || div_changes != 1) begin
      failures++;
      $display("FAIL inj_en changed %0d times and div_en %0d times on entering manual, expected once each",
               inj_changes, div_changes);
    end
    manual = 1'b0;
    #(5 * REF_PERIOD);
    expect_outputs("search after manual while locked", 8'h80, 0, 1, 0, 0);
    wait_outcome(1000);

    // reset low while locked
    #(2345) rst_n = 1'b0;
    #1 expect_outputs("reset low", 8'h00, 0, 0, 0, 0);

    // multiplier out of range
    mult = 5'd17;
    #(3 * REF_PERIOD) rst_n = 1'b1;
    #(5 * REF_PERIOD);
    expect_outputs("multiplier 17", 8'h00, 0, 0, 0, 1);
    rst_n = 1'b0;
    mult = 5'd7;
    #(3 * REF_PERIOD) rst_n = 1'b1;
    #(5 * REF_PERIOD);
    expect_outputs("multiplier 7", 8'h00, 0, 0, 0, 1);

    // manual mode
    rst_n = 1'b0;
    mult = 5'd10;
    manual = 1'b1;
    #(3 * REF_PERIOD) rst_n = 1'b1;
    #(5 * REF_PERIOD);
    expect_outputs("manual, injection off", 8'h5a, 0, 1, 0, 0);

    // raise INJ_IN 200 ps after a ref rise, inside the pulse
    @(posedge ref_clock);
    #200 inj_in = 1'b1;
    inj_in_rise = $time;
    phase_watch = 1;
    inj_changes = 0;
    div_changes = 0;
    #1 expect_outputs("manual, INJ_IN raised in the pulse", 8'h5a, 0, 1, 0, 0);
    @(negedge ref_clock);
    #1 expect_outputs("manual, one falling edge later", 8'h5a, 0, 1, 0, 0);
    @(negedge ref_clock);
    #1 expect_outputs("manual, injection on", 8'h5a, 1, 0, 0, 0);
    if (inj_en_rise != inj_in_rise + REF_PERIOD / 2 - 200 + REF_PERIOD) begin
      failures++;
      $display("FAIL inj_en rose %0t ps after INJ_IN, not on the second falling edge",
               inj_en_rise - inj_in_rise);
    end
    code_in = 8'hc3;
    #1 expect_outputs("manual, new code", 8'hc3, 1, 0, 0, 0);
    slow_mode = 2;
    #(300 * REF_PERIOD);
    expect_outputs("manual, no search and no step with slow high", 8'hc3, 1, 0, 0, 0);

    // drop INJ_IN in the pulse
    @(posedge ref_clock);
    #200 inj_in = 1'b0;
    @(negedge ref_clock);
    #1 expect_outputs("manual, INJ_IN dropped", 8'hc3, 1, 0, 0, 0);
    @(negedge ref_clock);
    #1 expect_outputs("manual, injection off again", 8'hc3, 0, 1, 0, 0);
    phase_watch = 0;
    if (inj_changes != 2 || div_changes != 2) begin
      failures++;
      $display("FAIL inj_en changed %0d times and div_en %0d times, expected twice each", inj_changes, div_changes);
    end else begin
      $display("ok   inj_en and div_en changed twice each");
    end

    // a fresh search once MANUAL falls
    #(1234) manual = 1'b0;
    #(5 * REF_PERIOD);
    expect_outputs("search after manual", 8'h80, 0, 1, 0, 0);
    wait_outcome(1000);
    if (!locked) begin
      failures++;
      $display("FAIL no lock after manual");
    end
    $display("search after manual ended on code %0d, locked=%b err=%b", code, locked, err);

    // slow high after lock: a step up, LOCKED low in its wait and back after it
    lock_code = code;
    wait_change(100);
    #1 expect_outputs("slow step", lock_code + 8'd1, 1, 0, 0, 0);
    wait_change(100);
    #1 expect_outputs("locked after the step", lock_code + 8'd1, 1, 0, 1, 0);

    // reset low in the next step's wait
    wait_change(100);
    #1 expect_outputs("second slow step", lock_code + 8'd2, 1, 0, 0, 0);
    #(10 * REF_PERIOD + 3456) rst_n = 1'b0;
    #1 expect_outputs("reset low in the step wait", 8'h00, 0, 0, 0, 0);
    slow_mode = 0;
    #(3 * REF_PERIOD) rst_n = 1'b1;
    #(5 * REF_PERIOD);
    expect_outputs("settling after the step wait", 8'h80, 0, 1, 0, 0);
    wait_outcome(1000);
    repeat (100) @(posedge ref_clock);
    expect_outputs("locked with slow low", lock_code, 1, 0, 1, 0);

    watching = 0;
    $display("reset_unknowns %0d", unknowns);
    $display("failures %0d", failures);
    if (unknowns != 0 || failures != 0) $fatal(1, "reset bench failed");
    $finish;
  end

endmodule
