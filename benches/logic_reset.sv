// ampexcite logic reset test
`timescale 1ns / 1ps

module logic_reset;

  localparam real PERIOD = 312.5;
  localparam real LATE = 1.4;

  // D stays undriven and both clocks unknown until the reset has been checked.
  // FAULT_IN is undriven at first and then driven unknown. PD is driven low until the last case.
  wire  [9:0]  d;
  wire         fault_in;
  logic        fault_level = 1'bz;
  logic        clk;
  logic        clk_late;
  logic        rst_n;
  logic        pd = 1'b0;
  logic [62:0] therm;
  logic [3:0]  bin;
  logic        fault;
  logic [67:0] unknown = '0;

  assign fault_in = fault_level;

  ampexcite_logic dut (.clk, .clk_late, .rst_n, .fault_in, .pd, .d, .therm, .bin, .fault);

  function automatic int count_unknown(input logic [67:0] bits);
    int count = 0;
    foreach (bits[index]) if ($isunknown(bits[index])) count++;
    return count;
  endfunction

  // Report the output bits that are X or Z now, and mark them once reset has been asserted.
  task automatic look(input string when, input bit in_reset);
    logic [67:0] outputs;
    outputs = {therm, bin, fault};
    if (in_reset)
      foreach (outputs[index]) if ($isunknown(outputs[index])) unknown[index] = 1'b1;
    $display("reset test: %0d unknown outputs %s", count_unknown(outputs), when);
  endtask

  initial begin
    #(PERIOD / 4);
    look("before reset", 1'b0);

    // Assert reset with D undriven and the clocks unknown.
    rst_n = 1'b0;
    #(PERIOD / 4);
    look("after reset, clocks unknown", 1'b1);

    // Clock twice under reset with D still undriven.
    repeat (2) begin
      clk = 1'b1;
      #LATE clk_late = 1'b1;
      #(PERIOD / 2 - LATE) clk = 1'b0;
      #LATE clk_late = 1'b0;
      #(PERIOD / 2 - LATE);
    end
    look("after two clocks in reset", 1'b1);

    // Drive the comparator unknown, still in reset.
    fault_level = 1'bx;
    #(PERIOD / 4);
    look("with the comparator unknown in reset", 1'b1);

    // Release reset and pulse the late tap alone, which shows the input register's state.
    rst_n = 1'b1;
    #(PERIOD / 4) clk_late = 1'b1;
    #(PERIOD / 4) clk_late = 1'b0;
    look("after release, late tap alone", 1'b1);

    // Reset again in power-down, release it with PD still high, and run CLK alone for longer than the
    // blanking count, as the clock driver does in power-down. The input register takes the undriven D,
    // which must not reach the outputs while the late clock is stopped.
    pd = 1'b1;
    rst_n = 1'b0;
    #(PERIOD / 4);
    look("in reset and power-down", 1'b1);
    rst_n = 1'b1;
    #(PERIOD / 4);
    repeat (dut.BLANK_CYCLES + 1) begin
      clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      #(PERIOD / 2);
    end
    look("in power-down after release, CLK alone", 1'b1);

    $display("unknown_outputs = %0d", $countones(unknown));
    $display("reset test complete");
    $finish;
  end

endmodule
