Design review findings
======================

The plan of Toric was reviewed twice before its parts were built. The first review gave findings R1 to R11, the second gave the cases S1 to S3, and a review of the stage design gave T1 to T6. Building the stage method found U1 to U3, and building the other drivers and corners found U4 to U6. A review of the third revision gave V1 to V5, and a set of nets written outside the project gave W1 to W3. Building the stage solver of that review found U7 to U9, and building the model of drivers with an inner stage found U10 and U11. A review of the fourth revision, which fits each driver's source once at characterisation, gave X1 to X5, and building that fit found U12 to U14. This table keeps each finding with the fix that the design now carries and the test or run that covers it. A finding whose part is not built yet says so, and its rule stands in the reason of that part's row in ``signoff/pending`` until the part lands.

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
     - Partly built. The Liberty files carry ``rise_capacitance`` and ``fall_capacitance`` apart, measured by ``tests/test_characterize.py::test_pin_capacitance_against_ac_reading``. ``toric/stage/pimodel.py`` names the capacitors near and far, and each stage takes every sink's capacitance of the edge it sees (``toric/net/build.py::sink_capacitances``, covered by ``tests/test_net_files.py``). The pi comparison with OpenSTA comes with the SPEF writer, which is not built yet.
   * - R4
     - The stage bench computed tt temperatures while sign-off ran it at ss and ff, an error of about 70 % and 20 %.
     - high
     - Every bench computes at the corner that it is given, with that corner's Liberty and film tables. A row lists only corners whose Liberty is built.
     - Built for the stage bench. ``toric/verify/stage.py`` takes the corner from SIGNOFF_CORNER, _PROCESS, _VDD and _TEMP and computes with that corner's Liberty and film tables, or between two corners of the tt ladder with tables interpolated in temperature (``toric/stage/models.py``). Both stage rows hold at all nine corners, ``stage_delay_error_75c_pct`` and ``stage_slew_error_75c_pct`` hold the same figures at 75 °C at three tt corners, and the rows between ladder corners hold at -20 and 62.5 °C. ``tests/test_verify_stage.py`` fails the bench on each missing or garbled variable, and ``tests/test_temperature.py`` refuses ss or ff away from their own temperature.
   * - R5
     - One session for all held-out cases makes every case pay for the slowest one, up to an hour on 2 cores.
     - high
     - Cases are grouped by stop time within a factor of four, each group in one session with its own step.
     - Built. ``toric/stage/reference.py::group_stages`` groups by stop time within a factor of four and at most six stages, and each group is one session whose largest step is a 20,000th of its window, halted once every sink is past its last crossing. ``tests/test_net_reference.py`` covers the ratio and the size just inside and just past, unsorted input and a lone 60 ns stage. The bench prints its sessions, transients and run time.
   * - R6
     - ``[[rebuilt]]`` compares a library's list of groups first, so a CI rebuild of inv_2 alone could never equal a committed library of six cells.
     - high
     - One whole one-cell library per cell and corner. ``[[rebuilt]]`` names the inv_2 files.
     - Built. ``[[rebuilt]]`` in every CI run, after ``make sample``, which rebuilds the inv_2 pair at every corner because a cell's grid is grown over all of them (U4).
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
     - Built. ``toric films`` tabulates res_xhigh_po and ``reports/films.md`` reports it. The net reader refuses it with the words "kept out of nets" (``tests/test_net_files.py::test_net_fault[xhigh poly]``).
   * - R10
     - A grid grown only to sign-off's 5 % between points leaves nothing of the 5 % stage budget.
     - medium
     - The grid grows until Toric's own check between points (the centres of the diagonal and of the last interval of both axes) is within 1.5 %. Below 40 ps an error is judged against 40 ps, as sign-off judges 5 % or 2 ps.
     - Built. ``toric characterize`` prints the worst error of each cell's tables, and the check holds at every corner (U4). In the full rebuild of 60 files the worst is 1.497 % (hdll mux2_1 at ff_100C_1v95) and the grids run from 11 by 11 (mux2_1) to 19 by 21 (hd a21oi_1).
   * - R11
     - A net with no resistance makes the pi model 0/0.
     - medium
     - Such a net is a lumped capacitor, and Ceff is its whole capacitance.
     - Built. ``toric/stage/pimodel.py`` takes a net whose y2 and y3 vanish against y1 as lumped, and ``toric/stage/ceff.py`` returns its whole capacitance at step 0, covered by ``tests/test_net_method.py`` and ``tests/test_stage.py``.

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
     - Superseded by T2: the MOS capacitor enters the stage's time integration through its charge curve Q(V), so no window average is taken.
     - Partly built. The integrator of ``toric/stage/integrate.py`` takes a charge curve at any node and solves each step by Newton; ``tests/test_net_method.py`` holds a C(V) charged through a resistor to R·∫C(V)/(1 − V) dV. The MOS capacitor itself is not built yet and stands in the pending row ``unbuilt:moscap:cv``. The figures come from ``.venv/bin/python doc/review/moscap_rc.py`` (tt, 25 °C, one ngspice session).
   * - S2
     - A net with that capacitor has different capacitances per edge and window (493.8 fF rail to 50 % rising, 774.3 fF falling, 634.0 fF full swing in the same run), but one SPEF per net and temperature holds one value, so the 1 % pi check cannot hold on both edges.
     - high
     - A net with a MOS capacitor gets one SPEF per edge, named so, each compared with Toric's pi model of the same edge.
     - Not built yet (SPEF writer). The rule stands in the pending row ``unbuilt:write:spef``.
   * - S3
     - The plan allowed a wider stage bound, up to 10 %, for a named class of arcs, so a class missing 5 % would pass and stay in the library.
     - high
     - No bound is widened. Every arc and stage figure holds 5 %, and an arc or cell whose model misses is left out of the written library and listed by name with its measured error until it passes.
     - Built. ``signoff/toric.toml`` sets no ``wider`` key, arcs are judged at 5 % or 2 ps, and both stage rows hold every held-out sink to 5 % or 2 ps, as arcs are held, with no class key.

