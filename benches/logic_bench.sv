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
  logic        fault_in = 1'b0;
  logic        pd = 1'b0;
  logic [9:0]  d = '0;
  logic [62:0] therm;
  logic [3:0]  bin;
  logic        fault;

  ampexcite_logic dut (.clk, .clk_late, .rst_n, .fault_in, .pd, .d, .therm, .bin, .fault);

  // Latch the clock driver's enable while CLK is low, as its glitch-free gate does, so that PD stops the
  // late clock low and never cuts a pulse short.
  logic clock_enable;
  always_latch if (!clk) clock_enable = !pd;

  // model state
  int sampled_queue[$];
  int sampled_last = 0;
  int expected = 0;
  int edges = 0;
  bit flag = 1'b0;
  int blank_cycles;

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

  function automatic void fail(input string message);
    failures++;
    if (failures <= 20) $display("MISMATCH %s at %0t", message, $time);
  endfunction

  task automatic compare(input int value, input string where);
    checks++;
    if (therm !== therm_of(value))
      fail($sformatf("%s: code %0d, therm %b, expected %b", where, value, therm, therm_of(value)));
    if (bin !== bin_of(value))
      fail($sformatf("%s: code %0d, bin %b, expected %b", where, value, bin, bin_of(value)));
    if (fault !== flag)
      fail($sformatf("%s: fault %b, expected %b", where, fault, flag));
  endtask

  // Read both code registers inside the logic, since the outputs show only the retiming register.
  task automatic compare_registers(input string where);
    checks++;
    if (dut.sampled !== 10'(sampled_last))
      fail($sformatf("%s: input register %0d, expected %0d", where, dut.sampled, sampled_last));
    if (dut.code !== 10'(expected))
      fail($sformatf("%s: retiming register %0d, expected %0d", where, dut.code, expected));
  endtask

  // Check the flag against the value that the case intends, apart from the model.
  task automatic expect_flag(input bit value, input string where);
    checks++;
    if (flag !== value) fail($sformatf("%s: the model's flag is %b, the case intends %b", where, flag, value));
    if (fault !== value) fail($sformatf("%s: fault %b, intended %b", where, fault, value));
  endtask

  // Set the model's flag once the comparator is high after the blanking count, and clear its registers.
  task automatic update_flag();
    if (rst_n === 1'b1 && pd === 1'b0 && fault_in === 1'b1 && edges >= blank_cycles && !flag) begin
      flag = 1'b1;
      sampled_queue.delete();
      sampled_last = 0;
      expected = 0;
    end
  endtask

  task automatic set_comparator(input bit value);
    fault_in = value;
    update_flag();
  endtask

  task automatic enter_reset();
    rst_n = 1'b0;
    sampled_queue.delete();
    sampled_last = 0;
    expected = 0;
    edges = 0;
    flag = 1'b0;
  endtask

  task automatic leave_reset();
    rst_n = 1'b1;
  endtask

  // Clear the blanking count on entry, but neither the flag nor the code registers.
  task automatic enter_power_down();
    pd = 1'b1;
    edges = 0;
  endtask

  task automatic leave_power_down();
    pd = 1'b0;
  endtask

  // Raise CLK, counting the edge outside power-down and sampling D unless held.
  task automatic rise_clk();
    clk = 1'b1;
    if (rst_n) begin
      if (!pd) edges++;
      if (!flag) begin
        sampled_queue.push_back(int'(d));
        sampled_last = int'(d);
      end
      update_flag();
    end
  endtask

  // Drop the input register's code of a CLK edge that the clock driver gated, since no late edge reads it.
  task automatic rise_late();
    int taken;
    taken = sampled_queue.size() > 0 ? sampled_queue.pop_front() : sampled_last;
    if (!clock_enable) return;
    clk_late = 1'b1;
    if (rst_n && !flag) expected = taken;
  endtask

  // One period: CLK rises, the late tap rises 1.4 ns later, D moves 100 ns after the edge.
  // The outputs are checked between the two edges (they must still hold the previous code) and after the late edge.
  task automatic cycle(input int next_code, input bit pulse_clk = 1'b1);
    if (pulse_clk) rise_clk();
    #(LATE / 2);
    compare(expected, "before the late edge");
    #(LATE / 2);
    rise_late();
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
        enter_reset();
        #1;
        compare(0, "during reset");
      end
    join

    // Clock under reset, which must load nothing.
    if (clocked_in_reset) cycle(held);

    // Release between edges, then pulse the late tap alone.
    #(PERIOD / 3);
    leave_reset();
    #(PERIOD - PERIOD / 3);
    cycle(held, 1'b0);
  endtask

  task automatic play(input int value);
    cycle(value);
  endtask

  // Raise the comparator partway into a period and drop it again, checking the flag and both registers
  // at once, before any clock edge.
  task automatic comparator_pulse(input int next_code, input real at, input real width, input string what);
    fork
      cycle(next_code);
      begin
        #at;
        set_comparator(1'b1);
        #0.2;
        compare(expected, {what, ", comparator high"});
        compare_registers({what, ", comparator high"});
        #(width - 0.2);
        set_comparator(1'b0);
        #0.2;
        compare(expected, {what, ", comparator dropped"});
        compare_registers({what, ", comparator dropped"});
      end
    join
  endtask

  // Play random codes, checking the registers after every period.
  task automatic play_random(input int count, input string what);
    repeat (count) begin
      play($unsigned($random(seed)) % 1024);
      compare_registers(what);
    end
  endtask

  // Assert reset between edges and check that the flag and both registers clear at once.
  task automatic reset_between_edges(input string what);
    #(PERIOD / 4);
    enter_reset();
    #1;
    compare(0, what);
    compare_registers(what);
    expect_flag(1'b0, what);
    #(PERIOD / 4);
    leave_reset();
    #(PERIOD / 2 - 1);
  endtask

  // Hold a code in both registers, stop the clocks low, and trip the comparator without a clock edge.
  task automatic stopped_low(input int code);
    play(code); play(code); play(code ^ 10'h155);
    #(PERIOD * 3);
    compare(code, "stopped low, before the comparator");
    compare_registers("stopped low, before the comparator");
    set_comparator(1'b1);
    #1;
    compare(0, "stopped low, comparator high");
    compare_registers("stopped low, comparator high");
    expect_flag(1'b1, "stopped low, comparator high");
    #(PERIOD * 2);
    set_comparator(1'b0);
    #(PERIOD * 3);
    compare(0, "stopped low, comparator dropped");
    compare_registers("stopped low, comparator dropped");
    expect_flag(1'b1, "stopped low, comparator dropped");

    // Clear the flag by reset with the clocks still stopped.
    enter_reset();
    #1;
    compare(0, "stopped low, reset");
    expect_flag(1'b0, "stopped low, reset");
    #(PERIOD);
    leave_reset();
    #(PERIOD);
  endtask

  // Stop with both clocks high and a code held, then trip the comparator and clear the flag by reset
  // before the clocks fall.
  task automatic stopped_high(input int code);
    play(code); play(code);
    rise_clk();
    #LATE;
    rise_late();
    d = 10'(code ^ 10'h2aa);
    #(PERIOD / 4);
    compare(code, "stopped high, before the comparator");
    compare_registers("stopped high, before the comparator");
    set_comparator(1'b1);
    #1;
    compare(0, "stopped high, comparator high");
    compare_registers("stopped high, comparator high");
    expect_flag(1'b1, "stopped high, comparator high");
    #(PERIOD * 2);
    set_comparator(1'b0);
    #(PERIOD * 3);
    compare(0, "stopped high, comparator dropped");
    compare_registers("stopped high, comparator dropped");
    expect_flag(1'b1, "stopped high, comparator dropped");

    enter_reset();
    #1;
    compare(0, "stopped high, reset");
    expect_flag(1'b0, "stopped high, reset");
    #(PERIOD);
    leave_reset();
    #(PERIOD / 2);

    // Let the clocks fall and resume on the next period.
    clk = 1'b0;
    #LATE;
    clk_late = 1'b0;
    #(PERIOD / 2 - LATE);
  endtask

  // Play one period with a short comparator pulse early after its edge and another just before the next
  // edge, and check that the flag ignores both.
  task automatic pulsed_cycle(input int next_code, input string early, input string late);
    fork
      cycle(next_code);
      begin
        #50 set_comparator(1'b1);
        #2 set_comparator(1'b0);
        #1;
        expect_flag(1'b0, early);
        #(PERIOD - 56) set_comparator(1'b1);
        #2 set_comparator(1'b0);
        #1;
        expect_flag(1'b0, late);
      end
    join
  endtask

  // Pulse the comparator early and late between every edge of the count, which must all be ignored,
  // then once just after the last edge of the count, which sets the flag.
  task automatic pulses_through_count(input string what);
    for (int edge_count = 1; edge_count < blank_cycles; edge_count++)
      pulsed_cycle($unsigned($random(seed)) % 1024,
                   $sformatf("%s, pulse early after edge %0d", what, edge_count),
                   $sformatf("%s, pulse just before edge %0d", what, edge_count + 1));

    // arm on this edge and pulse just after it
    comparator_pulse(0, 3.0, 2.0, {what, ", first pulse after arming"});
    expect_flag(1'b1, {what, ", first pulse after arming"});
  endtask

  // Pulse the comparator in reset and before the first edge, which must be ignored, then through the count.
  task automatic blanking();
    #(PERIOD / 4);
    enter_reset();
    #10 set_comparator(1'b1);
    #20 set_comparator(1'b0);
    #1;
    expect_flag(1'b0, "blanking, pulse in reset");
    #(PERIOD / 4);
    leave_reset();
    #(PERIOD / 8) set_comparator(1'b1);
    #2 set_comparator(1'b0);
    #1;
    expect_flag(1'b0, "blanking, pulse before the first edge");
    #(PERIOD / 2 - PERIOD / 8 - 3);
    pulses_through_count("blanking");
  endtask

  // Hold the comparator high through reset and the count, and check that the flag sets on the last edge.
  task automatic high_when_armed();
    set_comparator(1'b1);
    reset_between_edges("reset with the comparator high");
    for (int edge_count = 1; edge_count < blank_cycles; edge_count++) begin
      play($unsigned($random(seed)) % 1024);
      expect_flag(1'b0, $sformatf("comparator high, edge %0d of the count", edge_count));
    end
    play(1023);
    expect_flag(1'b1, "comparator high when the count ends");
    compare_registers("comparator high when the count ends");
    set_comparator(1'b0);
    play_random(4, "comparator high when the count ends, then dropped");
    expect_flag(1'b1, "comparator high when the count ends, then dropped");
  endtask

  // Raise or drop PD partway into a period, check both registers at once, and optionally pulse the
  // comparator before the next edge.
  task automatic switch_power_down(input bit value, input int next_code, input real at, input bit pulse,
                                   input string what);
    fork
      cycle(next_code);
      begin
        #at;
        if (value) enter_power_down();
        else leave_power_down();
        #0.2;
        compare_registers(what);
        if (pulse) begin
          #1 set_comparator(1'b1);
          #2 set_comparator(1'b0);
          #0.2;
          compare(expected, {what, ", comparator pulse"});
        end
      end
    join
  endtask

  // Hold a code through power-down, entered and left at the given points of a period. The comparator
  // is pulsed in power-down, which must be ignored, and through the count after it.
  task automatic power_down_blanking(input int code, input real enter_at, input real leave_at, input string what);
    play_random(blank_cycles, {what, ", armed before power-down"});
    play(code); play(code);
    switch_power_down(1'b1, code ^ 10'h155, enter_at, 1'b1, {what, ", entered"});
    expect_flag(1'b0, {what, ", pulse on entry"});

    // play three periods in power-down
    for (int period = 1; period <= 3; period++) begin
      pulsed_cycle($unsigned($random(seed)) % 1024,
                   $sformatf("%s, pulse early in period %0d", what, period),
                   $sformatf("%s, pulse late in period %0d", what, period));
      compare(code, {what, ", outputs held"});
      compare_registers({what, ", outputs held"});
    end

    switch_power_down(1'b0, $unsigned($random(seed)) % 1024, leave_at, 1'b1, {what, ", left"});
    expect_flag(1'b0, {what, ", pulse before the first edge"});
    pulses_through_count(what);
    play_random(2, {what, ", flag set"});
    reset_between_edges({what, ", reset"});
    play_random(blank_cycles + 2, {what, ", after the reset"});
  endtask

  // Enter power-down with the flag set, which must hold it and FAULT, then clear the flag by reset in
  // power-down, and check the count once power-down is left.
  task automatic power_down_with_flag();
    play(1023); play(1023);
    comparator_pulse(512, PERIOD * 0.3, 20.0, "flag set before power-down");
    expect_flag(1'b1, "flag set before power-down");
    switch_power_down(1'b1, 1023, PERIOD * 0.6, 1'b1, "power-down with the flag set");
    expect_flag(1'b1, "power-down with the flag set");
    play_random(3, "power-down with the flag set");
    expect_flag(1'b1, "power-down with the flag set, clocked");

    reset_between_edges("reset in power-down");
    pulsed_cycle($unsigned($random(seed)) % 1024, "reset in power-down, pulse early", "reset in power-down, pulse late");
    compare(0, "reset in power-down, outputs held");
    compare_registers("reset in power-down, outputs held");

    switch_power_down(1'b0, $unsigned($random(seed)) % 1024, PERIOD * 0.4, 1'b1, "reset in power-down, left");
    pulses_through_count("reset in power-down");
    reset_between_edges("reset after power-down with the flag");
    play_random(blank_cycles + 2, "after power-down with the flag");
  endtask

  // Raise the comparator in power-down and hold it high after, so that the flag sets on the last edge of
  // the count.
  task automatic high_through_power_down();
    play_random(blank_cycles, "armed before power-down, comparator high");
    switch_power_down(1'b1, $unsigned($random(seed)) % 1024, PERIOD * 0.8, 1'b0, "power-down, comparator high");
    set_comparator(1'b1);
    play_random(2, "power-down, comparator high");
    expect_flag(1'b0, "power-down, comparator high");
    switch_power_down(1'b0, $unsigned($random(seed)) % 1024, PERIOD * 0.7, 1'b0, "power-down left, comparator high");
    for (int edge_count = 1; edge_count < blank_cycles; edge_count++) begin
      play($unsigned($random(seed)) % 1024);
      expect_flag(1'b0, $sformatf("comparator high, edge %0d of the count after power-down", edge_count));
    end
    play(1023);
    expect_flag(1'b1, "comparator high when the count after power-down ends");
    set_comparator(1'b0);
    play_random(2, "comparator high after power-down, then dropped");
    reset_between_edges("reset after the comparator high through power-down");
    play_random(blank_cycles + 2, "after the comparator high through power-down");
  endtask

  initial begin
    int boundary;
    int value;

    // follow the logic's blanking count
    blank_cycles = dut.BLANK_CYCLES;

    // Start in reset with code 0. An initial value of 0 gives no falling edge, so reset is driven after time 0.
    $display("logic bench: reset");
    #(PERIOD / 4);
    enter_reset();
    #(PERIOD / 4);
    leave_reset();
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

    // Trip the comparator with CLK high and drop it, then play codes that must be ignored.
    $display("logic bench: comparator pulse, blanking count %0d", blank_cycles);
    play(1023); play(1023); play(682);
    compare_registers("before the pulse with CLK high");
    comparator_pulse(341, PERIOD * 0.3, 20.0, "pulse with CLK high");
    expect_flag(1'b1, "pulse with CLK high");
    play_random(6, "flag set, D ignored");
    expect_flag(1'b1, "flag set, D ignored");

    // Hold the comparator high while the flag is reset, so the flag sets again once the count ends.
    $display("logic bench: comparator high through reset and the count");
    high_when_armed();

    // Clear the flag by reset, then play codes again.
    $display("logic bench: reset clears the flag");
    reset_between_edges("reset with the comparator low");
    play_random(blank_cycles + 4, "after the flag was cleared");
    expect_flag(1'b0, "after the flag was cleared");

    // Trip the comparator with CLK low.
    play(1023); play(1023);
    comparator_pulse(1023, PERIOD * 0.75, 50.0, "pulse with CLK low");
    expect_flag(1'b1, "pulse with CLK low");
    play_random(3, "flag set, D ignored");
    reset_between_edges("reset after the pulse with CLK low");
    play_random(blank_cycles + 2, "after the pulse with CLK low");

    // Trip the comparator between the two clock edges, while the registers hold different codes.
    play(100); play(900);
    comparator_pulse(0, LATE / 4, LATE / 2, "pulse between the clock edges");
    expect_flag(1'b1, "pulse between the clock edges");
    play_random(3, "flag set, D ignored");
    reset_between_edges("reset after the pulse between the clock edges");

    // Pulse the comparator through the blanking count after a reset.
    $display("logic bench: blanking after reset");
    blanking();
    play_random(3, "flag set after the count");
    reset_between_edges("reset after the blanking case");
    play_random(blank_cycles + 2, "after the blanking case");

    // Trip the comparator with both clocks stopped, low and then high.
    $display("logic bench: comparator with the clocks stopped low and high");
    stopped_low(1023);
    play_random(blank_cycles + 2, "after the stop low");
    stopped_high(1023);
    play_random(blank_cycles + 2, "after the stop high");

    // Enter power-down with CLK high, between the two clock edges and with CLK low, and leave it with CLK
    // low or high.
    $display("logic bench: power-down");
    power_down_blanking(677, PERIOD * 0.3, PERIOD * 0.8, "power-down with CLK high");
    power_down_blanking(341, LATE / 4, PERIOD * 0.2, "power-down between the clock edges");
    power_down_blanking(1023, PERIOD * 0.75, PERIOD * 0.6, "power-down with CLK low");

    $display("logic bench: power-down with the flag set");
    power_down_with_flag();

    $display("logic bench: comparator high through power-down");
    high_through_power_down();
    expect_flag(1'b0, "end");
    play(0); play(0);

    $display("logic bench: %0d cycles, %0d checks", cycles, checks);
    $display("failures = %0d", failures);
    $display("logic bench complete");
    $finish;
  end

endmodule
