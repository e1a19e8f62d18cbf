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
of section 8 on the PATH. The first builds the Python environment, the
layouts, the extracted netlists, the Liberty files, the Verilog models, the
tiled counters and the routed block. The second runs the unit tests, the
second-simulation checks of section 5, the comparison with the kit cells, the
checks of the routed block and the sign-off runs, `signoff/slices.toml` for
the slices, `signoff/counters.toml` for the tiled counters and
`signoff/kitcells.toml` for two kit cells (section 5.1).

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
| garc_cntbit_1 | toggle flip-flop with increment: on CK rising Q becomes Q xor T; RST_N low clears Q at once | CK, T, RST_N, Q | 15.84 um (33 sites) | 16.80 um |
| garc_csprop_1 | carry-strength propagate: SO = SI · Q, T = C · SI | SI, Q, C, SO, T | 3.84 um (8 sites) | 4.80 um |
| garc_csmux_1 | block carry-select: CO = CI ? P : G | CI, P, G, CO | 3.84 um (8 sites) | 4.80 um |
| garc_endtap_1 | row end: NWell and substrate ties, tie-high H, tie-low L | H, L | 1.92 um (4 sites) | 2.40 um |

The bit slice garc_cntbit_1 is 33 sites wide, 2 sites over its target of 31
and 2 under its ceiling of 35 (section 4 gives how it is drawn). The hit latch
garc_hitlatch_1 has its behavioural model and its `char.toml` in
`cells/garc_hitlatch_1/`. Its first circuit was worked through with ngspice
cases at ss and tt and failed (cases H1 to H7 of `doc/design_review.rst`), and
so did a second one (cases J1 to J7). A third circuit is kept in
`tests/cases/hitlatch_review/proposal3.spice`, with its figures in
`results3.md` there, and its review is recorded in section 11 of
`doc/design_review.rst`. It has no schematic, layout or Liberty yet. The
shutter bench that is to judge it against the kit's clock gate is described
in section 6.5. The PFAL slices and the register garc_dbit_1 are not built yet. Each
of these has a row in `signoff/pending`. The tiled counters built from the
slices are described in section 6.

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
| garc_cntbit_1 | CK 2, RST_N 12, T 29, Q 32 |
| garc_csprop_1 | SO 0, Q 1, SI 3, C 6, T 7 |
| garc_csmux_1 | CI 1, G 3, P 4, CO 7 |
| garc_endtap_1 | L 1, H 2 |

## 4 Views

Each view is built from its source. Layouts and extracted netlists are written
into `build/` and are not committed. LEF abstracts, Liberty files and the
Verilog models with delays are committed, and sign-off compares each with the
one just rebuilt.

| View | Source | Location |
|---|---|---|
| schematic | hand-written SPICE subcircuit | `cells/NAME/NAME.spice` |
| layout | Python generator on klayout.db and the library's PCells | `cells/NAME/layout.py`, built into `build/gds/` |
| LEF | `python3 -m garc.lef`, from the built layout | `lef/` |
| extracted netlist | `signoff extract`, from the built layout | `build/extracted/` |
| Liberty | `python3 -m garc.char`, from the extracted netlist | `lib/` |
| behavioural Verilog | hand-written model | `cells/NAME/NAME.v` |
| Verilog with delays | `python3 -m garc.char.verilog`, from the behavioural model and the committed Liberty | `verilog/` |
| output functions | Liberty function of each output, read by the characteriser | `cells/NAME/char.toml` |
| kit rules | layer numbers and rule values with the kit's rule names | `tech/sg13g2.toml` |
| PCells | transistors, contacts, Via1, NWell and substrate ties | `garc/pcells/` |
| counter description | `python3 -m garc.tiler describe`, from the track table and the drawn slices | `counters/NAME.toml` |
| counter layout | `python3 -m garc.tiler build`, from the description | `build/counters/NAME.gds` |
| counter LEF and schematic | `python3 -m garc.tiler build`, from the description | `counters/NAME.lef`, `counters/NAME.spice` |
| counter model | hand-written behavioural Verilog | `counters/NAME.v` |

The bit slice is too dense for the style of the other slices, whose generators
write out the coordinates of each wire. It is routed on a grid instead. Its
`layout.py` places the transistors in strips with `garc/strips.py`, on a
routing grid of 85 nm with every gate and every source or drain contact on a
grid line, and draws the wiring of `cells/garc_cntbit_1/wiring.toml`. That
file is written by `python3 -m garc.route garc_cntbit_1` from the placement.
The router works on Metal1 and GatPoly joined by poly contacts. It routes
every net by shortest paths and raises the price of crowded grid nodes from
pass to pass until no two nets come closer than the kit's spacing allows
(negotiated congestion). It keeps poly clear of the rail ties of kit cells in
the rows above and below, and Metal1 lines 0.22 um from the rails (M1.e). It
makes no random choice, and a second run gave the same file. The run that
wrote the committed file cleared the crowding at pass 77 of at most 120, in 49
s. It is not run by `make`.

After a change, `make lef-commit`, `make lib-commit` and `make
verilog-commit` copy the rebuilt views into `lef/`, `lib/` and `verilog/`. The
Verilog models take their delays from the committed Liberty, so `make
lib-commit` comes first.

## 5 Characterisation

The characteriser simulates the netlist that `signoff extract` writes, with
the kit's ngspice models, at the corners of the sign-off specification. The
kit's own Liberty files at the same conditions serve as the reference.

| Corner | Models | VDD | Temperature | Library |
|---|---|---|---|---|
| tt | mos_tt | 1.20 V | 25 C | `lib/garc_tt_1p20V_25C.lib` |
| ss | mos_ss | 1.08 V | 125 C | `lib/garc_ss_1p08V_125C.lib` |

Delay and slew tables use the kit's 7 by 7 grid, with input slews of 0.0186
ns to 2.5074 ns and loads of 0.001 pF to 0.3 pF. Delays are measured from 50 %
to 50 % of VDD, and slews from 20 % to 80 % with a derating of 1. The input is
a straight ramp whose full swing takes the slew divided by 0.6. Each ngspice
run covers every grid point of one arc in one state of the other inputs, and
takes the rise and the fall from one transient with a single thread. The runs
are spread over one worker per available core, and the command prints the
number of runs and the core-minutes of each cell and corner.

A flip-flop slice states its storage in the `[ff]` table of its `char.toml`,
in the form of Liberty's ff group, and its outputs as functions of the state.
The table of garc_cntbit_1 is given below.

| Key | garc_cntbit_1 |
|---|---|
| `state` | IQ and its inverse IQN |
| `clocked_on` | CK, rising edge |
| `next_state` | IQ ^ T |
| `clear` | !RST_N |
| `output.Q` | IQ |

From this table the characteriser finds every state of inputs and stored
level that the cell reaches from power-up, where the clear holds the level at
0. A flip-flop run first walks the shortest path of single input moves to each
start state it needs and writes the node voltages there. Every point of the
run then starts from the operating point held at those voltages, so that no
point walks the path again. The runs of garc_cntbit_1 at one corner are listed
below.

