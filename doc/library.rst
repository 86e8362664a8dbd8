holquad library manual
======================

holquad draws matched analog structures from one kit-neutral description:
the cross-coupled quads, the differential pair and the current mirror, of
n-channel or p-channel devices. A description names the devices, their nets
and finger counts, their placement (a pattern, or for a pair or a mirror the
rows and unit from which the structure computes its own), the dummy gates at
the row ends, the matched and mirror groups and, where the structure needs
one, its own guard ring. Sizes (finger width and length) are given for each
kit in ``sizes/KIT.toml``, because a 1.2 V and a 1.8 V device of the same
role are not drawn at the same size. The kit module carries every layer
number, design rule and model name, so the structure code names no kit.

.. list-table:: Structures
   :header-rows: 1

   * - Structure
     - Module
     - Placement
     - Built
   * - quad
     - ``holquad/structures/quad.py``
     - the description's pattern, one or two rows
     - ``sqr`` and ``ccq`` on both kits
   * - differential pair (``dp``)
     - ``holquad/structures/dp.py``
     - ABBA in one row, AB over BA or BAAB over ABBA in two, a tail at the row
       ends where listed
     - the balun, interstage and Gilbert lower pairs on both kits
   * - current mirror (``mirror``)
     - ``holquad/structures/mirror.py``
     - reference and outputs on one centroid, cascodes at the row ends
     - the n-channel bias mirror and both p-channel mirrors on both kits
   * - poly-resistor array (``resarray``)
     - ``holquad/structures/resarray.py``
     - the description's pattern in one row, dummy units at both ends, its
       own substrate-tap ring
     - the generator's loads, gate bias lines and degeneration on both kits
   * - MIM array (``mimarray``)
     - ``holquad/structures/mimarray.py``
     - the description's pattern in rows, inside a ring of dummy units
     - the generator's coupling and series capacitors on both kits
   * - guard ring (``ring``)
     - ``holquad/structures/ring.py``
     - a substrate-tap ring, an n-well ring or both nested, around one or
       more placed structures
     - around the interstage and lower pairs on both kits

The quad, the pair and the mirror share ``holquad/structures/rows.py``: the
size checks, the symmetric track order, the ``Structure`` context with its
placed rows and masters, and the floorplans of one row and of two rows. A
structure's own module holds what its floorplan is made of, and the
placement and checks of every pattern are in ``holquad/patterns.py``. Their
own ring is drawn by the ring structure's code. The passive arrays and the
ring read a description format of their own, described in their sections.

Descriptions
------------

The squarer quad of the cubic-term generator is described in
``descriptions/sqr.toml``:

.. code-block:: toml

   name = "sqr"
   pattern = "CABDBDCAACDBDBAC"
   dummies = 6
   body = "vss"

   [device.A]
   kind = "nmos"
   gate = "rf_p"
   drain = "sq_main"
   source = "vss"
   fingers = 8
   size = "squarer"

   [match.squarer]
   main = ["A", "B"]
   dummy = ["C", "D"]

   [ring]
   net = "vss"

Each letter of the pattern places one unit of ``fingers`` gates of that
device, and a ``/`` starts the next row. A unit's columns alternate between
source and drain, starting with a source. A unit of even fingers has a
source at both ends, and one of odd fingers has its source at one end and
its drain at the other, so it can be turned end for end. Neighbouring units
share their end column, and each unit is turned so that the nets of the
shared columns agree. ``dummies`` gates tied to the body are placed at
each end of every row, on the net of the column that they continue.

``match`` holds the matched groups. Each group is a table of two or more
sets of devices, and the sets of one group must have the same number of
gates and share one centroid. Every device of a set must have the same
number of gates. A set of two devices whose nets differ on one terminal
makes a matched pair of nets, which the tracks place symmetrically, and so
do the two devices of a group of two sets of one device each (the pair).
``mirror`` holds mirror groups, whose sets share one centroid but may
differ in size.

A device is n-channel (``kind = "nmos"``) or p-channel (``"pmos"``), and
one structure holds one kind. For p-channel devices ``body`` is the net of
their n-well, the dummy gates sit on it, and the ring is an n-tap ring in
the well on that net. Where two neighbouring units of a pair or a mirror
share no column (separate sources, or a cascode beside a mirror device), a
separator of two dummy fingers stands between them, its gates and its middle
column on the body. A quad refuses such a row instead.

.. list-table:: Description keys
   :header-rows: 1

   * - Key
     - Meaning
   * - ``name``
     - cell name of the drawn layout, and the key of its sizes
   * - ``pattern``
     - order of the units, one letter for each unit, rows separated by ``/``
   * - ``dummies``
     - dummy gates at each end of every row, an even count
   * - ``body``
     - net of the substrate and of the dummy gates
   * - ``device.X``
     - ``kind``, ``gate``, ``drain``, ``source``, ``fingers`` per unit and
       ``size``, the name of an entry in the sizes file
   * - ``match.GROUP``
     - sets of devices (``SET = ["A", "B"]``) whose centroids must coincide
   * - ``ring``
     - the structure's own closed ring on ``net``: a substrate-tap ring, or
       for p-channel devices an n-tap ring in their n-well, whose net must be
       the body
   * - ``structure``
     - ``quad`` (the default, drawn from ``pattern``), ``dp`` or ``mirror``
   * - ``rows``, ``unit``
     - pair and mirror: one or two rows, and the fingers of one placed unit
   * - ``pair``, ``tail``
     - pair: its two devices, and the tail device placed at the row ends
   * - ``reference``
     - mirror: the diode device whose centroid every output shares
   * - ``mirror.GROUP``
     - sets of devices whose centroids must coincide, of any size

For a pair or a mirror, ``fingers`` is the device's total finger count and
``unit`` divides it into placed units, so that the description gives each
device's schematic finger count and the structure computes the pattern.

A description is refused with an error, and no layout is written, when the
pattern places no unit of a device or names a device that is not defined,
when the sets of a matched group differ in gate count, when two
neighbouring units of a quad cannot be turned to share a column, when the
rows differ in length, when the pattern gives a group no common centroid,
or when it has more than two rows. A pair is refused when its two devices
differ in size or finger count, share a gate or a drain net, or have an odd
count of units. A mirror is refused when its reference is not diode
connected (alone or through its cascode), when a device is neither an
output nor a cascode on one, or when the unit counts do not let an output
share the reference's centroid (the error names the output). Every
structure is refused when it mixes n-channel and p-channel devices, when
its p-channel devices have no ``body`` net, when its fingers differ in width,
when a finger is narrower than the kit's contact with its enclosure, or when
devices of different lengths are asked for in two rows. A kit that is not
known is refused with an error that lists the known kits.

Floorplan of one row
--------------------

A structure of one row is drawn from the bottom up as follows:

#. the bottom of the ring, which the columns on the body reach on metal1;
#. the column tracks on metal2, one for each other net of the columns
   (the drains, and the sources where they are not the body), placed over
   the diffusion and spread evenly across it where the fingers are wide;
#. the diffusion with a contact column at every source and drain;
#. the contacted poly bar of each unit with its metal1 gate bar;
#. a shield track on the body, the gate tracks, and a second shield track;
#. the top of the ring, which the dummy gates reach on metal1.

The nets of a matched pair are placed symmetrically about the middle of
their group of tracks, with the first pair outermost and the other nets
between them. The squarer quad therefore has its gate tracks in the order
``rf_p``, ``rf_cm``, ``rf_n`` between the two shields. Every gate route
runs from its gate bar up to the last gate track, and drops a via only on
its own track, so the routes of ``rf_p`` and ``rf_n`` cross the same tracks
and each input sees the same neighbours. The shields are tied to the body
by the dummy gate routes, and a row without dummies is drawn without them.

Where the column tracks do not fit over a narrow diffusion, the drain
columns reach down past it to their tracks, and the row moves up to keep
the ring's metal1 space below them. A column is also lengthened at its
lower end where its landing would be smaller than the kit's minimum area
(M1.d on SG13G2, li.6 and m1.6 on SKY130). The gate bar is placed from the
column tops below it: each cut and landing of the gate row keeps its
kit's space from the column cuts and landings, and the metal1 of a gate
route, which ends a via reach below the bar, keeps the metal1 space from
the column straps.

A net on both a column track and a gate track, the drain and gate of a
diode, is joined by a metal1 column left of the row end, and its tracks run
out to it.

A row whose devices differ in length (a mirror with its cascodes) is drawn
as one array for each run of one size, side by side at the kit's diffusion
space, each with its own end dummies and its own finger pitch. The arrays
share the row's vertical plan, so their fingers must share one width, and
every track runs across all of them. A group may not span two arrays.

Every coordinate lies on the kit's 5 nm grid. A size that is off that
grid is refused with the grid rule, and so is a size below the kit minimum
(Act.a, Gat.a1, difftap.2, poly.1a). A finger too narrow to hold a contact
with its enclosure on both sides is refused with the contact rules (Cnt.a
and Cnt.c, below 0.30 um on SG13G2). On SKY130 the kit minimum of 0.42 um
already holds a contact. Where finger pitch less length is an odd number of
grid steps, the gate sits one step nearer the column on its left.

Floorplan of two rows
---------------------

A structure of two rows (the cross-coupled quad) is drawn about a channel
of column tracks. The first row is turned over, with its gate bar below
its diffusion, and the second row stands upright above the channel, so
that both rows have their gate tracks on their outer sides and their
columns facing each other. From the bottom up:

#. the bottom of the ring;
#. the first row's gate tracks between two shields;
#. the first row, turned over;
#. the channel: tracks of the nets that only the first row's columns
   carry, then tracks of the nets that both rows carry at the same column,
   then tracks of the nets that only the second row's columns carry;
#. the second row;
#. the second row's gate tracks between two shields;
#. the top of the ring.

A column whose net is the same in both rows runs straight across the
channel. Any other column ends on a track in its own row's half of the
channel, so the columns of the two rows never meet. A net with a track in
both halves, and a gate net of both rows, is joined by a metal1 column
beyond the row ends, the two nets of a matched pair at opposite ends. The
gate tracks of the second row are in the reverse order of the first row's,
so each net of a matched gate pair has one track next to a row and one
further out. The dummy gates reach the ring through the shields. Columns on
the body, the sources of a mirror, end on channel tracks like any other
net, and the body's channel tracks run out over the ring's sides, where a
via1 ties them to its metal1. Where the rows carry an implant (the p
implant of p-channel rows, and nsdm on SKY130), they stand far enough apart
that the two implants keep their own space (pSD.b, psdm.1, nsdm.1).

Cross-coupled quad
------------------

