* ampexcite open-output bench
* Written by benches/generate.py; edit that and run it again.

* circuits
.include ../circuits/bias.sp
.include ../circuits/csa.sp
.include ../circuits/steer.sp
.include ../circuits/latch.sp
.include ../circuits/clock.sp
.include ../circuits/fault_comp.sp
.include ../circuits/power_down.sp
.include ../circuits/switch_array.sp
.include ../circuits/ampexcite.sp

* device under test, supply currents metered
Vavdd_meter avdd avdd_dut 0
Vdvdd_meter dvdd dvdd_dut 0
Xdut avdd_dut 0 dvdd_dut 0 iref clk ckd fault fault_in pd t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 b0 b1 b2 b3 tg0 tg1 tg2 tg3 tg4 tg5 tu0 tu1 tu2 tu3 tu4 ioutp ioutn ampexcite

* reference current from a cascoded PMOS source
Iref avdd_dut iref 16u
Rref avdd_dut iref 100meg
Cref avdd_dut iref 0.2p

* load
.model load_switch sw(vt=0.5 vh=0.1 ron=0.1 roff=1e13)
Sload ioutp ioutp_load load_closed 0 load_switch
Rload ioutp_load 0 500
Cload ioutp_load 0 10p

* logic clock pins on the late tap, the logic's comparator input, and the fault hold through a kit buffer
Cckd ckd 0 50f
Cfault_in fault_in 0 10f
Xfault fault fault_drive dvdd 0 sg13g2_buf_1

* power-down pin through a kit buffer
Xpd pd pd_drive dvdd 0 sg13g2_buf_1
Vpd_drive pd_drive 0 0

* trim pins through kit buffers
.param tg=32 tu=16
Vtg0 tgin0 0 {dvdd * (floor(tg / 1) - 2 * floor(tg / 2))}
Xtg0 tg0 tgin0 dvdd 0 sg13g2_buf_1
Vtg1 tgin1 0 {dvdd * (floor(tg / 2) - 2 * floor(tg / 4))}
Xtg1 tg1 tgin1 dvdd 0 sg13g2_buf_1
Vtg2 tgin2 0 {dvdd * (floor(tg / 4) - 2 * floor(tg / 8))}
Xtg2 tg2 tgin2 dvdd 0 sg13g2_buf_1
Vtg3 tgin3 0 {dvdd * (floor(tg / 8) - 2 * floor(tg / 16))}
Xtg3 tg3 tgin3 dvdd 0 sg13g2_buf_1
Vtg4 tgin4 0 {dvdd * (floor(tg / 16) - 2 * floor(tg / 32))}
Xtg4 tg4 tgin4 dvdd 0 sg13g2_buf_1
Vtg5 tgin5 0 {dvdd * (floor(tg / 32) - 2 * floor(tg / 64))}
Xtg5 tg5 tgin5 dvdd 0 sg13g2_buf_1
Vtu0 tuin0 0 {dvdd * (floor(tu / 1) - 2 * floor(tu / 2))}
Xtu0 tu0 tuin0 dvdd 0 sg13g2_buf_1
Vtu1 tuin1 0 {dvdd * (floor(tu / 2) - 2 * floor(tu / 4))}
Xtu1 tu1 tuin1 dvdd 0 sg13g2_buf_1
Vtu2 tuin2 0 {dvdd * (floor(tu / 4) - 2 * floor(tu / 8))}
Xtu2 tu2 tuin2 dvdd 0 sg13g2_buf_1
Vtu3 tuin3 0 {dvdd * (floor(tu / 8) - 2 * floor(tu / 16))}
Xtu3 tu3 tuin3 dvdd 0 sg13g2_buf_1
Vtu4 tuin4 0 {dvdd * (floor(tu / 16) - 2 * floor(tu / 32))}
Xtu4 tu4 tuin4 dvdd 0 sg13g2_buf_1

