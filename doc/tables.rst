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
The header of the file names the polarity.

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
``build/tables/runs/``. It runs two decks one after the other, the main
sweep in the run's folder and the sweep at zero drain voltage in its
subfolder ``zero_vds/``. The runs are spread over the cores, one a core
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
array ``width_um``, and its other axes are those of the main grid. The array
``header`` holds one JSON text with these keys.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Key
     - Meaning
   * - ``format``
     - ``nitsize gm/ID table 3``, which the lookup checks. A table of an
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
- L, VDS, VSB, VGS or a finger width lies outside the swept grid (for
  example L below the device's minimum), since the lookup never
  extrapolates, or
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

Charts
------

``make`` draws one gm/ID against ID/W chart of each device at tt into
``build/tables/charts/sg13_hv_nmos_tt.png`` and
``build/tables/charts/sg13_hv_pmos_tt.png``, with ``nitsize chart``
(``nitsize/chart.py``). Each chart has one curve for the minimum length and
for 1, 2, 5 and 10 um, at VDS of 1.6 V and VSB of 0, drawn from the peak of
gm/ID up. Run it for another corner with ``nitsize chart --corner ff_hot``.
The charts are built and never committed.
