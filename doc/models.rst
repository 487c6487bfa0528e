Circuit models
==============

The optimiser searches the error amplifier's sizes on a model, not in
ngspice, so the model decides how good its answer can be. This guide
describes the model of the error amplifier that the compensation study chose,
the loop model of the whole regulator built on it, and how closely both
follow ngspice. You need it when you change the error amplifier's circuit,
add a topology, or read a figure that the optimiser reports.

Both models compute every operating point from the gm/ID tables of
``doc/tables.rst`` and the kit's passives. They run no simulator, and one
regulator at one corner solves in well under a second.

The error amplifier
-------------------

``nitsize/models/symmetrical_ota.py`` describes the error amplifier of
``templates/ldo_ea.spice.j2``. It is a symmetrical OTA with the input pair M1
and M2 on the tail MT, the diode loads ML1 and ML2 and the ratio-4 mirrors
MO1, MO2, MND and MNO. The pMOS source follower MB drives the pass device's
gate PG, the floor MF copies ML1's current into PG, and the lag pair at the
OTA output EO returns to VIN through MZ and RZ.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Port
     - Node in the model
     - Meaning
   * - VIN
     - VIN
     - Supply, the corner's rail. A voltage source that is an AC ground for
       the loop and carries 1 V for the supply rejection
   * - VREF
     - VREF
     - The 1.2 V reference, an AC ground
   * - IBIAS
     - IBIAS
     - The 200 nA bias pin, an ideal current into MBD's diode. The block
       needs it whenever VIN is present (``doc/benches.rst``, section What
       the bench supplies)
   * - VSENSE
     - VSENSE
     - The divider's top, joined to VOUT outside the block
   * - VFB
     - VFB
     - The divider's tap and M1's gate
   * - PG
     - PG
     - The pass device's gate, driven by MB and MS
   * - VSS
     - 0
     - Ground

The module holds three kinds of description.

* The wiring of every device, the same drain, gate, source and bulk as the
  template. A ``Variant`` picks the floor and where RZ sits. The study's
  candidates ``no_floor``, ``tracking_rz_at_eo`` and ``tracking_no_rz`` name
  their variant in ``designs/ldo/study.toml`` with the key ``model``.
* How each current follows from the bias pin. MBD carries the 200 nA, MT
  copies it, the pair splits it, ML1 and ML2 carry the two halves, MO1 and
  MF copy ML1, MO2 copies ML2 and MND hands MO2's current to MNO. MB carries
  MF's current plus the current that MS feeds into PG.
* How each node follows from the device above or below it. PG is set by MP
  for the load, EO lies one gate-source voltage of MB below PG, N1, N2 and ND
  are the diodes' gates, and the tail lies one gate-source voltage of M2 below
  VREF.

The OTA's split is the one unknown that the description does not give
directly. The model searches the split at which MO1's current equals MNO's
at the EO that the output stage sets. VFB follows from M1 at that split, and
the divider turns VFB into the regulator's output, which in turn moves PG a
little, so the solve makes two passes. Each device's current comes from the
tables at its own VDS and VSB, so the mirrors' ratios carry their
channel-length modulation.

MZ is the one device that needs a quantity outside the main grid. It carries
no DC current, so it works as a resistor at zero drain voltage, whose
conductance follows its gate at PG. The model reads that conductance from the
tables' zero-VDS sweep at MZ's own finger width (``doc/tables.rst``), and
gives MZ no transconductance, since its drain current is zero whatever the
gate does.

The loop model
--------------

``nitsize/models/ldo.py`` adds the pass device MP, the sense device MS with
RS, the divider R1 and R2, the 1 uF output capacitor with its ESR and the
load. Its ``Regulator`` holds one design input at one corner.

.. code-block:: python

    from nitsize import config, design
    from nitsize.models import ldo

    corner = config.load_config("signoff/ldo.toml").corners["tt"]
    regulator = ldo.regulator_at(design.load("designs/ldo/design.toml"), corner)
    loop = regulator.loop(iload=1e-3, esr=0.01)      # pm, crossover_hz, loop_gain_db
    poles, zeros = regulator.roots(iload=1e-3, esr=0.01)
    rejection = regulator.psrr(iload=1e-3)           # {100.0: dB, 1000.0: dB}

