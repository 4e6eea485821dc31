Nets and stage files
====================

A stage is a driver cell and the RC net that it drives. You describe it in two files. The net file is one SPICE subcircuit of SKY130 devices, the form that both Toric and ngspice read. The stage file is a short TOML file that names the net, the driver and its switching input, the input slew and the cell pin at each sink. At a temperature Toric turns the net into a linear network of resistors and capacitors, whose node 0 is the driver node, and adds the Liberty capacitance of each sink pin.

Writing a net
-------------

The first port of the subcircuit is the driver node and every other port is a sink node. Node names are not case sensitive and ground is ``0``. Comment lines (``*``), blank lines and ``+`` continuation lines may appear anywhere. A net file holds the subcircuit and nothing else, so it can be included in an ngspice deck as it stands.

.. list-table::
   :header-rows: 1
   :widths: 25 50 25

   * - Element
     - SPICE form
     - Widths (µm)
   * - p+ poly resistor
     - ``Xname a b 0 sky130_fd_pr__res_high_po w=1 l=10``
     - 0.35, 0.69, 1.0, 1.41, 2.85
   * - gate poly resistor
     - ``Xname a b sky130_fd_pr__res_generic_po w=0.33 l=5``
     - 0.33, 1.0
   * - n-well resistor
     - ``Rname a b rnwell w=2 l=40``
     - 1.0, 2.0
   * - li segment
     - ``Rname a b sky130_fd_pr__res_generic_l1 w=0.17 l=20``
     - 0.17, 0.5
   * - metal 1 segment
     - ``Rname a b sky130_fd_pr__res_generic_m1 w=0.14 l=30``
     - 0.14, 0.5
   * - MIM capacitor
     - ``Xname a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10``
     - any
   * - plain capacitor
     - ``Cname a b 3.47f``
     - none

A resistor joins two nodes of the net, never ground. The third terminal of a p+ poly resistor is its body and must be ``0``. Either terminal of a capacitor may be ``0``. A capacitor value may carry one of the SPICE suffixes f, p, n, u and m. The width of every resistor must be one of the widths that its film table holds, because the table at that width already accounts for how far the drawn width differs from the effective one. The length is free.

An li or metal 1 segment is written as its resistor and a plain capacitor from its node to ground, with the value that the wire table gives for that width and length (a 0.17 µm by 20 µm li segment holds 3.47 fF). Write the capacitor yourself rather than instantiating ``mcl1f`` or ``mcm1f``, because sign-off drops every kit include from a deck that it runs and those models need a kit file that the combined models lack.

The 2 kΩ poly resistor (``sky130_fd_pr__res_xhigh_po``) is kept out of nets, because its resistance moves by about 10 % with its voltage and a linear network cannot follow it. A MOS capacitor (``sky130_fd_pr__nfet_01v8`` and the other MOS devices) is not accepted yet. It comes with use case 3 (the MOS capacitor).

Geometries are plain numbers in µm
----------------------------------

Write every ``w`` and ``l`` as a plain number in µm (``w=0.17 l=20``), never with a suffix or unit (``w=0.17u``, ``l=20um``). The combined SKY130 models set ``.option scale=1.0u``, so ngspice multiplies every geometry by 1e-6 itself, and a ``u`` suffix is scaled twice with no warning. A 0.17 µm by 20 µm li segment then reads 0.0145 Ω instead of 1315.5 Ω. An n-well resistor hides the mistake, because its value depends only on l/w. Toric refuses any geometry with a suffix (finding T6 of "Design review findings").

Writing a stage
---------------

.. code-block:: toml

   net = "t01.sp"                     # relative to this file
   driver = "sky130_fd_sc_hd__inv_2"
   input = "A"
   edge = "rise"                      # input edge
   slew_ns = 0.12                     # 20 % to 80 %
   sides = {}

   [sinks]
   s1 = "sky130_fd_sc_hd__inv_2/A"
   s2 = "sky130_fd_sc_hdll__inv_2/A"

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Key
     - Required
     - Meaning
   * - ``net``
     - yes
     - the net file, relative to the stage file
   * - ``driver``
     - yes
     - the driver's full cell name, of sky130_fd_sc_hd or sky130_fd_sc_hdll
   * - ``input``
     - yes
     - the switching input pin of the driver
   * - ``edge``
     - yes
     - the input edge, ``rise`` or ``fall``
   * - ``slew_ns``
     - yes
     - the input slew in ns, 20 % to 80 %, greater than zero
   * - ``sides``
     - no
     - each side pin of the driver and its state, 0 or 1. Leave it out or empty for a cell with one input.
   * - ``[sinks]``
     - yes
     - each sink node of the net and the cell input that loads it, as ``"CELL/PIN"``

