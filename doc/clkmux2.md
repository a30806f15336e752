# pt_ck12__clkmux2_1: glitch-free clock mux

The mux passes CLK0 to GCLK while SEL is low and CLK1 while SEL is high, for two clocks that
need not be related. A change of SEL never shortens a pulse: the old clock is stopped at its
own falling edge, and only then is the new one let through at its own falling edge. RESET_B
low stops GCLK low within one period of each clock, and after RESET_B rises the selected clock
starts at its first falling edge.

## Pins

| pin | direction | function |
|---|---|---|
| CLK0 | input | clock passed while SEL is low |
| CLK1 | input | clock passed while SEL is high |
| SEL | input | selects the clock; sampled by each side at its own clock's fall |
| RESET_B | input | active-low stop; acts at each side's own clock fall, and at once on a side whose clock is low |
| GCLK | output | the selected clock |
| VPWR, VGND | supply | met1 rails |
| VPB, VNB | bias | n-well and substrate |

The power-up state is unknown until each clock has fallen once with RESET_B low. A clock that
stops high while it is selected holds GCLK high, and RESET_B is the way to leave a stopped
clock. A SEL change that meets a falling edge may leave that side's flop metastable for a
while, and the gating holds the result off GCLK for the clock's low phase.

## Circuit

Each side x has a master-slave flop clocked on the fall of its own clock CLKx. The master is
open while CLKx is high and the slave while CLKx is low. The enable ENx is the slave's output
and Mx the master's.

| side | D of the master |
|---|---|
| 0 | !(SEL \| EN1 \| M1) |
| 1 | !(!SEL \| EN0 \| M0) |

The cross terms are the synchroniser feedback. A side enables only when the other's slave and
master are both off. The master term closes the race of the second review's case 1 (SR-1),
because the master holds the value sampled at the edge itself, before the slave and the gate
after it have moved.

RESET_B sits in each master's forward NAND. While RESET_B is low the master is cleared in both
clock phases, and while CLKx is low the open slave passes the cleared value to ENx. While CLKx
is high the slave holds, so a pulse in progress is never cut (DR-9). The clear through the open
slave also recovers a side whose clock has stopped low (TR-5).

| stage, per side | devices | nfet W (um) | pfet W (um) |
|---|---|---|---|
| clock inverter, ckn = !CLKx | inverter | 0.42 | 0.84 |
| master D | NOR3 | 0.42 | 0.84 (series) |
| master input gate, open while CLKx is high | transmission gate | 0.42 | 0.84 |
| master forward, mb = !(ma & RESET_B) | NAND2 | 0.42 | 0.42 |
| master feedback, mf = !mb (Mx), back to ma while CLKx is low | inverter and transmission gate | 0.42 | 0.84 (inverter), 0.42 (gate) |
| slave input gate, open while CLKx is low | transmission gate | 0.42 | 0.42 |
| slave forward, en = !sa (ENx) | inverter | 0.42 | 0.64 |
| slave feedback, back to sa while CLKx is high | inverter and transmission gate | 0.42 | 0.64 (inverter), 0.42 (gate) |

The pfet widths follow the diffusion runs of the layout, where one run has one width.

One inverter gives selb = !SEL to side 1. The gating is a NAND into a NAND:
ga = !(CLK0 & EN0), gb = !(CLK1 & EN1) and GCLK = !(ga & gb). Each clock sits next to its
NAND's output node. The first NANDs have 0.84 um nfets and 1.29 um pfets, and the output NAND
has two fingers a device (0.84 um nfets, 1.29 um pfets), about the drive of clkbuf_2's output
stage. Every device is sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8 at L 0.15 um, 70 in
all.

An AOI22 with an output inverter, the plan's gating, was replaced by the two NAND stages. In
the AOI22 a falling GCLK passes two pfets in series and a rising GCLK two nfets in series, so
the difference between GCLK's rise and fall follows the pfet-to-nfet ratio, which moves with
temperature and process. Through the two NAND stages each edge passes one series nfet pair and
one pfet, as in clkbuf_2, and the two clocks see the same path. The widths above are the
schematic's; GCLK's balance is to be set on the extracted netlist.

## Liberty and Verilog

The Liberty describes the two flops with one statetable, inputs CLK0 CLK1 SEL RESET_B and
nodes M0 EN0 M1 EN1, and gives GCLK the state_function (CLK0&EN0) | (CLK1&EN1). Each row holds
the state the flops settle to with the inputs held, from a model of the flops in
`pulsetread/char/statetable.py`. The rows are tested against that model for every input vector
and node state, and a row with RESET_B low and both clocks low clears all four nodes from any
state. OpenSTA 3.1 reads one statetable with four nodes with no warning; two statetables, or
latch groups that name each other's nodes, draw warnings. OpenSTA times GCLK through the arcs
from CLK0 and CLK1 only, and Yosys reads the cell as a black box; the Liberty header states
this.

