Design review of the plan
=========================

The plan was reviewed once before any design work. This table keeps the
eleven findings, the change each one brought, and the test or run that covers
it. A covering test that belongs to a later step of the order of work is
marked as not yet run. The last column says what the current sign-off run
(``make test``) exercises. The figures of the runs named here are in
``doc/benches.rst``.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 1 mA and 125 C the supply rejection at 100 Hz reaches only 48 dB to
       49 dB, because the OTA output is referred to ground while the pass gate
       has to follow the input rail. Shorter mirror devices lower it further.
     - Serious
     - The loop model computes the rejection and the optimiser holds it at
       its worst corner. The preferred scheme lets the OTA output follow the
       input rail at low frequency.
     - The psrr bench at all five corners, run now on the schematic, where
       the row is met. Not yet run after extraction (step 7), and the
       loop-model test within 2 dB of ngspice is not yet written (step 5).
   * - R2
     - At 10 mA with 10 mOhm of ESR the planned R-C pairs leave almost no
       phase margin. A pair into a diode node adds at most 9 degrees, and a
       lag pair at the OTA output buys margin only by losing rejection.
     - Serious
     - The compensation is chosen by a study at transistor level before the
       error amplifier is sized. The chosen lag pair at EO returns to VIN
       through MZ, whose resistance follows the load (``doc/compensation.rst``).
     - The stb and psrr benches at every corner, run now on the schematic,
       where the pm and psrr_100hz rows are met, and ``nitsize study`` with
       its candidate table.
   * - R3
     - Without the floor current the pass-gate pole at no load sits at 2 kHz
       to 7 kHz and costs only 11 to 20 degrees, so the planned fault may not
       fail the margin row.
     - Serious
     - The copy without MF is simulated at every load, ESR and corner. The
       fault entry names the item that really fails, or it stays listed as
       unmet with its figures. The design keeps its margin.
     - The no_floor fault, run in the signoff run at commit ae903e5. It
       passes the pm and undershoot rows and is caught by the settle row at
       ff_hot with no load.
   * - R4
     - A blanket pending row for the specification hides a met row that
       regresses, such as a quiescent current of 5.1 uA after a change to the
       divider.
     - Serious
     - The pending list names every item. ``nitsize size`` exits non-zero
       and writes nothing on an infeasible or garbled specification.
     - ``signoff lock`` in every CI run, which is run now, and
       ``tests/test_optimiser.py``, run now, where a garbled specification, a
       missing table and an infeasible specification each end ``nitsize
       size`` with status 2 and an empty output folder.
   * - R5
     - Moving one input-pair finger by one slot shifts its centroid by about
       0.17 um, below the router grid that the check once used as tolerance.
     - Serious
     - Centroids are compared to one database unit, and the planted fault is
       a one-slot move.
     - Tests of the layout check and the off_centroid fault. Not yet run,
       step 6.
   * - R6
     - The quarter-width fault patched the generated sizing file, so a
       rebuild restored the pass device and the fault went unseen.
     - Minor
     - The fault patches the finger width of MP and MS together in
       ``designs/ldo/design.toml``, which the netlist and layout generators
       read. A patch of the finger count would be refused by the design
       reader, which holds MP at 400 times MS's fingers.
     - The pass_quarter fault, run now, caught by the dropout row on the
       schematic at ss_cold.
   * - R7
     - Without parasitics = "rc" the rows would be judged without wiring
       resistance. The requirements spoke of KLayout LVS while the sign-off
       uses Magic and netgen.
     - Minor
     - Every drawn cell sets parasitics = "rc". The README names Magic as
       the extractor and signoff's lvs as the only LVS.
     - ``tests/test_signoff_config.py``, run now. The dropout row after
       extraction is not yet run.
   * - R8
     - The Monte Carlo rows left out the ss_hot and ff_cold corners, where
       the accuracy rows also bind.
     - Minor
     - The locked rows sample all five corners, 40 samples at each corner
       and rail.
     - The vout_min_mc and vout_max_mc rows, run now on the schematic.
   * - R9
     - The phase-margin budget used a gate capacitance and a pass-gate pole
       that were wrong, and the best R-C pair reached 43.7 degrees at the
       typical corner.
     - Serious
     - The plan's figures are corrected, and the study closes the loop model
       with the kit's gate capacitance at each load.
     - The stb bench at all five corners, run now on the schematic, and the
       probe's tests against closed-form margins. The loop-model test against
       a hand-computed margin is not yet written (step 5).
   * - R10
     - The locked table implies about 610 bench runs, which would take CI
       past its budget on two cores.
     - Serious
     - The benches are written short. The dc bench takes eleven load points
       in one run, and the pass array has wide straps so that its extracted
       mesh stays small.
     - The stage times of the sign-off run in the README, measured now for
       every bench on the schematic. The extracted block is not timed yet.
   * - R11
     - The area objective left the compensation capacitors out, so the
       optimiser could buy margin with free capacitance.
     - Minor
     - The objective adds capacitor area at 1.5 fF/um2 and resistor area,
       each reported apart.
     - A sizing test against the bounding box of the drawn error amplifier.
       Not yet run, step 5.

