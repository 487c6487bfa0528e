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

The potentials come from one DC solution of each piece of a net. Each
drain and source on the piece draws a share of 1 A in proportion to its
width, and the piece's ports return it. On a piece without a port, the
node whose greatest resistance to another terminal is least returns it.
Two terminals at one potential carry no current between them, so joining
them changes nothing while the fingers share the current as their widths
do. The spread that a group may have is 5 % of the lowest potential in it.
A long route of small resistors has a potential that grows along it, so it
is never joined whole, and the resistance of a route to the block's ports
stays in the netlist.

A piece without a drain or source, such as a gate net or the divider's
links between rhigh ends, draws nothing, and its terminals other than the
ports are joined into one node. Its wire resistance then stays only
between that node and the ports. This drops at most a few ohm against the
tens of kilohms of the divider's segments and of RZ.

Four ratios were compared at ss_cold, each with the short comparison below
(one dropout sweep and one stb run at 10 mA and 10 mOhm), on the tree of
commit a5835bc, after the shunt described below. The ratio of 5 % keeps the
figures well inside their bounds with 32 devices in the pass array. A ratio
of 1 joins so much that the dropout moves by 3.35 mV.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 18 17 17

   * - Ratio
     - ldo_pass devices and resistors
     - ldo_ea devices and resistors
     - ldo_divider devices and resistors
     - Dropout difference (mV)
     - pm difference (deg)
   * - 0
     - 402 and 1,199
     - 75 and 581
     - 26 and 38
     - 0.03
     - 0.01
   * - 0.05
     - 32 and 162
     - 43 and 171
     - 26 and 38
     - 0.24
     - 0.03
   * - 0.2
     - 11 and 74
     - 42 and 134
     - 26 and 38
     - 0.78
     - 0.10
   * - 1
     - 4 and 54
     - 38 and 111
     - 26 and 38
     - 3.35
     - 0.36

At a ratio of 0 only terminals at one potential join, and the steps are
exact for DC. A DC test of the pass array alone, with 100 mV across it, read
the same current from that netlist and from Magic's within 0.01 %. The
ratio of 0.2 also meets both bounds, but with a quarter of the dropout
bound's margin left, and 5 % keeps three quarters of it for the routes
that the whole block adds.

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
commit a5835bc.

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
     - 43
     - 677
     - 171
     - 322
     - 234
   * - ldo_divider
     - 26
     - 26
     - 163
     - 38
     - 231
     - 231

Every cell keeps all of its capacitance, 894.0 fF in ldo_pass, 375.4 fF in
ldo_ea and 262.6 fF in ldo_divider, and drops none.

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
tests/cases/extraction_comparison/ss_cold.toml`` with the reduction of
commit a5835bc, and a unit test holds them to their bounds. Every one of the 30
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
     - 0.24 mV
     - 154.82 mV full, 154.58 mV reduced
   * - pm
     - 15
     - 0.03 deg
     - 10 mA, 10 mOhm, 43.08 deg full
   * - psrr_100hz
     - 1
     - 0.005 dB
     - 1 mA, 56.31 dB full
   * - undershoot
     - 2
     - 0.02 %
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
from Magic's flat extraction of the block. The reduction keeps 103 of its
503 devices. ``make test`` runs the short comparison on the routed block,
``nitsize compare --short --block --corner tt``, and ``nitsize compare
--block`` runs the whole comparison with the block's flat netlists in place
of its schematic.

The whole comparison of the routed block at ss_cold is committed in
``tests/cases/extraction_comparison/ss_cold_block.toml``. Every figure but
one holds its bound. The dropout reads 153.80 mV on the reduced netlist
against 155.09 mV on Magic's, 1.29 mV low against the bound of 1 mV, and
pm differs by 0.17 degree at 10 mA. At a joining ratio of 0.02 the dropout
still read 1.05 mV low, and at 0 it read Magic's figure exactly with all
503 devices. On the flat block, terminals of one potential can lie far
apart in the VIN and VOUT meshes, and joining them shorts resistance that
the unrouted pass array did not show. The short comparison at tt read the
dropout 0.75 mV low. The miss is listed in ``signoff/pending`` as
nitsize:misses:reduced_block, and the unit test that holds the committed
figures to their bounds is a strict expected failure until the joining rule
keeps that resistance.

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
