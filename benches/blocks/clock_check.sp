* Clock driver check
* Corner lines. The deck runs at tt as written: for slow or fast, swap in the commented set.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param avdd_v=3.3 dvdd_v=1.2
* slow: mos_ss, res_wcs, cap_wcs, .temp -40, avdd_v=3.0 dvdd_v=1.08
* fast: mos_ff, res_bcs, cap_bcs, .temp 125, avdd_v=3.6 dvdd_v=1.32

.include sg13g2_stdcell.spice
.include ../../circuits/clock.sp
.include ../../circuits/latch.sp
.include ../../circuits/steer.sp
.include ../../circuits/switch_array.sp

* timing
* CLK rises at tclk and stays high for thigh. The data edges step through the hold window,
* each one dstep later than the one before, starting dstart after the CLK edge midpoint.
.param tclk=5n thigh=10n tedge=0.2n
.param dstart=-0.3n dstep=0.05n dedge=0.05n

* supplies and cascode bias stand-in
VAV AVDD 0 {avdd_v}
VDV DVDD 0 {dvdd_v}
VBC VBC 0 {avdd_v-1.9}

* clock pin through the bench source impedance
VCLK CLKS 0 PULSE(0 {dvdd_v} {tclk} {tedge} {tedge} {thigh-tedge} 1)
RCLK CLKS CLK 100

* array under test
XARRAY T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25
+ T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49
+ T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 B0 B1 B2 B3 U1 U2 U3 U4 U5 U6 U7 U8 U9 U10
+ U11 U12 U13 U14 U15 U16 U17 U18 U19 U20 U21 U22 U23 U24 U25 U26 U27 U28 U29 U30 U31 U32 U33 U34
+ U35 U36 U37 U38 U39 U40 U41 U42 U43 U44 U45 U46 U47 U48 U49 U50 U51 U52 U53 U54 U55 U56 U57 U58
+ U59 U60 U61 U62 U63 BN0 BN1 BN2 BN3 VBC CLK 0 0 CKD IOUTP IOUTN AVDD DVDD 0 switch_array

