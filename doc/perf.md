# Run times

These are wall-clock times on this machine (2 cores), each from one run.

| what | time | run |
|---|---|---|
| `.ci/run` on a clean clone, empty HOME | 76 s | commit 57fa65f: `make test` (183 passed, 0 failed, 2 known misses), `make build` 4 s, `signoff run signoff/rect.toml` 62 s (SIGNOFF OPEN, drc 17 s, lvs 4 s, pex 4 s, spec 9 s with 30 mismatch samples, faults 44 s for six faults), last line `185 passed, 0 failed` |
| `signoff run signoff/rect.toml` | 60 s | commit 81a6217, the same checks |
| `abers sim rect -bench leak -corners "tt ss ff"` (8 runs on 2 workers, both netlists, with `signoff extract`) | 6.1 s | runs `build/runs/rect-leak-*-57fa65f-dirty` (a change to this file only) |
| `.ci/run` on a clean clone, empty HOME | 14 s | commit 64f5983: `make test` (125 passed, 0 failed, 2 known misses), `make build` 1 s, `signoff run signoff/rect.toml` 9 s (SIGNOFF OPEN, drc 9 s, lvs 1 s, pex 1 s, rebuilt 12 of 12), last line `127 passed, 0 failed` |
| `.ci/run` on a clean clone, empty HOME | 20 s | commit 704e34c, before `make build` and `rebuilt` joined the gate |
| `make demo` (`abers size rect`, 3 corners, 2 workers) | 0.58 s | commit 790c97e, runs `build/runs/rect-devop-sch-{tt,ss,ff}-0-790c97e` |
| one point of `benches/probe_m5dbm.sp` (600 periods at 953 MHz, ss, schematic) | 14 to 16 s | runs `build/runs/rect-probe_m5dbm-sch-ss-{0..7}-e4be4f7-dirty` |

The budget of architecture section 6 is 60 minutes for `.ci/run` and 30
minutes for `signoff run`. The spec benches (issues 3 and 4) will take most of
it.
