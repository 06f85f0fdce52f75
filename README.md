# Abers

Abers sizes, simulates, tiles and signs off the power front end of a
battery-less sensor tag on IHP SG13G2 (the open PDK `ihp-sg13g2` under
`$PDK_ROOT`). It is a Tcl package that you use from `tclsh` or from the Magic
console, together with the blocks that it builds:

| block | what it is | state |
|---|---|---|
| `rect` | three-stage, double-rail DDCCB rectifier, PMOS bodies on LDCF bias | tiled, clean in DRC, LVS and extraction; area, discharge, PCE, VDC and sensitivity rows met after extraction; LEF, Verilog-A load-line model, xschem symbol and datasheet (`doc/rect.md`, Views; `doc/datasheet-rect.md`) |
| `rect_sb` | the same with source-to-body (SB) PMOS bias, the reference variant | tiled, clean in DRC, LVS and extraction; the same four views (`doc/datasheet-rect_sb.md`) |
| `por` | nanowatt power-on reset and brown-out monitor on the rectified rail | laid out, clean in DRC, LVS and extraction; trip, hysteresis and DC current rows met after extraction at every corner and over 30 mismatch samples, RSTN held low under the trip on DC sweeps and rises of 1 s to 60 s at every corner at 27 C and 85 C (`doc/por.md`, `doc/mc-por.md`) |

The circuit follows the thesis "Ultra low power CMOS rectifier design for RF
energy harvesting systems using self-body-biasing techniques" (sections 2.5,
2.6, 3.2, 3.4 and 4.2.1). Today `abers size rect` gives the hand estimates
of eqs. 2.21 and 2.22 from an ngspice operating point, writes the cell and
block netlists, and checks its hand figures against ngspice (`doc/sizing-rect.md`).
`make size-sweep` chose the transistor sizes from 32 candidates at ss. The four leaf layouts `stage_ldcf`, `stage_sb`, `ccap` and
`scap` are drawn in Magic Tcl with the kit's device generators, and
`abers tile rect` places them into the blocks. `abers sim rect -bench leak`
runs the discharge testbench on the schematic and the extracted netlist, and
`-bench pce953`, `pce2g` and `sens50k` run the PCE, VDC and sensitivity decks
that signoff judges. `-bench pce` sweeps PCE and VDC against P_rcv at two
frequencies and three loads and plots them. `abers mc rect` draws mismatch
samples of the leak bench through `signoff sim` and tabulates their spread
(`doc/mc-rect.md`), and `make crossings` runs the leak bench and the `pce953`
deck where the locked corners cross (`doc/crossings-rect.md`). `abers size
por` sizes the power-on reset from a study of its reference devices and
checks its hand figures against ngspice, and `abers sim por` runs its trip,
iq, low-rail and stress benches (`doc/por.md`). Every other part of the plan is a row
of `signoff/pending`.

## Set-up on a fresh machine

Clone the repository, set `PDK_ROOT` to the folder that holds `ihp-sg13g2`,
and run:

    make demo    # the main job: abers size rect on the committed sizes, then the short study at tt
    make test    # the tcltest suite; its last line is `N passed, N failed`