* data edges, D rising on T1 to T31 and falling on T32 to T62
VD1 T1 0 PWL(0 0 {tclk+tedge/2+dstart+0*dstep-dedge/2} 0 {tclk+tedge/2+dstart+0*dstep+dedge/2} {dvdd_v})
VD2 T2 0 PWL(0 0 {tclk+tedge/2+dstart+1*dstep-dedge/2} 0 {tclk+tedge/2+dstart+1*dstep+dedge/2} {dvdd_v})
VD3 T3 0 PWL(0 0 {tclk+tedge/2+dstart+2*dstep-dedge/2} 0 {tclk+tedge/2+dstart+2*dstep+dedge/2} {dvdd_v})
VD4 T4 0 PWL(0 0 {tclk+tedge/2+dstart+3*dstep-dedge/2} 0 {tclk+tedge/2+dstart+3*dstep+dedge/2} {dvdd_v})
VD5 T5 0 PWL(0 0 {tclk+tedge/2+dstart+4*dstep-dedge/2} 0 {tclk+tedge/2+dstart+4*dstep+dedge/2} {dvdd_v})
VD6 T6 0 PWL(0 0 {tclk+tedge/2+dstart+5*dstep-dedge/2} 0 {tclk+tedge/2+dstart+5*dstep+dedge/2} {dvdd_v})
VD7 T7 0 PWL(0 0 {tclk+tedge/2+dstart+6*dstep-dedge/2} 0 {tclk+tedge/2+dstart+6*dstep+dedge/2} {dvdd_v})
VD8 T8 0 PWL(0 0 {tclk+tedge/2+dstart+7*dstep-dedge/2} 0 {tclk+tedge/2+dstart+7*dstep+dedge/2} {dvdd_v})
VD9 T9 0 PWL(0 0 {tclk+tedge/2+dstart+8*dstep-dedge/2} 0 {tclk+tedge/2+dstart+8*dstep+dedge/2} {dvdd_v})
VD10 T10 0 PWL(0 0 {tclk+tedge/2+dstart+9*dstep-dedge/2} 0 {tclk+tedge/2+dstart+9*dstep+dedge/2} {dvdd_v})
VD11 T11 0 PWL(0 0 {tclk+tedge/2+dstart+10*dstep-dedge/2} 0 {tclk+tedge/2+dstart+10*dstep+dedge/2} {dvdd_v})
VD12 T12 0 PWL(0 0 {tclk+tedge/2+dstart+11*dstep-dedge/2} 0 {tclk+tedge/2+dstart+11*dstep+dedge/2} {dvdd_v})
VD13 T13 0 PWL(0 0 {tclk+tedge/2+dstart+12*dstep-dedge/2} 0 {tclk+tedge/2+dstart+12*dstep+dedge/2} {dvdd_v})
VD14 T14 0 PWL(0 0 {tclk+tedge/2+dstart+13*dstep-dedge/2} 0 {tclk+tedge/2+dstart+13*dstep+dedge/2} {dvdd_v})
VD15 T15 0 PWL(0 0 {tclk+tedge/2+dstart+14*dstep-dedge/2} 0 {tclk+tedge/2+dstart+14*dstep+dedge/2} {dvdd_v})
VD16 T16 0 PWL(0 0 {tclk+tedge/2+dstart+15*dstep-dedge/2} 0 {tclk+tedge/2+dstart+15*dstep+dedge/2} {dvdd_v})
VD17 T17 0 PWL(0 0 {tclk+tedge/2+dstart+16*dstep-dedge/2} 0 {tclk+tedge/2+dstart+16*dstep+dedge/2} {dvdd_v})
VD18 T18 0 PWL(0 0 {tclk+tedge/2+dstart+17*dstep-dedge/2} 0 {tclk+tedge/2+dstart+17*dstep+dedge/2} {dvdd_v})
VD19 T19 0 PWL(0 0 {tclk+tedge/2+dstart+18*dstep-dedge/2} 0 {tclk+tedge/2+dstart+18*dstep+dedge/2} {dvdd_v})
VD20 T20 0 PWL(0 0 {tclk+tedge/2+dstart+19*dstep-dedge/2} 0 {tclk+tedge/2+dstart+19*dstep+dedge/2} {dvdd_v})
VD21 T21 0 PWL(0 0 {tclk+tedge/2+dstart+20*dstep-dedge/2} 0 {tclk+tedge/2+dstart+20*dstep+dedge/2} {dvdd_v})
VD22 T22 0 PWL(0 0 {tclk+tedge/2+dstart+21*dstep-dedge/2} 0 {tclk+tedge/2+dstart+21*dstep+dedge/2} {dvdd_v})
VD23 T23 0 PWL(0 0 {tclk+tedge/2+dstart+22*dstep-dedge/2} 0 {tclk+tedge/2+dstart+22*dstep+dedge/2} {dvdd_v})
VD24 T24 0 PWL(0 0 {tclk+tedge/2+dstart+23*dstep-dedge/2} 0 {tclk+tedge/2+dstart+23*dstep+dedge/2} {dvdd_v})
VD25 T25 0 PWL(0 0 {tclk+tedge/2+dstart+24*dstep-dedge/2} 0 {tclk+tedge/2+dstart+24*dstep+dedge/2} {dvdd_v})
VD26 T26 0 PWL(0 0 {tclk+tedge/2+dstart+25*dstep-dedge/2} 0 {tclk+tedge/2+dstart+25*dstep+dedge/2} {dvdd_v})
VD27 T27 0 PWL(0 0 {tclk+tedge/2+dstart+26*dstep-dedge/2} 0 {tclk+tedge/2+dstart+26*dstep+dedge/2} {dvdd_v})
VD28 T28 0 PWL(0 0 {tclk+tedge/2+dstart+27*dstep-dedge/2} 0 {tclk+tedge/2+dstart+27*dstep+dedge/2} {dvdd_v})
VD29 T29 0 PWL(0 0 {tclk+tedge/2+dstart+28*dstep-dedge/2} 0 {tclk+tedge/2+dstart+28*dstep+dedge/2} {dvdd_v})
VD30 T30 0 PWL(0 0 {tclk+tedge/2+dstart+29*dstep-dedge/2} 0 {tclk+tedge/2+dstart+29*dstep+dedge/2} {dvdd_v})
VD31 T31 0 PWL(0 0 {tclk+tedge/2+dstart+30*dstep-dedge/2} 0 {tclk+tedge/2+dstart+30*dstep+dedge/2} {dvdd_v})
VD32 T32 0 PWL(0 {dvdd_v} {tclk+tedge/2+dstart+0*dstep-dedge/2} {dvdd_v} {tclk+tedge/2+dstart+0*dstep+dedge/2} 0)
VD33 T33 0 PWL(0 {dvdd_v} {tclk+tedge/2+dstart+1*dstep-dedge/2} {dvdd_v} {tclk+tedge/2+dstart+1*dstep+dedge/2} 0)
VD34 T34 0 PWL(0 {dvdd_v} {tclk+tedge/2+dstart+2*dstep-dedge/2} {dvdd_v} {tclk+tedge/2+dstart+2*dstep+dedge/2} 0)
VD35 T35 0 PWL(0 {dvdd_v} {tclk+tedge/2+dstart+3*dstep-dedge/2} {dvdd_v} {tclk+tedge/2+dstart+3*dstep+dedge/2} 0)
VD36 T36 0 PWL(0 {dvdd_v} {tclk+tedge/2+dstart+4*dstep-dedge/2} {dvdd_v} {tclk+tedge/2+dstart+4*dstep+dedge/2} 0)
VD37 T37 0 PWL(0 {dvdd_v} {tclk+tedge/2+dstart+5*dstep-dedge/2} {dvdd_v} {tclk+tedge/2+dstart+5*dstep+dedge/2} 0)
VD38 T38 0 PWL(0 {dvdd_v} {tclk+tedge/2+dstart+6*dstep-dedge/2} {dvdd_v} {tclk+tedge/2+dstart+6*dstep+dedge/2} 0)
VD39 T39 0 PWL(0 {dvdd_v} {tclk+tedge/2+dstart+7*dstep-dedge/2} {dvdd_v} {tclk+tedge/2+dstart+7*dstep+dedge/2} 0)
VD40 T40 0 PWL(0 {dvdd_v} {tclk+tedge/2+dstart+8*dstep-dedge/2} {dvdd_v} {tclk+tedge/2+dstart+8*dstep+dedge/2} 0)
VD41 T41 0 PWL(0 {dvdd_v} {tclk+tedge/2+dstart+9*dstep-dedge/2} {dvdd_v} {tclk+tedge/2+dstart+9*dstep+dedge/2} 0)
VD42 T42 0 PWL(0 {dvdd_v} {tclk+tedge/2+dstart+10*dstep-dedge/2} {dvdd_v} {tclk+tedge/2+dstart+10*dstep+dedge/2} 0)
VD43 T43 0 PWL(0 {dvdd_v} {tclk+tedge/2+dstart+11*dstep-dedge/2} {dvdd_v} {tclk+tedge/2+dstart+11*dstep+dedge/2} 0)
VD44 T44 0 PWL(0 {dvdd_v} {tclk+tedge/2+dstart+12*dstep-dedge/2} {dvdd_v} {tclk+tedge/2+dstart+12*dstep+dedge/2} 0)
VD45 T45 0 PWL(0 {dvdd_v} {tclk+tedge/2+dstart+13*dstep-dedge/2} {dvdd_v} {tclk+tedge/2+dstart+13*dstep+dedge/2} 0)
VD46 T46 0 PWL(0 {dvdd_v} {tclk+tedge/2+dstart+14*dstep-dedge/2} {dvdd_v} {tclk+tedge/2+dstart+14*dstep+dedge/2} 0)
VD47 T47 0 PWL(0 {dvdd_v} {tclk+tedge/2+dstart+15*dstep-dedge/2} {dvdd_v} {tclk+tedge/2+dstart+15*dstep+dedge/2} 0)
VD48 T48 0 PWL(0 {dvdd_v} {tclk+tedge/2+dstart+16*dstep-dedge/2} {dvdd_v} {tclk+tedge/2+dstart+16*dstep+dedge/2} 0)
VD49 T49 0 PWL(0 {dvdd_v} {tclk+tedge/2+dstart+17*dstep-dedge/2} {dvdd_v} {tclk+tedge/2+dstart+17*dstep+dedge/2} 0)
VD50 T50 0 PWL(0 {dvdd_v} {tclk+tedge/2+dstart+18*dstep-dedge/2} {dvdd_v} {tclk+tedge/2+dstart+18*dstep+dedge/2} 0)
VD51 T51 0 PWL(0 {dvdd_v} {tclk+tedge/2+dstart+19*dstep-dedge/2} {dvdd_v} {tclk+tedge/2+dstart+19*dstep+dedge/2} 0)
VD52 T52 0 PWL(0 {dvdd_v} {tclk+tedge/2+dstart+20*dstep-dedge/2} {dvdd_v} {tclk+tedge/2+dstart+20*dstep+dedge/2} 0)
VD53 T53 0 PWL(0 {dvdd_v} {tclk+tedge/2+dstart+21*dstep-dedge/2} {dvdd_v} {tclk+tedge/2+dstart+21*dstep+dedge/2} 0)
VD54 T54 0 PWL(0 {dvdd_v} {tclk+tedge/2+dstart+22*dstep-dedge/2} {dvdd_v} {tclk+tedge/2+dstart+22*dstep+dedge/2} 0)
VD55 T55 0 PWL(0 {dvdd_v} {tclk+tedge/2+dstart+23*dstep-dedge/2} {dvdd_v} {tclk+tedge/2+dstart+23*dstep+dedge/2} 0)
VD56 T56 0 PWL(0 {dvdd_v} {tclk+tedge/2+dstart+24*dstep-dedge/2} {dvdd_v} {tclk+tedge/2+dstart+24*dstep+dedge/2} 0)
VD57 T57 0 PWL(0 {dvdd_v} {tclk+tedge/2+dstart+25*dstep-dedge/2} {dvdd_v} {tclk+tedge/2+dstart+25*dstep+dedge/2} 0)
VD58 T58 0 PWL(0 {dvdd_v} {tclk+tedge/2+dstart+26*dstep-dedge/2} {dvdd_v} {tclk+tedge/2+dstart+26*dstep+dedge/2} 0)
VD59 T59 0 PWL(0 {dvdd_v} {tclk+tedge/2+dstart+27*dstep-dedge/2} {dvdd_v} {tclk+tedge/2+dstart+27*dstep+dedge/2} 0)
VD60 T60 0 PWL(0 {dvdd_v} {tclk+tedge/2+dstart+28*dstep-dedge/2} {dvdd_v} {tclk+tedge/2+dstart+28*dstep+dedge/2} 0)
VD61 T61 0 PWL(0 {dvdd_v} {tclk+tedge/2+dstart+29*dstep-dedge/2} {dvdd_v} {tclk+tedge/2+dstart+29*dstep+dedge/2} 0)
VD62 T62 0 PWL(0 {dvdd_v} {tclk+tedge/2+dstart+30*dstep-dedge/2} {dvdd_v} {tclk+tedge/2+dstart+30*dstep+dedge/2} 0)