The shared code in ``nitsize/models/devices.py`` and
``nitsize/models/network.py`` turns the operating points into small-signal
stamps and solves the network in numpy.

* Each transistor stamps its gm, gds and gmb and its gate capacitances cgs,
  cgd and the rest of cgg to the bulk, all from the tables at its bias and
  scaled to its width.
* Each resistor is the kit's value at the corner, in two sections with its
  substrate capacitance at their ends. CZ is the kit's cap_cmim at the
  corner. ``nitsize/models/passives.py`` reads both from the kit's model
  files at run time, without ngspice: the corner's section of
  ``cornerRES.lib`` or ``cornerCAP.lib``, the sub-circuit that it includes,
  the sub-circuit's instance and the model card. A resistor segment is the
  r3_cmc model in its low-field limit, its body at the bulk's potential, and
  its end capacitances are ``ca * a + cp * p`` of each end. Parameters that a
  card leaves out take the defaults of the kit's own r3_cmc source.
* The loop is broken between VOUT and VSENSE by the same double injection as
  ``benches/tian_probe.inc``, and the two runs are combined and read by
  ``nitsize.loopgain`` exactly as the stb bench's are. The model sweeps four
  points a decade and adds ten points inside each step where the gain
  crosses 1. Against ten points a decade with sixteen more at the crossing,
  this moves the margin by at most 0.008 degrees over the five corners, the
  pm row's loads and ESRs and the loads between.
* The supply rejection closes the loop and drives VIN, as ``benches/psrr.sp``
  does.
* The poles are the natural frequencies of the loop broken at VSENSE, with
  VSENSE held and VOUT loaded by the divider as the closed loop loads it. The
  zeros are those of the transfer from VSENSE to VOUT.

A corner is any of the tables' five process and temperature points with any
resistor and capacitor corner and either rail. ``ldo.crossings`` lists all
90 of them for the optimiser, and ``regulator_at`` takes the table corner to
read with ``table_corner``. It refuses a table whose process or temperature
is not the corner's.

You run the model on the study's candidates with::

    .venv/bin/python -m nitsize model [--candidate NAME ...] [--corner NAME ...]
        [--tables build/tables] [--output build/model]

It prints the same table a candidate as ``nitsize study`` prints, for the
rows that the model predicts (pm, psrr_100hz and psrr_1khz), and below it the
least margin at every load, including the loads 3 uA, 30 uA, 300 uA, 2 mA and
5 mA between the pm row's points. It writes ``table.txt`` and
``figures.json`` to ``build/model/CANDIDATE/``. A candidate that changes the
templates without a ``model`` key is refused, since the model does not
describe it.

Adding a topology
-----------------

A new error amplifier gets a module of its own beside
``symmetrical_ota.py``. It lists its devices with their nodes, and it
provides an ``operating_point`` function that returns the node voltages,
the currents and a ``Point`` for every transistor, given the supply, the
reference, the bias current, PG and the current that MS feeds into PG. The
DC steps use the shared functions of ``devices.py``, which solve a
gate-source voltage for a current (diode-connected or at a given VDS) and read
a current at a bias. The loop model stamps whatever the wiring lists, so a
topology with the same ports needs no change there.

The model against the benches
-----------------------------

``tests/test_models.py`` holds the loop model to the stb and psrr benches for
every candidate of the chosen topology and its value variants. The bench
figures are those of ``nitsize study`` kept in ``tests/cases/study_loop/``
(its README gives the command). The figures below come from the model at
commit 86c19ab, computed as the test computes them. Each cell gives the
model's figure and, in brackets, the bench's.

