Design review
=============

The plan of the cubic-term generator was reviewed before any design work,
against the requirements alone. A second review of the plan followed, and
the changes that it caused were reviewed once more by a reviewer who had no
part in them and read only the requirements, the plan and the change. The
tables below keep the findings of all three, each with the fix and the test
or run that covers it. "Not built yet" means that the covering test belongs
to a part that does not exist yet, and the part is open in
``signoff/pending``. No limit of the specification was eased by any fix.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The three-tone and feedthrough tones lay on a 5 MHz grid while the
       window assumed 20 MHz, so other products leaked into the 2140 MHz
       bin by several dB.
     - serious
     - Three-tone set moved to 2036, 2040 and 2136 MHz on a 4 MHz grid with
       250 ns windows. Feedthrough by AC analysis. The post-processing
       refuses a window without a whole number of periods of every tone.
     - Post-processing pytest and the ideal-multiplier deck. Not built yet.
   * - R2
     - Under differential drive the dummy coupling pair loads each input,
       and with 0.5 um squarer devices the INR fell to 28.5 dB at ss_hot.
     - serious
     - Benches drive the table levels at the pins, a 500 fF row bounds the
       input capacitance, and the squarer length is well below 0.5 um
       (0.18 um on SG13G2, see the squarer section of the SG13G2 design
       report).
     - `input` bench and the gate amplitudes printed by `blocking`. Not
       built yet.
   * - R3
     - The DC rise of the squarer current under blocking compressed a
       DC-coupled balun by about 1 dB.
     - serious
     - Balun gates AC coupled through a matched MIM pair with a corner
       near 10 MHz, biased from the replica.
     - `blocking` at ss_hot and ff_cold. Not built yet.
   * - R4
     - A rule that only asks every gate to lie in some ring passes when the
       squarer ring is removed inside the block ring, or when it finds no
       gates at all.
     - serious
     - Each configured group must have its own closed ring whose innermost
       contents are exactly its gates. The rule fails on no gates and on a
       gate count that differs from the schematic.
     - ``tests/test_guard_ring.py`` on SG13G2 and the fault
       ``removed_guard_ring`` of ``ctg_sg13g2``. SKY130 not built yet.
   * - R5
     - About 55 bench runs a kit at two minutes each took 110 minutes on two
       cores.
     - serious
     - Budget written for two cores, 20 s for an 80 ns blocking transient,
       AC analysis for mismatch rows where possible, and a measured time
       point cost.
     - Time point cost on the extracted squarer and two-core timing of
       ``.ci/run`` without benches (simulation cost page). Timing with the
       benches not built yet.
   * - R6
     - The 34 dB of the paper is an error budget, and with 1 dB of
       compression under a WCDMA TX the IER falls to about 29 dB.
     - serious
     - `ier` stretch row, and a design target of 36 dB INR at ss_hot.
     - `blocking` and the two-tone TX study. Not built yet.
   * - R7
     - An interstage that meets every `ifresp` row has 1.21 ns of delay at
       157.5 MHz but 2.42 ns at 80 MHz.
     - serious, partly accepted
     - The row stays at the band centre because the peak blocking product
       is only delayed. The delay at 80 MHz and its largest value over the
       band are printed without a bound.
     - `ifresp` post-processing pytest. Not built yet.
   * - R8
     - The quiescent noise and a scaled TX conversion let the INR read up
       to 1 dB high under the TX swing.
     - minor
     - TX conversion measured at 1900 MHz in the same transient, and the
       squarer noise scaled by a replica's mean-to-quiescent gm.
     - Ideal multiplier pytest. Not built yet.
   * - R9
     - Four loose devices placed symmetrically have equal centroids.
     - minor
     - The centroid report also requires one array per matched group with
       no foreign device inside and dummies at both ends.
     - Centroid report pytest. Not built yet.
   * - R10
     - signoff passes no results between benches, so the three-tone model
       would use a stale interstage response.
     - minor
     - The `threetone` deck runs its own AC injection and two-tone fit.
     - Post-processing pytest and the bench at all corners. Not built yet.

Second review
-------------

