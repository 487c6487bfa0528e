Benches
=======

The benches measure the regulator against every row of its specification.
Each one is a plain ngspice deck in ``benches/`` that instantiates ``ldo``,
feeds VIN from the corner's ``{vdd}`` and prints its figures as
``name = value`` in the unit of its row. The sign-off command ``signoff``
runs every bench at the five corners of the specification and judges the
figures. Until ``ldo`` is drawn, each row is judged on the schematic only,
and the item ``ROW/schematic`` of the sign-off report holds that verdict.

What the bench supplies
-----------------------

Every bench supplies what lies outside the block. Ideal elements are allowed
here, never inside a block that is signed off.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - What the bench connects
   * - VIN
     - An ideal source at the corner's rail, or the bench's own waveform
   * - VOUT
     - The 1 uF output capacitor in series with its ESR, and the load current
   * - VSENSE
     - VOUT directly, or through the loop-gain probe in the stb bench
   * - VREF
     - An ideal 1.2 V source
   * - IBIAS
     - An ideal 200 nA source from VIN, so that its current counts in iq.
       The block needs this current whenever VIN is present. Without it,
       leakage at fast silicon when hot turns the pass device fully on and
       VOUT rises to VIN. No bench runs the block with this current absent
       or late.
   * - VSS
     - Ground

Every bench starts with VIN already at its level, and none ramps it up
from 0 V. After a fast supply ramp at light load, VOUT overshoots its
window and returns only as the load and the divider discharge the output
capacitor. A slow ramp avoids the overshoot.

The benches
-----------

.. list-table::
   :header-rows: 1
   :widths: 13 27 30 30

   * - Bench
     - Analysis
     - Figures
     - Conditions
   * - dc
     - DC sweep of the load, 0 and ten logarithmic points from 1 uA to 10 mA
     - vout_min, vout_max (V)
     - vdd 3.0 V and 3.6 V, 40 Monte Carlo samples a corner for the
       ``_mc`` rows
   * - iq
     - Operating point at no load
     - iq (uA), every current drawn from VIN
     - vdd 3.0 V and 3.6 V
   * - dropout
     - DC sweep of VIN from the corner's rail down to 0.6 V in 2 mV steps at
       10 mA
     - dropout (mV), VIN minus VOUT where VOUT is 2 % below its value at the
       rail
     - the corner's rail
   * - stb
     - Two AC sweeps from 1 mHz to 1 GHz, 50 points a decade, with Tian's
       probe between VOUT and VSENSE
     - pm (deg), with crossover_hz and loop_gain_db as extra figures
     - every load from 0 to 10 mA and ESR from 10 mOhm to 0.5 Ohm of the pm
       row
   * - psrr
     - AC sweep with a unit signal on VIN, 10 Hz to 100 kHz
     - psrr_100hz, psrr_1khz (dB), positive for rejection
     - 1 mA
   * - load_step
     - Transient to 30 us, load from 50 uA to 10 mA in 1 us at 5 us
     - undershoot (mV) below the output just before the step, and
       undershoot_time_us
     - ESR 10 mOhm and 0.5 Ohm
   * - line_step
     - Transient, VIN from 3.0 V to 3.6 V in 6 us at 5 us, to 60 us at
       10 mA and to 4 ms below 1 mA
     - overshoot (mV) above the output just before the step, and
       overshoot_time_us
     - 0 and 10 mA
   * - settle
     - Transient of ten crossover periods, a small load step up and back
     - left_pct (%), the share of the first excursion of VOUT or PG left at
       the end
     - every load of the pm row, ESR 10 mOhm
   * - recovery
     - Transient to 300 us, VIN from the rail down to 1.6 V and back, 6 us
       edges, in dropout from 11 us to 60 us
     - vout_peak (V), the highest output after the return, and
       vout_peak_time_us
     - 0 and 100 uA

