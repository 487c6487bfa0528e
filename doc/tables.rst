gm/ID tables
============

The error amplifier is sized in the gm/ID form. You choose a gm/ID and a
length for each matched group, and the tables give the current density, the
output conductance and the capacitances that follow from that choice. The
tables hold both 3.3 V devices of the kit, sg13_hv_nmos and sg13_hv_pmos, at
each of the five corners of the specification (the corner's process section
of ``cornerMOShv.lib`` at its temperature, without mismatch).

Each table is swept on one finger of 5 um width and stored per micrometre of
width. The channel conductance at zero drain voltage is the exception. It is
swept on fingers of six widths, because a narrow finger conducts a
different current per micrometre than a wide one. Voltages and currents are magnitudes, so a pMOS
table reads exactly like an nMOS one, with VGS, VDS and VSB all positive.
The header of the file names the polarity. Each table also holds the gate
capacitances and the junction capacitances of a device after layout, as
described under `Capacitances after layout`_.

Building the tables
-------------------

``make`` builds the tables before the netlist and the layout, and ``make
test`` builds them before the unit tests, which read them. You can also run
the sweep by hand::

    .venv/bin/python -m nitsize tables [--config signoff/ldo.toml] [--kit NAME]
        [--device NAME ...] [--corner NAME ...] [--grid FILE] [--jobs N]
        [--output build/tables]

The corners and the kit come from the sign-off configuration and its locked
limits file. One run sweeps one device at one corner and one length in batch
ngspice, with one thread, in a folder of its own under
``build/tables/runs/``. It runs its decks one after the other, the main
sweep in the run's folder, the sweep at zero drain voltage in its subfolder
``zero_vds/`` and the sweep after layout in ``layout/``. The run of each
device and corner's least length adds the junction sweep in ``junction/``.
The runs are spread over the cores, one a core
unless you give ``--jobs``, and each prints a line as it ends. A table is
written only when every run of its device and corner has passed. The run
folders keep each deck and log, and the sweep's text output is deleted once
it is read, because it is large.

The tables depend only on the sweep code (``nitsize/tables.py``, the batch
runner ``nitsize/runner.py`` and the configuration readers
``nitsize/config.py``), the kit files that a sweep reads, and the locked
limits file that holds the corners.
A planted fault's ``make`` therefore finds them up to date and does not sweep
them again. The README's time table gives the sweep's wall time and CPU
time.

The grid
--------

.. list-table::
   :header-rows: 1
   :widths: 15 55 30

   * - Axis
     - Nodes
     - Count
   * - L
     - 0.45 (nMOS) or 0.40 (pMOS), 0.45 (pMOS only), 0.5, 0.55 (nMOS only),
       0.6, 0.7, 0.8, 1.0, 1.3, 2, 3, 5 and 10 um
     - 12
   * - VSB
     - 0 to 1.5 V in steps of 0.125 V
     - 13
   * - VDS
     - 0.05 to 0.2 V in steps of 25 mV, 0.25 to 0.4 V in steps of 50 mV,
       0.5 to 0.8 V in steps of 0.1 V, 1.0 to 2.2 V in steps of 0.2 V,
       then 2.5, 2.8, 3.0, 3.3, 3.45 and 3.6 V
     - 28
   * - VGS
     - 0 to 3.6 V in steps of 10 mV
     - 361
   * - W, at zero VDS only
     - 0.3, 0.45, 0.6, 1, 2 and 5 um
     - 6

The voltages reach 3.6 V, the highest rail of the specification's corners
(ff_cold and ff_hot). That lies above the devices' 3.3 V rating, but the
devices see it. On that rail the buffer MB's source-drain voltage reaches
about 3.5 V, and the lookup answers only inside the grid. The finger widths
run from the least finger that the kit's generators draw, 0.3 um for both
devices, to the main grid's 5 um, and include MZ's 0.6 um.

The plan asked for about eight lengths and VSB at 0, 0.5, 1.0 and 1.5 V.
That grid is kept as a subset, and it was made denser because the
interpolation could not reach 2 % on it. The threshold voltage bends with VSB
and with length near the minimum, and the drain current near threshold
follows it exponentially. While the grid was being chosen, the lookup was
compared with fresh operating points at tt, as ``tests/test_lookup.py``
does. With VSB nodes 0.25 V apart it missed the drain current by up to 3 %,
and between lengths of 0.45 um and 0.6 um by up to 4.7 %. The dense steps of
VDS below 0.4 V serve gds in weak inversion, which falls as exp(-VDS/UT)
there.