The cross-coupled quad (``ccq``, ``descriptions/ccq.toml``) is the upper
quad of a Gilbert multiplier: two source-coupled pairs whose drains cross,
so that the devices on ``out_p`` are one of each pair, and so are those on
``out_n``.

.. list-table:: Ports of ccq
   :header-rows: 1

   * - Port
     - Devices
     - Description
   * - ``lo_p``, ``lo_n``
     - gates of A and C, of B and D
     - switching inputs
   * - ``tail_a``, ``tail_b``
     - sources of A and B, of C and D
     - the two pairs' common sources
   * - ``out_p``, ``out_n``
     - drains of A and D, of B and C
     - crossed outputs
   * - ``vss``
     - body, dummy gates
     - substrate and guard ring

Each device is drawn as four units of three fingers, two in each row, in
the pattern ``ADDABCCB / CBBCDAAD``. A unit of three fingers has its source
at one end and its drain at the other, so neighbouring units meet on a
shared column of the same net, and each row is one diffusion with two
dummy gates at each end. The pattern gives both matched groups, the
outputs (``out_p`` = A and D against ``out_n`` = B and C) and the inputs
(``lo_p`` = A and C against ``lo_n`` = B and D), one centroid and equal
second moments, and it gives the two pairs' sources the same: the first
row ends on ``tail_a`` and the second on ``tail_b``, so each tail carries
two of the four end dummies. No column has the same net in both rows, so
the channel holds a track of each of the four column nets for each row,
joined beyond the row ends.

The sizes are in ``sizes/KIT.toml`` (``switch``): 2.0 um fingers give
24 um a device at the kit's minimum length on each kit. That is less than
half of the generator schematic's SG13G2 quad (``XMU1`` to ``XMU4`` of
``ctg_gilbert``, 56 um / 0.13 um in 20 fingers), which is not drawn yet.
The library configurations also draw it at 1.0 um fingers (``ccq_w1p0``).
Its schematics ``schematics/KIT/ccq.spice`` name each unit, and the end
dummies as one device on each tail.

.. figure:: ../build/sg13g2/ccq.png

   The cross-coupled quad on SG13G2.

.. figure:: ../build/sky130/ccq.png

   The same description on SKY130.

Differential pair
-----------------

A pair (``structure = "dp"``) places two devices of one size on one
centroid, with the dummy gates at the row ends and its own ring. Its
sources are a shared tail net (the balun and interstage pairs) or two
separate nets (the Gilbert lower pair, degenerated by two resistors), from
the same code. The Gilbert lower pair is ``descriptions/dp_lower.toml``:

.. code-block:: toml

   name = "dp_lower"
   structure = "dp"
   rows = 2
   unit = 10
   dummies = 2
   body = "vss"
   pair = ["A", "B"]

   [device.A]
   kind = "nmos"
   gate = "if_p"
   drain = "d_p"
   source = "s_p"
   fingers = 20
   size = "pair"

Device B is the same on ``if_n``, ``d_n`` and ``s_n``. Each device's units
(``fingers`` over ``unit``) are spread over a row that reads the same from
both ends (BAAB for two units a row). In two rows the second row swaps the
devices (ABBA), so that both devices have the same places, ends and second
moment, and where a row holds one unit of each the rows cross (AB over BA).
The matched group ``pair`` (one set for each device) is added where the
description gives none, and its gate, drain and separate source nets are
the pair's matched nets, placed symmetrically on the tracks. With separate
sources a separator stands between A and B. In one row that leaves the end
units' sources with the dummies' diffusion and the middle ones without, so
the lower pair is drawn in crossed rows, which give both devices the same
neighbours. A tail device of the pair's size, where ``tail`` names it, is
placed in equal halves at both ends of every row
(``tests/cases/dp_tail.toml``).

.. list-table:: Ports of the generator's pairs
   :header-rows: 1

   * - Port
     - ``dp_balun``
     - ``dp_interstage``
     - ``dp_lower``
   * - gates of A, B
     - ``bg_p``, ``bg_n``
     - ``ig_p``, ``ig_n``
     - ``if_p``, ``if_n``
   * - drains of A, B
     - ``bal_n``, ``bal_p``
     - ``io_n``, ``io_p``
     - ``d_p``, ``d_n``
   * - sources
     - ``tail``
     - ``tail``
     - ``s_p``, ``s_n``
   * - body, dummy gates and ring
     - ``vss``
     - ``vss``
     - ``vss``

.. figure:: ../build/lib/sg13g2/dp_lower.png

   The Gilbert lower pair on SG13G2, AB over BA with a separator in each row.

.. figure:: ../build/lib/sky130/dp_balun.png

   The balun pair on SKY130, BAAB over ABBA.

Current mirror
--------------

A mirror (``structure = "mirror"``) has one reference device, diode
connected in the layout, and outputs that share its gate, each a whole
number of units. Every output's centroid lies on the reference's in x and
in y. In one row the row reads the same from both ends, which lets one
device hold an odd count of units (the one at the centre). In two rows the
second row is the first turned round, which asks for an even count of
every device. Where the counts allow neither, the description is refused
with an error that names the output. The reference takes the places
nearest the centre, then the outputs no larger than it, and the larger
outputs are spread over the rest, so the small feeds of the bias network
sit beside their reference and the tails spread over the whole row.

Cascodes, devices whose source is the drain of a mirror device, are drawn
in the same structure. Each cascode's units stand in one block, half at
each end of the row, with separators between blocks of different nets.
Cascodes of another length than the mirror stand in arrays of their own at
both ends of the row. The reference may be diode connected through its
cascode, as in the p-channel mirror, whose diode is the reference with its
low-voltage cascode.

An n-channel and a p-channel mirror come from the same code and
description form and differ only in ``kind`` and ``body``. A p-channel
mirror sits in an n-well with an n-tap ring on the well's net. The
p-channel mirror that feeds the quad's replica is
``descriptions/pmirror_quad.toml``:

.. code-block:: toml

   name = "pmirror_quad"
   structure = "mirror"
   rows = 2
   unit = 16
   dummies = 2
   body = "vdd"
   reference = "R"

   [device.R]
   kind = "pmos"
   gate = "pq"
   drain = "pq"
   source = "vdd"
   fingers = 128
   size = "unit"

   [device.Q]
   kind = "pmos"
   gate = "pq"
   drain = "vq"
   source = "vdd"
   fingers = 64
   size = "unit"

   [ring]
   net = "vdd"

The mirror group ``mirror`` (the reference and each output as a set) is
added where the description gives none.

.. list-table:: Ports of the generator's mirrors
   :header-rows: 1

   * - Mirror
     - Reference
     - Outputs (drain)
     - Cascodes (drain)
     - Body
   * - ``nmirror``
     - R on ``vtail``
     - P ``d1``, C ``d2``, Q ``d3``, I ``tail_i``, B ``tail_b``
     - gate ``ibias``: K ``ibias`` (the cascode diode, on ``vtail``),
       X ``pgate``, Y ``vpc``, Z ``pq``
     - ``vss``
   * - ``pmirror``
     - R, gate ``pgate``, drain ``p0``
     - S ``ps``, C ``pc``, B ``pb``, I ``pi``, L ``pl``
     - gate ``vpc``: K ``pgate`` (the reference's cascode), T ``vsq``,
       V ``vcas``, W ``vbb``, J ``vib``, M ``vgl``
     - ``vdd``
   * - ``pmirror_quad``
     - R on ``pq``
     - Q ``vq``
     - no row
     - ``vdd``

``nmirror`` is one row, because two rows of 16 um fingers leave diffusion
more than the latch-up distance (LU.2, 15 um) from the ring on SKY130. Its
cascodes are 1 um long against 0.5 um for the mirror, so they stand in
arrays of their own at both ends of the row. The p-channel mirror's
cascodes have the mirror's own size and share its rows.

.. figure:: ../build/lib/sg13g2/pmirror_quad.png

   The quad replica's p-channel mirror on SG13G2, in its n-well and n-tap
   ring.

.. figure:: ../build/lib/sky130/nmirror.png

   The n-channel bias mirror on SKY130, its cascodes in arrays of their own
   at both ends.

Poly-resistor array
-------------------

A resistor array places unit resistors of one width and length side by side
in one row, with dummy units at both ends and its own substrate-tap ring. A
letter of the pattern is one unit of that resistor. The units of a resistor
are joined in series (each node between two units on the side that they
share) or in parallel, on metal tracks below and above the row, so that
every unit has the same heads and the same neighbours. The squarer's two loads are
described in ``descriptions/res_sqload.toml``:

.. code-block:: toml

   name = "res_sqload"
   structure = "resarray"
   pattern = "ABBA"
   dummies = 1
   size = "load"

   [resistor.A]
   ends = ["vdd", "sq_main"]
   join = "series"

   [resistor.B]
   ends = ["vdd", "sq_dummy"]
   join = "series"

   [ring]
   net = "vss"

.. list-table:: Resistor array keys
   :header-rows: 1

   * - Key
     - Meaning
   * - ``pattern``
     - order of the units in the row, one letter for each unit
   * - ``dummies``
     - dummy units at each end of the row
   * - ``size``
     - name of the unit's ``width`` and ``length`` in the sizes file
   * - ``resistor.X``
     - ``ends``, the resistor's two nets, and ``join``, ``series`` (the
       default) or ``parallel``
   * - ``match.GROUP``
     - resistors whose units must share one centroid; without it every
       resistor of the array forms one group
   * - ``ring``
     - the array's substrate-tap ring on ``net``
   * - ``body``
     - net of the substrate and of both ends of every dummy unit, the ring's
       net when not given

The ports are the resistors' end nets in the order of the description,
then the body. A node between two series units of resistor A is named
``A_1``, ``A_2`` and so on. Every matched pair of nets (the two resistors'
differing ends and their series nodes) runs on tracks between shields on
the body, in the symmetric order of the quads.

.. list-table:: Ports of the resistor arrays, in schematic order
   :header-rows: 1

   * - Cell
     - Ports
     - Function
   * - ``res_sqload``
     - ``vdd``, ``sq_main``, ``sq_dummy``, ``vss``
     - loads from ``vdd`` to the two squarer outputs, ring and dummies on
       ``vss``
   * - ``res_balload``
     - ``vdd``, ``bal_p``, ``bal_n``, ``vss``
     - loads from ``vdd`` to the balun outputs
   * - ``res_isload``
     - ``vdd``, ``io_p``, ``io_n``, ``vss``
     - loads from ``vdd`` to the interstage outputs
   * - ``res_sqbias``
     - ``g_p``, ``vsq``, ``g_n``, ``vss``
     - bias lines from the common bias ``vsq`` to each squarer gate
   * - ``res_degen``
     - ``s_p``, ``s_n``, ``vss``
     - degeneration from each lower-pair source to ``vss``

