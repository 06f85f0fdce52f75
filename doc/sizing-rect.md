# Sizing of the rectifier

The stage cell of `rect` holds two NMOS and two PMOS of L = 130 nm, each pair
drawn in five fingers. The thesis "Ultra low power CMOS rectifier design for RF
energy harvesting systems using self-body-biasing techniques" (section 4.2.1,
Table 4.1) starts the design at 25 um of NMOS and 40 um of PMOS, Cc = 600 fF and
Cs = 3.2 pF. `abers size rect` takes the transistor widths and the finger count
from `cells/sizes.txt`, reads the capacitances of the devices from an ngspice
operating point, sets Cc from them and writes the cell netlists. It then checks
its hand figures against ngspice. `make size-sweep` chooses the widths and the
finger count on the tightest binding row at ss and writes them to
`cells/sizes.txt`.

The sizes in use are candidate 14 of the sweep:

| device | total width | fingers | L | Cc | Cs |
|---|---|---|---|---|---|
| NMOS (MN1, MN2) | 50 um | 5 | 130 nm | 802.8 fF (23.085 um square) | 3.2 pF (4 squares of 23.045 um) |
| PMOS (MP1, MP2) | 40 um | 5 | 130 nm | | |

## Commands

| command | what it does | time (8 cores) |
|---|---|---|
| `make size` | `abers size rect -f 953e6 -rl 10k -stages 3 -bias ldcf`: the cells into `cells/`, with every hand figure against ngspice | about 5 min |
| `make size-sweep` | `abers size rect ... -sweep`: 32 candidates judged at ss, the choice written to `cells/sizes.txt` | about 15 min |
| `make size-check` | `abers size rect ... -recheck`: the committed cells as one candidate, in CI | about 3 min |
| `abers size rect ... -noproof` | the cells only, as `make build` writes them | under 1 s |
| `abers size rect ... -wn 35u -wp 56u -fingers 5` | other sizes than `cells/sizes.txt` | |

After `make size-sweep`, run `make size cells` to write the netlists and redraw
the layouts, and commit all three.

## The hand equations

Eq. 2.21 of the thesis (section 2.6) gives the input capacitance of a cell as
the gate-source capacitance of the two devices that conduct and the two that
block in a half cycle. Eq. 2.22 gives each term as 2/3 Cox W L for a device
that conducts and Cox W L_diff for one that blocks. The PSP operating point
holds the intrinsic part of Cgs in `cgs` and the overlap in `cgsol`, so each
term is read as their sum. With the thesis sizes at tt the cell takes

    C_in = (15.75 + 17.78) + (11.15 + 11.93) + (0.10 + 16.18) + (0.005 + 11.13) = 84.04 fF

(PMOS on, NMOS on, PMOS off, NMOS off; intrinsic + overlap). Between RFP and
RFN each of the six cells sits behind its two Cc in series, so the whole input
is 6 / (1 / C_in + 2 / Cc) = 393.9 fF. Eq. 2.22 written with the drawn L and the
model's t_ox overstates the on-term three- to fourfold (`miss:size:eq222_on_drawn_l`),
because the model's charge length is 0.034 to 0.042 um.