* static data
VD63 T63 0 {dvdd_v}
VDB0 B0 0 0
VDB1 B1 0 0
VDB2 B2 0 0
VDB3 B3 0 0

* source stand-ins and output loads
IU1 AVDD U1 16u
IU2 AVDD U2 16u
IU3 AVDD U3 16u
IU4 AVDD U4 16u
IU5 AVDD U5 16u
IU6 AVDD U6 16u
IU7 AVDD U7 16u
IU8 AVDD U8 16u
IU9 AVDD U9 16u
IU10 AVDD U10 16u
IU11 AVDD U11 16u
IU12 AVDD U12 16u
IU13 AVDD U13 16u
IU14 AVDD U14 16u
IU15 AVDD U15 16u
IU16 AVDD U16 16u
IU17 AVDD U17 16u
IU18 AVDD U18 16u
IU19 AVDD U19 16u
IU20 AVDD U20 16u
IU21 AVDD U21 16u
IU22 AVDD U22 16u
IU23 AVDD U23 16u
IU24 AVDD U24 16u
IU25 AVDD U25 16u
IU26 AVDD U26 16u
IU27 AVDD U27 16u
IU28 AVDD U28 16u
IU29 AVDD U29 16u
IU30 AVDD U30 16u
IU31 AVDD U31 16u
IU32 AVDD U32 16u
IU33 AVDD U33 16u
IU34 AVDD U34 16u
IU35 AVDD U35 16u
IU36 AVDD U36 16u
IU37 AVDD U37 16u
IU38 AVDD U38 16u
IU39 AVDD U39 16u
IU40 AVDD U40 16u
IU41 AVDD U41 16u
IU42 AVDD U42 16u
IU43 AVDD U43 16u
IU44 AVDD U44 16u
IU45 AVDD U45 16u
IU46 AVDD U46 16u
IU47 AVDD U47 16u
IU48 AVDD U48 16u
IU49 AVDD U49 16u
IU50 AVDD U50 16u
IU51 AVDD U51 16u
IU52 AVDD U52 16u
IU53 AVDD U53 16u
IU54 AVDD U54 16u
IU55 AVDD U55 16u
IU56 AVDD U56 16u
IU57 AVDD U57 16u
IU58 AVDD U58 16u
IU59 AVDD U59 16u
IU60 AVDD U60 16u
IU61 AVDD U61 16u
IU62 AVDD U62 16u
IU63 AVDD U63 16u
IBN0 AVDD BN0 1u
IBN1 AVDD BN1 2u
IBN2 AVDD BN2 4u
IBN3 AVDD BN3 8u
RLP IOUTP 0 500
CLP IOUTP 0 10p
RLN IOUTN 0 500