On SG13G2 a unit is an ``rppd`` body on the PolyRes layer between heads of
gate poly, under the salicide block, with the p implant and EXTBlock over
the whole row.
On SKY130 it is a ``sky130_fd_pr__res_high_po`` body, whose model comes in
fixed widths (0.35, 0.69, 1.41, 2.85 and 5.73 um), so any other width is
refused. The schematic writes each unit as one instance in the form that
the extraction writes (``XRA1 vdd A_1 vss rppd w=4u l=4.565u`` on SG13G2,
``XRA1 vdd A_1 vss sky130_fd_pr__res_high_po_5p73 l=4.25`` on SKY130).

A resistor array is refused, and no layout is written, when its matched
resistors differ in unit count or do not share one centroid (both orders
are tested), when the pattern names an undefined resistor or leaves one out,
when two resistors join the same two nets, when the unit is narrower or
shorter than the kit's minimum or of a width that the kit's models do not
accept, and when the array cannot hold its dummies because no body net is
given.

LVS does not compare resistor bodies, so ``tests/test_resarray.py`` reads
each drawn array back with ``klayout.db`` and checks every resistor's unit
count, width and length and its metal path from one end to the other
against the description. A unit drawn too long and one unit too many, each
from a patched copy of the description inside the test, fail.

The squarer load's value is compared with the SG13G2 Process Specification
(Rppd: 260 ohm/sq, a line width delta of 6 nm and 35 ohm um at each head),
which gives 313.8 ohm a unit of 4 um / 4.565 um and 627.6 ohm for the load.
ngspice at tt on the written schematic gives 626.7 ohm, 0.14% lower
(``test_squarer_load_value``, whose limit is 5%; the deck of that test run
on 2026-12-20).

.. list-table:: Resistor arrays of the generator
   :header-rows: 1

   * - Cell
     - Resistors
     - SG13G2 unit (um), pattern
     - SKY130 unit (um)
     - Resistor A at tt, SG13G2 and SKY130
   * - ``res_sqload``
     - squarer loads ``XRL`` of the main and dummy squarer
     - 4 / 4.565, two in series, ABBA
     - 5.73 / 4.25
     - 628.2 and 627.0 ohm
   * - ``res_balload``
     - balun loads ``XRP``, ``XRN``
     - 2 / 1.915, two in series, ABBA
     - 2.85 / 1.22
     - 569.2 and 565.1 ohm
   * - ``res_isload``
     - interstage loads ``XRP``, ``XRN``
     - 2 / 6.715, two in series, ABBA
     - 2.85 / 6.67, and 1.41 / 2.715 (``res_isload_w1p41``)
     - 1812 and 1806 ohm
   * - ``res_sqbias``
     - squarer gate bias lines ``XRP1`` to ``XRP4``, ``XRN1`` to ``XRN4``
     - 0.5 / 48, four in series, ABBAABBA
     - 0.35 / 23.92
     - 98.16 and 99.11 kohm
   * - ``res_degen``
     - Gilbert source resistors ``XRS1``, ``XRS2``
     - 1 / 10, twenty in parallel, ABBABAAB five times
     - 0.69 / 4.53
     - 132.3 and 133.1 ohm

The values are the means over the 20 samples of the mismatch study (run of
2026-12-20 on the tree of 716ef8a, see below), on the extracted cells with
their ports at half the supply. A split load has one more pair of heads
than the schematic's single resistor, so its units are shorter than half
its length, sized so that its series value at tt equals that of the
schematic resistor. That sizing was a one-off ngspice run of 2026-12-20,
not kept: 626.7, 565.0 and 1805.5 ohm for the two units against 626.7,
564.9 and 1805.4 ohm for one instance of the schematic's size. The SKY130 units are sized
for the SG13G2 values, as the SKY130 generator is not yet sized. Each
array is also drawn at one more size, at another width, and the library
names it after that width: ``res_sqload_w2p0``, ``res_balload_w1p0``,
``res_isload_w1p0``, ``res_sqbias_w1p0`` and ``res_degen_w0p5`` on SG13G2,
and ``res_sqload_w2p85``, ``res_balload_w1p41`` (at the shortest unit,
0.51 um), ``res_isload_w1p41``, ``res_sqbias_w0p69`` and
``res_degen_w1p41`` on SKY130. A SKY130 unit must be at least 0.51 um long,
because Magic reads the body of a 0.505 um unit as narrower than the
0.35 um of P+ poly.1a.

.. figure:: ../build/lib/sg13g2/res_sqload.png

   The squarer loads on SG13G2: six ``rppd`` units of 4 um, two of them the
   end dummies, in the substrate-tap ring.

.. figure:: ../build/lib/sky130/res_sqload.png

   The squarer loads on SKY130: six units of 5.73 um with the tracks of
   ``sq_main`` and ``sq_dummy`` between shields, in the substrate-tap ring.

MIM array
---------

A MIM array places unit capacitors in rows, inside a ring of dummy units.
A letter of the pattern is one unit of that capacitor, and the capacitors
of the pattern must have equal unit counts and share one centroid in x and
in y. The balun's coupling pair is described in
``descriptions/mim_balcp.toml``:

.. code-block:: toml

   name = "mim_balcp"
   structure = "mimarray"
   pattern = "ABBA/BAAB"
   dummy_rings = 1
   size = "coupling"
   dummy = "vss"
   dummy_size = "ring"

   [capacitor.A]
   top = "sq_main"
   bottom = "bg_p"

   [capacitor.B]
   top = "sq_dummy"
   bottom = "bg_n"

.. list-table:: MIM array keys
   :header-rows: 1

   * - Key
     - Meaning
   * - ``pattern``
     - rows of units, ``/`` between rows, one letter for each unit
   * - ``dummy_rings``
     - rings of dummy units around the pattern, 1 or more
   * - ``size``
     - name of the unit's ``width`` and ``length`` in the sizes file
   * - ``dummy``
     - net of both plates of every dummy unit
   * - ``dummy_size``
     - name of the dummy ring's ``depth`` in the sizes file; without it the
       dummies take the unit's size
   * - ``capacitor.X``
     - ``top`` and ``bottom``, the nets of its two plates

The top plates are routed on the top metal in the channels between rows,
the first top net to a trunk on the left and the second to a trunk on the
right, so that the two never cross. Every top track spans the whole array
and the two margins are equal, so both top nets see the same metal. A top
metal holds two top nets, and a third is refused. The bottom plates drop to
a lower metal in the channels between columns and reach trunks below and
above the array. In every column channel the capacitors' tracks lie between
two tracks of the dummy net, the two nets of a matched pair placed
symmetrically and their order alternating from one channel to the next.
Each dummy's top plate is joined to its own bottom plate beside the unit,
on the outer side in the first and last columns. The ports are the top
nets, the bottom nets and the dummy net, and the schematic writes each unit
top plate first.

.. list-table:: Ports of the MIM arrays, in schematic order
   :header-rows: 1

   * - Cell
     - Top plates
     - Bottom plates
     - Dummies
   * - ``mim_sqcp``
     - ``rf_p``, ``rf_n``
     - ``g_p``, ``g_n`` (main squarer), ``rf_cm`` (dummy squarer)
     - ``vss``
   * - ``mim_balcp``
     - ``sq_main``, ``sq_dummy``
     - ``bg_p``, ``bg_n``
     - ``vss``
   * - ``mim_gilbert``
     - ``rf_p``, ``rf_n``
     - ``lo_p``, ``lo_n``
     - ``vss``


.. list-table:: MIM layers
   :header-rows: 1

   * - Role
     - SG13G2 ``cap_cmim``
     - SKY130 ``cap_mim_m3_1``
   * - bottom plate
     - Metal5
     - met3
   * - top plate and its cut
     - MIM, Vmim, TopMetal1
     - capm, via3, met4
   * - top routes
     - TopMetal1
     - met4
   * - bottom routes and trunks
     - Metal4, Metal3
     - met2, met1
   * - largest unit
     - 5625 um2 (MIM.g)
     - 30 um a side
   * - smallest side
     - 1.14 um (MIM.a)
     - 2.0 um

A MIM array is refused, and no layout is written, when its capacitors
differ in unit count or do not share one centroid in x or in y (both
orders), when a unit is above the kit's largest MIM or below its smallest,
when a side is off the kit grid, when the dummy ring would be thinner than
the kit allows, when the pattern names an undefined capacitor, leaves one
out or has rows of unequal length, when three or more nets are on top
plates, and when a net is on a top plate and on a bottom plate or the
dummies.

.. list-table:: MIM arrays of the generator
   :header-rows: 1

   * - Cell
     - Capacitors
     - SG13G2 units (um)
     - SKY130 units (um)
   * - ``mim_sqcp``
     - squarer coupling ``XCP``, ``XCN`` of the main and dummy squarer
       (14.2 um square), ``AD/BC/CB/DA``
     - 14.2 x 7.1, and 10 x 5 (``mim_sqcp_w10``)
     - 12.08 x 6.04, and 8 x 4 (``mim_sqcp_w8``)
   * - ``mim_balcp``
     - balun coupling ``XCP``, ``XCN`` (62 um square), ``ABBA/BAAB``
     - 31 x 31, and 24 x 24 (``mim_balcp_w24``)
     - 26.705 x 26.705, and 20 x 20 (``mim_balcp_w20``)
   * - ``mim_gilbert``
     - Gilbert series ``XCSP``, ``XCSN`` (7.4 um square), ``AB/BA``
     - 7.4 x 3.7, and 2 x 2 (``mim_gilbert_w2``)
     - 6.2 x 3.1, and 2 x 2 (``mim_gilbert_w2``)

Each capacitor is split into equal units of its schematic area. In
``mim_sqcp`` the main squarer's capacitors A and B and the dummy's C and D
each take one outer and one inner row, so that the two pairs hold the same
second moment (612.9 um2 and 144.7 um2 each on SG13G2, ``make centroid`` at
716ef8a) and a quadratic
gradient moves the common-mode coupling of both squarers alike. The SKY130
units hold each capacitor within 0.1% of its SG13G2 value (305.9, 5786 and
83.9 fF) from the kit's 2.0 fF/um2 and 0.19 fF/um of perimeter, against
1.5 fF/um2 and 0.04 fF/um on SG13G2. The schematic's balun pair is 62 um
square and its Gilbert divider is the 7.4 um series pair into the quad's
own gate capacitance, with no shunt capacitor. The dummy ring is 2 um deep,
but the top metal's spacing (TM1.b, 1.64 um) makes every row channel 8.2 um
tall on SG13G2, so the arrays are much larger than their MIM area:
``mim_balcp`` covers 15,068 um2 for 7688 um2 of MIM, ``mim_sqcp``
4552 um2 for 807 um2 and ``mim_gilbert`` 1679 um2 for
110 um2 (areas of the sign-off run at 716ef8a).

