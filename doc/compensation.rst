Loop compensation
=================

This guide explains how the regulator's loop is compensated, which scheme the
study chose, and why the other candidates lost. You need it when you change a
device of the error amplifier or the pass array, and it is the reference that
the loop model of the optimiser is tested against.

The loop and how it moves with the load
---------------------------------------

The output capacitor of 1 uF makes the output pole dominant. It sits near
0.1 Hz at no load and near 1 kHz at 10 mA, and the gain of the pass device
MP moves with it. MP's transconductance spreads about 2,750 to 1 over the
load range, so the loop's crossover moves from about 1 kHz at no load to more
than 100 kHz at 10 mA. Three more poles lie in the loop.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Node
     - Set by
     - How it moves with the load
   * - VOUT
     - output capacitor against MP's output resistance and the divider
     - dominant, rises with the load
   * - EO
     - the OTA's output resistance, about 50 MOhm, against the buffer MB's
       gate and the mirror drains
     - fixed near 30 to 40 kHz without compensation
   * - PG
     - MP's gate capacitance against gm(MB) + gm(MS)
     - rises with the load, because MS feeds a share of the load current
       into the buffer
   * - VFB
     - the divider's 400 kOhm against the input pair's gate
     - well above every crossover

The pole at EO is the difficulty. It stays put while the crossover sweeps
past it, so the OTA's gain must fall at high frequency as the load rises,
while it stays high at low frequency for the supply rejection and the load
regulation. A fixed R-C pair can only do this for part of the range.

The chosen scheme
-----------------

A lag pair sits at EO. Its capacitor CZ runs from EO to the node Z, and Z
returns to VIN through MZ and RZ in series.

.. list-table::
   :header-rows: 1
   :widths: 12 22 30 36

   * - Device
     - Kind
     - Size
     - Role
   * - CZ
     - cap_cmim
     - 40.8 um by 40.8 um, about 2.5 pF, 1665 um2
     - lag capacitor from EO to Z
   * - MZ
     - sg13_hv_pmos
     - one finger of 0.6 um by 1.5 um
     - load-following resistor, gate at PG, source at ZR, bulk at VIN
   * - RZ
     - rhigh
     - 13 segments of 0.5 um by 55 um, about 2.3 MOhm at tt
     - least resistance of the pair at full load, from ZR to VIN
   * - MB
     - sg13_hv_pmos
     - two fingers of 10 um by 0.45 um
     - buffer, narrowed from four fingers during the study (see
       ``chosen_mb4`` below)

MZ sees the same gate drive as MP, because its gate is at PG and its source
sits at VIN's potential. It carries no DC current, so it works as a resistor
at zero drain voltage, and its conductance follows MP's transconductance as
the load changes. At light load MZ is off and the pair does nothing, so the
loop keeps the OTA's full gain. As the load rises, MZ turns on and the pair
lowers EO's resistance at high frequency to about the resistance of MZ and
RZ in series, while the capacitor keeps the full gain at low frequency. The
lag zero then moves up with the crossover. This is pole-zero tracking in the
sense of the paper's third R-C pair (section 4 of "Battery Connected Linear
Voltage Regulator for Very Low Current Consumption Automotive Applications"),
which cancels the pole at the OTA output, with the resistance of the pair
made to follow the load.

Two hazards of the scheme are built in on purpose.

* RZ sits on the VIN side of MZ. On the EO side, the substrate capacitance
  of the rhigh segments reached EO through CZ at light load, where MZ is off,
  and lowered the pole at EO. That cost 16 degrees at tt and 20 degrees at
  ss_cold at 10 uA (the candidate ``tracking_rz_at_eo`` below).
* The node Z has no DC path at no load other than MZ's leakage. The settle
  bench therefore sets ``rshunt=1e13``, without which its operating point
  failed to converge at ff_cold and fell back to a transient start that was
  not at rest.

At rest MZ closes no loop of its own. Its drain current at zero drain
voltage does not depend on its gate, so PG does not reach EO through MZ, and
every small-signal loop passes through the stb probe. The scheme feeds no MS
current back into the OTA, so it has no row pm_pg (see the rule in
``doc/benches.rst``). After a large step the node Z is left away from VIN,
MZ then has a transconductance, and a loop from PG through MZ, Z, CZ and EO
back to PG exists until Z has recovered. The fresh review of the scheme
probed that loop at PG in such displaced states at tt and ff_hot, 1 mA to
10 mA, and read 85 to 115 degrees (see ``doc/design_review.rst``).

