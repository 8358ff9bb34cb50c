// Self-checking testbench of kr_cal_sar around a behavioural amplifier and latch.
`timescale 1ns / 1ps

module sar_rtl_tb;

  localparam int W = 2;
  localparam int B = 4;
  localparam int R = 12;
  localparam real LSB = 0.25;      // mV
  localparam real HALF = 500.0;    // ns, 1 MHz clock
  localparam real PERIOD = 2.0 * HALF;
  localparam int DECISIONS = 9;

  // Sequence positions, counting the first edge that samples ready high as 1
  localparam int SYNC = 2;
  localparam int CAL_RISE_1 = SYNC + W;
  localparam int CAL_FALL_1 = CAL_RISE_1 + 2 + 6 * B;
  localparam int CAL_RISE_2 = CAL_FALL_1 + 1 + R;
  localparam int CAL_FALL_2 = CAL_RISE_2 + 2 + 3 * B;
  localparam int DONE_RISE = CAL_FALL_2 + 1;
  localparam int RUN_EDGES = DONE_RISE + 6;
  localparam int MAX_EDGES = 600;
  localparam int POWERUP_KNOWN = 5;  // edges from power-up to known outputs without rst_n

  // Disturbance applied once in a run
  typedef enum int {
    NO_ACTION,
    READY_LATE,
    READY_FALL,
    RESET_PULSE,
    CAL_UPSET,
    DONE_UPSET,
    STATE_UPSET,
    STATE_UNKNOWN,
    STATE_UPSET_IN_FALL
  } action_t;

  typedef struct packed {
    logic [4:0] low;  // ready sampled low, bit 0 at the latest edge
    int position;     // sequence position, 0 while held in RESET
  } tracker_t;

  logic clk = 1'b0;
  logic rst_n;
  logic ready = 1'b0;
  logic cmp;
  logic [5:0] trim;
  logic cal;
  logic done;

  kr_cal_sar #(
      .W(W),
      .B(B),
      .R(R)
  ) dut (
      .clk  (clk),
      .rst_n(rst_n),
      .ready(ready),
      .cmp  (cmp),
      .trim (trim),
      .cal  (cal),
      .done (done)
  );

  int failures = 0;
  int unknown_outputs = 0;
  int cases = 0;
  int random_seed = 7211;
  string label_now = "reset";

  task automatic fail(input string label, input string message);
    failures++;
    if (failures <= 200) $display("FAIL %s: %s", label, message);
  endtask

  function automatic bit outputs_unknown();
    return (^{trim, cal, done}) === 1'bx;
  endfunction

  // COMPARATOR MODEL
  // The residual includes the half-LSB cell that is on during calibration.
  function automatic logic model_cmp(real vos, int code);
    return (vos - (code - 32) * LSB + LSB / 2.0) > 0.0;
  endfunction

  function automatic int decision_edge(int k);
    return (k < 6) ? CAL_RISE_1 + 2 + (k + 1) * B : CAL_RISE_2 + 2 + (k - 5) * B;
  endfunction

  function automatic int clamp(int value, int low, int high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  function automatic int nearest_code(real vos);
    return $rtoi($floor(32.0 + vos / LSB + 0.5));
  endfunction

  // REFERENCE SEARCH
  // Trial codes of the nine decisions, with an unknown comparator read as 0.
  int trial[DECISIONS];
  int expected_first;
  int expected_final;

  task automatic reference(input real vos_first, input real vos_second, input logic [8:0] unknown,
                           output int first_code, output int final_code);
    int code;
    int bit_weight;
    logic keep_bit;
    code = 32;
    bit_weight = 32;
    for (int k = 0; k < 6; k++) begin
      trial[k] = code;
      keep_bit = unknown[k] ? 1'b0 : model_cmp(vos_first, code);
      code = code - (keep_bit ? 0 : bit_weight) + bit_weight / 2;
      bit_weight = bit_weight / 2;
    end
    first_code = code;
    code = clamp(first_code, 4, 60);
    bit_weight = 4;
    for (int k = 6; k < DECISIONS; k++) begin
      trial[k] = code;
      keep_bit = unknown[k] ? 1'b0 : model_cmp(vos_second, code);
      code = code - (keep_bit ? 0 : bit_weight) + bit_weight / 2;
      bit_weight = bit_weight / 2;
    end
    final_code = code;
    expected_first = first_code;
    expected_final = final_code;
  endtask

  // SEQUENCE MODEL
  // The logic restarts at an edge once ready was sampled low at the three edges from two to four
  // before it, and leaves RESET at an edge two after one that sampled ready high. A reset makes
  // the earlier samples low.
  function automatic tracker_t fresh_tracker();
    tracker_t t;
    t.low = '1;
    t.position = 0;
    return t;
  endfunction

  function automatic tracker_t track(input tracker_t t, input logic ready_high,
                                     input bit reset_before, input bit reset_now,
                                     input bit state_illegal);
    if (reset_before || reset_now) t = fresh_tracker();
    if (!reset_now) begin
      t.low = {t.low[3:0], !ready_high};
      if (state_illegal || &t.low[4:2]) t.position = 0;
      else if (t.position == 0) t.position = t.low[2] ? 0 : SYNC + 1;
      else t.position++;
    end
    return t;
  endfunction

  // Outputs {done, cal, trim} after the edge at a sequence position
  function automatic logic [7:0] expected_outputs(int n);
    int decided;
    logic [5:0] code;
    logic calibrating;
    decided = 0;
    for (int k = 0; k < DECISIONS; k++) if (n >= decision_edge(k)) decided++;
    if (n < CAL_RISE_2 + 2) code = (decided < 6) ? 6'(trial[decided]) : 6'(expected_first);
    else code = (decided < DECISIONS) ? 6'(trial[decided]) : 6'(expected_final);
    calibrating = (n >= CAL_RISE_1 && n < CAL_FALL_1) || (n >= CAL_RISE_2 && n < CAL_FALL_2);
    return {n >= DONE_RISE, calibrating, code};
  endfunction

  // RANDOM DRAWS
  function automatic real draw_fraction();
    return ({$random(random_seed)} % 1000) / 1000.0;
  endfunction

  // Both ends of a pulse stay at least 20 ns from a rising edge.
  function automatic real draw_phase(real periods);
    real phase, end_phase;
    phase = 0.0;
    end_phase = 0.0;
    while (phase < 0.02 || phase > 0.98 || end_phase < 0.02 || end_phase > 0.98) begin
      phase = draw_fraction();
      end_phase = phase + periods - $floor(phase + periods);
    end
    return phase;
  endfunction

  // Offsets keep clear of the code boundaries, where the accuracy check has no single answer.
  function automatic real draw_offset();
    return ($itor(int'({$random(random_seed)} % 3201) - 1600) + 0.3) / 200.0;
  endfunction

  // PULSES
  realtime ready_delay, ready_low, reset_delay, reset_low;
  event ready_fall, ready_rise, reset_pulse;
  bit reset_seen = 1'b0;

  always @(ready_fall) begin
    #(ready_delay) ready = 1'b0;
    #(ready_low) ready = 1'b1;
  end

  always @(ready_rise) #(ready_delay) ready = 1'b1;

  always @(reset_pulse) begin
    #(reset_delay) rst_n = 1'b0;
    reset_seen = 1'b1;
    #1;
    if (trim !== 6'b100000 || cal !== 1'b0 || done !== 1'b0)
      fail(label_now, $sformatf("trim %b cal %b done %b 1 ns after rst_n fell", trim, cal, done));
    #(reset_low - 1.0) rst_n = 1'b1;
  end

  // CALIBRATION RUN
  // inject is the value driven on cmp: at the decision edges marked in unknown_at, or, with
  // inject_between set, at every other edge instead. The action happens once, in the clock
  // period after edge action_edge from reset release.
  task automatic run_case(input string label, input real vos_first, input real vos_second,
                          input logic [8:0] unknown_at, input logic inject,
                          input bit inject_between, input bit check_accuracy,
                          input action_t action, input int action_edge, input real periods,
                          input bit quiet);
    int first_code, final_code;
    int seen_trial[DECISIONS];
    int cal_rise[2], cal_fall[2], done_rise;
    int cal_rise_count, cal_fall_count, done_rise_count;
    int first_seen, final_seen;
    int window_low;
    int edges, after_action, settle, upset_edge;
    int previous_position;
    logic last_cal, last_done;
    logic [7:0] expected;
    bit is_decision, bad_known, acted, upset_now, illegal, restarted;
    bit ready_high, reset_now;
    tracker_t tracker;
    real phase;

    cases++;
    label_now = label;
    reference(vos_first, vos_second, inject_between ? 9'd0 : unknown_at, first_code, final_code);

    // reset with the clock running
    rst_n = 1'b0;
    ready = (action != READY_LATE);
    cmp = 1'bx;
    repeat (3) begin
      #HALF clk = 1'b1;
      #HALF clk = 1'b0;
    end
    #(HALF / 5) rst_n = 1'b1;
    #(HALF - HALF / 5);

    tracker = fresh_tracker();
    reset_seen = 1'b0;
    illegal = 1'b0;
    restarted = 1'b0;
    acted = (action == NO_ACTION);
    after_action = 0;
    upset_edge = -1;
    settle = $rtoi($ceil(periods)) + 6;
    last_cal = cal;
    last_done = done;
    bad_known = 1'b0;
    first_seen = -1;
    cal_rise_count = 0;
    cal_fall_count = 0;
    done_rise_count = 0;
    done_rise = -1;
    for (int k = 0; k < DECISIONS; k++) seen_trial[k] = -1;
    edges = 0;

    while (!(acted && after_action >= settle && tracker.position >= RUN_EDGES)) begin
      if (edges == MAX_EDGES) begin
        fail(label, $sformatf("no lock within %0d edges", MAX_EDGES));
        break;
      end
      for (int k = 0; k < DECISIONS; k++)
        if (decision_edge(k) == tracker.position + 1) seen_trial[k] = trim;

      ready_high = (ready === 1'b1);
      reset_now = !rst_n;
      clk = 1'b1;
      previous_position = tracker.position;
      tracker = track(tracker, ready_high, reset_seen, reset_now, illegal);
      if (acted && previous_position > 0 && tracker.position == 0) restarted = 1'b1;
      reset_seen = 1'b0;
      illegal = 1'b0;
      edges++;
      if (acted) after_action++;

      // EDGE CHECKS
      #1;
      expected = expected_outputs(tracker.position);
      if (outputs_unknown()) begin
        unknown_outputs++;
        bad_known = 1'b1;
      end else if ({done, cal, trim} !== expected)
        fail(label, $sformatf("edge %0d: trim %0d cal %b done %b, expected trim %0d cal %b done %b",
                              edges, trim, cal, done, expected[5:0], expected[6], expected[7]));
      if (cal && !last_cal) begin
        if (cal_rise_count < 2) cal_rise[cal_rise_count] = tracker.position;
        cal_rise_count++;
      end
      if (!cal && last_cal) begin
        if (cal_fall_count < 2) cal_fall[cal_fall_count] = tracker.position;
        if (cal_fall_count == 0) first_seen = trim;
        cal_fall_count++;
      end
      if (done && !last_done) begin
        done_rise = tracker.position;
        done_rise_count++;
      end
      if (!done && last_done && tracker.position != 0)
        fail(label, $sformatf("done fell at edge %0d", edges));
      if (done && cal) fail(label, $sformatf("cal and done both high at edge %0d", edges));
      if (tracker.position < CAL_RISE_1 && trim !== 6'b100000)
        fail(label, $sformatf("trim %0d before the first search, edge %0d", trim, edges));
      if (tracker.position > CAL_FALL_1 && tracker.position < CAL_RISE_2 + 2 &&
          trim !== first_seen[5:0])
        fail(label, $sformatf("trim moved to %0d while re-locking, edge %0d", trim, edges));
      last_cal = cal;
      last_done = done;

      // A restart begins the record again, so the summary below judges the last sequence.
      if (tracker.position == 0) begin
        first_seen = -1;
        cal_rise_count = 0;
        cal_fall_count = 0;
        done_rise_count = 0;
        done_rise = -1;
        for (int k = 0; k < DECISIONS; k++) seen_trial[k] = -1;
      end

      // ACTION
      if (!acted && edges == action_edge) begin
        acted = 1'b1;
        phase = draw_phase(periods);
        case (action)
          READY_LATE: begin
            ready_delay = phase * PERIOD - 1.0;
            ->ready_rise;
          end
          READY_FALL: begin
            ready_delay = phase * PERIOD - 1.0;
            ready_low = periods * PERIOD;
            ->ready_fall;
          end
          RESET_PULSE: begin
            reset_delay = phase * PERIOD - 1.0;
            reset_low = periods * PERIOD;
            ->reset_pulse;
          end
          // The state is upset one period later, while ready is sampled low.
          STATE_UPSET_IN_FALL: begin
            ready_delay = phase * PERIOD - 1.0;
            ready_low = periods * PERIOD;
            ->ready_fall;
            upset_edge = edges + 1;
          end
          default: upset_edge = edges;
        endcase
      end
      upset_now = (edges == upset_edge);

      // latch on the falling edge
      #(HALF - 1) clk = 1'b0;
      is_decision = 1'b0;
      for (int k = 0; k < DECISIONS; k++)
        if (decision_edge(k) == tracker.position + 1 && unknown_at[k]) is_decision = 1'b1;
      if (inject_between) begin
        is_decision = 1'b1;
        for (int k = 0; k < DECISIONS; k++)
          if (decision_edge(k) == tracker.position + 1) is_decision = 1'b0;
      end
      if (is_decision) cmp = inject;
      else cmp = model_cmp(tracker.position >= CAL_FALL_1 ? vos_second : vos_first, trim);

      // Forced values stay in the registers after release until the logic writes them again.
      if (upset_now) begin
        #(HALF / 2);
        case (action)
          CAL_UPSET: force dut.cal = 1'b1;
          DONE_UPSET: force dut.done = 1'b0;
          STATE_UNKNOWN: force dut.state = 3'bx;
          default: force dut.state = 3'd7;
        endcase
        #10;
        release dut.cal;
        release dut.done;
        release dut.state;
        if ((action == CAL_UPSET && cal !== 1'b1) || (action == DONE_UPSET && done !== 1'b0))
          fail(label, "the upset did not take");
        illegal = (action != CAL_UPSET && action != DONE_UPSET);
        #(HALF / 2 - 10);
      end else begin
        #HALF;
      end
    end
    final_seen = trim;

    // RESTART
    if (action == READY_FALL && periods < 2.0 && restarted)
      fail(label, $sformatf("a fall of %.2f periods restarted the sequence", periods));
    if (((action == READY_FALL && periods >= 3.0) || action == RESET_PULSE ||
         action == STATE_UPSET || action == STATE_UNKNOWN || action == STATE_UPSET_IN_FALL) &&
        !restarted)
      fail(label, "no restart");
    if ((action == CAL_UPSET || action == DONE_UPSET) && restarted)
      fail(label, "an output upset restarted the sequence");

    // SEQUENCE
    if (cal_rise_count != 2 || cal_fall_count != 2 || done_rise_count != 1)
      fail(label, $sformatf("%0d cal rises, %0d cal falls, %0d done rises", cal_rise_count,
                            cal_fall_count, done_rise_count));
    else begin
      if (cal_rise[0] != CAL_RISE_1 || cal_fall[0] != CAL_FALL_1 ||
          cal_rise[1] != CAL_RISE_2 || cal_fall[1] != CAL_FALL_2)
        fail(label, $sformatf("cal high at positions %0d to %0d and %0d to %0d", cal_rise[0],
                              cal_fall[0], cal_rise[1], cal_fall[1]));
      if (done_rise != DONE_RISE)
        fail(label, $sformatf("done rose at position %0d", done_rise));
    end
    if (bad_known) fail(label, "unknown output");

    // TRIAL CODES AND RESULT
    for (int k = 0; k < DECISIONS; k++)
      if (seen_trial[k] != trial[k])
        fail(label, $sformatf("decision %0d on trial %0d, expected %0d", k, seen_trial[k],
                              trial[k]));
    if (first_seen != first_code)
      fail(label, $sformatf("first pass code %0d, expected %0d", first_seen, first_code));
    if (final_seen != final_code)
      fail(label, $sformatf("final code %0d, expected %0d", final_seen, final_code));

    // Accuracy is judged on the model alone: within half an LSB inside the range and the fine
    // window, otherwise at the end nearest the ideal code.
    if (check_accuracy) begin
      if (first_seen != clamp(nearest_code(vos_first), 0, 63))
        fail(label, $sformatf("first pass code %0d for %.2f mV", first_seen, vos_first));
      window_low = clamp(first_seen - 4, 0, 56);
      if (nearest_code(vos_second) >= window_low && nearest_code(vos_second) <= window_low + 7) begin
        if ($abs(vos_second - (final_seen - 32) * LSB) > LSB / 2.0)
          fail(label, $sformatf("final code %0d leaves %.3f mV", final_seen,
                                vos_second - (final_seen - 32) * LSB));
      end else if (final_seen != clamp(nearest_code(vos_second), window_low, window_low + 7))
        fail(label, $sformatf("final code %0d outside the window edge for %.2f mV", final_seen,
                              vos_second));
    end
    if (!quiet) $display("case %-32s first %2d final %2d", label, first_seen, final_seen);
  endtask

  task automatic plain_case(input string label, input real vos_first, input real vos_second,
                            input logic [8:0] unknown_at, input logic inject,
                            input bit inject_between, input bit check_accuracy);
    run_case(label, vos_first, vos_second, unknown_at, inject, inject_between, check_accuracy,
             NO_ACTION, 0, 0.0, 0);
  endtask

  task automatic action_case(input string label, input real vos, input action_t action,
                             input int action_edge, input real periods);
    run_case(label, vos, vos, 9'd0, 1'bx, 0, 1, action, action_edge, periods, 0);
  endtask

  // RESET TEST
  // Starts at t = 0 with the clock stopped, then runs a calibration with a random and partly
  // unknown comparator, and ends with an asynchronous reset while the clock is stopped.
  task automatic sample_reset_state(input string label);
    if (outputs_unknown()) unknown_outputs++;
    else if (trim !== 6'b100000 || cal !== 1'b0 || done !== 1'b0)
      fail("reset", $sformatf("%s: trim %b cal %b done %b", label, trim, cal, done));
  endtask

  task automatic reset_test();
    int pick;
    int seed = 20240611;
    cases++;
    #0.001;
    for (int k = 0; k < 60; k++) begin
      sample_reset_state("clock stopped");
      #50;
    end
    repeat (3) begin
      #HALF clk = 1'b1;
      #1 sample_reset_state("clock running");
      #(HALF - 1) clk = 1'b0;
    end
    ready = 1'b1;
    #(HALF / 5) rst_n = 1'b1;
    #(HALF - HALF / 5);
    for (int edge_number = 1; edge_number <= RUN_EDGES; edge_number++) begin
      clk = 1'b1;
      #1 if (outputs_unknown()) unknown_outputs++;
      #(HALF - 1) clk = 1'b0;
      if (outputs_unknown()) unknown_outputs++;
      pick = {$random(seed)} % 4;
      cmp = (pick == 0) ? 1'b0 : (pick == 1) ? 1'b1 : (pick == 2) ? 1'bx : 1'bz;
      #HALF;
    end
    if (done !== 1'b1) fail("reset", "no lock after the random run");
    #(HALF / 2) rst_n = 1'b0;
    #1 sample_reset_state("asynchronous reset");
    #(HALF - 1);
  endtask

  // POWER-UP WITHOUT RESET
  // A second instance has rst_n tied high from t = 0 and ready low until the rise below. Its
  // outputs must be known within POWERUP_KNOWN edges and then follow the sequence.
  logic powerup_ready = 1'b0;
  logic [5:0] powerup_trim;
  logic powerup_cal;
  logic powerup_done;
  tracker_t powerup_tracker = fresh_tracker();
  int powerup_edges = 0;
  logic [7:0] powerup_expected;

  kr_cal_sar #(
      .W(W),
      .B(B),
      .R(R)
  ) powerup_dut (
      .clk  (clk),
      .rst_n(1'b1),
      .ready(powerup_ready),
      .cmp  (cmp),
      .trim (powerup_trim),
      .cal  (powerup_cal),
      .done (powerup_done)
  );

  initial #40_300 powerup_ready = 1'b1;

  // Only the timing is checked, because the comparator belongs to the other instance.
  always @(posedge clk) begin
    powerup_tracker = track(powerup_tracker, powerup_ready, 0, 0, 0);
    powerup_edges++;
    #1;
    powerup_expected = expected_outputs(powerup_tracker.position);
    if (powerup_edges >= POWERUP_KNOWN) begin
      if ((^{powerup_trim, powerup_cal, powerup_done}) === 1'bx) unknown_outputs++;
      else if ({powerup_done, powerup_cal} !== powerup_expected[7:6] ||
               (powerup_tracker.position < CAL_RISE_1 + 2 && powerup_trim !== 6'b100000))
        fail("power-up", $sformatf("edge %0d: trim %0d cal %b done %b", powerup_edges,
                                   powerup_trim, powerup_cal, powerup_done));
    end
  end

  initial begin
    int sweep_runs;
    real vos;
    real periods;

    cmp = 1'bx;
    // Nonblocking, so the reset edge at t = 0 reaches a waiting process.
    rst_n <= 1'b0;
    reset_test();

    // OFFSETS ACROSS AND BEYOND THE RANGE
    plain_case("vos -9.00", -9.0, -9.0, 9'd0, 1'bx, 0, 1);
    plain_case("vos -8.10", -8.1, -8.1, 9'd0, 1'bx, 0, 1);
    plain_case("vos -5.30", -5.3, -5.3, 9'd0, 1'bx, 0, 1);
    plain_case("vos -0.10", -0.1, -0.1, 9'd0, 1'bx, 0, 1);
    plain_case("vos 0.00", 0.0, 0.0, 9'd0, 1'bx, 0, 1);
    plain_case("vos 0.06", 0.06, 0.06, 9'd0, 1'bx, 0, 1);
    plain_case("vos 2.70", 2.7, 2.7, 9'd0, 1'bx, 0, 1);
    plain_case("vos 7.70", 7.7, 7.7, 9'd0, 1'bx, 0, 1);
    plain_case("vos 9.00", 9.0, 9.0, 9'd0, 1'bx, 0, 1);

    // OFFSET MOVES BETWEEN THE PASSES
    plain_case("move 2.70 to 3.20", 2.7, 3.2, 9'd0, 1'bx, 0, 1);
    plain_case("move -1.00 to -1.90", -1.0, -1.9, 9'd0, 1'bx, 0, 1);
    plain_case("move 0.50 to 2.50", 0.5, 2.5, 9'd0, 1'bx, 0, 1);
    plain_case("move -7.90 to -7.45", -7.9, -7.45, 9'd0, 1'bx, 0, 1);
    plain_case("move 7.70 to 7.20", 7.7, 7.2, 9'd0, 1'bx, 0, 1);
    plain_case("move 7.00 to 9.00", 7.0, 9.0, 9'd0, 1'bx, 0, 1);

    // UNKNOWN COMPARATOR
    plain_case("x at every decision", 2.7, 2.7, 9'h1ff, 1'bx, 0, 0);
    plain_case("x at alternate decisions", -5.3, -5.3, 9'b101010101, 1'bx, 0, 0);
    plain_case("z at alternate decisions", 1.3, 1.3, 9'b010101010, 1'bz, 0, 0);
    plain_case("x between decisions", 2.7, 2.7, 9'd0, 1'bx, 1, 1);

    // READY RISING LATE
    action_case("ready up after edge 1", 2.7, READY_LATE, 1, 0.0);
    action_case("ready up after edge 9", -5.3, READY_LATE, 9, 0.0);
    action_case("ready up after edge 40", 7.7, READY_LATE, 40, 0.0);

    // ENABLE LOW AND RESET DURING THE SEQUENCE
    // The analog block holds ready low while en is low, so en low is a long fall of ready.
    action_case("en low in WAIT", -1.0, READY_FALL, 5, 40.0);
    action_case("en low in the first pass", 2.7, READY_FALL, 20, 40.0);
    action_case("en low in the fine pass", -7.9, READY_FALL, 55, 40.0);
    action_case("en low while locked", 5.1, READY_FALL, 75, 40.0);
    action_case("rst_n in the first pass", 2.7, RESET_PULSE, 20, 2.5);
    action_case("rst_n while re-locking", -3.4, RESET_PULSE, 42, 0.3);
    action_case("rst_n in the fine pass", 0.6, RESET_PULSE, 56, 0.6);

    // UPSETS
    action_case("cal upset while locked", 2.7, CAL_UPSET, 66, 0.0);
    action_case("done upset while locked", -2.2, DONE_UPSET, 70, 0.0);
    action_case("illegal state in WAIT", 1.1, STATE_UPSET, 5, 0.0);
    action_case("illegal state in the first pass", 2.7, STATE_UPSET, 20, 0.0);
    action_case("illegal state while re-locking", -6.6, STATE_UPSET, 42, 0.0);
    action_case("illegal state while locked", 4.4, STATE_UPSET, 66, 0.0);
    action_case("unknown state in the fine pass", -0.4, STATE_UNKNOWN, 56, 0.0);

    // A state upset during a short fall of ready must leave RESET only two edges after ready is
    // sampled high again, as after any restart.
    action_case("illegal state in a fall of 1.00", 3.9, STATE_UPSET_IN_FALL, 20, 1.0);
    action_case("illegal state in a fall of 1.90", -4.6, STATE_UPSET_IN_FALL, 44, 1.9);
    action_case("illegal state locked, fall of 1.90", 6.3, STATE_UPSET_IN_FALL, 70, 1.9);

    // READY FALLS AFTER EVERY EDGE OF THE SEQUENCE
    // Falls of three periods or more restart it, and falls of 1 and 1.9 periods are ignored.
    sweep_runs = 0;
    for (int s = 1; s <= RUN_EDGES; s++) begin
      vos = draw_offset();
      periods = 3.0 + 3.0 * draw_fraction();
      run_case($sformatf("fall of %.2f after edge %0d", periods, s), vos, vos, 9'd0, 1'bx, 0, 1,
               READY_FALL, s, periods, 1);
      vos = draw_offset();
      run_case($sformatf("fall of 1.00 after edge %0d", s), vos, vos, 9'd0, 1'bx, 0, 1,
               READY_FALL, s, 1.0, 1);
      vos = draw_offset();
      run_case($sformatf("fall of 1.90 after edge %0d", s), vos, vos, 9'd0, 1'bx, 0, 1,
               READY_FALL, s, 1.9, 1);
      sweep_runs += 3;
    end
    $display("ready fall sweep: %0d runs", sweep_runs);

    $display("cases run: %0d", cases);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("sar_rtl finished");
    $finish;
  end

  // Bounds the run if the search never ends.
  initial begin
    #200ms;
    $fatal(1, "sar_rtl watchdog expired");
  end

endmodule
