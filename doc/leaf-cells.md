# Leaf cells of the rectifier

The four leaf cells of `rect` and `rect_sb` are drawn from `layout/*.tcl` with
the kit's Magic device generators. Their sizes come from the netlists that
`abers size rect` writes (thesis "Ultra low power CMOS rectifier design for RF
energy harvesting systems using self-body-biasing techniques", section 4.2.1,
Table 4.1). `make build` draws them into `build/layout/` from
`build/cells/`, and signoff judges those files. `make cells` draws the
committed views in `layout/`, which signoff's `rebuilt` check holds equal to
the build.

| cell | what it holds | area_um2 | wiring_fF | drc | lvs | pex |
|---|---|---|---|---|---|---|
| stage_ldcf | MN1, MN2 (25 um / 5 fingers, isolated PWell on nBuLay, ring on HI); MP1, MP2 (40 um / 5 fingers, one NWell strapped to LO) | 472.42 | 74.41 | pass | pass (4 devices, 4 ports) | pass |
| stage_sb | the same, NWell strapped to HI | 472.42 | 68.22 | pass | pass (4 devices, 4 ports) | pass |
| ccap | one cap_cmim 19.95 x 19.95 um (Cc, 600 fF at cap_typ) | 447.32 | 9.73 | pass | pass (1 device, 2 ports) | pass |
| scap | four cap_cmim 23.045 x 23.045 um in parallel (Cs, 3.2 pF at cap_typ) | 2361.96 | 38.42 | pass | pass (4 devices, 2 ports) | pass |

Run: `signoff run signoff/rect.toml` on commit 17e8a93 (signoff 1.6c), figures
from `build/signoff/rect/report.json`, verdict SIGNOFF OPEN with every open item
a row of `signoff/pending`. On commit 64f5983, with the cells built by
`make build`, the same run gave the same areas and passed `rebuilt` for every
committed netlist and layout. Areas are signoff's `CELL.area_um2` (the cell's
bounding box), and wiring is `CELL.wiring_fF` (capacitance of the wiring, "c"
extraction).

## How the stage is drawn

- Column 1 holds MN1 (below) and MP1 (above), column 2 MN2 and MP2. The guard
  ring of each generated device is its body tie; the two columns share one ring
  side, contact on contact (rings side by side would leave 0.14 um between
  contacts, under Cnt.b).
- The isolated PWell: nBuLay (Magic `dnwell`) under the NMOS pair and a 1.5 um
  NWell ring with an ntap ring, strapped to HI on Metal4 (nmosi.b, nmosi.c,
  nmosi.d). The PMOS NWell sits 4.5 um from the ring: NBL.c (3.2 um) plus the
  1.0 um of nBuLay that the process derives around an NWell of 3 um or more
  (layout rules 4.2).
- The cell outline lies half that gap (2.25 um) beyond the wells on every side,
  so that two stage cells abut with their wells 4.5 um apart. LO (bottom) and HI
  (top) are Metal3 rails across the cell; X and Y are Metal4 trunks. Stacked
  stages join HI of one to LO of the next by abutment.
- The PMOS body strap is the one difference: LDCF has a via stack from the
  shared PMOS ring to Metal4 and a Metal4 strap down to the NMOS source bar (LO);
  SB has a via stack from the same ring to the PMOS source bar (HI).
- The cap units of `scap` sit 0.1 um apart so that the generator's TopMetal1
  plates keep TM1.b (1.64 um); one Metal5 plate under the array joins the
  bottom plates, TopMetal1 bars through the unit centres join the top plates.

## Not checked here

- The stage cell has no substrate tie of its own. The p-substrate is VSS, tied
  in the block by a strip of substrate ties under its VSS trunk
  (`doc/rect.md`). Signoff's extraction of a lone stage names it
  `untied_substrate`.
- Density rules run only on finished tiles (`density = true`); antennas are not
  run by signoff.
- The junction of the isolated PWell to nBuLay and of the NWells to the
  substrate has no device in the extracted netlist; architecture 1.2 names the
  parasitic bipolar paths as a limit of the models.
