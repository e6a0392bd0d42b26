// Reset test of the conversion control, started from an unknown state.
`timescale 1ns / 1ps

module reset_tb;
  import outstep_pkg::*;

  localparam real PERIOD = 40.0;
  localparam int UNKNOWN_CLOCKS = 3;
  localparam int RESET_CLOCKS = 2;
  localparam int CHECKED_CLOCKS = 3 * CLOCKS + 5;
  localparam int BITS = 91;

  logic clk = 1'b0;
  logic rst_n;
  logic above1, above2;

  logic [8:0] up1_row, down1_row, up2_row, down2_row;
  logic [7:0] up1_column, down1_column, up2_column, down2_column;
  logic hold1_up, hold1_down, hold1_bypass, hold2_up, hold2_down;
  logic strobe1_enable, strobe2_enable, track1, track2, autozero, connect, join_plates;
  logic [9:0] code;
  logic done;

  outstep_control dut (.*);

  always #(PERIOD / 2) clk = !clk;

  // OUTPUT BITS
  logic [BITS-1:0] outputs;

  assign outputs = {code, done, up1_row, up1_column, down1_row, down1_column,
                    up2_row, up2_column, down2_row, down2_column,
                    hold1_up, hold1_down, hold1_bypass, hold2_up, hold2_down,
                    strobe1_enable, strobe2_enable, track1, track2, autozero, connect, join_plates};

  function automatic string bit_name(input int index);
    string names[22] = '{"code", "done", "up1_row", "up1_column", "down1_row", "down1_column",
                         "up2_row", "up2_column", "down2_row", "down2_column",
                         "hold1_up", "hold1_down", "hold1_bypass", "hold2_up", "hold2_down",
                         "strobe1_enable", "strobe2_enable", "track1", "track2", "autozero",
                         "connect", "join_plates"};
    int widths[22] = '{10, 1, 9, 8, 9, 8, 9, 8, 9, 8, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1};
    int top = BITS - 1;
    for (int field = 0; field < 22; field++) begin
      if (index > top - widths[field]) return $sformatf("%s[%0d]", names[field], index - (top - widths[field] + 1));
      top -= widths[field];
    end
    return "?";
  endfunction

  // CHECKS
  logic [BITS-1:0] ever_unknown = '0;
  int checks = 0;
  int reported = 0;

  task automatic check(input string when);
    checks++;
    for (int index = 0; index < BITS; index++)
      if ($isunknown(outputs[index])) begin
        if (!ever_unknown[index] && reported < 8) begin
          $display("unknown: %s at %0t (%s)", bit_name(index), $time, when);
          reported++;
        end
        ever_unknown[index] = 1'b1;
      end
  endtask

  // SEQUENCE
  // The comparator outputs are unknown until reset, as a comparator that has not been strobed, and
  // then follow a fixed pattern.
  int unsigned pattern = 32'h2545_f491;

  initial begin
    $timeformat(-9, 1, " ns", 1);
    rst_n = 1'bx;
    above1 = 1'bx;
    above2 = 1'bx;
    repeat (UNKNOWN_CLOCKS) @(posedge clk);

    #(PERIOD / 4) rst_n = 1'b0;
    above1 = 1'b0;
    above2 = 1'b0;
    #1 check("reset asserted");
    repeat (RESET_CLOCKS) begin
      @(posedge clk) #1 check("reset, after the rising edge");
      @(negedge clk) #1 check("reset, after the falling edge");
    end

    #(PERIOD / 4) rst_n = 1'b1;
    for (int clock = 0; clock < CHECKED_CLOCKS; clock++) begin
      @(negedge clk) #1 check("after the falling edge");
      pattern = pattern * 1664525 + 1013904223;
      above1 = pattern[31];
      above2 = pattern[30];
      @(posedge clk) #1 check("after the rising edge");
    end

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(ever_unknown));
    $finish;
  end
endmodule
