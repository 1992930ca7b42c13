Design review findings
======================

The plan was read twice for faults. The first reading gave findings O1 to O5 (ordinary
operation), L1 to L8 (limits and errors) and B1 to B5 (budgets), each with a short ngspice run on
the kit. A reading of the crosstalk plan gave T1 to T5, and a review of the revised crosstalk
sections X1 to X5. The second reading, from the plan and the specification only, gave cases R1
to R4. A study of the printed (19) against the step simulation and a reading of the view rule and
the users' pairs gave V1 to V3, and a reading of the CI budget gave V5. This
table holds each of them with the part of tocsin that carries the fix and the test or run that
covers it. A row whose part is not built yet names that part, and ``release:design_review`` stays
in ``signoff/pending`` until every row has its test.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - O1
     - Rout averaged from the start of the ramp reads the Cgd displacement current. A 3-fin
       inverter at 0.70 V, 20 ps and 2.88 fF gave 843 kohm where its 15.8 ps delay implies
       8 kohm.
     - high
     - Average from t = tr·Vth/VDD + ε, the window of (4) and (5). The ramp reader stops when
       the drain current leaves the conducting sense inside the window.
     - ``tests/test_buffer.py::test_delay_check`` holds ln 2·Rout·(CL + Cout) to the step delay
       into 2.88 fF on all six cells, and ``test_window_fault_caught`` plants the window of this
       finding. The fix is not enough. The same stage now averages 30.3 kohm, but every cell
       still misses by +357% to +573%, a listed miss in ``release:rout``.
   * - O2
     - Cgd from a DC clamp counts conduction current, +0.77 fF at 0 V and −0.64 fF at 0.70 V,
       where the zero-ramp intercept is 0.115 fF.
     - high
     - Zero-ramp intercept of ΔQ/VDD at two ramp lengths.
     - ``decks/device_cgd.sp`` takes the intercept at 10 ps and 20 ps gate ramps, with the drain
       held at 0 V and at VDD, and the same deck runs ``.ac`` at 21 gate biases. On the 3/3-fin
       stage the intercept is 0.1141 fF and the mean of Im(I)/ω 0.1141 fF (run
       ``20261220T043835Z-f292c1b2``, ``reports/paper-tables.tt.md``). ``tests/test_waveform.py``
       holds the two within 0.5 % on that stage, and on a deck whose only capacitor is a known one
       it recovers that capacitor, also with a resistor that adds a conduction charge growing with
       the ramp.
   * - O3
     - A linear RON reads a 3-fin NMOS at 0.50 V as 3.07 kohm where Vds/Id is 3.88 kohm at 20 %
       of VDD, so a 20 % glitch comes out about 4 % of VDD low.
     - high
     - The crosstalk predictor holds the victim with the device's Id(Vds) table. RON is reported
       beside (15) and (16).
     - Table VI of ``reports/paper-tables.tt.md`` (run ``20261220T015009Z-52f35cf8``) gives RON
       and Vds/Id at 5 % and 20 % of VDD from the holding tables in ``models/tt/<cell>.json``.
       The 3-fin NMOS at 0.70 V reads 1.94 kohm at the origin and 2.33 kohm at 20 %.
       ``tests/test_triode.py`` holds RON to ngspice's ``.tf`` within 0.1 % and fails a garbled
       or non-monotonic table. The quiet-victim predictor holds the victim with that table, and
       bench ``xtalk`` judges it at tt on a held-out list whose glitches reach 43 % of VDD
       (``signoff run signoff/tocsin.toml``: worst error −0.49 % of VDD). With RON as a linear
       resistor the held-out errors reach −3.15 % of VDD (``reports/xtalk.tt.md``, run
       ``20261220T064017Z-ae8ffe1a-c4834c9b``). The 0.50 V corner is not built yet.
   * - O4
     - Single-device inverters cannot depart from (10), because the kit's current per fin is
       the same at every fin count.
     - medium
     - Fit (12) to (14) on the kit's INV cells from the ``.sp``.
     - Table V of ``reports/paper-tables.tt.md`` (``models/tt/sizing.json``, run
       ``20261220T015553Z-66eaf778``, rewritten with the same figures to four digits by runs
       ``20261220T044926Z-b34fb27b`` and ``20261221T021252Z-5a980017-7f4f7ed3``). With the extraction's parasitics and one load list in fF,
       k·Rbuffer runs from 35.95 kohm to 52.41 kohm, and the four laws differ (average error
       4.57 % to 7.30 %). ``tests/test_sizing.py`` holds the probed INVx2 to the bare 6/6 stage
       within 5 % and plants a lost finger.
   * - O5
     - OpenSTA sees the capture flop's D slew from pin capacitance only, about 18 ps where a
       200 um M2 route gives about 1 ns.
     - high
     - Write a SPEF of the routes and read it before the SDF.
     - Not built yet (flop-to-flop design). It will get spec row ``sta_path``.
   * - L1
     - The setup and hold search stopped at the first failed capture, because a failed
       ``.meas`` was taken as an error.
     - high
     - The constraint deck prints the stored level at a fixed time, so a failed capture is a
       value.
     - Not built yet (setup and hold). The clock-to-output deck already reads the stored level
       at a fixed time (``end_rise``, ``end_fall`` in ``decks/clock_to_q.sp``) and
       ``tests/test_timing.py`` fails a row whose stored level is wrong. The search gets a pytest
       across a failing offset.
   * - L2
     - The constraint test assumed a flip-flop. DHLx2 has no clock-to-Q edge to compare, and
       ICGx1 fails as a cut or missing GCLK pulse.
     - high
     - Own pass tests for the latch and the clock gate, and the latch's D to Q arc.
     - Not built yet (DHLx2 and ICGx1). They will get signoff arcs on both cells.
   * - L3
     - A ``specify`` delay written at 0.70 V lies outside the 0.50 V tables (66.9 ps against a
       smallest 0.50 V entry of 106 ps).
     - high
     - One signoff configuration, Verilog and SDF per corner.
     - ``signoff/tocsin.toml`` judges ``verilog/tt/`` against ``lib/tt/`` only, and signoff
       liberty passes there. The 0.50 V configuration comes with its corner.
   * - L4
     - A stalled or failing run had no limit. Without ``.ic`` the DFFHQNx1 operating point
       failed at 0.70 V, and at 0.50 V ngspice sat in a metastable state.
     - high
     - A stated start state in every deck, KLU, and a ceiling that only fails a run.
     - ``tests/test_spice.py``: a deck that cannot finish raises ``SpiceError`` naming the deck.
       ``tests/test_decks.py`` holds every template to ``.option klu``, ``.temp`` and a stated
       start state.
   * - L5
     - A Dask worker with several threads shares one run folder, and the digests were taken on
       the client.
     - high
     - Workers with one thread; digests and version returned by the worker and compared.
     - Digests and the ngspice version are taken in the worker and compared with the client's
       key (``tocsin/spice.py``). The Dask executor is not built yet (``release:distributed``),
       and its pytest on a LocalCluster comes with it.
   * - L6
     - The kit's ``.sp`` cannot be included as it is: ``M`` devices and their ``W=`` are
       refused by the OSDI model.
     - medium
     - A rewritten copy under ``build/netlist/`` whose digest enters the key.
     - ``tests/test_kit.py``: the rewrite of DFFHQNx1 has no ``M`` device and no ``W=``, and
       ngspice runs it.
   * - L7
     - Decks ran at 27 C without ``.temp``.
     - medium
     - ``.temp`` from the corner in every deck.
     - ``tests/test_spice.py``: the rendered clock-to-output deck holds ``.temp 25`` at tt.
   * - L8
     - Analytic Rout has no real value at 0.30 V, where the device is at or below threshold.
     - medium
     - The analytic curve stops above Vth + Vdsat and the report says where.
     - Not built yet (``reports/low-voltage.md``).
   * - B1
     - With the default solver, SDFHx2 at 0.50 V took 385 s for one transient, and DFFHQNx1 at
       0.70 V took 9.5 s against 1.2 s with KLU.
     - high
     - ``.option klu`` in every template.
     - ``tests/test_decks.py`` holds every template to ``.option klu``. The benchmark in the
       README gives the CPU time of the DFFHQNx1 grid with KLU.
   * - B2
     - The release budget undercounted transients, and the crosstalk lists had no count.
     - high
     - Budget per constrained pin, crosstalk lists fixed by count.
     - ``tocsin run`` prints its decks and transients. The benches state their counts when they
       are built.
   * - B3
     - CI was budgeted against the wrong limit.
     - high
     - 60 minutes on 2 cores, with the sample stated.
     - Run: ``.ci/run`` timed under ``taskset -c 0,1``, figure in the README.
   * - B4
     - A fixed 700 ps window cannot hold the 0.50 V edges (535 ps delay and 583 ps slew at
       320 ps and 46.08 fF).
     - high
     - The window is sized for each corner from its slowest grid point.
     - ``tocsin.cell.timing.size_window`` runs the slowest point of each cell with a long window and
       sizes the phases from it, and ``tests/test_timing.py`` holds the phase to that rule.
       Signoff arcs at ``tt_0p50`` come with that corner.
   * - B5
     - A 5 ps step moved the DFFHQNx1 output slew by 1.1 ps at 5 ps and 0.72 fF.
     - medium
     - Maximum step of 1 ps or a fifth of the input slew.
     - ``tests/test_spice.py`` holds the step rule one step past each limit.
       ``test_step_rule_at_smallest_point`` in ``tests/test_grid_point.py`` runs that point
       at tt, with a 200 ps window margin, at the rule's 0.999 ps step and at a 0.2 ps step,
       and holds each output slew to 0.5 ps of the finer run. Its run
       (``build/venv/bin/python -m pytest -rP tests/test_grid_point.py::test_step_rule_at_smallest_point``)
       gave rise_transition 18.453 ps against 18.412 ps and fall_transition 19.656 ps against
       19.625 ps, and cell_rise and cell_fall moved by 0.014 ps and 0.022 ps.