MZ is in weak inversion at every load, so it acts as a resistor only while Z
stays within a few thermal voltages of VIN. After a large load step it
saturates at about 10 nA at 1 mA and 50 nA at 10 mA, CZ recharges at that
current, and the output rests on a shallow shelf below its level before the
step until Z has recovered. The undershoot of the load_step bench at ff_hot
is this shelf.

Results on the schematic
------------------------

All figures in this guide come from ``.venv/bin/python -m nitsize study``
at commit 38f377f, run on 2026-12-22 with eight jobs, unless a figure names
another run. The study runs the sign-off benches on the schematic at the
five corners, at the nominal point only (no Monte Carlo samples). The chosen
scheme meets every row of the specification that has a bench, and the
project's settle row.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 40

   * - Row
     - Limit
     - Worst
     - Where
   * - pm
     - at least 45 deg
     - 51.0 deg
     - ff_hot, 1 mA, 10 mOhm
   * - psrr_100hz
     - at least 50 dB
     - 53.9 dB
     - ff_hot
   * - undershoot
     - at most 150 mV
     - 14.4 mV
     - ff_hot, 10 mOhm
   * - iq
     - at most 5 uA
     - 3.22 uA
     - ff_hot
   * - vout_min and vout_max
     - 1.764 V to 1.836 V
     - 1.8005 V to 1.8051 V
     - ss_cold and ff_hot
   * - dropout
     - at most 300 mV
     - 153.2 mV
     - ss_cold
   * - settle
     - at most 10 %
     - 7.0 %
     - ss_cold, 10 uA

The phase margin at each load, the least over the three ESRs, is in the
next table. At every corner the least margin falls at 10 mOhm.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Load
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 0
     - 88.5
     - 88.4
     - 88.8
     - 88.0
     - 89.3
   * - 10 uA
     - 81.4
     - 78.8
     - 83.4
     - 76.0
     - 85.7
   * - 100 uA
     - 77.4
     - 77.3
     - 70.1
     - 71.2
     - 74.7
   * - 1 mA
     - 66.3
     - 72.5
     - 59.2
     - 70.0
     - 51.0
   * - 10 mA
     - 69.7
     - 62.6
     - 69.4
     - 68.4
     - 56.4

The crossover at 10 mOhm runs from 0.84 kHz (ff_hot, no load) to 244 kHz
(ss_cold, 10 mA). The settle bench's table of crossovers takes the lowest of
each load over the corners.

The margins are thinner between the grid's points. The fresh review of the
scheme read 49.5 degrees at ff_hot near 2 mA and 47.7 degrees with a 3-sigma
threshold shift of MZ, and the settle figure reads 9.1 % at 5 uA at ss_cold
and ss_hot (findings K4 and K5 in ``doc/design_review.rst``). Both trace back
to RZ, which spans 1.38 MOhm at ff_hot to 3.37 MOhm at ss_cold, and to the
slow tail of the lag pair at light load.

The project's stretch row recovery, added after that review, is missed. When the
input returns from 1.6 V to the rail, the output peaks at 1.868 V at ff_hot
with 100 uA, above the 1.836 V top of the output window. In dropout MZ is
fully on, and on the return EO must climb about 3 V, which pushes Z above
VIN, so MZ and RZ drain part of the OTA's 0.8 uA. Three attempts are in the
candidate table below. A smaller CZ with a longer RZ lowered the peak to
1.855 V and 1.851 V, and with no lag pair at all the peak is 1.833 V while
the margin is lost. The row waits for a faster OTA output, and its miss
stays in ``signoff/pending`` as ``nitsize:misses:recovery``.

Hand calculation at 1 mA
------------------------

This section checks the stb bench against a hand calculation at one point,
tt with a load of 1 mA and 10 mOhm of ESR. The operating point comes from
``tests/cases/hand_loop_op.sp``, which prints the small-signal quantities of
every device in the loop. Run it in a scratch folder that holds a copy of the
kit's ``.spiceinit``. The simulated figures come from ``nitsize study`` at
commit 38f377f and from an AC run that injects a current into EO with the
loop held at its operating point.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Quantity at the operating point
     - Value
   * - gm of M1 and M2
     - 2.89 uS and 2.79 uS at 101 nA
   * - gds of MO1 and MNO
     - 7.57 nS and 3.69 nS
   * - gm of MB, and MS seen at PG
     - 47.9 uS at 2.53 uA, and 32.5 uS
   * - gm and gds of MP
     - 15.96 mS and 76.0 uS at 1.001 mA
   * - MP's gate capacitance, overlaps included
     - 5.49 pF
   * - MZ's channel conductance at zero drain voltage
     - 678 nS, which is 1.47 MOhm
   * - RZ and CZ
     - 2.32 MOhm and 2.50 pF

