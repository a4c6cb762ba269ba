* ampexcite transient harness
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
