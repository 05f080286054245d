// Kilvane sequencer quick check
`timescale 1ns / 1ps

module kilvane_ctrl_tb;

  logic       clk = 1'b0, clk_on = 1'b1, en, cmp = 1'b0;
  logic       run, pre_mid, pre_high, mil, strobe, ss_byp, ready;
  logic [4:0] code;
  int         target, failures = 0, strobes = 0;
  realtime    t_en, t_run, t_ready, t_open, t_strobe = -1e9, t_move = -1e9, guard = 1e9;

  kilvane_ctrl dut (.*);

  // Run a 1 MHz clock that the test can stop
  always #500 if (clk_on) clk = !clk;

  // Answer like an OTA whose offset needs code target
  // OUT is valid only after a full cycle with the preset open, so a short cycle reads as a failure.
  always @(negedge pre_mid) t_open = $realtime;
  always @(posedge strobe) begin
    strobes++;
    t_strobe = $realtime;
    guard = ($realtime - t_move < guard) ? $realtime - t_move : guard;
    if (pre_mid || $realtime - t_open < 999) begin
      $display("  FAIL strobe at %0t ns with the preset open for %0t ns", $realtime, $realtime - t_open);
      failures++;
    end
    cmp = code <= target;
  end

  // Track the distance between a strobe and any control on OUT
  always @(pre_mid or pre_high or run or code) begin
    t_move = $realtime;
    guard = ($realtime - t_strobe < guard) ? $realtime - t_strobe : guard;
  end

  always @(posedge run) t_run = $realtime;
  always @(posedge ready) t_ready = $realtime;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      $display("  FAIL %s", what);
      failures++;
    end
  endtask

  task automatic calibrate(input int offset, input realtime phase);
    target = offset;
    strobes = 0;
    #(phase) en = 1'b1;
    t_en = $realtime;
    wait (ready === 1'b1);
    #2000;
    $display("target %0d: code %0d, %0d strobes, run after %0.1f us, ready after %0.1f us",
             target, code, strobes, (t_run - t_en) / 1000, (t_ready - t_en) / 1000);
    check(code == target, "code");
    check(strobes == 5, "five strobes");
    check(t_ready - t_run == 12000, "ready 12 cycles after release");
    check(mil && ss_byp && !pre_mid && !pre_high, "regulating controls");

    // Drop EN in the middle of a cycle
    #(337) en = 1'b0;
    #1;
    check({run, pre_mid, pre_high, mil, strobe, ss_byp, ready, code} === '0, "off at once after EN low");
    #3000;
  endtask

  initial begin
    $display("reset with the clock running");
    #1 en = 1'b0;
    #2300;
    check({run, pre_mid, pre_high, mil, strobe, ss_byp, ready, code} === '0, "known and off after reset");

    $display("calibrate at six offsets");
    calibrate(16, 0);
    calibrate(23, 120);
    calibrate(7, 610);
    calibrate(0, 999);
    calibrate(31, 1);
    calibrate(15, 450);
    $display("closest control move to a strobe: %0.0f ns", guard);
    check(guard >= 500, "half a cycle around each strobe");

    $display("enable with the clock stopped");
    wait (clk == 1'b0);
    clk_on = 1'b0;
    #700 en = 1'b1;
    #20000;
    check(!run && !ready && !pre_mid && !strobe, "held without a clock");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
