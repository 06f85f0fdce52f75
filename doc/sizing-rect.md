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

The sizes in use are candidate 11 of the sweep:

| device | total width | fingers | L |
|---|---|---|---|
| NMOS (MN1, MN2) | 35 um | 5 | 130 nm |
| PMOS (MP1, MP2) | 56 um | 5 | 130 nm |
| Cc (each of twelve) | 795.7 fF, a 22.98 um square | | |
| Cs | 3.2 pF, 4 squares of 23.045 um | | |

## Commands

| command | what it does |
|---|---|
| `make size` | `abers size rect -f 953e6 -rl 10k -stages 3 -bias ldcf`: the cells into `cells/`, with every hand figure against ngspice |
| `make size-sweep` | `abers size rect ... -sweep`: 32 candidates judged at ss, the choice written to `cells/sizes.txt` |
| `make size-check` | `abers size rect ... -recheck`: the committed cells as one candidate, in CI |
| `abers size rect ... -noproof` | the cells only, as `make build` writes them |
| `abers size rect ... -wn 35u -wp 56u -fingers 5` | other sizes than `cells/sizes.txt` |

The times of each are in `doc/perf.md`.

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
sizes C_X is 159.1 fF at ff, so Cc = 795.7 fF.

The stage count follows eq. 2.12 of the thesis (section 2.4), V_DC = N (V_m - V_th),
applied to each cell. A cell with the amplitude V_m at X gives 2 (V_m - V_th)
and draws 2 V_m I_L from the sources. Over N cells that carry the load current
I_L = V_DC / R_L,

    P_rcv = I_L (V_DC + 2 N V_th),   V_DC = -N V_th + sqrt((N V_th)^2 + P_rcv R_L)

With V_th the mean of the off NMOS and PMOS thresholds of the operating point,
more cells always give less V_DC at a given P_rcv, because every cell spends
its own threshold.

## Hand figures against ngspice

`abers size rect` runs these after the operating point. Every figure below is
from `make size` on commit 914d687 (thesis sizes) and on commit 97ab724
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
| chosen | tt | 117.8 | 127.4 | 0.925 | 117.6 | 1.002 | 76.79 | 111.5 | 0.689 |
| chosen | ss | 113.7 | 120.4 | 0.944 | 113.7 | 1.000 | 74.37 | 109.2 | 0.681 |
| chosen | ff | 122.3 | 137.1 | 0.892 | 122.4 | 0.999 | 79.39 | 114.0 | 0.697 |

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
| chosen, V_th 0.4715 V | 2 | 0.7062 | 1.365 | 0.517 | 0.1189 |
| chosen | 3 | 0.5125 | 0.9736 | 0.526 | 0.1895 |
| chosen | 4 | 0.3982 | 0.7552 | 0.527 | 0.2145 |

The transient meets the row with two and three stages and misses it with
four, so the smallest count that meets it is two. By hand no count meets it,
and the hand VDC is about half the transient's at every count
(`miss:size:vdc_hand`). The shape holds: fewer cells give more VDC in both,
and the ratio moves by under 0.03 across the counts. What fails is the drop.
The cross-coupled gates of a cell are driven by the opposite RF node, so a
conducting device drops 0.12 to 0.23 V, well under its threshold.

Three stages are the brief's. At the VDC row two stages would leave more
margin, but the specification fixes the chain, and the thesis asks of a
far-field harvester three to five times V_th at its output (section 2.6).

### The Cc rule

`pce953` at ss with Cc halved and doubled, against the drawn Cc:

| sizes | Cc | peak PCE (%) | VDC at -5 dBm (V) |
|---|---|---|---|
| thesis | 300 fF (0.5x) | 75.74 | 0.9387 |
| thesis | 600 fF (1x) | 74.39 | 0.941 |
| thesis | 1200 fF (2x) | 73.79 | 0.940 |
| chosen | 397.9 fF (0.5x) | 76.81 | 0.9800 |
| chosen | 795.7 fF (1x) | 75.97 | 0.9736 |
| chosen | 1591 fF (2x) | 75.11 | 0.9809 |

