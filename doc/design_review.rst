Design review
=============

This table follows every finding of the design review of the plan (ids O, L
and B of its first round, D of its second, E of its third, F of its fourth),
the cases found while the POR was laid out (ids G)
and every case of
the later review of the plan (issue 7) and of the review of the tiled
rectifier and its benches (ids T). Each row gives the failing case, its severity, the fix
or the reason for none, and the test or run that covers it. Where nothing
covers it yet, the row says ``open`` and names the part that will, with its
row of ``signoff/pending``.

Severity is *high* where a row of the specification could pass a failing
design or fail a sound one, or where a device could be overstressed unseen. It
is *medium* where runs, budgets or faults would stop working but no figure
would be wrong unseen.

You can run every test named here with ``make test``. Tests are written as
``FILE NAME`` (for example ``size.test size-cx``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - O1
     - A deck that loops over loads prints ``vdc_m5dbm_v`` for 2 kOhm too.
       There the 0.8 V row fails at any PCE (0.795 V at 100 %).
     - high
     - One spec deck for each frequency and load, each figure printed once.
       The study sweep gets its own deck.
     - ``benches/pce953.sp``, ``pce2g.sp`` and ``sens50k.sp``, each at one
       frequency and load, each figure printed once, judged by ``signoff run``
       (``doc/rect.md``). The study has its own deck, ``benches/study.sp``.
   * - O2
     - Run folders of two candidates, of ``rect`` and ``rect_sb``, or of the
       schematic and the extracted netlist collide.
     - medium
     - The folder name holds cell, bench, netlist, corner, index and commit,
       and an existing folder is refused. ``-bias sb`` runs are named
       ``rect_sb-...``.
     - ``spice.test spice-run-name``, ``spice-run-name-bad``,
       ``spice-folder-exists``; ``e2e.test e2e-refuse``,
       ``e2e-sb-same-cells``; the sch and ext runs of ``abers sim`` in
       ``sim.test`` (``doc/rect.md``).
   * - O3
     - The PSP op's ``cgs`` holds no overlap (0.007 fF against 11.1 fF of
       ``cgsol``, off NMOS of 25 um, tt), so eq. 2.21 came out 3.4 times low
       and the Cc floor with it.
     - high
     - ``abers size`` sums ``cgs + cgsol`` and adds junction caps for node X.
       Eq. 2.21 is compared with the transient fundamental, and AC only with
       the all-off sum.
     - ``size.test size-eq221-cin``, ``size-cin-hand``, ``size-cx``. ``abers
       size rect`` compares eq. 2.21 with the transient fundamental at
       953 MHz and 2 GHz (within 17 %) and the all-off sum with AC (30 %
       short, ``miss:size:alloff_vs_ac``), ``doc/sizing-rect.md``; the
       phasors are held to a hand case and to ngspice's AC in
       ``proof.test proof-admittance-capacitor``, ``proof-admittance-ngspice``.
   * - O4, L5
     - The PMOS body short could not be drawn, because one tub made the body
       the cell's LO. Low in the chain the short changes nothing (9.9 nA
       healthy, 9.9 nA in S1, 10.4 nA in S2, 21.2 nA in S4, 22 mA in S6).
     - medium
     - The PMOS NWell is a net of its own, strapped to LO or HI, and the NMOS
       pair sits in an isolated p-well whose ring is on HI. The fault is
       placed in S6 and judged on ``discharge_1v0``. The lower placements
       stay listed misses.
     - The wells: ``signoff run signoff/rect.toml`` lvs of ``stage_ldcf`` and
       ``stage_sb`` (``doc/leaf-cells.md``). The fault: ``[[fault]]
       s6_body_to_vss``, caught at 43.9 mA against 9.914 nA healthy (tt,
       extracted). The misses: ``s1_body_to_vss``, ``s2_body_to_vss`` and
       ``s4_body_to_vss`` on ``signoff/pending`` with their figures
       (``doc/rect.md``).
   * - O5, L3, B5
     - The rail reaches 3.5 V at peak PCE and about 5 V at +13 dBm, past
       every device limit of the POR. The plan loaded no hv, HBT or resistor
       corners.
     - high
     - The POR is specified for a 0 to 3.0 V rail. Each terminal pair is
       printed against the model files and against the process
       specification (2.4, 2.5). ``cornerMOShv``, ``cornerHBT`` and
       ``cornerRES`` are loaded for ``por``. The rail limiter of the top tile
       holds the rail.
     - ``benches/por_stress.sp`` with ``benches/por_stress_post.tcl`` prints
       every pair of every device against the kit's files (read from
       ``sg13g2_moshv_parm.lib``) and the process specification, and the
       rows ``por_stress_process`` and ``por_stress_kit`` of
       ``signoff/por.toml`` count the pairs over each (``porstress.test``;
       ``doc/por.md``, Benches and rows). ``abers`` loads the hv, HBT and
       resistor corners for ``por`` (``por.test por-corners-lines``). Open:
       eleven drain-to-body junctions over the kit's 1.6 V
       (``por:spec:por_stress_kit*``) and the limiter
       (``brief:release:top_tile``).
   * - L1
     - The stress figure was undefined. The hazard is the forward-biased
       PMOS junction (0.6 V at peak PCE, 0.88 V at +13 dBm) through parasitic
       PNPs that no model holds.
     - high
     - Row ``stress``: the largest pair voltage up to +10 dBm at most 1.6 V.
       The bench also prints the largest forward bias, and the study states
       where the models stop.
     - ``benches/stress.sp`` on both netlists at every corner, its figure
       taken again in Tcl from the waveforms that the deck writes
       (``stress.test``). The forward bias against P_rcv and the limit of
       the models are in ``doc/rect.md`` (Stress, self-limit and the LDCF
       gain).
   * - L2
     - Two equal windows within 0.5 % accepted points 13 %, 7 % and 2.5 %
       low at 50 kOhm.
     - high
     - A point is accepted when the geometric extrapolation of three windows
       of about one time constant leaves under 0.5 %. Each load has a period
       cap, and reaching it fails the point.
     - The rule in ``benches/pce.inc``, with the 600 and 4,000 period caps.
       ``pce.test pce-settle-inside`` and ``pce-settle-past`` (0.45 % and
       0.55 % left after three windows of one time constant) and
       ``pce-settle-value``.
   * - L4
     - A grid that ends at +2.16 dBm puts the vertex at +15.2 dBm and 95 %. A
       bisection that was never bracketed returns the bracket's end.
     - high
     - The parabola is used only through an interior best point. Through the
       first best point, with P_rcv moving one way, it always opens downward
       with its vertex between the neighbours, so no clamp is needed.
       Bisection starts only once steps of the amplitude have bracketed the
       target. Otherwise no figure is printed.
     - ``pce.test pce-peak-hand`` (an exact parabola, 50 % at 2 dBm),
       ``pce-peak-end``, ``pce-peak-start``, ``pce-bisect-vdc``,
       ``pce-bisect-dbm``, ``pce-bisect-no-bracket`` and
       ``pce-bisect-short``. The reason why the upward and clamp cases
       cannot be built is in ``tests/README.md``.
   * - B1
     - 294 points at the first counts do not fit the 30 minutes of
       ``signoff run``.
     - medium
     - Six-point spec grids and periods counted per load, about 150 points
       and 18 at 50 kOhm.
     - ``signoff run signoff/rect.toml`` with the three decks, the leak rows
       and nine faults took 25 min 56 s on 2 cores (commit 5d7f20a,
       ``doc/perf.md``). The decks ran 13 to 14, 6 and 8 to 11 points a
       corner, and the fingers of the extracted netlist are merged so that a
       point costs what it costs on the schematic.
   * - B2
     - Four faults on PCE rows re-run 144 points each.
     - medium
     - The body short is judged on ``discharge_1v0``, an operating point.
       Only the tenth-width PMOS runs the two PCE rows.
     - The body fault runs ``discharge_1v0`` alone, an operating point at
       three corners (``doc/rect.md``). The tenth-width PMOS runs the two PCE
       rows in two ``[[fault]]`` entries, ``pmos_tenth_width_953m`` and
       ``pmos_tenth_width_2g``, both listed misses (``doc/rect.md``).
   * - B3
     - ``sim -short`` at three corners and six curves and the 32-candidate
       sweep take ``.ci/run`` to 45 to 62 minutes.
     - medium
     - CI runs ``sim -short`` at tt on the two binding curves. The size sweep
       is a make target outside CI, and CI re-checks the committed sizes.
     - ``.ci/run`` runs ``abers sim rect -bench pce -short -corners tt`` and
       no sweep. ``make size-sweep`` runs the 32 candidates outside CI, and
       ``.ci/run`` runs ``make size-check``, one ``pce953`` run at ss on the
       committed cells against the figure that the sweep recorded
       (``doc/sizing-rect.md``). The times are in ``doc/perf.md``.
   * - B4
     - At 50 kOhm the output's slow tail (600 to 650 periods) is within
       0.5 % only after about 2,250 periods, past the first cap.
     - high
     - Windows of 150 periods (one R_L Cs) and a cap of 4,000 periods at
       50 kOhm, judged by the geometric extrapolation of three windows.
     - ``benches/sens50k.sp`` in ``signoff run`` (``doc/rect.md``).
   * - D1
     - A crossing kept as a ``[[corner]]`` runs every locked row there. The
       discharge then fails everywhere under one pending line (499 nA at ff
       and 85 C), and the S6 body fault can no longer be caught.
     - high
     - A kept crossing is a row limited to it (``corners``, ``at``), stretch
       where it passes at 27 C. MIM crossings are ``miss:`` rows. Crossings
       run outside CI.
     - ``make crossings`` runs the leak bench and ``pce953`` at the four
       crossings by ``abers sim`` (``doc/crossings-rect.md``). The hot leak
       misses and stays the stretch row ``discharge_1v0_ff_85c`` of
       ``signoff/rect.toml`` (``corners = ["ff"]``, ``at = {temp = 85}``),
       which ``signoff run`` prints beside the locked rows; the MIM crossing
       without a figure is ``miss:crossing:ff_wcs_pce_peak``.
       ``signoff/rect.toml`` has no ``[[corner]]`` of its own, and
       ``spice.test corners-default`` holds the locked corners as the
       default of ``abers sim``.
   * - D2
     - ``ldcf_gain`` could compare an extracted ``rect`` with a schematic
       ``rect_sb``, since signoff takes the schematic of a cell with no
       layout.
     - high
     - Both blocks are tiled before the figure counts, and the report shows
       both netlists extracted.
     - ``benches/sbgain.sp`` runs ``rect`` and ``rect_sb`` side by side,
       and signoff's run folders hold both extracted netlists
       (``doc/rect.md``).
   * - D3
     - An own sampler in ``abers mc`` would judge ``discharge_1v0_mc`` a
       second time with other draws, so the two verdicts could differ on one
       commit.
     - medium
     - ``abers mc`` draws through ``signoff sim --samples --seed`` and adds
       only the analysis. CI runs no ``abers mc``.
     - ``tcl/abers/mc.tcl`` runs ``signoff sim ... --samples N --seed S``
       and reads signoff's own sample folders and ``values.csv``; it quotes
       signoff's verdict and compares its sigma with signoff's
       (``mc.test mc-analyse``, ``mc-sigma-differs``, ``mc-e2e-values``,
       ``doc/mc-rect.md``). ``.ci/run`` runs no ``abers mc``.
   * - D4
     - Monte Carlo runs of two seeds, or of 30 and 300 samples, on one commit
       ask for one folder and are refused.
     - medium
     - The draw is in the name (``sNNnMM``), with tests of seed 11 then 12 and
       of ``sim`` then ``mc``.
     - ``mc.test mc-run-names``, ``mc-e2e-seeds``, ``mc-e2e-sim-then-mc``
       and ``mc-e2e-refuse``; ``make mc`` and ``make mc-long`` leave 30- and
       300-sample folders side by side (``doc/mc-rect.md``).
   * - D5
     - The ``rect_sb`` limit cycle (about 40 RF periods) makes the ratio
       test accept by chance or run to the cap. One R_L Cs window keeps 0.28
       of the swing, about 2 points of PCE.
     - medium
     - Windows of whole cycles, found from the per-period P_rcv, accepted
       when three agree. The time step is checked at an SB point. The rule
       is tested on a synthetic cycle and a constant series.
     - ``benches/pce.inc`` with ``plan_cycles``, used by
       ``benches/sbgain.sp``; ``pce.test pce-cycle-found``,
       ``pce-cycle-short``, ``pce-cycle-constant`` and ``pce-cycle-off``.
       The SB point of ``benches/timestep.sp`` checks the step.
   * - case 1
     - RSTN can follow the rail at 0.3 to 0.7 V before the bias starts, or
       fall again at 2.5 V, while ``trip_rise_v`` and ``hyst_mv`` still pass.
       Nothing defines a valid low or a single transition.
     - high
     - The trip bench sweeps the rail 0 to 3.0 V and back, and prints its
       figures only if RSTN switches exactly once each way, stays below
       0.2 V under the trip and near the rail above it.
     - ``benches/trip.sp`` and ``tcl/abers/trip.tcl``: RSTN must cross
       half the rail exactly once each way, stay under 0.2 V under the trip
       and within 50 mV of the rail above it, outside an edge of 10 mV of
       rail, on a waveform that is whole, or no figure is printed for either
       ramp (``trip.test trip-second-rise``, ``trip-low-rise-021``,
       ``trip-margin-rise-060``, ``trip-cut`` and the rest). Open: on
       rails that rise over seconds RSTN follows the rail at a few tenths of
       a volt (``miss:por:slow_ramp_low_rail``, ``doc/por.md``).
   * - case 2
     - With six fixed amplitudes, VDC at -5 dBm would be read by interpolation
       between grid points. That reads high, because VDC grows faster than
       the square root of P_rcv while PCE rises. At ss on the schematic,
       points at -6.98 and -2.99 dBm (0.620 and 1.399 V) interpolate linearly
       in dBm to 1.010 V at -4.99 dBm, where the settled point gives 0.934 V.
       The error is +75.6 mV (+8.1 %), so a design up to about 75 mV under
       the 0.8 V limit could pass.
     - high
     - The amplitude is bisected until P_rcv is -5 dBm within a stated
       tolerance, and VDC of that settled point is printed. The +5 and
       +10 dBm points of ``selflimit`` and ``stress`` are found the same way.
     - ``benches/pce953.sp`` bisects to -5 dBm within 0.05 dB and prints
       VDC of that settled point (``pce.test pce-bisect-dbm``).
       ``benches/selflimit.sp`` and ``benches/stress.sp`` bisect to +5 and
       +10 dBm within 0.05 dB the same way. The case held in the
       probe deck ``benches/probe_m5dbm.sp`` (mos_ss, cap_wcs, 600 periods at
       T/60, the last 100 averaged), runs
       ``rect-probe_m5dbm-sch-ss-{5,4,7}-e4be4f7-dirty`` at va 0.355, 0.4068
       and 0.3776 V. Its time step was not halved.