A constraint search also starts each state from the path of a counting
flip-flop, where that path differs from the shortest one. The floating nodes of
the clocked feedback stacks keep the charge that the last edges left there, so
a bit that counted can need more time than one just released from reset. On
such a path the last clock edge turned the stored level over, and the clear is
asserted after it only in a state that holds the clear. For garc_cntbit_1 this
gives a second start to each of the 8 states with Q low, for example CK high
with Q low reached through the clock edge that turned Q from 1 to 0, or RST_N
low after a count. A state with Q high is reached through such an edge by its
shortest path already and has one start. A clock gate has one start per
state, since its latch follows the enable whenever the clock is low.

| Run | Content |
|---|---|
| `CK-edges` | CK rises, falls and rises again from Q low with T high, at every grid point, so Q rises on the first rise and falls on the second with no other input moved |
| `RST_N-clear-*` | RST_N falls from Q high at every grid point, one run for each state of CK and T |
| `CK-pulses`, `T-pulses`, `RST_N-pulses` | the pin rises and falls at every slew and the least load, from every state in which it is low |
| `leakage` | the operating point of every reachable state |
| `setup-T-*`, `hold-T-*`, `recovery-*`, `removal-*`, `pulse-*` | every start state, from each of its paths, and grid point of one constraint and edge |

On its extracted netlist, `make lib` took these 18 runs at each corner, 4.39
core-minutes at tt and 4.05 at ss, on 8 workers with the other three slices
(70 runs in all, 11.58 core-minutes, 1.51 minutes wall time), on the commit
that added the second start of each state. The leakage run
starts two ngspice processes, one that walks to the states and one that finds
their operating points.

The clock run is planned from `next_state` and the stored level, so that
every output rises on one clock edge and falls on a later one in the same
transient. It starts with the clock low in a state where `next_state` differs
from the stored level, and the clock rises, falls and rises again. Between
the fall and the second rise the other inputs move one at a time, with the
fewest moves after which `next_state` differs from the new stored level and
the clear released after each move. Each such move is a ramp at the slew of
the grid point in a window of the same length as a clock edge. The outputs
must stand through it, and no figure is taken from it. Of the runs that
qualify, the one with the fewest edges is taken, then the one with the
fewest outputs high at the start, then the one that stores 0. A cell is
refused with an error when no input levels give both edges, as with a
`next_state` of IQ or a constant, or when an output does not follow the
stored level. The clock runs of three forms are given below.

| Form | `next_state` | Start | Edges of `CK-edges` |
|---|---|---|---|
| garc_cntbit_1 | IQ ^ T | CK low, T high, Q low | CK rises, CK falls, CK rises |
| D flip-flop | D | CK low, D high, Q low | CK rises, CK falls, D falls, CK rises |
| D flip-flop with enable | D & EN \| IQ & !EN | CK low, D and EN high, Q low | CK rises, CK falls, D falls, CK rises |

A test D flip-flop with an active-low clear (garc_testdff_1) is kept in
`tests/cases/dff/` with its `char.toml`, behavioural model, a LEF that gives
its size, and a schematic of clocked-inverter master and slave latches whose
feedback gates are clocked NANDs with RST_N. The command below characterises
it on its schematic. It took 18 runs at each corner (9.30 core-minutes, 1.62
minutes wall time on 6 workers that shared the machine with other jobs), and
its CK to Q arc carries cell_rise, rise_transition, cell_fall and
fall_transition at both corners.

```
build/venv/bin/python -m garc.char --root tests/cases/dff --netlists tests/cases/dff/cells/garc_testdff_1 \
    --lef tests/cases/dff/lef --out build/dff/lib --runs build/dff/char garc_testdff_1
```

A clock-gating slice states its latch in the `[icg]` table of its
`char.toml`, in the form of Liberty's integrated clock-gating cell. The
characteriser accepts the kind `latch_posedge` alone, in which a latch open
while the clock is low holds the enable and the out is the clock and the
latched enable. The cell must have the clock and the enable as its only inputs
and the out as its only output. The out's function follows from the table, so
`char.toml` has no `[output]` table for it. The keys are given below.

| Key | Meaning | Example |
|---|---|---|
| `kind` | form of the gate | `latch_posedge` |
| `clock` | clock input | `HIT` |
| `enable` | enable input, latched while the clock is high | `SHUT` |
| `out` | gated clock output, `clock & state` | `CK` |
| `state` | the latched enable and its inverse | `["IQ", "IQN"]` |

Its Liberty cell carries `clock_gating_integrated_cell : "latch_posedge"`, a
latch group with the enable `!clock` and the data_in of the enable pin, the
clock pin with `clock` and `clock_gate_clock_pin`, the enable pin with
`clock_gate_enable_pin` and its setup_rising and hold_rising groups against
the clock, and the out pin with `clock_gate_out_pin` and the state_function
`clock & state`. The out has one combinational positive_unate arc from the
clock. The runs of a clock gate at one corner are listed below, with the pin
names of garc_hitlatch_1.

| Run | Content |
|---|---|
| `HIT-edges` | HIT rises and falls with SHUT high, so CK pulses, at every grid point |
| `HIT-edge-HIT1SHUT0IQ1` | HIT falls after SHUT fell while HIT was high, at every grid point |
| `HIT-pulses`, `SHUT-pulses` | the pin rises and falls at every slew and the least load, from every state in which it is low, CK held low with SHUT low among them |
| `leakage` | the operating point of each of the 6 reachable states |
| `setup-SHUT-*`, `hold-SHUT-*`, `pulse-HIT-*` | every start state and grid point of one constraint and edge |

A test gate of the same form, a clocked-inverter latch with a NAND and an
inverter, is kept in `tests/cases/icg/` with its `char.toml`, behavioural
model, a LEF that gives its size, and a models sign-off configuration on its
schematic. The commands below characterise it and judge it.

```
build/venv/bin/python -m garc.char --root tests/cases/icg --netlists tests/cases/icg/cells/garc_testicg_1 \
    --lef tests/cases/icg/lef --out build/icg/lib --runs build/icg/char garc_testicg_1
build/venv/bin/python -m garc.char.verilog --root tests/cases/icg --typical build/icg/lib/garc_tt_1p20V_25C.lib \
    --corner build/icg/lib/garc_ss_1p08V_125C.lib --out build/icg/verilog garc_testicg_1
signoff run tests/cases/icg/signoff.toml --only liberty,logic,arcs
```

On its schematic it took 11 runs at each corner, 0.59 core-minutes at tt and
0.53 at ss (1.12 core-minutes, 0.15 minutes wall time on 8 workers), and the
sign-off run passed liberty (15 items), logic (4) and arcs (43).

