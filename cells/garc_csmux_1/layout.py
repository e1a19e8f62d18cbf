# ============================================================================
# layout.py : garc_csmux_1 carry-select mux, CO = CI ? P : G
# ============================================================================

from garc import pcells, tech
from garc.frame import PIN_WIDTH, Slice
from garc.tech import rule

SITES = 8

# ----------------------------------------------------------------------------
# Devices (nm, um for PCell widths)
# ----------------------------------------------------------------------------
# Gates left to right: CI inverter, G-stack select (N CIb, P CI), G, P and
# P-stack select (N CI, P CIb). The mux and CI inverter share one strip per
# row; the output inverter overlaps its end region and is taller.

STRIP_X    = 275
STRIP      = dict(nf=5, sd="ccucuu", spans="0,0,0.275,0,0.40,0.38")
OUT_X      = 2920      # CO contacts under Metal2 track 7
N_Y        = 710
N_W        = 0.62
P_Y        = 2060
P_W        = 0.99
OUT_N_W    = 0.72
OUT_P_W    = 1.10

# ----------------------------------------------------------------------------
# Wiring bands (nm)
# ----------------------------------------------------------------------------

CI_LINE    = (220, 350)      # poly under the NMOS
CIB_LINE   = (3430, 3560)    # poly over the PMOS
CI_BRIDGE  = (3120, 3250)    # poly over the PMOS, inverter gate to G-stack select
CIB_TRACK  = (1170, 1330)    # Metal1 over the NMOS top, left part
X_LOW      = (1170, 1330)    # Metal1 over the NMOS top, right part
X_HIGH     = (2040, 2200)    # Metal1 over the PMOS bottom, right part
X_RISE     = (2470, 2630)
CIB_STRAP  = (250, 410)
PIN_ROW    = (1510, 1860)    # covers the access point y = 1.68 um
PIN_CONT   = 1680
SEL_CONT   = 1550            # lowest gap contact that clears the PMOS gate end
OUT_CONT   = (3150, 1690)


