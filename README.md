# garc slice library for IHP SG13G2

garc is a full-custom library of row cells ("slices") for per-pixel hit
counters in IHP SG13G2 at 1.2 V. A counter is one standard-cell row of
abutting slices: one bit slice and one carry-strength propagate slice for each
counter bit, a carry-select mux for each block of four bits, and row ends that
hold the well and substrate ties. The carry chain and the carry-strength chain
run on fixed tracks, and the increment logic follows the carry-select adder
with ripple-computed carry strength of *Design of Adiabatic Logic Based Low
Power Carry Select Adder* (section II). Every slice is also an ordinary row
cell on the kit's CoreSite, so the same slices can be placed and routed by
OpenROAD beside the kit's own cells.

## 1 Set-up and checks

Two commands set up and check the library on a fresh machine with the tools
of section 5 on the PATH. The first builds the Python environment, the
layouts and the views. The second runs the unit tests and every sign-off run.

```
make
make check
```

The library is signed off by the `signoff` command. Only a run whose last line
reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing
item stands in `signoff/pending` with its reason. CI prints that list at its
end, and `make pending` prints it while working.

## 2 Cells

The slices built so far are listed below. Widths are whole CoreSites of
0.48 um, and every slice is 3.78 um high.

| Cell | Function | Pins | Width | Ceiling |
|---|---|---|---|---|
| garc_csprop_1 | carry-strength propagate: SO = SI · Q, T = C · SI | SI, Q, C, SO, T | 3.84 um (8 sites) | 4.80 um |
| garc_csmux_1 | block carry-select: CO = CI ? P : G | CI, P, G, CO | 3.84 um (8 sites) | 4.80 um |
| garc_endtap_1 | row end: NWell and substrate ties, tie-high H, tie-low L | H, L | 1.92 um (4 sites) | 2.40 um |

The bit slice garc_cntbit_1, the hit latch garc_hitlatch_1, the PFAL slices,
the register garc_dbit_1 and the tiled counters are not built yet. Each has a
row in `signoff/pending`.

## 3 Physical conventions

All slices share the row frame of the kit's CoreSite, so slices and kit cells
share rows.

| Item | Value |
|---|---|
| rails | VSS and VDD on Metal1, 0.44 um wide, centred on the bottom and top edges |
| NWell | y = 1.75 um to 4.17 um, 0.24 um past each side edge, as in the kit's fill cells |
| ties | only in garc_endtap_1, under the rails, with contacts on the 0.48 um site grid |
| devices | sg13_lv_nmos and sg13_lv_pmos, L = 0.13 um, drawn by the library's PCells |
| slice wiring | GatPoly and Metal1; no Metal2 inside a slice |
| signal pins | a Metal1 bar 0.26 um wide centred on a vertical Metal2 track at x = 0.24 + 0.48 k um |
| access points | on a Metal1 track y = 0.42 k um, k = 2 to 7 |
| chain pins | SI and SO, CI and CO at least two Metal2 tracks apart |

The pin tracks of the built slices are given below.

| Cell | Metal2 track k of each pin |
|---|---|
| garc_csprop_1 | SO 0, Q 1, SI 3, C 6, T 7 |
| garc_csmux_1 | CI 1, G 3, P 4, CO 7 |
| garc_endtap_1 | L 1, H 2 |

## 4 Views

Each view is built from its source. Layouts are written into `build/` and are
not committed; LEF abstracts are written from the built layouts and committed,
and sign-off compares the committed LEF with the rebuilt one.

| View | Source | Location |
|---|---|---|
| schematic | hand-written SPICE subcircuit | `cells/NAME/NAME.spice` |
| layout | Python generator on klayout.db and the library's PCells | `cells/NAME/layout.py`, built into `build/gds/` |
| LEF | `python3 -m garc.lef`, from the built layout | `lef/` |
| Verilog | behavioural model | `cells/NAME/NAME.v` |
| kit rules | layer numbers and rule values with the kit's rule names | `tech/sg13g2.toml` |
| PCells | transistors, contacts, Via1, NWell and substrate ties | `garc/pcells/` |

`make lef-commit` copies the rebuilt LEF files into `lef/` after a layout
change.

## 5 Tools

The library needs the following tools on the PATH: `signoff` (the project's
sign-off), KLayout, Magic, Netgen, ngspice, OpenSTA and Yosys, as used by
`signoff`, and Python 3.11 with `venv`. The PDK is read from `$PDK_ROOT`
(ihp-sg13g2). `make` installs the Python packages of `requirements.txt` into
`build/venv`. CI runs `.ci/run`, which installs the missing Debian packages,
runs both commands of section 1, prints the time of each stage and prints
`signoff/pending`.
