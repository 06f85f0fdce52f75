# The rectifier block

`rect` is the three-stage, double-rail DDCCB rectifier of the tag, with the
PMOS bodies on LDCF bias. `rect_sb` is the same block with source-to-body
bias, the reference variant. Both are six stage cells in series from VSS to
VDD, with VMID after the third. Each cell's X node has its own Cc to RFP and
its Y node its own Cc to RFN, and one Cs sits across VDD and VSS (thesis
"Ultra low power CMOS rectifier design for RF energy harvesting systems using
self-body-biasing techniques", sections 3.2 and 3.4). The load is the
testbench's, never the block's.

| port | layer | what it is |
|---|---|---|
| RFP | Metal5 | RF input, the bottom plates of the six X-side Cc |
| RFN | Metal5 | RF input, the bottom plates of the six Y-side Cc |
| VDD | Metal3 | output, HI of the last stage and the top plate of Cs |
| VMID | Metal3 | midpoint of the chain, between the third and fourth stage |
| VSS | Metal3 | lowest node and the p-substrate, LO of the first stage and the bottom plate of Cs |

VDC is V(VDD) - V(VSS).

## How the block is drawn

`abers tile rect -stages 3` (and `-bias sb`) draws the block in Magic from
the leaf cells of `doc/leaf-cells.md`. You can run it in the Magic console, or
from tclsh, which starts `magic -dnull -noconsole` with the kit's magicrc. The
drawing code is `layout/rect.tcl`, and every spacing in it names the rule
that sets it.

- The stage cells are stacked in one column, S1 at the bottom on VSS. Each
  cell's HI rail abuts the next cell's LO rail on Metal3, so the DC chain
  needs no wire of its own.
- The X-side Cc form a column on the left and the Y-side Cc a column on the
  right, one pair beside each stage. X and Y are tapped from the stage's
  Metal4 trunks through Via4 and TopVia1 and run on TopMetal1 to the top
  plates (`PLUS`). The bottom plates (`MINUS`, Metal5) sit on the RF feeds, so
  the larger plate parasitic loads the driven side.
- Metal5 spines 4 um wide join the bottom plates into RFP and RFN.
- A Metal3 trunk on the left joins the LO rail of S1 to the bottom plate of
  Cs, which sits above the column. A strip of substrate ties under the trunk
  sets the p-substrate to VSS. The top plate of Cs joins the HI rail of the
  last stage through a via stack beside it.
- The stage count is a real parameter. `make build` also draws two and four
  stages a rail (`rect_s2`, `rect_s4`), which signoff checks like the others.
  No view of them is committed.

`abers size rect` writes the matching netlists `cells/rect.spice` and
`cells/rect_sb.spice`.

## Sign-off

The block's transistors are NMOS 35 um and PMOS 56 um in five fingers with
Cc = 795.7 fF, the sizes that `make size-sweep` chose. The sections from here
on were measured on the thesis sizes (NMOS 25 um, PMOS 40 um, Cc = 600 fF),
and each figure names the run or commit that made it. `doc/sizing-rect.md`
gives every binding row of both designs side by side, before and after the
sweep.

The figures below come from `signoff run signoff/rect.toml` on commit
81a6217 (signoff 1.6c), on the files that `make build` wrote. Areas are the
bounding box, and wiring is the capacitance of the wiring ("c" extraction).

| cell | stages a rail | area (um2) | wiring (fF) | drc | lvs | pex |
|---|---|---|---|---|---|---|
| rect | 3 | 16707 | 613.9 | pass | pass | pass |
| rect_sb | 3 | 16707 | 577.4 | pass | pass | pass |
| rect_s2 | 2 | 12429 | 414.7 | pass | pass | pass |
| rect_s4 | 4 | 20984 | 813.1 | pass | pass | pass |

`rect` measures 72.26 x 231.20 um, 42 % of the 40,000 um2 of the `area` row.
The capacitors take most of it. The twelve Cc and the Cs array cover
7,730 um2 (46 % of the block) as cells, of which 6,900 um2 (41 %) is MIM:
twelve squares of 19.95 um and four of 23.045 um. The six stage cells take
2,835 um2 (17 %), and the rest is the RF spines, the VSS trunk and the gaps
that the Metal5 and TopMetal1 spacing rules need.

## Discharge at 1.0 V

The leak testbench (`benches/leak.sp`) holds the output at VDC = 1.0 V with
the RF sources at 0 V and prints the current drawn from the output. Signoff
runs it on the extracted netlist at each corner, and over 30 mismatch samples
at tt (`signoff run signoff/rect.toml` on commit 5d7f20a, with merged fingers;
the corner figures equal those of commit 81a6217).

| row | corner | figure (nA) | limit (nA) | state |
|---|---|---|---|---|
| discharge_1v0 | tt | 9.914 | 200 | met |
| discharge_1v0 | ss | 0.725 | 200 | met |
| discharge_1v0 | ff | 68.37 | 200 | met |
| discharge_1v0_mc | tt, 30 samples | 9.729 to 10.25 (greatest at sample 2) | 200 | met |

The spread over 300 samples, and the discharge where the corners cross (ff
at 85 C misses, and is kept as the stretch row `discharge_1v0_ff_85c`), are in
`doc/mc-rect.md` and `doc/crossings-rect.md`, with the sizes of today.

`abers sim rect -bench leak -corners "tt ss ff"` runs the same deck on the
schematic and on the netlist that `signoff extract` writes. The extracted
figures equal signoff's.

| block | corner | schematic (nA) | extracted (nA) | latched, schematic (nA) | latched, extracted (nA) |
|---|---|---|---|---|---|
| rect | tt | 9.914 | 9.914 | 1.682 | 1.679 |
| rect | ss | 0.725 | 0.725 | 0.1095 | 0.1088 |
| rect | ff | 68.37 | 68.37 | 14.26 | 14.25 |
| rect_sb | tt | 6.162 | 6.161 | | |
| rect_sb | ss | 0.4356 | 0.4356 | | |
| rect_sb | ff | 43.51 | 43.50 | | |

The runs are `rect-leak-{sch,ext}-{tt,ss,ff}-0-81a6217`,
`rect_sb-leak-{sch,ext}-{tt,ss,ff}-0-81a6217` and
`rect-leak_latched-{sch,ext}-{tt,ss,ff}-0-81a6217` in `build/runs`.

Note that the operating point of the leak deck is the balanced point of the
stage cells. With RF off, each cell is a cross-coupled pair and so is
bistable, and its balanced point is unstable. Released, the cells latch within
tens of microseconds. The study bench `benches/leak_latched.sp`
(`abers sim rect -bench latch`) starts every cell latched with `.nodeset`
and checks that each cell holds at least 0.08 V across it (0.164 V was
seen, of 0.167 V). The latched block draws 4.8 to 6.6 times less. So the
`discharge_1v0` rows judge a figure above the resting one, which errs high
and never low. The case stands on `signoff/pending` as
`miss:bench:leak_balanced_point`.

The leak figure is checked against a second simulation at tt.
`benches/leak_slope.sp` releases the output from 1.0 V into the block's own
capacitance and reads the slope over 10 to 110 ns, before the cells leave the
balanced point. A second copy of the block, with an extra 20 nA drawn,
calibrates the capacitance at the output, so that C = 20 nA / (slope of the
open copy - slope of the loaded one) and I = -C times the open slope.

| netlist | op (nA) | slope twin (nA) | ratio | C at VDD (pF) | slopes, open and loaded (V/s) |
|---|---|---|---|---|---|
| rect, schematic | 9.914 | 9.913 | 0.9999 | 3.271 | -3031, -9146 |
| rect, extracted | 9.914 | 9.913 | 0.9999 | 3.317 | -2989, -9019 |
| rect_sb, schematic | 6.162 | 6.162 | 1.0000 | 3.268 | -1885, -8004 |
| rect_sb, extracted | 6.161 | 6.161 | 1.0000 | 3.313 | -1860, -7896 |

The tolerance is 10 %, which a factor of 2 (a ratio of 0.5 or 2) or a wrong
sign (-1) falls far outside. The twin moves by less than 0.001 % when its
time step is halved. By hand, 20 nA / (9146 - 3031) V/s = 3.271 pF, about Cs
(3.2 pF at cap_typ) with the device capacitance of the chain, and
3.271 pF x 3031 V/s = 9.914 nA. Note that both figures come from the same
balanced point, so the twin checks the measurement, not the state.

## PCE, VDC and sensitivity

Three decks hold the binding RF rows of the specification. Each runs one
frequency into one load and prints each figure once, and signoff runs them on
the extracted netlist at every corner.

| deck | drive and load | figure | row | limit |
|---|---|---|---|---|
| `benches/pce953.sp` | 953 MHz, 10 kOhm | `pce_peak_pct` | pce_953m_10k | >= 30 % |
| | | `vdc_m5dbm_v` | vdc_953m_10k_m5dbm | >= 0.8 V |
| `benches/pce2g.sp` | 2 GHz, 2 kOhm | `pce_peak_pct` | pce_2g_2k | >= 25 % |
| `benches/sens50k.sp` | 953 MHz, 50 kOhm | `prcv_0v6_uw` | prcv_0v6_953m_50k | <= 100 uW |

The block is driven by two antiphase sine sources of amplitude va from RFP
and RFN to VSS. P_rcv is the mean of -v*i of both sources over a whole number
of periods, since ngspice's source current flows into the + terminal, and
PCE = VDC^2 / R_L / P_rcv over the same window. The three decks share one
driver, `benches/pce.inc`, which each deck includes after its plan.

- **Points.** A point runs in windows of whole periods, about one R_L Cs
  long (30 periods at 10 kOhm, 13 at 2 GHz into 2 kOhm, 150 at 50 kOhm). Each
  window starts from the node voltages at the end of the one before, taken at
  a period boundary where both sources are at 0 V, and the first window of a
  point starts from the last state of the point before it. A point is settled
  when, for VDC and for P_rcv, the last four windows give two ratios of
  successive changes, both between 0 and 1, and the error left, extrapolated
  geometrically from the last change, is under 0.5 %. The extrapolation takes
  the larger ratio, and where the ratio rose it takes the later ratio plus
  twice its rise, as if it went on rising for two more windows (see
  Settling, below). Three windows whose changes lie under a hundredth of the
  tolerance are the solver's noise and settle without the ratio test. A
  window that does not span a whole number of RF periods, within one time
  step, fails its point, so the deck prints no figure from it. A point that
  reaches its cap (600 periods at 10 kOhm and 2 kOhm, 4,000 at 50 kOhm) is
  not settled.
- **Cycles.** A deck can turn on the cycle rule (`plan_cycles`), which
  `sbgain` does because `rect_sb` can fall into a slow cycle of about 30 to
  40 periods, in which P_rcv swings by several percent from period to period. A
  window shorter than the cycle then reads a different part of it each time,
  and the ratio test either runs to the cap or settles by chance. Once the
  window means turn back by more than the noise floor, the driver looks at
  the per-period P_rcv of the last three windows. Turning points count where
  P_rcv moves back by more than a quarter of the tolerance, and three of them
  give the cycle's length. Windows then run a whole number of cycles (the
  nearest to one R_L Cs, at least one), and three of them must agree within
  0.5 %, with the ratio test above that floor. In a deck of two blocks
  driven together (lane 2, `sbgain`), the first block to show a cycle sets
  the window of both.
