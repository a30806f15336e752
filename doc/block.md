# The proof block and the ORFS platform

`clock_fabric` is a small block built only from pt_ck12 cells. OpenROAD-flow-scripts (ORFS)
synthesises, places and routes it on `pt_ck12_site` with the project's own platform, and
signoff's `routed` check judges the result. The block shows that the cells abut in rows, take
taps and fillers, route on the kit's metal stack and pass DRC and LVS as one layout.

## Design

| port | direction | use |
|---|---|---|
| CLK_A | input | clock A, 200 MHz in the SDC |
| CLK_B | input | clock B, 161.8 MHz in the SDC, asynchronous to clock A |
| RESET_B | input | active-low clear of the divider chain and of the mux |
| SEL | input | the mux's select: clock A while low, clock B while high |
| CLK_A_OUT | output | clock A through pt_ck12__clkinv_1, __clkbuf_2 and __clkbuf_4 |
| CLK_B_OUT | output | clock B through the same three cells |
| CLK_MUX | output | the glitch-free mux's GCLK, fed by both buffered clocks, through pt_ck12__clkbuf_4 |
| CLK_A_DIV2, CLK_A_DIV4, CLK_A_DIV8 | output | clock A divided by 2, 4 and 8, each through pt_ck12__clkbuf_4 |
| TIE_HI | output | pt_ck12__tiehi_1 |
| TIE_LO | output | pt_ck12__tielo_1 |

The RTL (`block/clock_fabric/clock_fabric.v`) instantiates each cell by name. The
divide-by-2/4/8 chain is three pt_ck12__clkdiv2_1 in series, the first clocked by clock A after its
clkbuf_2 and each next one by the previous Q. The SDC declares each Q a generated clock of its
source. The flow adds pt_ck12__tap_1 in a checkerboard and fills every empty site with
pt_ck12__fill_8, _4, _2 and _1. pt_ck12__clkmux2_1 takes the two clocks after their clkbuf_2,
SEL and RESET_B, and its GCLK leaves through a clkbuf_4. The SDC declares GCLK's two clocks as
generated clocks of clock A and clock B (`-combinational`, one with `-add`) and makes them
physically exclusive; SEL is a false path, since each of the mux's flops samples it on its own
clock. The tapped delay line is added as its cells are built, and until then it has a row in
`signoff/pending`.

A PRE_FLOORPLAN_TCL hook (`block/clock_fabric/dont_touch.tcl`) puts `set_dont_touch` on every
pt_ck12 instance, so the flow can neither remove nor resize the clock buffers. The hook
joins the supplies first, because `global_connect` leaves dont_touch instances unconnected.

## Floorplan

| item | value |
|---|---|
| die | 46.0 x 44.88 um |
| core | 36.8 x 36.72 um at (4.6, 4.08) um, 9 rows of 80 sites |
| rows | alternately R0 and MX, so neighbouring rows share their n-well or p-well |
| pins | met3 on the left and right edges, met2 on the top and bottom edges |
| power | met1 rails over the cells' half-rails, met4 and met5 straps |

The die margins are whole sites and whole rows, so every cell pin lies on a li1 and met1 track
crossing.

## The platform

`platform/pt_ck12/` is selected with `PLATFORM_DIR`. The kit's technology LEF, RC values,
FastRoute settings and KLayout technology are read where ORFS keeps them for sky130hd
(`$FLOW_HOME/platforms/sky130hd`), and nothing of them is copied.

| file | content | source |
|---|---|---|
| config.mk | the project's LEF, typical Liberty and GDS from `build/`, tie and fill cells, site, tap cell | hand-written |
| make_tracks.tcl | li1 and met1 tracks on the cells' pin grid (x = 0.23 + 0.46 i, y = 0.17 + 0.34 j), 12 met1 tracks a row; met2 to met5 on the technology LEF's pitch | rule table |
| global_connect.tcl | VPWR and VPB to net VPWR, VGND and VNB to net VGND | generated |
| pdn.tcl | 0.48 um met1 rails at a pitch of two rows; 1.6 um met4 straps (pitch 27.6 um) and met5 straps (pitch 27.2 um) | rule table |
| tapcell.tcl | pt_ck12__tap_1 with `tapcell -distance 14` | rule table |
| setRC.tcl | sources the kit's setRC.tcl | hand-written |
| resizer.tcl, cts_off.tcl | the resizer and CTS workarounds below | hand-written |