Crosstalk reading
-----------------

A reading of the crosstalk plan and the reduced-supply corner, with short ngspice decks of
DFFHQNx1 on coupled M2 routes, gave findings T1 to T5.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - T1
     - A fixed offset list can cut off the worst push-out. On 200 um of M2 at share 0.6 and
       0.50 V the push-out is +399.3 ps at +630 ps and nothing at +660 ps, and a list ending at
       +400 ps reads 18 % low.
     - high
     - The arrival is the last 50 % crossing, the sweep grows until the change returns to zero
       and four rounds then simulate halfway to both neighbours of the kept offset, and a kept
       offset at either end is an error.
     - ``tests/test_xtalk_delay.py::test_search_kept_at_an_end`` fails a sweep whose kept
       offset is its first or last, ``test_search_extends_to_a_late_cliff`` and
       ``test_search_refines_the_cliff`` hold the growth and the rounds to a hand calculation,
       and ``test_search_refines_a_peak_inside_an_interval`` finds a speed-up peak that the
       earlier cliff bisection missed. At 0.70 V the held-out 200 um, share 0.6 push-out keeps
       +179.1 ps (fall) and +240 ps (rise), past the list's +60 ps, at +307.9 ps and +378.7 ps
       (run ``20261220T141347Z-76cbdb4d-fb830167``). The 0.50 V case is not built yet.
   * - T2
     - Device tables that stop at the rails raise on the commonest switching case. QN reaches
       0.710 V from the Cgd kick on a quiet 20 um route at 0.70 V.
     - high
     - The Id(Vgs, Vds) tables span −0.8·VDD to 1.8·VDD on both axes in steps of 2 % of VDD,
       and a lookup outside them is an error.
     - ``tests/test_xtalk_switch.py::test_opposing_kick_stays_inside_the_tables`` predicts
       20 um, share 0.6 with an opposing aggressor 30 ps early from the committed model. The pin
       goes 210 mV below 0 V (rise) and 207 mV above VDD (fall), past the −0.3·VDD to 1.3·VDD
       span first planned, and stays inside the tables. A Newton trial point outside the
       tables is refused by the solver, and ``test_outside_the_tables_fails`` holds a stage
       that leaves them to an error.
   * - T3
     - A clocked settle wait before each glitch is too short at 0.50 V and doubles each run.
     - medium
     - Every reference starts from its operating point with ``.ic`` on the stored node, and the
       far end is checked at t = 0.
     - ``decks/xtalk_glitch.sp`` starts each transient from the operating point.
       ``tests/test_xtalk.py::test_read_glitches_far_end_off_rail`` fails a far end 1 % of VDD
       off its rail just past the limit, and ``test_stored_state_comes_from_ic`` shows the
       state comes from ``.ic``. Bench ``xtalk`` ran 20 transients in its spec check.
   * - T4
     - ``pmos_ron_low`` can pass at most held-out points, because the NMOS and PMOS tables part
       by 3 % of VDD or more only on short, strongly coupled routes.
     - medium
     - The held-out list carries 20 um, share 0.75, 10 ps, and a test holds the two
       predictions there more than 3 % of VDD apart.
     - ``tests/test_xtalk.py::test_nmos_and_pmos_tables_part`` and
       ``tests/test_nets.py::test_held_out_has_the_parting_point``. signoff catches fault
       ``pmos_ron_low`` by ``spec:glitch_peak`` at 4.14 % of VDD.
   * - T5
     - ``cout_hold`` from the bare stage misses the cell's output wiring (0.111 fF against
       0.30 fF on DFFHQNx1).
     - medium
     - ``cout_hold`` is measured on the extracted cell in its held state.
     - ``decks/cout_hold.sp`` gives 0.295 fF held low and 0.302 fF held high on DFFHQNx1 (run
       ``20261220T064017Z-ae8ffe1a-c4834c9b``), and ``tests/test_xtalk.py::test_cout_hold_low``
       holds it between 0.25 fF and 0.35 fF. The transient lock-in stands in for ``.ac``,
       because ``.ic`` does not set an ``.ac`` operating point.