The hand calculation runs in these steps.

1. The divider passes 0.667 of VOUT to VFB.
2. Each side of the input pair carries gm1 gm2 / (gm1 + gm2) = 1.42 uS per
   volt on VFB, and the two mirror paths multiply it by 4.04 and 4.17. The
   OTA's transconductance from VOUT to EO is therefore 7.78 uS.
3. EO's resistance is 88.8 MOhm at DC. At the crossover CZ is close to a
   short, and MZ and RZ in series, 3.79 MOhm, lie in parallel, which gives
   3.64 MOhm.
4. The lag pair puts a pole at 686 Hz and a zero at 16.8 kHz.
5. The buffer's gain to PG is gm(MB) over the whole conductance at PG,
   47.9 / 80.6 = 0.594, and the PG pole lies at 2.33 MHz.
6. The crossover, with the output capacitor dominant, is
   0.667 x 11.67 uS x 3.64 MOhm x 0.594 x 15.96 mS / (2 pi x 1 uF) = 42.7 kHz.
   Counting CZ's reactance of 1.41 MOhm at that frequency raises it to
   45.5 kHz.
7. The capacitance on EO is 34 fF once the gate-drain overlaps of MO1, MNO
   and MF, multiplied through the mirrors, and the substrate capacitance of
   RZ's segments are counted. With 3.64 MOhm this puts the fast pole at EO
   at 1.28 MHz.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Hand
     - Simulated
     - Ratio
   * - Crossover
     - 42.7 kHz, or 45.5 kHz with CZ's reactance
     - 45.1 kHz, stb bench
     - 0.95 and 1.01
   * - Phase margin
     - 65.4 to 67.7 deg
     - 66.3 deg, stb bench
     -
   * - Lag pole at EO
     - 686 Hz
     - 680 Hz, fitted to EO's impedance
     - 1.01
   * - Lag zero at EO
     - 16.8 kHz
     - 16.6 kHz, fitted
     - 1.01
   * - Fast pole at EO
     - 1.28 MHz
     - 1.22 MHz, fitted
     - 1.05

The fast pole at EO needs care. Counting only MB's gate and the mirror
drains gives 15.9 fF and a pole at 2.75 MHz, a factor of 2.3 off. N1 and ND
are not AC grounds, so charge coupled into them by the overlaps of MO1 and MF
comes back out of MO1 four times larger, and RZ's 69 fF to the substrate
makes the MZ and RZ branch partly capacitive at 1 MHz. At this load the fast
pole lies 27 times above the crossover and costs about 2 degrees, so the
miss matters for a loop model only at the heaviest loads.

The candidates
--------------

Each candidate is an entry of ``designs/ldo/study.toml``. A candidate that
changes the topology has its own ``ldo_ea`` template under
``designs/ldo/study/``, and the others change only values of the design
input. Every candidate uses kit devices only. The figures come from the
study at commit 38f377f. The recovery figures come from
``nitsize study --row recovery --output build/study_recovery``, and the two
recovery attempts from a study of all rows, both run at commit 8f8856d, which added the recovery bench and those two
candidates. Keep
this table with the values when you change a candidate, because the loop
model is tested against it.

The first table gives the least phase margin over corners, loads and ESRs,
and the margin at each load at tt (least over the ESRs).

