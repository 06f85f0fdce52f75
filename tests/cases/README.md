# Cases: inputs the project writes

Copies of `../fixtures/devop-tt.stdout.txt`, each with one deliberate fault:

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
  nets of the block. Each source sees a resistor, so P_rcv is known by hand,
  and the output settles with a set time constant to the VDC that a chosen
  parabola of PCE in dBm gives. `tests/pce.test` drives `benches/pce.inc` on it.
- `fingers.spice`: five fingers of one NMOS as Magic writes them, two of them
  with drain and source swapped, beside a MIM cap and a wiring cap.
  `tests/spice.test` merges it by hand and in ngspice.