- **Peak.** Six amplitudes spaced evenly on a log scale, 0.42 to 0.95 V at
  953 MHz and 0.62 to 1.4 V at 2 GHz. A parabola in P_rcv (dBm) goes through
  the best point and its two neighbours, and its vertex is the figure. The
  best point must be interior and every grid point settled, or no figure is
  printed.
- **Bisection.** Steps of 8 % in the amplitude, from 0.36 V, run until the
  target lies between two settled points, then five bisection steps follow.
  At 50 kOhm every jump of VDC costs a slow tail of about a thousand periods,
  so there the points aim at the target instead (`plan_bis_power`). From
  0.30 V each point aims 0.5 % past VDC = 0.6 V along VDC ~ va^k, with k = 8
  until the last two points give their own k. Once the nearest points on
  either side of the target lie within 1.5 % of each other in amplitude, four
  bisection steps follow. The printed figure is
  that of the settled point nearest the target, which must lie within
  0.05 dB of -5 dBm, or within 1 % of VDC = 0.6 V. A target that is not
  bracketed within eight points, an unsettled point or a miss of the
  tolerance leaves the figure unprinted. The VDC at -5 dBm is thus read at a
  settled point, never interpolated (second review, case 2).
- **Step.** The maximum step is T/150 at 953 MHz into 10 kOhm and T/100
  elsewhere. The time-step table below gives the reason.

The figures below come from `signoff run signoff/rect.toml` on commit
5d7f20a (the CI run on a clean clone), and the schematic column from
`abers sim rect -bench pce953` (and `pce2g`, `sens50k`) on the same commit,
runs `rect-{pce953,pce2g,sens50k}-{sch,ext}-{tt,ss,ff}-0-5d7f20a`. The
extracted figures of `abers sim` equal signoff's.

| row | corner | schematic | extracted | limit | state |
|---|---|---|---|---|---|
| pce_953m_10k (%) | tt | 73.51 | 73.43 | >= 30 | met |
| | ss | 74.39 | 74.49 | | met |
| | ff | 72.36 | 72.22 (worst) | | met |
| vdc_953m_10k_m5dbm (V) | tt | 1.021 | 1.025 | >= 0.8 | met |
| | ss | 0.941 | 0.930 (worst) | | met |
| | ff | 1.125 | 1.119 | | met |
| pce_2g_2k (%) | tt | 59.58 | 59.14 | >= 25 | met |
| | ss | 55.79 | 55.93 (worst) | | met |
| | ff | 63.04 | 63.01 | | met |
| prcv_0v6_953m_50k (uW) | tt | 28.33 | 28.44 | <= 100 | met |
| | ss | 33.12 | 32.84 (worst) | | met |
| | ff | 24.69 | 24.54 | | met |

The worst corner of each row is marked. ss is the binding corner of the VDC,
2 GHz and sensitivity rows, and ff of the 953 MHz peak.

Since commit 50be6c5 the 50 kOhm deck aims its points, and its figure moved
within the tolerance of the search: 28.56, 33.04 and 24.67 uW on the
schematic and 28.53, 32.97 (worst) and 24.74 uW extracted at tt, ss and ff
(runs `rect-sens50k-{sch,ext}-{tt,ss,ff}-0-50be6c5`).

### Settling

An amplitude step moves VDC first quickly and then along a slow tail, the
twelve Cc recharging through the load. The ratio of successive window changes
therefore starts small and creeps up towards its last value over ten windows
or more. A rule that takes one ratio from three windows reads the small
early ratio as the whole tail and accepts a point with more than 0.5 % left.
The rule of two ratios over four windows, with a rising ratio taken to rise
for two more windows (the Points item above), holds the error under the
tolerance at the hardest point of the decks, VDC = 0.6 V into 50 kOhm at ss.

The table gives that point (extracted, ss, va 0.30 V, and va 0.3097 V where
the review of the tiled rectifier found 0.85 % left on the sizes of its
time), approached from a start above and from one below. Each row was run
with the deck of `signoff run` at ss with its plan set to the one point,
under the rule of commit 3711142 (one ratio) and that of commit 569c8b0 (two
ratios). The reference is the same point run on for 6,000 periods under the
old deck with a tolerance that never settles; from above and from below it
ends at 0.601113 and 0.601062 V (va 0.30 V) and at 0.828682 and 0.828677 V
(va 0.3097 V), and the left column is taken against their mean. These runs
were made by a script outside abers, which the repository does not keep.
`abers sim rect -bench settle50k`
repeats the va 0.30 V rows of the new rule with its own reference (below).

| va (V) | start | rule | windows | periods | VDC (V) | left |
|---|---|---|---|---|---|---|
| 0.30 | above (0.75 V) | one ratio | 15 | 2,250 | 0.6037 | +0.44 % |
| | | two ratios | 15 | 2,250 | 0.6037 | +0.44 % |
| 0.30 | below (0.51 V) | one ratio | 8 | 1,200 | 0.5964 | -0.78 % |
| | | two ratios | 11 | 1,650 | 0.5985 | -0.44 % |
| 0.3097 | above (1.05 V) | one ratio | 13 | 1,950 | 0.8322 | +0.43 % |
| | | two ratios | 13 | 1,950 | 0.8322 | +0.43 % |
| 0.3097 | below (0.68 V) | one ratio | 10 | 1,500 | 0.8248 | -0.47 % |
| | | two ratios | 11 | 1,650 | 0.8257 | -0.36 % |