The default grid is ``DEFAULT_GRID`` in ``nitsize/tables.py``. A TOML file
given with ``--grid`` replaces it, as ``tests/cases/tables_small_grid.toml``
does for the tests. The file must give every key of the grid, among them
``zero_vds_widths_um`` with two or more increasing widths of 0.3 um or more.

What a table holds
------------------

Each point of the grid keeps the quantities below, read from the device's
operating point in the same DC sweep.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Key
     - Unit
     - What it is
   * - ``id_w``
     - A/um
     - Drain terminal current per width. It includes the junction and
       gate-induced leakage, which sets the current of a pMOS at VGS near 0.
   * - ``gm_w``, ``gds_w``, ``gmb_w``
     - S/um
     - Transconductance, output conductance and body transconductance per
       width
   * - ``cgg_w``
     - F/um
     - Gate capacitance per width, the model's intrinsic value plus both
       overlap capacitances (``cgg + cgsol + cgdol``)
   * - ``cgs_w``, ``cgd_w``
     - F/um
     - Gate-source and gate-drain capacitance per width, each with its
       overlap (``cgs + cgsol``, ``cgd + cgdol``)
   * - ``vth``, ``vdsat``
     - V
     - Threshold and saturation voltage, as the model reports them

File format
-----------

A table is ``build/tables/DEVICE_CORNER.npz``, for example
``build/tables/sg13_hv_nmos_tt.npz``, written by numpy without pickling.
The grid's axes are the arrays ``length_um``, ``vsb_v``, ``vds_v`` and
``vgs_v``. Each quantity above is a single-precision array of shape (L, VSB,
VDS, VGS). The channel conductance at zero drain voltage, ``gds0_w``, is a
single-precision array of shape (W, L, VSB, VGS). Its finger widths are the
array ``width_um``, and its other axes are those of the main grid. The
capacitances after layout, ``layout_cgg_w``, ``layout_cgs_w`` and
``layout_cgd_w``, are single-precision arrays of shape (L, VSB, VDS, VGS)
over the main grid's lengths and the axes ``layout_vsb_v``,
``layout_vds_v`` and ``layout_vgs_v``. The junction curves
``junction_bottom``, ``junction_sti`` and ``junction_gate`` are
single-precision arrays over the reverse voltage ``junction_v``. The array
``header`` holds one JSON text with these keys.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Key
     - Meaning
   * - ``format``
     - ``nitsize gm/ID table 4``, which the lookup checks. A table of an
       older format fails to load and must be swept again.
   * - ``device``, ``polarity``
     - The device's name and ``n`` or ``p``
   * - ``corner``, ``process``, ``temperature_c``
     - The corner of the specification, its model section and temperature
   * - ``kit``, ``model_files``
     - The kit, and the path and SHA-256 of every kit file the sweep reads
   * - ``ngspice``
     - The simulator's version line
   * - ``width_um``, ``fingers``
     - The finger of the main grid
   * - ``axes``, ``grid``, ``units``
     - The order of the axes, their nodes and the unit of each quantity.
       The ``grid`` also lists the finger widths at zero VDS as
       ``width_um``.
   * - ``zero_vds_axes``, ``zero_vds_units``
     - The axes of ``gds0_w`` (``width_um``, ``length_um``, ``vsb_v``,
       ``vgs_v``) and its unit
   * - ``layout_axes``, ``layout_units``
     - The axes of the capacitances after layout (``length_um``,
       ``layout_vsb_v``, ``layout_vds_v``, ``layout_vgs_v``) and their unit.
       The ``grid`` lists their nodes under the same names.
   * - ``junction_axes``, ``junction_units``, ``junction_rule``
     - The junction curves' axis ``junction_v``, their units, and the
       geometry rule with the device's gate-edge trim and the length of the
       run that swept them
   * - ``generator``
     - The command that wrote the file

Looking up a device
-------------------

