* nokit_row4 : made-up 4-bit row
* ============================================================================
* row.spice : capacitor row with the nets the bench presets
* ============================================================================

.subckt nokit_row4 CK RST_N Q[0] Q[1] Q[2] Q[3]
+ VDD VSS
C0 CK VSS 20f
C1 xbit0_s xbit0_x 1f
C2 xbit1_s xbit1_x 1f
C3 xbit2_s xbit2_x 1f
C4 xbit3_s xbit3_x 1f
R0 Q[0] VSS 1meg
R1 Q[1] VSS 1meg
R2 Q[2] VSS 1meg
R3 Q[3] VSS 1meg
.ends nokit_row4
