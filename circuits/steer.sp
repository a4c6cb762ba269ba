* Steering cell
.subckt steer S VBC GP GN IOUTP IOUTN AVDD

* cascode
XMC COM VBC S AVDD sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; shared cascode size, keeps S still as COM moves

* switch pair in its own n-well on COM
* A wide, short switch keeps COM low: 0.66 V at 16 uA into 0.6 V at the slow corner, so the off switch
* (gate at DVDD) stays at least 0.2 V into cut-off and no LV junction sees more than DVDD.
XMP IOUTP GP COM COM sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; low drop at 16 uA, small gate charge
XMN IOUTN GN COM COM sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches XMP so both paths load COM alike

.ends steer