The rule of one ratio left 0.78 % where the point was approached from below.
The rule of two ratios leaves at most 0.44 % in these cases. A synthetic
series of a fast step followed by a slow tail, which one ratio would accept
at window 3 with 1.8 % left, is tested in `pce.test pce-settle-step-trap` and
`pce-settle-step`.

The rule costs one window a point at the least and more where the ratio
creeps. Over the spec decks of `signoff run` it adds 11 % of simulated
periods (45,284 against 40,978, runs of commits 569c8b0 and 3711142, table
below). It moved the figures as follows (extracted):

| row | corner | one ratio, 3711142 | two ratios, 569c8b0 | limit |
|---|---|---|---|---|
| pce_953m_10k (%) | tt | 74.30 | 74.66 | >= 30 |
| | ss | 75.93 | 75.93 | |
| | ff | 73.17 | 73.17 (worst) | |
| vdc_953m_10k_m5dbm (V) | tt | 1.062 | 1.063 | >= 0.8 |
| | ss | 0.9778 | 0.9706 (worst) | |
| | ff | 1.189 | 1.186 | |
| pce_2g_2k (%) | tt | 64.51 | 64.50 | >= 25 |
| | ss | 60.53 | 61.05 (worst) | |
| | ff | 65.64 | 65.64 | |
| prcv_0v6_953m_50k (uW) | tt | 27.20 | 27.21 | <= 100 |
| | ss | 31.83 | 31.83 (worst) | |
| | ff | 23.27 | 23.27 | |

The 953 MHz peak at tt rose by 0.37 points: its grid point next to the peak
now runs 150 periods where it ran 120 and reads 73.90 % where it read
73.43 %. The sensitivity did not move beyond its fourth digit, because its
bisection ends on steps of under 0.1 % in amplitude, where each point moves
little and settles from close by.

One case stays open. Near the 953 MHz peak a point can be taken for settled
and then fall by about half a per cent a few windows later, at the same
amplitude and step, with no change in the windows before the fall that a
ratio could read. `pce953`'s grid point at va 0.582 V (tt, extracted) was
accepted at 3.4914 V and 73.48 % after 120 periods; held on, it fell to
3.4699 V and 73.33 % within 300 periods, while the grid point at 0.494 V
rose by 0.13 point. The peak at tt may therefore be off by a few tenths of a
point, against 43 points of margin (`miss:bench:late_drop`; probe decks made
from the decks of the runs named here by a script outside abers, which
the repository does not keep).

`abers sim rect -bench settle50k -corners ss -netlist ext` runs the va
0.30 V point from above and from below under the deck's rule and again for
6,000 periods, and prints what was left.

| start | accepted VDC (V) | periods | after 6,000 more periods (V) | left |
|---|---|---|---|---|
| above, from the hand estimate 0.75 V | 0.6037 | 2,250 | 0.6011 | +0.440 % |
| below, from the point settled at va 0.29 V (0.4202 V) | 0.5985 | 2,250 | 0.6011 | -0.422 % |

(run `rect-settle50k-ext-ss-0-725977e`, 9 min 55 s of CPU.)

### Extracted netlist with merged fingers

Magic writes each of the five fingers of a transistor as a device of its own,
so the extracted block has 120 transistors where the schematic has 24, and a
transient runs about eight times slower. `abers extract` (in `make build`)
joins the fingers of each transistor into one device with `m = 5` and the
mean junction area and perimeter on each side, and signoff judges that
netlist (`extracted` in `signoff/rect.toml`). Signoff's LVS holds it to the
schematic, and its pex check to Magic's capacitance, but signoff does not
write it, so run `make build` after every change to a layout. Two checks show
that the merge changes nothing but speed:

- `spice.test spice-merge-ngspice` puts five fingers and their merged device
  side by side in ngspice, and the drain current and the drain admittance at
  1 GHz agree to 1e-9.
- `benches/pce2g.sp` on both netlists, at tt, ss and ff, gave the same peak
  PCE to the seven digits printed: 59.14477, 55.93094 and 63.01267 %. A run
  took 146 to 180 s of wall time with the fingers and 18 to 22 s merged, on
  8 cores shared with 3 to 11 other runs. These runs were made before commit
  5d7f20a by a shell script that put the corner's model lines and the netlist
  before the deck. The probe that made these figures is not in the
  repository, and no command of abers repeats it, because `abers sim`
  simulates only the merged netlist.

Note that one device of m = 5 draws one mismatch sample of its width and
length where the five fingers draw five, as the schematic's device of five
fingers does. The spread of `discharge_1v0_mc` is therefore wider on the
merged netlist, 9.729 to 10.25 nA over the 30 samples, against 9.880 to
10.13 nA finger by finger (commit 81a6217), and both lie far under 200 nA.

### The P_rcv twin

`benches/prcv_probe.sp` settles three points: the first point of `sens50k`
(va 0.30 V into 50 kOhm) and one near the peak of each binding curve (va
0.58 V at 953 MHz into 10 kOhm, 0.86 V at 2 GHz into 2 kOhm). `pce.inc`
writes the source voltages and currents of each point's last window with
`wrdata`. `abers sim rect -bench prcv_probe` takes from those waveforms the
power at the fundamental, -1/2 Re(V1 I1*) summed over both sources, with the
phasors of `tcl/abers/proof.tcl`, and compares it with the deck's P_rcv, the
mean of -v*i over the window. The sources are pure sines, so the two are the
same power found two ways: the twin uses neither the deck's integral nor the
products of its samples, and a peak of v*i in place of its mean, a factor of
2 or a wrong sign breaks it. A check that misses the 2 % tolerance makes the
command fail (runs `rect-prcv_probe-{sch,ext}-{tt,ss,ff}-0-78707de`).

| netlist | corner | 50 kOhm, va 0.30 V (uW) | ratio | 953 MHz, 10 kOhm, va 0.58 V (uW) | ratio | 2 GHz, 2 kOhm, va 0.86 V (uW) | ratio |
|---|---|---|---|---|---|---|---|
| schematic | tt | 89.03 | 0.999998 | 1709 | 1.000001 | 11,940 | 0.999998 |
| schematic | ss | 47.71 | 0.999998 | 1852 | 1.000001 | 13,530 | 0.999999 |
| schematic | ff | 107.9 | 0.999998 | 1471 | 1.000001 | 10,460 | 0.999998 |
| extracted | tt | 72.40 | 0.999998 | 1647 | 1.000000 | 11,640 | 0.999999 |
| extracted | ss | 31.95 | 0.999998 | 1770 | 1.000000 | 13,070 | 0.999998 |
| extracted | ff | 96.59 | 0.999998 | 1424 | 1.000001 | 10,280 | 0.999999 |

The ratio is the fundamental's power over the deck's P_rcv; every one lies
within 2e-6 of 1.

No P_rcv twin can see a wrong window. Over n + 1/2 periods the 2f ripple of
v*i cancels and both figures are exact; over n + 1/4 they differ by at most
sqrt(1 + Q^2) / (2 pi N), about 1 % at the peak, inside the tolerance. So the
window has its own check in `pce.inc`: a window that does not start at 0 and
stop on an RF period boundary within one time step fails its point, which
then prints no figure. On a copy of `prcv_probe.sp` with a window of 29.5
periods at 953 MHz (tt, schematic), the deck printed "curve 1: a window of
29.5 periods is not a whole number of RF periods, so no figure", left
`prcv_953m_10k_w` unprinted, and `abers sim` failed with "figure
prcv_953m_10k_w missing" (run `rect-prcv_probe-sch-tt-0-78707de-dirty`, the
copy's only change). `pce.test pce-window-half` holds the same case on the
linear stand-in.

### Time step