Revised crosstalk sections
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - X1
     - Icarus drops an SDF ``INTERCONNECT`` under ``-gspecify`` alone.
     - high
     - Build twice with ``-gspecify -ginterconnect`` and ``-T min`` and ``-T max``, and fail
       on any "SDF ERROR" line.
     - Not built yet (flop-to-flop design). The rule stands in ``release:gate_specify_applied``.
   * - X2
     - Crosstalk benches over every cell and corner push CI past 60 minutes.
     - high
     - CI benches DFFHQNx1 on the held-out list, and the full sweep is ``tocsin run``'s.
     - Bench ``xtalk`` holds itself to 400 cell transients and 400 predicted networks and prints
       both counts. The switching searches of the bench run on three held-out points.
   * - X3
     - ``aggressor_swapped`` passes when the aggressor is reversed on both sides, because
       push-out and speed-up then read alike.
     - medium
     - The patch reverses the aggressor in the prediction alone, and spec rows
       ``pushout_sign`` and ``speedup_sign`` need a predicted push-out and speed-up above zero.
     - Fault ``aggressor_swapped`` (``tests/faults/aggressor_swapped.patch``) must fail
       ``spec:xtalk_delta`` in signoff's faults check.
   * - X4
     - The worst pin delay and the worst wire delay taken at different offsets overstate a
       200 um push-out path by 13.7 %.
     - medium
     - One offset per case, kept by the far-end arrival, gives every figure of the case.
     - ``xtalk_delay.search`` keeps one offset and its arrival, and the report's and bench's
       figures come from it. The split into IOPATH and INTERCONNECT is not built yet
       (``release:sdf_f2f``).
   * - X5
     - The Rout recovery figure of R3 was not simulated.
     - low
     - The quiet case uses the holding table, and the switching case the device tables.
     - Spec rows ``glitch_peak`` and ``xtalk_delta``, and the linear model's figures of R3.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Scan-enable setup and hold are searched in one side state. With D = 0, SI = 1 the flop
       must capture 1, and with D = 1, SI = 0 it must capture 0, through different paths.
       Writing the easier state lets OpenSTA pass an SE change that stores the wrong bit.
     - high
     - For each SE edge, search with D = 0, SI = 1 and with D = 1, SI = 0, and write the larger
       setup and the larger hold at each grid point. The budget counts both.
     - Not built yet (SDFHx2). The rule stands in the reason of its ``present`` rows in
       ``signoff/pending``.
   * - R2
     - The ICGx1 pass test samples GCLK once while CLK is high. A late ENA rise gives a late,
       shortened pulse that is still above 90 % at the sample, and a late ENA fall gives a runt
       pulse that is below 10 % at the sample.
     - high
     - When enabled, CLK to GCLK must also lie within 10 % of its relaxed value. When disabled,
       the largest GCLK over the whole CLK-high phase must stay below 10 % of VDD.
     - Not built yet (ICGx1). The rule stands in the reason of its ``present`` rows.
   * - R3
     - A constant Rout recovers a disturbed victim at the rate of an RC, where the saturated
       device pulls a near-constant current. DFFHQNx1 at 0.70 V with a 20 % lift at the 50 %
       crossing gives 27 ps against 22 ps, over the 2 ps bound of ``xtalk_delta``.
     - high
     - While the stage switches, drive the victim from Id(Vgs, Vds) tables of both devices, as
       the holding case does at fixed Vgs. Rout stays for the paper's tables and the sizing
       laws.
     - Run ``20261220T141347Z-76cbdb4d-fb830167`` (``reports/xtalk.tt.md``) solves the linear
       macromodel of (17) to (19) beside the tables on every case. On DFFHQNx1's held-out list
       the linear model's push-out errors reach 124 and 68 times the bound (rise, fall) and
       its quiet delays 8.0 and 8.5 times, where the tables give 0.43 and 0.32, and 0.11 and
       0.18. Spec row ``xtalk_delta`` gates the tables.
   * - R4
     - With speed-up in the SDF ``INTERCONNECT`` minimum, a short coupled route gives about
       −9 ps, which an event simulator takes as 0, so minimum-delay simulation runs 9 ps slow and
       can hide a hold violation.
     - high
     - Carry the crosstalk change in the launching cell's ``IOPATH`` triple and keep only the
       non-negative quiet wire delay in ``INTERCONNECT``. Check the minimum and maximum far-end
       arrival in Icarus with the SDF applied.
     - Not built yet (flop-to-flop design). The rule stands in the reason of
       ``release:sdf_f2f``.