Load a table with ``nitsize.lookup.load`` and ask for a ratio at a length,
VDS and VSB, either at a VGS or at a wanted gm/ID::

    from nitsize import lookup

    table = lookup.load("sg13_hv_nmos", "tt")
    current_density = table.look_up("ID_W", length_um=1.6, vds=1.15, vsb=0.35, gm_id=14)
    vgs = table.vgs(14, length_um=1.6, vds=1.15, vsb=0.35)
    gain = table.look_up("GM_GDS", length_um=1.6, vds=1.15, vsb=0.35, vgs=vgs)

.. list-table::
   :header-rows: 1
   :widths: 35 15 50

   * - Name
     - Unit
     - Ratio
   * - ``ID_W``
     - A/um
     - Current density
   * - ``GM_W``, ``GDS_W``, ``GMB_W``
     - S/um
     - Conductances per width
   * - ``CGG_W``, ``CGS_W``, ``CGD_W``
     - F/um
     - Capacitances per width
   * - ``GM_ID``, ``GDS_ID``, ``GMB_ID``
     - 1/V
     - Conductances per drain current
   * - ``GM_GDS``
     -
     - Intrinsic gain
   * - ``GM_CGG``, ``FT``
     - rad/s, Hz
     - Transit frequency
   * - ``VTH``, ``VDSAT``, ``VGS``
     - V
     - Threshold, saturation voltage and gate-source voltage

The inverse, ``table.vgs``, searches the branch of gm/ID from its peak up to
the top of the VGS axis. Below the peak, gm/ID falls again as leakage takes
over the drain current, and that branch is never returned. For the width of
a device, divide its current by ``ID_W``.

Between nodes, the lookup interpolates with cubics through the four nearest
nodes of each axis, in log(L) across lengths, and with a cubic spline along
VGS. Currents and conductances are interpolated on their logarithm, which
turns linear below 1 fA/um so that a pMOS's gm can change sign near VGS = 0.

The lookup raises ``TableError`` with the reason when

