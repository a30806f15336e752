Second review of the plan: cases that hold
==========================================

Cases of the second review of the plan, architecture.md (issue 4), entered here where they
hold for the plan. Each is a part that is not built yet (pt_ck12__clkmux2_1, pt_ck12__clkdiv2_1,
benches ``clkmux_switch`` and ``div2_duty``): no simulation was run for any of them, since there
is no circuit or bench to run. Each was read against architecture sections 2 and 5 and the
locked rows of ``signoff/pt_ck12.limits.toml``. Its rule is in ``docs/parts.md``; its case is a
row of ``signoff/pending``.

1. Both mux enables set when SEL changes just after a sample
------------------------------------------------------------

- Holds for the plan (by reading; not simulated).
- Section 2 gives flop 0 the input !SEL AND !EN1 and flop 1 the input SEL AND !EN0, each on its
  own clock's falling edge. With both enables 0, flop 0 samples 1 at a CLK0 fall; EN0 reaches
  flop 1's D only after clk-to-Q plus one gate. A SEL rise inside that window, followed by a CLK1
  fall inside it, sets EN1 too. Both gated clocks then run; at CLK0 200 MHz and CLK1 100 MHz the
  example gives a 0.35 ns low gap where about 2.5 ns is due.
- No metastability is needed; the window is a plain race of the feedback path.
- Section 5's bench moves SEL alone, at one clock ratio, so it would not meet this sequence.
- Pending row: ``plan:case:mux_sel_after_enable``.

2. The mux rows pass when GCLK never starts on the new clock
------------------------------------------------------------

- Holds for the plan (by reading; not simulated).
- ``runt_margin_ps`` and ``distortion_pct`` are taken over the GCLK pulses that exist. A mux that
  never enables the new side, or ignores RESET_B, gives only full pulses of the old clock: both
  figures pass (about +1970 ps margin in the example at ss -40 C).
- These two rows are the plan's only CI check of the mux at -40 C.
- Pending row: ``plan:case:mux_dead_clock``.

3. The duty and distortion benches state no output load
--------------------------------------------------------

- Holds for the plan (by reading; not simulated).
- Section 5 gives clock frequencies and ramps but no load on GCLK or Q, and no input slew.
- An unequal pull-up and pull-down adds 0.69 x dR x C of pulse change: 1 kohm and 100 fF give
  69 ps, over the mux row's 62 ps (2% of 3.09 ns). An unloaded bench would not show it.
- Pending row: ``plan:case:bench_loads``.
