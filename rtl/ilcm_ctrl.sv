// ILCM controller

// The reference port keeps its name as an escaped identifier, because ref is a
// SystemVerilog keyword.
module ilcm_ctrl (
  input  logic       \ref ,
  input  logic       cnt_clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic [4:0] mult,
  input  logic [1:0] win,
  input  logic       manual,
  input  logic [7:0] code_in,
  input  logic       inj_in,
  input  logic       slow,
  output logic [7:0] code,
  output logic       inj_en,
  output logic       div_en,
  output logic       locked,
  output logic       err
);

  // The bias needs about 1 us after a TRIM change, and 64 cycles were too short.
  // The carry wait took 44 cycles of the first cut's 256, so the longest
  // search keeps its 2,491 cycles.
  localparam int SETTLE_CYCLES = 212;
  localparam int SHORT_WAIT = 4;
  localparam int LONG_WAIT = 44;
  localparam int HOLD_CYCLES = 4;
  localparam int CARRY_WAIT = 44;
  localparam int BLANK_CYCLES = 32;
  localparam int SLOW_RUN = 8;
  localparam int STEP_WAIT = 44;
  localparam int SLOW_SYNC = 2;

  typedef enum logic [2:0] {
    START,
    WAIT,
    GATE,
    HOLD,
    CARRY,
    LOCK,
    STEP,
    FAULT
  } state_t;

  // synchronize reset release to ref
  logic arst_n;
  logic search_arst_n;
  logic [1:0] reset_pipe;
  logic [1:0] search_pipe;
  logic reset_n;
  logic search_reset_n;

  assign arst_n = rst_n & en;

  always_ff @(posedge \ref  or negedge arst_n)
    if (!arst_n) reset_pipe <= 2'b00;
    else reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // MANUAL holds the sequencer in reset, so its fall starts a fresh search
  // exactly as a reset release does, with the full settling wait at code 128.
  assign search_arst_n = arst_n & !manual;

  always_ff @(posedge \ref  or negedge search_arst_n)
    if (!search_arst_n) search_pipe <= 2'b00;
    else search_pipe <= {search_pipe[0], 1'b1};

  assign search_reset_n = search_pipe[1];

  // slow comes from a flop on ring node 0, clocked by the injection pulse, and
  // is taken as asynchronous, through two flops on the falling edge of ref (a
  // false path into the first). The sample of the pulse at one rising edge
  // therefore reaches the sequencer at the second rising edge after it.
  logic [1:0] slow_pipe;
  logic slow_sync;

  always_ff @(negedge \ref  or negedge reset_n)
    if (!reset_n) slow_pipe <= 2'b00;
    else slow_pipe <= {slow_pipe[0], slow};

  assign slow_sync = slow_pipe[1];

  // search sequencer
  state_t state;
  logic [10:0] timer;
  logic [7:0] code_reg;
  logic [7:0] trial;
  logic [4:0] mult_reg;
  logic [1:0] win_reg;
  logic gate;
  logic run;
  logic [2:0] highs;
  logic [12:0] count;

  logic [12:0] target;
  logic [10:0] window_last;
  logic too_fast;
  logic [7:0] decided;
  logic [10:0] next_wait;

  assign target = 13'(mult_reg) << (2 * win_reg + 2);
  assign window_last = 11'((16 << (2 * win_reg)) - 1);
  assign too_fast = count > target;
  assign decided = too_fast ? code_reg & ~trial : code_reg;

  // Bits 6, 5 and 4 wait longer, because switching 64 or more DAC units
  // disturbs the bias for a few hundred ns.
  assign next_wait = (trial[7] | trial[6] | trial[5]) ? 11'(LONG_WAIT - 1) : 11'(SHORT_WAIT - 1);

  always_ff @(posedge \ref  or negedge search_reset_n)
    if (!search_reset_n) begin
      state <= START;
      timer <= '0;
      code_reg <= '0;
      trial <= '0;
      mult_reg <= '0;
      win_reg <= '0;
      gate <= 1'b0;
      run <= 1'b0;
      highs <= '0;
    end else begin
      case (state)
        START: begin
          mult_reg <= mult;
          win_reg <= win;
          if (mult < 5'd8 || mult > 5'd16) begin
            state <= FAULT;
          end else begin
            state <= WAIT;
            timer <= 11'(SETTLE_CYCLES + SHORT_WAIT - 1);
            code_reg <= 8'h80;
            trial <= 8'h80;
            run <= 1'b1;
          end
        end

        WAIT:
          if (timer == 0) begin
            state <= GATE;
            timer <= window_last;
            gate <= 1'b1;
          end else begin
            timer <= timer - 1'b1;
          end

        GATE:
          if (timer == 0) begin
            state <= HOLD;
            timer <= 11'(HOLD_CYCLES - 1);
            gate <= 1'b0;
          end else begin
            timer <= timer - 1'b1;
          end

        // The count comes from the cnt_clk domain and stops within four
        // cnt_clk cycles of the gate closing, inside the hold for a DCO above
        // 400 MHz, so its read is a timing exception (false path from the
        // counter to ref).
        HOLD:
          if (timer != 0) begin
            timer <= timer - 1'b1;
          end else if (!trial[0]) begin
            state <= WAIT;
            timer <= next_wait;
            code_reg <= decided | (trial >> 1);
            trial <= trial >> 1;
          end else begin
            // Take ERR from the result before its step to the fast side, where
            // 0 means the speed is unknown and 255 that no code is fast enough.
            if (decided == 8'h00 || decided == 8'hff) begin
              state <= FAULT;
              code_reg <= decided;
              run <= 1'b0;
            end else if (&decided[3:0]) begin
              state <= CARRY;
              timer <= 11'(CARRY_WAIT - 1);
              code_reg <= decided + 1'b1;
            end else begin
              state <= LOCK;
              timer <= 11'(BLANK_CYCLES + SLOW_SYNC);
              code_reg <= decided + 1'b1;
            end
          end

        // Bits 0 to 3 have no charge return, so a step that carries out of
        // bit 3 kicks the DAC bias for 100 to 150 ns, and injection waits.
        CARRY:
          if (timer != 0) begin
            timer <= timer - 1'b1;
          end else begin
            state <= LOCK;
            timer <= 11'(BLANK_CYCLES + SLOW_SYNC);
          end

        // Count pulses from the first rising edge after inj_en rises. The
        // samples of pulses 1 to 32 are ignored, since the acquisition may take
        // 30. Eight high samples in a row, the last from pulse p, step the code
        // up at edge p + 2 and drop LOCKED. LOCKED rises again 44 cycles later,
        // and counting restarts with the pulse after that edge. A step asked at
        // code 255 ends in the fault state instead, with the code kept.
        LOCK:
          if (timer != 0) begin
            timer <= timer - 1'b1;
          end else if (!slow_sync) begin
            highs <= '0;
          end else if (highs != 3'(SLOW_RUN - 1)) begin
            highs <= highs + 1'b1;
          end else if (code_reg == 8'hff) begin
            state <= FAULT;
            run <= 1'b0;
          end else begin
            state <= STEP;
            timer <= 11'(STEP_WAIT - 1);
            code_reg <= code_reg + 1'b1;
            highs <= '0;
          end

        STEP:
          if (timer != 0) begin
            timer <= timer - 1'b1;
          end else begin
            state <= LOCK;
            timer <= 11'(SLOW_SYNC);
          end

        default: ;
      endcase
    end

  // Change inj_en only on a falling edge of ref, so the pulse generator never
  // emits a runt. INJ_IN is asynchronous and passes two flops on that edge.
  // The sequencer's reset does not clear inject, so a MANUAL raised while
  // locked also ends the injection on a falling edge.
  logic inject;
  logic [1:0] manual_pipe;
  logic manual_inject;

  always_ff @(negedge \ref  or negedge reset_n)
    if (!reset_n) inject <= 1'b0;
    else inject <= state == LOCK || state == STEP;

  always_ff @(negedge \ref  or negedge reset_n)
    if (!reset_n) manual_pipe <= 2'b00;
    else manual_pipe <= {manual_pipe[0], manual & inj_in};

  assign manual_inject = manual_pipe[1];

  // count cnt_clk over the window
  logic gate_meta, gate_sync;
  logic [3:0] count_low;
  logic [3:0] count_mid;
  logic [4:0] count_high;
  logic carry_low, carry_mid;

  // The gate enters through two flops (a false path from ref), which carry both
  // of its edges, and its synchronized rising edge clears the counter, so one
  // count covers the W ref cycles of the window.
  // Reset release needs no synchronizer here. cnt_clk can run at the release
  // (in MANUAL with INJ_IN low), but the gate is low then, so every flop loads
  // the value it was reset to.
  always_ff @(posedge cnt_clk or negedge reset_n)
    if (!reset_n) begin
      gate_meta <= 1'b0;
      gate_sync <= 1'b0;
      count_low <= '0;
      count_mid <= '0;
      count_high <= '0;
      carry_low <= 1'b0;
      carry_mid <= 1'b0;
    end else begin
      gate_meta <= gate;
      gate_sync <= gate_meta;
      if (gate_meta && !gate_sync) begin
        count_low <= '0;
        count_mid <= '0;
        count_high <= '0;
        carry_low <= 1'b0;
        carry_mid <= 1'b0;
      end else begin
        // Register the carries between the three segments, so that no
        // incrementer is longer than five bits at 2.0 ns on the slow corner.
        if (gate_sync) count_low <= count_low + 1'b1;
        carry_low <= gate_sync & (&count_low);
        count_mid <= count_mid + 4'(carry_low);
        carry_mid <= carry_low & (&count_mid);
        count_high <= count_high + 5'(carry_mid);
      end
    end

  assign count = {count_high, count_mid, count_low};

  // drive outputs
  assign code = !en ? 8'h00 : manual ? code_in : code_reg;
  assign inj_en = en & (inject | manual_inject);
  assign div_en = en & !inject & (manual ? !manual_inject : run);
  assign locked = en & !manual & inject & (state == LOCK);
  assign err = en & !manual & (state == FAULT);

endmodule
