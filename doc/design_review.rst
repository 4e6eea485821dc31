Design review findings
======================

The plan of Toric was reviewed twice before its parts were built. The first review gave findings R1 to R11, and the second gave the cases S1 to S3. This table keeps each finding with the fix that the design now carries and the test or run that covers it. A finding whose part is not built yet says so, and its rule stands in the reason of that part's row in ``signoff/pending`` until the part lands.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - ``reset`` restores the deck's own temperature, so a temperature set before it is lost without an error. An n-well strip then reads 17000 Ω at both -40 and 125 °C.
     - high
     - Every deck sets the temperature after the last ``reset`` and right before each analysis. The runner compares every "Doing analysis at TEMP" line with the temperature asked for and raises ``SpiceError`` on a difference.
     - Built. ``tests/test_spice.py::test_temperature_set_before_reset_fails`` runs an n-well strip with the temperature set before ``reset``, which must fail, and again with it set after. The film session sets each temperature right before its ``op`` and ``ac`` and has no ``reset``. ``tests/test_films_report.py`` holds the n-well strip of the tt table at -40 and 125 °C to a hand calculation from the card's tc1 and tc2, and ``tests/test_films.py::test_extrapolation_is_marked`` does the same for a direct run at 150 °C. The film bench takes its first reading at the temperature of sign-off's own header.
   * - R2
     - A MOS decoupling capacitor on a driver output: the full-swing Ceq gives delays 15.6 % short on one edge and 23.4 % long on the other.
     - high
     - Each edge uses its own capacitance for the window of each figure (rail to 50 % for delay, 20 % to 80 % for slew). S1 refines how that capacitance is averaged.
     - Not built yet (MOS capacitor and stage delay).
   * - R3
     - OpenSTA prints the far capacitor of its pi model as C1 and the near one as C2, and adds the pin capacitance of the edge, not the mean.
     - high
     - Toric names its capacitors near and far and matches them to C2 and C1. Sinks use ``rise_capacitance`` or ``fall_capacitance`` for their edge.
     - Partly built. The Liberty files carry ``rise_capacitance`` and ``fall_capacitance`` apart, measured by ``tests/test_characterize.py::test_pin_capacitance_against_ac_reading``. The pi comparison comes with the SPEF writer, which is not built yet.
   * - R4
     - The stage bench computed tt temperatures while sign-off ran it at ss and ff, an error of about 70 % and 20 %.
     - high
     - Every bench computes at the corner that it is given, with that corner's Liberty and film tables. A row lists only corners whose Liberty is built.
     - Not built yet (benches). Liberty is written per corner, and only tt_025C_1v80 is built.
   * - R5
     - One session for all held-out cases makes every case pay for the slowest one, up to an hour on 2 cores.
     - high
     - Cases are grouped by stop time within a factor of four, each group in one session with its own step.
     - Not built yet (stage bench).
   * - R6
     - ``[[rebuilt]]`` compares a library's list of groups first, so a CI rebuild of inv_2 alone could never equal a committed library of six cells.
     - high
     - One whole one-cell library per cell and corner. ``[[rebuilt]]`` names the two inv_2 files.
     - Built. ``[[rebuilt]]`` in every CI run, after ``make sample``.
   * - R7
     - Films whose model lacks end resistance or stray capacitance give 0/0 in a relative error.
     - medium
     - Rs and Rend are judged through the strip's whole resistance, stray C through its whole capacitance.
     - Built. ``toric/verify/films.py`` judges every strip's whole resistance and capacitance, and a strip whose model has no capacitance against 1 aF. ``tests/test_films.py::test_missing_terms_are_zero`` shows that Rend of gate poly, n-well, li and metal 1 is below 1e-6 of the strip and that their stray C is exactly zero, and ``tests/test_films.py::test_error_figure`` shows that a zero term gives 0 and no NaN.
   * - R8
     - An acceptance row added to the locked limits fails the lock, and a locked row with no bench fails too.
     - medium
     - A row joins ``signoff/toric.toml`` with its part. An unbuilt part stands in ``signoff/pending`` under ``unbuilt:`` with no row.
     - Built. ``signoff lock`` runs within every ``signoff run``, and ``tests/test_pending.py`` covers the pending-list check of ``.ci/run``.
   * - R9
     - res_xhigh_po changes by about 10 % with its voltage, which a linear network cannot follow.
     - medium
     - res_xhigh_po keeps its film table and report line and stays out of nets.
     - Partly built. ``toric films`` tabulates res_xhigh_po and ``reports/films.md`` reports it. The net parser, whose error keeps it out of nets, is not built yet.
   * - R10
     - A grid grown only to sign-off's 5 % between points leaves nothing of the 5 % stage budget.
     - medium
     - The grid grows until Toric's own check between points (the centres of the diagonal and of the last interval of both axes) is within 1.5 %. Below 40 ps an error is judged against 40 ps, as sign-off judges 5 % or 2 ps.
     - Built. ``toric characterize`` prints the worst error of each cell's tables. The run of ``make run`` at tt_025C_1v80 grew hd inv_2 to 15 by 23 points (worst 1.121 %) and hdll inv_2 to 15 by 21 (worst 1.035 %).
   * - R11
     - A net with no resistance makes the pi model 0/0.
     - medium
     - Such a net is a lumped capacitor, and Ceff is its whole capacitance.
     - Not built yet (stage delay).

Second review
-------------

The second review read the plan only. Each case was checked by the shortest run that shows it, or by reasoning where no part exists to run. All three held.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - S1
     - A 10 µm by 10 µm MOS capacitor behind 30 kΩ. A linear capacitor equal to the window's charge average gives the rising delay 7.0 % short and the falling slew 5.8 % long against a transient, because charge averaging is right only for a constant current. Weighting C(V) by the time spent at each voltage (R·∫C/(V_end − V) dV) agrees within 0.1 %.
     - high
     - In each window, the capacitance is C(V) averaged over time along the capacitor's own computed waveform, not uniformly over voltage, and is iterated with the solution until it settles.
     - Not built yet (MOS capacitor, stage delay). The figures come from ``.venv/bin/python doc/review/moscap_rc.py`` (tt, 25 °C, one ngspice session). The rule stands in the pending rows ``unbuilt:moscap:cv`` and ``unbuilt:stage:delay``.
   * - S2
     - A net with that capacitor has different capacitances per edge and window (493.8 fF rail to 50 % rising, 774.3 fF falling, 634.0 fF full swing in the same run), but one SPEF per net and temperature holds one value, so the 1 % pi check cannot hold on both edges.
     - high
     - A net with a MOS capacitor gets one SPEF per edge and window, named so, each compared with Toric's pi model of the same edge and window.
     - Not built yet (SPEF writer). The rule stands in the pending row ``unbuilt:write:spef``.
   * - S3
     - The plan allowed a wider stage bound, up to 10 %, for a named class of arcs, so a class missing 5 % would pass and stay in the library.
     - high
     - No bound is widened. Every arc and stage figure holds 5 %, and an arc or cell whose model misses is left out of the written library and listed by name with its measured error until it passes.
     - Built for Liberty: ``signoff/toric.toml`` sets no ``wider`` key, and arcs are judged at 5 % or 2 ps. The stage bench is not built yet, and the rule stands in the pending row ``unbuilt:stage:heldout``.
