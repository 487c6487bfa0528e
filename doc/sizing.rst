Sizing the error amplifier
==========================

``nitsize size`` returns the sizing of least area of the LDO's error
amplifier that meets the specification on the loop model of
``doc/models.rst``. It varies the current density and length of each matched
group of the symmetrical OTA, the floor's ratio, the buffer's fingers and the
lag pair, and asks every figure at its worst corner over the crossings of the
tables' corners with both passive extremes and both rails. The winner is
written to ``designs/ldo/sizing.toml``, which the design input names and the
netlist renders from. ``signoff run`` then judges the winner in ngspice.

You run the search when you change the specification, the design input, the
templates, the layout generator or the tables. ``make`` never runs it. It
renders the netlist from the committed sizing file, so a planted fault's
build cannot crash on a search.

Running the rounds
------------------

The drawn cell's wiring costs the loop margin that the schematic does not
show, so the search runs in rounds against the drawn cell's capacitances.
Run it from the project's root, after ``make tables``::

    .venv/bin/python -m nitsize size

Each round does the following.

1. It writes the search table, the largest value of each entry over every
   drawn table seen so far. The first round sees the committed drawn table,
   and each later round adds the table of the round before. A capacitance
   takes the largest value that any table gives its pair of nets. A
   transistor's junctions are scaled to the last table's fingers and width,
   and each of their values takes the largest over the tables.
2. It searches against that table, which the loop model reads in its form
   after extraction (``doc/models.rst``, section The model after
   extraction).
3. It draws the winner, extracts it with ``signoff extract`` and writes its
   drawn table with ``nitsize parasitics``.
4. It judges the winner at every point, under the threshold shifts, with the
   table of its own drawn cell.
5. It runs the stb bench once, with the extracted cell in place of its
   schematic in the block, at the point where the model reads the least
   nominal margin with the winner's own table. A crossing that is not one of
   the five corners runs through a configuration that adds it as a corner.
   The round records the model's error there.

The rounds stop when the winner meets every point with its own drawn table.
The winning round's sizing file, crossover table, search table and drawn
table are then written over the committed ones, with the report of the
rounds. After the specification's count of rounds (``rounds``), the command
fails instead and names the entries of the last drawn table that still grew
past the search's, by more than 0.05 fF and 2 %. It then writes no committed
file. Each round works in ``build/rounds/round_N``.

Checking the committed sizing
-----------------------------

CI never runs the rounds. ``make test`` runs the last search again, and the
unit tests judge the committed sizing with its drawn table::

    .venv/bin/python -m nitsize size --once --output-dir build/sizing
    .venv/bin/python -m nitsize size --check

The first command searches once with the committed seed and trials, against
the search table that the specification names, or on the schematic's form
of the model where it names none (``parasitics = "none"``). It writes the
sizing file and crossover table into ``build/sizing``. ``make test`` also
draws and extracts the committed sizing into
``build/sizing/parasitics_drawn.toml``. Signoff's rebuilt check then compares
all three with the committed files byte for byte, through the
``[[rebuilt]]`` entries of ``signoff/ldo.toml``. The second command judges
the committed sizing at every point, under the threshold shifts, on the
loop model with the committed drawn table, and fails when a point misses.
``tests/test_optimiser.py`` makes the same judgement, which is a listed miss
while the committed sizing misses (section The rounds against the drawn
cell).