* register and decoder in Icarus, output delay at the kit flip-flop's fastest clock to Q
.model logic_in adc_bridge(in_low={0.45 * dvdd} in_high={0.55 * dvdd} rise_delay=10p fall_delay=10p)
Alogic_in [clk ckd rst_n fault_in pd d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] [lclk lclk_late lrst lfault_in lpd ld9 ld8 ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0] logic_in
.model logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic_cosim.vvp"] delay=0.15n
Alogic [lclk lclk_late lrst lfault_in lpd ld9 ld8 ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0] [lt63 lt62 lt61 lt60 lt59 lt58 lt57 lt56 lt55 lt54 lt53 lt52 lt51 lt50 lt49 lt48 lt47 lt46 lt45 lt44 lt43 lt42 lt41 lt40 lt39 lt38 lt37 lt36 lt35 lt34 lt33 lt32 lt31 lt30 lt29 lt28 lt27 lt26 lt25 lt24 lt23 lt22 lt21 lt20 lt19 lt18 lt17 lt16 lt15 lt14 lt13 lt12 lt11 lt10 lt9 lt8 lt7 lt6 lt5 lt4 lt3 lt2 lt1 lb3 lb2 lb1 lb0 lfault] logic_model
.model logic_out dac_bridge(out_low=0 out_high={dvdd} t_rise=0.1n t_fall=0.1n)
Alogic_out [lt1 lt2 lt3 lt4 lt5 lt6 lt7 lt8 lt9 lt10 lt11 lt12 lt13 lt14 lt15 lt16 lt17 lt18 lt19 lt20 lt21 lt22 lt23 lt24 lt25 lt26 lt27 lt28 lt29 lt30 lt31 lt32 lt33 lt34 lt35 lt36 lt37 lt38 lt39 lt40 lt41 lt42 lt43 lt44 lt45 lt46 lt47 lt48 lt49 lt50 lt51 lt52 lt53 lt54 lt55 lt56 lt57 lt58 lt59 lt60 lt61 lt62 lt63 lb0 lb1 lb2 lb3 lfault] [tin1 tin2 tin3 tin4 tin5 tin6 tin7 tin8 tin9 tin10 tin11 tin12 tin13 tin14 tin15 tin16 tin17 tin18 tin19 tin20 tin21 tin22 tin23 tin24 tin25 tin26 tin27 tin28 tin29 tin30 tin31 tin32 tin33 tin34 tin35 tin36 tin37 tin38 tin39 tin40 tin41 tin42 tin43 tin44 tin45 tin46 tin47 tin48 tin49 tin50 tin51 tin52 tin53 tin54 tin55 tin56 tin57 tin58 tin59 tin60 tin61 tin62 tin63 bin0 bin1 bin2 bin3 fault_drive] logic_out