.. figure:: ../build/lib/sg13g2/mim_sqcp.png

   The squarer's four coupling capacitors on SG13G2 in their ring of
   2 um dummies, top routes running left and right in the row channels.

.. figure:: ../build/lib/sky130/mim_sqcp.png

   The same array on SKY130, its top plates on met4.

Guard ring
----------

The ring structure encloses one or more placed structures in a
substrate-tap ring, an n-well ring with n-taps, or both nested with the
substrate-tap ring inside. It draws the ring that the quads, pairs and
mirrors draw around themselves, whose code it shares. The interstage pair
in both rings is described in ``descriptions/ring_dp.toml``:

.. code-block:: toml

   name = "ring_dp"
   structure = "ring"
   form = "nested"
   substrate = "vss"
   well = "vdd"
   encloses = ["descriptions/dp_interstage.toml"]

.. list-table:: Ring keys
   :header-rows: 1

   * - Key
     - Meaning
   * - ``form``
     - ``substrate``, ``well`` or ``nested``
   * - ``substrate``
     - net of the substrate-tap ring (``substrate`` and ``nested``)
   * - ``well``
     - net of the n-well ring and its n-taps (``well`` and ``nested``)
   * - ``encloses``
     - descriptions of the structures placed inside, left to right

The enclosed structures are drawn by their own modules at the cell's sizes,
placed as subcells under their own names with their bottoms aligned, and
their labels are repeated in the top cell. One clearance, the widest of the
kit's tap, diffusion, n-well, landing and implant spacings (0.34 um on
SG13G2, 0.505 um on SKY130), separates the structures from each other and
from the ring. An n-well ring is an n-well band at least ``nwell.width``
wide with an n-tap ring at its centre, and it keeps ``nwell.space`` from an
enclosed n-well. The schematic is one flat subcircuit of the enclosed
devices, because the taps add no device. Its ports are the enclosed
structures' ports, then the ring nets. Where several structures are
enclosed, the instances and inner nets of the k-th end in ``_k``.

.. list-table:: Ports of the ring cells, in schematic order
   :header-rows: 1

   * - Cell
     - Enclosed ports
     - Ring nets
   * - ``ring_dp``
     - ``ig_p``, ``ig_n``, ``tail``, ``io_n``, ``io_p``, ``vss``
     - ``vss`` (substrate), ``vdd`` (n-well)
   * - ``ring_dp_well``
     - ``if_p``, ``if_n``, ``s_p``, ``s_n``, ``d_p``, ``d_n``, ``vss``
     - ``vdd`` (n-well)
   * - ``ring_dp_sub``
     - ``if_p``, ``if_n``, ``s_p``, ``s_n``, ``d_p``, ``d_n``, ``vss``,
       ``ig_p``, ``ig_n``, ``tail``, ``io_n``, ``io_p``
     - ``vss`` (substrate)


A ring is refused when its form is unknown, when a net of its form is
missing or one is given that the form has no ring for, when both nested
rings are on one net, when nothing is enclosed or an enclosed description
cannot be read or is itself a ring, when an enclosed n-channel body or
ring and the substrate ring are on different nets (the substrate joins
them), when two enclosed structures share a port other than the substrate
net, when the well net is a port of an enclosed structure, and when an
enclosed structure has no sizes.

.. list-table:: Ring cells
   :header-rows: 1

   * - Cell
     - Form
     - Encloses
   * - ``ring_dp``
     - nested, ``vss`` and ``vdd``
     - ``dp_interstage``
   * - ``ring_dp_well``
     - n-well ring on ``vdd``
     - ``dp_lower`` at its narrow size
   * - ``ring_dp_sub``
     - substrate-tap ring on ``vss``
     - ``dp_lower`` and ``dp_interstage`` side by side

.. figure:: ../build/lib/sg13g2/ring_dp.png

   The interstage pair on SG13G2 in its own ring, inside a substrate-tap
   ring and an n-well ring.

.. figure:: ../build/lib/sky130/ring_dp.png

   The same ring cell on SKY130.

Devices of the generator's layout
---------------------------------

The pairs and mirrors are drawn at the sizes of the SG13G2 generator
schematic (``schematics/sg13g2/ctg.spice`` at 858fc72). Every device keeps
the schematic's total width, length and finger count. The layout places it
as units of fewer fingers, which the generator's layout must use.

.. list-table:: Finger counts of the generator's layout on SG13G2
   :header-rows: 1

   * - Schematic device
     - W / L (um), ng
     - Cell, device
     - Units x fingers
   * - balun ``XM1``, ``XM2``
     - 600 / 0.2, 200
     - ``dp_balun`` A, B
     - 4 x 50, two a row
   * - interstage ``XM1``, ``XM2``
     - 240 / 0.2, 96
     - ``dp_interstage`` A, B
     - 4 x 24, two a row
   * - Gilbert ``XML1``, ``XML2``
     - 120 / 0.2, 20
     - ``dp_lower`` A, B
     - 2 x 10, one a row
   * - bias ``XM0``, ``XM1`` to ``XM3``
     - 64 / 0.5, 4
     - ``nmirror`` R, P, C, Q
     - 2 x 2
   * - interstage tail ``XMT``
     - 768 / 0.5, 48
     - ``nmirror`` I
     - 24 x 2
   * - balun tail ``XMT``
     - 2560 / 0.5, 160
     - ``nmirror`` B
     - 80 x 2
   * - bias ``XMC0`` to ``XMC3``
     - 128 / 1.0, 8
     - ``nmirror`` K, X, Y, Z
     - 4 x 2, two at each end
   * - bias ``XMP0``
     - 128 / 0.5, 32
     - ``pmirror`` R
     - 4 x 8
   * - bias ``XMPS``, ``XMPC``, ``XMPI``, ``XMPL``
     - 64 / 0.5, 16
     - ``pmirror`` S, C, I, L
     - 2 x 8
   * - bias ``XMPB``
     - 256 / 0.5, 64
     - ``pmirror`` B
     - 8 x 8
   * - bias ``XMPK0``
     - 256 / 0.5, 64
     - ``pmirror`` K
     - 8 x 8
   * - bias ``XMPKS``, ``XMPKC``, ``XMPKI``, ``XMPKL``
     - 128 / 0.5, 32
     - ``pmirror`` T, V, J, M
     - 4 x 8
   * - bias ``XMPKB``
     - 512 / 0.5, 128
     - ``pmirror`` W
     - 16 x 8
   * - bias ``XMPR``
     - 512 / 2.0, 128
     - ``pmirror_quad`` R
     - 8 x 16
   * - bias ``XMPQ``
     - 256 / 2.0, 64
     - ``pmirror_quad`` Q
     - 4 x 16

The narrow diode ``XMPD`` (11.5 um / 0.5 um in two fingers) that sets the
p-channel cascode gate has fingers of another width than the mirror's and
is not part of its structure. On SKY130 the same descriptions are drawn at
the same widths and lengths with the 1.8 V devices, all above that kit's
minimum length of 0.15 um. The generator is not yet sized on SKY130.

Building
--------

``make`` draws every description on every kit into ``build/KIT/CELL.gds``,
and the cells of the library configurations into ``build/lib/KIT/``. One
cell is drawn with::

   python -m holquad build descriptions/sqr.toml --kit sky130 \
       --sizes sizes/sky130.toml --out build/sky130/sqr.gds

The cells of a library list (``sizes/lib_KIT.toml``, one table for each
cell with its description and sizes) are drawn with::

   python -m holquad library sizes/lib_sky130.toml --kit sky130 --out build/lib/sky130

Each of them gets its schematic netlist beside its GDS. The netlist is
written by ``holquad/netlist.py`` from the description, the sizes and the
pattern's placement of the units, without the drawing code: every unit as
one instance, the end dummies as one device for each net and size that
they continue, and the separators as one device for each pair of nets that
they stand between, all with their gates on the body. At the squarer's own sizes it gives
the instances of ``schematics/KIT/sqr.spice``, which were written apart
from it, and a test holds the two equal on both kits.

``make pictures`` renders each built layout to ``build/KIT/CELL.png``, and
the generator's pairs and mirrors to ``build/lib/KIT/CELL.png``, with
KLayout and the kit's own layer properties. The pictures are built and never
committed.

.. figure:: ../build/sg13g2/sqr.png

   The squarer quad drawn from ``descriptions/sqr.toml`` on SG13G2.

.. figure:: ../build/sky130/sqr.png

   The same description drawn on SKY130.

Kits
----

The same description is drawn on SG13G2 and on SKY130. Each kit module in
``holquad/kits/`` is data: the GDS layer numbers, every design rule that the
drawing uses beside the kit's own rule name (the drawing grid and the
minimum areas among them), the contact levels from diffusion and poly up
to metal1, the implant layers, the layout choices (ring width, space from
the row to the ring, gate bar width, metal1 space to the ring), each beside
the rule that it serves, the laygo2 grids, the model names and the form of
the netlist parameters. The
structure code reads these and names no kit. The two kits differ as follows.

.. list-table:: What each kit module carries
   :header-rows: 1

   * - Item
     - SG13G2
     - SKY130
   * - n-channel diffusion
     - ``Activ``, no implant layer
     - ``diff`` inside ``nsdm``, 0.125 um around it (nsd.5a)
   * - substrate tap
     - ``Activ`` inside ``pSD``
     - ``tap`` inside ``psdm`` (psd.5b), contacts 0.12 um from the tap
       ends (licon.7)
   * - contact to metal1
     - ``Cont``
     - ``licon`` to ``li1``, then ``mcon`` to ``met1``
   * - poly contact
     - ``Cont`` on the poly bar
     - ``licon`` on the poly bar inside ``npc``, 0.1 um around it (licon.15)
   * - tracks
     - ``Metal2`` over ``Via1``
     - ``met2`` over ``via``
   * - smallest finger of the kit
     - 0.15 um wide, 0.13 um long
     - 0.42 um wide (difftap.2), 0.15 um long
   * - smallest finger drawn
     - 0.30 um wide (Cnt.a and Cnt.c), 0.13 um long
     - 0.42 um wide, 0.15 um long
   * - finger pitch at the smallest length
     - 0.52 um
     - 0.44 um
   * - n-channel model
     - ``sg13_lv_nmos``, ``ng`` fingers
     - ``sky130_fd_pr__nfet_01v8``, ``nf`` fingers
   * - p-channel diffusion
     - ``Activ`` inside ``pSD``, 0.30 um around it (pSD.i), in ``NWell``
     - ``diff`` inside ``psdm``, 0.125 um around it (psd.5a), in ``nwell``;
       the poly contacts 0.11 um clear of ``psdm`` (licon.9)
   * - n-tap ring of the n-well
     - ``Activ`` in ``NWell`` outside ``pSD``, 0.36 um from the row (pSD.i
       with pSD.d1)
     - ``tap`` inside ``nsdm`` (nsd.5b), 0.30 um from the row (difftap.3)
   * - n-well
     - 0.24 um around the n-tap ring (NW.e)
     - 0.18 um around the n-tap ring (difftap.10)
   * - p-channel model
     - ``sg13_lv_pmos``
     - ``sky130_fd_pr__pfet_01v8``

