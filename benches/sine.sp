* ampexcite sine bench
* Written by benches/generate.py; edit that and run it again.

.include harness.sp

* supplies, clock and data
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vclk clk_source 0 pulse(0 {dvdd} 49.9000n 0.2n 0.2n 156.0500n 312.5000n)
Rclk clk_source clk 100
Vrst rst_n 0 pwl(0 0 128.1250n 0 128.3250n {dvdd})
Vd0 d0 0 pwl(0 {dvdd * 0} 362.8000n {dvdd * 0} 362.9000n {dvdd * 1} 987.8000n {dvdd * 1} 987.9000n {dvdd * 0} 1300.3000n {dvdd * 0} 1300.4000n {dvdd * 1} 1925.3000n {dvdd * 1} 1925.4000n {dvdd * 0} 2237.8000n {dvdd * 0} 2237.9000n {dvdd * 1} 3175.3000n {dvdd * 1} 3175.4000n {dvdd * 0} 3487.8000n {dvdd * 0} 3487.9000n {dvdd * 1} 4112.8000n {dvdd * 1} 4112.9000n {dvdd * 0} 4425.3000n {dvdd * 0} 4425.4000n {dvdd * 1} 5050.3000n {dvdd * 1} 5050.4000n {dvdd * 0} 5987.8000n {dvdd * 0} 5987.9000n {dvdd * 1} 6300.3000n {dvdd * 1} 6300.4000n {dvdd * 0} 6925.3000n {dvdd * 0} 6925.4000n {dvdd * 1} 7237.8000n {dvdd * 1} 7237.9000n {dvdd * 0} 8175.3000n {dvdd * 0} 8175.4000n {dvdd * 1} 8487.8000n {dvdd * 1} 8487.9000n {dvdd * 0} 9112.8000n {dvdd * 0} 9112.9000n {dvdd * 1} 9425.3000n {dvdd * 1} 9425.4000n {dvdd * 0})
Vd1 d1 0 pwl(0 {dvdd * 0} 362.8000n {dvdd * 0} 362.9000n {dvdd * 1} 987.8000n {dvdd * 1} 987.9000n {dvdd * 0} 2550.3000n {dvdd * 0} 2550.4000n {dvdd * 1} 2862.8000n {dvdd * 1} 2862.9000n {dvdd * 0} 4425.3000n {dvdd * 0} 4425.4000n {dvdd * 1} 5050.3000n {dvdd * 1} 5050.4000n {dvdd * 0} 5987.8000n {dvdd * 0} 5987.9000n {dvdd * 1} 7550.3000n {dvdd * 1} 7550.4000n {dvdd * 0} 7862.8000n {dvdd * 0} 7862.9000n {dvdd * 1} 9425.3000n {dvdd * 1} 9425.4000n {dvdd * 0})
Vd2 d2 0 pwl(0 {dvdd * 0} 987.8000n {dvdd * 0} 987.9000n {dvdd * 1} 1300.3000n {dvdd * 1} 1300.4000n {dvdd * 0} 2237.8000n {dvdd * 0} 2237.9000n {dvdd * 1} 3175.3000n {dvdd * 1} 3175.4000n {dvdd * 0} 4112.8000n {dvdd * 0} 4112.9000n {dvdd * 1} 4425.3000n {dvdd * 1} 4425.4000n {dvdd * 0} 5362.8000n {dvdd * 0} 5362.9000n {dvdd * 1} 5987.8000n {dvdd * 1} 5987.9000n {dvdd * 0} 6300.3000n {dvdd * 0} 6300.4000n {dvdd * 1} 7237.8000n {dvdd * 1} 7237.9000n {dvdd * 0} 8175.3000n {dvdd * 0} 8175.4000n {dvdd * 1} 9112.8000n {dvdd * 1} 9112.9000n {dvdd * 0} 9425.3000n {dvdd * 0} 9425.4000n {dvdd * 1})
Vd3 d3 0 pwl(0 {dvdd * 0} 987.8000n {dvdd * 0} 987.9000n {dvdd * 1} 2237.8000n {dvdd * 1} 2237.9000n {dvdd * 0} 2550.3000n {dvdd * 0} 2550.4000n {dvdd * 1} 2862.8000n {dvdd * 1} 2862.9000n {dvdd * 0} 3175.3000n {dvdd * 0} 3175.4000n {dvdd * 1} 4425.3000n {dvdd * 1} 4425.4000n {dvdd * 0} 5362.8000n {dvdd * 0} 5362.9000n {dvdd * 1} 5987.8000n {dvdd * 1} 5987.9000n {dvdd * 0} 7237.8000n {dvdd * 0} 7237.9000n {dvdd * 1} 7550.3000n {dvdd * 1} 7550.4000n {dvdd * 0} 7862.8000n {dvdd * 0} 7862.9000n {dvdd * 1} 8175.3000n {dvdd * 1} 8175.4000n {dvdd * 0} 9425.3000n {dvdd * 0} 9425.4000n {dvdd * 1})
Vd4 d4 0 pwl(0 {dvdd * 0} 987.8000n {dvdd * 0} 987.9000n {dvdd * 1} 1300.3000n {dvdd * 1} 1300.4000n {dvdd * 0} 1925.3000n {dvdd * 0} 1925.4000n {dvdd * 1} 3487.8000n {dvdd * 1} 3487.9000n {dvdd * 0} 4112.8000n {dvdd * 0} 4112.9000n {dvdd * 1} 4425.3000n {dvdd * 1} 4425.4000n {dvdd * 0} 5362.8000n {dvdd * 0} 5362.9000n {dvdd * 1} 5987.8000n {dvdd * 1} 5987.9000n {dvdd * 0} 6300.3000n {dvdd * 0} 6300.4000n {dvdd * 1} 6925.3000n {dvdd * 1} 6925.4000n {dvdd * 0} 8487.8000n {dvdd * 0} 8487.9000n {dvdd * 1} 9112.8000n {dvdd * 1} 9112.9000n {dvdd * 0} 9425.3000n {dvdd * 0} 9425.4000n {dvdd * 1})
Vd5 d5 0 pwl(0 {dvdd * 0} 362.8000n {dvdd * 0} 362.9000n {dvdd * 1} 675.3000n {dvdd * 1} 675.4000n {dvdd * 0} 1300.3000n {dvdd * 0} 1300.4000n {dvdd * 1} 1925.3000n {dvdd * 1} 1925.4000n {dvdd * 0} 2237.8000n {dvdd * 0} 2237.9000n {dvdd * 1} 3175.3000n {dvdd * 1} 3175.4000n {dvdd * 0} 3487.8000n {dvdd * 0} 3487.9000n {dvdd * 1} 4112.8000n {dvdd * 1} 4112.9000n {dvdd * 0} 4737.8000n {dvdd * 0} 4737.9000n {dvdd * 1} 5050.3000n {dvdd * 1} 5050.4000n {dvdd * 0} 5675.3000n {dvdd * 0} 5675.4000n {dvdd * 1} 6300.3000n {dvdd * 1} 6300.4000n {dvdd * 0} 6925.3000n {dvdd * 0} 6925.4000n {dvdd * 1} 7237.8000n {dvdd * 1} 7237.9000n {dvdd * 0} 8175.3000n {dvdd * 0} 8175.4000n {dvdd * 1} 8487.8000n {dvdd * 1} 8487.9000n {dvdd * 0} 9112.8000n {dvdd * 0} 9112.9000n {dvdd * 1} 9737.8000n {dvdd * 1} 9737.9000n {dvdd * 0})
Vd6 d6 0 pwl(0 {dvdd * 0} 362.8000n {dvdd * 0} 362.9000n {dvdd * 1} 987.8000n {dvdd * 1} 987.9000n {dvdd * 0} 1300.3000n {dvdd * 0} 1300.4000n {dvdd * 1} 1612.8000n {dvdd * 1} 1612.9000n {dvdd * 0} 1925.3000n {dvdd * 0} 1925.4000n {dvdd * 1} 3487.8000n {dvdd * 1} 3487.9000n {dvdd * 0} 3800.3000n {dvdd * 0} 3800.4000n {dvdd * 1} 4112.8000n {dvdd * 1} 4112.9000n {dvdd * 0} 4425.3000n {dvdd * 0} 4425.4000n {dvdd * 1} 5050.3000n {dvdd * 1} 5050.4000n {dvdd * 0} 5987.8000n {dvdd * 0} 5987.9000n {dvdd * 1} 6300.3000n {dvdd * 1} 6300.4000n {dvdd * 0} 6612.8000n {dvdd * 0} 6612.9000n {dvdd * 1} 6925.3000n {dvdd * 1} 6925.4000n {dvdd * 0} 8487.8000n {dvdd * 0} 8487.9000n {dvdd * 1} 8800.3000n {dvdd * 1} 8800.4000n {dvdd * 0} 9112.8000n {dvdd * 0} 9112.9000n {dvdd * 1} 9425.3000n {dvdd * 1} 9425.4000n {dvdd * 0})
Vd7 d7 0 pwl(0 {dvdd * 0} 675.3000n {dvdd * 0} 675.4000n {dvdd * 1} 987.8000n {dvdd * 1} 987.9000n {dvdd * 0} 1612.8000n {dvdd * 0} 1612.9000n {dvdd * 1} 3800.3000n {dvdd * 1} 3800.4000n {dvdd * 0} 4425.3000n {dvdd * 0} 4425.4000n {dvdd * 1} 4737.8000n {dvdd * 1} 4737.9000n {dvdd * 0} 5362.8000n {dvdd * 0} 5362.9000n {dvdd * 1} 5675.3000n {dvdd * 1} 5675.4000n {dvdd * 0} 5987.8000n {dvdd * 0} 5987.9000n {dvdd * 1} 6612.8000n {dvdd * 1} 6612.9000n {dvdd * 0} 8800.3000n {dvdd * 0} 8800.4000n {dvdd * 1} 9425.3000n {dvdd * 1} 9425.4000n {dvdd * 0} 9737.8000n {dvdd * 0} 9737.9000n {dvdd * 1})
Vd8 d8 0 pwl(0 {dvdd * 0} 987.8000n {dvdd * 0} 987.9000n {dvdd * 1} 4425.3000n {dvdd * 1} 4425.4000n {dvdd * 0} 5362.8000n {dvdd * 0} 5362.9000n {dvdd * 1} 5987.8000n {dvdd * 1} 5987.9000n {dvdd * 0} 9425.3000n {dvdd * 0} 9425.4000n {dvdd * 1})
Vd9 d9 0 pwl(0 {dvdd * 1} 5362.8000n {dvdd * 1} 5362.9000n {dvdd * 0})

.options klu method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6
.control
set wr_singlescale
set wr_vecnames
tran 2n 10528.7500n 0 10n
meas tran avdd_current avg i(vavdd_meter) from=518.7500n to=10518.7500n
meas tran dvdd_current avg i(vdvdd_meter) from=518.7500n to=10518.7500n
let power_mw = 1e3 * (avdd_current * v(avdd)[0] + dvdd_current * v(dvdd)[0])
print power_mw
wrdata sine_output.txt v(ioutp)
.endc
