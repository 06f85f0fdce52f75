# Mismatch of the rectifier

The rectifier's mismatch row is `discharge_1v0_mc`: the current that `rect`
draws from its output held at 1.0 V with RF off (the leak bench,
`benches/leak.sp`), at tt and 27 C, in every one of 30 mismatch samples, at
most 200 nA. `signoff run` draws those 30 samples on every CI run and judges
the row. `abers mc` draws more samples, or other seeds, through the same
command and adds what a designer reads off a Monte Carlo run: the spread of
each figure, the samples at its ends and a histogram against the limit.

## Running it

    bin/abers mc rect -n 30 -seed 11                # extracted netlist
    bin/abers mc rect -n 30 -seed 11 -netlist sch   # schematic
    make mc                                         # both, after make build
    make mc-long                                    # both with 300 samples

`abers mc` runs `signoff sim signoff/rect.toml leak --samples N --seed S
--corner tt --out RUN/signoff` (with `--schematic` for `-netlist sch`) from the
project's root and draws no sample of its own. The corner is the one that the
sampled row names, tt. It then reads every sample's `run.log` and checks
signoff's `spec/values.csv` against it, figure by figure. You need `make
build` first for the extracted netlist, because signoff judges
`build/merged/rect.spice`.

The run folder is `build/runs/rect-leak-<sch|ext>-tt-s<seed>n<count>-<commit>`,
so that two seeds, or 30 and 300 samples, on one commit never share a folder.
It holds:

| file | contents |
|---|---|
| `mc.csv` | one row per sample: seed, index, signoff's label, `ran` or `failed`, every figure, the reason of a failure |
| `mc.txt` | the table that `abers mc` prints |
| `hist_<figure>.png` | the histogram of each figure that a row limits, with the limit marked, or named with its distance in sigma where it lies off the scale |
| `signoff.cmd`, `signoff.out` | signoff's command line and output |
| `signoff/spec/` | signoff's sample folders, `values.csv` and `table.md` |

Sigma is the sample standard deviation (n - 1). Of two equal extremes the
first sample keeps the place. A sample whose folder or log is missing, whose
log holds an ngspice error or a figure that does not parse, or that printed no
figure of the row, is a failed sample: it keeps its row in `mc.csv`, it is
left out of the statistics, and `abers mc` exits 1 after writing its files.
The verdict on the row is signoff's own line, quoted. The sigma is compared
with the one that signoff prints to three digits, and a difference of more
than half a step in the third digit also fails the command.

Signoff labels sample i of seed S as S x 10000 + i (seed 11, sample 1:
110001), so a draw holds at most 9999 samples.

## Results

`make mc-long` on commit fdb1391 (the sizes of `cells/sizes.txt`, NMOS 35 um,
PMOS 56 um, 5 fingers), and `make mc` on the same commit:

| netlist | seed | samples | failed | mean (nA) | sigma (nA) | least (nA), sample | greatest (nA), sample | limit (nA) | signoff | run |
|---|---|---|---|---|---|---|---|---|---|---|
| schematic | 11 | 300 | 0 | 15.06 | 0.1483 | 14.64, 63 | 15.44, 130 | 200 | met | `rect-leak-sch-tt-s11n300-fdb1391` |
| extracted | 11 | 300 | 0 | 15.06 | 0.1504 | 14.53, 251 | 15.60, 297 | 200 | met | `rect-leak-ext-tt-s11n300-fdb1391` |
| schematic | 11 | 30 | 0 | 15.05 | 0.1555 | 14.74, 16 | 15.26, 22 | 200 | met | `rect-leak-sch-tt-s11n30-fdb1391` |
| extracted | 11 | 30 | 0 | 15.06 | 0.1573 | 14.73, 9 | 15.43, 24 | 200 | met | `rect-leak-ext-tt-s11n30-fdb1391` |

Signoff's sigma agreed with every one of these to its three digits (0.148,
0.15, 0.156 and 0.157 nA). Its verdict on the extracted 300-sample run was
"met: 15.59587 nA (at most 200) at tt sample 110297; 300 values from 14.526 to
15.596".

The spread is small: sigma is 1.0 % of the mean, and the greatest of 300
samples lies 0.54 nA over the mean, against a limit 185 nA away. The
schematic and the extracted netlist give the same mean, and their sigmas
differ by 1.4 %. The process corners move the figure far more than mismatch
does (1.113 nA at ss, 103.1 nA at ff, `doc/sizing-rect.md`), so the row that
binds the discharge is `discharge_1v0` at ff, not this one.

The `mc.csv` of the two 30-sample runs are copied from their run folders into
`doc/mc/rect-leak-sch-tt-s11n30.csv` and `doc/mc/rect-leak-ext-tt-s11n30.csv`,
and the histograms of the two 300-sample runs into `doc/img/`:

![schematic, 300 samples](img/mc-rect-leak-sch-s11n300.png)

![extracted, 300 samples](img/mc-rect-leak-ext-s11n300.png)

## What the analysis is checked against

The statistics are held to a hand calculation in `tests/mc.test`: three samples
of 14, 15 and 17 nA (`tests/cases/mc/draw3`) give a mean of 46/3 and a sigma of
sqrt(7/3) = 1.5275 nA, and tcllib's `math::statistics::stdev` on the
`mc.csv` that `abers mc` writes gives the same sigma. Least and greatest are
tested on unequal values in both orders and on a tie. A garbled, a missing and
an erroring sample each fail the command, and so do a garbled, an unlike or a
foreign line of `values.csv`. On real draws the sigma is held to signoff's own
on every run, as above.

Note that signoff's `values.csv` holds no sample of a row once one sample of
that row printed no figure. `abers mc` therefore takes each sample's figures
from its `run.log` and checks `values.csv` against them where it holds them
(`miss:tool:mc_values_csv` in `signoff/pending`).