`benches/timestep.sp` settles one point of each deck at the deck's step and
again at half of it, both to 0.05 % so that the move is not lost in what the
0.5 % rule leaves. Each lane, and the 50 kOhm pair, begins with a hold point
at the pair's amplitude and step, which runs 600 periods (3,000 at
50 kOhm) whatever it reads, so that both points of a pair start from a
state that has had time to fall (Settling, `miss:bench:late_drop`). The
point of `sbgain` is on `rect_sb`, the block whose figures move most with
the step, in the second lane with the cycle rule. The figures come from
`abers sim rect -bench timestep -netlist both` at tt, runs
`rect-timestep-{sch,ext}-tt-0-bfa6670` (8 min 9 s and 6 min 58 s of CPU).

| point | figure | schematic | extracted | limit | state |
|---|---|---|---|---|---|
| 953 MHz, 10 kOhm, va 0.58 V, T/150 to T/300 (pce953, sbgain) | PCE (points) | 0.007888 | 0.05276 | 0.1 | met |
| | VDC (%) | 0.003851 | 0.01327 | 0.1 | met |
| 2 GHz, 2 kOhm, va 0.86 V, T/100 to T/200 (pce2g) | PCE (points) | 0.04873 | 0.001813 | 0.1 | met |
| 953 MHz, 50 kOhm, va 0.275 V, T/100 to T/200 (sens50k) | VDC (%) | 0.08817 | 0.07709 | 0.1 | met |
| | P_rcv (%) | 0.02373 | 0.00387 | | |
| 953 MHz, 10 kOhm, va 0.62 V, rect_sb, T/150 to T/300 (sbgain) | PCE (points) | 0.003542 | 0.02957 | 0.1 | met |
| 953 MHz, 10 kOhm, va 1.4 V (+10.9 dBm), T/100 to T/200 (stress, selflimit) | VDC (%) | 0.001717 | 0.0009867 | 0.1 | met |
| | max_pair_v (%) | 0.008258 | 0.01527 | 0.1 | met |
| 2 GHz, 2 kOhm, va 1.4 V (+15.3 dBm), T/100 to T/200 (stress) | max_pair_v (%) | 0.001954 | 0.0204 | 0.1 | met |

The late drop is not an effect of the step. At T/150 a point accepted at
VDC 3.4803 V and held on at the same step fell to 3.4619 V; from the held
state, T/150 and T/300 differ by 0.013 % of VDC and 0.053 point of PCE. T/200
approached from below also holds the upper value for a while (3.4797 V) and
falls to 3.4613 V at T/400. Without the hold points the deck read a move of
0.54 % of VDC and 0.18 point of PCE at the 953 MHz point (extracted) and
0.15 point at the `rect_sb` point (schematic), each a comparison of a state
before the drop with one after it (runs `rect-timestep-{sch,ext}-tt-0-c58b5a1`).
At the 50 kOhm point the hold point brought the move from 0.116 % and 0.100 %
(run of commit 5d70ec5) to 0.088 % and 0.077 %.

On the sizes of commit fbe2341 the 953 MHz point moved by 0.117 point from
T/100 to T/200 (run `rect-timestep-ext-tt-0-a933100-dirty`), so `pce953.sp`
and `sbgain.sp` run at T/150. Near +10 dBm the output is clamped and the
figures hardly move, so `stress.sp` and `selflimit.sp` run at T/100.

### Cost of a settled point

`benches/cold.sp` starts one point at va = 0.58 V from 0 V on every node and
runs it to 0.05 %, then runs the grid of `pce953` on from its state, both at
T/100. The transient from zero is as good as a settled point once every later
window lies within 0.5 point of its final PCE. CPU seconds come from the run's
own CPU time, shared out by periods (`abers sim rect -bench cold`, extracted,
tt, run `rect-cold-ext-tt-0-5d7f20a`).

| point | periods | CPU s |
|---|---|---|
| from zero, until PCE stays within 0.5 point | 150 | 7.549 |
| settled by the rule, each from the point before (mean of six) | 140.0 | 7.045 |
| one period | | 0.05032 |

At 10 kOhm the output settles within a few R_L Cs, so continuation saves
little at this load. It matters at 50 kOhm, whose slow tail needs thousands of
periods from a distant state.

### The study

`abers sim rect -bench pce` sweeps PCE and VDC against P_rcv with
`benches/study.sp`: 953 MHz and 2 GHz, into 2, 10 and 50 kOhm, 16 amplitudes
a curve, one ngspice session a corner and netlist that loads the models once.
It writes `results.csv` and one plot a curve, schematic beside extracted, into
`build/runs/<cell>-pce-study-<index>-<commit>/`. With `-short` it runs the two
binding curves at 12 amplitudes, as `make demo` (schematic) and `.ci/run`
(both netlists, tt) do. A point that did not settle is listed in
`results.csv` with `settled` 0 and left out of the plot.

The short study of the CI run on commit 5d7f20a (`.ci/run` on a clean
clone, runs `rect-pce-{sch,ext}-tt-1-5d7f20a`, table and plots in
`rect-pce-study-1-5d7f20a`) gave these peaks, each through the best of its 12
points:

| curve | corner | schematic (%) | extracted (%) | points settled |
|---|---|---|---|---|
| 953 MHz, 10 kOhm | tt | 73.54 | 73.51 | 12 of 12, both |
| 2 GHz, 2 kOhm | tt | 60.88 | 61.02 | 12 of 12, both |

The six-point grids of the spec decks read lower, by 0.03 to 0.08 point at
953 MHz and 1.3 to 1.9 points at 2 GHz (73.51 and 73.43 %, 59.58 and
59.14 %), since a parabola through points farther apart sits under a sharp
peak. The rows judge the lower figure.

The whole study at tt (`abers sim rect -bench pce -corners tt`, runs
`rect-pce-{sch,ext}-tt-0-c6cc339`, table and plots in
`rect-pce-study-0-c6cc339`) took 44 and 40 CPU minutes for the schematic and
the extracted netlist, most of them in the two 50 kOhm curves.

| curve | peak, schematic (%) | at (dBm) | peak, extracted (%) | at (dBm) | points settled, sch and ext |
|---|---|---|---|---|---|
| 953 MHz, 10 kOhm | 73.46 | +1.9 | 73.33 | +1.9 | 16, 16 |
| 953 MHz, 50 kOhm | 77.00 | -7.2 | none | | 16, 15 |
| 953 MHz, 2 kOhm | 62.43 | +10.4 | 62.22 | +10.4 | 16, 16 |
| 2 GHz, 2 kOhm | 61.01 | +10.3 | 61.03 | +10.3 | 16, 16 |
| 2 GHz, 10 kOhm | 72.52 | +1.9 | 72.50 | +2.0 | 16, 16 |
| 2 GHz, 50 kOhm | 76.24 | -7.2 | none | | 16, 15 |

At 50 kOhm the extracted block did not settle at the lowest amplitude,
0.24 V (-21 dBm), within the cap (3,900 of 4,000 periods at 953 MHz, 8,320 of
8,400 at 2 GHz), so those two curves give no peak by the rule. Their other 15
points are in `results.csv` and the plots, and their best points lie at
76.81 % (953 MHz, -6.8 dBm) and 74.69 % (2 GHz, -8.1 dBm). Into 10 and
50 kOhm, VDC levels off at 5.0 to 5.2 V at the top of the grid, where PCE
falls to 19 % and under (1.3 % at 2 GHz into 50 kOhm).

### Input impedance and matching loss

P_rcv is the power that the block takes in, so every row assumes a lossless
match. `abers sim rect -bench zin` drives the row points with the waveforms
written (as `prcv_probe` does) and takes the differential admittance at the
fundamental of the last window, Y = I_in / (V(RFP) - V(RFN)), as R_p
parallel C_p (`tcl/abers/zin.tcl`). The power that R_p takes equals the
deck's P_rcv within 2 % at every point, or the point fails. Extracted:

| corner | point | P_rcv (dBm) | R_p (Ohm) | C_p (fF) | Q |
|---|---|---|---|---|---|
| tt | 953 MHz, 50 kOhm, VDC 0.6 V (sensitivity) | -15.618 | 5129.4 | 623.8 | 19.16 |
| tt | 953 MHz, 10 kOhm, -5 dBm | -5.030 | 790.5 | 665.1 | 3.15 |
| tt | 953 MHz, 10 kOhm, near the peak (va 0.582 V) | 2.196 | 408.6 | 892.7 | 2.18 |
| tt | 2 GHz, 2 kOhm, near the peak (va 0.859 V) | 10.649 | 127.1 | 1111.9 | 1.78 |
| tt | 2 GHz, 2 kOhm, -5 dBm (a study point) | -5.070 | 755.8 | 635.7 | 6.04 |
| ss | 953 MHz, 50 kOhm, VDC 0.6 V (sensitivity) | -14.972 | 5651.3 | 632.8 | 21.41 |
| ss | 953 MHz, 10 kOhm, -5 dBm | -4.929 | 883.5 | 664.0 | 3.51 |
| ss | 953 MHz, 10 kOhm, near the peak (va 0.582 V) | 2.518 | 379.3 | 874.0 | 1.99 |
| ss | 2 GHz, 2 kOhm, near the peak (va 0.859 V) | 11.149 | 113.3 | 1133.1 | 1.61 |
| ss | 2 GHz, 2 kOhm, -5 dBm (a study point) | -4.979 | 863.2 | 642.0 | 6.96 |
| ff | 953 MHz, 50 kOhm, VDC 0.6 V (sensitivity) | -16.301 | 4693.5 | 613.0 | 17.23 |
| ff | 953 MHz, 10 kOhm, -5 dBm | -5.035 | 711.8 | 670.4 | 2.86 |
| ff | 953 MHz, 10 kOhm, near the peak (va 0.582 V) | 1.559 | 473.1 | 894.2 | 2.53 |
| ff | 2 GHz, 2 kOhm, near the peak (va 0.859 V) | 10.109 | 143.9 | 1098.0 | 1.99 |
| ff | 2 GHz, 2 kOhm, -5 dBm (a study point) | -4.934 | 640.2 | 629.9 | 5.07 |

These are `abers sim rect -bench zin -corners "tt ss ff" -netlist ext` on a
clean clone of commit c4ce3b9 (runs `rect-zin-ext-{tt,ss,ff}-0-c4ce3b9`). The
peak points use one amplitude at every corner, the third grid point of
`pce953` and of `pce2g`, and the -5 dBm points the last bisection step. No
row deck has a point at 2 GHz and -5 dBm, so that one is a study point. The
review that asked for the bench found 5.3 kOhm and 463 fF at the sensitivity
point and 457 Ohm and 692 fF at the 953 MHz peak; the C_p here is larger.

The input is a high-Q load at the sensitivity point, where a tag needs the
match most. `abers sim rect -bench lmatch` feeds the block from a 50 Ohm
source through an ideal balun and an L-match (a series inductor and a
capacitor across the source) designed from R_p and C_p of the sensitivity
point at tt, with the inductor's loss as a series resistance of omega L / Q,
and bisects the source's available power P_av for VDC = 0.6 V into 50 kOhm.
It is a study bench with ideal sources, transformers and capacitors, and the
inductor is a gyrator because `pce.inc` carries node voltages from window to
window but no inductor current. The match stays that of tt at ss and ff.

| corner | P_rcv of the row | P_av, Q 10 | loss | P_av, Q 30 | loss |
|---|---|---|---|---|---|
| tt | 27.43 uW | 83.31 uW | 4.83 dB | 46.24 uW | 2.27 dB |
| ss | 31.83 uW | 106.42 uW | 5.24 dB | 57.38 uW | 2.56 dB |
| ff | 23.44 uW | 65.89 uW | 4.49 dB | 37.85 uW | 2.08 dB |

Runs `rect-lmatch-ext-tt-0-766880c`, `rect-lmatch-ext-ss-0-fc3e89d` and
`rect-lmatch-ext-ff-0-766880c`, each against the P_rcv of the zin run of
commit 4a60efa of its corner. The ff figures were printed from their run
folder by a script outside the repository, because the command that held
that run ended on the ss run, which was stopped. Judged at the source, the
100 uW of the sensitivity row would be missed at ss with an inductor of Q 10
(106 uW) and met at every corner with Q 30; the row judges the block at its
port.

## Stress, self-limit and the LDCF gain

Three more decks hold the last rows of the specification. They use the same
driver, `benches/pce.inc`, at 953 MHz into 10 kOhm; the stress deck also
drives the block at 2 GHz into 2 kOhm.

| deck | figures | row | limit | kind |
|---|---|---|---|---|
| `benches/stress.sp` | `max_pair_v`, `max_fwd_v`, `pair_953m_v`, `pair_2g_v` | stress | <= 1.6 V | binding |
| `benches/selflimit.sp` | `vdc_5dbm_v`, `vdc_10dbm_v`, `vdc_rise_v` | self_limit | <= 0.35 V | stretch |
| `benches/sbgain.sp` | `pce_ldcf_pct`, `pce_sb_pct`, `ldcf_minus_sb_pts` | ldcf_gain | >= 2 points | stretch |

The figures below come from `abers sim rect -bench stress -netlist both`
(and `selflimit`, `sbgain`) at tt, ss and ff, runs
`rect-stress-{sch,ext}-{tt,ss,ff}-0-fbe2341`,
`rect-selflimit-{sch,ext}-{tt,ss,ff}-0-fbe2341-dirty` and
`rect-sbgain-{sch,ext}-{tt,ss,ff}-0-fbe2341-dirty` (the tree differed from
commit fbe2341 only in this file). The extracted figures equal those of
`signoff run signoff/rect.toml` in the CI run on a clean clone of fbe2341,
which prints the two stretch rows as notes and gates on `stress` alone.

### Stress

The sweep starts at va = 0.5 V (about 0 dBm) and steps the amplitude up by
30 % until P_rcv passes +10 dBm. Five bisection steps then find +10 dBm
within 0.05 dB, and the end point is read at a settled point, never
interpolated. Every settled point at or under +10.05 dBm counts. A second
curve then drives the block at 2 GHz into 2 kOhm at the two highest
amplitudes of `pce2g`'s grid, 1.190 and 1.4 V, which reach +14 to +16 dBm.
The pair voltage rises with the drive, so these two hold the largest that
`pce2g` applies, and the `stress` row holds every drive of a spec deck
(`stress.test stress-2g-drives` checks the amplitudes against `pce2g.sp`).
The deck prints its figures only when the bisection closes and both 2 GHz
points settle. From its
settled state the deck runs one more period and takes, in each stage, the
largest |V| over that period between each two of the nets X, Y, LO and HI.
These six pairs hold every terminal pair of the stage's four transistors,
since the PMOS well is on LO. Of the devices that share a pair, the log names
the first in the order MN1, MN2, MP1, MP2, from S1 up. `max_fwd_v` is the largest
V(source) - V(well) or V(drain) - V(well) of any PMOS, the forward bias of
its p+ junctions. The step is T/100 (time-step table above).

The deck writes each counted period's node voltages (`stress_ptN` in the run
folder), and `abers sim` takes the largest pair voltage again in Tcl. It reads
the devices from the netlist that the run simulated, so the twin also checks
the deck's table of stage nets. The two agree within 0.1 %, or the command
fails with `twin MISS` (`tcl/abers/stress.tcl`, `tests/stress.test`).

With the 2 GHz points (extracted, `signoff run` on commit 569c8b0):

| corner | 953 MHz, up to +10 dBm (V) | 2 GHz at va 1.190 V (V) | 2 GHz at va 1.4 V (V) | P_rcv at 1.4 V (dBm) | set by | margin to 1.6 V |
|---|---|---|---|---|---|---|
| tt | 1.056 | 1.168 | 1.232 | +15.26 | S4 MN1 d-g (X4, Y4) | 0.368 V |
| ss | 1.068 | 1.225 | 1.302 (worst) | +15.96 | S4 MN1 d-g (X4, Y4) | 0.298 V |
| ff | 1.054 | 1.120 | 1.181 | +14.41 | S3 MN1 d-g (X3, Y3) | 0.419 V |

The margin is least at ss at the highest 2 GHz drive, 0.298 V (19 % of the
limit), where X4 swings against Y4 by 1.302 V; at 953 MHz it is 0.53 V. The
forward bias there is 0.955 V (S1 MP2, Y1 against VSS). The two 2 GHz points
add 106 periods at 2 GHz a corner (52 each to settle from the +10 dBm state,
and one for the stress), about 4 s of CPU a corner.