A bench voids its run, rather than printing a number, when its measurement
cannot be made. The dropout bench voids a sweep that never reaches the 2 %
point, because the line that computes the dropout uses a measure that found
nothing. The stb and settle benches void their runs through their post
scripts, which exit with an error on any input they cannot judge.

``tests/test_benches.py`` runs the dropout, psrr, load_step and line_step
benches as they stand, with an ideal stand-in in place of ``ldo``, and holds
each printed figure to the stand-in's hand figure within 0.001 of its unit.
The stand-ins are in ``tests/cases/``.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Stand-in
     - What it shows
     - Bench
   * - ``standin_headroom.sp``
     - The dropout reads the stand-in's headroom of 150 mV or 300 mV at
       rails of 3.0 V, 3.3 V and 3.6 V. An output whose floor is 1.9 %
       below 1.8 V never reaches the 2 % point, and that run is void, as is
       a run without any cell.
     - dropout
   * - ``standin_line.sp``
     - A line transfer with a zero at 300 Hz reads its closed-form loss at
       both frequencies, and an output that moves twice as much as the
       input reads -6.02 dB. In the line step, the same stand-in reads its
       gain times 0.6 V, plus the zero's share while the edge lasts.
     - psrr, line_step
   * - ``standin_output_resistance.sp``
     - 1 Ohm behind 1.8 V reads 9.95 mV for the step of 9.95 mA, at both
       ESRs.
     - load_step
   * - ``standin_waveform.sp``
     - A fixed output waveform with two excursions, the larger one first
       or last, reads the larger one and its time in both orders.
     - load_step, line_step

Running one bench
-----------------

While you design, run one bench on the schematic with ``signoff sim``. It
prints every figure of every run and the verdict of each row that uses the
bench.

.. code-block:: sh

   make netlist
   signoff sim signoff/ldo.toml stb --schematic --corner tt
   signoff sim signoff/ldo.toml psrr --schematic --at iload=1e-3

Without ``--corner`` the bench runs at all five corners, and without
``--at`` at every condition of the rows that use it. Each run leaves its deck,
log and data in ``build/signoff/ldo.sim.BENCH/spec/BENCH/RUN/``. Only
``signoff run signoff/ldo.toml`` signs off, and only where its last line
reads ``SIGNOFF PASS``.

The loop-gain probe
-------------------

The stb bench measures the loop gain by Tian's double injection. The probe
in ``benches/tian_probe.inc`` breaks the loop between the VOUT node, which
carries the output capacitor, the ESR and the load, and the VSENSE port. The
divider and every compensation path that senses the output take their signal
from VSENSE, and nothing else inside the block joins VOUT, so every loop that
closes through the output passes through the probe.

The probe holds a series voltage source and a shunt current source. The
include runs one AC sweep with each and writes ``loopgain.dat``. The post
script ``python3 -m nitsize.loopgain`` combines the two runs. From the
voltage run it takes Tv, the ratio of the voltages on both sides of the
series source, and from the current run it takes Ti, the ratio of the
currents on both sides of the injection point. The loop gain is
T = (Tv Ti - 1) / (Tv + Ti + 2). Unlike a single voltage injection, this
holds where the impedances on both sides of the break are comparable.

The phase margin is 180 degrees plus the unwrapped phase of T at each
frequency where the magnitude of T crosses 0 dB. Where it crosses more than
once, the least margin counts. The reader refuses to print a margin for a
loop gain that is below 0 dB at the lowest frequency, is still above 0 dB at
the highest, or whose phase at the lowest frequency shows positive feedback.

``tests/test_loopgain.py`` holds the probe to loops of ideal elements whose
margins are known in closed form.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Case
     - Hand figure
     - Read by the probe
   * - Two poles, ideal driver (``probe_two_pole.sp``)
     - 51.900 deg
     - 51.901 deg
   * - Equal 10 kOhm on both sides of the break (``probe_loaded.sp``)
     - 65.656 deg
     - 65.655 deg, where the voltage run alone reads 109.6 deg
   * - Just below the limit (``probe_pm44.sp``)
     - 44.000 deg
     - 44.002 deg
   * - Just above the limit (``probe_pm46.sp``)
     - 46.000 deg
     - 46.002 deg

