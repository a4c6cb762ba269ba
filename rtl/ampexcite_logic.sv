// ampexcite input register and decoder
`timescale 1ns / 1ps

module ampexcite_logic (
    input  logic        clk,
    input  logic        clk_late,
    input  logic        rst_n,
    input  logic [9:0]  d,
    output logic [62:0] therm,
    output logic [3:0]  bin
);

  logic [9:0] sampled;
  logic [9:0] code;

  // sample D on the CLK pin's rising edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sampled <= '0;
    else sampled <= d;
  end

  // Retime on the late tap, so the decoder moves only after every switch latch has closed.
  always_ff @(posedge clk_late or negedge rst_n) begin
    if (!rst_n) code <= '0;
    else code <= sampled;
  end

  // decode the six MSBs to 63 thermometer lines
  logic [5:0] unary;
  assign unary = code[9:4];

  for (genvar line = 0; line < 63; line++) begin : g_therm
    assign therm[line] = unary > 6'(line);
  end

  // pass the four LSBs to the binary channels
  assign bin = code[3:0];

endmodule