Third round: the tiled rectifier and its benches
------------------------------------------------

The review of the tiled rectifier ran a bench of its own on the extracted
netlists and found the four cases T1 to T4; the third round of the design
review of the plan adds E1 to E4. Row E5 belongs to the LDCF study, which is
not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - T1
     - The settling rule took one ratio from three windows, which after an
       amplitude step hold the fast part of the change. At ss, va 0.3097 V
       into 50 kOhm, a point approached from above was accepted at 0.6061 V
       after 600 periods and settled at 0.6010 V after 2,700, so 0.85 % was
       left against 0.5 %. On the present sizes the rule left 0.78 % at va
       0.30 V approached from below.
     - high
     - Four windows give two ratios of successive changes, both in 0 to 1,
       and the error left is extrapolated with the larger, a rising ratio
       taken to rise for two windows more. At most 0.44 % is left at the
       50 kOhm points from above and below.
     - ``pce.test pce-settle-inside``, ``pce-settle-past``,
       ``pce-settle-three``, ``pce-settle-step-trap`` and
       ``pce-settle-step`` (a fast step followed by a slow tail);
       ``abers sim rect -bench settle50k`` and the table of
       ``doc/rect.md`` (Settling); the sensitivity of ``signoff run`` before
       and after (27.20, 31.83, 23.27 uW against 27.21, 31.83, 23.27 uW).
       Open: a point near the 953 MHz peak can fall by half a per cent after
       it was taken for settled (``miss:bench:late_drop``).
   * - T2
     - The P_rcv twin integrated the same samples over the same span as the
       deck, so it shared every error of the deck's integral.
     - medium
     - The twin is the power at the fundamental, -1/2 Re(V1 I1*) summed over
       both sources, from the written waveforms; the fault ``prcv_peak``
       plants the peak of -v*i in it.
     - ``benches/prcv_probe.sp`` at three points (50 kOhm, 10 kOhm, 2 GHz)
       agrees within 2e-6 on both netlists at tt, ss and ff (runs
       ``rect-prcv_probe-{sch,ext}-{tt,ss,ff}-0-78707de``);
       ``pce.test pce-power-hand``, ``pce-power-phase``, ``pce-power-lead``,
       ``pce-power-harmonics``; ``prcv_peak`` caught by ``signoff run``.
   * - T3
     - ``pce2g`` drives the block to about +14 to +16 dBm, where X against Y
       reaches 1.25 V, but the ``stress`` row held only the 953 MHz sweep up
       to +10 dBm (1.09 V).
     - high
     - The ``stress`` deck adds 2 GHz into 2 kOhm at the two highest
       amplitudes of ``pce2g``'s grid, since the pair voltage rises with the
       drive.
     - ``benches/stress.sp`` in ``signoff run``: 1.302 V at ss, the least
       margin, 0.298 V (``doc/rect.md``, Stress); ``stress.test
       stress-2g-drives``; the 2 GHz point of ``benches/timestep.sp``.
   * - T4
     - ``tcl/abers/sim.tcl`` repeated the bounds of
       ``signoff/rect.limits.toml``, so a changed bound would reach signoff
       and not ``abers sim``.
     - medium
     - ``abers sim`` takes each bench's rows from the ``[[spec]]`` rows of
       the configuration and its include, read by the project's TOML reader,
       which fails on any line it cannot parse; the bench table names no
       bound of the specification.
     - ``sim.test sim-rows-every``, ``sim-rows-changed`` (a bound changed on
       a copy reaching the table), ``sim-rows-borrowed``,
       ``sim-rows-garbled``, ``sim-rows-unknown-deck``, ``sim-rows-twice``,
       ``sim-rows-none``, ``sim-rows-unbounded``.
   * - E1
     - The LEF would be written after the run that judges it: with
       ``abers views`` after ``signoff run``, ``rebuilt`` finds no LEF on a
       clean clone; the other way round the datasheet finds no
       ``values.csv``; and a sign-off run inside ``make views`` would start a
       nested one in each layout fault copy.
     - high
     - ``make build`` (and ``make views``, which the layout faults run)
       writes the LEF, the Verilog-A model and the symbol into
       ``build/views/`` before ``signoff run``; ``signoff/rect.toml`` names
       each LEF with the ``lef`` key of its cell and holds ``views/*.lef``,
       ``views/*.va`` and ``xschem/*.sym`` with ``[[rebuilt]]``. The
       datasheet has a target of its own, ``make datasheet``, which no
       ``[[fault]]`` runs, and ``.ci/run`` runs it into ``build/datasheet/``
       after the sign-off run.
     - ``.ci/run`` on a clean clone of commit 77a1a60: ``make build`` 14 s
       with the views, ``signoff run signoff/rect.toml`` OPEN only on the
       listed fault rows, ``lef`` (6 items) and ``rebuilt`` (38 items) passing
       for ``rect`` and ``rect_sb``, then ``make lef-check`` and
       ``make datasheet DATASHEET_DIR=build/datasheet`` (``doc/rect.md``,
       Views; ``doc/perf.md``); signoff's ``lef`` size item
       passed a SIZE 2 um narrower, which stands on ``signoff/pending`` as
       ``miss:tool:lef_size`` with ``make lef-check`` in its place.
   * - E2
     - The budgets were not recounted: 2 GHz stress over the whole grid,
       vertex points, one more 50 kOhm window, the POR and the views would
       take CI to about 54 min and the rectifier's sign-off to about 43 min
       on 2 cores.
     - medium
     - Stress at 2 GHz only at the two highest amplitudes; ``sbgain`` drives
       both blocks in one pass (lane 2 of ``pce.inc``), which pays for the
       new windows.
     - ``doc/perf.md``: ``.ci/run`` on 2 cores 30 min 24 s and
       ``signoff run`` 24 min 58 s at commit 8304ff2, within 60 and 30
       minutes; ``sbgain`` 3,543 periods in 365 s against 5,325 in 501 s;
       the 2 GHz stress points about 106 periods a corner.
   * - E3
     - The P_rcv twin cannot see a wrong window: over 29.5 periods the 2f
       ripple of v*i cancels and deck and twin agree exactly.
     - medium
     - The planted window case is not put in the twin; ``pce.inc`` asserts
       that each window starts and stops on RF period boundaries within one
       time step, and a point that fails prints no figure.
     - ``pce.test pce-window-half`` (29.5 periods fail) and
       ``pce-window-whole``; a copy of ``prcv_probe.sp`` with a window of
       29.5 periods printed no ``prcv_953m_10k_w`` and ``abers sim`` failed
       (``doc/rect.md``, The P_rcv twin).
   * - E4
     - On a slow transient ramp an output inverter that is not
       current-starved draws crowbar current at each RSTN edge, which does
       not slow with the ramp; a POR of 40 nA DC would fail ``por_iq`` and its
       twin, and a faster ramp planted as the fault adds under 10 nA.
     - medium
     - ``iq_max_na`` comes from DC sweeps up and down. The twin is the
       100 ms ramp averaged over 10 mV windows, each window with an RSTN edge
       left out, within 10 % of the DC sweep where the DC current is
       largest. The planted case is a stated 10 pF on the rail at a 1 ms
       ramp (30 nA).
     - ``benches/iq.sp``, ``benches/iq_ramp.sp`` and ``tcl/abers/iq.tcl``
       (``iq.test``); the fault ``iq_rail_cap`` of ``signoff/por.toml``
       (``make iq-twin`` says ``twin MISS``; ``iq.test iq-fault-rail-cap``
       reads 59.4 against 29.1 nA at tt). The
       twin agrees within 0.1 % at tt, ss and ff (``doc/por.md``).

Fourth round: the POR's slowest rail
------------------------------------

The fourth round read the repair of the POR at low rails. Its evidence was
the sign-off sweeps of the schematic before the repair, where RSTN followed
the rail from 0.14 to 0.46 V on DC sweeps and slow rises.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - F1
     - The sweep's own trip lets the unmended circuit pass: an up sweep that
       crosses half the rail at 0.145 V, follows it to 0.269 V and falls
       reads 0.145 V as the trip, so the window under it ends at 0.135 V.
     - high
     - The DC trip is the one crossing of half the rail after which RSTN
       stays within 50 mV of the rail up to 3.0 V; a second crossing prints
       no figure, and ``por_trip_dc`` holds the trip to the window of
       ``por_trip``.
     - ``lowrail.test lowrail-up-follow``, ``lowrail-half-over`` and
       ``lowrail-lines-up-follow``; the netlist before the mend prints no
       figure at tt and ss, 85 C (``doc/por.md``, Slow rails).
   * - F2
     - The falling direction is not judged: a down sweep that follows the
       rail from 0.22 V to 0.145 V releases reset on a slow brown-out.
     - high
     - Both sweeps run, each to 10 mV under its own trip, and
       ``rstn_low_max_v`` is the larger of the two; a fall above the rise
       prints no figure.
     - ``lowrail.test lowrail-down-follow``, ``lowrail-lines-low-down``,
       ``lowrail-lines-fall-above``; before the mend the down sweep
       followed the rail from 0.230 V (tt) and 0.278 V (ss) at 85 C.
   * - F3
     - The low state is decided below the simulator's floor: under 0.1 V a
       sweep draws about 1 pS, ngspice's default gmin.
     - high
     - ``benches/lowrail.sp`` sets gmin to 1e-18 S and abstol to 1e-19 A, a
       hundred times and more below the 5.6e-17 A (ss, -40 C) to 7.4e-14 A
       (ss, 27 C) that the low state rests on at 0.2 V of rail. Every figure
       moves by under 1 mV with the step halved and with gmin and abstol ten
       times lower.
     - ``make por-floor`` (``abers sim por -bench floor`` at tt and ss,
       85 C), ``por.test por-floor-just-inside-past``; a sample of 30 in
       which the 1 s rise stops at the trip stays open as
       ``miss:bench:lowrail_mc_timestep``.
   * - F4
     - The DC twin is not the worst case and cannot fail: a slow rise can
       read higher than the DC sweep, and at -40 C the DC sweeps skip
       points.
     - high
     - The row ``por_low_rail_ramp`` holds the largest RSTN under the trip of
       rises of 0 to 1.5 V in 1 s, 10 s and 60 s, at the locked corners and,
       as stretch rows, at -40 C and 85 C. A sweep that is not whole prints
       no figure, so at -40 C ``por_low_rail_cold`` stays open and the ramp
       row stands beside it (at most 64.5 mV, ss, 1 s).
     - ``lowrail.test lowrail-up-step-25``, ``lowrail-lines-rise-fails`` and
       ``lowrail-lines-ramp-first``; ``signoff run signoff/por.toml``;
       ``miss:spec:por_low_rail_cold``.
   * - F5
     - The crossings cannot be rows: ``at`` sets temperature, supply and
       deck parameters, not model sections, and a ``[[corner]]`` would run
       every locked row there.
     - medium
     - ``make crossings-por`` runs the lowrail bench at the two crossings of
       the resistor and bipolar corners and at both temperature ends; both
       crossings meet the rule (``doc/por.md``, Slow rails). A miss there
       would be a row of ``signoff/pending`` of its own.
     - ``make crossings-por`` on commit af2c30a, runs
       ``por-lowrail-sch-{ss_rbcs,ff_rwcs}-0-af2c30a``.

Fifth part: the POR's layout
----------------------------

These cases came up while the POR was laid out and taken through
extraction (ids G). Each was seen in a run of ``signoff run
signoff/por.toml`` on the extracted netlist or of a fault copy.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - G1
     - On the first draw the trip bench printed no trip on the extracted
       netlist: RSTN floats under the threshold, and its wiring to ``su``,
       ``x`` and ``pb`` lifted it to 0.506 of the rail at the start of a
       ramp, so it crossed half the rail twice.
     - high
     - RSTN takes the lowest track of each channel with VSS beside it and
       the last spine, beside that of VSS; the inverters' PMOS and ``xmsw``
       moved into the third row, so that RSTN stays in one channel.
     - ``signoff run signoff/por.toml`` (``por_trip`` and ``por_hyst`` met
       after extraction); ``doc/por.md``, Layout.
   * - G2
     - The wiring on the nanoamp node ``y`` and on ``pb`` moves the 1 ms
       ramp's falling trip by up to -76 mV and its hysteresis by up to
       +97 mV.
     - medium
     - ``y`` needs no spine (53 to 36 fF); the rest stays, because ``xmd``
       must stay among the ``xmh`` units it is matched to. The 100 ms ramp
       moves by under 3.5 mV and every row holds.
     - ``abers sim por -bench trip -netlist both`` (``doc/por.md``,
       Extraction).
   * - G3
     - Two builds of the kit's KLayout PCells at once break each other: the
       library writes each preprocessed module to the same file of the
       temporary folder and deletes it, so one of the parallel fault builds
       stopped with a traceback.
     - medium
     - ``layout/por_devices.py`` gives each run a temporary folder of its
       own.
     - the faults of ``signoff/por.toml``, which signoff builds at once.
   * - G4
     - The stress bench's post refused the extracted netlist: the nodes
       between the 40 bodies of ``xr`` are in no waveform.
     - medium
     - ``porstress`` merges resistor bodies in series through a node that
       only they touch, which bounds every body by the chain.
     - ``porstress.test porstress-series-chain``, ``-reversed``,
       ``-tapped``, ``-port``, ``-bodies``.
   * - G5
     - signoff judges no stretch row for a fault, so the fault that leaves
       out ``xi2n`` cannot fail ``spec:por_trip``.
     - medium
     - The command fault ``por_no_pulldown_trip`` runs the trip bench on the
       extracted netlist of the copy (``make por-trip-ext``). Since the fall
       reset pulls RSTN low without ``xi2n``, that bench prints a trip too.
     - ``por:faults:por_no_pulldown`` and ``por_no_pulldown_trip`` in
       ``signoff/pending`` (listed misses).

Sixth part: the rectifier at its real ports
-------------------------------------------

A review on the extracted netlists found two effects that the ideal sources
and the MOS models of the benches leave out.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - H1
     - P_rcv assumes a lossless match, but the input at the sensitivity
       point is a load of high Q (the review found 5.3 kOhm and 463 fF), so
       the power that a tag's source must offer is not stated.
     - medium
     - R_p and C_p at each row point from the fundamental of the written
       waveforms, and a study bench of a 50 Ohm source with an L-match of
       inductor Q 10 and 30 that bisects the available power for 0.6 V into
       50 kOhm. It is no row of the specification.
     - ``abers sim rect -bench zin`` and ``-bench lmatch`` (``zin.test``;
       ``doc/rect.md``, Input impedance and matching loss): 5129 Ohm and
       624 fF at the sensitivity point (tt); 2.27 to 5.24 dB of matching
       loss.
   * - H2
     - Each PMOS p+ region in its n-well is a vertical PNP to the substrate,
       which no netlist holds; with the kit's ``pnpMPA`` overlaid the review
       measured 1.04 mA into the substrate at +10.4 dBm.
     - high
     - A study bench overlays one ``pnpMPA`` per p+ region, with both of the
       kit's models of the junction, beside the plain decks. Open: the
       substrate ties beside the stage column, with DRC, LVS and the PCE
       rows run again.
     - ``abers sim rect -bench pnp`` (``pnp.test``; ``doc/rect.md``, Where
       the models stop): 1.01 mA at +10.05 dBm (tt, kit's model), 0.40 mA
       with the PMOS model's junction; ``brief:layout:substrate_ties`` in
       ``signoff/pending``.

Seventh part: the POR after a fast fall
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - I1
     - After a fall in 1 us, RSTN followed the returning rail to 0.77 to
       0.90 V.
     - high
     - A stored charge holds ``y`` and RSTN low and pulls ``pb`` down,
       gated off while RSTN is high.
     - ``por_dip``, ``por_dip_high`` (``doc/por.md``, Fast falls).
   * - I2
     - A fall over 10 us to 0.7 V, or in 1 us to 0.85 V, leaves RSTN high
       through the dip and its return.
     - medium
     - None. ``doc/por.md`` narrows its claim to deep falls in 1 us.
     - ``miss:bench:por_fall_unflagged`` (``signoff/pending``).
