# pt_ck12__clkmux2_1: glitch-free clock mux

The mux passes CLK0 to GCLK while SEL is low and CLK1 while SEL is high, for two clocks that
need not be related. A change of SEL never shortens a pulse: the old clock is stopped at its
own falling edge, and only then is the new one let through at its own falling edge. RESET_B
low stops GCLK low within one period of each running clock. After RESET_B rises the selected
clock starts at its first falling edge.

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
stops high while it is selected holds GCLK high, and RESET_B does not release it, because the
slave holds while its clock is high. The other clock reaches GCLK only after that clock falls.
RESET_B leaves a clock that has stopped low. A SEL change that meets a falling edge may leave
that side's flop metastable for a while, and the gating holds the result off GCLK for the
clock's low phase.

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
that 98% of a 3.09 ns half-period leaves. The switching test below measures what that costs
on GCLK.

## Switching test

`benches/clkmux_switch.py` is the cell's switching test. signoff runs it as a command bench on
the extracted netlist at each corner and at -40 and 125 C, and judges the rows mux_no_runt and
mux_distortion on its figures. It is a command rather than a deck because GCLK's second load is
read from the corner's Liberty in `build/lib`.

One ngspice process holds two instances of the cell, fed by the same four sources. GCLK drives
2 fF in one and its max_capacitance in the other. Every input edge is a straight ramp of 50 ps
(20 to 80%). Both instances start from the power-up state below, set by `.ic`, and the whole
schedule runs as one transient with a largest step of 20 ps. The schedule is fixed in the source
(`schedule()`), and the bench stops with an error when a source of the deck does not cross 50%
within 2 ps of the time the schedule gives it.

| part | clocks | sequence |
|---|---|---|
| power-up | CLK0 100 MHz, CLK1 held low | M1 = EN1 = 1 and flop 0 clear by `.ic` (the nets of the start state sel1 in `rules/char.toml`, which the bench checks), SEL low, so flop 1 blocks CLK0. RESET_B falls at 12 ns and rises at 28.5 ns, in a low phase of CLK0. |
| sweep | CLK0 100 MHz, CLK1 161.8 MHz | SEL rises and falls at 32 phases, k/32 of a CLK1 period after a CLK1 fall (k = 0 to 31), 64 changes in all. Then RESET_B falls and rises at 8 phases, k/8 of the selected clock's period after its fall, and the other side is selected while RESET_B is low. The first fall lies 0.1 ns before a fall of CLK0, the slower clock, while CLK0 is selected. |
| race | CLK0 200 MHz, CLK1 100 MHz, CLK1 falling 0.35 ns after every other CLK0 fall | RESET_B rises 1.5 ns before such a CLK0 fall with SEL low, and SEL rises 0.1 ns after that fall. After a reset the same start runs again, and SEL returns 10.5 ns after the CLK0 fall, while flop 1 is enabled. |

Between the parts the clocks change while RESET_B holds GCLK low. A change that the schedule is
free to place (SEL while RESET_B is low, and the RESET_B falls that end a part) lies at least
0.25 ns from every clock edge. A run at a 5 ps step at ss 125 C stopped with "timestep too
small" at such a SEL change that fell on a CLK0 edge, and ran through once the change was
moved clear of it.

Each SEL change and each RESET_B edge opens a window that lasts until the next one. The post
script (`judge()`) reads GCLK's 50% crossings and applies these rules at each load.

| rule | judged as |
|---|---|
| every interval between two crossings, high or low, anywhere in the run | its length less 98% of the part's shorter half-period (5 ns in the power-up part, where only CLK0 runs, 3.09 ns in the sweep, 2.5 ns in the race); the least is runt_margin_ps |
| after a SEL change | the selected clock's first rise on GCLK within T_old + 2 T_new |
| after a RESET_B rise | the selected clock's first rise on GCLK within 2 T_sel |
| from that first rise to the window's end | every edge of the selected clock on GCLK, in the same sense and 0 to 1 ns later, and no other crossing |
| from 1.25 periods of the slower clock after a RESET_B fall until its rise | GCLK low, with no crossing |
| steady pulses | each interval between two GCLK edges of a window's steady part less the interval between the clock edges they follow, as a share of the part's shorter half-period; the largest is distortion_pct |

