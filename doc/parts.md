# Parts not built yet

These rules bind the clock mux, its bench and its part of the characteriser, as the plan now
describes them. Each rule names the case it answers (DR-n, SR-n or TR-n), which is a row of
doc/design_review.rst. Each part has a row in signoff/pending until it is built and its case
runs.

## pt_ck12__clkmux2_1

The mux is built in the two-flop form. Each input has one flop, clocked on the falling edge of
that input's clock. Each clock is ANDed with its flop's enable, which changes only while that
clock is low, and the two gated clocks are ORed onto GCLK.

| flop | output | clock | D |
|---|---|---|---|
| flop 0 | EN0 | CLK0 falling | !SEL AND !EN1 AND !M1 AND RESET_B |
| flop 1 | EN1 | CLK1 falling | SEL AND !EN0 AND !M0 AND RESET_B |

M0 and M1 are the master-latch outputs of flop 0 and flop 1. The master term is the chosen fix
of SR-1. A master holds the sampled value from the clock edge itself, whereas EN0 and EN1 follow
only a clk-to-Q and a gate later, so a SEL change just after one side samples cannot set the
other side's enable as well.

While both clocks are high, the two masters form a bistable loop through the cross terms. A
steady SEL breaks the loop, and the cell must be simulated with SEL moving in that phase.

RESET_B acts only through D (DR-9), so asserting it never cuts a pulse. GCLK stops low within one
period of each running clock plus the flop's setup time and the cell's delay. After RESET_B
rises, the selected side enables at its first falling edge. Each flop is also cleared while
RESET_B is low and its own clock is low, so RESET_B recovers a side whose clock has stopped low
(TR-5). This cannot cut a pulse, since that side's gated clock is already 0.

The cell must fit 59 sites with no tap inside, a limit that a test derives from the platform's
tap distance (DR-10, TR-3, TR-4). A select change that meets a falling edge may leave a flop
metastable, and the AND holds it off GCLK for that clock's low phase. The datasheet states the
resolution time, the exposure of the feedback path, and that the state at power-up is unknown
until each clock has fallen once with RESET_B low. It also states that a clock stopped high holds
GCLK high and that RESET_B does not release it, because the slave holds while its clock is high,
and that RESET_B leaves a clock that has stopped low.

The Liberty gives GCLK = (CLK0 & EN0) | (CLK1 & EN1) over the two flops' states, in a
statetable or the nearest form that OpenSTA, Yosys and signoff read, never a function of SEL
(TR-2). The Verilog model holds the same two flops.

## Loads and slews of both benches

Each clock input is driven through a ramp of 50 ps (20 to 80%). Each output drives two loads,
2 fF and the cell's max_capacitance from its Liberty, as two instances in one session. Each
figure is the worse of the two (SR-3).

## Bench clkmux_switch

The first part drives CLK0 at 100 MHz and CLK1 at 161.8 MHz. SEL toggles from 0 to 1 and from 1
to 0 at 32 phases spread over a CLK1 period, and RESET_B falls and rises at 8 phases. One RESET_B
fall is placed 0.1 ns before a fall of the selected slower clock (SR-7).

The second part drives CLK0 at 200 MHz and CLK1 at 100 MHz from reset release. SEL moves 0.1 ns
after a CLK0 fall, and in a second sequence SEL returns during a handover (SR-1).

The third part starts from power-up with CLK1 held low and M1 = EN1 = 1 set by `.ic`. RESET_B
is asserted while only CLK0 runs, and CLK0 must reach GCLK within 2 periods of its release with
SEL = 0 (TR-5).

A post script finds each 50% crossing of GCLK. Every interval between crossings counts, high and
low (SR-8), because a failing mux can show only a short low gap where the two gated clocks
overlap. The bench prints the shortest high and the shortest low apart, beside the figures
below.

| figure | definition | locked row |
|---|---|---|
| runt_margin_ps | shortest interval, high or low, in any switching or reset window, less 98% of the shorter input half-period | mux_no_runt |
| distortion_pct | largest steady-state change of a GCLK pulse against its input pulse, as a share of that half-period | mux_distortion |

Both rows hold at -40 and 125 C at each corner (DR-8). The fault `mux_cut_feedback` ties the
synchroniser feedback and must fail mux_no_runt.

A missing clock counts as a pulse of zero length (SR-2). GCLK must meet the following
deadlines.

- After a SEL change, the selected clock's first rising edge on GCLK is due within
  T_old + 2 T_new (SR-5). The old side needs up to one of its periods to stop, and the new side
  up to one period to sample and half a period to rise.
- After a RESET_B rise, the selected clock's first rising edge is due within 2 T_sel (SR-5).
- After that first edge, each GCLK period equals the selected clock's period.
- From 1.25 periods of the slower clock after RESET_B falls until RESET_B rises, GCLK stays low
  (SR-7).

The bench simulates about 2 us. One ss run of a draft deck is timed before the bench is
finished (SR-9). Each corner and temperature is one ngspice session on the extracted netlist,
with the phases in sequence and both loads as instances in the same deck (TR-1). The transient
names a 20 ps maximum step, held once against a 5 ps step at ss 125 C with every figure within
2 ps.

## Sequential characterisation of the mux

The sequential part of the characteriser is built for pt_ck12__clkdiv2_1 (`doc/clkdiv2.md`).
The mux adds setup and hold of SEL and RESET_B against each clock's falling edge, 3 x 3 tables
found by the same edge search. SEL's setup against one clock is taken with the other clock high
and its master opposing, and its hold with the other clock low, or the arcs are split by `when`
on the other clock. Both side states are `.ic` states of the characteriser (TR-6).

A large cell such as the mux may split its tables over at most 4 processes. One mux transient
is timed before the mux is characterised, and the library stays within the budget of SR-4.
Every transient steps at most 20 ps unless a finer step moves a figure by more than 1 ps, and
the characteriser's log counts transient time points against a cap of 1.5 million a corner
(TR-7).