The search prints a line every 25 trials with the count of trials judged,
skipped, screened out, missed and met, the least area so far and the CPU
time, and one line for each trial that meets every point.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Input
     - Contents
   * - ``designs/ldo/specification.toml``
     - The variables and their ranges, the guard bands, the limits of the
       sizing's own, the seed, the trial count, the count of rounds, the
       paths of the tables and the first trial
   * - ``designs/ldo/design.toml``
     - Every size that the search does not choose, which are MP, MS, RS,
       the divider and the bias
   * - ``signoff/ldo.toml``
     - The corners and the rows whose limits the constraints take
   * - ``build/tables``
     - The gm/ID tables of both devices at the five corners
   * - ``designs/ldo/parasitics_drawn.toml``
     - The committed sizing's drawn table, which the first round sees

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Output
     - Contents
   * - ``designs/ldo/sizing.toml``
     - The error amplifier's device tables, the seed, trials and guard
       bands, the search table's path, the winner's trial, its area in
       parts, its choice of the variables and its predicted figures
   * - ``benches/settle_crossovers.inc``
     - The settle bench's crossover at each load, the loop model's lowest
       over the five corners at 10 mOhm divided by 1.25
   * - ``designs/ldo/parasitics_search.toml``
     - The last round's search table
   * - ``designs/ldo/parasitics_drawn.toml``
     - The winner's drawn table
   * - ``designs/ldo/rounds.toml``
     - Each round's area, winning trial, largest change of its search
       table, verdict with its own table, and the model's and the bench's
       margin at the model's least margin

Every file says that it is generated and by which command. A search writes
its files only after it has succeeded, each through a temporary file.

The variables
-------------

A matched group has two variables, the current density of its unit device
and its length. The unit's width is its current at balance over the density.
The copies repeat the unit's finger in their ratio to it.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Group or device
     - Devices
     - Variables and their ranges in ``designs/ldo/specification.toml``
   * - pair
     - M1, M2
     - Density of M1 at 100 nA, length, fingers 1 um to 10 um wide
   * - loads
     - ML1, ML2, MO1, MO2, MF
     - Density of ML1 at 100 nA, length, MF's ratio to ML1 from 2 to 6,
       fingers 2 um to 5 um wide. MO1 and MO2 are four times ML1
   * - sink
     - MND, MNO
     - Density of MND at 400 nA, length, fingers 2 um to 5 um wide
   * - tail
     - MBD, MT
     - Density of MBD at 200 nA, length, fingers 1 um to 5 um wide
   * - MB
     - MB
     - Fingers of 10 um at L = 0.45 um, from 2 to 6
   * - MZ
     - MZ
     - One finger, its width and its length from two lists
   * - RZ
     - RZ
     - Segments of rhigh 0.5 um by 55 um, from 6 to 24
   * - CZ
     - CZ
     - Side of a square cap_cmim plate, 20 um to 50 um on a 0.1 um grid

The groups at EO, loads and sink, keep their fingers at 2 um or wider. The
tables hold a 5 um finger, and the model reads the output conductance of
narrower fingers low (see the attempts below).

Every device of a matched group is drawn as an even number of one unit
finger, at least two, so that the layout can place each group in common
centroid (finding T4 of ``doc/design_review.rst``). The rounding takes the
least even count whose finger fits the group's widest, then snaps the finger
to a 0.05 um grid inside the group's limits. The area and every prediction
are taken after this rounding.

The constraints
---------------

Each figure is asked at every point of its row and at every crossing. The
crossings are the five corners of ``signoff/ldo.toml`` and every combination
of the tables' five process and temperature points with both resistor
extremes, both capacitor extremes and both rails, 41 in all once the corners
that are themselves such combinations are counted once. A sizing is judged
at 1783 points.

