// Kilvane calibration logic testbench
`timescale 1ns / 1ps

module kilvane_ctrl_tb;

  // Clock and sequence, in rising edges after EN
  localparam realtime PERIOD = 1000.0;
  localparam realtime HALF = PERIOD / 2;
  localparam int MID_CODE = 16;
  localparam int TOP_CODE = 31;
  localparam int STROBES = 5;
  localparam int FIRST_STROBE_EDGE = 5;
  localparam int LAST_STROBE_EDGE = 13;
  localparam int RUN_EDGE = 15;
  localparam int READY_EDGE = 27;
  localparam string SEQUENCE_RISES = "5@11 1@14 1@14 1@15 1@27 1@27";
  localparam int SETTLE_EDGES = 35;
  localparam realtime TIME_LIMIT = 20e6;

  // Retry cases set LIMIT and look at the controls at fixed phases of each cycle
  localparam realtime LIMIT_PHASE = 300.0;
  localparam realtime LOOK_PHASE = 600.0;

  // Analog model, its trim step between the corners' 1.07 and 1.49 mV
  // OUT gains 6.5 mV/us for each unit of differential residual, and a code is two units.
  localparam real STEP_MV = 1.1;
  localparam real UNIT_MV_PER_NS = 6.5e-3;
  localparam real VMID_MV = 1270.0;
  localparam real HIGH_MV = 2800.0;
  localparam real SWING_MV = 500.0;

  // Comparator
  // The latch resets while its strobe is low and the set-reset stage holds Q, so the model
  // has an offset and no hysteresis. Q is unknown until the first decision.
  localparam real COMPARATOR_OFFSET_MV = 0.4;
  localparam realtime DECISION_NS = 5.0;

  typedef enum int {
    CODE, RESIDUAL, STROBE_COUNT, SEQUENCE, REGULATING, GUARD, INTEGRATION, PRESETS,
    OFF, STOPPED, GLITCH, RETRY, TRIM_KEPT, WATCHDOG, CHECKS
  } check_t;

  logic clk = 1'b0, clock_on = 1'b1, en, cmp = 1'bx, limit = 1'b0;
  wire run, pre_mid, pre_high, mil, strobe, ss_byp, ready;
  wire [4:0] code;
  wire [11:0] outputs = {run, pre_mid, pre_high, mil, strobe, ss_byp, ready, code};
  wire preset = pre_mid | pre_high;

  int failures = 0, failed[CHECKS];
  real offset_mv = 0.0, out_mv = VMID_MV, slope = 0.0;
  realtime out_time = 0.0, opened = 0.0;
  wire [5:0] controls = {pre_mid, pre_high, mil, run, ss_byp, ready};
  logic [5:0] controls_before = '0;
  int edges = 0, strobes = 0, rises[6], rise_edges[6];
  realtime run_at = 0.0, ready_at = 0.0, high_fell = 0.0;
  realtime last_strobe = -1e9, last_move = -1e9, closest = 1e9;
  bit frozen = 1'b0;
  check_t frozen_check = STOPPED;
  int calibrations = 0, retries = 0;
  int stop_edges[13] = '{0, 1, 2, 3, 4, 5, 6, 9, 13, 14, 15, 20, 27};
  realtime high_glitches[6][2] = '{'{130, 30}, '{100, 300}, '{350, 300}, '{900, 300}, '{600, 700},
                                   '{480, 990}};
  int calibration_limits[2] = '{13, 16};
  string regulating_cases[7][3] = '{
      '{"held, retried while it lasts", "H50 L31", "R4 O16 P1 S4 O16 P1 S4 O16 P1 S12 R6"},
      '{"removed in the wait", "H10 L29", "R4 O16 P1 S12 R6"},
      '{"removed in the soft start", "H22 L20", "R4 O16 P1 S12 R9"},
      '{"one cycle", "H1 L8", "R9"},
      '{"two cycles", "H2 L35", "R4 O16 P1 S12 R4"},
      '{"alternating cycles", "H1 L1 H1 L1 H1 L4", "R9"},
      '{"pulses shorter than a cycle", "L1 i1 L2 e1 L2 e1 L1 e1 L1 i1 e1 L4", "R17"}};
  string soft_start_cases[4][3] = '{
      '{"three cycles in the soft start", "L1 H3 L12", "S10 R6"},
      '{"four cycles in the soft start", "L1 H4 L35", "S7 O16 P1 S12 R4"},
      '{"three cycles before ready and one after", "L6 H3 L35", "S10 R1 O16 P1 S12 R4"},
      '{"pulses shorter than a cycle in the soft start", "i4 L1 e1 L1 e1 L8", "S10 R6"}};
  string dropped_cases[3][3] = '{
      '{"EN dropped in the wait", "H10", "R4 O6"},
      '{"EN dropped in the high preset", "H4 L17", "R4 O16 P1"},
      '{"EN dropped in the soft start after a retry", "H4 L20", "R4 O16 P1 S3"}};
  realtime low_glitches[8][3] = '{'{4, 130, 30}, '{7, 130, 30}, '{7, 600, 300}, '{11, 100, 700},
                                  '{11, 650, 700}, '{20, 300, 950}, '{30, 250, 30}, '{30, 800, 400}};

  kilvane_ctrl dut (.*);

  // Run a clock that the test can stop high or low
  // Count the rising edges after EN before the edge itself, so that a process woken by the
  // edge already sees its number.
  always #(HALF)
    if (clock_on) begin
      if (!clk && en === 1'b1) edges++;
      clk = !clk;
    end

  // Count failures by check
  task automatic fail(input check_t check, input string what);
    failures++;
    failed[check]++;
    if (failed[check] <= 5)
      $display("  FAIL %s: %s (at %0.1f us)", check.name(), what, $realtime / 1000);
  endtask

  // Residual of the OTA in code steps
  // The half unit adds to FOLD_B while RUN is low and to FOLD_A once it is high.
  function automatic real residual_codes();
    return offset_mv / STEP_MV - (real'(code) - MID_CODE) + (run === 1'b1 ? -0.25 : 0.25);
  endfunction

  // Predict the search from the model's own numbers
  function automatic int expected_code();
    real threshold = COMPARATOR_OFFSET_MV / (2.0 * UNIT_MV_PER_NS * PERIOD);
    int found = $rtoi($floor(MID_CODE + offset_mv / STEP_MV + 0.25 - threshold));
    return found < 0 ? 0 : found > TOP_CODE ? TOP_CODE : found;
  endfunction

  // Spread offsets over the codes, a fixed fraction of a step from each decision
  function automatic real spread(input int index);
    return STEP_MV * ((index * 11) % (TOP_CODE + 1) - MID_CODE + 0.2 + 0.1 * (index % 4));
  endfunction

  // Integrate OUT up to now
  task automatic integrate_out;
    if (slope != 0.0) begin
      out_mv += slope * ($realtime - out_time);
      if (out_mv > VMID_MV + SWING_MV) out_mv = VMID_MV + SWING_MV;
      if (out_mv < VMID_MV - SWING_MV) out_mv = VMID_MV - SWING_MV;
    end
    out_time = $realtime;
  endtask

  // Follow the presets, the trim and the release on OUT
  always @(pre_mid or pre_high or run or code) begin
    integrate_out();
    slope = 0.0;
    if (pre_mid === 1'b1 && pre_high === 1'b1) fail(PRESETS, "OUT preset to VMID and high at once");
    if (pre_mid === 1'b1) out_mv = VMID_MV;
    else if (pre_high === 1'b1) out_mv = HIGH_MV;
    else if (run === 1'b0 && ^code !== 1'bx) slope = 2.0 * UNIT_MV_PER_NS * residual_codes();
  end

  always @(negedge preset) opened = $realtime;

  // Decide on the strobe's rising edge
  // OUT holds the residual only after a full cycle with its preset open.
  always @(posedge strobe) begin
    integrate_out();
    strobes++;
    if (run !== 1'b0) fail(REGULATING, "strobe while regulating");
    if (preset !== 1'b0) fail(INTEGRATION, "strobe with OUT preset");
    else if ($realtime - opened < PERIOD - 0.001)
      fail(INTEGRATION, $sformatf("strobe %0.1f ns after the preset opened", $realtime - opened));
    if (^{preset, run, code} === 1'bx) cmp <= #(DECISION_NS) 1'bx;
    else cmp <= #(DECISION_NS) (out_mv - VMID_MV > COMPARATOR_OFFSET_MV);
  end

  // Keep every control on OUT half a cycle from a strobe's rising edge
  // The falling edge is where the decision is sampled and OUT is preset again, so it is exempt.
  task automatic near_strobe(input realtime distance);
    if (distance < closest) closest = distance;
    if (distance < HALF - 0.001)
      fail(GUARD, $sformatf("a control on OUT moved %0.1f ns from a strobe", distance));
  endtask

  always @(posedge strobe)
    if (en === 1'b1) begin
      last_strobe = $realtime;
      near_strobe($realtime - last_move);
    end

  always @(pre_mid or pre_high or run or code)
    if (en === 1'b1) begin
      last_move = $realtime;
      near_strobe($realtime - last_strobe);
    end

  // Hold every output while the clock is stopped or EN glitches
  always @(outputs) if (frozen) fail(frozen_check, $sformatf("outputs moved to %b", outputs));

  // Record the sequence from each rising EN
  always @(posedge en) begin
    edges = 0;
    strobes = 0;
    for (int index = 0; index < 6; index++) begin
      rises[index] = 0;
      rise_edges[index] = -1;
    end
    last_strobe = -1e9;
    last_move = -1e9;
    opened = 1e15;
  end

  always @(negedge en) edges = 0;

  // Count the rises of each control and the edge of the last one
  always @(controls) begin
    for (int index = 0; index < 6; index++)
      if (controls[index] === 1'b1 && controls_before[index] !== 1'b1) begin
        rises[index]++;
        rise_edges[index] = edges;
      end
    controls_before = controls;
  end

  always @(negedge pre_high) high_fell = $realtime;
  always @(negedge run) if (en === 1'b1) retries++;
  always @(posedge run) run_at = $realtime;
  always @(posedge ready) ready_at = $realtime;

  // Rises and last rising edge of pre_mid, pre_high, mil, run, ss_byp and ready
  function automatic string sequence_rises();
    string text = "";
    for (int index = 5; index >= 0; index--)
      text = {text, $sformatf("%0d@%0d", rises[index], rise_edges[index]), index > 0 ? " " : ""};
    return text;
  endfunction

  task automatic wait_edges(input int count);
    while (edges < count) @(posedge clk);
  endtask

  // Raise EN at a phase after a rising edge
  task automatic enable(input real offset, input realtime phase);
    offset_mv = offset;
    @(posedge clk);
    #(phase) en = 1'b1;
  endtask

  // Check a calibration against the model once it has settled
  task automatic check_calibration(input string label, input bit timed);
    real target, residual;
    int expected;
    wait_edges(SETTLE_EDGES);
    #(HALF / 2);
    calibrations++;
    target = MID_CODE + offset_mv / STEP_MV;
    expected = expected_code();
    residual = target - 0.25 - real'(code);
    $display("%s: offset %0.2f mV, code %0d of %0d, residual %0.2f mV, %0d strobes", label, offset_mv,
             code, expected, residual * STEP_MV, strobes);

    if (code !== expected) fail(CODE, $sformatf("code %0d, expected %0d", code, expected));
    if (target + 0.25 >= 0.0 && target + 0.25 < TOP_CODE + 1.0 && (residual > 0.5 || residual < -0.5))
      fail(RESIDUAL, $sformatf("residual %0.2f of a step while regulating", residual));
    if (strobes != STROBES) fail(STROBE_COUNT, $sformatf("%0d strobes", strobes));
    if (sequence_rises() != SEQUENCE_RISES)
      fail(SEQUENCE, $sformatf("rises@edges of pre_mid, pre_high, mil, run, ss_byp, ready %s, not %s",
                               sequence_rises(), SEQUENCE_RISES));
    if (high_fell != run_at) fail(SEQUENCE, "the high preset did not open with the release");
    if (timed && ready_at - run_at != (READY_EDGE - RUN_EDGE) * PERIOD)
      fail(SEQUENCE, $sformatf("ready %0.0f ns after the release", ready_at - run_at));
    if ({run, mil, ss_byp, ready, pre_mid, pre_high, strobe} !== 7'b1111000)
      fail(REGULATING, $sformatf("regulating controls %b", outputs));
  endtask

  // Drop EN and check that every output is off at once and stays off
  task automatic drop(input realtime hold);
    en = 1'b0;
    #1;
    if (outputs !== '0) fail(OFF, $sformatf("outputs %b 1 ns after EN fell", outputs));
    frozen_check = OFF;
    frozen = 1'b1;
    #(hold - 1);
    frozen = 1'b0;
  endtask

  task automatic calibrate(input real offset, input realtime phase, input string label);
    enable(offset, phase);
    check_calibration(label, 1'b1);
    #(HALF * 0.674);
    drop(3 * PERIOD);
  endtask

  // Spell out runs such as "R4 O16 P1" as one letter a cycle
  function automatic string spell(input string runs);
    string text = "";
    byte letter = 0;
    int count = 0;
    for (int index = 0; index <= runs.len(); index++) begin
      byte character = index < runs.len() ? runs[index] : " ";
      if (character >= "0" && character <= "9") count = 10 * count + character - "0";
      else if (character != " ") letter = character;
      else if (letter != 0) begin
        repeat (count) text = $sformatf("%s%c", text, letter);
        letter = 0;
        count = 0;
      end
    end
    return text;
  endfunction

  // Controls expected in each state of the release
  // The letters are O for off with the code kept, P for the high preset, S for the soft start and
  // R for regulating. The bits follow the controls vector, pre_mid first.
  function automatic logic [5:0] state_controls(input byte state);
    case (state)
      "O": return 6'b000000;
      "P": return 6'b011000;
      "S": return 6'b001100;
      "R": return 6'b001111;
      default: $fatal(1, "no state '%c' in an expected sequence", state);
    endcase
  endfunction

  // Set LIMIT and check the controls once a cycle from a rising edge
  // A drive is spelled in letters as well: L low, H high, i a pulse from 350 to 550 ns that misses
  // both edges, and e a pulse from 800 ns across the next rising edge. The task returns in the last
  // cycle, after its check.
  task automatic follow(input string label, input string drive, input string expected);
    string levels = spell(drive), states = spell(expected);
    string names[6] = '{"ready", "ss_byp", "run", "mil", "pre_high", "pre_mid"};
    logic [5:0] previous = controls, want;
    logic [4:0] kept = code;
    int rises_before[6], wanted_rises[6], strobes_before = strobes, retries_before = retries;
    realtime start;
    if (levels.len() != states.len())
      $fatal(1, "%s: %0d cycles of LIMIT against %0d expected", label, levels.len(), states.len());
    if (code !== expected_code())
      fail(CODE, $sformatf("%s: code %0d at the start, expected %0d", label, code, expected_code()));
    foreach (rises[index]) begin
      rises_before[index] = rises[index];
      wanted_rises[index] = 0;
    end

    for (int cycle = 0; cycle < states.len(); cycle++) begin
      if (cycle > 0) @(posedge clk);
      start = $realtime;

      // Drive LIMIT
      #(LIMIT_PHASE);
      case (levels[cycle])
        "L": limit = 1'b0;
        "H": limit = 1'b1;
        "i": begin
          limit = 1'b0;
          #(50) limit = 1'b1;
          #(200) limit = 1'b0;
        end
        "e": limit = 1'b0;
        default: $fatal(1, "no LIMIT drive '%c'", levels[cycle]);
      endcase

      // Check the controls and the kept code
      #(start + LOOK_PHASE - $realtime);
      want = state_controls(states[cycle]);
      for (int index = 0; index < 6; index++) if (want[index] && !previous[index]) wanted_rises[index]++;
      previous = want;
      if (controls !== want)
        fail(RETRY, $sformatf("%s, cycle %0d: pre_mid, pre_high, mil, run, ss_byp, ready %b, not %b (%c)",
                              label, cycle, controls, want, states[cycle]));
      if (code !== kept) fail(TRIM_KEPT, $sformatf("%s, cycle %0d: code %0d, not %0d", label, cycle, code, kept));
      if (cycle > 0 && states[cycle] == "S" && states[cycle - 1] == "P" && high_fell != run_at)
        fail(RETRY, $sformatf("%s, cycle %0d: the high preset did not open with the release", label, cycle));
      if (levels[cycle] == "e") #(start + 800 - $realtime) limit = 1'b1;
    end

    // Compare the edges seen with the sequence
    for (int index = 0; index < 6; index++)
      if (rises[index] - rises_before[index] != wanted_rises[index])
        fail(RETRY, $sformatf("%s: %s rose %0d times, not %0d", label, names[index],
                              rises[index] - rises_before[index], wanted_rises[index]));
    if (strobes != strobes_before)
      fail(TRIM_KEPT, $sformatf("%s: %0d strobes", label, strobes - strobes_before));
    $display("%s: %0d cycles, %0d retries, code %0d kept", label, states.len(), retries - retries_before, kept);
  endtask

  // Stop the clock within a half cycle after an edge, and start it again
  task automatic stop_clock(input realtime hold);
    #(HALF * 0.4);
    clock_on = 1'b0;
    frozen_check = STOPPED;
    frozen = 1'b1;
    #(hold);
  endtask

  task automatic start_clock;
    frozen = 1'b0;
    clock_on = 1'b1;
  endtask

  task automatic finish;
    check_t check;
    $display("%0d calibrations checked, closest move of a control on OUT to a strobe %0.0f ns", calibrations,
             closest);
    for (int index = 0; index < CHECKS; index++) begin
      check = check_t'(index);
      if (failed[index] > 0) $display("  %s: %0d failures", check.name(), failed[index]);
    end
    $display("failures = %0d", failures);
    $finish(0);
  endtask

  initial begin
    #(TIME_LIMIT);
    fail(WATCHDOG, "the bench ran past its simulated time limit");
    finish();
  end

  initial begin
    int stop_edge, glitch_edge;
    bit holds_strobe;
    realtime phase, width;

    $display("logic bench: trim step %0.2f mV, comparator offset %0.2f mV at OUT, clock period %0.0f ns",
             STEP_MV, COMPARATOR_OFFSET_MV, PERIOD);

    // Reset with the clock running
    #1 en = 1'b0;
    #2300;
    if (outputs !== '0) fail(OFF, $sformatf("outputs %b after reset", outputs));

    // Sweep the offset across and beyond the trim's reach
    // The sweep's step is 0.66 of a code, and every target inside the reach stays at least 0.09 of
    // a step from a decision threshold, well clear of the comparator's offset of 0.03.
    $display("offset sweep");
    for (int index = 0; index < 55; index++)
      calibrate(-19.8 + 0.73 * index, 37.0 + (index * 173) % 430, $sformatf("sweep %0d", index));

    // Drop EN at every half cycle, then calibrate again
    $display("EN dropped at every half cycle");
    for (int half = 0; half < 2 * (READY_EDGE + 3); half++) begin
      enable(spread(half), 230.0);
      #(137.0 + half * HALF);
      $display("EN dropped %0.2f cycles after it rose", (137.0 + half * HALF) / PERIOD);
      drop(2 * PERIOD);
      calibrate(spread(half + 7), 410.0, "  enabled again");
    end

    // Stop the clock high and low, before EN and at steps of the sequence
    // A clock stopped high in a strobe's cycle holds the strobe high, because the strobe is the gated
    // clock. The comparator has decided on the rising edge by then, and no second edge appears.
    $display("clock stopped");
    for (int level = 1; level >= 0; level--)
      foreach (stop_edges[index]) begin
        stop_edge = stop_edges[index];
        holds_strobe = level && stop_edge >= FIRST_STROBE_EDGE && stop_edge <= LAST_STROBE_EDGE
            && stop_edge % 2 == 1;
        if (stop_edge == 0) begin
          offset_mv = spread(index + 3 * level);
          if (level) @(posedge clk);
          else @(negedge clk);
          stop_clock(PERIOD);
          en = 1'b1;
          #(20 * PERIOD);
        end else begin
          enable(spread(index + 3 * level), 230.0);
          wait_edges(stop_edge);
          if (!level) @(negedge clk);
          stop_clock(20 * PERIOD);
        end
        $display("clock stopped %s after edge %0d: outputs %b", level ? "high" : "low", stop_edge, outputs);
        if (strobe !== holds_strobe) fail(STOPPED, $sformatf("strobe %b with the clock stopped", strobe));
        start_clock();
        check_calibration("  clock started again", stop_edge < RUN_EDGE || stop_edge >= READY_EDGE);
        #(HALF * 0.674);
        drop(3 * PERIOD);
      end

    // Drop EN with the clock stopped high during a strobe
    enable(spread(5), 230.0);
    wait_edges(9);
    stop_clock(5 * PERIOD);
    frozen = 1'b0;
    $display("EN dropped with the clock stopped and the strobe high");
    if (strobe !== 1'b1) fail(STOPPED, "no strobe with the clock stopped high after edge 9");
    drop(2 * PERIOD);
    clock_on = 1'b1;
    #(3 * PERIOD);
    calibrate(spread(6), 480.0, "  enabled again");

    // Pulse EN high from low for less than a cycle
    // Each pulse holds at most one rising edge, which reaches only the synchroniser's first stage.
    $display("EN glitches from low");
    foreach (high_glitches[index]) begin
      phase = high_glitches[index][0];
      width = high_glitches[index][1];
      offset_mv = spread(index);
      @(posedge clk);
      #(phase);
      frozen_check = GLITCH;
      frozen = 1'b1;
      en = 1'b1;
      #(width) en = 1'b0;
      #(3 * PERIOD);
      frozen = 1'b0;
      $display("EN high for %0.0f ns from %0.0f ns after a rising edge: outputs %b", width, phase, outputs);
      if (outputs !== '0) fail(GLITCH, $sformatf("outputs %b after a glitch", outputs));
    end
    calibrate(spread(9), 290.0, "  enabled after the glitches");

    // Pulse EN low for less than a cycle while searching and regulating
    $display("EN glitches from high");
    foreach (low_glitches[index]) begin
      glitch_edge = low_glitches[index][0];
      phase = low_glitches[index][1];
      width = low_glitches[index][2];
      enable(spread(index + 11), 230.0);
      wait_edges(glitch_edge);
      #(phase) en = 1'b0;
      #1;
      if (outputs !== '0) fail(OFF, $sformatf("outputs %b 1 ns into a glitch", outputs));
      #(width - 1) en = 1'b1;
      $display("EN low for %0.0f ns from %0.0f ns after edge %0d", width, phase, glitch_edge);
      offset_mv = spread(index + 17);
      check_calibration("  restarted", 1'b1);
      #(HALF * 0.674);
      drop(3 * PERIOD);
    end

    // Hold LIMIT through calibration, and on into the soft start for three counted cycles
    // LIMIT counts only while run is high, so neither case may retry or change the code.
    $display("LIMIT during calibration");
    foreach (calibration_limits[index]) begin
      limit = 1'b1;
      enable(spread(index + 23), 230.0);
      wait_edges(calibration_limits[index]);
      #(LIMIT_PHASE) limit = 1'b0;
      check_calibration($sformatf("  LIMIT from before EN to edge %0d", calibration_limits[index]), 1'b1);
      #(HALF * 0.674);
      drop(3 * PERIOD);
    end

    // Short OUT while regulating
    // The synchroniser delays LIMIT by two edges, so two cycles of it retry at the fourth edge.
    $display("retry while regulating");
    foreach (regulating_cases[index]) begin
      enable(spread(index + 29), 230.0);
      check_calibration("  calibrated", 1'b1);
      @(posedge clk);
      follow($sformatf("  %s", regulating_cases[index][0]), regulating_cases[index][1],
             regulating_cases[index][2]);
      #(HALF * 0.274);
      limit = 1'b0;
      drop(3 * PERIOD);
    end

    // Short OUT in the soft start, from edge 17 with ready due at edge 27
    $display("retry in the soft start");
    foreach (soft_start_cases[index]) begin
      enable(spread(index + 37), 230.0);
      wait_edges(RUN_EDGE + 2);
      follow($sformatf("  %s", soft_start_cases[index][0]), soft_start_cases[index][1],
             soft_start_cases[index][2]);
      #(HALF * 0.274);
      limit = 1'b0;
      drop(3 * PERIOD);
    end

    // Drop EN in each state of a retry with LIMIT still high, then calibrate afresh
    $display("EN dropped during a retry");
    foreach (dropped_cases[index]) begin
      enable(spread(index + 43), 230.0);
      check_calibration("  calibrated", 1'b1);
      @(posedge clk);
      follow($sformatf("  %s", dropped_cases[index][0]), dropped_cases[index][1], dropped_cases[index][2]);
      limit = 1'b1;
      drop(3 * PERIOD);
      limit = 1'b0;
      calibrate(spread(index + 47), 350.0, "  enabled again");
    end

    finish();
  end

endmodule