* logic clock load, 20 flip-flop clock pins
XFF1 FFQ1 FFQN1 CKD 0 DVDD DVDD 0 sg13g2_dfrbp_1
XFF2 FFQ2 FFQN2 CKD 0 DVDD DVDD 0 sg13g2_dfrbp_1
XFF3 FFQ3 FFQN3 CKD 0 DVDD DVDD 0 sg13g2_dfrbp_1
XFF4 FFQ4 FFQN4 CKD 0 DVDD DVDD 0 sg13g2_dfrbp_1
XFF5 FFQ5 FFQN5 CKD 0 DVDD DVDD 0 sg13g2_dfrbp_1
XFF6 FFQ6 FFQN6 CKD 0 DVDD DVDD 0 sg13g2_dfrbp_1
XFF7 FFQ7 FFQN7 CKD 0 DVDD DVDD 0 sg13g2_dfrbp_1
XFF8 FFQ8 FFQN8 CKD 0 DVDD DVDD 0 sg13g2_dfrbp_1
XFF9 FFQ9 FFQN9 CKD 0 DVDD DVDD 0 sg13g2_dfrbp_1
XFF10 FFQ10 FFQN10 CKD 0 DVDD DVDD 0 sg13g2_dfrbp_1
XFF11 FFQ11 FFQN11 CKD 0 DVDD DVDD 0 sg13g2_dfrbp_1
XFF12 FFQ12 FFQN12 CKD 0 DVDD DVDD 0 sg13g2_dfrbp_1
XFF13 FFQ13 FFQN13 CKD 0 DVDD DVDD 0 sg13g2_dfrbp_1
XFF14 FFQ14 FFQN14 CKD 0 DVDD DVDD 0 sg13g2_dfrbp_1
XFF15 FFQ15 FFQN15 CKD 0 DVDD DVDD 0 sg13g2_dfrbp_1
XFF16 FFQ16 FFQN16 CKD 0 DVDD DVDD 0 sg13g2_dfrbp_1
XFF17 FFQ17 FFQN17 CKD 0 DVDD DVDD 0 sg13g2_dfrbp_1
XFF18 FFQ18 FFQN18 CKD 0 DVDD DVDD 0 sg13g2_dfrbp_1
XFF19 FFQ19 FFQN19 CKD 0 DVDD DVDD 0 sg13g2_dfrbp_1
XFF20 FFQ20 FFQN20 CKD 0 DVDD DVDD 0 sg13g2_dfrbp_1