Timing arcs: CLK0 to GCLK and CLK1 to GCLK (combinational, positive_unate); setup and hold of
SEL (both edges) and of RESET_B (its rise) against the fall of each clock; min_pulse_width of
CLK0 and CLK1, high and low. RESET_B's fall has no constraint, because it clears at once on a
side whose clock is low.

The Verilog model (`cells/pt_ck12__clkmux2_1/pt_ck12__clkmux2_1.v`) holds the same masters,
slaves, clear and gating. tests/cases/clkmux2/sequence.txt runs reset, CLK0 selected, a
handover to CLK1 and back, and reset during a CLK0 pulse through the statetable and the Verilog
model, which must agree on GCLK and both enables at every step.

## Layout

The cell is 59 sites wide (27.14 x 4.08 um), the free run that `tapcell -distance 14` leaves
between the taps of a row (TR-4); a test in tests/test_layout.py derives that limit from
`tapcell_distance_um` and refuses a cell one site wider. From left to right it holds flop 0,
drawn mirrored so that its NOR faces the middle, the gating, the select inverter and flop 1.
Each flop is one diffusion run for the NOR, the master's two transmission gates and the
feedback and clock inverters, a two-site break, and one run for the master's NAND, the slave's
two transmission gates and the slave's inverters. The gating is NAND0, the output NAND and
NAND1 on one run of eight gates. The select inverter shares flop 1's first supply drain.

A pad may lean only away from a neighbouring gate, since any lean toward a gate 0.46 um away
breaks poly.2. A drain that must cross the gate band in li1 therefore sits in a single-site
join with no gate, and the joins of each flop carry d, ma, mb and sf. The slave's two gates
share sa and part their pads by 0.04 um each.

| net | route |
|---|---|
| d, ma, mb, sf, en, ckn, selb | li1: straps in the joins, the break and the cell's edges; ma along the lower channel (y 1.19 um) to the NAND's pad; mb and en over a lane at y 2.735 um to their gates' pads |
| CLKx, cknx | two met2 lanes each, one below the pads for the lower pads and one above for the upper, joined by a met1 drop in the break |
| mf, sa | the n and p drains each drop to the net's lane (sa: two lanes joined in the sf join) |
| SEL, RESET_B, en0, en1, mf0, mf1, ga, gb | met2 lanes with met1 drops to the pads |
| go, GCLK | met1 tracks 1 and 10 in the gating; GCLK drops to its pin in the join beside NAND1 |

The nets between groups are routed by `pulsetread/layout/lanes.py`: each net takes one met2
lane on a track row or halfway between two, and each of its pads or strap points a met1 drop
to that lane. The lanes are searched depth first, the net with the fewest lanes left going
next, and every drop, via and lane keeps the kit's met1 and met2 spacing from the other nets
and from the metal drawn before. The cell is the library's only one with met2 and via. Its LEF
puts a pin's via cuts and the met2 they join in the pin's PORT and the rest under OBS. The cuts
are written so that a router's own via keeps via.2 from them: without them, the second routed
run of the block had the router's via1 on a pin's met1 landing 0.04 um from the cell's via1,
which KLayout's deck gave as two via.1a_b errors (one via 0.19 um long).

The lanes fill every track over the gating below track 9, so GCLK also has a via at its met1
wire's corner on track 10 (14.49, 3.57 um) up to a met2 pad of 0.37 x 0.315 um, which takes a
router's via2 to met3. The pad's top is 0.14 um (m2.2) below the 0.185 um half-height of the
met2 in the platform's power via stacks on the VPWR rail. Without it, in the first routed run
of the block the router found no via1 site on GCLK's met1 and left a met1 short across the VGND
rail (`5_route_drc.rpt`: one short, gclk to VGND); the routed LVS found VGND with the output
NAND's devices on it and gclk, ga and gb unmatched.

| pin | track crossing | position (um) |
|---|---|---|
| RESET_B | (8, 6) | 3.91, 2.21 |
| CLK0 | (12, 4) | 5.75, 1.53 |
| SEL | (21, 6) | 9.89, 2.21 |
| GCLK | (31, 4) | 14.49, 1.53 |
| CLK1 | (46, 4) | 21.39, 1.53 |

## Characterisation

`pulsetread/char/clockmux.py` runs the cell at each corner as four ngspice sessions, side by
side in the characteriser's pool. Each instance of a session is a circuit of its own (`source`,
then `setcirc` before each trial), so a transient solves only the instance it drives; each
circuit is one model load, 11 a corner for the mux. Every transient starts its instance from an
`.ic` state of `rules/char.toml`, and each session first checks that its states hold by
themselves.

