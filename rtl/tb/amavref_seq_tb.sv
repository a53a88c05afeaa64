// Self-checking bench of the calibration sequencer around a model of the trim loop.
`timescale 1ns / 1ps

module amavref_seq_tb;

  localparam realtime PERIOD       = 1000.0;
  localparam realtime STEP         = 0.001;   // one time precision step, for points next to an edge
  localparam realtime DECIDE_DELAY = 100.0;   // STROBE rise to CMP
  localparam int WAIT_EDGES     = 50;         // two synchroniser edges, then the 48-cycle wait
  localparam int SETTLE_STROBES = 2;
  localparam int DWELL          = 2;          // strobes on each trial code, the last one read
  localparam int STROBES        = SETTLE_STROBES + 6 * DWELL;  // the sign, then five magnitude bits
  localparam int FILTER_CYCLES  = 16;         // rising edges from the end of the search to FILTER
  localparam int HOLD_CYCLES    = 20;
  localparam int TIMEOUT_CYCLES = 110;
  localparam int STUCK_CASES    = 4;
  localparam int RESET_PHASES   = 8;
  localparam int RELEASE_PHASES = 5;
  localparam int CHECKS         = 11;
  localparam int SHOWN_UNKNOWN  = 20;

  typedef enum {WORKING, STUCK_LOW, STUCK_HIGH} comparator_t;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp   = 1'b0;
  wire        cal;
  wire        strobe;
  wire        sign;
  wire  [4:0] mag;
  wire        done;
  wire        filter;

  amavref_seq dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .cmp    (cmp),
    .cal    (cal),
    .strobe (strobe),
    .sign   (sign),
    .mag    (mag),
    .done   (done),
    .filter (filter)
  );

  always #(PERIOD / 2) clk = ~clk;

  // PLAN
  real lsb_uv;
  real half_lsb_uv;
  int  steps_per_lsb;
  int  sweep_lsb;
  int  reset_edges;

  // TRIM LOOP MODEL
  // The offset is TA - TB of the amplifier at zero trim. A positive code pulls TA - TB down by one
  // LSB a step, and CMP is high while what is left is positive, so SIGN takes the offset's sign.
  // The half-LSB branch of cells/amavref_dac.spice is steered by CALB, so it is parked while CAL is
  // high: every trial code carries none, and the final code carries it with its own sign once CAL
  // falls. That is the trim of held_code.Code.offset_lsb.
  comparator_t comparator = WORKING;
  real         offset_uv  = 0.0;
  logic        decision;

  // Icarus 13 reports a concatenation that holds a wire as unknown in $isunknown, so the bits are
  // passed through an argument first.
  function automatic logic unknown_bits(logic [9:0] value);
    return $isunknown(value);
  endfunction

  function automatic real trim_uv(logic code_sign, logic [4:0] code_mag);
    real size;
    size = code_mag * lsb_uv + (cal ? 0.0 : half_lsb_uv);
    return code_sign ? size : -size;
  endfunction

  // CMP is the comparator's SR latch, so it holds its last decision between strobes. The first strobe
  // after a code change still sees the code before it, as X1 lags a new trial current in the
  // amplifier, so a sequencer that reads it decides on a stale trial.
  logic [5:0] seen_code = 6'b0;
  logic [5:0] previous_strobe_code = 6'b0;

  always @(posedge strobe) begin
    seen_code = ({sign, mag} === previous_strobe_code) ? {sign, mag} : previous_strobe_code;
    previous_strobe_code = {sign, mag};
    case (comparator)
      STUCK_LOW:  decision = 1'b0;
      STUCK_HIGH: decision = 1'b1;
      default:    decision = unknown_bits({cal, sign, mag}) ? 1'bx : (offset_uv - trim_uv(seen_code[5], seen_code[4:0]) > 0.0);
    endcase
    cmp <= #(DECIDE_DELAY) decision;
  end

  // CLOCK EDGES
  realtime last_rise = -1.0;
  realtime last_fall = -1.0;

  always @(posedge clk) last_rise = $realtime;
  always @(negedge clk) last_fall = $realtime;

  function automatic realtime rise_after(realtime time_ns);
    return ($floor((time_ns - PERIOD / 2) / PERIOD) + 1.0) * PERIOD + PERIOD / 2;
  endfunction

  function automatic logic same_time(realtime first, realtime second);
    return (first - second < STEP / 2) && (second - first < STEP / 2);
  endfunction

  task automatic wait_until(realtime time_ns);
    if (time_ns > $realtime) #(time_ns - $realtime);
  endtask

  // UNKNOWN OUTPUTS
  // Every output change, clock edge and reset edge is sampled one step later, from the first reset on.
  logic armed   = 1'b0;
  int   unknown = 0;

  task automatic sample_outputs();
    if (armed && unknown_bits({cal, strobe, sign, mag, done, filter})) begin
      unknown++;
      if (unknown <= SHOWN_UNKNOWN)
        $display("unknown time_ns=%0.3f rst_n=%b cal=%b strobe=%b sign=%b mag=%b done=%b filter=%b",
                 $realtime, rst_n, cal, strobe, sign, mag, done, filter);
    end
  endtask

  always @(cal or strobe or sign or mag or done or filter or rst_n or clk)
    if (armed)
      fork
        begin
          #(STEP);
          sample_outputs();
        end
      join_none

  // RECORDERS
  logic    watching = 1'b0;
  logic    in_reset = 1'b0;
  realtime reset_time;
  int      reset_changes;
  int      edges;
  int      cal_rises;
  int      cal_falls;
  int      cal_rise_edge;
  logic    cal_rise_on_edge;
  logic    cal_fall_on_edge;
  realtime cal_rise_time;
  realtime cal_fall_time;
  int      done_rises;
  int      done_falls;
  realtime done_rise_time;
  logic    filter_at_done;
  int      filter_rises;
  int      filter_falls;
  realtime filter_rise_time;
  int      strobe_rises;
  int      strobe_off_edge;
  realtime strobe_time [STROBES];
  realtime last_strobe_fall;
  logic [5:0] trial [STROBES];   // sign and magnitude at each STROBE rise
  int      code_off_edge;
  int      code_outside_cal;
  int      after_cal_changes;
  int      after_done_changes;

  task automatic clear_recorders();
    edges = 0;
    cal_rises = 0;
    cal_falls = 0;
    cal_rise_edge = -1;
    cal_rise_on_edge = 1'b0;
    cal_fall_on_edge = 1'b0;
    cal_rise_time = -1.0;
    cal_fall_time = -1.0;
    done_rises = 0;
    done_falls = 0;
    done_rise_time = -1.0;
    filter_at_done = 1'b0;
    filter_rises = 0;
    filter_falls = 0;
    filter_rise_time = -1.0;
    strobe_rises = 0;
    strobe_off_edge = 0;
    last_strobe_fall = -1.0;
    for (int pulse = 0; pulse < STROBES; pulse++) begin
      strobe_time[pulse] = -1.0;
      trial[pulse] = 6'bx;
    end
    code_off_edge = 0;
    code_outside_cal = 0;
    after_cal_changes = 0;
    after_done_changes = 0;
  endtask

  always @(cal or strobe or sign or mag or done or filter)
    if (in_reset && $realtime > reset_time) reset_changes++;

  always @(posedge clk)
    if (watching) edges++;

  always @(posedge cal)
    if (watching) begin
      cal_rises++;
      cal_rise_edge = edges;
      cal_rise_time = $realtime;
      cal_rise_on_edge = same_time($realtime, last_rise);
    end

  always @(negedge cal)
    if (watching) begin
      cal_falls++;
      cal_fall_time = $realtime;
      cal_fall_on_edge = same_time($realtime, last_fall);
    end

  always @(posedge done)
    if (watching) begin
      done_rises++;
      done_rise_time = $realtime;
      filter_at_done = filter;
    end

  always @(negedge done)
    if (watching) done_falls++;

  always @(posedge filter)
    if (watching) begin
      filter_rises++;
      filter_rise_time = $realtime;
    end

  always @(negedge filter)
    if (watching) filter_falls++;

  always @(posedge strobe)
    if (watching) begin
      if (strobe_rises < STROBES) begin
        strobe_time[strobe_rises] = $realtime;
        trial[strobe_rises] = {sign, mag};
      end
      strobe_rises++;
      if (!same_time($realtime, last_fall) || cal !== 1'b1) strobe_off_edge++;
    end

  always @(negedge strobe)
    if (watching) begin
      last_strobe_fall = $realtime;
      if (!same_time($realtime, last_rise)) strobe_off_edge++;
    end

  always @(sign or mag)
    if (watching) begin
      if (!same_time($realtime, last_rise)) code_off_edge++;
      if (cal !== 1'b1) code_outside_cal++;
    end

  always @(cal or strobe or sign or mag)
    if (watching && cal_falls > 0 && $realtime > cal_fall_time) after_cal_changes++;

  always @(cal or strobe or sign or mag or done or filter)
    if (watching && done_rises > 0 && $realtime > done_rise_time) after_done_changes++;

  // EXPECTED SEARCH
  // Offsets never sit on a whole number of LSB, where the comparator's tie decides.
  function automatic logic [5:0] expected_code(real offset, comparator_t mode);
    real size;
    case (mode)
      STUCK_LOW:  return {1'b0, 5'd31};
      STUCK_HIGH: return {1'b1, 5'd31};
      default: begin
        size = offset > 0.0 ? $ceil(offset / lsb_uv) - 1.0 : $floor(-offset / lsb_uv);
        if (size > 31.0) size = 31.0;
        return {offset > 0.0, 5'(int'(size))};
      end
    endcase
  endfunction

  // The trial of bit b holds the bits found above it and b itself.
  function automatic logic [5:0] expected_trial(logic [5:0] code, int bit_index);
    logic [4:0] above;
    above = code[4:0] & ~((5'd2 << bit_index) - 5'd1);
    return {code[5], above | (5'd1 << bit_index)};
  endfunction

  function automatic real code_trim_uv(logic [5:0] code);
    real size;
    size = code[4:0] * lsb_uv + half_lsb_uv;
    return code[5] ? size : -size;
  endfunction

  function automatic string code_text(logic [5:0] code);
    if ($isunknown(code)) return $sformatf("%b", code);
    return $sformatf("%s%0d", code[5] ? "+" : "-", code[4:0]);
  endfunction

  function automatic logic reset_state();
    return {cal, strobe, sign, mag, done, filter} === 10'b0;
  endfunction

  // CHECKS
  int case_failed;
  int total_checks = 0;
  int total_failed = 0;

  task automatic check(int index, string name, logic passed, string detail);
    total_checks++;
    if (passed !== 1'b1) begin
      case_failed++;
      total_failed++;
      $display("fail %0d %s %s", index, name, detail);
    end
  endtask

  task automatic judge(int index, string kind, real offset, comparator_t mode, logic reset_bad);
    logic [5:0] expected;
    logic [5:0] found;
    logic       trials_right;
    string      trials_text;
    logic       strobes_right;
    real        trim;
    real        residual;
    real        bound;

    expected = expected_code(offset, mode);
    found = {sign, mag};
    case_failed = 0;

    check(index, "reset_values", !reset_bad && reset_changes == 0,
          $sformatf("outputs left the reset state %0d times while RST_N was low", reset_changes));

    check(index, "wait", cal_rises == 1 && cal_rise_on_edge && cal_rise_edge == WAIT_EDGES,
          $sformatf("CAL rose %0d times, at rising edge %0d after the release (on an edge: %b)",
                    cal_rises, cal_rise_edge, cal_rise_on_edge));

    strobes_right = strobe_rises == STROBES && strobe_off_edge == 0;
    for (int pulse = 0; pulse < STROBES; pulse++)
      if (!same_time(strobe_time[pulse], cal_rise_time + PERIOD / 2 + pulse * PERIOD)) strobes_right = 1'b0;
    check(index, "strobe", strobes_right,
          $sformatf("%0d STROBE pulses, %0d edges off their clock edge or outside CAL", strobe_rises, strobe_off_edge));

    check(index, "code_edges", code_off_edge == 0 && code_outside_cal == 0,
          $sformatf("%0d code changes off a rising edge, %0d outside CAL", code_off_edge, code_outside_cal));

    trials_right = 1'b1;
    for (int pulse = 0; pulse < SETTLE_STROBES + DWELL; pulse++)
      if (trial[pulse][4:0] !== 5'd0) trials_right = 1'b0;
    for (int bit_index = 4; bit_index >= 0; bit_index--)
      for (int repeat_index = 0; repeat_index < DWELL; repeat_index++)
        if (trial[SETTLE_STROBES + DWELL * (5 - bit_index) + repeat_index] !== expected_trial(expected, bit_index))
          trials_right = 1'b0;
    trials_text = "";
    for (int pulse = 0; pulse < STROBES; pulse++) trials_text = {trials_text, " ", code_text(trial[pulse])};
    check(index, "trials", trials_right, {"codes at the strobes", trials_text});

    check(index, "cal_fall", cal_falls == 1 && cal_fall_on_edge && same_time(cal_fall_time, last_strobe_fall + PERIOD / 2),
          $sformatf("CAL fell %0d times, at %0.3f ns, the last STROBE fell at %0.3f ns",
                    cal_falls, cal_fall_time, last_strobe_fall));

    // FILTER rises on a rising edge, so half a cycle less than FILTER_CYCLES after CAL falls.
    check(index, "filter",
          filter_rises == 1 && filter_falls == 0 && filter === 1'b1
            && same_time(filter_rise_time, cal_fall_time + (FILTER_CYCLES - 0.5) * PERIOD),
          $sformatf("FILTER rose %0d times, fell %0d times, rose at %0.3f ns with CAL falling at %0.3f ns",
                    filter_rises, filter_falls, filter_rise_time, cal_fall_time));

    // DONE follows FILTER on the next falling edge, and never comes before it.
    check(index, "done",
          done_rises == 1 && done_falls == 0 && done === 1'b1 && filter_at_done === 1'b1
            && same_time(done_rise_time, filter_rise_time + PERIOD / 2),
          $sformatf("DONE rose %0d times, fell %0d times, rose at %0.3f ns with FILTER %b, FILTER rising at %0.3f ns",
                    done_rises, done_falls, done_rise_time, filter_at_done, filter_rise_time));

    check(index, "code", found === expected,
          $sformatf("found %s, expected %s", code_text(found), code_text(expected)));

    // The worst residual of a rounding search is the larger of the half LSB and its complement.
    trim = trim_uv(sign, mag);
    residual = offset - trim;
    bound = half_lsb_uv > lsb_uv - half_lsb_uv ? half_lsb_uv : lsb_uv - half_lsb_uv;
    check(index, "trim",
          !unknown_bits({cal, found}) && cal === 1'b0 && same_time(trim, code_trim_uv(expected))
            && (mode != WORKING || offset >= 32.0 * lsb_uv || offset <= -32.0 * lsb_uv
                || (residual <= bound + 1e-6 && residual >= -bound - 1e-6)),
          $sformatf("trim %0.3f uV leaves %0.3f uV of %0.3f uV", trim, residual, offset));

    check(index, "static", after_cal_changes == 0 && after_done_changes == 0,
          $sformatf("%0d changes of CAL, STROBE or the code after CAL fell, %0d output changes after DONE",
                    after_cal_changes, after_done_changes));

    $display("case %0d %s offset_uv=%0.3f code=%s expected=%s checks=%0d failed=%0d",
             index, kind, offset, code_text(found), code_text(expected), CHECKS, case_failed);
  endtask

  // CASES
  // One case is a reset at assert_at, released at release_at, and the fresh calibration after it.
  task automatic run_case(int index, string kind, real offset, comparator_t mode,
                          realtime assert_at, realtime release_at);
    logic reset_bad;

    wait_until(assert_at);
    rst_n = 1'b0;
    armed = 1'b1;
    watching = 1'b0;
    reset_time = $realtime;
    reset_changes = 0;
    in_reset = 1'b1;
    #(STEP);
    reset_bad = !reset_state();

    offset_uv = offset;
    comparator = mode;
    if (mode != WORKING) cmp = mode == STUCK_HIGH;
    clear_recorders();

    wait_until(release_at - STEP);
    if (!reset_state()) reset_bad = 1'b1;
    wait_until(release_at);
    in_reset = 1'b0;
    rst_n = 1'b1;
    watching = 1'b1;

    for (int cycle = 0; cycle < TIMEOUT_CYCLES && done !== 1'b1; cycle++) @(posedge clk);
    repeat (HOLD_CYCLES) @(posedge clk);
    #(PERIOD / 4);

    judge(index, kind, offset, mode, reset_bad);
    watching = 1'b0;
  endtask

  // A reset pulse and the first part of a calibration that the next case interrupts.
  task automatic start_run(real offset);
    realtime assert_at;
    assert_at = rise_after($realtime) - PERIOD / 4;
    wait_until(assert_at);
    rst_n = 1'b0;
    offset_uv = offset;
    comparator = WORKING;
    wait_until(assert_at + 2 * PERIOD);
    rst_n = 1'b1;
  endtask

  function automatic realtime reset_phase(int phase);
    case (phase)
      0: return -STEP;
      1: return 0.0;
      2: return STEP;
      3: return PERIOD / 4;
      4: return PERIOD / 2 - STEP;
      5: return PERIOD / 2;
      6: return PERIOD / 2 + STEP;
      default: return 3 * PERIOD / 4;
    endcase
  endfunction

  // Release never lands exactly on a rising edge, where zero-delay simulation settles the race
  // either way and the wait would run one edge longer or shorter at random.
  function automatic realtime release_phase(int phase);
    case (phase)
      0: return -PERIOD / 4;
      1: return -STEP;
      2: return STEP;
      3: return PERIOD / 2 - STEP;
      default: return PERIOD / 2 + STEP;
    endcase
  endfunction

  function automatic realtime quiet_reset();
    return rise_after($realtime) - PERIOD / 4;
  endfunction

  initial begin
    int      index;
    int      cases;
    real     offset;
    realtime start;
    realtime assert_at;
    realtime release_at;

    if (!$value$plusargs("lsb_uv=%f", lsb_uv) || !$value$plusargs("half_lsb_uv=%f", half_lsb_uv)
        || !$value$plusargs("steps_per_lsb=%d", steps_per_lsb) || !$value$plusargs("sweep_lsb=%d", sweep_lsb)
        || !$value$plusargs("reset_edges=%d", reset_edges))
      $fatal(1, "error: +lsb_uv, +half_lsb_uv, +steps_per_lsb, +sweep_lsb and +reset_edges are needed");
    if (!(lsb_uv > 0.0) || !(half_lsb_uv > 0.0) || !(half_lsb_uv < lsb_uv) || steps_per_lsb < 1
        || sweep_lsb < 1 || reset_edges < 1)
      $fatal(1, "error: the plan needs 0 < half_lsb_uv < lsb_uv and counts of 1 or more");

    cases = 2 * sweep_lsb * steps_per_lsb + STUCK_CASES + reset_edges * RESET_PHASES;
    $display("plan cases=%0d checks=%0d lsb_uv=%0.3f half_lsb_uv=%0.3f", cases, cases * CHECKS, lsb_uv, half_lsb_uv);
    index = 0;

    // OFFSET SWEEP
    for (int step = -sweep_lsb * steps_per_lsb; step < sweep_lsb * steps_per_lsb; step++) begin
      offset = (step + 0.5) * lsb_uv / steps_per_lsb;
      assert_at = quiet_reset();
      run_case(index, "sweep", offset, WORKING, assert_at, assert_at + 3 * PERIOD);
      index++;
    end

    // STUCK COMPARATOR
    for (int stuck = 0; stuck < STUCK_CASES; stuck++) begin
      offset = (stuck % 2 ? 10.5 : -10.5) * lsb_uv;
      assert_at = quiet_reset();
      run_case(index, "stuck", offset, stuck < STUCK_CASES / 2 ? STUCK_LOW : STUCK_HIGH,
               assert_at, assert_at + 3 * PERIOD);
      index++;
    end

    // RESET POINTS
    // Edge 1 after the release is the first synchroniser edge, CAL rises at edge 50 and falls half
    // a cycle after edge 64, FILTER rises at edge 80 and DONE half a cycle after it, so the points
    // cover the wait, the search, the held code, the filter's release and DONE.
    for (int edge_index = 1; edge_index <= reset_edges; edge_index++)
      for (int phase = 0; phase < RESET_PHASES; phase++) begin
        start_run((index % 2 ? 1.0 : -1.0) * (index % 29 + 0.3) * lsb_uv);
        start = $realtime;
        assert_at = rise_after(start) + (edge_index - 1) * PERIOD + reset_phase(phase);
        release_at = rise_after(assert_at) + (1 + index % 3) * PERIOD + release_phase(index % RELEASE_PHASES);
        offset = ((index * 37) % 496 - 248 + 0.5) * lsb_uv / 8.0;
        run_case(index, "reset", offset, WORKING, assert_at, release_at);
        index++;
      end

    $display("end cases=%0d checks=%0d failed=%0d unknown=%0d", index, total_checks, total_failed, unknown);
    $finish;
  end

endmodule
