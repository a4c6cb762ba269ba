// ampexcite logic self-checking bench
`timescale 1ns / 1ps

module logic_bench;

  localparam real PERIOD = 312.5;
  localparam real LATE = 1.4;
  localparam real DATA_CHANGE = 100.0;
  localparam int  SEED = 20240611;
  localparam int  RANDOM_CODES = 4000;

  logic        clk = 1'b0;
  logic        clk_late = 1'b0;
  logic        rst_n = 1'b1;
  logic [9:0]  d = '0;
  logic [62:0] therm;
  logic [3:0]  bin;

  ampexcite_logic dut (.clk, .clk_late, .rst_n, .d, .therm, .bin);

  // model state
  int sampled_queue[$];
  int sampled_last = 0;
  int expected = 0;

  int failures = 0;
  int checks = 0;
  int cycles = 0;
  int seed = SEED;

  // Decode arithmetically, independent of the RTL's comparators.
  function automatic logic [62:0] therm_of(input int value);
    longint ones;
    ones = (longint'(1) << (value / 16)) - 1;
    return ones[62:0];
  endfunction

  function automatic logic [3:0] bin_of(input int value);
    return 4'(value % 16);
  endfunction

  task automatic compare(input int value, input string where);
    checks++;
    if (therm !== therm_of(value)) begin
      failures++;
      if (failures <= 20)
        $display("MISMATCH %s at %0t: code %0d, therm %b, expected %b", where, $time, value, therm, therm_of(value));
    end
    if (bin !== bin_of(value)) begin
      failures++;
      if (failures <= 20)
        $display("MISMATCH %s at %0t: code %0d, bin %b, expected %b", where, $time, value, bin, bin_of(value));
    end
  endtask

  // One period: CLK rises, the late tap rises 1.4 ns later, D moves 100 ns after the edge.
  // The outputs are checked between the two edges (they must still hold the previous code) and after the late edge.
  task automatic cycle(input int next_code, input bit pulse_clk = 1'b1);
    if (pulse_clk) begin
      clk = 1'b1;
      if (rst_n) begin
        sampled_queue.push_back(int'(d));
        sampled_last = int'(d);
      end
    end
    #(LATE / 2);
    compare(expected, "before the late edge");
    #(LATE / 2);
    clk_late = 1'b1;
    if (rst_n) expected = sampled_queue.size() > 0 ? sampled_queue.pop_front() : sampled_last;
    #0.5;
    compare(expected, "after the late edge");
    #(DATA_CHANGE - LATE - 0.5);
    d = 10'(next_code);
    #(PERIOD / 2 - DATA_CHANGE);
    clk = 1'b0;
    #LATE;
    clk_late = 1'b0;
    #(PERIOD / 2 - LATE);
    cycles++;
  endtask

  // Assert reset partway into a clocked period and check that the outputs clear without a clock edge.
  // With clocked_in_reset clear, no CLK edge comes until the late tap alone is pulsed after the release,
  // so the outputs then show whether the input register was cleared by the reset itself.
  task automatic reset_midway(input real into_period, input bit clocked_in_reset);
    int held;
    held = int'(d);
    fork
      cycle(held);
      begin
        #into_period;
        rst_n = 1'b0;
        sampled_queue.delete();
        sampled_last = 0;
        expected = 0;
        #1;
        compare(0, "during reset");
      end
    join

    // Clock under reset, which must load nothing.
    if (clocked_in_reset) cycle(held);

    // Release between edges, then pulse the late tap alone.
    #(PERIOD / 3);
    rst_n = 1'b1;
    #(PERIOD - PERIOD / 3);
    cycle(held, 1'b0);
  endtask

  task automatic play(input int value);
    cycle(value);
  endtask

  initial begin
    int boundary;
    int value;

    // Start in reset with code 0. An initial value of 0 gives no falling edge, so reset is driven after time 0.
    $display("logic bench: reset");
    #(PERIOD / 4);
    rst_n = 1'b0;
    #(PERIOD / 4);
    rst_n = 1'b1;
    #(PERIOD / 2);

    // Play every code up and down.
    $display("logic bench: every code, both directions");
    for (value = 0; value < 1024; value++) play(value);
    for (value = 1023; value >= 0; value--) play(value);

    // Step across every carry of the binary part (which is every change of the unary part) in both orders.
    $display("logic bench: carries");
    for (boundary = 16; boundary < 1024; boundary += 16) begin
      play(boundary - 1);
      play(boundary);
      play(boundary - 1);
      play(boundary);
    end

    // Jump across the major carries and the full range.
    play(511); play(512); play(511);
    play(255); play(256); play(255);
    play(767); play(768); play(767);
    play(0); play(1023); play(0);

    // Reset with a code held in both registers, once with CLK low and once with CLK high.
    $display("logic bench: reset midway");
    play(677); play(341);
    reset_midway(PERIOD * 0.7, 1'b0);
    play(1023); play(1023);
    reset_midway(PERIOD * 0.25, 1'b1);

    // Play random codes from a fixed seed, with a reset partway through.
    $display("logic bench: %0d random codes, seed %0d", RANDOM_CODES, SEED);
    for (int step = 0; step < RANDOM_CODES; step++) begin
      play($unsigned($random(seed)) % 1024);
      if (step == RANDOM_CODES / 2) reset_midway(PERIOD * 0.6, 1'b0);
    end
    play(0); play(0);

    $display("logic bench: %0d cycles, %0d checks", cycles, checks);
    $display("failures = %0d", failures);
    $display("logic bench complete");
    $finish;
  end

endmodule
