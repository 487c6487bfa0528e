Reduced extraction
==================

Signoff simulates each drawn cell from its extracted netlist. Magic's
extraction with parasitics "rc" writes every finger of a transistor as a
device of its own, with its own source and drain nodes and a mesh of wire
resistors between them. For the pass array that is 402 devices and 1,201
resistors, and the benches at the five corners took about eleven times the
CPU time of the schematic (README, section Sign-off run times). ``nitsize reduce`` writes a smaller netlist of
each drawn cell that keeps every capacitance and the resistance that the
figures depend on. Signoff takes it as the cell's ``extracted`` netlist, and
a comparison with Magic's full netlist holds it to the specification's
figures.

Making the netlists
-------------------

``make reduced`` draws each cell, extracts it with ``signoff extract`` and
reduces it. ``make`` builds the reduced netlists with the other views, so
that the copy of the project in which signoff plants a fault builds its
own.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - File
     - Contents
   * - ``build/extracted/CELL.spice``
     - Magic's full netlist, written by ``signoff extract signoff/ldo.toml
       CELL -D reduced=``
   * - ``build/reduced/CELL.spice``
     - The reduced netlist, written by ``nitsize reduce CELL``

The var ``reduced`` of ``signoff/ldo.toml`` names the reduced netlist as
``build/reduced/{cell}.spice``, and each drawn cell sets ``extracted =
"$reduced"``. Emptying the var with ``-D reduced=`` gives the cell no
``extracted`` netlist, so that ``signoff extract`` writes Magic's. Signoff's
pex check reads the reduced netlist, matches it against the schematic and
requires that it hold at least half of the capacitance that Magic finds.

``nitsize reduce`` prints the counts of devices, resistors and capacitors
before and after, the capacitance that it keeps and the capacitance that it
drops. A netlist that it cannot read, a line that is no device, resistor or
capacitor, and a wire resistor between two nets of different names end it
with status 2, naming the file or line, and write nothing.

What the reduction does
-----------------------

The reduction repeats four steps until none of them changes the netlist.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Step
     - What it does
   * - Parallel resistors
     - Resistors between the same two nodes become one of their parallel
       value.
   * - Chains
     - At a node that is no port, device terminal or tie, two resistors
       become one of their sum, and a single resistor that leads nowhere is
       dropped. The node's capacitors move to the neighbour across the
       smaller resistor.
   * - Joins
     - Within one piece of a net, device terminals whose potentials lie
       close together are joined into one node, by the rule below. Ports
       are never joined.
   * - Merges
     - Transistors of one kind whose four terminals share their nodes, or
       reach one node through equal resistors, and whose length, width and
       other parameters are equal, become one device. Its resistors to the
       shared node become one of their parallel value.

The first two steps and a merge behind equal resistors are exact for DC.
Only the joins change the network, and each join lowers the resistance
between any two nodes by at most the resistance between the nodes that it
joins.

Every capacitor is kept. A capacitor whose two nodes are joined would be
dropped and counted, and none is in the present cells. Capacitors between
the same two nodes are written as one. The floating metal that Magic ties
to ground through 1e15 ohm keeps its nodes and ties.

The joining rule
~~~~~~~~~~~~~~~~

The potentials come from one DC solution of each piece of a net that holds
a port. Each drain and source on the piece draws a share of 1 A in
proportion to its width, and the piece's ports return it. Two terminals at
one potential carry no current between them, so joining them changes
nothing while the fingers share the current as their widths do. The spread that a group may have is 5 % of the lowest potential in it.
A long route of small resistors has a potential that grows along it, so it
is never joined whole, and the resistance of a route to the block's ports
stays in the netlist.

A piece with a port but without a drain or source, such as the divider's
VFB, draws nothing, and its terminals other than the ports are joined into
one node. Its wire resistance then stays only between that node and the
ports. This drops at most a few ohm against the tens of kilohms of the
divider's segments.

A piece without a port is never joined. Its current flows between its own
terminals, in directions that the reduction does not know. In the routed
block PG is such a piece: in dropout the sense current of MS runs along it
from MS to the amplifier's output, and the pass array's gates hang off that
path. Joining PG's terminals by potentials taken from an assumed return
node read the dropout 1.1 mV low at ss_cold, with every other net left
whole, on the tree of commit 7286f47. The fingers of such a piece still
merge where they share their nodes or reach one node through equal
resistors.

