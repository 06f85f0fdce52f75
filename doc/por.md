# The power-on reset

`por` is the tag's power-on reset and brown-out monitor. It watches the
rectified rail VDC and holds RSTN low while the rail is under the rising
trip, releases it above, and pulls it low again when the rail falls under the
falling trip. A fast fall that ends just under the falling trip, or that
takes some 10 us, can leave RSTN high through the dip and its return (Fast
falls, below). It draws
about 24 nA at 3.0 V (tt) and at most 41 nA at the locked corners (ff, just
under the trip), and every device is a thick-oxide (hv) MOS, the `pnpMPA`
substrate PNP, an `rhigh` resistor or a MIM capacitor.

| port | what it is |
|---|---|
| VDD | the rail that is watched, VDC of the rectifier, 0 to 3.0 V |
| VSS | ground and the p-substrate |
| RSTN | reset, active low: under 0.2 V below the trip, within 50 mV of VDD above it |

The netlist is `cells/por.spice`, written by
`abers size por -rail vdc -trip 1.0 -iq 100n`. The layout is
`layout/por.mag`, drawn by `abers tile por` from that netlist (Layout,
below).

## Circuit

The trip is the sum of two junction-like drops: the emitter-base voltage of
the PNP and the source-gate voltage of a wide PMOS in weak inversion. The PNP
holds its voltage over process (a half spread of 0.06 %), and the PMOS moves
with the MOS corner, so the trip spreads by about 5 % against the 10 % of
the window.

- **Core.** A weak-inversion beta multiplier: `xmn1` (4 units) and `xmn2`
  (16 units) share their gate and body, and `xr` (rhigh, 0.5 um by
  1,820 um) sits under `xmn2`. The PMOS mirror `xmp1`, `xmp2` forces equal
  currents, so the resistor holds UT ln 4 and I0 = UT ln 4 / R, about
  6.7 nA at tt, whatever the slope factor. Every PMOS of the mirrors is a
  unit of 8 um by 4 um (W/L 2), so that on a rail too low for the core the
  sink still outpulls the trip PMOS (Slow rails, below).
- **Start-up.** `xms` pulls the PMOS gates low while the flag `su` is high.
  `su` is pulled up by a half-unit PMOS mirror and down by a full-unit NMOS
  mirror, so it sits low once the core runs; `xcsu` (100 um2 MIM to VDD)
  lifts it on a rising rail.
- **Junction reference.** `xme` feeds I0/2 into the emitter of `xq`
  (pnpMPA, emitter 2 um by 10 um, base and collector on VSS), node `e`.
  `xce` (25 um2 MIM to VDD) carries `e` up with a rising rail until the core
  has started. Without it, `e` lags near 0 V while the core starts, the trip
  PMOS sees the whole rail, and at 85 C the 100 ms ramp released RSTN at
  0.26 V (run `por-trip-sch-tt_85-0-b16d442`, before `xce`).
- **Detector.** The trip PMOS `xmsw` (20 um by 1 um, source on `t`, gate on
  `e`) feeds node `y` from the current-limited source `xmq` (4 I0). The sink
  on `y` is `xmd` (I0/4) and, while RSTN is low, the switched leg `xmh`
  with `xmhs` (7 I0/4 more). The rail trips when VDD - VEB is the VSG that
  passes 2 I0; once RSTN is high the sink drops to I0/4, so the rail must
  fall until VSG passes only I0/4. The ratio of 8 sets the hysteresis,
  n UT ln 8, about 83 mV, plus the drop of `xmq` at 2 I0, UT ln 2.
- **Core-off reset.** `xmrst` and `xmrst2` hold `y` and RSTN low while `su`
  is high, that is while the core has not started.
- **Fall reset.** A fall of the rail within a microsecond drives `e` more
  than a volt under VSS through its capacitance to nodes that fall with the
  rail (`xce`, the gate of `xmsw`, wiring), and leaves `y` and RSTN with the
  charge of the high rail. The starved core cannot put them back, so the
  trip PMOS would pull `y` up as the rail returns. A store keeps a charge
  for that case. The mirror unit `xmfs` feeds I0/2 into the diode stack
  `xmfc1` to `xmfc4` (node `sf`), and the diode `xmfi` charges `st`, held
  by the 256 um2 gate of `xcst`, to 2.07 V at tt, 2.11 V at ss and 1.94 V
  at ff (the largest reverse bias of `xmfp`'s drain in the stress bench,
  runs `por-por_stress-sch-<corner>-0-dcfa797`). When the rail falls faster than `st` can follow, `xmfi` is reversed and
  `xmfp` passes `st` to the flag `fr`. `fr` pulls `y` (`xmfy`) and RSTN
  (`xmfr`) low, and `pb` (`xmfb`), so that every mirror PMOS drives its
  node (`e`, `t`, `nb`, `su`) towards the returning rail. The long `xmfn`
  clears `fr` as the rail comes back, before it reaches the trip. On a slow
  fall `st` follows the rail down through `xmfp`, so the flag stays clear. While RSTN is high, `xmfk` and `xmfg`
  hold `fr` low, so that a fast fall which ends above the trip window does
  not set it. The store draws I0/2 at 3.0 V and nothing near the trip,
  where its five diodes are off.
- **Output.** Two inverters. The first has a strong PMOS and a weak long
  NMOS and the second the reverse, so that on a rail under the trip `x`
  follows the rail and RSTN stays low.

## Reference study

Each candidate trip reference was measured diode-connected at the current
that the design plans for it (`benches/refs.sp`, `abers sim por -bench
refs`): MOS at 10 nA and 10 um by 1 um, the junctions at I0/2 = 3.33 nA,
the trip PMOS at 2 I0 = 13.3 nA (rising) and I0/4 = 1.67 nA (falling).
Resistors, capacitors and bipolars move with the MOS corner, as the locked
corners say. The spread is half of the range over the three corners, as a per
cent of its middle, against the 10 % of the trip window. The mismatch
columns come from 30 samples at tt through signoff (`make refs-mc`).