.. list-table::
   :header-rows: 1
   :widths: 16 40 22 22

   * - Candidate
     - Least pm over the ESRs at tt, at 0, 10 uA, 100 uA, 1 mA and 10 mA, deg
     - Least pm over every corner, load and ESR, deg, at the bench's point
     - psrr_100hz at tt and at its worst corner, dB
   * - chosen
     - 88.4 (88.5), 81.3 (81.4), 77.7 (77.4), 66.7 (66.3), 69.8 (69.7)
     - 51.8 (51.0), ff_hot 1 mA
     - 58.3 (57.5), 54.3 (53.9) at ff_hot
   * - chosen_mb4
     - 88.3 (88.3), 80.2 (80.4), 76.6 (76.4), 66.7 (66.3), 68.6 (68.5)
     - 52.1 (51.5), ff_hot 1 mA
     - 58.2 (57.4), 54.0 (53.6) at ff_hot
   * - chosen_mz2
     - 88.4 (88.5), 79.6 (79.8), 77.4 (77.2), 70.4 (70.0), 70.1 (69.8)
     - 59.1 (58.8), ff_hot 10 mA
     - 58.3 (57.5), 54.3 (53.9) at ff_hot
   * - chosen_mz1
     - 88.4 (88.4), 82.7 (82.6), 71.1 (70.6), 61.2 (60.9), 69.5 (69.4)
     - 41.9 (41.5), ff_hot 1 mA
     - 58.3 (57.5), 54.3 (53.9) at ff_hot
   * - recovery_cz16
     - 88.4 (88.4), 80.9 (81.0), 75.0 (74.6), 65.9 (65.6), 61.0 (61.2)
     - 43.6 (44.5), ss_cold 10 mA
     - 58.3 (57.5), 54.3 (53.9) at ff_hot
   * - recovery_cz125
     - 88.4 (88.4), 80.5 (80.6), 72.9 (72.6), 63.8 (63.8), 50.3 (51.2)
     - 31.6 (33.4), ss_cold 10 mA
     - 58.3 (57.5), 54.3 (53.9) at ff_hot
   * - no_floor
     - 77.1 (77.7), 76.2 (76.6), 75.8 (75.4), 66.0 (65.7), 70.5 (70.3)
     - 50.6 (49.9), ff_hot 1 mA
     - 58.2 (57.4), 54.2 (53.8) at ff_hot
   * - tracking_rz_at_eo
     - 84.0 (84.6), 64.1 (65.6), 69.3 (69.6), 64.8 (64.6), 69.3 (69.4)
     - 49.4 (49.4), ff_hot 1 mA
     - 58.3 (57.5), 54.3 (53.9) at ff_hot
   * - tracking_no_rz
     - 88.4 (88.4), 77.3 (77.6), 74.0 (74.1), 74.5 (73.9), 37.4 (36.7)
     - 35.9 (35.5), ss_hot 10 mA
     - 58.3 (57.5), 54.3 (53.9) at ff_hot

The test allows 8 degrees of margin, 25 % of crossover and 3 dB of supply
rejection. Over all these cases the model's margin lies within 1.8 degrees
of the bench's, its crossover within 6.6 % and its supply rejection within
0.8 dB, so no case is a listed miss. The model reads the supply rejection
about 0.8 dB high at every corner.

The test also holds the model to the crossing of review finding T1, slow
transistors with best-case passives at 125 C and 3.6 V, which the five
corners leave out. The study at that crossing, kept in
``tests/cases/study_t1/``, reads a least margin of 45.6 degrees at 1 mA and
10 mOhm, and the model reads 45.9 degrees there. Over all 90 crossings at
1 mA and 10 mOhm the model's least margin is 45.1 degrees, with slow
transistors at 125 C, best-case passives and 3.0 V.

The hand calculation at 1 mA in ``doc/compensation.rst`` gives a fourth
comparison. The model's figures come from ``tests/test_models.py`` at commit
86c19ab.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure at tt, 1 mA, 10 mOhm
     - Model
     - Hand
     - Ratio
   * - Crossover
     - 45.7 kHz
     - 45.5 kHz
     - 1.00
   * - Lag pole at EO
     - 627 Hz
     - 686 Hz
     - 0.91
   * - Lag zero at EO
     - 16.5 kHz
     - 16.8 kHz
     - 0.98
   * - Fast pole at EO
     - 1.55 MHz
     - 1.28 MHz
     - 1.21