On SKY130 every source and drain column is a stack of ``licon``, an
``li1`` strap, ``mcon`` and a ``met1`` strap, and the tap ring carries
``li1`` and ``met1`` over its whole width, so the columns reach the ring on
metal1 as they do on SG13G2. The ``npc`` band of a unit runs across the
whole unit, so that the bands of abutting units merge instead of leaving
gaps under the 0.27 um that npc.2 asks for.

Sign-off of the library cells
-----------------------------

The library configurations ``signoff/lib_sg13g2.toml`` and
``signoff/lib_sky130.toml`` hold the squarer quad at its own size and at
four more sizes on each kit, the cross-coupled quad at two sizes, the
pairs, mirrors and passive arrays at the generator's sizes and one more
each, and the three ring cells, listed in ``sizes/lib_KIT.toml``. Every
cell signs off on its merged extraction (``extracted``). The squarer cells are the narrowest
finger that the library draws, fingers of 0.995 um and 1.995 um (an odd
number of grid steps, at longer lengths), and ``sqr_tail``, the quad in its
first order with its sources on a net of their own
(``tests/cases/sqr_tail.toml``), whose LVS checks that the source field is
drawn. Each cell must pass the kit's DRC, LVS and extraction. Its
``wiring_CELL`` rows hold the extracted wiring of the two nets of every
matched pair within 2% of each other (``rf_p`` and ``rf_n`` of the
squarer, ``lo_p`` and ``lo_n``, ``out_p`` and ``out_n``, ``tail_a`` and
``tail_b`` of the cross-coupled quad, the gates and drains of each pair and
the sources of the lower pair, and the port nets of every matched pair of
resistors and capacitors). The difference is rounded up to three
decimals, so a figure past 2% never prints as 2.000. That figure is printed by
``holquad/wiring.py``, which signoff runs on each cell's extracted netlist:
the sum of every capacitor on the net, and the difference over the smaller
of the two. The sum was compared once with ngspice, which drives each net
of an SG13G2 fixture's capacitors in turn with every other net held at 0 V
(``studies/wiring_check/run.py``): 21.9920 fF and 29.3328 fF against the
script's 21.992 fF and 29.333 fF. ``lib_sg13g2`` also carries the planted
fault ``loose_cross_coupled_quad``, which the centroid report must catch.

Both configurations gave ``SIGNOFF PASS`` at f809816 (``signoff run``, run
on 2026-12-20), and the fault was caught. The figures of that run follow.
The wiring is Magic's extraction, capacitance only.

.. list-table:: Library cells in the sign-off run
   :header-rows: 1

   * - Kit
     - Cell
     - Finger (um)
     - Area (um2)
     - Wiring (fF)
     - Matched nets (fF)
     - Difference
   * - SG13G2
     - ``sqr``
     - 3.0 / 0.13
     - 500.7
     - 133.9
     - ``rf_p`` 31.400, ``rf_n`` 31.525
     - 0.40%
   * - SG13G2
     - ``sqr_w0p30``
     - 0.30 / 0.13
     - 346.8
     - 115.9
     - ``rf_p`` 29.792, ``rf_n`` 29.934
     - 0.47%
   * - SG13G2
     - ``sqr_w0p995``
     - 0.995 / 0.25
     - 441.3
     - 138.3
     - ``rf_p`` 37.550, ``rf_n`` 37.690
     - 0.37%
   * - SG13G2
     - ``sqr_w1p995``
     - 1.995 / 0.5
     - 713.5
     - 179.1
     - ``rf_p`` 53.716, ``rf_n`` 53.856
     - 0.26%
   * - SG13G2
     - ``sqr_tail``
     - 1.0 / 0.135
     - 366.8
     - 136.6
     - ``rf_p`` 28.721, ``rf_n`` 28.774
     - 0.19%
   * - SG13G2
     - ``ccq``
     - 2.0 / 0.13
     - 246.9
     - 68.1
     - ``lo`` 18.127 / 18.105, ``out`` 19.157 / 19.149, ``tail`` 17.646 / 17.645
     - 0.12%, 0.04%, 0.00%
   * - SG13G2
     - ``ccq_w1p0``
     - 1.0 / 0.13
     - 207.9
     - 60.3
     - ``lo`` 17.020 / 16.999, ``out`` 16.085 / 16.077, ``tail`` 14.687 / 14.686
     - 0.13%, 0.05%, 0.00%
   * - SKY130
     - ``sqr``
     - 3.0 / 0.15
     - 439.1
     - 141.9
     - ``rf_p`` 21.819, ``rf_n`` 21.952
     - 0.61%
   * - SKY130
     - ``sqr_w0p42``
     - 0.42 / 0.15
     - 304.0
     - 91.7
     - ``rf_p`` 19.750, ``rf_n`` 19.912
     - 0.82%
   * - SKY130
     - ``sqr_w0p995``
     - 0.995 / 0.25
     - 385.8
     - 113.9
     - ``rf_p`` 24.868, ``rf_n`` 25.022
     - 0.62%
   * - SKY130
     - ``sqr_w1p995``
     - 1.995 / 0.5
     - 664.6
     - 166.5
     - ``rf_p`` 38.391, ``rf_n`` 38.512
     - 0.32%
   * - SKY130
     - ``sqr_tail``
     - 1.0 / 0.155
     - 320.7
     - 115.6
     - ``rf_p`` 19.292, ``rf_n`` 19.336
     - 0.23%
   * - SKY130
     - ``ccq``
     - 2.0 / 0.15
     - 219.9
     - 62.4
     - ``lo`` 14.775 / 14.747, ``out`` 18.442 / 18.426, ``tail`` 18.402 / 18.403
     - 0.19%, 0.09%, 0.00%
   * - SKY130
     - ``ccq_w1p0``
     - 1.0 / 0.15
     - 184.3
     - 51.2
     - ``lo`` 13.611 / 13.583, ``out`` 13.727 / 13.711, ``tail`` 13.571 / 13.572
     - 0.20%, 0.12%, 0.00%

The pairs and mirrors were signed off at 2653f47 (``signoff run`` on both
library configurations, run on 2026-12-20): both configurations gave
``SIGNOFF PASS``. The extra sizes are the lower pair at the narrowest finger
that the library draws on each kit (0.30 um / 0.13 um and 0.42 um /
0.15 um), the n-channel mirror at 1.0 um fingers (1.0 um and 2.0 um long)
and the quad replica's p-channel mirror at 0.30 um and 0.42 um fingers. The
generator's sizes of the pairs and mirrors are the same on both kits.

.. list-table:: Pairs and mirrors in the sign-off run at 2653f47
   :header-rows: 1

   * - Kit
     - Cell
     - Finger (um)
     - Area (um2)
     - Wiring (fF)
     - Matched nets (fF)
     - Difference
   * - SG13G2
     - ``dp_balun``
     - 3.0 / 0.2
     - 1556.4
     - 448.2
     - ``bg`` 133.618 / 133.618, ``bal`` 134.594 / 134.594
     - 0.000%, 0.000%
   * - SG13G2
     - ``dp_interstage``
     - 2.5 / 0.2
     - 736.1
     - 213.9
     - ``ig`` 65.726 / 65.726, ``io`` 62.736 / 62.736
     - 0.000%, 0.000%
   * - SG13G2
     - ``dp_lower``
     - 6.0 / 0.2
     - 420.8
     - 94.6
     - ``if`` 22.513 / 22.513, ``d`` 23.243 / 23.262, ``s`` 28.189 / 28.044
     - 0.001%, 0.081%, 0.517%
   * - SG13G2
     - ``dp_lower_w0p30``
     - 0.30 / 0.13
     - 188.3
     - 56.9
     - ``if`` 14.941 / 14.941, ``d`` 12.673 / 12.702, ``s`` 14.598 / 14.415
     - 0.003%, 0.226%, 1.269%
   * - SG13G2
     - ``nmirror``
     - 16.0 / 0.5 and 1.0
     - 5359.1
     - 1023.1
     -
     -
   * - SG13G2
     - ``nmirror_w1p0``
     - 1.0 / 1.0 and 2.0
     - 3827.8
     - 1215.9
     -
     -
   * - SG13G2
     - ``pmirror``
     - 4.0 / 0.5
     - 5867.7
     - 1672.7
     -
     -
   * - SG13G2
     - ``pmirror_quad``
     - 4.0 / 2.0
     - 3171.3
     - 532.9
     -
     -
   * - SG13G2
     - ``pmirror_quad_w0p30``
     - 0.30 / 0.5
     - 578.5
     - 171.1
     -
     -
   * - SKY130
     - ``dp_balun``
     - 3.0 / 0.2
     - 1342.9
     - 443.4
     - ``bg`` 99.828 / 99.828, ``bal`` 153.554 / 153.554
     - 0.000%, 0.000%
   * - SKY130
     - ``dp_interstage``
     - 2.5 / 0.2
     - 637.2
     - 206.9
     - ``ig`` 49.170 / 49.170, ``io`` 69.078 / 69.078
     - 0.000%, 0.000%
   * - SKY130
     - ``dp_lower``
     - 6.0 / 0.2
     - 360.5
     - 94.8
     - ``if`` 17.283 / 17.284, ``d`` 28.108 / 28.118, ``s`` 33.623 / 33.478
     - 0.008%, 0.038%, 0.436%
   * - SKY130
     - ``dp_lower_w0p42``
     - 0.42 / 0.15
     - 162.9
     - 43.0
     - ``if`` 11.050 / 11.052, ``d`` 9.648 / 9.662, ``s`` 11.074 / 10.915
     - 0.015%, 0.144%, 1.454%
   * - SKY130
     - ``nmirror``
     - 16.0 / 0.5 and 1.0
     - 4864.8
     - 1169.5
     -
     -
   * - SKY130
     - ``nmirror_w1p0``
     - 1.0 / 1.0 and 2.0
     - 3648.8
     - 906.6
     -
     -
   * - SKY130
     - ``pmirror``
     - 4.0 / 0.5
     - 5196.2
     - 2077.0
     -
     -
   * - SKY130
     - ``pmirror_quad``
     - 4.0 / 2.0
     - 3000.7
     - 766.6
     -
     -
   * - SKY130
     - ``pmirror_quad_w0p42``
     - 0.42 / 0.5
     - 497.1
     - 206.2
     -
     -

