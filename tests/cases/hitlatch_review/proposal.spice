* proposal.spice : hit latch as proposed for review
* ============================================================================
* proposal.spice : hit latch as proposed for review, sizes as parameters
* ============================================================================
* Widths not given by the proposal are taken as 0.5 um. Every internal node
* carries cw to ground in place of the wiring of a layout not yet drawn.

.subckt garc_hitlatch_1 HIT SHUT CK VDD VSS
+ wdn=0.5u wdp=0.5u wg=0.5u wnd=0.5u wfn=0.5u wfp=0.5u wkn=0.74u wkp=1.12u cw=0.3f

* ----------------------------------------------------------------------------
* Delay of HIT
* ----------------------------------------------------------------------------

XHBN hb  HIT VSS VSS sg13_lv_nmos w={wdn} l=0.13u
XHBP hb  HIT VDD VDD sg13_lv_pmos w={wdp} l=0.13u
XHDN hd  hb  VSS VSS sg13_lv_nmos w={wdn} l=0.13u
XHDP hd  hb  VDD VDD sg13_lv_pmos w={wdp} l=0.13u

* ----------------------------------------------------------------------------
* Latch control
* ----------------------------------------------------------------------------

XCEN1 ce  HIT VSS VSS sg13_lv_nmos w={wg} l=0.13u
XCEN2 ce  hd  VSS VSS sg13_lv_nmos w={wg} l=0.13u
XCEP1 cep HIT VDD VDD sg13_lv_pmos w={wg} l=0.13u
XCEP2 ce  hd  cep VDD sg13_lv_pmos w={wg} l=0.13u
XCBN  ceb ce  VSS VSS sg13_lv_nmos w={wg} l=0.13u
XCBP  ceb ce  VDD VDD sg13_lv_pmos w={wg} l=0.13u

* ----------------------------------------------------------------------------
* Latch of SHUT
* ----------------------------------------------------------------------------
* Clock devices sit next to lb, so that SHUT couples only into the stack
* nodes while the latch is closed.

* input clocked inverter
XINS ins  SHUT VSS VSS sg13_lv_nmos w={wg} l=0.13u
XINC lb   ce   ins VSS sg13_lv_nmos w={wg} l=0.13u
XIPS ips  SHUT VDD VDD sg13_lv_pmos w={wg} l=0.13u
XIPC lb   ceb  ips VDD sg13_lv_pmos w={wg} l=0.13u

* output inverter
XLN  l    lb   VSS VSS sg13_lv_nmos w={wg} l=0.13u
XLP  l    lb   VDD VDD sg13_lv_pmos w={wg} l=0.13u

* feedback clocked inverter
XFNS fns  l    VSS VSS sg13_lv_nmos w={wg} l=0.13u
XFNC lb   ceb  fns VSS sg13_lv_nmos w={wg} l=0.13u
XFPS fps  l    VDD VDD sg13_lv_pmos w={wg} l=0.13u
XFPC lb   ce   fps VDD sg13_lv_pmos w={wg} l=0.13u

* ----------------------------------------------------------------------------
* Metastability filter
* ----------------------------------------------------------------------------

XMFP f    lb   l   VDD sg13_lv_pmos w={wfp} l=0.13u
XMFN f    lb   VSS VSS sg13_lv_nmos w={wfn} l=0.13u

* ----------------------------------------------------------------------------
* Gate and driver
* ----------------------------------------------------------------------------

XNN1 n    hd   nn  VSS sg13_lv_nmos w={wnd} l=0.13u
XNN2 nn   f    VSS VSS sg13_lv_nmos w={wnd} l=0.13u
XNP1 n    hd   VDD VDD sg13_lv_pmos w={wnd} l=0.13u
XNP2 n    f    VDD VDD sg13_lv_pmos w={wnd} l=0.13u
XKN  CK   n    VSS VSS sg13_lv_nmos w={wkn} l=0.13u
XKP  CK   n    VDD VDD sg13_lv_pmos w={wkp} l=0.13u

* wiring
CWHB  hb  VSS {cw}
CWHD  hd  VSS {cw}
CWCE  ce  VSS {cw}
CWCB  ceb VSS {cw}
CWLB  lb  VSS {cw}
CWL   l   VSS {cw}
CWF   f   VSS {cw}
CWN   n   VSS {cw}
.ends