.. list-table::
   :header-rows: 1
   :widths: 20 44 36

   * - Figure
     - Points at each crossing
     - Limit
   * - pm
     - The pm row's loads and 3 uA, 30 uA, 300 uA, 2 mA and 5 mA, each at
       10 mOhm, 0.1 Ohm and 0.5 Ohm, the nominal margin less its spread
       under the threshold shifts
     - The pm row's 45 degrees plus the guard band
   * - psrr_100hz
     - 1 mA
     - The row's 50 dB plus the guard band
   * - undershoot
     - A large-signal estimate of the 50 uA to 10 mA step at 10 mOhm and
       0.5 Ohm. It adds the ESR's drop to the charge lost over half the edge
       and one time constant of the full-load crossover
     - The row's 150 mV less the guard band
   * - settle
     - A linear transient of the closed loop at the settle row's loads,
       10 mOhm, with the window of the generated crossover table, read by
       the bench's own post script
     - The row's 10 % less the guard band
   * - vout_low, vout_high
     - The output at the pm row's loads less and plus three sigma of input
       offset, from the kit's mismatch coefficients, times the divider's
       gain
     - The dc rows' window, 1.764 V to 1.836 V, narrowed by the guard band
   * - iq
     - No load, the bias pin included
     - The iq row's 5 uA less the guard band
   * - saturation
     - VDS - VDSAT of every device of the error amplifier at 3.6 V at the
       pm row's loads. MF leaves saturation near no load on purpose and is
       judged from 100 uA up
     - 50 mV
   * - saturation at dropout
     - The same at 10 mA with VIN at the output plus the dropout row's
       300 mV, every table corner and resistor extreme
     - 50 mV

Signoff runs no bench for the saturation margin, so the margin was compared
once with an ngspice operating point of the committed sizing's schematic at
its least point, slow transistors at -40 C with best-case resistors, 10 mA
and VIN at 2.101 V (``tests/cases/crosscheck_saturation.sp``, on the tree
of commit 862e271).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Device
     - Quantity
     - Loop model
     - ngspice
   * - MNO
     - VDS, VDSAT, margin (V)
     - 0.2590, 0.1369, 0.1221
     - 0.2549, 0.1387, 0.1162
   * - MT
     - margin (V)
     - 0.3336
     - 0.3386

The input offset sums in power the threshold and current-factor mismatch of
M1 and M2, of ML1, ML2, MO1 and MO2 referred through the mirrors, and of MND
and MNO, with the kit's ``delvto_mm`` and ``factuo_mm`` over the square root
of each device's area.

The guard bands
---------------

The model is not the simulator, so the figures that it predicts are asked
with a margin above the row. The guard bands are set in the specification.

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - Figure
     - Guard band
     - Reason
   * - pm
     - 1.8 deg
     - The model's largest error against the stb bench on the study's
       candidates (``doc/models.rst``). The mismatch is taken by the
       threshold shifts, below
   * - psrr_100hz
     - 1.0 dB
     - The model reads the rejection up to 0.8 dB high
   * - settle
     - 1 point
     - The model read 0.93 to 1.6 times the bench on the hand sizing
   * - undershoot
     - none
     - The estimate read 1.9 to 3.3 times the bench on the hand sizing
   * - vout
     - 2 mV
     - The offset takes the error amplifier's mismatch only
   * - iq
     - 0.2 uA
     - Leakage that the tables leave out

The threshold shifts
--------------------

The margin at light load moves with the threshold of MZ, and also with
those of MBD, MT and ML1, more than a fixed guard band can hold. The
specification's ``[mismatch]`` table lists these four devices, the ones
whose shift by three sigmas moved the stb bench's margin by more than a
degree (``doc/models.rst``, section Threshold shifts). At a margin point the
model shifts each device's gate by three sigmas of its threshold both ways,
alone, takes the larger change of each and the root of the sum of their
squares as the spread, and asks the nominal margin less the spread to meet
the row with the guard band.

The shifts cost a DC solve each, so a trial is judged under them only once
it meets every point nominally, and only at the margin points within reach
of the bound. The reach is the specification's ``reach_deg`` of 15 degrees,
just above the largest spread that the first sizing showed (14.0 degrees at
ff_cold and 100 uA), or the largest spread found in the trial, whichever is
greater. The points are taken from the least margin up, those where an
earlier trial failed under the shifts first, and the shifted states of a
crossing's loads are solved in one batch. The winner is then judged under
the shifts at every margin point, and a winner that misses a point beyond
the reach is refused with a message that names the point, so that the reach
can be raised.

How the search runs
-------------------

