* garc_endtap_1 : row end with ties, tie-high H and tie-low L
* ============================================================================
* garc_endtap_1.spice : row end, NWell and substrate ties, H and L
* ============================================================================

.subckt garc_endtap_1 H L VDD VSS
XMP H L VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XMN L H VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends garc_endtap_1