| reference | tt (V) | ss (V) | ff (V) | half spread over corners | sigma over 30 samples at tt (mV) | half spread, mismatch (min to max) |
|---|---|---|---|---|---|---|
| lv NMOS VGS, 10 nA | 0.0427 | 0.0818 | 0.0177 | 64.4 % | 1.18 | 5.9 % |
| lv PMOS VSG, 10 nA | 0.2017 | 0.2485 | 0.1532 | 23.7 % | 0.65 | 0.68 % |
| hv NMOS VGS, 10 nA | 0.4356 | 0.4798 | 0.3892 | 10.4 % | 2.04 | 1.1 % |
| hv PMOS VSG, 10 nA | 0.4694 | 0.5200 | 0.4187 | 10.8 % | 1.46 | 0.59 % |
| pnpMPA VEB, 3.33 nA | 0.5272 | 0.5272 | 0.5265 | 0.06 % | 0 (no model) | 0 (no model) |
| npn13G2 VBE, 3.33 nA | 0.5143 | 0.5222 | 0.5082 | 1.4 % | 2.39 | 1.0 % |
| trip PMOS VSG, 13.3 nA (20 um by 1 um) | 0.4532 | 0.5036 | 0.4029 | 11.1 % | 0.77 | 0.40 % |
| pnpMPA VEB + trip PMOS VSG | 0.9804 | 1.0307 | 0.9294 | 5.2 % | 0.77 | 0.19 % |
| VEB of the POR in place (node `e`) | 0.5263 | 0.5203 | 0.5334 | 1.2 % | 1.77 | 0.72 % |

The corners come from `abers sim por -bench refs` (runs
`por-refs-sch-{tt,ss,ff}-0-3316b76`), the mismatch from `signoff sim
signoff/por.toml refs --samples 30 --schematic` on commit 618a09a.

The table is of the netlist before the low-rail mend (Slow rails). With the
mirror PMOS of the mend, the in-place VEB reads 0.5265, 0.5205 and 0.5336 V
at tt, ss and ff (runs `por-refs-sch-*-0-490aebf`), within 0.2 mV of its row.

The kit has no mismatch model for `pnpMPA`, so its sigma of zero is a gap of
the kit, not a property of the device. The trip leans on it, so the trip's
spread over mismatch is understated by whatever VEB mismatch the PNP has.
What is modelled is small: the 30 samples of `signoff run` put the rising
trip between 0.987 and 1.032 V over both ramps, and the in-place VEB,
which carries the mismatch of its feeding mirror, has a sigma of 1.77 mV.
For a sample to leave the window at the worst corner (ss, 1.059 V at the
1 ms ramp, 41 mV under 1.1 V), an unmodelled VEB error of 41 mV would be
needed, about 23 times the modelled sigma of the node.

An lv MOS threshold alone spends the whole window on process (the lv NMOS
at 10 nA spans 18 to 82 mV), and an hv threshold spends 10 %. The PNP with
the hv PMOS spends 5 %.

## Hand figures against simulation

`abers size por` measures the reference devices at the three corners with
`benches/refs.sp`, computes every figure from the equations below, writes
the netlist, and runs `benches/por_proof.sp` on it (an operating point at
3.0 V, then DC sweeps up and down, each point continuing from the last).

- I0 = UT ln(K) / R, K = 4, R the rhigh bar from the sheet resistance of the
  corner's section of `cornerRES.lib`.
- VEB = VEB(3.33 nA) + (VEB(3.33 nA) - VEB(0.333 nA)) / ln 10 * ln(I0/2 / 3.33 nA).
- VSG = VSG(13.3 nA, 20 um) + s ln(I / 13.3 nA * 20 um / W), with s from the
  rising and falling currents of the reference.
- Rising trip = VEB + VSG(2 I0) + UT ln(1 / (1 - 2 I0 / 4 I0)), falling
  trip = VEB + VSG(I0/4) + UT ln(1 / (1 - (I0/4) / 4 I0)); the last term is
  the drop of `xmq` in weak inversion.
