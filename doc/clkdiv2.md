# pt_ck12__clkdiv2_1: divide-by-2

The divider is a master-slave flop that toggles on every rising edge of CLK, so Q runs at half
the clock's frequency. RESET_B low clears Q at once, whatever the clock does, and holds it low.
Q is unknown at power-up until RESET_B has been low once.

## Pins

| pin | direction | function |
|---|---|---|
| CLK | input | clock; Q toggles on its rising edge |
| RESET_B | input | active-low clear, asynchronous |
| Q | output | half the clock's frequency; low while RESET_B is low |
| VPWR, VGND | supply | met1 rails |
| VPB, VNB | bias | n-well and substrate |

The Liberty describes the cell as an `ff` group (`clocked_on : "CLK"`, `next_state : "IQN"`,
`clear : "!RESET_B"`) with Q's function IQ.

## Circuit

The flop is built from transmission gates. The master's input is qi, the slave's own copy of Q,
and the single inversion inside the master makes the flop toggle. The fed-back copy is a node of
its own, so the load on Q does not slow the master's input.

| stage | devices | nfet W | pfet W |
|---|---|---|---|
| clock phases ckn = !CLK, ckp = !ckn | two inverters | 0.42 | 0.84 |
| master input gate, open while CLK is low (qi to ma) | transmission gate | 0.42 | 0.42 |
| master forward, mb = !ma | inverter | 0.42 | 0.84 |
| master feedback, mf = !(mb & RESET_B) back to ma while CLK is high | NAND2 and transmission gate | 0.42 | 0.42 |
| slave input gate, open while CLK is high (mb to sa) | transmission gate | 0.42 | 0.42 |
| slave forward, sb = !(sa & RESET_B) | NAND2 | 0.84 | 1.05 |
| slave feedback, qi = !sb back to sa while CLK is low | inverter and transmission gate | 0.42 | 0.64 (inverter), 0.42 (gate) |
| output, Q = !sb | inverter | 0.42 | 0.95 |

Every device is sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8 at L 0.15 um, 26 in all.

RESET_B acts in both loops. The slave's NAND forces sb high, so Q falls in either clock phase.
While CLK is high the master's feedback NAND also clears the master, so a RESET_B release during
a high clock phase leaves Q low until the next rising edge. While CLK is low the master follows
qi, which the slave has already cleared.

The slave NAND's pfets and the output pfet balance Q's rise and fall at the typical corner. The
extracted netlist, not the schematic, decided the sizes, because its junction and wiring
capacitance make the cell about 1.6 times slower than the schematic alone.

## Layout

The cell is 26 sites wide (11.96 x 4.08 um, 48.797 um^2). The four transmission gates use the
split gate column of the template, with the n gate ending in a lower-row pad and the p gate in
an upper-row pad. A gate at the 0.46 um pitch can share a pad row with its neighbour only at
the end of a run of shared drains, so the transmission gates stand as two isolated pairs, each
with its pads moved outward to leave a straight li1 crossing for its shared drain (ma, sa).

| net | met1 |
|---|---|
| ckn | track 8 (y 2.89 um), with short drops onto its pads |
| ckp | band track 4 (y 1.53 um) |
| ma | track 1 |
| mb | track 9, and band track 5 to a pad |
| qi | tracks 1 and 10 |
| sa, sb | short runs in the band |
| RESET_B | track 2 between its two gate pads, as part of the pin |

| pin | track crossing | position (um) |
|---|---|---|
| CLK | (1, 4) | 0.69, 1.53 |
| RESET_B | (18, 4) | 8.51, 1.53 |
| Q | (25, 4) | 11.73, 1.53 |

## Output rating and duty

Q is rated to a 0.3 ns transition (`max_transition_ns` in `rules/char.toml`), and its
max_capacitance is the load at which the slower of Q's transitions reaches that rating at the
largest clock transition ("Figures" gives it at each corner). A rating at the library's 1.5 ns
would let the duty at 200 MHz leave 49 to 51%.
Near a 1.5 ns transition the output inverter's fall minus rise moves by about 470 ps between
-40 and 125 C at ss, as the nfet slows with temperature faster than the pfet, and every 100 ps of
that difference moves the duty by 1 point at a 5 ns clock period.

The bench div2_duty (README, "Bench div2_duty") runs Q at 2 fF and at the corner's
max_capacitance. The duties below are from `signoff run signoff/pt_ck12.toml` in `.ci/run` at
commit 2cbd731.

| corner | temp | duty at 2 fF | duty at max_capacitance |
|---|---|---|---|
| tt | -40 C | 50.07% | 49.65% |
| tt | 27 C | 50.10% | 49.94% |
| tt | 125 C | 50.10% | 50.28% |
| ss | -40 C | 50.09% | 49.60% |
| ss | 27 C | 50.16% | 50.09% |
| ss | 125 C | 50.22% | 50.57% |

