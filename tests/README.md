# Tests

    tclsh tests/all.tcl

runs every `tests/*.test` (tcltest), each in a child interpreter. It needs
`PDK_ROOT` pointing at the folder that holds the kit `ihp-sg13g2`, and `ngspice`,
`magic`, `git`, `timeout` and `env` on `PATH`; the tests set `PDK=ihp-sg13g2`
themselves where they need it (the machine's default PDK may be another kit). A
missing tool or kit makes the cases that need it fail, never skip.

The last line is `N passed, N failed`; the exit code is 1 if any case failed.
Above it, each case marked as a known miss (tcltest constraint `knownMiss`) that
still fails is listed as `miss: FILE NAME: DESCRIPTION`; a known miss counts
neither as passed nor as failed. A known miss that passes is listed as a `note:`
so that its mark can go. A skipped case, or a file that stops with an error,
counts as failed.

Some files alone: `tclsh tests/all.tcl -file por.test` (a glob, as tcltest's `-file`), or `tclsh tests/units.test` (there a known miss counts as failed).

| file | what it checks | time |
|---|---|---|
| `units.test` | engineering numbers, dBm, each range just past its end, garbled input | < 1 s |
| `spice.test` | the figure reader on real ngspice output (`fixtures/`) and faulty copies (`cases/`), run folders, corners and the crossings, the pool, the merge of extracted fingers (by hand, each refusal, and in ngspice against the fingers) | about 1 s |
| `pce.test` | the PCE driver `benches/pce.inc` on a linear stand-in for `rect` (`cases/fake_rect.spice`): the settling rule just inside and just past 0.5 % after four windows, three windows that give one ratio only, a fast step followed by a slow tail (which the rule of one ratio would accept inside the step, replayed in the test), a window of 29.5 periods that fails its point and one of 30 that passes, the cycle rule on a synthetic cycle of 40 and of 12 periods, on a constant series and with the rule off, the second lane (`benches/lane_sb.inc`) alone and driven beside the first (lane 2), the peak of a parabola by hand, a peak past either end of the grid, both bisections by hand, no bracket and too few steps, the aimed bracket search by hand against steps of 6 % and with one side only; the worst corner both ways, a tie and a missing corner; the point reader; the transient from zero; P_rcv at the fundamental of written waveforms by hand, in phase, 60 degrees behind and ahead, with a DC and a second harmonic in the current, its sign, a span of 1.5 periods, a bad frequency, and garbled, cut and missing files | about 25 s |
| `size.test` | eqs. 2.21 and 2.22 on the fixture against hand figures, C_X, Cc, MIM squares, the listed misses, options | < 1 s |
| `proof.test` | the sizing proof and sweep of `abers size`: phasors and input admittance of hand waveforms (capacitance and conductance, another phase, twice the current, a window of 2.5 periods, a wrong header, a garbled and a missing file) and of an ngspice transient against its own AC; a cell's capacitance from the input; each comparison just inside and past its tolerance and at a factor of 2; the hand VDC by hand and its implied drop; the Cc rule just past each limit; the smallest stage count, the ranking and the pick with unequal values in both orders and a tie; the grid's count; the re-check just past 0.5 % and the row; rows of the locked limits, a garbled, an unbounded and a missing file; `cells/sizes.txt` and garbled, half-finger and short copies; the start state of three stages against `benches/start_s3.inc` | about 2 s |
| `cli.test` | `bin/abers` as a subprocess: PDK unset, `nokit`, PDK_ROOT unset, empty or missing, no `.spiceinit`, bad options; `abers signoff` against `signoff run` on the same failing configuration (stdout, stderr and exit code alike) | about 2 s |
| `e2e.test` | `abers size rect` end to end with ngspice (tclsh and Magic console): figures, run folders, the cell and block files byte for byte, the summary, `-blocks`, a refused existing run folder | about 3 s |
| `tile.test` | `abers tile rect`: option errors, two and four stages a rail (instances and ports), no time stamps, the same bytes from tclsh and from the Magic console; `abers tile por`: an unknown option and a missing netlist | about 2 s |
| `sim.test` | `abers sim rect -bench leak`: the twin comparison just inside and just past its tolerance, a factor of 2 both ways and a wrong sign, the limit verdict, the rows of the locked limits (every row reaches a bench with its bound or is named where it is judged, the project's row at 85 C left to signoff, a bound changed on a copy reaching the table, a borrowed bound, a garbled file, a row of an unknown deck, two rows on one figure, a deck without rows, a bound that is not a number), garbled and missing `discharge_na`, the decks, bad options, `-short` off the study, the deck of a crossed corner, `-netlist ext` without a layout, and one run with ngspice (table row, run folders, a refused second run) | about 4 s |
| `mc.test` | `abers mc rect` and `abers mc por`: mean and sigma of 14, 15 and 17 nA by hand, least and greatest in both orders and a tie, one value and none, sigma against signoff's three digits just inside and past half a step, the sample labels and run names of two seeds and two counts, the sampled rows; the three-sample draw of `cases/mc/draw3` (table, verdict, `mc.csv` byte for byte, sigma again by tcllib's `math::statistics`), with a garbled, a missing and an erroring sample, a garbled, unlike, undrawn and missing `values.csv`, a sigma unlike signoff's and no verdict; bad options, each count and seed just past its end; the POR's trip draw written by hand in the test (each ramp's mean, sigma, least and greatest with their labels and mean plus and minus three sigma by hand, in both orders, the sigma pooled over both ramps against signoff's by hand, `mc.csv` with a column per ramp, a sample with one ramp, with no figure (the reason in the post's words) or with no `post.log`, a `values.csv` short of a print, of a row, with a third print, swapped ramps, a garbled value and none, an extracted draw that signoff ran on the schematic), mean plus and minus three sigma just inside and past each edge of both windows, the real three-sample draw of `fixtures/por/mc-trip-sch-tt-s11n3` (`mc.csv` byte for byte, thirteen sigmas against signoff's, each ramp's sigma by tcllib), the real three-sample draws on the extracted netlist of `fixtures/por/mc-trip-ext-tt-s11n3` (commit 8628702, every sample fails) and `-99760e1` (`mc.csv` byte for byte), `mc.csv` read back with garbled, short and missing copies, the kit's mismatch facts of every model of `cells/por.spice` and of copies with a pnp draw and without a parameter, the document of both draws (first line, side-by-side figures, copies) and beside an extracted draw in which no sample ran, written again, a hand document left alone, a draw missing, a changed tree, an extracted draw on the schematic and a garbled `mc.csv`; and on the committed cells, one commit: `abers sim` of the leak bench, then seeds 11 and 12 of `abers mc` through signoff sim, `mc.csv` against signoff's values, a refused second draw | about 10 s |
| `stress.test` | the Tcl twin of the stress bench: flattening netlists to their MOS (two levels by hand, the extracted lines, the 24 devices of the schematic, each refusal), the largest pair and forward bias by hand, unequal values in both orders and a tie, a missing node, garbled, cut, one-row, backward and missing wave files, the real fixture against the deck's figures, and `abers sim`'s twin just inside and past 0.1 % and at a factor of 2 both ways; the stress deck's 2 GHz drives against the two highest of `pce2g`'s grid | about 1 s |
| `layout.test` | the parameter checks of `layout/*.tcl`, each just inside and just past its rule, a comment with one double quote in a netlist, and a garbled netlist that stops Magic | about 1 s |
| `trip.test` | the trip rule of `tcl/abers/trip.tcl` on hand waveforms (`cases/por/trip_*`, held equal to their generator): the trips and hysteresis of a clean ramp by hand, one transition each way, RSTN under 0.2 V below the trip and within 50 mV of the rail above it, each just inside and past, the 10 mV edges around each trip, a ramp cut short at its top, start or end, the top that splits the halves, garbled, columnless and missing files, the lines of a run folder with either ramp failing, `benches/trip_post.tcl` passing and exiting 1, and the real 1 ms and 100 ms waveforms of tt against the deck's measures within 1 mV, with their rail steps of 1 mV | < 1 s |
| `lowrail.test` | the low-rail rule of `tcl/abers/lowrail.tcl` on hand sweeps and rises (`cases/por/lowrail_*`, held equal to their generator): the trip and the largest RSTN under it of a clean up sweep, down sweep and rise by hand, RSTN of 0.21 and 0.19 V under each trip against the rows `por_low_rail` and `por_low_rail_ramp` of `signoff/por.toml`, RSTN at half the rail and 1 mV over it, RSTN following the rail under the trip on either sweep and on a rise, the 10 mV edges and the 50 mV level, each just inside and past, a trip with no sample 10 mV above or under it, sweeps and rises cut short at their start, top or end, steps of 2.5 mV, 2.01 mV, none and back, garbled, short, columnless, misplaced and missing files, the lines of a run folder (the larger low of the two sweeps and the largest of the three rises in both orders and a tie, a fall above, under and on the rise, rises printing while a sweep fails), `benches/lowrail_post.tcl` passing and exiting 1 on each input missing or wrong, every `lowrail` figure that a row of `signoff/por.toml` reads, and the real runs of tt and of ss at 85 C against the deck's own measures within 1 mV | about 2 s |
| `dip.test` | the fast-fall rule of `tcl/abers/dip.tcl` on hand waveforms (`cases/dip/`, held equal to their generator): the largest RSTN of a clean return by hand, RSTN of 0.201 and 0.199 V on a return against the row `por_dip` of `signoff/por.toml`, the largest of two unequal cases in both orders, a sample of 0.5 V at a rail of 0.89 V (read) and 0.91 V (not read), the top before the fall and the rail at the return each just inside and past, waveforms cut short in the hold, under 0.9 V, under 99 % of the rail and before the end of the run, garbled, columnless and missing waveforms, event files garbled, short, backward, with a case twice or missing, or of another header, `flag_hold_us` with a tail, with no flagged hold, with a set that is not a tail, with the longest hold unflagged and with RSTN of 0.199 and 0.201 V, `benches/dip_post.tcl` passing and exiting 1; the fall to 1.2 V (`rstn_high_drop_v`): drops of 0.049 and 0.051 V against the row `por_dip_high`, two unequal drops in both orders, a rail of 1.09 V (not read) and 1.11 V (read), samples before the fall and after the return not read, no sample over 1.1 V, a wrong floor, garbled, cut and missing files; with ngspice, `abers sim por -bench dip -corners tt` on the committed cell, every figure printed and each case against the deck's own reading of its window within 1 mV | about 41 s |
| `iq.test` | the current bench and its ramp twin (`tcl/abers/iq.tcl`): 10 mV windows by hand (weighted by time, with RSTN edges and RSTN at half the rail), the twin just inside and past 10 %, a factor of 2 and a wrong sign, the largest point and sweep in both orders and a tie, synthetic ramps with edges in and beside the peak window, the report and its figures, garbled, cut, backward and missing ramps and sweeps, the script as a post, and the fixtures of tt; with ngspice on the committed cell, the largest current against the deck's files, the rail current at 3.0 V as the sum of the PMOS drain currents within 2 %, and the planted fault `faults/iq_rail_cap.patch`, which must give twin MISS | about 6 s |
| `porstress.test` | the stress check of the POR (`tcl/abers/porstress.tcl`): flattening with the pnp, the resistor and the MIM (two levels by hand, the 11 NMOS, 8 PMOS and three other devices of the fixture's netlist, each refusal), every terminal pair by hand, the leaders in both orders and a tie, the kit's limits from copies of its model cards (`cases/por/stress_*`, held equal to their generator) and from the kit itself, every limit of the process specification and of the kit 10 mV past, at and 10 mV inside, the rail at its peak and end, faulty waves, the fixture run of tt against the deck's own measures, and the post script with each input missing or wrong; resistor bodies in series merged into one (in both orders), and not merged through a tapped node, a port or another body | < 1 s |
| `por.test` | `abers size por` and `abers sim por` (`tcl/abers/por.tcl` and the POR corners of `corners.tcl`): each option error just past its end, the thermal voltage, the rhigh bar and the hand figures of made-up facts by hand, the sheet resistance of each corner and of faulty copies of the kit's corner files (`cases/por/por_*`, held equal to their generator), the resistor and trip PMOS that `choose` picks (the mean of the ss and ff trips on the target, each width limit just inside and past), each tolerance of the proof just inside and past and at a factor of 2, the report, the printed figures, the half spread, the rows of `signoff/por.toml` and a garbled copy of the limits, the least margin of a table in both orders and on the nearer bound, a corner with no value, the study, the model lines and sections of each POR corner, the decks, the post and the options of `abers sim por`, the floor study's table with a change just inside and past 10 mV and a run without its figure; the side-by-side table of both netlists (the difference in mV by hand, 0.9 V, 1.1 V and 50 mV met and 0.8999 V, 1.1001 V and 49.99 mV a MISS, the least margin of each netlist in both orders, a corner or a ramp that one netlist left unprinted, the rows left to signoff), the real post output of both netlists at tt, ss and ff (`fixtures/por/trip-*`), where the extracted netlist printed none, the extracted ports in the schematic's order, swapped, missing and with parameters, `-netlist ext` on a configuration without a layout; with ngspice, `abers size por` writing `cells/por.spice` byte for byte with every hand figure met, the 100 ms ramp against the DC trips of the proof within 10 mV, a refused second run, and the iq twin at tt | about 17 s |
| `views.test` | the views of `abers views` (`tcl/abers/views.tcl`): the LEF's pins with their direction and use, a pin written as an input, a pin and a macro missing, SIZE read and garbled, SIZE against the layout's box at 1 nm (met) and 2 nm, 2 um narrower and with width and height swapped (each refused), SIZE against signoff's area just inside and past its tolerance and 2 um narrower, a report that is no JSON, lacks the figure or holds no number, the LEF that Magic writes from the committed `layout/rect.mag` byte for byte against `views/rect.lef`; the load-line fit: interpolation by hand and outside a curve, a study of PCE 50 % at every point (every load of the table sqrt(P R / 2) by hand), PCE of 40 % and 60 % at 2 and 10 kOhm (the loads between by hand), the nearer of two roots both ways, no root, curves that share under two nodes, a missing load, garbled, short and empty `results.csv`; a hand table (written in the test) read back and with another header, a short line, a word, a zero VDC, an unknown load or source, a missing band, P_rcv or VDC falling, a lone load and nodes that share one load (each refused); the model compiled by OpenVAF and run in ngspice against the hand table's lines by hand at each corner and band, between nodes, clamped at both ends and past the lightest and heaviest load, a frequency between the bands refused, a file that OpenVAF refuses; the model check against hand deck figures equal, 4.99 % off both ways (met) and 5.01 % off both ways (MISS), a point on a table node or load and a model without a module; the committed models against the deck figures of `fixtures/vacheck/` (met), and the planted faults `faults/va_voc_rout_swapped.patch` and `faults/va_prcv_mw.patch` on a copy of `tcl/`, each of which must miss on the hand table and on the committed one; the listed misses of `signoff/pending` read, garbled and twice, and judged met, within half a point of their pinned error both ways, just past it both ways, unlisted, met while listed and listed for the other block; the command line's refusals and `-lefcheck` on the committed LEF | about 5 s |
| `pnp.test` | the substrate PNP overlay (`tcl/abers/pnp.tcl`): a pnpMPA per p+ region of a hand netlist (`cases/pnp/`) by hand, with m, without m or perimeter, on the well's own node, and every refusal (no AD or AS, an area or m of 0, garbled fields, an hv PMOS, a PMOS outside the cell, no substrate port, the collector node in use, no PMOS, no `.ends`, the cell missing or twice, an empty or missing netlist); lines of the merged extracted `rect`; both junction models' figures as the kit gives them, the bipolar corners' bf, the pmos scale by hand, a library without pnpMPA, a garbled parameter, a missing kit file or corner; each stress point's substrate current in both orders, garbled, missing and unmeasured points, a figure left unprinted, ngspice's resource summary, an empty log, runs without the overlay; the deck's quit, the loads of the stress deck, the schematic and both netlists refused; with ngspice, the substrate current of one pnpMPA within 2 % of the Gummel figure by hand, the pmos overlay's scale, and a hand figure 3 % off that misses | < 1 s |
| `xschem.test` | the xschem symbols (`tcl/abers/symbol.tcl`): `xschem/rect.sym` and `rect_sb.sym` written again byte for byte, the header line, pin boxes in the port order of a netlist and of a reversed one, a continued `.subckt` line, the includes of each block, a block calling a subcell without its file, kit devices left out, missing, bare, other-cell and garbled netlists (no ports, a bad port, a parameter, a port twice, no `.ends`, two definitions); `xschem/rect_tb.sch` netlisted headless (HOME in a scratch folder) and checked against `.subckt rect`, also in a copy elsewhere, with the planted fault `faults/rect_sym_pins_swapped.patch` (must fail), with the include taken out of a copy's symbol (xschem's empty `.subckt`, must fail), and with `rect_sb.sym` against `.subckt rect_sb`; xschem missing from PATH, silent or exiting 3; hand netlists: lower case, a swapped instance first or second of two, a net too many or too few, no instance, a `.subckt` of xschem's own, a missing include, another copy's cells, a lost symbol, a bare `.include`, missing files; one ngspice run of the netlist at va = 0.496339 V against the study's VDC, P_rcv and PCE within 2 % (just inside and past by hand) | about 8 s |
| `zin.test` | the input impedance and the L-match (`tcl/abers/zin.tcl`): R_p, C_p and Q of written waveforms of 5.3 kOhm parallel 463 fF and 457 Ohm parallel 692 fF by hand, the power at the fundamental as V^2 / 2 R_p, harmonics and a DC in the current, a current of the wrong sign, an inductive phase, a window of 2.5 periods, the wrong frequency, a frequency of 0, a word, a short row, columns in another order, a missing file and a window with no voltage (each refused); the power of R_p against the deck's P_rcv 1.99 % off both ways (passes) and 2.01 % off both ways (fails); `zin.txt`, an unprinted point, a missing waveform, a garbled point line, a run cut short; the L-match's design (the series form at Q 1e6 by the textbook, the shunt form kept at Q 10, the series form at Q 30, refusals) and `benches/lmatch.sp` against it; with ngspice, R parallel C against its AC and each match's share of P_av within 0.5 %; the zin run that `lmatch` takes, a missing one, one without the figure, and the loss of each Q by hand | about 3 s |
| `datasheet.test` | the datasheet generator (`tcl/abers/datasheet.tcl`) on the full sign-off run of commit 52a74ff (`fixtures/datasheet/`) and broken copies written by `cases/datasheet/make_cases.tcl` (held equal to it): worst, least and greatest under each kind of limit with unequal values in both orders and a tie, each limit just past, on it and inside, a figure against signoff's printed digits, the first line, ports, conditions, the rows per corner with their sources, the mismatch and 85 C rows, the area and wiring capacitance; a `values.csv` without a row, a corner or a sample, with a word for a number, six fields, another unit, a schematic figure, an unknown row or a figure twice, and missing `values.csv`, `table.md` and `report.json` (each refused); `table.md` one digit off in worst and least, at another corner, another status or limit, short of a row or garbled, and past the limit beside a healthy table (each refused); a garbled, unrun or unlike `report.json`; schematic runs missing, unfinished or failed, or finished without their figure (each not measured, with the deck's reason where it gives one) and garbled (refused); mismatch draws and a failed sample, the crossings, the model check (missing, garbled, absent), the LEF size and a garbled one, the whole and short study, a study of another commit named by `-study` (one missing and one of another block refused) and garbled ones, the plots with gnuplot, without (`-noplot`) and with gnuplot missing (fails); `rect_sb` from run folders, the commit of the tree, an unknown block, option or commit and a missing configuration | about 2 s |

Most faults of `tests/faults/` are not run here. Each is a patch that signoff
plants in a copy of the project (`[[fault]]` in `signoff/rect.toml` and
`signoff/por.toml`). Three are applied here to a copy instead:
`rect_sym_pins_swapped.patch` (`xschem.test`), `va_voc_rout_swapped.patch`
and `va_prcv_mw.patch` (`views.test`). `iq.test` applies
`iq_rail_cap.patch` as well as signoff.

The peak rule of `benches/pce.inc` has no case of a parabola that opens
upward, nor of a vertex outside its neighbours. With the first best grid point
and P_rcv moving one way, the parabola through it and its two neighbours
always opens downward with its vertex between them, so neither case can be
built through the deck, and the deck has no branch for them.

The cycle rule has no case of noise: a series whose per-period P_rcv jumps
at random, with no cycle, would set a cycle of a few periods from its turning
points, and whether three windows of such cycles then agree within 0.5 % is
not worked out. Nor is there a case of a ripple under a quarter of the
tolerance, which no turning point records: its windows can keep the ratio
test from settling until the cap fails the point.

Scratch folders go to `build/tests/`. The tests write their cell netlists
there too (`abers size -out`), and `e2e-committed-untouched` checks that
`cells/` is left as it was. The committed `cells/` and `layout/` are held
equal to a fresh `make build` by signoff's `rebuilt` check, not by a test.

## Known misses

- `size.test size-eq222-on-nmos-miss`, `size-eq222-on-pmos-miss`: the on-term of
  eq. 2.22 (thesis "Ultra low power CMOS rectifier design for RF energy harvesting
  systems using self-body-biasing techniques", section 2.6), fitted to the PSP
  operating point, against 2/3 eps_ox/t_ox W L with the drawn L = 130 nm and the
  kit's t_ox, tolerance 25 % (a factor of 2 falls outside). The fixture's run
  (`rect-devop-sch-tt-0-nocommit`, tt, Vgs = Vds = 0.8 V) gives 11.15 fF against
  33.39 fF (NMOS, 25 um) and 15.75 fF against 60.75 fF (PMOS, 40 um). The same
  run's linear-region gate capacitance gives the model's charge length
  L_cv = 0.042 um (NMOS) and 0.034 um (PMOS); with L_cv in place of L the 2/3
  holds within 4 % (`size-eq222-on-lcv-*`, which pass).
- `por.test por-size-trip-inside-sized`, `por-size-iq-inside-sized`: the
  options of `abers size por` take trips of 0.8 to 1.4 V and budgets of 20 nA
  to 1 uA, but a trip PMOS of 2 to 200 um reaches only about 0.91 to 1.09 V
  at tt on 100 nA, and at 1.0 V a budget of 20 nA or 1 uA would need a trip
  PMOS of 1 um or 933 um. `choose` refuses each with the width it would need.
