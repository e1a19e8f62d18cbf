* proposal3.spice : hit latch, third proposal
* ============================================================================
* proposal3.spice : hit latch, third proposal for review
* ============================================================================
* SHUT is held by a clocked-inverter latch (lb, l) that is open while HIT is
* low and closes on HIT rising, with the feedback switched on as the input
* switches off. The loop is sized P-heavy so that it balances near 0.57 V at
* ss, above the switching point of the small inverter g, so g and CK stay low
* while the latch hangs and CK can only rise late, never start and be cut.
* CK = HIT . g through a NAND with HIT next to its output and an inverter of
* five PMOS and four NMOS fingers. The weak HIT pull-up of the NAND delays
* CK's fall on purpose, which lengthens the CK pulse by about 90 ps.
*
* 20 devices, 29 fingers: 15 NMOS and 14 PMOS gate columns. At the kit's
* density (sg13g2_lgcp_1 and sg13g2_buf_4 hold 10 and 6 columns in 15 and 8
* sites) that is 20 to 23 sites, 9.6 um to 11.0 um, against the ceiling of
* 20 sites. At the density of garc_cntbit_1 (16 columns in 33 sites) it
* would be about 31 sites. Diffusion areas assume a contacted strip of
* 0.34 um on each side of every finger; each inner node carries 0.5 fF and n
* 1 fF of wiring in place of a layout not yet drawn.

.subckt garc_hitlatch_1 HIT SHUT CK VDD VSS

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------

XHBN  hb   HIT   VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ad=0.1700p as=0.1700p pd=1.68u ps=1.68u
XHBP  hb   HIT   VDD  VDD  sg13_lv_pmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u

* ----------------------------------------------------------------------------
* Latch of SHUT
* ----------------------------------------------------------------------------
* The clock devices sit next to lb, so that SHUT reaches only the stack
* nodes while the latch is closed.

* input, lb = !SHUT while HIT is low
XINS  ins  SHUT  VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XINC  lb   hb    ins  VSS  sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XIPS  ips  SHUT  VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XIPC  lb   HIT   ips  VDD  sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u

* forward, l = !lb
XI1N  l    lb    VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ad=0.1700p as=0.1700p pd=1.68u ps=1.68u
XI1P  l    lb    VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u

* feedback, lb = !l while HIT is high
XFNS  fns  l     VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XFNC  lb   HIT   fns  VSS  sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XFPS  fps  l     VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XFPC  lb   hb    fps  VDD  sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u

* ----------------------------------------------------------------------------
* Gate and driver
* ----------------------------------------------------------------------------

* g = !lb, switching below the balance of the latch
XGN   g    lb    VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ad=0.1700p as=0.1700p pd=1.68u ps=1.68u
XGP   g    lb    VDD  VDD  sg13_lv_pmos w=0.50u l=0.13u ad=0.1700p as=0.1700p pd=1.68u ps=1.68u

* n = !(HIT . g)
XG1   n    HIT   gm   VSS  sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2516p as=0.5032p pd=2.16u ps=4.32u
XG2   gm   g     VSS  VSS  sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2516p as=0.5032p pd=2.16u ps=4.32u
XG3   n    HIT   VDD  VDD  sg13_lv_pmos w=0.85u l=0.13u ad=0.2890p as=0.2890p pd=2.38u ps=2.38u
XG4   n    g     VDD  VDD  sg13_lv_pmos w=0.50u l=0.13u ad=0.1700p as=0.1700p pd=1.68u ps=1.68u

* CK = !n
XKN   CK   n     VSS  VSS  sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=0.5032p as=0.7548p pd=4.32u ps=6.48u
XKP   CK   n     VDD  VDD  sg13_lv_pmos w=5.60u l=0.13u ng=5 ad=0.7616p as=1.5232p pd=5.84u ps=11.68u

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------

CWHB  hb   VSS  0.50f
CWLB  lb   VSS  0.50f
CWL   l    VSS  0.50f
CWG   g    VSS  0.50f
CWGM  gm   VSS  0.50f
CWN   n    VSS  1.00f
CWIN  ins  VSS  0.25f
CWIP  ips  VSS  0.25f
CWFN  fns  VSS  0.25f
CWFP  fps  VSS  0.25f
.ends
