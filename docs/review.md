# Review table: the design review's findings and what covers each

One row per finding of the design review of the plan (`design-review.md`
beside the architecture, ids O1 to B4). "Covered" names the test or run that
shows the fix; "open" names the part that will cover it and its row on
`signoff/pending`. State at the end of issue 2 (leaf cells and `abers size`).

| id | finding, in short | state | covered by, or the part that will cover it |
|---|---|---|---|
| O1 | a deck that loops over loads prints `vdc_m5dbm_v` for 2 kOhm too, where the row cannot pass | open | spec decks `pce953`, `pce2g`, `sens50k`, one frequency and one load each (issue 4); `brief:bench:pce953`, `brief:bench:pce2g`, `brief:bench:sens50k` |
| O2 | run folders collide | covered for `abers size` | `tests/spice.test` spice-run-name, spice-run-name-bad, spice-folder-exists (an existing folder is refused and left as it was); `tests/e2e.test` e2e-refuse; `-bias sb` runs are named `rect_sb-...`, so the two variants never share a folder. The sch/ext pair comes with `abers sim` (issue 3, `brief:cmd:sim`) |
| O3 | C_in read from the op's intrinsic `cgs` alone, 3.4x low | covered in part | `abers size` sums `cgs + cgsol` (`tests/size.test` size-eq221-cin, size-cin-hand, size-cx); the comparison with the fundamental of the transient input current and the all-off sum against AC is open (issue 5, `brief:size:cin_vs_sim`) |
| O4, L5 | PMOS body short not drawable; a no-op low in the chain | covered in part | the stage cell draws the PMOS NWell as a net of its own, strapped to LO (`stage_ldcf`) or HI (`stage_sb`), and the NMOS pair in an isolated PWell on nBuLay with its ring on HI: `signoff run signoff/rect.toml` lvs, 4 devices and 4 ports of each (docs/leaf-cells.md). The S6 fault and the listed misses in S1, S2, S4 are open (issue 3, `brief:fault:s6_body_to_vss`) |
| O5, L3, B5 | POR cannot survive or simulate the rail | open | the POR block, its benches and `signoff/por.toml` with `cornerMOShv`, `cornerHBT`, `cornerRES` (`brief:por:*`); the rail limiter of the top tile (`brief:release:top_tile`) |
| L1 | stress figure undefined | open | bench `stress` (issue 4, `rect:spec:stress`, `brief:bench:stress`) |
| L2 | settling test accepts unsettled points | open | the three-window geometric rule in the spec decks, tested on a synthetic exponential (issue 4) |
| L4 | peak and bisection do not check brackets | open | the peak and bisection rules with their tests (issue 4) |
| B1 | sign-off cannot fit 30 min | open | measured so far: the leaf cells' drc, lvs and pex take 16 s of `signoff run` on commit 17e8a93 (docs/perf.md); the spec decks' point counts are budgeted in issue 4 |
| B2 | faults re-run whole PCE sweeps | open | the body short judged on `discharge_1v0`, an op (issue 3); only the tenth-width PMOS runs the PCE rows (issue 4) |
| B3 | `.ci/run` over budget | covered for now | CI runs `make test` and one `signoff run`; no `sim -short` and no size sweep in CI; `.ci/run` took 20 s on a clean clone of commit 704e34c (docs/perf.md). `sim -short` at tt on the two binding curves joins in issue 4 |
| B4 | 50 kOhm cap and settling test cannot both hold | open | 500-period windows and a 4,000-period cap at 50 kOhm (issue 4, `brief:bench:sens50k`) |