The fast pole is the one the model places least well. The model's network
has a complex pair near 1.5 MHz where the hand calculation has a real pole at
EO and one at PG. The tables hold no junction capacitance, so the drains of
MO1 and MNO add nothing to EO beyond their gate overlaps. At 1 mA this pole
lies far above the crossover and costs about 2 degrees, which is why the
margins still agree.

The operating-point agreement check
-----------------------------------

The loop model predicts the regulator's DC state from the gm/ID tables, and
every small-signal figure of the model follows from that state. The
agreement check holds the prediction to one ngspice operating point of the
schematic at the same corner, supply and load, so that you learn from the
sign-off report when the tables, the lookup or the model's solution of the
circuit have drifted away from the kit's models.

Sign-off runs the check as the command of the bench ``agreement``,
``.venv/bin/python -m nitsize.agreement``, once for each corner and load.
For each run the command does three things.

1. It reads the design input ``designs/ldo/design.toml`` with the sizing
   file that it names and the corner of
   ``signoff/ldo.toml``, and solves the model's DC state at the run's load
   with ``nitsize.models.ldo``.
2. It writes the deck ``op/op.sp`` in the run folder. The deck includes the
   header and the netlist that sign-off hands it, adds the stb bench's
   sources with VSENSE tied to VOUT, runs one ``op`` and writes ``op.txt``.
   That file holds the ids, gm and gds of every transistor of ``ldo_ea`` and
   of MP, and the voltages of the main nodes. The deck runs through the
   package's batch runner, with one thread and the check of the log for
   lines that void a run.
3. It compares both sides and prints one line a device with the predicted
   value, the simulated value and the error, the worst device of each
   figure, and the four figures.

Every error is the distance between the predicted and the simulated value
over the simulated value, in percent. A line of ``run.log`` such as
``worst gm: MND, 1.581 %`` tells you which device sets a figure.

What the check reads
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Input
     - What the check takes from it
   * - ``SIGNOFF_CORNER``
     - The corner of ``signoff/ldo.toml``, whose tables and passives the
       model uses
   * - ``SIGNOFF_PROCESS`` and ``SIGNOFF_TEMP``
     - Checked against the corner, since the tables hold one temperature
       each
   * - ``SIGNOFF_VDD``
     - The model's supply. The simulated VIN must equal it within 1 uV.
   * - ``SIGNOFF_ILOAD``
     - The load in A, for the model and for the deck's Iload
   * - ``SIGNOFF_HEADER`` and ``SIGNOFF_NETLIST``
     - The kit's model sections of the corner, and the cells
   * - ``SIGNOFF_DIR``
     - The run folder. The deck, its log and ``op.txt`` go into its
       subfolder ``op/``.
   * - ``build/tables``
     - The gm/ID tables of both 3.3 V devices at the corner

What the check prints
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Figure
     - What it compares
     - Row
   * - ``gm_error_pct``
     - gm of every transistor that carries current, which is every
       transistor of ``ldo_ea`` except MZ, and MP
     - ``agreement_gm``
   * - ``rout_error_pct``
     - The output resistance at EO, 1 / (gds of MO1 + gds of MNO). The gds
       of each of the two devices is listed below it.
     - ``agreement_rout``
   * - ``mz_error_pct``
     - MZ's channel conductance at zero drain voltage, against its gds at
       the operating point
     - ``agreement_mz``
   * - ``bias_error_pct``
     - The currents of MT, M1, M2, MB and MF
     - ``agreement_bias``

MZ carries no DC current, so its gm is zero on both sides, and only its
channel conductance is compared. Each figure is the worst over its devices.

The check fails its run, with one line on stderr and no figure, when
ngspice exits with an error or prints a line that voids a run, when
``op.txt`` or a device's value in it is missing, when a line of ``op.txt``
cannot be parsed, when a predicted or simulated value is not finite or a
simulated value is zero, and when the model cannot solve. Such a run is a
failure of its rows, never a pass.

The rows
~~~~~~~~

