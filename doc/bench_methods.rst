Bench methods
=============

The generator benches are plain ngspice decks in ``benches/``, shared by
both kits. Each deck instantiates ``ctg``, writes raw files into its run
folder and leaves the arithmetic to a Python script of the same name, which
prints every figure as ``name = value``. The sign-off command supplies the
models, the corner and the cell netlist. The only kit-specific piece that a
deck uses is the replica squarer device ``squarer_unit``, which each kit's
configuration includes from ``benches/kits/KIT.spice``.

Common set-up
-------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Bench connection
   * - ``vdd``
     - ideal source at the corner supply
   * - ``ibias``
     - 50 uA from an ideal current source fed by its own supply, so the
       reference does not count in the supply current
   * - ``rf_p``, ``rf_n``
     - ideal sources, half of each differential peak on each pin in antiphase
   * - ``im3_p``, ``im3_n``
     - ideal sources at half the supply, standing in for the switching pair

Every simulation runs with a relative tolerance of 1e-4, set in the
configuration's spice options. The IM3 is about 1% of each output's DC
current, and at ngspice's default of 1e-3 an unrelated change to a deck
moved it by 0.85%.

Peak blocking is the TX leakage at 1980 MHz with 178 mV and the CW blocker
at 2060 MHz with 20 mV, both differential peak. The IM3 current is the
differential output current ``i(im3_p) - i(im3_n)``, as the switching pair
commutates it, and every output noise density in the benches is taken of
the same difference, so the interference to noise does not depend on this
choice. The ``feedthrough`` bench takes the same difference.

A tone is read as the complex amplitude of one frequency over a window of
the linearized record, with the samples weighted by a Hann window. The
script refuses a window that does not hold a whole number of periods of the
tone and of every driven tone. The products of the two blockers lie on a 20
MHz grid, and the bins next to 2140, 1900 and 80 MHz hold only products of
an order above 40, so the Hann window reads each tone exactly. It keeps the
slowly settling residue of the squarer's mean-current step out of the bin
(0.30% between the two blocking windows at ss_hot, against 0.86% with a
plain window, in the one-off check of the SG13G2 design report). A tone one
bin away would be read at half its amplitude, so the script refuses such a
window. The three-tone bench of the plan has its tones one bin apart and
must read with the plain window, which its whole-period windows allow.

blocking
--------

The deck runs, in one ngspice process at one corner:

1. an operating point, which also gives the replica squarer device's
   transconductance at rest;
2. three noise analyses, each with every device's share: at
   ``if_p``, ``if_n`` (80 and 160 MHz), at the output current (2140 MHz
   and 1.92 MHz either side), and at the lower pair drains (160 and
   4120 MHz);
3. an AC analysis with a test current into ``if_p``, ``if_n``, which gives
   the lower pair transfer from ``if_p``, ``if_n`` to its drains;
4. an AC analysis with a test current between ``sq_main`` and
   ``sq_dummy``, as in ``ifresp``, at 77, 80 and 83 MHz;
5. a 200 ns transient at peak blocking and one with both tones 10 dB lower;
6. a 1.2 us transient at peak blocking with the TX leakage as two tones.

The two AC analyses drive one test current each, and the other is switched
off.

The 2140 MHz phasors of the windows 100 to 150 ns and 150 to 200 ns must
differ by less than 1% of the later one. Otherwise the script prints
``settle_error`` and no other figure, so every blocking row fails. The same
rule holds in ``feedthrough``. When only the run 10 dB lower has not
settled, the script prints ``settle_low_error`` in place of
``im3_comp_db``, and the other figures stand.

The CW conversion is the 2140 MHz output over the 80 MHz beat at ``if_p``,
``if_n``, and the TX conversion is the 1900 MHz output over the same beat,
both from the peak transient. The noise in the 3.84 MHz channel is the sum
of three terms:

* the CW conversion squared times the ``if_p``, ``if_n`` density at 80 MHz;
* the TX conversion squared times the sum of the ``if_p``, ``if_n`` density
  at 160 MHz and the lower pair's own noise at 160 and 4120 MHz, referred to
  ``if_p``, ``if_n``;
* the output current density at 2140 MHz.