Every port of the net other than the driver port must have exactly one sink, and a stage needs at least one. The stage takes the name of its file without the extension (``t01.toml`` is the stage ``t01``).

Values at temperature
---------------------

Toric builds the network at any temperature from -40 to 125 °C, from the film tables of the corner's process (described in "Toric", section "Film tables"). Values between the 5 °C grid points are interpolated linearly. Outside that range a table is never clamped: ``toric stage`` takes each film, wire and MIM value from a direct ngspice run at that temperature and marks the stage as an extrapolation of the models.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Element
     - Value at temperature T
   * - p+ poly, gate poly, n-well, li and metal 1 resistors
     - R = Rs(T) · l/w + Rend(T) from the film table of that device and width, with half of the strip's stray capacitance at each end as a capacitor to ground. Only p+ poly has stray capacitance and end resistance in the kit's models, so the others are plain resistors.
   * - MIM capacitor
     - the MIM table's area, edge and constant terms at T for w by l, between its two nodes
   * - plain capacitor
     - the value as written, at every temperature
   * - sink
     - the sink pin's ``rise_capacitance`` or ``fall_capacitance`` in the corner's Liberty, for the edge on the net (the driver's output edge), as a capacitor to ground

Meshes are allowed, because the network is solved by modified nodal analysis, not by walking a tree. Every node must have a DC path through resistors to the driver node.

Errors
------

Toric reads a net or stage completely before it computes anything and writes nothing when a file fails. A net error starts with the file and line of the fault (line 0 when the file is missing). A stage error names the stage file and, where it can be found, the line and key. An error in the net of a stage quotes the net's own message.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Fault
     - Where it is caught
   * - missing file, text that is not UTF-8, control characters, garbled TOML
     - net or stage file
   * - no ``.subckt``, no ``.ends``, a second subcircuit, an element or a dot line outside the subcircuit
     - net file
   * - a line of another form, an unknown model or subcircuit, ``res_xhigh_po``, a MOS device, a ``C`` line with a kit model, a plain resistor
     - net file
   * - a geometry with a suffix or unit, a missing ``w`` or ``l``, a parameter other than ``w`` and ``l``, a value, width or length that is not positive, a width that is not in the film table
     - net file
   * - a resistor terminal at ground, a body terminal other than ``0``, both terminals on one node, a port listed twice, ground as a port, a port on no element, an element name given twice, a node named ``gnd``
     - net file
   * - a node with no DC path through resistors to the driver node
     - when the network is built, naming the node and the line of an element on it
   * - an unknown or missing key, an edge other than rise or fall, a slew that is not a positive number, a side state other than 0 or 1
     - stage file
   * - a sink not written ``"CELL/PIN"``, a sink node that is not a port of the net, a sink on the driver node, a port with no sink, a cell name that is not of sky130_fd_sc_hd or sky130_fd_sc_hdll
     - stage file
   * - a temperature outside -40 to 125 °C with no build folder for direct runs, a process with no film tables, a sink cell or pin with no Liberty at a corner used
     - when the network is built
   * - a temperature other than the corner's own at ss_n40C_1v44 or ff_100C_1v95, tables of the two tt corners on different grids, a cell whose file is missing at a ladder corner so that its bracket would span more than 25 °C (the message names the pending row ``toric:liberty:CELL/CORNER/present`` under which the stage is a listed miss)
     - when the driver's models are read

Running a stage
---------------

.. code-block:: console

   $ .venv/bin/toric stage examples/poly_fanout.toml --corner tt_025C_1v80
   $ .venv/bin/toric stage tests/cases/tune/t*.toml --corner tt_025C_1v80 --check --jobs 4
   $ .venv/bin/toric stage examples/poly_fanout.toml --corner tt_025C_1v80 --temp 62.5 --check

``toric stage`` computes each stage at the corner's temperature with the corner's Liberty (``libs/CORNER/CELL.lib``), the driver's model data and source fit beside it (``CELL.drive.csv`` or, for a driver with an inner stage, ``CELL.inner.csv`` and ``CELL.stage.csv``, and ``CELL.fit.csv``) and the film tables of the corner's process. With ``--temp`` it runs at another temperature. Driver tables are chosen by process and supply, and at tt and 1.80 V the ladder of corners at -40, -20, 0, 25, 50, 75, 100 and 125 °C holds them in temperature. A temperature on a ladder corner takes that corner alone. Between two ladder corners the driver's tables, its model data, its source fits and the sinks' pin capacitances are interpolated linearly between the two that bracket it, among the corners whose files the cell has, and outside -40 to 125 °C the nearest two are extended. The line "driver tables" names the corners and weights used. At ss_n40C_1v44 and ff_100C_1v95 a stage runs at the corner's own temperature only. For each stage it prints the pi model of the net, the effective capacitance and the source, then one row per sink. Many stage files given at once are computed in one process, which reads each model file once.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Column
     - Meaning
   * - ``toric d``, ``toric s``
     - Toric's delay (input 50 % to sink 50 %) and slew (20 % to 80 %), in ps
   * - ``2pole d``, ``2pole s``
     - the Liberty ramp at Ceff fed through a two-pole fit of the sink's moments m1 to m3, or through one pole and a zero where the two-pole fit is unstable (the row says ``one-pole``)
   * - ``d2m d``, ``d2m s``
     - the Liberty delay at Ceff plus the D2M wire delay, and the Liberty slew combined with a step slew of ln 4 times the impulse response's spread
   * - ``elmore d``, ``elmore s``
     - the Liberty delay at Ceff plus the Elmore delay, and the Liberty slew combined with a step slew of ln 4 times the Elmore delay
   * - ``spice d``, ``spice s``, ``err d %``, ``err s %``
     - with ``--check``, the gate's reference (the driver's transistor netlist driving the net, each sink as its Liberty pin capacitance for its edge) and Toric's error against it
   * - ``cells d``, ``cells s``, ``err d %``
     - with ``--check``, a second reference with the real sink cells, each driving 5 fF, and Toric's delay error against it; it is reported and not gated