The project's rows ``agreement_gm``, ``agreement_rout``, ``agreement_mz`` and
``agreement_bias`` in ``signoff/ldo.toml`` hold each figure to at most
15 %, at every corner, at loads of 100 uA, 1 mA and 10 mA. The check reads
the devices by their names in the schematic, so each row is judged on the
schematic, in the item ``ROW/schematic`` of the sign-off report. Sign-off
also judges every row on the extracted netlist, where it renumbers the
devices, so the check cannot run there. Each row's item after extraction
therefore stays in ``signoff/pending`` with a reason that starts with
``tool:``, and the item on the schematic stands in for it.

To run the check alone while you work on the model, use

.. code-block:: sh

   make netlist
   signoff sim signoff/ldo.toml agreement --schematic

``tests/test_agreement.py`` checks the comparison without ngspice. It holds
the printed figure just past and just inside the rows' limit, picks the
worst device with unequal errors in both orders, and refuses a missing or
garbled ``op.txt``, a missing device and a value that is not finite. Two
runs through ngspice show that a crash and a device missing from the
netlist fail, and one whole run at tt and 1 mA prints all four figures.

Results on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~

These figures come from ``signoff sim signoff/ldo.toml agreement
--schematic``, which ran on the schematic of commit 014da88 at all five
corners with the tables of that commit. Each cell gives the worst of the
three loads, its device and its load. Every row is met.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - gm (%)
     - rout (%)
     - mz (%)
     - bias (%)
   * - tt
     - 1.592, MND, 100 uA
     - 9.966, 10 mA
     - 2.736, 100 uA
     - 0.362, MB, 10 mA
   * - ss_cold
     - 1.701, MND, 100 uA
     - 11.099, 10 mA
     - 1.154, 10 mA
     - 0.400, MB, 10 mA
   * - ss_hot
     - 1.560, MND, 100 uA
     - 9.554, 10 mA
     - 1.840, 100 uA
     - 0.259, MB, 10 mA
   * - ff_cold
     - 1.532, MND, 100 uA
     - 9.977, 10 mA
     - 4.545, 100 uA
     - 0.481, MB, 10 mA
   * - ff_hot
     - 1.418, MND, 100 uA
     - 7.158, 10 mA
     - 4.405, 100 uA
     - 0.369, MF, 100 uA

The output resistance at EO is the figure with the least room. The model
predicts both conductances low, so it reads EO's resistance high. At
ss_cold and 10 mA it gives 7.23 nS for MO1 and 5.16 nS for MNO, where the
schematic has 7.99 nS and 5.78 nS. Most of the miss lies in the tables
rather than in the model's solution of the circuit. The tables are swept at
a width of 5 um and scaled to each device's width, and at the schematic's
own bias they already read 6.99 nS for MO1 and 5.42 nS for MNO. The other
figures stay below 5 %.

The table above is the hand sizing's. The optimiser's sizing of
``doc/sizing.rst`` reads 7.48 %, 9.70 %, 4.35 % and 0.88 % at its worst
corner and load in the clean-clone run of ``.ci/run`` at commit 02fda36.
Its first attempt, with MNO drawn in fingers of 1 um, missed the rout row
with 22.2 % at ss_cold and 10 mA, where the model read MNO's gds 25 % low.
The narrower the finger, the lower the tables read its output conductance,
so the sizing specification keeps the fingers of the groups at EO at 2 um
or wider.

The swapped_tables fault
~~~~~~~~~~~~~~~~~~~~~~~~

The planted fault ``tests/faults/swapped_tables.patch`` makes the lookup's
``load`` hand out the pMOS table when the nMOS table is asked for, and the
reverse. Each table is read as the device it holds, so every header check
passes, and the model silently evaluates each device with the other
device's data. The patch touches ``nitsize/lookup.py`` only, which is not a
prerequisite of the tables in the ``Makefile``, so the fault's ``make``
sweeps the tables only when they are out of date in the project itself.
Its entry in ``signoff/ldo.toml`` names ``spec:agreement_gm/schematic``.