The search is optuna's TPE sampler, multivariate, with the seed, the trial
count and the count of random first trials of the specification, run with
one thread. Its first trial is the hand sizing of
``designs/ldo/hand_sizing.toml`` in the search's variables. The objective
is the area, W x L summed over the transistors plus the resistor's segments
and the capacitor's plate. The constraint is the sum of the shortfalls found,
each over a scale of its figure.

Most trials fail, so the search judges a trial at a few points first. These
screening points are the three points of each figure nearest their limits on
the hand sizing, 24 in all. A trial that misses any of them is refused with
the shortfalls of all of them, so every trial is measured alike. A trial
that passes the screen is judged at every other point until the first that
fails, and that point joins the screen. A trial whose area is not below the
least area met so far is not judged at all, since it cannot win. A trial
that meets every point is then judged under the threshold shifts, and one
that meets them too is the new winner. The README gives the search's run
time.

The attempts
------------

.. list-table::
   :header-rows: 1
   :widths: 10 34 14 42

   * - Attempt
     - Specification
     - Area
     - Result in ``signoff run signoff/ldo.toml``
   * - 1
     - A pm guard band of 4.5 degrees, the model's error and 2.6 degrees
       for mismatch, and the other guard bands as above. The groups at EO
       with fingers from 1 um
     - 1593.2 um2, trial 375
     - Every binding row and the settle row met on the schematic at all
       five corners, and the four faults caught. agreement_rout/schematic
       missed with 22.2 % at ss_cold, 10 mA against its 15 %. The model read
       the gds of MNO's 1 um fingers 25 % low.
   * - 2
     - The groups at EO with fingers from 2 um
     - 1673.5 um2, trial 184
     - Every binding row, the settle row and the four agreement rows met on
       the schematic at all five corners, agreement_rout with 9.7 %. One
       settle run, at ff_cold and 10 uA, found no operating point at the
       bench's reltol of 1e-7, so the bench now runs at 3e-7
       (``doc/benches.rst``). Then the four faults were caught. In 40
       mismatch samples at ff_cold, 100 uA and 10 mOhm (seed 7321) its
       margin read 43.0 to 62.3 degrees, below the row, and with its
       extracted ldo_ea in the block 35.0 degrees there nominally.
   * - 3
     - A pm guard band of 1.8 degrees and the threshold shifts of MZ, MBD,
       MT and ML1 (section The threshold shifts), the groups at EO with
       fingers from 2 um
     - 1908.7 um2, trial 156
     - Every binding row, the settle row and the four agreement rows met on
       the schematic at all five corners, and the five faults caught. The
       settle run at ff_cold and 10 uA found no operating point at reltol
       3e-7, so the bench now runs at 5e-7. This is the committed sizing.

Each attempt ran the full 400 trials of the specification with seed 1, on
the session machine. Attempts 1 and 2 were made on the tree of commit
02fda36, attempt 3 on the tree of commit 4737378. No row was missed in
ngspice on the schematic but attempt 1's agreement row, which a guard band
on the figures cannot mend. Attempt 3 costs 235 um2 more than attempt 2,
mostly in CZ (36.3 um against 34.1 um a side) and RZ (15 segments against
12). It also moves the tail group from L = 0.5 um to 8 um, which takes the
tail's share of the spread from about 3.6 degrees to 0.5.

The winner of attempt 3 on the schematic, from the sign-off run of this
guide (``make signoff`` on the tree of commit 4737378), and in the runs
outside CI named below, reads as follows.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Attempt 3
     - Attempt 2
   * - Least pm on the schematic, every corner, load and ESR
     - 53.6 deg, ss_cold, 10 mA
     - 53.8 deg, ff_hot, 10 mA
   * - pm at ff_cold, 100 uA, 10 mOhm, nominal and least of 40 samples
     - 66.7 deg, 56.4 deg
     - 54.2 deg, 43.0 deg
   * - Least pm with the extracted ldo_ea in the block, 10 mOhm
     - 35.7 deg, ss_cold, 10 mA
     - 35.0 deg, ff_cold, 100 uA
   * - psrr_100hz, dropout, undershoot, settle, worst
     - 52.7 dB, 146.4 mV, 12.5 mV, 4.0 %
     - 53.6 dB, 147.5 mV, 12.3 mV, 6.2 %

