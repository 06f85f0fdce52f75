# Run times

Wall-clock times on this machine (2 cores), each from one run.

| what | time | run |
|---|---|---|
| `.ci/run` on a clean clone, empty HOME | 20 s | commit 704e34c: `make test` (111 passed, 0 failed, 2 known misses), `signoff run signoff/rect.toml` (SIGNOFF OPEN; drc 13 s, lvs 2 s, pex 2 s), last line `112 passed, 0 failed` |
| `signoff run signoff/rect.toml` | 16 s | commit 17e8a93: drc 14 s, lvs 2 s, pex 2 s for the four leaf cells |
| `make demo` (`abers size rect`, 3 corners, 2 workers) | 0.58 s | commit 790c97e, runs `build/runs/rect-devop-sch-{tt,ss,ff}-0-790c97e` |

The budget of architecture section 6 is 60 minutes for `.ci/run` and 30
minutes for `signoff run`; the spec benches (issues 3 and 4) take most of it.