`python -m pulsetread.platform build/platform/pt_ck12` writes the generated files from
`rules/template.toml` (section `[platform]` and the site, grid and rail entries), and `make
views` copies them into `platform/pt_ck12/`. signoff's rebuilt check holds the committed copies
equal to a fresh build.

### Taps

`tapcell -distance d` places a tap every 2 d in a row and offsets each row by d from its
neighbours. Two neighbouring rows share a well, so every point of a row lies within d, along the
row, of a tap in that row or in the neighbour that shares its well. The rule table holds d = 14 um (`platform.tapcell_distance_um`), and the rule loader
refuses any d over the kit's latch-up spacing of 15 um (`site.tap_distance_um`). In the block
the taps stand at x = 18.4 um and 32.2 um in alternate rows, and at both in the first and the
last row.

### Resizer and CTS

OpenROAD's resizer buffers data nets only with buffers whose names do not match CLKBUF.
Every pt_ck12 buffer is a clock buffer, so each step that calls the resizer stops with RSZ-0022
(no buffers found). The platform therefore leaves these steps out.

| step | setting |
|---|---|
| floorplan | `REMOVE_ABC_BUFFERS = 1`, so remove_buffers runs in place of repair_timing (dont_touch keeps every pt_ck12 instance) |
| global placement | `GPL_TIMING_DRIVEN = 0` |
| resize | `resizer.tcl` replaces ORFS's repair_design_helper with a note in the log |
| CTS | `cts_off.tcl` replaces clock_tree_synthesis with a note in the log; `SKIP_CTS_REPAIR_TIMING = 1` |
| global route | `SKIP_INCREMENTAL_REPAIR = 1` |

Clock tree synthesis is off. The block's clock network is its own RTL of pt_ck12 clock cells,
and a tree built by the flow would add instances that the RTL does not have. The master count
below would then fail.

With the divider chain the clocks have sinks, and ORFS's clock skew report runs (the block
sets no `REPORT_CLOCK_SKEW`). It finds no launch and capture pair, since each divider's D is
inside the cell.

## Master count

`python -m pulsetread.blockcount ODB RTL` reads the final database with OpenROAD and counts
every pt_ck12 master against the instances that the RTL writes. Tap and fill cells
(`physical = true` in `rules/char.toml`) are listed but not compared when the RTL has none.
A count that differs in either direction exits 1, and a missing or unreadable database or RTL
exits 2. `make block` runs it after the flow. tests/test_block.py runs it on the block and on
small databases that the test writes from `tests/cases/block_count/` (one instance fewer and
one more than their RTL).

Without the dont_touch hook the floorplan's remove_buffers takes out all seven clock buffers
(RSZ-0026, "Removed 7 buffers" in a run at commit 2cbd731), and the count names clkbuf_2 and
clkbuf_4 as missing. The test
`test_block_without_dont_touch_loses_its_buffers` applies `tests/faults/block_no_dont_touch.patch`
to a copy of the block, runs ORFS up to the floorplan and requires that failure.

## Result

From ORFS's flow on the block at commit df4d53a (the flow's make, as `make block` runs it, then
`.venv/bin/python -m pulsetread.blockcount` and the flow's `6_report` log):

| figure | value |
|---|---|
| RTL instances | 16 (2 clkinv_1, 2 clkbuf_2, 6 clkbuf_4, 3 clkdiv2_1, clkmux2_1, tiehi_1, tielo_1) |
| taps | 11 pt_ck12__tap_1 |
| fillers | 51 fill_8, 11 fill_4, 17 fill_2, 14 fill_1 |
| instances in 6_final.odb | 120 |
| cell area | 413 um^2 with taps |
| utilisation | 31% of the 1351 um^2 core |
| detailed route | 0 violations |

`signoff run signoff/pt_ck12.toml` judges `build/block/6_final.odb` and `.gds` in its `routed`
check. In `signoff run signoff/pt_ck12.toml --only routed` on that build (commit df4d53a), every
library cell was found in the block as now drawn, and Magic's DRC, the kit's KLayout DRC and
LVS found no fault (15 of 15 items). Timing, antennas and density of the
block are not checked there.