* decoder outputs through kit buffers
Xt1 t1 tin1 dvdd 0 sg13g2_buf_1
Xt2 t2 tin2 dvdd 0 sg13g2_buf_1
Xt3 t3 tin3 dvdd 0 sg13g2_buf_1
Xt4 t4 tin4 dvdd 0 sg13g2_buf_1
Xt5 t5 tin5 dvdd 0 sg13g2_buf_1
Xt6 t6 tin6 dvdd 0 sg13g2_buf_1
Xt7 t7 tin7 dvdd 0 sg13g2_buf_1
Xt8 t8 tin8 dvdd 0 sg13g2_buf_1
Xt9 t9 tin9 dvdd 0 sg13g2_buf_1
Xt10 t10 tin10 dvdd 0 sg13g2_buf_1
Xt11 t11 tin11 dvdd 0 sg13g2_buf_1
Xt12 t12 tin12 dvdd 0 sg13g2_buf_1
Xt13 t13 tin13 dvdd 0 sg13g2_buf_1
Xt14 t14 tin14 dvdd 0 sg13g2_buf_1
Xt15 t15 tin15 dvdd 0 sg13g2_buf_1
Xt16 t16 tin16 dvdd 0 sg13g2_buf_1
Xt17 t17 tin17 dvdd 0 sg13g2_buf_1
Xt18 t18 tin18 dvdd 0 sg13g2_buf_1
Xt19 t19 tin19 dvdd 0 sg13g2_buf_1
Xt20 t20 tin20 dvdd 0 sg13g2_buf_1
Xt21 t21 tin21 dvdd 0 sg13g2_buf_1
Xt22 t22 tin22 dvdd 0 sg13g2_buf_1
Xt23 t23 tin23 dvdd 0 sg13g2_buf_1
Xt24 t24 tin24 dvdd 0 sg13g2_buf_1
Xt25 t25 tin25 dvdd 0 sg13g2_buf_1
Xt26 t26 tin26 dvdd 0 sg13g2_buf_1
Xt27 t27 tin27 dvdd 0 sg13g2_buf_1
Xt28 t28 tin28 dvdd 0 sg13g2_buf_1
Xt29 t29 tin29 dvdd 0 sg13g2_buf_1
Xt30 t30 tin30 dvdd 0 sg13g2_buf_1
Xt31 t31 tin31 dvdd 0 sg13g2_buf_1
Xt32 t32 tin32 dvdd 0 sg13g2_buf_1
Xt33 t33 tin33 dvdd 0 sg13g2_buf_1
Xt34 t34 tin34 dvdd 0 sg13g2_buf_1
Xt35 t35 tin35 dvdd 0 sg13g2_buf_1
Xt36 t36 tin36 dvdd 0 sg13g2_buf_1
Xt37 t37 tin37 dvdd 0 sg13g2_buf_1
Xt38 t38 tin38 dvdd 0 sg13g2_buf_1
Xt39 t39 tin39 dvdd 0 sg13g2_buf_1
Xt40 t40 tin40 dvdd 0 sg13g2_buf_1
Xt41 t41 tin41 dvdd 0 sg13g2_buf_1
Xt42 t42 tin42 dvdd 0 sg13g2_buf_1
Xt43 t43 tin43 dvdd 0 sg13g2_buf_1
Xt44 t44 tin44 dvdd 0 sg13g2_buf_1
Xt45 t45 tin45 dvdd 0 sg13g2_buf_1
Xt46 t46 tin46 dvdd 0 sg13g2_buf_1
Xt47 t47 tin47 dvdd 0 sg13g2_buf_1
Xt48 t48 tin48 dvdd 0 sg13g2_buf_1
Xt49 t49 tin49 dvdd 0 sg13g2_buf_1
Xt50 t50 tin50 dvdd 0 sg13g2_buf_1
Xt51 t51 tin51 dvdd 0 sg13g2_buf_1
Xt52 t52 tin52 dvdd 0 sg13g2_buf_1
Xt53 t53 tin53 dvdd 0 sg13g2_buf_1
Xt54 t54 tin54 dvdd 0 sg13g2_buf_1
Xt55 t55 tin55 dvdd 0 sg13g2_buf_1
Xt56 t56 tin56 dvdd 0 sg13g2_buf_1
Xt57 t57 tin57 dvdd 0 sg13g2_buf_1
Xt58 t58 tin58 dvdd 0 sg13g2_buf_1
Xt59 t59 tin59 dvdd 0 sg13g2_buf_1
Xt60 t60 tin60 dvdd 0 sg13g2_buf_1
Xt61 t61 tin61 dvdd 0 sg13g2_buf_1
Xt62 t62 tin62 dvdd 0 sg13g2_buf_1
Xt63 t63 tin63 dvdd 0 sg13g2_buf_1
Xb0 b0 bin0 dvdd 0 sg13g2_buf_1
Xb1 b1 bin1 dvdd 0 sg13g2_buf_1
Xb2 b2 bin2 dvdd 0 sg13g2_buf_1
Xb3 b3 bin3 dvdd 0 sg13g2_buf_1

* clock_mode 0 runs CLK on, 1 stops it low and 2 stops it high before the load opens
.param clock_mode=0

