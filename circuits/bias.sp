* bias: reference, trims and cascode bias

.subckt bias AVDD AVSS DVDD DVSS IREF TG0 TG1 TG2 TG3 TG4 TG5 TU0 TU1 TU2 TU3 TU4 RU VBPU VBPB VBC
+ NX0 NA1 VPA VPC VPM VNC VNK VNL VNU

* reference input
XN0 NX0 IREF AVSS AVSS sg13_hv_nmos w=40u l=80u ng=50 as=7.84p ad=7.6p ps=61.2u pd=59u  $ 50 fingers of 0.8u by 80u, 4 times the gate area at the same VDSAT, for low flicker noise
XNC0 IREF VNC NX0 AVSS sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  $ 1u per uA on the NMOS cascodes, 0.4u at least, VDSAT 0.2 V at ss and 125 C

* auxiliary currents, 4 uA each
* XNA1 has no cascode to cut, so its drain NA1 reaches VPA through the power-down block's series switch.
XNA1 NA1 IREF AVSS AVSS sg13_hv_nmos w=5u l=40u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ quarter of N0, sets the cascode gate levels
XPA1 VPA VPA AVDD AVDD sg13_hv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPA2 VNC VPA AVDD AVDD sg13_hv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPA3 VNL VPA AVDD AVDD sg13_hv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPA4 VNK VPA AVDD AVDD sg13_hv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* sinks for the PMOS cascode gates
* VBC falls to 0.4 V at ss, 125 C and AVDD 2.9 V, below the 0.76 V VDSAT of a mirror on IREF, so these two sinks mirror a wide diode of their own.
XNL VNL VNL AVSS AVSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ VDSAT 0.24 V at ss and 125 C
XNA2 VPC VNL AVSS AVSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XNA3 VBC VNL AVSS AVSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* NMOS cascode gates
XNVC VNC VNC AVSS AVSS sg13_hv_nmos w=1u l=14u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ IREF mirror drains 0.18 V above VDSAT at ss and -40 C, cascodes under VPM 0.14 V at 125 C
XNVK VNK VNK AVSS AVSS sg13_hv_nmos w=1u l=9u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ VNU mirror drains 0.17 V above VDSAT at ss and -40 C, cascodes under VBPU 0.18 V at 125 C

* PMOS cascode gate
XPVC VPC VPC AVDD AVDD sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ keeps the master PMOS about 0.2 V above VDSAT

* array cascode gate
* The long device runs in triode and sets the units' drain-source voltage, the short one replicates the cascode at 16 uA.
XPBA NBC VBC AVDD AVDD sg13_hv_pmos w=2u l=14u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ unit drains 0.25 V or more above VDSAT at ss and AVDD 2.9 V
XPBB VBC VBC NBC AVDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ w=8u l=1u at 16 uA scaled to 4 uA

