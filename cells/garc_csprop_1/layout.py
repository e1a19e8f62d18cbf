# ============================================================================
# layout.py : garc_csprop_1 carry-strength propagate slice
# ============================================================================

from garc import pcells
from garc.frame import Slice
from garc.tech import rule

SITES = 8

# ----------------------------------------------------------------------------
# Frame heights (nm)
# ----------------------------------------------------------------------------

N_Y, N_W   = 560, 0.70          # NMOS Activ bottom and width
P_Y, P_W   = 2200, 0.98         # PMOS Activ bottom and width
LOW        = (1400, 1560)       # Metal1 line above the NMOS
CONTACT_UP = 1900               # lower edge of the upper poly contacts


def build(path):
    s = Slice("garc_csprop_1", SITES)
    w = s.width

    def mirror(x0, x1):
        return w - x1, w - x0

    # transistor strips, the right half mirrors the left
    nl = pcells.place(s.cell, "sg13_lv_nmos", 110, N_Y, w=N_W, nf=3, sd="c1uc")
    nr = pcells.place(s.cell, "sg13_lv_nmos", w - 1740, N_Y, w=N_W, nf=3, sd="cu1c")
    pl = pcells.place(s.cell, "sg13_lv_pmos", 110, P_Y, w=P_W, nf=3, sd="c1cu", anchor="high")
    pr = pcells.place(s.cell, "sg13_lv_pmos", w - 1940, P_Y, w=P_W, nf=3, sd="1c1c", anchor="high")
    s.box("Activ", pl.width + 110, P_Y, w - 1940, P_Y + pl.height)

    o1, q, si1 = nl.gates
    si2, c, o2 = nr.gates
    top_n, bottom_p = N_Y + nl.height, P_Y - rule("Gat.c")
    cut, pad = rule("Cnt.a"), rule("Cnt.d")

    # supplies
    for column in (nl.columns[1], nr.columns[2]):
        s.m1(column[0], 0, column[1], column[3])
    for column in (pl.columns[1], pr.columns[0], pr.columns[2]):
        s.m1(column[0], column[2], column[1], 3780)

    # outputs SO and T on the end straps
    s.pin("SO", 0, nl.columns[0][2], pl.columns[0][3])
    s.pin("T", 7, nr.columns[3][2], pr.columns[3][3])

    # gates running through the gap
    for gate in (o1, q, o2, c):
        s.poly(gate[0], top_n, gate[1], bottom_p)

    # internal nodes: NMOS drain, PMOS drain and inverter input
    for nmos_col, pmos_col, gate, side in ((nl.columns[3], pl.columns[2], o1, 1),
                                           (nr.columns[0], pr.columns[1], o2, -1)):
        cx = gate[1] - 30 if side > 0 else gate[0] + 30 - cut
        pcells.place(s.cell, "poly_contact", cx + cut // 2, sum(LOW) // 2, m1_w=0.16, m1_h=0.26, wired=True)
        s.poly(min(gate[0], cx - pad), LOW[0] - pad, max(gate[1], cx + cut + pad), LOW[1] + pad)
        s.m1(nmos_col[0], nmos_col[2], nmos_col[1], LOW[1])
        s.m1(pmos_col[0], LOW[0], pmos_col[1], pmos_col[3])
        s.m1(min(cx, nmos_col[0]), LOW[0], max(cx + cut, nmos_col[1]), LOW[1])

    # inputs Q and C: upper contact beside the pin bar
    for gate, track, side in ((q, 1, 1), (c, 6, -1)):
        x = s.pin("Q" if side > 0 else "C", track, CONTACT_UP - 110, 2300)
        cx = x + 130 if side > 0 else x - 130 - cut
        pcells.place(s.cell, "poly_contact", cx + cut // 2, CONTACT_UP + cut // 2, m1_w=0.16, m1_h=0.26, wired=True)
        s.poly(min(gate[0], cx - pad), CONTACT_UP - pad, max(gate[1], cx + cut + pad), CONTACT_UP + cut + pad)

    # carry strength SI: one poly net bridging both halves
    bridge = (CONTACT_UP - pad, CONTACT_UP - pad + rule("Gat.a"))
    s.poly(si1[0], bridge[0], si2[1], bridge[1])
    s.poly(si1[0], top_n, si1[1], bridge[1])
    s.poly(si2[0], top_n, si2[1], bridge[1])
    for gate in (pl.gates[2], pr.gates[0]):
        s.poly(gate[0], bridge[0], gate[1], bottom_p)
    x = s.pin("SI", 3, LOW[1] + rule("M1.b"), 2300)
    pcells.place(s.cell, "poly_contact", x, CONTACT_UP + cut // 2, m1_w=0.26, m1_h=0.36)

    return s.write(path)
