# The power-on reset

`por` is the tag's power-on reset and brown-out monitor. It watches the
rectified rail VDC and holds RSTN low while the rail is under the rising
trip, releases it above, and pulls it low again when the rail falls under the
falling trip. It draws about 21 nA at 3.0 V (tt) and never more than about
40 nA (ff, just under the trip), and every device is a thick-oxide (hv) MOS,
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
holds its voltage over process (0.06 % of half spread), and the PMOS moves
with the MOS corner, so the trip spreads by about 5 % against the 10 % of
the window.

- **Core.** A weak-inversion beta multiplier: `xmn1` (4 units) and `xmn2`
  (16 units) share their gate and body, and `xr` (rhigh, 0.5 um by
  1,820 um) sits under `xmn2`. The PMOS mirror `xmp1`, `xmp2` forces equal
  currents, so the resistor holds UT ln 4 and I0 = UT ln 4 / R, about
  6.7 nA at tt. The slope factor drops out because both devices share gate
  and body.
- **Start-up.** `xms` pulls the PMOS gates low while the flag `su` is high.
  `su` is pulled up by a half-unit PMOS mirror and down by a full-unit NMOS
  mirror, so it sits low once the core runs; `xcsu` (25 um2 MIM to VDD) lifts
  it on a rising rail.
- **Junction reference.** `xme` feeds I0/2 into the emitter of `xq`
  (pnpMPA, emitter 2 um by 10 um, base and collector on VSS), node `e`.
- **Detector.** The trip PMOS `xmsw` (20 um by 1 um, source on `t`, gate on
  `e`) feeds node `y` from the current-limited source `xmq` (4 I0). The sink
  on `y` is `xmd` (I0/4) and, while RSTN is low, the switched leg `xmh`
  with `xmhs` (7 I0/4 more). The rail trips when VDD - VEB is the VSG that
  passes 2 I0; once RSTN is high the sink drops to I0/4, so the rail must
  fall until VSG passes only I0/4. The ratio of 8 sets the hysteresis,
  n UT ln 8, about 83 mV, plus the drop of `xmq` at 2 I0, UT ln 2.
- **Core-off reset.** `xmrst` and `xmrst2` hold `y` and RSTN low while `su`
  is high, that is while the core has not started.
- **Output.** Two inverters, skewed so that RSTN is pulled low from the
  first millivolts of the rail: the first has a strong PMOS and a weak long
  NMOS, the second the reverse.

## Reference study

Each candidate trip reference was measured diode-connected at the current
that the design plans for it (`benches/refs.sp`, `abers sim por -bench
refs`): MOS at 10 nA and 10 um by 1 um, the junctions at I0/2 = 3.33 nA,
the trip PMOS at 2 I0 = 13.3 nA (rising) and I0/4 = 1.67 nA (falling).
Resistors, capacitors and bipolars move with the MOS corner, as the locked
corners say. The spread is half of the range over the three corners, as a per
cent of its middle, against the 10 % of the trip window. The mismatch
columns come from 30 samples at tt through signoff (`make refs-mc`).

REFS_TABLE

The kit has no mismatch model for `pnpMPA`, so its sigma of zero is a gap of
the kit, not a property of the device. The trip leans on it: of the
stack's sigma of about 1 mV over mismatch, all comes from the trip PMOS and
none from the PNP. A PNP of this area in a process of this kind would add a
VEB sigma of the order of 1 mV, which would double the trip's sigma and
still leave it more than 60 sigma inside the window.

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

SIZE_TABLE

## Benches and rows

| bench | what it does |
|---|---|
| `benches/trip.sp` | the rail from 0 V to 3.0 V and back at a 1 ms ramp, then at a 100 ms ramp, each from 0 V (Gear, no `.ic`). `benches/trip_post.tcl` prints `trip_rise_v` and `hyst_mv` for each ramp only if, on both ramps, RSTN switches exactly once each way, stays under 0.2 V below the trip and within 50 mV of the rail above it, and the waveform is whole |
| `benches/iq.sp` | DC sweeps up and down in 5 mV steps; `iq_max_na` is the larger peak |
| `benches/iq_ramp.sp` | the twin: the same sweeps and the 100 ms ramp, its current averaged over 10 mV windows of rail, each window with an RSTN edge left out; it must agree with the DC sweep within 10 % where the DC current is largest |
| `benches/por_stress.sp` | the 100 ms ramp; `benches/por_stress_post.tcl` takes the largest voltage across every terminal pair of every device |
| `benches/refs.sp` | the reference study (above) |

ROWS_TABLE

## Limits

LIMITS_TEXT