The loops that never reach 0 dB, that stay above it at 1 GHz, or that feed
back positively are refused, as are a missing or garbled ``loopgain.dat``.
While any of these cases fails, it is listed in ``signoff/pending`` under
``nitsize:misses``, and the pm row stays pending with it, because its figure
could not be trusted.

The probe also agrees with a voltage-injection probe of the same schematic
made before this bench existed. At tt and 10 mOhm it read 51, 20, 19, 32 and
55 degrees from no load to 10 mA, where the stb bench read 49.5, 20.3, 20.2,
35.6 and 57.0 degrees on that schematic at commit 136517c.

The settle bench
----------------

The probe cannot see a loop that closes inside the block without passing
VOUT or VSENSE, and such a loop can be unstable on its own while the probed
margin looks sound. The settle bench shows the whole regulator at rest after
a small disturbance instead. The load steps up by a small amount, holds for
six crossover periods and steps back to its start, and the
window ends ten crossover periods after the step up. The post script
``python3 -m nitsize.settle`` reads how much of the first excursion of VOUT
and of the pass gate PG is left over the last 20 % of the time after the
step back. Both are judged against their levels before the step, since PG
settles at a new level while the load is up. The greater share is the
figure, and the project's row ``settle`` in ``signoff/ldo.toml`` allows 10 %.

Five choices shape the bench.

* The crossover of each load comes from ``benches/settle_crossovers.inc``,
  which ``nitsize size`` generates with the sizing: the loop model's lowest
  crossover over the corners at 10 mOhm, divided by 1.25 and rounded down
  (``doc/sizing.rst``). A corner with a higher crossover gets more periods
  in its window, which can only lower its figure.
* The step back comes six periods after the step up, longer than the four
  that follow it. With a hold of three periods the ringing of the step back
  cancelled much of what was left of the first ringing, and a loop of
  5 degrees read 9.75 %. With six periods the later ringing dominates at any
  phase. The same loop read 25.5 % in the case below, and 38.9 % in a
  trial with the hold half a period longer.
* The step is 1 uA at no load, 5 uA at 10 uA, 21 uA at 100 uA, and 1 uA
  plus 10 % of the load above. The larger steps at 10 uA and 100 uA keep the
  excursion of VOUT above the reader's floor of 20 uV at the corners with
  the highest crossover, where a step of 1 uA plus 10 % moved VOUT by only
  12 to 19 uV.
* The excursions are tens of microvolts, so the deck sets ``reltol=5e-7``,
  ``vntol=1e-8`` and ``abstol=1e-14``. The tolerance on VOUT is then about
  0.9 uV. The lag pair's node Z has no DC path at no load but MZ's leakage,
  and with these tolerances the operating point failed to converge at
  ff_cold and fell back to a transient start that was not at rest. The deck
  therefore also sets ``rshunt=1e13``, which moved VOUT by 2 uV at that
  point. A smaller vntol of ``1e-10`` failed the same way. The deck first
  set ``reltol=1e-7``, at which the operating point of the optimiser's
  sizing at ff_cold and 10 uA did not converge at all. At ``3e-7`` it did,
  and two runs of that sizing (ss_cold at 10 uA and tt at no load) moved by
  less than 1 % of their figure between the two. The sizing with the
  threshold shifts found no operating point at ff_cold and 10 uA at
  ``3e-7`` either (dynamic gmin stepping failed), so the deck now sets
  ``5e-7``. Against ``3e-7`` its figures at tt and ss_hot at every load moved
  by less than 0.3 % of their value where they exceed 0.1 %.
* The load is a transconductor driven by the node ``load``, whose voltage
  the reader uses to find the two edges.