- Iq at 3.0 V = 3.75 I0 (core 2 I0, start-up branch I0/2, junction I0/2,
  the fall reset's store I0/2, sink I0/4); the largest, just under the trip,
  is 5 I0, where the store's five diodes are off.

The sizing takes I0 = iq / 15, so that the largest hand Iq is a third of the
budget, and picks the trip PMOS width that centres the mean of the ss and ff
rising trips on the target.

| figure | corner | hand | simulated | tolerance |
|---|---|---|---|---|
| I0 (nA) | tt | 6.663 | 6.500 | 10 % |
| | ss | 5.331 | 5.172 | |
| | ff | 8.884 | 8.736 | |
| Iq at 3.0 V (nA) | tt | 24.99 | 24.44 | 10 % |
| | ss | 19.99 | 18.55 | |
| | ff | 33.32 | 32.86 | |
| DC rising trip (V) | tt | 0.9984 | 0.993 | 30 mV |
| | ss | 1.034 | 1.029 | |
| | ff | 0.9663 | 0.961 | |
| DC falling trip (V) | tt | 0.8994 | 0.895 | 30 mV |
| | ss | 0.9341 | 0.929 | |
| | ff | 0.868 | 0.863 | |
| DC hysteresis (mV) | tt | 99.04 | 98 | 20 mV |
| | ss | 99.8 | 100 | |
| | ff | 98.28 | 98 | |

Every figure is within its tolerance (`make size-por` on a clean clone of
commit dcfa797, runs `por-sizerefs-sch-*-0-dcfa797` and
`por-sizeproof-sch-*-0-dcfa797`). The sizing gave an rhigh bar of 1,820 um
(5.38 MOhm at tt) and a trip PMOS of 20 um. The hand I0 is 1.7 % to 3.1 % above
the simulated one at every corner. At ss the hand Iq is 7.8 % high: the
store's five diodes need nearly the whole 3.0 V rail there, so its feed
carries about 1 nA less than I0/2 (hand and simulated Iq differed by 0.44 nA
at ss before the store).

## Layout

![The POR's layout](img/por_layout.png)

`abers tile por` draws the block in Magic from `layout/por.tcl`, reading
every size from the netlist, and `make build` writes it to
`build/layout/por.mag`; the committed `layout/por.mag` and its cells are
held equal to that build by `[[rebuilt]]` in `signoff/por.toml`. The MOS and
MIM devices come from the kit's Magic generators. The `rhigh` and the
`pnpMPA` come from the kit's KLayout PCells through `layout/por_devices.py`,
read into Magic with `gds readonly true`, because Magic's own generators of
these two write GDS that the kit's DRC and LVS decks refuse. The picture is
`layout/por_view.py` on the GDS that `signoff run signoff/por.toml` writes.

The block is five rows, each with a routing channel below it. Every pin
rises to Metal3 and runs down to its net's Metal4 track in that channel, and
a net in more than one channel, or a port, has a Metal5 spine at the right
that joins its tracks. A ring of substrate ties on VSS closes the block, and
every MOS has the generator's guard ring, joined along the row to its body
net by a Metal1 bar.

| row | devices | arrangement |
|---|---|---|
| top | `xmq` 8, `xmp1` 2, `xmp2` 2, `xme` 1, `xmfs` 1, `xmsp` 1 (PMOS units of 8 um by 4 um) | one row, common centroid: dummy, q q q q, 1 2 e f s 2 1, q q q q, dummy |
| second | `xmn1` 4, `xmn2` 16 (NMOS units of 1 um by 4 um) | mirror-symmetric: dummy, b b b a b b b b a b, b a b b b b a b b b, dummy |
| third | `xmsn` 4, `xmd` 1, `xmh` 7 (NMOS units of 1 um by 4 um), then `xms`, `xmhs`, `xmrst`, `xmrst2`, `xi1n`, `xi2n`, `xmfy`, `xmfr`, then `xi1p`, `xi2p` and `xmsw` in NWells of their own | interleaved: dummy, h s h h s d h s h h s h, dummy |
| fourth | `xmfc4`, `xmfc3`, `xmfc2`, `xmfc1`, `xmfi`, `xmfn`, `xmfb`, `xmfk`, `xmfg`, then `xmfp` in an NWell of its own on `st` | in the bottom row's band, right of the resistor and above `xq`, the MIMs and `xcst`, with a channel of its own |
| bottom | `xr` as 40 straight bodies of 45.5 um in series, `xq`, `xce`, `xcsu`, `xcst` | the resistor's ends both at the bottom |

The units of a device with m > 1 are separate transistors, which LVS merges.
The mirror pair `xmp1`, `xmp2` and the core pair `xmn1`, `xmn2` share their
centroids; the single units `xme` and `xmsp` sit at the centre of the PMOS
row, and the single sink `xmd`, which sets the hysteresis against `xmh`,
sits among the `xmh` units. Each array ends in a dummy unit on its rail.

The figures below are from `make build` (`abers tile por` prints the outline
and the resistor's share) and `signoff run signoff/por.toml` on a clean clone
of commit dcfa797. The fall reset takes the block from 21,437 to
25,236 um2.

| figure | value |
|---|---|
| outline (substrate ring) | 180.8 um by 139.5 um |
| `por.area_um2` (signoff) | 25,236 um2 |
| `xr`, 40 bodies with their links | 3,686 um2, 14.6 % of the block |

`signoff run signoff/por.toml` passes `drc`, `lvs` and `pex` for `por`, and
every row below is judged on the extracted netlist. That netlist is
`build/merged/por.spice`, which `abers extract por` (in `make build`) writes
from Magic's: the units of each transistor become one device of m units, and
the 40 bodies of `xr` one rhigh of 1,820 um, as LVS merges them; their
wiring capacitors move to the nodes that stay. A trip run then took about a
third of the time of Magic's netlist, 5.7 against 17.4 s at tt on one core,
in a probe outside the repository.
The 78 inner contacts that it drops are about 160 Ohm each, 0.25 % of the
resistor.

### Extraction

`bin/abers sim por -bench trip -netlist both` (a clean clone of commit
dcfa797, runs `por-trip-{sch,ext}-<corner>-0-dcfa797`) gives the two
netlists side by side. Values are the 1 ms ramp, then the 100 ms ramp.

| corner | rising trip, schematic (V) | rising trip, extracted (V) | hysteresis, schematic (mV) | hysteresis, extracted (mV) |
|---|---|---|---|---|
| tt | 1.019, 0.9948 | 1.038, 0.9960 | 177.6, 103.8 | 258.7, 106.8 |
| ss | 1.058, 1.031 | 1.081, 1.032 | 195.8, 105.5 | 304.7, 109.4 |
| ff | 0.9826, 0.9627 | 0.9988, 0.9637 | 160.6, 101.9 | 219.4, 104.4 |

On the 100 ms ramp nothing moves by more than 3.9 mV. On the 1 ms ramp
the rising trip moves up by 16 to 23 mV and the falling trip down by 43 to
86 mV, so the hysteresis grows by 59 to 109 mV. The cause is the wiring
capacitance on the nanoamp nodes, which the 1 ms ramp (3 mV of rail a
microsecond) leaves no time to charge. The extracted netlist puts 39.7 fF
of wiring on `y`, the detector's output, which `xmq` charges and `xmd`
discharges at a fraction of I0, and 219 fF on `pb`, the mirror gate line
across the PMOS row (summed from the C cards of `build/extracted/por.spice`
at dcfa797). Before the fall reset these were 36.3 and 187 fF, and the
1 ms ramp's hysteresis after extraction was 249.1, 291.1 and 213.1 mV
(commit bfbf3bb). A probe outside the repository, which added each net's wiring
capacitance of an earlier draw (not committed) to VSS on the schematic, one
net at a time,
found that `y` alone (then 53 fF) moved the 1 ms falling trip by -66 mV and
the rising trip by +14 mV, `pb` moved the falling trip by -19 mV, and every
other net by under 4 mV; all of them together gave 1.043 and 0.729 V against
1.036 and 0.756 V of that draw's extraction.

The layout does two things about it. First, the inverters' PMOS and
`xmsw` sit in the third row, beside the NMOS that drive `y` and `x`, so
that `y`, `x` and RSTN each stay in one channel and `y` needs no spine; against
the earlier draw that took `y` from 53 to 36 fF and the 1 ms falling trip at
tt from 0.756 to 0.787 V. Second, RSTN takes the lowest track of its channel
with VSS beside it and the last spine, beside that of VSS. Under the
threshold RSTN floats, and in the first draw (commit 8628702) its wiring
to nets that rise with VDD (`su`, `x`, `pb`) lifted it to 0.506 of the rail at the start of a ramp, so that it
crossed half the rail twice and the trip bench printed no trip. The rest of
the shift stays, because `xmd` must stay among the `xmh` units that it is
matched to, and the 100 ms ramp, the slow rail that the tag sees, does not
show it.

## Benches and rows

| bench | what it does |
|---|---|
| `benches/trip.sp` | the rail from 0 V to 3.0 V and back at a 1 ms ramp, then at a 100 ms ramp, each from 0 V (Gear, no `.ic`). `benches/trip_post.tcl` prints `trip_rise_v` and `hyst_mv` for each ramp only if, on both ramps, RSTN switches exactly once each way, stays under 0.2 V below the trip and within 50 mV of the rail above it, and the waveform is whole |
| `benches/lowrail.sp` | DC sweeps of the rail up from 0 V and down from 3.0 V in 2 mV steps, each point solved from the last, then rises of 0 to 1.5 V in 1 s, 10 s and 60 s, with gmin at 1e-18 S, abstol at 1e-19 A and chgtol at 1e-18 C, and with 500 iterations and 20 source steps for an operating point. `benches/lowrail_post.tcl` gives each sweep and rise its own trip, the one crossing of half the rail after which RSTN stays within 50 mV of the rail, and the largest RSTN from 0 V to 10 mV under that trip (Slow rails, below) |
| `benches/dip.sp` | the rail through 5 kOhm onto 3.2 pF (the rectifier's Cs), with 20 fF on RSTN, up to 3.0 V in 10 us and held until 10 ms, then a fall in 1 us to 0.3 V held 10 ms, or to 0 V held 100 us or 1 ms, each back over 1 ms and over 10 us, every case from 0 V (Gear, gmin at 1e-18 S, abstol at 1e-19 A, trtol at 1, chgtol at 1e-18 C). `benches/dip_post.tcl` takes the largest RSTN from the start of each return until the rail is back at 0.9 V, and `rstn_dip_max_v` is the largest of the six. Dips to 0.7 V held 2 us to 10 ms and back over 10 us give `flag_hold_us`, the shortest hold from which every longer one keeps RSTN under 0.2 V on its return. A fall in 1 us to 1.2 V, held 1 ms and back over 10 us, gives `rstn_high_drop_v`, the largest rail minus RSTN from the start of the fall to the start of the return over the samples above 1.1 V |
| `benches/iq.sp` | DC sweeps up and down in 5 mV steps; `iq_max_na` is the larger peak |
| `benches/iq_ramp.sp` | the twin: the same sweeps and the 100 ms ramp, its current averaged over 10 mV windows of rail, each window with an RSTN edge left out; it must agree with the DC sweep within 10 % where the DC current is largest |
| `benches/por_stress.sp` | the 100 ms ramp; `benches/por_stress_post.tcl` takes the largest voltage across every terminal pair of every device |
| `benches/refs.sp` | the reference study (above) |

The figures below are on the schematic. Values are the 1 ms ramp, then the
100 ms ramp (`bin/abers sim por -bench trip`, `-bench iq`, `-bench
por_stress`, `-bench lowrail` and `-bench dip` on a clean clone of commit
dcfa797, runs `por-<bench>-sch-<corner>-0-dcfa797`). The rows marked as the
project's own are binding.

| row | bound | tt | ss | ff |
|---|---|---|---|---|
| por_trip, rising trip (V) | 0.9 to 1.1 | 1.019, 0.995 | 1.058, 1.031 | 0.983, 0.963 |
| falling trip (V), printed only | | 0.841, 0.891 | 0.862, 0.925 | 0.822, 0.861 |
| por_hyst (mV) | >= 50 | 177.6, 103.8 | 195.8, 105.5 | 160.6, 101.9 |
| por_iq, largest DC current (nA) | <= 100 | 30.39 at 0.990 V | 24.19 at 1.025 V | 41.18 at 0.960 V |
| por_trip_dc, DC rising trip (V), own | 0.9 to 1.1 | 0.993 | 1.029 | 0.961 |
| DC falling trip (V), printed only | | 0.895 | 0.929 | 0.863 |
| por_low_rail, largest RSTN under the trip, DC sweeps (mV), own | <= 200 | 1.15 | 1.57 | 0.81 |
| por_low_rail_ramp, largest RSTN under the trip, rises (mV), own | <= 200 | 2.4 | 5.4 | 1.0 |
| por_dip, largest RSTN on a return under 0.9 V after a fast fall (mV), own | <= 200 | 0.012 | 0.012 | 0.012 |
| por_dip_high, largest rail minus RSTN over a fast fall to 1.2 V (mV), own | <= 50 | < 0.001 | < 0.001 | < 0.001 |
| flag_hold_us, shortest dip to 0.7 V that is flagged (us), printed only | | 2 | 2 | 2 |
| por_stress_process, pairs over the process specification, own | 0 | 0 | 0 | 0 |
| por_stress_kit, pairs over the kit's model files, own | 0 | 20 | 20 | 20 |

`signoff run signoff/por.toml` judges every row on the extracted netlist of
`abers extract por` (Layout, above). On a clean clone of commit dcfa797 it
gives the figures below; the mismatch rows are 30 samples at tt, both ramps
together.

| row | bound | tt | ss | ff | 30 samples at tt |
|---|---|---|---|---|---|
| por_trip, rising trip (V) | 0.9 to 1.1 | 1.038, 0.9960 | 1.081, 1.032 | 0.9988, 0.9637 | 0.9785 to 1.051 |
| por_hyst (mV) | >= 50 | 258.7, 106.8 | 304.7, 109.4 | 219.4, 104.4 | 99.9 to 310.2 |
| por_iq, largest DC current (nA) | <= 100 | 30.39 | 24.19 | 41.18 | |
| por_trip_dc, DC rising trip (V), own | 0.9 to 1.1 | 0.993 | 1.029 | 0.961 | |
| por_low_rail, DC sweeps (mV), own | <= 200 | 1.15 | 1.57 | 0.81 | |
| por_low_rail_ramp, rises (mV), own | <= 200 | 3.8 | 7.2 | 1.7 | |
| por_dip, fast falls (mV), own | <= 200 | 0.051 | 0.065 | 0.042 | |
| por_dip_high, fast fall to 1.2 V (mV), own | <= 50 | < 0.001 | < 0.001 | < 0.001 | |
| flag_hold_us (us), printed only | | 2 | 2 | 2 | |
| por_stress_process, own | 0 | 0 | 0 | 0 | |
| por_stress_kit, own | 0 | 20 | 20 | 20 | |

The least trip margin is ss at the 1 ms ramp, 19 mV under 1.1 V after
extraction and 42 mV on the schematic. Over 300 mismatch samples at tt the
rising trip's sigma is 5.8 mV (1 ms) and 6.6 mV (100 ms) after extraction,
against 6.1 and 6.7 mV on the schematic, and mean plus and minus three sigma
lies within 0.975 to 1.053 V on both netlists (`doc/mc-por.md`, which also
says what the kit's missing pnpMPA mismatch leaves out). Those draws are on
commit bfbf3bb, whose extracted netlist kept every unit apart. The 1 ms
ramp reads 19 to 26 mV higher than the 100 ms ramp; at 3 mV of rail a
microsecond, that is a delay of 6 to 9 us in the nanoamp nodes. The DC trips
of `benches/lowrail.sp` lie within 2 mV of the 100 ms ramp's.

The largest DC current sits just under the rising trip, where the trip PMOS
passes the whole sink of 2 I0 before RSTN rises. The twin, the 100 ms ramp
averaged over 10 mV windows, agrees within 0.1 % at tt, ss and ff, once the
windows that hold an RSTN edge (on the way up) or that the ramp never reaches
(3.0 V, on the way down) are replaced by their nearest neighbour. A 10 pF
capacitor on the rail with a 1 ms ramp (`tests/faults/iq_rail_cap.patch`)
makes the twin read 59.4 against 29.1 nA on the way up (`iq.test
iq-fault-rail-cap`, the patched deck at tt on a copy), and `make iq-twin`
fails with `twin MISS`; signoff plants it as the fault `iq_rail_cap`. At
3.0 V the DC current, 24.44 nA at tt, equals the sum of the drain currents
of the eight PMOS with their source on VDD (`iq.test`).

Every thick-oxide device stays within 3.0 V for VGS, VGD, VGB and VDS, the
kit's limit, and the process specification's 3.3 V for the gate. Several sit
exactly at 3.0 V, so a rail above 3.0 V would overstress them. Eleven devices
whose drain reaches the rail see up to 3.0 V from drain to body, against
the 1.6 V of VDB_MAX in the kit's `sg13g2_moshv_parm.lib` and under the 12 V
of well junction breakdown in the process specification (2.4, 2.5). The fall
reset adds nine junction pairs over 1.6 V: `xmfy` and `xmfr` on `y` and
RSTN, `xmfb` on `pb`, and the store's diodes `xmfc1`, `xmfc2` and `xmfi`
and its switch `xmfp` at 1.89 to 2.83 V. No NMOS in the p-substrate can keep
its drain within 1.6 V of VSS once it drives a node to a 3.0 V rail, and
the store's diodes stand on the substrate too, so `por_stress_kit` stays on
`signoff/pending` with that reasoning, and the bench prints the
disagreement of the two sources.

The extracted netlist counts the same 20 pairs at tt, ss and ff. Magic
names the rail-side diffusion source or drain as it finds it, so some read
`vsb` there.

`signoff run signoff/por.toml` ends `SIGNOFF OPEN`: `drc`, `lvs` and `pex`
pass, every binding row but `por_stress_kit` is met after extraction, and
the open items are the rows of `signoff/pending`. Its faults are the mirror
PMOS put back at 1 um by 8 um (`por_mirror_narrow`, fails `por_low_rail`),
the rail capacitor of the iq twin (`iq_rail_cap`), the fall reset's switch
`xmfp` left out (`por_no_fall_reset`, fails `por_dip` at 0.896 to 0.898 V),
`xmfk` and `xmfg` left out (`por_fall_reset_ungated`, fails `por_dip_high`
at up to 1.205 V), the output NMOS `xi2n` left out of netlist and layout
(`por_no_pulldown`) and the channel tracks drawn 0.2 um apart
(`por_track_spacing`, fails `drc`). Without `xi2n` the fall reset's `xmfr`
still pulls RSTN low on a falling rail, near 0.42 V of rail on the 1 ms
ramp and 0.26 V on the 100 ms ramp (tt, extracted), so the trip bench
prints a trip and neither `por_no_pulldown` nor the command fault
`por_no_pulldown_trip` (`make por-trip-ext`) is caught. Both stay on
`signoff/pending` as listed misses, because no row bounds the falling trip
(Slow rails, below). Its time on 2 cores is in `doc/perf.md`.

## Fast falls

When RF stops, the rectifier's rail collapses within about 100 ns, because
its own 3.2 pF feeds the load alone. `benches/dip.sp` drives the POR's rail
from a source through 5 kOhm onto 3.2 pF, lets it fall in 1 us, holds it
and brings it back. The row `por_dip` asks that RSTN stay under 0.2 V while
the returning rail is under 0.9 V, the lower edge of the trip window. Before
the fall reset (Circuit, above), RSTN followed the returning rail at most
corners, because `e` was left more than a volt under VSS and the trip PMOS
outpulled the sink. The table gives the largest RSTN on each return after
extraction, before (a clean clone of commit 0300151, runs
`por-dip-ext-<corner>-0-0300151`) and after (a clean clone of commit
dcfa797, runs `por-dip-ext-<corner>-0-dcfa797`).

| fall to, hold, return over | before, tt (mV) | ss | ff | after, tt (mV) | ss | ff |
|---|---|---|---|---|---|---|
| 0.3 V, 10 ms, 1 ms | 897.2 | 886.0 | 0.8 | < 0.001 | < 0.001 | < 0.001 |
| 0.3 V, 10 ms, 10 us | 878.1 | 845.4 | 7.4 | 0.023 | 0.026 | 0.020 |
| 0 V, 100 us, 1 ms | 751.8 | 830.8 | 664.0 | < 0.001 | 0.001 | < 0.001 |
| 0 V, 100 us, 10 us | 855.5 | 757.3 | 795.5 | 0.051 | 0.065 | 0.041 |
| 0 V, 1 ms, 1 ms | 670.4 | 759.4 | 866.4 | < 0.001 | 0.001 | < 0.001 |
| 0 V, 1 ms, 10 us | 107.7 | 291.8 | 82.3 | 0.050 | 0.064 | 0.042 |

On the schematic the largest figure was 896.8, 894.3 and 773.2 mV at tt,
ss and ff before, and is 0.012 mV at every corner after.

The shortest dip that the monitor flags is the one to report for a brown-out
monitor. A fall in 1 us from 3.0 V to 0.7 V, under the trip window, held
for 2 us and back over 10 us, is flagged at tt, ss and ff on both netlists:
RSTN is under 0.2 V when the returning rail passes 0.9 V and stays there,
and so is every longer hold up to 10 ms (`flag_hold_us`, 2 us, the shortest
hold that the bench tries). Before the fall reset a hold of 2 ms (tt, ff)
and 5 ms (ss) was needed after extraction, and 100 to 200 us on the
schematic; shorter dips released RSTN at 0.82 to 0.89 V.

This holds for a fall in 1 us to 0.7 V, not for every fast fall under the
trip. The fall reset is set only while `st` stands more than the threshold
of `xmfp` above the rail and RSTN has fallen far enough to turn off `xmfk`
and `xmfg`, which hold `fr` low while RSTN is high. A fall over 10 us, or a
fall in 1 us that ends just under the trip, leaves the flag clear. `e` is
then carried about a volt under VSS, as before the fall reset, and RSTN
stays high through the dip and its return. After extraction at 27 C this is
so at tt, ss and ff for a fall over 10 us or 30 us to 0.7 V and for a fall
in 1 us to 0.85 V, and at ff for a fall in 1 us to 0.8 V, each held 100 us
and back over 10 us or held 1 ms and back over 1 ms (probes that put these
falls, floors and holds into the case lists of `benches/dip.sp`, `bin/abers
sim por -bench dip -netlist ext` on a clone of commit 82fe25f). A fall over
10 us to 0.7 V or 0.85 V that is held for 10 ms is flagged only after 1 to 3
ms, much as a fall in 1 us to 0.7 V was before the fall reset (2 to 5 ms,
above). Falls over 100 us to 1 ms to 0.7 V (held 1 ms), a fall over 10 us to
0.3 V (held 1 ms) or to 0 V (held 100 us), and a fall in 1 us to 0.75 V
(held 100 us) are flagged. The dip bench tries none of the unflagged cases,
and the weakness stands on `signoff/pending` as
`miss:bench:por_fall_unflagged`.

A fast fall that stays above the trip window must leave RSTN high. The row
`por_dip_high` takes a fall in 1 us to 1.2 V held for 1 ms, and RSTN stays
within 1 uV of the rail at every corner on both netlists. Without `xmfk` and
`xmfg` (the fault `por_fall_reset_ungated`) it drops to 0 V, 1.205 V under
the rail at ss after extraction.

At the temperature ends on the schematic (`bin/abers sim por -bench dip
-corners "tt_85 ss_85 ff_85 tt_m40 ss_m40 ff_m40"` on the same clone, runs
`por-dip-sch-<corner>-0-dcfa797`), every return at -40 C keeps RSTN under
0.01 mV and every dip to 0.7 V is flagged from 2 us. The fall to 1.2 V pulls
RSTN low at ss and -40 C, where the falling trip itself lies near 1.2 V
(Temperature, below). At 85 C the returns over 1 ms release RSTN at the hot
trip of about 0.8 V, as every rise does at 85 C, so `por_dip` reads 0.89
to 0.90 V there; the returns over 10 us stay under 2 mV. No row judges the
dip bench away from 27 C.

The fall reset costs 14 devices, 3,800 um2 (21,437 to 25,236 um2) and I0/2
at 3.0 V (24.44 against 21.22 nA at tt). While `fr` is set, every mirror
PMOS is on, so the POR draws a start-up current from the rail, far above
its nanoamps. The bench therefore accepts a rail under its floor at the
return, the drop of that current across the 5 kOhm source.

A fast rise still resets. On the return from 1.2 V to 3.0 V over 10 us,
`xcsu` lifts the core-off flag `su`, which pulls `y` and RSTN low for about
11 us at 1.9 to 2.9 V of rail on the schematic (tt, `dip_high.txt` of run
`por-dip-sch-tt-0-dcfa797`), on the netlist before the fall reset as well. No row judges a fast rise above the trip, and
`por_dip_high` ends at the start of the return; the case stands on
`signoff/pending` as `miss:bench:por_fast_rise_reset`.

## Limits

### Temperature and the crossed corners

The locked corners are at 27 C. You can run the trip, iq and lowrail benches
at -40 C and 85 C and where the MOS corner crosses the resistor and bipolar
corners with `make crossings-por`. The figures below are the 100 ms ramp and
the DC sweeps (a clean clone of commit dcfa797, runs
`por-trip-sch-<corner>-0-dcfa797`, `por-iq-sch-<corner>-0-dcfa797`).

| corner | rising trip (V) | falling trip (V) | hysteresis (mV) | largest DC current (nA) |
|---|---|---|---|---|
| tt, -40 C | 1.244 | 1.163 | 80.4 | 15.18 |
| ss, -40 C | 1.283 | 1.200 | 83.2 | 11.68 |
| ff, -40 C | 1.207 | 1.127 | 79.7 | 110.3 (one DC point at 0.090 V) |
| tt, 85 C | 0.769 | 0.645 | 123.8 | 41.69 |
| ss, 85 C | 0.800 | 0.675 | 125.2 | 32.93 |
| ff, 85 C | 0.742 | 0.619 | 122.8 | 56.56 |
| ss MOS, res and hbt bcs | 1.064 | 0.960 | 103.5 | 40.92 |
| ff MOS, res and hbt wcs | 0.930 | 0.827 | 102.7 | 24.29 |

The crossings of the resistor and bipolar corners stay inside the window.
Temperature does not: the trip falls by about 3.8 mV/K, because VEB and the
VSG of the trip PMOS in weak inversion both fall with temperature, and the
rise of I0 with temperature (UT up, the rhigh bar down by 2300 ppm/K) gives
back only about 0.4 mV/K of it by hand. A PTAT drop that cancels the rest
across an rhigh bar in the trip path would be about 32 times the core's
UT ln 4, some 1.15 V at 27 C, which the 1.0 V trip leaves no room for. The
rows `por_trip_cold`, `por_trip_hot`, `por_trip_dc_cold` and
`por_trip_dc_hot` of `signoff/por.toml` hold these cases as stretch rows. At
-40 C the DC sweeps show single points of high current where the DC state
changes under 0.3 V (110 nA at ff; 116 nA at tt before the fall reset), and
the twin refuses its own sweeps there, because ngspice leaves the swept
source at another value at such a point, so `make crossings-por` ends with
no figure from the iq and lowrail benches at -40 C.

### Slow rails

RSTN must stay under 0.2 V at every rail under the trip, on a rail that rises
over seconds as well as on the 1 ms and 100 ms ramps. Under about 0.3 V the
core cannot carry I0. Its diode-connected PMOS `xmp1` then sits at a VSG of
nearly the whole rail (`pb` within 10 mV of VSS), and every mirror carries a
current that falls steeply as the rail falls. The detector still compares
the trip PMOS `xmsw` (W/L 20, VSG = V(t) - V(e)) with the sink, which is two
units of the current of `xmp2` while RSTN is low. Node `e` is the VEB of a
starved PNP, 0.1 to 0.2 V under the rail, so the trip PMOS keeps some VSG. In
weak inversion, `y` stays low while

    VEB + (VDD - V(t)) > n UT ln(W/L of xmsw / (2 W/L of xmp2)),

the VSG that the trip PMOS lacks against the mirror, against its advantage in
width. No current of the core enters this, so it holds from a rail of a few
tenths of a volt up to the region where the core runs and the trip bench's
rule takes over.

With the former mirror PMOS of 1 um by 8 um (`xmp2` of W/L 1/4) the ratio is
40, so VEB had to exceed n UT ln 40, about 0.17 V at 85 C. A hot PNP at a
starved current of a few picoamperes gives no more than that (0.166 V at
0.2 V of rail, tt, 85 C, in the probe named below), so `y` rose to the rail, RSTN followed it, and once RSTN was high the
switched sink was off and the state held up to 0.41 V (tt) and 0.46 V (ss).
The mend sets every mirror PMOS to 8 um by 4 um (W/L 2, `xmp2` of W/L 4). The
ratio is then 2.5, so VEB needs only n UT ln 2.5, about 0.04 V at 85 C. The
mend adds no device and no branch. Each mirror unit grows from 8 to 32 um2 of
gate, 448 um2 for the 14 units.

The mend leaves the other rows where they were. Before it, the figures are
those of the same benches on the netlist of commit 6657879 (runs
`por-trip-sch-*-0-3316b76`, `por-iq-sch-*-0-3316b76`, whose netlist is the
same, and `signoff run signoff/por.toml` on commit 618a09a for the 30
samples); after it, the runs of commit af2c30a named above. Trips are the
1 ms ramp, then the 100 ms ramp.

| figure | corner | before | after |
|---|---|---|---|
| rising trip (V) | tt | 1.020, 0.997 | 1.018, 0.995 |
| | ss | 1.059, 1.032 | 1.057, 1.031 |
| | ff | 0.986, 0.966 | 0.982, 0.963 |
| | 30 samples at tt | 0.987 to 1.032 | 0.987 to 1.027 |
| hysteresis (mV) | tt | 177.2, 105.8 | 176.3, 103.8 |
| | ss | 194.7, 107.0 | 194.4, 105.6 |
| | ff | 162.7, 104.6 | 160.1, 101.3 |
| | 30 samples at tt | 96.8 to 188.9 | 94.4 to 187.0 |
| largest DC current (nA) | tt | 30.80 | 30.39 |
| | ss | 24.58 | 24.19 |
| | ff | 40.40 | 41.18 |
| DC current at 3.0 V (nA) | tt | 21.07 | 21.22 |
| | ss | 16.76 | 16.88 |
| | ff | 28.29 | 28.52 |

The mend costs 0.15 nA at 3.0 V at tt (0.7 %) and 0.78 nA of the largest DC
current at ff. It adds no branch: the mirror PMOS of 4 um length have more
channel-length modulation than those of 8 um, which raises I0 by 0.8 % (6.500
against 6.448 nA at tt, `make size-por` on commit af2c30a).

Under 0.1 V of rail no device is biased, and the state is a ratio of
zero-bias leakage: the first inverter has a strong PMOS and a weak long NMOS,
so `x` stays at the rail and RSTN at VSS even where `y` reaches 0.7 of the
rail (ss, 0.1 V, in a probe outside the repository that ramped the rail over
1e6 s). RSTN cannot exceed the rail there, so the 0.2 V of the rule
is not at stake under 0.2 V.

The table gives the project's bench on the netlist before the mend (`git show
6657879:cells/por.spice`, `ABERS_BUILD=build/before bin/abers sim por -bench
lowrail -cells FOLDER -corners ...` on commit af2c30a) and after it (`bin/abers
sim por -bench lowrail` and `make crossings-por` on commit af2c30a), runs
`por-lowrail-sch-<corner>-0-af2c30a`. A figure is the largest RSTN up to
10 mV under that waveform's own trip. "Not whole" means that the rail column
of a sweep repeats a value or moves by more than its 2 mV step at some point,
where ngspice fell back on source stepping.

| corner | DC sweeps, before | rises 1, 10, 60 s, before | DC sweeps, after (mV) | DC trips after (V) | rises, after (mV) |
|---|---|---|---|---|---|
| tt | not whole (up) | 2.8 mV | 1.4 | 0.993, 0.895 | 2.8 |
| ss | not whole (up) | 7.0 mV | 2.0 | 1.029, 0.929 | 6.9 |
| ff | 1.0 mV | 1.2 mV | 0.9 | 0.961, 0.863 | 1.2 |
| tt, 85 C | RSTN follows the rail to 0.408 V up and from 0.230 V down | follows to 0.409 V | 1.5 | 0.767, 0.647 | 1.5 |
| ss, 85 C | RSTN follows the rail to 0.458 V up and from 0.278 V down | follows to 0.461 V | 2.0 | 0.799, 0.677 | 2.0 |
| ff, 85 C | 1.1 mV | 1.1 mV | 1.1 | 0.741, 0.621 | 1.1 |
| tt, -40 C | not whole | 46.2 mV | not whole | | 46.5 |
| ss, -40 C | not whole | 64.2 mV | not whole | | 64.5 |
| ff, -40 C | not whole | 27.4 mV | not whole | | 27.6 |
| ss MOS, res and hbt bcs | not whole (up) | 7.0 mV | 2.0 | 1.063, 0.963 | 6.9 |
| ff MOS, res and hbt wcs | 1.0 mV | 1.2 mV | 0.9 | 0.929, 0.829 | 1.2 |

Before the mend the hot end of tt and ss failed on every sweep and rise. At
27 C the DC sweeps of tt and ss were not whole: the junction node `e` then
had under 1e-16 S to either rail below 50 mV of rail, and ngspice left it
where an early point had put it. The mended netlist gives whole sweeps at
every corner and crossing at 27 C and 85 C. At -40 C the sweeps of both
netlists are not whole, so `por_low_rail_cold` and `por_trip_dc_cold` print
no figure and stay on `signoff/pending`, and the rises of the same runs
(`por_low_rail_ramp_cold`, at most 40.4 mV at ss on the schematic, runs
`por-lowrail-sch-*_m40-0-dcfa797`; 64.5 mV before the fall reset) stand
beside them. On those rises a faster rail lifts RSTN more (40.4, 27.0 and
20.0 mV at ss for 1, 10 and 60 s), because the output nodes lag a rail that
the leakage of -40 C can barely follow.

The low state rests on small currents. In a probe outside the repository
(operating points of both netlists at 0.2 V of rail) the trip PMOS of the
mended netlist carried 7.4e-14 A at ss and 27 C and 5.6e-17 A at ss and
-40 C, and the node `y` sat at 4.1 mV and 118 mV. The deck therefore sets gmin to 1e-18 S and abstol
to 1e-19 A, a hundred times and more below those currents; ngspice's default
gmin of 1e-12 S alone carries 2e-13 A at 0.2 V. `make por-floor` (`bin/abers
sim por -bench floor -corners "tt ss_85"`) runs the deck again with the rail
step halved (1 mV in the sweeps, a four-thousandth of each rise) and again
with gmin and abstol ten times lower (a clean clone of commit dcfa797, runs
`por-floor*-sch-{tt,ss_85}-0-dcfa797`):

| figure | corner | deck | step halved | change (mV) | gmin / 10 | change (mV) |
|---|---|---|---|---|---|---|
| rstn_low_max_v (V) | tt | 0.001150 | 0.001151 | 0.001 | 0.001150 | 0.000 |
| | ss, 85 C | 0.001577 | 0.001575 | -0.002 | 0.001577 | 0.000 |
| rstn_low_ramp_max_v (V) | tt | 0.002395 | 0.002394 | -0.001 | 0.002395 | 0.000 |
| | ss, 85 C | 0.001660 | 0.001660 | 0.000 | 0.001660 | 0.000 |
| trip_rise_dc_v (V) | tt | 0.992999 | 0.993500 | 0.501 | 0.992999 | 0.000 |
| | ss, 85 C | 0.798999 | 0.799500 | 0.501 | 0.798999 | 0.000 |
| trip_fall_dc_v (V) | tt | 0.894999 | 0.894500 | -0.499 | 0.894999 | 0.000 |
| | ss, 85 C | 0.676999 | 0.677500 | 0.501 | 0.676999 | 0.000 |

Every figure moves by under 1 mV against the 10 mV that the study allows;
the trips move by the half step of the finer sweep.

Over mismatch, `signoff sim signoff/por.toml lowrail --samples 30
--schematic` on commit af2c30a (seed of signoff, tt) gave, over the 29
samples that ran through, DC rising trips of 0.985 to 1.003 V, at most 2.4 mV
of RSTN under the trip on the DC sweeps and at most 4.1 mV on the rises. In
sample 27 the 1 s rise stopped at 0.665 s (a rail of 0.997 V, at the trip)
with ngspice's "Timestep too small" in the PNP, so signoff voided the run.
The same deck with abstol at 1e-18 A, or with gmin at 1e-17 S, runs through
and trips at 0.997 V. No row samples the lowrail bench, and the case stands
on `signoff/pending` as `miss:bench:lowrail_mc_timestep`.

The fault `por_mirror_narrow` of `signoff/por.toml`
(`tests/faults/por_mirror_narrow.patch`) puts the mirror PMOS back at 1 um by
8 um. `por_low_rail` then prints no figure at tt and ss, whose up sweeps are
not whole, and signoff counts the fault as caught. Its hot end, where the
circuit itself fails, is a stretch row, which a fault does not gate.

No row bounds the falling trip. Hysteresis has only a least value, so a
brown-out that asserts RSTN only at a rail of 0.15 V passes every row; a
probe outside the repository, the mended netlist without the always-on sink
`xmd`, does exactly that. The case stands on `signoff/pending` as
`miss:por:fall_trip_unbounded`.
