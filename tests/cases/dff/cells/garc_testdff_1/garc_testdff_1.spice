* garc_testdff_1 : test D flip-flop, Q = IQ, IQ <= D on CK rising, cleared by RST_N low
* ============================================================================
* garc_testdff_1.spice : clocked-inverter master and slave with clocked NANDs
* ============================================================================

.subckt garc_testdff_1 CK D RST_N Q VDD VSS
* clock inverters, CKB and CKI
XMNC1 CKB CK VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMPC1 CKB CK VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XMNC2 CKI CKB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMPC2 CKI CKB VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1

* master input clocked inverter, on while CK is low
XMNM1 NM1 CKB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMNM2 MB D NM1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMPM1 PM1 CKI VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XMPM2 MB D PM1 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1

* master node inverter
XMNM3 M MB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMPM3 M MB VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1

* master feedback clocked NAND of M and RST_N, on while CK is high
XMNM4 NM4 CKI VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMNM5 NM5 RST_N NM4 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMNM6 MB M NM5 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMPM4 PM4 CKB VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XMPM5 MB RST_N PM4 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XMPM6 MB M PM4 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1

* slave input clocked inverter, on while CK is high
XMNS1 NS1 CKI VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMNS2 SB M NS1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMPS1 PS1 CKB VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XMPS2 SB M PS1 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1

* slave node inverter
XMNS3 S SB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMPS3 S SB VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1

* slave feedback clocked NAND of S and RST_N, on while CK is low
XMNS4 NS4 CKB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMNS5 NS5 RST_N NS4 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMNS6 SB S NS5 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMPS4 PS4 CKI VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XMPS5 SB RST_N PS4 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XMPS6 SB S PS4 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1

* output inverter
XMNO Q SB VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XMPO Q SB VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1 m=1
.ends garc_testdff_1