Both first run `.ci/deps`, which installs the Debian packages that Abers uses
(Tcl 8.6, tcllib, make, git, gnuplot) where they are missing, and checks for
the tools that the machine provides (ngspice, Magic, netgen, KLayout, OpenVAF,
xschem and `signoff`). `make demo` first runs `make size`, which prints a summary like
this one (its eleven runs of the proof take about 10 minutes on three workers):

    abers size rect -f 953e6 -rl 10k -stages 3 -bias ldcf
    stage_ldcf, 3 stages a rail (6 cells), NMOS 35 um, PMOS 56 um, 5 fingers, L 0.13 um

    corner   C_in cell    eq. 2.22  C_in input       C_X        Cc        k
                  (fF)   hand (fF)        (fF)      (fF)      (fF)    drawn
    tt           117.8       172.5       545.4     155.7     795.8    5.113
    ss           113.7       165.8       541.5     152.3       875    5.744
    ff           122.3       179.7         547     159.1     716.6    4.503

    Cc 795.7 fF, k C_X at ff, above the thesis 600 fF, a 22.98 um square
    Cs 3200 fF, 4 squares of 23.045 um

    C_in of a cell: eq. 2.21 (op, two on, two off) against the fundamental of the transient input current at -5 dBm,
    and the all-off sum against AC at the RF-off operating point (0 V), tolerance 25 %

    corner   eq. 2.21      953 MHz   ratio        2 GHz   ratio   all-off        AC   ratio
                 (fF)    tran (fF)            tran (fF)         hand (fF)      (fF)        
    tt          117.8        127.4   0.925        117.6   1.002     76.79     111.5   0.689
    ss          113.7        120.4   0.944        113.7   1.000     74.37     109.2   0.681
    ff          122.3        137.1   0.892        122.4   0.999     79.39       114   0.697
    A cell's figure is taken from the whole input through its two Cc in series (795.8 fF at tt).

    Stage count for vdc_953m_10k_m5dbm (VDC >= 0.8 V at -5 dBm into 10 kOhm) at ss: eq. 2.12 per cell with the
    energy balance, V_th 0.4715 V (the mean of the off NMOS and PMOS of the op), against pce953, tolerance 20 %

    stages    hand (V)   tran (V)   ratio  drop (V) pce953 peak
    2           0.7062      1.365   0.517    0.1189           -
    3           0.5125     0.9736   0.526    0.1895     75.97 %
    4           0.3982     0.7552   0.527    0.2145           -
    drop: the V_th a device would need in the same equation to give the transient VDC
    smallest stage count that meets the row: hand none, transient 2 (of 2, 3, 4)

    Cc rule at ss: Cc >= 5 C_X, against pce953 with Cc halved and doubled

    Cc           (fF) peak PCE (%) VDC -5 dBm (V)
    0.5x        397.9        76.81         0.98
    1x          795.7        75.97       0.9736
    2.0x         1591        75.11       0.9809
    doubling Cc moves peak PCE by -0.853 points and VDC by +0.75 % (limits 1 point, 2 %)

    proof runs (in build/runs):
      rect-cinac-sch-tt-0-<commit>
      rect-cintran-sch-tt-0-<commit>
      rect-cinac-sch-ss-0-<commit>
      rect-cintran-sch-ss-0-<commit>
      rect-cinac-sch-ff-0-<commit>
      rect-cintran-sch-ff-0-<commit>
      rect_s2-stages-sch-ss-0-<commit>
      rect-stages-sch-ss-0-<commit>
      rect_s4-stages-sch-ss-0-<commit>
      rect-cc_half-sch-ss-0-<commit>
      rect-cc_double-sch-ss-0-<commit>

    miss tt: eq. 2.22 on-term with the drawn L, op fit over hand 0.3366 (NMOS), 0.2594 (PMOS), outside 25 %
    miss ss: eq. 2.22 on-term with the drawn L, op fit over hand 0.3412 (NMOS), 0.2577 (PMOS), outside 25 %
    miss ff: eq. 2.22 on-term with the drawn L, op fit over hand 0.3355 (NMOS), 0.2597 (PMOS), outside 25 %
    miss ff: k of the drawn Cc is 4.503, under 5
    miss tt: the all-off sum of a cell over AC is 0.689 (76.79 against 111.5 fF), outside 25 %
    miss ss: the all-off sum of a cell over AC is 0.681 (74.37 against 109.2 fF), outside 25 %
    miss ff: the all-off sum of a cell over AC is 0.697 (79.39 against 114 fF), outside 25 %
    miss ss: hand VDC of 2 stages over the transient is 0.517 (0.7062 against 1.365 V), outside 20 %
    miss ss: hand VDC of 3 stages over the transient is 0.526 (0.5125 against 0.9736 V), outside 20 %
    miss ss: hand VDC of 4 stages over the transient is 0.527 (0.3982 against 0.7552 V), outside 20 %
    miss ss: the smallest stage count for vdc_953m_10k_m5dbm is none by hand and 2 in transient
    11 misses

    runs:    rect-devop-sch-tt-0-<commit>, rect-devop-sch-ss-0-<commit>, rect-devop-sch-ff-0-<commit> (in build/runs)
    cells:   cells/stage_ldcf.spice, cells/stage_sb.spice, cells/rect.spice, cells/rect_sb.spice, cells/ccap.spice, cells/scap.spice
    figures: build/size/report (abers size rect -v prints them)

