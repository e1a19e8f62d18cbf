* garc_cnt16_csel : tiled counter, schematic of slice instances
* ============================================================================
* garc_cnt16_csel.spice : schematic of the tiled counter garc_cnt16_csel
* ============================================================================
* Generated from its tiler description by: python3 -m garc.tiler build garc_cnt16_csel

.include "cells/garc_cntbit_1/garc_cntbit_1.spice"
.include "cells/garc_csmux_1/garc_csmux_1.spice"
.include "cells/garc_csprop_1/garc_csprop_1.spice"
.include "cells/garc_endtap_1/garc_endtap_1.spice"

.subckt garc_cnt16_csel CK RST_N Q[0] Q[1] Q[2] Q[3] Q[4] Q[5] Q[6] Q[7] Q[8] Q[9] Q[10] Q[11] Q[12] Q[13] Q[14] Q[15] VDD VSS
xtap0 C0 xtap0_L VDD VSS garc_endtap_1
xtap1 S0 L0 VDD VSS garc_endtap_1
xbit0 CK T0 RST_N Q[0] VDD VSS garc_cntbit_1
xprop0 S0 Q[0] C0 S1 T0 VDD VSS garc_csprop_1
xtap2 xtap2_H xtap2_L VDD VSS garc_endtap_1
xbit1 CK T1 RST_N Q[1] VDD VSS garc_cntbit_1
xprop1 S1 Q[1] C0 S2 T1 VDD VSS garc_csprop_1
xtap3 xtap3_H xtap3_L VDD VSS garc_endtap_1
xbit2 CK T2 RST_N Q[2] VDD VSS garc_cntbit_1
xprop2 S2 Q[2] C0 S3 T2 VDD VSS garc_csprop_1
xtap4 xtap4_H xtap4_L VDD VSS garc_endtap_1
xbit3 CK T3 RST_N Q[3] VDD VSS garc_cntbit_1
xprop3 S3 Q[3] C0 P0 T3 VDD VSS garc_csprop_1
xmux0 C0 P0 L0 C1 VDD VSS garc_csmux_1
xtap5 S4 L1 VDD VSS garc_endtap_1
xbit4 CK T4 RST_N Q[4] VDD VSS garc_cntbit_1
xprop4 S4 Q[4] C1 S5 T4 VDD VSS garc_csprop_1
xtap6 xtap6_H xtap6_L VDD VSS garc_endtap_1
xbit5 CK T5 RST_N Q[5] VDD VSS garc_cntbit_1
xprop5 S5 Q[5] C1 S6 T5 VDD VSS garc_csprop_1
xtap7 xtap7_H xtap7_L VDD VSS garc_endtap_1
xbit6 CK T6 RST_N Q[6] VDD VSS garc_cntbit_1
xprop6 S6 Q[6] C1 S7 T6 VDD VSS garc_csprop_1
xtap8 xtap8_H xtap8_L VDD VSS garc_endtap_1
xbit7 CK T7 RST_N Q[7] VDD VSS garc_cntbit_1
xprop7 S7 Q[7] C1 P1 T7 VDD VSS garc_csprop_1
xmux1 C1 P1 L1 C2 VDD VSS garc_csmux_1
xtap9 S8 L2 VDD VSS garc_endtap_1
xbit8 CK T8 RST_N Q[8] VDD VSS garc_cntbit_1
xprop8 S8 Q[8] C2 S9 T8 VDD VSS garc_csprop_1
xtap10 xtap10_H xtap10_L VDD VSS garc_endtap_1
xbit9 CK T9 RST_N Q[9] VDD VSS garc_cntbit_1
xprop9 S9 Q[9] C2 S10 T9 VDD VSS garc_csprop_1
xtap11 xtap11_H xtap11_L VDD VSS garc_endtap_1
xbit10 CK T10 RST_N Q[10] VDD VSS garc_cntbit_1
xprop10 S10 Q[10] C2 S11 T10 VDD VSS garc_csprop_1
xtap12 xtap12_H xtap12_L VDD VSS garc_endtap_1
xbit11 CK T11 RST_N Q[11] VDD VSS garc_cntbit_1
xprop11 S11 Q[11] C2 P2 T11 VDD VSS garc_csprop_1
xmux2 C2 P2 L2 C3 VDD VSS garc_csmux_1
xtap13 S12 xtap13_L VDD VSS garc_endtap_1
xbit12 CK T12 RST_N Q[12] VDD VSS garc_cntbit_1
xprop12 S12 Q[12] C3 S13 T12 VDD VSS garc_csprop_1
xtap14 xtap14_H xtap14_L VDD VSS garc_endtap_1
xbit13 CK T13 RST_N Q[13] VDD VSS garc_cntbit_1
xprop13 S13 Q[13] C3 S14 T13 VDD VSS garc_csprop_1
xtap15 xtap15_H xtap15_L VDD VSS garc_endtap_1
xbit14 CK T14 RST_N Q[14] VDD VSS garc_cntbit_1
xprop14 S14 Q[14] C3 S15 T14 VDD VSS garc_csprop_1
xtap16 xtap16_H xtap16_L VDD VSS garc_endtap_1
xbit15 CK T15 RST_N Q[15] VDD VSS garc_cntbit_1
xprop15 S15 Q[15] C3 xprop15_SO T15 VDD VSS garc_csprop_1
xtap17 xtap17_H xtap17_L VDD VSS garc_endtap_1
.ends garc_cnt16_csel