Review of the stage design
--------------------------

The stage sections were reviewed once more after they changed. T1 was run in ngspice on the kit's models, and T6 was found while writing stage cases.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - T1
     - A real hd inv_2 sink behind 30 kΩ crosses 50 % at 86 ps where a linear 4.12 fF in its place crosses at 103 ps, because its pin draws its charge unevenly over the swing. A gate with real sinks could not pass with any pin capacitance.
     - high
     - The gate's reference drives each sink as its Liberty pin capacitance for the edge. The real-sink run is reported beside it and not gated.
     - Built. ``toric/stage/reference.py`` runs both references, ``reports/stage.md`` has the real-sink columns, and each set holds a lone sink behind 30 kΩ (``tests/test_stage_cases.py::test_set_requirements``).
   * - T2
     - A MOS capacitor behind 1 kΩ with a sink on a second branch: the sink crosses 50 % while the capacitor is at 0.64 V, so a window average taken on the capacitor's own waveform is 19 % long.
     - high
     - The net is integrated in time with the MOS capacitor's charge curve.
     - Partly built: the integrator takes charge curves (see S1). The MOS capacitor comes with use case 3.
   * - T3
     - 30 kΩ straight at the driver output into 50 fF leaves a Ceff of a fraction of a femtofarad, below a load axis that begins at 0.5 fF, and a driver node with no capacitance.
     - high
     - Every load axis begins at zero load. Nodes without capacitance other than the driver node are eliminated before integration, and the driver node is kept because the source's element sits there.
     - Built. ``toric/liberty/characterize.py::load_axis`` and its tests in ``tests/test_characterize.py``; the inv_2 pair was rebuilt with it and signoff passes it. ``tests/test_net_method.py`` computes the T3 net with Ceff inside the table, and each set holds stages with a resistor straight at the driver.
   * - T4
     - A held-out case written against the tt load axis leaves the ss table, whose axis ends at a third of the load.
     - high
     - One load axis per cell for all corners, fixed at tt_025C_1v80, and cases bounded by the resulting ``max_capacitance``.
     - Built. Every cell has one grid at every corner (U4), so its ``max_capacitance`` is the same everywhere, and every case is bounded by it (``tests/test_stage_cases.py``). The stage rows pass at ss_n40C_1v44 on the held-out stages.
   * - T5
     - The driver's resistance moves the poles, so a net diagonalised once without it is wrong.
     - medium
     - The source's element is stamped at the driver node and the net is integrated per arc, edge and input slew.
     - Built. ``tests/test_net_method.py`` holds one RC section behind 4.5 kΩ and behind 2.3 kΩ to its closed form.
   * - T6
     - The combined models set ``.option scale=1.0u``, so ``w=0.17u l=20u`` gives a li segment of 0.0145 Ω with no warning.
     - high
     - Every geometry is a plain number in µm, and the net reader refuses a suffix.
     - Built. ``tests/test_net_segments.py`` holds one li and one metal 1 segment of a net to a direct ngspice ``op`` at 61.5 °C, and refuses ``w=0.17u l=20u`` naming the line.

