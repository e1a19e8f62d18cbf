* nokit standard cells : made-up library netlist of three cells
* ============================================================================
* nokit.spice : one file for every cell, as a kit ships it
* ============================================================================

* Cell name: nokit_antenna_1
.subckt nokit_antenna_1 A VDD VSS
XD0 VSS A dnokit l=780n w=780n m=1
.ends

* Cell name: nokit_and2_10
.subckt nokit_and2_10 X A B C VDD VSS
XN0 X A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends

* Cell name: nokit_and2_1
.subckt nokit_and2_1 X A B VDD VSS
XN0 net1 A net2 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XN1 net2 B VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP0 net1 A VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XP1 net1 B VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XN2 X net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP2 X net1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