* master current, TRIM_G legs
* A leg that is off is steered into AVDD, so its mirror keeps conducting and the gate line load never changes.
* The master sink and every leg are built from the diode's 0.8u by 80u finger, so their ratios hold over temperature.
XNGB NGBS IREF AVSS AVSS sg13_hv_nmos w=294.4u l=80u ng=368 as=56.176p ad=55.936p ps=436.44u pd=434.24u  $ 368 fingers, 0.92 of the 128 uA master
XNGBC VPM VNC NGBS AVSS sg13_hv_nmos w=117.76u l=1u ng=16 as=24.5824p ad=22.3744p ps=139.16u pd=123.84u
XNG0 NGS0 IREF AVSS AVSS sg13_hv_nmos w=0.8u l=80u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ 0.32 uA
XNGC0 NGD0 VNC NGS0 AVSS sg13_hv_nmos w=0.4u l=1u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XSG0 VPM ENG0 NGD0 AVSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ NMOS, so no junction of an off switch can forward-bias
XDG0 NGD0 ENG0 AVDD AVDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNG1 NGS1 IREF AVSS AVSS sg13_hv_nmos w=1.6u l=80u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u  $ 0.64 uA
XNGC1 NGD1 VNC NGS1 AVSS sg13_hv_nmos w=0.64u l=1u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
XSG1 VPM ENG1 NGD1 AVSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDG1 NGD1 ENG1 AVDD AVDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNG2 NGS2 IREF AVSS AVSS sg13_hv_nmos w=3.2u l=80u ng=4 as=0.848p ad=0.608p ps=6.92u pd=4.72u  $ 1.28 uA
XNGC2 NGD2 VNC NGS2 AVSS sg13_hv_nmos w=1.28u l=1u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
XSG2 VPM ENG2 NGD2 AVSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDG2 NGD2 ENG2 AVDD AVDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNG3 NGS3 IREF AVSS AVSS sg13_hv_nmos w=6.4u l=80u ng=8 as=1.456p ad=1.216p ps=11.64u pd=9.44u  $ 2.56 uA
XNGC3 NGD3 VNC NGS3 AVSS sg13_hv_nmos w=2.56u l=1u ng=1 as=0.8704p ad=0.8704p ps=5.8u pd=5.8u
XSG3 VPM ENG3 NGD3 AVSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDG3 NGD3 ENG3 AVDD AVDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNG4 NGS4 IREF AVSS AVSS sg13_hv_nmos w=12.8u l=80u ng=16 as=2.672p ad=2.432p ps=21.08u pd=18.88u  $ 5.12 uA
XNGC4 NGD4 VNC NGS4 AVSS sg13_hv_nmos w=5.12u l=1u ng=1 as=1.7408p ad=1.7408p ps=10.92u pd=10.92u
XSG4 VPM ENG4 NGD4 AVSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDG4 NGD4 ENG4 AVDD AVDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNG5 NGS5 IREF AVSS AVSS sg13_hv_nmos w=25.6u l=80u ng=32 as=5.104p ad=4.864p ps=39.96u pd=37.76u  $ 10.24 uA
XNGC5 NGD5 VNC NGS5 AVSS sg13_hv_nmos w=10.24u l=1u ng=1 as=3.4816p ad=3.4816p ps=21.16u pd=21.16u
XSG5 VPM ENG5 NGD5 AVSS sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ 4u per 5.12 uA of leg current, so the cascode keeps its drain voltage
XDG5 NGD5 ENG5 AVDD AVDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* master mirror, PMOS
XPM NPM VPM AVDD AVDD sg13_hv_pmos w=384u l=24u ng=32 as=76.56p ad=72.96p ps=420.76u pd=396.16u  $ 128 uA, 32 fingers of 12u by 24u for low thermal and flicker noise
XPMC VPM VPC NPM AVDD sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XPO NPO VPM AVDD AVDD sg13_hv_pmos w=384u l=24u ng=32 as=76.56p ad=72.96p ps=420.76u pd=396.16u
XPOC VNU VPC NPO AVDD sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u

* master into the NMOS side
* The VNU mirrors run at half the current density of those on IREF. Their VDSAT of 0.55 V at ss and 125 C leaves room for a cascode under VBPU, which is only 1.17 V there at AVDD 2.9 V.
XNU NXU VNU AVSS AVSS sg13_hv_nmos w=320u l=40u ng=200 as=61.28p ad=60.8p ps=399.8u pd=396u  $ 200 fingers of 1.6u
XNUC VNU VNK NXU AVSS sg13_hv_nmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u

