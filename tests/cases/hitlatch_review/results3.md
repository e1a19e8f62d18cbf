# Third hit-latch proposal: measured figures

## 1 Circuit

The third proposal (proposal3.spice) holds SHUT in a clocked-inverter latch
that is open while HIT is low. The input inverter writes lb = !SHUT, the
forward inverter gives l, and the feedback inverter closes the loop while HIT
is high. The loop is sized with strong PMOS so that it balances above the
switching point of the small inverter g = !lb. While the latch hangs, g and CK
therefore stay low, and a late decision can only make CK rise late. CK is
HIT . g, made by a NAND with HIT next to its output and an inverter of five
PMOS and four NMOS fingers. The HIT pull-up of the NAND is kept weak, so the
HIT to CK fall delay is 86 ps longer than the rise delay and the CK pulse is
86 ps longer than the hit.

The latch reopens as HIT falls, because its clock devices are driven by HIT
and by one inverter of HIT. The filter with a fixed arming time that the
second review asked for was not built. A race between the end of arming and a
late decision is itself a balance point, so it moves the runt without
narrowing the window. The measured window is set by the latch's time constant
and by the late-rise-only behaviour instead.

The cell has 20 devices in 29 fingers, with 15 NMOS and 14 PMOS gate columns.
At the kit's density (10 and 6 columns in the 15 and 8 sites of sg13g2_lgcp_1
and sg13g2_buf_4) that is 20 to 23 sites, 9.6 um to 11.0 um. At the density of
garc_cntbit_1 (16 columns in 33 sites) it would be about 31 sites. The cell is
not drawn, so the width is an estimate that lies at or over the 20-site
ceiling. Diffusion areas assume a contacted strip on each side of every
finger, and each inner node carries 0.5 fF of wiring.

## 2 Row load

The lumped CK load is the charge that an ideal 100 ps ramp on CK delivers to
the extracted garc_cnt16_csel, divided by the swing. RST_N is held high and the
row starts at 0x0000. The load of each corner is given below.

| Corner | CK rising | CK falling |
|---|---|---|
| ss | 128.58 fF | 128.54 fF |
| tt | 128.79 fF | 129.61 fF |

The extracted CK net has 104.6 fF of wiring capacitance, of which 70.0 fF
couples to RST_N, and the 32 CK gates of the bit slices. The extraction holds
no wire resistance, so CK at the far bit is the CK port of the row. The lumped
runs use 128.6 fF.

## 3 Delays

HIT to CK delays are taken at 50 % and CK slews from 20 % to 80 %, with HIT
edges of 18.6 ps. The figures on the lumped load and on the full row are given
below.

| Gate | Corner | Load | Rise | Fall | Rise minus fall | CK rise slew | CK fall slew |
|---|---|---|---|---|---|---|---|
| proposal | ss | lumped | 223.1 ps | 309.3 ps | -86.2 ps | 175.8 ps | 190.1 ps |
| reference | ss | lumped | 389.7 ps | 323.9 ps | 65.8 ps | 214.2 ps | 173.5 ps |
| proposal | ss | row | 215.1 ps | 301.8 ps | -86.7 ps | 175.0 ps | 185.5 ps |
| reference | ss | row | 380.0 ps | 316.6 ps | 63.4 ps | 216.1 ps | 168.0 ps |
| proposal | tt | lumped | 143.8 ps | 199.7 ps | -55.9 ps | 113.7 ps | 117.2 ps |
| reference | tt | lumped | 248.7 ps | 206.2 ps | 42.5 ps | 138.5 ps | 105.5 ps |

The lumped load gives delays about 8 ps longer than the row at ss for both
gates. The reference is sg13g2_lgcp_1 into sg13g2_buf_4, read in place from
the kit's library netlist.

## 4 Shutter bisections

Each chain bisects the SHUT edge between 500 ps before and 250 ps after the HIT
rise (400 ps before at tt) in 30 steps, with a hit of 2 ns on the lumped load.
A point counts when CK is above 50 % 10 ps before HIT falls. Its lateness is its
last 50 % crossing of CK inside the hit less the nominal rise delay. The fit
takes the counting points that are at least 80 ps late and settle before HIT
falls, and fits lateness = tau ln(T0 / distance from the balance point). The
results are given below. A point is unclean when CK crosses 10 % without
reaching 90 % and staying, or crosses 50 % more than once.

| Gate | Corner | SHUT edge | Balance point | tau | T0 | Points in fit | Unclean points |
|---|---|---|---|---|---|---|---|
| proposal | ss | rise | -108.196742 ps | 84.9 ps | 108.4 ps | 12 | 1 of 32 |
| proposal | ss | fall | -178.185569 ps | 87.8 ps | 41.1 ps | 12 | 0 of 32 |
| reference | ss | rise | -85.938138 ps | 91.6 ps | 29.4 ps | 12 | 4 of 32 |
| reference | ss | fall | -57.763201 ps | (137.7 ps) | (0.08 ps) | 8 | 17 of 32 |
| proposal | tt | rise | -66.131430 ps | 46.6 ps | 85.1 ps | 15 | 0 of 32 |
| proposal | tt | fall | -117.289657 ps | 48.1 ps | 26.5 ps | 13 | 0 of 32 |
| reference | tt | rise | -52.630469 ps | 52.2 ps | 11.8 ps | 15 | 0 of 32 |
| reference | tt | fall | -38.897837 ps | 54.9 ps | 6.9 ps | 6 | 19 of 32 |