* supplies, clock, reset and code 1023
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vclk clk_source 0 pwl(0 0 49.9000n 0 50.1000n {dvdd} 206.1500n {dvdd} 206.3500n 0 362.4000n 0 362.6000n {dvdd} 518.6500n {dvdd} 518.8500n 0 674.9000n 0 675.1000n {dvdd} 831.1500n {dvdd} 831.3500n 0 987.4000n 0 987.6000n {dvdd} 1143.6500n {dvdd} 1143.8500n 0 1299.9000n 0 1300.1000n {dvdd} 1456.1500n {dvdd} 1456.3500n 0 1612.4000n 0 1612.6000n {clock_mode > 0.5 ? (clock_mode > 1.5 ? dvdd : 0) : dvdd} 1768.6500n {clock_mode > 0.5 ? (clock_mode > 1.5 ? dvdd : 0) : dvdd} 1768.8500n {clock_mode > 1.5 ? dvdd : 0} 1924.9000n {clock_mode > 1.5 ? dvdd : 0} 1925.1000n {clock_mode > 0.5 ? (clock_mode > 1.5 ? dvdd : 0) : dvdd} 2081.1500n {clock_mode > 0.5 ? (clock_mode > 1.5 ? dvdd : 0) : dvdd} 2081.3500n {clock_mode > 1.5 ? dvdd : 0} 2237.4000n {clock_mode > 1.5 ? dvdd : 0} 2237.6000n {clock_mode > 0.5 ? (clock_mode > 1.5 ? dvdd : 0) : dvdd} 2393.6500n {clock_mode > 0.5 ? (clock_mode > 1.5 ? dvdd : 0) : dvdd} 2393.8500n {clock_mode > 1.5 ? dvdd : 0} 2549.9000n {clock_mode > 1.5 ? dvdd : 0} 2550.1000n {clock_mode > 0.5 ? (clock_mode > 1.5 ? dvdd : 0) : dvdd} 2706.1500n {clock_mode > 0.5 ? (clock_mode > 1.5 ? dvdd : 0) : dvdd} 2706.3500n {clock_mode > 1.5 ? dvdd : 0} 2862.4000n {clock_mode > 1.5 ? dvdd : 0} 2862.6000n {clock_mode > 0.5 ? (clock_mode > 1.5 ? dvdd : 0) : dvdd} 3018.6500n {clock_mode > 0.5 ? (clock_mode > 1.5 ? dvdd : 0) : dvdd} 3018.8500n {clock_mode > 1.5 ? dvdd : 0} 3174.9000n {clock_mode > 1.5 ? dvdd : 0} 3175.1000n {clock_mode > 0.5 ? (clock_mode > 1.5 ? dvdd : 0) : dvdd} 3331.1500n {clock_mode > 0.5 ? (clock_mode > 1.5 ? dvdd : 0) : dvdd} 3331.3500n {clock_mode > 1.5 ? dvdd : 0} 3487.4000n {clock_mode > 1.5 ? dvdd : 0} 3487.6000n {clock_mode > 0.5 ? (clock_mode > 1.5 ? dvdd : 0) : dvdd} 3643.6500n {clock_mode > 0.5 ? (clock_mode > 1.5 ? dvdd : 0) : dvdd} 3643.8500n {clock_mode > 1.5 ? dvdd : 0})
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

* load opened by the bench switch
Vload load_closed 0 pwl(0 1 1690.6250n 1 1691.6250n 0)