* unary reference sink, TRIM_U legs
XNUB NUBS VNU AVSS AVSS sg13_hv_nmos w=588.8u l=40u ng=368 as=112.352p ad=111.872p ps=732.44u pd=728.64u  $ 368 fingers, 0.92 of the 256 uA of 64 reference quarter units
XNUBC VBPU VNK NUBS AVSS sg13_hv_nmos w=235.52u l=1u ng=32 as=46.9568p ad=44.7488p ps=263u pd=247.68u
XNU0 NUS0 VNU AVSS AVSS sg13_hv_nmos w=3.2u l=40u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u  $ 1.28 uA
XNUC0 NUD0 VNK NUS0 AVSS sg13_hv_nmos w=1.28u l=1u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
XSU0 VBPU ENU0 NUD0 AVSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDU0 NUD0 ENU0 AVDD AVDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNU1 NUS1 VNU AVSS AVSS sg13_hv_nmos w=6.4u l=40u ng=4 as=1.696p ad=1.216p ps=11.72u pd=7.92u  $ 2.56 uA
XNUC1 NUD1 VNK NUS1 AVSS sg13_hv_nmos w=2.56u l=1u ng=1 as=0.8704p ad=0.8704p ps=5.8u pd=5.8u
XSU1 VBPU ENU1 NUD1 AVSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDU1 NUD1 ENU1 AVDD AVDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNU2 NUS2 VNU AVSS AVSS sg13_hv_nmos w=12.8u l=40u ng=8 as=2.912p ad=2.432p ps=19.64u pd=15.84u  $ 5.12 uA
XNUC2 NUD2 VNK NUS2 AVSS sg13_hv_nmos w=5.12u l=1u ng=1 as=1.7408p ad=1.7408p ps=10.92u pd=10.92u
XSU2 VBPU ENU2 NUD2 AVSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDU2 NUD2 ENU2 AVDD AVDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNU3 NUS3 VNU AVSS AVSS sg13_hv_nmos w=25.6u l=40u ng=16 as=5.344p ad=4.864p ps=35.48u pd=31.68u  $ 10.24 uA
XNUC3 NUD3 VNK NUS3 AVSS sg13_hv_nmos w=10.24u l=1u ng=1 as=3.4816p ad=3.4816p ps=21.16u pd=21.16u
XSU3 VBPU ENU3 NUD3 AVSS sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XDU3 NUD3 ENU3 AVDD AVDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNU4 NUS4 VNU AVSS AVSS sg13_hv_nmos w=51.2u l=40u ng=32 as=10.208p ad=9.728p ps=67.16u pd=63.36u  $ 20.48 uA
XNUC4 NUD4 VNK NUS4 AVSS sg13_hv_nmos w=20.48u l=1u ng=1 as=6.9632p ad=6.9632p ps=41.64u pd=41.64u
XSU4 VBPU ENU4 NUD4 AVSS sg13_hv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ 4u per 5.12 uA of leg current, like XSG5
XDU4 NUD4 ENU4 AVDD AVDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* binary reference sink
XNB NBS VNU AVSS AVSS sg13_hv_nmos w=9.6u l=40u ng=6 as=2.304p ad=1.824p ps=15.68u pd=11.88u  $ 4 uA as 6.25 fingers
XNBQA NBS VNU NBQ_1 AVSS sg13_hv_nmos w=1.6u l=40u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XNBQB NBQ_1 VNU NBQ_2 AVSS sg13_hv_nmos w=1.6u l=40u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XNBQC NBQ_2 VNU NBQ_3 AVSS sg13_hv_nmos w=1.6u l=40u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XNBQD NBQ_3 VNU AVSS AVSS sg13_hv_nmos w=1.6u l=40u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XNBCS VBPB VNC NBS AVSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ on VNC, since VBPB leaves room for a higher cascode gate

