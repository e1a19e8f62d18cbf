=============
Design review
=============

The architecture of the library (*garc slice library for IHP SG13G2:
architecture*) was reviewed before design work began, and the findings are
recorded in *Design review of the architecture*. This table keeps each finding
with the fix that the project adopted, the test or run that covers it and its
status. The library is at step 5 of the order of work (the architecture,
section 11). The PCells, garc_cntbit_1, garc_csprop_1, garc_csmux_1 and
garc_endtap_1 pass drc, lvs, pex, lef, original and abutment in sign-off, and
their Liberty at tt and ss and Verilog models pass liberty, logic and arcs.
The routed block garc_column, placed and routed by OpenROAD-flow-scripts with
these slices, passes the routed check. The tiled counters garc_cnt8_csel and
garc_cnt16_csel pass drc, lvs, pex, lef, original and logic at tt and ss.

1 Findings of the architecture review
=====================================

The findings are listed below. R1 to R9 are serious and m1 to m13 are minor. A
covering test that does not exist yet is marked with the step that brings it.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 20 18

   * - No.
     - Failing case
     - Severity
     - Fix adopted
     - Covered by
     - Status
   * - R1
     - The counters' logic runs start with RST_N low, which clears the preset at once. The upper block carries are then not simulated, and a block-2 mux with P and G swapped passes.
     - Serious
     - RST_N is held high through ``legal``. Runs start from 0xFB (8 bits) or 0xFFFB (16 bits) and count about nine hits. Reset is judged on garc_cntbit_1 and by the counter bench.
     - signoff logic of garc_cnt8_csel and garc_cnt16_csel, and the cut_carry_strength fault.
     - Built in step 5. The logic runs of garc_cnt8_csel and garc_cnt16_csel hold RST_N high through ``legal``, start from 0xFB and 0xFFFB with the slave latch of each bit preset, and count nine hits, through the wrap to 0x04 and 0x0004. They pass at tt and ss, and the cut_carry_strength fault fails the logic of garc_cnt8_csel (run 1 of the tiled counters, section 9). The reset of garc_cntbit_1 was built in step 3. Extended by C2 and C6.
   * - R2
     - The first PFAL option fed the next count into a toggle slice (0x03 gave 0x07) and read levels that are valid for one quarter of the power-clock period, while HIT is unrelated to PC.
     - Serious
     - The option is synchronous to PC. Its levels are balanced to one final phase, garc_dbit_1 registers capture on a strobe from that phase, and a hit is held until the strobe. The part is reviewed before it is built.
     - PFAL option bench with hits at random PC phases from a fixed seed, at tt and ss.
     - Not built yet. Reviewed with step 8, bench with step 10. Extended by C3 and C4.
   * - R3
     - With PC held as a DC supply at ss, a PFAL sum slice leaves S between 0.10 V and 0.36 V where its Verilog model gives 1.
     - Serious
     - PC is a clock input in Verilog and Liberty, judged with ``precharge = "!PC"`` and ``legal = "(A ^ AN) & (B ^ BN)"``, first on one slice with ``signoff run --only logic``. The trapezoidal bench gives swing and energy.
     - signoff logic of the PFAL slices, and the power-clock bench.
     - Not built yet. Comes with step 8.
   * - R4
     - The first plan needed about 34 minutes on 8 cores, which grows to about 136 minutes on a 2-core machine against a limit of 60 minutes.
     - Serious
     - The budget is kept in core-minutes with 2 cores as the binding case. Characterisation runs the points of an arc in one ngspice process, takes rise and fall from one transient, bisects by step count and uses 3 by 3 constraint grids. PFAL slices are in slices.toml, and the ripple counters run only in the study bench.
     - Stage times printed by CI, and a CI run on a 2-core machine.
     - Stage times are printed by CI for the stages that exist, and each later stage is measured in the step that adds it. The characterisation of the three slices of step 2 at tt and ss takes 34 ngspice runs and 4.3 to 4.4 core-minutes. In .ci/run on a clean clone it took 40 s on 8 cores and 134 s on 2 cores (taskset), and the whole run took 68 s and 184 s. The place and route of the block of step 4 takes 2.68 to 3.13 core-minutes, 1.6 to 1.9 minutes on 8 cores and 2.0 minutes on 2 cores (taskset), and the whole .ci/run took 216 s and 381 s. The characterisation of garc_cntbit_1 on its schematic netlist took 36 ngspice runs and 6.75 core-minutes at tt and ss, on a machine shared with other runs. On its extracted netlist (step 3) it takes 18 runs at each corner, 4.39 core-minutes at tt and 4.05 at ss in make lib on 8 workers, and the four slices take 70 runs and 11.58 core-minutes (case K7). With garc_cntbit_1 in the block, the flow takes 1.11 to 1.34 minutes and 1.51 to 2.15 core-minutes, and .ci/run on a clean clone took 181 s on 8 cores and 317 s on 2 cores (taskset).
   * - R5
     - The paper's delay formula matched the 16-bit path within 2 % only because a propagate term half the real one offset a carry term 30 % too large.
     - Serious
     - 2t is mapped onto m SI to SO arcs of garc_csprop_1, and N(2tinv + t) onto N - 1 CI to CO arcs of garc_csmux_1 plus one C to T arc. Launch and capture stay outside the formula. Each term is compared with its measured arc.
     - Term table of the delay study at tt and ss, with a hand calculation at one point.
     - Not built yet. Comes with step 7.
   * - R6
     - An access point on Metal1 track k = 1 (y = 0.42 um) brings the pin's Metal1 within 0.055 um of the VSS rail, where M1.b needs 0.18 um.
     - Serious
     - Metal1 pin tracks are k = 2 to 7 (0.84 um to 2.94 um). The pin-access checker applies M1.b to the rails as well.
     - signoff drc and abutment of the slices, and pin-access checker cases on k = 1 (must fail) and k = 2 (must pass).
     - The step 1 slice layouts use k = 2 to 7, and signoff drc and abutment run on the slices in CI. The checker cases are not built yet and come with step 9.
   * - R7
     - A bit slice of 12.96 um cannot hold a toggle flip-flop with reset, which needs 36 to 42 transistors in about 26 gate columns at a contacted poly pitch of 0.51 um.
     - Serious
     - Width target 31 sites (14.88 um) and ceiling 35 sites (16.80 um). The area comparison is stated from the drawn width.
     - The cntbit_area limit (63.504 um2) in signoff/slices.limits.toml, judged on the drawn cell.
     - The ceiling is locked in the slice limits. garc_cntbit_1 is drawn at 33 sites (15.84 um), 2 sites over the target and 2 under the ceiling, with 32 transistors (a transmission-gate master-slave flip-flop whose master input selects Q or its inverse by T). Its wiring comes from a router on an 85 nm grid (garc/route.py). The same placement pressed into 31 and 32 sites left 30 to 135 crowded grid nodes after 120 router passes. A later 32-site placement (closer strips) routed at pass 109 and passed signoff drc, lvs, abutment, lef, original and pex, but its characterisation stopped at tt where ngspice reported a time step too small at node ckb in one point of the T hold search (T ramp of 2.5 ns); it was not pursued, and the cell stays at 33 sites. Two 31-site placements did not route in 200 passes at three settings of the router. signoff lvs gives garc_cntbit_1.area_um2 = 59.875 um2, under the 63.504 um2 ceiling; the spec row measures the bounding box of all layers and stands in signoff/pending as for the other slices.
   * - R8
     - Between a bit slice and its propagate slice eight row nets (CK, RST_N, C, S, Q, T, H and L) fill the eight Metal3 tracks, and the PFAL row needs 11.
     - Serious
     - An endtap at each block start drives S(0) and G, so the tie nets stay local. The tiler holds one track table. Metal4 stays free, and the PFAL option may use Metal5 for its power-clock phases.
     - Tiler test that each row net has a track and that no two stubs on one Metal2 track overlap.
     - Built in step 5. The track table of the tiler gives each class of row net its Metal3 track, and an endtap at each block start drives S of its first bit and G of its mux, so H and L stay local. Seven classes use seven of the eight tracks, and HIT and SHUT share the tracks of Q and T over the hit latch. The tiler refuses a net whose class has no track and Metal2 stubs that come closer than M2.b on one track (tests/test_tiler.py).
   * - R9
     - At ss a 0.7 ns hit on a 16-bit row with about 95 fF on CK toggles bits 0 to 5 only, and 0x007F becomes 0x0040.
     - Serious
     - garc_hitlatch_1 drives the CK of a 16-bit row, and a minimum hit width is stated as an input requirement. A pulse former is not used because its one-shot output has no Liberty function for the logic check.
     - Hit-width bench at ss swept across the minimum, in which each hit at or above it is counted once.
     - Not built yet. Comes with step 6.
   * - m1
     - A Metal2 stub 0.71 um long has 0.142 um2, under the M2.d area of 0.144 um2.
     - Minor
     - Stubs are at least 0.72 um long.
     - Tiler test of stub length, and signoff drc of the tiled counters.
     - Built in step 5. The tiler draws every stub and every Metal3 line at least 0.72 um long and refuses a shorter one (tests/test_tiler.py, 0.715 um refused and 0.72 um passed). signoff drc passes on both counters (run 1 of the tiled counters, section 9).
   * - m2
     - The Metal2 tracks of OpenROAD-flow-scripts lie every 0.42 um from the die origin, so a 0.26 um pin meets a router track in one site position of seven.
     - Minor
     - The routed block uses a track script on the library grid (core origin plus 0.24 um, pitch 0.48 um).
     - signoff drc and lvs of the routed block.
     - Built in step 4. flow/tracks.tcl lays the Metal2 and Metal1 tracks through the origin of the first row. The routed check passes, and flow/block/access.py, run by make check, finds the access point of every pin of every slice in the block on its Metal2 track and on a Metal1 track k = 2 to 7 (case B1).
   * - m3
     - A cut drawn in the layout alone fails LVS before logic is reached, and a model written from the tiler's description would carry the cut too.
     - Minor
     - The cut is made in the tiler's description, and the counter model is written apart from it.
     - The cut_carry_strength fault, which must fail signoff logic of garc_cnt8_csel.
     - Built in step 5. The two cut faults edit the tiler's description, from which the layout and the schematic are both built, and the counter models are written apart from it. Each fault fails the logic of its counter (run 1 of the tiled counters, section 9).
   * - m4
     - The checker reads GDS and LEF, so a fault that rebuilds one of them is not seen, and a pin moved far past the limit does not test the limit.
     - Minor
     - The build of pin_off_track rewrites GDS and LEF. The checker tests add cases just inside and just past the limit.
     - The pin_off_track fault and the checker's limit cases.
     - Not built yet. Comes with step 9.
   * - m5
     - signoff expects a LEF for each cell of kind cells, the tiled counters included.
     - Minor
     - The tiler writes a CLASS BLOCK LEF for each counter.
     - signoff lef on signoff/counters.toml.
     - Built in step 5. The tiler writes a CLASS BLOCK LEF of each counter, with Metal3 signal pins and Metal1 rails, and signoff lef passes on both (run 1 of the tiled counters, section 9).
   * - m6
     - A specify delay read from the tt table can lie outside the range of the ss table.
     - Minor
     - Specify delays are read at a grid point that lies inside each corner's table.
     - Unit test of the table entry used.
     - Built in step 2. The models take the first of the preferred grid points whose tt delays lie inside every corner's table, which is slew 0.0966 ns and load 0.0234 pF for the three slices. tests/test_char_verilog.py holds the choice in either order of a misfit and the committed delays as table entries, and the second simulation of garc.char.crosscheck compares the SI to SO delays of garc_csprop_1 with ngspice.
   * - m7
     - A separate PFAL configuration would need a second routed block and its own locked limits.
     - Minor
     - The PFAL slices are listed in signoff/slices.toml.
     - The slices sign-off run with the PFAL slices in it.
     - Not built yet. Comes with step 8.
   * - m8
     - Adjacent SI and SO pins leave the Metal3 line ends of the chain 0.19 um apart, under 0.21 um.
     - Minor
     - SI and SO, and CI and CO, are at least two Metal2 tracks apart.
     - signoff drc and abutment of the slices, and signoff drc of the tiled counters for the Metal3 line ends.
     - The step 1 slice layouts keep the chain pins two tracks apart, and signoff drc and abutment run on the slices in CI. signoff drc passes on both tiled counters, whose S and C lines end 1.15 um and 2.59 um apart on their tracks (run 1 of the tiled counters, section 9).
   * - m9
     - Only LU.a was named, while the kit's main deck also holds LU.b for substrate ties.
     - Minor
     - Both rules are named in the kit rule table, and the tiler keeps each device within 19 um of a tie.
     - Tiler test of the tie distance, and signoff drc of the tiled counters.
     - Both rules are in the kit rule table from step 1. Built in step 5: the tiler refuses a device farther than 19 um from a tie of its well, tested 5 nm past the limit, and signoff drc of the tiled counters runs the maximal deck. In the routed block of step 4, signoff routed runs LU.a (the kit's maximal deck) and LU.b (its main deck) with no error. Since step 3 every bit is garc_cntbit_1, which holds no tie, so the bits rely on the taps; only the hit latch's stand-in (sg13g2_lgcp_1) still holds ties of its own (case B3).
   * - m10
     - Taps inserted by distance alone make the bit pitch irregular under the pixel matrix.
     - Minor
     - One tap pattern is chosen from the drawn widths and repeated in each block.
     - Tiler test that each block repeats the pattern with the same bit positions.
     - Built in step 5. The tiler keeps one tap pattern, a garc_endtap_1 after every pair, in each block, and tests/test_tiler.py checks that each bit lies one block pitch (188 sites) from the same bit of the block before. The routed block of step 4 is an ordinary OpenROAD block, whose taps follow the flow's checkerboard and whose bits have no fixed pitch.
   * - m11
     - A shutter edge inside the setup window of the hit latch at a HIT edge was not covered.
     - Minor
     - The hit-latch bench sweeps SHUT edges across HIT rising, and the datasheet states the hazard. C1 tightens this rule.
     - Shutter-edge bench of garc_hitlatch_1.
     - Not built yet. Comes with step 6.
   * - m12
     - PFAL levels need true and complement inputs, while the bit slice gives Q only.
     - Minor
     - garc_dbit_1 gives Q and QN.
     - signoff lvs and logic of garc_dbit_1.
     - Not built yet. Comes with step 8.
   * - m13
     - A cell added after the routed block was made would leave the block stale.
     - Minor
     - The Verilog of the routed block is generated from the cell list.
     - The routed block instantiates each row slice of the cell list and passes drc and lvs in sign-off.
     - Built in step 4. flow/block/generate.py writes the block from the cell list of signoff/slices.toml, with a kit stand-in for each function whose slice is not listed. tests/test_block_generate.py checks that each listed slice is used and that dropping one swaps in its stand-in, and signoff routed checks that the block uses every row cell as now drawn.

2 Cases worked through the plan after the review
================================================

The cases below were found by reading the plan after the review, and none of
them was simulated. Each holds for the plan as written. The rule adopted is a
requirement that the part must meet when it is built.

.. list-table::
   :header-rows: 1
   :widths: 4 24 20 7 22 13 10

   * - No.
     - Case
     - Holds against the plan
     - Severity
     - Rule adopted
     - Covered by
     - Status
   * - C1
     - Count 0x7F with HIT low. SHUT falls just before HIT rises, inside the setup time of the hit latch, and CK becomes a runt pulse shorter than the minimum clock pulse of garc_cntbit_1. Each bit decides alone whether to toggle, so the count can end at 0x70 or 0x0F. Hits are asynchronous to the shutter, and the user cannot avoid the window.
     - Yes, because the latched SHUT drives the AND gate with nothing to stop a slow or late resolution, and the minimum hit width does not bound the resulting CK pulse.
     - Serious
     - For any SHUT edge, CK is a full pulse (at least the minimum clock pulse of garc_cntbit_1 at ss with the row's CK load) or no pulse, and the count after a hit is the old count or the old count plus one. garc_hitlatch_1 holds CK low until its latch has resolved, and the resolving time is added to the minimum hit width.
     - Shutter-edge bench sweeping SHUT through the setup window on garc_hitlatch_1 and on garc_cnt8_csel at 0x7F, at tt and ss. Each result must be 0x7F or 0x80.
     - Not built yet, listed in signoff/pending. Comes with step 6, where the plan judges the hit latch by its failure window (sections 6 and 7).
   * - C2
     - The tiler's description ties SI of bits 5, 6 and 7 high. Layout and schematic agree, LVS passes and the logic run from 0xFB passes, but in use 0x0F plus one hit gives 0xF0 instead of 0x10 (first written here as 0xFF; the counter bench on a fixture read 0xF0, since bits 0 to 3 still clear).
     - Yes, because from 0xFB the carry into block 1 is 1 only at 0xFF, where the upper bits toggle anyway, and the 16-bit run likewise never drives a mux above block 0 with CI = 1 and P = 0.
     - Serious
     - The logic runs of each carry-select counter add a one-hit run from 2^k - 1 for each k from 0 to n - 1 beside the wrap run, so that each carry-strength link and each mux with CI = 1 and P = 0 is simulated. A second fault cuts S inside an upper block and must fail signoff logic.
     - signoff logic of garc_cnt8_csel and garc_cnt16_csel (k = 0 to 2 and the wrap), the counter bench (k = 3 to n - 1), and the faults cut_carry_strength_upper and tie_carry_strength.
     - Built in step 5. signoff logic runs one start per cell, so the runs from 2^k - 1 above k = 2 are carry runs of the counter bench on the extracted rows at tt and ss (case E4). The fault tie_carry_strength, this case in garc_cnt8_csel, passes the logic run and fails the row cnt8_carry_wrong (run 1 of section 9).
   * - C3
     - The eight PFAL levels (seven carry slices and a sum slice), at one phase each of four, take two power-clock periods. A hit in period 0 is captured in period 2, but period 1 computes 0 + 0 from the old Q, and its result overwrites the new count in period 3.
     - Yes, because the plan strobes the registers in each period while the chain spans two periods, so a second wave started from the old Q follows the first.
     - Serious
     - The strobe interval covers the latency from Q through the last level to the strobe plus the period that brings the new Q to the first level, which is three power-clock periods for the 8-bit option. One hit is admitted per interval and Q is held between strobes. The datasheet states the resulting count rate, and the energy comparison uses it.
     - PFAL option bench with hits in consecutive admission windows and at random phases from a fixed seed, at tt and ss, checking each count.
     - Not built yet, listed in signoff/pending. Reviewed with the PFAL part in step 8, bench with step 10.
   * - C4
     - The option relies on the hit latch to hold a hit until the strobe. A hit that falls between two evaluations of the first PFAL level is lost, and a hit that stays high over three evaluations is counted three times.
     - Yes, because garc_hitlatch_1 latches SHUT and not HIT, its CK falls with HIT, and it has no strobe or clear pin.
     - Serious
     - The rising edge of CK is captured in a garc_dbit_1 with D tied high, its output is synchronised to the power clock, and it is cleared through RST_N once the hit is counted. Each hit at or above the minimum hit width is counted once, and any time around the clear in which a hit can be lost is stated as an input requirement.
     - PFAL option bench with hits shorter than one evaluation placed between evaluations and hits high over several evaluations, each counted once, at tt and ss.
     - Not built yet, listed in signoff/pending. Reviewed with the PFAL part in step 8, bench with step 10.
   * - C5
     - 16-bit counter at 0x7FFE. A hit gives 0x7FFF and the carry starts through C(1), C(2) and C(3). A second hit of legal width after C(2) has risen but before C(3) has risen toggles bits 0 to 11 only and leaves 0x7000 instead of 0x8000. A short low time of HIT can also break the minimum low clock pulse of garc_cntbit_1.
     - Yes, because the minimum hit width is the only input requirement on HIT, although the increment logic must settle between two hits.
     - Serious
     - The datasheet states a minimum rise-to-rise spacing and a minimum low time of HIT at ss as input requirements, measured on the full counter. The spacing covers launch, the longest toggle path and T setup, and the low time covers the minimum low clock pulse of garc_cntbit_1 with the row's CK load, each with margin.
     - Hit-spacing bench at ss on garc_cnt16_csel, with the second hit following the step from 0x7FFE to 0x7FFF, and on garc_cnt8_csel from 0x7E to 0x7F, swept across both limits. Each pair at or above them must end at 0x8000 (0x80).
     - Not built yet, listed in signoff/pending. Comes with step 6.
   * - C6
     - The tiler's description ties RST_N of bit 7 high. LVS passes, and if the ngspice start state has Q7 at 0 the counter bench passes too, but in use the next frame starts from 0x80.
     - Yes, because the logic runs hold RST_N high, the reset test covers garc_cntbit_1 alone, and the counter bench starts from reset without first setting any bit to 1.
     - Minor
     - The counter bench sets each bit to 1, pulses RST_N low with CK idle and requires each Q to be 0, for each tiled counter.
     - Reset step of the counter bench on each tiled counter, at tt and ss.
     - Built in step 5. The reset run of the counter bench passes on both counters at tt and ss (run 1 of section 9). tests/test_counter_bench.py ties RST_N of bit 7 of a fixture counter high, and the reset run reads 0x80 and is counted wrong.

3 Cases found while drawing the slices
======================================

The cases below were met while the first slices were drawn and signed off.
Each changed the library or stands as an open row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - No.
     - Failing case
     - Severity
     - Fix adopted
     - Covered by
   * - D1
     - With the NWell from y = 1.74 um, a kit fill cell (sg13g2_fill_1, NWell from 1.75 um) placed between two slices leaves a 10 nm step on each side, which the kit's deck reports as an NW.b notch.
     - Minor
     - The NWell starts at 1.75 um, as in 69 of the kit's 83 cells with an NWell and in its fill cells. The PMOS bands keep NW.c from this edge.
     - signoff abutment of the slices beside the kit's cells, in every flip.
   * - D2
     - Rail ties whose contacts are spread evenly over a cell's width meet the mirrored ties of the row above or below at another pitch, and the overlapping contacts merge into bars (CntB.a1, CntB.b, CntB.b2).
     - Minor
     - The ties of garc_endtap_1 place their contacts at x = 0.24 + 0.48 k um, the pitch of the kit's rail contacts, so that the contacts of any two cells that share a rail coincide.
     - signoff abutment of garc_endtap_1 with itself and with the kit's cells.
   * - D3
     - The spec check of sign-off takes a slice's area at the bounding box of all its layers. The NWell 0.24 um past each side and up to 4.17 um, as in the kit's cells, makes garc_csprop_1 measure 18.96 um2 against its 18.144 um2 ceiling, although its placement area is 14.515 um2.
     - Minor
     - None in the layout. The item stands open in signoff/pending as a sign-off tool row, and the unit test of placement area compares each committed LEF size with its locked ceiling.
     - tests/test_area.py, on the committed LEF of each slice.
   * - D4
     - The substrate tie of the kit's sg13g2_fill_1 carries 0.22 um2 of pSD of its own, which the kit's cells join with the pSD along their VSS edge. Between two slices it stands alone, under the 0.25 um2 of pSD.k (found by signoff abutment once garc_cntbit_1 joined the sample).
     - Minor
     - Every slice carries pSD from y = -0.18 um to 0.18 um across its width, as the kit's cells do, at least 0.37 um from any NMOS Activ.
     - signoff abutment of the slices beside the kit's cells, and tests/test_build.py for the band.
   * - D5
     - Poly of garc_cntbit_1 routed 0.105 um from the row edge crossed the rail-tie Activ of kit cells in the rows above and below (Gat.c, Gat.d, Cnt.f, pSD.i and pSD.j in signoff abutment).
     - Minor
     - The router keeps poly 0.22 um inside the row edges: the 0.15 um that the kit's tie Activ reaches past the edge, plus Gat.d.
     - signoff abutment, with kit cells above and below in every flip.
   * - D6
     - A Metal1 line 0.18 um from a rail over more than 1 um fails M1.e, which asks 0.22 um beside a line wider than 0.3 um.
     - Minor
     - The router keeps Metal1 lines 0.22 um from the rails; a contact pad, shorter than 1 um, keeps M1.b.
     - signoff drc of garc_cntbit_1.

4 Cases found while characterising
==================================

The cases below were met while the characteriser was written and run on the
first slices.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - No.
     - Failing case
     - Severity
     - Fix adopted
     - Covered by
   * - K1
     - The leakage of a state is read from the operating point alone. A cell that settles in another state, or an input source on the wrong pin, would give a leakage figure of the wrong state without any error.
     - Minor
     - Each leakage state also prints every output level, and the run stops when an output lies more than 2 % of VDD from the level its function gives.
     - tests/test_char_spice.py, with levels just inside and just past the tolerance.
   * - K2
     - The output slew of garc_csprop_1 at ss with the largest input slew and 0.3 pF is 2.13 ns, 85 % of default_max_transition, so the load at which the limit is reached lies past the table.
     - Minor
     - max_capacitance is capped at the last grid load (0.3 pF) and never extrapolated past the table, so the written limit is cautious.
     - garc.char.crosscheck, which simulates that point at ss and compares the slews with the limit and the tables.
   * - K3
     - At the grid point where the Verilog model of garc_cntbit_1 takes its timing checks, the hold, recovery and removal limits are negative (hold of T down to -0.13 ns at tt). The Verilog standard allows a negative limit only in ``$setuphold`` and ``$recrem``, so separate ``$hold``, ``$recovery`` and ``$removal`` checks would be refused or clipped at zero.
     - Minor
     - The model pairs setup with hold in one ``$setuphold`` for each T edge and recovery with removal in one ``$recrem``, with ``$width`` for each pulse.
     - signoff liberty, which compares each specify limit with its tables, and tests/test_char_verilog.py.
   * - K4
     - Sign-off takes a written constraint as right when the cell works a small margin past it and is disturbed (a missed capture, or a delay pushed out by more than 1 %) a larger margin short of it. That short margin is 31 ps for garc_cntbit_1 at tt with the sharpest edges (23 ps on its schematic netlist), so a coarse bisection can write a value that still works 31 ps short of it.
     - Minor
     - The pass criterion takes a switching Q as passing while it stays past 50 % of its swing from 1.1 times its far delay to the end of the window, which lies between sign-off's working and undisturbed tests. The bisection takes 7 steps, whose resolution (8.3 ps to 73 ps) lies under the short margin at every grid point.
     - signoff arcs at tt and ss, and the bench of garc.char.crosscheck at 12 ps either side of one setup and one hold.
   * - K5
     - ngspice's op does not hold a latch to .ic voltages. On the extracted garc_cntbit_1 the operating points of the states with CK low and RST_N high settled with Q at 1.2 V whatever the stored level, which the output check of K1 stopped.
     - Serious
     - A first ngspice process walks to every state and writes its node voltages, and a second finds each operating point from them given as .nodeset, the starting guess of the DC solution.
     - tests/test_char_flop.py (the conversion, its missing and empty inputs, and the deck), and the output check of K1 on every state.
   * - K6
     - At ss the clear of garc_cntbit_1 takes 0.56 ns from RST_N to 5 % of Q's swing at the least load, past the 0.57 ns window that a gate's edge gets, so Q was taken as not settled.
     - Minor
     - A flip-flop's edge window holds 0.5 ns more than a gate's (FLOP_SETTLE), for the three or four stages between its clock or clear and its output.
     - tests/test_char_flop.py, and signoff arcs at tt and ss.
   * - K7
     - Searches read late outputs only past their deadline and started from reset alone, writing the ss CK low width 9 % short.
     - Minor
     - Read at the deadline too, reltol 1e-4, counting starts.
     - Cross-check width and recovery rows.

5 Cases found in the routed block
=================================

The cases below were met while the routed block of step 4 was built, and when
garc_cntbit_1 joined it in step 3.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - No.
     - Failing case
     - Severity
     - Fix adopted
     - Covered by
   * - B1
     - A pin whose Metal1 bar does not cover a track crossing of the block's grid gets an access point off its Metal2 track or none.
     - Minor
     - flow/tracks.tcl lays the tracks on the library grid, and flow/block/access.py reads the router's access points from the route log.
     - make check (access), on every slice pin in the block.
   * - B3
     - The tie-spacing rules LU.a and LU.b pass on the block even with every garc_endtap_1 removed while kit stand-ins with ties of their own fill the rows, so the block does not show that the taps suffice.
     - Minor
     - None in the block; the tiler's tie-distance test (step 5) judges the taps of the tiled counters. The probe was run again with garc_cntbit_1 in the block: with every garc_endtap_1 emptied in a copy of 6_final.gds, the kit's maximal deck gives no LU.a or LU.b error, because the kit's fill cells (sg13g2_fill_1 and sg13g2_fill_2) and the kit cells left in the block hold ties of their own. Its 28 errors were all M1.d, on the routing stubs left at the emptied tap pins.
     - signoff routed (LU.a and LU.b), and the tiler test of step 5.
   * - B4
     - OpenROAD takes a pin's use from its Liberty, so the CK pin of garc_cntbit_1 is a CLOCK pin, which access.tcl passed over as no signal; access.py then found no access point for it.
     - Minor
     - access.tcl logs SIGNAL and CLOCK pins.
     - make check (access): garc_cntbit_1 CK is reached at x = 1.200 um (track 2), y = 1.680 um in all 64 instances. access.tcl has no unit test of its own.

6 Review of the first hit-latch proposal
========================================

The first proposal for garc_hitlatch_1 delays HIT by two inverters (hd), holds
SHUT in a clocked-inverter latch that closes at HIT rising and opens again when
hd falls, passes the latch through a filter that rises only once l exceeds lb
by a PMOS threshold, and drives CK = hd · f through a NAND and an inverter. It
was worked through with ngspice on sixteen extracted garc_cntbit_1 (T = 1) and
a Metal3 row wire of 62 fF and 162 ohm in 16 segments, about 95 fF on CK, with
every other device at 0.5 um and 0.3 fF on each inner node. The case lists
and results are in tests/cases/hitlatch_review/, whose bench.py writes and
runs the decks. None of the fixes below has been
simulated yet, and the proposal is not built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - No.
     - Failing case
     - Severity
     - Fix adopted
     - Covered by
   * - H1
     - SHUT falls inside the aperture at HIT rising and the latch hangs with l and lb near 0.52 V at ss. The filter's pull-down is barely on, f decays over about 500 ps while hd is high, and CK holds a mid level (0.376 V for about 400 ps at 141 ps before HIT, and a non-monotonic edge at 140.915 ps). The bits of the run all stayed or all toggled only because they were identical.
     - Serious
     - A one-way filter, held low while the latch is open and shortly after it closes (pull-down and a series PMOS gated by a delayed ce), so that f rises at most once in a hit.
     - A shutter bench that bisects SHUT to the latch's balance point and judges the CK waveform at the far end of the row, not only the count. The 1 ps sweep of the step passes at ss and tt while this case fails.
   * - H2
     - The latch resolves with a time constant of about 100 ps at ss (fit over 0.07 ps to 3.4 ps from the balance point). At 102.60 ps before HIT, CK starts 1297 ps after HIT and the pulse is about 900 ps shorter.
     - Serious
     - A hold pair of unstacked devices of about 1 um, and a small filter with f buffered, so that f and the NAND do not load l and lb. The minimum hit width adds a resolving allowance for a stated failure rate.
     - The same bisection bench, giving the resolving time constant and the CK delay against the SHUT offset at tt and ss.
   * - H3
     - A NAND of 0.5 um and an inverter of P 1.12 um and N 0.74 um (the size of sg13g2_lgcp_1) give 627 ps from HIT to CK and a 655 ps CK rise at ss at the far end of the row. CK never reaches 80 % for a HIT up to 0.8 ns.
     - Serious
     - A NAND of 1.5 um and an inverter of P 4.48 um and N 2.96 um give 401 ps and 180 ps rise, 121 ps fall, at ss (259 ps and 121 ps at tt).
     - Delay and slew rows of the hit latch at tt and ss with the row load.
   * - H4
     - With that driver at ss, a HIT of 0.40 ns gives a CK of 325 ps that lifts every Q past 50 % and lets it fall back, and 0.45 ns toggles all sixteen bits once.
     - Minor
     - The minimum hit width is at least 0.45 ns plus the resolving allowance of H2.
     - Hit-width bench at ss that counts the crossings of each Q, not only its final level.
   * - H5
     - Two hits 0.25 ns apart at ss give two CK pulses but only the first is counted; 0.30 ns counts both.
     - Minor
     - The datasheet states a least HIT low time of about 0.45 ns at ss, the bit slice's CK low pulse with margin. The rise-to-rise spacing stays with case C5.
     - Two-hit bench at ss.
   * - H6
     - A power-up with HIT high gives a CK pulse once the supply is up, with SHUT low, at both corners.
     - Minor
     - The datasheet asks for RST_N low until HIT has been low once after power-up.
     - A power-up bench: HIT high, SHUT low, RST_N released after HIT falls, every Q at 0.
   * - H7
     - SHUT edges from 150 ps before to 300 ps after HIT falling, and SHUT glitches of 30 ps and 100 ps while HIT is high.
     - None
     - None needed. CK changed by less than 0.5 mV.
     - Bench rows of their own.

The latch decides before HIT's 50 % point: SHUT rising counts when it is at
least 103 ps (ss) or 63 ps (tt) ahead of HIT, and SHUT falling still counts when
it is later than 141 ps (ss) or 92 ps (tt) ahead. These figures belong in the
setup and hold of SHUT. The fixes add a delayed ce, a larger latch, a filter
buffer and a driver about four times the kit's, so the next proposal is
expected to need well over the 20-site ceiling; it is to be reviewed again
before it is drawn.

7 Review of the second hit-latch proposal
=========================================

The second proposal (tests/cases/hitlatch_review/proposal2.spice) adds a
one-way filter armed by hdb = !hd, a hold pair of 1 um devices switched on only
while the latch is closed and written from SHUT and its inverse while open, a
two-inverter buffer of f, and a NAND of 1.5 um with an inverter of P 4.48 um
and N 2.96 um. It was worked through with 215 ngspice runs at ss and tt on the
same row load, with bisections of the SHUT edge and of the HIT gap to the
latch's balance point (r2_bisect.py and r2_resolve.py there). It is not built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - No.
     - Failing case
     - Severity
     - Fix adopted
     - Covered by
   * - J1
     - H1 stays open at ss. With SHUT within about 1e-3 ps of the balance point and HIT 1.5 ns wide, CK at the far end of the row gives runts of 4 ps to 302 ps peaking at 0.81 V to 0.94 V, and the runts of 293 ps and 302 ps drive every Q past 50 % and back. A late f is still cut off when hd falls. At tt the same hit stays clean down to about 1e-7 ps from balance.
     - Serious
     - To be designed: end the filter's arming at a fixed delay after HIT rises rather than at HIT falling, and make f a regenerating stage, so that the minimum hit width is that delay plus a full pulse; state a failure rate from the resolving time constant.
     - SHUT bisection to the balance point on both edges at ss and tt, judging the CK waveform at 10 % and 90 % and the crossings of each Q. A 1 ps sweep cannot see a window of about 1 fs.
   * - J2
     - The resolving time constant is 66 ps to 69 ps at ss (about 55 ps within 3e-3 ps of balance) and 38 ps at tt, against about 100 ps before. Each 150 ps of hit width cuts the failure window only tenfold at ss.
     - Serious
     - As J1.
     - The same bisection, which fits the time constant.
   * - J3
     - HIT to CK at the row end is 757 ps at ss and 481 ps at tt, with rises of 180 ps and 121 ps and falls of 123 ps and 78 ps, because CK's rise waits for the filter chain (hdb 208 ps, f 327 ps, fb 489 ps, n 591 ps at ss). HIT falling to CK falling is 366 ps at ss, so the CK pulse is about 0.39 ns shorter than the hit.
     - Serious
     - To be designed: arm the filter from ceb with a larger filter, NAND and a tapered driver, or delay CK's fall to keep the pulse near the hit width while the latch stays closed until CK has fallen.
     - Delay and slew rows at tt and ss with the row load.
   * - J4
     - With SHUT held high at ss, a hit of 0.77 ns counts and 0.76 ns leaves every Q at mid level; 0.70 ns to 0.75 ns lets every Q toggle and fall back. At tt 0.50 ns counts.
     - Serious
     - The minimum hit width is at least 0.77 ns at ss plus the resolving allowance, or less once J3 is fixed.
     - Hit-width sweep at ss counting each Q's crossings, at the best SHUT and at a bisected SHUT.
   * - J5
     - The latch opens 468 ps after HIT falls at ss (303 ps at tt) and takes about 330 ps more to write. When SHUT falls during a hit, the next hit is still counted at gaps of 0.30 ns to 0.60 ns at ss; when it rises, the next hit is missed up to 0.45 ns. This departs from the latch_posedge model.
     - Serious
     - To be designed: drive ce from a lightly loaded tap of hd, strengthen the NOR pull-up and the write inverters, and state a least low time that covers opening and writing (over 0.75 ns at ss as it stands).
     - Two-hit bench with SHUT changing during the first hit and the gap swept, at ss and tt.
   * - J6
     - A HIT gap of 611.348 ps at ss, with SHUT falling 1.1 ns before the second hit, leaves the latch at its balance point and gives a CK runt of 325 ps starting 1516 ps after HIT, with no SHUT edge near HIT rising.
     - Serious
     - As J5, with this entry into the balance point counted in the failure rate.
     - Bisection of the HIT gap (r2_bisect.py).
   * - J7
     - Two hits 0.20 ns apart with SHUT high, SHUT edges near HIT falling, SHUT glitches during a hit, the race between closing and arming (closing at +151 ps, arming at +208 ps at ss), f at HIT falling, charge sharing on the switched pair, and its write.
     - None
     - None needed. Power-up with HIT high still pulses CK (H6).
     - Bench rows of their own.

The balance points of SHUT lie at 156.79 ps (rising) and 191.61 ps (falling)
before HIT at ss, and at 99.65 ps and 121.64 ps at tt, about 55 ps earlier than
with the first proposal. A third proposal is needed before the hit latch is
drawn.

Any latch that decides between counting and not counting has a balance point
for the SHUT time, and near it the decision comes arbitrarily late, so no
circuit gives a full CK pulse or none for every SHUT time that a bisection can
reach. What a design can bound is the width of the window of SHUT times
within which the count can come out partial, which shrinks by a factor e for
each resolving time constant of hit width. The second proposal's window at ss
is about 1e-3 ps wide with a hit of 1.5 ns (J1). The third proposal is to be
judged by that width at ss and tt, measured by bisection and stated with the
minimum hit width as a failure rate for a stated hit rate, besides the 1 ps
sweep of the step.

8 Findings of the review of the plan change after step 4
========================================================

The change of plan after step 4 moved the tiled counters ahead of the hit
latch, locked the row lengths and judges the hit latch by its failure window.
Its review is recorded in *Design review of the architecture*, section 3, and
its findings are kept below.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 20 18

   * - No.
     - Failing case
     - Severity
     - Fix adopted
     - Covered by
     - Status
   * - R10
     - An endtap for every pair with a mux in every block makes the 8-bit row 192.00 um on its bounding box with a 15-site hit latch, over the first ceiling, and the miss shows only once the hit latch is added.
     - Serious
     - The last block has no mux. The ceilings take in the 0.48 um of NWell past the row ends (192.0 um and 383.52 um), and the tiler reports each length with the hit latch's 20-site ceiling reserved.
     - The spec rows cnt8_length and cnt16_length of signoff/counters.toml, and the tiler's length report.
     - Built in step 5. The rows are 180.96 um and 361.44 um on their bounding boxes, and 190.56 um and 371.04 um with 20 sites reserved (section 9, run 1). tests/test_tiler.py holds the site counts as sums of the slice widths.
   * - R11
     - With no resolving allowance in the minimum hit width the window is the aperture alone, and tau drops out of the comparison with the reference.
     - Serious
     - The resolving time t_r is defined from the hit width, the HIT to CK delays and the bit slice's minimum CK pulse, and the minimum hit width gives t_r = 10 tau at ss.
     - The shutter bench's window and tau rows, and a second simulation at the fitted point.
     - Not built yet. Comes with step 6.
   * - R12
     - Bisections on the full row take about 88 core-minutes.
     - Serious
     - Bisections run on a lumped load equal to the row's extracted CK load, with one full-row run at each fitted point, and the reference at ss only.
     - Stage time printed by CI.
     - Not built yet. Comes with step 6.

9 Cases found while tiling the counters
=======================================

The cases below were met while the tiler and the tiled counters were built.
Each changed the tiler or its checks.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - No.
     - Failing case
     - Severity
     - Fix adopted
     - Covered by
   * - E1
     - garc_csprop_1 has SO on Metal2 track 0 and SI on track 3. Placed as drawn, the line of S(i) into a bit ends at its SI while the line of S(i + 1) starts at its SO, 1.44 um to the left, so the two overlap on one Metal3 track and S would need two tracks.
     - Serious
     - The tiler places garc_csprop_1 mirrored, with SI on track 4 and SO on track 7 of the slice, so that S(i) ends 1.15 um before S(i + 1) begins. The slice's LEF allows the mirror (SYMMETRY X Y).
     - tests/test_tiler.py (the S and C chains keep one Metal3 track in the built layout of garc_cnt16_csel) and signoff drc of both counters.
   * - E2
     - The pins of garc_cntbit_1 and garc_csmux_1 have their only access point at y = 1.68 um, and SI, Q and C of garc_csprop_1 at 2.10 um. A stub to a track 0.42 um away is 0.71 um long between the via ends, under M2.d (m1), and only five tracks lie far enough from both rows for seven nets.
     - Minor
     - Stubs and Metal3 lines are drawn at least 0.72 um long, grown evenly past their vias. A stub's Via1 never lies on its own track's row, so no Via1 sits under a Via2.
     - tests/test_tiler.py (every stub of both rows at least 0.72 um, the shortest exactly that) and signoff drc.
   * - E3
     - A cut of S in the description leaves SI of the next bit with no driver. Its level in ngspice would rest on the operating point alone, so the cut could pass or fail by chance.
     - Minor
     - Each cut fault ties the cut SI to the block's tie-low L, which makes the fault's effect definite. The tiler refuses an input on no net and a net with no driver that is no port. The opposite fault, SI tied high, is the case of C2 and is not caught by the logic runs from 0xFB and 0xFFFB.
     - The faults cut_carry_strength and cut_carry_strength_upper, and the tiler's refusal tests.
   * - E4
     - signoff logic takes one start state for each cell, so the runs from 2^k - 1 for every k that C2 asks for cannot all be logic runs of one counter, and a 16-bit count from 0xFFFB reaches 0x7FFF only after 32,772 hits.
     - Serious
     - The logic runs count nine hits from 0xFB and 0xFFFB, which takes in the carries from 0, 1 and 3 (k = 0 to 2). The counter bench presets 2^k - 1 on the extracted netlist for k = 3 to n - 1 and gives one hit.
     - The logic runs, and the counter bench of C2 and C6.
   * - E5
     - signoff takes the Verilog model's initial value as the state at power-up, so a counter model that powers up unknown cannot be compared with a preset row.
     - Minor
     - Each counter model has a parameter INIT, the power-up count of the model, set to the preset of the logic runs. The datasheet states that a real row powers up at any count.
     - signoff logic of both counters.

Run 1 of the tiled counters is `signoff run signoff/counters.toml` on the
commit that added them, on 8 cores. It ended in SIGNOFF PASS after 5 min 35 s
and 20.5 core-minutes: drc, lvs, pex, lef, original and the rebuilt views of
both counters, their lengths (180.96 um and 361.44 um), logic at tt and ss
(nine hits from 0xFB and 0xFFFB), the counter bench at tt and ss (carry runs
for k = 3 to 7 and 3 to 15, and the clear from all ones, every run right),
and the faults cut_carry_strength and cut_carry_strength_upper (caught by
logic) and tie_carry_strength (caught by the row cnt8_carry_wrong, with 3 of
5 carry runs wrong at each corner).


10 Cases found while building the shutter bench
===============================================

The shutter bench (benches/shutter.py) was built before the hit latch and
proved on the reference, sg13g2_lgcp_1 driving the extracted 16-bit row
through sg13g2_buf_4, at ss (README, section 6.5, gives the command and every
figure). Two cases change what the hit latch is held to.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - No.
     - Failing case
     - Severity
     - Fix adopted
     - Covered by
   * - F1
     - The window T0 exp(-t_r / tau) of the plan counts only SHUT times at which CK rises late. On the reference at ss SHUT rising gives tau = 105.5 ps and T0 = 19.4 ps, a window of 0.88 fs at the hit width of 1.558 ns that gives t_r = 10 tau. SHUT falling inside the aperture instead cuts CK short into runts over a span of 9971 fs, which does not shrink with the hit width. The 1 ps sweep found 10 runts on that edge. The partial counts of the reference come from this span, so a hit latch held to the late-rise window alone could be compared on the wrong figure.
     - Serious
     - The bench prints both the late-rise window and the runt span of each edge, bisected in 8 halvings, and their sum as the window. The hit latch is to be held to both figures and to its HIT to CK delay, against the reference run again at the hit latch's own minimum hit width. Its spec rows are written with the cell.
     - The rows of the shutter bench for the hit latch and the reference (tests/cases/shutter/rows.toml holds those of the reference), and review:C1 in signoff/pending.
   * - F2
     - The bench on the reference alone at ss takes 242 ngspice runs and about 5.8 core-minutes, the whole budget row of the hit-latch benches, which also holds the hit latch at tt and ss.
     - Minor
     - None yet. The bisections need a relative tolerance of 1e-6 and steps of at most 5 ps to keep the full row's balance point, and the sweep and the runt halvings take most of the rest.
     - Stage time printed by CI once the rows are in signoff/slices.toml, and the pending row budget:hitlatch_benches.

11 Review of the third hit-latch proposal
=========================================

The third proposal (tests/cases/hitlatch_review/proposal3.spice, its
designer's figures in results3.md) holds SHUT in a clocked-inverter latch
sized so that a hanging latch sits above the switching point of the inverter
g that feeds the gate, so that CK can only rise late. CK = HIT · g through a
NAND with a weak HIT pull-up, which delays the fall of CK on purpose, and a
tapered inverter driver. It has 20 devices in 29 fingers. A fresh helper
worked it through with about 1,320 ngspice runs at ss and tt, on the lumped
load of 128.6 fF and on the extracted 16-bit row, beside sg13g2_lgcp_1 with
sg13g2_buf_4. Both SHUT edges were bisected to their balance points, also on
fourteen mismatch draws at ss with fixed seeds, the closed latch was swept in
DC and over 200 mismatch draws at each corner, the least HIT low time was
bracketed by pairs of hits on the row, and the power-up was run with SHUT at
either level. The scripts, the commands (r3_run.sh) and the results are in
tests/cases/hitlatch_review/ under the prefix r3.

Without mismatch the proposal passes the comparison with the reference at ss
and tt. At ss its HIT to CK delays are 223 ps rising and 309 ps falling
against 390 ps and 324 ps, tau is 85 ps to 88 ps, its minimum hit width is
1.2256 ns and its window there is 3.5e-3 ps, a mean time between partial
counts of 4.4 s for the matrix. The reference's late-rise window at that
width is 1.1e-2 ps, and with its runt span of 0.465 ps on SHUT falling its
mean time is 0.032 s. The hanging latch sits 38.2 mV (ss) and 43.3 mV (tt)
above the switching point of g with CK at 0 V, the full row counts once at
the fitted point, the power-up clears with RST_N, and a SHUT change during a
hit is written within 153 ps of HIT falling. The cases that fail are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - No.
     - Failing case
     - Severity
     - Fix adopted
     - Covered by
   * - K1
     - With local mismatch the latch can hang below the switching point of g. At ss two of twelve draws taken in order (seeds 2 and 11) and both draws of least DC margin (seeds 51 and 147) give CK runts of up to 0.98 VDD on SHUT falling, over a SHUT span of the order of 0.5 ps. The margin of the hang level over the switching point of g is 39.1 mV with a sigma of 12.3 mV (3.2 sigma).
     - Serious
     - To be designed: a switching point of g well below the hang level (an N-heavy g, a larger g and forward inverter), or CK gated from a stage that cannot respond to a hanging lb, then both edges checked again on mismatch draws.
     - r3_mcshutter.py on 50 or more draws at ss and tt on both SHUT edges, with no miss that takes CK above VDD / 10, and r3_mismatch.py with 1000 draws.
   * - K2
     - The cell is not drawn. Its estimate of 20 to 23 sites at the kit's density, or 31 sites at the density of garc_cntbit_1, lies at or over the ceiling of 20 sites, and over 23 sites it breaks the 192.0 um of garc_cnt8_csel.
     - Serious
     - Draw the cell and cut gate columns until it fits 20 sites.
     - The LEF width against 20 sites, and the spec row cnt8_length.
   * - K3
     - The least HIT low time with SHUT held is 470 ps to 478 ps at ss, against 300 ps to 330 ps for the reference, because the late CK fall takes from the CK low time that the bit slice needs (about 380 ps). A gap bisection on the lumped load cannot measure the held case.
     - Minor
     - State 478 ps in the datasheet, and judge the held gap by pairs of hits on the full row.
     - Row-pair bisection of the held gap at ss, and review:C5.
   * - K4
     - The designer's comparison (bench3.py) fits late rises only, so the reference's runt span is left out of its window, and a proposal that makes runts would pass it.
     - Minor
     - The window of each gate adds the runt span between VDD / 10 and 0.9 VDD, as the shutter bench does (case F1).
     - The rows of benches/shutter.py for the hit latch and the reference.

Not reached: the headroom of each device at ss, full-row runs at the HIT-gap
balance, gap bisections at tt, row pairs with SHUT changing during the first
hit, kickback of SHUT into a hanging latch, the sensitivity to the HIT slew,
the shift of the balance between the lumped load and the full row, mismatch
runs at tt, and the reference under mismatch. The proposal needs a changed
gate stage (K1) before it is drawn.