Review of steps 2 to 4
----------------------

One reader checked the plan of the benches, the compensation study and the
gm/ID tables before that work began. Its five serious findings follow, with
the test or run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 32 32 30

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - S1
     - A settling figure taken against the level before a load step reads
       PG's new level as ringing left over, a single 30 us window cuts the
       no-load response off before its first peak, and a 1 uA step moves
       VOUT by less than ngspice's default tolerance.
     - The load steps up and back, the figure is judged against the starting
       level, each load gets a window of ten periods of its own crossover,
       and the tolerances are set far below the smallest excursion.
     - The settle row at every load and corner, run now on the schematic,
       and ``tests/test_settle.py``.
   * - S2
     - A probe case that misreads 44 degrees as 46 is listed as a miss, while
       the pm row goes on trusting the probe.
     - While any probe case is listed as a miss, the pm and pm_pg rows stay
       pending. The probe is held to 0.5 degree, so 44 and 46 separate.
     - ``tests/test_loopgain.py``, run now. No probe case is listed as a
       miss.
   * - S3
     - The quarter-width fault patched MP's finger count, which the design
       reader refuses, so the build failed and the fault counted as not
       caught.
     - The patch shrinks the finger width of MP and MS together.
     - The pass_quarter fault, run now and caught (see R6).
   * - S4
     - A no_floor entry that names a load and a corner matches no item,
       because a spec item is a whole row.
     - One fault entry a row, naming a row that passes without the fault.
       The load and corner where it breaks go into the study's document.
     - The no_floor fault, whose entry names the settle row, caught in the
       signoff run at commit ae903e5. The load and corner where it breaks
       are in ``doc/compensation.rst``.
   * - S5
     - With the study at transistor level, no step built the loop model, so
       the optimiser's margin and rejection constraints had no source.
     - The order of work runs the study in step 3, the tables in step 4 and
       the loop model with the optimiser in step 5.
     - ``tests/test_models.py``, run now. It holds the loop model to the
       study's candidates at every load at tt and at the least margin over
       the corners. Every case passes, the margin within 1.8 degrees, the
       crossover within 6.6 % and the rejection within 0.8 dB
       (``doc/models.rst``).

The same reader made lesser points on the tables. They start at each
device's minimum length (0.40 um for the pMOS), step VGS by 10 mV, are
tested between grid nodes, and depend only on the sweep code, the kit's
model files and the locked corners, so that a fault's build does not sweep
them again. ``nitsize tables`` and its Makefile rule follow all four, and
``tests/test_lookup.py`` places every coordinate of its cases between nodes.
The fault builds of the sign-off run at commit 1238f74 logged no sweep.

Second reading of the plan
--------------------------

A second reading of the plan and the specification found one case that
holds for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 32 32 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - C1
     - A scheme that grows the OTA's output branches with the MS current
       closes a loop from PG through MS into EO and back to PG, which touches
       neither VOUT nor VSENSE. If that loop is unstable on its own, the
       probed loop gain can still show a sound margin, and a load step that
       reports only the undershoot lets an oscillating regulator pass.
     - The settle row shows the regulator at rest after a small load step at
       every load and corner. A scheme that feeds MS current back into the
       error amplifier also gets an stb run probed at PG and its row pm_pg.
     - The settle row, run now on the schematic. The chosen scheme feeds no
       MS current back, so it has no pm_pg row. The study's candidate
       ``adaptive_tail``, which does, shows the hazard.

Review of the chosen compensation
---------------------------------

