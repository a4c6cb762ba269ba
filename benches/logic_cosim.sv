// ampexcite logic for d_cosim
`timescale 1ns / 1ps

// Split the 63 thermometer lines, because Icarus under d_cosim misorders ports wider than 32 bits.
module logic_cosim (
    input  logic        clk,
    input  logic        clk_late,
    input  logic        rst_n,
    input  logic        fault_in,
    input  logic        pd,
    input  logic [9:0]  d,
    output logic [30:0] therm_high,
    output logic [31:0] therm_low,
    output logic [3:0]  bin,
    output logic        fault
);

  logic [62:0] therm;

  ampexcite_logic logic_core (.clk, .clk_late, .rst_n, .fault_in, .pd, .d, .therm, .bin, .fault);

  assign therm_high = therm[62:32];
  assign therm_low  = therm[31:0];

endmodule