Balance points are SHUT edge times less the HIT rise, bracketed to 7e-7 ps at
ss and 6e-7 ps at tt. The one unclean point of the proposal lies 3.5e-7 ps from
the balance, where CK reaches 83 % of its swing only as HIT falls. Every other
point of the proposal either gives no CK or one late rise to full swing.

The reference's SHUT fall at ss does not behave as a late rise. CK starts on
time and is cut when the latch decides against counting, with pulses of 450 ps
to 860 ps that end between 0.85 and 0.99 of VDD, or it dips and recovers. Its
fit (in parentheses) takes the recovery times and is no resolving fit, so the
comparison below uses the reference's SHUT rise, which has the greater window.
A cut pulse near the bit slice's minimum width has a window that no hit width
shortens, so the reference's true window on this edge is larger than listed.

## 5 Minimum hit width and window

The bit slice's minimum CK high pulse is read from the min_pulse_width rise
table of garc_cntbit_1 in lib/garc_ss_1p08V_125C.lib, interpolated at each
gate's CK rise slew at ss. The minimum hit width takes the greater tau of the
two SHUT edges at ss. The figures at that width are given below.

| Figure | Proposal | Reference |
|---|---|---|
| bit slice minimum pulse | 433.5 ps | 440.0 ps |
| tau used | 87.8 ps | 91.6 ps (SHUT rise) |
| own minimum hit width, t_r = 10 tau | 1.2256 ns | 1.4218 ns |
| t_r at 1.2256 ns | 878.3 ps | 719.8 ps |
| window at 1.2256 ns, SHUT rise | 3.474e-3 ps | 1.137e-2 ps |
| window at 1.2256 ns, SHUT fall | 1.865e-3 ps | see section 4 |
| mean time between partial counts, 256 x 256 pixels, 1 MHz hits, 1 kHz shutter edges | 4.39 s | 1.34 s |

The bench prints 1.8824 ns as the reference's own width, because it takes the
greater tau and the reference's SHUT fall fit is not a resolving fit. The
1.4218 ns above uses its SHUT rise. The spec rows at the proposal's minimum
hit width of 1.2256 ns at ss are given below.

| Spec row | Proposal | Reference | Result |
|---|---|---|---|
| window, greater of the two edges | 3.474e-3 ps | 1.137e-2 ps | met, ratio 0.31 |
| HIT to CK rise | 223.1 ps | 389.7 ps | met |
| HIT to CK fall | 309.3 ps | 323.9 ps | met by 14.6 ps |

At tt the proposal's own minimum width is 0.8483 ns, with windows of 2.8e-3 ps
against 8.4e-3 ps for the reference at that width. At 1.2256 ns the tt windows
are 8.6e-7 ps and 7.2e-6 ps.

## 6 Fitted points

The fitted point of SHUT rising at ss lies T0 exp(-10) before the balance
point, where the fit puts the CK rise late by t_r at the proposal's minimum hit
width, so that the far bit's CK pulse equals its minimum width. The runs at
those points, with hits of 1.2256 ns, are given below.

| Gate | SHUT offset | Load | Predicted lateness | Lateness | CK pulse | Bit minimum | Q |
|---|---|---|---|---|---|---|---|
| proposal | -108.20166 ps | lumped | 878.3 ps | 851.0 ps | 443.6 ps | 433.5 ps | no row |
| reference | -85.94951 ps | lumped | 719.8 ps | 724.5 ps | 421.8 ps | 440.0 ps | no row |
| proposal | -108.20166 ps | row | 878.3 ps | 740.8 ps | 554.8 ps | 433.3 ps | all 16 toggle once, 0xFFFF to 0x0000 |
| reference | -85.94951 ps | row | 719.8 ps | 743.7 ps | 401.3 ps | 440.3 ps | all 16 toggle and fall back, count lost |

On the lumped load both gates land within 28 ps of the prediction, well inside
the 59 ps that a factor of 2 in T0 would give. On the row the reference lands
within 24 ps. Its CK peaks at 0.76 of VDD and every bit toggles and returns,
which is the partial count that the window measures. The proposal lands 138 ps
early on the row, which means that its balance point on the row lies about
0.02 ps from the lumped one. A point 1 ps from the balance (SHUT at
-109.19674 ps, hit of 2 ns) is 395.7 ps late on the lumped load and 394.7 ps
late on the row, against 397.7 ps from the fit, so the lumped load holds away
from the balance point. The row runs start from an operating point with the
preset as a nodeset. A start with uic left the latch's stack nodes at 0 V and
moved the balance point by several picoseconds.

## 7 HIT gaps and two hits