Overshoot form, view rule and users' pairs
------------------------------------------

A study on the committed step and Cgd decks ran the project's own fit against the step
simulation, and a reading of the view rule and ``tocsin xtalk`` found V3.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - V1
     - The printed (19) takes k = Cout/(Cout + CL + Cgd), so the jump that a fast edge couples
       through Cgd follows a fitted Cout. Fitted on the training loads, it misses the step at
       0.72 fF by −2.75 %, −7.13 %, −11.37 % and −15.03 % of VDD on the 3/3, 6/6, 9/9 and
       12/12-fin stages, and a wider training span moves the miss to 2.88 fF.
     - high
     - (17) and (18) with k = Cgd/(Cgd + Cx + CL), b = 1/(R (Cgd + Cx + CL)) and a at its limit,
       Cx fitted on the training loads and R the half-swing resistance from the holding table.
       The printed (19) stays beside it in ``reports/paper-tables.tt.md`` and its misses in
       ``release:waveform``.
     - Run ``20261220T204951Z-ab70f0d9-669df49a`` gives a worst held-out error of −0.38 % of
       VDD over the six stages. Spec row ``overshoot_peak`` judges every overshoot model edge
       whose verdict passes, all twelve at tt, through bench ``buffer`` (0.378 % of VDD). ``tests/test_waveform.py::test_derived_peak_hand_calculation`` holds
       the peak to a charge-sharing calculation on both edges,
       ``test_step_kick_through_a_coupling_capacitor`` to ngspice on known capacitors, and
       ``test_printed_k_fault_caught`` fails the printed k on a value.
   * - V2
     - A finite a is a free choice that moves the peak past the gate. On the 3/3-fin stage at
       0.72 fF (k = 0.122) a/b = 100 gives a peak of 8.4 % of VDD, and a/b = 10 gives 0.05 %.
     - medium
     - a is taken to its limit above b, so the peak of (21) and (22) is k·VDD and (20) gives
       the end of the input edge.
     - ``tests/test_waveform.py::test_finite_rates_approach_the_derived_peak`` and
       ``test_derived_extremum_against_dense_samples``. The fault ``no_cgd_zero`` took Cgd out
       of the zero's rate a of the printed (19). With a at its limit that change moves no peak,
       so the patch now takes Cgd out of the sum that k shares the step's charge with, where the
       derived form carries it. It still fails ``spec:overshoot_peak`` on a value, at 32.42 % of VDD in signoff's faults
       check with the models of run ``20261220T204951Z-ab70f0d9-669df49a``.
   * - V3
     - ``tocsin xtalk`` accepted a row on DFFHQNx1's falling switching model, which misses its
       held-out list at ratio 1.22 (rc M2 20 um, share 0.6), while bench ``xtalk`` searched the
       rising output alone.
     - medium
     - Each model edge's verdict and worst held-out ratio go into the model file. The benches
       read that entry, and ``tocsin xtalk`` refuses a row on a model edge that misses, with its
       ratio named. A cell's Liberty and Verilog are written once its arcs are built, whatever
       its other models do.
     - ``tests/test_pairs.py`` holds the refusal of DFFHQNx1's falling output at 1.22 and of
       DFFHQNx3's at 1.38 and 2.39. DFFHQNx3's Liberty and Verilog at tt are judged by signoff's
       ``arcs``, ``reference`` and ``logic``.

