# Cases: inputs the project writes

Copies of `../fixtures/devop-tt.stdout.txt` (the threshold lines included), each with one deliberate fault:

- `devop-tt-garbled.stdout.txt`: the value of `nmos_on_cgs_ff` garbled to `1.11x525e+01`.
- `devop-tt-missing.stdout.txt`: the line `nmos_off_cgsol_ff = ...` removed.
- `devop-tt-twice.stdout.txt`: the line `pmos_on_cgs_ff = ...` printed twice.
- `devop-tt-error.stdout.txt`: an ngspice `Error: no such vector ...` line added.

The figure reader must refuse each of them (tests/spice.test).

Copies of `../fixtures/leak-tt.stdout.txt`, each with one deliberate fault:

- `leak-tt-garbled.stdout.txt`: the value of `discharge_na` garbled to `9.9x13977e+00`.
- `leak-tt-missing.stdout.txt`: the line `discharge_na = ...` removed.

`abers sim` must refuse both (tests/sim.test).

Netlists written for the tests:

- `fake_rect.spice`: a linear stand-in for `rect`, with the ports and inner
  nets of the block. Each source sees a resistance, so P_rcv is known by hand,
  and the output settles with a set time constant to the VDC that a chosen
  parabola of PCE in dBm gives. An oscillator on X1 and Y1 can scale both
  currents over a slow cycle, a node X3 that decays from its start state can
  add a slow tail to the output (`fake_bs`, `fake_cs3`), and a second block
  `rect_sb`, whose sources see
  2 kOhm, stands in for the second lane. `tests/pce.test` drives
  `benches/pce.inc` on it.
- `fingers.spice`: five fingers of one NMOS as Magic writes them, two of them
  with drain and source swapped, beside a MIM cap and a wiring cap.
  `tests/spice.test` merges it by hand and in ngspice.

Netlists and waves of the stress twin (`tests/stress.test`):

- `stress_pair.spice`: a block `pair` of two levels with three MOS. The
  instance `XH1` of `half` holds an NMOS and a PMOS whose body is on LO, as in
  `stage_ldcf`. The top PMOS `XMP3` has its body on its own port `WELL` and its
  model on a continuation line, beside a MIM cap that the twin leaves out.
- `stress_flat.spice`: a few lines of `build/merged/rect.spice` (two MIM caps,
  two wiring caps and four MOS), with the line of `XM2` split over continuation
  lines. The flat netlist must give its four MOS in order.
- `stress_wave_hand.txt`: three rows of the nets of `stress_pair.spice` in the
  format of `wrdata`. The largest pair (1.5 V on g-s of `xh1.xmp1`) and forward
  bias (1.3 V on s-b of `xmp3`) are worked out by hand in the test.
- `stress_wave_order.txt` and `stress_wave_tie.txt`: two rows each, with the
  largest pair in one device (0.9 V against 0.5 V) or equal in two (0.7 V).
  The twin is run with the two devices in both orders.
- `stress_wave_drain.txt` and `stress_wave_reverse.txt`: two rows each, with a
  PMOS drain above its body (0.6 V) and with every junction reverse biased
  (the least negative, -0.2 V, is the figure).

Copies of `stress_wave_hand.txt`, each with one deliberate fault, which the
wave reader must refuse:

- `stress_wave_garbled.txt`: the value 0.9 of `nd_mid` garbled to `9.0000x000e-01`.
- `stress_wave_cut.txt`: the last row cut after four columns.
- `stress_wave_notime.txt`: `time` removed from the header.
- `stress_wave_single.txt`: the header and the first row only.
- `stress_wave_back.txt`: the time of the last row set back to 0.5 ns.
- `stress_wave_missing.txt`: the column `nd_well` removed, so `xmp3` has a net
  without a column.

Inputs of the sizing proof and sweep (`tests/proof.test`):

- `cintran_wave_garbled.txt`: three rows of the source waveforms in the format
  of `wrdata`, with the value 0.5 of `v(rfp)` garbled to `5.0000x000e-01`.
