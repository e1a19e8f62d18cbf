# Review of the third hit-latch proposal

## 1 What was run

The proposal (proposal3.spice) was simulated as it stands with ngspice and the
kit's OSDI models at ss (mos_ss, 1.08 V, 125 C) and tt (mos_tt, 1.20 V, 25 C).
Its file already carries wiring on every inner node (0.25 fF on the stack
nodes, 0.5 fF on hb, lb, l, g and gm, 1 fF on n), so no further 0.3 fF was
added. The lumped load is the 128.6 fF of bench3.py, and the full row is
build/extracted/garc_cnt16_csel.spice as written by `signoff extract` in this
clone. The shutter, gap, pair, row and delay runs reuse bench3.py. The scripts
r3_hang.py, r3_mismatch.py, r3_runt.py and r3_powerup.py add the DC balance of
the closed latch, its mismatch spread, the reference's runt span and the
power-up with SHUT at either level. r3_run.sh lists every command, and the
outputs are in r3_results/.

About 1320 ngspice processes were run, one thread each and at most four at once.
The transient runs record 849 s of CPU time. The 400 mismatch draws, the 9 DC
sweeps and the 512 transients on mismatch draws took about 900 s more, as
timed by the shell.

## 2 Shutter window against the reference

The delays on the lumped load are listed below.

| Corner | Gate | HIT to CK rise | HIT to CK fall | CK rise slew | Bit pulse |
|--------|------|----------------|----------------|--------------|-----------|
| ss | proposal  | 223.1 ps | 309.3 ps | 175.8 ps | 433.5 ps |
| ss | reference | 389.7 ps | 323.9 ps | 214.2 ps | 440.0 ps |
| tt | proposal  | 143.8 ps | 199.7 ps | 113.7 ps | 422.9 ps |
| tt | reference | 248.7 ps | 206.2 ps | 138.5 ps | 427.1 ps |

Both SHUT edges were bisected in 30 steps to a bracket under 1e-6 ps. The fit
of tau and T0 and the window at the proposal's minimum hit width are given
below. The reference's runt span is the SHUT interval in which CK passes
VDD/10 but not 0.9 VDD, bisected in 14 steps on each boundary (r3_runt.py).

| Figure | Proposal ss | Reference ss | Proposal tt | Reference tt |
|--------|-------------|--------------|-------------|--------------|
| balance, SHUT rise | -108.197 ps | -85.938 ps | -66.131 ps | -52.630 ps |
| balance, SHUT fall | -178.186 ps | -57.763 ps | -117.290 ps | -38.898 ps |
| tau, rise and fall | 84.9 ps, 87.8 ps | 91.6 ps, 137.7 ps | 46.6 ps, 48.1 ps | 52.2 ps, 54.9 ps |
| minimum hit width | 1.2256 ns | 1.8824 ns | 0.8483 ns | 1.0182 ns |
| late-rise window at the proposal's width | 3.47e-3 ps | 1.14e-2 ps | 2.80e-3 ps | 8.37e-3 ps |
| runt span, SHUT fall | none found | 0.465 ps | none found | 0.210 ps |
| matrix MTBF | 4.4 s | 0.032 s | 5.5 s | 0.070 s |

The proposal gives no runt on the miss side of either balance. The nearest
miss lies 3.5e-7 ps from the balance and CK stays at 0.001 VDD. The
reference's MTBF counts its runt span with its late-rise window, and
bench3.py compare leaves the runt span out.
On the full row at the fitted point of SHUT rise (-108.20166 ps, 1.2256 ns)
the proposal gives a CK pulse of 554.8 ps and all sixteen bits toggle once.
The reference at the same width and its own fitted point gives a 0.756 VDD
pulse on which every bit toggles twice.

## 3 Hanging latch

The closed latch was held with lb forced and swept, so that the loop current
is zero at its balance. The switching point of g is where g equals lb.

| Corner | Balance of lb | Switching point of g | Margin | g at the balance | CK at the balance |
|--------|---------------|----------------------|--------|------------------|-------------------|
| ss | 0.5665 V | 0.5282 V | 38.2 mV | 0.083 V | 0 V |
| tt | 0.6283 V | 0.5850 V | 43.3 mV | 0.085 V | 0 V |