.options method=gear reltol=1e-4

.control
option klu
tran 10p 23n

* corner values and timing, must match the parameters above
let vdd = v(dvdd)[0]
let half = vdd/2
let tclk = 5n
let thigh = 10n
let dstart = -0.3n
let dstep = 0.05n
let tfall = tclk + thigh

* measure clock delays
meas tran tclkr when v(clk)=half rise=1
meas tran tclkf when v(clk)=half fall=1
meas tran tckr when v(xarray.ck)=half rise=1
meas tran tckf when v(xarray.ck)=half fall=1
meas tran tckbf when v(xarray.ckb)=half fall=1
meas tran tckbr when v(xarray.ckb)=half rise=1
meas tran tckdr when v(ckd)=half rise=1
let clk_ck_rise = tckr - tclkr
let clk_ck_fall = tckf - tclkf
let ckb_rise_skew = tckbf - tckr
let ckb_fall_skew = tckbr - tckf
let clk_ckd = tckdr - tclkr
let ck_ckd = tckdr - tckr
echo "RESULT CLK to CK delay: rising $&clk_ck_rise s, falling $&clk_ck_fall s"
echo "RESULT CKB against CK: at CK rise $&ckb_rise_skew s, at CK fall $&ckb_fall_skew s"
echo "RESULT CLK to CKD delay: $&clk_ckd s (CK to CKD $&ck_ckd s)"