Found while building the stage method
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - U1
     - The driver as a ramp behind one series resistance, fitted to the Liberty delay and slew at Ceff. On the tune stages drawn while the method was developed, no resistance served both a net whose sinks sit behind tens of kilohms (the tail runs through the fully switched transistor, about 0.75 kΩ for the inv_2 pull-down at 5 % of the swing) and a driver with a slow input (the current grows with the input). Sink errors reached 33 % with the resistance taken from the delay slope, 7 % with 1.3 times the measured on-resistance, and 11.6 % with a fitted tanh current curve.
     - high
     - ``toric characterize`` measures each driver's DC output current surface I(Vin, Vout) on a 19 by 19 grid beside its Liberty (``libs/CORNER/CELL.drive.csv``), and the source is a ramp on the input side that drives that surface, its start and length fitted to the Liberty delay and slew at Ceff.
     - ``tests/test_drive.py`` holds the surface to a hand-written deck. Over the 100 tune stages (335 sinks) the worst error is 1.67 % on delay and 1.85 % on slew (``make stage-report``, written to ``reports/stage.md``).
   * - U2
     - Charge matching into the pi model: on a net with both a near branch and one behind tens of kilohms, the pi model's Ceff was 101 fF where the whole net's was 66 fF, and the near sinks came out 17 % slow.
     - high
     - Ceff is matched on the whole net's own time integration; the pi model only decides whether the net is lumped and is printed.
     - ``tests/test_net_method.py`` holds the charge at the driver's 50 % to a second integrator.
   * - U3
     - sign-off runs ngspice with the kit's own settings (``libs.tech/ngspice/spinit``, ``set ngbehavior=hsa``), while Toric's runs read none. The hdll cells' CDL transistors then differ by up to 1.5 % in delay, and one held-out sink moved by 0.9 % between the two.
     - high
     - Every Toric run reads the kit's spinit through SPICE_USERINIT_DIR, or the caller's own where it sets the same behaviour, and the cache key includes it. The inv_2 pair was rebuilt; all 60 film tables came out byte-identical.
     - ``tests/test_spice.py::test_runs_read_the_kit_settings`` and the two tests after it.