Before the chosen lag pair was built out, one fresh reader checked it
against the specification and the plan, looking for faults between the
parts, and ran its suspicions in ngspice on the schematic. No row of the
specification fails at any point it ran. Its findings follow with the
failing case and what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - K1
     - VIN falls from 3.6 V to 1.6 V and returns in 6 us edges at ff_hot.
       In dropout MZ is fully on, and on recovery EO must climb about 3 V,
       which pushes Z above VIN. MZ then conducts with Z as its source, RZ
       takes about 0.3 uA of the OTA's 0.8 uA, and VOUT peaks at 1.868 V at
       no load and at 100 uA, above the 1.836 V of the output window, for
       about 20 ms. Without CZ the peak is 1.833 V.
     - No row of the specification starts below dropout, so none fails.
       A smaller CZ with a larger RZ, or a slewing boost at EO, would lower
       the peak.
     - The recovery bench and the project's stretch row recovery, run now
       and missed (1.868 V at ff_hot, 100 uA). The miss is listed in
       ``signoff/pending`` as ``nitsize:misses:recovery``.
   * - K2
     - MZ is in weak inversion, so after a large load step it passes only
       10 nA to 50 nA and CZ recharges slowly. The output rests on a shelf
       7.3 mV deep at tt and 14.4 mV at ff_hot for about 20 us, and up to
       95 us when a step follows a recent release.
     - The shelf is described in ``doc/compensation.rst``. The undershoot
       row is met with it.
     - The load_step bench, run now. Repeated pulses are not benched.
   * - K3
     - The guide said that MZ closes no loop. Once Z is displaced, a loop
       from PG through MZ, Z, CZ and EO back to PG exists. Probed at PG in
       such states it read 85 to 115 degrees, and at rest 66.5 against the
       stb bench's 66.3 degrees at tt, 1 mA.
     - The guides now say that the claim holds at rest only.
     - The reviewer's PG probe, run once outside CI. No row pm_pg, since
       the scheme feeds no MS current back.
   * - K4
     - The least margin lies between the grid's loads and corners: 49.5 deg
       at ff_hot near 2 mA, 48.6 deg with slow transistors and fast rhigh at
       125 C, and 47.7 deg with a 3-sigma threshold shift of MZ. RZ reads
       2.32 MOhm at tt in the kit and spans 1.38 MOhm to 3.37 MOhm.
     - The pm row holds at every point of its grid. The values are in
       ``doc/compensation.rst``, and the comments give RZ's kit value.
     - The stb bench on the locked grid, run now. The Monte Carlo of the
       margin is step 8.
   * - K5
     - The settle row reads 9.1 % at 5 uA at ss_cold and ss_hot, against
       7.0 % at the grid's 10 uA. The figure is the monotonic tail of the
       lag pair, with a time constant near 0.4 ms, not ringing.
     - The row keeps its limit and grid. The margin is named in
       ``doc/compensation.rst``.
     - The settle row, run now on its grid.
   * - K6
     - CZ's bottom plate has about 16 fF to the substrate that the
       schematic leaves out, which costs about 4 degrees at tt, 10 uA and at
       ss_cold, 10 mA. The port VSENSE of ldo_ea no longer reaches a device.
     - The bottom plate stays on Z and nothing but a VIN or VSS shield goes
       under CZ. VSENSE leaves the port list of ldo_ea, since no device of
       the chosen error amplifier senses it.
     - ``templates/ldo_ea.spice.j2`` and ``signoff/ldo.toml`` drop VSENSE
       from ldo_ea, run now in the signoff run. The study's candidates whose
       error amplifier senses VSENSE keep it through an ``ldo.spice.j2`` of
       their own. In the layout CZ's bottom plate on Metal5 is Z, which
       signoff's LVS confirms with the top plate first, and
       ``tests/test_error_amplifier.py`` finds no metal of Metal1 to Metal4
       under CZ.

Review of steps 5 to 8
----------------------

One reader checked the plan of the loop model, the optimiser, the error
amplifier's layout and the whole block before that work began. It was given
the margins of the hand sizing at the five corners, at one crossing outside
them and under mismatch. Its five serious findings follow. The loop model,
the agreement check and the optimiser answer T1, T2 and T3, and T4 in part.
The rest belong to the layout and the extracted block.

