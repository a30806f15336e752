# pulse-tread: `pt_ck12`

A 12-track SKY130 clock-cell library whose layouts keep poly bends away from gates.

On a fresh machine two commands do all the set-up. The first builds the library and the second
runs the tests.

```
make lib
bash .ci/run
```

`make lib` makes `.venv` first, since every Python target depends on it, and then builds each
cell's GDS, the LEF, the extracted netlists, the Liberty files and the Verilog models.
`bash .ci/run` installs what the project uses and runs `make test`. Both need the tools listed
under "Tools the project needs".

The library serves a mixed-signal team whose clock dividers, delays and glitch-free clock muxes
must hold their timing from -40 to 125 C. The project's answers to the design review of its plan
are in `doc/design_review.rst`.

## What is built

| cell | function | size | devices |
|---|---|---|---|
| pt_ck12__clkinv_1 | Y = !A | 1.38 x 4.08 um (3 sites) | nfet_01v8 W 0.42, pfet_01v8 W 1.05, L 0.15 |
| pt_ck12__clkbuf_2 | X = A, two inverters | 2.76 x 4.08 um (6 sites) | stage 1: one finger, nfet W 0.42, pfet W 1.05; stage 2: two fingers, nfet W 0.42, pfet W 0.88; L 0.15 |
| pt_ck12__clkbuf_4 | X = A, two inverters | 3.68 x 4.08 um (8 sites) | stage 1: one finger, nfet W 0.42, pfet W 1.05; stage 2: four fingers, nfet W 0.42, pfet W 0.84; L 0.15 |
| pt_ck12__clkdiv2_1 | Q toggles on each CLK rise; RESET_B low clears Q | 11.96 x 4.08 um (26 sites) | master-slave flop of transmission gates, 26 devices (`doc/clkdiv2.md`) |
| pt_ck12__clkmux2_1 | glitch-free GCLK from CLK0 (SEL low) or CLK1 (SEL high); RESET_B low stops GCLK low | 27.14 x 4.08 um (59 sites) | two falling-edge flops with cross terms and a NAND-into-NAND gating, 70 devices (`doc/clkmux2.md`) |
| pt_ck12__tiehi_1 | HI = 1 | 1.38 x 4.08 um (3 sites) | nfet_01v8 W 0.42 diode-connected, pfet_01v8 W 0.42 driving HI, L 0.15 |
| pt_ck12__tielo_1 | LO = 0 | 1.38 x 4.08 um (3 sites) | pfet_01v8 W 0.42 diode-connected, nfet_01v8 W 0.42 driving LO, L 0.15 |
| pt_ck12__tap_1 | VPWR to n-well, VGND to p-substrate | 0.46 x 4.08 um | none |
| pt_ck12__fill_1 | filler | 0.46 x 4.08 um | none |
| pt_ck12__fill_2 | filler | 0.92 x 4.08 um (2 sites) | none |
| pt_ck12__fill_4 | filler | 1.84 x 4.08 um (4 sites) | none |
| pt_ck12__fill_8 | filler | 3.68 x 4.08 um (8 sites) | none |

- Site `pt_ck12_site`: 0.46 x 4.08 um, 12 met1 tracks of 0.34 um; it does not abut sky130_fd_sc_hd.
- Views: `lef/pt_ck12.lef`, `lib/pt_ck12__tt_027C_1v80.lib`, `lib/pt_ck12__ss_125C_1v60.lib` and
  `verilog/pt_ck12.v`, each generated and held equal to a fresh build by signoff's rebuilt check.
- Proof block `clock_fabric`: both clock chains, clock A's divide-by-2/4/8 chain and the tie
  cells, placed and routed by ORFS on the project's platform `platform/pt_ck12/` (see "The proof
  block" below and `doc/block.md`).
- The duty bench of the divider, `benches/div2_duty.py` (see "Bench div2_duty" below), and the
  switching bench of the clock mux, `benches/clkmux_switch.py` (see "Bench clkmux_switch"
  below), with the fault `mux_cut_feedback` that it must catch.