The Monte Carlo runs at ff_cold and 100 uA are ``signoff sim
signoff/ldo.toml stb --schematic --corner ff_cold --at iload=1e-4 --at
esr=0.01 --samples 40 --seed 7321``, that of attempt 2 with its netlist put
in place with ``-D schematic=``, both on the tree of commit 4737378. The
runs with the extracted ldo_ea are those of ``doc/models.rst``, section The
model after extraction. The sizing meets the pm row under mismatch on the
schematic, but not after extraction (section The rounds against the drawn
cell). That miss is listed in ``signoff/pending`` under the pm row.

The rounds against the drawn cell
---------------------------------

After extraction the committed sizing of attempt 3 missed the pm row, so
three design changes followed, each judged on the loop model with the
drawn table of the committed sizing and, where named, on the stb bench with
the extracted ldo_ea in place of its schematic in the block. All ran
outside CI at 10 mOhm. The model's and the bench's least margins at 10 mA
sit at the crossing of fast transistors, -40 C, worst-case resistors,
best-case capacitors and 3.6 V (the corner of ``signoff/worst_crossing.toml``).

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - Attempt
     - Change
     - Result
   * - 4
     - The floorplan around a channel where EO's pins meet, EO routed first
       and kept one free track from N1 and N2 (``doc/layout.rst``), on the
       tree of commit bd6e13e
     - The model reads 35.6 deg least at the worst crossing, 10 mA, against
       32.0 deg with the floorplan before. EO carries 42.1 fF against 50.5
       fF.
   * - 5
     - EO's tracks in the loads and the nMOS mirror behind a track of the
       rail, on the tree of commit cef172e
     - The model reads 38.30 deg at the worst crossing, 10 mA, and the
       bench 38.19 deg. At ss_cold, 10 mA the model reads 42.21 deg and the
       bench 42.18 deg. EO's coupling to N1 falls to 0.89 fF.
   * - 6
     - The first round, sizing against the drawn table of attempt 5 from a
       first trial found by changing one or two variables at a time on the model,
       on the same tree
     - No trial of the 400 met every point. The failing figures were pm in
       114 trials, psrr_100hz in 281, vout_high in 4 and vout_low in 1.
       The one-variable search came no closer than a sizing that met the
       margin under the shifts by 0.02 deg and missed the settle row's
       guard by 0.03 points (pair at 4.6e-8 A/um and 2 um, loads at
       3.2e-8 A/um and 1 um with MF at 6, sink at 4e-8 A/um and 8 um, tail
       at 2e-7 A/um and 8 um, MZ 0.3 by 2 um, RZ of 12 segments, CZ of
       41.5 um a side, 2327 um2). A wider CZ traded the settle row against
       the margin, and a longer pair traded the margin against psrr_100hz.

The search thus finds no sizing that meets every point with the drawn
cell's capacitances, and the committed sizing stays that of attempt 3. Its
search ran on the schematic's form of the model, so the specification names
no search table (``parasitics = "none"``), and ``make test`` reruns that
search. The rounds have not yet ended on a winner, so
``designs/ldo/parasitics_search.toml`` and ``designs/ldo/rounds.toml`` are
not committed, and ``designs/ldo/parasitics_drawn.toml`` is the drawn table
of attempt 3's sizing in the floorplan of attempt 5. The model's judgement
of the committed sizing with that table, ``nitsize size --check``, misses the
pm row and is kept as the listed miss nitsize:misses:sizing_drawn. The pm
row stays at 45 degrees and is listed in ``signoff/pending`` with its best
figure after extraction, 38.19 degrees.

The stb bench with mismatch ran once with the extracted ldo_ea of attempt
5 in the block, at ff_cold, 30 uA and 10 mOhm, the light load where the
model reads the least margin of the one-variable search's sizings::

    signoff sim signoff/ldo.toml stb --schematic -D schematic=build/extracted_ea/ldo.spice \
        --corner ff_cold --at iload=3e-5 --at esr=0.01 --samples 40 --seed 7321