- the table file is missing, truncated or of another format,
- the file holds the other device's polarity or another corner,
- L, VDS, VSB, VGS, a finger width or a junction's reverse voltage lies
  outside the swept grid (for example L below the device's minimum), since
  the lookup never extrapolates, or
- the wanted gm/ID is above the peak of gm/ID or below its value at
  VGS = 3.6 V.

``nitsize tables`` fails the same way on a kit that is not under
``$PDK_ROOT`` (a kit named nokit, for example), an unknown device or corner,
or a garbled grid file, and writes no table.

Channel conductance at zero drain voltage
-----------------------------------------

MZ, the pMOS of the error amplifier's lag pair, carries no DC current. Its
source and drain both sit at VIN's potential, so it works as a resistor at
VDS = 0 whose conductance follows the gate drive and therefore the load. The
main grid cannot give that conductance. It starts at VDS = 0.05 V, where
ID/VDS in weak inversion reads less than half the conductance at zero, and at
VDS = 0 the drain current is only leakage, which the lookup refuses because
the gm/ID form divides by it.

MZ is one finger of 0.6 um by 1.5 um, and a narrow pMOS finger conducts more
per micrometre of width than the main grid's 5 um finger. When the conductance
was swept on the 5 um finger alone, its value per micrometre scaled to
0.6 um read MZ's conductance 12 % to 37 % low, by the most in weak inversion
and at -40 C. The conductance is therefore swept over finger width as well.

Each run has a second deck for it, in the run folder's ``zero_vds/``. The
deck holds one finger of each width at the run's length. Each finger has its
drain tied to its source, and all share the gate and bulk sources. The deck
runs one DC sweep of VGS for each VSB of the grid and saves each finger's gds
from its operating point. A separate deck keeps the cost low, because
fingers added to the main deck would be evaluated at every point of its
sweeps. The table stores the conductance per micrometre of each finger's
width as ``gds0_w`` (S/um), over the widths, the main grid's lengths, VSB
values and VGS axis. The sweep reads the file as strictly as the main one and
fails on a missing or short file or on columns that do not name the fingers
in order. Both the sweep and the lookup refuse a conductance that is not
positive and finite. At VGS = 0 a pMOS's conductance is at leakage level but
positive.

Ask for it at a length, VSB, VGS and finger width, and multiply by the finger
width and the number of fingers::

    finger_width_um, fingers = 0.6, 1
    table = lookup.load("sg13_hv_pmos", "tt")
    per_width = table.channel_conductance(length_um=1.5, vsb=0.0, vgs=0.705,
                                          finger_width_um=finger_width_um)
    conductance = per_width * finger_width_um * fingers

The finger width is required. The lookup interpolates across widths with the
cubic through the four nearest widths in log(W), as across lengths, then as
the other conductances, with cubics in log(L) and VSB and a spline along VGS
on asinh(x / 1 fS/um). A finger width outside 0.3 to 5 um, like any other
coordinate outside the grid, raises ``TableError``.

``tests/test_lookup.py`` compares it with a fresh ngspice operating point at
VDS = 0 at MZ's bias, on one finger of MZ's 0.6 um, which is a node of the
widths, and on one of 0.8 um, between the nodes 0.6 um and 1 um. The pMOS
has L = 1.5 um, between nodes, and VSB is 0 or 0.35 V. VGS is 0.555, 0.705 or
0.905 V, between nodes, from weak inversion to about 0.2 V above threshold
at tt. Only gds is compared, within 2 %. The table gives the errors as
``pytest -s tests/test_lookup.py`` printed them on the tables of format 3.

.. list-table::
   :header-rows: 1
   :widths: 15 15 15 25 30

   * - Corner
     - VSB (V)
     - VGS (V)
     - At 0.6 um
     - At 0.8 um
   * - tt
     - 0
     - 0.555
     - -0.007 %
     - -0.067 %
   * - tt
     - 0
     - 0.705
     - +0.008 %
     - -0.015 %
   * - tt
     - 0
     - 0.905
     - +0.007 %
     - -0.007 %
   * - tt
     - 0.35
     - 0.555
     - -0.017 %
     - -0.105 %
   * - tt
     - 0.35
     - 0.705
     - -0.049 %
     - -0.101 %
   * - tt
     - 0.35
     - 0.905
     - +0.032 %
     - +0.010 %
   * - ss_cold
     - 0
     - 0.555
     - +0.007 %
     - -0.109 %
   * - ss_cold
     - 0
     - 0.705
     - +0.012 %
     - -0.055 %
   * - ss_cold
     - 0
     - 0.905
     - +0.019 %
     - -0.004 %
   * - ss_cold
     - 0.35
     - 0.555
     - -0.023 %
     - -0.143 %
   * - ss_cold
     - 0.35
     - 0.705
     - +0.011 %
     - -0.114 %
   * - ss_cold
     - 0.35
     - 0.905
     - -0.389 %
     - -0.466 %

The largest errors, at ss_cold with VSB of 0.35 V and VGS of 0.905 V, are
nearly as large at the 0.6 um node, where no interpolation across widths
takes part. Between widths the lookup adds about 0.1 % at most.

Accuracy
--------

``tests/test_lookup.py`` asks the lookup for the VGS of a wanted gm/ID, reads
ID, gm and gds there, and compares them with a fresh ngspice operating point
of one 5 um finger at that bias. Every coordinate lies between grid nodes
(L of 1.6 um and 7 um, VDS of 1.15 V, VSB of 0.35 V, and VGS from the
inverse). The table gives the worst of ID, gm and gds of each case at tt, as
``pytest -s tests/test_lookup.py`` printed it at commit 1238f74. The limit
is 2 %.

.. list-table::
   :header-rows: 1
   :widths: 25 15 20 20 20

   * - Device
     - L (um)
     - gm/ID 24 (weak)
     - gm/ID 14 (moderate)
     - gm/ID 5 (strong)
   * - sg13_hv_nmos
     - 1.6
     - 0.31 %
     - 0.18 %
     - 0.18 %
   * - sg13_hv_nmos
     - 7
     - 0.19 %
     - 0.06 %
     - 0.05 %
   * - sg13_hv_pmos
     - 1.6
     - 0.24 %
     - 0.05 %
     - 0.12 %
   * - sg13_hv_pmos
     - 7
     - 0.08 %
     - 0.23 %
     - 0.19 %

One more case lies above the devices' rating, at VDS of 3.5 V, between the
nodes 3.45 V and 3.6 V. A pMOS of L = 0.45 um at gm/ID of 5 and VSB of
0.35 V reads ID, gm and gds within 0.001 % there.

The grid is still too coarse in two places, and two harder cases of the same
test show them. They fail and are listed in ``signoff/pending`` under
``nitsize:misses:lookup_edges``. The gds of a long pMOS in strong inversion
at the edge of saturation (L of 7 um, gm/ID of 5, VDS of 0.45 V, which lies
between nodes 0.1 V apart) reads 2.99 % low at tt. The drain current of a
short nMOS near threshold at -40 C (L of 0.65 um, gm/ID of 24, VDS of
2.35 V, VSB of 1.35 V, at ss_cold) reads 2.02 % low. Give a device near its
saturation edge or near the minimum length at the cold corners some margin
when you size it from the tables.

Capacitances after layout
-------------------------

The kit's device models take a parameter ``pre_layout``. At its default of
1, which the schematic uses, the model adds an estimate of the overlap and
fringe capacitance that the layout will bring, through ``dlq``, ``lov`` and
``cfrw`` of ``sg13g2_moshv_parm.lib``. A device that Magic extracts from the
layout carries ``pre_layout=0`` and its own drawn junction geometry, and the
extraction supplies the wiring's capacitance. The loop model of the
extracted block therefore needs the gate capacitances at ``pre_layout=0``
and the junction capacitance of each drawn source and drain. Currents and
conductances do not depend on ``pre_layout``, so only the capacitances are
swept again.

Each run has a third deck for the gate capacitances, in the run folder's
``layout/``. It holds the main deck's 5 um finger at ``pre_layout=0`` and
runs one DC sweep of VGS for each VSB and VDS of its own grid below. It
saves cgg, cgs, cgd, cgsol and cgdol, and the table stores the sums with the
overlaps, as for the main quantities. The run of each device and corner's
least length has a fourth deck, in ``junction/``. It holds two off instances
of drawn geometry at ``pre_layout=0``, with gate, source and bulk at 0 V,
and sweeps their common drain in reverse bias, the nMOS's drain above its
bulk and the pMOS's below. It saves the junction capacitance's three parts
from the operating point, ``cjdbot``, ``cjdsti`` and ``cjdgat``. The
junction does not depend on length, so one curve a table is enough.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Key
     - Unit
     - What it is
   * - ``layout_cgg_w``
     - F/um
     - Gate capacitance per width at ``pre_layout=0``, with both overlaps
   * - ``layout_cgs_w``, ``layout_cgd_w``
     - F/um
     - Gate-source and gate-drain capacitance per width at
       ``pre_layout=0``, each with its overlap
   * - ``junction_bottom``
     - F/um2
     - Junction capacitance per area of the diffusion's bottom
   * - ``junction_sti``
     - F/um
     - Junction capacitance per length of the diffusion's edge along the
       shallow trench isolation
   * - ``junction_gate``
     - F/um
     - Junction capacitance per length of the diffusion's edge along the
       gate

At a typical bias, VDS of 1.15 V and VSB of 0 at tt, the capacitances at
``pre_layout=0`` lie below the schematic's. At L = 1.6 um and VGS = 0.7 V
the nMOS's cgg is 6.9 % lower and its cgd 44 % lower, and the pMOS's cgg is
11 % lower and its cgd 69 % lower. The pMOS also loses part of its intrinsic
capacitance, because its ``dlq`` at ``pre_layout=0`` shortens the length
over which its channel charge counts by about 0.1 um.

The grid after layout
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 15 55 30

   * - Axis
     - Nodes
     - Count
   * - L
     - The main grid's lengths
     - 12
   * - VSB
     - 0, 62.5 mV, then 0.125 to 1.5 V in steps of 0.125 V
     - 14
   * - VDS
     - 0, 25 mV, 50 mV, 0.1 to 0.3 V in steps of 50 mV, 0.4, 0.5, 0.65,
       0.8, 1.0, 1.25, 1.5, 1.9, 2.4, 3.0 and 3.6 V
     - 19
   * - VGS
     - 0 to 3.6 V in steps of 20 mV
     - 181
   * - Reverse voltage of the junction
     - 0 to 3.6 V in steps of 50 mV
     - 73

The grid was chosen by the same four-node cubic that the lookup uses,
compared with dense ngspice sweeps at tt, ss_cold and ff_hot. A plan of
seven VSB nodes up to 2 V and ten VDS nodes was too coarse. Through VSB nodes
0.25 V apart the cubic missed cgg near threshold by up to 11 %, because the
threshold moves with VSB faster than the capacitance's step in VGS can be
followed, and through ten VDS nodes it missed cgg by up to 8.4 % in strong
inversion. The added node at 62.5 mV serves VSB near 0, where the body
effect moves the threshold fastest. The VDS nodes are closest below 0.3 V,
where a device's cgd in weak inversion falls as exp(-VDS/UT) onto its
overlap. The grid ends at the main grid's VSB of 1.5 V, above which the
main lookup refuses a device anyway.

The ``--grid`` file gives this grid with the keys ``layout_vsb``,
``layout_vds``, ``layout_vgs_step`` (VGS runs from 0 V to ``vgs_stop``),
``junction_step`` and ``junction_stop``, all required and checked as the
others are.

The junction rule
~~~~~~~~~~~~~~~~~

The kit's PSP model (``swjuncap`` of 3 and ``swjunexp`` of 0) splits a
side's junction into three parts and turns an instance's drawn geometry into
their sizes as follows. Here ``ad``, ``pd`` and ``w`` are the instance's
drain area, drain perimeter and total width, and ``ng`` its finger count.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Size
   * - Bottom area AB
     - ``ad``
   * - Gate edge LG
     - ``w - ng * trim``, where the trim is twice the model's ``wot``,
       0.06 um for the nMOS and 0 for the pMOS
   * - STI edge LS
     - ``pd - LG``, or 0 where ``pd`` is shorter than LG

The source side follows the same rule with ``as`` and ``ps``. The rule was
found with probes at tt on fingers of 0.3, 2.55, 5 and 10 um, on a ``pd`` at
and below ``w`` and on two fingers. Each part per unit of its size agreed
between all of them to five digits. The simpler rule of LS = ``pd - w`` and
LG = ``w`` reads the nMOS's gate edge of a 0.3 um finger 18 % low. The
junction deck's first instance gives the curves, and its second instance,
of other geometry, must follow them within 0.1 %, so that a change of the
kit's rule fails the sweep rather than writing wrong curves.

Looking up the capacitances after layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Ask for the gate capacitances at a length, VDS, VSB and VGS, and for a
side's junction capacitance from its drawn area, perimeter and gate width
at a reverse voltage::

    table = lookup.load("sg13_hv_nmos", "tt")
    gate = table.layout_capacitances(length_um=1.6, vds=1.15, vsb=0.35, vgs=0.61)
    cgg = gate["cgg_w"] * width_um
    bottom, sti, gate_edge = table.junction_capacitance(1.2)
    drain = lookup.junction(table, area_um2=0.867, perimeter_um=5.78, width_um=2.55, voltage=1.2)

``layout_capacitances`` returns ``cgg_w``, ``cgs_w`` and ``cgd_w`` in F/um.
It interpolates their logarithm with the cubic through the four nearest
nodes of each axis, in log(L) across lengths and along VGS as well.
``junction_capacitance`` returns the three curves at a reverse voltage,
interpolated the same way. ``lookup.junction`` returns the side's
capacitance in F by the rule above. For several fingers of one finger each
on one net, as Magic extracts them, give the sums of their areas, perimeters
and widths and ``fingers`` for their count. A coordinate outside the grid
raises ``TableError``. A reverse voltage down to -0.1 V, a junction slightly
in forward bias, is read at 0 V. There the kit's junction is about 4 %
above its value at 0 V.

Accuracy after layout
~~~~~~~~~~~~~~~~~~~~~

``tests/test_lookup.py`` compares the capacitances after layout with fresh
ngspice operating points at ``pre_layout=0`` on one 5 um finger, with every
coordinate between nodes but for a VDS or VSB of 0. The table gives the
errors as ``pytest -s tests/test_lookup.py`` printed them. The limit is 2 %.

.. list-table::
   :header-rows: 1
   :widths: 16 10 8 10 10 10 18 18

   * - Device
     - Corner
     - L (um)
     - VDS (V)
     - VSB (V)
     - VGS (V)
     - cgg
     - cgd
   * - sg13_hv_nmos
     - tt
     - 1.6
     - 1.15
     - 0.35
     - 0.61
     - +0.082 %
     - -0.003 %
   * - sg13_hv_nmos
     - tt
     - 1.6
     - 1.15
     - 0.35
     - 1.23
     - -0.018 %
     - -0.168 %
   * - sg13_hv_nmos
     - tt
     - 0.65
     - 0.45
     - 0
     - 1.23
     - -0.002 %
     - -0.001 %
   * - sg13_hv_nmos
     - tt
     - 1.6
     - 0.175
     - 0
     - 0.57
     - -0.085 %
     - -0.386 %
   * - sg13_hv_nmos
     - tt
     - 8
     - 1.15
     - 0
     - 0.61
     - -0.019 %
     - +0.003 %
   * - sg13_hv_pmos
     - tt
     - 1.6
     - 1.15
     - 0.35
     - 0.63
     - -0.045 %
     - +0.001 %
   * - sg13_hv_pmos
     - tt
     - 1.6
     - 1.15
     - 0.35
     - 1.23
     - +0.004 %
     - -0.065 %
   * - sg13_hv_pmos
     - tt
     - 0.47
     - 0.45
     - 0
     - 1.23
     - -0.082 %
     - -0.151 %
   * - sg13_hv_pmos
     - tt
     - 1.5
     - 0
     - 0.35
     - 0.705
     - +0.315 %
     - -0.283 %
   * - sg13_hv_nmos
     - ss_cold
     - 1.6
     - 1.15
     - 0.35
     - 0.79
     - -0.105 %
     - +0.005 %
   * - sg13_hv_pmos
     - ss_cold
     - 1.5
     - 0
     - 0
     - 0.905
     - +0.006 %
     - +0.006 %

The junction rule is compared with the drain junction of a fresh off
instance of w = 2.55 um, ``ad`` = 0.867 um2 and ``pd`` = 5.78 um, and of
w = 10 um, ``ad`` = 3.4 um2 and ``pd`` = 20.68 um, for both devices at tt,
at the nodes 0.5 V and 2.5 V and at 1.234 V between nodes. All twelve cases
agree within 0.0001 %, against a limit of 1 %.

Over the whole grid, 6000 random biases at tt, ss_cold and ff_hot, 1000 of
each device at each corner, read cgg within 0.9 % everywhere. They read cgd
within 2 % at every length up to 1.6 um. On longer devices 163 of the
biases, most of them pMOS, read cgd up to 11.6 % off (a pMOS of about 9 um
at ff_hot). They lie near the saturation knee, where a long device's cgd
falls by up to two decades within 0.5 V of VDS onto its small overlap, and
where no practical VDS grid lets a cubic follow it. The error there never
exceeded 1 % of the device's cgg. When you model a device longer than
1.6 um close to its saturation voltage, take its cgd as good to about 12 %.

Cost of the sweep after layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The layout deck sweeps 266 curves of 181 points, about a third of the main
deck's points, and the junction deck one curve of 73 points. One run alone
(one device, corner and length, one thread) took 4.6 s without them and
6.0 s with them on the session machine, about 30 % more. The sweep on the
two-core CI machine should grow by the same share, which has not been
measured there. The whole sweep of 120 runs, 4 at a time, took
211 s of wall time and 527 s of CPU without them, and 249 s and 711 s with
them. Other work shared the machine during both sweeps. Each table grows by
about 7 MB to 65 MB.

Charts
------

``make`` draws one gm/ID against ID/W chart of each device at tt into
``build/tables/charts/sg13_hv_nmos_tt.png`` and
``build/tables/charts/sg13_hv_pmos_tt.png``, with ``nitsize chart``
(``nitsize/chart.py``). Each chart has one curve for the minimum length and
for 1, 2, 5 and 10 um, at VDS of 1.6 V and VSB of 0, drawn from the peak of
gm/ID up. Run it for another corner with ``nitsize chart --corner ff_hot``.
The charts are built and never committed.