The balun and interstage pairs mirror exactly about their vertical axis, so
their matched nets read the same capacitance. The lower pair's sources
differ most (1.3% and 1.5% at the narrowest finger). Its placement mirrors
A onto B, but the two source tracks of each half of the channel lie one
above the other, which that mirror does not exchange. The residue was not
traced further. The mirrors have no wiring row, because a mirror's outputs
are not a matched pair of nets.

Before the tracks were ordered symmetrically, the SG13G2 quad in its first
order gave 21.992 fF on ``rf_p`` against 29.333 fF on ``rf_n`` (33% apart)
in the ``ctg_sg13g2`` run of that layout, with 110.3 fF of wiring and
460.1 um2.

Beyond the cells of the configurations, the squarer quad was drawn at 129
sizes on SG13G2 (every 5 nm from 0.30 um to 0.595 um, then every 35 nm to
2.98 um, at lengths from 0.13 um to 1.0 um) and at 105 sizes on SKY130
(from 0.42 um, lengths from 0.15 um to 1.0 um), and every one passed
signoff's DRC and LVS (``studies/library_sweep/run.py --kit KIT``, which
runs ``signoff run --only drc,lvs`` on a configuration that lists them, run
on 2026-12-20 at f809816). The sweep is a recorded study and not part of
CI. The generator configurations also draw ``sqr`` at its own size, where
the verdict stays ``SIGNOFF OPEN`` because the generator's own rows are
still open.

Passive arrays and rings in the sign-off run
--------------------------------------------

Both library configurations gave ``SIGNOFF PASS`` with the passive arrays
and the rings on the tree of 716ef8a (``signoff run``, 2026-12-20), each
cell on its merged extraction. The wiring is the pex figure of the whole
cell, and the difference is that of each matched pair of port nets
(``wiring_CELL`` rows, at most 2%).

.. list-table:: Passive arrays and rings at 716ef8a
   :header-rows: 1

   * - Kit
     - Cell
     - Area (um2)
     - Wiring (fF)
     - Matched nets, difference
   * - SG13G2
     - ``res_balload``
     - 129.0
     - 22.2
     - ``bal_p``/``bal_n`` 0.139%
   * - SG13G2
     - ``res_balload_w1p0``
     - 68.1
     - 12.5
     - ``bal_p``/``bal_n`` 0.15%
   * - SG13G2
     - ``res_degen``
     - 748.0
     - 120.4
     - ``s_p``/``s_n`` 0.195%
   * - SG13G2
     - ``res_degen_w0p5``
     - 290.2
     - 57.4
     - ``s_p``/``s_n`` 0.134%
   * - SG13G2
     - ``res_isload``
     - 199.7
     - 30.4
     - ``io_p``/``io_n`` 0.141%
   * - SG13G2
     - ``res_isload_w1p0``
     - 88.9
     - 15.3
     - ``io_p``/``io_n`` 0.149%
   * - SG13G2
     - ``res_sqbias``
     - 481.8
     - 86.9
     - ``g_p``/``g_n`` 0.276%
   * - SG13G2
     - ``res_sqbias_w1p0``
     - 767.3
     - 117.8
     - ``g_p``/``g_n`` 0.11%
   * - SG13G2
     - ``res_sqload``
     - 305.0
     - 46.3
     - ``sq_main``/``sq_dummy`` 0.162%
   * - SG13G2
     - ``res_sqload_w2p0``
     - 134.4
     - 22.9
     - ``sq_main``/``sq_dummy`` 0.14%
   * - SG13G2
     - ``mim_balcp``
     - 15067.9
     - 516.7
     - ``sq_main``/``sq_dummy`` 0.476%, ``bg_p``/``bg_n`` 0.255%
   * - SG13G2
     - ``mim_balcp_w24``
     - 10578.1
     - 411.9
     - ``sq_main``/``sq_dummy`` 0.474%, ``bg_p``/``bg_n`` 0.253%
   * - SG13G2
     - ``mim_gilbert``
     - 1678.9
     - 94.5
     - ``rf_p``/``rf_n`` 0.386%, ``lo_p``/``lo_n`` 0.086%
   * - SG13G2
     - ``mim_gilbert_w2``
     - 1136.0
     - 69.8
     - ``rf_p``/``rf_n`` 0.504%, ``lo_p``/``lo_n`` 0.068%
   * - SG13G2
     - ``mim_sqcp``
     - 4552.3
     - 266.8
     - ``rf_p``/``rf_n`` 0.327%, ``g_p``/``g_n`` 0.336%
   * - SG13G2
     - ``mim_sqcp_w10``
     - 3475.0
     - 224.2
     - ``rf_p``/``rf_n`` 0.35%, ``g_p``/``g_n`` 0.305%
   * - SG13G2
     - ``ring_dp``
     - 1027.2
     - 230.1
     - no row
   * - SG13G2
     - ``ring_dp_sub``
     - 1077.7
     - 242.7
     - no row
   * - SG13G2
     - ``ring_dp_well``
     - 261.1
     - 63.0
     - no row
   * - SKY130
     - ``res_balload``
     - 232.7
     - 21.6
     - ``bal_p``/``bal_n`` 0.85%
   * - SKY130
     - ``res_balload_w1p41``
     - 125.6
     - 14.4
     - ``bal_p``/``bal_n`` 0.619%
   * - SKY130
     - ``res_degen``
     - 499.1
     - 41.1
     - ``s_p``/``s_n`` 0.233%
   * - SKY130
     - ``res_degen_w1p41``
     - 878.3
     - 55.8
     - ``s_p``/``s_n`` 0.395%
   * - SKY130
     - ``res_isload``
     - 343.7
     - 21.9
     - ``io_p``/``io_n`` 0.851%
   * - SKY130
     - ``res_isload_w1p41``
     - 151.5
     - 14.4
     - ``io_p``/``io_n`` 0.633%
   * - SKY130
     - ``res_sqbias``
     - 276.4
     - 22.1
     - ``g_p``/``g_n`` 0.382%
   * - SKY130
     - ``res_sqbias_w0p69``
     - 400.1
     - 25.6
     - ``g_p``/``g_n`` 0.608%
   * - SKY130
     - ``res_sqload``
     - 544.3
     - 36.7
     - ``sq_main``/``sq_dummy`` 0.992%
   * - SKY130
     - ``res_sqload_w2p85``
     - 248.6
     - 21.6
     - ``sq_main``/``sq_dummy`` 0.852%
   * - SKY130
     - ``mim_balcp``
     - 8901.0
     - 895.5
     - ``sq_main``/``sq_dummy`` 0.023%, ``bg_p``/``bg_n`` 0.024%
   * - SKY130
     - ``mim_balcp_w20``
     - 5682.1
     - 579.2
     - ``sq_main``/``sq_dummy`` 0.03%, ``bg_p``/``bg_n`` 0.031%
   * - SKY130
     - ``mim_gilbert``
     - 635.4
     - 66.2
     - ``rf_p``/``rf_n`` 0.018%, ``lo_p``/``lo_n`` 0.126%
   * - SKY130
     - ``mim_gilbert_w2``
     - 420.7
     - 44.2
     - ``rf_p``/``rf_n`` 0.037%, ``lo_p``/``lo_n`` 0.131%
   * - SKY130
     - ``mim_sqcp``
     - 1980.5
     - 219.0
     - ``rf_p``/``rf_n`` 0.009%, ``g_p``/``g_n`` 0.437%
   * - SKY130
     - ``mim_sqcp_w8``
     - 1319.0
     - 152.4
     - ``rf_p``/``rf_n`` 0.014%, ``g_p``/``g_n`` 0.438%
   * - SKY130
     - ``ring_dp``
     - 938.8
     - 245.2
     - no row
   * - SKY130
     - ``ring_dp_sub``
     - 971.9
     - 207.1
     - no row
   * - SKY130
     - ``ring_dp_well``
     - 240.2
     - 58.6
     - no row

Mismatch of the passive arrays
------------------------------

