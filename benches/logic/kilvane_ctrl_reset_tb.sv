// Kilvane calibration logic reset test
`timescale 1ns / 1ps

module kilvane_ctrl_reset_tb;

  localparam realtime HALF = 500.0;
  localparam int PINS = 12;
  localparam int WAYS = 4;
  localparam int COPIES = 2 * WAYS;

  // Two copies of the logic for each way that EN settles low at power-up
  // Copy 0 sees EN low from the start, copies 1 and 3 see it fall from unknown with the clock low,
  // and copy 2 sees an unknown EN through a rising edge first. Copy 3 never gets a clock.
  // Copies 4 to 7 repeat them with LIMIT high, and LIMIT is unknown in copies 0 to 3.
  // Nothing here initialises an output, and the comparator's output stays unknown because no
  // strobe reaches it.
  logic clk = 1'b0, clock_on = 1'b1, cmp = 1'bx;
  logic [WAYS-1:0] en = 4'bxxx0;
  wire [WAYS-1:0] clocks = {1'b0, clk, clk, clk};
  wire [COPIES-1:0] limits = {{WAYS{1'b1}}, {WAYS{1'bx}}};
  wire [PINS-1:0] pins[COPIES];
  int unknown = 0, failures = 0;

  for (genvar copy = 0; copy < COPIES; copy++) begin : copies
    kilvane_ctrl dut (
        .clk     (clocks[copy % WAYS]),
        .en      (en[copy % WAYS]),
        .cmp     (cmp),
        .limit   (limits[copy]),
        .run     (pins[copy][11]),
        .pre_mid (pins[copy][10]),
        .pre_high(pins[copy][9]),
        .mil     (pins[copy][8]),
        .strobe  (pins[copy][7]),
        .ss_byp  (pins[copy][6]),
        .ready   (pins[copy][5]),
        .code    (pins[copy][4:0])
    );
  end

  always #(HALF) if (clock_on) clk = !clk;

  // Count output bits that are neither 0 nor 1
  function automatic int unknown_bits(input logic [PINS-1:0] bits);
    int count = 0;
    for (int index = 0; index < PINS; index++) if (bits[index] !== 1'b0 && bits[index] !== 1'b1) count++;
    return count;
  endfunction

  // Count the unknown outputs of some copies, and any output left high with EN low
  task automatic check(input string when, input logic [COPIES-1:0] copies);
    int found = 0;
    for (int copy = 0; copy < COPIES; copy++)
      if (copies[copy]) begin
        found += unknown_bits(pins[copy]);
        if (unknown_bits(pins[copy]) == 0 && pins[copy] !== '0) begin
          $display("  FAIL copy %0d has outputs %b with EN low", copy, pins[copy]);
          failures++;
        end
      end
    $display("%s: %0d unknown output bits", when, found);
    unknown += found;
  endtask

  initial begin
    int seen;
    $display("reset test: %0d copies of the logic, EN low from power-up", COPIES);

    // Check that the test sees the unknown state before reset
    #(0.2 * HALF);
    seen = 0;
    for (int copy = 0; copy < COPIES; copy++) if (copy % WAYS != 0) seen += unknown_bits(pins[copy]);
    $display("before EN settles: %0d unknown output bits", seen);
    if (seen == 0) begin
      $display("  FAIL no output is unknown before reset, so the test cannot see an X");
      failures++;
    end

    // Settle EN low with the clock low, and after an unknown rising edge
    #(0.2 * HALF);
    en[1] = 1'b0;
    en[3] = 1'b0;
    #1;
    check("right after EN fell with the clock low", 8'b10101010);
    #(1.4 * HALF - 1);
    en[2] = 1'b0;
    #1;
    check("right after EN fell with the clock high", 8'b01000100);

    // Run the clock for a few cycles
    #(6 * HALF - 1);
    check("after three cycles", 8'b11111111);

    // Stop the clock high, then low
    @(posedge clk);
    #(0.4 * HALF) clock_on = 1'b0;
    #(10 * HALF);
    check("with the clock stopped high", 8'b11111111);
    clock_on = 1'b1;
    @(negedge clk);
    #(0.4 * HALF) clock_on = 1'b0;
    #(10 * HALF);
    check("with the clock stopped low", 8'b11111111);

    $display("unknown_outputs = %0d", unknown);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