Constraint tables have three slews on each axis, 0.0186 ns, 0.3294 ns and
2.5074 ns, with the constrained pin as index_1 and the clock as index_2. A
min_pulse_width table has the slew of the pulsed pin alone. Every output
carries 0.001 pF, the least load of the delay tables. The gap of a setup or a
recovery runs from the 50 % point of the constrained edge to that of the clock
edge, the gap of a hold or a removal from the clock edge to the constrained
edge, and a pulse width from one 50 % point of the pin to the next. A pulse
shorter than its ramps is cut to the trapezoid that the two ramps add up to.

Each constraint is found by bisection in 7 steps. The bracket reaches 0.5 ns
past the two half ramps on either side of zero, or from 0.001 ns to the ramp
plus 0.5 ns for a pulse, so the resolution is 8.3 ps with the sharpest edges
and 73 ps with the slowest. An end of the bracket is tried only when no step
fell on its side, and a run stops with an error when both ends pass or both
fail. ngspice carries out the bisection of all the start states and grid points
of one constraint in one process. The reader then repeats each bisection on
the printed trials, and refuses a log whose gaps, levels or verdicts differ
from it.

The searches and the walks to their start states run with a relative
tolerance of 1e-4 and a largest time step of 0.1 ns. A switching Q is read at
its deadline, interpolated between time points, as well as at every time point
after it. ngspice's min and max measures start at the first time point after
the given time, and without the interpolated reading a Q that crosses 50 %
between the deadline and that point would pass. `make steps` characterises
the slices again with half the time step and compares the Liberty files. On
the commit that set these values it wrote both corners again unchanged, in
16.2 core-minutes. Note that a written constraint moves by a whole resolution
when its crossing moves past a trial. From 0.05 ns to 0.025 ns one entry
moved in this way, the removal of RST_N at ss with 0.3294 ns on RST_N and
0.0186 ns on CK, by 12.3 ps. Its crossing, bisected in 13 steps in a separate
run, moved by 0.19 ps.

The figures are defined as follows.

| Figure | Definition |
|---|---|
| delay, slew | the slowest state of the other inputs in which the pin switches the output, and for an arc that switches in both senses (the mux select) also one conditional arc for each state |
| internal energy | energy drawn from VDD over each half of the transient, less leakage and the load's C·VDD² on a rising output, taken in the state where the fewest other outputs switch |
| input capacitance | charge over swing on the rising and the falling edge at 0.0966 ns and 0.001 pF, the greatest over all states, with its range |
| leakage | VDD times the supply current in every input state, and their mean as the cell figure |
| max_capacitance | the largest load up to 0.3 pF at which the slowest input slew still gives an output slew within default_max_transition (2.5074 ns) |
| Verilog delays | the tt cell_rise and cell_fall of each arc without a condition, at the first grid point (slew index, load index) of (1, 1), (2, 2), (3, 3) and further points whose value lies inside every corner's table of that arc |
| flip-flop delay, slew | CK rising to Q as a rising_edge arc, Q rising on the first clock rise and falling on the second, and RST_N falling to Q as a clear arc, the slowest of the four states of CK and T |
| flip-flop output energy | the internal energy of the clock or clear edge that switches Q, the greatest over the clear's states |
| input pin energy | energy of each input edge that switches no output, at the least load, less leakage, in one internal_power group for each state of the other inputs and Q, which is its when condition |
| flip-flop leakage | VDD times the supply current at the operating point of each of the 12 reachable states of CK, T, RST_N and Q, and their mean as the cell figure; a second ngspice process finds each operating point from the stored node voltages given as `.nodeset`, since ngspice's `op` does not hold a latch to `.ic` voltages |
| far delay | the delay of a switching Q in the same start state with the gap 0.5 ns past the bracket |
| constraint pass | a Q that switches stays past 50 % of its swing from 1.1 times the far delay after its edge to the end of the window and ends past 90 %, and a Q that stands moves by at most 10 % of its swing and ends within that |
| written constraint | the passing end of the last bracket, the greatest over the start states in which the order of the two edges decides Q (both levels of Q for setup, hold and clock pulses, T high for recovery and removal, every state of CK and T for the clear pulse) and over the two paths of a state with Q low |
| clock-gate delay, slew | HIT to CK as a combinational arc, the slower of the two states from which HIT falls |
| clock-gate out energy | the internal energy of the HIT edges that pulse CK with SHUT held high, since a falling HIT after SHUT fell also turns the latch over |
| clock-gate pulse width | the least low width of HIT after which the latch holds the level that SHUT had, the greater over both levels, and the least high width of HIT with SHUT high at which CK reaches 90 % of its swing and ends within 10 % of low |
| clock-gate enable figure | where one figure is wanted, the worse of the rise_constraint and fall_constraint of SHUT at a grid point, as `garc.char.gate.enable_figures` reads it from the Liberty |
| Verilog timing checks | the tt constraints at the first grid point (constrained, related slew index) of (0, 0), (1, 1), (2, 2) and further points whose values lie inside every corner's tables, with setup and hold in one `$setuphold`, recovery and removal in one `$recrem`, since a negative limit is legal only there, and `$width` for each pulse |

Sign-off judges each constraint at one grid point. It takes the cell to work
at a gap when every output ends within 30 % of its swing of the right level
and no output that should stand moves by half its swing. It takes the cell to
be disturbed at a gap when it fails there, or a standing output moves 2 % of
its swing more than at a far gap, or the delay of a switching output grows by
more than 1 %. It tries the written value plus the largest of 5 %, 2 ps and 3 %
of the cell's delay at the least slew and load, the greatest of its arcs, and
the written value less the largest of 30 %, 10 % of that delay, 5 % of the
longer ramp and 2 ps. The pass criterion above is stricter than working and
looser than undisturbed, and the written value lies within one resolution of
its crossing, so the cell works at the first gap and is disturbed at the
second wherever the resolution is finer than the second margin. That margin
is at least 10 % of the delay where both ramps are short, 31 ps for
garc_cntbit_1 at tt (its clear delay of 0.309 ns at the least slew and load),
and at least 27 ps or 209 ps
where one ramp is 0.55 ns or 4.18 ns. The resolutions there are 8.3 ps, 16 ps
and 73 ps. A negative constraint is judged in the same way, the shorter gap
lying further on the negative side.

A written setup or hold is the passing end of the last bracket. It therefore
lies between the crossing and one resolution past it, on the side of the
longer gap, and it is never shorter than the crossing that the bisection
found. With 2.5074 ns on both pins a written value can be up to 73 ps longer
than the cell needs. Sign-off does not resolve this. Its second gap lies 209
ps short of the written value there, so a written value up to 209 ps longer
than the crossing still passes. Its first gap is judged by the working
criterion, which a Q that switches late but ends at the right level meets. On
the cross-check bench at ss the copy from Q = 1 switches late in this way at
gaps down to -0.347 ns, 14 ps short of its crossing. Judged on that bench,
and with sign-off's first margin of about 15 ps there (3 % of the 0.488 ns
clear delay at ss), a written hold up to about 29 ps too short would also
pass sign-off.

