# The power-on reset

`por` is the tag's power-on reset and brown-out monitor. It watches the
rectified rail VDC and holds RSTN low while the rail is under the rising
trip, releases it above, and pulls it low again when the rail falls under the
falling trip. It draws about 21 nA at 3.0 V (tt) and at most 40 nA at the
locked corners (ff, just under the trip), and every device is a thick-oxide (hv) MOS,
the `pnpMPA` substrate PNP, an `rhigh` resistor or a MIM capacitor.

| port | what it is |
|---|---|
| VDD | the rail that is watched, VDC of the rectifier, 0 to 3.0 V |
| VSS | ground and the p-substrate |
| RSTN | reset, active low: under 0.2 V below the trip, within 50 mV of VDD above it |

The netlist is `cells/por.spice`, written by
`abers size por -rail vdc -trip 1.0 -iq 100n`. The layout is not drawn yet.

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
  6.7 nA at tt, whatever the slope factor.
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
- Iq at 3.0 V = 3.25 I0 (core 2 I0, start-up branch I0/2, junction I0/2,
  sink I0/4); the largest, just under the trip, is 5 I0.

The sizing takes I0 = iq / 15, so that the largest hand Iq is a third of the
budget, and picks the trip PMOS width that centres the mean of the ss and ff
rising trips on the target.

| figure | corner | hand | simulated | tolerance |
|---|---|---|---|---|
| I0 (nA) | tt | 6.663 | 6.448 | 10 % |
| | ss | 5.331 | 5.132 | |
| | ff | 8.884 | 8.658 | |
| Iq at 3.0 V (nA) | tt | 21.66 | 21.07 | 10 % |
| | ss | 17.32 | 16.76 | |
| | ff | 28.87 | 28.29 | |
| DC rising trip (V) | tt | 0.9984 | 0.995 | 30 mV |
| | ss | 1.034 | 1.031 | |
| | ff | 0.9663 | 0.965 | |
| DC falling trip (V) | tt | 0.8994 | 0.895 | 30 mV |
| | ss | 0.9341 | 0.929 | |
| | ff | 0.868 | 0.863 | |
| DC hysteresis (mV) | tt | 99.04 | 100 | 20 mV |
| | ss | 99.8 | 102 | |
| | ff | 98.28 | 102 | |

Every figure is within its tolerance (`abers size por -rail vdc -trip 1.0
-iq 100n` on commit 3316b76, runs `por-sizerefs-sch-*-0-3316b76` and
`por-sizeproof-sch-*-0-3316b76`). The sizing gave an rhigh bar of 1,820 um
(5.38 MOhm at tt) and a trip PMOS of 20 um. The hand I0 is 3 % to 4 % above
the simulated one at every corner.

## Benches and rows

| bench | what it does |
|---|---|
| `benches/trip.sp` | the rail from 0 V to 3.0 V and back at a 1 ms ramp, then at a 100 ms ramp, each from 0 V (Gear, no `.ic`). `benches/trip_post.tcl` prints `trip_rise_v` and `hyst_mv` for each ramp only if, on both ramps, RSTN switches exactly once each way, stays under 0.2 V below the trip and within 50 mV of the rail above it, and the waveform is whole |
| `benches/iq.sp` | DC sweeps up and down in 5 mV steps; `iq_max_na` is the larger peak |
| `benches/iq_ramp.sp` | the twin: the same sweeps and the 100 ms ramp, its current averaged over 10 mV windows of rail, each window with an RSTN edge left out; it must agree with the DC sweep within 10 % where the DC current is largest |
| `benches/por_stress.sp` | the 100 ms ramp; `benches/por_stress_post.tcl` takes the largest voltage across every terminal pair of every device |
| `benches/refs.sp` | the reference study (above) |

The figures below are on the schematic. Values are the 1 ms ramp, then the
100 ms ramp (runs `por-trip-sch-*-0-3316b76`, `por-iq-sch-*-0-3316b76`,
`por-por_stress-sch-*-0-3316b76`); the mismatch rows are from `signoff run
signoff/por.toml` on commit 618a09a, 30 samples at tt for both ramps.

| row | bound | tt | ss | ff | 30 samples at tt |
|---|---|---|---|---|---|
| por_trip, rising trip (V) | 0.9 to 1.1 | 1.020, 0.997 | 1.059, 1.032 | 0.986, 0.966 | 0.987 to 1.032 |
| falling trip (V), printed only | | 0.843, 0.891 | 0.864, 0.925 | 0.823, 0.861 | |
| por_hyst (mV) | >= 50 | 177.2, 105.8 | 194.7, 107.0 | 162.7, 104.6 | 96.8 to 188.9 |
| por_iq, largest DC current (nA) | <= 100 | 30.80 at 0.995 V | 24.58 at 1.030 V | 40.40 at 0.960 V | |
| por_stress_process, pairs over the process specification | 0 | 0 | 0 | 0 | |
| por_stress_kit, pairs over the kit's model files | 0 | 11 | 11 | 11 | |

The least trip margin is ss at the 1 ms ramp, 41 mV under 1.1 V. The 1 ms
ramp reads 20 to 27 mV higher than the 100 ms ramp; at 3 mV of rail a
microsecond, that is a delay of 7 to 9 us in the nanoamp nodes.