CI budget
---------

The plan's budget for CI was read against the two corners, the four more cells and the
constraints that the next releases add.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - V5
     - The CI budget does not close with two corners, four more cells and constraints. Install
       0.4 min, tests 5, tt 20, 0.50 V 20, DFFHQNx1 setup and hold on the whole grid 8 to 16,
       eleven new cell-corners in signoff 3.3 to 13: 57 to 75 min on 2 cores, where a busy
       machine adds 31%.
     - high
     - ``tocsin run --sample`` builds DFFHQNx1 on the 3×3 sub-grid (first, middle and last
       index of each axis), held by ``[[rebuilt]]`` to ``lib/sample/tt/``, which a full run
       writes from the same decks. Its crosstalk models come from the training lists alone, and
       the held-out lists are the benches'. The switching victim's offset decks stop one quiet
       response after the later of the quiet settle time and the aggressor's ramp end, and the
       tests run on both cores with pytest-xdist. The constraint tables join the sample's
       sub-grid with setup and hold.
     - ``.ci/run`` on a clean clone of 956fb42 under ``taskset -c 0,1``, green in 1117 s: the tt
       part (the sample, its compares and ``signoff run signoff/tocsin.toml``) took 748 s
       against its 15 minutes, and the 2165 tests 288 s against their 5. The README's CI
       section gives each part. The 0.50 V part and the constraints are not built yet, so the
       whole budget is not shown closed.
