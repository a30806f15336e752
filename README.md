# pulse-tread: `pt_ck12`

A 12-track SKY130 clock-cell library whose layouts keep poly bends away from gates.
For a mixed-signal team whose clock dividers, delays and glitch-free clock muxes must hold
their timing from -40 to 125 C. The plan is architecture.md; its review is design-review.md
(both in the shared folder beside the project).

## What is built

| cell | function | size | devices |
|---|---|---|---|
| pt_ck12__clkinv_1 | Y = !A | 1.38 x 4.08 um (3 sites) | nfet_01v8 W 0.42, pfet_01v8 W 1.05, L 0.15 |
| pt_ck12__clkbuf_2 | X = A, two inverters | 2.76 x 4.08 um (6 sites) | stage 1: one finger, nfet W 0.42, pfet W 1.05; stage 2: two fingers, nfet W 0.42, pfet W 0.88; L 0.15 |
| pt_ck12__clkbuf_4 | X = A, two inverters | 3.68 x 4.08 um (8 sites) | stage 1: one finger, nfet W 0.42, pfet W 1.05; stage 2: four fingers, nfet W 0.42, pfet W 0.84; L 0.15 |
| pt_ck12__tap_1 | VPWR to n-well, VGND to p-substrate | 0.46 x 4.08 um | none |
| pt_ck12__fill_1 | filler | 0.46 x 4.08 um | none |

- Site `pt_ck12_site`: 0.46 x 4.08 um, 12 met1 tracks of 0.34 um; it does not abut sky130_fd_sc_hd.
- Everything else of the plan (clkdiv2_1, clkmux2_1, dly2_1, dly4_1, tiehi_1, tielo_1,
  fill_2/4/8, Liberty, the Verilog views, benches, the flaring checker, studies, the block) is
  not built yet: each has a row in `signoff/pending`.

## Commands

- `make` builds the library: every cell's GDS from source (`build/gds/`), and the LEF (`build/lef/pt_ck12.lef`).
- `make test` runs what CI runs: build, `signoff extract`, `signoff run signoff/pt_ck12.toml`
  (whole), prints `signoff/pending`, runs pytest. It fails on SIGNOFF FAIL or a failed test.
- `make views` copies the built LEF over the committed `lef/pt_ck12.lef`.
- `make venv` makes `.venv` from `requirements.txt` (Python 3.11).
- `.venv/bin/python -m pulsetread.models` simulates every (device, W, L) of the CDLs at the seven
  corners of the plan, one ngspice process a corner (DR-11), and prints the table.
- `.ci/run` installs what the project uses (make from Debian if missing; the Python packages
  into `.venv`) and runs `make test`.

## Tools the project needs

- `signoff`: the project's sign-off command (this machine's; `signoff help`). Its last line is the
  verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item stands in
  `signoff/pending` (exit 0, not signed off); `SIGNOFF FAIL` fails CI.
- Magic, Netgen, ngspice and KLayout as installed on the machine; the sky130A kit at `$PDK_ROOT`.
- Python 3.11 with the packages of `requirements.txt`.

## Layout flow

- `rules/template.toml`: the rule table. Every template dimension is written there once; the
  layout, the LEF writer and the tests read it (`pulsetread/rules.py`, lengths as integer nm).
- `pulsetread/layout/`:
  - `grids.py`: laygo2 placement grid (half-site columns: S/D contacts on site edges, gates on
    x tracks) and the li1/met1 track grid of the pins.
  - `templates.py`: laygo2 UserDefinedTemplates: frame (boundary, areaid.standardc, n-well,
    nsdm/psdm, met1 and li1 half-rails with mcons), nfet/pfet finger rows, gate columns with
    poly pads, well taps.
  - `cell.py`: the builder each cell source draws with; li1 routes and pins are laygo2 Rects at
    coordinates taken from template pins and the track grid. laygo2's own `route()` is not used.
  - `gds.py`: the GDS writer (gdstk, the kit's layer numbers from the rule table).
  - `lef.py`: the LEF writer of the project's own, from the GDS and the rule table.
- `cells/NAME/`: `NAME.py` (layout source), `NAME.cdl` (schematic, written as a circuit),
  `NAME.v` (functional model).
- Nothing is drawn with gdstk directly: every part went through laygo2.

## Template as drawn

- Diffusion rows: n 0.30 to 1.14 um, p 2.49 to 3.78 um; a narrower finger keeps the row's rail-side
  edge. Gates at the 0.46 um contacted pitch. The fingers of one finger row are one width, since a
  width change at a shared contact fails poly.7 or poly.4 at this pitch.
- Two finger rows of different widths meet through a join, where the diffusion runs on for a whole
  site with no gate and its jog keeps 0.30 um (flare_d) from both gates. The buffers use one to give
  stage 1 a wider pfet than stage 2, which balances rise and fall at the typical corner.
- Gate-contact band 1.14 to 2.49 um: poly pads (0.33 x 0.27 um) in a lower row and an upper row,
  0.30 um from diffusion, or turned (0.27 x 0.33 um) in the middle on track y = 1.87 um.
  Pads may sit off their gate's centre line; every poly turn lies in the band.
- n-well and the nsdm/psdm boundary at well_y = 2.28 um in every cell but the tap, whose implants
  clear well_y by 0.38 um. The tap keeps the logic cells' implants for 0.38 um at each rail, so two
  taps may meet corner to corner in neighbouring rows.
- Pins: li1 at a track crossing with an mcon and a 0.29 um met1 landing in the pin's PORT.
  The X pins of the buffers join their n and p drains through that met1 (li1 would cross n1).

## Area beside the kit

From `signoff run signoff/pt_ck12.toml --only lvs` (figure `CELL.area_um2`);
hand check: width x 4.08 um (1.38 x 4.08 = 5.6304, 2.76 x 4.08 = 11.2608, 3.68 x 4.08 = 15.0144).

| cell | area | kit cell | kit area | ratio |
|---|---|---|---|---|
| pt_ck12__clkinv_1 | 5.630 um^2 | sky130_fd_sc_hd__clkinv_1 | 3.75 um^2 | 1.50 |
| pt_ck12__clkbuf_2 | 11.261 um^2 | sky130_fd_sc_hd__clkbuf_2 | 5.00 um^2 | 2.25 |
| pt_ck12__clkbuf_4 | 15.014 um^2 | sky130_fd_sc_hd__clkbuf_4 | 7.51 um^2 | 2.00 |

## References

Cited by title and section: "Transistor Flaring in Deep Submicron - Design Considerations",
"Line-End Shortening is Not Always a Failure", "Design for Manufacturability of Sub-100
Nanometer Standard Cells" (translated from Chinese).

## Layout of the repository

```
rules/template.toml     the rule table
cells/NAME/             NAME.py NAME.cdl NAME.v
pulsetread/             rules.py, models.py (device bins), layout/
signoff/                pt_ck12.toml, pt_ck12.limits.toml (locked copy), pending
lef/                    pt_ck12.lef (generated by pulsetread/layout/lef.py)
docs/review.md          answers to the design review, DR-1 to DR-14
docs/parts.md           rules added to parts not built yet
doc/design_review.rst   cases of the second review that hold for the plan
tests/                  pytest
```

The locked copy is refreshed with `rsync -rl --exclude pending ../shared/lock/ .`;
`signoff run` compares it with the lock.