.options klu method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6
.control
set wr_singlescale
set wr_vecnames
tran 1n 3190.6250n 0 5n
wrdata open_output.txt v(clk) v(ioutp) v(ioutn) i(vavdd_meter) i(vdvdd_meter) v(dvdd) v(rst_n) v(fault_in) v(fault)
wrdata open_switches.txt v(dvdd) v(ioutp) v(ioutn) v(xdut.xswitch.gp1) v(xdut.xswitch.gn1) v(xdut.xswitch.xsteer1_com) v(xdut.xswitch.gp2) v(xdut.xswitch.gn2) v(xdut.xswitch.xsteer2_com) v(xdut.xswitch.gp3) v(xdut.xswitch.gn3) v(xdut.xswitch.xsteer3_com) v(xdut.xswitch.gp4) v(xdut.xswitch.gn4) v(xdut.xswitch.xsteer4_com) v(xdut.xswitch.gp5) v(xdut.xswitch.gn5) v(xdut.xswitch.xsteer5_com) v(xdut.xswitch.gp6) v(xdut.xswitch.gn6) v(xdut.xswitch.xsteer6_com) v(xdut.xswitch.gp7) v(xdut.xswitch.gn7) v(xdut.xswitch.xsteer7_com) v(xdut.xswitch.gp8) v(xdut.xswitch.gn8) v(xdut.xswitch.xsteer8_com) v(xdut.xswitch.gp9) v(xdut.xswitch.gn9) v(xdut.xswitch.xsteer9_com) v(xdut.xswitch.gp10) v(xdut.xswitch.gn10) v(xdut.xswitch.xsteer10_com) v(xdut.xswitch.gp11) v(xdut.xswitch.gn11) v(xdut.xswitch.xsteer11_com) v(xdut.xswitch.gp12) v(xdut.xswitch.gn12) v(xdut.xswitch.xsteer12_com) v(xdut.xswitch.gp13) v(xdut.xswitch.gn13) v(xdut.xswitch.xsteer13_com) v(xdut.xswitch.gp14) v(xdut.xswitch.gn14) v(xdut.xswitch.xsteer14_com) v(xdut.xswitch.gp15) v(xdut.xswitch.gn15) v(xdut.xswitch.xsteer15_com) v(xdut.xswitch.gp16) v(xdut.xswitch.gn16) v(xdut.xswitch.xsteer16_com) v(xdut.xswitch.gp17) v(xdut.xswitch.gn17) v(xdut.xswitch.xsteer17_com) v(xdut.xswitch.gp18) v(xdut.xswitch.gn18) v(xdut.xswitch.xsteer18_com) v(xdut.xswitch.gp19) v(xdut.xswitch.gn19) v(xdut.xswitch.xsteer19_com) v(xdut.xswitch.gp20) v(xdut.xswitch.gn20) v(xdut.xswitch.xsteer20_com) v(xdut.xswitch.gp21) v(xdut.xswitch.gn21) v(xdut.xswitch.xsteer21_com) v(xdut.xswitch.gp22) v(xdut.xswitch.gn22) v(xdut.xswitch.xsteer22_com) v(xdut.xswitch.gp23) v(xdut.xswitch.gn23) v(xdut.xswitch.xsteer23_com) v(xdut.xswitch.gp24) v(xdut.xswitch.gn24) v(xdut.xswitch.xsteer24_com) v(xdut.xswitch.gp25) v(xdut.xswitch.gn25) v(xdut.xswitch.xsteer25_com) v(xdut.xswitch.gp26) v(xdut.xswitch.gn26) v(xdut.xswitch.xsteer26_com) v(xdut.xswitch.gp27) v(xdut.xswitch.gn27) v(xdut.xswitch.xsteer27_com) v(xdut.xswitch.gp28) v(xdut.xswitch.gn28) v(xdut.xswitch.xsteer28_com) v(xdut.xswitch.gp29) v(xdut.xswitch.gn29) v(xdut.xswitch.xsteer29_com) v(xdut.xswitch.gp30) v(xdut.xswitch.gn30) v(xdut.xswitch.xsteer30_com) v(xdut.xswitch.gp31) v(xdut.xswitch.gn31) v(xdut.xswitch.xsteer31_com) v(xdut.xswitch.gp32) v(xdut.xswitch.gn32) v(xdut.xswitch.xsteer32_com) v(xdut.xswitch.gp33) v(xdut.xswitch.gn33) v(xdut.xswitch.xsteer33_com) v(xdut.xswitch.gp34) v(xdut.xswitch.gn34) v(xdut.xswitch.xsteer34_com) v(xdut.xswitch.gp35) v(xdut.xswitch.gn35) v(xdut.xswitch.xsteer35_com) v(xdut.xswitch.gp36) v(xdut.xswitch.gn36) v(xdut.xswitch.xsteer36_com) v(xdut.xswitch.gp37) v(xdut.xswitch.gn37) v(xdut.xswitch.xsteer37_com) v(xdut.xswitch.gp38) v(xdut.xswitch.gn38) v(xdut.xswitch.xsteer38_com) v(xdut.xswitch.gp39) v(xdut.xswitch.gn39) v(xdut.xswitch.xsteer39_com) v(xdut.xswitch.gp40) v(xdut.xswitch.gn40) v(xdut.xswitch.xsteer40_com) v(xdut.xswitch.gp41) v(xdut.xswitch.gn41) v(xdut.xswitch.xsteer41_com) v(xdut.xswitch.gp42) v(xdut.xswitch.gn42) v(xdut.xswitch.xsteer42_com) v(xdut.xswitch.gp43) v(xdut.xswitch.gn43) v(xdut.xswitch.xsteer43_com) v(xdut.xswitch.gp44) v(xdut.xswitch.gn44) v(xdut.xswitch.xsteer44_com) v(xdut.xswitch.gp45) v(xdut.xswitch.gn45) v(xdut.xswitch.xsteer45_com) v(xdut.xswitch.gp46) v(xdut.xswitch.gn46) v(xdut.xswitch.xsteer46_com) v(xdut.xswitch.gp47) v(xdut.xswitch.gn47) v(xdut.xswitch.xsteer47_com) v(xdut.xswitch.gp48) v(xdut.xswitch.gn48) v(xdut.xswitch.xsteer48_com) v(xdut.xswitch.gp49) v(xdut.xswitch.gn49) v(xdut.xswitch.xsteer49_com) v(xdut.xswitch.gp50) v(xdut.xswitch.gn50) v(xdut.xswitch.xsteer50_com) v(xdut.xswitch.gp51) v(xdut.xswitch.gn51) v(xdut.xswitch.xsteer51_com) v(xdut.xswitch.gp52) v(xdut.xswitch.gn52) v(xdut.xswitch.xsteer52_com) v(xdut.xswitch.gp53) v(xdut.xswitch.gn53) v(xdut.xswitch.xsteer53_com) v(xdut.xswitch.gp54) v(xdut.xswitch.gn54) v(xdut.xswitch.xsteer54_com) v(xdut.xswitch.gp55) v(xdut.xswitch.gn55) v(xdut.xswitch.xsteer55_com) v(xdut.xswitch.gp56) v(xdut.xswitch.gn56) v(xdut.xswitch.xsteer56_com) v(xdut.xswitch.gp57) v(xdut.xswitch.gn57) v(xdut.xswitch.xsteer57_com) v(xdut.xswitch.gp58) v(xdut.xswitch.gn58) v(xdut.xswitch.xsteer58_com) v(xdut.xswitch.gp59) v(xdut.xswitch.gn59) v(xdut.xswitch.xsteer59_com) v(xdut.xswitch.gp60) v(xdut.xswitch.gn60) v(xdut.xswitch.xsteer60_com) v(xdut.xswitch.gp61) v(xdut.xswitch.gn61) v(xdut.xswitch.xsteer61_com) v(xdut.xswitch.gp62) v(xdut.xswitch.gn62) v(xdut.xswitch.xsteer62_com) v(xdut.xswitch.gp63) v(xdut.xswitch.gn63) v(xdut.xswitch.xsteer63_com) v(xdut.xswitch.gpb0) v(xdut.xswitch.gnb0) v(xdut.xswitch.xsteerb0_com) v(xdut.xswitch.gpb1) v(xdut.xswitch.gnb1) v(xdut.xswitch.xsteerb1_com) v(xdut.xswitch.gpb2) v(xdut.xswitch.gnb2) v(xdut.xswitch.xsteerb2_com) v(xdut.xswitch.gpb3) v(xdut.xswitch.gnb3) v(xdut.xswitch.xsteerb3_com)
.endc