The largest DC current sits just under the rising trip, where the trip PMOS
passes the whole sink of 2 I0 before RSTN rises. The twin, the 100 ms ramp
averaged over 10 mV windows, agrees within 0.1 % at tt, ss and ff, once the
windows that hold an RSTN edge (on the way up) or that the ramp never reaches
(3.0 V, on the way down) are replaced by their nearest neighbour. A 10 pF
capacitor on the rail with a 1 ms ramp (`tests/faults/iq_rail_cap.patch`)
makes the twin read 59.4 against 29.1 nA on the way up (`iq.test
iq-fault-rail-cap`, the patched deck at tt on a copy), and `make iq-twin`
fails with `twin MISS`; signoff plants it as the fault `iq_rail_cap`. At
3.0 V the DC current, 21.065 nA at tt, equals the sum of the drain currents
of the seven PMOS on VDD within 0.006 % (`iq.test`).

Every thick-oxide device stays within 3.0 V for VGS, VGD, VGB and VDS, the
kit's limit, and the process specification's 3.3 V for the gate. Several sit
exactly at 3.0 V, so a rail above 3.0 V would overstress them. Eleven devices
whose drain reaches the rail see 2.38 to 3.0 V from drain to body, against
the 1.6 V of VDB_MAX in the kit's `sg13g2_moshv_parm.lib` and under the 12 V
of well junction breakdown in the process specification (2.4, 2.5). No NMOS
in the p-substrate can keep its drain within 1.6 V of VSS once it drives a
node to a 3.0 V rail, so `por_stress_kit` stays on `signoff/pending` with that
reasoning, and the bench prints the disagreement of the two sources.

`signoff run signoff/por.toml` takes 1 min 16 s on 2 cores (commit 618a09a)
and ends `SIGNOFF OPEN`: the layout is not drawn, so each binding row is held
on the schematic, and `por_stress_kit` misses.

## Limits

### Temperature and the crossed corners

The locked corners are at 27 C. You can run the trip and iq benches at
-40 C and 85 C and where the MOS corner crosses the resistor and bipolar
corners with `make crossings-por`. The figures below are the 100 ms ramp
(runs `por-trip-sch-<corner>-0-3316b76`, `por-iq-sch-<corner>-0-3316b76`).

| corner | rising trip (V) | falling trip (V) | hysteresis (mV) | largest DC current (nA) |
|---|---|---|---|---|
| tt, -40 C | 1.245 | 1.163 | 82.3 | 14.16 |
| ss, -40 C | 1.285 | 1.201 | 83.1 | 11.45 |
| ff, -40 C | 1.209 | 1.127 | 81.7 | 52.34 (one DC point at 0.14 V) |
| tt, 85 C | 0.772 | 0.635 | 136.8 | 41.95 |
| ss, 85 C | 0.803 | 0.663 | 140.2 | 33.23 |
| ff, 85 C | 0.746 | 0.612 | 133.8 | 55.31 |
| ss MOS, res and hbt bcs | 1.067 | 0.961 | 106.3 | 41.28 |
| ff MOS, res and hbt wcs | 0.931 | 0.827 | 104.3 | 23.98 |

The crossings of the resistor and bipolar corners stay inside the window.
Temperature does not: the trip falls by about 3.8 mV/K, because VEB and the
VSG of the trip PMOS in weak inversion both fall with temperature, and the
rise of I0 with temperature (UT up, the rhigh bar down by 2300 ppm/K) gives
back only about 0.4 mV/K of it by hand. A PTAT drop that cancels the rest
across an rhigh bar in the trip path would be about 32 times the core's
UT ln 4, some 1.15 V at 27 C, which the 1.0 V trip leaves no room for. The
rows `por_trip_cold` and `por_trip_hot` of `signoff/por.toml` hold these
cases as stretch rows. At -40 C the DC sweeps show a single
point of high current where the DC state changes under 0.3 V, and the twin
refuses its own sweeps there, because ngspice leaves the swept source at
another value at such a point.

### Slow rails

Under about 0.3 V of rail the core runs on under a picoampere, and the trip
PMOS at zero VSG leaks about as much as the sink pulls. On a rail that rises
slowly enough for leakage to win over the charging of the nodes, the
detector then reads the rail as above the trip and RSTN follows the rail at a
few tenths of a volt, over the 0.2 V of the rule. `abers sim por -bench
slowramp` measures the largest RSTN up to 0.6 V of rail for rises of 1 s to
60 s (runs `por-slowramp-sch-<corner>-0-3316b76`).

| corner | first rise (0 to 3.0 V) with RSTN over 0.2 V | RSTN there (V) |
|---|---|---|
| tt | 60 s | 0.273 |
| ss | 60 s | 0.309 |
| ff | 7 s | 0.254 |
| tt, 85 C | 1 s | 0.410 |
| ss, 85 C | 1 s | 0.461 |
| ff, 85 C | none up to 60 s | 0.001 |
| tt, -40 C | 60 s | 0.417 |
| ss, -40 C | 60 s | 0.467 |
| ff, -40 C | 60 s | 0.369 |

The trip bench's ramps of 1 ms and 100 ms pass at every corner and crossing.
The case stands on `signoff/pending` as `miss:por:slow_ramp_low_rail`.
