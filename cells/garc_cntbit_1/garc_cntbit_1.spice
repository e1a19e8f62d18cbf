* garc_cntbit_1 : toggle flip-flop with increment, Q <= Q xor T on CK rising, RST_N low clears
* ============================================================================
* garc_cntbit_1.spice : counter bit slice, transmission-gate master-slave
* ============================================================================

.subckt garc_cntbit_1 CK T RST_N Q VDD VSS

* clock buffers
XMN1  ckb   CK    VSS  VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP1  ckb   CK    VDD  VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMN2  cki   ckb   VSS  VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP2  cki   ckb   VDD  VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1

* toggle select, d = T ? s : x, where s = !Q and x = Q
XMN3  tb    T     VSS  VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP3  tb    T     VDD  VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMN4  d     T     s    VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP4  d     tb    s    VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMN5  d     tb    x    VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP5  d     T     x    VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1

* master, open while CK is low
XMN6  m     ckb   d    VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP6  m     cki   d    VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1

* master store, mb = !(m . RST_N)
XMN7  n7    m     VSS  VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMN8  mb    RST_N n7   VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP7  mb    m     VDD  VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMP8  mb    RST_N VDD  VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1

* master feedback, on while CK is high
XMN9  m     cki   n9   VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMN10 n9    mb    VSS  VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP9  m     ckb   p9   VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMP10 p9    mb    VDD  VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1

* slave, open while CK is high
XMN11 s     cki   mb   VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP11 s     ckb   mb   VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1

* slave store, x = !s
XMN12 x     s     VSS  VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP12 x     s     VDD  VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1

* slave feedback with clear, on while CK is low: s = !(x . RST_N)
XMN13 s     ckb   n13  VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMN15 n13   RST_N n14  VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMN14 n14   x     VSS  VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP13 s     cki   p13  VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMP14 p13   x     VDD  VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMP15 p13   RST_N VDD  VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1

* output
XMN16 Q     s     VSS  VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMP16 Q     s     VDD  VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1

.ends garc_cntbit_1