Outside the plan's corners the margin at 1.08 V falls to 20.6 mV at ss and
-40 C, 27.2 mV at sf and 28.7 mV at fs at -40 C (hang_extra.json).

With the kit's mismatch libraries (mos_ss_mismatch, mos_tt_mismatch) and 200
draws at fixed seeds 1 to 200 (set with .option seed in the deck), the margin
is as follows.

| Corner | Mean | Sigma | Least | Mean over sigma | Draws with CK above VDD/10 at the balance |
|--------|------|-------|-------|-----------------|--------------------------------------------|
| ss | 39.1 mV | 12.3 mV | 5.2 mV | 3.2 | 1 of 200 (seed 147, CK at 0.72 VDD) |
| tt | 44.3 mV | 12.5 mV | 9.2 mV | 3.5 | 0 of 200 |

The DC margin understates the hazard. Both SHUT edges were bisected in 30
steps on single mismatch draws at ss (r3_mcshutter.py, lumped load, 2 ns hit).
SHUT rise was run on seeds 51 and 147 only and gave no runt. On SHUT fall the
latch hangs with CK rising, and CK is cut when the latch resolves to a miss,
which is the start-and-cut runt that the proposal sets out to exclude.

| Seed | DC margin | SHUT fall: misses with CK above VDD/10 | Highest CK on a miss |
|------|-----------|-----------------------------------------|----------------------|
| 1    | 31.7 mV | 0 of 32 | 0.002 VDD |
| 2    | 21.4 mV | 8 of 32 | 0.247 VDD |
| 3    | 32.8 mV | 0 of 32 | 0.002 VDD |
| 4    | 42.7 mV | 0 of 32 | 0.002 VDD |
| 5    | 43.8 mV | 0 of 32 | 0.001 VDD |
| 6    | 34.5 mV | 0 of 32 | 0.002 VDD |
| 7    | 39.0 mV | 0 of 32 | 0.001 VDD |
| 8    | 24.6 mV | 0 of 32 | 0.091 VDD |
| 9    | 31.3 mV | 0 of 32 | 0.003 VDD |
| 10   | 52.9 mV | 0 of 32 | 0.001 VDD |
| 11   | 45.4 mV | 1 of 32 | 0.417 VDD |
| 12   | 36.6 mV | 0 of 32 | 0.001 VDD |
| 51   | 11.5 mV | 11 of 32 | 0.980 VDD |
| 147  | 5.2 mV | 7 of 32 | 1.007 VDD |

For seed 51 CK passes VDD/10 from between 0.81 ps and 0.078 ps before the
balance of SHUT fall, so its runt span is of the order of the reference's
0.465 ps. Seeds 1 to 12 were taken in order, and two of the twelve (seeds 2 and 11)
give runts above VDD/10. Seed 11 has a DC margin of 45.4 mV, so the DC margin
does not predict the runt. Seeds 51 and 147 were picked for the least DC margin.

In the transient at the HIT-gap balance of SHUT rise (153.27 ps at ss) lb hangs
at 0.56 V for about 500 ps, g peaks at 0.34 V and CK stays at 0 V until the
latch resolves.

## 4 HIT gaps and the least low time

On the lumped load at ss, with SHUT changing in the middle of a 1 ns first hit,
the second hit turns out as SHUT asks from a low time of 147.75 ps (SHUT falls)
and 153.27 ps (SHUT rises). With SHUT held high the lumped bisection cannot
start, because both ends count. The held case was therefore run as pairs of
1 ns hits on the full row.

| Gate | HIT low time | CK low time | Hits counted |
|------|--------------|-------------|--------------|
| proposal  | 300 ps | 117.6 ps | 1 of 2 |
| proposal  | 400 ps | 279.2 ps | 1 of 2 |
| proposal  | 470 ps | 372.2 ps | 1 of 2 |
| proposal  | 478 ps | 381.8 ps | 2 of 2 |
| proposal  | 482 ps | 386.6 ps | 2 of 2 |
| proposal  | 490 ps | 396.0 ps | 2 of 2 |
| reference | 300 ps | 339.3 ps | 1 of 2 |
| reference | 330 ps | 378.4 ps | 2 of 2 |