The squarer devices' share of the ``if_p``, ``if_n`` density is scaled by
the ratio of the mean to the rest transconductance of a replica device,
because their channel noise power follows their transconductance. The
noise of the main squarer's gate bias lines (``xsq.xrp1`` to ``xrp4`` and
``xsq.xrn1`` to ``xrn4``) reaches the interstage through the same mean
transconductance, so its share is scaled by the square of the ratio. The
dummy squarer keeps its rest transconductance, and none of its noise is
scaled.

Two replicas of one squarer device, on nodes of their own, have their gates
driven by controlled sources with the waveform of ``g_p`` offset by 1 mV
either way and their drains held at the voltage of the squarer drain node
``sd``, so they draw nothing from the circuit. Their current difference
over the window against its value at rest gives the ratio. The lower pair's
own noise is the sum of the shares of its two devices and its two source
resistors at its drains, divided by the squared transfer at the same
frequency, so the interstage noise that reaches the drains through the
lower pair is not counted twice.

.. list-table:: Figures of blocking
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``inr_db``
     - IM3 power over the noise power in the channel
   * - ``im3_ua``
     - amplitude of the 2140 MHz output current
   * - ``im3_comp_db``
     - ``-20 log10(1 - d)``, d being the magnitude of the complex deviation
       of the peak IM3 phasor from the low run's phasor times 30 dB
   * - ``idd_ma``
     - mean current into ``vdd`` plus the mean currents entering
       ``im3_p`` and ``im3_n``, later window
   * - ``iout_dc_ma``
     - mean current entering ``im3_p`` and ``im3_n`` together
   * - ``ier_db``
     - IM3 power over the noise and the compression error,
       ``-10 log10(1/inr + error)``
   * - ``ier_outer_db``
     - power of the outer pair over the inner pair, two-tone run
   * - ``ier_error_db``
     - compression error of a WCDMA TX leakage
   * - ``ier_flat_db``
     - larger deviation of the interstage gain at 77 and 83 MHz from its
       gain at 80 MHz
   * - ``cw_conv_ms``, ``tx_conv_ms``
     - measured conversions
   * - ``tx_conv_scaled_ms``
     - CW conversion times 178/20, printed beside the measured one
   * - ``gm_ratio``
     - mean over rest transconductance of the replica squarer device
   * - ``gate_tx_mv``, ``gate_cw_mv``, ``gate_share``
     - tones at ``g_p`` and their share of the single-ended pin level
   * - ``balun_gate_dc_mv``
     - DC difference between the balun gate nets, with blockers less without
   * - ``settle_pct``, ``settle_two_pct``
     - difference of the two windows' IM3 phasors, and the larger one of
       the inner pair in the two-tone run
   * - ``noise_share_*_pct``
     - shares of the TX-carried interstage noise, the lower pair noise and
       the output noise in the channel

The compression deviation d equals the fall of the IM3 magnitude for a pure
compression and grows with any rotation of the phasor, so ``im3_comp_db``
reads a pure compression of x dB as x dB.

The compression error of the ``ier`` row is measured in the two-tone run.
The TX leakage is driven as two equal tones at 1980 and 1982 MHz (Δ of
2 MHz), each at the single tone's level divided by the square root of 2,
so the mean power is that of the single tone, and the CW blocker is
unchanged. The IM3 then lies at 2138 and 2140 MHz (the inner pair) and the
compression products of the envelope at 2136 and 2142 MHz (the outer
pair). Every tone and product lies on a 2 MHz grid, so a window of 500 ns,
one period of the envelope, holds whole periods of all of them. The
products fill neighbouring bins, so every tone of this run is read with a
plain window, which is exact for tones on the grid. The windows are 200 to
700 ns and 700 ns to 1.2 us, and the phasors of both inner tones must
differ between them by less than 1% of the later one. Otherwise the script
prints ``settle_two_error`` and no ``ier`` figure. Windows from 100 ns read
1.1% apart at ss_hot (a one-off run of 2026-12-20), so the run settles for
200 ns first. The script also reads the differential drive of the run and
refuses the run unless each tone of the pair lies within 1% of its level,
which a single tone left on at 1980 MHz would break.