.. list-table::
   :header-rows: 1
   :widths: 18 34 16 32

   * - Candidate
     - Values
     - Least pm
     - pm at tt, 0, 10 uA, 100 uA, 1 mA, 10 mA
   * - chosen
     - CZ 2.5 pF, MZ 0.6 um by 1.5 um, RZ 13 segments, MB 2 fingers
     - 51.0, ff_hot 1 mA
     - 88.5, 81.4, 77.4, 66.3, 69.7
   * - start_pairs
     - RZ1 1.07 MOhm and CZ1 2.0 pF from VSENSE into N2, RZ2 2.14 MOhm and
       CZ2 1.0 pF from EO to VSS, MB 4 fingers
     - 18.3, ss_hot 100 uA
     - 49.5, 20.3, 20.2, 35.6, 57.0
   * - no_pairs
     - no compensation, MB 2 fingers
     - -18.4, ss_cold 10 mA
     - 88.4, 71.6, 23.8, 0.3, -12.7
   * - lead_n2
     - no_pairs with 300 kOhm and 10 pF from VSENSE into N2
     - -14.6, ss_cold 10 mA
     - 90.6, 74.4, 20.1, -0.1, -10.0
   * - long_mirrors
     - no_pairs with ML1, ML2, MO1, MO2 and MF at L = 4 um
     - -34.4, ss_cold 10 mA
     - 83.6, 38.0, 0.0, -13.8, -28.4
   * - long_mirrors_lag_vin
     - long_mirrors with 2 MOhm and 10 pF from EO to VIN
     - 12.9, tt no load
     - 12.9, 18.2, 39.9, 69.1, 74.6
   * - long_mirrors_lag_vss
     - long_mirrors with 1 MOhm and 10 pF from EO to VSS
     - 8.8, ss_hot 10 uA
     - 10.5, 10.3, 21.2, 44.4, 69.7
   * - adaptive_tail
     - no_pairs with MA, a copy of MS with its own RA, feeding the bias diode
       so that the OTA's tail grows with the load
     - void at ss_cold, see below
     - 88.6, 82.8, 77.1, 148.7, 154.0, readings without meaning
   * - tracking_rz_at_eo
     - chosen with RZ between EO and CZ
     - 49.4, ff_hot 1 mA
     - 84.6, 65.6, 69.6, 64.6, 69.4
   * - tracking_no_rz
     - chosen without RZ, MZ at L = 3 um, CZ 5 pF
     - 35.5, ss_hot 10 mA
     - 88.4, 77.6, 74.1, 73.9, 36.7
   * - chosen_mb4
     - chosen with MB at 4 fingers
     - 51.5, ff_hot 1 mA
     - 88.3, 80.4, 76.4, 66.3, 68.5
   * - chosen_mz2
     - chosen with MZ at L = 2 um
     - 58.8, ff_hot 10 mA
     - 88.5, 79.8, 77.2, 70.0, 69.8
   * - chosen_mz1
     - chosen with MZ at L = 1 um
     - 41.5, ff_hot 1 mA
     - 88.4, 82.6, 70.6, 60.9, 69.4
   * - recovery_cz16
     - chosen with CZ 1.6 pF and RZ 20 segments
     - 44.5, ss_cold 10 mA
     - 88.4, 81.0, 74.6, 65.6, 61.2
   * - recovery_cz125
     - chosen with CZ 1.25 pF and RZ 26 segments
     - 33.4, ss_cold 10 mA
     - 88.4, 80.6, 72.6, 63.8, 51.2
   * - no_floor
     - chosen without MF
     - 49.9, ff_hot 1 mA
     - 77.7, 76.6, 75.4, 65.7, 70.3

The second table gives the other rows, each the worst over the corners.
The quiescent current is 3.22 uA at ff_hot in every candidate but the long
mirrors (3.17 uA) and adaptive_tail (3.25 uA), and the output stays within
1.8003 V to 1.8052 V in every candidate but adaptive_tail.

.. list-table::
   :header-rows: 1
   :widths: 22 15 15 16 16 16

   * - Candidate
     - psrr_100hz (dB)
     - undershoot (mV)
     - settle (%)
     - recovery (V)
     - dropout (mV)
   * - chosen
     - 53.9
     - 14.4
     - 7.0
     - 1.868
     - 153
   * - start_pairs
     - 52.8
     - 29.9
     - 4.4
     - 2.906
     - 122
   * - no_pairs
     - 53.9
     - 11.1
     - 100.9, 2 void
     - 1.833
     - 153
   * - lead_n2
     - 45.8
     - 9.4
     - 101.0, 2 void
     - 2.862
     - 153
   * - long_mirrors
     - 58.3
     - 12.2
     - 100.2, 3 void
     - 1.850
     - 153
   * - long_mirrors_lag_vin
     - 58.3
     - 68.5
     - 134.9
     - 1.882
     - 153
   * - long_mirrors_lag_vss
     - 56.1
     - 93.2
     - 144.5
     - 2.061
     - 153
   * - adaptive_tail
     - 57.5
     - 17.5
     - 477.0, 3 void
     - 1.808
     - 861
   * - tracking_rz_at_eo
     - 53.9
     - 35.4
     - 5.7
     - 1.869
     - 153
   * - tracking_no_rz
     - 53.9
     - 31.2
     - 15.6, 1 void
     - 1.964
     - 153
   * - chosen_mb4
     - 53.6
     - 14.4
     - 7.0, 1 void
     - 1.872
     - 122
   * - chosen_mz2
     - 53.9
     - 12.8
     - 8.9, 1 void
     - 1.866
     - 153
   * - chosen_mz1
     - 53.9
     - 17.0
     - 3.9
     - 1.870
     - 153
   * - recovery_cz16
     - 53.9
     - 11.5
     - 4.3
     - 1.855
     - 153
   * - recovery_cz125
     - 53.9
     - 10.6
     - 2.8
     - 1.851
     - 153
   * - no_floor
     - 53.8
     - 14.7
     - 44.2
     - 1.868
     - 153

