* Open-output comparator

.subckt fault_comp IOUTP VBPU AVDD AVSS DVDD DVSS FAULT_IN

* threshold
* Two array quarter units on VBPU, so the threshold and the output current follow the same gate line
* whenever IREF or AVDD moves, and their ratio holds through every transient.
XPT1 VTH VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; quarter unit of csa, 4 uA
XPT2 VTH VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; quarter unit of csa, 4 uA
XRT VTH AVSS AVSS rppd w=0.5u l=27.6u b=7 ; about 116 kohm, 0.92 V at 8 uA in the middle of the band, rppd for its 10% spread

* tail
XPS1 TAIL VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; quarter unit, 0.5 V above VDSAT at the trip at ss, -40 C and 3.0 V
XPS2 TAIL VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; quarter unit

* input pair, body on the tail
XP1 X IOUTP TAIL TAIL sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; about 20 fF on IOUTP, offset under 10 mV
XP2 XD VTH TAIL TAIL sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches XP1

* mirror load, diode on the threshold side
XN1 XD XD AVSS AVSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long, for matching at 4 uA
XN2 X XD AVSS AVSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XN1

* second stage
* XN3 equals the mirror devices and XP3 is one quarter unit, so the stage flips near the balance of the pair.
XN3 Y X AVSS AVSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as XN1
XP3 Y VBPU AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; quarter unit, 4 uA

* With IREF off every current above is a few nA and the pair's offset decides, so XNP holds Y low
* and the comparator says no fault. Its 0.7 to 2.2 uA over process, temperature and AVDD stays under XP3's 4 uA.
XNP Y AVDD AVSS AVSS sg13_hv_nmos w=0.3u l=80u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long and narrow, gate at AVDD

* open drain into the DVDD domain
XN4 FB Y AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate at AVDD level, drain at DVDD level
XP4 FB DVSS DVDD DVDD sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak pull-up, 1.1 to 1.6 uA and only in a fault

* output inverter
XN5 FAULT_IN FB DVSS DVSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u ; drives the logic's input buffer
XP5 FAULT_IN FB DVDD DVDD sg13_lv_pmos w=0.62u l=0.13u ng=1 as=0.2108p ad=0.2108p ps=1.92u pd=1.92u ; balances XN5

.ends fault_comp