The outer pair's power over the inner pair's, from the later window, is the
error for the normalised envelope power variance of the two tones, 0.5. It
is scaled by 0.1 / 0.5 to the envelope of a WCDMA-modulated TX leakage and
by 0.6, the share of its regrowth that falls in the 3.84 MHz channel
(finding R6 of the plan's review).

Δ must keep the interstage gain at 80 MHz ± 3Δ/2 within 0.5 dB of its gain
at 80 MHz, and the tones must share a grid whose period fits the window.
The squarer also squares the two TX tones into a beat at Δ, which reaches
``if_p``, ``if_n`` through the interstage's rejection of low frequencies
and which the lower pair mixes with the IM3 into the outer pair. A WCDMA
envelope holds no power above 3.84 MHz, so Δ is kept inside that band,
where the interstage rejects the envelope as it rejects the real one:
2 MHz, the spacing of the one-off study of the design report. A 10 MHz
spacing, the largest that the flatness allows, put the TX beat at
``if_p``, ``if_n`` at the level of the 80 MHz beat and read the outer pair
17 to 25 dB higher (one-off runs on the schematic before its repairs).
Placing the pair at 1980 MHz and Δ above, rather than about 1980 MHz, puts
everything on a grid of Δ and halves the window, and with it the cost of
the run. The bench checks the flatness at every run with its AC analysis
at 77, 80 and 83 MHz and prints the larger deviation as ``ier_flat_db``.
Above 0.5 dB it prints ``ier_flat_error`` and no ``ier`` figure, so the row
fails.

cmrr
----

The two tones are applied once differentially, half the level on each pin
in antiphase, and once in common mode, each pin carrying the full level.
Each run lasts 200 ns, and the 80 MHz beat at ``if_p``, ``if_n`` is read
from 150 to 200 ns. The plan's 80 ns runs read from 30 ns, while the
squarer's gate bias is still settling, and on mismatch samples they read up
to 3.3 dB high. Both beats are also read from 100 to 150 ns: the
differential beat must move by less than 1% of itself and the common-mode
beat by less than 0.3% of the differential beat or 3% of itself, whichever
is larger, which bounds the error of a reading at or below 20 dB to about
0.3 dB. Otherwise the script prints
``settle_error`` and no figure. ``cmrr_db`` is the differential beat over the
common-mode beat. Both runs of one mismatch sample share the sample's
draws.

ifresp
------

A test current between ``sq_main`` and ``sq_dummy`` drives the chain, and
the response is the ratio of ``if_p`` minus ``if_n`` to ``sq_main`` minus
``sq_dummy``. The gain and the group delay at 157.5 MHz, 80 MHz, 4 MHz and
4040 MHz come from three-point sweeps 10 kHz apart around each frequency,
the group delay from the slope of the unwrapped phase. The -3 dB edges are
taken against the gain at 157.5 MHz on a 200-point-per-decade sweep from
1 MHz to 10 GHz, with logarithmic interpolation. The largest delay between
65 and 250 MHz comes from a 401-point sweep from 50 to 300 MHz. The script
also prints the corner of the balun coupling and its time constant, read
from the balun gate nets on the wide sweep.

feedthrough
-----------

The deck runs an AC analysis at 2145 MHz with a 1 mV differential input,
0.5 mV on each pin in antiphase, and a 200 ns peak blocking transient.
``ft_rej_db`` is the settled 2140 MHz output of the transient over the
2145 MHz output current of the AC analysis, scaled to exactly 1 mV of drive.

input
-----

An AC analysis at 2140 MHz drives the pins differentially. Each input's
admittance is the current that the pin draws over the pin voltage.
``cin_ff`` is the greater of the two capacitances and ``gin_us`` the
greater of the two conductances. The conductance is printed because the
LNA tank of the next release must not be loaded by more than a tenth of
its parallel conductance.

Cases of the second review of the plan
--------------------------------------

The five cases of the second review are built as follows.

.. list-table::
   :header-rows: 1

   * - Case
     - Where it is built
   * - blocking window after settling
     - two 50 ns windows from 100 ns, no figure unless they agree within 1%
   * - three-tone reference from the in-band beat
     - not built (the three-tone bench is open)
   * - ring deleted from the description
     - the guard ring rule's own configuration and the removed-ring fault
   * - lower-pair noise carried by the TX leakage
     - the lower pair's own shares, referred through its transfer and added
       before the TX conversion
   * - supply current with the output current
     - ``idd_ma`` adds the currents entering ``im3_p`` and ``im3_n``
