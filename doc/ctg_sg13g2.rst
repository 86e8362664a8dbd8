Cubic-term generator on SG13G2
==============================

The generator is built stage by stage. The squarer quad is laid out and
signed off for DRC, LVS and extraction. The other stages, the whole
schematic and the benches are not built yet, and every row of the
specification is open in ``signoff/pending``.

Squarer quad
------------

The squarer and its dummy form one quad (``sqr``) of four equal
``sg13_lv_nmos`` devices that share their source diffusion in one row. The
main pair has its gates on ``rf_p`` and ``rf_n`` and its drains tied to
``sq_main``. The dummy pair has both gates on ``rf_cm`` and its drains tied
to ``sq_dummy``, so it carries the same current as the main pair and sees
only the input common mode. All sources and the body are on ``vss``.

.. list-table:: Ports of sqr
   :header-rows: 1

   * - Port
     - Description
   * - ``rf_p``, ``rf_n``
     - gates of the main pair
   * - ``rf_cm``
     - gates of the dummy pair
   * - ``sq_main``
     - drains of the main pair
   * - ``sq_dummy``
     - drains of the dummy pair
   * - ``vss``
     - sources, body, end dummies and the guard ring

Each device is split into two units of four fingers, placed in the order
``ACBDDBCA`` (A on ``rf_p``, B on ``rf_n``, C and D on ``rf_cm``). Every
device has its centroid at the centre of the row, so the centroid of the
main pair equals that of the dummy pair and the centroids of the two main
devices lie on the vertical axis of symmetry. Two dummy gates tied to
``vss`` close each end of the row, and the quad has its own closed
substrate-tap ring. Drains are collected on two metal2 tracks over the
diffusion and gates on three metal2 tracks above the row.

.. list-table:: Device sizes
   :header-rows: 1

   * - Device
     - Model
     - W
     - L
     - Fingers
   * - main pair, each device
     - ``sg13_lv_nmos``
     - 24 um
     - 0.18 um
     - 8 of 3 um
   * - dummy pair, each device
     - ``sg13_lv_nmos``
     - 24 um
     - 0.18 um
     - 8 of 3 um
   * - end dummies, together
     - ``sg13_lv_nmos``
     - 12 um
     - 0.18 um
     - 4 of 3 um

The length is 0.18 um because the input-loading budget of the design
review (finding R2) shows that 0.5 um devices cannot reach the 34 dB
interference-to-noise row, and gives 40.6 dB at 0.18 um from the devices
alone at ss_hot with 4 mA in squarer and dummy, against 36.6 dB at 0.25 um.
The minimum length of 0.13 um is not used, because the squaring law of the
device degrades as the channel shortens, and the mismatch of the pair grows
as its gate area shrinks. The width sets 1 mA in each device, so 4 mA in the
quad, at a gate voltage that leaves the drains room under a 0.3 V load drop
at 1.08 V. The bias study below gives the gate voltage and
transconductance of one device at 1 mA.

.. list-table:: One squarer device at 1 mA and 0.9 V drain, 27 C
   :header-rows: 1

   * - Model corner
     - VGS
     - gm
     - 2 ID / gm
   * - tt
     - 0.613 V
     - 7.50 mS
     - 0.267 V
   * - ss
     - 0.670 V
     - 7.36 mS
     - 0.272 V
   * - ff
     - 0.555 V
     - 7.64 mS
     - 0.262 V

These figures come from ``studies/squarer_bias/run.sh`` (ngspice 45, the
kit's ``cornerMOSlv.lib``), run on 2026-12-19. The gm of the derivative
agrees within 0.01% with the chord of ID over 20 mV around the same point,
which the same run prints as ``gm_chord_ms``. The temperature and supply of
the ss_hot and ff_cold corners were not applied.

Sign-off of sqr
---------------

``signoff run signoff/ctg_sg13g2.toml`` lists ``sqr`` as its only cell.

.. list-table:: Sign-off of sqr
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation of the kit's KLayout deck (density not run, antennas not run)
   * - lvs
     - 5 devices and 6 ports match ``schematics/sg13g2/sqr.spice``
   * - pex
     - 20.2 fF of wiring capacitance, no resistance (capacitance only)
   * - area
     - 143.25 um2
   * - fault ``removed_guard_ring``
     - caught by the guard ring rule

These results are from the ``signoff run`` of 2026-12-19 on this machine,
signoff 1.6c. No bench simulates ``sqr`` yet, so no specification figure
is measured. The cost of a transient time point on the extracted quad is on
the simulation cost page.