Before the 2 GHz points, on commit fbe2341 and the sizes of its time, the
953 MHz sweep gave on both netlists:

| corner | max_pair_v sch (V) | max_pair_v ext (V) | set by (ext, deck) | max_fwd_v sch (V) | max_fwd_v ext (V) | limit | state |
|---|---|---|---|---|---|---|---|
| tt | 1.090 | 1.091 | S3 MN1 d-g (X3, Y3) | 0.9319 | 0.9322 | <= 1.6 V | met |
| ss | 1.105 | 1.106 (worst) | S3 MN1 d-g (X3, Y3) | 0.9328 | 0.9331 | | met |
| ff | 1.085 | 1.087 | S1 MN1 d-g (X1, Y1) | 0.9306 | 0.9310 | | met |

The largest pair is always X against Y of one stage, the gate-to-drain
voltage of its devices, with 0.49 V of margin at 953 MHz then. The Tcl twin met at every run
with a ratio of 1.00000. On the extracted netlist it names Magic's devices
(for example `xm4 d-g` at tt).

The forward bias grows with P_rcv as follows (tt):

| P_rcv sch (dBm) | fwd sch (V) | P_rcv ext (dBm) | fwd ext (V) | junction (ext) |
|---|---|---|---|---|
| 0.48 | 0.5703 | 0.19 | 0.5519 | S3 MP2 drain (Y3 to N1) |
| 2.81 | 0.7268 | 2.62 | 0.8060 | S4 MP2 drain (Y4 to VMID) |
| 4.84 | 0.8526 | 4.73 | 0.8462 | S1 MP2 drain (Y1 to VSS) |
| 7.49 | 0.9128 | 7.39 | 0.9117 | S1 MP2 drain |
| 9.52 | 0.9291 | 9.45 | 0.9289 | S1 MP2 drain |
| 9.99 | 0.9319 | 10.01 | 0.9322 | S1 MP2 drain |

### Where the models stop

LDCF puts each PMOS well on its cell's LO, so the source junction of every
PMOS is forward biased by the stage voltage, VDC/6, and its drain junction by
the upper swing of X or Y above LO. Above about 0 dBm the largest of them
sits at 0.55 V or more, and at 0.93 V at +10 dBm. The kit's PSP models hold
each junction as a diode from source or drain to the well, but the holes
injected there also reach the p-substrate (VSS) through the vertical PNP of
each p+ region in its n-well over the substrate, which the kit models as
`pnpMPA`. The extracted netlist holds no such device, and no device for the
well and nBuLay junctions.

`abers sim rect -bench pnp -netlist ext` overlays one `pnpMPA` on each PMOS
p+ region of the merged extracted netlist (`tcl/abers/pnp.tcl`: emitter on
the p+ node, base on the well, collector on the substrate node, area AD or AS
times m, its junction capacitances set to zero because the PSP model already
holds them), 24 devices of 295.7 um2 in all, and runs the `stress`,
`selflimit` and `pce2g` decks on it. The kit's two models of this junction
disagree: the emitter current of `pnpMPA` is 9.6 (tt), 11 (ss) and 8.7 (ff)
times the ideal junction current of `sg13_lv_pmos` over the same area and
perimeter, so the bench runs the overlay twice, with the kit's `pnpMPA`
(`kit`) and with its saturation current scaled down to the PMOS model's
(`pmos`). Both count the junction's forward current on top of the PSP
diode's, as the review that asked for the bench did. Substrate current over
the stress period, extracted (run `abers sim rect -bench pnp -corners
"tt ss ff" -netlist ext` on a clean clone of commit ac567fb, run folders
`rect-pnp_*-ext-*-0-ac567fb`):

| point (tt) | P_rcv, kit | I_sub, kit | forward bias, kit | load current, kit | I_sub, pmos |
|---|---|---|---|---|---|
| 953 MHz, 10 kOhm | +0.79 dBm | 16.7 nA | 0.586 V | 298 uA | 1.77 nA |
| 953 MHz, 10 kOhm | +5.66 dBm | 136 uA | 0.833 V | 435 uA | 22.4 uA (+5.35 dBm) |
| 953 MHz, 10 kOhm | +10.05 dBm | 1.012 mA | 0.895 V | 460 uA | 397 uA (+9.98 dBm) |
| 2 GHz, 2 kOhm | +15.43 dBm | 1.919 mA | 0.936 V | 2.15 mA | 785 uA (+15.32 dBm) |

At +10 dBm the kit's model draws 1.01 mA into the substrate at tt, 0.94 mA at
ss and 1.02 mA at ff, about twice the load current. The figures of the rows
move as follows (plain, kit, pmos):

| corner | `stress` (V) | `self_limit` (V) | VDC at +10 dBm (V) | 2 GHz peak PCE (%) |
|---|---|---|---|---|
| tt | 1.232, 1.224, 1.229 | 0.5765, 0.3429, 0.5051 | 4.933, 4.602, 4.844 | 64.50, 62.17, 64.15 |
| ss | 1.302, 1.297, 1.300 | 0.4746, 0.2969, 0.4109 | 4.946, 4.607, 4.854 | 61.05, 58.84, 60.04 |
| ff | 1.181, 1.169, 1.177 | 0.7914, 0.5131, 0.7356 | 4.928, 4.613, 4.842 | 65.64, 65.48, 65.63 |

The substrate current lowers the stress a little and pulls the self-limit
under its 0.35 V at tt and ss with the kit's model, at the cost of about 2
points of peak PCE at 2 GHz. A milliampere of hole current into the substrate
under the stage column needs substrate ties beside it, which the stage cell
does not have yet (`signoff/pending`). Every figure taken where `max_fwd_v`
exceeds about 0.5 V, the peak PCE, the stress sweep and the self-limit,
depends on which model of the junction holds.

### Self-limit

| corner | VDC at +5 dBm sch / ext (V) | VDC at +10 dBm sch / ext (V) | rise sch (V) | rise ext (V) | limit | state |
|---|---|---|---|---|---|---|
| tt | 4.432 / 4.422 | 4.961 / 4.958 | 0.529 | 0.5358 | <= 0.35 V | missed |
| ss | 4.491 / 4.494 | 4.959 / 4.958 | 0.468 | 0.4636 | | missed |
| ff | 4.308 / 4.296 | 4.972 / 4.971 | 0.6635 | 0.6751 (worst) | | missed |

Each point is bisected on P_rcv (steps of 8 % from 0.85 V and 1.4 V, then
four bisection steps) to within 0.05 dB, at T/100. The forward-biased
junctions hold VDC near 4.96 V at +10 dBm at every corner, 0.83 V a stage,
but the output still rises by 0.46 to 0.68 V over the last 5 dB, so the
stretch row is missed at every corner. It stands on `signoff/pending` as
`miss:spec:self_limit`.

### LDCF gain

`benches/sbgain.sp` holds both blocks, `rect` on the sources of
`benches/pce.inc` and `rect_sb` on those of `benches/lane_sb.inc`. Its one
curve (lane 2) drives both at the same amplitude in one transient over
pce953's grid (six amplitudes from 0.42 to 0.95 V) at T/150, with the cycle
rule. A point is settled when both blocks are, and where `rect_sb` falls into
its slow cycle the windows become whole cycles of it for both. Both peaks
follow pce953's rule. Under signoff, the
bench's `cells.spice` holds both blocks as extracted by the project (its
header reads "rect, extracted by the project" and "rect_sb, extracted by the
project" at every corner of the CI runs of fbe2341 and later), so neither is
the schematic.

Both blocks in one pass (extracted, `signoff run` on commit 569c8b0):

| corner | rect (%) | rect_sb (%) | gain (points) | cycle of rect_sb | limit | state |
|---|---|---|---|---|---|---|
| tt | 74.68 | 75.42 | -0.7413 | 75 periods | >= 2 points | missed |
| ss | 76.03 | 76.27 | -0.2366 | 41 periods | | missed |
| ff | 73.17 | 73.95 | -0.7823 (worst) | 35 periods | | missed |

