* garc_csmux_1 : carry-select mux, CO = CI ? P : G
* ============================================================================
* garc_csmux_1.spice : carry-select mux, inverting tristate pair and buffer
* ============================================================================

.subckt garc_csmux_1 CI P G CO VDD VSS
* CI inverter
XMNI CIB CI VSS VSS sg13_lv_nmos w=0.62u l=0.13u ng=1 m=1
XMPI CIB CI VDD VDD sg13_lv_pmos w=0.99u l=0.13u ng=1 m=1

* G path, on while CI is low
XMNG1 NG CIB VSS VSS sg13_lv_nmos w=0.62u l=0.13u ng=1 m=1
XMNG2 X G NG VSS sg13_lv_nmos w=0.62u l=0.13u ng=1 m=1
XMPG1 PG CI VDD VDD sg13_lv_pmos w=0.99u l=0.13u ng=1 m=1
XMPG2 X G PG VDD sg13_lv_pmos w=0.99u l=0.13u ng=1 m=1

* P path, on while CI is high
XMNP1 NP CI VSS VSS sg13_lv_nmos w=0.62u l=0.13u ng=1 m=1
XMNP2 X P NP VSS sg13_lv_nmos w=0.62u l=0.13u ng=1 m=1
XMPP1 PP CIB VDD VDD sg13_lv_pmos w=0.99u l=0.13u ng=1 m=1
XMPP2 X P PP VDD sg13_lv_pmos w=0.99u l=0.13u ng=1 m=1

* output inverter
XMNO CO X VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMPO CO X VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
.ends garc_csmux_1