``tests/test_settle.py`` runs three loops of ideal elements with a crossover
of 10 kHz through the same reader.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Loop
     - Phase margin
     - left_pct
   * - ``settle_pm45.sp``
     - 45.1 deg
     - 0.003 %
   * - ``settle_pm5.sp``, ringing
     - 5.1 deg
     - 25.5 %
   * - ``settle_grow.sp``, growing
     - -9.9 deg
     - 488 %

Loops of 45 degrees pass with room and ringing or growing loops fail, while
a loop of about 20 degrees still passes. The row is there to catch
oscillation that the probe misses, and the pm row judges the margin.

The loop probed at PG
---------------------

The chosen scheme feeds no MS current back into the error amplifier, so
every small-signal loop passes through the stb probe at rest. Its device MZ
takes its gate from PG but carries no DC current, and the current of a
transistor at zero drain voltage does not depend on its gate. Only after a
large step, while the lag pair's node Z is away from VIN, does a loop close
through MZ (see ``doc/compensation.rst``). A scheme that does feed it back,
such as OTA output branches that grow with the MS current, closes a loop
from PG through MS into EO and back to PG. Such a scheme gets a second stb
run with the probe at PG and its own row ``pm_pg``, next to the settle row.
PG is not a port of ``ldo``, so that bench instantiates ``ldo_ea``,
``ldo_pass`` and ``ldo_divider`` itself and puts the probe between the
buffer's output and the pass gate.

The recovery bench
------------------

No row of the specification starts below dropout, while a battery rail
that sags and returns drives the error amplifier to its limits. The
project's stretch row ``recovery`` in ``signoff/ldo.toml`` reads the highest
output after VIN returns from 1.6 V to the rail against the top of the
output window, 1.836 V, at no load and at 100 uA. It came from the review of
the chosen compensation (finding K1 in ``doc/design_review.rst``). It is
missed today, and the locked pending list admits no new row of the
specification, so the row is a stretch row that gates nothing, and its miss
stands in ``signoff/pending`` as ``nitsize:misses:recovery`` with its
figure.

Results on the schematic
------------------------

These figures come from ``signoff run signoff/ldo.toml`` at commit ae903e5,
with the chosen compensation in the schematic. The worst value of each row
over its corners and conditions is given. The phase margin at each load and
corner is in ``doc/compensation.rst``.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Row
     - Limit
     - Worst
     - Where
   * - dropout
     - at most 300 mV
     - 153.2 mV
     - ss_cold
   * - pm
     - at least 45 deg
     - 51.0 deg
     - ff_hot, 1 mA, 10 mOhm
   * - psrr_100hz
     - at least 50 dB
     - 53.9 dB
     - ff_hot
   * - psrr_1khz
     - stretch
     - 53.9 dB
     - ff_hot
   * - undershoot
     - at most 150 mV
     - 14.4 mV
     - ff_hot, 10 mOhm
   * - line_overshoot
     - stretch
     - 1.5 mV
     - ff_hot, 10 mA
   * - settle
     - at most 10 %
     - 7.0 %
     - ss_cold, 10 uA
   * - recovery
     - stretch, at most 1.836 V
     - 1.868 V, missed
     - ff_hot, 100 uA

Checks of the figures
---------------------