It then runs `abers sim rect -bench pce -short -corners tt -netlist sch`, the
two binding curves (953 MHz into 10 kOhm, 2 GHz into 2 kOhm) at 12 amplitudes
each, and writes `results.csv` and one plot of PCE and VDC against P_rcv for
each curve into `build/runs/rect-pce-study-1-<commit>/`.

## Tools that the project needs

- ngspice with the kit's `.spiceinit`, which loads the PSP and r3_cmc models.
  `abers` refuses to run unless `PDK=ihp-sg13g2` (the Makefile sets it).
- Magic 8.3 with the kit's magicrc, for the layouts.
- KLayout's Python module (`klayout`) in `$PYTHON_EXE`, or else in
  `python3`, for the POR's `rhigh` and `pnpMPA`, which come from the kit's
  KLayout PCells; `.ci/deps` checks that it imports.
- OpenVAF (`openvaf`), which compiles the Verilog-A load-line models into
  `.osdi` files that ngspice loads with `pre_osdi`, and xschem, whose
  headless netlister the symbol test runs.
- `signoff`, the project's sign-off command. It runs the kit's KLayout DRC,
  Magic and netgen LVS, extraction, the committed views against a fresh build,
  and the specification's benches. Only a last line `SIGNOFF PASS` is signed
  off. `SIGNOFF OPEN` means that every failing item stands on
  `signoff/pending`, which is not a sign-off.

## Commands

