// Testbench of the channel model: drives its pins with a sine, DC levels or a ramp and writes each code.
module model_tb;
  timeunit 1ns;
  timeprecision 1ps;

  localparam int LATENCY = 23;            // clocks from the sampling edge to DONE
  localparam int CLOCKS_PER_SAMPLE = 10;
  localparam real PI = 3.14159265358979323846;
  localparam int SINE = 0;
  localparam int RAMP = 1;
  localparam int LEVELS = 2;
  localparam int MAX_LEVELS = 4096;

  real         inp, inn, refp, refn;
  logic        clk = 0;
  logic        rst_n = 0;
  logic [5:0]  trim1, trim2;
  logic [9:0]  code;
  logic        done;

  outstep_model dut (.inp, .inn, .refp, .refn, .clk, .rst_n, .trim1, .trim2, .code, .done);

  // SETTINGS
  real    fclk = 25.0e6;                  // Hz
  real    period;                         // ns
  real    step = 5.0;                     // ns between input updates
  real    common = 0.9;                   // V
  real    amplitude = 0.0;                // sine, share of full scale
  real    frequency = 0.0;                // sine, Hz
  real    start_level = 0.0;              // ramp, share of full scale
  real    stop_level = 0.0;
  real    levels [MAX_LEVELS];            // DC levels, share of full scale
  int     samples = 0;
  int     trim;
  string  mode = "";
  int     shape;                          // SINE, RAMP or LEVELS
  string  codes_path = "";
  string  levels_path = "";
  integer codes_file;
  int     written;

  function automatic logic [5:0] trim_code(int value);
    if (value < -32 || value > 31) $fatal(1, "model_tb: trim code %0d is outside -32 to 31", value);
    return 6'(value);
  endfunction

  // Reset ends a quarter clock before the rising edge of phase 0, so phase 2 and the first
  // sample follow two clocks later.
  real first_sample;

  initial begin
    integer levels_file;
    real level;
    void'($value$plusargs("fclk=%f", fclk));
    void'($value$plusargs("step=%f", step));
    void'($value$plusargs("common=%f", common));
    refp = 1.4;
    refn = 0.4;
    void'($value$plusargs("refp=%f", refp));
    void'($value$plusargs("refn=%f", refn));
    trim1 = 0;
    trim2 = 0;
    if ($value$plusargs("trim1=%d", trim)) trim1 = trim_code(trim);
    if ($value$plusargs("trim2=%d", trim)) trim2 = trim_code(trim);
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: no +mode=sine|levels|ramp");
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "model_tb: no +codes=FILE");
    period = 1.0e9 / fclk;

    // Icarus cannot take a case on a string
    if (mode == "sine") shape = SINE;
    else if (mode == "ramp") shape = RAMP;
    else if (mode == "levels") shape = LEVELS;
    else $fatal(1, "model_tb: unknown mode %s", mode);

    case (shape)
      SINE: begin
        if (!$value$plusargs("samples=%d", samples) || !$value$plusargs("amplitude=%f", amplitude)
            || !$value$plusargs("frequency=%f", frequency))
          $fatal(1, "model_tb: a sine needs +samples, +amplitude and +frequency");
      end
      RAMP: begin
        if (!$value$plusargs("samples=%d", samples) || !$value$plusargs("start=%f", start_level)
            || !$value$plusargs("stop=%f", stop_level))
          $fatal(1, "model_tb: a ramp needs +samples, +start and +stop");
      end
      default: begin
        if (!$value$plusargs("levels=%s", levels_path)) $fatal(1, "model_tb: levels need +levels=FILE");
        levels_file = $fopen(levels_path, "r");
        if (levels_file == 0) $fatal(1, "model_tb: cannot open %s", levels_path);
        samples = 0;
        while ($fscanf(levels_file, "%f", level) == 1) begin
          if (samples == MAX_LEVELS) $fatal(1, "model_tb: %s holds over %0d levels", levels_path, MAX_LEVELS);
          levels[samples] = level;
          samples++;
        end
        if (!$feof(levels_file)) $fatal(1, "model_tb: %s holds a line that is not a number", levels_path);
        $fclose(levels_file);
      end
    endcase
    if (samples < 1) $fatal(1, "model_tb: no samples to convert");

    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0) $fatal(1, "model_tb: cannot write %s", codes_path);
    first_sample = 6.5 * period;
    written = 0;

    // The run stops by clock count when codes stop coming
    fork
      forever #(period / 2) clk = !clk;
      #(4.25 * period) rst_n = 1;
      drive_inputs();
      begin
        #(first_sample + (samples * CLOCKS_PER_SAMPLE + LATENCY + 2) * period);
        $fatal(1, "model_tb: %0d of %0d codes came", written, samples);
      end
    join_none
  end

  // INPUT
  // The pins move on a grid of half steps, so every sampling edge sees the value of the same
  // instant before it, which only shifts the phase of a sine.
  function automatic real input_level(real time_ns);
    real elapsed;
    int sample;
    elapsed = time_ns - first_sample;
    case (shape)
      SINE: return amplitude * $sin(2.0 * PI * frequency * elapsed * 1.0e-9);
      RAMP: return start_level + (stop_level - start_level) * elapsed / (samples * CLOCKS_PER_SAMPLE * period);
      // Each level holds from half a conversion before its sample to half a conversion after
      default: begin
        sample = $rtoi($floor((elapsed + 0.5 * CLOCKS_PER_SAMPLE * period) / (CLOCKS_PER_SAMPLE * period)));
        if (sample < 0) sample = 0;
        if (sample > samples - 1) sample = samples - 1;
        return levels[sample];
      end
    endcase
  endfunction

  task automatic drive_inputs();
    real level;
    #(step / 2);
    forever begin
      level = input_level($realtime);
      inp = common + level * (refp - refn) / 2;
      inn = common - level * (refp - refn) / 2;
      #(step);
    end
  endtask

  // CODES
  // Every code must come exactly LATENCY clocks after its sample, with none missing.
  always begin
    real expected;
    do @(negedge clk); while (!done);
    expected = first_sample + (written * CLOCKS_PER_SAMPLE + LATENCY + 0.5) * period;
    if ($realtime < expected - 0.01 || $realtime > expected + 0.01)
      $fatal(1, "model_tb: code %0d came at %0.3f ns, not %0.3f ns", written, $realtime, expected);
    $fdisplay(codes_file, "%0d", code);
    written++;
    if (written == samples) begin
      $fclose(codes_file);
      $finish;
    end
  end
endmodule
