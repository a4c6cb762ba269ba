// ampexcite input register, decoder and fault flag
`timescale 1ns / 1ps

module ampexcite_logic #(
    parameter int BLANK_CYCLES = 4
) (
    input  logic        clk,
    input  logic        clk_late,
    input  logic        rst_n,
    input  logic        fault_in,
    input  logic        pd,
    input  logic [9:0]  d,
    output logic [62:0] therm,
    output logic [3:0]  bin,
    output logic        fault
);

  // reject an empty blanking count
  if (BLANK_CYCLES < 1) begin : g_blank_check
    $error("BLANK_CYCLES must be at least 1, because armed is a register cleared by reset");
  end

  // count CLK cycles after reset or power-down before the comparator is heeded
  // While AVDD or IREF settles the comparator's offset decides its output, and in power-down its output
  // means nothing, so it is blanked in both. PD leaves the flag and the code registers alone.
  logic [$clog2(BLANK_CYCLES + 1) - 1:0] blank;
  logic armed;
  logic count_clear_n;
  assign count_clear_n = rst_n & ~pd;

  always_ff @(posedge clk or negedge count_clear_n) begin
    if (!count_clear_n) begin
      blank <= '0;
      armed <= 1'b0;
    end else if (!armed) begin
      blank <= blank + 1'b1;
      armed <= blank == BLANK_CYCLES - 1;
    end
  end

  // set the fault flag on the comparator's rising edge, clear it only by reset
  // The flag is clocked by the comparator, with D tied high, because read_slang refuses a flip-flop with
  // both an asynchronous set and reset. It is set with CLK stopped as well, and it holds once the parked
  // output has fallen back through the threshold. A comparator already high when the count ends sets it
  // through armed.
  logic trip;
  assign trip = fault_in & armed;

  always_ff @(posedge trip or negedge rst_n) begin
    if (!rst_n) fault <= 1'b0;
    else fault <= 1'b1;
  end

  // hold both code registers at zero in reset and while the flag is set
  logic clear_n;
  assign clear_n = rst_n & ~fault;

  logic [9:0] sampled;
  logic [9:0] code;

  // sample D on the CLK pin's rising edge
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) sampled <= '0;
    else sampled <= d;
  end

  // Retime on the late tap, so the decoder moves only after every switch latch has closed.
  always_ff @(posedge clk_late or negedge clear_n) begin
    if (!clear_n) code <= '0;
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
