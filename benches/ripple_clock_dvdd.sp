* ampexcite ripple bench with the clock running, DVDD rippling
* Written by benches/generate.py; edit that and run it again.

* typical corner, for make ripple-clock
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_stdcell.spice
.temp 27
.param vdd=3.3 dvdd=1.2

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
Rload ioutp 0 500
Cload ioutp 0 10p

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

* decoder outputs held at code 1023, no fault
Vtin1 tin1 0 {dvdd}
Vtin2 tin2 0 {dvdd}
Vtin3 tin3 0 {dvdd}
Vtin4 tin4 0 {dvdd}
Vtin5 tin5 0 {dvdd}
Vtin6 tin6 0 {dvdd}
Vtin7 tin7 0 {dvdd}
Vtin8 tin8 0 {dvdd}
Vtin9 tin9 0 {dvdd}
Vtin10 tin10 0 {dvdd}
Vtin11 tin11 0 {dvdd}
Vtin12 tin12 0 {dvdd}
Vtin13 tin13 0 {dvdd}
Vtin14 tin14 0 {dvdd}
Vtin15 tin15 0 {dvdd}
Vtin16 tin16 0 {dvdd}
Vtin17 tin17 0 {dvdd}
Vtin18 tin18 0 {dvdd}
Vtin19 tin19 0 {dvdd}
Vtin20 tin20 0 {dvdd}
Vtin21 tin21 0 {dvdd}
Vtin22 tin22 0 {dvdd}
Vtin23 tin23 0 {dvdd}
Vtin24 tin24 0 {dvdd}
Vtin25 tin25 0 {dvdd}
Vtin26 tin26 0 {dvdd}
Vtin27 tin27 0 {dvdd}
Vtin28 tin28 0 {dvdd}
Vtin29 tin29 0 {dvdd}
Vtin30 tin30 0 {dvdd}
Vtin31 tin31 0 {dvdd}
Vtin32 tin32 0 {dvdd}
Vtin33 tin33 0 {dvdd}
Vtin34 tin34 0 {dvdd}
Vtin35 tin35 0 {dvdd}
Vtin36 tin36 0 {dvdd}
Vtin37 tin37 0 {dvdd}
Vtin38 tin38 0 {dvdd}
Vtin39 tin39 0 {dvdd}
Vtin40 tin40 0 {dvdd}
Vtin41 tin41 0 {dvdd}
Vtin42 tin42 0 {dvdd}
Vtin43 tin43 0 {dvdd}
Vtin44 tin44 0 {dvdd}
Vtin45 tin45 0 {dvdd}
Vtin46 tin46 0 {dvdd}
Vtin47 tin47 0 {dvdd}
Vtin48 tin48 0 {dvdd}
Vtin49 tin49 0 {dvdd}
Vtin50 tin50 0 {dvdd}
Vtin51 tin51 0 {dvdd}
Vtin52 tin52 0 {dvdd}
Vtin53 tin53 0 {dvdd}
Vtin54 tin54 0 {dvdd}
Vtin55 tin55 0 {dvdd}
Vtin56 tin56 0 {dvdd}
Vtin57 tin57 0 {dvdd}
Vtin58 tin58 0 {dvdd}
Vtin59 tin59 0 {dvdd}
Vtin60 tin60 0 {dvdd}
Vtin61 tin61 0 {dvdd}
Vtin62 tin62 0 {dvdd}
Vtin63 tin63 0 {dvdd}
Vbin0 bin0 0 {dvdd}
Vbin1 bin1 0 {dvdd}
Vbin2 bin2 0 {dvdd}
Vbin3 bin3 0 {dvdd}
Vfault_drive fault_drive 0 0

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

* supplies with 100 mV bursts at 10 kHz
Vavdd avdd 0 {vdd}
Vdvdd_ripple dvdd dvdd_ripple sin(0 0.1 10k 1.0u)
Vdvdd_stop dvdd_ripple dvdd_clean sin(0 0.1 10k 101.0u 0 180)
Vdvdd dvdd_clean 0 {dvdd}

