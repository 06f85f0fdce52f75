# The rectifier where the corners cross

The locked corners of the specification move the MOS and MIM models
together at 27 C: slow MOS with the largest MIM capacitance (ss, `cap_wcs`)
and fast MOS with the smallest (ff, `cap_bcs`). On a wafer the two move
independently, and a tag sees more than 27 C. `make crossings` runs the leak
bench and the `pce953` deck of the sign-off on both netlists at four
crossings, which `abers sim` knows by name and runs only when you name them:

| crossing | MOS | MIM | temperature |
|---|---|---|---|
| `ss_bcs` | `mos_ss` | `cap_bcs` | 27 C |
| `ff_wcs` | `mos_ff` | `cap_wcs` | 27 C |
| `ss_m40` | `mos_ss` | `cap_wcs` | -40 C |
| `ff_85` | `mos_ff` | `cap_bcs` | 85 C |

    make crossings                                               # after make build
    bin/abers sim rect -bench leak -corners "ss_bcs ff_85" -netlist ext

The crossings never become `[[corner]]` entries of `signoff/rect.toml`,
because signoff would then run every locked row there. A case that misses is
kept instead as a row limited to its corner and temperature.

## Results

`make crossings` on commit fdb1391, with the committed sizes (NMOS 35 um,
PMOS 56 um, 5 fingers). The `pce953` deck runs each crossing alone, so the
figures of a deck that printed one and not the other are read from its
`stdout.log`. The discharge is at 1.0 V with RF off (limit 200 nA), PCE is
the peak at 953 MHz into 10 kOhm (limit 30 %), and VDC is at -5 dBm (limit
0.8 V).

| crossing | discharge, sch / ext (nA) | peak PCE, sch / ext (%) | VDC at -5 dBm, sch / ext (V) | verdict |
|---|---|---|---|---|
| `ss_bcs` | 1.113 / 1.113 | 76.36 / 76.25 | 0.9588 / 0.9689 | met |
| `ff_wcs` | 103.1 / 103.1 | no peak (72.03) / no peak (71.84) | 1.177 / 1.185 | met where measured; `miss:crossing:ff_wcs_pce_peak` |
| `ss_m40` | 0.01398 / 0.01393 | 77.93 / 77.83 | 0.9273 / no figure | met where measured; `miss:crossing:ss_m40_vdc_ext` |
| `ff_85` | **749.7 / 749.7** | no peak (69.54) / 69.87 | 1.245 / 1.242 | the discharge misses; the row `discharge_1v0_ff_85c` |

The runs are `build/runs/rect-leak-{sch,ext}-<crossing>-0-fdb1391` and
`rect-pce953-{sch,ext}-<crossing>-0-fdb1391`. For comparison, the locked ff
corner gives 103.1 nA and ss gives 0.9736 V of VDC on the schematic
(`doc/sizing-rect.md`).

"No peak" means that the best point of the deck's grid of amplitudes was its
lowest (0.42 V), so the deck prints no peak. The PCE of that settled point
is given in parentheses: the peak lies at lower power and is at least that
high, far over the 30 % limit. At ss and -40 C on the extracted netlist the
first point of the bracket search for -5 dBm (0.36 V of amplitude, -9.06 dBm)
was still falling at the deck's cap of 600 periods (0.3926 V, about 0.5 mV a
window), so the deck prints no VDC; the schematic settles there and gives
0.9273 V. Both are limits of the deck at crossings it was not planned for,
and both stand on `signoff/pending`. A probe that added a seventh grid point
at 0.357 V found the peaks at `ff_wcs` and `ff_85` (72.93 and 69.94 % on the
schematic) but left that point unsettled at `ss_m40` on the schematic, so the
deck was not changed (runs `rect-pce953-{sch,ext}-*-0-b8b0c1d-dirty`, made on
a copy with the grid edited).

The MIM crossings move little. With the smaller MIM at ss, VDC falls by
0.015 V from the locked ss corner on the schematic. With the larger MIM at
ff, VDC stays within 0.01 V of the locked ff corner, and the best grid point
lies 1 point under the locked corner's peak. The
cold end keeps 16 % of VDC over the row. The hot end is the one case that
misses.

## The hot leak