On the tree of commit cef172e, with the committed sizing, its 40 samples
read 42.90 to 61.37 degrees with a sigma of 4.47 degrees, so the least
sample misses the row.

The other benches ran with the same extracted ldo_ea in the block, nominal
at the five corners over each row's loads and ESRs, on the tree of commit
bbadd4e::

    signoff sim signoff/ldo.toml dc iq dropout psrr load_step line_step stb settle \
        --schematic -D schematic=build/extracted_ea/ldo.spice --samples 0

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Row
     - Worst with the extracted ldo_ea
     - Verdict
   * - vout_min, vout_max
     - 1.8008 V and 1.8057 V, both at ff_hot
     - Met
   * - iq
     - 3.41 uA at ff_hot, 3.6 V
     - Met
   * - dropout
     - 147.6 mV at ss_cold
     - Met
   * - pm
     - 42.18 deg at ss_cold, 10 mA, the one value of 75 below the row
     - Missed
   * - psrr_100hz
     - 52.8 dB at ff_hot, 1 mA
     - Met
   * - undershoot
     - 15.6 mV at ss_hot
     - Met
   * - settle
     - 3.93 % at ss_hot, 10 uA
     - Met

The Monte Carlo rows of the output window and the project's stretch row
recovery were not run with the extracted ldo_ea.

The mismatch run at the worst crossing
--------------------------------------

The winner's least predicted margin under the threshold shifts sits at fast
transistors, -40 C, worst-case resistors, best-case capacitors and 3.6 V, at
10 mA and 10 mOhm, where the model reads 49.56 degrees nominally and 46.96
degrees with its spread of 2.60 degrees taken off. ``signoff/worst_crossing.toml``
adds that crossing as a corner to the sign-off configuration, and

::

    signoff sim signoff/worst_crossing.toml stb --corner ff_cold_wcs_bcs_3v6 \
        --schematic --samples 40 --seed 7321 --at iload=0.01 --at esr=0.01

runs the stb bench there with 40 mismatch samples. On the committed sizing,
on the tree of commit 4737378, the nominal run read 49.50 degrees, 0.06
below the model, and the 40 samples read 47.33 to 51.21 degrees with a sigma
of 1.05 degrees. No sample fell below the row's 45 degrees, and the least
lies 2.2 degrees below the nominal, inside the model's spread of 2.60
degrees. The run of attempt 2 at its own worst crossing, slow transistors at
125 C with best-case passives and 3.0 V, read 47.22 to 52.40 degrees.

The optimiser's sizing against the hand sizing
----------------------------------------------

This section compares the sizing of attempt 2 with the hand sizing, side by
side in one study run on the tree of commit 02fda36. It was not run again
for attempt 3, whose area of 1908.7 um2 is still 11 % below the hand
sizing's 2148.0 um2, and whose figures on the schematic are in the table
of section The attempts.

.. list-table::
   :header-rows: 1
   :widths: 12 26 12 26 12

   * - Device
     - Hand sizing
     - um2
     - Optimiser
     - um2
   * - M1, M2
     - 2 x 5 um, L = 2 um
     - 20.0 each
     - 2 x 1.25 um, L = 1.5 um
     - 3.75 each
   * - MT, MBD
     - 1 x 2 um, L = 4 um
     - 8.0 each
     - 2 x 3.9 um, L = 0.5 um
     - 3.9 each
   * - ML1, ML2
     - 1 x 2 um, L = 1 um
     - 2.0 each
     - 2 x 2.55 um, L = 1.2 um
     - 6.12 each
   * - MO1, MO2
     - 4 x 2 um, L = 1 um
     - 8.0 each
     - 8 x 2.55 um, L = 1.2 um
     - 24.48 each
   * - MF
     - 4 x 2 um, L = 1 um
     - 8.0
     - 10 x 2.55 um, L = 1.2 um
     - 30.6
   * - MND, MNO
     - 1 x 2 um, L = 8 um
     - 16.0 each
     - 2 x 2 um, L = 8 um
     - 32.0 each
   * - MB
     - 2 x 10 um, L = 0.45 um
     - 9.0
     - 2 x 10 um, L = 0.45 um
     - 9.0
   * - MZ
     - 0.6 um, L = 1.5 um
     - 0.9
     - 0.3 um, L = 2 um
     - 0.6
   * - Transistors
     -
     - 125.9
     -
     - 180.7
   * - RZ
     - 13 segments
     - 357.5
     - 12 segments
     - 330.0
   * - CZ
     - 40.8 um square
     - 1664.6
     - 34.1 um square
     - 1162.8
   * - Total
     -
     - 2148.0
     -
     - 1673.5