Each resistor and MIM array of the library configurations has a testbench,
``ratio_CELL`` in ``signoff/lib_KIT.toml``, that gives the matching of its
elements on the cell's extracted netlist. It runs
``benches/passive_ratio.py``, which writes and runs one ngspice deck on the
cell with the kit's models. Every port is held by a voltage source, the
body (in a MIM array, the dummies' net) at 0 V and every other port at half
the supply. A resistor is stepped by 10 mV at the end that is not on the
body, and its resistance is the step over the change of current at its
other end, so no other path between the ports enters the figure. A
capacitor's top plate is driven in an AC analysis at 1 MHz with every other
port at AC ground, and its capacitance is the current into its bottom plate
over the angular frequency (the figure is the same from 1 kHz to 100 MHz).
The script prints each element's value (``a_ohm``, ``a_ff``) and the ratio
of each element to the first of its group (``ratio_b_a``). It fails on a
missing or unreadable netlist, a cell that the netlist lacks, an ngspice
error or a missing measurement.

No row of the specification uses these testbenches, so ``signoff run``
notes them as not run and they gate nothing. ``studies/passive_mismatch/run.sh``
runs them with ``signoff sim`` over 20 mismatch samples (seeds 1 to 20) at
the typical corner, prints the mean and standard deviation of each ratio,
and computes the spread that the kits' mismatch parameters give for the same
units. The table is its run of 2026-12-20 on the tree of 716ef8a.

.. list-table:: Ratio of matched elements over 20 mismatch samples
   :header-rows: 1

   * - Cell
     - SG13G2 mean
     - SG13G2 sd
     - SKY130 mean
     - SKY130 sd
   * - ``res_sqload``
     - 1.0016
     - 0.419%
     - 1.0002
     - 0.839%
   * - ``res_sqload_w2p0`` (SG13G2), ``res_sqload_w2p85`` (SKY130)
     - 1.0012
     - 0.764%
     - 0.9992
     - 1.854%
   * - ``res_balload``
     - 1.0013
     - 0.833%
     - 0.9988
     - 2.375%
   * - ``res_balload_w1p0`` (SG13G2), ``res_balload_w1p41`` (SKY130)
     - 1.0001
     - 1.751%
     - 0.9918
     - 3.628%
   * - ``res_isload``
     - 1.0006
     - 0.443%
     - 1.0001
     - 0.863%
   * - ``res_isload_w1p0`` (SG13G2), ``res_isload_w1p41`` (SKY130)
     - 1.0000
     - 1.067%
     - 0.9952
     - 1.712%
   * - ``res_sqbias``
     - 1.0006
     - 0.340%
     - 1.0020
     - 0.738%
   * - ``res_sqbias_w1p0`` (SG13G2), ``res_sqbias_w0p69`` (SKY130)
     - 0.9997
     - 0.189%
     - 1.0002
     - 0.353%
   * - ``res_degen``
     - 1.0006
     - 0.145%
     - 1.0002
     - 0.586%
   * - ``res_degen_w0p5`` (SG13G2), ``res_degen_w1p41`` (SKY130)
     - 1.0008
     - 0.453%
     - 1.0008
     - 0.263%
   * - ``mim_sqcp`` B/A, C/A, D/A
     - 0.9999, 1.0032, 1.0031
     - 0.106, 0.068, 0.067%
     - 1.0003, 1.0025, 1.0027
     - 0.065, 0.043, 0.046%
   * - ``mim_sqcp_w10`` (SG13G2), ``mim_sqcp_w8`` (SKY130)
     - 1.0005, 1.0061, 1.0063
     - 0.144, 0.151, 0.099%
     - 1.0002, 1.0045, 1.0045
     - 0.095, 0.083, 0.074%
   * - ``mim_balcp``
     - 1.0000
     - 0.021%
     - 1.0000
     - 0.014%
   * - ``mim_balcp_w24`` (SG13G2), ``mim_balcp_w20`` (SKY130)
     - 1.0000
     - 0.025%
     - 1.0000
     - 0.018%
   * - ``mim_gilbert``
     - 0.9993
     - 0.189%
     - 0.9999
     - 0.113%
   * - ``mim_gilbert_w2``
     - 0.9969
     - 0.484%
     - 0.9993
     - 0.217%

The spreads were compared with the kits' mismatch parameters
(``studies/passive_mismatch/calc.py``). On SG13G2 the squarer loads give
0.364% calculated from the ``rppd`` model's sheet, width and length terms
against 0.419% measured, and the Gilbert capacitors 0.191% from the
``cap_cmim`` term against 0.189%. On SKY130 the Gilbert capacitors give
0.103% against 0.113%, while the resistor arrays read about 1.4 times the
calculation (``res_balload`` 1.656% against 2.375%). Every array of one kit
draws the same random numbers at one seed, so the figures of one kit share
one sampling error, which for 20 samples is about 16% of a standard
deviation, and the SKY130 resistor figures lie high together. A mean away
from 1 comes from the extracted wiring of the matched elements: in
``mim_sqcp`` the dummy squarer's capacitors C and D, whose bottom plates
share ``rf_cm``, read 0.3% above the main capacitors A and B on both kits
(0.4% to 0.6% at the second size), because ``rf_cm`` couples more to the top
plates than ``g_p`` and ``g_n`` do. A run of the same testbench on the
schematic (``signoff sim --schematic``, 2026-12-20) kept those ratios
within 0.05% of 1.

Merged extraction
-----------------

The library cells sign off on the project's own extracted netlist,
``build/merged/lib_KIT/CELL.spice`` (``extracted`` in the library
configurations), which ``make`` writes from Magic's netlist of each cell.
Magic extracts one instance for each finger, which makes a transient of a
large cell several times dearer than its schematic, so the merge
(``python -m holquad.extract``) makes one instance of each schematic device
and keeps everything else as Magic wrote it:

#. Fingers on the same nets (drain and source in either order), with the
   same gate, body, model, length and finger width, are interchangeable.
   They are dealt to the schematic devices of that signature by finger
   count (``ng`` or ``nf`` times ``m``), so fingers of two schematic devices
   are never merged, even where the devices share every net (the squarer's
   dummy devices, or the units of a library quad).
#. Each schematic device becomes one instance in the schematic's terminal
   order, with the total width, the length, the finger count and any ``m``
   of the schematic, and the other parameters of Magic's line.
#. An instance whose four terminals are on one net is dropped.
#. The diffusion area and perimeter of every node, summed over all of
   Magic's instances on it (the dropped ones too), are split among the kept
   instances on that node by finger count. Magic puts the whole area of a
   shared node on one finger, and leaves ``as`` at zero on the others, while
   the SG13G2 model computes its own areas whenever ``as`` is zero. A node
   whose sum is zero under a kept instance is refused, so no kept instance
   is written with a zero area.
#. Every capacitor, resistor and passive subcircuit line (``rppd``,
   ``res_high_po``, ``cap_cmim``, ``cap_mim_m3_1``) is copied unchanged.

Before writing, the merged netlist is read back and compared with Magic's
netlist and the schematic: the same capacitor and copied lines, the same
total width for each schematic device and each signature, the same area
and perimeter sums for each node, and no zero area. A schematic may be flat
or hierarchical (a net ``n`` of instance ``x1`` becomes ``x1_n``, as in
sign-off). Any error prints ``extract: ...; nothing written`` and exits
non-zero, and a run prints ``extract.CELL.*`` lines with the instances read,
dropped and written and each node's sums.

``signoff extract`` writes the configuration's own netlist where
``extracted`` is set, so ``make`` takes Magic's netlists from a copy of each
library configuration without that key (``build/merged/magic_KIT/``).

``tests/test_extract.py`` runs the merge on real netlists of both kits
(the SG13G2 squarer, whose end dummy holds 110.9 um2 of source area, the
SG13G2 quad replica mirror with its resistor lines, the SKY130 lower pair)
and on cases written for it: equal capacitor and copied lines, equal width
for each schematic device, equal area and perimeter sums for each node, no
zero area and no shorted instance, the two dummy devices kept apart (also
at unequal finger counts in both orders), swapped drain and source, ``m``, a
hierarchical schematic, a cell of passive devices only, and 23 refused
inputs (a finger too many or too few in both orders, a finger or model that
the schematic does not have, a zero area, a missing, empty, garbled or
binary netlist, a bad schematic). Nine merged netlists that the read-back
check must refuse include a zero ``as`` and a zero ``ad``.

The merge keeps the schematic's form of a multi-finger device (``w`` the
total width, ``ng`` the finger count), whose gate capacitance the SG13G2
model computes lower than that of the same fingers as separate instances.
``studies/finger_form/run.py`` (run at tt on 2026-12-20, on the netlists of
``make`` at the commit that added it) shows it. On the SG13G2 lower pair
(``if_p`` 0.75 V, sources 0.2 V, drains 0.9 V, AC at 1 MHz) the drain
currents of Magic's and the merged netlist agree to six digits (2.79208 mA
and 1.68571 mA), while the capacitance is 228.07 fF against 184.94 fF at
``if_p``, 236.38 fF against 198.46 fF at ``s_p`` and 101.87 fF against
80.00 fF at ``d_p``. Ten 6 um fingers as ten instances give 136.31 fF of
gate capacitance at a gate voltage of 0.7 V, one ``w=60u ng=10`` instance
114.74 fF, and one ``w=6u m=10`` instance the same as the ten. At 0 V the
figures are 81.33 fF and 59.76 fF, so the difference does not depend on the
bias: it is a term of about 0.4 fF/um of each finger that the ``ng`` form
counts once. The schematic and the merged netlist therefore agree with each
other, and both read below Magic's netlist. The sign-off command's notes on
the kit give the same direction for RF devices simulated finger by finger
(up to 20% more gate capacitance). The generator's comparison of the merged
netlist with Magic's must state this term.

Centroid report
---------------

``holquad/centroid.py`` reads a GDS, extracts the gates and their nets with
``klayout.db`` and checks every matched and mirror group of the
description::

   python -m holquad.centroid build/sg13g2/ccq.gds --kit sg13g2 --description descriptions/ccq.toml

It reads the gates of the description's kind: n-channel gates outside the
n-well, or p-channel gates inside it. Each gate (poly over diffusion) is
given to the device whose gate net and two diffusion nets it carries, and a
gate on the body that belongs to no device (an end dummy or a separator)
counts as a dummy. Each group first prints its kind
(``centroid.mirror.kind = mirror``). For each set it prints the number of
fingers, the centroid, the second moment about that centroid (the
gate-width weighted mean of the squared distance) and the diffusion-edge
index (the mean over its fingers of 1/(SA + L/2) + 1/(SB + L/2), SA and SB
the distances from the gate to the two ends of its diffusion). A group
fails when a set is empty, when its sets differ in size, when two
centroids lie half a placement pitch (5 nm) or more apart in x or in y,
when its fingers are not one array (each row of the array must be one
diffusion, so four loose devices fail however symmetric their placement),
when a device of another group lies inside the array, or when a row of the
array has no dummy gate at one of its ends. Unequal second moments and
edge indices are printed and fail nothing. A mirror group is held to the
same rules except the equal size: its sets may differ in fingers and gate
width, and must still share one centroid, form one array with dummies at
its ends and hold no foreign gate.

For a resistor or MIM array the sets are its matched resistors (the
``match`` groups) or its capacitors (one group ``capacitors``). Each
resistor body or MIM unit is given to the element whose nets its terminals
reach through the metal (a series resistor's units are followed along
their chain), and each set prints its units, centroid and second moment. A
group fails when its sets differ in units or area, when their centroids lie
half a placement pitch or more apart, when a resistor group is not one row
at one spacing with a dummy unit at both ends, when a MIM group does not
fill its box inside a full ring of dummy units, or when a unit of another
element lies inside the group's box. For a ring cell the report checks each
enclosed structure on its own subcell and prints its lines under the
subcell's name (``centroid.dp_interstage.pair = pass``).

``make centroid`` runs the report on ``sqr`` and ``ccq`` and on the
library's pairs, mirrors, passive arrays (at both sizes) and rings of both
kits, and CI runs it.

The figures were compared once with a count of gate positions on an ABBA
row of two-finger units with end dummies on both kits
(``test_figures_against_a_count_of_gate_positions``), where they agree to
every printed decimal. The centroid of a mirror was compared the same way
on a p-channel mirror of two rows (``RRRO / ORRR``) on both kits
(``test_mirror_figures_against_gate_positions``): the mean of the finger
centres that the pattern gives each set, read from the GDS, equals the
report's figures.

.. list-table:: Centroid report at f809816 (``make centroid``, 2026-12-20)
   :header-rows: 1

   * - Kit
     - Cell
     - Set
     - Centroid (um)
     - Second moment (um2)
     - Edge index (1/um)
   * - SG13G2
     - ``sqr``
     - main, dummy
     - 37.440, 2.220
     - 369.16, 369.16
     - 0.0831, 0.1001
   * - SG13G2
     - ``ccq``
     - out_p, out_n, lo_p, lo_n
     - 8.320, 6.460
     - 21.600 each
     - 0.3847 each
   * - SKY130
     - ``sqr``
     - main, dummy
     - 32.120, 2.260
     - 264.31, 264.31
     - 0.0983, 0.1186
   * - SKY130
     - ``ccq``
     - out_p, out_n, lo_p, lo_n
     - 7.480, 6.675
     - 18.307 each
     - 0.4579 each

