Design review of the plan
=========================

This table is the project's record of the design review of the plan. A first round found the
cases DR-1 to DR-14 in the plan, and a second round found SR-1 to SR-9 in the revised plan and
in the runs of the first cells. A third round found TR-1 to TR-7 in the plan read against the
built divider and the mux still to come. Each row gives the failing case, its severity, the fix
taken into the plan and what covers the case in this repository.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - severity
     - meaning
   * - high
     - A wrong cell or a wrong verdict would ship.
   * - medium
     - A flow step would fail, overrun its budget or judge falsely until the fix is made.
   * - low
     - A document is wrong.

The last column names a test, a run or a row of ``signoff/pending``. The signoff run is
``make test``, which runs ``signoff run signoff/pt_ck12.toml`` whole, and a check such as drc
or lef is that check within it. A key such as ``plan:flare:checker`` is a row of
``signoff/pending``, which stands for the case until its part is built and the case runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 26 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR-1
     - A gate-contact band of 0.87 um holds one row of poly pads. Two output fingers at 0.46 um
       pitch then put their pads 0.13 um apart (poly.2 needs 0.21 um), and a transmission gate
       has no room for its two stacked pads.
     - high
     - Band of 1.35 um (1.14 to 2.49 um) with two pad rows, staggered or stacked.
     - ``test_band_is_2d_plus_two_pads_plus_poly_space`` and ``test_band_one_step_off_refused``
       in tests/test_rules.py. The drc and abutment checks of the signoff run on the stage-2
       fingers of pt_ck12__clkbuf_2 and pt_ck12__clkbuf_4, each with its own pads.
       ``test_split_gate_has_stacked_pads_poly2_apart`` in tests/test_layout.py checks the
       stacked pads of a split gate. The four transmission gates of pt_ck12__clkdiv2_1 are
       split gates with stacked pads, and the drc, lvs and abutment checks of the signoff run
       judge them.
   * - DR-2
     - A LEF with labelled li1 shapes and all other metal as OBS has no supply pins and hides
       each pin's met1 landing. The lef and liberty checks fail and the router cannot reach the
       pins.
     - high
     - Signal pins hold li1 and the met1 landing. VPWR and VGND are the met1 rails (USE POWER and
       USE GROUND, SHAPE ABUTMENT), VPB is on nwell and VNB on pwell, as in the kit's LEF.
     - The lef check of the signoff run and ``test_lef_pins_hold_li1_and_met1`` in
       tests/test_layout.py. Routing access stands with ``pt_ck12:routed``.
   * - DR-3
     - ORFS removes buffers during timing-driven placement and timing repair, so dly2, dly4,
       clkbuf_2 and clkbuf_4 (function X = A) vanish from the final database. The delay taps
       merge and the routed check fails.
     - high
     - A PRE_FLOORPLAN_TCL hook sets dont_touch on every pt_ck12 instance. A test counts each
       master in the final database against the RTL.
     - ``make block`` counts the masters after the flow, and the routed check judges the block.
       In tests/test_block.py, ``test_final_database_holds_every_rtl_instance`` counts the
       block, and ``test_counts_from_written_databases`` holds the cases with one instance fewer
       and one more. ``test_block_without_dont_touch_loses_its_buffers`` runs the block without
       its hook up to the floorplan and requires the count to find no clkbuf_2. In a run at
       commit 2cbd731 the floorplan removed all seven clock buffers of the RTL (two clkbuf_2 and
       five clkbuf_4).
   * - DR-4
     - Constraint tables of 7 x 7 with a 10-step bisection need about 7,500 transients a corner,
       28 to 82 min, where CI allows 60 min.
     - high
     - Constraint tables of 3 x 3 and a budget that a test counts. The limits on processes and
       transients are superseded by SR-4 and SR-6.
     - ``test_budget_of_this_run`` in tests/test_char.py counts model loads and transients of
       every cell, pt_ck12__clkdiv2_1's edge searches among them, from the log of the
       characterisation that CI has just run.
   * - DR-5
     - A typical clk-to-Q from the middle of its table (about 0.3 ns) lies below the whole ss
       table. The liberty check wants each specify value inside its tables' range.
     - medium
     - pulsetread/views/verilog.py takes each specify delay from the typical Liberty and fails
       when it lies outside any corner's table.
     - ``test_specify_refused_when_no_entry_fits``,
       ``test_specify_moves_to_the_nearest_entry_inside_every_range`` and
       ``test_specify_inside_both_ranges`` in tests/test_verilog.py, and
       ``test_built_specify_equals_typical_mid_point``, which also reads pt_ck12__clkdiv2_1's
       clock-to-Q, clear, recovery, removal and pulse-width lines. The liberty check of the
       signoff run holds each specify value inside its tables.
   * - DR-6
     - Beside a logic cell the tap's nsdm meets the logic cell's nsdm corner to corner at
       well_y. The kit's deck then reports nsdm and psdm spacing errors in every drc, abutment and
       routed run.
     - high
     - Tap implants clear well_y by 0.38 um (``tap_implant_clear_um``), as in the kit's tap cell.
     - ``test_implants`` in tests/test_layout.py. The abutment check of the signoff run places
       the tap beside every row cell in every flip, and the routed check runs DRC on the block,
       where taps stand beside logic cells and fillers.
   * - DR-7
     - An nfet of W 0.36 um inside areaid.standardc extracts as special_nfet_01v8, which LVS
       does not match, and the nfet model has no bin under 0.42 um.
     - high
     - Minimum W of 0.42 um for nfet and pfet (``devices.min_w_um``).
     - ``test_w_036_to_0415_refused`` in tests/test_rules.py refuses W 0.36 to 0.415 um in
       5 nm steps. The lvs check of the signoff run extracts sky130_fd_pr__nfet_01v8.
   * - DR-8
     - Duty cycle and mux distortion were held only at tt 27 C and ss 125 C. The kit's clkbuf_2
       fall-minus-rise grows from 8 ps at ss 100 C to 38 ps at ss -40 C, so a cell that fails
       cold would pass CI.
     - high
     - Locked rows mux_no_runt and mux_distortion at -40 and 125 C and div2_duty at -40, 27
       and 125 C, at each corner.
     - The spec check of the signoff run runs benches/div2_duty.py at -40, 27 and 125 C at each
       corner against the row div2_duty, and benches/clkmux_switch.py at -40 and 125 C at each
       corner against mux_no_runt and mux_distortion (doc/clkmux2.md, "Switching test").
   * - DR-9
     - RESET_B clearing the mux's enables directly, 1 ns after a CLK0 rise, cuts GCLK to a
       1.2 ns pulse. A bench that moves only SEL passes this.
     - high
     - RESET_B acts through D at each side's falling edge. clkmux_switch also asserts and
       releases RESET_B at swept phases.
     - The clear acts through each master's forward NAND and the open slave (doc/clkmux2.md,
       "Circuit"). benches/clkmux_switch.py asserts and releases RESET_B at 8 phases in its sweep
       part and counts every GCLK interval in mux_no_runt.
   * - DR-10
     - A four-flop mux is about 38 um wide, so its middle diffusion lies about 19 um from a tap,
       beyond the 15 um latch-up limit. No tap spacing can fix this in a tapless cell.
     - high
     - Two-flop form of about 60 devices. ``site.max_cell_width_um`` = 27.5 in
       rules/template.toml. The device count and the width limit are revised by TR-3 and TR-4.
     - ``test_wider_than_max_refused`` in tests/test_layout.py. The mux is drawn in 59 sites
       (27.14 um), the limit TR-4 derives from the tap distance.
   * - DR-11
     - pfet_01v8_hvt at W 0.42 L 0.5 stops ngspice at ss 125 C and ss -40 C. A long-L delay
       stage of that size would void every ss run.
     - medium
     - Every (device, W, L) that a CDL uses is simulated at all seven corners. The comparison
       states the model failure in the kit's dlygate4sd3_1 ss column.
     - tests/test_model_bins.py runs every (device, W, L) of the CDLs at seven corners and
       expects pfet_01v8_hvt W 0.42 L 0.5 to be refused at ss.
   * - DR-12
     - Loading the sky130 models into ngspice is slow, so a characteriser that starts a process
       for each point spends its budget on model loads.
     - medium
     - One ngspice process per cell and corner, its points in one ``.control`` block
       (pulsetread/char/combinational.py).
     - ``test_budget_of_this_run`` in tests/test_char.py.
   * - DR-13
     - Read literally, "never shorter than the shorter half-period" fails any real mux. Unequal
       tpLH and tpHL shorten every high or every low pulse a little in steady state.
     - medium
     - runt_margin_ps counts against 98% of the half-period, and mux_distortion bounds the
       steady-state change at 2%.
     - The locked rows mux_no_runt and mux_distortion, judged in the spec check on
       benches/clkmux_switch.py. ``test_runt_one_ps_inside_and_outside_the_limit`` and
       ``test_distortion_hand_calculation`` in tests/test_clkmux_switch.py hold the 98% and the
       share of the half-period on model waveforms.
   * - DR-14
     - The plan cited poly.7 for the 0.13 um end-cap. In the kit's decks that rule is poly.8,
       and poly.7 is diffusion past poly (0.25 um).
     - low
     - The plan cites poly.8.
     - rules/template.toml cites poly.8 for ``flare.endcap_um`` and poly.7 for
       ``kit.diff_past_poly_um``.
   * - SR-1
     - With both enables 0, flop 0 samples 1 at a CLK0 fall. A SEL rise and a CLK1 fall before
       EN0 reaches flop 1's D set EN1 too, which leaves a 0.35 ns low gap where about 2.5 ns is
       due (CLK0 200 MHz, CLK1 100 MHz).
     - high
     - Each flop's D also takes the other flop's master-latch output, which holds the sampled
       value from the edge. clkmux_switch runs this sequence and SEL returning during a
       handover.
     - The race part of benches/clkmux_switch.py runs the sequence at CLK0 200 MHz and CLK1
       100 MHz (``test_race_sequences`` in tests/test_clkmux_switch.py holds its
       timing). The fault mux_cut_feedback, the cross terms tied off in a copy, fails
       mux_no_runt in the faults check.
   * - SR-2
     - A mux that never enables the new side, or ignores RESET_B, gives only whole pulses of the
       old clock, so both mux rows pass. These rows are the only CI check of the mux at -40 C.
     - high
     - A missing clock counts as a pulse of zero length. GCLK must run at the selected period
       after a SEL change or a reset release and stay low in reset.
     - ``test_clock_that_never_starts_after_a_sel_change``,
       ``test_gclk_that_does_not_stop_in_reset``, ``test_gclk_held_high_in_reset_is_a_miss`` and
       ``test_dead_gclk_gives_zero_pulses_not_an_error`` in tests/test_clkmux_switch.py, on
       waveforms of the flops' model with one flop stuck or RESET_B ignored.
   * - SR-3
     - The benches named no load or input slew. At ss a 1 kohm mismatch of pull-up and pull-down
       adds 69 ps to a pulse at 100 fF, more than the mux row's 62 ps, and an unloaded bench
       hides it.
     - medium
     - Input ramps of 50 ps. Each output drives 2 fF and its Liberty max_capacitance as two
       instances in one session, and the worse figure counts.
     - benches/div2_duty.py drives CLK through 50 ps ramps and loads Q with 2 fF and with its
       max_capacitance from the corner's Liberty. tests/test_div2_duty.py holds the deck's loads
       and takes the worse load in both orders. benches/clkmux_switch.py does the same for GCLK
       (``test_deck_sources_loads_state_and_step`` and
       ``test_worse_takes_each_figure_from_its_worse_load`` in tests/test_clkmux_switch.py).
   * - SR-4
     - One load of the combined sky130 models takes 7.5 to 11.5 s here. The 150 processes a
       corner of the first plan would spend 19 to 29 min of one core on model loads alone.
     - medium
     - At most 24 model loads and 4,000 transients a corner, both counted by a test.
     - ``test_budget_of_this_run`` in tests/test_char.py, from the run's own log.
   * - SR-5
     - A rule that GCLK must run within 3 periods fails a correct mux. With SEL returning during
       a handover at ss, the first CLK0 pulse arrives 2 ns after that deadline.
     - medium
     - The first selected edge is due within T_old + 2 T_new after a SEL change and within
       2 T_sel after a RESET_B rise. Every later period equals the selected one.
     - ``judge()`` in benches/clkmux_switch.py, whose race part returns SEL during a handover;
       ``test_deadlines_follow_the_rules`` and ``test_correct_model_passes_with_the_margin_of_the_fastest_part``
       in tests/test_clkmux_switch.py.
   * - SR-6
     - An 8-step bisection to 0.2 ps spans 51.2 ps, but the kit's dfrtp_1 ss setup moves 0.37
       to 0.58 ns between slew points. A point then needs about 16 steps, and in one process
       the mux alone would run 12 to 35 min a corner.
     - medium
     - A window that follows the neighbour's slope and widens until it brackets, bisection to
       1 ps, up to 4 processes for a cell and ``.ic`` starts. One mux transient is timed first.
     - pulsetread/char/search.py, and tests/test_search.py with edges just inside and just
       outside the first window, an edge 0.5 ns from the guess and a search that never
       brackets. pt_ck12__clkdiv2_1 runs as four ngspice sessions a corner from ``.ic`` starts
       (pulsetread/char/flop.py), and ``test_budget_of_this_run`` counts its model loads. The
       mux runs as four sessions a corner (pulsetread/char/clockmux.py); its timed transient
       is in doc/clkmux2.md, "Characterisation". In the clone of the ``.ci/run`` at af56ff2,
       ``taskset -c 0,1 .venv/bin/python -m pulsetread.char`` characterised every cell at tt and
       ss in 377.7 s on 2 cores, inside the 15 min budget (752 s of session time, against
       2,886 s on the host of ``make lib`` at be104b6).
   * - SR-7
     - RESET_B falling 0.1 ns before a CLK0 fall lets one whole pulse pass, which is correct,
       but GCLK then falls after the one-period mark. About 5% of reset phases fail a correct
       mux, so the verdict depends on the phase list.
     - medium
     - GCLK must be low from 1.25 periods of the slower clock after RESET_B falls. One reset
       fall is placed 0.1 ns before a fall of the selected slower clock.
     - The sweep part of benches/clkmux_switch.py; ``test_resets_at_8_phases_one_just_before_a_slow_fall``
       in tests/test_clkmux_switch.py.
   * - SR-8
     - With the feedback cut, each enable still changes only while its clock is low, so every
       high interval is a whole input pulse. The fault shows only as a 0.35 ns low gap, which a
       count of high pulses misses.
     - high
     - Every interval between 50% crossings counts, high and low. The bench prints the shortest
       high and the shortest low apart.
     - ``test_short_high_and_short_low_in_both_orders`` and ``test_cut_feedback_model_fails`` in
       tests/test_clkmux_switch.py, and the fault mux_cut_feedback, which the faults check of
       the signoff run finds caught by mux_no_runt.
   * - SR-9
     - The mux bench simulates about 2 us of about 120 transistors at a 5 ps step, 5 to 16 min
       a run by estimate. The runs for the locked rows and the fault would take 20 to 128
       core-minutes against 50 for the whole signoff run.
     - medium
     - One ss run is timed first and the phases are split over parallel processes. A 20 ps
       maximum step is used only where it agrees with 5 ps within 2 ps. The split is superseded
       by TR-1.
     - The timed runs and the step check in doc/clkmux2.md, "Switching test".
   * - TR-1
     - The mux bench was allowed to split its phases over parallel processes, but the
       acceptance test of the specification is one ngspice session on the extracted netlists
       that toggles SEL at swept phases. Run as one session, a transient with no maximum step
       runs at its 1 ps print step. Two dividers over 1 us at ss 125 C took 544 s that way and
       36 s at a 20 ps step, with the same clk-to-Q within 0.2 ps.
     - medium
     - One session per corner and temperature, with the phases in sequence and both loads as
       instances in one deck. The 20 ps maximum step is held once against 5 ps at ss 125 C, and
       a run at ss has a budget of 5 min.
     - benches/clkmux_switch.py runs its whole schedule as one transient of one ngspice
       process with both loads, at a 20 ps maximum step (``test_deck_sources_loads_state_and_step``
       in tests/test_clkmux_switch.py); doc/clkmux2.md, "Switching test", gives the run at 5 ps.
       benches/div2_duty.py runs both loads in one session at a named maximum step, which
       ``test_deck_stimulus_loads_and_step`` in tests/test_div2_duty.py holds. pulsetread/ngspice.py
       refuses every ``tran`` that names no maximum step before ngspice starts
       (``test_every_tran_names_its_maximum_step`` and
       ``test_run_refuses_a_deck_without_a_maximum_step_before_starting`` in tests/test_ngspice.py).
   * - TR-2
     - The plan gave the mux no Liberty form. A combinational function such as
       ``(CLK0 & !SEL) | (CLK1 & SEL)`` tells OpenSTA and Yosys that the cell is a plain mux,
       and signoff's logic check then expects GCLK to follow SEL at once with both clocks low,
       which a glitch-free mux never does.
     - high
     - GCLK is ``(CLK0 & EN0) | (CLK1 & EN1)`` over the two flops' states, in a statetable or
       the nearest form that OpenSTA, Yosys and signoff read. SEL and RESET_B are constrained
       against each clock's fall, and the Verilog model holds the same flops.
     - The statetable and the Verilog model are tested against each other and against a model
       of the flops (tests/test_statetable.py, tests/test_liberty_mux.py,
       tests/test_mux_sequence.py), and signoff's logic, liberty and arcs checks read the mux's
       Liberty.
   * - TR-3
     - The plan put the two-flop mux at about 60 devices. Counted part by part it has about 70,
       and about 80 with the clear of TR-5. At the divider's density of one site a device, that
       is wider than the rule table allows.
     - medium
     - Shared diffusion, enable gates in NOR form, and one gating stage with one output stage (a
       NAND into a NAND, doc/clkmux2.md). A test computes the width limit from the platform's
       tap distance. A tap column inside the cell, the first fix, is ruled out by TR-4.
     - ``test_width_limit_follows_the_tap_distance`` in tests/test_layout.py; the mux is 70
       devices in 59 sites (doc/clkmux2.md, "Layout").
   * - TR-4
     - A mux wider than the limit, with a tap column of its own, cannot be placed.
       ``tapcell -distance 14`` leaves 59 free sites between the taps of a middle row, and the
       longest free run in clock_fabric is 60 sites.
     - medium
     - 59 sites is a hard limit, and no cell holds a tap. A test derives the limit from
       ``tapcell_distance_um``.
     - ``test_width_limit_follows_the_tap_distance`` and
       ``test_width_limit_moves_with_the_tap_distance`` in tests/test_layout.py.
   * - TR-5
     - At a power-up with CLK1 held low, master 1 is closed and keeps its power-up value, so
       EN1 and M1 are 1 in about half of power-ups. Flop 0's D is then 0 at every CLK0 fall and
       GCLK stays low for ever, because RESET_B reaches flop 1 only at a CLK1 fall.
     - high
     - Each flop is cleared while RESET_B is low and its own clock is low, which cannot cut a
       pulse. The bench adds a segment from that power-up state, set by ``.ic``. The datasheet
       states that a clock stopped high holds GCLK high, that RESET_B does not release it, and
       that RESET_B leaves a clock that has stopped low.
     - The power-up part of benches/clkmux_switch.py (``test_power_up_holds_clk1_low_until_the_sweep``
       in tests/test_clkmux_switch.py). ``test_power_up_part_against_the_liberty`` runs that part
       at tt 27 C and finds CLK0 on GCLK after RESET_B. The datasheet is
       ``plan:views:datasheets``.
   * - TR-6
     - SEL rises while both enables are 0 and CLK0 is high. Master 0 is open, so SEL reaches
       flop 1's D through about six stages against two with CLK0 low. A setup measured with
       CLK0 low is then too short, and a SEL rise that just meets it can store 0 or leave the
       flop metastable while the Liberty says setup is met.
     - high
     - Setup is taken with the other clock high and its master opposing and hold with the other
       clock low, or the arcs are split by ``when`` on the other clock. Both states are ``.ic``
       states of the characteriser and test cases.
     - SEL's tables are each taken in the side state whose middle point is the larger
       (doc/clkmux2.md, "Characterisation"); the side-state cases in both orders and a start
       state that does not hold are in tests/test_clockmux.py.
   * - TR-7
     - The characteriser steps each transient at a thousandth of its span with a 2 ps floor, so
       a mux transient takes at least 1,000 steps. About 1,500 mux transients a corner would
       take about 40 core-minutes, over the characterisation budget of the whole library, and a
       cap on transients does not bound that.
     - medium
     - A maximum step of 20 ps unless a finer step moves a figure by more than 1 ps, searches
       seeded near their edge, and a cap of 1.5 million transient time points a corner,
       counted from the characteriser's log.
     - ``test_budget_of_this_run`` in tests/test_char.py reads the time points of the run CI has
       just made, and the budget's own tests hold the limit and one point past it. In
       ``make lib`` at be104b6 a corner took 1.20 million time points at tt and 1.27 million at
       ss (the mux 0.67 and 0.72 million), with the three clock cells' tables at a 5 ps step.
       The minutes of the budget are met at af56ff2 (377.7 s on 2 cores, see SR-6).