Every row's worst figure over the five corners, on the schematic, comes from
one run of both sizings side by side,
``nitsize study --candidate chosen optimiser --jobs 8``, with the benches
nominal. Both ran with the optimiser's crossover table in the settle bench,
which gives the hand sizing fewer periods in its window than its own table
did (it read 7.0 % there). The recovery row is the project's stretch row,
missed by both and listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 22 14 22 22 20

   * - Row
     - Limit
     - Hand sizing
     - Optimiser
     - Optimiser predicted
   * - pm (deg)
     - 45 or more
     - 51.05 at ff_hot
     - 53.83 at ff_hot
     - 52.72
   * - psrr_100hz (dB)
     - 50 or more
     - 53.91 at ff_hot
     - 53.58 at ff_hot
     - 53.62
   * - undershoot (mV)
     - 150 or less
     - 14.42 at ff_hot
     - 12.32 at ss_hot
     - 28.04
   * - iq (uA)
     - 5 or less
     - 3.216 at ff_hot
     - 3.459 at ff_hot
     - 3.45
   * - vout_min, vout_max (V)
     - 1.764 to 1.836
     - 1.8005 to 1.8051
     - 1.8006 to 1.8051
     - 1.7751 to 1.8301 with three sigma of offset
   * - dropout (mV)
     - 300 or less
     - 153.2 at ss_cold
     - 147.5 at ss_cold
     - saturation held, 127 mV of margin
   * - settle (%)
     - 10 or less
     - 6.63 at ff_cold
     - 6.15 at ss_hot
     - 7.95
   * - recovery (V)
     - 1.836 or less
     - 1.868 at ff_hot, missed
     - 1.869 at ff_hot, missed
     - not predicted

The predicted figures are the loop model's worst at the five corners, from
``designs/ldo/sizing.toml``. The Monte Carlo rows of the same sizing in
``signoff run signoff/ldo.toml`` read the output from 1.7739 V to 1.8310 V
over 40 samples at each corner, against the model's 1.7751 V to 1.8301 V
for the nominal output less and plus three sigma of offset.

The optimiser's error amplifier takes 1673.5 um2 against the hand sizing's
2148.0 um2, 22 % less. The capacitor gives up 502 um2 and the resistor 28
um2. The transistors take 55 um2 more, because the even unit fingers double
the single-finger devices and the groups at EO keep their fingers 2 um wide.
The margin rose at the five corners from 51.05 to 53.83 degrees, because
the search holds 49.5 degrees at every crossing, where the model reads the
hand sizing as low as 45.08 degrees.

Errors
------

``nitsize size`` exits with status 2 and a message on the error stream, and
writes nothing, when the specification is missing or garbled, when a table
is missing, and when no trial meets every point. The last message names the
figures that failed and in how many trials. The rounds also fail when the
specification names no search table, when ``signoff extract`` fails on a
round's cell, when the stb bench prints no margin, and when the last round's
winner misses a point with its own drawn table, with the entries that still
move. They then leave the committed files alone.

Run time
--------

The search's wall and CPU time and its trials per CPU second are in the
README's table of run times.