Each kind of figure was compared once with a second simulation or a hand
calculation, closely enough to catch a factor of two or a swapped sense.
The first five comparisons ran on the schematic of commit 136517c, before
the compensation study.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Figure
     - Comparison
     - Outcome
   * - dropout
     - At ss_cold the bench's 2 % point has VIN at 1.8864 V and PG at
       0.8682 V. MP alone at that bias (``tests/cases/crosscheck_dropout_mp.sp``)
       must carry the 10 mA load and the divider's 1 uA.
     - 9.998 mA
   * - psrr_1khz
     - A transient with a 10 mV, 1 kHz ripple on VIN at tt and 1 mA
       (``tests/cases/crosscheck_psrr_tran.sp``), against the AC bench's
       42.20 dB.
     - 42.16 dB
   * - undershoot
     - At ff_hot the lowest output comes 3.36 us after the 1 us edge. The
       charge that 1 uF loses bounds the dip between 21.7 mV, for a pass
       current that rises evenly to the load by then, and 38.4 mV, for one
       that stays at 50 uA.
     - 29.9 mV, inside the bounds
   * - pm
     - Closed-form two-pole loops in the probe's tests, and the earlier
       voltage-injection probe of the schematic.
     - within 0.005 deg, and within 3.6 deg of the earlier probe
   * - left_pct
     - Loops of ideal elements at 45, 5 and -10 degrees in the settle tests.
     - as in the table above
   * - pm and crossover_hz
     - A hand calculation of the chosen scheme at tt, 1 mA, from the
       operating point of ``tests/cases/hand_loop_op.sp``
       (``doc/compensation.rst``).
     - 45.5 kHz against 45.1 kHz, and 65.4 to 67.7 deg against 66.3 deg
   * - loop_gain_db
     - The hand calculation at tt, 1 mA of ``doc/compensation.rst``, taken
       to DC, where CZ is open. The OTA's transconductance from VOUT into
       EO's resistance at DC, times the buffer's gain and MP's gm over its
       gds, is 86,200. The bench's figure comes from the signoff run at
       commit 0d3cefb, on the same schematic.
     - 98.7 dB against 98.6 dB
   * - vout_peak
     - The fresh review's own transient deck of the same dip at ff_hot,
       100 uA, written apart from the bench.
     - 1.868 V against the bench's 1.8678 V
   * - overshoot
     - The line transfer of an AC sweep at tt, 10 mA, turned into the
       response to the bench's ramp (``tests/cases/crosscheck_line_ac.sp``
       and ``crosscheck_line_ac.py``).
     - 1.231 mV at 11.08 us against 1.245 mV at 11.07 us

The AC sweep of the overshoot's check holds VIN at 3.3 V, the middle of the
step. Before it reads the sweep, the script checks its transform on a low
pass and a high pass, whose ramp responses it computes in closed form, and
comes within 0.34 % of both.

At no load the AC transfer does not predict the bench. The 0.6 V step
drives MP, which carries about 1 uA in weak inversion, far from its
operating point.
PG lags VIN during the edge, MP's gate-source voltage grows from 0.35 V to
0.54 V, and MP charges the output faster than the small-signal transfer
allows. Copies of the bench with smaller steps around 3.3 V, scaled to
0.6 V, read 0.561 mV for 60 mV, 0.452 mV for 6 mV and 0.440 mV for 0.6 mV
at 60 us, against the transfer's 0.439 mV, so the transform holds once the
step is small. The transfer's settled level, H(0) times 0.6 V, is 0.867 mV,
and the bench's highest point at tt, 0.890 mV at 646.5 us, lies just above
it. The AC sweeps and the scaled copies ran on the schematic of commit
bced243, and the bench's figures come from ``signoff sim signoff/ldo.toml
line_step --schematic`` at commit e41d21f, with the same schematic. None of
these runs is part of CI.

Planted faults
--------------

Each fault is a patch in ``tests/faults/`` whose first lines say that it is
a deliberate test bug. ``signoff run`` applies it to a copy of the project,
builds the copy with ``make`` and checks that the named item fails. The
figures below come from the faults check of the signoff run at commit
ae903e5.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Fault
     - Patch
     - Caught by
   * - pass_quarter
     - MP and MS shrunk from 10 um to 2.5 um fingers in the design input, so
       the ratio of 400 stays
     - spec:dropout/schematic, 394.8 mV at ss_cold and 316.5 mV at ss_hot
       (190.7 mV to 264.0 mV at the other corners)
   * - open_divider
     - The divider's generator leaves the stubs of R1's first link undrawn
     - lvs:ldo_divider, one rhigh more and two unmatched nets in the layout
   * - no_floor
     - The buffer's floor current source MF left out of the error
       amplifier's template
     - spec:settle/schematic, 44.2 % left at ff_hot with no load (see
       ``doc/compensation.rst``)
