* ampexcite sine bench
* Written by benches/generate.py; edit that and run it again.

.include harness.sp

* supplies, clock and data
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vclk clk_source 0 pulse(0 {dvdd} 49.9000n 0.2n 0.2n 156.0500n 312.5000n)
Rclk clk_source clk 100
Vrst rst_n 0 pwl(0 {dvdd} 1n {dvdd} 1.1n 0 25.0000n 0 25.2000n {dvdd})
Vd0 d0 0 pwl(0 {dvdd * 0} 50.3000n {dvdd * 0} 50.4000n {dvdd * 1} 987.8000n {dvdd * 1} 987.9000n {dvdd * 0})
Vd1 d1 0 pwl(0 {dvdd * 0} 362.8000n {dvdd * 0} 362.9000n {dvdd * 1} 675.3000n {dvdd * 1} 675.4000n {dvdd * 0} 1300.3000n {dvdd * 0} 1300.4000n {dvdd * 1} 1612.8000n {dvdd * 1} 1612.9000n {dvdd * 0} 1925.3000n {dvdd * 0} 1925.4000n {dvdd * 1})
Vd2 d2 0 pwl(0 {dvdd * 0} 362.8000n {dvdd * 0} 362.9000n {dvdd * 1} 675.3000n {dvdd * 1} 675.4000n {dvdd * 0} 1300.3000n {dvdd * 0} 1300.4000n {dvdd * 1} 1612.8000n {dvdd * 1} 1612.9000n {dvdd * 0} 1925.3000n {dvdd * 0} 1925.4000n {dvdd * 1})
Vd3 d3 0 pwl(0 {dvdd * 0} 50.3000n {dvdd * 0} 50.4000n {dvdd * 1} 987.8000n {dvdd * 1} 987.9000n {dvdd * 0})
Vd4 d4 0 pwl(0 {dvdd * 0} 362.8000n {dvdd * 0} 362.9000n {dvdd * 1} 675.3000n {dvdd * 1} 675.4000n {dvdd * 0} 1300.3000n {dvdd * 0} 1300.4000n {dvdd * 1} 1612.8000n {dvdd * 1} 1612.9000n {dvdd * 0} 1925.3000n {dvdd * 0} 1925.4000n {dvdd * 1})
Vd5 d5 0 pwl(0 {dvdd * 0} 50.3000n {dvdd * 0} 50.4000n {dvdd * 1} 987.8000n {dvdd * 1} 987.9000n {dvdd * 0})
Vd6 d6 0 pwl(0 {dvdd * 0} 50.3000n {dvdd * 0} 50.4000n {dvdd * 1} 987.8000n {dvdd * 1} 987.9000n {dvdd * 0})
Vd7 d7 0 pwl(0 {dvdd * 0} 362.8000n {dvdd * 0} 362.9000n {dvdd * 1} 675.3000n {dvdd * 1} 675.4000n {dvdd * 0} 1300.3000n {dvdd * 0} 1300.4000n {dvdd * 1} 1612.8000n {dvdd * 1} 1612.9000n {dvdd * 0} 1925.3000n {dvdd * 0} 1925.4000n {dvdd * 1})
Vd8 d8 0 pwl(0 {dvdd * 0} 50.3000n {dvdd * 0} 50.4000n {dvdd * 1} 987.8000n {dvdd * 1} 987.9000n {dvdd * 0})
Vd9 d9 0 pwl(0 {dvdd * 1} 1300.3000n {dvdd * 1} 1300.4000n {dvdd * 0})

.options klu method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6
.control
set wr_singlescale
set wr_vecnames
tran 2n 2716.2500n 0 40n
meas tran avdd_current avg i(vavdd_meter) from=206.2500n to=2706.2500n
meas tran dvdd_current avg i(vdvdd_meter) from=206.2500n to=2706.2500n
let power_mw = 1e3 * (avdd_current * v(avdd)[0] + dvdd_current * v(dvdd)[0])
print power_mw
wrdata sine_output.txt v(ioutp)
wrdata sine_fault.txt v(dvdd) v(rst_n) v(fault_in) v(fault)
.endc
