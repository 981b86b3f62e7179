`timescale 1ns / 1ps

// Predictor in a cycle model of the converter loop, against a plain count
module predictor_tb;

  // Times within a cycle, from the comparator firing at the end of phi2 (ns)
  localparam real PERIOD = 500.0;
  localparam real CAPTURE = 28.0;
  localparam real UPDATE = 56.0;
  localparam real CI_RESET = 150.0;
  localparam real COMPARATOR_DELAY = 1.0;
  localparam real CHECK_DELAY = 0.1;

  // No input moves closer than this to an LCLK edge
  localparam real GUARD = 0.01;

  localparam int CODE_MAX = 31;
  localparam int RUN_LIMIT = 10;
  localparam int SEED = 1987;

  logic lclk = 1'b0;
  logic rst_n = 1'b1;
  logic dec = 1'b0;
  logic dout;
  logic pol;
  logic [4:0] mag;
  logic ovl;

  predictor dut (
      .lclk (lclk),
      .rst_n(rst_n),
      .dec  (dec),
      .dout (dout),
      .pol  (pol),
      .mag  (mag),
      .ovl  (ovl)
  );

  // Loop state
  real u;
  real x;
  real x_step;
  real x_low;
  real x_high;
  real clip;
  bit random_timing;
  bit from_pattern;
  bit reset_decision;
  int seed = SEED;

  // Reference count
  int ref_code;
  bit ref_dout;
  bit ref_ovl;
  int ref_run;

  // Totals and the running case
  string case_name = "start";
  int failures;
  int mismatches;
  int case_cycles;
  int case_checks;
  int case_mismatches;
  int mismatches_in_cases;

  // Coverage of the running case
  int held_high;
  int held_low;
  int zero_up;
  int zero_down;
  int to_zero_from_above;
  int to_zero_from_below;
  int nine_runs[2];
  int ovl_runs[2];
  int ovl_twenty;
  int late_decisions;
  int glitches;
  int resets_lclk_high;
  int resets_lclk_low;
  int releases_lclk_high;
  int releases_lclk_low;
  int captures_in_reset;
  bit visited[-CODE_MAX:CODE_MAX][2];

  function automatic real uniform(real low, real high);
    return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
  endfunction

  // Icarus 13 gave $isunknown of this concatenation as 1 with every bit known,
  // so unknown bits are found by a reduction instead.
  function automatic int dut_code();
    int magnitude;
    if ((^{pol, mag}) === 1'bx) return 0;
    magnitude = mag;
    return pol ? -magnitude : magnitude;
  endfunction

  // Reference count
  always @(posedge lclk) begin
    if (rst_n) begin
      case_cycles++;
      visited[ref_code][dec] = 1'b1;
      if (dec != ref_dout && ref_run == RUN_LIMIT - 1) nine_runs[ref_dout]++;
      ref_run = (dec == ref_dout) ? ref_run + 1 : 1;
      ref_dout = dec;
      ref_ovl = (ref_run % RUN_LIMIT == 0);
      if (ref_ovl) ovl_runs[ref_dout]++;
      if (ref_ovl && ref_run == 2 * RUN_LIMIT) ovl_twenty++;
    end else begin
      captures_in_reset++;
    end
    #(CHECK_DELAY) check_outputs("capture");
  end

  always @(negedge lclk) begin
    int previous;
    if (rst_n) begin
      previous = ref_code;
      ref_code = ref_code + (ref_dout ? 1 : -1);
      if (ref_code > CODE_MAX) ref_code = CODE_MAX;
      if (ref_code < -CODE_MAX) ref_code = -CODE_MAX;
      if (previous == CODE_MAX && ref_dout) held_high++;
      if (previous == -CODE_MAX && !ref_dout) held_low++;
      if (previous == 0) begin
        if (ref_code > 0) zero_up++;
        else zero_down++;
      end
      if (ref_code == 0) begin
        if (previous > 0) to_zero_from_above++;
        else to_zero_from_below++;
      end
    end
    #(CHECK_DELAY) check_outputs("update");
  end

  always @(negedge rst_n) begin
    ref_code = 0;
    ref_dout = 1'b0;
    ref_ovl = 1'b0;
    ref_run = 0;
    if (lclk) resets_lclk_high++;
    else resets_lclk_low++;
    #(CHECK_DELAY) check_outputs("reset");
  end

  always @(posedge rst_n) begin
    if (lclk) releases_lclk_high++;
    else releases_lclk_low++;
    #(CHECK_DELAY) check_outputs("release");
  end

  task automatic check_outputs(string edge_name);
    logic expected_pol;
    logic [4:0] expected_mag;
    int wrong;
    expected_pol = (ref_code < 0);
    expected_mag = 5'((ref_code < 0) ? -ref_code : ref_code);
    wrong = int'(dout !== ref_dout) + int'(pol !== expected_pol) + int'(mag !== expected_mag)
        + int'(ovl !== ref_ovl);
    case_checks++;
    if (wrong != 0) begin
      mismatches += wrong;
      case_mismatches += wrong;
      if (mismatches <= 20)
        $display("mismatch at %0.3f ns (%s, %s): dout %b pol %b mag %0d ovl %b, expected %b %b %0d %b",
                 $realtime, case_name, edge_name, dout, pol, mag, ovl, ref_dout, expected_pol,
                 expected_mag, ref_ovl);
    end
  endtask

  // LCLK and RST_N
  event cycle_start;
  event reset_request;
  real reset_delay;
  real reset_width;

  initial begin
    forever begin
      @(cycle_start);
      #(CAPTURE) lclk = 1'b1;
      #(UPDATE - CAPTURE) lclk = 1'b0;
    end
  end

  initial begin
    forever begin
      @(reset_request);
      #(reset_delay) rst_n = 1'b0;
      #(reset_width) rst_n = 1'b1;
    end
  end

  // Decision pattern
  int pattern[$];
  int pattern_index;
  int pattern_left;
  bit pattern_value;

  function automatic bit next_from_pattern();
    if (pattern_left == 0) begin
      pattern_value = !pattern_value;
      pattern_left = pattern[pattern_index % pattern.size()];
      pattern_index++;
    end
    pattern_left--;
    return pattern_value;
  endfunction

  // One converter cycle
  task automatic run_cycle();
    bit decision;
    real arrival;
    real now;
    real start;
    real stop;
    real width;
    int count;

    if (!rst_n) begin
      u = 0.0;
      decision = reset_decision;
    end else if (from_pattern) begin
      decision = next_from_pattern();
    end else begin
      u = u + x - dut_code() - ((dout === 1'b1) ? 1.0 : -1.0);
      if (clip > 0.0 && u > clip) u = clip;
      if (clip > 0.0 && u < -clip) u = -clip;
      decision = (u > 0.0);
    end
    -> cycle_start;

    // Decision arrival, glitches first. One decision in eight resolves only
    // after the capture edge, where the counter must still step from DOUT.
    now = 0.0;
    if (random_timing) begin
      if (uniform(0.0, 1.0) < 0.125) begin
        arrival = uniform(CAPTURE + GUARD, UPDATE - GUARD);
        stop = CAPTURE - GUARD;
        late_decisions++;
      end else begin
        arrival = uniform(GUARD, CAPTURE - GUARD);
        stop = arrival;
      end
      count = $unsigned($random(seed)) % 4;
      for (int i = 0; i < count && stop - now > 0.02; i++) begin
        start = uniform(now, now + (stop - now) / 2.0);
        width = uniform(0.002, (stop - start) / 2.0);
        if (start - now > 0.0) #(start - now);
        dec = !dec;
        #(width) dec = !dec;
        now = start + width;
        glitches++;
      end
    end else begin
      arrival = COMPARATOR_DELAY;
    end
    #(arrival - now) dec = decision;

    // Overload rule resets Ci in phi1
    #(CI_RESET - arrival);
    if (ovl === 1'b1) u = 0.0;
    x = x + x_step;
    if (x > x_high || x < x_low) x_step = -x_step;
    #(PERIOD - CI_RESET);
  endtask

  task automatic run_cycles(int count);
    for (int i = 0; i < count; i++) run_cycle();
  endtask

  // Reset between edges, in later cycles (offsets from a cycle start)
  task automatic request_reset(real assert_offset, int hold_cycles, real release_offset);
    reset_delay = assert_offset;
    reset_width = hold_cycles * PERIOD + release_offset - assert_offset;
    -> reset_request;
  endtask

  function automatic real between_edges(int window);
    case (window)
      0: return uniform(GUARD + 1.0, CAPTURE - 1.0);
      1: return uniform(CAPTURE + 1.0, UPDATE - 1.0);
      default: return uniform(UPDATE + 1.0, PERIOD - 1.0);
    endcase
  endfunction

  task automatic begin_case(string name, real input_level, real step, real low, real high,
                            real clip_level);
    case_name = name;
    x = input_level;
    x_step = step;
    x_low = low;
    x_high = high;
    clip = clip_level;
    random_timing = 1'b0;
    from_pattern = 1'b0;
    reset_decision = 1'b0;

    // Each case starts from two cycles in reset
    request_reset(UPDATE + 100.0, 2, UPDATE + 200.0);
    run_cycles(3);

    case_cycles = 0;
    case_checks = 0;
    case_mismatches = 0;
    held_high = 0;
    held_low = 0;
    zero_up = 0;
    zero_down = 0;
    to_zero_from_above = 0;
    to_zero_from_below = 0;
    nine_runs = '{0, 0};
    ovl_runs = '{0, 0};
    ovl_twenty = 0;
    late_decisions = 0;
    glitches = 0;
    resets_lclk_high = 0;
    resets_lclk_low = 0;
    releases_lclk_high = 0;
    releases_lclk_low = 0;
    captures_in_reset = 0;
    for (int code = -CODE_MAX; code <= CODE_MAX; code++) begin
      visited[code][0] = 1'b0;
      visited[code][1] = 1'b0;
    end
  endtask

  task automatic end_case(string detail);
    $display("case %-15s cycles %5d  checks %5d  mismatches %3d  %s", case_name, case_cycles,
             case_checks, case_mismatches, detail);
    mismatches_in_cases += case_mismatches;
    if (case_cycles == 0) require(0, "no cycle ran");
  endtask

  task automatic require(bit met, string what);
    if (!met) begin
      failures++;
      $display("case %s did not cover: %s", case_name, what);
    end
  endtask

  initial begin
    int missing;
    int hold;

    // Power-up, with a clean fall of RST_N once every process waits
    #1 rst_n = 1'b0;
    #1;

    // Clamp at +31 with the input at VREFP
    begin_case("clamp_high", 32.0, 0.0, -40.0, 40.0, 20.0);
    run_cycles(120);
    end_case($sformatf("cycles held at +31 with DOUT high %0d, overloads %0d", held_high,
                       ovl_runs[1]));
    require(held_high >= 20, "PRED held at +31 while DOUT is high");
    require(ovl_runs[1] >= 1, "overload at the rail");

    // Clamp at -31 with the input at VREFN
    begin_case("clamp_low", -32.0, 0.0, -40.0, 40.0, 20.0);
    run_cycles(120);
    end_case($sformatf("cycles held at -31 with DOUT low %0d, overloads %0d", held_low,
                       ovl_runs[0]));
    require(held_low >= 20, "PRED held at -31 while DOUT is low");
    require(ovl_runs[0] >= 1, "overload at the rail");

    // Zero crossings on a slow triangle around mid-scale
    begin_case("zero_crossing", 0.0, 0.1, -3.0, 3.0, 0.0);
    run_cycles(200);
    end_case($sformatf("0 to +1: %0d, 0 to -1: %0d, +1 to 0: %0d, -1 to 0: %0d", zero_up,
                       zero_down, to_zero_from_above, to_zero_from_below));
    require(zero_up >= 1 && zero_down >= 1, "a step out of zero each way");
    require(to_zero_from_above >= 1 && to_zero_from_below >= 1, "a step into zero from each side");

    // Overload rule on runs of set lengths, the decisions taken from a list
    begin_case("overload", 0.0, 0.0, -1.0, 1.0, 0.0);
    pattern = '{9, 9, 10, 10, 1, 8, 11, 11, 19, 20, 21, 2, 9, 10, 30, 9, 3, 20, 10, 1};
    pattern_index = 0;
    pattern_left = 0;
    pattern_value = 1'b0;
    from_pattern = 1'b1;
    run_cycles(300);
    end_case($sformatf("runs of nine (0, 1): %0d %0d, overloads (0, 1): %0d %0d, at twenty: %0d",
                       nine_runs[0], nine_runs[1], ovl_runs[0], ovl_runs[1], ovl_twenty));
    require(nine_runs[0] >= 1 && nine_runs[1] >= 1, "a run of exactly nine of each value");
    require(ovl_runs[0] >= 1 && ovl_runs[1] >= 1, "an overload on each value");
    require(ovl_twenty >= 1, "a second overload in one run");

    // Reset asserted and released between edges in mid-run
    begin_case("reset_mid_run", -10.0, 0.37, -28.0, 28.0, 20.0);
    for (int event_index = 0; event_index < 12; event_index++) begin
      run_cycles(20);

      // dec is high in every other reset, so that a capture in reset would show
      reset_decision = event_index[0];
      hold = event_index % 2 + int'(event_index / 3 % 3 <= event_index % 3);
      request_reset(between_edges(event_index % 3), hold, between_edges(event_index / 3 % 3));
      run_cycles(4);
    end
    end_case($sformatf("asserted with LCLK high/low: %0d/%0d, released high/low: %0d/%0d, captures held: %0d",
                       resets_lclk_high, resets_lclk_low, releases_lclk_high, releases_lclk_low,
                       captures_in_reset));
    require(resets_lclk_high >= 1 && resets_lclk_low >= 1, "an assertion with LCLK high and low");
    require(releases_lclk_high >= 1 && releases_lclk_low >= 1, "a release with LCLK high and low");
    require(captures_in_reset >= 1, "a capture edge while RST_N is low");

    // Random decision times and glitches at every code
    begin_case("capture_timing", -33.0, 0.05, -33.0, 33.0, 20.0);
    random_timing = 1'b1;
    run_cycles(2700);
    missing = 0;
    for (int code = -CODE_MAX; code <= CODE_MAX; code++)
      missing += int'(!visited[code][0]) + int'(!visited[code][1]);
    end_case($sformatf("codes and decisions visited: %0d of %0d, late: %0d, glitches: %0d",
                       2 * (2 * CODE_MAX + 1) - missing, 2 * (2 * CODE_MAX + 1), late_decisions,
                       glitches));
    require(missing == 0, "both decisions at every code from -31 to +31");
    require(late_decisions >= 1 && glitches >= 1, "late decisions and glitches");

    if (mismatches != mismatches_in_cases)
      $display("mismatches in the reset cycles between cases: %0d", mismatches - mismatches_in_cases);
    failures += mismatches;
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
