# Run times

Wall-clock times on this machine (2 cores), each from one run.

| what | time | run |
|---|---|---|
| `.ci/run` on a clean clone, empty HOME | 26 s | commit 6cf71a5: `make test` (112 passed, 0 failed) and `signoff run signoff/rect.toml` (SIGNOFF OPEN) |
| `signoff run signoff/rect.toml` | 16 s | commit 17e8a93: drc 14 s, lvs 2 s, pex 2 s for the four leaf cells |
| `abers size rect` (3 corners, 2 workers) | under 1 s | `make demo` on commit 6cf71a5 |

The budget of architecture section 6 is 60 minutes for `.ci/run` and 30
minutes for `signoff run`; the spec benches (issues 3 and 4) take most of it.