Four ratios were compared on the routed block at ss_cold, each with the
short comparison below (one dropout sweep and one stb run at 10 mA and
10 mOhm), on the tree of commit 2c9b517. The ratio of 5 % keeps the
figures well inside their bounds with 129 of the block's 503 devices. A
ratio of 1 joins so much that both figures miss.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Ratio
     - ldo devices and resistors
     - ldo_pass devices in its own reduction
     - Dropout difference (mV)
     - pm difference (deg)
   * - 0
     - 503 and 2,263
     - 402
     - 0
     - 0
   * - 0.05
     - 129 and 668
     - 32
     - 0.17
     - 0.02
   * - 0.2
     - 107 and 541
     - 11
     - 0.57
     - 0.08
   * - 1
     - 103 and 513
     - 4
     - 2.88
     - 0.58

At a ratio of 0 only terminals at one potential join, and the steps are
exact for DC. A DC test of the pass array alone, with 100 mV across it, read
the same current from that netlist and from Magic's within 0.01 %. The
ratio of 0.2 also meets both bounds, but with less than half of the dropout
bound's margin left.

Merged fingers
~~~~~~~~~~~~~~

A merged device is written as one finger with ``m`` equal to the count of
fingers that it stands for, its junction areas and perimeters the mean of
theirs. Written instead as one device of the summed width and finger count,
as the schematic writes MP, the merged pass array made ngspice's operating
point fail on the block with Magic's ldo_ea (gmin and source stepping both
failed, and the transient operating point settled with VOUT at -2.6 V in
the dropout bench at ss_cold). The same merged netlist with each device
written back as its single fingers converged, and so does the form with
``m``, which ngspice evaluates once for all the fingers. The kit's mismatch
model scales each device's threshold spread by one over the square root of
``m`` times its area, so a merged device carries the spread of the mean of
its fingers.

The reduced cells
~~~~~~~~~~~~~~~~~

The table gives the counts that ``make reduced`` printed on the tree of
commit 2c9b517.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Cell
     - Devices, Magic
     - Devices, reduced
     - Resistors, Magic
     - Resistors, reduced
     - Capacitors, Magic
     - Capacitors, reduced
   * - ldo_pass
     - 402
     - 32
     - 1,201
     - 162
     - 41
     - 39
   * - ldo_ea
     - 75
     - 68
     - 677
     - 302
     - 322
     - 304
   * - ldo_divider
     - 26
     - 26
     - 163
     - 60
     - 231
     - 231
   * - ldo
     - 503
     - 129
     - 2,279
     - 668
     - 600
     - 595

Every cell keeps all of its capacitance, 894.0 fF in ldo_pass, 375.4 fF in
ldo_ea, 262.6 fF in ldo_divider and 1,529.3 fF in ldo, and drops none.

The comparison with Magic's netlist
-----------------------------------

``nitsize compare`` runs the block's schematic twice through ``signoff
sim``, once with Magic's full netlists of the three cells in place of
their schematics and once with the reduced ones, and holds each figure to
its bound. It writes ``build/compare/whole/CORNER/comparison.toml`` and
exits with status 1 when a figure misses its bound. A run that prints a
message in place of its figures, a bench without a compared figure and
figures that only one netlist printed end it with status 2.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - Bench
     - Bound on the difference
   * - dropout
     - dropout
     - 1 mV
   * - pm
     - stb
     - 0.5 deg
   * - psrr_100hz
     - psrr
     - 0.5 dB
   * - undershoot
     - load_step
     - 2 % of the full netlist's figure
   * - left_pct
     - settle
     - 0.5 points
   * - vout_min and vout_max
     - dc
     - 0.5 mV
   * - iq
     - iq
     - 1 % of the full netlist's figure

``make test`` runs the short form, ``nitsize compare --short --corner tt``,
on every build. It runs one dropout sweep and one stb run at 10 mA and
10 mOhm, the load of the pm row's least margin on the extracted block.

