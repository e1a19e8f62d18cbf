* garc_testicg_1 : test clock gate, CK = HIT & latched SHUT
* ============================================================================
* garc_testicg_1.spice : clocked-inverter latch, NAND and inverter
* ============================================================================

.subckt garc_testicg_1 HIT SHUT CK VDD VSS
* HIT inverter
XMNH HITB HIT VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMPH HITB HIT VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1

* input clocked inverter, on while HIT is low
XMNI1 NI HITB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMNI2 LB SHUT NI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMPI1 PI HIT VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XMPI2 LB SHUT PI VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1

* latch node inverter
XMNL L LB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMPL L LB VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1

* feedback clocked inverter, on while HIT is high
XMNF1 NF HIT VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMNF2 LB L NF VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMPF1 PF HITB VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XMPF2 LB L PF VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1

* NAND of HIT and the latch node
XMNN1 NN HIT VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
XMNN2 N L NN VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
XMPN1 N HIT VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XMPN2 N L VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1

* output inverter
XMNO CK N VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XMPO CK N VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1 m=1
.ends garc_testicg_1
