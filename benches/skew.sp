* ampexcite switch array clock skew
* Written by benches/generate.py; edit that and run it again.

.include ../circuits/latch.sp
.include ../circuits/steer.sp
.include ../circuits/clock.sp
.include ../circuits/switch_array.sp

* supplies and cascode bias
Vavdd avdd 0 {vdd}
Vvddd vddd 0 {dvdd}
Vvbc vbc 0 {vdd - 1.9}

* clock pin through the bench source impedance, high from each edge for 10 ns
Vclk0 clk_part0 clk_part1 pulse(0 {dvdd} 0.0000n 0.2n 0.2n 9.8000n 1)
Vclk1 clk_part1 clk_part2 pulse(0 {dvdd} 20.0000n 0.2n 0.2n 9.8000n 1)
Vclk2 clk_part2 0 0
Rclk clk_part0 clk 100

* every latch input to code 1023 and back to 0, 3 ns after CLK rises
Vdata data 0 pwl(0 0 3.0000n 0 3.1000n {dvdd} 23.0000n {dvdd} 23.1000n 0)

* unit currents into the source inputs
Iu1 avdd u1 16u
Iu2 avdd u2 16u
Iu3 avdd u3 16u
Iu4 avdd u4 16u
Iu5 avdd u5 16u
Iu6 avdd u6 16u
Iu7 avdd u7 16u
Iu8 avdd u8 16u
Iu9 avdd u9 16u
Iu10 avdd u10 16u
Iu11 avdd u11 16u
Iu12 avdd u12 16u
Iu13 avdd u13 16u
Iu14 avdd u14 16u
Iu15 avdd u15 16u
Iu16 avdd u16 16u
Iu17 avdd u17 16u
Iu18 avdd u18 16u
Iu19 avdd u19 16u
Iu20 avdd u20 16u
Iu21 avdd u21 16u
Iu22 avdd u22 16u
Iu23 avdd u23 16u
Iu24 avdd u24 16u
Iu25 avdd u25 16u
Iu26 avdd u26 16u
Iu27 avdd u27 16u
Iu28 avdd u28 16u
Iu29 avdd u29 16u
Iu30 avdd u30 16u
Iu31 avdd u31 16u
Iu32 avdd u32 16u
Iu33 avdd u33 16u
Iu34 avdd u34 16u
Iu35 avdd u35 16u
Iu36 avdd u36 16u
Iu37 avdd u37 16u
Iu38 avdd u38 16u
Iu39 avdd u39 16u
Iu40 avdd u40 16u
Iu41 avdd u41 16u
Iu42 avdd u42 16u
Iu43 avdd u43 16u
Iu44 avdd u44 16u
Iu45 avdd u45 16u
Iu46 avdd u46 16u
Iu47 avdd u47 16u
Iu48 avdd u48 16u
Iu49 avdd u49 16u
Iu50 avdd u50 16u
Iu51 avdd u51 16u
Iu52 avdd u52 16u
Iu53 avdd u53 16u
Iu54 avdd u54 16u
Iu55 avdd u55 16u
Iu56 avdd u56 16u
Iu57 avdd u57 16u
Iu58 avdd u58 16u
Iu59 avdd u59 16u
Iu60 avdd u60 16u
Iu61 avdd u61 16u
Iu62 avdd u62 16u
Iu63 avdd u63 16u
Ibn0 avdd bn0 1u
Ibn1 avdd bn1 2u
Ibn2 avdd bn2 4u
Ibn3 avdd bn3 8u

* array, no fault and out of power-down, with its loads
Xdut data data data data data data data data data data data data data data data data data data data
+ data data data data data data data data data data data data data data data data data data data
+ data data data data data data data data data data data data data data data data data data data
+ data data data data data data data data data data u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14
+ u15 u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31 u32 u33 u34 u35 u36 u37 u38
+ u39 u40 u41 u42 u43 u44 u45 u46 u47 u48 u49 u50 u51 u52 u53 u54 u55 u56 u57 u58 u59 u60 u61 u62
+ u63 bn0 bn1 bn2 bn3 vbc clk 0 0 ckd ioutp ioutn avdd vddd 0 switch_array
Rloadp ioutp 0 500
Cloadp ioutp 0 10p
Rloadn ioutn 0 500
Cckd ckd 0 50f

