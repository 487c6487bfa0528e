Layout of the error amplifier
=============================

The error amplifier ``ldo_ea`` is drawn from the committed sizing with its
matched groups in common centroid, a dummy finger at both ends of each row
and a guard ring around each group, and its nets joined by the project's
grid router. A layout check of the project's own then reads the drawn GDS
and holds every group to a shared centroid, its dummies and its ring.

The cell itself is not drawn yet. This guide describes the parts that its
generator uses and that are built and tested now: the placement patterns of
the groups, the router and the layout check. The floorplan, the picture of
the cell and its sign-off figures follow with the generator.

Placement patterns
------------------

``nitsize/layout/patterns.py`` orders the fingers of a group in rows. Every
device of a group is an even number of one unit finger, at least two, which
the sizing guarantees (``doc/sizing.rst``). A group in one row is a
palindrome: each device's fingers split in half, the left half interleaved
as evenly as the counts allow and the right half its mirror. A group in two
rows puts half of each device's fingers in each row, the second row the
first reversed, which for the input pair gives the two-dimensional common
centroid of A B over B A. Each row gets a dummy finger at both ends. Every
device of a group then has its centroid at the group's centre.

.. list-table::
   :header-rows: 1
   :widths: 14 30 10 46

   * - Group
     - Devices and fingers
     - Rows
     - Pattern of the committed sizing, dummies marked D
   * - pair
     - M1 2, M2 2
     - 2
     - D M1 M2 D over D M2 M1 D
   * - loads
     - ML1 2, ML2 2, MO1 8, MO2 8, MF 10
     - 2
     - 15 fingers a row between dummies, the second row the first reversed
   * - sink
     - MND 2, MNO 2
     - 1
     - D MND MNO MNO MND D
   * - tail
     - MBD 2, MT 2
     - 1
     - D MBD MT MT MBD D

The patterns hold device names only. The layout check never reads them. It
finds each drawn finger's device from the drawn connectivity, so a finger
drawn in the wrong slot is seen where it is drawn. ``tests/test_patterns.py``
holds every group of the committed sizing to one centroid, with unequal
counts in both orders, and refuses counts that cannot share one.

The router
----------

``nitsize/layout/router.py`` joins the pins of a net on Metal1 to Metal4 over
one square grid of 0.50 um. Each grid point carries a wire of its metal's
least width, or, where a via lands, a pad that holds the via with 0.05 um of
metal on every side. The pitch is that pad of 0.29 um plus the 0.21 um
space of Metal2 to Metal4, so shapes of different nets on neighbouring
points keep the space rule. Metal1 and Metal3 run vertically and Metal2 and
Metal4 horizontally. A step against a layer's direction costs three steps
along it and a via four, and no via lands on another, since the lone pad
between them would be smaller than the metal's area rule.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Rule
     - Metal1
     - Metal2 to Metal4
     - Kit rule
   * - Least width (um)
     - 0.16
     - 0.20
     - M1.a, Mn.a
   * - Least space (um)
     - 0.18
     - 0.21
     - M1.b, Mn.b
   * - Space kept around obstacles (um)
     - 0.22
     - 0.24
     - M1.e, Mn.e
   * - Least area (um2)
     - 0.09
     - 0.144
     - M1.d, Mn.d

A caller builds a ``Router`` over a rectangle of the cell, marks every
shape already drawn on the routed layers as an obstacle with
``add_obstacles_from_cell`` (or single boxes with ``block``), and then calls
``route(net, pins)`` net by net. A pin is a metal and a box. The router
connects the pins nearest first, each with an A* search to the nearest
point already routed for its net, bounded by a count of expanded points, and
draws the wires and vias into the cell. A net that cannot be routed raises
``RouteError`` with the net and the pin that could not be reached. Mark the
pins of every net before the first route, or a net may cross the pin of a
later one.

A pin narrower than the gap between two grid lines and lying between them
cannot be reached. The kit's transistor columns sit 0.88 um apart, so every
other column misses a 0.50 um grid. The error amplifier's generator draws
its own straps to the grid, or routes on a pitch that the columns share.

``tests/test_router.py`` joins two pins, detours a blocked track (with the
blockage at exactly the kept space and 1 nm closer), fails a walled-in pin
with the net's name in either order of the pins, holds the space and width
rules between two nets with klayout.db's checks, routes the same case twice
to the same shapes, and refuses a pin outside the area, an unknown layer and
an exceeded bound.

The layout check
----------------

``nitsize/layout/centroid_check.py`` reads a cell's GDS and judges each
matched group from what is drawn. It flattens the top cell and extracts
every finger with klayout.db's MOS device extractor, one transistor a
channel where GatPoly crosses Activ, never merging fingers. Poly, the
diffusions, the taps, the contacts, Metal1 to Metal4 and the vias are
connected, and the labels on the metals' text layers name the nets. A
finger belongs to the device whose gate, source and drain nets it matches,
the source and drain in either order. A dummy is a finger whose gate and
both diffusions are on the group's rail, VSS for an nMOS group and VIN for
a pMOS group.

.. list-table::
   :header-rows: 1
   :widths: 28 44 28

   * - Figure
     - What it counts
     - Limit
   * - ``centroid_offset_dbu``
     - The largest distance between the centroids of the gate areas of two
       devices of one group, the larger of its x and y parts, in database
       units of 1 nm
     - 1
   * - ``groups_without_dummies``
     - Groups with a row whose finger beyond either end is not a dummy on
       the group's rail
     - 0
   * - ``groups_without_ring``
     - Groups that no closed ring of tap diffusion of the right type
       encloses, a p+ ring for nMOS and an n+ ring in the n-well for pMOS
     - 0

Run it as ``.venv/bin/python -m nitsize.layout.centroid_check [GDS] [--top
ldo_ea]``. It prints one line a group and then the three figures as ``name =
value`` lines. It exits 1 with the reason when the GDS is missing or cannot
be read, when the top cell is absent, when a device of a group has no
finger, when a finger inside a group's ring matches no device and is no
dummy, and when two labels name one net. A ring with a gap of even one
database unit encloses nothing.

``tests/test_centroid_check.py`` draws small cells with klayout.db and holds
the check to a centroid worked out for an ABBA row of unequal widths, to an
offset of exactly one unit (met) and of two (past the limit), to the worst of
two groups drawn in both orders, to a group with one dummy removed and a
ring with a gap, and to the failures above.

The input pair's dummies need an active area of their own. A dummy that
shared a diffusion with M1 or M2 would have that diffusion on TAIL, not on
VSS, and the check would find a finger that is neither a device nor a dummy.