Found while building the other drivers and corners
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - U4
     - A grid grown at tt_025C_1v80 and then fixed at the other corners misses 1.5 % between points elsewhere. On the first full build, hd clkbuf_4 reached 1.99 % at ss_n40C_1v44, and hd and hdll inv_2 2.09 % and 2.39 % at ff_100C_1v95. Such a cell could only be left out, while growing each corner's own grid would give the corners different axes, which T4 and the interpolation in temperature forbid.
     - high
     - The grid is grown at tt_025C_1v80 and then checked at every corner, and a miss at any corner grows it for all of them. Where a centre misses, the middles of the cell's two edges are simulated too, and only the axis whose own edge misses by more than half as much is split (both where neither does). This took the hd inv_2 grid from 20 by 27 to 16 by 24 points. CI rebuilds the inv_2 pair at all five corners, since its grid depends on all of them.
     - ``tests/test_characterize.py`` holds the joint growth with a stand-in for ngspice, the split rule on both sides of the half mark, and the point limit just inside and just past. The full rebuild passes 1.5 % in all 60 files, and sign-off's arcs check passes them.
   * - U5
     - The reviewers found inv_2's delay linear in temperature to 0.01 % at 75 °C. At 0.35839 ns and 7.0337 fF, the hd inv_2 ``cell_fall`` interpolated linearly between tt_025C_1v80 and tt_125C_1v80 is 68.228 ps, where a direct run at 75 °C gives 67.296 ps (+1.39 %). In one-off direct runs the delay there is 71.25, 68.91, 67.91, 67.36, 67.30, 67.71 and 68.53 ps at -40, 0, 25, 50, 75, 100 and 125 °C, so it has its least value near 75 °C. A one-off run of every grid point of the inv_2 pair at 75 °C found worse: the interpolated hd ``cell_rise`` misses 5 % or 2 ps at 43 of 384 points, worst 4.19 ps (33.52 ps against 29.33 ps) at 1.5 ns and 5.4 fF, and hdll at 23 of 368 (worst 3.16 ps). At 0 °C, between tt_n40C_1v80 and tt_025C_1v80, hd misses at 41 points. Every such point has an input slew of 0.73 ns or more, where a small delay is the difference of two large times. A quadratic through the three tt corners still misses at 23 points of hd ``cell_rise`` at 75 °C.
     - medium
     - Not changed in this release. The design interpolates linearly between the two nearest tt corners, and the stage figures at 75 °C hold 5 % on the held-out stages, whose input slews run from 0.02 to 0.8 ns. More tt temperatures in Toric's own tables would narrow each interval. Both misses stand in ``signoff/pending`` (``misses:temperature:inv_2-75C`` and ``misses:temperature:slow-input``).
     - ``tests/test_temperature.py::test_interpolated_entry_against_ngspice``: the middle grid point passes 1 % (+0.39 % delay, -0.46 % slew) and the point above is a listed miss.
   * - U6
     - The budget of a full rebuild (about 22,000 transients, 5 to 14 minutes on 8 cores) assumed grids of 8 by 8. Grids that hold 1.5 % between points at all five corners took 98,602 transients and 60 DC sessions in 939 s on 8 cores with an empty cache, and all 126 files at the nine corners of the ladder took 200,725 transients and 180 DC sessions in 3402 s on 8 workers.
     - medium
     - Each point's largest time step stays a fiftieth of the shorter of the input ramp and the output window, but never below a fiftieth of a 25th of the longer one, which cut the steps of the grid's far corners two to four times and moved no value by more than 0.03 % or 0.001 ps at the 32 points tried. Sessions hold 40 points, and cells run side by side on one pool. The rebuild still misses 10 minutes and stands in ``signoff/pending`` as ``misses:libs:rebuild-time``.
     - ``tests/test_characterize.py::test_max_step_follows_the_shorter_time_with_a_floor_from_the_longer``; the summary of ``make libs``.

Review of the third revision and nets written outside the project
------------------------------------------------------------------