* scan D rising from the latest edge back, the hold time is the earliest edge with no later failure
let hold_rise = 1
let first_rise = 32
let k = 31
let ok = 1
while k >= 1
  let tdat = tclk + 0.1n + dstart + (k-1)*dstep
  set n = "$&k"
  meas tran gmin min v(xarray.gp$n) from=$&tdat to=$&tfall
  if gmin < 0.9*vdd
    let ok = 0
  end
  if ok
    let hold_rise = tdat - tckr
    let first_rise = k
  end
  let k = k - 1
end

* scan D falling in the same way
let hold_fall = 1
let first_fall = 32
let k = 31
let ok = 1
while k >= 1
  let tdat = tclk + 0.1n + dstart + (k-1)*dstep
  let j = k + 31
  set n = "$&j"
  meas tran gmax max v(xarray.gp$n) from=$&tdat to=$&tfall
  if gmax > 0.1*vdd
    let ok = 0
  end
  if ok
    let hold_fall = tdat - tckr
    let first_fall = k
  end
  let k = k - 1
end
echo "RESULT latch hold time after CK rise: D rising $&hold_rise s, D falling $&hold_fall s (step 50 ps)"
let margin = ck_ckd - max(hold_rise, hold_fall)
echo "RESULT CKD rise after the latch hold time: $&margin s"
if first_rise > 1 and first_fall > 1
  echo "RESULT hold scan bracketed: yes"
else
  echo "RESULT hold scan bracketed: no, widen dstart"
end

* skew of the latch outputs at the CK fall, over latches that held
let tmin = 1
let tmax = 0
let k = first_rise
while k <= 31
  set n = "$&k"
  meas tran tsw when v(xarray.gp$n)=half fall=1 from=$&tfall
  let tmin = min(tmin, tsw)
  let tmax = max(tmax, tsw)
  let k = k + 1
end
let delay_on = tmin - tckf
let skew_on = tmax - tmin
let tmin = 1
let tmax = 0
let k = first_fall
while k <= 31
  let j = k + 31
  set n = "$&j"
  meas tran tsw when v(xarray.gp$n)=half rise=1 from=$&tfall
  let tmin = min(tmin, tsw)
  let tmax = max(tmax, tsw)
  let k = k + 1
end
let delay_off = tmin - tckf
let skew_off = tmax - tmin
echo "RESULT CK fall to GP fall $&delay_on s, skew $&skew_on s"
echo "RESULT CK fall to GP rise $&delay_off s, skew $&skew_off s"

* switching energy of one clock cycle on DVDD, less the leakage
meas tran qcycle integ i(vdv) from=4n to=23n
meas tran ileak avg i(vdv) from=21n to=23n
let energy = -(qcycle - ileak*19n)*vdd
let power = energy*3.2e6 - ileak*vdd
echo "RESULT DVDD power at 3.2 MHz: $&power W (leakage $&ileak A)"
.endc
.end