Sign-off simulates the Liberty delays, slews, constraints, capacitances,
energies and leakage again. The figures that it does not simulate are checked
at one point by `python3 -m garc.char.crosscheck`, with decks of its own in
`benches/crosscheck/`. These are the Verilog delays of garc_csprop_1 from SI to
SO at tt, the output slews at max_capacitance with the largest input slew at
ss, and the leakage of garc_endtap_1, which has no arc. The same command also
judges one setup and one hold of garc_cntbit_1 with a bench of its own, at tt
and the least slews. The bench places six copies of the cell under one clock,
two from each level of Q with the T edge 12 ps past and 12 ps short of the
written value and one far from it. It passes when both levels switch Q in time
past the value and one level misses the edge short of it, by the pass
criterion above. The 12 ps exceed the resolution of the bisection there, so a
value twice too long, or the value of the other T edge, fails.

The command also judges the hold of T falling with 2.5074 ns on T and on CK,
at ss and at tt, on the same bench. There the copies let T fall 12 ps past and
85 ps short of the written value, the 85 ps being the resolution of 73 ps and
12 ps more. The point passes when the crossing of the bench lies between 85 ps
short of the written value and 12 ps past it. A written hold more than 12 ps
shorter than that crossing, or more than 85 ps longer, fails. Only the two
race edges are slow. The edges that store Q keep 0.0186 ns, T rises 4 ns ahead
of the race clock, and the far copies let T fall 5.2 ns after it, close to the
characteriser's far gap of 5.18 ns. The transient runs for 11.2 ns with a
largest time step of 5 ps. A time step of 2 ps or 10 ps moves the crossing by
less than 1 ps.

The results of `make crosscheck` on the extracted netlists of this revision,
whose Liberty files match the committed ones, are given below. The crossing
is that of the copy from Q = 1, the later of the two states. It was found with
the same bench and copies every 0.5 ps at ss and every 1 ps at tt, which the
command does not place. The copy from Q = 0 crosses between -0.42 ns and -0.40
ns at ss and between -0.32 ns and -0.30 ns at tt.

| Corner | Written hold | Crossing of the bench | Written value past the crossing | Far delay, Q rising and falling | Result |
|---|---|---|---|---|---|
| ss | -0.2924 ns | -0.3335 ns to -0.3330 ns | 41 ps | 0.901 ns, 0.937 ns | pass |
| tt | -0.2193 ns | -0.274 ns to -0.273 ns | 54 ps | 0.581 ns, 0.619 ns | pass |

The two points take one ngspice run each, of 12.3 and 15.3 CPU seconds at ss
and at tt, which is less than a run at the least slews (16.5 CPU seconds).

The command also judges the low width of CK at a slew of 0.0186 ns, at ss
and at tt, and the recovery of RST_N rising against CK with 0.3294 ns on both
pins, at ss. Their bench gives each copy of the cell its own CK, T and RST_N.
Each copy walks from power-up, with RST_N low, to its start state by moves 1
ns apart, and its race follows 1 ns after the last move. The low width starts
from Q low reached by counting, from Q low reached by releasing RST_N while CK
and T are high, and from Q high reached by counting. The recovery starts with
T high and Q low, from RST_N held low since power-up and from a bit that
counted once and was then cleared. Each start has a far copy at the
characteriser's far gap, which gives the delay from the CK rise to Q. A copy
at the written value plus the larger of 5 % and 2 ps must meet the pass
criterion from every start. A copy one bisection resolution and 12 ps short
of the written value must fail from at least one start. The resolution is 4.1
ps for the pulse and 16.4 ps for the recovery. Both transients take a largest
time step of 5 ps, and the level of Q at each deadline is read as well as the
worst level after it.

The results of `make crosscheck` on the Liberty files of this revision are
given below, with the crossing of each start on the same bench. The crossings
were found with copies every 0.5 ps, which the command does not place.

| Check | Corner | Written value | Start | Crossing of the bench | Result |
|---|---|---|---|---|---|
| CK low width | ss | 0.3695 ns | Q low by counting | 0.3810 ns to 0.3815 ns | pass |
| CK low width | ss | 0.3695 ns | Q low from the clear | 0.3445 ns to 0.3450 ns | pass |
| CK low width | tt | 0.2205 ns | Q low by counting | 0.2190 ns to 0.2195 ns | pass |
| CK low width | tt | 0.2205 ns | Q low from the clear | 0.2050 ns to 0.2055 ns | pass |
| RST_N recovery | ss | -0.0492 ns | RST_N held from power-up | -0.0520 ns to -0.0515 ns | pass |
| RST_N recovery | ss | -0.0492 ns | cleared after counting | -0.0530 ns to -0.0525 ns | pass |

At ss the written low width lies 12 ps (3 %) short of the crossing from a
count, inside the allowance of 5 %. The low width that a count needs grows as
the time for which CK was high before it shrinks, and a min_pulse_width table
does not state this. On the same bench at ss, from Q low by counting, it is
0.369 ns to 0.371 ns after 2 ns to 5 ns of CK high, 0.3815 ns after 1 ns and
0.41 ns to 0.42 ns after 0.8 ns. The characteriser lets CK fall at least 2 ns
after the count. With CK high for 0.41 ns, about its written minimum at ss, Q
has not settled when CK falls. A clock whose high and low times both sit at
their written minimum widths is therefore not covered by the tables, and the
least spacing of two hits is to be measured on the counter (case C5 of the
design review).

The comparison with the kit cells that each slice replaces is kept in
`doc/comparison.rst` and printed by `make check`. `make report-commit`
renews it after `make lib-commit`.

### 5.1 Kit cells

Two cells of the kit, the clock gate sg13g2_lgcp_1 and the flip-flop
sg13g2_dfrbpq_1, are characterised in the same way as the slices, so that the
clock-gate and flip-flop runs are judged on cells that garc did not draw. Their
tables are kept in `kitcells/cells/NAME/char.toml` and are given below.

| Cell | Table | Content |
|---|---|---|
| sg13g2_lgcp_1 | `[icg]` | `latch_posedge`, clock CLK, enable GATE, out GCLK |
| sg13g2_dfrbpq_1 | `[ff]` | clocked_on CLK, next_state D, clear !RESET_B, Q the state IQ |

