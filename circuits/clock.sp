* Latch clock driver
.subckt clock CLK HOLD PD CK CKB CKD DVDD DVSS

* square up the pin
XMN_N CLKN CLK DVSS DVSS sg13_lv_nmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u ; small pin load
XMN_P CLKN CLK DVDD DVDD sg13_lv_pmos w=1.26u l=0.13u ng=1 as=0.4284p ad=0.4284p ps=3.2u pd=3.2u ; balanced threshold

* sample PD while CLK is low
* The latch is opaque while CLK is high, so PD moving during a high phase takes effect at the next
* falling edge and the gate never cuts a pulse short.
XMGT_N PX CLKN PD DVSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u ; minimum, light load on CLKN
XMGT_P PX CLK PD DVDD sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u ; minimum
XMGA_N PXB PX DVSS DVSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u ; minimum
XMGA_P PXB PX DVDD DVDD sg13_lv_pmos w=0.62u l=0.13u ng=1 as=0.2108p ad=0.2108p ps=1.92u pd=1.92u ; balances XMGA_N
XMGK_N PX PXB DVSS DVSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, the pass gate overrides it
XMGK_P PX PXB DVDD DVDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper
XMGB_N PDL PXB DVSS DVSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u ; minimum
XMGB_P PDL PXB DVDD DVDD sg13_lv_pmos w=0.62u l=0.13u ng=1 as=0.2108p ad=0.2108p ps=1.92u pd=1.92u ; balances XMGB_N

* gate the clock with the fault hold and the latched PD
* HOLD or PDL high keeps CLKI low, so CK and CKD stay low and CKB high and every latch passes its input.
XMI_N CLKI CLKN DVSS DVSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; drives both phases and the CKD chain
XMH_N CLKI HOLD DVSS DVSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u ; static hold, minimum
XMG_N CLKI PDL DVSS DVSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u ; static hold, minimum
XMG_P CLKG PDL DVDD DVDD sg13_lv_pmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=19.36u pd=19.36u ; the two static gates at twice XMI_P's width, so the stack of three rises as fast as the two before
XMH_P CLKH HOLD CLKG DVDD sg13_lv_pmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=19.36u pd=19.36u ; same as XMG_P
XMI_P CLKI CLKN CLKH DVDD sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u ; next to the output, so CLKN's edge sees the least charge

* split into two phases
* The always-on pass gate stands in for one inverter delay, so both phases leave CLKI in step.
XMC_N PHN CLKI DVSS DVSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; fan-out of about 4 into the line driver
XMC_P PHN CLKI DVDD DVDD sg13_lv_pmos w=2.25u l=0.13u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u ; balanced threshold
XMT_N PHP DVDD CLKI DVSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; delay matched to XMC_N
XMT_P PHP DVSS CLKI DVDD sg13_lv_pmos w=2.25u l=0.13u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u ; delay matched to XMC_P

* cross-coupled pair, pulls the two phases into step
XMX1_N PHP PHN DVSS DVSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u ; weak, aligns without fighting
XMX1_P PHP PHN DVDD DVDD sg13_lv_pmos w=0.62u l=0.13u ng=1 as=0.2108p ad=0.2108p ps=1.92u pd=1.92u ; weak
XMX2_N PHN PHP DVSS DVSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u ; weak
XMX2_P PHN PHP DVDD DVDD sg13_lv_pmos w=0.62u l=0.13u ng=1 as=0.2108p ad=0.2108p ps=1.92u pd=1.92u ; weak

* line drivers into 67 latches
XMD1_N CK PHN DVSS DVSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; about 0.5 pF of latch gates and wire
XMD1_P CK PHN DVDD DVDD sg13_lv_pmos w=9u l=0.13u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u ; equal rise and fall
XMD2_N CKB PHP DVSS DVSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; same as XMD1_N
XMD2_P CKB PHP DVDD DVDD sg13_lv_pmos w=9u l=0.13u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u ; same as XMD1_P

* delay CKD behind the latch clock
* The chain is tapped from CK itself, so CKD can only rise after the latches have seen CK rise.
XML1_N L1 CK DVSS DVSS sg13_lv_nmos w=0.42u l=1u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u ; long channel for delay
XML1_P L1 CK DVDD DVDD sg13_lv_pmos w=0.42u l=1u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u ; long channel for delay
XML2_N L2 L1 DVSS DVSS sg13_lv_nmos w=0.42u l=1u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u ; long channel for delay
XML2_P L2 L1 DVDD DVDD sg13_lv_pmos w=0.42u l=1u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u ; long channel for delay
XML3_N L3 L2 DVSS DVSS sg13_lv_nmos w=0.42u l=1u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u ; long channel for delay
XML3_P L3 L2 DVDD DVDD sg13_lv_pmos w=0.42u l=1u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u ; long channel for delay

* logic clock driver
XMK_N CKD L3 DVSS DVSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 20 flip-flop clock pins and the route
XMK_P CKD L3 DVDD DVDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; equal rise and fall

.ends clock
