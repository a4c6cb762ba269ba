* ampexcite bench with DVDD absent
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

* decoder outputs held at code 0, no fault
Vtin1 tin1 0 0
Vtin2 tin2 0 0
Vtin3 tin3 0 0
Vtin4 tin4 0 0
Vtin5 tin5 0 0
Vtin6 tin6 0 0
Vtin7 tin7 0 0
Vtin8 tin8 0 0
Vtin9 tin9 0 0
Vtin10 tin10 0 0
Vtin11 tin11 0 0
Vtin12 tin12 0 0
Vtin13 tin13 0 0
Vtin14 tin14 0 0
Vtin15 tin15 0 0
Vtin16 tin16 0 0
Vtin17 tin17 0 0
Vtin18 tin18 0 0
Vtin19 tin19 0 0
Vtin20 tin20 0 0
Vtin21 tin21 0 0
Vtin22 tin22 0 0
Vtin23 tin23 0 0
Vtin24 tin24 0 0
Vtin25 tin25 0 0
Vtin26 tin26 0 0
Vtin27 tin27 0 0
Vtin28 tin28 0 0
Vtin29 tin29 0 0
Vtin30 tin30 0 0
Vtin31 tin31 0 0
Vtin32 tin32 0 0
Vtin33 tin33 0 0
Vtin34 tin34 0 0
Vtin35 tin35 0 0
Vtin36 tin36 0 0
Vtin37 tin37 0 0
Vtin38 tin38 0 0
Vtin39 tin39 0 0
Vtin40 tin40 0 0
Vtin41 tin41 0 0
Vtin42 tin42 0 0
Vtin43 tin43 0 0
Vtin44 tin44 0 0
Vtin45 tin45 0 0
Vtin46 tin46 0 0
Vtin47 tin47 0 0
Vtin48 tin48 0 0
Vtin49 tin49 0 0
Vtin50 tin50 0 0
Vtin51 tin51 0 0
Vtin52 tin52 0 0
Vtin53 tin53 0 0
Vtin54 tin54 0 0
Vtin55 tin55 0 0
Vtin56 tin56 0 0
Vtin57 tin57 0 0
Vtin58 tin58 0 0
Vtin59 tin59 0 0
Vtin60 tin60 0 0
Vtin61 tin61 0 0
Vtin62 tin62 0 0
Vtin63 tin63 0 0
Vbin0 bin0 0 0
Vbin1 bin1 0 0
Vbin2 bin2 0 0
Vbin3 bin3 0 0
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

* AVDD up and DVDD at 0 V, CLK low
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 0
Vclk clk_source 0 0
Rclk clk_source clk 100

* rshunt ties every node to ground through 1 Tohm, as in the standby deck, because the operating
* point with every source off ended in NaN at tt without it.
.options klu method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
tran 10n 2000.0000n 0 0.1u
meas tran ioutp_volts avg v(ioutp) from=1000.0000n to=2000.0000n
meas tran avdd_current avg i(vavdd_meter) from=1000.0000n to=2000.0000n
meas tran pd_level avg v(xdut.xpd.pda) from=1000.0000n to=2000.0000n
let ioutp_na = ioutp_volts / 500 * 1e9
let avdd_ua = (avdd_current - 16u) * 1e6
let pd_at_avdd = pd_level / v(avdd)[0]
print ioutp_na avdd_ua pd_at_avdd
.endc
