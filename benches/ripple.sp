* ampexcite ripple bench
* Written by benches/generate.py; edit that and run it again.

.include harness.sp

* supplies with 100 mV bursts at 10 kHz
Vavdd_ripple avdd avdd_ripple sin(0 0.1 10k 5.0u)
Vavdd_stop avdd_ripple avdd_clean sin(0 0.1 10k 205.0u 0 180)
Vavdd avdd_clean 0 {vdd}
Vdvdd_ripple dvdd dvdd_ripple sin(0 0.1 10k 215.0u)
Vdvdd_stop dvdd_ripple dvdd_clean sin(0 0.1 10k 415.0u 0 180)
Vdvdd dvdd_clean 0 {dvdd}

* code 1023 registered, then CLK held low so the latches stay transparent
Vclk clk_source 0 pwl(0 0 49.9000n 0 50.1000n {dvdd} 206.1500n {dvdd} 206.3500n 0 362.4000n 0 362.6000n {dvdd} 518.6500n {dvdd} 518.8500n 0 674.9000n 0 675.1000n {dvdd} 831.1500n {dvdd} 831.3500n 0)
Rclk clk_source clk 100
Vrst rst_n 0 pwl(0 {dvdd} 1n {dvdd} 1.1n 0 128.1250n 0 128.3250n {dvdd})
Vd0 d0 0 pwl(0 {dvdd * 1})
Vd1 d1 0 pwl(0 {dvdd * 1})
Vd2 d2 0 pwl(0 {dvdd * 1})
Vd3 d3 0 pwl(0 {dvdd * 1})
Vd4 d4 0 pwl(0 {dvdd * 1})
Vd5 d5 0 pwl(0 {dvdd * 1})
Vd6 d6 0 pwl(0 {dvdd * 1})
Vd7 d7 0 pwl(0 {dvdd * 1})
Vd8 d8 0 pwl(0 {dvdd * 1})
Vd9 d9 0 pwl(0 {dvdd * 1})

.options klu method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7
.control
set wr_singlescale
set wr_vecnames
tran 50n 416.0u 0 0.5u
linearize v(ioutp)
wrdata ripple_output.txt v(ioutp)
.endc
