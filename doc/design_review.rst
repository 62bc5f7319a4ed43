=============
Design review
=============

This table holds the findings of the plan's design review (DR1 to DR13), of a second reading of
the plan (DR14 to DR17, nothing simulated yet), of a review of the DR14 to DR17 changes (DR18 to
DR22, one case run as a model and the rest worked by hand) and of benches and blocks run while the
cells were built (CS1 to CS10), of a review of the study's plan with its costs (DR23 to DR27) and
of the change that signs off the drivers and stacks as blocks (DR28 to DR32), with the fix for each
and where it stands.
Severity is high where a wrong ranking, a wrong figure or a short could ship without any check
failing. A covering test that does not exist yet is named by its row key in ``signoff/pending``,
which CI prints on every landing.

.. list-table::
   :header-rows: 1
   :widths: 15 30 7 30 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1. Output sense follows the taper count
     - The muxes invert and the slices do not, so an even taper count leaves OUT inverted. The
       PRBS7 judge then fails every bit, and tPHL and tPLH are taken on the wrong edges.
     - high
     - Done. ``swidri.driver.record`` gives every driver its own sense (A0 to Z), its bench sense,
       its enable pins and their active level. The delay bench pairs its edges by the bench sense
       and checks Z's level at the end of every window, and the PRBS7 judge takes the driver's own
       sense against the levels at the mux.
     - ``tests/test_driver.py::test_sense_follows_the_cells_in_both_parities`` (0 to 3 taper
       stages, TG and AOI22 pairs), ``tests/test_study.py::test_plan_measures_both_edges_in_every_state``
       and ``tests/test_prbs.py::test_isolated_bit_passes_by_1_mv_and_fails_1_mv_short`` (both senses).
   * - DR2. Inverter-chain sizing on a gate path
     - Sizing by ``W_i = f W_i-1`` ignores the logical effort of the mux and of the clocked final
       stage (both near 2). The clocked pairs alone came out with twice the slice count, and C_ox
       for IHP SG13G2 had no source.
     - high
     - Fixed. ``src/swidri/sizing.py`` keeps the paper's equations (1) to (11) for the paper's own
       test, and sizes gate paths by ``C_in,i+1 = f C_in,i / g_i`` with delay
       ``tau (N f + sum p_i)``. tau, p_inv and the gate capacitance per um (in place of C_ox) come
       from ngspice on the extracted ``swd_inv_1``, C_p and J_D,n from sg13_lv devices
       (``benches/params/``, CS3), and C_in is charge over swing. g and p of every input that a
       driver path uses (``swd_inv_2`` to ``_8``, both muxes' A0 and A1, both slices' A) are
       fitted on the extracted cells by ``make efforts``. The AOI22 mux measures 1.40 and 1.54,
       the TG mux 2.5.
     - ``tests/test_sizing.py`` (N_opt 2.3 from the paper's inputs, Table I, the analytic columns
       of Tables II and III, the gate-path form with g = 2 in both positions),
       ``tests/test_params.py`` (each parameter against a second measure), ``tests/test_efforts.py``
       (each g against its hand figure within 30 %), ``make sizing-cases`` (20 of 20 cases within
       10 %, CS4) and the fault ``rho_without_pinv``, which ``signoff run`` plants.
   * - DR3. Delay target set by the sweep's limits
     - The equal-delay point was the slowest pair's fastest swept delay. An x4 pair met it at its
       first point, and widening one sweep could reorder the ranking.
     - high
     - Done. The target is the locked row ``driver_delay`` of ``signoff/blocks.limits.toml``:
       the larger of tPHL and tPLH at tt with 300 fF at most 350 ps, judged on the winner at every
       landing. Each family of the sweep runs from one slice up to two points past its first point
       that meets, and the ranking takes the least area that meets on drawn drivers. A family whose
       first point meets is flagged as unfinished (the TG and split-gate x4 family, whose pair the
       x2 and mix families bracket), and one that never meets is listed (16 x
       ``sg13g2_ebufn_2``).
     - The ``driver`` bench of ``signoff/blocks.toml``; ``tests/test_sweep.py::test_each_family_runs_past_its_first_meet_and_resumes``
       and ``test_a_family_that_never_meets_is_listed``.
   * - DR4. Acceptance items and CI limit missing
     - The plan left out the halved off-state capacitance, the rho solver without p_inv, the ranking
       test and the 20 sizing cases (A4 to A7). It also budgeted CI at 120 min against the required
       60 min.
     - medium
     - In place in the plan and the limits. Every named fault is a locked ``[[fault]]`` entry in
       ``signoff/swidri.limits.toml``, each pending until its part is built. CI is budgeted at
       60 min on its runner.
     - ``signoff run`` plants the faults that are in place: ``rho_without_pinv`` (caught by
       ``make test-sizing``), ``clocked_slice_en_enb_swapped`` and ``clocked_slice_stack_node_cut``
       (caught by logic on ``swd_slicecc_1``), ``clocked_slice_stack_node_open`` (caught by
       LVS), ``liberty_offstate_cap_halved`` (caught by ``make liberty-check``), and
       ``stack_pitch_one_grid_off`` and ``stack_enable_track_moved`` (caught by
       ``make pitch-deck``). The 20 sizing cases run in ``make sizing-cases``, and the ranking's
       tests in ``tests/test_sweep.py``. Pending ``ci:budget``.
   * - DR5. Full-height Metal2 pin shorts to the power grid
     - The ihp-sg13g2 grid of OpenROAD-flow-scripts drops via stacks with Metal2 pads on the rails
       at every strap. A mux whose S pin crosses both rails shorts S to VDD or VSS under a strap,
       and this would have shown only in the routed block, planned last.
     - high
     - Done. ``metal2_band_y: [0.60, 3.18]`` in ``template/slice.yaml`` keeps every Metal2 pin
       clear of the rails. Both muxes draw S as a Metal2 stripe from 0.60 to 3.18 um, and all of
       their other Metal2 stays inside the same band. The routed block (``doc/block.md``) fixes
       one TG mux under a VSS strap and one AOI22 mux under a VDD strap, so each S stripe ends
       0.455 um from the Metal2 pad of a via stack.
     - ``tests/test_template.py``, ``tests/test_mux_layout.py`` on both drawn muxes, and
       ``signoff run``, whose routed check passes the kit's DRC and LVS on the block of
       ``make block`` (``flow/place_under_straps.tcl`` places the two muxes).
   * - DR6. Data-rate search reports its own bracket
     - One x1 slice at ss cannot lift an isolated bit above VDD/2 even at 1 Gb/s, so every bisection
       step failed and the search printed 1.0 Gb/s, a rate that itself failed. A rule of crossing
       VDD/2 within the bit also fails every run of equal bits in PRBS7.
     - high
     - Done. Both ends (half and twice the rate of (8)) are tried first, and a result outside them
       is reported as below or above the range, never as a number, and listed as a miss. Each bit is
       judged over its latency-shifted window (DR21), and one run at 1.1 times every rate found must
       fail a bit.
     - ``tests/test_prbs.py::test_range_misses_are_not_numbers`` (an all-fail and an all-pass
       bracket) and ``test_search_ends_within_2_percent_below_the_threshold``. At tt the TG and
       split-gate driver passed at the top of its range and is listed (``study:rate_tg_sg``).
   * - DR7. Kit baseline in the wrong mode
     - ``sg13g2_ebufn_*`` enables on TE_B low and ``sg13g2_mux2_1`` does not invert. The shared
       benches would report drive current as leakage (about six orders of magnitude off) and leave
       OUT floating in the active benches.
     - high
     - Done. The kit baseline comes from the same generator as a netlist
       (``kit_drv_mux2_ebufn8x2`` in ``cells/drivers.yaml``), records TE_B0, TE_B1, ... as enable
       pins active at 0 and its senses from the kit's Liberty functions (DR1), and every bench
       holds its enables from the record, so the off-state benches disable it with TE_B high.
     - ``tests/test_driver.py::test_kit_path_sense_is_not_the_parity_of_its_stages``,
       ``tests/test_study.py::test_enables_follow_the_record``, and the kit's leakage at tt of
       0.89 / 0.38 nA in ``doc/study.md``, the same order as our drivers'.
   * - DR8. Liberty fault caught for the wrong reason, or not at all
     - With the corners reading the committed ``lib/``, a patched characteriser leaves the judged
       file unchanged and only the rebuilt comparison trips. signoff's arcs check compares neither a
       three-state output's capacitance nor the ``three_state_disable`` arcs.
     - high
     - Done. The corners in ``signoff/swidri.toml`` read ``build/lib/``, which ``make lib``
       writes, and ``lib/`` is the reference that ``[[rebuilt]]`` compares. ``make liberty-check``
       measures again, on the extracted netlists and with decks of its own, the off-state
       capacitance of Z in both slices and every point of their disable tables, at tt and ss, and
       fails beyond the tolerance stated in ``doc/characterisation.md``. The halved-capacitance
       fault names that check.
     - ``signoff run``: liberty, arcs, logic and rebuilt on the row cells and both slices at tt and
       ss, and the ``liberty_offstate_cap_halved`` fault, which ``make liberty-check`` catches.
       ``tests/test_liberty_check.py`` holds the check's own cases, and
       ``tests/test_liberty_hand.py`` sets the off-state capacitance beside a hand sum.
   * - DR9. CI too slow on two cores
     - A count of what CI runs came to 6 to 7 CPU-hours, about 50 min on 8 cores and over 3 h on 2.
     - medium
     - Partly in place. The budget is kept in CPU-minutes (at most 100), and DR10 and DR11 remove
       the largest costs. ``.ci/run`` prints each stage's time and ``make test`` each step's, beside
       signoff's seconds for each check (DR24).
     - Clean-clone runs of ``.ci/run`` in ``doc/ci.md``: 9c5f330 took 90.0 CPU-minutes and
       20 min 44 s on 8 cores, and 98.6 CPU-minutes and 51 min 43 s under ``taskset -c 0,1``;
       fdcd409, with the stacks and drivers signed off whole in ``signoff/blocks.toml``, took
       73.4 CPU-minutes and 13 min 58 s on 8 cores, and 77.5 CPU-minutes and 40 min 39 s on 2;
       6be540c, with the study's CI parts, 91.7 CPU-minutes and 19 min 24 s on 8 cores, and
       84.7 CPU-minutes and 45 min 32 s on 2. Pending ``ci:budget``.
   * - DR10. PRBS7 at every sweep point
     - 48 clocked slices took 16.5 s for 32 bits at 10 Gb/s, about 65 s for 127 bits. At 1,872
       runs the sweep came to about 23 CPU-hours.
     - medium
     - Done. The sweep measures delay only, one transient a point. PRBS7, energy, leakage and
       off-state capacitance run at each pair's ranking point only, with the rate search geometric
       to 2 % (8 or 9 runs), and CI reruns only the delay bench on the ranking points and one
       sweep point a pair.
     - The runs in ``doc/study.md`` (Cost and The sweep); ``make sweep-check``. Pending ``ci:budget``.
   * - DR11. Sweep stacks signed off as cells
     - About 72 driver stacks at about 1.1 CPU-min each of DRC, LVS and logic added 80 CPU-min to
       every run, and every fault copy redrew them all.
     - medium
     - Done. ``signoff/swidri.toml`` lists the library cells, and ``signoff/blocks.toml`` the
       8-slice and mixed stacks and the one ranking point per pair. CI runs the blocks'
       configuration whole, and as it has no faults of its own, no fault copy re-runs a block.
       The sweep's points are netlists of extracted cells and are never signed off; the points
       that ``swidri rank`` draws are extracted with a configuration of their own in
       ``build/study/drawn/`` and never signed off either.
     - ``make blocks`` in CI (``doc/ci.md``). Pending ``ci:budget``.
   * - DR12. Units of work over three hours
     - The first unit held the primitives, two cells taken to zero DRC and LVS errors, LEF, CDL,
       Verilog, CI and two faults. The study unit needed more than 100 min of flow runs on 8 cores.
     - low
     - Done. The first unit is now the unit inverter with the foundation, followed by the clocked
       slice with its faults. The study is split into the driver generator, the benches and judge,
       and the sweep with the ranking and report.
     - No test. The fix is the split of the work itself.
   * - DR13. Taper inverters as arbitrary row cells
     - Engine-sized tapers would need 20 to 30 ``swd_inv_<k>`` cells, each with Liberty and a place
       in the routed block. Abutment pairs grow as the square of the row-cell count and pass
       signoff's limit of 500 junctions at about 22 cells.
     - medium
     - Fixed. One macro (``layout/inverter.rb``) draws the fixed set ``swd_inv_1``, ``_2``, ``_4``
       and ``_8``, and their schematics repeat the device line per finger, with no ``m=``. The
       engine builds each taper stage as repeated instances of one cell of the set (the least area
       within a factor of 1.25 of the exact size, ``sizing.taper_stage``), predicts the delay as
       built and prints the exact size beside the built one.
     - ``tests/test_layout.py`` (1, 2, 4 and 8 fingers) and ``signoff run``, which passes DRC,
       abutment, LVS, extraction, LEF and logic for all four cells. ``tests/test_sizing.py`` holds
       the rounding rule's cases (a stage below one ``swd_inv_1``, 1000 units, the tolerance edge,
       unequal areas in both orders) and ``tests/test_cases.py`` checks that the case netlists
       repeat instances and carry no ``m=``.
   * - DR14. Shared x1 pitch pads the clocked slice
     - The clocked slice needs about 4 gate columns and the split-gate slice about 6. One x1 pitch
       wide enough for the split-gate slice pads every clocked slice, and the study counts the
       padding as area.
     - high
     - Fixed. ``template/slice.yaml`` carries a pitch and an EN track x per topology and size
       under ``slices``, and each macro reads its own. The clocked slice has 6.24 um
       (13 sites), because its EN track must sit one contacted pitch right of the enable inverter's
       drain. The split-gate slice has 5.76 um (12 sites), the least that holds its 5.40 um of
       diffusion and the row's edge margins. The split-gate slice came out the narrower of the two,
       because its final pair needs no series stacks. The x2 and x4 sizes have pitches of their
       own (10.08 and 17.76 um clocked, 9.12 and 14.88 um split-gate). ``make pitch-deck`` reads
       the stacks ``swd_stack_cc8``, ``swd_stack_sg8``, ``swd_slicecc_mix`` and
       ``swd_slicesg_mix`` as drawn and checks every cell against its own pitch and tracks.
     - ``tests/test_slice_layout.py`` and ``tests/test_slice_sizes.py``: each slice fills its
       pitch, each topology and size drawn one site narrower fails at every EN track position on
       the site grid for want of room, and the committed pitches are the ones tested.
       ``tests/test_template.py`` reads the pitches and fails a pitch or EN track off the site grid.
       ``tests/test_pitch_deck.py``: the clean stacks pass, and a slice one grid step off each way,
       an EN track one grid step off each way, a rail 5 nm narrow, a stack of seven slices, a
       missing GDS, a garbled template and a stack missing from the template each fail. The locked
       faults ``stack_pitch_one_grid_off`` and ``stack_enable_track_moved``, which ``signoff run``
       plants, fail ``make pitch-deck``. ``signoff run`` passes DRC, LVS, extraction, LEF and logic
       for every slice, the stacks and the abutted pairs.
   * - DR15. Ideal sources drive the bench inputs
     - The TG mux passes the source's charge through its transmission gates straight to the output
       inverter's gate. An ideal source therefore gives it drive and energy for free.
     - high
     - Done. Every study bench drives A0, A1 and S each through two ``swd_inv_1``, the second
       driving the mux, on a supply of their own (``vbench``), with the driver on ``vdd``, and
       delay is taken from the second inverter's input. The kit baseline runs on the same benches.
     - ``tests/test_study.py::test_bench_inverters_are_on_their_own_supply``; the energy per bit of
       ``swidri study-figures`` counts ``vdd`` only and reports ``vbench`` apart (``doc/study.md``).
   * - DR16. AOI22 pull-up depends on the unselected input
     - With A1 low, both PMOS of its group conduct and the pull-up is stronger. A bench that ties
       the unselected input low can accept a driver that misses the target with live data.
     - high
     - Done. One transient carries A0 and A1 selected, each with the other input at 0 and at 1,
       both edges, and tPHL and tPLH are the worst of the four edges of each kind. At tt the rising
       edge of ``swd_drv_aoi_cc4x1`` moves from 327.7 to 377.3 ps over the four states.
     - ``tests/test_study.py::test_plan_measures_both_edges_in_every_state`` (TG, AOI22 and kit, both
       senses) and ``test_worst_edge_is_taken_in_either_order``; the ``driver`` bench of
       ``signoff/blocks.toml`` at every landing.
   * - DR17. PRBS7 sample point on the next edge
     - The judge samples at the end of the bit interval shifted by the latency, which is the instant
       the next bit's edge crosses VDD/2. Edge mismatch and the choice of latency then decide the
       result.
     - high
     - Done with DR21 and DR22. A bit is judged over its whole latency-shifted window, with L the
       mean of the rising and falling latencies.
     - ``tests/test_prbs.py`` (the judge in both senses, an all-fail and an all-pass bracket, unequal
       latencies in both orders) and ``tests/test_study_figures.py::test_judge_needs_the_latency_on_a_real_run``.
   * - CS1. Disabled clocked slices couple A into Z
     - The first draft of ``swd_slicecc_1`` put the data devices next to Z. With every slice
       disabled and Z held, ``benches/slices/slice_off.sp`` (then ``slice_1x8_off.sp``) measured
       about 35 fC into Z per A edge for eight slices (0.12 V on 300 fF), through the data devices and the floating stack
       nodes. Disabled segments share the data line with the enabled ones, so they would load and
       disturb the strap.
     - medium
     - Done. The enable devices now sit next to Z and the data devices at the rails. The same bench
       gives 2.3 to 2.7 fC per edge. The enabled delay into 300 fF rose by about 7 %, to 146 and
       155 ps.
     - ``benches/slices/slice_off.sp`` and ``benches/slices/slice_on.sp`` with
       ``wrap_slicecc_1.sp`` and ``row8.inc``, run by ``make slice-benches`` outside CI on the
       extracted netlist (``doc/slices.md``). The
       split-gate slice gives 4.2 fC per edge in the same bench, all of it the A to Z wiring
       capacitance. No test gates the charge per A edge yet. The slices' off-state
       capacitance in Liberty is checked by ``make liberty-check`` (DR8).
   * - DR18. Two senses called the stack's sense
     - An AOI22 mux, one taper and a clocked slice make N = 5 from the bench input, yet the stack
       from its A0 pin does not invert. Delay taken from A0 with the recorded sense pairs the wrong
       edges, and S through its bench inverter selects A1 where the bench asked for A0.
     - high
     - Fixed. Each driver's record holds its own sense (A0 to Z, which its Verilog function
       follows) and the bench sense (from the bench inverter's input) as separate fields, and the
       level at the bench input of S that selects A0 and A1 beside the enable level. The delay
       bench runs from the bench inverter's input and pairs the edges by the bench sense.
     - ``tests/test_driver.py::test_sense_follows_the_cells_in_both_parities`` and
       ``test_verilog_function_carries_the_sense``; the delay bench's tests in
       ``tests/test_study.py``.
   * - DR19. Stage-count parity on the kit baseline
     - ``swd_inv_1``, ``sg13g2_mux2_1``, two inverters and an ebufn make N = 6 and still invert,
       because the kit's mux does not invert. "N odd inverts" gives the baseline the wrong sense.
     - high
     - Fixed. ``swidri.driver.path_sense`` multiplies the cells' own senses, read from
       ``cells/library.yaml`` for our cells and from the kit's typical Liberty for kit cells.
     - ``tests/test_driver.py::test_kit_path_sense_is_not_the_parity_of_its_stages`` (swd_inv_1,
       sg13g2_mux2_1, two inverters and an ebufn: six stages, inverting).
   * - DR20. Sweep cost with eleven settling windows
     - The study still said two edges per point after DR16 asked for eight, and the windows that
       set up each edge's state were not counted.
     - medium
     - Done. The delay bench is one transient of eleven 2.5 ns windows, eight of them measured,
       and the sweep runs it once a point: 119 points took 19 CPU-minutes at tt.
     - ``tests/test_study.py::test_plan_measures_both_edges_in_every_state`` and the sweep of
       ``doc/study.md``.
   * - DR21. Mid-bit sample under-reports the rate
     - Near the limit an isolated bit after a long run peaks short of the rail and falls back
       before mid-bit. A single-pole model with unequal edges passed every bit in its window from
       T = 1.4 tau, but at mid-bit only from 1.8 tau, 20 to 30 % less rate.
     - high
     - Done. A bit passes when Z reaches its side of VDD/2 at any instant of kT + L to
       (k + 1)T + L, with the window edges interpolated.
     - ``tests/test_prbs.py::test_isolated_bit_passes_by_1_mv_and_fails_1_mv_short`` (both senses),
       ``test_pulse_outside_the_shifted_window_fails`` and ``test_window_edges_are_interpolated``.
   * - DR22. Latency run costs half again the rate search
     - Measuring L on the whole pattern at a quarter of the rate of (8) took half as long again as
       the rate search itself in CI.
     - medium
     - Done. L comes from the first 16 bits of the pattern at a quarter of the rate of (8), one run
       of about 6 CPU seconds a driver and corner.
     - ``tests/test_prbs.py::test_unequal_edges_give_their_mean`` and
       ``test_missing_crossing_is_named``; ``study.latency_run`` in every driver's figures.
   * - CS2. OpenSTA times the mux's S edges with one table
     - The routed block's worst path runs ``swd_inv_1``, ``swd_mux2aoi_1`` (S falling, Y rising),
       ``swd_inv_1`` and ``swd_inv_4``. OpenSTA gives 311.1 ps and ngspice of the extracted cells
       239.8 ps (a18f2c8), and 281 against 213 ps in the CI of b45fdfe. The mux stage alone is
       107.7 against 49.5 ps. Our Liberty wrote S to Y as one ``non_unate`` group holding the
       slower side state, which is S rising (108.3 ps in ngspice), so STA read a falling S with the
       rising S's table.
     - medium
     - Fixed in 4fbebeb. S to Y is one unate timing group per side state (``A0&!A1`` and
       ``!A0&A1``) with ``when`` and ``sdf_cond``, plus one group without ``when`` for each sense
       holding the same tables. OpenSTA starts with ``sta::cond_default_arcs_enabled`` at 1 and
       then takes the slowest of the conditional and default groups, so the kit's form with our
       slowest state in a ``non_unate`` default group stayed as pessimistic as before. The Verilog
       models have one state-dependent path per side state. After the fix the block's worst run
       of our cells is 296.1 ps in OpenSTA against 278.4 ps in ngspice, 6.4 % apart.
     - ``make block-check`` (``doc/block.md``), which fails beyond 10 %.
       ``tests/test_select_arcs.py`` (each group's tables with the slower state in either group,
       OpenSTA's arrival for all four edge pairs with default groups used and dropped, the Verilog
       paths, a missing side state and a missing group refused), ``tests/test_verilog.py`` (both
       committed mux models in Icarus Verilog, each S edge in both states), ``make lib-between``
       on every group, and signoff's liberty and arcs on both muxes at tt and ss.
   * - CS3. Engine parameters from devices with the kit's estimates
     - tau, p_inv and the unit C_in came from sg13_lv devices, which the kit's models run with
       pre_layout=1, while every path the engine sizes is built of extracted cells (pre_layout=0 and
       the drawn wiring). At tt the fanout-4 delay was 79.7 ps against 69.7 ps for a chain of
       extracted ``swd_inv_1``, and C_in 3.75 against 3.21 fF, so every prediction ran about 13 %
       slow, more than the 10 % of A7 on its own.
     - high
     - Fixed. ``make params`` fits tau, p_inv and C_in twice, on the extracted ``swd_inv_1`` and on
       the devices. The engine takes the extracted set for those three and the devices for C_p and
       J_D,n. The file keeps both sets and the ratio of each pair with its range (tau and C_in 0.75
       to 0.95, p_inv 1.10 to 1.45), so that a swapped set or a lost factor of 2 writes no file and
       is refused when read.
     - ``tests/test_params.py``: a file without the extracted set, with swapped sets, with a
       halved extracted C_in or with an engine value from the wrong set fails; each ratio just past
       each end of its range; the extracted C_in against the tt Liberty's pin capacitance of
       ``swd_inv_1`` A within 5 %; the 300 fF chain of extracted ``swd_inv_1`` within 10 % of the
       engine's delay as built. ``[[rebuilt]]`` in ``signoff/swidri.toml`` compares the committed
       file with the one ``make params`` writes.
   * - CS4. Logical effort without the input edge
     - The first run of the 20 sizing cases had 8 within 10 %, and 9 once ``swd_inv_2`` to ``_8``
       had efforts of their own. Every inverter chain simulated 10 to 22 % faster than the engine's
       delay as built. Per-stage delays of ``chain_300f`` showed why:
       the first stage, driven by a lightly loaded ``swd_inv_1``, took 36.5 ps against 54.8 ps
       predicted, and each later stage was fast or slow by the difference between its own effort
       and that of the stage driving it. The fits hold each stage in a chain of equal stages, so
       their tau and g include an input edge of the stage's own effort.
     - medium
     - Fixed. ``benches/params/slope.sp`` measures the slope factor s on the extracted
       ``swd_inv_1`` (a fanout-4 stage driven by chains of fanout 1 to 6), 0.555, with the fanout-2
       stage as its second measure (0.476, within 20 %). The engine adds ``tau s (e_i-1 - e_i)`` to
       each stage, which vanishes in a chain of equal stages. The efforts of ``swd_inv_2`` to
       ``_8`` are fitted apart from ``swd_inv_1``, because fingers that share diffusion give them
       a p of 0.47 against 0.61. s was added after reading that run; no case input changed.
     - ``make sizing-cases`` (20 of 20 within 10 %, ratios 0.942 to 1.063),
       ``tests/test_sizing.py`` (the slope term by hand, and zero in an equal chain) and
       ``tests/test_params.py`` (the fit of s).
   * - CS5. The load on a three-state output counted twice
     - Z carries its off-state capacitance, which STA adds to the net, while the tables were indexed
       by the external load alone and the simulated netlist already held that capacitance. On 40 fF
       at 0.05 ns STA read ``swd_slicecc_1`` 6 % slow, and a driver of N slices N own capacitances
       too heavy.
     - high
     - Fixed. Tables on a pin that carries a capacitance are indexed by the net's total load, as the
       kit indexes its ebufn tables; ngspice runs the index less the pin's own capacitance. signoff's
       arcs check places the index on Z beside the netlist's own capacitance, so it fails the slices'
       delay and slew items; they are listed with a ``tool:`` reason.
     - ``tests/test_three_state_load.py`` (OpenSTA against ngspice on 8 and 40 fF, which failed on
       the Liberty before the change), ``make lib-between`` and ``make liberty-check``.
   * - CS6. Runs that ended before the output settled
     - The split-gate slice on 320 fF at ss ended 4.2 % of the supply short of VDD, and its rise
       energy came out at -9.2 fJ.
     - medium
     - Fixed. Runs last 1.8 times the output's expected time, and a run that ends further than 1 % of
       the supply from its rail is refused with its cell, arc, state and point.
     - ``tests/test_liberty.py`` (a final level just short of and just past 1 % on each edge, and an
       unsettled point refused by name).
   * - CS7. Internal energy counted from VDD alone
     - Every inverter and ``swd_mux2tg_1`` had negative fall energy (``swd_inv_1`` at 0.0966 ns and
       23.4 fF: 3.90 and -0.39 fJ, against 1.71 and 1.75 fJ in the kit's ``sg13g2_inv_1``).
     - medium
     - Fixed. Each edge takes the mean of the charge drawn from VDD and returned to VSS, less
       leakage and half the load's C V^2; rise plus fall per cycle stays within 1.7 % of the old
       count, and ``swd_inv_1`` gives 1.74 and 1.77 fJ at that point. Inputs that switch no output
       carry passive internal_power with the same split.
     - ``tests/test_liberty.py`` (the split by hand), ``tests/test_liberty_hand.py`` (``swd_inv_1``
       beside the kit, and the hand sum of a disabled slice's A), ``tests/test_liberty_passive.py``.
   * - CS8. Our Liberty check's summary line was untested
     - A mutation that picked the smallest difference instead of the largest, and another that
       flipped a sign in the printed share, passed every test.
     - low
     - Fixed. The summary is tested with unequal differences in three orders and the share against
       a hand value.
     - ``tests/test_liberty_check.py``.
   * - CS9. Disable delays at or below zero
     - The disable delay was the current's integral after EN's 50 % crossing. On the Liberty
       committed at adb9c72, 0 to Z of ``swd_slicecc_1`` was at or below zero at 42 of 60 points at
       tt and 54 of 60 at ss (least -3.35 and -5.45 ps), and the Verilog model carried -0.003 ns
       for 0-z. A bus designer reads the arc as the time after which another driver may take the
       net.
     - medium
     - Fixed. The delay is a hand-over: Z is pulled toward the other rail through 100 kOhm over the
       drive, and the delay ends at the last time Z passes 20 % of the supply away from the level
       it held. It is below zero only at ss in the clocked slices from 0 at 0.4 ns and slower,
       where Z leaves before EN's 50 %. The current's integral stays as the transition's source and
       is printed beside the hand-over at the nominal slew. ``sg13g2_ebufn_2`` through the same deck
       is set beside the kit's tables in ``doc/characterisation.md``.
     - ``tests/test_disable_handover.py`` (by hand, a kick across the threshold, a negative
       delay, each limit just inside and just past, the slower side state in both orders in
       ``tests/test_liberty.py``, missing and garbled waveforms), ``make liberty-check`` (its own
       two-copy deck) and ``make lib-between``.
   * - CS10. One Liberty module for four jobs
     - ``src/swidri/liberty.py`` held 1.6k lines: function strings, decks, jobs, tables, the
       Liberty writer and reader, and the comparisons with the kit and between grid points.
     - low
     - Fixed in 94e075e. ``src/swidri/liberty/`` holds ``syntax.py`` (functions, arcs, writer,
       reader), ``characterise.py`` (decks, jobs, tables), ``compare.py`` (the kit, between points)
       and ``check.py`` (our check of three-state outputs), with no change in behaviour.
     - The Liberty that the split code wrote from the runs' cache at tt and ss was the same, byte
       for byte, as ``lib/`` before the split.
   * - DR23. Ranking point chosen without its wiring
     - TG with one split-gate x4 slice met 350 ps by 0.3 ps as a netlist of cells. At about 4.6 ps
       per fF on the mux output, 0.07 fF of drawn wire makes the drawn driver miss the locked
       target, and the least-area point always has the least margin.
     - high
     - Done. ``swidri rank`` draws each pair's netlist points that meet the target, least area
       first, extracts them with ``signoff extract`` and runs the delay bench on the drawn row,
       until a drawn one meets; the last miss of its family is drawn too. The TG and clocked pair's
       least-area netlist point met at 349.1 ps and missed at 351.4 ps once drawn, so its ranking
       point is the next one (``doc/study.md``).
     - ``tests/test_sweep.py`` (the ranking with unequal areas in both orders, equal areas, a point
       just past the target and none that meets) and
       ``tests/test_driver.py::test_each_driver_is_its_pairs_ranking_point`` against
       ``doc/sweep_drawn.csv``.
   * - DR24. CI's budget did not close
     - Two runs took 84.3 and 94.5 CPU-minutes before any study work, and a clean clone of 7ce53e0
       took 96.7. The study's 15 would pass the 100 that keeps a 2-core runner inside 60 minutes.
     - medium
     - Partly done. ``make test`` times each step and prints signoff's seconds per check. The
       efforts and sizing benches step up to 4 ps and liberty-check up to 1 ps instead of holding
       every step to the print step, lib-between's runs stop once delay and slew are over, and the
       build stage runs side by side. No check, cell, point or fault was dropped, ``lib/`` is
       unchanged, and no figure moved by more than a tenth of its limit (``doc/ci.md``). 75
       CPU-minutes on 8 cores is not reached: ``make lib`` and signoff alone take about 54.
     - The runs of 7ce53e0, c09fe78, 9c5f330 and c791eaf on 8 cores and of 9c5f330 and c791eaf
       on 2 cores in ``doc/ci.md``; ``tests/test_liberty.py`` for the shorter lib-between runs.
       The drawn drivers took a clean clone of 38f8c29 to 115.2 CPU-minutes with their logic in
       ``signoff/swidri.toml``. With the blocks in a configuration of their own and no fault copy
       re-running them, fdcd409 took 73.4 CPU-minutes on 8 cores and 40 min 39 s on 2, which meets
       the aim. Pending ``ci:budget``.
   * - DR25. ``make study``'s 60 CPU-minutes paid for the sweep only
     - The sweep is about 34 CPU-minutes, and one driver's rate search at one corner about 7 to 15,
       so five drivers at two corners cost 70 to 110 more.
     - medium
     - Done. One driver's whole set of figures took 413 CPU seconds at both corners, and the five
       drivers 26 CPU-minutes side by side. The ss search starts from the tt bracket where it lies in
       the ss range, and the energy per bit comes from the search's last passing run. The sweep took
       19 CPU-minutes for 119 points and the drawn boundary under 2, so ``make study`` from a fresh
       clone stays inside 120 CPU-minutes (``doc/study.md``).
     - The timed runs in ``doc/study.md`` (Cost, The sweep) and the fresh-clone run of ``make
       study`` in ``doc/ci.md``; ``tests/test_prbs.py::test_second_corner_starts_from_the_first_bracket``
       and ``test_range_misses_are_not_numbers``.
   * - DR26. (9) beside the energy per bit differs by the pattern's activity
     - OUT charges from VDD on 32 of 127 PRBS7 bits, so every pair's ratio reads about 0.3 and a
       doubled measurement at 0.6 looks no more wrong.
     - medium
     - Done. (9) is scaled by the activity before it stands beside the energy per bit, and the
       simulated energy per bit is held to a hand sum of C V^2 at the pattern's activity and the
       cells' internal energy within 0.7 to 1.45, a band that leaves out twice and half the figure.
     - ``tests/test_analytic.py::test_activities_of_nine`` and
       ``tests/test_study_figures.py::test_energy_per_bit_beside_the_hand_sum`` (144.8 fJ against
       156.6 fJ by hand, in the work tree of c156671).
   * - DR27. Off-state leakage with OUT at VDD missed the output stage
     - With a split-gate slice disabled and OUT at 1.2 V, the final NMOS leaks from OUT to VSS while
       the PMOS has no drain voltage, so the VDD current misses the one device where the
       topologies differ.
     - medium
     - Done. Each held state reports the VDD current and the current of Z's holding source, and a
       disabled ``swd_slicesg_4`` is set beside its final devices alone, as extracted.
     - ``tests/test_study_figures.py::test_disabled_slice_beside_its_final_devices``,
       ``test_held_output_moves_the_supply_current_the_right_way`` and
       ``test_leakage_beside_the_liberty``.
   * - DR28. The delay target had nowhere to run in CI
     - With the drivers in a configuration run with ``--only``, spec never ran there, and a bench
       of ``signoff/swidri.toml`` reads only its own cells' netlists, so the locked row stayed
       open for good and no run could end in PASS.
     - high
     - Done. The row moved into ``signoff/blocks.limits.toml``, which ``signoff/blocks.toml``
       includes, and CI runs that configuration whole (``make blocks``). Its ``driver`` bench runs
       the delay bench on the driver that ``[vars] top`` names, on the netlist that signoff
       extracts, and the other pairs' drivers have stretch rows.
     - The ``driver`` bench of ``signoff/blocks.toml``: 349.85 ps against 350 for
       ``swd_drv_tg_inv1x3_sg4x1`` in the work tree of c156671. The stretch rows miss and are
       listed (``study:delay_other_pairs``).
   * - DR29. The study's CPU-minutes did not survive a recompute
     - Moving the stacks out of the fault copies saves about 9.7 CPU-minutes against 6.3 for the
       drivers' logic, which leaves 4 to 10 for the study, and drivers with more slices take up
       to signoff's 600 logic steps.
     - medium
     - Done for the move. The blocks' logic is timed on a one-slice and a two-slice driver (71
       and 130 CPU seconds for both corners). The 2-core run of fdcd409 took 77.5 CPU-minutes,
       which left 22.5 for the study. With the study's CI parts in, three of the ranking drivers
       carry two slices, and the 2-core run of 6be540c took 84.7 CPU-minutes, 15.3 under the gate.
     - The clean-clone runs of fdcd409 on 8 and 2 cores and the two timed logic runs in
       ``doc/ci.md`` (The blocks). Pending ``ci:budget``.
   * - DR30. The plan's rebuilt list dropped three comparisons
     - The drivers' CDL and the engine's parameter and effort files are the only byte-for-byte
       guard on the engine's figures, and a plan that kept only lib/, lef/ and verilog/ would
       have dropped them where the deck helpers' move rewrites model lines.
     - high
     - Done. ``signoff/swidri.toml`` keeps all six ``[[rebuilt]]`` entries. With the deck helpers
       in ``spice.py`` the engine's benches read all six model sections of the kit instead of the
       low-voltage MOS section only, and a full rebuild in the work tree gave ``lib/``, ``lef/``,
       ``verilog/``, ``cells/swd_drv_*.cdl`` and the engine's parameter and effort files byte
       for byte as committed, so no figure moved.
     - ``tests/test_driver.py::test_library_keeps_every_rebuilt_view``; signoff's rebuilt check
       (55 of 55 items in CI's run of fdcd409).
   * - DR31. The new module was in no make rule
     - After the deck helpers move into ``src/swidri/spice.py``, an edit there would leave
       build/lib, the engine's parameter and effort files and the driver CDL stale in the work
       tree and in the fault copies, which keep the build's times.
     - medium
     - Done. ``spice.py`` and ``lef.py`` (which now gives every area read from a LEF) are
       prerequisites of the Liberty at both corners, the engine's parameter and effort files, the
       sizing cases and the drivers' CDL, LEF and Verilog.
     - ``tests/test_spice.py::test_rules_shaped_by_the_deck_helpers_depend_on_them`` reads make's
       own database for each of those rules.
   * - DR32. A configuration that includes the library's limits can never pass
     - ``signoff/drivers.toml`` included ``signoff/swidri.limits.toml``, so it carried all seven
       faults and the spec row and could drop none. Its ``--only`` run ended PARTIAL, and a whole
       run would have planted every fault again on the blocks.
     - medium
     - Done. ``signoff/blocks.toml`` includes its own locked limits with no fault, so its whole
       run costs no fault copies and ends OPEN only on its listed spec row.
     - CI's blocks run of fdcd409: drc, lvs, pex, lef, original and logic pass on all eight
       blocks, faults N/A, and SIGNOFF OPEN on ``spec`` only (``doc/ci.md``).
