* ampexcite step bench
* Written by benches/generate.py; edit that and run it again.

.include harness.sp

* supplies, clock and data
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vclk clk_source 0 pulse(0 {dvdd} 49.9000n 0.2n 0.2n 156.0500n 312.5000n)
Rclk clk_source clk 100
Vrst rst_n 0 pwl(0 {dvdd} 1n {dvdd} 1.1n 0 128.1250n 0 128.3250n {dvdd})
Vd0 d0 0 pwl(0 {dvdd * 0} 987.8000n {dvdd * 0} 987.9000n {dvdd * 1} 1612.8000n {dvdd * 1} 1612.9000n {dvdd * 0} 2237.8000n {dvdd * 0} 2237.9000n {dvdd * 1} 2862.8000n {dvdd * 1} 2862.9000n {dvdd * 0})
Vd1 d1 0 pwl(0 {dvdd * 0} 987.8000n {dvdd * 0} 987.9000n {dvdd * 1} 1612.8000n {dvdd * 1} 1612.9000n {dvdd * 0} 2237.8000n {dvdd * 0} 2237.9000n {dvdd * 1} 2862.8000n {dvdd * 1} 2862.9000n {dvdd * 0})
Vd2 d2 0 pwl(0 {dvdd * 0} 987.8000n {dvdd * 0} 987.9000n {dvdd * 1} 1612.8000n {dvdd * 1} 1612.9000n {dvdd * 0} 2237.8000n {dvdd * 0} 2237.9000n {dvdd * 1} 2862.8000n {dvdd * 1} 2862.9000n {dvdd * 0})
Vd3 d3 0 pwl(0 {dvdd * 0} 987.8000n {dvdd * 0} 987.9000n {dvdd * 1} 1612.8000n {dvdd * 1} 1612.9000n {dvdd * 0} 2237.8000n {dvdd * 0} 2237.9000n {dvdd * 1} 2862.8000n {dvdd * 1} 2862.9000n {dvdd * 0})
Vd4 d4 0 pwl(0 {dvdd * 0} 987.8000n {dvdd * 0} 987.9000n {dvdd * 1} 1612.8000n {dvdd * 1} 1612.9000n {dvdd * 0} 2237.8000n {dvdd * 0} 2237.9000n {dvdd * 1} 2862.8000n {dvdd * 1} 2862.9000n {dvdd * 0})
Vd5 d5 0 pwl(0 {dvdd * 0} 987.8000n {dvdd * 0} 987.9000n {dvdd * 1} 1612.8000n {dvdd * 1} 1612.9000n {dvdd * 0} 2237.8000n {dvdd * 0} 2237.9000n {dvdd * 1} 2862.8000n {dvdd * 1} 2862.9000n {dvdd * 0})
Vd6 d6 0 pwl(0 {dvdd * 0} 987.8000n {dvdd * 0} 987.9000n {dvdd * 1} 1612.8000n {dvdd * 1} 1612.9000n {dvdd * 0} 2237.8000n {dvdd * 0} 2237.9000n {dvdd * 1} 2862.8000n {dvdd * 1} 2862.9000n {dvdd * 0})
Vd7 d7 0 pwl(0 {dvdd * 0} 987.8000n {dvdd * 0} 987.9000n {dvdd * 1} 1612.8000n {dvdd * 1} 1612.9000n {dvdd * 0} 2237.8000n {dvdd * 0} 2237.9000n {dvdd * 1} 2862.8000n {dvdd * 1} 2862.9000n {dvdd * 0})
Vd8 d8 0 pwl(0 {dvdd * 0} 987.8000n {dvdd * 0} 987.9000n {dvdd * 1} 1612.8000n {dvdd * 1} 1612.9000n {dvdd * 0} 2237.8000n {dvdd * 0} 2237.9000n {dvdd * 1} 2862.8000n {dvdd * 1} 2862.9000n {dvdd * 0})
Vd9 d9 0 pwl(0 {dvdd * 0} 987.8000n {dvdd * 0} 987.9000n {dvdd * 1} 1612.8000n {dvdd * 1} 1612.9000n {dvdd * 0} 2862.8000n {dvdd * 0} 2862.9000n {dvdd * 1})

.options klu method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6
.control
set wr_singlescale
set wr_vecnames
tran 1n 4278.7500n 0 5n
linearize v(ioutp) v(clk) v(xdut.xswitch.ck)
wrdata step_output.txt v(ioutp) v(clk) v(xdut.xswitch.ck)
setplot tran1
wrdata step_carry.txt v(ioutp) v(xdut.xswitch.ck)
wrdata step_clocks.txt v(dvdd) v(clk) v(xdut.xswitch.ck) v(ckd)
wrdata step_fault.txt v(dvdd) v(rst_n) v(fault_in) v(fault)
wrdata step_latches.txt v(xdut.xswitch.ck) v(xdut.xswitch.gp1) v(xdut.xswitch.gp2) v(xdut.xswitch.gp3) v(xdut.xswitch.gp4) v(xdut.xswitch.gp5) v(xdut.xswitch.gp6) v(xdut.xswitch.gp7) v(xdut.xswitch.gp8) v(xdut.xswitch.gp9) v(xdut.xswitch.gp10) v(xdut.xswitch.gp11) v(xdut.xswitch.gp12) v(xdut.xswitch.gp13) v(xdut.xswitch.gp14) v(xdut.xswitch.gp15) v(xdut.xswitch.gp16) v(xdut.xswitch.gp17) v(xdut.xswitch.gp18) v(xdut.xswitch.gp19) v(xdut.xswitch.gp20) v(xdut.xswitch.gp21) v(xdut.xswitch.gp22) v(xdut.xswitch.gp23) v(xdut.xswitch.gp24) v(xdut.xswitch.gp25) v(xdut.xswitch.gp26) v(xdut.xswitch.gp27) v(xdut.xswitch.gp28) v(xdut.xswitch.gp29) v(xdut.xswitch.gp30) v(xdut.xswitch.gp31) v(xdut.xswitch.gp32) v(xdut.xswitch.gp33) v(xdut.xswitch.gp34) v(xdut.xswitch.gp35) v(xdut.xswitch.gp36) v(xdut.xswitch.gp37) v(xdut.xswitch.gp38) v(xdut.xswitch.gp39) v(xdut.xswitch.gp40) v(xdut.xswitch.gp41) v(xdut.xswitch.gp42) v(xdut.xswitch.gp43) v(xdut.xswitch.gp44) v(xdut.xswitch.gp45) v(xdut.xswitch.gp46) v(xdut.xswitch.gp47) v(xdut.xswitch.gp48) v(xdut.xswitch.gp49) v(xdut.xswitch.gp50) v(xdut.xswitch.gp51) v(xdut.xswitch.gp52) v(xdut.xswitch.gp53) v(xdut.xswitch.gp54) v(xdut.xswitch.gp55) v(xdut.xswitch.gp56) v(xdut.xswitch.gp57) v(xdut.xswitch.gp58) v(xdut.xswitch.gp59) v(xdut.xswitch.gp60) v(xdut.xswitch.gp61) v(xdut.xswitch.gp62) v(xdut.xswitch.gp63) v(xdut.xswitch.gpb0) v(xdut.xswitch.gpb1) v(xdut.xswitch.gpb2) v(xdut.xswitch.gpb3)
.endc
