// Kilvane calibration sequencer
`timescale 1ns / 1ps

module kilvane_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,
    input  logic       limit,
    output logic       run,
    output logic       pre_mid,
    output logic       pre_high,
    output logic       mil,
    output logic       strobe,
    output logic       ss_byp,
    output logic       ready,
    output logic [4:0] code
);

  // Step numbers count rising edges from the first preset (step 1)
  localparam logic [4:0] LAST_BIT = 5'd11;
  localparam logic [4:0] PRESET_HIGH = 5'd12;
  localparam logic [4:0] RELEASE = 5'd13;
  localparam logic [4:0] SETTLED = 5'd25;

  // Cycles of LIMIT that start a retry, and the wait before the release runs again
  localparam int LIMIT_CYCLES_REGULATING = 2;
  localparam int LIMIT_CYCLES_SOFT_START = 4;
  localparam int RETRY_CYCLES = 16;

  logic       en_meta, en_sync;
  logic       limit_meta, limit_sync, limit_counts, retry, waiting;
  logic [$clog2(LIMIT_CYCLES_SOFT_START)-1:0] limit_cycles;
  logic [$clog2(RETRY_CYCLES)-1:0] wait_cycle;
  logic [4:0] step, step_next;
  logic       preset_first, integrate, resolve, decided;
  logic       strobe_gate, preset_late;
  logic [4:0] trial;

  // Synchronise EN
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end

  // Synchronise LIMIT
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      limit_meta <= 1'b0;
      limit_sync <= 1'b0;
    end else begin
      limit_meta <= limit;
      limit_sync <= limit_meta;
    end

  // Count the cycles of LIMIT while the loop runs
  // A count begun in the soft start carries on after ready rises, and two cycles then suffice.
  assign limit_counts = run && limit_sync;
  assign retry = limit_counts
      && limit_cycles >= (ready ? LIMIT_CYCLES_REGULATING : LIMIT_CYCLES_SOFT_START) - 1;

  always_ff @(posedge clk or negedge en)
    if (!en) limit_cycles <= '0;
    else if (limit_counts && !retry) limit_cycles <= limit_cycles + 1'b1;
    else limit_cycles <= '0;

  // Time the retry's wait
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      waiting    <= 1'b0;
      wait_cycle <= '0;
    end else begin
      waiting    <= retry || (waiting && wait_cycle != RETRY_CYCLES - 1);
      wait_cycle <= waiting ? wait_cycle + 1'b1 : '0;
    end

  // Count steps, saturating once settled
  // A retry parks the count at zero, where no control decodes and the code stays as it is, and
  // the end of the wait restarts it at the high preset.
  always_comb
    if (retry) step_next = '0;
    else if (waiting) step_next = wait_cycle == RETRY_CYCLES - 1 ? PRESET_HIGH : '0;
    else if (en_sync && step != SETTLED) step_next = step + 5'd1;
    else step_next = step;

  // Register every rising-edge control from the next step
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      step         <= '0;
      preset_first <= 1'b0;
      integrate    <= 1'b0;
      resolve      <= 1'b0;
      decided      <= 1'b0;
      pre_high     <= 1'b0;
      mil          <= 1'b0;
      run          <= 1'b0;
      ss_byp       <= 1'b0;
      ready        <= 1'b0;
    end else begin
      step         <= step_next;
      preset_first <= step_next == 5'd1;
      integrate    <= !step_next[0] && step_next >= 5'd2 && step_next < LAST_BIT;
      resolve      <= step_next[0] && step_next >= 5'd3 && step_next <= LAST_BIT;
      decided      <= step_next[0] && step_next >= 5'd3 && step_next < LAST_BIT;
      pre_high     <= step_next == PRESET_HIGH;
      mil          <= step_next >= PRESET_HIGH;
      run          <= step_next >= RELEASE;
      ss_byp       <= step_next >= SETTLED;
      ready        <= step_next >= SETTLED;
    end

  // Sample the decision and move the trial on the falling edge
  always_ff @(negedge clk or negedge en)
    if (!en) begin
      strobe_gate <= 1'b0;
      preset_late <= 1'b0;
      trial       <= '0;
      code        <= '0;
    end else begin
      strobe_gate <= integrate;
      preset_late <= decided;
      if (preset_first) begin
        trial <= 5'b10000;
        code  <= 5'b10000;
      end else if (resolve) begin
        trial <= trial >> 1;
        code  <= (cmp ? code : code & ~trial) | (trial >> 1);
      end
    end

  // Gate the clock and the preset without glitches
  // The gate changes only while clk is low, and the two preset terms change on opposite edges.
  // EN low clears the gate at once and may cut a strobe short, which the comparator takes as a reset.
  assign strobe  = clk & strobe_gate;
  assign pre_mid = preset_first | (preset_late & decided);

endmodule

// Co-simulation view: one input vector and one output vector, most significant bit first
// Compile it alone as the top (iverilog -g2012 -s kilvane_ctrl_cosim), because ivlng drives the
// first top-level module that it finds and takes its time step from this file's timescale.
module kilvane_ctrl_cosim (
    input  logic [3:0]  pins_in,
    output logic [11:0] pins_out
);

  kilvane_ctrl ctrl (
      .clk     (pins_in[3]),
      .en      (pins_in[2]),
      .cmp     (pins_in[1]),
      .limit   (pins_in[0]),
      .run     (pins_out[11]),
      .pre_mid (pins_out[10]),
      .pre_high(pins_out[9]),
      .mil     (pins_out[8]),
      .strobe  (pins_out[7]),
      .ss_byp  (pins_out[6]),
      .ready   (pins_out[5]),
      .code    (pins_out[4:0])
  );

endmodule