The rule holds while doubling Cc moves peak PCE by under 1 point and VDC by
under 2 %, which is how `abers size` reads the thesis's "its effect on the
conversion efficiency is not considerable" (section 4.2.1). Doubling moves
them by -0.85 points and +0.75 % with the chosen sizes, so k = 5 leaves
nothing to gain. At ff the MIM is 10 % smaller, so the drawn Cc gives
k = 4.50 there (`miss:size:cc_k_at_ff`). Halving Cc moves VDC by under 1 % either
way, so Cc is kept at k C_X with the typical MIM rather than grown to hold k at ff.
Twice the Cc also settles more slowly. With the thesis sizes the second point
at 2x needed 720 periods (run `rect-cc_double-sch-ss-0-914d687`), past the 600
that the spec deck allows.

## The sweep

The candidates are every combination of NMOS 15, 25, 35 and 50 um, PMOS 24, 40,
56 and 80 um and 5 or 10 fingers for both pairs, 32 in all. The layout draws the
two pairs in columns of equal fingers, so one count serves both. Each candidate
gets its own operating point and its own Cc by the rule above, and is judged on
the schematic by the spec deck `pce953` at ss, unchanged. The binding rows at
ss with the thesis sizes leave these margins (schematic, the runs of the
table in the last section):

| row | figure at ss | bound | margin |
|---|---|---|---|
| vdc_953m_10k_m5dbm | 0.941 V | >= 0.8 V | 17.6 % |
| stress | 1.105 V | <= 1.6 V | 30.9 % |
| prcv_0v6_953m_50k | 33.04 uW | <= 100 uW | 67.0 % |
| pce_2g_2k | 55.79 % | >= 25 % | 123 % |
| pce_953m_10k | 74.39 % | >= 30 % | 148 % |
| discharge_1v0 | 0.725 nA | <= 200 nA | 99.6 % |

The VDC row is the tightest, as architecture section 7 expected. Two rows
guard the choice, each at ff on the schematic. A wider device draws more
leakage, so every candidate runs the `leak` bench, where `discharge_1v0` is
greatest at ff. A larger Cc settles more slowly, so the best candidates run
`sens50k` in order of their VDC, a pool's width at a time, until one meets
`prcv_0v6_953m_50k`. The first sweep had no such guard and chose NMOS 50 um
with PMOS 40 um (candidate 14). Its sign-off on commit 1b69144 failed
`prcv_0v6_953m_50k` at ff: the aimed search of `sens50k` stepped from 1.18 V
of VDC to 0.29 V, and that point had not settled after 3,900 periods, so the
deck printed no figure. The schematic did the same (runs
`rect-sens50k-{sch,ext}-ff-0-1b69144`).

The last sweep ran on commit 0951525 (`make size-sweep`, 26 minutes on 8 cores that
other runs shared; runs `build/runs/rect-sweep-sch-ss-N-0951525`,
`rect-sweep_leak-sch-ff-N-0951525` and `rect-sweep_sens-sch-ff-N-0951525`).
"No VDC" and "no P_rcv" mark a deck that printed no figure, which fails the
candidate as it would fail the row in `signoff run`. "Not guarded" marks a
candidate that ranked below the chosen one, so `sens50k` did not run on it.