At ff and 85 C the block draws 749.7 nA from its output, 7.3 times its
103.1 nA at 27 C and 3.7 times the 200 nA limit. Subthreshold leakage of the
stage transistors rises with temperature, and the wide devices that give
the block its VDC at ss carry it. Note that the leak bench's operating point
is the unstable balanced point of the cross-coupled cells
(`miss:bench:leak_balanced_point`). Started latched, the state that the
cells rest in, the block draws 203.3 nA on the schematic and 203.2 nA
extracted at ff and 85 C (`abers sim rect -bench latch -corners ff_85`,
runs `rect-latch-{sch,ext}-ff_85-0-fdb1391`), which is still 1.6 % over
the limit.

The case is kept as the stretch row `discharge_1v0_ff_85c` of
`signoff/rect.toml` (`corners = ["ff"]`, `at = {temp = 85}`, 200 nA), which
`signoff run` prints with the locked rows and which gates nothing, because
the specification fixes 27 C.

### Mends tried

`make crossings-mend` sizes each candidate with `abers size -noproof` into
`build/mend/` and runs the leak bench and `pce953` on the schematic. It ran
on commit 0971bc7 with five width pairs, a longer channel and the SB body;
the committed sizes and 11/18 um ran with the same commands on the same
commit, and the target now lists all seven pairs. Each width pair sets its
own Cc by the rule of `doc/sizing-rect.md` (600.2 fF for every pair below
the committed one).

| NMOS / PMOS (um) | L (um) | discharge ff, 27 C / 85 C (nA) | peak PCE tt / ss / ff (%) | VDC ss, 27 C / -40 C (V) | PCE at tt against the committed |
|---|---|---|---|---|---|
| 35 / 56 (committed) | 0.13 | 103.1 / **749.7** | 74.55 / 75.97 / 73.02 | 0.9736 / 0.9273 | |
| 20 / 32 | 0.13 | 52.43 / **383.5** | 72.38 / 72.73 / 71.25 | 0.9039 / 0.8575 | -2.17 points |
| 15 / 24 | 0.13 | 37.59 / **275.2** | 70.61 / 70.50 / 69.64 | 0.8781 / 0.8399 | -3.94 points |
| 12 / 20 | 0.13 | 29.77 / **217.8** | 68.90 / 68.08 / 68.33 | 0.8414 / 0.8126 | -5.65 points |
| 11 / 18 | 0.13 | 26.85 / 196.4 | 68.00 / 66.81 / 68.16 | 0.8330 / 0.8017 | -6.55 points |
| 10 / 16 | 0.13 | 23.99 / 175.3 | 66.88 / 65.26 / 67.46 | 0.8364 / **0.7933** | -7.67 points |
| 8 / 13 | 0.13 | 19.05 / 138.9 | 64.64 / 62.11 / 65.71 | 0.8022 / no figure | -9.91 points |
| 35 / 56 | 0.18 | 129.0 / **992.4** | | | |
| 35 / 56, SB body | 0.13 | 65.36 / **499.9** | | | |

Misses are in bold. The runs are
`build/mend/w<NMOS>-<PMOS>/runs/rect-{leak,pce953}-sch-<corner>-0-0971bc7`,
`build/mend/l0.18u/runs/rect-leak-sch-*-0-0971bc7` and
`build/mend/sb/runs/rect_sb-leak-sch-*-0-0971bc7`. At 8/13 um the bracket
search at -40 C did not settle its first point, so the deck printed no VDC.

A longer channel draws more, not less: L = 0.18 um raises the hot figure to
992.4 nA at the same width, most likely because the threshold of the kit's
shortest devices is raised by their halo implants (a reverse short-channel
effect). The SB body, the reference
variant, takes a third off the LDCF figure and still misses.

Narrower devices are the only mend that meets the row, and the two
temperature ends bound the width from both sides. With the PMOS at 1.6
times the NMOS, the discharge at 85 C wants NMOS 11 um or less, and VDC at ss
and -40 C wants 11 um or more. At
11/18 um both hold on the schematic, by 1.8 % and 0.2 %. That mend costs 6.55
points of peak PCE at tt and 9.16 at ss, and it leaves the binding VDC row at
27 C with 4 % over 0.8 V at ss in place of 22 %. Extraction and mismatch
(a sigma of 1 % on the discharge at tt, `doc/mc-rect.md`) would take either
end over. The committed sizes are therefore kept, and the case stays on
`signoff/pending` as `miss:spec:discharge_1v0_ff_85c` with these attempts,
for the specification's owner to decide whether 85 C binds. A leak bench that
measured the latched state would leave the committed block 1.6 % over. If
the latched figure falls with width as the bench's figure does, a cut of
a few percent in width would close that gap; that has not been run.
