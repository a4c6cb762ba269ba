* Retiming latch
.subckt latch D CK CKB GP GN DVDD DVSS

* buffer D into both phases
XMI1N DI D DVSS DVSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u ; minimum, light load on the decoder
XMI1P DI D DVDD DVDD sg13_lv_pmos w=0.62u l=0.13u ng=1 as=0.2108p ad=0.2108p ps=1.92u pd=1.92u ; balances XMI1N
XMI2N DT DI DVSS DVSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u ; minimum
XMI2P DT DI DVDD DVDD sg13_lv_pmos w=0.62u l=0.13u ng=1 as=0.2108p ad=0.2108p ps=1.92u pd=1.92u ; balances XMI2N

* pass gates, open while CK is low
XMTXN X CKB DI DVSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u ; minimum, light clock load
XMTXP X CK DI DVDD sg13_lv_pmos w=0.62u l=0.13u ng=1 as=0.2108p ad=0.2108p ps=1.92u pd=1.92u ; evens out rise and fall through the gate
XMTYN Y CKB DT DVSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u ; same as XMTXN
XMTYP Y CK DT DVDD sg13_lv_pmos w=0.62u l=0.13u ng=1 as=0.2108p ad=0.2108p ps=1.92u pd=1.92u ; same as XMTXP

* clocked keepers, hold X and Y while CK is high
XMKXP1 KXP Y DVDD DVDD sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u ; minimum, only holds a node
XMKXP2 X CKB KXP DVDD sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u ; minimum
XMKXN2 X CK KXN DVSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u ; minimum
XMKXN1 KXN Y DVSS DVSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u ; minimum
XMKYP1 KYP X DVDD DVDD sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u ; minimum
XMKYP2 Y CKB KYP DVDD sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u ; minimum
XMKYN2 Y CK KYN DVSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u ; minimum
XMKYN1 KYN X DVSS DVSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u ; minimum

* switch drivers
* The pull-up is made weak against the pull-down, so GP and GN cross low (about 0.1 to 0.2 V)
* and one switch is always on while they swap.
XMGPN GP Y DVSS DVSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fast fall into the switch gate
XMGPP GP Y DVDD DVDD sg13_lv_pmos w=0.42u l=0.26u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u ; slow rise, sets the low crossing
XMGNN GN X DVSS DVSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as XMGPN
XMGNP GN X DVDD DVDD sg13_lv_pmos w=0.42u l=0.26u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u ; same as XMGPP

.ends latch