| command | what it does |
|---|---|
| `bin/abers size rect -f 953e6 -rl 10k -stages 3 -bias ldcf` | hand estimates, cell netlists and the hand figures against ngspice; `-bias sb` for the SB variant, `-out DIR` for another folder than `cells/`, `-v` for every figure, `-noproof` for the netlists alone, `-wn 50u -wp 40u -fingers 5` for other sizes than `cells/sizes.txt`, `-l 0.18u` for a longer channel than the kit's shortest (netlists only, for probes; the layout draws 0.13 um) |
| `bin/abers size rect ... -sweep` | the 32 candidate sizes judged at ss on `vdc_953m_10k_m5dbm`, the choice written to `cells/sizes.txt` |
| `bin/abers size rect ... -recheck` | the committed cells judged as one candidate, against the figure that the sweep recorded |
| `bin/abers tile rect -stages 3 -bias ldcf` | draws `layout/rect.mag` from the leaf cells in Magic; `-bias sb` for `rect_sb`, `-out DIR` for another folder |
| `bin/abers tile por` | draws `layout/por.mag` from `cells/por.spice` in Magic, with the rhigh and the pnpMPA from the kit's KLayout PCells (`layout/por_devices.py`, which needs the `klayout` Python module of `$PYTHON_EXE`); prints the outline, the area and the resistor's share; `-out DIR`, `-spice FILE` |
| `bin/abers sim rect -bench leak -corners "tt ss ff"` | the discharge testbench on the schematic and the extracted netlist, side by side, with its twin check; `-bench latch` starts every cell latched; in the Magic console write the corners as `{tt ss ff}` |
| `bin/abers sim rect -bench pce953` | a spec deck on both netlists, with each row's worst corner, judged by the rows of `signoff/rect.limits.toml` that read the deck (`-config` names another configuration); also `pce2g` and `sens50k`; `-corners "ss_bcs ff_wcs ss_m40 ff_85"` for the crossings (ss with cap_bcs, ff with cap_wcs, ss at -40 C, ff at 85 C), which abers runs only by name |
| `bin/abers mc rect -n 30 -seed 11` | `signoff sim signoff/rect.toml leak --samples 30 --seed 11 --corner tt`, then `mc.csv` (one row per sample, failed ones included), mean, sigma, least and greatest with their samples, mean minus and plus three sigma against the bounds, a histogram per figure with its limit, and signoff's verdict on `discharge_1v0_mc`; `-netlist sch` for the schematic (default `ext`); a failed sample fails the command |
| `bin/abers mc por -n 30 -seed 11 -netlist sch` | the same for the POR's trip bench (`signoff/por.toml`, rows `por_trip_mc` and `por_hyst_mc`), each ramp of the trip and the hysteresis on its own; `-netlist ext` fails where signoff ran the samples on the schematic; `-doc doc/mc-por.md` writes the document from the draws of both netlists on one commit (`doc/mc-por.md`) |
| `bin/abers sim rect -bench pce -short` | the study: PCE and VDC against P_rcv, `results.csv` and plots; without `-short`, six curves of 16 points |
| `bin/abers sim rect -bench prcv_probe` | the P_rcv twin: the deck's P_rcv at three points (50 kOhm, 10 kOhm, 2 GHz) against the power at the fundamental of the waveforms that it writes, 1/2 Re(V I*) over both sources, within 2 % |
| `bin/abers sim rect -bench stress` | the largest voltage between two terminals of any transistor up to +10 dBm at 953 MHz and at the two highest drives of `pce2g` at 2 GHz, and the largest forward PMOS junction bias, with the figure taken again in Tcl from the waveforms that the deck writes |
| `bin/abers sim rect -bench selflimit` | the rise of VDC from +5 to +10 dBm |
| `bin/abers sim rect -bench sbgain` | peak PCE of `rect` against `rect_sb`, both blocks driven together in one deck |
| `bin/abers sim rect -bench settle50k` | what the settling rule leaves at 50 kOhm from above and from below, against the same point run on for 6,000 periods (a study bench) |
| `bin/abers sim rect -bench timestep` | each spec deck's figure with its maximum step halved |
| `bin/abers sim rect -bench cold` | a transient from zero against points that continue, in CPU seconds |
| `bin/abers size por -rail vdc -trip 1.0 -iq 100n` | the reference devices at tt, ss and ff, the hand sizing, `cells/por.spice`, and each hand figure (I0, Iq at 3.0 V, DC trips, hysteresis) beside ngspice's at three corners, with the misses beyond tolerance; `-out DIR`, `-noproof` for the netlist alone |
| `bin/abers sim por -bench trip` | the POR's trip bench at tt, ss and ff on the schematic, judged by the rows of `signoff/por.limits.toml`; also `-bench iq` (with its ramp twin), `por_stress`, `lowrail` (RSTN under the trip on DC sweeps and on rises of 1 s, 10 s and 60 s), `dip` (RSTN after falls of the rail in 1 us, the shortest dip to 0.7 V that is flagged, and a fall to 1.2 V that must leave RSTN high), and the study benches `refs` (candidate references) and `floor` (the lowrail figures with the step halved and with gmin ten times lower); `-corners "tt_m40 ss_85 ss_rbcs"` and the other POR crossings by name; `-netlist ext` for the netlist that `signoff extract signoff/por.toml` writes, `-netlist both` for both side by side with the difference in mV, which fails where either netlist printed no figure of a row |
| `bin/abers views rect` | the views of `rect` from its built layout and committed netlist: `views/rect.lef` (Magic `lef write -hide`, each pin's direction and use set first, SIZE checked against the layout's box), `views/rect.va` (the Verilog-A load-line model from `views/rect_loadline.csv`, compiled by OpenVAF into `build/views/rect.osdi`) and `xschem/rect.sym`; `-bias sb` for `rect_sb`; `-out DIR -sym DIR -cells DIR -layout DIR` for other folders |
| `bin/abers views rect -fit RUN` | fits the load-line table (VDC into nine loads from 2 to 50 kOhm at each whole dBm) to the extracted curves of a whole study (`abers sim rect -bench pce -netlist ext`) and writes `views/rect_loadline.csv` |
| `bin/abers views rect -lefcheck REPORT` | the LEF's SIZE against the area that signoff reports in `report.json` |
| `bin/abers views rect -datasheet` | `doc/datasheet-rect.md` from the last full `signoff run` (`build/signoff/rect/`) and the run folders of `build/runs`; `-out FILE -img DIR`, `-commit C` for the runs of another commit, `-study FOLDER` for a study of another commit, `-noplot` |
| `bin/abers sim rect -bench vacheck` | the transistor-level deck at 953 MHz into 20 kOhm and 2 GHz into 5 kOhm, then the load-line model at the same P_rcv and load, within 5 %; `-bias sb` for `rect_sb` |
| `bin/abers sim rect -bench zin` | the differential input as R_p parallel C_p at the row points (sensitivity, -5 dBm, near the peak, at 953 MHz and 2 GHz), from the fundamental of the written waveforms, with R_p's power against the deck's P_rcv within 2 % (a study bench) |
| `bin/abers sim rect -bench lmatch` | a 50 Ohm source through an ideal balun and an L-match of inductor Q 10 and 30, designed at tt's sensitivity point: the available power for VDC = 0.6 V into 50 kOhm and the matching loss against the zin run's P_rcv (a study bench) |
| `bin/abers sim rect -bench pnp` | the kit's `pnpMPA` overlaid on each PMOS p+ region of the extracted netlist, with the kit's model and one scaled to the PMOS model's junction: the substrate current at every stress point and the stress, self-limit and 2 GHz peak figures beside the plain ones (extracted only, a study bench) |
| `bin/abers extract rect` | `signoff extract` of the layout, then the fingers merged into `build/merged/rect.spice`, the netlist that signoff judges; `-bias sb` for `rect_sb` |
| `bin/abers signoff rect` | `signoff run signoff/rect.toml`, its output and exit code passed through untouched; `-config FILE` for another configuration |
| `bin/abers signoff por` | `signoff run signoff/por.toml`, passed through the same way |
| `make size` | `abers size` into `cells/`, the committed views, with the sizing proof |
| `make size-sweep` | `abers size rect -sweep`, outside CI; run `make size cells` after it |
| `make size-por` | `abers size por` into `cells/`, with its proof |
| `make size-por-check` | the same into `build/size-por/`, which `.ci/run` runs |
| `make size-check` | `abers size rect -recheck`, which `.ci/run` runs |
| `make cells` | redraws `layout/*.mag`, `views/` and `xschem/*.sym`, the committed views, from `layout/*.tcl` and `cells/` |
| `make build` | builds every netlist, layout and view from source into `build/cells/`, `build/layout/` and `build/views/`, then `abers extract` for both blocks |
| `make views` | `make build` without the extraction |
| `make vacheck` | `abers sim rect -bench vacheck` at tt on the extracted netlist, which `.ci/run` runs; it fails with `model MISS` |
| `make loadline` | `abers views rect -fit` for both blocks from the study runs of the commit that the Makefile names, outside CI |
| `make lef-check` | both LEF sizes against the last `signoff run`, which `.ci/run` runs |
| `make datasheet` | both datasheets from the last full `signoff run`; `DATASHEET_DIR=build/datasheet` writes them elsewhere, as `.ci/run` does |
| `make mc` | `abers mc rect -n 30 -seed 11` and `abers mc por -n 30 -seed 11` on the schematic and the extracted netlist, outside CI |
| `make mc-long` | the same with 300 samples (`doc/mc-rect.md`, `doc/mc-por.md`) |
| `make crossings` | the leak bench, the latched leak at ff 85 C and `pce953` at the four crossings on both netlists, outside CI (`doc/crossings-rect.md`); it fails where a deck printed no figure |
| `make crossings-mend` | the mends of the hot leak tried on the schematic (five width pairs, a longer channel, the SB body) into `build/mend/` |
| `make prcv-probe` | `abers sim rect -bench prcv_probe` at tt on the committed cells, in `build/prcv_probe/` |
| `make iq-twin` | `abers sim por -bench iq` at tt in `build/iq_twin/`; it fails with `twin MISS` when the ramp and the DC current differ by more than 10 % |
| `make refs-mc` | `signoff sim signoff/por.toml refs --samples 30`, the reference study over mismatch |
| `make crossings-por` | the POR's trip, iq and lowrail benches at -40 C and 85 C and where the MOS corner crosses the resistor and bipolar corners, outside CI |
| `make por-floor` | `abers sim por -bench floor` at tt and at ss 85 C, outside CI; it fails where a figure moves by 10 mV or more |
| `make por-cell` | `abers size por -noproof` into `build/cells/` and `abers tile por` into `build/layout/`, the build of the POR's planted faults |
| `make por-trip-ext` | `make por-cell`, then the trip bench on the extracted netlist at tt; the command of the fault `por_no_pulldown_trip` |
| `make signoff-por` | `make build`, then `abers signoff por` |
| `make signoff` | `make build`, then `abers signoff rect` on the built files |
| `make test` | `tests/all.tcl` |
| `.ci/run` | the CI gate: tests, build, the size re-check, the POR's sizing with its proof, the short study at tt, the model check, sign-off of `rect` and of `por` (each must end OPEN or PASS), the LEF sizes, the datasheets into `build/datasheet/`, the pending list |