.. list-table::
   :header-rows: 1
   :widths: 6 32 32 30

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - T1
     - The hand sizing reads 51.0 degrees at the five corners but 45.6
       degrees with slow transistors, best-case passives, 125 C and 3.6 V.
       An optimiser that sizes to the five corners alone can leave a
       winner that fails at such a crossing, which CI never runs.
     - The loop model takes any of the tables' five process and temperature
       points with any resistor and capacitor corner and either rail, 90
       crossings in all. The optimiser takes its constraints over all of
       them, with a guard band for the model's error and the mismatch
       spread, and the stb bench runs at the worst crossing with 40
       mismatch samples before a sizing is committed.
     - ``tests/test_models.py``, run now. The model reads 45.9 degrees at
       that crossing against the study's 45.6, and solves all 90 crossings
       at 1 mA. ``nitsize size`` takes every constraint at 41 crossings,
       the five corners and every combination of the passive extremes and
       rails, with a phase-margin guard band of 1.8 degrees for the model's
       error and the spread of the threshold shifts for mismatch
       (``doc/sizing.rst``, ``tests/test_optimiser.py``,
       ``tests/test_shifts.py``). The stb bench runs at the committed
       sizing's worst crossing with 40 mismatch samples, with
       ``signoff/worst_crossing.toml``.
   * - T2
     - MZ carries no DC current, so the lookup, which divides by the drain
       current, cannot give its conductance at zero drain voltage. ID/VDS at
       the first VDS node reads about 0.44 of it, and the per-width
       conductance of the tables' 5 um finger reads 12 % to 37 % low for
       MZ's 0.6 um finger.
     - The sweep stores the channel conductance at zero drain voltage over
       finger width, length, VSB and VGS, outside the main grid. The model
       reads it at MZ's own finger width.
     - ``tests/test_lookup.py``, run now, which holds the lookup at MZ's
       bias to fresh operating points within 0.47 % at 0.6 um and 0.8 um,
       and the agreement row agreement_mz (``doc/models.rst``).
   * - T3
     - The settle deck fixes one crossover a load. Once the optimiser
       changes CZ, MZ and RZ, a higher crossover can leave the excursion
       below the reader's floor, and a lower one makes a sound loop read as
       ringing.
     - The settle bench's crossover table follows the sizing, generated
       from the loop model's lowest predicted crossover over the corners
       divided by 1.25, or measured in the same deck.
     - ``benches/settle_crossovers.inc``, which ``nitsize size`` writes
       with the sizing and signoff's rebuilt check compares with the one
       that ``make test`` searches again.
       The settle row of the committed sizing runs in ``signoff run``.
   * - T4
     - ML1, ML2, MT, MBD, MND and MNO are one finger each, so they cannot
       share a centroid, the layout check fails on the clean design, and the
       off_centroid fault cannot count as caught.
     - The optimiser sizes every matched group as an even number of one unit
       finger, at least two, and the ratio-4 devices in multiples of it,
       and takes area and predictions after this rounding.
     - ``nitsize size`` rounds every matched group to an even number of
       one unit finger before it judges a trial (``doc/sizing.rst``), and
       ``tests/test_optimiser.py`` holds the committed sizing file to it.
       ldo_ea is drawn with every group in common centroid, and the layout
       check's rows ``centroid_offset``, ``group_dummies`` and
       ``group_rings`` run on it in the signoff run (``doc/layout.rst``).
   * - T5
     - The settle bench already takes most of the benches' CPU time on the
       schematic, and a transient on the extracted pass array costs about
       28 times the schematic's, so the extracted settle row would overrun
       CI and its longest run the 30-minute limit of one run.
     - Every bench, fault and the sizing rerun is timed with the extracted
       cells in place before the whole block is signed off, and the block
       is signed off on a reduced extraction held to Magic's full one by
       tests. A cut in cost never drops a load or a corner.
     - ``python -m nitsize.times`` timed every bench at the five corners
       on the schematic, on Magic's full netlists of the three drawn cells
       and on the reduced ones, two runs at a time, on the tree of commit
       a5835bc (README, section Sign-off run times). The reduced block's
       benches fit the plan's 20 minutes on two cores with the short
       comparison (``doc/extraction.rst``). The faults' rows run on the
       schematic until ldo is drawn, so their times on the extracted
       netlists belong to step 10.


Review of steps 8 to 10
-----------------------

After the drawn error amplifier missed the pm row inside the block, and the
committed sizing missed it under mismatch at light load, one reader checked
the plan for closing the sizing with the layout, the mismatch in the margin
constraint, the reduced extraction and the whole block, before that work
began. Its five serious findings follow. The loop model after extraction
and the threshold shifts answer U5 and the first half of U4, the reduced
extraction and the routed block U2 and U3, and the sizing in rounds U1.