Cc is at least k = 5 times the capacitance of node X, which the cell drives
(section 2.6 asks that Cc be "larger than parasitic capacitance at the
connected node"). Node X holds the drains of MN1 and MP1, the gates of MN2
and MP2, both overlaps and both junctions. It is 111.3 fF at tt with the thesis
sizes, so 5 C_X = 556.3 fF and the thesis's 600 fF stands. With the chosen
sizes C_X is 160.6 fF at ff, so Cc = 802.8 fF.

The stage count follows eq. 2.12 of the thesis (section 2.3), V_DC = N (V_m - V_th),
applied to each cell. A cell with the amplitude V_m at X gives 2 (V_m - V_th)
and draws 2 V_m I_L from the sources. Over N cells that carry the load current
I_L = V_DC / R_L,

    P_rcv = I_L (V_DC + 2 N V_th),   V_DC = -N V_th + sqrt((N V_th)^2 + P_rcv R_L)

With V_th the mean of the off NMOS and PMOS thresholds of the operating point,
more cells always give less V_DC at a given P_rcv, because every cell spends
its own threshold.

## Hand figures against ngspice

`abers size rect` runs these after the operating point. Every figure below is
from `make size` on commit 914d687 (thesis sizes) and on commit 1b69144
(chosen sizes), runs `build/runs/<cell>-<bench>-sch-<corner>-0-<commit>`.

### Input capacitance

The transient figure is the fundamental of the differential input current
over the last window of a point bisected to -5 dBm (`benches/cintran.sp`),
1/2 (i(RFN) - i(RFP)) against v(RFP) - v(RFN). The AC figure is taken at the
RF-off operating point, where every node rests at 0 V and all four devices of
each cell are off (`benches/cinac.sp`), so it is compared with the all-off sum
of eq. 2.21 only. Each cell's figure is taken back from the whole input
through its two Cc. The tolerance is 25 %.

| sizes | corner | eq. 2.21 (fF) | transient 953 MHz (fF) | ratio | transient 2 GHz (fF) | ratio | all-off sum (fF) | AC (fF) | ratio |
|---|---|---|---|---|---|---|---|---|---|
| thesis | tt | 84.04 | 95.38 | 0.881 | 85.48 | 0.983 | 54.85 | 79.68 | 0.688 |
| thesis | ss | 81.09 | 89.15 | 0.910 | 82.29 | 0.985 | 53.11 | 78.01 | 0.681 |
| thesis | ff | 87.25 | 104.6 | 0.834 | 89.47 | 0.975 | 56.70 | 81.46 | 0.696 |
| chosen | tt | 118.6 | 127.4 | 0.931 | 117.8 | 1.007 | 77.08 | 111.7 | 0.690 |
| chosen | ss | 114.7 | 120.6 | 0.951 | 114.2 | 1.005 | 74.66 | 109.3 | 0.683 |
| chosen | ff | 123.0 | 137.2 | 0.896 | 122.7 | 1.003 | 79.69 | 114.1 | 0.698 |

Eq. 2.21 holds within 17 % against the transient at both frequencies. The
all-off sum falls 30 % short of AC at every corner, a listed miss
(`miss:size:alloff_vs_ac`). Eq. 2.21 counts only gate-source charge, while the
four gate-drain overlaps of a cell each join X to Y and see the whole
differential swing, and the drain junctions load X and Y as well. In the
two-on, two-off case the intrinsic Cgs of the conducting devices roughly
stands in for what is left out, which is why that case lands closer.

### Stage count

`pce953` runs at ss on two, three and four stages a rail (`rect_s2`, `rect`,
`rect_s4`), with the start state of each block (`benches/start_s3.inc` and its
generator) and a cap of 2,000 periods a point. The row is
`vdc_953m_10k_m5dbm`, VDC >= 0.8 V at -5 dBm into 10 kOhm. The tolerance of
the hand VDC is 20 %. The drop is the V_th that the equation would need to
give the transient's VDC.

| sizes | stages | hand VDC (V) | transient VDC (V) | ratio | drop (V) |
|---|---|---|---|---|---|
| thesis, V_th 0.4756 V | 2 | 0.7017 | 1.313 | 0.535 | 0.1371 |
| thesis | 3 | 0.5088 | 0.941 | 0.541 | 0.2016 |
| thesis | 4 | 0.3951 | 0.7247 | 0.545 | 0.2274 |
| chosen, V_th 0.4669 V | 2 | 0.7112 | 1.364 | 0.521 | 0.1192 |
| chosen | 3 | 0.5168 | 0.9927 | 0.521 | 0.1827 |
| chosen | 4 | 0.4017 | 0.7607 | 0.528 | 0.2123 |

The transient meets the row with two and three stages and misses it with
four, so the smallest count that meets it is two. By hand no count meets it,
and the hand VDC is about half the transient's at every count
(`miss:size:vdc_hand`). The shape holds: fewer cells give more VDC in both,
and the ratio moves by under 0.03 across the counts. What fails is the drop.
The cross-coupled gates of a cell are driven by the opposite RF node, so a
conducting device drops 0.12 to 0.23 V, well under its threshold.

Three stages are the brief's. At the VDC row two stages would leave more
margin, but the specification fixes the chain, and the thesis chose three
stages to give three to five times V_th at its output (section 2.6).

### The Cc rule

`pce953` at ss with Cc halved and doubled, against the drawn Cc:

| sizes | Cc | peak PCE (%) | VDC at -5 dBm (V) |
|---|---|---|---|
| thesis | 300 fF (0.5x) | 75.74 | 0.9387 |
| thesis | 600 fF (1x) | 74.39 | 0.941 |
| thesis | 1200 fF (2x) | 73.79 | 0.940 |
| chosen | 401.4 fF (0.5x) | 76.46 | 0.9781 |
| chosen | 802.8 fF (1x) | 75.19 | 0.9927 |
| chosen | 1606 fF (2x) | 74.76 | 0.9801 |

The rule holds while doubling Cc moves peak PCE by under 1 point and VDC by
under 2 %, which is how `abers size` reads the thesis's "its effect on the
conversion efficiency is not considerable" (section 4.2.1). Doubling moves
them by -0.43 points and -1.27 % with the chosen sizes, so k = 5 leaves
nothing to gain. At ff the MIM is 10 % smaller, so the drawn Cc gives
k = 4.50 there (`miss:size:cc_k_at_ff`). Halving Cc costs under 1.5 % of VDC, so
Cc is kept at k C_X with the typical MIM rather than grown to hold k at ff.
Twice the Cc also settles more slowly. With the thesis sizes the second point
at 2x needed 720 periods (run `rect-cc_double-sch-ss-0-914d687`), past the 600
that the spec deck allows.

## The sweep

The candidates are every combination of NMOS 15, 25, 35 and 50 um, PMOS 24, 40,
56 and 80 um and 5 or 10 fingers for both pairs, 32 in all. The layout draws the
two pairs in columns of equal fingers, so one count serves both. Each candidate
gets its own operating point and its own Cc by the rule above, and is judged on
the schematic by the spec deck `pce953` at ss, unchanged. The binding rows at
ss with the thesis sizes leave these margins (schematic, runs of the table
below):

| row | figure at ss | bound | margin |
|---|---|---|---|
| vdc_953m_10k_m5dbm | 0.941 V | >= 0.8 V | 17.6 % |
| stress | 1.105 V | <= 1.6 V | 30.9 % |
| prcv_0v6_953m_50k | 33.04 uW | <= 100 uW | 67.0 % |
| pce_2g_2k | 55.79 % | >= 25 % | 123 % |
| pce_953m_10k | 74.39 % | >= 30 % | 148 % |
| discharge_1v0 | 0.725 nA | <= 200 nA | 99.6 % |

The VDC row is the tightest, as architecture section 7 expected. A wider
device draws more leakage, so each candidate is also run on the `leak` bench
at ff, where the discharge is greatest, and must meet `discharge_1v0` there.
The candidate with the greatest VDC wins; a candidate whose run prints no
figure fails.

The last sweep ran on commit 914d687 (`make size-sweep`, runs
`build/runs/rect-sweep-sch-ss-N-914d687` and `rect-sweep_leak-sch-ff-N-914d687`):

| cand | NMOS (um) | PMOS (um) | fingers | Cc (fF) | VDC at -5 dBm, ss (V) | peak PCE, ss (%) | discharge, ff (nA) |
|---|---|---|---|---|---|---|---|
| 1 | 15 | 24 | 5 | 600 | 0.8781 | 70.50 | 37.59 |
| 2 | 15 | 40 | 5 | 600 | 0.8880 | 72.19 | 46.68 |
| 3 | 15 | 56 | 5 | 635.7 | 0.9039 | 72.49 | 53.70 |
| 4 | 15 | 80 | 5 | 855.7 | 0.9029 | 71.42 | 55.93 |
| 5 | 25 | 24 | 5 | 600 | 0.9002 | 72.11 | 54.34 |
| 6 | 25 | 40 | 5 | 600 | 0.9410 | 74.39 | 68.37 |
| 7 | 25 | 56 | 5 | 715.7 | 0.9425 | 74.91 | 79.50 |
| 8 | 25 | 80 | 5 | 935.8 | 0.9493 | 74.90 | 83.05 |
| 9 | 35 | 24 | 5 | 600 | 0.9264 | 72.51 | 69.61 |
| 10 | 35 | 40 | 5 | 649.3 | 0.9542 | 75.37 | 88.20 |
| 11 | 35 | 56 | 5 | 795.7 | 0.9736 | 75.97 | 103.1 |
| 12 | 35 | 80 | 5 | 1016 | no figure | | |
| 13 | 50 | 24 | 5 | 686.0 | 0.9328 | 72.49 | 90.73 |
| **14** | **50** | **40** | **5** | **802.8** | **0.9927** | **75.19** | **115.7** |
| 15 | 50 | 56 | 5 | 919.7 | no figure | | |
| 16 | 50 | 80 | 5 | 1136 | no figure | | |
| 17 | 15 | 24 | 10 | 600 | 0.8602 | 70.12 | 35.42 |
| 18 | 15 | 40 | 10 | 600 | 0.8794 | 72.08 | 43.10 |
| 19 | 15 | 56 | 10 | 614.7 | 0.8899 | 72.18 | 49.02 |
| 20 | 15 | 80 | 10 | 828.8 | 0.8906 | 71.39 | 56.00 |
| 21 | 25 | 24 | 10 | 600 | 0.9003 | 72.16 | 49.65 |
| 22 | 25 | 40 | 10 | 600 | 0.9215 | 74.19 | 61.26 |
| 23 | 25 | 56 | 10 | 690.7 | 0.9394 | 74.58 | 70.43 |
| 24 | 25 | 80 | 10 | 904.8 | 0.9339 | 74.40 | 81.57 |
| 25 | 35 | 24 | 10 | 600 | 0.9205 | 72.80 | 62.42 |
| 26 | 35 | 40 | 10 | 623.9 | 0.9370 | 75.49 | 77.59 |
| 27 | 35 | 56 | 10 | 766.6 | 0.9587 | 75.97 | 89.74 |
| 28 | 35 | 80 | 10 | 980.7 | no figure | | |
| 29 | 50 | 24 | 10 | 657.4 | 0.9297 | 72.94 | 80.03 |
| 30 | 50 | 40 | 10 | 769.9 | 0.9669 | 75.78 | 100.2 |
| 31 | 50 | 56 | 10 | 882.5 | no figure | | |
| 32 | 50 | 80 | 10 | 1094 | no figure | | |

Candidate 6 is the thesis design. Every candidate whose Cc came out above
880 fF printed no VDC: its first point of the bracket search did not settle
within the 600 periods a point that the spec deck allows, so the row fails
for it as it would in `signoff run`. Five fingers beat ten at every pair of
widths. The chosen candidate lies on the edge of the grid in NMOS width. Wider
NMOS is bounded by the discharge at ff, which rises about 1.9 nA per micron
of NMOS at PMOS 40 um, and by the Cc that a wider device needs, which slows
the settling past the spec deck's cap.

CI does not sweep. `make size-check` runs `pce953` at ss on the committed
cells and requires the VDC that the sweep recorded in `cells/sizes.txt`
(0.992679 V) within the settling tolerance of 0.5 %, and the row's 0.8 V.

The stage layout is clean in DRC, LVS and extraction at five fingers: at the
chosen sizes, and at NMOS 50 um with PMOS 80 um. At ten fingers it fails LVS
(NMOS 50 um, PMOS 80 um, and NMOS 15 um, PMOS 24 um): the gates of the
fingers are not joined into the ports, so the extracted cell holds twelve
devices for the schematic's two (`miss:layout:stage_ten_fingers`). No
ten-finger candidate won, so the choice stands, but the sweep would not know
if one did.

## Before and after the sweep

Each binding row at its worst corner, on the schematic and on the extracted
netlist. Before: the thesis sizes, `abers sim rect -bench BENCH -netlist both`
on a clone of commit 1c7fc10 whose only change was the untracked script that
ran them (runs `rect-BENCH-{sch,ext}-CORNER-0-1c7fc10-dirty`). After: the same
commands on commit 1b69144.

AFTER_TABLE