Signoff judges what `make build` has just written. The committed `cells/`,
`layout/`, `views/*.lef`, `views/*.va` and `xschem/*.sym` are readable views, and signoff's `rebuilt` check holds them equal
to the fresh build, so run `make size cells` and commit the result whenever you
change a source of them.

From the Magic console:

    lappend auto_path <clone>/tcl
    package require abers
    abers size rect -f 953e6 -rl 10k -stages 3 -bias ldcf

Runs go to `build/runs/<cell>-<bench>-<netlist>-<corner>-<index>-<commit>`.
The index is 0, or 1 for the short study, whose table and plots go to
`build/runs/<cell>-pce-study-<index>-<commit>`, or the draw `sNNnMM` of
`abers mc` (seed NN, MM samples), so that two seeds or two sample counts on
one commit never share a folder. Abers refuses to write into a run folder that
exists.

Magic writes each finger of a transistor as a device of its own, which makes
a transient several times slower than the schematic. `abers extract` joins
the fingers of each transistor into one device with `m` set to their count,
and `signoff/rect.toml` names that netlist as the extracted one of `rect` and
`rect_sb`. `doc/rect.md` gives the checks that it simulates like the fingers,
and the one way it differs, under mismatch.

## Repository

| folder | contents |
|---|---|
| `tcl/abers/` | the package (`abers.tcl` is the ensemble); `bin/abers` is the shell entry |
| `cells/` | SPICE netlist of each cell, written by `abers size` |
| `layout/` | Magic Tcl of the leaf cells and of the POR, the `.mag` files that it writes, and the KLayout Python of the POR's PCells and picture |
| `benches/` | ngspice decks |
| `views/` | LEF abstracts, the load-line tables and the Verilog-A models, written by `abers views` |
| `xschem/` | symbols written by `abers views` and the test schematic `rect_tb.sch` |
| `signoff/` | `rect.toml`, `por.toml`, the locked limits and `signoff/pending` |
| `doc/` | reports and the review table |
| `tests/` | tcltest files, cases and fixtures |
| `build/` | everything generated (ignored) |

Reports: `doc/rect.md` gives the block, its sign-off, discharge, PCE benches
and faults, `doc/sizing-rect.md` the hand equations against ngspice and the size sweep,
`doc/mc-rect.md` the mismatch spread, `doc/crossings-rect.md` the crossed
corners and the mends of the hot leak,
`doc/leaf-cells.md` the areas and sign-off of the leaf cells,
`doc/por.md` the power-on reset, its reference study, hand figures, rows,
crossings and limits,
`doc/design_review.rst` the findings of the design reviews and what covers
each, and `doc/perf.md` the run times.