## Characterisation

The sequential part of the characteriser (`pulsetread/char/flop.py`) runs the cell at each corner
as four ngspice sessions, one model load each, side by side in the characteriser's pool. Each
session's deck holds only the instances its part drives, each with its own sources and supplies,
and every transient starts them from `.ic` states. The states are written in `rules/char.toml`
from the schematic, and each session first checks that its states hold by themselves for 2 ns,
which also gives their leakage.

| part | instances (start state) | gives |
|---|---|---|
| tables | q0 and q1 with CLK low, q1 for the clear | CLK to Q rise and fall, RESET_B to Q, their transitions and energies (7 x 7), pin capacitance, input energies |
| recovery | cleared, CLK and RESET_B low | recovery and removal of RESET_B against CLK (3 x 3) |
| clock_pulses | q0 and q1 with CLK low | min_pulse_width of CLK high and low |
| clear_pulse | q1 with CLK low and with CLK high | min_pulse_width of RESET_B low |

Constraint slews are the first, middle and last of the table axis (0.01, 0.1225 and 1.5 ns).
Each constraint point is the least passing value of an edge search (`pulsetread/char/search.py`),
to 1 ps, under the pass tests of `pulsetread/char/constraints.py`. The first point of a table
starts from a 0.2 ns window, and each later one from a 0.04 ns window around the value its
neighbours predict (the neighbour moved by the slope beside it), which widens until it holds a
failing value below a passing one. Each step is one transient, driven
through the open session. The pass tests, also stated in the Liberty header, are these.

| constraint | the cell passes when |
|---|---|
| recovery | RESET_B released this long before CLK's 50% point: Q rises and settles, with CLK to Q at most 10% over its free value |
| removal | RESET_B released this long after CLK's 50% point: Q moves less than 10% of the swing and ends low |
| CLK high, CLK low | both start states toggle on the pulse's rising edge, each within 10% of its free CLK to Q, and settle |
| RESET_B low | Q ends cleared, with CLK low and with CLK high |

The free CLK to Q and RESET_B to Q at the first load, with no constraint near, are measured in
each constraint session before its searches (one transient a slew).

The Verilog model's specify block holds the CLK to Q delays, the RESET_B to Q delay and one
`$recrem`. Each value is the typical table's entry nearest its middle that lies inside every
corner's table. The typical middle of CLK to Q lies below the whole ss table, so the model uses
the nearest typical entry inside it, at 0.2823 ns and 17.1 fF (0.471 ns rise, 0.476 ns fall).
The pulse widths stay in the Liberty and have no `$width`, since at 1.5 ns slew the CLK low
width is 0.5714 ns at tt and 0.5705 ns at ss, one search step apart, and no typical entry lies
inside the ss table.

## Figures

From `make lib` at commit 2cbd731 (`lib/*.lib`, `build/lib/characterise.log`), at the middle
slew (0.1225 ns) and, for delays, the middle load (7.07 fF).

| figure | tt 27 C 1.80 V | ss 125 C 1.60 V |
|---|---|---|
| CLK to Q rise | 360.2 ps | 535.9 ps |
| CLK to Q fall | 370.0 ps | 566.8 ps |
| RESET_B to Q | 170.2 ps | 231.4 ps |
| recovery (middle clock and RESET_B slew) | -0.210 ns | -0.308 ns |
| removal | 0.266 ns | 0.404 ns |
| min_pulse_width CLK high, CLK low | 0.206, 0.231 ns | 0.316, 0.344 ns |
| min_pulse_width RESET_B low | 0.262 ns | 0.358 ns |
| CLK capacitance, RESET_B capacitance | 2.39 fF, 5.41 fF | 2.38 fF, 5.36 fF |
| max_capacitance of Q | 33.5 fF | 23.8 fF |
| leakage, four states | 1.29 to 2.11 nW | 20.1 to 31.1 nW |
| model loads, transients | 4, 338 | 4, 342 |

Beside sky130_fd_sc_hd__dfrtp_1 dividing through a sky130_fd_sc_hd__clkinv_1
(`doc/reports/compare.md`, 10 fF on Q, 122 ps clock ramp), the divider is 0.85 times the kit's
CLK to Q at tt and 0.78 to 0.80 at ss, and takes 1.14 to 1.15 times its energy a clock cycle.
Its area is 1.95 times dfrtp_1 (25.02 um^2) and 1.70 times dfrtp_1 with its inverter
(28.78 um^2).

In `signoff run` the cell passes drc, lvs, pex, lef, abutment, logic, liberty and arcs. The arcs
check simulates again one point of each table and each constraint, where the cell must work at
the stated recovery, removal and pulse width and be disturbed 30% short of it.