The half-period is that of the clocks at the cell's pins. A clock that arrives through other
cells brings their duty distortion with it, and the rows charge only the cell's own change of a
pulse to the mux.

A window that breaks a rule counts as a pulse of zero length, so runt_margin_ps is then -98% of
the half-period. A window that the next event cuts before its deadline is not judged on its own,
and the next window's deadline holds. Three are cut by design: both race releases, with SEL
rising 1.6 ns later, and the second race's SEL rise, with SEL returning 10.4 ns later.

| printed | meaning |
|---|---|
| load_max_ff | GCLK's max_capacitance in the corner's Liberty, in fF |
| runt_margin_2ff_ps, runt_margin_max_ps | runt_margin_ps at each load |
| distortion_2ff_pct, distortion_max_pct | distortion_pct at each load |
| shortest_high_ps, shortest_low_ps | the shortest high and low interval of GCLK at either load |
| misses | windows that broke a rule, at either load (each is also printed on stderr) |
| time_points | the transient's time points (`rusage tranpoints`) |
| runt_margin_ps | the lesser of the two loads, judged by mux_no_runt (at least 0) |
| distortion_pct | the larger of the two loads, judged by mux_distortion (at most 2%) |

The figures below are from `signoff run signoff/pt_ck12.toml --only spec,faults` at commit
de948a2, on the netlists that signoff extracted from that commit's layout. With 50 ps ramps at
the pins, each run met both rows, with no miss at either load.

| corner, temperature | load_max_ff | runt_margin 2 fF, max | shortest high, low | distortion 2 fF, max |
|---|---|---|---|---|
| tt 1.80 V, -40 C | 85.375 | 40.64, 18.47 ps | 2,468.47, 2,490.64 ps | 0.38, 1.46% |
| tt 1.80 V, 125 C | 85.375 | 47.49, 22.91 ps | 2,497.49, 2,472.91 ps | 0.34, 1.09% |
| ss 1.60 V, -40 C | 57.29 | 31.72, 18.93 ps | 2,469.14, 2,481.72 ps | 0.74, 1.53% |
| ss 1.60 V, 125 C | 57.29 | 43.82, 22.10 ps | 2,493.82, 2,472.10 ps | 0.53, 1.13% |

The shortest intervals are the race's 2.5 ns pulses of CLK0, and the least margin is always at
max_capacitance. At -40 C GCLK's rise is the slower edge at max_capacitance, and the high
pulses lose up to 31.5 ps. At 125 C the fall is the slower edge, and the low pulses lose up to
27.9 ps. The 2% of mux_distortion is 50 ps of a 2.5 ns half-period, so 12 ps of it are left at
ss -40 C. At ss -40 C with GCLK at max_capacitance, both rows fail when the clocks reach CLK0 and
CLK1 through pt_ck12__clkinv_1 and pt_ck12__clkbuf_2 as in clock_fabric (the row
plan:char:max_capacitance_cold in `signoff/pending`).

The fault `mux_cut_feedback` (`tests/faults/mux_cut_feedback.patch`) ties the cross terms of
both flops' D gates to VGND, in the schematic and in the layout source of a copy, so that
D0 = !SEL and D1 = SEL. The copy's layout passed signoff's drc and lvs checks against the copy's
schematic in a run made while the patch was written. In the faults check of the run above the
bench gave these figures on the copy, and mux_no_runt failed at every corner and temperature.