| cand | NMOS (um) | PMOS (um) | fingers | Cc (fF) | VDC at -5 dBm, ss (V) | peak PCE, ss (%) | discharge, ff (nA) | P_rcv for 0.6 V, ff (uW) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 15 | 24 | 5 | 600 | 0.8781 | 70.5 | 37.59 |  | not guarded |
| 2 | 15 | 40 | 5 | 600 | 0.888 | 72.19 | 46.68 |  | not guarded |
| 3 | 15 | 56 | 5 | 635.7 | 0.9039 | 72.49 | 53.7 |  | not guarded |
| 4 | 15 | 80 | 5 | 855.7 | 0.9029 | 71.42 | 55.93 |  | not guarded |
| 5 | 25 | 24 | 5 | 600 | 0.9002 | 72.11 | 54.34 |  | not guarded |
| 6 | 25 | 40 | 5 | 600 | 0.941 | 74.39 | 68.37 |  | not guarded |
| 7 | 25 | 56 | 5 | 715.7 | 0.9425 | 74.91 | 79.5 | 24.63 | met |
| 8 | 25 | 80 | 5 | 935.8 | 0.9493 | 74.9 | 83.05 | 24.54 | met |
| 9 | 35 | 24 | 5 | 600 | 0.9264 | 72.51 | 69.61 |  | not guarded |
| 10 | 35 | 40 | 5 | 649.3 | 0.9542 | 75.37 | 88.2 | 23.56 | met |
| **11** | **35** | **56** | **5** | **795.7** | **0.9736** | **75.97** | **103.1** | **23.38** | **chosen** |
| 12 | 35 | 80 | 5 | 1016 |  |  | 107.9 |  | no VDC |
| 13 | 50 | 24 | 5 | 686 | 0.9328 | 72.49 | 90.73 |  | not guarded |
| 14 | 50 | 40 | 5 | 802.8 | 0.9927 | 75.19 | 115.7 |  | no P_rcv |
| 15 | 50 | 56 | 5 | 919.7 |  |  | 135.9 |  | no VDC |
| 16 | 50 | 80 | 5 | 1136 |  |  | 142.3 |  | no VDC |
| 17 | 15 | 24 | 10 | 600 | 0.8602 | 70.12 | 35.42 |  | not guarded |
| 18 | 15 | 40 | 10 | 600 | 0.8794 | 72.08 | 43.1 |  | not guarded |
| 19 | 15 | 56 | 10 | 614.7 | 0.8899 | 72.18 | 49.02 |  | not guarded |
| 20 | 15 | 80 | 10 | 828.8 | 0.8906 | 71.39 | 56 |  | not guarded |
| 21 | 25 | 24 | 10 | 600 | 0.9003 | 72.16 | 49.65 |  | not guarded |
| 22 | 25 | 40 | 10 | 600 | 0.9215 | 74.19 | 61.26 |  | not guarded |
| 23 | 25 | 56 | 10 | 690.7 | 0.9394 | 74.58 | 70.43 |  | not guarded |
| 24 | 25 | 80 | 10 | 904.8 | 0.9339 | 74.4 | 81.57 |  | not guarded |
| 25 | 35 | 24 | 10 | 600 | 0.9205 | 72.8 | 62.42 |  | not guarded |
| 26 | 35 | 40 | 10 | 623.9 | 0.937 | 75.49 | 77.59 |  | not guarded |
| 27 | 35 | 56 | 10 | 766.6 | 0.9587 | 75.97 | 89.74 | 24.05 | met |
| 28 | 35 | 80 | 10 | 980.7 |  |  | 104.7 |  | no VDC |
| 29 | 50 | 24 | 10 | 657.4 | 0.9297 | 72.94 | 80.03 |  | not guarded |
| 30 | 50 | 40 | 10 | 769.9 | 0.9669 | 75.78 | 100.2 |  | no P_rcv |
| 31 | 50 | 56 | 10 | 882.5 |  |  | 116.5 |  | no VDC |
| 32 | 50 | 80 | 10 | 1094 |  |  | 136.7 |  | no VDC |

Candidate 6 is the thesis design. Every candidate whose Cc came out above
880 fF printed no VDC: its first point of the bracket search did not settle
within the 600 periods a point that the spec deck allows. Candidates 14 and
30, with Cc of 803 and 770 fF and NMOS 50 um, printed no P_rcv at ff. Five
fingers beat ten at every pair of widths. Candidate 11, NMOS 35 um and PMOS
56 um, has the greatest VDC of those that pass, 3.5 % above the thesis
design. A wider NMOS is bounded by the discharge at ff, which rises about
1.9 nA a micron of NMOS at PMOS 40 um, and by the Cc that a wider device
needs, which slows the settling past the spec decks' caps.