The LDCF peak of this pass lies within 0.10 point of `pce953`'s (74.66,
75.93 and 73.17 %): its windows follow the cycle of `rect_sb` and it runs on
until both blocks settle, so its points sit a little closer to their end.
The pass simulated 3,543 periods over the three corners against 5,325 for
the two curves of commit 3711142, and took 365 s against 501 s of deck time
(two runs, table in `doc/perf.md`).

Before, on commit fbe2341 and the sizes of its time, curve 0 drove `rect`
and curve 1 `rect_sb` while the other block rested undriven:

| corner | rect sch (%) | rect ext (%) | rect_sb sch (%) | rect_sb ext (%) | gain sch (points) | gain ext (points) | limit | state |
|---|---|---|---|---|---|---|---|---|
| tt | 73.51 | 73.43 | 75.37 | 74.81 | -1.857 | -1.373 (worst) | >= 2 points | missed |
| ss | 74.39 | 74.49 | 75.01 | 74.89 | -0.6169 | -0.3941 | | missed |
| ff | 72.36 | 72.22 | 73.16 | 72.71 | -0.8003 | -0.4859 | | missed |

There the LDCF peaks equal those of `pce953` to four digits. `rect_sb` reaches the
higher peak at every corner, as the plan's probe foresaw (73.3 % against
73.8 % at tt on the schematic), so the stretch row is missed and stands on
`signoff/pending` as `miss:spec:ldcf_gain`. The cycle
rule found one cycle in each run, always on the `rect_sb` curve past its best
point: 40 periods at va 0.807 V (tt), 37 at 0.95 V (ss) and 74 at 0.685 V
(ff, two cycles of about 37 read as one) on the extracted netlist, 32 to
36 periods on the schematic. Past that point the SB curve falls steeply, so
its parabola's vertex lies 0.83 point (tt, extracted) to 1.58 points (tt,
schematic) above its best grid point. The best grid points alone give the
same answer: `rect_sb` leads by 0.63, 1.23 and 0.73 points (extracted, tt,
ss, ff). That run took about 5 CPU minutes a corner, because the undriven
block was still simulated and doubled the cost of every period.

## Views

You place the block and simulate a tag around it through four views, which
`abers views rect` writes for `rect` and `abers views rect -bias sb` for
`rect_sb`. `make build` writes the LEF, the model and the symbol into
`build/views/` before `signoff run`, and signoff's `rebuilt` check holds the
committed copies equal to them. The datasheet needs a full sign-off run, so
`make datasheet` writes it afterwards, and no planted fault runs it.

| view | files | written from | checked by |
|---|---|---|---|
| LEF abstract | `views/rect.lef`, `views/rect_sb.lef` | Magic's `lef write -hide` of the built layout | signoff's `lef` check (size, pins, cover) and `rebuilt`; SIZE against Magic's box of the cell, and `make lef-check` against signoff's area |
| Verilog-A load lines | `views/rect.va` (module `rect_dc`), `views/rect_sb.va` (`rect_sb_dc`), compiled into `build/views/*.osdi` | `views/rect_loadline.csv`, `views/rect_sb_loadline.csv` | `make vacheck` against the transistor-level deck; `rebuilt` |
| xschem symbol | `xschem/rect.sym`, `xschem/rect_sb.sym` | the `.subckt` line of `cells/rect.spice` | `tests/xschem.test` on `xschem/rect_tb.sch`; `rebuilt` |
| datasheet | `doc/datasheet-rect.md`, `doc/datasheet-rect_sb.md` | a full `signoff run` and the run folders of `abers sim` | `tests/datasheet.test` |

### LEF

Magic writes neither a pin's direction nor its use, so `abers views` sets
them on the port labels before `lef write -hide`.

| pin | direction | use | layer |
|---|---|---|---|
| RFP | INPUT | SIGNAL | Metal5 |
| RFN | INPUT | SIGNAL | Metal5 |
| VDD | OUTPUT | POWER | Metal3 |
| VMID | OUTPUT | POWER | Metal3 |
| VSS | INOUT | GROUND | Metal3 |

The macro is 78.320 by 262.400 um with its origin 37.375 um inside the left
edge, the same for both blocks. Signoff's `lef` size item passed a SIZE 2 um
narrower (76.32 um) and one 2 um shorter (260.4 um) on a copy of the build
of commit 52a74ff, and failed only from 70 um down, where a gate lay outside
the macro. A macro
that is too small can overlap its neighbour in a placement, so `abers views`
refuses a SIZE that differs from Magic's box of the cell by more than 1.5 nm,
and `make lef-check` compares width times height with the
`rect.area_um2` of the last `signoff run`. The case stands on
`signoff/pending` as a tool row.

### Load-line model

The model is the block's DC port at a received power. Load it in ngspice
from its compiled file and give P_rcv in dBm, one of the two frequencies
and the corner (0 tt, 1 ss, 2 ff):

    .model dc rect_dc prcv_dbm=-5 freq=953e6 corner=0
    N1 vdd 0 dc
    .control
    pre_osdi build/views/rect.osdi
    .endc

The load that you hang on the port sets the operating point. At each whole
dBm the table holds VDC into nine loads from 2 to 50 kOhm, a factor of 1.495
apart. VDC into 2, 10 and 50 kOhm comes from the curves of the whole
extracted study (`abers sim rect -bench pce -netlist ext`, runs
`rect-pce-ext-{tt,ss,ff}-0-52a74ff` and `rect_sb-pce-ext-{tt,ss,ff}-0-52a74ff`),
linear in dBm. VDC into the loads between is solved from the power balance
VDC^2 / R_L = PCE P_rcv, with PCE read from the two measured curves at the
same VDC and interpolated in log R_L. Two neighbouring loads give the line
I = (V - Voc) / Rout that the model follows between them, and the end lines
go on past 2 and 50 kOhm. VDC is linear in dBm between nodes. `make loadline`
fits the tables again (`abers views rect -fit RUN`).

The loads between are needed because PCE at a fixed P_rcv peaks between the
measured loads. At -3.30 dBm and 953 MHz (tt, extracted) it is 49.4 % into
10 kOhm and 53.8 % into 50 kOhm, but 75.3 % into 20 kOhm; at +5.38 dBm and
2 GHz it is 42.5 % into 2 kOhm, 55.7 % into 10 kOhm and 71.0 % into 5 kOhm.
PCE at a fixed VDC moves much less with the load (74 % at 2.9 V into both 10
and 50 kOhm at 953 MHz). The PCE of the measured loads comes from the study
run `rect-pce-study-0-52a74ff`, that of 20 and 5 kOhm from the deck of
`make vacheck`. One least-squares line through the three measured
loads missed the transistor-level VDC at the two check points by -10.9 % and
-13.4 %, and a line through each pair of neighbouring loads by -11.57 % and
-10.48 % (`make vacheck` on commit 91b7ccb, whose run folder carries
`-dirty` for two untracked patch files).

`make vacheck` runs `benches/vacheck.sp` on the extracted netlist at tt at two
points that lie on no node and no load of the table, 953 MHz into 20 kOhm and
2 GHz into 5 kOhm, then the model at the P_rcv that the deck measured, and
fails beyond 5 %:

| block | f | R_L | P_rcv (deck) | VDC deck | VDC model | error |
|---|---|---|---|---|---|---|
| `rect` | 953 MHz | 20 kOhm | -3.303 dBm | 2.6536 V | 2.5855 V | -2.57 % |
| `rect` | 2 GHz | 5 kOhm | +5.383 dBm | 3.5023 V | 3.4281 V | -2.12 % |
| `rect_sb` | 953 MHz | 20 kOhm | -3.517 dBm | 2.5473 V | 2.5072 V | -1.58 % |
| `rect_sb` | 2 GHz | 5 kOhm | +5.237 dBm | 3.4216 V | 3.3768 V | -1.31 % |

These are `make vacheck` on a clean clone of commit 17512fa (runs
`rect-vacheck-ext-tt-0-17512fa` and `rect_sb-vacheck-ext-tt-0-17512fa`). A
point over 5 % fails the command, unless `signoff/pending` lists it as
`miss:vacheck:CELL-POINT` with its error in parentheses, and then only within
half a point of that error, so that a worse model still fails. No point is
listed.

P_rcv is clamped to the table's range, because the lines below the lowest
node run to a negative VDC. The range is where two measured loads give VDC:

