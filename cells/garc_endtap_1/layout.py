# ============================================================================
# layout.py : garc_endtap_1 row end, ties and tie outputs
# ============================================================================

from garc import pcells
from garc.frame import Slice

SITES = 4


def build(path):
    s = Slice("garc_endtap_1", SITES)
    w = s.width

    # wells and substrate ties under the rails
    pcells.place(s.cell, "ptap", w // 2, 0, length=w / 1000, width=0.30, pitch=0.48)
    pcells.place(s.cell, "ntap", w // 2, 3780, length=w / 1000, width=0.30, pitch=0.48)

    # tie-low pull-down, gate on H
    mn = pcells.place(s.cell, "sg13_lv_nmos", 105, 550, w=0.50)
    gnd, low = mn.columns[0], mn.columns[1]
    s.m1(gnd[0], 0, gnd[1], gnd[3])

    # tie-high pull-up, gate on L
    mp = pcells.place(s.cell, "sg13_lv_pmos", 1005, 2100, w=0.60)
    high, vdd = mp.columns[0], mp.columns[1]
    s.m1(vdd[0], vdd[2], vdd[1], 3780)

    # H drives the pull-down gate from a contact in the gap
    ga = mn.gates[0]
    pad_a = (sum(ga) // 2, 1740)
    s.poly(ga[0], 1050, ga[1], pad_a[1])
    pcells.place(s.cell, "poly_contact", *pad_a)
    x_h = s.pin("H", 2, 1560, 2700)
    s.m1(pad_a[0] - 130, 1600, x_h, 1880)

    # L drives the pull-up gate from a contact beside the pull-down
    gb = mp.gates[0]
    pad_b = (sum(gb) // 2, 760)
    s.poly(gb[0], pad_b[1], gb[1], 2100)
    pcells.place(s.cell, "poly_contact", *pad_b)
    x_l = s.pin("L", 1, 415, 1100)
    s.m1(x_l, 680, pad_b[0], 840)

    return s.write(path)