def build(path):
    s = Slice("garc_csmux_1", SITES)
    cell = s.cell

    # ------------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------------
    mn = pcells.place(cell, "sg13_lv_nmos", STRIP_X, N_Y, w=N_W, grow="low", **STRIP)
    mp = pcells.place(cell, "sg13_lv_pmos", STRIP_X, P_Y, w=P_W, **STRIP)
    on = pcells.place(cell, "sg13_lv_nmos", OUT_X, N_Y, w=OUT_N_W)
    op = pcells.place(cell, "sg13_lv_pmos", OUT_X, P_Y, w=OUT_P_W)

    g_inv, g_sel, g_g, g_p, g_cis = mn.gates
    g_out = on.gates[0]
    n_cib, n_vss, _, n_x, _, _ = mn.columns
    p_cib, p_vdd, _, p_x, _, _ = mp.columns
    on_vss, on_co = on.columns
    op_vdd, op_co = op.columns
    n_top = N_Y + round(N_W * 1000)
    p_top = P_Y + round(P_W * 1000)
    gap = (n_top + rule("Gat.c"), P_Y - rule("Gat.c"))

    # ------------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------------
    s.m1(n_vss[0], 0, n_vss[1], n_vss[3])
    s.m1(on_vss[0], 0, on_vss[1], on_vss[3])
    s.m1(p_vdd[0], p_vdd[2], p_vdd[1], tech.HEIGHT)
    s.m1(op_vdd[0], op_vdd[2], op_vdd[1], tech.HEIGHT)

    # ------------------------------------------------------------------------
    # Gate columns
    # ------------------------------------------------------------------------
    for gate in (g_inv, g_g, g_p):
        s.poly(gate[0], gap[0], gate[1], gap[1])
    s.poly(g_out[0], N_Y + round(OUT_N_W * 1000) + rule("Gat.c"), g_out[1], gap[1])

    # ------------------------------------------------------------------------
    # CI
    # ------------------------------------------------------------------------
    # CI and CIb pass the X drain column on poly, under the NMOS and over
    # the PMOS; the mux devices are kept short to leave room for the lines.
    s.poly(g_inv[0], CI_LINE[0], g_inv[1], N_Y)
    s.poly(g_cis[0], CI_LINE[0], g_cis[1], N_Y)
    s.poly(g_inv[0], CI_LINE[0], g_cis[1], CI_LINE[1])
    s.poly(g_inv[0], CI_BRIDGE[0], g_sel[1], CI_BRIDGE[1])

    x_ci = s.pin("CI", 1, *PIN_ROW)
    pcells.place(cell, "poly_contact", x_ci - 20, PIN_CONT, m1_w=0.16, m1_h=0.26, wired=True)

    # ------------------------------------------------------------------------
    # CIb
    # ------------------------------------------------------------------------
    # inverter output strap
    s.m1(n_cib[0], n_cib[3], n_cib[1], CIB_TRACK[1])
    s.m1(CIB_STRAP[0], CIB_TRACK[0], CIB_STRAP[1], p_cib[2] + rule("Cnt.a"))

    # G-stack select NMOS gate
    sel_x = (g_sel[0] + g_sel[1]) // 2
    s.poly(g_sel[0], n_top, g_sel[1], SEL_CONT)
    pcells.place(cell, "poly_contact", sel_x, SEL_CONT, m1_w=0.16, m1_h=0.26, wired=True)
    half = rule("Cnt.a") // 2
    s.m1(CIB_STRAP[0], CIB_TRACK[0], sel_x + half, CIB_TRACK[1])
    s.m1(sel_x - half, CIB_TRACK[0], sel_x + half, SEL_CONT + half + rule("M1.c1"))

    # P-stack select PMOS gate, by a line over the PMOS from beside the strip
    pad = (STRIP_X - 140, STRIP_X + 160)
    cont = ((pad[0] + pad[1]) // 2, p_top + 220)
    s.poly(pad[0], CI_BRIDGE[0], pad[1], CIB_LINE[1])
    s.poly(pad[0], CIB_LINE[0], g_cis[1], CIB_LINE[1])
    s.poly(g_cis[0], p_top, g_cis[1], CIB_LINE[1])
    pcells.place(cell, "poly_contact", *cont, m1_w=0.26, m1_h=0.16, wired=True)
    s.m1(cont[0] - PIN_WIDTH // 2, cont[1] - half, p_cib[1], cont[1] + half)
    s.m1(p_cib[0], p_cib[3], p_cib[1], cont[1] + half)

    # ------------------------------------------------------------------------
    # G and P
    # ------------------------------------------------------------------------
    for name, track in (("G", 3), ("P", 4)):
        x = s.pin(name, track, *PIN_ROW)
        pcells.place(cell, "poly_contact", x, PIN_CONT, m1_w=0.16, m1_h=0.26, wired=True)

    # ------------------------------------------------------------------------
    # X
    # ------------------------------------------------------------------------
    # The X drains join right of the P pin, which leaves the gap over their
    # column to the G and P pins.
    s.m1(n_x[0], n_x[3], n_x[1], X_LOW[1])
    s.m1(n_x[0], X_LOW[0], X_RISE[1], X_LOW[1])
    s.m1(p_x[0], X_HIGH[0], p_x[1], p_x[2])
    s.m1(p_x[0], X_HIGH[0], X_RISE[1], X_HIGH[1])
    s.m1(X_RISE[0], X_LOW[0], X_RISE[1], X_HIGH[1])
    pcells.place(cell, "poly_contact", *OUT_CONT)
    s.m1(X_RISE[0], OUT_CONT[1] - half, OUT_CONT[0], OUT_CONT[1] + half)

    # ------------------------------------------------------------------------
    # CO
    # ------------------------------------------------------------------------
    s.m1(on_co[0], on_co[3], on_co[1], op_co[2])
    s.pin("CO", 7, *PIN_ROW)

    return s.write(path)
