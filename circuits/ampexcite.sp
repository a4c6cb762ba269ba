* ampexcite top level

* The DVDD pin is written VDDD here. Named dvdd, like the corner parameter, it turns into an
* unconnected node {dvdd} on the long switch_array line in ngspice.

.subckt ampexcite AVDD AVSS VDDD DVSS IREF CLK CKD FAULT FAULT_IN PD
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27
+ T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52
+ T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63
+ B0 B1 B2 B3 TG0 TG1 TG2 TG3 TG4 TG5 TU0 TU1 TU2 TU3 TU4 IOUTP IOUTN

* bias and trims
Xbias AVDD AVSS VDDD DVSS IREF TG0 TG1 TG2 TG3 TG4 TG5 TU0 TU1 TU2 TU3 TU4 RU VBPU VBPB VBC
+ NX0 NA1 VPA VPC VPM VNC VNK VNL VNU bias

* unit current-source array; the binary reference units' drains (RB) are their own gate line VBPB
Xcsa AVDD VBPU VBPB RU VBPB
+ U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 U14 U15 U16 U17 U18 U19 U20 U21 U22 U23 U24 U25 U26 U27
+ U28 U29 U30 U31 U32 U33 U34 U35 U36 U37 U38 U39 U40 U41 U42 U43 U44 U45 U46 U47 U48 U49 U50 U51 U52
+ U53 U54 U55 U56 U57 U58 U59 U60 U61 U62 U63
+ BN0 BN1 BN2 BN3 csa

* latches, switches and clock driver
Xswitch
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27
+ T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52
+ T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63
+ B0 B1 B2 B3
+ U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 U14 U15 U16 U17 U18 U19 U20 U21 U22 U23 U24 U25 U26 U27
+ U28 U29 U30 U31 U32 U33 U34 U35 U36 U37 U38 U39 U40 U41 U42 U43 U44 U45 U46 U47 U48 U49 U50 U51 U52
+ U53 U54 U55 U56 U57 U58 U59 U60 U61 U62 U63
+ BN0 BN1 BN2 BN3 VBC CLK FAULT PD CKD IOUTP IOUTN AVDD VDDD DVSS switch_array

* IOUTN termination, 500 ohm, so code 0 never lifts the switch common nodes
XRterm IOUTN AVSS AVSS rppd w=4u l=7.45u b=0

* open-output comparator, last so that the blocks above keep their mismatch draws
Xcomp IOUTP VBPU AVDD AVSS VDDD DVSS FAULT_IN fault_comp

* power-down switches of the bias, last for the same reason
Xpd PD AVDD AVSS VDDD DVSS IREF NX0 NA1 VPA VPC VPM VNC VNK VNL VNU VBPU VBPB VBC power_down

* wire loads between blocks: the VBC line from the bias to the switch array, and the CKD route
* from the clock driver to the logic, 300 um of Metal2 at 0.1 fF/um
XCvbc VBC AVDD cparasitic c=40f
XCW_CKD CKD DVSS cparasitic c=30f
.ends ampexcite
