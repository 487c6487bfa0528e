Design review of the plan
=========================

The plan was reviewed once before any design work. This table keeps the
eleven findings, the change each one brought, and the test or run that covers
it. A covering test that belongs to a later step of the order of work is
marked as not yet run. The status column says what the current sign-off run
(``make test``) exercises.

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
     - The psrr bench at all five corners and a loop-model test within 2 dB
       of ngspice. Not yet run, the psrr bench belongs to step 2.
   * - R2
     - At 10 mA with 10 mOhm of ESR the planned R-C pairs leave almost no
       phase margin. A pair into a diode node adds at most 9 degrees, and a
       lag pair at the OTA output buys margin only by losing rejection.
     - Serious
     - The compensation is chosen by a study in the loop model before the
       error amplifier is sized. The schematic carries the starting R-C pairs
       until then.
     - The stb and psrr benches on the study's schematic. Not yet run, steps
       2 and 4.
   * - R3
     - Without the floor current the pass-gate pole at no load sits at 2 kHz
       to 7 kHz and costs only 11 to 20 degrees, so the planned fault may not
       fail the margin row.
     - Serious
     - The copy without MF is simulated at every load, ESR and corner. The
       fault entry names the item that really fails, or it stays listed as
       unmet with its figures. The design keeps its margin.
     - The no_floor fault. Not yet planted, step 7.
   * - R4
     - A blanket pending row for the specification hides a met row that
       regresses, such as a quiescent current of 5.1 uA after a change to the
       divider.
     - Serious
     - The pending list names every item. ``nitsize size`` exits non-zero
       and writes nothing on an infeasible or garbled specification.
     - ``signoff lock`` in every CI run, which is run now. The sizing test is
       not yet run, step 5.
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
     - The fault patches MP's finger count in ``designs/ldo/design.toml``,
       which the netlist and layout generators read.
     - The pass_quarter fault on the dropout row. Not yet planted, the
       dropout bench belongs to step 2.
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
     - A loop-model test against a hand-computed margin and the stb bench at
       three corners. Not yet run, steps 2 and 4.
   * - R10
     - The locked table implies about 610 bench runs, which would take CI
       past its budget on two cores.
     - Serious
     - The benches are written short. The dc bench takes eleven load points
       in one run, and the pass array has wide straps so that its extracted
       mesh stays small.
     - The stage times of the sign-off run in the README, measured now for
       the benches that exist.
   * - R11
     - The area objective left the compensation capacitors out, so the
       optimiser could buy margin with free capacitance.
     - Minor
     - The objective adds capacitor area at 1.5 fF/um2 and resistor area,
       each reported apart.
     - A sizing test against the bounding box of the drawn error amplifier.
       Not yet run, step 5.