- The remaining parts (dly2_1, dly4_1 and their part of the block, datasheets, the flaring
  checker and the studies) are not built yet. Each has a row in `signoff/pending`.

## Timing at the middle of the tables

Rise and fall delay at the middle point of each 7 x 7 table (input transition 0.1225 ns, load
11.18 fF for drive 1, 15.81 fF for drive 2 and 22.36 fF for drive 4), from `make lib` at commit
be104b6 (`lib/*.lib`). The clock cells are sized so that the two agree within 5% at the typical
corner. Skew is (rise - fall) / the larger of the two.

| cell | tt rise | tt fall | tt skew | ss rise | ss fall | ss skew | max_capacitance tt / ss |
|---|---|---|---|---|---|---|---|
| pt_ck12__clkinv_1 | 118.9 ps | 117.1 ps | +1.5% | 136.4 ps | 174.2 ps | -21.7% | 181 / 123 fF |
| pt_ck12__clkbuf_2 | 154.7 ps | 153.9 ps | +0.6% | 215.0 ps | 210.8 ps | +2.0% | 325 / 253 fF |
| pt_ck12__clkbuf_4 | 171.9 ps | 172.0 ps | -0.1% | 246.3 ps | 230.5 ps | +6.4% | 622 / 492 fF |

The divider's CLK to Q at its middle point (input transition 0.1225 ns, load 7.07 fF) is
360.2 ps rising and 370.0 ps falling at tt, and 535.9 and 566.8 ps at ss (`lib/*.lib` at commit
2cbd731; `doc/clkdiv2.md`). The clock mux's CLK0 to GCLK at its middle point (load 7.07 fF) is
137.4 ps rising and 144.7 ps falling at tt and 193.2 and 189.0 ps at ss; CLK1 to GCLK is 150.0
and 151.6 ps at tt and 211.0 and 199.1 ps at ss (`lib/*.lib` at commit be104b6;
`doc/clkmux2.md`).

The inverter's nfet loses more than its pfet at ss 125 C 1.60 V, so its fall is slower there.
In the buffers the two stages cancel most of that. At both corners the arcs, pin capacitances,
leakage and energies agree with signoff's own ngspice runs (its arcs check passed 134 of 134
items in `signoff run signoff/pt_ck12.toml` on the build of commit be104b6).

## Commands

- `make` builds every cell's GDS from source (`build/gds/`) and the LEF
  (`build/lef/pt_ck12.lef`).
