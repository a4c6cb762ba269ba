* Channel check
* Corner lines. The deck runs at tt as written: for slow or fast, swap in the commented set.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param avdd_v=3.3 dvdd_v=1.2
* slow: mos_ss, res_wcs, cap_wcs, .temp -40, avdd_v=3.0 dvdd_v=1.08
* fast: mos_ff, res_bcs, cap_bcs, .temp 125, avdd_v=3.6 dvdd_v=1.32

.include ../../circuits/clock.sp
.include ../../circuits/latch.sp
.include ../../circuits/steer.sp

* timing
* CLK rises at tclk, D follows 10 ns later and the latch passes it at the next CLK fall.
.param tper=312.5n tclk=20n tedge=0.2n

* supplies and cascode bias stand-in
VAV AVDD 0 {avdd_v}
VDV DVDD 0 {dvdd_v}
VBC VBC 0 {avdd_v-1.9}

* clock pin through the bench source impedance
VCLK CLKS 0 PULSE(0 {dvdd_v} {tclk} {tedge} {tedge} {tper/2-tedge} {tper})
RCLK CLKS CLK 100

* data, high for one period
VD D 0 PWL(0 0 {tclk+10n} 0 {tclk+10.05n} {dvdd_v} {tclk+tper+10n} {dvdd_v} {tclk+tper+10.05n} 0)

* channel under test
XCLOCK CLK 0 0 CK CKB CKD DVDD 0 clock
XLATCH D CK CKB GP GN DVDD 0 latch
XSTEER S VBC GP GN IOUTP IOUTN AVDD steer

* stand-in unary source, four quarter units mirrored from 4 uA
IREF VBPU 0 4u
XREF VBPU VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQ1 S VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQ2 S VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQ3 S VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQ4 S VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* outputs
RLP IOUTP 0 500
CLP IOUTP 0 10p
RLN IOUTN 0 500

* second channel with both outputs held at 0.6 V, the worst case for the off switch
XLATCH2 D CK CKB GP2 GN2 DVDD 0 latch
XSTEER2 S2 VBC GP2 GN2 HOLD HOLD AVDD steer
IS2 AVDD S2 16u
VHOLD HOLD 0 0.6

* the other 65 latches on the clock lines
XCW_CK CK 0 cparasitic c=45f
XCW_CKB CKB 0 cparasitic c=45f
XLOAD3 0 CK CKB GPL3 GNL3 DVDD 0 latch
XLOAD4 0 CK CKB GPL4 GNL4 DVDD 0 latch
XLOAD5 0 CK CKB GPL5 GNL5 DVDD 0 latch
XLOAD6 0 CK CKB GPL6 GNL6 DVDD 0 latch
XLOAD7 0 CK CKB GPL7 GNL7 DVDD 0 latch
XLOAD8 0 CK CKB GPL8 GNL8 DVDD 0 latch
XLOAD9 0 CK CKB GPL9 GNL9 DVDD 0 latch
XLOAD10 0 CK CKB GPL10 GNL10 DVDD 0 latch
XLOAD11 0 CK CKB GPL11 GNL11 DVDD 0 latch
XLOAD12 0 CK CKB GPL12 GNL12 DVDD 0 latch
XLOAD13 0 CK CKB GPL13 GNL13 DVDD 0 latch
XLOAD14 0 CK CKB GPL14 GNL14 DVDD 0 latch
XLOAD15 0 CK CKB GPL15 GNL15 DVDD 0 latch
XLOAD16 0 CK CKB GPL16 GNL16 DVDD 0 latch
XLOAD17 0 CK CKB GPL17 GNL17 DVDD 0 latch
XLOAD18 0 CK CKB GPL18 GNL18 DVDD 0 latch
XLOAD19 0 CK CKB GPL19 GNL19 DVDD 0 latch
XLOAD20 0 CK CKB GPL20 GNL20 DVDD 0 latch
XLOAD21 0 CK CKB GPL21 GNL21 DVDD 0 latch
XLOAD22 0 CK CKB GPL22 GNL22 DVDD 0 latch
XLOAD23 0 CK CKB GPL23 GNL23 DVDD 0 latch
XLOAD24 0 CK CKB GPL24 GNL24 DVDD 0 latch
XLOAD25 0 CK CKB GPL25 GNL25 DVDD 0 latch
XLOAD26 0 CK CKB GPL26 GNL26 DVDD 0 latch
XLOAD27 0 CK CKB GPL27 GNL27 DVDD 0 latch
XLOAD28 0 CK CKB GPL28 GNL28 DVDD 0 latch
XLOAD29 0 CK CKB GPL29 GNL29 DVDD 0 latch
XLOAD30 0 CK CKB GPL30 GNL30 DVDD 0 latch
XLOAD31 0 CK CKB GPL31 GNL31 DVDD 0 latch
XLOAD32 0 CK CKB GPL32 GNL32 DVDD 0 latch
XLOAD33 0 CK CKB GPL33 GNL33 DVDD 0 latch
XLOAD34 0 CK CKB GPL34 GNL34 DVDD 0 latch
XLOAD35 0 CK CKB GPL35 GNL35 DVDD 0 latch
XLOAD36 0 CK CKB GPL36 GNL36 DVDD 0 latch
XLOAD37 0 CK CKB GPL37 GNL37 DVDD 0 latch
XLOAD38 0 CK CKB GPL38 GNL38 DVDD 0 latch
XLOAD39 0 CK CKB GPL39 GNL39 DVDD 0 latch
XLOAD40 0 CK CKB GPL40 GNL40 DVDD 0 latch
XLOAD41 0 CK CKB GPL41 GNL41 DVDD 0 latch
XLOAD42 0 CK CKB GPL42 GNL42 DVDD 0 latch
XLOAD43 0 CK CKB GPL43 GNL43 DVDD 0 latch
XLOAD44 0 CK CKB GPL44 GNL44 DVDD 0 latch
XLOAD45 0 CK CKB GPL45 GNL45 DVDD 0 latch
XLOAD46 0 CK CKB GPL46 GNL46 DVDD 0 latch
XLOAD47 0 CK CKB GPL47 GNL47 DVDD 0 latch
XLOAD48 0 CK CKB GPL48 GNL48 DVDD 0 latch
XLOAD49 0 CK CKB GPL49 GNL49 DVDD 0 latch
XLOAD50 0 CK CKB GPL50 GNL50 DVDD 0 latch
XLOAD51 0 CK CKB GPL51 GNL51 DVDD 0 latch
XLOAD52 0 CK CKB GPL52 GNL52 DVDD 0 latch
XLOAD53 0 CK CKB GPL53 GNL53 DVDD 0 latch
XLOAD54 0 CK CKB GPL54 GNL54 DVDD 0 latch
XLOAD55 0 CK CKB GPL55 GNL55 DVDD 0 latch
XLOAD56 0 CK CKB GPL56 GNL56 DVDD 0 latch
XLOAD57 0 CK CKB GPL57 GNL57 DVDD 0 latch
XLOAD58 0 CK CKB GPL58 GNL58 DVDD 0 latch
XLOAD59 0 CK CKB GPL59 GNL59 DVDD 0 latch
XLOAD60 0 CK CKB GPL60 GNL60 DVDD 0 latch
XLOAD61 0 CK CKB GPL61 GNL61 DVDD 0 latch
XLOAD62 0 CK CKB GPL62 GNL62 DVDD 0 latch
XLOAD63 0 CK CKB GPL63 GNL63 DVDD 0 latch
XLOAD64 0 CK CKB GPL64 GNL64 DVDD 0 latch
XLOAD65 0 CK CKB GPL65 GNL65 DVDD 0 latch
XLOAD66 0 CK CKB GPL66 GNL66 DVDD 0 latch
XLOAD67 0 CK CKB GPL67 GNL67 DVDD 0 latch