The least low time of HIT was taken in two ways. A bisection of the gap
between two hits of 1 ns on the lumped load (30 steps between 40 ps and
1000 ps) finds the gap after which the second hit follows a SHUT edge that
came in the middle of the first. Pairs of hits on the full row, preset to
0xFFFF, show the gap at which both hits are counted. The results are given
below.

| Run | Proposal ss | Reference ss | Proposal tt |
|---|---|---|---|
| gap balance, SHUT falls in the first hit | 147.752 ps | 131.977 ps | 95.679 ps |
| gap balance, SHUT rises in the first hit | 153.273 ps | 125.602 ps | 95.203 ps |
| SHUT held, row, gap counted once | 470 ps | 300 ps | not run |
| SHUT held, row, gap counted twice | 490 ps | 330 ps | not run |
| SHUT falls in the first hit, row, gap 490 ps | 1 of 1 counted, right | not run | not run |
| SHUT rises in the first hit, row, gap 490 ps | 1 of 1 counted, right | not run | not run |

The latch is written within about 153 ps of HIT falling at ss, so a SHUT edge
inside a hit applies to the next hit at every gap that the bits can count
(case J5). The least low time is set by the bit slices' minimum CK low pulse,
because CK stays low 86 ps less than HIT. It lies between 470 ps and 490 ps at
ss, against 300 ps to 330 ps for the reference, which is the cost of the late
CK fall.

At the gap balance (case J6) the latch hangs at the second HIT rise, and CK
rises late, near the end of the 1 ns hit, or not at all. The unclean points of
the gap chains lie at gaps of 153 ps or less, where the first CK pulse is
still falling inside the second hit or a late rise is cut by HIT falling. The
gap balance lies more than 300 ps short of the least low time, so a gap that
the bits can count leaves the latch written with that time to spare.

## 8 Power-up

The supply ramps from 0 V to 1.08 V in 1 ns with HIT following it and SHUT low,
on the full row with RST_N low. HIT falls at 3 ns and RST_N rises at 4 ns. The
results are given below.

| Gate | CK peak while HIT is high | Q 2 ns after RST_N rises |
|---|---|---|
| proposal | 1.000 VDD | every Q at 0 |
| reference | 0.217 VDD | every Q at 0 |

The proposal powers up counting and gives a full CK pulse while HIT is high,
as the first proposal did (case H6). The rule that RST_N stays low until HIT
has been low once still covers it.

## 9 Not met and open

- The cell is not drawn. Its width estimate of 20 to 23 sites lies at or over
  the 20-site ceiling, and at garc_cntbit_1's density it would be about 31.
- The fall delay meets the reference's by 14.6 ps only, and the window row is
  met by the late CK fall. With a fall as fast as the rise the window ratio
  would come to about 0.8.
- tau is 85 ps to 88 ps at ss, 4 % to 7 % under the reference's. A bare pair
  of 1 um inverters resolved with about 47 ps at ss in a scratch run that is
  not kept, so the clocked feedback and the loads of the latch cost about
  40 ps.
- The mean time between partial counts at the minimum hit width is 4.4 s for
  the pixel matrix of the plan (1.3 s for the reference).
- The arming cutoff of the second review was not built (section 1).
- Power-up with HIT high still pulses CK (section 8).
- On the row the proposal's balance point lies about 0.02 ps from the lumped
  one, so the fitted point does not carry over to the row at T0 exp(-10)
  (section 6).

## 10 Commands and cost

Every figure above comes from run3.sh, which calls bench3.py and writes the
files in results/ named third_*.json. The runs go to build/hitlatch3, and at
most four ngspice processes run at once, each with one thread. The commands
behind each section are given below, with PY standing for
../../../build/venv/bin/python from this folder.

| Section | Command |
|---|---|
| 2 | PY bench3.py load --corner ss (and tt) |
| 3 | PY bench3.py delay --gates proposal,reference --corner ss (tt, and ss --row) |
| 4 | PY bench3.py bisect --gates proposal,reference --corner ss --steps 30 --early -500 --late 250 (tt: --early -400) |
| 5 | PY bench3.py compare --delay results/third_delay_ss.json --chains results/third_chains_ss.json (tt, and tt --at 1.2256) |
| 6 | PY bench3.py point or row --gates proposal --edges rise --offset -108.20166 --width 1.2256 (reference -85.94951; proposal -109.19674 --width 2.0) |
| 7 | PY bench3.py gap --change fall (rise) --early 40 --late 1000 --steps 30; PY bench3.py pair --change held (fall, rise) --offset 490 --width 1.0 |
| 8 | PY bench3.py powerup --gates proposal (reference) |

run3.sh makes 470 ngspice runs. A timed pass of all but the three point runs
took 5 min 38 s on four workers and 14.2 CPU-minutes, and the point runs took
2.0 s more. The lumped runs take 0.5 s to 1 s each and the row runs 25 s to
45 s. The 256 bisection runs of both gates at ss and tt took 2.8
CPU-minutes, of which the proposal at ss and tt and the reference at ss take
2.1.
