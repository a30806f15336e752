# Parts not built yet: rules added since the plan

The plan (architecture.md) describes each part; these rules are added to those descriptions
and bind the part when it is built. Each comes from a case in doc/design_review.rst and has a
row in signoff/pending until its part is built and the case runs.

## pt_ck12__clkmux2_1 and bench clkmux_switch
- Handover race (case 1): the circuit may not set one side's enable while the other side's
  enable is rising. The bench runs, at CLK0 200 MHz and CLK1 100 MHz as well as at the plan's
  100 MHz and 161.8 MHz, a SEL change at 0.05 to 0.5 ns (in steps) after each side's falling edge
  with both enables 0 (after RESET_B rises, and during a handover), and SEL returning during a
  handover. Every low and high GCLK time in those windows counts in runt_margin_ps.
  Fixing the circuit (for example gating each flop's D with the other flop's master output as
  well as its enable) is open; no fix is chosen yet.
- Dead or wrong clock (case 2): the post script fails the run (prints no figure, exits non-zero)
  unless, within a stated number of periods after every SEL change and every RESET_B release,
  GCLK runs at the selected clock's period, and unless GCLK stays low while RESET_B is low
  (after the plan's one period of each clock).
- Loads (case 3): the bench states its input slew and its GCLK load; it runs at a light load and
  at the cell's Liberty maximum load, and reports the worse of the two for each figure.

## pt_ck12__clkdiv2_1 and bench div2_duty
- Loads (case 3): the bench states its input slew and its Q load; it runs at a light load and at
  the cell's Liberty maximum load, and reports the worse duty_pct.
