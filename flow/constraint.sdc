# ampexcite_logic constraints

set clk_period 312.5
set data_ports [get_ports {d[*]}]
set decoder_ports [get_ports {therm[*] bin[*]}]

# clocks
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name clk_late -period $clk_period [get_ports clk_late]
create_clock -name ck -period $clk_period

# The comparator's output clocks the fault flag, whose D is tied high, so FAULT_IN acts as an
# asynchronous set. It is a clock of its own, unrelated to CLK. The comparator is quiet in normal
# operation, so its nominal period is 1 ms, which keeps it out of the power figure.
create_clock -name fault_in -period 1e6 [get_ports fault_in]

# Latencies after the CLK pin's rising edge, early from the fast corner and late from the slow one.
# ck_delay_ns and ckd_delay_ns of signoff sim signoff/ampexcite.toml step --corner fast and --corner slow,
# with the fault hold and the power-down gate in the clock driver.
# CKD is latest at ss, 125 C and DVDD 1.08 V (slow_hot of make crossings), where the Liberty slow corner lies.
set ck_early 0.260
set ck_late 0.535
set ckd_early 1.606
set ckd_late 2.743
set_clock_latency -source -early $ck_early [get_clocks ck]
set_clock_latency -source -late $ck_late [get_clocks ck]
set_clock_latency -source -early $ckd_early [get_clocks clk_late]
set_clock_latency -source -late $ckd_late [get_clocks clk_late]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks {clk clk_late fault_in}]
}

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {d[*] rst_n pd}]
# sg13g2_inv_1 is the cell nearest to the comparator's output inverter, which drives FAULT_IN.
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports fault_in]
set_input_transition 0.15 [get_ports {clk clk_late}]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# D is referred to the CLK pin, held to its edge and set up half a period ahead.
set_input_delay -clock clk -min 0 $data_ports
set_input_delay -clock clk -max [expr {$clk_period / 2}] $data_ports

# The reset is released between 10 ns and half a period after a rising CLK edge.
set_input_delay -clock clk -min 10 [get_ports rst_n]
set_input_delay -clock clk -max [expr {$clk_period / 2}] [get_ports rst_n]

# PD comes from the pin, asynchronous to CLK, and only clears the blanking count and armed. A release
# near a CLK edge costs at most one cycle of blanking, so its recovery and removal are not timed. The
# input delay is there only because check_setup reports an input without one; the false path cuts it.
set_input_delay -clock clk 0 [get_ports pd]
set_false_path -from [get_ports pd]

# The retiming register takes the input register's code on the same edge, one CKD latency later.
# Setup is checked against that edge, and hold against the edge before.
set_multicycle_path 0 -setup -from [all_registers -clock clk] -to [all_registers -clock clk_late]

# The latches close at CK's rise and open at its fall. The decoder outputs must hold for the latch hold
# time at the fast corner plus 0.3 ns after CK rises, and settle 5 ns before CK falls.
# The hold time came out at -0.094 ns (benches/blocks/clock_check.sp with its fast model lines, ngspice -b)
# and is taken as zero.
set latch_hold 0.0
set_output_delay -clock ck -clock_fall -max 5 $decoder_ports
set_output_delay -clock ck -min [expr {-($latch_hold + 0.3)}] -add_delay $decoder_ports

# FAULT is a status pin. It is referred to CLK with no external delay, and the set below is its only
# requirement.
set_output_delay -clock clk 0 [get_ports fault]

# Time every path from FAULT_IN as an asynchronous set. The flag must reach FAULT and the clear pins of
# both code registers within 10 ns of FAULT_IN, far inside the 2 us in which an open output must park.
# OpenSTA checks the clear pins as recovery and adds the capturing clock's latency to the limit (up to
# 2 ns for CKD), so flow.py prints the delay itself as fault_set_ns. It does not time the clears on
# through the registers to the decoder outputs.
# No hold applies, because the flag is never released by its own clock and the clock driver holds CK
# low while it is set.
set_max_delay 10 -from [get_clocks fault_in]
set_false_path -hold -from [get_clocks fault_in]

# The blanking count holds the flag's clock low for the first CLK edges after the reset is released, so
# the flag's recovery and removal need no check. armed rising while FAULT_IN is high is meant to set
# the flag, so the gating check that OpenSTA infers on armed is cut as well.
set_false_path -from [get_clocks {clk clk_late}] -to [get_clocks fault_in]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