.options method=gear reltol=1e-4 vntol=1e-7

.control
option klu
tran 0.1n 640n

* corner values and edge times, must match the parameters above
let vdd = v(dvdd)[0]
let half = vdd/2
let band = 0.001*16u*500
meas tran tfall1 when v(clk)=half fall=1
meas tran tfall2 when v(clk)=half fall=2
meas tran trise2 when v(clk)=half rise=2

* settle to IOUTP after the first fall, from the low side
meas tran vfinal1 avg v(ioutp) from=310n to=330n
let vlow1 = vfinal1 - band
meas tran tlow1 when v(ioutp)=vlow1 cross=last from=$&tfall1 to=330n
let settle_on = tlow1 - tfall1
let current_on = vfinal1/500
meas tran vpeak1 max v(ioutp) from=$&tfall1 to=330n
let over_on = (vpeak1 - vfinal1)/500

* settle back after the second fall, from the high side
meas tran vfinal2 avg v(ioutp) from=620n to=640n
let vhigh2 = vfinal2 + band
meas tran thigh2 when v(ioutp)=vhigh2 cross=last from=$&tfall2 to=640n
let settle_off = thigh2 - tfall2
meas tran vdip2 min v(ioutp) from=$&tfall2 to=640n
let under_off = (vfinal2 - vdip2)/500
echo "RESULT IOUTP 0.1% settling after CLK fall: on $&settle_on s, off $&settle_off s"
echo "RESULT channel current $&current_on A, overshoot on $&over_on A, undershoot off $&under_off A"

* GP and GN crossing at both edges
meas tran tcross1 when v(gp)=v(gn) cross=1 from=$&tfall1
meas tran vcross1 find v(gp) at=$&tcross1
meas tran tcross2 when v(gp)=v(gn) cross=1 from=$&tfall2
meas tran vcross2 find v(gp) at=$&tcross2
echo "RESULT GP/GN crossing: to IOUTP $&vcross1 V, to IOUTN $&vcross2 V, DVDD/2 $&half V"

* common node against DVDD
meas tran vcom1 find v(xsteer.com) at=300n
meas tran vcom2 find v(xsteer.com) at=620n
meas tran vcommax max v(xsteer.com) from=10n to=640n
meas tran vhold1 find v(xsteer2.com) at=300n
meas tran vhold2 find v(xsteer2.com) at=620n
meas tran vholdmax max v(xsteer2.com) from=10n to=640n
let gap = vdd - max(vcommax, vholdmax)
echo "RESULT common node, outputs near 0 V: $&vcom1 V to IOUTP, $&vcom2 V to IOUTN, peak $&vcommax V"
echo "RESULT common node, outputs at 0.6 V: $&vhold1 V to IOUTP, $&vhold2 V to IOUTN, peak $&vholdmax V"
echo "RESULT DVDD above the highest common node: $&gap V (at least 0.2 V)"

* source headroom
meas tran vsource find v(s) at=300n
let headroom = v(avdd)[0] - vsource
echo "RESULT source drain S $&vsource V, AVDD - S $&headroom V"
.endc
.end
