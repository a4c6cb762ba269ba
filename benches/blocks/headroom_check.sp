* headroom check at the low supply
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.include ../../circuits/bias.sp
.include ../../circuits/power_down.sp
.include ../../circuits/csa.sp
.include ../../circuits/steer.sp
.options klu reltol=1e-6 abstol=1e-13 vntol=1e-7

* AVDD at its trough with 100 mV of ripple on 3.0 V, IOUTP above full scale
VAVDD AVDD 0 2.9
VDVDD DVDD 0 1.08
VOUT IOUTP 0 0.6
RTERM IOUTN 0 500

* bench reference current
IREFS AVDD IREF 16u
RREFS AVDD IREF 100Meg
CREFS AVDD IREF 0.2p

* trims at nominal, G=32 and U=16
VTRIM ON 0 1.08
XBIAS AVDD 0 DVDD 0 IREF 0 0 0 0 0 ON 0 0 0 0 ON RU VBPU VBPB VBC NX0 NA1 VPA VPC VPM VNC VNK VNL VNU bias
XCSA AVDD VBPU VBPB RU VBPB
+ U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 U14 U15 U16 U17 U18 U19 U20 U21 U22 U23 U24 U25 U26
+ U27 U28 U29 U30 U31 U32 U33 U34 U35 U36 U37 U38 U39 U40 U41 U42 U43 U44 U45 U46 U47 U48 U49 U50
+ U51 U52 U53 U54 U55 U56 U57 U58 U59 U60 U61 U62 U63 BN0 BN1 BN2 BN3 csa

* every channel steered to IOUTP
XSTEER1 U1 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER2 U2 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER3 U3 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER4 U4 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER5 U5 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER6 U6 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER7 U7 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER8 U8 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER9 U9 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER10 U10 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER11 U11 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER12 U12 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER13 U13 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER14 U14 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER15 U15 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER16 U16 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER17 U17 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER18 U18 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER19 U19 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER20 U20 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER21 U21 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER22 U22 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER23 U23 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER24 U24 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER25 U25 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER26 U26 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER27 U27 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER28 U28 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER29 U29 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER30 U30 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER31 U31 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER32 U32 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER33 U33 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER34 U34 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER35 U35 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER36 U36 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER37 U37 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER38 U38 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER39 U39 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER40 U40 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER41 U41 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER42 U42 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER43 U43 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER44 U44 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER45 U45 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER46 U46 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER47 U47 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER48 U48 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER49 U49 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER50 U50 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER51 U51 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER52 U52 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER53 U53 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER54 U54 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER55 U55 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER56 U56 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER57 U57 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER58 U58 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER59 U59 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER60 U60 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER61 U61 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER62 U62 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEER63 U63 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEERB0 BN0 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEERB1 BN1 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEERB2 BN2 VBC 0 DVDD IOUTP IOUTN AVDD steer
XSTEERB3 BN3 VBC 0 DVDD IOUTP IOUTN AVDD steer

* power-down switches of the bias, PD low
XPD 0 AVDD 0 DVDD 0 IREF NX0 NA1 VPA VPC VPM VNC VNK VNL VNU VBPU VBPB VBC power_down

* Every source and cascode must sit 0.1 V above its VDSAT (PSP vdss). Trim switches, the lower
* devices of the series stacks and XPBA run in triode by design; XPBA is printed only.
.control
set noaskquit
let worst = 10
let count = 0
foreach celsius -40 27 125
  option temp=$celsius
  op
  print v(vbpu) v(vbpb) v(vbc) v(ru) v(u1) v(xbias.vpm) v(xbias.vnc) v(xbias.vnk)

  * check NMOS sources and cascodes
  foreach dev xbias.xn0 xbias.xnc0 xbias.xna1 xbias.xnl xbias.xna2 xbias.xna3 xbias.xnvc xbias.xnvk xbias.xngb xbias.xngbc xbias.xng0 xbias.xngc0 xbias.xng1 xbias.xngc1 xbias.xng2 xbias.xngc2 xbias.xng3 xbias.xngc3 xbias.xng4 xbias.xngc4 xbias.xng5 xbias.xngc5 xbias.xnu xbias.xnuc xbias.xnub xbias.xnubc xbias.xnu0 xbias.xnuc0 xbias.xnu1 xbias.xnuc1 xbias.xnu2 xbias.xnuc2 xbias.xnu3 xbias.xnuc3 xbias.xnu4 xbias.xnuc4 xbias.xnb xbias.xnbqa xbias.xnbcs
    let vds = -1
    let vdsat = 10
    let vds = @n.{$dev}.nsg13_hv_nmos[vds]
    let vdsat = @n.{$dev}.nsg13_hv_nmos[vdss]
    let margin = vds - vdsat
    echo "$celsius C $dev vds $&vds vdsat $&vdsat margin $&margin"
    if margin < worst
      let worst = margin
      set where = "$dev at $celsius"
    end
    let count = count + 1
  end

  * check PMOS sources and cascodes; the csa devices are named by their sites in circuits/csa.sp, and a
  * name that the sequence no longer holds prints a margin of -11 V and fails
  foreach dev xbias.xpa1 xbias.xpa2 xbias.xpa3 xbias.xpa4 xbias.xpvc xbias.xpbb xbias.xpm xbias.xpmc xbias.xpo xbias.xpoc xbias.xpru0 xbias.xpru1 xbias.xpru2 xbias.xpru3 xcsa.xu1_r12c22 xcsa.xu63_r15c12 xcsa.xru_r12c17 xcsa.xrb_r15c18 xcsa.xb0_r11c04 xcsa.xb3_r10c16 xsteer1.xmc xsteer63.xmc xsteerb0.xmc xsteerb1.xmc xsteerb2.xmc xsteerb3.xmc
    let vds = -1
    let vdsat = 10
    let vds = @n.{$dev}.nsg13_hv_pmos[vds]
    let vdsat = @n.{$dev}.nsg13_hv_pmos[vdss]
    let margin = vds - vdsat
    echo "$celsius C $dev vds $&vds vdsat $&vdsat margin $&margin"
    if margin < worst
      let worst = margin
      set where = "$dev at $celsius"
    end
    let count = count + 1
  end

  * print the devices outside the rule
  foreach dev xbias.xpba
    let vds = @n.{$dev}.nsg13_hv_pmos[vds]
    let vdsat = @n.{$dev}.nsg13_hv_pmos[vdss]
    let margin = vds - vdsat
    echo "$celsius C $dev vds $&vds vdsat $&vdsat margin $&margin (not judged)"
  end
end

echo "RESULT headroom: worst margin $&worst V at $where, $&count devices checked"
if worst >= 0.1 & count = 195
  echo "headroom at AVDD 2.9 V, ss: PASS"
else
  echo "headroom at AVDD 2.9 V, ss: FAIL"
end
.endc
.end