.. list-table::
   :header-rows: 1
   :widths: 6 32 32 30

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - U1
     - Rounds that stop once no entry of the parasitic table moves by more
       than a set share can end on a winner that misses its own constraints
       with its own drawn table, since the margin loses more than a degree
       a femtofarad on EO. Two sizings can also select each other through
       their tables until the rounds run out.
     - Each round sizes against the largest value of each entry over every
       table seen so far, and the rounds stop when the winner meets every
       constraint with its own drawn table. Both tables are committed, the
       drawn one compared by signoff's rebuilt check.
     - ``nitsize/rounds.py`` with ``tests/test_rounds.py``, which hold the
       largest entries in both orders, the junctions scaled to the last
       size, the entries that still move just past their bounds and the
       worst crossing's configuration. The rounds ran outside CI
       (``doc/sizing.rst``, section The rounds against the drawn cell) and
       found no winner, so only the drawn table is committed, compared by
       signoff's rebuilt check with the one that ``make test`` draws and
       extracts. The judgement with its own table is the strict xfail
       ``test_committed_sizing_meets_every_point_with_its_drawn_table``,
       listed as nitsize:misses:sizing_drawn.
   * - U2
     - signoff plants a fault in a copy with its build folder, so a reduced
       netlist made outside make keeps the main run's circuit, and
       pass_quarter would be judged on the pass array of full width.
     - One make target draws each cell, runs ``signoff extract`` and the
       reduction, with the GDS and the extracted netlist as prerequisites.
     - ``make reduced``, which ``make`` runs, extracts and reduces each
       drawn cell and the whole block by relative path (``Makefile``, held
       by ``tests/test_signoff_config.py``). In the faults run of commit
       a5835bc the copy of pass_quarter extracted and reduced its own pass
       array of 2.5 um fingers (402 devices to 147, its ``build.log``). In
       ``make signoff`` on the tree of commit 3e6e882, with the block drawn,
       pass_quarter and no_floor built with ``make`` and were caught after
       extraction by spec:dropout and spec:settle. open_divider builds with
       ``make layout``, since ``signoff extract`` refuses a layout that
       does not match its schematic (README).
   * - U3
     - Joining nodes across resistors below a threshold is transitive, so a
       long route of small resistors vanishes whole, about 50 mV of dropout
       at 10 mA that no check sees.
     - The reduction keeps the DC resistance between every pair of ports
       and device terminals, and a short comparison with Magic's full
       netlist runs in CI on every build.
     - ``nitsize reduce`` joins only terminals within 5 % of one
       potential, so a route's resistance to the ports stays, with
       ``tests/test_reduce.py`` (``doc/extraction.rst``). ``make test``
       runs the short comparison (``make compare-short``), and the whole
       comparison at ss_cold is committed in
       ``tests/cases/extraction_comparison/ss_cold.toml`` and held to its
       bounds by ``tests/test_compare.py``. The same holds for the routed
       block, whose comparison at ss_cold is committed in
       ``tests/cases/extraction_comparison/ss_cold_block.toml``, and the
       short comparison of ``make test`` runs on the routed block.
   * - U4
     - Shifting the thresholds of several devices both ways multiplies the
       loop solves of a trial by up to seven, which would take the sizing
       rerun to about 28 CPU-minutes in a CI budget already spent.
     - The shifts are taken only for trials that meet every nominal
       constraint, and only at points whose margin lies within reach of the
       bound. The DC solve works on batches of loads and shifts. CI runs the
       last search and one extraction, never the rounds.
     - First half: ``tests/test_shifts.py`` holds the reach of the shifts
       in the optimiser and the benchmark, and ``nitsize model
       --benchmark`` times an evaluation with the shifts below one without
       them at the commit before (README). CI runs the last search once
       (``make sizing-check``) and one drawing and extraction (``make
       parasitics``), never the rounds, and the README gives the sizing's
       budget line on two cores. The clean-clone run of ``.ci/run`` on two
       cores at commit b829bae, with the whole block signed off after
       extraction, took 25 min 58 s (README).
   * - U5
     - With the drawn cell's wiring capacitance alone the model reads 32.5
       degrees at ff_cold and 100 uA against the extracted netlist's 35.0,
       since it keeps the schematic's device capacitances, with the kit's
       estimate of layout fringe and overlap (pre_layout = 1), while the
       extracted devices drop it. The search could then find no feasible
       trial for a reason of the model alone.
     - The model after extraction takes the gate capacitances at
       pre_layout = 0 from a second sweep, the drawn junctions and the
       parasitic table, and is held to the stb bench on the extracted cell
       within 2 degrees.
     - ``tests/test_models_drawn.py`` holds the model after extraction to
       the stb bench on the block with the extracted ldo_ea at the five
       corners and the pm row's loads (``tests/cases/extracted_loop/``,
       ``doc/models.rst``). The record of the model's error at each round's
       worst point belongs to the second half of step 8.