A void cell is a run that gave no figure. In no_pairs, lead_n2 and
long_mirrors, the settle runs at light load at the cold corners moved VOUT by
less than the reader's floor of 20 uV, because those loops cross over at a
higher frequency than the bench's table assumes. In chosen_mb4, chosen_mz2
and tracking_no_rz one settle run each failed to find its operating point at
ff_cold (see the hazard of the node Z above). In adaptive_tail the stb runs
at ss_cold at 1 mA and 10 mA found no crossing, and ten settle runs failed
to start.

Why the others lost
-------------------

* **start_pairs.** The lag pair from EO to VSS puts a pole between 2 and
  3 kHz, so the crossovers of 10 uA and 100 uA fall inside its dip, and the
  lead pair into N2 adds too little to make up for it. The margin is about
  20 degrees.
* **no_pairs and lead_n2.** With no network the pole at EO stays near 35 kHz
  while the crossover passes 100 kHz from 100 uA up, and the loop is
  unstable at 1 mA and 10 mA. A lead pair into N2 adds at most a few degrees,
  because its current reaches EO through a mirror capped by gm(ML2), and it
  costs the supply rejection (45.8 dB at ss_hot), because N2 follows VIN.
* **long_mirrors.** Longer mirrors raise the rejection by about 7 dB but
  also the OTA's gain, which moves every crossover up, so the loop is worse.
* **Fixed lag pairs.** A lag pair at EO, referred to VIN or to VSS, saves
  1 mA and 10 mA and costs the light loads (10 to 20 degrees at no load and
  10 uA), because a fixed pair cannot follow a crossover that moves 300
  times. This is the reason for a pair whose resistance follows the load.
* **adaptive_tail.** A tail that grows with the load keeps the OTA's gain,
  so the crossover at high load still passes the pole at EO. The sense copy
  MA closes a loop from PG through the tail back to PG that the stb probe
  cannot break, so its readings above 90 degrees mean nothing, the settle
  row fails by 477 %, and the growing floor current through MF holds PG up
  in dropout, which breaks the dropout row (861 mV at ss_hot). This is the
  hazard of case C1 in ``doc/design_review.rst``.
* **tracking_rz_at_eo.** It meets every row, but RZ's substrate capacitance
  reaches EO through CZ at light load, which costs 16 to 20 degrees at
  10 uA against the chosen order, and its undershoot is about 2.5 times
  larger.
* **tracking_no_rz.** Without RZ the resistance at 10 mA is MZ's alone and
  too small, the lag zero sits near the crossover, and the margin at 10 mA
  is 35 to 38 degrees.
* **chosen_mb4, chosen_mz2 and chosen_mz1.** These show the trade of MZ's
  length. A longer MZ raises the margin at 1 mA and 10 mA and lengthens the
  slow tail at 10 uA (8.9 % settle with L = 2 um, near its 10 % limit). A
  shorter one shortens the tail and loses the margin (41.5 degrees with
  L = 1 um). MB at four fingers gives the same margin and a lower dropout,
  and it was left out because one of its settle runs failed to converge.
* **recovery_cz16 and recovery_cz125.** A smaller CZ with a longer RZ
  lowers the recovery peak but not below 1.836 V, and it costs the margin
  at ss_cold, 10 mA.

The no_floor fault
------------------

The planted fault ``tests/faults/no_floor.patch`` removes MF from the
error amplifier's template, so the buffer carries only the sense current of
MS. The study's candidate ``no_floor`` is the same circuit. Without the
floor the pm row still holds (49.9 degrees at ff_hot, 1 mA) and so does the
undershoot row (14.7 mV). The settle row fails at ff_hot with no load, where
44.2 % of the first excursion is left against 0.47 % with MF. The step of
1 uA then moves VOUT by 2.94 mV instead of 0.13 mV, because the pass gate has
almost no current to move it and the loop crosses over near 19 Hz. The
fault's entry in ``signoff/ldo.toml`` therefore names
``spec:settle/schematic``.