.. list-table:: Centroid report of the pairs and mirrors at 2653f47 (``make centroid``, 2026-12-20)
   :header-rows: 1

   * - Kit
     - Cell
     - Sets (fingers)
     - Centroid (um)
     - Second moment (um2)
     - Edge index (1/um)
   * - SG13G2
     - ``dp_balun``
     - A, B (200 each)
     - 60.320, 6.380
     - 1127.26 each
     - 0.0769 each
   * - SG13G2
     - ``dp_interstage``
     - A, B (96 each)
     - 30.160, 5.960
     - 263.48 each
     - 0.1342 each
   * - SG13G2
     - ``dp_lower``
     - A, B (20 each)
     - 8.700, 10.530
     - 40.79 each
     - 0.3774 each
   * - SG13G2
     - ``nmirror``
     - R, P, C, Q (4 each), I (48), B (160)
     - 139.040, 8.720
     - 0.97, 7.16, 19.55, 38.14, 3475.44, 3488.87
     - 0.0199 to 0.0502
   * - SG13G2
     - ``pmirror``
     - R (32), S, C (16), B (64), I, L (16)
     - 119.680, 12.080
     - 71.66, 170.78, 170.78, 864.65, 369.03, 369.03
     - 0.0170 to 0.0180
   * - SG13G2
     - ``pmirror_quad``
     - R (128), Q (64)
     - 121.380, 6.545
     - 1939.00, 9189.44
     - 0.0199, 0.0612
   * - SKY130
     - ``dp_balun``
     - A, B (200 each)
     - 49.920, 6.625
     - 774.36 each
     - 0.0932 each
   * - SKY130
     - ``dp_interstage``
     - A, B (96 each)
     - 24.960, 6.195
     - 182.43 each
     - 0.1628 each
   * - SKY130
     - ``dp_lower``
     - A, B (20 each)
     - 7.200, 10.685
     - 36.05 each
     - 0.4589 each
   * - SKY130
     - ``nmirror``
     - R, P, C, Q (4 each), I (48), B (160)
     - 124.800, 8.760
     - 0.76, 5.63, 15.36, 29.96, 2730.45, 2740.99
     - 0.0225 to 0.0569
   * - SKY130
     - ``pmirror``
     - R (32), S, C (16), B (64), I, L (16)
     - 106.080, 12.065
     - 67.17, 145.05, 145.05, 690.17, 300.80, 300.80
     - 0.0191 to 0.0203
   * - SKY130
     - ``pmirror_quad``
     - R (128), Q (64)
     - 116.280, 6.465
     - 1779.36, 8433.31
     - 0.0207, 0.0641

Every set of a mirror lies on its reference's centroid. The second moments
of a mirror differ by design: the reference and the small feeds sit at the
centre, and a large output spreads over the row. The quad replica's output
Q holds the row ends, so its second moment and edge index are about four
and three times the reference's.

The squarer's dummy set holds the two outermost units, so its edge index
stays about 20% above the main set's. With six dummy gates at each end the
nearest active finger lies 3.5 um (SG13G2) or 2.9 um (SKY130) from the
diffusion end. The squarer in its first order (``ACBDDBCA`` with two dummy
gates a side) gave 507.61 um2 against 230.72 um2 and 0.1640 against
0.0762 per um on SG13G2 (the same report on
``tests/cases/sqr_acbddbca.toml``).

Sizes
-----

``sizes/KIT.toml`` gives the finger width and length of each size name of
a description. The squarer quad places 32 fingers for each device, so its
devices are 96 um wide at 3.0 um fingers on both kits. On SG13G2 the length
is the kit minimum of 0.13 um, chosen by the generator's sizing study (SG13G2
design report). The 1.8 V ``nfet_01v8`` of SKY130 is drawn at its minimum
length of 0.15 um with 3.0 um fingers. The generator is not yet sized on
SKY130, so this fixes the size of the layout only.

The choice rests on the squarer sizing sweep run on the SKY130 model
(``studies/squarer_sizing/sweep.py --kit sky130 --corners tt,ss_hot``, run
on 2026-12-20), with the drains held at 0.4 V and a 300 fF coupling
capacitor. The sweep's widths are in 3 um fingers. The table gives the
devices-alone INR at ss_hot and 0.25 mA a device.

.. list-table:: Squarer device on SKY130 at ss_hot, 0.25 mA
   :header-rows: 1

   * - W / L (um)
     - k (mA/V2)
     - Cgg (fF)
     - Devices-alone INR (dB)
   * - 48 / 0.15
     - 20.2
     - 55.8
     - 32.10
   * - 96 / 0.15
     - 27.5
     - 108.6
     - 32.93
   * - 96 / 0.18
     - 28.1
     - 124.8
     - 31.88
   * - 96 / 0.25
     - 26.0
     - 162.3
     - 29.41
   * - 144 / 0.15
     - 31.1
     - 160.3
     - 32.25

The shortest length gives the most INR at every width, current and corner
of the sweep, because it gives the most squaring for its gate capacitance.
At ss_hot and 0.15 um, 96 um gives the most INR at every current from
0.2 mA to 0.5 mA, with its best point of 32.95 dB at 0.35 mA, and the 144 um
device leads by 0.3 dB to 0.6 dB only at 0.75 mA and 1 mA. The model
picks its bin by finger width, and 3.0 um fingers are the device that the
sweep simulated. The devices-alone INR of SKY130 lies about 3.5 dB below that
of SG13G2 (35.1 dB at 0.15 um against 38.6 dB at 0.13 um, both at tt, 96 um
and 0.25 mA, the latter from ``sweep.py --corners tt`` on the same day),
because its drain noise at 160 MHz is about 2.2 times higher at the same
current.

In the SKY130 models, ``w`` is the total width of the ``nf`` fingers and
the sizes carry no unit suffix, because the models set ``scale=1u``. At tt,
0.6 V on the gate and 0.4 V on the drain, ``w=48 nf=16`` and sixteen
parallel ``w=3 nf=1`` devices both carry 16.3538 uA. The SKY130 schematics
are written that way.

Guard ring rule
---------------

``rules/guard_ring.py`` is a KLayout rule that checks that each device group
named in its own configuration, ``rules/guard_ring.toml``, has its own
closed ring, and that the innermost ring around its gates holds no other
device. An n-channel group needs a substrate-tap ring (tap under the tap
implant, outside the n-well) holding exactly its n-channel gates and no
p-channel gate. A p-channel group needs an n-tap ring in its n-well
(``Activ`` in ``NWell`` outside ``pSD`` on SG13G2, ``tap`` under ``nsdm`` in
``nwell`` on SKY130) holding exactly its p-channel gates and no n-channel
gate, so a p-channel mirror inside a substrate-tap ring alone fails. A
group holds one kind. An n-well drawn over the ring cuts it, so the ring no
longer counts as closed, and an n-well against the ring's inner edge hides
no device inside it. The list of groups that must have a ring
is kept in the rule's configuration and not taken from the description,
because deleting the ring entry from a description is the ordinary way to
lose a ring, and the rule must then still expect it. The groups are named
by their schematic instances, or by a pattern of them (``XM*`` names every
instance of a pair or a mirror, which holds one group), and their gate
counts are read from the schematic. A pattern that matches no instance, an
instance in two groups, and a group named ``gates`` or ``rings`` (the
names of the rule's own result lines) are refused. The rule fails when it
finds no gates, or a number of n-channel or p-channel gates that differs
from the schematic. Where the counts differ, the rings
are not matched to groups, because a match by gate count means nothing
then.

The rule prints one line for each group of its configuration
(``guard_ring.sqr.quad = pass``, or ``fail`` with the findings on stderr).
``make guard-ring`` runs it on ``sqr`` and ``ccq`` with their schematics
and on the library's pairs and mirrors with the schematics written beside
them, keeps the output in ``CELL.guard_ring.txt`` beside each GDS and then
runs ``rules/expect_results.py``, which fails the target when a listed
group printed no line or did not pass, so a rule that stopped before its
checks cannot pass in silence. The target also requires the check's own
``guard_ring.CELL.groups_passed`` line, because a check that lost its
entry point would print nothing and exit 0.

A group without a ring is reported as ``group 'quad' has no guard ring``,
followed by what was found: no closed ring at all, no ring holding exactly
its gates, or an innermost ring that also holds other devices (a block
ring around a quad that lost its own). No other finding of the rule
contains that phrase. The planted fault ``removed_guard_ring`` deletes the
ring entry from the squarer description, and counts as caught only when
the rule fails with that phrase, so a crash or a garbled file on the
patched copy does not count.

A ring counts as the group's own only when it is closed in tap diffusion,
in the landing layer of each contact level of the kit (metal1, and on
SKY130 also li1), and in the cuts of each level, with no stretch of the
ring longer than 0.6 um without a cut of that level. One missing cut in a
row of minimum pitch leaves a gap of 0.52 um (SG13G2 contact), 0.51 um
(SKY130 licon) or 0.55 um (SKY130 mcon) and passes, and two leave 0.86 um,
0.85 um or 0.91 um and fail.
The rule reads the kit's own tap, implant and gate layers, so a GDS of the
other kit holds no gates for it and fails.

A group may also hold resistors or MIM capacitors, named by their schematic
instances (``XR*``, ``XC*``), which the rule finds as resistor bodies and
MIM units and counts against the schematic. A resistor group needs its own
closed substrate-tap ring, like an n-channel group. A MIM group, which lies
on the upper metals, has no ring of its own, and fails only when one of its
units lies in another group's innermost ring. An innermost ring that holds a
device of another kind or group fails, and the finding names the group and
the foreign kind (``6 resistor body(ies)``, ``16 MIM capacitor unit(s)``).
The rule prints ``guard_ring.CELL.resistors`` and
``guard_ring.CELL.capacitors`` for every cell, so those names are refused as
group names too. ``make guard-ring`` also covers the library's resistor and
MIM arrays at both sizes and the ring cells.

The layout carries no instance names, so the rule matches a group to a ring
by its gate or unit count. One case is a known miss, kept in the tests as an
expected failure: two groups of equal gate count, each ringed, with their
devices exchanged between the rings, pass because each ring holds the right
number of gates. For the same reason, where one cell held several MIM
groups, every one of them would be named when a MIM unit lies in another
group's ring.