- `limits_garbled.toml`: a `[[spec]]` row with the line `min 0.8`, which is not TOML.
- `limits_unbounded.toml`: a `[[spec]]` row with neither `min` nor `max`.
- `sizes_garbled.txt`, `sizes_fingers.txt`, `sizes_missing.txt`: copies of the
  form of `cells/sizes.txt` with a garbled width (`2x5`), 5.5 fingers, and no
  `wp_um`.

A draw of three samples as `signoff sim` leaves it, written for the tests:

- `mc/draw3/`: `signoff.out` with signoff's verdict on `discharge_1v0_mc` and its
  sigma (1.53), `signoff/spec/values.csv`, and one `run.log` per sample with
  `discharge_na` at 14, 15 and 17 nA (mean 46/3, sigma sqrt(7/3) = 1.5275 by hand).
  `tests/mc.test` garbles, removes and edits copies of it.

The power-on reset, in `por/`, each file written by the generator that its
first line names:

- `make_trip_cases.tcl` writes `trip_*.txt`: a clean ramp of the rail in
  steps of 0.1 V with RSTN by hand, and copies with one fault each (a second
  edge, RSTN 0.21 and 0.19 V under the trip, 60 and 40 mV under the rail
  above it, the edges of 10 mV, a waveform cut short, a garbled value, a
  missing column). `tests/trip.test` judges them.
- `make_iq_cases.tcl` writes `iq_*.txt`: DC sweeps and ramps with known
  currents, for the window averaging and the twin of `tests/iq.test`.
- `make_stress_cases.tcl` writes `stress_*`: a two-level netlist with a PNP,
  an rhigh bar and a MIM, waves with known pairs, and copies of the kit's
  model files with and without their SOA limits, for `tests/porstress.test`.
- `make_por_cases.tcl` writes `por_*`: copies of the kit's `cornerRES.lib`
  and `cornerHBT.lib` with a section or a sheet resistance removed, and the
  locked `por.limits.toml` with one garbled line, for `tests/por.test`.
- `make_lowrail_cases.tcl` writes `lowrail_*.txt`: DC sweeps of the rail up
  and down in 2 mV steps and rises of 0 to 1.5 V with RSTN by hand, and copies
  with one fault each (RSTN 0.21 and 0.19 V under the trip, RSTN that follows
  the rail from 0.14 to 0.27 V, a fall above the rise, the 10 mV edges and the
  50 mV level, steps of 2.5 mV and steps back, waveforms cut short, a garbled
  value, a missing column). `tests/lowrail.test` judges them.

Broken copies of the sign-off run of `../fixtures/datasheet/` for the datasheet
generator (`tests/datasheet.test`), in `datasheet/`. `make_cases.tcl` writes
every one of them from the fixtures, and its first line names it:

- `values_*.csv`: `values.csv` without the row `vdc_953m_10k_m5dbm`, without
  `pce_2g_2k` at ss and without sample 17 of `discharge_1v0_mc`; with a garbled
  value (`74.66x3928899`), a line of six fields, the unit pA in place of nA, a
  figure on the schematic, an unknown row and a line written twice; with
  `pce_953m_10k` at ff at 29.999 % (just past its limit of 30 %) and at 30 %;
  and with the extremes of `pce_953m_10k` (a lower limit) and
  `prcv_0v6_953m_50k` (an upper one) swapped between ss and ff.
- `table_*.md`: `table.md` to match the values past the limit, on it and
  swapped, and with one fault each against values.csv: a worst and a least one
  digit off, the worst at another corner, a status, a limit, a row left out and
  a line of seven cells.
- `report_*.json`: `report.json` cut in half, with a check that did not run,
  and with a worst of `pce_953m_10k` unlike values.csv.
- `results_*.csv`: the study's `results.csv` with a garbled PCE and with a line
  of eleven fields.
- `rect.lef` and `rect_garbled.lef`: a small LEF macro of `rect` with the size
  140.4 by 146.27 um, and the same with a SIZE line short of its height.
- `mc_draw3.csv`: the `mc.csv` of a draw of three samples at 14, 15 and 17 nA
  (mean 46/3, sigma sqrt(7/3) = 1.5275 by hand).