| part | instances (start state) | gives |
|---|---|---|
| tables | sel0, sel1 | CLK0 to GCLK and CLK1 to GCLK, 7 x 7, with transitions and energies; input energies and pin capacitance of the four inputs |
| select0 | sel0, clear, idle1 | SEL's setup and hold, both edges, against CLK0's fall (3 x 3) |
| select1 | sel1, clear, idle0 | SEL's setup and hold, both edges, against CLK1's fall (3 x 3) |
| reset | sel0, sel1, clear | RESET_B's release (setup and hold of its rise) against each clock's fall (3 x 3); min_pulse_width of CLK0 and CLK1, high and low; leakage of the clear state with SEL at each level |

Largest time step: 5 ps in the tables, 10 ps in SEL's sessions, 20 ps for RESET_B and the pulse
widths; each was the largest that moved no figure by more than 1 ps against a finer step at
ss 125 C (TR-7). The tables' arcs are run at the middle point in four side states (the other
clock low or high, SEL at either level), and the whole table in the state whose middle point is
slowest when the states lie more than 2 ps apart.

SEL's setup against one clock's fall is searched at the middle point in two side states, the
other clock low and the other clock high with its master opposing; the table is then taken in
the state whose middle point is larger (TR-6). The characteriser's result holds both middle
figures and the state chosen (`MuxResult.side_states`), but neither the Liberty nor
`characterise.log` writes them yet.
The pass tests are the divider's: a setup passes when the enable moves to the new value with its
delay from the clock's fall at most 10% over its free value and settles; a hold passes when the
enable moves less than 10% of the swing and keeps the old value. A pulse width passes when the
cleared instance takes its clock's fall within 10% of its free delay and the selected instance
passes the pulse to GCLK and keeps its enable. Each constraint point is an edge search to 1 ps
(`pulsetread/char/search.py`), from a 0.2 ns window at a table's first point and a 0.04 ns window
around the neighbours' prediction after it.

One mux transient at ss 125 C on the extracted netlist, timed before the tables were run (4 ns,
20 ps largest step, one instance): 222 time points, 0.14 s for the transient and 9.9 s for the
model load.

## Figures

From `make lib` at commit be104b6 (`lib/*.lib`, `build/lib/characterise.log`), at the middle slew
(0.1225 ns) and, for delays, the middle load (7.07 fF).

| figure | tt 27 C 1.80 V | ss 125 C 1.60 V |
|---|---|---|
| CLK0 to GCLK rise, fall | 137.4, 144.7 ps | 193.2, 189.0 ps |
| CLK1 to GCLK rise, fall | 150.0, 151.6 ps | 211.0, 199.1 ps |
| GCLK rise, fall transition (from CLK0) | 46.0, 40.9 ps | 63.9, 65.5 ps |
| SEL setup, rise and fall, against CLK0's fall | 0.252, 0.707 ns | 0.402, 1.150 ns |
| SEL setup, rise and fall, against CLK1's fall | 0.662, 0.311 ns | 1.094, 0.478 ns |
| SEL hold, rise and fall, against CLK0's fall | -0.207, -0.338 ns | -0.328, -0.547 ns |
| SEL hold, rise and fall, against CLK1's fall | -0.373, -0.256 ns | -0.613, -0.389 ns |
| RESET_B release setup, hold, against CLK0's fall | 0.023, 0.015 ns | 0.127, -0.039 ns |
| RESET_B release setup, hold, against CLK1's fall | 0.028, 0.014 ns | 0.132, -0.038 ns |
| min_pulse_width CLK0 high, low | 0.283, 0.240 ns | 0.498, 0.330 ns |
| min_pulse_width CLK1 high, low | 0.282, 0.240 ns | 0.495, 0.330 ns |
| capacitance CLK0, CLK1, SEL, RESET_B | 14.5, 12.7, 6.7, 7.0 fF | 14.4, 12.6, 6.7, 7.0 fF |
| max_capacitance of GCLK | 85.4 fF | 57.3 fF |
| leakage, four states | 4.47 to 4.99 nW | 66.9 to 74.9 nW |
| model loads, transients, time points | 11, 1,539, 665,260 | 11, 1,583, 717,137 |

GCLK's fall less its rise is +7.3 ps (CLK0) and +1.7 ps (CLK1) at tt, and -4.2 ps and
-11.9 ps at ss: a low pulse of CLK1 at ss loses about 12 ps through the cell, against the 62 ps
that 98% of a 3.09 ns half-period leaves. The switching test of use case 1 is the next issue's
bench (clkmux_switch), and stands in `signoff/pending`.

## Status

| part | state |
|---|---|
| schematic | cells/pt_ck12__clkmux2_1/pt_ck12__clkmux2_1.cdl |
| layout | 59 sites; signoff's drc, lvs, pex, lef, abutment and original pass |
| Liberty | tt and ss in lib/, statetable form; signoff's logic, liberty and arcs checks (see the README) |
| Verilog model | the two flops, the clear and the gating, specify from the typical Liberty; tested against the statetable |
| block | clock_fabric's mux between the two buffered clocks; routed, its LVS and DRC pass |
| switching bench clkmux_switch, its fault and cases | not built (next issue), rows in `signoff/pending` |