* running CLK, so the latches take code 1023 on every falling edge
* Every corner is listed, because ngspice stepped over some edges of a PULSE clock here
* and the latches then dropped the code for half a cycle.
Vclk clk_source 0 pwl(0 0 49.9000n 0 50.1000n {dvdd} 206.1500n {dvdd} 206.3500n 0 362.4000n 0 362.6000n {dvdd} 518.6500n {dvdd} 518.8500n 0 674.9000n 0 675.1000n {dvdd} 831.1500n {dvdd} 831.3500n 0 987.4000n 0 987.6000n {dvdd} 1143.6500n {dvdd} 1143.8500n 0 1299.9000n 0 1300.1000n {dvdd} 1456.1500n {dvdd} 1456.3500n 0 1612.4000n 0 1612.6000n {dvdd} 1768.6500n {dvdd} 1768.8500n 0 1924.9000n 0 1925.1000n {dvdd} 2081.1500n {dvdd} 2081.3500n 0 2237.4000n 0 2237.6000n {dvdd} 2393.6500n {dvdd} 2393.8500n 0 2549.9000n 0 2550.1000n {dvdd} 2706.1500n {dvdd} 2706.3500n 0 2862.4000n 0 2862.6000n {dvdd} 3018.6500n {dvdd} 3018.8500n 0 3174.9000n 0 3175.1000n {dvdd} 3331.1500n {dvdd} 3331.3500n 0 3487.4000n 0 3487.6000n {dvdd} 3643.6500n {dvdd} 3643.8500n 0 3799.9000n 0 3800.1000n {dvdd} 3956.1500n {dvdd} 3956.3500n 0 4112.4000n 0 4112.6000n {dvdd} 4268.6500n {dvdd} 4268.8500n 0 4424.9000n 0 4425.1000n {dvdd} 4581.1500n {dvdd} 4581.3500n 0 4737.4000n 0 4737.6000n {dvdd} 4893.6500n {dvdd} 4893.8500n 0 5049.9000n 0 5050.1000n {dvdd} 5206.1500n {dvdd} 5206.3500n 0 5362.4000n 0 5362.6000n {dvdd} 5518.6500n {dvdd} 5518.8500n 0 5674.9000n 0 5675.1000n {dvdd} 5831.1500n {dvdd} 5831.3500n 0 5987.4000n 0 5987.6000n {dvdd} 6143.6500n {dvdd} 6143.8500n 0 6299.9000n 0 6300.1000n {dvdd} 6456.1500n {dvdd} 6456.3500n 0 6612.4000n 0 6612.6000n {dvdd} 6768.6500n {dvdd} 6768.8500n 0 6924.9000n 0 6925.1000n {dvdd} 7081.1500n {dvdd} 7081.3500n 0 7237.4000n 0 7237.6000n {dvdd} 7393.6500n {dvdd} 7393.8500n 0 7549.9000n 0 7550.1000n {dvdd} 7706.1500n {dvdd} 7706.3500n 0 7862.4000n 0 7862.6000n {dvdd} 8018.6500n {dvdd} 8018.8500n 0 8174.9000n 0 8175.1000n {dvdd} 8331.1500n {dvdd} 8331.3500n 0 8487.4000n 0 8487.6000n {dvdd} 8643.6500n {dvdd} 8643.8500n 0 8799.9000n 0 8800.1000n {dvdd} 8956.1500n {dvdd} 8956.3500n 0 9112.4000n 0 9112.6000n {dvdd} 9268.6500n {dvdd} 9268.8500n 0 9424.9000n 0 9425.1000n {dvdd} 9581.1500n {dvdd} 9581.3500n 0 9737.4000n 0 9737.6000n {dvdd} 9893.6500n {dvdd} 9893.8500n 0 10049.9000n 0 10050.1000n {dvdd} 10206.1500n {dvdd} 10206.3500n 0 10362.4000n 0 10362.6000n {dvdd} 10518.6500n {dvdd} 10518.8500n 0 10674.9000n 0 10675.1000n {dvdd} 10831.1500n {dvdd} 10831.3500n 0 10987.4000n 0 10987.6000n {dvdd} 11143.6500n {dvdd} 11143.8500n 0 11299.9000n 0 11300.1000n {dvdd} 11456.1500n {dvdd} 11456.3500n 0 11612.4000n 0 11612.6000n {dvdd} 11768.6500n {dvdd} 11768.8500n 0 11924.9000n 0 11925.1000n {dvdd} 12081.1500n {dvdd} 12081.3500n 0 12237.4000n 0 12237.6000n {dvdd} 12393.6500n {dvdd} 12393.8500n 0 12549.9000n 0 12550.1000n {dvdd} 12706.1500n {dvdd} 12706.3500n 0 12862.4000n 0 12862.6000n {dvdd} 13018.6500n {dvdd} 13018.8500n 0 13174.9000n 0 13175.1000n {dvdd} 13331.1500n {dvdd} 13331.3500n 0 13487.4000n 0 13487.6000n {dvdd} 13643.6500n {dvdd} 13643.8500n 0 13799.9000n 0 13800.1000n {dvdd} 13956.1500n {dvdd} 13956.3500n 0 14112.4000n 0 14112.6000n {dvdd} 14268.6500n {dvdd} 14268.8500n 0 14424.9000n 0 14425.1000n {dvdd} 14581.1500n {dvdd} 14581.3500n 0 14737.4000n 0 14737.6000n {dvdd} 14893.6500n {dvdd} 14893.8500n 0 15049.9000n 0 15050.1000n {dvdd} 15206.1500n {dvdd} 15206.3500n 0 15362.4000n 0 15362.6000n {dvdd} 15518.6500n {dvdd} 15518.8500n 0 15674.9000n 0 15675.1000n {dvdd} 15831.1500n {dvdd} 15831.3500n 0 15987.4000n 0 15987.6000n {dvdd} 16143.6500n {dvdd} 16143.8500n 0 16299.9000n 0 16300.1000n {dvdd} 16456.1500n {dvdd} 16456.3500n 0 16612.4000n 0 16612.6000n {dvdd} 16768.6500n {dvdd} 16768.8500n 0 16924.9000n 0 16925.1000n {dvdd} 17081.1500n {dvdd} 17081.3500n 0 17237.4000n 0 17237.6000n {dvdd} 17393.6500n {dvdd} 17393.8500n 0 17549.9000n 0 17550.1000n {dvdd} 17706.1500n {dvdd} 17706.3500n 0 17862.4000n 0 17862.6000n {dvdd} 18018.6500n {dvdd} 18018.8500n 0 18174.9000n 0 18175.1000n {dvdd} 18331.1500n {dvdd} 18331.3500n 0 18487.4000n 0 18487.6000n {dvdd} 18643.6500n {dvdd} 18643.8500n 0 18799.9000n 0 18800.1000n {dvdd} 18956.1500n {dvdd} 18956.3500n 0 19112.4000n 0 19112.6000n {dvdd} 19268.6500n {dvdd} 19268.8500n 0 19424.9000n 0 19425.1000n {dvdd} 19581.1500n {dvdd} 19581.3500n 0 19737.4000n 0 19737.6000n {dvdd} 19893.6500n {dvdd} 19893.8500n 0 20049.9000n 0 20050.1000n {dvdd} 20206.1500n {dvdd} 20206.3500n 0 20362.4000n 0 20362.6000n {dvdd} 20518.6500n {dvdd} 20518.8500n 0 20674.9000n 0 20675.1000n {dvdd} 20831.1500n {dvdd} 20831.3500n 0 20987.4000n 0 20987.6000n {dvdd} 21143.6500n {dvdd} 21143.8500n 0 21299.9000n 0 21300.1000n {dvdd} 21456.1500n {dvdd} 21456.3500n 0 21612.4000n 0 21612.6000n {dvdd} 21768.6500n {dvdd} 21768.8500n 0 21924.9000n 0 21925.1000n {dvdd} 22081.1500n {dvdd} 22081.3500n 0 22237.4000n 0 22237.6000n {dvdd} 22393.6500n {dvdd} 22393.8500n 0 22549.9000n 0 22550.1000n {dvdd} 22706.1500n {dvdd} 22706.3500n 0 22862.4000n 0 22862.6000n {dvdd} 23018.6500n {dvdd} 23018.8500n 0 23174.9000n 0 23175.1000n {dvdd} 23331.1500n {dvdd} 23331.3500n 0 23487.4000n 0 23487.6000n {dvdd} 23643.6500n {dvdd} 23643.8500n 0 23799.9000n 0 23800.1000n {dvdd} 23956.1500n {dvdd} 23956.3500n 0 24112.4000n 0 24112.6000n {dvdd} 24268.6500n {dvdd} 24268.8500n 0 24424.9000n 0 24425.1000n {dvdd} 24581.1500n {dvdd} 24581.3500n 0 24737.4000n 0 24737.6000n {dvdd} 24893.6500n {dvdd} 24893.8500n 0 25049.9000n 0 25050.1000n {dvdd} 25206.1500n {dvdd} 25206.3500n 0 25362.4000n 0 25362.6000n {dvdd} 25518.6500n {dvdd} 25518.8500n 0 25674.9000n 0 25675.1000n {dvdd} 25831.1500n {dvdd} 25831.3500n 0 25987.4000n 0 25987.6000n {dvdd} 26143.6500n {dvdd} 26143.8500n 0 26299.9000n 0 26300.1000n {dvdd} 26456.1500n {dvdd} 26456.3500n 0 26612.4000n 0 26612.6000n {dvdd} 26768.6500n {dvdd} 26768.8500n 0 26924.9000n 0 26925.1000n {dvdd} 27081.1500n {dvdd} 27081.3500n 0 27237.4000n 0 27237.6000n {dvdd} 27393.6500n {dvdd} 27393.8500n 0 27549.9000n 0 27550.1000n {dvdd} 27706.1500n {dvdd} 27706.3500n 0 27862.4000n 0 27862.6000n {dvdd} 28018.6500n {dvdd} 28018.8500n 0 28174.9000n 0 28175.1000n {dvdd} 28331.1500n {dvdd} 28331.3500n 0 28487.4000n 0 28487.6000n {dvdd} 28643.6500n {dvdd} 28643.8500n 0 28799.9000n 0 28800.1000n {dvdd} 28956.1500n {dvdd} 28956.3500n 0 29112.4000n 0 29112.6000n {dvdd} 29268.6500n {dvdd} 29268.8500n 0 29424.9000n 0 29425.1000n {dvdd} 29581.1500n {dvdd} 29581.3500n 0 29737.4000n 0 29737.6000n {dvdd} 29893.6500n {dvdd} 29893.8500n 0 30049.9000n 0 30050.1000n {dvdd} 30206.1500n {dvdd} 30206.3500n 0 30362.4000n 0 30362.6000n {dvdd} 30518.6500n {dvdd} 30518.8500n 0 30674.9000n 0 30675.1000n {dvdd} 30831.1500n {dvdd} 30831.3500n 0 30987.4000n 0 30987.6000n {dvdd} 31143.6500n {dvdd} 31143.8500n 0 31299.9000n 0 31300.1000n {dvdd} 31456.1500n {dvdd} 31456.3500n 0 31612.4000n 0 31612.6000n {dvdd} 31768.6500n {dvdd} 31768.8500n 0 31924.9000n 0 31925.1000n {dvdd} 32081.1500n {dvdd} 32081.3500n 0 32237.4000n 0 32237.6000n {dvdd} 32393.6500n {dvdd} 32393.8500n 0 32549.9000n 0 32550.1000n {dvdd} 32706.1500n {dvdd} 32706.3500n 0 32862.4000n 0 32862.6000n {dvdd} 33018.6500n {dvdd} 33018.8500n 0 33174.9000n 0 33175.1000n {dvdd} 33331.1500n {dvdd} 33331.3500n 0 33487.4000n 0 33487.6000n {dvdd} 33643.6500n {dvdd} 33643.8500n 0 33799.9000n 0 33800.1000n {dvdd} 33956.1500n {dvdd} 33956.3500n 0 34112.4000n 0 34112.6000n {dvdd} 34268.6500n {dvdd} 34268.8500n 0 34424.9000n 0 34425.1000n {dvdd} 34581.1500n {dvdd} 34581.3500n 0 34737.4000n 0 34737.6000n {dvdd} 34893.6500n {dvdd} 34893.8500n 0 35049.9000n 0 35050.1000n {dvdd} 35206.1500n {dvdd} 35206.3500n 0 35362.4000n 0 35362.6000n {dvdd} 35518.6500n {dvdd} 35518.8500n 0 35674.9000n 0 35675.1000n {dvdd} 35831.1500n {dvdd} 35831.3500n 0 35987.4000n 0 35987.6000n {dvdd} 36143.6500n {dvdd} 36143.8500n 0 36299.9000n 0 36300.1000n {dvdd} 36456.1500n {dvdd} 36456.3500n 0 36612.4000n 0 36612.6000n {dvdd} 36768.6500n {dvdd} 36768.8500n 0 36924.9000n 0 36925.1000n {dvdd} 37081.1500n {dvdd} 37081.3500n 0 37237.4000n 0 37237.6000n {dvdd} 37393.6500n {dvdd} 37393.8500n 0 37549.9000n 0 37550.1000n {dvdd} 37706.1500n {dvdd} 37706.3500n 0 37862.4000n 0 37862.6000n {dvdd} 38018.6500n {dvdd} 38018.8500n 0 38174.9000n 0 38175.1000n {dvdd} 38331.1500n {dvdd} 38331.3500n 0 38487.4000n 0 38487.6000n {dvdd} 38643.6500n {dvdd} 38643.8500n 0 38799.9000n 0 38800.1000n {dvdd} 38956.1500n {dvdd} 38956.3500n 0 39112.4000n 0 39112.6000n {dvdd} 39268.6500n {dvdd} 39268.8500n 0 39424.9000n 0 39425.1000n {dvdd} 39581.1500n {dvdd} 39581.3500n 0 39737.4000n 0 39737.6000n {dvdd} 39893.6500n {dvdd} 39893.8500n 0 40049.9000n 0 40050.1000n {dvdd} 40206.1500n {dvdd} 40206.3500n 0 40362.4000n 0 40362.6000n {dvdd} 40518.6500n {dvdd} 40518.8500n 0 40674.9000n 0 40675.1000n {dvdd} 40831.1500n {dvdd} 40831.3500n 0 40987.4000n 0 40987.6000n {dvdd} 41143.6500n {dvdd} 41143.8500n 0 41299.9000n 0 41300.1000n {dvdd} 41456.1500n {dvdd} 41456.3500n 0 41612.4000n 0 41612.6000n {dvdd} 41768.6500n {dvdd} 41768.8500n 0 41924.9000n 0 41925.1000n {dvdd} 42081.1500n {dvdd} 42081.3500n 0 42237.4000n 0 42237.6000n {dvdd} 42393.6500n {dvdd} 42393.8500n 0 42549.9000n 0 42550.1000n {dvdd} 42706.1500n {dvdd} 42706.3500n 0 42862.4000n 0 42862.6000n {dvdd} 43018.6500n {dvdd} 43018.8500n 0 43174.9000n 0 43175.1000n {dvdd} 43331.1500n {dvdd} 43331.3500n 0 43487.4000n 0 43487.6000n {dvdd} 43643.6500n {dvdd} 43643.8500n 0 43799.9000n 0 43800.1000n {dvdd} 43956.1500n {dvdd} 43956.3500n 0 44112.4000n 0 44112.6000n {dvdd} 44268.6500n {dvdd} 44268.8500n 0 44424.9000n 0 44425.1000n {dvdd} 44581.1500n {dvdd} 44581.3500n 0 44737.4000n 0 44737.6000n {dvdd} 44893.6500n {dvdd} 44893.8500n 0 45049.9000n 0 45050.1000n {dvdd} 45206.1500n {dvdd} 45206.3500n 0 45362.4000n 0 45362.6000n {dvdd} 45518.6500n {dvdd} 45518.8500n 0 45674.9000n 0 45675.1000n {dvdd} 45831.1500n {dvdd} 45831.3500n 0 45987.4000n 0 45987.6000n {dvdd} 46143.6500n {dvdd} 46143.8500n 0 46299.9000n 0 46300.1000n {dvdd} 46456.1500n {dvdd} 46456.3500n 0 46612.4000n 0 46612.6000n {dvdd} 46768.6500n {dvdd} 46768.8500n 0 46924.9000n 0 46925.1000n {dvdd} 47081.1500n {dvdd} 47081.3500n 0 47237.4000n 0 47237.6000n {dvdd} 47393.6500n {dvdd} 47393.8500n 0 47549.9000n 0 47550.1000n {dvdd} 47706.1500n {dvdd} 47706.3500n 0 47862.4000n 0 47862.6000n {dvdd} 48018.6500n {dvdd} 48018.8500n 0 48174.9000n 0 48175.1000n {dvdd} 48331.1500n {dvdd} 48331.3500n 0 48487.4000n 0 48487.6000n {dvdd} 48643.6500n {dvdd} 48643.8500n 0 48799.9000n 0 48800.1000n {dvdd} 48956.1500n {dvdd} 48956.3500n 0 49112.4000n 0 49112.6000n {dvdd} 49268.6500n {dvdd} 49268.8500n 0 49424.9000n 0 49425.1000n {dvdd} 49581.1500n {dvdd} 49581.3500n 0 49737.4000n 0 49737.6000n {dvdd} 49893.6500n {dvdd} 49893.8500n 0 50049.9000n 0 50050.1000n {dvdd} 50206.1500n {dvdd} 50206.3500n 0 50362.4000n 0 50362.6000n {dvdd} 50518.6500n {dvdd} 50518.8500n 0 50674.9000n 0 50675.1000n {dvdd} 50831.1500n {dvdd} 50831.3500n 0 50987.4000n 0 50987.6000n {dvdd} 51143.6500n {dvdd} 51143.8500n 0 51299.9000n 0 51300.1000n {dvdd} 51456.1500n {dvdd} 51456.3500n 0 51612.4000n 0 51612.6000n {dvdd} 51768.6500n {dvdd} 51768.8500n 0 51924.9000n 0 51925.1000n {dvdd} 52081.1500n {dvdd} 52081.3500n 0 52237.4000n 0 52237.6000n {dvdd} 52393.6500n {dvdd} 52393.8500n 0 52549.9000n 0 52550.1000n {dvdd} 52706.1500n {dvdd} 52706.3500n 0 52862.4000n 0 52862.6000n {dvdd} 53018.6500n {dvdd} 53018.8500n 0 53174.9000n 0 53175.1000n {dvdd} 53331.1500n {dvdd} 53331.3500n 0 53487.4000n 0 53487.6000n {dvdd} 53643.6500n {dvdd} 53643.8500n 0 53799.9000n 0 53800.1000n {dvdd} 53956.1500n {dvdd} 53956.3500n 0 54112.4000n 0 54112.6000n {dvdd} 54268.6500n {dvdd} 54268.8500n 0 54424.9000n 0 54425.1000n {dvdd} 54581.1500n {dvdd} 54581.3500n 0 54737.4000n 0 54737.6000n {dvdd} 54893.6500n {dvdd} 54893.8500n 0 55049.9000n 0 55050.1000n {dvdd} 55206.1500n {dvdd} 55206.3500n 0 55362.4000n 0 55362.6000n {dvdd} 55518.6500n {dvdd} 55518.8500n 0 55674.9000n 0 55675.1000n {dvdd} 55831.1500n {dvdd} 55831.3500n 0 55987.4000n 0 55987.6000n {dvdd} 56143.6500n {dvdd} 56143.8500n 0 56299.9000n 0 56300.1000n {dvdd} 56456.1500n {dvdd} 56456.3500n 0 56612.4000n 0 56612.6000n {dvdd} 56768.6500n {dvdd} 56768.8500n 0 56924.9000n 0 56925.1000n {dvdd} 57081.1500n {dvdd} 57081.3500n 0 57237.4000n 0 57237.6000n {dvdd} 57393.6500n {dvdd} 57393.8500n 0 57549.9000n 0 57550.1000n {dvdd} 57706.1500n {dvdd} 57706.3500n 0 57862.4000n 0 57862.6000n {dvdd} 58018.6500n {dvdd} 58018.8500n 0 58174.9000n 0 58175.1000n {dvdd} 58331.1500n {dvdd} 58331.3500n 0 58487.4000n 0 58487.6000n {dvdd} 58643.6500n {dvdd} 58643.8500n 0 58799.9000n 0 58800.1000n {dvdd} 58956.1500n {dvdd} 58956.3500n 0 59112.4000n 0 59112.6000n {dvdd} 59268.6500n {dvdd} 59268.8500n 0 59424.9000n 0 59425.1000n {dvdd} 59581.1500n {dvdd} 59581.3500n 0 59737.4000n 0 59737.6000n {dvdd} 59893.6500n {dvdd} 59893.8500n 0 60049.9000n 0 60050.1000n {dvdd} 60206.1500n {dvdd} 60206.3500n 0 60362.4000n 0 60362.6000n {dvdd} 60518.6500n {dvdd} 60518.8500n 0 60674.9000n 0 60675.1000n {dvdd} 60831.1500n {dvdd} 60831.3500n 0 60987.4000n 0 60987.6000n {dvdd} 61143.6500n {dvdd} 61143.8500n 0 61299.9000n 0 61300.1000n {dvdd} 61456.1500n {dvdd} 61456.3500n 0 61612.4000n 0 61612.6000n {dvdd} 61768.6500n {dvdd} 61768.8500n 0 61924.9000n 0 61925.1000n {dvdd} 62081.1500n {dvdd} 62081.3500n 0 62237.4000n 0 62237.6000n {dvdd} 62393.6500n {dvdd} 62393.8500n 0 62549.9000n 0 62550.1000n {dvdd} 62706.1500n {dvdd} 62706.3500n 0 62862.4000n 0 62862.6000n {dvdd} 63018.6500n {dvdd} 63018.8500n 0 63174.9000n 0 63175.1000n {dvdd} 63331.1500n {dvdd} 63331.3500n 0 63487.4000n 0 63487.6000n {dvdd} 63643.6500n {dvdd} 63643.8500n 0 63799.9000n 0 63800.1000n {dvdd} 63956.1500n {dvdd} 63956.3500n 0 64112.4000n 0 64112.6000n {dvdd} 64268.6500n {dvdd} 64268.8500n 0 64424.9000n 0 64425.1000n {dvdd} 64581.1500n {dvdd} 64581.3500n 0 64737.4000n 0 64737.6000n {dvdd} 64893.6500n {dvdd} 64893.8500n 0 65049.9000n 0 65050.1000n {dvdd} 65206.1500n {dvdd} 65206.3500n 0 65362.4000n 0 65362.6000n {dvdd} 65518.6500n {dvdd} 65518.8500n 0 65674.9000n 0 65675.1000n {dvdd} 65831.1500n {dvdd} 65831.3500n 0 65987.4000n 0 65987.6000n {dvdd} 66143.6500n {dvdd} 66143.8500n 0 66299.9000n 0 66300.1000n {dvdd} 66456.1500n {dvdd} 66456.3500n 0 66612.4000n 0 66612.6000n {dvdd} 66768.6500n {dvdd} 66768.8500n 0 66924.9000n 0 66925.1000n {dvdd} 67081.1500n {dvdd} 67081.3500n 0 67237.4000n 0 67237.6000n {dvdd} 67393.6500n {dvdd} 67393.8500n 0 67549.9000n 0 67550.1000n {dvdd} 67706.1500n {dvdd} 67706.3500n 0 67862.4000n 0 67862.6000n {dvdd} 68018.6500n {dvdd} 68018.8500n 0 68174.9000n 0 68175.1000n {dvdd} 68331.1500n {dvdd} 68331.3500n 0 68487.4000n 0 68487.6000n {dvdd} 68643.6500n {dvdd} 68643.8500n 0 68799.9000n 0 68800.1000n {dvdd} 68956.1500n {dvdd} 68956.3500n 0 69112.4000n 0 69112.6000n {dvdd} 69268.6500n {dvdd} 69268.8500n 0 69424.9000n 0 69425.1000n {dvdd} 69581.1500n {dvdd} 69581.3500n 0 69737.4000n 0 69737.6000n {dvdd} 69893.6500n {dvdd} 69893.8500n 0 70049.9000n 0 70050.1000n {dvdd} 70206.1500n {dvdd} 70206.3500n 0 70362.4000n 0 70362.6000n {dvdd} 70518.6500n {dvdd} 70518.8500n 0 70674.9000n 0 70675.1000n {dvdd} 70831.1500n {dvdd} 70831.3500n 0 70987.4000n 0 70987.6000n {dvdd} 71143.6500n {dvdd} 71143.8500n 0 71299.9000n 0 71300.1000n {dvdd} 71456.1500n {dvdd} 71456.3500n 0 71612.4000n 0 71612.6000n {dvdd} 71768.6500n {dvdd} 71768.8500n 0 71924.9000n 0 71925.1000n {dvdd} 72081.1500n {dvdd} 72081.3500n 0 72237.4000n 0 72237.6000n {dvdd} 72393.6500n {dvdd} 72393.8500n 0 72549.9000n 0 72550.1000n {dvdd} 72706.1500n {dvdd} 72706.3500n 0 72862.4000n 0 72862.6000n {dvdd} 73018.6500n {dvdd} 73018.8500n 0 73174.9000n 0 73175.1000n {dvdd} 73331.1500n {dvdd} 73331.3500n 0 73487.4000n 0 73487.6000n {dvdd} 73643.6500n {dvdd} 73643.8500n 0 73799.9000n 0 73800.1000n {dvdd} 73956.1500n {dvdd} 73956.3500n 0 74112.4000n 0 74112.6000n {dvdd} 74268.6500n {dvdd} 74268.8500n 0 74424.9000n 0 74425.1000n {dvdd} 74581.1500n {dvdd} 74581.3500n 0 74737.4000n 0 74737.6000n {dvdd} 74893.6500n {dvdd} 74893.8500n 0 75049.9000n 0 75050.1000n {dvdd} 75206.1500n {dvdd} 75206.3500n 0 75362.4000n 0 75362.6000n {dvdd} 75518.6500n {dvdd} 75518.8500n 0 75674.9000n 0 75675.1000n {dvdd} 75831.1500n {dvdd} 75831.3500n 0 75987.4000n 0 75987.6000n {dvdd} 76143.6500n {dvdd} 76143.8500n 0 76299.9000n 0 76300.1000n {dvdd} 76456.1500n {dvdd} 76456.3500n 0 76612.4000n 0 76612.6000n {dvdd} 76768.6500n {dvdd} 76768.8500n 0 76924.9000n 0 76925.1000n {dvdd} 77081.1500n {dvdd} 77081.3500n 0 77237.4000n 0 77237.6000n {dvdd} 77393.6500n {dvdd} 77393.8500n 0 77549.9000n 0 77550.1000n {dvdd} 77706.1500n {dvdd} 77706.3500n 0 77862.4000n 0 77862.6000n {dvdd} 78018.6500n {dvdd} 78018.8500n 0 78174.9000n 0 78175.1000n {dvdd} 78331.1500n {dvdd} 78331.3500n 0 78487.4000n 0 78487.6000n {dvdd} 78643.6500n {dvdd} 78643.8500n 0 78799.9000n 0 78800.1000n {dvdd} 78956.1500n {dvdd} 78956.3500n 0 79112.4000n 0 79112.6000n {dvdd} 79268.6500n {dvdd} 79268.8500n 0 79424.9000n 0 79425.1000n {dvdd} 79581.1500n {dvdd} 79581.3500n 0 79737.4000n 0 79737.6000n {dvdd} 79893.6500n {dvdd} 79893.8500n 0 80049.9000n 0 80050.1000n {dvdd} 80206.1500n {dvdd} 80206.3500n 0 80362.4000n 0 80362.6000n {dvdd} 80518.6500n {dvdd} 80518.8500n 0 80674.9000n 0 80675.1000n {dvdd} 80831.1500n {dvdd} 80831.3500n 0 80987.4000n 0 80987.6000n {dvdd} 81143.6500n {dvdd} 81143.8500n 0 81299.9000n 0 81300.1000n {dvdd} 81456.1500n {dvdd} 81456.3500n 0 81612.4000n 0 81612.6000n {dvdd} 81768.6500n {dvdd} 81768.8500n 0 81924.9000n 0 81925.1000n {dvdd} 82081.1500n {dvdd} 82081.3500n 0 82237.4000n 0 82237.6000n {dvdd} 82393.6500n {dvdd} 82393.8500n 0 82549.9000n 0 82550.1000n {dvdd} 82706.1500n {dvdd} 82706.3500n 0 82862.4000n 0 82862.6000n {dvdd} 83018.6500n {dvdd} 83018.8500n 0 83174.9000n 0 83175.1000n {dvdd} 83331.1500n {dvdd} 83331.3500n 0 83487.4000n 0 83487.6000n {dvdd} 83643.6500n {dvdd} 83643.8500n 0 83799.9000n 0 83800.1000n {dvdd} 83956.1500n {dvdd} 83956.3500n 0 84112.4000n 0 84112.6000n {dvdd} 84268.6500n {dvdd} 84268.8500n 0 84424.9000n 0 84425.1000n {dvdd} 84581.1500n {dvdd} 84581.3500n 0 84737.4000n 0 84737.6000n {dvdd} 84893.6500n {dvdd} 84893.8500n 0 85049.9000n 0 85050.1000n {dvdd} 85206.1500n {dvdd} 85206.3500n 0 85362.4000n 0 85362.6000n {dvdd} 85518.6500n {dvdd} 85518.8500n 0 85674.9000n 0 85675.1000n {dvdd} 85831.1500n {dvdd} 85831.3500n 0 85987.4000n 0 85987.6000n {dvdd} 86143.6500n {dvdd} 86143.8500n 0 86299.9000n 0 86300.1000n {dvdd} 86456.1500n {dvdd} 86456.3500n 0 86612.4000n 0 86612.6000n {dvdd} 86768.6500n {dvdd} 86768.8500n 0 86924.9000n 0 86925.1000n {dvdd} 87081.1500n {dvdd} 87081.3500n 0 87237.4000n 0 87237.6000n {dvdd} 87393.6500n {dvdd} 87393.8500n 0 87549.9000n 0 87550.1000n {dvdd} 87706.1500n {dvdd} 87706.3500n 0 87862.4000n 0 87862.6000n {dvdd} 88018.6500n {dvdd} 88018.8500n 0 88174.9000n 0 88175.1000n {dvdd} 88331.1500n {dvdd} 88331.3500n 0 88487.4000n 0 88487.6000n {dvdd} 88643.6500n {dvdd} 88643.8500n 0 88799.9000n 0 88800.1000n {dvdd} 88956.1500n {dvdd} 88956.3500n 0 89112.4000n 0 89112.6000n {dvdd} 89268.6500n {dvdd} 89268.8500n 0 89424.9000n 0 89425.1000n {dvdd} 89581.1500n {dvdd} 89581.3500n 0 89737.4000n 0 89737.6000n {dvdd} 89893.6500n {dvdd} 89893.8500n 0 90049.9000n 0 90050.1000n {dvdd} 90206.1500n {dvdd} 90206.3500n 0 90362.4000n 0 90362.6000n {dvdd} 90518.6500n {dvdd} 90518.8500n 0 90674.9000n 0 90675.1000n {dvdd} 90831.1500n {dvdd} 90831.3500n 0 90987.4000n 0 90987.6000n {dvdd} 91143.6500n {dvdd} 91143.8500n 0 91299.9000n 0 91300.1000n {dvdd} 91456.1500n {dvdd} 91456.3500n 0 91612.4000n 0 91612.6000n {dvdd} 91768.6500n {dvdd} 91768.8500n 0 91924.9000n 0 91925.1000n {dvdd} 92081.1500n {dvdd} 92081.3500n 0 92237.4000n 0 92237.6000n {dvdd} 92393.6500n {dvdd} 92393.8500n 0 92549.9000n 0 92550.1000n {dvdd} 92706.1500n {dvdd} 92706.3500n 0 92862.4000n 0 92862.6000n {dvdd} 93018.6500n {dvdd} 93018.8500n 0 93174.9000n 0 93175.1000n {dvdd} 93331.1500n {dvdd} 93331.3500n 0 93487.4000n 0 93487.6000n {dvdd} 93643.6500n {dvdd} 93643.8500n 0 93799.9000n 0 93800.1000n {dvdd} 93956.1500n {dvdd} 93956.3500n 0 94112.4000n 0 94112.6000n {dvdd} 94268.6500n {dvdd} 94268.8500n 0 94424.9000n 0 94425.1000n {dvdd} 94581.1500n {dvdd} 94581.3500n 0 94737.4000n 0 94737.6000n {dvdd} 94893.6500n {dvdd} 94893.8500n 0 95049.9000n 0 95050.1000n {dvdd} 95206.1500n {dvdd} 95206.3500n 0 95362.4000n 0 95362.6000n {dvdd} 95518.6500n {dvdd} 95518.8500n 0 95674.9000n 0 95675.1000n {dvdd} 95831.1500n {dvdd} 95831.3500n 0 95987.4000n 0 95987.6000n {dvdd} 96143.6500n {dvdd} 96143.8500n 0 96299.9000n 0 96300.1000n {dvdd} 96456.1500n {dvdd} 96456.3500n 0 96612.4000n 0 96612.6000n {dvdd} 96768.6500n {dvdd} 96768.8500n 0 96924.9000n 0 96925.1000n {dvdd} 97081.1500n {dvdd} 97081.3500n 0 97237.4000n 0 97237.6000n {dvdd} 97393.6500n {dvdd} 97393.8500n 0 97549.9000n 0 97550.1000n {dvdd} 97706.1500n {dvdd} 97706.3500n 0 97862.4000n 0 97862.6000n {dvdd} 98018.6500n {dvdd} 98018.8500n 0 98174.9000n 0 98175.1000n {dvdd} 98331.1500n {dvdd} 98331.3500n 0 98487.4000n 0 98487.6000n {dvdd} 98643.6500n {dvdd} 98643.8500n 0 98799.9000n 0 98800.1000n {dvdd} 98956.1500n {dvdd} 98956.3500n 0 99112.4000n 0 99112.6000n {dvdd} 99268.6500n {dvdd} 99268.8500n 0 99424.9000n 0 99425.1000n {dvdd} 99581.1500n {dvdd} 99581.3500n 0 99737.4000n 0 99737.6000n {dvdd} 99893.6500n {dvdd} 99893.8500n 0 100049.9000n 0 100050.1000n {dvdd} 100206.1500n {dvdd} 100206.3500n 0 100362.4000n 0 100362.6000n {dvdd} 100518.6500n {dvdd} 100518.8500n 0 100674.9000n 0 100675.1000n {dvdd} 100831.1500n {dvdd} 100831.3500n 0 100987.4000n 0 100987.6000n {dvdd} 101143.6500n {dvdd} 101143.8500n 0 101299.9000n 0 101300.1000n {dvdd} 101456.1500n {dvdd} 101456.3500n 0)
Rclk clk_source clk 100

* The logic is left out, because any XSPICE device makes ngspice cut trtol to 1. With that
* and reltol 1e-3 a clock cycle takes about 90 time points instead of 320.
.options klu method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6
.control
set wr_singlescale
set wr_vecnames
tran 10n 101.5u 0 50n
wrdata ripple_clock_output.txt v(ioutp)
.endc
