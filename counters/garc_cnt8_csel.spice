* garc_cnt8_csel : tiled counter, schematic of slice instances
* ============================================================================
* garc_cnt8_csel.spice : schematic of the tiled counter garc_cnt8_csel
* ============================================================================
* Generated from its tiler description by: python3 -m garc.tiler build garc_cnt8_csel

.include "cells/garc_cntbit_1/garc_cntbit_1.spice"
.include "cells/garc_csmux_1/garc_csmux_1.spice"
.include "cells/garc_csprop_1/garc_csprop_1.spice"
.include "cells/garc_endtap_1/garc_endtap_1.spice"

.subckt garc_cnt8_csel CK RST_N Q[0] Q[1] Q[2] Q[3] Q[4] Q[5] Q[6] Q[7] VDD VSS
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
xtap5 S4 xtap5_L VDD VSS garc_endtap_1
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
xprop7 S7 Q[7] C1 xprop7_SO T7 VDD VSS garc_csprop_1
xtap9 xtap9_H xtap9_L VDD VSS garc_endtap_1
.ends garc_cnt8_csel
