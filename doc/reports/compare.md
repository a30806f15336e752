# Clock cells beside sky130_fd_sc_hd

The pt_ck12 clock inverter, buffers, clock mux and divider are simulated beside the nearest cells of sky130_fd_sc_hd, each from the netlist that `signoff extract signoff/pt_ck12.toml CELL` writes to `build/extracted/CELL.spice`. Each inverter and buffer is driven by a straight ramp of 122.47 ps (20 to 80%, 204.12 ps from 0 to 100%) that rises at 0.5 ns and falls 4 ns later, and drives a capacitor of 10 fF (drive 1 and 2) or 20 fF (drive 4). All cells and figures of a corner come from one ngspice process (one thread, seed 1), and the two corners run in parallel. The figures were made by `.venv/bin/python benches/compare.py --report doc/reports/compare.md` at commit de948a2 in 9 s. `make compare` extracts the cells and then writes this report. Every cell simulated at both corners, the kit's cells with their sky130_fd_pr__pfet_01v8_hvt devices included. The bench is a comparison, not a pass mark.

The glitch-free clock mux pt_ck12__clkmux2_1 runs in the same ngspice process as the buffers. Its CLK0 is driven by the buffers' ramp with the same timing, CLK1 and SEL are held low and RESET_B high, and GCLK drives 10 fF. Its internal nets start at the levels of the state sel0 in `rules/char.toml`, set by `.ic`, so the flop of CLK0 starts enabled and CLK0 passes to GCLK from the first edge. Its figures are measured as the buffers' are, from CLK0 to GCLK, and its input C is that of CLK0. GCLK must be within 1% of its level at the end of each half period, or the run fails. The mux's row closes the buffers' table, and its ratio row sits beside sky130_fd_sc_hd__clkbuf_2, whose figures are those of its row above at the same slew and load. sky130_fd_sc_hd__clkbuf_2 is a buffer. It selects no clock and is not glitch-free, so these ratios show what the mux's selection costs on one clock path. They are not a pass mark.

The divider pt_ck12__clkdiv2_1 is compared with sky130_fd_sc_hd__dfrtp_1 wired as a divide-by-2, its Q driving the A input of a sky130_fd_sc_hd__clkinv_1 whose Y drives D. Both dividers run in the same ngspice process as the buffers, as a second group of instances with a stimulus of their own. Each has a CLK of 200 MHz with 50% duty and the buffers' ramp, first rising at 0.5 ns. RESET_B is low from the start and rises with the same ramp at 4 ns, in a low phase of CLK. Q drives 10 fF in both dividers, and the kit's Q also drives its sky130_fd_sc_hd__clkinv_1. The figures come from the two CLK cycles from 10.5 to 20.5 ns, in which Q falls after the first CLK rise and rises after the second. Q must be within 1% of the supply at 10.5 and 20.5 ns and of ground at 15.5 ns, and each Q edge must follow its own CLK rise within half a period. A divider that misses any of these gets no figure, and the run fails.

| figure | measured as |
|---|---|
| delay rise, delay fall | input 50% to output 50%, for the output's rising and falling edge |
| transition rise, transition fall | output 20% to 80% of the supply |
| energy a cycle | VPWR times the current of VPWR and VPB, integrated from the rising input edge to 4 ns after the falling one. It includes the load's C V^2 and the leakage over those 8 ns |
| input C rise, input C fall | charge of the input source over each half period, divided by the supply |
| area | SIZE in `lef/pt_ck12.lef`, and in the kit's `sky130_fd_sc_hd.lef` for its cells |
| ratio | our cell's figure divided by the kit cell's |
| CLK to Q rise, CLK to Q fall | CLK 50% to Q 50%, from the CLK rise that the rising or falling Q edge follows |
| energy a CLK cycle | VPWR times the current of VPWR and VPB, integrated over the two CLK cycles and halved. Each CLK cycle then holds one Q edge, two CLK edges and half of the load's C V^2. The kit's supplies feed its flop and its inverter |
| area of the kit's divider | SIZE of sky130_fd_sc_hd__dfrtp_1 plus SIZE of sky130_fd_sc_hd__clkinv_1 |

## Corner tt (27 C, 1.80 V)

| cell | load (fF) | delay rise (ps) | delay fall (ps) | transition rise (ps) | transition fall (ps) | energy a cycle (fJ) | input C rise (fF) | input C fall (fF) | area (um^2) |
|---|---|---|---|---|---|---|---|---|---|
| pt_ck12__clkinv_1 | 10 | 112.8 | 111.0 | 95.8 | 83.3 | 38.52 | 2.478 | 2.474 | 5.630 |
| sky130_fd_sc_hd__clkinv_1 | 10 | 112.2 | 113.1 | 77.0 | 83.0 | 39.09 | 3.213 | 3.211 | 3.754 |
| pt_ck12__clkbuf_2 | 10 | 136.4 | 137.6 | 58.1 | 46.8 | 60.71 | 2.492 | 2.486 | 11.261 |
| sky130_fd_sc_hd__clkbuf_2 | 10 | 143.7 | 161.8 | 65.0 | 47.8 | 59.43 | 2.346 | 2.342 | 5.005 |
| pt_ck12__clkbuf_4 | 20 | 167.8 | 168.3 | 64.8 | 52.8 | 113.45 | 2.500 | 2.496 | 15.014 |
| sky130_fd_sc_hd__clkbuf_4 | 20 | 175.3 | 203.7 | 69.6 | 56.2 | 112.94 | 2.312 | 2.308 | 7.507 |
| pt_ck12__clkmux2_1 | 10 | 144.7 | 151.8 | 54.2 | 48.2 | 114.61 | 14.496 | 14.476 | 110.731 |