.options klu method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6
.control
tran 5p 48.0000n 0 20p
let half = v(vddd)[0] / 2
let worst = 0
let early = 1
let late = 0
meas tran crossing when v(xdut.gp1)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp2)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp3)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp4)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp5)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp6)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp7)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp8)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp9)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp10)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp11)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp12)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp13)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp14)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp15)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp16)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp17)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp18)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp19)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp20)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp21)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp22)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp23)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp24)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp25)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp26)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp27)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp28)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp29)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp30)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp31)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp32)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp33)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp34)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp35)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp36)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp37)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp38)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp39)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp40)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp41)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp42)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp43)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp44)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp45)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp46)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp47)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp48)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp49)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp50)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp51)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp52)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp53)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp54)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp55)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp56)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp57)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp58)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp59)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp60)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp61)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp62)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp63)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gpb0)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gpb1)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gpb2)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gpb3)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
let spread = (late - early) * 1e12
let delay = (early - 10.0000n) * 1e12
echo "gp_spread_edge1_ps = $&spread"
echo "gp_delay_edge1_ps = $&delay"
let worst = max(worst, spread)
let early = 1
let late = 0
meas tran crossing when v(xdut.gn1)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn2)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn3)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn4)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn5)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn6)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn7)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn8)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn9)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn10)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn11)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn12)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn13)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn14)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn15)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn16)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn17)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn18)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn19)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn20)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn21)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn22)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn23)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn24)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn25)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn26)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn27)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn28)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn29)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn30)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn31)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn32)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn33)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn34)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn35)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn36)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn37)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn38)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn39)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn40)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn41)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn42)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn43)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn44)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn45)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn46)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn47)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn48)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn49)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn50)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn51)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn52)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn53)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn54)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn55)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn56)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn57)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn58)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn59)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn60)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn61)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn62)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn63)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gnb0)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gnb1)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gnb2)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gnb3)=half cross=1 from=10.0000n
let early = min(early, crossing)
let late = max(late, crossing)
let spread = (late - early) * 1e12
let delay = (early - 10.0000n) * 1e12
echo "gn_spread_edge1_ps = $&spread"
echo "gn_delay_edge1_ps = $&delay"
let worst = max(worst, spread)
let early = 1
let late = 0
meas tran crossing when v(xdut.gp1)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp2)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp3)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp4)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp5)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp6)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp7)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp8)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp9)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp10)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp11)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp12)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp13)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp14)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp15)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp16)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp17)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp18)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp19)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp20)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp21)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp22)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp23)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp24)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp25)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp26)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp27)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp28)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp29)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp30)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp31)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp32)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp33)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp34)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp35)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp36)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp37)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp38)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp39)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp40)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp41)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp42)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp43)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp44)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp45)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp46)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp47)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp48)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp49)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp50)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp51)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp52)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp53)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp54)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp55)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp56)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp57)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp58)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp59)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp60)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp61)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp62)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gp63)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gpb0)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gpb1)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gpb2)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gpb3)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
let spread = (late - early) * 1e12
let delay = (early - 30.0000n) * 1e12
echo "gp_spread_edge2_ps = $&spread"
echo "gp_delay_edge2_ps = $&delay"
let worst = max(worst, spread)
let early = 1
let late = 0
meas tran crossing when v(xdut.gn1)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn2)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn3)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn4)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn5)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn6)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn7)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn8)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn9)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn10)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn11)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn12)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn13)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn14)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn15)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn16)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn17)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn18)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn19)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn20)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn21)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn22)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn23)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn24)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn25)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn26)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn27)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn28)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn29)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn30)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn31)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn32)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn33)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn34)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn35)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn36)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn37)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn38)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn39)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn40)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn41)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn42)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn43)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn44)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn45)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn46)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn47)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn48)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn49)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn50)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn51)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn52)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn53)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn54)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn55)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn56)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn57)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn58)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn59)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn60)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn61)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn62)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gn63)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gnb0)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gnb1)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gnb2)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
meas tran crossing when v(xdut.gnb3)=half cross=1 from=30.0000n
let early = min(early, crossing)
let late = max(late, crossing)
let spread = (late - early) * 1e12
let delay = (early - 30.0000n) * 1e12
echo "gn_spread_edge2_ps = $&spread"
echo "gn_delay_edge2_ps = $&delay"
let worst = max(worst, spread)
echo "skew_ps = $&worst"
.endc
.end