- `make lib` builds the same, runs `signoff extract` and the characteriser, and writes
  `build/lib/*.lib` and `build/verilog/pt_ck12.v`. On a clean clone of commit 21b4c84 with an
  empty HOME it took 357 s on 2 cores, making `.venv` included, and its Liberty, Verilog and LEF
  were byte-equal to the committed views. With the clock mux the characterisation takes 2,886 s
  of session time at tt and ss (`build/lib/characterise.log` of `make lib` at be104b6, the mux
  2,223 s), and the Liberty, Verilog and LEF that `.ci/run` built at db7e3d0 were byte-equal to
  the committed views (the mux there took 1,537 and 1,581 transients at tt and ss, the arcs'
  middle point now being the chosen side state's transient). In the clone of the `.ci/run` at
  af56ff2, `taskset -c 0,1 .venv/bin/python -m pulsetread.char --out /tmp/char2` took 377.7 s
  on 2 cores and 752 s of session time, so the host of that run meets the characterisation
  budget of 15 min.
- `make block` depends on `make lib`, so on a clean tree it extracts and characterises the
  library before ORFS starts. It then runs ORFS on `block/clock_fabric/config.mk` with the
  platform `platform/pt_ck12/`, copies `6_final.odb` and `6_final.gds` to `build/block/`, and
  counts each pt_ck12 master in the database against the RTL, failing when a count differs. The
  flow's log is `build/block/flow.log`. A whole `make block` from a clean tree took 12 min 47 s
  on 2 cores, measured in the review of commit 72ce84d.
- `make test` runs what CI runs: build, extract, characterise, the platform's Tcl, the block,
  `signoff run signoff/pt_ck12.toml` (whole), prints `signoff/pending`, runs pytest. It fails on
  SIGNOFF FAIL or a failed test. In `.ci/run` at commit 63667a9 (a clean clone, an empty HOME,
  `CI=true`, a read-only copy of shared/ beside it, `taskset -c 0,1`) signoff's last line was
  `SIGNOFF PASS pt_ck12: 14 passed; not applicable: goals`, pytest passed 597 tests, and the
  whole run took 1,078 s. signoff judges what is built. The project's own rows of
  `signoff/pending` (`plan:...`) still stand for the parts of the plan not built yet, so the
  library is not released.
- `make views` copies the built LEF, Liberty, Verilog and platform Tcl over the committed ones.
- `make compare` simulates the clock cells beside sky130_fd_sc_hd__clkinv_1, __clkbuf_2 and
  __clkbuf_4, the clock mux's CLK0 to GCLK beside __clkbuf_2, and pt_ck12__clkdiv2_1 beside
  sky130_fd_sc_hd__dfrtp_1 dividing through a __clkinv_1, and writes `doc/reports/compare.md`.
  It is a comparison, not a pass mark.
- `make venv` makes `.venv` from `requirements.txt` (Python 3.11). Every Python target depends
  on it, so it need not be run by hand.
- `.venv/bin/python -m pulsetread.models` simulates every (device, W, L) of the CDLs at seven
  corners, the two signed-off corners and the five extra corners named in "Characterisation",
  one ngspice process a corner, and prints the table.
- `bash .ci/run` installs make from Debian if it is missing and the Python packages into
  `.venv`, and runs `make test`.

## Tools the project needs

- `signoff`: the project's sign-off command (this machine's; `signoff help`). Its last line is the
  verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item stands in
  `signoff/pending` (exit 0, not signed off); `SIGNOFF FAIL` fails CI.
