* Power-down of the bias

.subckt power_down PD AVDD AVSS DVDD DVSS IREF NX0 NA1 VPA VPC VPM VNC VNK VNL VNU VBPU VBPB VBC

* level shifter, as for the trim bits
* PDA is PD at AVDD level and PDB its complement, buffered into PDBS.
XIBP PDBD PD DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIBN PDBD PD DVSS DVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XITP PDTD PDBD DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XITN PDTD PDBD DVSS DVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLBN PDB PDTD AVSS AVSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLAN PDA PDBD AVSS AVSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLBP PDB PDA AVDD AVDD sg13_hv_pmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XLAP PDA PDB AVDD AVDD sg13_hv_pmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* buffer the complement
* The switches' gates sit firmly at AVDD or AVSS from the buffer. Driven from the latch's own PDB, which
* a weak pull holds, the operating point of the whole circuit took three times as many iterations.
XINP PDBS PDA AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINN PDBS PDA AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* rest in power-down without DVDD
* With DVDD absent neither input NMOS conducts, and the latch could hold either state. These two weak
* devices tip it into power-down, and a present DVDD overrides them through XLAN and XLBP.
XWU PDA AVSS AVDD AVDD sg13_hv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak pull-up, well under XLAN at DVDD 1.08 V
XWD PDB AVDD AVSS AVSS sg13_hv_nmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak pull-down, well under XLBP

* keep the IREF pin a diode
* VNC falls to AVSS and cuts the diode's cascode XNC0, so XBP joins IREF to the diode's drain. On
* leaving power-down XBP lets go over about a microsecond, after VNC is back. Released at once, it left
* IREF without a path while VNC rose, and the output overshot by 40% at tt instead of 32%.
XBP IREF BPG NX0 AVSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 16 uA with a few mV across
XBU BPG PDBS AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; on at once in power-down
XBD BPG PDBS AVSS AVSS sg13_hv_nmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, slow release
XCBP BPG AVSS cap_cmim w=20u l=20u ; sets the release time with XBD

* cut the auxiliary branches
XSA VPA PDBS NA1 AVSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; in series with XNA1, 4 uA
XUPA VPA PDBS AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; turns off XPA1 to XPA4
XDNC VNC PDA AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cuts every NMOS cascode on VNC, the master and its legs among them
XDNK VNK PDA AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cuts the cascodes of the VNU mirrors
XDNL VNL PDA AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; turns off XNA2 and XNA3

* turn off the master mirrors
XUPM VPM PDBS AVDD AVDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; XPM and XPO off
XUPC VPC PDBS AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; their cascodes off
XDNU VNU PDA AVSS AVSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; every VNU sink off

* park the gate lines at AVDD
XUBU VBPU PDBS AVDD AVDD sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; about 20 pF of unit gates within 0.1 us
XUBB VBPB PDBS AVDD AVDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; binary gate line
XUBC VBC PDBS AVDD AVDD sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascodes off, so no source node drains into IOUTP

.ends power_down
