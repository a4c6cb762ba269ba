* bias block check
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param avdd=3.3 dvdd=1.2
.include ../../circuits/bias.sp
.include ../../circuits/power_down.sp

* supplies
VAVDD AVDD 0 dc {avdd} ac 0
VDVDD DVDD 0 dc {dvdd} ac 0
VAVSS AVSS 0 0
VDVSS DVSS 0 0

* bench reference current
IREFS AVDD IREF 16u
RREFS AVDD IREF 100Meg
CREFS AVDD IREF 0.2p

* trim codes, G=32 and U=16 unless swept
VCODEG CODEG 0 32
VCODEU CODEU 0 16
BTG0 TG0 0 V = {dvdd} * (floor(v(codeg) + 0.5) - 2 * floor((v(codeg) + 0.5) / 2))
BTG1 TG1 0 V = {dvdd} * (floor((v(codeg) + 0.5) / 2) - 2 * floor((v(codeg) + 0.5) / 4))
BTG2 TG2 0 V = {dvdd} * (floor((v(codeg) + 0.5) / 4) - 2 * floor((v(codeg) + 0.5) / 8))
BTG3 TG3 0 V = {dvdd} * (floor((v(codeg) + 0.5) / 8) - 2 * floor((v(codeg) + 0.5) / 16))
BTG4 TG4 0 V = {dvdd} * (floor((v(codeg) + 0.5) / 16) - 2 * floor((v(codeg) + 0.5) / 32))
BTG5 TG5 0 V = {dvdd} * (floor((v(codeg) + 0.5) / 32) - 2 * floor((v(codeg) + 0.5) / 64))
BTU0 TU0 0 V = {dvdd} * (floor(v(codeu) + 0.5) - 2 * floor((v(codeu) + 0.5) / 2))
BTU1 TU1 0 V = {dvdd} * (floor((v(codeu) + 0.5) / 2) - 2 * floor((v(codeu) + 0.5) / 4))
BTU2 TU2 0 V = {dvdd} * (floor((v(codeu) + 0.5) / 4) - 2 * floor((v(codeu) + 0.5) / 8))
BTU3 TU3 0 V = {dvdd} * (floor((v(codeu) + 0.5) / 8) - 2 * floor((v(codeu) + 0.5) / 16))
BTU4 TU4 0 V = {dvdd} * (floor((v(codeu) + 0.5) / 16) - 2 * floor((v(codeu) + 0.5) / 32))

XDUT AVDD AVSS DVDD DVSS IREF TG0 TG1 TG2 TG3 TG4 TG5 TU0 TU1 TU2 TU3 TU4 RU VBPU VBPB VBC
+ NX0 NA1 VPA VPC VPM VNC VNK VNL VNU bias
XPD DVSS AVDD AVSS DVDD DVSS IREF NX0 NA1 VPA VPC VPM VNC VNK VNL VNU VBPU VBPB VBC power_down

* unary reference units
VMRU RUS RU 0
XRU1 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU2 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU3 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU4 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU5 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU6 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU7 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU8 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU9 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU10 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU11 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU12 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU13 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU14 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU15 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU16 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU17 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU18 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU19 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU20 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU21 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU22 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU23 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU24 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU25 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU26 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU27 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU28 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU29 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU30 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU31 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU32 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU33 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU34 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU35 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU36 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU37 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU38 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU39 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU40 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU41 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU42 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU43 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU44 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU45 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU46 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU47 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU48 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU49 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU50 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU51 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU52 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU53 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU54 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU55 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU56 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU57 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU58 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU59 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU60 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU61 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU62 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU63 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU64 RUS VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* binary reference units
VMRB RBS VBPB 0
XRB1 RBS VBPB AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRB2 RBS VBPB AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRB3 RBS VBPB AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRB4 RBS VBPB AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* one unary source copy into 0.5 V
XQ1 S VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQ2 S VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQ3 S VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQ4 S VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQC OUT VBC S AVDD sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
VOUT OUT 0 0.5

.control
set noaskquit
echo "bias_check: operating point at trim codes G=32 U=16"
op
let iu_nom = i(vmru)
let ib_nom = i(vmrb)
let icopy = i(vout)
print v(vbpu) v(vbpb) v(vbc) v(ru) v(s)
print iu_nom ib_nom icopy
let ratio = iu_nom / ib_nom
print ratio
let pavdd = -i(vavdd) * v(avdd)
print pavdd
set icopy_nom = "$&icopy"

echo "bias_check: TRIM_G sweep with TRIM_U at 16"
dc vcodeg 0 63 1
let gu = i(vmru)
let gb = i(vmrb)
let gstep = (gu[1,63] - gu[0,62]) / gu[32] * 100
let gbstep = (gb[1,63] - gb[0,62]) / gb[32] * 100
let g_step_min = minimum(gstep)
let g_step_max = maximum(gstep)
let g_code0 = (gu[0] / gu[32] - 1) * 100
let g_code63 = (gu[63] / gu[32] - 1) * 100
let gb_step_min = minimum(gbstep)
let gb_step_max = maximum(gbstep)
print g_step_min g_step_max g_code0 g_code63 gb_step_min gb_step_max
if g_step_min > 0 & gb_step_min > 0
  echo "TRIM_G monotonic: PASS"
else
  echo "TRIM_G monotonic: FAIL"
end

echo "bias_check: TRIM_U sweep with TRIM_G at 32"
dc vcodeu 0 31 1
let uu = i(vmru)
let ub = i(vmrb)
let ustep = (uu[1,31] - uu[0,30]) / uu[16] * 100
let u_step_min = minimum(ustep)
let u_step_max = maximum(ustep)
let u_code0 = (uu[0] / uu[16] - 1) * 100
let u_code31 = (uu[31] / uu[16] - 1) * 100
let u_binary_drift = (maximum(ub) - minimum(ub)) / ub[16] * 100
print u_step_min u_step_max u_code0 u_code31 u_binary_drift
if u_step_min > 0
  echo "TRIM_U monotonic: PASS"
else
  echo "TRIM_U monotonic: FAIL"
end

echo "bias_check: supply transfer at 10 kHz, scaled to the 1023 uA output"
alter @vavdd[acmag] = 1
ac lin 1 10k 10k
let avdd_ua_per_v = real(mag(i(vout)) * 1023e-6 / $icopy_nom * 1e6)
print avdd_ua_per_v
if avdd_ua_per_v < 2.5
  echo "AVDD transfer: PASS"
else
  echo "AVDD transfer: FAIL"
end
alter @vavdd[acmag] = 0
alter @vdvdd[acmag] = 1
ac lin 1 10k 10k
let dvdd_ua_per_v = real(mag(i(vout)) * 1023e-6 / $icopy_nom * 1e6)
print dvdd_ua_per_v
if dvdd_ua_per_v < 0.01
  echo "DVDD transfer: PASS"
else
  echo "DVDD transfer: FAIL"
end
.endc
.end