| block | 953 MHz tt | ss | ff | 2 GHz tt | ss | ff |
|---|---|---|---|---|---|---|
| `rect` | -7 to +12 dBm | -6 to +13 | -6 to +10 | -1 to +17 | -2 to +17 | -1 to +16 |
| `rect_sb` | -8 to +9 | -7 to +10 | -6 to +9 | -2 to +12 | -3 to +12 | -1 to +11 |

Below the range the model gives the VDC of the lowest node, which is too
high: near the 50 kOhm sensitivity point (about -15 dBm) only the 50 kOhm
curve reaches, so no node is fitted there. The model holds no RF port, no
ripple, no start-up time and no temperature, and it is fitted at 27 C.

### Symbol and test schematic

`xschem/rect.sym` has its pin boxes in the order of `.subckt rect`
(RFP RFN VDD VMID VSS), `type=subcircuit`, and a `spice_sym_def` that
includes `cells/rect.spice` and its leaf cells by a path relative to the
schematic's folder, so that a netlist holds the real cell. `xschem/rect_tb.sch`
drives it with two antiphase sine sources into 10 kOhm at tt.
`tests/xschem.test` netlists it headless (`xschem -n -s -q --no_x`, HOME in a
scratch folder) and compares the instance line with `.subckt rect`.
Netlisted on commit 52f2601 and simulated at va = 0.496339 V, it gives nearly
the study's point at that amplitude (run `rect-pce-study-1-52a74ff`):

| figure | `rect_tb` | study | difference |
|---|---|---|---|
| VDC | 3.03632 V | 3.03411 V | +0.07 % |
| P_rcv | 1237.45 uW | 1239.40 uW | -0.16 % |
| PCE | 74.50 % | 74.28 % | +0.23 points |

Both take P_rcv as the mean power of the two sources over whole periods at
a step of T/150. The testbench settles to 0.1 % from a start at six times the
amplitude, the study to 0.5 % from its previous point.

### Datasheet

`make datasheet` writes `doc/datasheet-rect.md` and
`doc/datasheet-rect_sb.md` (`abers views rect -datasheet`) from signoff's
`spec/values.csv`, `spec/table.md` and `report.json` of the last full
`signoff run`, and from the run folders of `abers sim` and `abers mc` in
`build/runs/` of one commit. It refuses a `values.csv` that lacks a row (a run
with `--only`) or holds a garbled one, and prints a figure that no run made
as not measured. `.ci/run` writes both into `build/datasheet/`.

The committed sheets come from one set of runs on a clean clone of commit
17512fa: `signoff run signoff/rect.toml`, the spec benches of `abers sim` on
the schematic of `rect` and on both netlists of `rect_sb`, `sbgain` on the
schematic, the leak bench at ff and 85 C, `abers mc rect -n 30 -seed 11` on
both netlists and `make vacheck`, written by
`abers views rect -datasheet -commit 17512fa -study rect-pce-study-0-52a74ff`
(and `-bias sb` with the study of `rect_sb`). That sign-off run judged every
spec row, `lef` and `rebuilt` and passed them, and ended FAIL only because
the planted stage faults could not be built there: the symbol writer refused
the variant stage cell that those patches define inside
`cells/stage_ldcf.spice`, which commit 77a1a60 mends. The design and the
benches are the same at both commits.

The sheet of `rect_sb` shows two things that no row of the specification
judges, since its rows name `rect`. Without the forward-biased LDCF
junctions, VDC of `rect_sb` rises from 4.36 V at +5 dBm to 8.26 V at +10 dBm
(tt, extracted), and the largest terminal pair reaches 3.39 V, over the 1.6 V
of the kit's low-voltage devices. At ss the `pce953`, `stress` and
`selflimit` decks print no figure for `rect_sb` on either netlist, because a
point at about +5 dBm does not settle within its cap of 600 periods (the slow
cycle of the SB block past its best point), so those places are not measured.

## Faults

Each fault is a patch in `tests/faults/` that signoff plants in a copy of the
project, rebuilds (`make build`, or `make views` for the LVS and DRC faults,
whose extraction would stop at the planted mismatch) and judges on one check
or command. The figures of the body faults are those of the extracted block in
`signoff run signoff/rect.toml` on commit 81a6217, and the others those of
commit 5d7f20a (`build/signoff/rect/faults/<fault>/run`).

| fault | what the patch does | check | result |
|---|---|---|---|
| `s6_body_to_vss` | PMOS body of S6 moved from its LO (P2) to VSS, in schematic and layout | spec:discharge_1v0 | caught: 43.9 mA at tt, 43.86 mA at ss, 43.97 mA at ff |
| `cc_top_contact` | the TopVia1 from X1 to the top plate of its Cc left out | lvs | caught |
| `metal_spacing` | the VSS trunk 0.1 um from the stage rails (M3.b is 0.21 um) | drc | caught |
| `s1_body_to_vss` | the same body fault in S1, whose LO is VSS | spec:discharge_1v0 | listed miss: 9.914 nA tt, 0.725 nA ss, 68.37 nA ff, the healthy figures |
| `s2_body_to_vss` | the same in S2, whose LO is N2 | spec:discharge_1v0 | listed miss: 10.81 nA tt, 0.812 nA ss, 73.95 nA ff |
| `s4_body_to_vss` | the same in S4, whose LO is VMID | spec:discharge_1v0 | listed miss: 25.72 nA tt, 3.642 nA ss, 123.3 nA ff |
| `pmos_tenth_width_953m` | MP1 of S4 at a tenth of its width (4 um in five fingers), in schematic and layout | spec:pce_953m_10k | listed miss: 69.12 % tt, 68.25 % ss, 69.27 % ff (healthy 73.43, 74.49, 72.22 %) |
| `pmos_tenth_width_2g` | the same patch | spec:pce_2g_2k | listed miss: 46.43 % tt, 41.16 % ss, 51.22 % ff (healthy 59.14, 55.93, 63.01 %) |
| `prcv_peak` | the twin keeps the peak of -v*i in place of the power at the fundamental | `make prcv-probe` must fail and print `twin MISS` | caught: ratios 12.13 (50 kOhm), 5.285 (953 MHz) and 3.904 (2 GHz), schematic, tt (commit 569c8b0) |

Three faults of the views are applied by the tests to a copy, as
`tests/README.md` lists, not by signoff, because the check that catches them
runs outside `signoff run`:

| fault | what the patch does | check | result |
|---|---|---|---|
| `rect_sym_pins_swapped` | the VDD and VSS pin boxes of `xschem/rect.sym` swapped | `xschem.test`: the instance line of `rect_tb` against `.subckt rect` | caught: `XDUT RFP RFN VSS VMID VDD rect` |
| `va_voc_rout_swapped` | the model divides by Voc and subtracts Rout | `views.test`: the model check on a hand table and on the committed table against the deck figures of `tests/fixtures/vacheck/` | caught: 10833 V against 2.654 V at 953 MHz and 714 V against 3.502 V at 2 GHz |
| `va_prcv_mw` | the model looks P_rcv up in mW, 10^(P/10), in its table of dBm | the same | caught: +38.5 % at -3.30 dBm and -24.0 % at +5.38 dBm |

The weak PMOS of `pmos_tenth_width` matches its schematic, but its short
fingers leave less room than the drawn routing needs, so the faulted layout
breaks DRC. Only its netlist bears on the two rows. With it the PCE rows keep
38 points of margin at 953 MHz and 16 at 2 GHz, so both entries stay on
`signoff/pending` with these figures.

The body fault is caught only where the moved body lies far from its old
node. In S6 the PMOS source-to-well junction is forward biased by the whole
output. Lower in the chain the forward bias is only the voltage of LO, so the
discharge grows by a few nanoamperes, and the three lower placements stay on
`signoff/pending` with these figures.

## Not checked here

- Density rules run only on finished tiles (`density = true`). The block is
  not one: the shared top tile of the next release is.
- Antenna rules are not run by signoff.
- Wire resistance is not extracted ("c" extraction). The RF spines are
  174 um of Metal5, 4 um wide, about 44 squares each.
- The junctions of the wells and of nBuLay to the substrate have no device in
  the extracted netlist, and the parasitic PNP of the forward-biased LDCF
  junctions is studied only by the overlay of `-bench pnp`, never in the
  netlist that signoff judges.
