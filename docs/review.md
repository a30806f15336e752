# Review table

The project's answer to each finding of the design review of the plan (design-review.md,
DR-1 to DR-14): the test or run that covers it now, or the row of signoff/pending that stands
for it until its part is built. "signoff run" means `make test` (`signoff run
signoff/pt_ck12.toml`, whole). Cases of the second review: doc/design_review.rst.

| id | covered by | status |
|---|---|---|
| DR-1 | rules/template.toml band 1.14 to 2.49 um; tests/test_rules.py `test_band_is_2d_plus_two_pads_plus_poly_space` (1.35 um = 2 x 0.30 + 2 x 0.27 + 0.21) and `test_band_one_step_off_refused`; pt_ck12__clkbuf_2's two stage-2 fingers at 0.46 um pitch with their own pads 0.21 um apart: signoff drc and abutment pass; stacked pads of a split (transmission-gate) column 0.21 um apart: tests/test_layout.py `test_split_gate_has_stacked_pads_poly2_apart` (geometry only; no cell uses one yet, so no signoff drc has run on it) | covered |
| DR-2 | pulsetread/layout/lef.py: signal PORT = li1 + mcon-joined met1 landing; VPWR/VGND met1 rails USE POWER/GROUND SHAPE ABUTMENT; VPB nwell; VNB pwell. signoff lef (12 of 12) and tests/test_layout.py `test_lef_pins_hold_li1_and_met1`. Router access in a real block waits for the block | covered for the LEF; routing: `pt_ck12:routed` |
| DR-3 | the block and its master count are not built | `pt_ck12:routed`, `plan:block:dont_touch_count` |
| DR-4 | the characteriser and its process/transient count test are not built | `plan:char:characteriser` |
| DR-5 | the specify writer is not built | `plan:views:verilog` |
| DR-6 | tap implants clear well_y by 0.38 um (`tap_implant_clear_um`): tests/test_layout.py `test_implants`; signoff abutment puts the tap beside every row cell in every flip and passes | covered |
| DR-7 | devices.min_w_um = 0.42: tests/test_rules.py refuses W 0.36 to 0.415 um in 5 nm steps for nfet and pfet, and a table with min_w_um 0.415; every CDL device is at W >= 0.42 um; signoff lvs extracts sky130_fd_pr__nfet_01v8 (not special_nfet_01v8) | covered |
| DR-8 | locked rows at -40 and 125 C (and 27 C for div2_duty) are in signoff/pt_ck12.limits.toml; their cells and benches are not built | `pt_ck12:spec:*` |
| DR-9 | clkmux2 and clkmux_switch (with RESET_B phases) are not built | `plan:cell:pt_ck12__clkmux2_1`, `plan:bench:clkmux_switch` |
| DR-10 | site.max_cell_width_um = 27.5 in the rule table; the Cell builder refuses a wider cell (tests/test_layout.py `test_wider_than_max_refused`) | covered for the table; clkmux2 itself: `plan:cell:pt_ck12__clkmux2_1` |
| DR-11 | tests/test_model_bins.py: every (device, W, L) of the CDLs simulates at the seven corners; pfet_01v8_hvt W 0.42 L 0.5 is refused at ss | covered |
| DR-12 | batching of points per process belongs to the characteriser | `plan:char:characteriser` |
| DR-13 | runt_margin_ps against 98% of the half-period and mux_distortion at 2% are the locked rows; the bench is not built | `pt_ck12:spec:mux_no_runt`, `pt_ck12:spec:mux_distortion` |
| DR-14 | rules/template.toml cites poly.8 for the 0.13 um end-cap (flare.endcap_um) and poly.7 for diffusion past poly (kit.diff_past_poly_um) | covered |
