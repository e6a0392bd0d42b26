// Self-checking testbench of the conversion control inside the channel model.
`timescale 1ns / 1ps

module logic_tb;
  localparam int TAPS = 64;
  localparam int DECISIONS = 7;
  localparam int CLOCKS = 10;
  localparam int SAMPLE_EDGE = 3;          // first rising edge after reset that samples
  localparam int LATENCY = 23;             // clocks from the sampling edge to DONE
  localparam int CODES = 1024;
  localparam real REFP = 1.4;
  localparam real REFN = 0.4;
  localparam real COMMON = 0.9;
  localparam real SPAN = REFP - REFN;
  localparam real NUDGE = 1.0e-9;          // V, to find out whether a level sits on a code boundary
  localparam int SHOWN = 10;

  // CLOCK AND CHANNEL
  real  half_period = 20.0;
  logic clk;
  logic rst_n;
  real  inp;
  real  inn;
  logic [9:0] code;
  logic done;
  logic [5:0] trim1 = '0;

  initial begin
    clk = 1'b0;
    forever #(half_period) clk = !clk;
  end

  outstep_model model (
    .inp, .inn, .refp(REFP), .refn(REFN), .clk, .rst_n, .trim1, .trim2(6'd0), .code, .done
  );

  // SEARCH AND DECODE
  // Overrange of the level compared at each decision, as in the search table of the architecture
  int overrange1 [DECISIONS] = '{0, 4, 3, 2, 1, 1, 1};
  int overrange2 [DECISIONS] = '{0, 4, 3, 2, 1, 0, 0};

  // Stage 1 returns its residue tap, stage 2 the lower end of its last range. Position is the held
  // input in taps of the stage's ladder.
  function automatic int search(real position, bit first);
    int low = 0;
    int high = TAPS;
    int level = TAPS / 2;
    bit rising = 1'b1;
    int overrange, following;
    for (int decision = 0; decision < DECISIONS; decision++) begin
      overrange = first ? overrange1[decision] : overrange2[decision];
      following = decision + 1 == DECISIONS ? 0 : first ? overrange1[decision + 1] : overrange2[decision + 1];
      if (position > real'(level)) begin
        low = rising ? level - overrange : level;
        level = low + (high - low + following + 1) / 2;
        rising = 1'b1;
      end else begin
        high = rising ? level : level + overrange;
        level = high - (high - low + following + 1) / 2;
        rising = 1'b0;
      end
    end
    return first ? level : low;
  endfunction

  function automatic int convert(real difference);
    real position1, position2;
    int residue_tap, raw;
    position1 = real'(TAPS / 2) * (difference / SPAN + 1.0);
    residue_tap = search(position1, 1'b1);
    position2 = 16.0 * (position1 - real'(residue_tap)) + real'(TAPS / 2);
    raw = 16 * residue_tap + search(position2, 1'b0) - TAPS / 2;
    return raw < 0 ? 0 : raw > CODES - 1 ? CODES - 1 : raw;
  endfunction

  // CHECKS
  typedef struct {
    int    clock;
    real   difference;
    int    low_code;                      // a level on a code boundary may give either code
    int    high_code;
    string label;
  } sample_t;

  sample_t samples [$];
  string   label = "start";
  int      clock_count = 0;
  int      failures = 0;
  int      conversions = 0;
  bit      seen [CODES];
  bit      settling = 1'b0;
  int      previous_tap;

  task automatic fail(string message);
    failures++;
    if (failures <= SHOWN) $display("failure: %0t: %s", $realtime, message);
  endtask

  // Inputs move only a quarter clock after a rising edge, so the values read here are the sampled ones.
  initial forever begin
    @(posedge clk);
    #1;
    if (!rst_n) begin
      samples.delete();
      clock_count = 0;
      if (done !== 1'b0) fail($sformatf("DONE is %b in reset", done));
    end else begin
      clock_count++;
      if (clock_count % CLOCKS == SAMPLE_EDGE) begin
        sample_t sample;
        sample.clock = clock_count;
        sample.difference = inp - inn;
        sample.low_code = convert(sample.difference - NUDGE);
        sample.high_code = convert(sample.difference + NUDGE);
        sample.label = label;
        samples.push_back(sample);
      end
      check_output();
    end
    trim1 = settling && rst_n ? settle() : '0;
  end

  // STAGE-1 SETTLING
  // Each level on the bottom plate is left short of its tap, towards the level before it, by the
  // overrange of its decision or by the whole step if that is smaller. TRIM1 is set just after a
  // rising edge for the strobe that follows the falling edge, and with the stage-1 error parameters
  // each trim step is one tap. The first level comes from the held input, so its error could not
  // change the decision and none is applied.
  function automatic logic [5:0] settle();
    int decision = (clock_count - SAMPLE_EDGE) % CLOCKS;
    int tap = model.plate1_tap;
    int error;
    if (clock_count < SAMPLE_EDGE || decision == 0 || decision >= DECISIONS) error = 0;
    else begin
      error = tap > previous_tap ? tap - previous_tap : previous_tap - tap;
      if (error > overrange1[decision]) error = overrange1[decision];
      if (tap < previous_tap) error = -error;  // a positive trim lowers the compared level
    end
    previous_tap = tap;
    return 6'(error);
  endfunction

  task automatic check_output();
    bit expected = samples.size() > 0 && samples[0].clock + LATENCY == clock_count;
    if ($isunknown(done) || $isunknown(code)) begin
      fail($sformatf("DONE %b, CODE %b", done, code));
      if (expected) void'(samples.pop_front());
    end else if (done && !expected) begin
      fail($sformatf("DONE %0d clocks after release with no sample %0d clocks before (CODE %0d)",
                     clock_count, LATENCY, code));
    end else if (!done && expected) begin
      fail($sformatf("no DONE %0d clocks after the sample of %s at %.6f V", LATENCY, samples[0].label,
                     samples[0].difference));
      void'(samples.pop_front());
    end else if (done) begin
      sample_t sample = samples.pop_front();
      conversions++;
      seen[int'(code)] = 1'b1;
      if (int'(code) != sample.low_code && int'(code) != sample.high_code)
        fail($sformatf("%s: %.6f V converts to %0d, expected %0d", sample.label, sample.difference, code,
                       sample.low_code));
      if (sample.difference > SPAN && int'(code) != CODES - 1)
        fail($sformatf("%s: %.6f V above the range gives %0d", sample.label, sample.difference, code));
      if (sample.difference < -SPAN && code != 0)
        fail($sformatf("%s: %.6f V below the range gives %0d", sample.label, sample.difference, code));
    end
  endtask

  // STIMULUS
  // Each level is applied half a conversion before the edge that samples it and held for a whole
  // conversion. In a window run it is there only from three quarters of a clock before that edge
  // to a quarter of a clock after it, and the opposite level at all other times.
  real differences [$];
  real commons [$];

  task automatic add(real difference, real common = COMMON);
    differences.push_back(difference);
    commons.push_back(common);
  endtask

  task automatic drive(real difference, real common);
    inp = common + difference / 2.0;
    inn = common - difference / 2.0;
  endtask

  task automatic release_reset();
    @(negedge clk);
    #(half_period / 4.0) rst_n = 1'b1;
  endtask

  task automatic assert_reset();
    #(half_period * 0.6) rst_n = 1'b0;
    repeat (2) @(posedge clk);
  endtask

  // Converts the levels from reset and clears them. With reset_delay, reset is asserted that many
  // clocks after the second level's sampling edge (at least 5), so the rest are never converted.
  task automatic run(string name, bit window = 1'b0, int reset_delay = -1);
    label = name;
    drive(window ? -differences[0] : differences[0], commons[0]);
    release_reset();
    for (int index = 0; index < differences.size(); index++) begin
      if (window) begin
        repeat (index == 0 ? SAMPLE_EDGE - 1 : CLOCKS - 1) @(posedge clk);
        #(half_period / 2.0) drive(differences[index], commons[index]);
        @(posedge clk);
        #(half_period / 2.0) drive(-differences[index], commons[index]);
      end else begin
        repeat (index == 0 ? SAMPLE_EDGE + CLOCKS / 2 : CLOCKS) @(posedge clk);
        #(half_period / 2.0);
        if (index + 1 < differences.size()) drive(differences[index + 1], commons[index + 1]);
      end
      if (index == 1 && reset_delay >= 0) begin
        repeat (reset_delay - CLOCKS / 2) @(posedge clk);
        assert_reset();
        differences.delete();
        commons.delete();
        return;
      end
    end
    repeat (LATENCY + 2) @(posedge clk);
    assert_reset();
    differences.delete();
    commons.delete();
  endtask

  task automatic add_conversion_levels();
    add(0.0);
    add(0.5 * SPAN);
    add(-0.5 * SPAN);
    add((1.0 - 3.0 / 1024.0) * SPAN);
    add((-1.0 + 3.0 / 1024.0) * SPAN);
    add(0.3125 * SPAN, 0.85);
    add(-0.28125 * SPAN, 0.95);
    add(0.0381 * SPAN);
  endtask

  function automatic real code_centre(int level);
    return SPAN * (real'(level) - 511.5) / 512.0;
  endfunction

  task automatic ramp(string name);
    seen = '{default: 1'b0};
    for (int level = 0; level < CODES; level++) add(code_centre(level));
    run(name);
    foreach (seen[level])
      if (!seen[level]) fail($sformatf("%s: code %0d never appeared", name, level));
  endtask

  // SEQUENCE
  real beyond [5] = '{1.0, 1.0 + 1.0 / 512.0, 1.05, 1.2, 1.5};
  real windowed [4] = '{0.7, -0.3, 0.05, -0.9};

  // With ideal parameters
  task automatic ideal_runs();
    ramp("ramp");

    // Levels of the transistor conversion bench, in its order
    add_conversion_levels();
    run("conversion levels");

    // Stage-1 thresholds back to back, far apart
    for (int step = 0; step <= TAPS; step++)
      add(SPAN * real'((step * 29) % (TAPS + 1) - TAPS / 2) / real'(TAPS / 2));
    run("stage-1 thresholds");

    // Beyond both ends
    foreach (beyond[index]) begin
      add(beyond[index] * SPAN);
      add(-beyond[index] * SPAN);
    end
    run("beyond the ends");

    // Sampling edge
    foreach (windowed[index]) add(windowed[index] * SPAN);
    run("sampling edge", 1'b1);

    // Reset in the middle of a conversion, at several phases
    for (int delay = CLOCKS / 2; delay < CLOCKS / 2 + CLOCKS; delay += 3) begin
      for (int index = 0; index < 4; index++) add(SPAN * (0.8 - 0.45 * real'(index) + 0.01 * real'(delay)));
      run($sformatf("reset %0d clocks after a sample", delay), 1'b0, delay);
      for (int index = 0; index < 4; index++) add(SPAN * (-0.7 + 0.45 * real'(index) - 0.01 * real'(delay)));
      run($sformatf("after a reset %0d clocks after a sample", delay));
    end

    // 5 MS/s
    half_period = 10.0;
    assert_reset();
    add_conversion_levels();
    for (int level = 0; level < CODES; level += 37) add(code_centre(level));
    run("5 MS/s");
  endtask

  // With a stage-1 error parameter file
  task automatic stage1_error_runs();
    ramp("ramp, stage-1 offset");
    settling = 1'b1;
    ramp("ramp, stage-1 offset and settling");
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 1);
    rst_n = 1'b0;
    drive(0.0, COMMON);
    assert_reset();
    if ($test$plusargs("stage1_errors")) stage1_error_runs();
    else ideal_runs();
    $display("conversions = %0d", conversions);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
