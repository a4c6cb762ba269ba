* ampexcite power-down and wake-up bench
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
Rload ioutp 0 500
Cload ioutp 0 10p

* logic clock pins on the late tap, the logic's comparator input, and the fault hold through a kit buffer
Cckd ckd 0 50f
Cfault_in fault_in 0 10f
Xfault fault fault_drive dvdd 0 sg13g2_buf_1

* power-down pin through a kit buffer
Xpd pd pd_drive dvdd 0 sg13g2_buf_1
Vpd_drive pd_drive 0 pwl(0.0000n {0 * dvdd} 2000.0000n {0 * dvdd} 2001.0000n {1 * dvdd} 10000.0000n {1 * dvdd} 10001.0000n {0 * dvdd})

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

* supplies, and CLK held low so that the latches pass code 1023
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vclk clk_source 0 0
Rclk clk_source clk 100

.options klu method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7
.control
set wr_singlescale
set wr_vecnames
tran 10n 35000.0000n 0 0.2u
wrdata wake.txt v(ioutp) v(pd) v(dvdd) v(fault_in) i(vavdd_meter) i(vdvdd_meter) v(iref) v(xdut.vbpu) v(xdut.vbpb) v(xdut.vbc) v(xdut.ru) v(xdut.vpm) v(xdut.vpc) v(xdut.vnu) v(xdut.vnc) v(xdut.vnk) v(xdut.vnl) v(xdut.vpa)
.endc
