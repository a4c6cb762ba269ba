* ampexcite open-output comparator threshold

.include ../circuits/bias.sp
.include ../circuits/csa.sp
.include ../circuits/fault_comp.sp
.include ../circuits/power_down.sp

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* reference current
Iref avdd iref 16u
Rref avdd iref 100meg
Cref avdd iref 0.2p

* trims nominal, TRIM_G 32 and TRIM_U 16
Vtg0 tg0 0 0
Vtg1 tg1 0 0
Vtg2 tg2 0 0
Vtg3 tg3 0 0
Vtg4 tg4 0 0
Vtg5 tg5 0 {dvdd}
Vtu0 tu0 0 0
Vtu1 tu1 0 0
Vtu2 tu2 0 0
Vtu3 tu3 0 0
Vtu4 tu4 0 {dvdd}

* blocks in the top level's order, so the comparator draws its mismatch after bias and csa
Xbias avdd 0 dvdd 0 iref tg0 tg1 tg2 tg3 tg4 tg5 tu0 tu1 tu2 tu3 tu4 ru vbpu vbpb vbc
+ nx0 na1 vpa vpc vpm vnc vnk vnl vnu bias
Xcsa avdd vbpu vbpb ru vbpb
+ drain drain drain drain drain drain drain drain drain drain drain drain drain drain drain drain
+ drain drain drain drain drain drain drain drain drain drain drain drain drain drain drain drain
+ drain drain drain drain drain drain drain drain drain drain drain drain drain drain drain drain
+ drain drain drain drain drain drain drain drain drain drain drain drain drain drain drain
+ drain drain drain drain csa
Xcomp ioutp vbpu avdd 0 dvdd 0 fault_in fault_comp
Xpd 0 avdd 0 dvdd 0 iref nx0 na1 vpa vpc vpm vnc vnk vnl vnu vbpu vbpb vbc power_down

* Hold every unit drain at RU, the unary reference drain. Its cascode replicates the steering cascode
* at the same current density, so the unary drains sit there in the macro (the binary ones up to 0.25 V lower).
Edrain drain 0 ru 0 1

* logic input and IOUTP
Cfault_in fault_in 0 10f
Vout ioutp 0 dc 0.5 ac 1 pwl(0 0.5 50n 0.5 51n 1.7)

* rshunt ties every node to ground through 1 TOhm. Without it the operating point of some ss samples
* at -40 C needed ngspice's transient fallback, which left IOUTP's capacitance charging and read
* 250 nA of "leakage". It adds about 1.2 pA to the leakage figure at 0.6 V.
.options reltol=1e-4 abstol=1e-14 vntol=1e-7 rshunt=1e12

.control
* sweep IOUTP through the threshold
* The threshold is the lowest IOUTP at which FAULT_IN is high: 0 V when it is high from the start,
* and the sweep's end, 2 V, when it never rises.
dc vout 0 2 5m
let half = v(dvdd)[0] / 2
let start = v(fault_in)[0]
let finish = v(fault_in)[length(v(fault_in)) - 1]
meas dc reference_v find v(xcomp.vth) at=0.5
let rise_v = -1
meas dc rise_v when v(fault_in)=half rise=1
if start > half
  echo "threshold: FAULT_IN is high at IOUTP 0 V"
  let threshold_v = 0
else
  if rise_v > 0
    let threshold_v = rise_v
  else
    echo "threshold: FAULT_IN never rises through DVDD/2 between 0 and 2 V"
    let threshold_v = 2
  end
end
print threshold_v
let offset_mv = (threshold_v - reference_v) * 1e3
print offset_mv

* leakage over the normal output range, from the same sweep
let leakage = abs(i(vout))
meas dc leakage_max max leakage from=0 to=0.6
let input_leakage_na = leakage_max * 1e9
print input_leakage_na

* measure capacitance at 0.5 V
ac lin 1 1meg 1meg
let input_capacitance_pf = imag(-i(vout)) / (2 * pi * 1e6) * 1e12
print input_capacitance_pf

* step IOUTP to the level of an open output
tran 0.5n 150n
let half = v(dvdd)[0] / 2
let before_step_v = -1
meas tran before_step_v find v(fault_in) at=45n
let step_t = -1
meas tran step_t when v(ioutp)=1.1 rise=1
let trip_t = -1
meas tran trip_t when v(fault_in)=half rise=1
if before_step_v > -1 & before_step_v < half & step_t > 0 & trip_t > step_t
  let trip_delay_ns = (trip_t - step_t) * 1e9
  print trip_delay_ns
else
  echo "trip: FAULT_IN did not rise once after the step"
end

.endc