| corner, temperature | runt_margin_ps | shortest low |
|---|---|---|
| tt 1.80 V, -40 C | -2,725.77 ps | 302.66 ps |
| tt 1.80 V, 125 C | -2,830.10 ps | 198.33 ps |
| ss 1.60 V, -40 C | -2,764.30 ps | 264.13 ps |
| ss 1.60 V, 125 C | -2,833.51 ps | 194.92 ps |

The short low is the gap where both gated clocks overlap after a SEL change. Each enable still
changes only while its own clock is low, so every high interval stays a whole input pulse and
the bench finds no deadline missed.

The 20 ps step was held against 5 ps at ss 125 C. The bench was run outside signoff on the
header and netlist of that signoff run (`build/signoff/pt_ck12/spec/clkmux_switch/ss_temp_125`),
as `SIGNOFF_DIR=build/steps/STEP SIGNOFF_HEADER=.../header.spice SIGNOFF_NETLIST=.../cells.spice
SIGNOFF_CORNER=ss SIGNOFF_VDD=1.6 .venv/bin/python benches/clkmux_switch.py --lib-dir build/lib
--max-step-ps STEP` at commit de948a2, the two runs side by side on an 8-core machine.

| figure | 20 ps | 5 ps | change |
|---|---|---|---|
| runt_margin_2ff_ps | 43.82 ps | 43.61 ps | 0.21 ps |
| runt_margin_max_ps | 22.10 ps | 22.09 ps | 0.01 ps |
| shortest_high_ps | 2,493.82 ps | 2,493.61 ps | 0.21 ps |
| shortest_low_ps | 2,472.10 ps | 2,472.09 ps | 0.01 ps |
| distortion_2ff_pct | 0.5317% | 0.5686% | 0.92 ps of 2.5 ns |
| distortion_max_pct | 1.1294% | 1.1295% | under 0.01 ps |
| time_points | 158,726 | 606,630 | |
| elapsed (`/usr/bin/time`) | 90.6 s | 341.6 s | |

Every figure moved by less than 1 ps, within the 2 ps the step is allowed. One run at ss 125 C
takes 90.6 s of one core at the 20 ps step, inside the budget of 5 min for one run at ss.

In the sweep the 64 SEL changes lie at 32 phases of CLK1 by construction. Against CLK0's fall
they fall at phases no more than 0.51 ns apart over its 10 ns period, in both directions.

`tests/test_clkmux_switch.py` holds the schedule (phases, deadlines, window lengths, the race
timing) and the post script. The post script's cases run on waveforms of the flops' model
(`statetable.step`) over the whole schedule, with GCLK's rise and fall delays set: a skew 1 ps
inside and 1 ps outside the runt limit, short highs and lows in both orders, a flop that never
enables, a mux that ignores RESET_B, a GCLK held high in reset, a dead GCLK, and empty or
garbled output files, which stop the command with no figure. One case runs the power-up part
alone at tt 27 C on the extracted netlist and holds the shortest high and low pulses and the
distortion to the Liberty's CLK0 to GCLK rise and fall delays at the same slew and load, within
2 ps, at both loads.

## Status

| part | state |
|---|---|
| schematic | cells/pt_ck12__clkmux2_1/pt_ck12__clkmux2_1.cdl |
| layout | 59 sites; signoff's drc, lvs, pex, lef, abutment and original pass |
| Liberty | tt and ss in lib/, statetable form; signoff's logic, liberty and arcs checks (see the README) |
| Verilog model | the two flops, the clear and the gating, specify from the typical Liberty; tested against the statetable |
| block | clock_fabric's mux between the two buffered clocks; routed, its LVS and DRC pass |
| switching bench clkmux_switch | mux_no_runt and mux_distortion met at tt and ss, -40 and 125 C, with 50 ps ramps at the pins. Both fail at ss -40 C with GCLK at max_capacitance and the clocks through pt_ck12__clkinv_1 and pt_ck12__clkbuf_2 (plan:char:max_capacitance_cold). The fault mux_cut_feedback is caught (see "Switching test"). |