- Magic, Netgen, ngspice and KLayout as installed on the machine; the sky130A kit at `$PDK_ROOT`.
- OpenROAD, Yosys and OpenROAD-flow-scripts at `$FLOW_HOME`, as installed on the machine.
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
  - `stages.py`: stages that several cells draw alike (the buffers' input inverter).
  - `lanes.py`: the clock mux's nets between groups, each on a met2 lane with met1 drops to
    its pads and straps, found by a depth-first search that keeps the kit's met1 and met2
    spacing (doc/clkmux2.md, "Layout"). The mux is the only cell with met2 and via; its LEF
    puts a pin's via and met2 in the pin's PORT and the rest under OBS.
  - `gds.py`: the GDS writer (gdstk, the kit's layer numbers from the rule table).
  - `lef.py`: the LEF writer of the project's own, from the GDS and the rule table. A pin that
    the cell source gives `use="CLOCK"` (the divider's CLK) is written USE CLOCK, every other
    signal pin USE SIGNAL.
- `cells/NAME/`: `NAME.py` (layout source), `NAME.cdl` (schematic, written as a circuit),
  `NAME.v` (functional model).
  A folder with a schematic and no layout source yet is not built, and signoff/pending names
  it; a test holds that each such folder has its pending row.
- Nothing is drawn with gdstk directly: every part went through laygo2.

## Characterisation

`pulsetread/ngspice.py` is the one simulation layer of the project. The characteriser,
`benches/div2_duty.py`, `benches/compare.py`, `pulsetread/models.py` and `tests/transitions.py`
start ngspice only through it.

| part | content |
|---|---|
| corner | A corner's label (such as tt_027C_1v80) is built from its process, temperature and supply, and is its key. The signed-off corners are read from the `[[corner]]` rows of `signoff/pt_ck12.limits.toml`. The five extra corners of the model test (ss_n40C_1v60, tt_n40C_1v80, tt_125C_1v80, ff_n40C_1v95 and ff_125C_1v95) stand beside them. |
| Liberty file name | `pt_ck12__LABEL.lib`, built from the label |
| deck preamble | the deck's title, the kit's models at the corner's process, the netlists, the temperature and the seed |
| batch run | `ngspice -b` on a whole deck |
| session | `ngspice -p`, driven command by command, so a search can choose its next point from the last result without another model load. A session can hold several circuits, each read once with its own model load (`source`). Each transient names the circuit it runs on (`setcirc`), and the time points are counted per circuit. |
| values | the parsing of the values that ngspice prints |
| guards | one hang guard and one error pattern for every run |

Every `tran` given to the layer must name its maximum step. A deck whose `tran` does not is
refused before ngspice starts. The layer also writes `build/corners.mk`, the make fragment with
the Liberty file names, which the Makefile and `platform/pt_ck12/config.mk` include.

`pulsetread/char/` is the characteriser.

| module | content |
|---|---|
| settings.py | the settings of `rules/char.toml` (table axes, thresholds, each cell's function and last load) |
| combinational.py | the decks of the one-input cells and of the tie cells |
| tables.py | the Liberty figures of those cells |
| flop.py | the flop's decks, tables and leakage, and its four sessions |
| clockmux.py | the clock mux's decks, tables, pass tests and leakage, and its four sessions |
| constraints.py | the pass tests of recovery, removal and pulse widths, and their searches |
| stimulus.py | input waveforms |
| search.py | the edge search |
| liberty.py | the Liberty writer |
| liberty_mux.py | the clock mux's cell group, from the characteriser's `MuxResult` (clockmux.py) |
| statetable.py | a model of the mux's two flops and the Liberty statetable made from it |
| netlist.py | the ports of a cell's CDL and extracted netlist |
| budget.py | the budget, counted from `build/lib/characterise.log` |

- The characteriser reads `build/extracted/NAME.spice` (the netlist of `signoff extract`, never
  the CDL) and the kit's `libs.tech/combined/sky130.lib.spice`. Each inverter or buffer and
  corner is one ngspice process (one thread, seed 1) whose `.control` block steps through the 49
  points with `alter` on the input source and the load. One transient per point gives both
  edges' delay and transition, the supply energy of each edge and the input charge. Two
  operating points give the leakage. Processes run in a pool of one worker per CPU.
- Delays are taken at 50%, transitions at 20-80% (`slew_derate_from_library` 1.0), from a straight
  input ramp. Input transitions run from 0.01 to 1.5 ns and loads from 0.5 fF to 250, 500 or 1000 fF
  (drive 1, 2, 4) and 100 fF (the divider), both geometric. max_capacitance is the load at which
  the slower output transition at 1.5 ns input reaches `default_max_transition` (1.5 ns), or the
  output's own rating, interpolated in the table.
- Internal energy is the energy drawn from VPWR and VPB less leakage, and for a rising output less
  the load's charge times VPWR. Pin capacitance is the input charge over the swing at the middle
  point.
- The tie cells have no input and no table. One operating point a corner gives the output level,
  which is held to its rail as a settled output is, and the leakage (the current drawn from VPWR
  and VPB times VPWR). Every device of a tie cell has zero Vds, so ngspice gives that current as
  round-off of either sign (about 1e-17 A). A current under ngspice's abstol (1 pA) is written as
  0, and a larger current into the supplies stops the run. Their Liberty has one leakage_power
  group with no `when`, and no max_capacitance, because the output never switches.
- The divider is a flop (an `ff` entry and its `.ic` start states in `rules/char.toml`). It runs
  as four ngspice sessions a corner in the same pool, one for its 7 x 7 tables and three for its
  recovery, removal and pulse widths, each point an edge search to 1 ps whose window follows its
  neighbours (`pulsetread/char/flop.py` and `constraints.py`). `doc/clkdiv2.md` gives the
  sessions in its section "Characterisation", and the transition rating of Q, which sets Q's
  max_capacitance, in "Output rating and duty".
- A missing or garbled netlist, an ngspice error, a measurement that does not resolve, an output
  that has not settled to 2% of its rail, a start state that does not hold, a search that never
  brackets its edge, or a max_capacitance outside the table stops the run and names the cell,
  corner and table.
- The clock mux (a `mux` entry and its `.ic` start states in `rules/char.toml`) runs as four
  ngspice sessions a corner in the same pool: its CLK0 and CLK1 to GCLK tables with the input
  energies and pin capacitances, SEL's setup and hold against each clock's fall (two sessions),
  and RESET_B's release with the clock pulse widths (`pulsetread/char/clockmux.py`). Each instance
  of a session (one start state) is a circuit of its own, so a transient solves only the instance
  it drives. The mux therefore takes 11 model loads a corner, two for the tables and three for
  each other session. SEL's setup and hold tables are each taken in the side state (the other
  clock high with its master opposing, or the other clock low) whose middle point gives the larger
  value. The largest time step is 20 ps for RESET_B and the pulse widths, 10 ps for SEL and 5 ps
  for the tables, each the largest that moved no figure by more than 1 ps against a finer step at
  ss 125 C.
- `build/lib/characterise.log` counts the model loads, transients and transient time points of
  each cell and corner. ngspice gives the time points through `rusage tranpoints` after every
  transient of a session and at the end of each batch deck, and a run that prints no count
  stops. The budget is 24 model loads, 4,000 transients and 1.5 million time points a corner
  (`pulsetread/char/budget.py`; tests/test_char.py reads the log of the run CI has just made).
- The Liberty groups are built and read with liberty-parser. Only the file's header comment is
  plain text, since liberty-parser keeps no comments.
- `pulsetread/views/verilog.py` writes `verilog/pt_ck12.v`: each cell's model from `cells/NAME/NAME.v`
  with specify values from the typical tables, each the entry nearest the table's middle that
  lies inside the same table's range at every corner. It fails when no entry does. The
  divider's model has its delays and one `$recrem`, and no `$width`. The clock mux's model has
  its two delays to GCLK, a `$setuphold` of SEL (both edges) and of RESET_B (its rise) against
  the fall of each clock, and a `$width` of each clock's pulse level where a typical entry lies
  inside both corners' tables; where none does (the high pulses), a comment line says so.
  Icarus Verilog parses these checks but does not run them.
- signoff's arcs check does not simulate the mux's SEL and RESET_B setup and hold or the clocks'
  high pulse width (its note lists them). tests/test_mux_second_sim.py checks one of each, and
  SEL's rise energy, at tt against a deck of its own: a little inside the figure the flop must
  do as the Liberty says, and well outside it must not.
- The clock mux is described in Liberty by one statetable over its two flops (nodes M0, EN0, M1,
  EN1) and GCLK's state_function (CLK0&EN0) | (CLK1&EN1). Each row gives the state the flops
  settle to with the inputs held, and the rows are tested against the model of
  `statetable.py` for every input vector and node state. The Liberty header states what
  OpenSTA and Yosys read of it. tests/cases/clkmux2/sequence.txt is a short sequence (reset,
  CLK0 selected, a handover to CLK1 and back, reset during a pulse) run through the statetable
  and the Verilog model, which must agree on GCLK and both enables at every step.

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
- A transmission gate is a split gate column: its n gate ends in a lower-row pad and its p gate
  in an upper-row pad, poly.2 apart. The divider's four stand as two isolated pairs.
  Internal nets that li1 cannot carry across run on met1, which the LEF gives as OBS.
- In the tie cells one unsplit gate column serves both devices. Its pad sits over the column of
  the diode-connected drain (lower row in tiehi_1, upper row in tielo_1), which reaches it in li1.
- Pins: li1 at a track crossing with an mcon and a 0.29 um met1 landing in the pin's PORT.
  The X pins of the buffers join their n and p drains through that met1 (li1 would cross n1).

## Area beside the kit

From `signoff run signoff/pt_ck12.toml --only lvs` (figure `CELL.area_um2`) at commit 4d17c5b;
hand check: width x 4.08 um (1.38 x 4.08 = 5.6304, 2.76 x 4.08 = 11.2608, 3.68 x 4.08 = 15.0144).
Delay and energy beside the same kit cells are in `doc/reports/compare.md`.

| cell | area | kit cell | kit area | ratio |
|---|---|---|---|---|
| pt_ck12__clkinv_1 | 5.630 um^2 | sky130_fd_sc_hd__clkinv_1 | 3.75 um^2 | 1.50 |
| pt_ck12__clkbuf_2 | 11.261 um^2 | sky130_fd_sc_hd__clkbuf_2 | 5.00 um^2 | 2.25 |
| pt_ck12__clkbuf_4 | 15.014 um^2 | sky130_fd_sc_hd__clkbuf_4 | 7.51 um^2 | 2.00 |
| pt_ck12__clkdiv2_1 | 48.797 um^2 | sky130_fd_sc_hd__dfrtp_1 | 25.02 um^2 | 1.95 |
| pt_ck12__clkmux2_1 | 110.73 um^2 | sky130_fd_sc_hd__mux2_1 | 11.26 um^2 | 9.83 |

The buffers pay one site for the join that lets stage 1 have a wider pfet than stage 2. The
divider's row is from the whole `signoff run` at commit 2cbd731 (hand check 11.96 x 4.08 =
48.7968), and the mux's from the whole `signoff run` of `.ci/run` at e104496 (hand check
27.14 x 4.08 = 110.7312). The kit's mux2_1 is not glitch-free: the mux holds two flops with
their cross terms and a clear, 70 devices. The divider's four transmission gates stand as two
isolated pairs, since a transmission gate fills both pad rows and a neighbour at the 0.46 um
pitch then has no room for its own pad.
`doc/clkdiv2.md` gives the layout.

## The proof block

`block/clock_fabric/` holds the RTL, the SDC, the ORFS design configuration and a
PRE_FLOORPLAN_TCL hook that puts `set_dont_touch` on every pt_ck12 instance, so that the flow can
neither remove nor resize a clock buffer. ORFS places and routes it on `pt_ck12_site` with the
platform `platform/pt_ck12/`. The platform reads the kit's technology LEF, RC values and KLayout
technology where ORFS keeps them for sky130hd, and its make_tracks.tcl, pdn.tcl and tapcell.tcl
are written from the rule table (`pulsetread/platform.py`).

- Taps: pt_ck12__tap_1 with `tapcell -distance 14` (taps 28 um apart in a row, rows offset by
  14 um), under the kit's latch-up spacing of 15 um. The rule loader refuses a larger distance.
- Tie and fill cells: pt_ck12__tiehi_1 and __tielo_1 give constants, and pt_ck12__fill_8, _4, _2
  and _1 fill every empty site.
- Divider chain: three pt_ck12__clkdiv2_1 divide clock A by 2, 4 and 8, each output through a
  pt_ck12__clkbuf_4, with RESET_B as the chain's clear.
- Clock tree synthesis is off. The block's clock network is its own RTL of pt_ck12 clock cells,
  and OpenROAD's resizer, which CTS calls, takes no buffer whose name matches CLKBUF, so it stops
  with RSZ-0022 on this library. For the same reason the platform leaves out the resizer's
  repair steps (`doc/block.md`, "Resizer and CTS").

At commit 2cbd731 the block is 46.0 x 44.88 um with a core of 9 rows of 80 sites. It holds 14
RTL instances, 11 taps and 101 fillers (126 instances), and its cells fill 21% of the core. The
detailed router reports no violation. In `signoff run` the routed check finds every row cell in
the block as now drawn, with no DRC fault in Magic or the kit's KLayout deck and LVS matching.

## Bench div2_duty

signoff runs `benches/div2_duty.py` as a command bench on pt_ck12__clkdiv2_1 at each corner and
at -40, 27 and 125 C. It is a command rather than a deck because Q's second load is read from
the corner's Liberty in `build/lib`. One ngspice process holds two instances of the cell, fed
by one clock of 200 MHz at 50% duty with ramps of 50 ps (20 to 80%). RESET_B is held low for
two clock rises and released in the middle of a low phase of the clock. The transient has a
10 ps maximum step. On the schematic at tt 27 C a 2 ps step moved either load's duty by less
than 0.003 points.

Q's 50% crossings are taken from the waveforms. The first output period after the release is
skipped, and the duty is the high time over the next 8 whole periods. Each period must be twice
the clock period within 1%. A Q with fewer rises than that needs, or one that does not divide
by 2, stops the command with a message and no figure.

| printed | meaning |
|---|---|
| load_max_ff | pin Q's max_capacitance in the corner's Liberty, in fF |
| duty_2ff_pct | duty of Q at 2 fF |
| duty_max_pct | duty of Q at load_max_ff |
| duty_pct | the one of the two farther from 50% (on a tie, the lower), judged by the row div2_duty |

In the `signoff run` of `.ci/run` at commit 2cbd731 duty_pct is 50.10% at tt 27 C and 50.57% at
ss 125 C, and lies from 49.60% (ss -40 C) to 50.57% over all six runs; every run meets the row's
49 to 51%. `doc/clkdiv2.md` gives each load's duty and the transition rating of Q.

## Bench clkmux_switch

signoff runs `benches/clkmux_switch.py` as a command bench on pt_ck12__clkmux2_1 at each corner
and at -40 and 125 C, against the rows mux_no_runt and mux_distortion. One ngspice process holds
two instances of the cell, GCLK at 2 fF and at its max_capacitance in the corner's Liberty, and
runs the whole schedule as one transient at a 20 ps maximum step: a power-up with CLK1 held low
and flop 1 set by `.ic`, SEL changes at 32 phases of CLK1 both ways with CLK0 at 100 MHz and
CLK1 at 161.8 MHz, RESET_B at 8 phases, and two race sequences with CLK0 at 200 MHz and CLK1 at
100 MHz. Every interval between GCLK's 50% crossings counts, high and low, and a clock that
misses its deadline or a GCLK that does not stop in reset counts as a pulse of zero length.
`doc/clkmux2.md`, "Switching test", gives the schedule, the rules and the figures.

In `signoff run signoff/pt_ck12.toml --only spec,faults` at commit de948a2 every run met both
rows with 50 ps ramps at the pins. runt_margin_ps ranged from 18.47 ps (tt -40 C) to 22.91 ps (tt
125 C), both at max_capacitance, and distortion_pct from 1.09% (tt 125 C) to 1.53% (ss -40 C).
The fault `mux_cut_feedback` (`tests/faults/mux_cut_feedback.patch`) ties the cross terms of both
flops' D gates to VGND in a copy of the schematic and the layout source. In the same run it gave
runt_margin_ps from -2,833.5 to -2,725.8 ps, a low gap of 195 to 303 ps where two gated clocks
overlap, and the faults check found it caught by mux_no_runt. At ss -40 C with GCLK at
max_capacitance, both rows fail when the clocks reach the mux through pt_ck12__clkinv_1 and
pt_ck12__clkbuf_2 as in clock_fabric (the row plan:char:max_capacitance_cold in
`signoff/pending`).

## References

Cited by title and section: "Transistor Flaring in Deep Submicron - Design Considerations",
"Line-End Shortening is Not Always a Failure", "Design for Manufacturability of Sub-100
Nanometer Standard Cells" (translated from Chinese).

## Layout of the repository

```
rules/template.toml     the rule table
rules/char.toml         characterisation settings
cells/NAME/             NAME.py NAME.cdl NAME.v
pulsetread/             ngspice.py (the one simulation layer), rules.py, models.py (device bins), layout/,
                        char/ (characteriser), views/ (Verilog), platform.py (platform Tcl),
                        blockcount.py (master count of the block)
benches/                compare.py (clock cells, the mux and the divider beside the kit's), div2_duty.py
                        (divider duty), clkmux_switch.py (the mux's switching test), common.py
                        (what the command benches share: waveform, Liberty and environment readers,
                        the loaded instances)
block/clock_fabric/     the proof block: RTL, SDC, ORFS design configuration, dont_touch hook
platform/pt_ck12/       the ORFS platform
signoff/                pt_ck12.toml, pt_ck12.limits.toml (locked copy), pending
lef/ lib/ verilog/      committed views, each generated (see its header)
doc/                    design_review.rst (review table), block.md (block and platform), parts.md
                        (rules of parts not built yet), reports/
tests/                  pytest; tests/cases/ own inputs; tests/faults/ deliberate test bugs (patches)
```

`signoff/pt_ck12.limits.toml` is a locked copy of the specification, and `signoff run` compares
it with the lock.