CI does not sweep. `make size-check` runs `pce953` at ss on the committed
cells and requires the VDC that the sweep recorded in `cells/sizes.txt`
(0.973572 V) within the settling tolerance of 0.5 %, and the row's 0.8 V.

The stage layout is clean in DRC, LVS and extraction at five fingers only.
Probe builds with `cells/sizes.txt` set by hand (`make views`, then
`signoff run signoff/rect.toml --only drc,lvs`) found LVS failures at 6 and
10 fingers (NMOS 35 um, PMOS 40 um), where one NMOS and one PMOS split off
because a gate finger is not joined to the gate bar, and DRC failures as well
at 4 fingers (`miss:layout:stage_fingers`). No ten-finger candidate won, so
the choice stands, but the sweep judges ten-finger candidates that could not
be drawn.

## Before and after the sweep

Each binding row at its worst corner, with its margin over the bound, on the
schematic and on the extracted netlist. Before: the thesis sizes, `abers sim
rect -bench BENCH -corners "tt ss ff" -netlist both` on a clone of commit
1c7fc10 whose only change was the untracked script that ran them (runs
`rect-BENCH-{sch,ext}-CORNER-0-1c7fc10-dirty`); the mismatch row and the area
are signoff's on commits 5d7f20a and 81a6217 (`doc/rect.md`). After: the same
commands on commit 97ab724 (runs `rect-BENCH-{sch,ext}-CORNER-0-97ab724`), and
`signoff run signoff/rect.toml` on that commit, whose extracted figures equal
those of `abers sim` to the digits shown. That sign-off ended `SIGNOFF OPEN`,
with every binding row met and only the listed fault misses open.

| row | bound | before, schematic | before, extracted | after, schematic | after, extracted |
|---|---|---|---|---|---|
| pce_953m_10k | >= 30 % | ff 72.36 % (141.2 %) | ff 72.22 % (140.7 %) | ff 73.02 % (143.4 %) | ff 73.17 % (143.9 %) |
| pce_2g_2k | >= 25 % | ss 55.79 % (123.2 %) | ss 55.93 % (123.7 %) | ss 61.04 % (144.2 %) | ss 60.53 % (142.1 %) |
| vdc_953m_10k_m5dbm | >= 0.8 V | ss 0.941 V (17.6 %) | ss 0.93 V (16.2 %) | ss 0.9736 V (21.7 %) | ss 0.9778 V (22.2 %) |
| prcv_0v6_953m_50k | <= 100 uW | ss 33.04 uW (67.0 %) | ss 32.97 uW (67.0 %) | ss 31.95 uW (68.0 %) | ss 31.83 uW (68.2 %) |
| discharge_1v0 | <= 200 nA | ff 68.37 nA (65.8 %) | ff 68.37 nA (65.8 %) | ff 103.1 nA (48.5 %) | ff 103.1 nA (48.5 %) |
| stress | <= 1.6 V | ss 1.105 V (30.9 %) | ss 1.106 V (30.9 %) | ss 1.067 V (33.3 %) | ss 1.068 V (33.2 %) |
| discharge_1v0_mc | <= 200 nA | | tt, sample 2: 10.25 nA (94.9 %) | | tt, sample 29: 15.46 nA (92.3 %) |
| area | <= 40000 um2 | | 16707 um2 (58.2 %) | | 20551 um2 (48.6 %) |

Five rows gain margin, the VDC row from 16.2 % to 22.2 % after extraction.
Three lose it, as wider devices and larger capacitors must. The discharge at
ff rises from 68.37 to 103.1 nA, because the NMOS and the PMOS are each 40 %
wider and leak in proportion, and the mismatch row follows at tt. The block
grows from 72.26 x 231.20 um to 78.32 x 262.40 um, because the stage cells
are taller and the twelve Cc grow from 19.95 to 22.98 um squares. Each of the
three keeps about half of its bound or more.

The stretch rows stay missed after the sweep: `ldcf_gain` is -1.183 points at
tt (-1.373 before) and `self_limit` 0.7914 V at ff (0.6751 V before).
