* garc_csprop_1 : carry-strength propagate, SO = SI.Q and T = C.SI
* ============================================================================
* garc_csprop_1.spice : carry-strength propagate slice
* ============================================================================

.subckt garc_csprop_1 SI Q C SO T VDD VSS

* SO = SI . Q
XMN1 n1  Q  VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XMN2 so_b SI n1 VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XMP1 so_b Q  VDD VDD sg13_lv_pmos w=0.98u l=0.13u ng=1 m=1
XMP2 so_b SI VDD VDD sg13_lv_pmos w=0.98u l=0.13u ng=1 m=1
XMN3 SO  so_b VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XMP3 SO  so_b VDD VDD sg13_lv_pmos w=0.98u l=0.13u ng=1 m=1

* T = C . SI
XMN4 n2  C  VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XMN5 t_b SI n2 VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XMP4 t_b C  VDD VDD sg13_lv_pmos w=0.98u l=0.13u ng=1 m=1
XMP5 t_b SI VDD VDD sg13_lv_pmos w=0.98u l=0.13u ng=1 m=1
XMN6 T   t_b VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XMP6 T   t_b VDD VDD sg13_lv_pmos w=0.98u l=0.13u ng=1 m=1

.ends garc_csprop_1