| cell | kit cell | delay rise | delay fall | energy a cycle | area |
|---|---|---|---|---|---|
| pt_ck12__clkinv_1 | sky130_fd_sc_hd__clkinv_1 | 1.00 | 0.98 | 0.99 | 1.50 |
| pt_ck12__clkbuf_2 | sky130_fd_sc_hd__clkbuf_2 | 0.95 | 0.85 | 1.02 | 2.25 |
| pt_ck12__clkbuf_4 | sky130_fd_sc_hd__clkbuf_4 | 0.96 | 0.83 | 1.00 | 2.00 |
| pt_ck12__clkmux2_1 | sky130_fd_sc_hd__clkbuf_2 | 1.01 | 0.94 | 1.93 | 22.12 |

| cell | load (fF) | CLK to Q rise (ps) | CLK to Q fall (ps) | energy a CLK cycle (fJ) | area (um^2) |
|---|---|---|---|---|---|
| pt_ck12__clkdiv2_1 | 10 | 378.0 | 386.8 | 123.98 | 48.797 |
| sky130_fd_sc_hd__dfrtp_1 + sky130_fd_sc_hd__clkinv_1 | 10 | 447.2 | 456.6 | 109.06 | 28.778 |

| cell | kit cell | CLK to Q rise | CLK to Q fall | energy a CLK cycle | area |
|---|---|---|---|---|---|
| pt_ck12__clkdiv2_1 | sky130_fd_sc_hd__dfrtp_1 + sky130_fd_sc_hd__clkinv_1 | 0.85 | 0.85 | 1.14 | 1.70 |

## Corner ss (125 C, 1.60 V)

| cell | load (fF) | delay rise (ps) | delay fall (ps) | transition rise (ps) | transition fall (ps) | energy a cycle (fJ) | input C rise (fF) | input C fall (fF) | area (um^2) |
|---|---|---|---|---|---|---|---|---|---|
| pt_ck12__clkinv_1 | 10 | 128.8 | 163.7 | 115.3 | 134.9 | 30.86 | 2.467 | 2.463 | 5.630 |
| sky130_fd_sc_hd__clkinv_1 | 10 | 133.9 | 167.5 | 98.0 | 135.5 | 31.39 | 3.190 | 3.185 | 3.754 |
| pt_ck12__clkbuf_2 | 10 | 191.2 | 183.8 | 77.3 | 76.8 | 48.87 | 2.480 | 2.476 | 11.261 |
| sky130_fd_sc_hd__clkbuf_2 | 10 | 206.5 | 219.9 | 89.1 | 79.2 | 47.85 | 2.322 | 2.320 | 5.005 |
| pt_ck12__clkbuf_4 | 20 | 240.6 | 224.5 | 90.3 | 84.7 | 91.02 | 2.488 | 2.485 | 15.014 |
| sky130_fd_sc_hd__clkbuf_4 | 20 | 258.4 | 279.4 | 98.8 | 90.3 | 90.44 | 2.289 | 2.286 | 7.507 |
| pt_ck12__clkmux2_1 | 10 | 203.1 | 200.3 | 74.3 | 77.9 | 93.23 | 14.417 | 14.394 | 110.731 |

| cell | kit cell | delay rise | delay fall | energy a cycle | area |
|---|---|---|---|---|---|
| pt_ck12__clkinv_1 | sky130_fd_sc_hd__clkinv_1 | 0.96 | 0.98 | 0.98 | 1.50 |
| pt_ck12__clkbuf_2 | sky130_fd_sc_hd__clkbuf_2 | 0.93 | 0.84 | 1.02 | 2.25 |
| pt_ck12__clkbuf_4 | sky130_fd_sc_hd__clkbuf_4 | 0.93 | 0.80 | 1.01 | 2.00 |
| pt_ck12__clkmux2_1 | sky130_fd_sc_hd__clkbuf_2 | 0.98 | 0.91 | 1.95 | 22.12 |

| cell | load (fF) | CLK to Q rise (ps) | CLK to Q fall (ps) | energy a CLK cycle (fJ) | area (um^2) |
|---|---|---|---|---|---|
| pt_ck12__clkdiv2_1 | 10 | 558.7 | 594.7 | 99.77 | 48.797 |
| sky130_fd_sc_hd__dfrtp_1 + sky130_fd_sc_hd__clkinv_1 | 10 | 712.2 | 746.0 | 86.47 | 28.778 |

| cell | kit cell | CLK to Q rise | CLK to Q fall | energy a CLK cycle | area |
|---|---|---|---|---|---|
| pt_ck12__clkdiv2_1 | sky130_fd_sc_hd__dfrtp_1 + sky130_fd_sc_hd__clkinv_1 | 0.78 | 0.80 | 1.15 | 1.70 |