The faults check of the sign-off run in the clean-clone run of ``.ci/run``
at commit 014da88 catches it. In the check's first trial, run before that
commit with the same model, the model still solved at every corner and
load, and the gm figure read from 42.4 % (ss_hot, 100 uA, MO2) to 98.0 %
(ss_cold, 10 mA, MP), so all 15 runs missed the row.

The model after extraction
--------------------------

The drawn error amplifier loses margin once it is extracted. With signoff's
extraction of ldo_ea in place of its schematic in the block, the stb bench at
ff_cold, 100 uA and 10 mOhm read 35.0 degrees against 54.2 on the schematic,
for the sizing of commit 24955b1. Two things set the loss. The routes add
capacitance between the cell's nets, above all on EO and Z, and the coupling
of EO to N1 acts through MO1's gain. The extracted devices also differ from
the schematic's. The kit's models add an estimate of layout fringe and
overlap capacitance when ``pre_layout`` is 1, as in the schematic and the
gm/ID tables, while the extracted devices carry ``pre_layout = 0`` and their
own drawn junctions.

The parasitic table
~~~~~~~~~~~~~~~~~~~

``python -m nitsize parasitics`` reads the netlist that ``signoff extract
signoff/ldo.toml ldo_ea`` writes and the block's schematic, and writes the
cell's parasitic table. Its options are ``--cell``, ``--netlist``,
``--schematic`` and ``--output`` (default
``designs/ldo/parasitics_drawn.toml``).

* Magic splits a net into pieces named ``NET__suffix``, joined by wire
  resistors. Each piece belongs to the net before the first ``__``, matched
  to the schematic case-insensitively. Node 0 is VSS.
* The table holds the capacitance between each pair of the cell's nets in
  fF, summed over their pieces. A capacitor between two pieces of one net is
  dropped and counted.
* Magic gives each rhigh strip's body a node of its own that only capacitors
  touch, which signoff ties to 0 through 1e15 ohm. Such a floating net is
  removed by series reduction of the capacitance matrix, which is exact for a
  node of capacitors alone.
* Every extracted device is matched to the schematic. A transistor finger
  matches by kind, length, finger width, gate, bulk and its pair of drain
  and source nets, since Magic may swap drain and source. A finger with
  gate, drain and source on one rail that matches nothing is a dummy. The
  table keeps each transistor's drawn drain and source areas and perimeters,
  summed over its fingers.
* A net that the schematic does not have, a device that matches nothing, a
  missing file and a line that cannot be parsed are errors, and nothing is
  written. The generator labels the resistor string's links RZ_1 onwards in
  the layout, so that the extraction names them as the schematic does.

``make test`` builds the table from the cell it draws into
``build/sizing/``, and signoff's rebuilt check compares it with the
committed one.

The model's form after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``ldo.regulator_at(design, corner, drawn=parasitics.load_table(path))``
returns the model after extraction. It differs from the schematic's form in
the error amplifier only, since the measured runs replace ldo_ea alone.

* Each transistor of the error amplifier keeps its gm, gds and gmb, which
  ``pre_layout`` does not move, and stamps the gate capacitances that the
  tables hold at ``pre_layout = 0`` (``doc/tables.rst``).
* Its drain and source junctions to the bulk come from the table's drawn
  areas and perimeters at their reverse voltages, by the kit's geometry rule.
  A device of another size than the drawn one takes the drawn diffusion
  length and the drawn perimeter's ends of each finger.
* RZ is stamped in its own segments, at the kit's resistor with
  ``postsim = 1`` as the extraction writes it, so that the table's entries on
  RZ_1 to RZ_11 land where they belong.
* Each entry of the parasitic table is stamped between its two nets, with VSS
  and VREF at AC ground. A net of the table that the model does not have is
  refused.

The table compares the model after extraction with the stb bench on the
block with the extracted ldo_ea, at 10 mOhm, for the sizing of commit
24955b1 and its drawn cell. The bench figures come from the run on the tree
of commit b49e63a kept in ``tests/cases/extracted_loop/``, which
``tests/test_models_drawn.py`` holds within 2 degrees at every point. Each
cell gives the model's margin and, in brackets, the bench's.

