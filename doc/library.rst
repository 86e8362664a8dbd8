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

   python -m holquad build descriptions/sqr.toml --kit sky130 \
       --sizes sizes/sky130.toml --out build/sky130/sqr.gds

``make pictures`` renders each built layout to ``build/KIT/CELL.png`` with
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
drawing uses beside the kit's own rule name, the contact levels from
diffusion and poly up to metal1, the implant layers, the layout choices
(ring width, space from the row to the ring, gate bar width), each beside
the rule that it serves, the laygo2 grids and the model names. The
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
   * - smallest finger
     - 0.15 um wide, 0.13 um long
     - 0.42 um wide (difftap.2), 0.15 um long
   * - finger pitch at the smallest length
     - 0.52 um
     - 0.44 um
   * - n-channel model
     - ``sg13_lv_nmos``, ``ng`` fingers
     - ``sky130_fd_pr__nfet_01v8``, ``nf`` fingers

On SKY130 every source and drain column is a stack of ``licon``, an
``li1`` strap, ``mcon`` and a ``met1`` strap, and the tap ring carries
``li1`` and ``met1`` over its whole width, so the columns reach the ring on
metal1 as they do on SG13G2. The ``npc`` band of a unit runs across the
whole unit, so that the bands of abutting units merge instead of leaving
gaps under the 0.27 um that npc.2 asks for.

Sign-off of the squarer quad
----------------------------

The squarer quad passes DRC, LVS and extraction on both kits in the
generator configurations (``signoff run signoff/ctg_sg13g2.toml``
and ``signoff run signoff/ctg_sky130.toml``, run on 2026-12-20 on the change
that added SKY130). The verdict of both configurations is ``SIGNOFF OPEN``,
because the generator's own rows are still open.

.. list-table:: ``sqr`` in the sign-off runs
   :header-rows: 1

   * - Kit
     - DRC
     - LVS
     - Wiring after extraction
     - Area
   * - SG13G2
     - no violation
     - 9 devices and 6 ports match
     - 110.3 fF
     - 460.1 um2
   * - SKY130
     - no violation in the KLayout deck and in Magic's full rules
     - 9 devices and 6 ports match
     - 129.4 fF
     - 402.2 um2

The gate tracks are still placed in the order of their net names, so
``rf_p`` and ``rf_n`` do not see the same wiring. The SKY130 extraction
gives 10.7 fF from ``rf_p`` to ``vss`` against 6.9 fF from ``rf_n``, and
0.6 fF from ``rf_p`` to ``rf_cm`` against 5.6 fF from ``rf_n`` (9.7 fF,
6.5 fF, 0.4 fF and 11.0 fF on SG13G2).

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

A ring counts as the group's own only when it is closed in tap diffusion,
in the landing layer of each contact level of the kit (metal1, and on
SKY130 also li1), and in the cuts of each level, with no stretch of the
ring longer than 0.6 um without a cut of that level. One missing cut in a
row of minimum pitch leaves a gap of 0.52 um (SG13G2 contact), 0.51 um
(SKY130 licon) or 0.55 um (SKY130 mcon) and passes, and two leave 0.86 um,
0.85 um or 0.91 um and fail.
The rule reads the kit's own tap, implant and gate layers, so a GDS of the
other kit holds no gates for it and fails.

The layout carries no instance names, so the rule matches a group to a ring
by its gate count. One case is a known miss, kept in the tests as an
expected failure: two groups of equal gate count, each ringed, with their
devices exchanged between the rings, pass because each ring holds the right
number of gates. Resistors and capacitors of another group inside a ring
are not seen either, because only MOS gates are counted.