Toric's own figure comes from these steps:

#. The moments y1 to y3 of the driving point and m1 to m3 of every node, from one sparse factorisation of the network's conductance matrix, with each sink at its Liberty pin capacitance for its edge.
#. The pi model of O'Brien and Savarino from y1 to y3, its capacitors named near and far, which the stage line prints.
#. The driver as a ramp on its input side that drives the cell's own output current surface I(Vin, Vout), measured by ``toric characterize`` in DC. The ramp's start and length reproduce the Liberty delay and slew of the arc at the stage's input slew and at a lumped load.
#. A driver whose output transistors are driven by an inner node (buf_8, clkbuf_4 and mux2_1) is modelled as its output stage instead. Its surface I(Vinner, Vout) is measured in the kit's cell netlist with the inner node forced, and the output's own capacitance and its capacitance to the inner node come from a small-signal run. The inner node's waveform is the one that the characterisation's transient of that arc measures at the grid's input slews and loads, interpolated at the stage's input slew and the trial load, and it is shifted and stretched so that the model reproduces the Liberty delay and slew. The output's own capacitance sits at the driver node, and the inner node's swing pushes its charge through the gate-drain capacitance into the output.
#. The source is fitted once per cell and corner, at characterisation, and kept beside the Liberty in ``CELL.fit.csv`` (see Source fits below). A stage reads it, and never fits or checks its driver itself.
#. Ceff by charge matching (Dartu, Menezes and Pileggi) into the whole net: the source is fitted at a trial Ceff, the net is integrated to the driver node's 50 %, and the charge delivered by then over half the swing is compared with the trial. The driver's own capacitance is left out of that charge, and so is the gate-drain charge of an inner node's swing, which arrives in a lumped load and in the net alike and behind a large resistor can hold the net's charge below zero at the driver node's 50 %. Ceff is the root of that balance on a bracket from zero to the smaller of the net's whole capacitance and the table's last load. The search takes the substitution point, a secant or an Illinois step when it lies strictly inside the bracket, and bisects otherwise or when three steps have not halved the bracket, so it cannot cycle. It stops when the balance is met to 0.1 % or the bracket has closed to 0.1 %, and fails after 50 evaluations. A balance still unmet at the table's last load is an error that names the stage, ``max_capacitance`` and the net's whole capacitance. A net above ``max_capacitance`` whose Ceff lies inside the table is computed and flagged. A net with no resistance is a lumped capacitor, and Ceff is its whole capacitance.
#. Every node's waveform from that source driving the whole net, integrated in time by TR-BDF2 with local error control. The steps are powers of two of a least step, land on both corners of the input ramp, and grow while the waveforms are slow. A step is taken again shorter when its local error is above the tolerance or when any node moves by more than the cube root of the tolerance (in shares of the swing), because a driver node without capacitance follows the surface's transfer curve, which the error estimate cannot see. Crossings are read on a quadratic through the nearest three samples. The tolerance starts at 1e-3 of the swing and is tightened by four until every sink's delay and slew move by less than 0.05 % of their value or 0.01 ps, whichever is larger, and a stage that has not settled after four tightenings is an error that names the sink and the figure.