Both gates need about 380 ps of CK low. The proposal's HIT to CK rise delay is
86 ps shorter than its fall delay, so its least HIT low time lies between
470 ps and 478 ps, against 300 ps to 330 ps for the reference.

## 5 Power-up

The supply was ramped in 1 ns with HIT following it, HIT fell at 3 ns and RST_N
was released at 4 ns. At ss and at tt, with SHUT low and with SHUT high, the
latch powers up with lb low, CK is high while HIT is high, and every Q is 0
after the release.

## 6 Cases not reached

The headroom of each device at ss (saturation margins in the CK path and the
latch), the row runs at the HIT-gap balance, the gap bisections at tt, the
pairs with SHUT changing on the full row, SHUT edges kicking a hanging latch,
the HIT slew and the shift of the balance between the lumped load and the full
row were not run.

## 7 Review table

The proposal was simulated at ss and tt on the lumped 128.6 fF load and on the
extracted 16-bit row, beside sg13g2_lgcp_1 with sg13g2_buf_4. Both SHUT edges
were bisected to their balance, also on fourteen mismatch draws at ss. The
closed latch was swept in DC and in 200 mismatch draws per corner, the least
HIT low time was bracketed by pairs on the row, and the power-up was run with
SHUT at either level. The cases that fail
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 44 10 25 15

   * - No.
     - Failing case
     - Severity
     - Fix adopted
     - Covered by
   * - K1
     - With local mismatch the latch hangs with CK rising on SHUT fall and
       CK is cut when it resolves to a miss. At ss two of twelve draws taken
       in order (seeds 2 and 11) and both draws of least DC margin (seeds 51
       and 147) give runts, up to 0.98 VDD over a SHUT span of the order of
       0.5 ps. The DC margin over the switching point of g is 39.1 mV with
       a sigma of 12.3 mV (3.2 sigma).
     - Serious
     - Lower the switching point of g well below the hang level (N-heavy g,
       larger g and forward inverter) or gate CK from a stage that cannot
       respond to a hanging lb, and recheck both edges on mismatch draws.
     - r3_mcshutter.py on 50 or more draws at ss and tt, both SHUT edges,
       no miss with CK above VDD/10, and r3_mismatch.py with 1000 draws
   * - K2
     - The cell is not drawn. The estimate of 20 to 23 sites at the kit's
       density, or 31 sites at the density of garc_cntbit_1, lies at or over
       the ceiling of 20 sites and can exceed the 23 sites that the 8-bit
       row allows.
     - Serious
     - Draw the cell before sign-off and cut gate columns until it fits
       20 sites.
     - LEF width check against 20 sites and the 192.0 um bounding box of
       garc_cnt8_csel
   * - K3
     - The least HIT low time with SHUT held is 470 ps to 478 ps at ss,
       against 300 ps to 330 ps for the reference, because the late CK fall
       eats the CK low time that the bit slice needs (about 380 ps). The
       lumped gap bisection cannot measure the held case.
     - Minor
     - State 478 ps in the datasheet and judge the held gap by pairs on the
       full row.
     - Row-pair bisection of the held gap at ss in bench3.py
   * - K4
     - bench3.py compare fits late rises only, so the reference's runt span
       of 0.465 ps at ss (0.210 ps at tt) is left out of its window, and a
       proposal that makes runts would pass the comparison row.
     - Minor
     - Add the runt span between VDD/10 and 0.9 VDD to each gate's window.
     - r3_runt.py boundaries in the compare row, with a test of a gate that
       gives runts

The cases that pass are the window and both delays against the reference at
ss and tt, the hanging latch without mismatch at ss and tt, the absence of
runts on the miss side of both balances without mismatch, the hang at the
HIT-gap balance, the full-row count at the fitted point, the power-up with SHUT at either level and
the gaps with SHUT changing during the first hit.