* reference cascodes
* The binary reference units have no cascode: their drains join VBPB at the top level. VBPB sits only
* VSG = 1.0 V to 1.2 V below AVDD at 1 uA a unit, and a PMOS cascode on VBC, body at AVDD, ran in
* triode at every corner (0.03 V across it at fast). Diode connected, their drains sit at VSG, closer
* to the 1.16 V of the array's binary units than with the cascode.
XPRU0 VBPU VBC RU AVDD sg13_hv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u  $ w=8u l=1u at 16 uA, scaled to 64 uA
XPRU1 VBPU VBC RU AVDD sg13_hv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XPRU2 VBPU VBC RU AVDD sg13_hv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XPRU3 VBPU VBC RU AVDD sg13_hv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* trim level shifters
* EN is the bit at AVDD level and drives both switches of its leg, ENB only closes the latch.
XIBG0P TG0B TG0 DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIBG0N TG0B TG0 DVSS DVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XITG0P TG0T TG0B DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XITG0N TG0T TG0B DVSS DVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLBG0N ENBG0 TG0T AVSS AVSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLEG0N ENG0 TG0B AVSS AVSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLBG0P ENBG0 ENG0 AVDD AVDD sg13_hv_pmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XLEG0P ENG0 ENBG0 AVDD AVDD sg13_hv_pmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XIBG1P TG1B TG1 DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIBG1N TG1B TG1 DVSS DVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XITG1P TG1T TG1B DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XITG1N TG1T TG1B DVSS DVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLBG1N ENBG1 TG1T AVSS AVSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLEG1N ENG1 TG1B AVSS AVSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLBG1P ENBG1 ENG1 AVDD AVDD sg13_hv_pmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XLEG1P ENG1 ENBG1 AVDD AVDD sg13_hv_pmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XIBG2P TG2B TG2 DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIBG2N TG2B TG2 DVSS DVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XITG2P TG2T TG2B DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XITG2N TG2T TG2B DVSS DVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLBG2N ENBG2 TG2T AVSS AVSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLEG2N ENG2 TG2B AVSS AVSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLBG2P ENBG2 ENG2 AVDD AVDD sg13_hv_pmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XLEG2P ENG2 ENBG2 AVDD AVDD sg13_hv_pmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XIBG3P TG3B TG3 DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIBG3N TG3B TG3 DVSS DVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XITG3P TG3T TG3B DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XITG3N TG3T TG3B DVSS DVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLBG3N ENBG3 TG3T AVSS AVSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLEG3N ENG3 TG3B AVSS AVSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLBG3P ENBG3 ENG3 AVDD AVDD sg13_hv_pmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XLEG3P ENG3 ENBG3 AVDD AVDD sg13_hv_pmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XIBG4P TG4B TG4 DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIBG4N TG4B TG4 DVSS DVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XITG4P TG4T TG4B DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XITG4N TG4T TG4B DVSS DVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLBG4N ENBG4 TG4T AVSS AVSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLEG4N ENG4 TG4B AVSS AVSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLBG4P ENBG4 ENG4 AVDD AVDD sg13_hv_pmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XLEG4P ENG4 ENBG4 AVDD AVDD sg13_hv_pmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XIBG5P TG5B TG5 DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIBG5N TG5B TG5 DVSS DVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XITG5P TG5T TG5B DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XITG5N TG5T TG5B DVSS DVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLBG5N ENBG5 TG5T AVSS AVSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLEG5N ENG5 TG5B AVSS AVSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLBG5P ENBG5 ENG5 AVDD AVDD sg13_hv_pmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XLEG5P ENG5 ENBG5 AVDD AVDD sg13_hv_pmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XIBU0P TU0B TU0 DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIBU0N TU0B TU0 DVSS DVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XITU0P TU0T TU0B DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XITU0N TU0T TU0B DVSS DVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLBU0N ENBU0 TU0T AVSS AVSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLEU0N ENU0 TU0B AVSS AVSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLBU0P ENBU0 ENU0 AVDD AVDD sg13_hv_pmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XLEU0P ENU0 ENBU0 AVDD AVDD sg13_hv_pmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XIBU1P TU1B TU1 DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIBU1N TU1B TU1 DVSS DVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XITU1P TU1T TU1B DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XITU1N TU1T TU1B DVSS DVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLBU1N ENBU1 TU1T AVSS AVSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLEU1N ENU1 TU1B AVSS AVSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLBU1P ENBU1 ENU1 AVDD AVDD sg13_hv_pmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XLEU1P ENU1 ENBU1 AVDD AVDD sg13_hv_pmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XIBU2P TU2B TU2 DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIBU2N TU2B TU2 DVSS DVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XITU2P TU2T TU2B DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XITU2N TU2T TU2B DVSS DVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLBU2N ENBU2 TU2T AVSS AVSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLEU2N ENU2 TU2B AVSS AVSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLBU2P ENBU2 ENU2 AVDD AVDD sg13_hv_pmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XLEU2P ENU2 ENBU2 AVDD AVDD sg13_hv_pmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XIBU3P TU3B TU3 DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIBU3N TU3B TU3 DVSS DVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XITU3P TU3T TU3B DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XITU3N TU3T TU3B DVSS DVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLBU3N ENBU3 TU3T AVSS AVSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLEU3N ENU3 TU3B AVSS AVSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLBU3P ENBU3 ENU3 AVDD AVDD sg13_hv_pmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XLEU3P ENU3 ENBU3 AVDD AVDD sg13_hv_pmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XIBU4P TU4B TU4 DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIBU4N TU4B TU4 DVSS DVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XITU4P TU4T TU4B DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XITU4N TU4T TU4B DVSS DVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLBU4N ENBU4 TU4T AVSS AVSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLEU4N ENU4 TU4B AVSS AVSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLBU4P ENBU4 ENU4 AVDD AVDD sg13_hv_pmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XLEU4P ENU4 ENBU4 AVDD AVDD sg13_hv_pmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* decoupling
XCDU VBPU AVDD cap_cmim w=40u l=40u
XCDB VBPB AVDD cap_cmim w=20u l=20u
XCDC VBC AVDD cap_cmim w=30u l=30u
XCDM VPM AVDD cap_cmim w=20u l=20u
XCDP VPC AVDD cap_cmim w=20u l=20u
XCDI IREF AVSS cap_cmim w=20u l=20u
XCDN VNU AVSS cap_cmim w=20u l=20u
XCDK VNC AVSS cap_cmim w=20u l=20u
XCDV VNK AVSS cap_cmim w=20u l=20u
XCDL VNL AVSS cap_cmim w=10u l=10u

* wire load
XWVBPU VBPU AVSS cparasitic c=40f
XWVBPB VBPB AVSS cparasitic c=40f
XWVBC VBC AVSS cparasitic c=40f
XWIREF IREF AVSS cparasitic c=20f
XWVNC VNC AVSS cparasitic c=30f
XWVNU VNU AVSS cparasitic c=20f
XWVNK VNK AVSS cparasitic c=30f
XWVNL VNL AVSS cparasitic c=20f

.ends bias