A set of 36 nets written outside the project was run through ``toric stage`` at all five corners. Toric missed on two of them, which now stand in ``tests/fixtures/review/``. One reviewer then read the whole plan again. V3 and V5 belong to the ladder of tt corners (tt_000C_1v80, tt_050C_1v80, tt_075C_1v80 and tt_100C_1v80).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - V1
     - No driver model was checked against its own Liberty before use. Where even a step behind the surface is slower than the table, the fit keeps a ramp of zero and matches the delay alone, and nothing said so.
     - high
     - The model is checked once, at characterisation, before its fit is written: it must reproduce its own Liberty within 0.5 % in delay and slew into a lumped load at every point of the fit's grid and at the centre of every cell of it (X1, ``toric/stage/fitting.py``). A stage no longer checks its driver. The check of 1 % at the first and last load, at a stage's input slew, that this row first built is gone with the fits made per stage.
     - ``tests/test_fitting.py``: the limit just past and just inside on delay and slew, the worst of unequal misses in both orders, a model that gives no figure. ``make fits`` prints the worst miss of every cell and corner. The unconditional groups of mux2_1 S have no fit, because no stage can use a non-unate group without a side state.
   * - V2
     - hd buf_8 with a sink at 50 Ω and 5 fF and one behind 30 kΩ and 0.9 pF: uniform steps from 2,000, doubled four times, never settle, and the stage stops with an error.
     - high
     - The net is integrated by TR-BDF2 with local error control, steps that are powers of two of a least step, breakpoints at both corners of the input ramp and steps that grow while the waveforms are slow. The tolerance is tightened by four until every sink's delay and slew move by less than 0.05 % or 0.01 ps, and a net that has not settled after four tightenings is an error (``toric/stage/integrate.py``).
     - ``tests/test_integrator.py``: the tree of V2 (``tests/fixtures/solver/v2_two_sinks.toml``) settles in 164 steps from 0.67 ps to 5.5 ns and agrees with a Radau integration of the same net within 0.021 %; one RC section against its closed form at two tolerances; the settle rule either side of its limits; a net that keeps moving fails after four tightenings.
   * - V3
     - A stage at -20 °C at tt_025C_1v80 would use the 25 °C tables, and one at ss at another temperature a tt table.
     - medium
     - Tables chosen by process and supply and interpolated in temperature only among them, between the two nearest corners of the tt ladder (``toric/stage/models.py``). The stage figures between ladder corners are separate rows at tt_025C_1v80, ``stage_delay_error_between_pct`` and ``stage_slew_error_between_pct`` at -20 and 62.5 °C.
     - ``tests/test_temperature.py``: interpolation between ladder corners on synthetic tables off the grid in both axes, in the last interval and just inside each end of an interval; a temperature on a ladder corner takes that corner alone; ss at 25 °C and at -39.999 °C and ff at 100.001 °C refused, by ``toric stage`` and by the bench. Sign-off runs the two rows with the held-out stages, the slow-input set y01 to y28 among them.
   * - V4
     - hd inv_2 into 30 kΩ and 0.5 pF is above ``max_capacitance``, and a bracket that starts at the whole capacitance would fit the source outside the table, although Ceff is under 1 fF.
     - medium
     - The bracket ends at the smaller of the whole capacitance and the table's last load, and only a balance still unmet there is an error, naming the stage, ``max_capacitance`` and the net's whole capacitance.
     - ``tests/test_ceff.py``: the stage of that net (``tests/fixtures/solver/hd_inv_2_30k_500f.toml``) gives Ceff 0.346 fF and the flag ``max_capacitance 0.50372 > 0.2849 pF``; a balance unmet at the last load fails. ``tests/test_stage.py::test_lumped_ceff_at_the_end_of_the_load_axis`` puts a lumped net 0.11 % past the axis (an error) and 0.09 % past it (Ceff at the last load, within the balance's 0.1 %).
   * - V5
     - A ladder corner left out for one cell would widen its interpolation in temperature without a word.
     - medium
     - The bracketing pair among the corners whose file the cell has, a ladder temperature alone at weight 1, and a bracket wider than 25 °C, the ladder's widest interval, raised as a listed miss under the key ``toric:liberty:CELL/CORNER/present`` of each corner left out (``Models.parts_of``). The stage bench leaves such a stage out of its figures only while that key stands in ``signoff/pending``, and fails otherwise.
     - ``tests/test_verify_stage.py``: in a copy with hdll inv_2 left out at tt_075C_1v80, the stage computes at 50 °C from tt_050C_1v80 alone and is a listed miss at 62.5 and 75 °C; an unlisted key and a missing pending file fail. ``tests/test_temperature.py``: brackets past a missing corner at both ends of the ladder and past 125 °C, and a configuration whose corners lie 26 °C apart refused.
   * - W1
     - hdll clkbuf_4, A rising at 0.077 ns, into about 3.4 kΩ of poly and li and 8.7 fF: the sink slew is 7.7 % low at tt_025C_1v80.
     - high
     - Drivers with an inner stage get a model of their own output stage (U10).
     - ``tests/test_review_cases.py`` runs the case at every corner, and it now holds at all nine: at tt_025C_1v80 the sink slew is 58.74 ps against 60.34 ps (-2.64 %, 1.59 ps). The tune stages w01 to w24 (seed 60417) hold that class, and the held-out stages x01 to x40 were drawn for it once the model was final.
   * - W2
     - hd buf_8, A rising at 0.229 ns, through 10 kΩ of n-well into 32 fF and an li route: plain substitution of Ceff cycles and stops after 50 steps at tt_025C_1v80.
     - high
     - Ceff is the root of the charge balance on a bracket, found by a search that takes the substitution point, a secant or an Illinois step only strictly inside the bracket and bisects otherwise or when three steps have not halved it, so it cannot cycle (``toric/stage/ceff.py``).
     - ``tests/test_ceff.py``: a synthetic balance on which substitution cycles converges in three evaluations, and the review case computes at every corner (2.380 fF after six evaluations at tt_025C_1v80). ``tests/test_review_cases.py`` holds it to its gate reference at every corner, worst -2.45 % on delay at ss_n40C_1v44.
   * - W3
     - A deck that points SPICE_USERINIT_DIR at the kit's folder runs without ``ngbehavior=hsa``.
     - medium
     - Toric writes the setting into a ``.spiceinit`` of its own.
     - Built (U3).

Found while building the stage solver
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - U7
     - The first form of the adaptive integrator stepped over a two-stage cell's edge. hd buf_8, input falling at 10 ps, into a lumped 0.5 fF gave a delay of 927 ps where the source gives 68.7 ps, in 8 steps. The driver node holds almost no charge and follows the surface's transfer curve, which switches over a narrow band of the ramp, and the error estimate filtered through the step's matrix does not see it. The same cause left hdll buf_8 at ss_n40C_1v44 at its last load unsettled after four tightenings.
     - high
     - A step is also taken again shorter when any node moves by more than the cube root of the tolerance in shares of the swing, and grows only while it moves by less than half of that.
     - ``tests/test_integrator.py::test_lumped_two_stage_cell_against_a_fine_uniform_march`` holds both cases to a march of 200,000 uniform steps within 0.2 %.
   * - U8
     - The fit's lumped response ran 1000 uniform steps over the ramp and the output window. On hd buf_8 at a light load the output switches within about 0.3 % of the fitted ramp, so a few steps fell on the edge, and the fitted source into 0.5 fF gave a slew of 10.83 ps where the table holds 12.10 ps.
     - high
     - The fit's grid is refined across the edge until the 20 % to 80 % edge holds at least 64 samples, with BDF2 weights for the uneven steps and a backward Euler step where a step grows more than twofold. A fit whose edge already holds them gives exactly the values it gave before.
     - ``tests/test_integrator.py::test_lumped_two_stage_cell_against_a_fine_uniform_march`` holds the fitted source at 0.5 fF to the table within 0.2 % (it fails without the refinement); ``tests/test_source_fit.py`` holds the zero-load direct fit to a direct fit at 0.1 aF within 0.1 % on hd and hdll inv_2 and hd buf_8.
   * - U9
     - The nand2_1 pair joined the drivers, because ABC maps no design onto a library without a two-input NAND or AND gate.
     - medium
     - Both cells are characterised at every corner on one grid like the others (hd 15 by 21, hdll 15 by 16 points), and the generator draws sets of their own for them (tune v01 to v16, seed 51307, and held-out k01 to k08, seed 93722) beside the older sets, which stay byte for byte.
     - Sign-off's liberty, logic and arcs checks on the ten new files, and the held-out bench at every corner with k01 to k08. The first held-out seed (93716) drew a net equal to g33, which ``tests/test_stage_cases.py::test_sets_share_no_net`` refuses, and seeds 93717 to 93721 missed a set requirement, before any of them was run.

Found while building the model of drivers with an inner stage
-------------------------------------------------------------

buf_8, clkbuf_4 and mux2_1 drive their output from an inner node. Such a cell is modelled as its output stage: that stage's own DC current surface I(Vinner, Vout), measured in the kit's cell netlist with the inner node forced by a voltage source on its hierarchical name, the output's own capacitance and its capacitance to the inner node, from a small-signal run at 1 MHz averaged over three inner and seven output levels, and the inner node's waveform, which the arc transients of the characterisation measure at every grid point as the crossing times of 13 levels from 2 % to 98 %. The waveform of a stage is interpolated in input slew and load, carried on to both rails, and started and stretched so that the model reproduces the Liberty delay and slew at Ceff. The inner node's swing pushes its charge through the gate-drain capacitance into the output. The forms below were run on the 72 tune stages of two-stage drivers (48 of u01 to u80 and w01 to w24) at tt_025C_1v80 against the gate's reference, each figure the worst relative error among the 207 sinks above 2 ps.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 14 10

   * - Form
     - u delay
     - u slew
     - w delay
     - w slew
     - w misses
   * - Ramp through the whole cell's surface (the model before)
     - +2.50 %
     - -1.72 %
     - -2.67 %
     - +12.06 %
     - 18 of 52
   * - Output stage and inner waveform, no charge of its own
     - -0.64 %
     - -1.65 %
     - within 2 ps
     - within 2 ps
     - 0
   * - As above, with the output's own capacitance
     - -0.45 %
     - -0.85 %
     - -2.10 %
     - -4.78 %
     - 0
   * - As above, with the gate-drain charge of the inner node's swing (kept)
     - +0.61 %
     - -0.78 %
     - within 2 ps
     - within 2 ps
     - 0

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - U10
     - The ramp through the whole cell's surface missed on the light, resistive loads of two-stage drivers: on the tune stages w01 to w24 the sink slew of hd buf_8 w02 (input falling at 0.048 ns, 12.3 fF behind 1.3 and 3.0 kΩ) came out 12.06 % high, and 18 of 52 sinks missed 5 % or 2 ps.
     - high
     - The form with the output stage's own surface, its own capacitance and the gate-drain charge of the inner node's swing, which also carries the physics of finding V1. The inner data stands beside each Liberty file (``CELL.inner.csv`` and the stage's surface in ``CELL.stage.csv``), and the driver's netlist decides which model a cell takes (``toric/liberty/inner.py``, ``toric/stage/inner.py``).
     - ``tests/test_inner.py``: the model picked for each of the fourteen cells and ``nokit__inv_2`` refused; the data read back, missing, garbled and truncated; hd buf_8 at zero load and at its last load, at both ends of the input slew axis, within 0.061 % of its own Liberty with the new model and within 0.022 % with the whole cell's surface; three points off the grid against a direct ngspice run (two listed misses, where the Liberty between its points or the inner waveform's tail misses the test's 1 %). ``tests/test_playback.py`` plays every cell's data back in ngspice against its transistors.
   * - U11
     - With the gate-drain charge in the charge balance of Ceff, u01, u14 and w01 had no Ceff: behind 30 kΩ or 3.7 kΩ the dip that the charge causes held the net's charge below zero at the driver node's 50 %.
     - high
     - The balance integrates the net behind the same source without that charge, which arrives in a lumped load and in the net alike, while the fit and the waveforms keep it.
     - The three stages compute, and the tune stages of two-stage drivers hold at tt_025C_1v80 (above), ss_n40C_1v44 (worst -3.08 % slew, w01) and ff_100C_1v95 (worst -0.81 % slew, u05).

Review of the fourth revision
-----------------------------

The fourth revision fits each driver's source once, at characterisation, rather than at every stage, and runs many stages in one process. One reviewer read the whole plan again. X1 and X2 shaped the fit, and building it found U12 to U14 below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - X1
     - A fit grid equal to the Liberty's, checked at the centres of its cells within 0.5 %, fails where the table itself errs between its points, and fitting one point at a time would take hours.
     - high
     - The model is checked at every point of its fit grid and at the centre of every cell of it, within 0.5 %, before its fit is written; all points are fitted together as numpy arrays marched in lockstep. How the grid is made is in U12 and U14.
     - ``tests/test_fitting.py``; ``make fits`` prints the worst miss of every cell and corner. The benchmark of the whole fit is in the closing note of the issue that built it.
   * - X2
     - A fit file that carries the digests of the Liberty and drive files alone passes a changed ``CELL.stage.csv``.
     - high
     - The fit file carries the SHA-256 of every model file beside the Liberty and the version of the fit code, and a stage refuses a fit file that is missing, garbled, of another version or whose digests differ, naming it (``toric/stage/fitfile.py``).
     - ``tests/test_fitting.py``: a changed drive file, a changed ``CELL.stage.csv``, another version, a missing fit file, four garbled ones and one without the arc, each refused with the file named; three committed points against direct scalar fits within 0.05 %; one stage with the committed fit against direct fits at its own slew and every trial load within 0.5 %.
   * - X3
     - A JIT compiler would bring in a package outside the stack that the specification names.
     - medium
     - No JIT compiler. The speed comes from fitting once, vectorising and integrating less.
     - ``constraints.txt``, which ``make venv`` checks against what gets installed.
   * - X4
     - A wildcard ``toric:liberty`` row in the project's pending list would make a left-out corner a miss with neither cell nor error named.
     - high
     - The pending check refuses a ``toric:liberty`` row with a wildcard in its key, a key that is not ``CELL/CORNER/present`` or ``CORNER/present``, or a reason without a measured error in % or ps (``toric/verify/pending.py``).
     - ``tests/test_pending.py``: each wildcard character, a bare number, a unit without a number, rows in both orders, garbled rows.
   * - X5
     - A 10 µm by 10 µm MOS capacitor lies above the ``max_capacitance`` of every driver but buf_8.
     - high
     - The C-V tables run from 1 by 1 to 10 by 10 µm, and a net draws its device within its driver's ``max_capacitance``.
     - Not built yet (MOS capacitor).

Found while building the fit at characterisation
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - U12
     - The ramp's start and length interpolated bilinearly on the Liberty grid of a cell's own surface, split into k equal parts, missed the table by 34.4, 21.3 and 9.6 % at k = 1, 2 and 4 (hd inv_2 input rise at tt_025C_1v80, at the first load interval). A surface without charge of its own follows its transfer curve into no load, so the fitted ramp falls from 76.7 ps at zero load to 23.5 ps at 0.5 fF at a 10 ps input, on a scale of about 0.05 fF.
     - high
     - A surface without charge of its own responds to a ramp of r into C as r / C alone sets, so the fit file holds each arc's family of half time and slew over r / C, from one lockstep march of 30 points a decade, and a stage solves it for the ramp at its own input slew and trial load. Nothing is interpolated between grid points.
     - The check of every family's model, marched afresh at every Liberty point and cell centre: worst 0.02 % over the eight cells at nine corners. ``tests/test_fitting.py``: a family against direct scalar marches within 0.03 %; committed fits against direct fits.
   * - U13
     - Where the table's slew is no slower than the model's step, the fit kept a ramp of zero, while at the point beside it the ramp jumps to where the step's slew stops holding, about 280 ps on hd buf_8 at 0.12 ns and 0.16 pF. Bilinear interpolation across that jump put the delay 0.6 % off.
     - high
     - The fit aims 0.01 % past the step's slew there, so that the ramp ends where the step's slew stops holding and moves on smoothly into the points beside. The direct scalar fit does the same.
     - ``tests/test_net_method.py::test_fit_aims_just_past_a_step_slower_than_the_table``; ``tests/test_fitting.py::test_family_aims_just_past_a_step_as_slow_as_the_table``.
   * - U14
     - For a driver with an inner stage, the shift and stretch of its waveform interpolated on the Liberty grid split into k equal parts missed by 2.41, 1.41 and 0.60 % at k = 1, 2 and 4 (hdll buf_8 at tt_100C_1v80, slews of 15 to 84 ps at light loads): the error halves with each halving rather than falling four times, because the model's bilinear surfaces and piecewise-linear waveform put kinks into the fitted alignment. At k = 4 the model of hd or hdll buf_8 or mux2_1 missed 0.5 % at several corners.
     - high
     - The fit grid starts as the Liberty grid, and wherever a fit cell's centre misses 0.5 %, its intervals are halved, along the axis whose own edge misses by more than half as much (both where neither does), as the characteriser grows its grid, up to four halvings. Every one of the 54 inner-stage cells and corners then holds.
     - The summary of ``make fits``, with each cell's largest split and worst error; ``tests/test_fitting.py``: the halving rule on a grid.

Found after the fourth revision
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - U15
     - hd nand3_1, 1.5 ns input into 1 fF at -20 °C: +2.63 ps (+8.8 %), the 40 °C chord missing the bend.
     - high
     - Ladder corner tt_n20C_1v80; no interval over 25 °C.
     - ``tests/test_temperature_stages.py``; ``make temperature-check`` on all fourteen cells.
   * - U16
     - CI on two cores took 3956 s against 60 minutes after corner tt_n20C_1v80.
     - low
     - Reference, characteriser and playback transients halt once every measured node is past its last crossing.
     - ``tests/test_halt.py``; timed ``.ci/run``.