The whole comparison runs every point of the seven benches at one corner,
without mismatch samples, outside ``make test``. Its figures at ss_cold are
committed in ``tests/cases/extraction_comparison/ss_cold.toml``, written by
``nitsize compare --corner ss_cold --output
tests/cases/extraction_comparison/ss_cold.toml`` on the tree of commit
2c9b517, and a unit test holds them to their bounds. Every one of the 30
figures lies within its bound.

.. list-table::
   :header-rows: 1
   :widths: 22 18 30 30

   * - Figure
     - Points
     - Largest difference
     - At
   * - dropout
     - 1
     - 0.23 mV
     - 154.82 mV full, 154.59 mV reduced
   * - pm
     - 15
     - 0.03 deg
     - 10 mA, 10 mOhm, 43.08 deg full
   * - psrr_100hz
     - 1
     - below 0.001 dB
     - 1 mA, 56.31 dB on both
   * - undershoot
     - 2
     - 0.03 %
     - 10 mOhm, 9.73 mV full
   * - left_pct
     - 5
     - 0.006 points
     - 100 uA, 0.19 % full
   * - vout_min and vout_max
     - 4
     - below 0.1 mV
     - every point reads 1.8008 V to 1.8026 V on both
   * - iq
     - 2
     - 0.03 %
     - 3.6 V, 2.474 uA full

The routed block
----------------

Since the whole block is drawn, signoff simulates ``ldo`` itself from its
reduced netlist, ``build/reduced/ldo.spice``, which ``make reduced`` writes
from Magic's flat extraction of the block. ``make test`` runs the short
comparison on the routed block, ``nitsize compare --short --block --corner
tt``, and ``nitsize compare --block`` runs the whole comparison with the
block's flat netlists in place of its schematic.

The whole comparison of the routed block at ss_cold is committed in
``tests/cases/extraction_comparison/ss_cold_block.toml``, written by
``nitsize compare --block --corner ss_cold --output
tests/cases/extraction_comparison/ss_cold_block.toml`` on the tree of commit
2c9b517, and a unit test holds it to the bounds. Every one of its 30
figures lies within its bound.

.. list-table::
   :header-rows: 1
   :widths: 22 18 30 30

   * - Figure
     - Points
     - Largest difference
     - At
   * - dropout
     - 1
     - 0.17 mV
     - 155.09 mV full, 154.92 mV reduced
   * - pm
     - 15
     - 0.02 deg
     - 10 mA, 10 mOhm, 43.43 deg full
   * - psrr_100hz
     - 1
     - below 0.001 dB
     - 1 mA, 56.30 dB on both
   * - undershoot
     - 2
     - 0.01 %
     - 10 mOhm, 9.77 mV full
   * - left_pct
     - 5
     - 0.002 points
     - 10 uA, 2.78 % full
   * - vout_min and vout_max
     - 4
     - below 0.1 mV
     - every point reads 1.8008 V to 1.8026 V on both
   * - iq
     - 2
     - 0.03 %
     - 3.6 V, 2.474 uA full

The benches of the whole comparison took 412 s of CPU on Magic's flat
netlist and 84 s on the reduced one.

The operating point
-------------------

The inner nodes of the divider and of RZ touch only rhigh ends and
capacitors. With the extracted cells in place, some runs met a singular
matrix there, the operating point then failed every stepping, and ngspice
settled on a wrong state. On the reduced netlists at the five corners,
before the shunt below, four of the 400 mismatch samples of the dc bench
read 1.556 V to 1.568 V at no load at ss_cold, and one dropout run read
VOUT at -3.18 V. The schematic met the same singular matrix in 12 of the dc
bench's 420 runs without a wrong figure. Monte Carlo rows that read
-12.4 V with the three cells extracted were seen before this reduction and
were not run again on its tree, but a wrong state of the operating point
of this kind gives such figures.

``signoff/ldo.toml`` therefore sets ``rshunt=1e13`` for every simulation,
as the settle bench already did. A shunt of 1e13 ohm from each node gives
those nodes a path, and all of them draw well under 1 nA against the
divider's 1 uA. Each of the four samples, run again with the shunt,
converged to an output between 1.7965 V and 1.8104 V.

Times
-----

The README's section on sign-off run times lists the CPU and wall time of
every bench at the five corners on the schematic, on Magic's full netlists
of the three cells and on their reduced ones, each on two cores. Those runs
were made before the block was drawn.