The netlist, LEF and Verilog are read as they are from the kit's library files
under PDK_ROOT (`libs.ref/sg13g2_stdcell`). For this, `--netlists` and `--lef`
also take one file that holds every cell in place of a folder, and `--verilog`
names one Verilog file from which the port directions are read. In a netlist
of several cells, only the named cell and the lines outside every `.subckt` are
searched for devices other than low-voltage MOS, because no other cell is
simulated (the kit's antenna cell holds diodes).

`make kitcells`, which `make check` runs, writes their Liberty to
`build/kitcells/lib/` at tt and ss and then runs
`signoff run signoff/kitcells.toml`. This Liberty is not part of the library
and is not copied to `lib/`. The sign-off run simulates the kit's SPICE netlist
and judges liberty, logic and arcs against ngspice, and reference against the
kit's Liberty of the same corner. The configuration includes no locked limits
file, so the lock check passes with a note and the run is taken whole.

The runs of one `make kitcells` on 8 workers, on the commit that added the
second start of each state, are given below.

| Cell | Corner | Runs | Core-minutes |
|---|---|---|---|
| sg13g2_lgcp_1 | tt | 11 | 0.81 |
| sg13g2_lgcp_1 | ss | 11 | 0.65 |
| sg13g2_dfrbpq_1 | tt | 18 | 4.00 |
| sg13g2_dfrbpq_1 | ss | 18 | 3.70 |

The characterisation took 9.17 core-minutes and 1.21 minutes of wall time,
and the sign-off run 11 s. The whole target took 84 s and 9.97 core-minutes of
processor time. This exceeds the budget of the stage, 6 core-minutes and 1
minute on 8 cores, and `signoff/pending` says so. Most of it goes to the
setup, hold and clear runs of the flip-flop.

The sign-off run passed lock (1 item), liberty (20), reference (2), logic (4)
and arcs (107). The median error of the delay and slew tables against the
kit's was 0.93 % at tt and 0.92 % at ss, over 490 entries at each corner
(limit 25 % for a netlist without parasitics), with the CLK to Q arc of
sg13g2_dfrbpq_1 rising and falling. The constraints lie 17 % and 14 % from
the kit's at the median, which reference notes and does not judge. The arcs
check does not simulate the high pulse width of CLK of sg13g2_lgcp_1, since
no allowed input sequence shows it, and compares constraints, capacitance,
leakage and energy only roughly.

## 6 Tiled counters

The tiled counters are blocks of one row of abutting slices, built by the
library's tiler (`garc/tiler/`). Each bit is a pair of garc_cntbit_1 and
garc_csprop_1, four bits form a block, and a garc_csmux_1 ends every block
but the last, because the carry out of the last block drives nothing in a
counter that wraps. The carry-strength chain S and the block carry chain C
each run on one Metal3 track along the whole row. The counters built so far
are listed below.

| Counter | Bits | Blocks | Muxes | garc_endtap_1 | Length | Bounding box | Ceiling |
|---|---|---|---|---|---|---|---|
| garc_cnt8_csel | 8 | 2 | 1 | 10 | 376 sites, 180.48 um | 180.96 um | 192.0 um |
| garc_cnt16_csel | 16 | 4 | 3 | 18 | 752 sites, 360.96 um | 361.44 um | 383.52 um |

The ports of a counter are given below. Until garc_hitlatch_1 is in the cell
list of `signoff/slices.toml`, CK is a port of the counter. Once it is
listed, the tiler places the hit latch at the row start, after the first
garc_endtap_1, with HIT and SHUT as ports on Metal3 tracks 3 and 5 over it,
and the rest of the row moves right by its width.

| Port | Direction | Pin | Function |
|---|---|---|---|
| CK | input | Metal3 track 2, over every bit | count clock, counted on its rising edge |
| RST_N | input | Metal3 track 1, over every bit | clears every bit while low |
| Q[i] | output | Metal3 track 3, between bit i and its propagate slice | count |
| VDD, VSS | supply | Metal1 rails | |

### 6.1 Row

The row of garc_cnt8_csel is given below from left to right. The
propagate slices are placed mirrored, so that SI faces the bit before and SO
the bit after, which keeps S on one track. garc_cnt16_csel repeats the block
of bits 4 to 7 twice more, each block after a mux.

| Site | x (um) | Slices |
|---|---|---|
| 0 | 0.00 | garc_endtap_1 (row end, drives C of block 0) |
| 4 | 1.92 | garc_endtap_1 (block 0, drives S into bit 0 and G of the mux) |
| 8, 53, 98, 143 | 3.84, 25.44, 47.04, 68.64 | garc_cntbit_1 of bits 0 to 3, each followed by garc_csprop_1 and, but the last, garc_endtap_1 |
| 184 | 88.32 | garc_csmux_1 of block 0 |
| 192 | 92.16 | garc_endtap_1 (block 1) |
| 196, 241, 286, 331 | 94.08, 115.68, 137.28, 158.88 | garc_cntbit_1 of bits 4 to 7, with their garc_csprop_1 and garc_endtap_1 |
| 372 | 178.56 | garc_endtap_1 (row end) |

The bit pitch is 45 sites (21.60 um) inside a block and the block pitch is
188 sites (90.24 um), so every bit column keeps its place under the pixel
matrix. The tiler takes the tap pattern from the drawn slices: of the eight
ways to place garc_endtap_1 between the four pairs of a block it keeps those
that leave every device within 19 um of a tie of its well, and takes the one
with the fewest taps. With two pairs between taps a device of garc_csprop_1
lies 19.62 um from its nearest tie, so a tap follows every pair, and the
farthest device then lies 11.74 um from a tie.

The length and the area per bit are given below, as built and with the hit
latch's ceiling of 20 sites reserved at the row start. The kit-cell counter
of the same function takes 90.5 um2 per bit.

| Counter | Length per bit | Area per bit | Share of garc_endtap_1 | With the hit latch reserved |
|---|---|---|---|---|
| garc_cnt8_csel | 22.56 um | 85.28 um2 | 10.6 % | 396 sites, 190.08 um (190.56 um bounding box), 89.81 um2 per bit |
| garc_cnt16_csel | 22.56 um | 85.28 um2 | 9.6 % | 772 sites, 370.56 um (371.04 um bounding box), 87.55 um2 per bit |

### 6.2 Tracks

Each row net is a Metal3 line 0.2 um wide on the track of its class, with
one Metal2 stub on the Metal2 track of each pin it joins. The track table
(`garc/tiler/tracks.toml`) is given below.

| Track | y (um) | Nets |
|---|---|---|
| 1 | 0.42 | RST_N |
| 2 | 0.84 | CK |
| 3 | 1.26 | Q[i], between a bit and its propagate slice; HIT over the hit latch |
| 4 | 1.68 | none |
| 5 | 2.10 | T(i), between a propagate slice and its bit; SHUT over the hit latch |
| 6 | 2.52 | L of each block, from its first garc_endtap_1 to G of its mux |
| 7 | 2.94 | C, the block carry chain |
| 8 | 3.36 | S, the carry-strength chain, with P of each block into its mux |

A stub has a Via1 at the access point of the pin nearest to its net's
track, never on the track's own row, and a Via2 on the track. The pins of
garc_cntbit_1 and garc_csmux_1 have their only access point at y = 1.68 um,
so stubs to the tracks next to it would be 0.71 um long between the via
ends. Every stub and every Metal3 line is therefore drawn at least 0.72 um
long (M2.d and M3.d). Metal4 stays free for column buses over the counters.

### 6.3 Building

The description of each counter (`counters/NAME.toml`) lists its slices in
row order with their sites and its row nets with their track classes and
pins. `make describe` writes it from the track table and the drawn slices,
and it is committed. `make` builds from it the layout
(`build/counters/NAME.gds`), the CLASS BLOCK LEF and the schematic of slice
instances, and `make counters-commit` copies the last two into `counters/`.
The tiler refuses a description that leaves a device more than 19 um from a
tie, a net whose class has no track, a pin on two nets, an input on no net,
a net with two drivers, slices that do not abut, and Metal2 stubs or Metal3
lines that are shorter than 0.72 um or closer than the Metal2 and Metal3
spacing on one track. `make picture` draws the built row of garc_cnt8_csel
in four pieces into `build/counters/garc_cnt8_csel.png`, with the slice
outlines, Metal1, the stubs and the Metal3 lines.

The behavioural model of each counter (`counters/NAME.v`) is written apart
from the tiler and is not generated from a description, so that a fault in
a description shows in simulation. On CK rising with RST_N high the count
grows by one and wraps, and RST_N low clears it. Its parameter INIT gives
the power-up count of the model (0xFB and 0xFFFB, the preset of the logic
runs). A real row powers up at any count and is cleared by RST_N.

### 6.4 Sign-off

`signoff run signoff/counters.toml` judges both counters as blocks: drc,
lvs, pex, lef, original, the committed LEF and schematic against the rebuilt
ones, the locked row lengths, logic at tt and ss, the counter bench and the
faults. The logic runs simulate the extracted rows with RST_N held high.
Each starts from the count just below the wrap (0xFB and 0xFFFB), with the
slave latch of every bit preset, and counts nine hits on to 0x04 and 0x0004,
through the wrap, every block carry and every mux, and through the carries
from 0, 1 and 3.

The counter bench (`benches/counter.py`) takes the carries that the logic
runs do not start. On the extracted netlist of a counter at each corner, it
presets 2^k - 1 for k = 3 to n - 1, checks the preset, gives one hit and
checks that the count is 2^k, so that every carry-strength link and every
mux with CI = 1 and P = 0 is simulated. A last run presets all ones, holds
CK low and pulses RST_N low, and every Q must end at 0. Each run is one
ngspice process with one thread in its own folder, and the runs are spread
over one worker per core. The timing of a run is given below, with straight
edges of 0.1 ns. The carry path from CK to the last T of the 16-bit row
takes 1.8 ns at ss. The transient starts from the preset with no operating
point, which gave the same levels as a run from ngspice's operating point in
about 70 % of its time.

| Time | Event |
|---|---|
| 0 to 4 ns | the preset settles with CK low and RST_N high |
| 4 ns | Q is read against the preset, and CK rises or RST_N falls |
| 4.1 ns to 7.1 ns | CK is high or RST_N is low |
| 9.2 ns | Q is read against the expected count |

A Q is read as 0 within 10 % of VDD of VSS and as 1 within 10 % of VDD of
VDD, and any other level makes the run wrong. The bench prints the figures
below and writes `counter.csv` into its run folder, with each run's preset,
expected and read counts, its CPU time and every Q voltage. It exits with 1
and prints no figure when ngspice exits with an error, prints an error, a
warning or a failed measure, or leaves out or garbles a read, and it refuses
a netlist that lacks the counter, its port order or a preset net.

| Figure | Spec row | Limit |
|---|---|---|
| `carry_runs` | cnt8_carry_runs, cnt16_carry_runs | at least 5 and 13 |
| `carry_wrong` | cnt8_carry_wrong, cnt16_carry_wrong | 0 |
| `reset_runs` | cnt8_reset_runs, cnt16_reset_runs | at least 1 |
| `reset_wrong` | cnt8_reset_wrong, cnt16_reset_wrong | 0 |

Outside signoff, `--netlist`, `--corner`, `--process`, `--vdd`, `--temp` and
`--out` stand in for signoff's variables, `--runs` chooses carry, reset or both, and
`--k` the carry lengths (`3-15`, or 16 for the wrap of a 16-bit counter).
The tests of the bench (`tests/test_counter_bench.py`) also run it on a flat
fixture counter that `tests/cases/counter_bench/fixture.py` writes from the
extracted slices, whose options `--si-high BIT` and `--rst-high BIT` tie SI
of a propagate slice or RST_N of a bit slice high, the faults of cases C2
and C6. With SI of bit 5 tied high, 0x0F plus one hit reads 0x30 on the
fixture, and with RST_N of bit 7 tied high the reset leaves 0x80.

Three faults edit a description, so that the layout and the schematic agree
and lvs passes, and each must fail the check given.

| Fault | Change | Must fail |
|---|---|---|
| cut_carry_strength | S cut between bit 1 and bit 2 of block 0 of garc_cnt8_csel, SI of bit 2 tied to L | logic of garc_cnt8_csel: 0xFB counts to 0xF8 |
| cut_carry_strength_upper | S cut between bit 9 and bit 10 of block 2 of garc_cnt16_csel, SI of bit 10 tied to L | logic of garc_cnt16_csel: 0xFFFF counts to 0xFC00 |
| tie_carry_strength | SI of bits 5, 6 and 7 of garc_cnt8_csel tied to H, the case C2 of the review table | the row cnt8_carry_wrong: 0x0F counts to 0xF0, which the logic run does not reach |

The sign-off of the counters passed on 8 cores in 5 min 35 s of wall time
and 20.5 core-minutes, in the run of `signoff run signoff/counters.toml` on
the commit that added this section. Its ngspice runs are given below. The
logic runs are one run for each counter and corner, timed again in ngspice
runs of their own on the decks that this sign-off run wrote, four at a time. The bench runs are
as the bench printed them in the sign-off run, where the four benches ran at
once.

| Runs | Counter | Corner | ngspice runs | CPU time |
|---|---|---|---|---|
| logic | garc_cnt8_csel | tt | 1 | 64 s |
| logic | garc_cnt8_csel | ss | 1 | 63 s |
| logic | garc_cnt16_csel | tt | 1 | 136 s |
| logic | garc_cnt16_csel | ss | 1 | 128 s |
| counter bench | garc_cnt8_csel | tt | 6 | 30.6 s, 5.2 s the longest |
| counter bench | garc_cnt8_csel | ss | 6 | 29.1 s, 5.1 s the longest |
| counter bench | garc_cnt16_csel | tt | 14 | 145.6 s, 11.0 s the longest |
| counter bench | garc_cnt16_csel | ss | 14 | 140.1 s, 10.2 s the longest |

The logic runs of the faults run again on the patched counter alone, and the
fault tie_carry_strength runs the 8-bit bench at both corners. The faults
took 145 s of the run.

### 6.5 Shutter bench

The shutter bench (`benches/shutter.py`) judges a hit gate on the 16-bit row
before the gate is placed in it. The gate under test is named with its
clock, enable and out pins, and an optional buffer between its out and the
row. The reference is the kit's sg13g2_lgcp_1 (CLK, GATE, GCLK) driving the
row through sg13g2_buf_4 (A, X), both from `signoff extract`, and the hit
latch will be garc_hitlatch_1 (HIT, SHUT, CK) with no buffer. The row is the
extracted garc_cnt16_csel. Its extraction holds capacitance only, so CK is
one node and the far bit's CK is the row's CK pin.

Each ngspice run has one thread in its own folder, at most four run at once,
and the bench reads every waveform from the file that `wrdata` writes. Every
edge is a straight ramp of 0.1 ns, and the first hit rises at 0.7 ns. CK is
judged at 10 %, 50 % and 90 % of VDD. A hit counts when CK passes 90 % and
falls through 50 % after HIT does, and it is missed when CK stays under 10 %.
Anything else is a runt. On the row, each Q must swing once between the
10 % and 90 % bands for each count.

The runs of one call are chosen by `--kinds`, and all of them run by
default. They are listed below.

| Kind | Runs |
|---|---|
| `balance` | the row's CK load, then per SHUT edge a bisection of the SHUT lead over HIT in 28 halvings of -0.5 ns to 0.5 ns on that load, with a hit of 2 ns, the fit of tau and T0, the runt span, the minimum hit width, the window, the matrix figure and one row run at each fitted point |
| `sweep` | per SHUT edge a coarse bisection of 11 halvings and then 40 runs in steps of 1 ps across the balance on the lumped load, with hits of the minimum width |
| `width` | row runs from 0xFFFF with SHUT high and hits of 0.5, 1 and 1.5 times the minimum width |
| `lowtime` | per case a bisection of the HIT low time between two hits of the minimum width, from 0.1 ns to 1.1 ns in 10 halvings on the lumped load, and one row run at the greatest |
| `powerup` | a row run in which VDD, HIT and SHUT ramp up together with RST_N low, HIT falls and RST_N is released after it |

The lumped load is the charge that a 0.1 ns ramp on the row's CK pin draws
on each edge over its swing, the greater of the two, with the row at 0xFFFF.
The balance runs use a relative tolerance of 1e-6 and steps of at most 5 ps,
the other lumped runs 1e-4 and 10 ps, and the row runs of `width`,
`lowtime` and `powerup` 1e-3 and 50 ps. At the settings of the balance runs
the extra delay of the reference grows by tau ln 2 with every halving down
to a few 1e-18 s, and a row run at the same settings keeps the balance of
the lumped load. Other tolerances moved the balance by up to 6e-13 s, and
steps of 10 ps left a fitted point 91 ps off the fit and the pulse at the
fitted point 0.50 tau off.

Tau and T0 are fitted by least squares to extra delay = tau ln(T0 / d),
where d is the distance of a counting trial from the balance and the extra
delay is its HIT to CK delay less that of a hit with SHUT held high. A trial
enters the fit when CK passed 90 % before HIT fell, d is at most 1 ps, and d
is at least 16 widths of the final bracket. An edge whose fit gives a tau
under 1 ps shows no late CK rise, and it is reported with `late_EDGE = 0`.

A late decision can also cut a CK pulse that rose on time, as SHUT falling
does on the reference. The runt span of an edge is therefore measured on the
miss side of its balance, from the nearest SHUT lead that gives a runt to the
farthest, each end found by 8 halvings between the bisection's own trials.
A pulse that reached 90 % is a runt when it is narrower than the bit slice's
least CK pulse.

The resolving time of a hit of width W is t_r = W - (rise delay - fall
delay) - least pulse, with the HIT to CK delays of a hit with SHUT held high
and the least high CK pulse of garc_cntbit_1 from the corner's Liberty,
interpolated at the CK slew. The minimum hit width gives t_r = 10 tau on the
edge that needs the widest hit. The late-rise window of an edge is
T0 exp(-t_r / tau), its window adds the runt span, and the bench prints the
greater of the two edges. The mean time between partial counts is
1 / (65536 x 1 MHz x 1 kHz x window).

At each fitted point SHUT leads by the balance plus T0 exp(-t_r / tau) at
the minimum width, so that CK should come late by the whole resolving time,
and the far bit's CK pulse should equal the least pulse. The bench runs the
row there and prints the error in units of tau. A T0 twice or half the right
value moves the pulse by 0.69 tau, and a tau twice or half the right value
by 5 tau or more, so the row limit of 0.35 tau catches each of them.

The figures of the reference at ss are given below. They were printed by the
bench row of `tests/cases/shutter/rows.toml` in `signoff run --only spec`
with a configuration that includes that file and lists garc_cnt16_csel. A
run of the command after the table, outside signoff, gave the same figures.

| Figure | Name | Reference at ss |
|---|---|---|
| lumped CK load | `load_ff` | 130.5 fF (127.3 fF rising, 130.5 fF falling) |
| HIT to CK rise and fall delay | `hit_ck_rise_ns`, `hit_ck_fall_ns` | 0.394 ns, 0.331 ns |
| CK slew, least high and low CK pulse | `ck_slew_ns`, `least_pulse_ns`, `least_low_ns` | 0.219 ns, 0.441 ns, 0.401 ns |
| balance, SHUT rising and falling | `balance_EDGE_ps` | 80.775 ps and 42.712 ps of lead over HIT |
| final bracket | `bracket_EDGE_fs` | 0.0037 fs |
| tau and T0, SHUT rising | `tau_rise_ps`, `t0_rise_ps` | 105.5 ps, 19.4 ps |
| points of the fit and greatest residual | `fit_points_rise`, `fit_residual_rise_tau` | 6, 0.042 tau |
| late CK rise, SHUT falling | `late_fall` | none (fitted tau 0.044 ps) |
| runt span, SHUT rising and falling | `runt_span_EDGE_fs` | 0.0084 fs, 9971 fs |
| minimum hit width | `min_width_ns` | 1.558 ns |
| late-rise window at 1.558 ns and at 2 ns | `late_window_fs`, `late_window_at_width_fs` | 0.881 fs, 0.0133 fs |
| window at 1.558 ns and at 2 ns | `window_fs`, `window_at_width_fs` | 9971 fs in both |
| time between partial counts at both widths | `between_ms`, `between_at_width_ms` | 1.53 ms |
| pulse at the fitted point of SHUT rising | `fitted_rise_pulse_ns`, `fitted_error_tau` | 0.430 ns, 0.103 tau under the least pulse |
| 1 ps sweep, runts and wrong sides | `sweep_partial_EDGE`, `sweep_wrong` | 0 and 10 of 40 points each, 0 |
| hit widths of 0.78 ns, 1.56 ns and 2.34 ns | `width_wrong`, `width_least_counted_ns` | 0, every Q swung once at all three |
| least low time, SHUT held, rising, falling | `lowtime_CASE_ns` | 0.382 ns, 0.157 ns, 0.525 ns |
| row run at 0.525 ns, SHUT falling | `lowtime_row_wrong` | 0 |
| power-up | `powerup_wrong` | 0 |

```
build/venv/bin/python benches/shutter.py sg13g2_lgcp_1 --pins CLK,GATE,GCLK --buffer sg13g2_buf_4 \
    --netlist build/extracted/sg13g2_lgcp_1.spice --netlist build/extracted/sg13g2_buf_4.spice \
    --netlist build/extracted/garc_cnt16_csel.spice --out build/shutter/ref_ss \
    --corner ss --process ss --vdd 1.08 --temp 125 --width 2
```

The kit netlists are written by `signoff extract` with a configuration that
names the kit, such as one holding `kind = "cells"`, `kit = "ihp-sg13g2"`
and an empty `[library]` cell list, followed by `sg13g2_lgcp_1
sg13g2_buf_4`. Under signoff the bench is a `[[bench]]` command whose `cell`
lists the gate, the buffer and garc_cnt16_csel, so that `$SIGNOFF_NETLIST`
holds all three. Its rows name `corners = ["ss"]`, and signoff then runs the
bench at ss alone.

The reference's partial counts come from SHUT falling. When SHUT falls up to
about 10 ps ahead of its balance, the latch passes the falling level too
late, CK rises on time and the latch then cuts it short. The 1 ps sweep
gives runts at 10 points from 43 ps to 52 ps of lead. This span does not
shrink with the hit width, so the reference's window is 9971 fs at any hit
of the minimum width or wider, against 0.881 fs for the late rises of SHUT
rising.

Four row runs at the points that a T0 twice or half the fitted value, or a
tau twice or half, would choose gave the pulse errors below. They were run
with the bench's functions, outside signoff, on the fit of a run of the
command with a runt span of 12 halvings, whose balance, tau and T0 match the table above.

| Fit | SHUT lead past the balance | CK pulse | Error |
|---|---|---|---|
| as fitted | 0.88 fs | 0.430 ns | -0.10 tau |
| T0 x 2 | 1.76 fs | 0.506 ns | +0.61 tau |
| T0 / 2 | 0.44 fs | 0.342 ns, a runt | -0.94 tau |
| tau x 2 | 130.8 fs | 0.973 ns | +5.0 tau |
| tau / 2 | 4e-20 s | none, a miss | |

The ngspice runs of the reference at ss in the sign-off run, on 2 workers,
are given below (262 s of wall time, 6.5 core-minutes in all). This alone
exceeds the budget row of 6 core-minutes for the reference at ss and the hit
latch at tt and ss together. The command run outside signoff on 4 workers took 205 s of wall
time and 5.8 core-minutes.

| Kind | ngspice runs | CPU time |
|---|---|---|
| load | 1 | 17.2 s |
| balance | 93 | 115.3 s |
| fitted | 1 | 46.2 s |
| sweep | 106 | 90.4 s |
| width | 3 | 53.6 s |
| lowtime | 37 | 58.4 s |
| powerup | 1 | 7.9 s |

## 7 Routed block and use in OpenROAD-flow-scripts

The slices are ordinary row cells, so an OpenROAD-flow-scripts design on the
ihp-sg13g2 platform can place and route them beside the kit's cells. After
`make` has built the layouts, one line in the design's `config.mk` adds the
library. It must follow the lines that set `DESIGN_NAME` and `PLATFORM`.

```
include /path/to/garc/flow/garc.mk
```

`flow/garc.mk` sets the variables below. `GARC_CELLS` defaults to every slice
with a LEF in `lef/` and can be set before the include to a shorter list.

| Variable | Value |
|---|---|
| `ADDITIONAL_LEFS` | `lef/NAME.lef` of each slice |
| `ADDITIONAL_GDS` | `build/gds/NAME.gds` of each slice |
| `CORNERS` | `typ slow` |
| `TYP_LIB_FILES` | the kit's typ Liberty and `lib/garc_tt_1p20V_25C.lib` |
| `SLOW_LIB_FILES` | the kit's slow Liberty and `lib/garc_ss_1p08V_125C.lib` |
| `MAKE_TRACKS` | `flow/tracks.tcl`, the library's pin grid |
| `TAPCELL_TCL` | `flow/tapcell.tcl`, garc_endtap_1 as tap and row end |
| `FILL_CELLS` | `sg13g2_fill_1 sg13g2_fill_2` |

The track script puts the Metal2 tracks at the origin of the first row plus
0.24 um with a pitch of 0.48 um, and the Metal1 tracks every 0.42 um from the
same origin, so that every pin of a slice lies on a track crossing in every
site position and flip. The core area must therefore start on the site grid
(x a multiple of 0.48 um and y of 3.78 um from the die origin), because the
floorplan snaps the rows to that grid. The tap script places garc_endtap_1
at the ends of every row and in a checkerboard with a tap every 34.56 um in
each row, which keeps every slice device within 19 um of a tie. The kit's
decap cells are left out of the fill because their Metal1 breaks rule M1.b
beside the slices.

The library's own block `garc_column` uses these lines. It is a pixel column
of four 16-bit carry-select hit counters in blocks of four bits, sharing SHUT
and RST_N, each with its own HIT input and Q outputs.

| Port | Direction | Function |
|---|---|---|
| HIT[3:0] | input | hit of each counter, counted on its rising edge |
| SHUT | input | shutter, hits count while it is high |
| RST_N | input | clears every count while low |
| Q0[15:0] to Q3[15:0] | output | count of each counter |

`flow/block/generate.py` writes its netlist from the cell list of
`signoff/slices.toml`. Each function uses its slice when the slice is listed
and kit cells while it is not, so a slice added to the list is taken up with
no other change.

| Function | Slice | Kit stand-in |
|---|---|---|
| bit | garc_cntbit_1 | sg13g2_dfrbpq_1 and sg13g2_xor2_1 |
| propagate | garc_csprop_1 | two sg13g2_and2_1 |
| block carry-select | garc_csmux_1 | sg13g2_mux2_1 |
| hit gate | garc_hitlatch_1 | sg13g2_lgcp_1 |
| ties of a block | garc_endtap_1 | sg13g2_tiehi and sg13g2_tielo |

`make` places and routes the block with `flow/block/run.sh`, which prints the
flow's wall time and core-minutes and stops unless detailed routing ends with
no violation. Sign-off checks that the routed block uses every listed slice
as now drawn and that its GDS is clean in the kit's DRC and LVS. `make check`
also runs two checks of the block's own.

| Check | Command | Passes when |
|---|---|---|
| access points | `flow/block/access.py` | the access point that the router chose for each pin of each slice lies on the pin's Metal2 track, on a Metal1 track k = 2 to 7 and inside the pin |
| hit count | `flow/block/simulate.py` | an Icarus Verilog run of the block with the cell models, from reset, ends at the expected count on every counter after a fixed list of hits with the shutter open and closed, one counter passing the wrap |

## 8 Tools

The library needs the following tools on the PATH: `signoff` (the project's
sign-off), KLayout, Magic, Netgen, OpenSTA and Yosys, as used by `signoff`,
ngspice, used by the characteriser and by `signoff`, OpenROAD, Icarus Verilog
and Python 3.11 with `venv`. The PDK is read from `$PDK_ROOT` (ihp-sg13g2) and
OpenROAD-flow-scripts from `$FLOW_HOME`. `make` installs the Python packages of `requirements.txt` into
`build/venv`. CI runs `.ci/run`, which installs the missing Debian packages,
runs both commands of section 1, prints the time of each stage and prints
`signoff/pending`.