These cases were found by reading the plan. The four that concern benches
are not built yet, so their rules were written into the bench methods
page and their rows of ``signoff/pending`` name the case.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The tones start at 0 and the 50 ns window opens at 30 ns, while 15%
       of the squarer current step is still decaying through the 10 MHz
       balun coupling. Through the TX leakage this is about 23% of the IM3.
     - serious
     - The blocking window opens after settling, checked on the phasors of
       two successive windows (bench methods, blocking window after
       settling).
     - Pending row ``ctg_sg13g2:spec:im3`` and its neighbours. Not built
       yet.
   * - S2
     - A reference that filters both beats by the measured response hides
       the leakage of the rejected beat, so the three-tone rows cannot show
       that one beat is enough.
     - serious
     - The reference keeps the in-band beat only (bench methods, three-tone
       reference from the in-band beat).
     - Pending rows ``ctg_sg13g2:spec:three_tone_*``. Not built yet.
   * - S3
     - The rule expected a ring only where the description named one, so
       deleting the ring entry from the squarer description removed the
       ring and the expectation together.
     - serious
     - The groups that must have a ring are listed in the rule's own
       configuration. The planted fault deletes the description entry.
     - ``test_quad_without_ring_entry_alone_fails`` and the fault
       ``removed_guard_ring``, caught in ``signoff run`` of ``ctg_sg13g2``.
   * - S4
     - The INR noise sum omits the Gilbert lower-pair noise that the TX
       leakage carries from 160 MHz and 4120 MHz to 2140 MHz, about 0.7 dB.
     - serious
     - The lower pair's own noise is added to the TX-carried term (bench
       methods, lower-pair noise).
     - Pending row ``ctg_sg13g2:spec:inr``. Not built yet.
   * - S5
     - The multiplier current flows in through ``im3_p`` and ``im3_n`` and
       bypasses ``vdd``, so ``idd_ma`` can read 9 mA for an 11 mA block.
     - serious
     - ``idd_ma`` counts the currents entering ``im3_p`` and ``im3_n``, and
       the output DC current is printed (bench methods, supply current).
     - Pending row ``ctg_sg13g2:spec:supply_current``. Not built yet.

Review of the changes
---------------------

The reviewer read the requirements, the plan, the bench methods page and
the guard ring section of the library manual, and ran no simulation. The
figures below are the reviewer's arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Referring the whole noise current of the lower-pair drains back to
       the input adds the interstage noise a second time. With 40 and
       12 nV per root hertz the INR reads 2.7 dB low.
     - serious
     - Only the lower pair's own device contributions are added, and the
       transient-noise study injects the term from its own source.
     - A deck whose lower pair is a noiseless controlled source must add
       about nothing. Not built yet.
   * - C2
     - If the rule counted only the gates of configured groups, a block
       ring around the squarer and unconfigured stages would pass. A
       description that names a ring but has no configured group would go
       unchecked.
     - serious
     - The rule counts every n-channel gate in the innermost ring, so any
       other device makes the count differ. Every description that names a
       ring must have a configured group.
     - ``test_quad_without_ring_inside_a_block_ring_with_another_group_fails``
       (the other device is in no group) and
       ``test_every_ringed_description_is_configured``.
   * - C3
     - With a one-pole leak at 4 MHz the correct reference reads 0.45 dB
       and the 20 dB deck would not tell the correct reference from one
       that keeps both beats. Exchanging A and B does not change the ratio.
     - serious
     - The leaky deck has a real gain of 0.1 at 4 MHz, and the reported
       error must equal 0.83 dB within 0.05 dB.
     - Ideal-multiplier pytest. Not built yet.
   * - C4
     - An amplitude-only settling check passes a residue of 15% in
       quadrature, and a printed ``settle_db`` gates nothing. At ss_hot the
       time constant is about 20 ns, not 16 ns.
     - minor
     - Complex phasors of two windows must agree within 1%, the bench
       prints no blocking figure otherwise, and the window opens at 100 ns.
     - Blocking bench with the window at 30 ns at ss_hot must fail. Not
       built yet.
   * - C5
     - The longer settled runs push the simulations of one kit past their
       30 core-minutes, and the three-tone bench past its 3 minutes.
     - minor
     - Budget declared open and to be closed from the measured time point
       cost when the benches are written.
     - Two-core timing of ``.ci/run`` once the benches exist. Not built yet.