.. list-table::
   :header-rows: 1
   :widths: 14 17 17 17 17 18

   * - Corner
     - 0 (deg)
     - 10 uA (deg)
     - 100 uA (deg)
     - 1 mA (deg)
     - 10 mA (deg)
   * - tt
     - 81.3 (81.8)
     - 50.0 (51.0)
     - 51.2 (51.6)
     - 57.5 (57.4)
     - 52.7 (52.4)
   * - ss_cold
     - 79.3 (80.0)
     - 45.4 (45.8)
     - 52.7 (51.9)
     - 57.8 (57.4)
     - 44.9 (43.8)
   * - ss_hot
     - 84.7 (84.9)
     - 61.5 (62.4)
     - 61.6 (61.9)
     - 56.7 (56.7)
     - 54.9 (54.8)
   * - ff_cold
     - 79.6 (79.8)
     - 42.9 (43.4)
     - 34.8 (35.0)
     - 56.1 (55.8)
     - 50.9 (50.3)
   * - ff_hot
     - 88.3 (88.3)
     - 76.0 (76.1)
     - 59.8 (60.3)
     - 55.3 (55.0)
     - 48.1 (48.0)

The largest difference is 1.1 degrees, at ss_cold and 10 mA. The same
comparison for the sizing with the threshold shifts (``doc/sizing.rst``) on
its own drawn cell, from the run on the tree of commit 4737378 kept in
``tests/cases/extracted_loop_shifts/``, finds the model within 1.9 degrees
at every point, reading low at light load. There the least margin is 35.7
degrees at ss_cold and 10 mA, which the model reads as 35.6, so the pm row
still misses after extraction until the sizing is closed with the layout.

Threshold shifts
----------------

The margin at light load moves with the threshold of MZ, whose channel
conductance in weak inversion follows its gate exponentially and sets the
lag zero. A Monte Carlo of 40 samples of the committed sizing at ff_cold,
100 uA and 10 mOhm (seed 7321) read 43.0 to 62.3 degrees against 54.2
nominally, a sigma of 4.5 degrees, so the sizing takes the mismatch of the
devices that move the margin into its margin constraint.

Which devices move the margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python -m nitsize.shifts`` shifts the gate of each transistor of the error
amplifier and of MP and MS, alone and both ways, by three sigmas of its
threshold, the kit's ``delvto_mm / sqrt(W L)`` for its own area, and runs the
stb bench on the block's schematic through ``signoff sim`` with the shifted
netlist in place (``-D schematic=``). Each shift is a voltage source in
series with the gate. It writes ``build/shifts/shifts.json``. The table
gives the change of the margin with the gate raised and then lowered, from
the run on the tree of commit b49e63a kept in
``tests/cases/threshold_shifts/``, and in brackets the loop model's change
with the same shift. The nominal margins are 54.2, 59.4, 62.4 and 53.8
degrees.

.. list-table::
   :header-rows: 1
   :widths: 10 10 20 20 20 20

   * - Device
     - Shift (mV)
     - ff_cold, 100 uA (deg)
     - ss_cold, 10 mA (deg)
     - ff_cold, 10 uA (deg)
     - ff_hot, 10 mA (deg)
   * - MZ
     - 17.4
     - -12.9, +11.5 (-13.0, +11.4)
     - -0.1, +0.1 (-0.1, +0.1)
     - -3.1, +4.5 (-3.1, +4.5)
     - +0.8, -0.8 (+0.9, -0.8)
   * - MBD
     - 10.6
     - +3.6, -2.6 (+3.3, -2.3)
     - +2.7, -4.0 (+2.3, -3.5)
     - -3.3, +3.7 (-3.5, +3.8)
     - -3.1, +2.8 (-3.1, +2.8)
   * - MT
     - 10.6
     - -2.6, +3.7 (-2.4, +3.4)
     - -4.0, +2.8 (-3.5, +2.3)
     - +3.7, -3.4 (+3.9, -3.6)
     - +2.8, -3.1 (+2.8, -3.1)
   * - ML1
     - 5.5
     - -2.0, +2.0 (-2.1, +2.1)
     - -1.5, +1.4 (-1.5, +1.3)
     - -0.9, +0.8 (-1.0, +0.9)
     - +0.4, -0.4 (+0.4, -0.5)
   * - MS
     - 6.4
     - -1.0, +0.9 (-1.0, +0.9)
     - 0.0, 0.0 (0.0, 0.0)
     - -0.2, +0.2 (-0.2, +0.2)
     - 0.0, 0.0 (0.0, 0.0)
   * - MO1
     - 2.7
     - +0.9, -0.9 (+0.9, -0.9)
     - +0.7, -0.7 (+0.7, -0.7)
     - +0.4, -0.5 (+0.5, -0.5)
     - -0.2, +0.2 (-0.2, +0.2)
   * - ML2
     - 5.5
     - -0.6, +0.7 (-0.6, +0.7)
     - -0.9, +0.9 (-0.8, +0.8)
     - +0.7, -0.7 (+0.7, -0.7)
     - +0.5, -0.6 (+0.6, -0.6)

