* output noise at full scale
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param avdd=3.3 dvdd=1.2
.include ../../circuits/bias.sp
.include ../../circuits/power_down.sp
.include ../../circuits/csa.sp
.include ../../circuits/steer.sp

* KLU gives wrong .noise results, so the deck stays on the sparse solver.
.options sparse reltol=1e-6 abstol=1e-13 vntol=1e-7

* supplies
VAVDD AVDD 0 {avdd}
VDVDD DVDD 0 {dvdd}

* bench reference current, also the noise input
IREFS AVDD IREF dc 16u ac 1
RREFS AVDD IREF 100Meg
CREFS AVDD IREF 0.2p

* trims at nominal, G=32 and U=16
VTRIM ON 0 {dvdd}
XBIAS AVDD 0 DVDD 0 IREF 0 0 0 0 0 ON 0 0 0 0 ON RU VBPU VBPB VBC NX0 NA1 VPA VPC VPM VNC VNK VNL VNU bias
XCSA AVDD VBPU VBPB RU VBPB
+ U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 U14 U15 U16 U17 U18 U19 U20 U21 U22 U23 U24 U25 U26
+ U27 U28 U29 U30 U31 U32 U33 U34 U35 U36 U37 U38 U39 U40 U41 U42 U43 U44 U45 U46 U47 U48 U49 U50
+ U51 U52 U53 U54 U55 U56 U57 U58 U59 U60 U61 U62 U63 BN0 BN1 BN2 BN3 csa

* code 1023, every channel steered to IOUTP
XSTEER1 U1 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER2 U2 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER3 U3 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER4 U4 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER5 U5 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER6 U6 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER7 U7 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER8 U8 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER9 U9 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER10 U10 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER11 U11 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER12 U12 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER13 U13 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER14 U14 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER15 U15 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER16 U16 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER17 U17 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER18 U18 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER19 U19 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER20 U20 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER21 U21 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER22 U22 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER23 U23 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER24 U24 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER25 U25 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER26 U26 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER27 U27 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER28 U28 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER29 U29 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER30 U30 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER31 U31 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER32 U32 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER33 U33 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER34 U34 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER35 U35 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER36 U36 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER37 U37 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER38 U38 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER39 U39 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER40 U40 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER41 U41 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER42 U42 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER43 U43 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER44 U44 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER45 U45 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER46 U46 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER47 U47 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER48 U48 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER49 U49 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER50 U50 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER51 U51 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER52 U52 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER53 U53 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER54 U54 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER55 U55 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER56 U56 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER57 U57 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER58 U58 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER59 U59 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER60 U60 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER61 U61 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER62 U62 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER63 U63 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEERB0 BN0 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEERB1 BN1 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEERB2 BN2 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEERB3 BN3 VBC 0 DVDD IOUTP IOUTN AVDD steer

* load and IOUTN termination
* The load is the board's, so its own noise is left out (noisy=0).
RLP IOUTP 0 500 noisy=0
CLP IOUTP 0 10p
XRTERM IOUTN 0 0 rppd w=4u l=7.45u b=0

* power-down switches of the bias, PD low
XPD 0 AVDD 0 DVDD 0 IREF NX0 NA1 VPA VPC VPM VNC VNK VNL VNU VBPU VBPB VBC power_down
IPROBE 0 IOUTN dc 0 ac 0

.control
set noaskquit
set celsius = 27
option temp=$celsius
let budget_na = 16
let total_na = -1
let rppd_ratio = -1

* solve the operating point
op
let full_scale_ua = v(ioutp) / 500 * 1e6
print v(vbpu) v(vbpb) v(vbc) v(ru) v(iref)
echo "RESULT full scale $&full_scale_ua uA at $celsius C"

* integrate the output noise in band
* Over 500 ohm || 10 pF, |Z| falls by 2e-7 at 20 kHz, so the integrated voltage over 500 ohm is the current.
noise v(ioutp) irefs dec 20 20 20k 1
setplot noise2
let total_na = onoise_total / 500 * 1e9
echo "RESULT output noise 20 Hz to 20 kHz at code 1023: $&total_na nA rms"
print all > ../../build/blocks/noise_check_devices.txt

* check that the poly termination makes thermal noise
* The ideal figure takes the termination's own impedance from an AC run, so the corner's sheet resistance cancels.
noise v(ioutn) irefs dec 20 20 20k 1
setplot noise4
let ioutn_nv = onoise_total * 1e9
alter irefs acmag=0
alter iprobe acmag=1
ac lin 1 1k 1k
let rterm = mag(v(ioutn))
let ideal_nv = sqrt(4 * 1.380649e-23 * (273.15 + $celsius) * rterm * (20e3 - 20)) * 1e9
let rppd_ratio = noise4.ioutn_nv / ideal_nv
echo "RESULT IOUTN noise $&noise4.ioutn_nv nV rms over $&rterm ohm, $&rppd_ratio of its thermal noise"

* judge
if total_na < 0 | rppd_ratio < 0
  echo "noise at code 1023: FAIL, the noise analysis gave no figure"
  quit 1
end
if rppd_ratio > 0.9 & rppd_ratio < 1.1
  echo "poly resistor noise: PASS"
else
  echo "poly resistor noise: FAIL"
end
if total_na < budget_na
  echo "noise at code 1023: PASS"
else
  echo "noise at code 1023: FAIL"
end
.endc
.end
