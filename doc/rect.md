# The rectifier block

`rect` is the three-stage, double-rail DDCCB rectifier of the tag, with the
PMOS bodies on LDCF bias. `rect_sb` is the same block with source-to-body
bias, the reference variant. Both are six stage cells in series from VSS to
VDD, with VMID after the third. Each cell's X node has its own Cc to RFP and
its Y node its own Cc to RFN, and one Cs sits across VDD and VSS (thesis
"Ultra low power CMOS rectifier design for RF energy harvesting systems using
self-body-biasing techniques", sections 3.2 and 3.4). The load is the
testbench's, never the block's.

| port | layer | what it is |
|---|---|---|
| RFP | Metal5 | RF input, the bottom plates of the six X-side Cc |
| RFN | Metal5 | RF input, the bottom plates of the six Y-side Cc |
| VDD | Metal3 | output, HI of the last stage and the top plate of Cs |
| VMID | Metal3 | midpoint of the chain, between the third and fourth stage |
| VSS | Metal3 | lowest node and the p-substrate, LO of the first stage and the bottom plate of Cs |

VDC is V(VDD) - V(VSS).

## How the block is drawn

`abers tile rect -stages 3` (and `-bias sb`) draws the block in Magic from
the leaf cells of `doc/leaf-cells.md`. You can run it in the Magic console, or
from tclsh, which starts `magic -dnull -noconsole` with the kit's magicrc. The
drawing code is `layout/rect.tcl`, and every spacing in it names the rule
that sets it.

- The stage cells are stacked in one column, S1 at the bottom on VSS. Each
  cell's HI rail abuts the next cell's LO rail on Metal3, so the DC chain
  needs no wire of its own.
- The X-side Cc form a column on the left and the Y-side Cc a column on the
  right, one pair beside each stage. X and Y are tapped from the stage's
  Metal4 trunks through Via4 and TopVia1 and run on TopMetal1 to the top
  plates (`PLUS`). The bottom plates (`MINUS`, Metal5) sit on the RF feeds, so
  the larger plate parasitic loads the driven side.
- Metal5 spines 4 um wide join the bottom plates into RFP and RFN.
- A Metal3 trunk on the left joins the LO rail of S1 to the bottom plate of
  Cs, which sits above the column. A strip of substrate ties under the trunk
  sets the p-substrate to VSS. The top plate of Cs joins the HI rail of the
  last stage through a via stack beside it.
- The stage count is a real parameter. `make build` also draws two and four
  stages a rail (`rect_s2`, `rect_s4`), which signoff checks like the others.
  No view of them is committed.

`abers size rect` writes the matching netlists `cells/rect.spice` and
`cells/rect_sb.spice`.

## Sign-off

The figures below come from `signoff run signoff/rect.toml` on commit
81a6217 (signoff 1.6c), on the files that `make build` wrote. Areas are the
bounding box, and wiring is the capacitance of the wiring ("c" extraction).

| cell | stages a rail | area (um2) | wiring (fF) | drc | lvs | pex |
|---|---|---|---|---|---|---|
| rect | 3 | 16707 | 613.9 | pass | pass | pass |
| rect_sb | 3 | 16707 | 577.4 | pass | pass | pass |
| rect_s2 | 2 | 12429 | 414.7 | pass | pass | pass |
| rect_s4 | 4 | 20984 | 813.1 | pass | pass | pass |

`rect` measures 72.26 x 231.20 um, 42 % of the 40,000 um2 of the `area` row.
The capacitors take most of it. The twelve Cc and the Cs array cover
7,730 um2 (46 % of the block) as cells, of which 6,900 um2 (41 %) is MIM:
twelve squares of 19.95 um and four of 23.045 um. The six stage cells take
2,835 um2 (17 %), and the rest is the RF spines, the VSS trunk and the gaps
that the Metal5 and TopMetal1 spacing rules need.

## Discharge at 1.0 V

The leak testbench (`benches/leak.sp`) holds the output at VDC = 1.0 V with
the RF sources at 0 V and prints the current drawn from the output. Signoff
runs it on the extracted netlist at each corner, and over 30 mismatch samples
at tt (`signoff run signoff/rect.toml` on commit 81a6217).

| row | corner | figure (nA) | limit (nA) | state |
|---|---|---|---|---|
| discharge_1v0 | tt | 9.914 | 200 | met |
| discharge_1v0 | ss | 0.725 | 200 | met |
| discharge_1v0 | ff | 68.37 | 200 | met |
| discharge_1v0_mc | tt, 30 samples | 9.880 to 10.13 (greatest at sample 14) | 200 | met |

`abers sim rect -bench leak -corners "tt ss ff"` runs the same deck on the
schematic and on the netlist that `signoff extract` writes. The extracted
figures equal signoff's.

| block | corner | schematic (nA) | extracted (nA) | latched, schematic (nA) | latched, extracted (nA) |
|---|---|---|---|---|---|
| rect | tt | 9.914 | 9.914 | 1.682 | 1.679 |
| rect | ss | 0.725 | 0.725 | 0.1095 | 0.1088 |
| rect | ff | 68.37 | 68.37 | 14.26 | 14.25 |
| rect_sb | tt | 6.162 | 6.161 | | |
| rect_sb | ss | 0.4356 | 0.4356 | | |
| rect_sb | ff | 43.51 | 43.50 | | |

The runs are `rect-leak-{sch,ext}-{tt,ss,ff}-0-81a6217`,
`rect_sb-leak-{sch,ext}-{tt,ss,ff}-0-81a6217` and
`rect-leak_latched-{sch,ext}-{tt,ss,ff}-0-81a6217` in `build/runs`.

Note that the operating point of the leak deck is the balanced point of the
stage cells. With RF off, each cell is a cross-coupled pair and so is
bistable, and its balanced point is unstable. Released, the cells latch within
tens of microseconds. The study bench `benches/leak_latched.sp`
(`abers sim rect -bench latch`) starts every cell latched with `.nodeset`
and checks that each cell holds at least 0.08 V across it (0.164 V was
seen, of 0.167 V). The latched block draws 4.8 to 6.6 times less. So the
`discharge_1v0` rows judge a figure above the resting one, which errs high
and never low. The case stands on `signoff/pending` as
`miss:bench:leak_balanced_point`.

The leak figure is checked against a second simulation at tt.
`benches/leak_slope.sp` releases the output from 1.0 V into the block's own
capacitance and reads the slope over 10 to 110 ns, before the cells leave the
balanced point. A second copy of the block, with an extra 20 nA drawn,
calibrates the capacitance at the output, so that C = 20 nA / (slope of the
open copy - slope of the loaded one) and I = -C times the open slope.

| netlist | op (nA) | slope twin (nA) | ratio | C at VDD (pF) | slopes, open and loaded (V/s) |
|---|---|---|---|---|---|
| rect, schematic | 9.914 | 9.913 | 0.9999 | 3.271 | -3031, -9146 |
| rect, extracted | 9.914 | 9.913 | 0.9999 | 3.317 | -2989, -9019 |
| rect_sb, schematic | 6.162 | 6.162 | 1.0000 | 3.268 | -1885, -8004 |
| rect_sb, extracted | 6.161 | 6.161 | 1.0000 | 3.313 | -1860, -7896 |

The tolerance is 10 %, which a factor of 2 (a ratio of 0.5 or 2) or a wrong
sign (-1) falls far outside. The twin moves by less than 0.001 % when its
time step is halved. By hand, 20 nA / (9146 - 3031) V/s = 3.271 pF, about Cs
(3.2 pF at cap_typ) with the device capacitance of the chain, and
3.271 pF x 3031 V/s = 9.914 nA. Note that both figures come from the same
balanced point, so the twin checks the measurement, not the state.

## Faults

Each fault is a patch in `tests/faults/` that signoff plants in a copy of the
project, rebuilds with `make build` and judges on one check. The figures are
those of the extracted block in `signoff run signoff/rect.toml` on commit
81a6217 (`build/signoff/rect/faults/<fault>/run`).

| fault | what the patch does | check | result |
|---|---|---|---|
| `s6_body_to_vss` | PMOS body of S6 moved from its LO (P2) to VSS, in schematic and layout | spec:discharge_1v0 | caught: 43.9 mA at tt, 43.86 mA at ss, 43.97 mA at ff |
| `cc_top_contact` | the TopVia1 from X1 to the top plate of its Cc left out | lvs | caught |
| `metal_spacing` | the VSS trunk 0.1 um from the stage rails (M3.b is 0.21 um) | drc | caught |
| `s1_body_to_vss` | the same body fault in S1, whose LO is VSS | spec:discharge_1v0 | listed miss: 9.914 nA tt, 0.725 nA ss, 68.37 nA ff, the healthy figures |
| `s2_body_to_vss` | the same in S2, whose LO is N2 | spec:discharge_1v0 | listed miss: 10.81 nA tt, 0.812 nA ss, 73.95 nA ff |
| `s4_body_to_vss` | the same in S4, whose LO is VMID | spec:discharge_1v0 | listed miss: 25.72 nA tt, 3.642 nA ss, 123.3 nA ff |

The body fault is caught only where the moved body lies far from its old
node. In S6 the PMOS source-to-well junction is forward biased by the whole
output. Lower in the chain the forward bias is only the voltage of LO, so the
discharge grows by a few nanoamperes, and the three lower placements stay on
`signoff/pending` with these figures.

## Not checked here

- Density rules run only on finished tiles (`density = true`). The block is
  not one: the shared top tile of the next release is.
- Antenna rules are not run by signoff.
- Wire resistance is not extracted ("c" extraction). The RF spines are
  174 um of Metal5, 4 um wide, about 44 squares each.
- The junctions of the wells and of nBuLay to the substrate have no device in
  the extracted netlist, and the parasitic bipolar paths of the forward-biased
  LDCF junctions are in no model here.
