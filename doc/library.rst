holquad library manual
======================

holquad draws matched analog structures from one kit-neutral description.
A description names the devices, their nets and finger counts, a placement
pattern, the dummy gates at the row ends, the matched groups and, where the
structure needs one, its own substrate-tap ring. Sizes (finger width and
length) are given for each kit in ``sizes/KIT.toml``, because a 1.2 V and a
1.8 V device of the same role are not drawn at the same size. The kit
module carries every layer number, design rule and model name, so the
structure code names no kit.

Descriptions
------------

The squarer quad of the cubic-term generator is described in
``descriptions/sqr.toml``:

.. code-block:: toml

   name = "sqr"
   pattern = "ACBDDBCA"
   dummies = 2
   body = "vss"

   [device.A]
   kind = "nmos"
   gate = "rf_p"
   drain = "sq_main"
   source = "vss"
   fingers = 16
   size = "squarer"

   [match]
   main = ["A", "B"]
   dummy = ["C", "D"]

   [ring]
   net = "vss"

Each letter of the pattern places one unit of ``fingers`` gates of that
device. Units share their end columns, which are source columns, so a unit
must have an even number of fingers. ``dummies`` gates tied to the ring net
are placed at each end of the row. Every device of a ``match`` group must
have the same number of gates, and the groups must have equal totals.

.. list-table:: Description keys
   :header-rows: 1

   * - Key
     - Meaning
   * - ``name``
     - cell name of the drawn layout, and the key of its sizes
   * - ``pattern``
     - row order of the units, one letter for each unit
   * - ``dummies``
     - dummy gates at each end of the row, an even count
   * - ``body``
     - net of the substrate and of the dummy gates
   * - ``device.X``
     - ``kind``, ``gate``, ``drain``, ``source``, ``fingers`` per unit and
       ``size``, the name of an entry in the sizes file
   * - ``match``
     - matched groups whose centroids are reported and must coincide
   * - ``ring``
     - the group's own closed substrate-tap ring, on ``net``

A description with a device that the pattern does not place, a pattern
letter without a device, matched groups of unequal gate counts, or a size
below the kit minimum is refused with an error, and no layout is written.
A kit that is not known is refused with an error that lists the known kits.

Building
--------

``make`` draws every description on every kit into ``build/KIT/CELL.gds``.
One cell is drawn with::

   python -m holquad build descriptions/sqr.toml --kit sg13g2 \
       --sizes sizes/sg13g2.toml --out build/sg13g2/sqr.gds

Guard ring rule
---------------

``rules/guard_ring.py`` is a KLayout rule that checks that each device group
named in its own configuration, ``rules/guard_ring.toml``, has its own
closed substrate-tap ring, and that the innermost ring around its gates
holds no other device: it must contain exactly the group's n-channel gates
and no p-channel gate. The list of groups that must have a ring
is kept in the rule's configuration and not taken from the description,
because deleting the ring entry from a description is the ordinary way to
lose a ring, and the rule must then still expect it. The groups are named
by their schematic instances, and their gate counts are read from the
schematic. The rule fails when it finds no gates, or a number of n-channel
gates that differs from the schematic. The planted fault
``removed_guard_ring`` deletes the ring entry from the squarer description
and must make the rule fail.

A ring counts as the group's own only when it is closed three times over:
in tap diffusion, in metal1 over that diffusion, and in contacts, with no
stretch of the ring longer than 0.6 um without a contact. One missing
contact in a row of minimum pitch leaves a 0.52 um gap and passes, and two
leave 0.86 um and fail.

The layout carries no instance names, so the rule matches a group to a ring
by its gate count. One case is a known miss, kept in the tests as an
expected failure: two groups of equal gate count, each ringed, with their
devices exchanged between the rings, pass because each ring holds the right
number of gates. Resistors and capacitors of another group inside a ring
are not seen either, because only MOS gates are counted.