Source fits
-----------

``toric characterize`` ends by fitting every arc's source to the tables it has just written, and ``toric fit`` (``make fits``) does the same from the committed files without ngspice. Both write ``CELL.fit.csv`` beside each Liberty file. The header names the command, the version of the fit code, the split of the grid and the SHA-256 of every model file beside the Liberty (``CELL.lib``, ``CELL.drive.csv``, and ``CELL.stage.csv`` and ``CELL.inner.csv`` where the cell has them). A stage refuses a fit file that is missing or garbled, or whose version or any digest differs, and names the file. A fit file whose cell has a changed model file is stale, so rerun ``toric fit``.

Every fit marches many lumped loads at once as numpy arrays, all in one lockstep of 4000 uniform steps (backward Euler on the first, BDF2 after) with the input ramp's end on each load's grid, and marches again with four times the steps any load whose 20 % to 80 % edge holds fewer than 64 samples.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Driver
     - What the fit file holds, and how a stage takes it
   * - The cell's own surface
     - A family per arc: the half time and the 20 % to 80 % time of the model's response into a lumped load, per farad of load, over the ramp's length per farad, 30 points a decade from a step up past the table's slowest edge. A surface without charge of its own responds to a ramp of r into C as r / C alone sets, so one march serves every point. A stage solves the family's monotone cubic for the ramp that gives the table's slew at its own input slew and trial load, and starts the ramp so that the table's delay follows. At zero load the node follows the surface's transfer curve, and the ramp is scaled through it.
   * - An inner stage
     - The inner waveform's shift (of its start) and stretch (of its length) on a fit grid, fitted at every point by a secant kept inside a bracket, first on coarse marches of 1000 steps and then on full marches. The fit grid starts as the Liberty grid. Wherever a fit cell's centre misses, its intervals are halved, along the axis whose own edge misses by more than half as much (both where neither does), and the new points are fitted, up to four halvings of a Liberty interval. A stage interpolates shift and stretch bilinearly at its input slew and trial load.

The response's slew stays at a step's while the ramp ends before the output reaches 20 %, so where the table's slew is no slower than that, the fit aims 0.1 % past the step's slew. The ramp then ends where the step's slew stops holding, and moves on smoothly into the points beside.

Before a fit is written, the model must reproduce the Liberty, interpolated bilinearly as OpenSTA reads it, within 0.5 % in delay and slew into a lumped load at every point of its grid and at the centre of every cell of it. The model is marched afresh there, not read from the family or the fit. A delay is judged against the larger of itself and the table's slew, because a slow input can bring a delay near zero. A cell whose model still misses after four halvings at a corner is left out there: ``toric fit`` writes no fit file and ``toric characterize`` removes that corner's files of the cell, and both name the point and its error. The summary gives each cell's largest split of a Liberty interval, its worst error and its fit time. Between ladder corners a stage weights the two corners' fits as it weights their tables: the family's starts and ramps, or the shift and stretch.

An input slew outside the driver's table is an error that names the stage, never an extrapolation. A total capacitance above the driver's ``max_capacitance`` and a sink slew above the sink library's ``default_max_transition`` are computed and flagged in the row, as OpenSTA flags them.

``make run`` characterises the inv_2 pair and then runs the example stage with ``--check``.
