* ============================================================================
* proposal2.spice : hit latch, second proposal for review, sizes as parameters
* ============================================================================
* Against the first proposal: a one-way filter armed by hdb, a hold pair of
* 1 um devices switched on only while the latch is closed and written from
* both SHUT and its inverse while open, f buffered, and the larger driver.
* Every internal node carries cw to ground in place of layout wiring.

.subckt garc_hitlatch_1 HIT SHUT CK VDD VSS
+ wd=0.5u wg=0.5u wi=0.5u wp=1.0u wf=0.5u wb=0.74u wnd=1.5u wkn=2.96u wkp=4.48u cw=0.3f

* delay of HIT and the arm of the filter
XHBN hb  HIT VSS VSS sg13_lv_nmos w={wd} l=0.13u
XHBP hb  HIT VDD VDD sg13_lv_pmos w={wd} l=0.13u
XHDN hd  hb  VSS VSS sg13_lv_nmos w={wd} l=0.13u
XHDP hd  hb  VDD VDD sg13_lv_pmos w={wd} l=0.13u
XAN  hdb hd  VSS VSS sg13_lv_nmos w={wd} l=0.13u
XAP  hdb hd  VDD VDD sg13_lv_pmos w={wd} l=0.13u
* latch control: open while HIT and hd are low
XCEN1 ce  HIT VSS VSS sg13_lv_nmos w={wg} l=0.13u
XCEN2 ce  hd  VSS VSS sg13_lv_nmos w={wg} l=0.13u
XCEP1 cep HIT VDD VDD sg13_lv_pmos w={wg} l=0.13u
XCEP2 ce  hd  cep VDD sg13_lv_pmos w={wg} l=0.13u
XCBN  ceb ce  VSS VSS sg13_lv_nmos w={wg} l=0.13u
XCBP  ceb ce  VDD VDD sg13_lv_pmos w={wg} l=0.13u
* inverse of SHUT
XSBN sb  SHUT VSS VSS sg13_lv_nmos w={wi} l=0.13u
XSBP sb  SHUT VDD VDD sg13_lv_pmos w={wi} l=0.13u
* input clocked inverters while open: lb = !SHUT, l = !sb
XI1NS i1n SHUT VSS VSS sg13_lv_nmos w={wi} l=0.13u
XI1NC lb  ce   i1n VSS sg13_lv_nmos w={wi} l=0.13u
XI1PS i1p SHUT VDD VDD sg13_lv_pmos w={wi} l=0.13u
XI1PC lb  ceb  i1p VDD sg13_lv_pmos w={wi} l=0.13u
XI2NS i2n sb   VSS VSS sg13_lv_nmos w={wi} l=0.13u
XI2NC l   ce   i2n VSS sg13_lv_nmos w={wi} l=0.13u
XI2PS i2p sb   VDD VDD sg13_lv_pmos w={wi} l=0.13u
XI2PC l   ceb  i2p VDD sg13_lv_pmos w={wi} l=0.13u
* hold pair, switched on while closed
XPN1 l   lb  vs  VSS sg13_lv_nmos w={wp} l=0.13u
XPP1 l   lb  vp  VDD sg13_lv_pmos w={wp} l=0.13u
XPN2 lb  l   vs  VSS sg13_lv_nmos w={wp} l=0.13u
XPP2 lb  l   vp  VDD sg13_lv_pmos w={wp} l=0.13u
XFTN vs  ceb VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XHDRP vp ce  VDD VDD sg13_lv_pmos w=2.0u l=0.13u
* one-way filter: held low until hd is high, then high once l exceeds lb
XMP1 fm  lb  l   VDD sg13_lv_pmos w={wf} l=0.13u
XMP2 f   hdb fm  VDD sg13_lv_pmos w={wf} l=0.13u
XMN1 f   lb  VSS VSS sg13_lv_nmos w={wf} l=0.13u
XMN2 f   hdb VSS VSS sg13_lv_nmos w={wf} l=0.13u
* buffer of f
XB1N fi  f   VSS VSS sg13_lv_nmos w={wf} l=0.13u
XB1P fi  f   VDD VDD sg13_lv_pmos w={wf} l=0.13u
XB2N fb  fi  VSS VSS sg13_lv_nmos w={wb} l=0.13u
XB2P fb  fi  VDD VDD sg13_lv_pmos w={wb} l=0.13u
* gate and driver
XGN1 n   hd  ng  VSS sg13_lv_nmos w={wnd} l=0.13u
XGN2 ng  fb  VSS VSS sg13_lv_nmos w={wnd} l=0.13u
XGP1 n   hd  VDD VDD sg13_lv_pmos w={wnd} l=0.13u
XGP2 n   fb  VDD VDD sg13_lv_pmos w={wnd} l=0.13u
XKN  CK  n   VSS VSS sg13_lv_nmos w={wkn} l=0.13u
XKP  CK  n   VDD VDD sg13_lv_pmos w={wkp} l=0.13u
* wiring of a layout not yet drawn
CW1 hb VSS {cw}
CW2 hd VSS {cw}
CW3 hdb VSS {cw}
CW4 ce VSS {cw}
CW5 ceb VSS {cw}
CW6 lb VSS {cw}
CW7 l VSS {cw}
CW8 f VSS {cw}
CW9 fb VSS {cw}
CW10 n VSS {cw}
CW11 sb VSS {cw}
.ends
