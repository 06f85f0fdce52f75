# Run times

These are wall-clock times, each from one run. The machine has 8 cores; the
runs marked "2 cores" were held to two of them with `taskset -c 0,1`, as the
CI budget counts. The older runs were made on a machine of 2 cores.

| what | time | run |
|---|---|---|
| `.ci/run` on a clean clone, empty HOME, 2 cores | 37 min 57 s | commit 77a1a60: `make test` (1010 passed, 0 failed, 4 known misses), `make build` 14 s with the views of both blocks, `make size-check` 174 s, `make size-por-check` 3 s, `abers sim rect -bench pce -short -corners tt` 160 s, `make vacheck` 47 s, `signoff run signoff/rect.toml` 1448 s (SIGNOFF OPEN: drc 26 s, lvs 19 s, spec 1044 s, faults 403 s), `make lef-check` and `make datasheet` under 2 s, `signoff run signoff/por.toml` 323 s, last line `1019 passed, 0 failed`; the runs of the datasheets used cores 2 to 7 during its first 20 minutes |
| `abers views rect` and `-bias sb`, each into `views/` and `build/views/` | 2.7 s for the four | commit 443e5be: Magic's LEF, the Verilog-A model and OpenVAF (0.2 s a model), the symbol; the budget is 1 minute. The first model, with its table in arrays indexed in a loop, took OpenVAF 25 s a block |
| the whole study, `abers sim rect -bench pce -corners "tt ss ff" -netlist ext` and `-bias sb`, 3 workers each on 8 cores | about 43 min | commit 52a74ff, runs `rect-pce-ext-{tt,ss,ff}-0-52a74ff` and `rect_sb-pce-ext-{tt,ss,ff}-0-52a74ff`: 96 points a corner, the slowest the 50 kOhm curves at ss, whose lowest points run to their caps of 4,000 and 8,400 periods |
| `.ci/run` on a clean clone, empty HOME, 2 cores | 1 h 40 min 44 s | commit 2b9b934: set-up and `make test` 5 min 28 s (1189 passed, 0 failed), `make build` 27 s, `make size-check` 313 s, `make size-por-check` 7 s, `abers sim rect -bench pce -short -corners tt` 338 s, `make vacheck` 99 s, `signoff run signoff/rect.toml` 3142 s (SIGNOFF OPEN: drc 363 s, lvs 335 s, spec 2216 s, faults 924 s), `make lef-check` and `make datasheet` under 2 s, `signoff run signoff/por.toml` 1789 s, last line `1198 passed, 0 failed`. The rect sign-off took 2.2 times as long as on eb95247 with the same netlists and decks, so the host ran slower than on that day |
| `signoff run signoff/por.toml`, 2 cores | 29 min 49 s | the same run (SIGNOFF OPEN: spec 1274 s, faults 514 s), over the 5 minutes of the budget (`brief:budget:por_signoff`). Of the spec's 2474 s of run time the lowrail deck takes 1257 s (222, 369 and 584 s at ff, tt and ss at -40 C, where ngspice's DC sweeps fail gmin and source stepping and fall back on a transient), the trip bench 633 s over 39 runs (30 mismatch samples), the dip bench 408 s. A clean clone of 2b9b934 on cores 2 and 3, beside that `.ci/run`, took 30 min 32 s (spec 1312 s, faults 519 s) |
| `signoff run signoff/por.toml`, 2 cores | 14 min 19 s | `.ci/run` on a clean clone of commit eb95247, cores 0 and 1, which a second `.ci/run` shared (SIGNOFF OPEN: spec 605 s, faults 253 s), over the 5 minutes of the budget (`brief:budget:por_signoff`): the dip bench of the fall reset runs 19 transients a corner, and its two faults rebuild and extract the block |
| `signoff run signoff/por.toml`, 2 cores | 6 min 10 s | a clean clone of commit 64c19cf on cores 2 and 3 (SIGNOFF OPEN: spec 315 s, faults 54 s), over the 5 minutes of the budget (`brief:budget:por_signoff`): the rows are judged on the extracted netlist, where a trip run takes about twice the schematic's once the units and resistor bodies are merged (three times as long without), and the lowrail deck at -40 C takes 40 to 134 s a corner |
| `.ci/run` on a clean clone, empty HOME, 2 cores | 32 min 40 s | commit 881f385: `make test` (781 passed, 0 failed, 4 known misses), `make build` 8 s, `make size-check` 149 s, `make size-por-check` 3 s, `abers sim rect -bench pce -short -corners tt` 148 s, `signoff run signoff/rect.toml` 1448 s (SIGNOFF OPEN: drc 150 s, lvs 142 s, spec 1040 s, faults 407 s), `signoff run signoff/por.toml` 129 s, last line `787 passed, 0 failed` |
| `signoff run signoff/por.toml`, 2 cores | 2 min 9 s | the same run, within the 5 minutes of the budget (SIGNOFF OPEN: spec 116 s, faults 12 s): the lowrail deck adds 2 s a run at 27 C and 85 C and 17 to 40 s at -40 C, where ngspice's DC sweeps fall back on source stepping |
| `.ci/run` on a clean clone, empty HOME, 2 cores | 27 min 27 s | commit 00d8e96: `make test` (667 passed, 0 failed, 4 known misses), `make build` 7 s, `make size-check` 117 s, `make size-por-check` 2 s, `abers sim rect -bench pce -short -corners tt` 138 s, `signoff run signoff/rect.toml` 1249 s (SIGNOFF OPEN: drc 149 s, lvs and pex 128 s side by side, spec 900 s, faults 348 s), `signoff run signoff/por.toml` 74 s (SIGNOFF OPEN: spec 67 s, faults 7 s), last line `673 passed, 0 failed`; no other run on the machine |
| `signoff run signoff/por.toml`, 2 cores | 1 min 16 s | commit 618a09a, within the 5 minutes of the budget: the trip, iq and stress decks at tt, ss and ff, the trip deck over 30 samples at tt and at -40 C and 85 C at each corner, and the fault `iq_rail_cap` |
| POR decks, one run each on one core | trip 3.0 s, iq 0.7 s, iq_ramp 4.3 s, por_stress 8.9 s of ngspice and 3.7 s of post, refs under 1 s, slowramp about 2 s (a bench since replaced by lowrail) | tt, commit de5f1f6 (test writers' runs) and 3316b76 |
| `.ci/run` on a clean clone, empty HOME, 2 cores | 34 min 12 s | commit de5f1f6: `make test` (391 passed, 0 failed, 2 known misses), `make build` 9 s, `make size-check` 147 s, `abers sim rect -bench pce -short -corners tt` 155 s, `signoff run signoff/rect.toml` 1687 s (SIGNOFF OPEN: drc 159 s, lvs 13 s and pex 12 s side by side, spec 1174 s, faults 512 s), last line `395 passed, 0 failed`; probe runs and three test writers' ngspice runs used cores 2 to 7 throughout, which slowed the spec decks against the run of commit 8304ff2 |
| `.ci/run` on a clean clone, empty HOME, 2 cores | 30 min 24 s | commit 8304ff2: `make test` (391 passed, 0 failed, 2 known misses), `make build` 6 s, `make size-check` 132 s, `abers sim rect -bench pce -short -corners tt` 142 s, `signoff run signoff/rect.toml` 1498 s (SIGNOFF OPEN: drc 160 s, lvs and pex 148 s side by side, spec 993 s, faults 505 s), last line `395 passed, 0 failed`; `abers sim rect -bench timestep` and probe decks ran on cores 2 to 6 throughout |
| `signoff run signoff/rect.toml`, 2 cores | 24 min 58 s | the same run, within the 30 minutes of the budget. Against commit 8970dfd the spec decks took 71 s more and the faults 179 s more: the tenth-width PMOS runs `pce953` and `pce2g` again under the rule of two ratios, and `prcv_peak` runs the new 50 kOhm point |
| `signoff run signoff/rect.toml`, cores 2 to 7 of 8 | 12 min 52 s | commit 569c8b0 (SIGNOFF OPEN: spec 353 s, faults 419 s); other runs on cores 0 and 1 |
| spec decks of that run, three corners each, against the CI run of commit 3711142 on 8 cores | `pce953` 7,350 periods in 374 s (6,360 in 305 s), `pce2g` 1,144 in 56 s (1,014 in 45 s), `sens50k` 24,300 in 768 s (20,550 in 617 s), `stress` 4,177 in 156 s (3,559 in 124 s), `selflimit` 4,770 in 184 s (4,170 in 142 s), `sbgain` 3,543 in 365 s (5,325 in 501 s) | periods counted from the window lines of `build/signoff/rect/spec/<deck>/<corner>/run.log` (a stress period counts one), time from the deck's start to its log's last write |
| `abers sim rect -bench settle50k -corners ss -netlist ext` | 9 min 55 s of CPU | run `rect-settle50k-ext-ss-0-725977e` (five points, two of 6,000 periods) |
| `abers sim rect -bench prcv_probe -corners "tt ss ff"`, both netlists | 32 to 74 s of CPU a run | runs `rect-prcv_probe-{sch,ext}-{tt,ss,ff}-0-78707de` |
| `.ci/run` on a clean clone, empty HOME, 2 cores | 25 min 32 s | commit 8970dfd: `make test` (369 passed, 0 failed, 2 known misses), `make build` 8 s, `make size-check` 120 s, `abers sim rect -bench pce -short -corners tt` 122 s, `signoff run signoff/rect.toml` 1248 s (SIGNOFF OPEN: drc 112 s, lvs 107 s and pex 106 s side by side, spec 922 s with the stretch row of ff at 85 C, faults 326 s), last line `373 passed, 0 failed`; no other run on the machine |
| `signoff run signoff/rect.toml`, 2 cores | 20 min 48 s | the same run, within the 30 minutes of the budget |
| `.ci/run` on a clean clone, empty HOME, 2 cores | 23 min 47 s | commit 857e344: `make test` (368 passed, 0 failed, 2 known misses), `make build` 9 s, `make size-check` 115 s, the short study 118 s, `signoff run` 1145 s (drc 110 s, lvs and pex 14 s, spec 815 s, faults 330 s), last line `372 passed, 0 failed`; a short study and test files ran on cores 2 to 7 at times |
| `.ci/run` on a clean clone, empty HOME, 2 cores | 25 min 28 s | commit fa83bc7: `make test` (328 passed, 0 failed, 2 known misses), `make build` 8 s, `make size-check` 143 s, `abers sim rect -bench pce -short -corners tt` 141 s, `signoff run signoff/rect.toml` 1198 s (SIGNOFF OPEN: drc 112 s, lvs and pex 20 s, spec 864 s, faults 332 s), last line `332 passed, 0 failed`; other runs held to the other six cores throughout |
| `signoff run signoff/rect.toml`, 2 cores | 19 min 58 s | the same run, within the 30 minutes of the budget. Its DRC took 112 s against 211 to 288 s in the 2-core runs below, and the short study 141 s against 217 to 225 s, so part of the gain is the host rather than the design |
| `.ci/run` on a clean clone, empty HOME, cores 2 to 7 | 15 min 6 s | commit 053e47a, last line `335 passed, 0 failed`, signoff run 645 s (SIGNOFF OPEN) |
| `abers mc rect -n 300 -seed 13`, extracted, 2 cores | 41 s | commit fdb1391, run `rect-leak-ext-tt-s13n300-fdb1391` (300 samples and one corner run of `signoff sim`, then the table and the histogram) |
| `make crossings`, 4 workers on 8 cores that other runs shared | 8 min 20 s | commit fdb1391: the leak bench at the four crossings and the latched leak at ff 85 C on both netlists, then `pce953` one crossing at a time on both (`doc/crossings-rect.md`) |
| `make crossings-mend`, 4 workers on 8 cores that other runs shared | 17 min 55 s | commit 0971bc7: five width pairs with the leak bench at ff and ff 85 C and `pce953` at tt, ss, ff and ss -40 C, a longer channel and the SB body, all on the schematic |
| `make size` with the sizing proof, 5 workers on 6 cores | 5 min 56 s | commit 1e522db, the same figures as the run below |
| `make size` with the sizing proof, 3 workers on 8 cores that other runs shared | 9 min 53 s | commit 97ab724, the eleven proof runs `build/runs/*-{cinac,cintran,stages,cc_half,cc_double}-sch-*-0-97ab724`; the longest are the `pce953` runs at ss with Cc doubled and four stages, with their cap of 2,000 periods |
| `make size-sweep`, 7 workers on 8 cores that other runs shared | 26 min | commit 0951525: 96 operating points, 64 runs of `pce953` at ss and `leak` at ff, then one batch of 7 runs of `sens50k` at ff |
| `make size-check`, 8 cores that other runs shared | 2 min 9 s | commit 97ab724, run `rect-recheck-sch-ss-0-97ab724` |
| `signoff run signoff/rect.toml`, 8 cores that other runs shared | 12 min 51 s | commit 97ab724 (SIGNOFF OPEN: spec 463 s, faults 308 s) |
| `.ci/run` on a clean clone, empty HOME, 2 cores | 37 min 45 s | commit 50be6c5: `make test` (283 passed, 0 failed, 2 known misses), `make build` 8 s, `abers sim rect -bench pce -short -corners tt` 217 s, `signoff run signoff/rect.toml` 2001 s (SIGNOFF OPEN: drc 288 s, lvs 186 s and pex 185 s, run side by side; spec 1416 s; faults 583 s), last line `286 passed, 0 failed`; six `abers sim` runs of `sens50k` shared the other six cores during its first 15 minutes |
| `signoff run signoff/rect.toml`, 2 cores | 33 min 21 s | the same run, over the 30 minutes of the budget (then the pending row `brief:budget:signoff_run`) |
| `.ci/run` on a clean clone, empty HOME, 2 cores | 37 min 49 s | commit fbe2341: `make test` (280 passed, 0 failed, 2 known misses), `make build` 12 s, `abers sim rect -bench pce -short -corners tt` 225 s, `signoff run signoff/rect.toml` 1988 s (SIGNOFF OPEN: drc 211 s, lvs and pex 201 s, run side by side; spec 1537 s with six decks at three corners and 30 leak samples; faults 449 s), last line `283 passed, 0 failed` |
| `signoff run signoff/rect.toml`, 2 cores | 33 min 8 s | the same run, over the 30 minutes of the budget |
| spec decks of that run, one corner each | stress 57 to 68 s, selflimit 62 to 73 s, sbgain 244 to 276 s, sens50k 383 to 421 s, pce953 163 to 242 s, pce2g 17 to 20 s | `build/signoff/rect/spec/<deck>/<corner>` of the run above, from the deck's start to its log's last write, two decks at a time |
| `benches/sens50k.sp` with aimed points, extracted, one corner | 269 s tt, 409 s ss, 310 s ff (7, 8 and 9 points; 988 s for the three, against 1191 s with steps of 6 %) | `build/signoff/rect/spec/sens50k/<corner>` of the 50be6c5 run above, against those of the fbe2341 run, from the deck's start to its log's last write, two decks at a time |
| `.ci/run` on a clean clone, empty HOME, 2 cores | 29 min 22 s | commit 5d7f20a: `make test` (235 passed, 0 failed, 2 known misses), `make build` 8 s, `abers sim rect -bench pce -short -corners tt` on both netlists 185 s, `signoff run signoff/rect.toml` 1556 s (SIGNOFF OPEN: drc 218 s, lvs 158 s and pex 157 s, run side by side; spec 1072 s with the three PCE decks at three corners and 30 leak samples; faults 484 s for nine faults), last line `238 passed, 0 failed` |
| `signoff run signoff/rect.toml`, 2 cores | 25 min 56 s | the same run; the budget is 30 minutes |
| one settled point, 953 MHz into 10 kOhm, extracted, tt | 7.0 s (140 periods) continued, 7.5 s (150 periods) from zero | `abers sim rect -bench cold`, run `rect-cold-ext-tt-0-5d7f20a`, 0.0503 CPU s a period at T/100 (`doc/rect.md`) |
| `benches/pce2g.sp`, extracted, one corner | 146 to 180 s with Magic's fingers, 18 to 22 s merged | six runs on 8 cores shared with other runs, made before commit 5d7f20a by a probe that is not in the repository; the figures agree to seven digits (`doc/rect.md`) |
| `.ci/run` on a clean clone, empty HOME | 76 s | commit 57fa65f: `make test` (183 passed, 0 failed, 2 known misses), `make build` 4 s, `signoff run signoff/rect.toml` 62 s (SIGNOFF OPEN, drc 17 s, lvs 4 s, pex 4 s, spec 9 s with 30 mismatch samples, faults 44 s for six faults), last line `185 passed, 0 failed` |
| `signoff run signoff/rect.toml` | 60 s | commit 81a6217, the same checks |
| `abers sim rect -bench leak -corners "tt ss ff"` (8 runs on 2 workers, both netlists, with `signoff extract`) | 6.1 s | runs `build/runs/rect-leak-*-57fa65f-dirty` (a change to this file only) |
| `.ci/run` on a clean clone, empty HOME | 14 s | commit 64f5983: `make test` (125 passed, 0 failed, 2 known misses), `make build` 1 s, `signoff run signoff/rect.toml` 9 s (SIGNOFF OPEN, drc 9 s, lvs 1 s, pex 1 s, rebuilt 12 of 12), last line `127 passed, 0 failed` |
| `.ci/run` on a clean clone, empty HOME | 20 s | commit 704e34c, before `make build` and `rebuilt` joined the gate |
| `make demo` (`abers size rect`, 3 corners, 2 workers) | 0.58 s | commit 790c97e, runs `build/runs/rect-devop-sch-{tt,ss,ff}-0-790c97e` |
| one point of `benches/probe_m5dbm.sp` (600 periods at 953 MHz, ss, schematic) | 14 to 16 s | runs `build/runs/rect-probe_m5dbm-sch-ss-{0..7}-e4be4f7-dirty` |

The budget is 60 minutes for `.ci/run` and 30 minutes for `signoff run` on
2 cores. The spec decks take most of it: the
50 kOhm deck needs 600 to 2,250 periods a point (6 to 9 points a corner with
aimed points), `sbgain` simulates both blocks in every period, and
the two faults of the tenth-width PMOS run the 953 MHz and 2 GHz decks again
at three corners.

The settling rule of two ratios (commit 569c8b0) needs four windows a point
where one ratio needed three, and more where the ratio creeps up. Over the
spec decks other than `sbgain` it added 16 % of simulated periods (41,741
against 35,653 at three corners, of which 318 are the new 2 GHz stress
points). `sbgain` driving both blocks in one pass simulates 3,543 periods of
both where its two curves took 5,325, a third less. The spec decks' time
rose by 10 % in all (1,903 s against 1,733 s, summed over decks and
corners). The 50 kOhm point added to `prcv_probe` costs about 20 s of the
fault `prcv_peak`, which runs it at tt on the schematic (32 s in all,
run `rect-prcv_probe-sch-tt-0-78707de`).
Merging the fingers of the extracted netlist is what brings the run within
the budget; with Magic's netlist as it is written, the spec decks alone would
take about eight times as long.