MO2, MND and MNO moved the margin by at most 0.4 degrees, MP by 0.3, M1, M2,
MB and MF by at most 0.1. The four devices that moved it by more than a
degree are MZ, MBD, MT and ML1, and the sizing specification lists them in
its ``[mismatch]`` table. MBD and MT set the tail current and so the OTA's
transconductance, and ML1 sets the share of it that reaches EO through MO1
and the floor through MF. MS, MO1 and ML2 stay just below a degree. Left out,
their parts would add about 0.1 degree to the spread at ff_cold and 100 uA.

The shifts in the model
~~~~~~~~~~~~~~~~~~~~~~~

``Regulator.shifted({"MZ": 0.0174})`` returns the regulator with MZ's gate
raised by 17.4 mV. The model shifts the gate that the channel sees, as the
series source does, so a diode's drain stays on its node. A shift of MZ,
which carries no DC current, reuses the nominal DC state and evaluates MZ
again. Any other shift solves the DC state again, from the nominal answers
at the same load. The model's change agrees with the bench's within 0.5
degrees in every case of the table above, and its margin within 2 degrees,
which ``tests/test_shifts.py`` holds. With MZ's gate shifted by 17.4 mV at
ff_cold, 100 uA and 10 mOhm the model reads 42.1 degrees against the bench's
41.3, and with it lowered 66.6 against 65.7.

The spread of the margin at one point, ``figures.margin_spread``, shifts
each listed device both ways by the specification's sigmas (three) of its
threshold, takes the larger of the two changes as its part, and takes the
root of the sum of the squares of the parts. At ff_cold, 100 uA and 10 mOhm
the bench's changes give 12.9, 3.6, 3.7 and 2.0 degrees and a spread of 14.0
degrees, against the three sigmas of 13.5 degrees of the Monte Carlo. The
optimiser asks the nominal margin less the spread to meet the row with the
model's guard band (``doc/sizing.rst``).

How fast the model runs
-----------------------

The DC solve works on arrays, one element a state. A regulator solves the
loads that it is told of in one batch when the first of them is asked for,
and the threshold shifts of several devices at several loads in another
(``Regulator.solve_shifted``). Every Newton step, secant step and bracket of
the solve is taken element by element, and an element that has settled keeps
its answer while the others go on. The table lookups of a batch cost little
more than one lookup, so a batch of ten loads costs about as much as one
load did when each was solved alone. A batch starts from the answers of the
nearest load solved before, and the OTA's split takes its first step along
the slope of the last solve. One bias alone is still evaluated with plain
floats, which is faster for a single point.

One full evaluation solves the five corners at the pm row's five loads and
the five loads between them, each at the three ESRs, and the supply
rejection at each corner. You time it with ``.venv/bin/python -m nitsize
model --benchmark``, which loads the tables first and then prints the CPU
time of three evaluations, each once alone and once with the threshold
shifts of the sizing specification at the points within their reach
(section Threshold shifts). The README gives the figures. The plan asks for
well under 0.1 s, which this model does not reach.
