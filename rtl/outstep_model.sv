// Real-number model of the Outstep channel around its own conversion control.
module outstep_model
  import outstep_pkg::*;
(
  input  real        inp,
  input  real        inn,
  input  real        refp,
  input  real        refn,
  input  logic       clk,
  input  logic       rst_n,
  input  logic [5:0] trim1,
  input  logic [5:0] trim2,
  output logic [9:0] code,
  output logic       done
);
  timeunit 1ns;
  timeprecision 1ps;

  // CHARGE SHARING ON THE TOP PLATES
  // The comparators see the held difference scaled by C_H against the other loads on the top plate,
  // so their offset and noise reach the signal divided by these factors. The residue gain already
  // contains stage 1's factor, because the amp deck measures it from the bottom plates.
  localparam real SHARE1 = 93.0 / 98.7;   // 93 units of C_H, 5.7 units of wire and devices on TOP1
  localparam real SHARE2 = 10.0 / 13.4;   // 10 units of C_H2, about 34 fF of wire, comparator and switch on TOP2
  localparam real STROBE_DELAY = 2.5;     // ns from the falling clock edge to the strobe, clkgen's inverters

  // PARAMETERS
  real hold1_noise_v;                     // V rms, differential kT/C of C_H, from .noise of th
  real hold2_noise_v;                     // V rms at the amplifier output, kT/C of C_H2, from .noise of sh2
  real tap1_error_v [TAPS+1];             // V, differential level error of each stage-1 tap, from the ladder deck
  real tap2_error_v [TAPS+1];             // V, the same for stage 2
  real comparator1_offset_v;              // V at the comparator input, trim code 0, from the comparator deck
  real comparator2_offset_v;
  real comparator1_trim_step_v;           // V a trim code step, from the comparator deck
  real comparator2_trim_step_v;
  real comparator1_noise_v;               // V rms a decision, at the comparator input, from .noise
  real comparator2_noise_v;
  real residue_gain;                      // V/V settled, bottom plates to amplifier output, from the amp deck
  real residue_tau_s;                     // s, first-order settling in amplify, fitted to the amp deck at 8T
  real amp_noise_v;                       // V rms at the amplifier output when stage 2 samples, from .noise
  real autozero_noise_v;                  // V rms at the amplifier output, held on C_in as auto-zero ends, from .noise
  integer seed;

  // PARAMETER FILE
  localparam int NAMES = 15;
  localparam int TAP1 = 2;                // indices of the lists and the seed
  localparam int TAP2 = 3;
  localparam int SEED = 14;

  function automatic string name_of(int index);
    case (index)
      0:  return "hold1_noise_v";
      1:  return "hold2_noise_v";
      2:  return "tap1_error_v";
      3:  return "tap2_error_v";
      4:  return "comparator1_offset_v";
      5:  return "comparator2_offset_v";
      6:  return "comparator1_trim_step_v";
      7:  return "comparator2_trim_step_v";
      8:  return "comparator1_noise_v";
      9:  return "comparator2_noise_v";
      10: return "residue_gain";
      11: return "residue_tau_s";
      12: return "amp_noise_v";
      13: return "autozero_noise_v";
      default: return "seed";
    endcase
  endfunction

  function automatic bit is_space(byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;  // space, tab, LF, CR
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // A decimal number with an optional sign, fraction and exponent, and nothing else
  function automatic bit is_number(string text, bit whole);
    int position = 0;
    int digits = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (!whole && position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (!whole && position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      digits = 0;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  function automatic int name_index(string name);
    for (int index = 0; index < NAMES; index++)
      if (name_of(index) == name) return index;
    return -1;
  endfunction

  // Static and without queues or string cases, which Icarus mishandles in a task
  task read_parameters(string path);
    int    file, line_number, equals, first, last, start, count, index;
    string line, name, word;
    real   values [TAPS+1];
    bit    found [NAMES];

    line_number = 0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "outstep_model: cannot open the parameter file %s", path);
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      line_number++;

      // Comment and equals sign
      for (int position = 0; position < line.len(); position++)
        if (line[position] == "#") begin
          if (position == 0) line = "";
          else line = line.substr(0, position - 1);
          break;
        end
      equals = -1;
      for (int position = 0; position < line.len() && equals < 0; position++)
        if (line[position] == "=") equals = position;
      if (equals < 0) begin
        for (int position = 0; position < line.len(); position++)
          if (!is_space(line[position])) $fatal(1, "outstep_model: %s:%0d: expected name = value", path, line_number);
        continue;
      end

      // Name
      first = 0;
      last = equals - 1;
      while (first <= last && is_space(line[first])) first++;
      while (last >= first && is_space(line[last])) last--;
      if (first > last) $fatal(1, "outstep_model: %s:%0d: no name before the equals sign", path, line_number);
      name = line.substr(first, last);
      index = name_index(name);
      if (index < 0) $fatal(1, "outstep_model: %s:%0d: unknown parameter %s", path, line_number, name);
      if (found[index]) $fatal(1, "outstep_model: %s:%0d: %s is given twice", path, line_number, name);
      found[index] = 1;

      // Values
      count = 0;
      start = -1;
      for (int position = equals + 1; position <= line.len(); position++)
        if (position == line.len() || is_space(line[position])) begin
          if (start >= 0) begin
            word = line.substr(start, position - 1);
            if (!is_number(word, index == SEED))
              $fatal(1, "outstep_model: %s:%0d: %s is not a number", path, line_number, word);
            if (count > TAPS) $fatal(1, "outstep_model: %s:%0d: %s has too many values", path, line_number, name);
            values[count] = word.atoreal();
            if (values[count] > 1.0e300 || values[count] < -1.0e300)
              $fatal(1, "outstep_model: %s:%0d: %s is out of range", path, line_number, word);
            count++;
          end
          start = -1;
        end else if (start < 0) start = position;
      if (count != ((index == TAP1 || index == TAP2) ? TAPS + 1 : 1))
        $fatal(1, "outstep_model: %s:%0d: %s has %0d values", path, line_number, name, count);

      case (index)
        0:  hold1_noise_v = values[0];
        1:  hold2_noise_v = values[0];
        2:  for (int tap = 0; tap <= TAPS; tap++) tap1_error_v[tap] = values[tap];
        3:  for (int tap = 0; tap <= TAPS; tap++) tap2_error_v[tap] = values[tap];
        4:  comparator1_offset_v = values[0];
        5:  comparator2_offset_v = values[0];
        6:  comparator1_trim_step_v = values[0];
        7:  comparator2_trim_step_v = values[0];
        8:  comparator1_noise_v = values[0];
        9:  comparator2_noise_v = values[0];
        10: residue_gain = values[0];
        11: residue_tau_s = values[0];
        12: amp_noise_v = values[0];
        13: autozero_noise_v = values[0];
        default: begin
          if (values[0] > 2.0e9 || values[0] < -2.0e9) $fatal(1, "outstep_model: %s:%0d: seed out of range", path, line_number);
          seed = $rtoi(values[0]);
        end
      endcase
    end
    $fclose(file);

    for (int number = 0; number < NAMES; number++)
      if (!found[number]) $fatal(1, "outstep_model: %s lacks %s", path, name_of(number));
    if (hold1_noise_v < 0 || hold2_noise_v < 0 || comparator1_noise_v < 0 || comparator2_noise_v < 0 || amp_noise_v < 0 ||
        autozero_noise_v < 0)
      $fatal(1, "outstep_model: %s: a noise is negative", path);
    if (residue_gain <= 0 || residue_tau_s <= 0)
      $fatal(1, "outstep_model: %s: residue_gain and residue_tau_s must be positive", path);
  endtask

  // RANDOM DRAWS
  // Each source has its own sequence, so a source set to zero leaves the draws of the others alone.
  // $dist_normal returns integers, so a draw is taken in millionths of a sigma. Verilator counts its
  // seed argument as written only, although the call reads it too.
  /* verilator lint_off UNUSEDSIGNAL */
  integer seed_hold1, seed_hold2, seed_comparator1, seed_comparator2, seed_amp, seed_autozero;
  /* verilator lint_on UNUSEDSIGNAL */
  localparam int DRAW_SCALE = 1000000;

  // STATE
  logic       above1, above2;            // comparator outputs to the control
  real        held1, held2;              // V, differential samples of both stages
  int         plate1_tap, plate2_tap;    // taps on the bottom plates
  real        residue_settled;           // V, amplifier output once settled
  real        amplify_start;             // ns
  real        amplified;                 // V, amplifier output as stage 2 samples it

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "outstep_model: no +params=FILE");
    read_parameters(path);
    seed_hold1 = seed;
    seed_hold2 = seed + 1000003;
    seed_comparator1 = seed + 2000003;
    seed_comparator2 = seed + 3000017;
    seed_amp = seed + 4000037;
    seed_autozero = seed + 5000011;
    above1 = 0;
    above2 = 0;
    plate1_tap = TAPS / 2;
    plate2_tap = TAPS / 2;
    residue_settled = 0;
    amplify_start = 0;
  end

  // CONTROL
  logic [8:0] up1_row, down1_row, up2_row, down2_row;
  logic [7:0] up1_column, down1_column, up2_column, down2_column;
  logic       strobe1_enable, strobe2_enable, track1, track2, connect;

  // The hold, auto-zero and join lines drive switches that the model does not draw
  /* verilator lint_off PINCONNECTEMPTY */
  outstep_control control (
    .clk, .rst_n, .above1, .above2,
    .up1_row, .up1_column, .down1_row, .down1_column, .up2_row, .up2_column, .down2_row, .down2_column,
    .hold1_up(), .hold1_down(), .hold1_bypass(), .hold2_up(), .hold2_down(),
    .strobe1_enable, .strobe2_enable, .track1, .track2, .autozero(), .connect, .join_plates(),
    .code, .done
  );
  /* verilator lint_on PINCONNECTEMPTY */

  // LADDERS
  // tap = 8 * row + column; a bus with no switch closed gives -1
  function automatic int tap_of(logic [8:0] row, logic [7:0] column);
    int row_number = -1;
    int column_number = -1;
    for (int index = 0; index < 9; index++) if (row[index]) row_number = index;
    for (int index = 0; index < 8; index++) if (column[index]) column_number = index;
    return (row_number < 0 || column_number < 0) ? -1 : 8 * row_number + column_number;
  endfunction

  function automatic real level1(int tap);
    return (refp - refn) * real'(tap - TAPS / 2) / real'(TAPS / 2) + tap1_error_v[tap];
  endfunction

  function automatic real level2(int tap);
    return (refp - refn) * real'(tap - TAPS / 2) / real'(TAPS / 2) + tap2_error_v[tap];
  endfunction

  // COMPARATORS
  // Offset and noise are referred to the comparator input, so the top plate's sharing factor divides them
  function automatic bit decides_above(real held, real level, logic [5:0] trim, real offset_v, real step_v,
                                       real noise, real share);
    return held - level + (offset_v + real'($signed(trim)) * step_v + noise) / share >= 0;
  endfunction

  // The look-ahead gate that the decision closes, or the plate's tap when its bus holds none
  function automatic int chosen_tap(bit above, int plate, int up_tap, int down_tap);
    if (above && up_tap >= 0) return up_tap;
    if (!above && down_tap >= 0) return down_tap;
    return plate;
  endfunction

  // STAGE 1
  // The middle tap, preset on UP, reaches the bottom plates as tracking ends. After each decision the
  // look-ahead gates put the chosen bus on them, and the floating plates keep it until the next one.
  // Edges in reset are skipped, because the unknown phases that Icarus starts with fall to 0 there
  // and would take an extra draw.
  always begin
    real noise;
    do @(negedge track1); while (!rst_n);
    noise = hold1_noise_v * $dist_normal(seed_hold1, 0, DRAW_SCALE) / real'(DRAW_SCALE);
    held1 = inp - inn + noise;
    if (tap_of(up1_row, up1_column) >= 0) plate1_tap = tap_of(up1_row, up1_column);
  end

  // Each decision follows the strobe, and the outputs reset low as the strobe falls again
  always begin
    real noise;
    @(negedge clk);
    #(STROBE_DELAY);
    if (strobe1_enable) begin
      noise = comparator1_noise_v * $dist_normal(seed_comparator1, 0, DRAW_SCALE) / real'(DRAW_SCALE);
      above1 = decides_above(held1, level1(plate1_tap), trim1, comparator1_offset_v, comparator1_trim_step_v,
                             noise, SHARE1);
      plate1_tap = chosen_tap(above1, plate1_tap, tap_of(up1_row, up1_column), tap_of(down1_row, down1_column));
    end
    @(posedge clk);
    #(STROBE_DELAY);
    above1 = 0;
  end

  // RESIDUE AMPLIFIER
  // C_in has taken the top plates in auto-zero, and amplify runs from the fall of CONN until stage 2
  // samples. The output carries the sign of the top plates (tap minus input). The noise held on C_in as
  // auto-zero ends settles with the residue.
  always begin
    real noise;
    do @(negedge connect); while (!rst_n);
    noise = autozero_noise_v * $dist_normal(seed_autozero, 0, DRAW_SCALE) / real'(DRAW_SCALE);
    residue_settled = residue_gain * (level1(plate1_tap) - held1) + noise;
    amplify_start = $realtime;
  end

  // STAGE 2
  // AOUTN drives the P side, so stage 2 holds minus the amplifier output.
  always begin
    real noise;
    do @(negedge track2); while (!rst_n);
    amplified = residue_settled * (1.0 - $exp(-($realtime - amplify_start) * 1.0e-9 / residue_tau_s));
    amplified += amp_noise_v * $dist_normal(seed_amp, 0, DRAW_SCALE) / real'(DRAW_SCALE);
    noise = hold2_noise_v * $dist_normal(seed_hold2, 0, DRAW_SCALE) / real'(DRAW_SCALE);
    held2 = -amplified + noise;
    if (tap_of(up2_row, up2_column) >= 0) plate2_tap = tap_of(up2_row, up2_column);
  end

  always begin
    real noise;
    @(negedge clk);
    #(STROBE_DELAY);
    if (strobe2_enable) begin
      noise = comparator2_noise_v * $dist_normal(seed_comparator2, 0, DRAW_SCALE) / real'(DRAW_SCALE);
      above2 = decides_above(held2, level2(plate2_tap), trim2, comparator2_offset_v, comparator2_trim_step_v,
                             noise, SHARE2);
      plate2_tap = chosen_tap(above2, plate2_tap, tap_of(up2_row, up2_column), tap_of(down2_row, down2_column));
    end
    @(posedge clk);
    #(STROBE_DELAY);
    above2 = 0;
  end
endmodule
