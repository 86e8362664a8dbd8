Bench methods
=============

The generator benches follow the measurement methods of the plan. The rules
below amend those methods after the second review of the plan, and each
bench must keep them when it is written. None of these benches exists yet,
so every rule here is open in ``signoff/pending`` under the row of the
generator specification.

Blocking window after settling
------------------------------

When the two blockers start, the mean current of the squarer steps up by
about 4.5 times the beat amplitude, and the step decays through the balun
coupling (corner near 10 MHz, time constant 16 ns at tt and about 20 ns at
ss_hot with resistor and capacitor high) and the interstage coupling. Inside
a window that opens at 30 ns, 15% of the step is left and it leaks into the
2140 MHz reading through the TX leakage. The `blocking` bench therefore
opens its window only after the coupling networks have settled.

Settling is shown by two successive 50 ns windows. The bench compares the
complex 2140 MHz phasors of the two windows, and it prints the figures of
the later window only when the magnitude of their difference is under 1% of
that phasor. An amplitude comparison alone is not enough, because a residue
in quadrature with the IM3 changes the amplitude by only its square. When
the check fails the bench prints ``settle_error`` and no blocking figure,
so the missing figure fails sign-off. The first window opens at 100 ns, five
time constants at ss_hot, and the run ends at 200 ns. The same rule holds
for the run 10 dB lower that `im3_compression` uses, and for the settled
runs of the `feedthrough` and `threetone` benches, because every such run
carries the same kind of step.

Three-tone reference from the in-band beat
------------------------------------------

The numpy reference of the `three_tone_magnitude` and `three_tone_phase`
rows keeps only the in-band beat. The products at 4 MHz and near the sum
frequency stay in the ngspice result, so their leakage through the
interstage counts as error. A reference that kept both beats, filtered by
the response measured on the same netlist, would contain the same leakage
as ngspice and would read about zero error even when the rejected beat
changes the IM3 by 10% (0.83 dB, or 5.7 degrees in quadrature, at the 20 dB
of `dc_im2_rejection`).

The ideal-multiplier pytest case runs two decks. In the first, the ideal
bandpass rejects 4 MHz by 80 dB, and the reference must agree within
0.05 dB and 0.5 degrees in both orders. In the second, the ideal bandpass
has a real gain of 0.1 at 4 MHz relative to its gain at the in-band beat,
with no phase difference between the two. Both beat terms carry the same
tone phasor, so the reported error must equal 20 log10(1.1), which is
0.83 dB, within 0.05 dB in both orders. A reference that keeps both beats
reads about 0 dB there and is caught. The gain is given as a real ratio
because the error depends on the phase of the leaking beat, and a
one-pole high-pass of the same rejection would give only 0.45 dB.

Lower-pair noise in the interference to noise
---------------------------------------------

The noise sum of `blocking.inr_db` adds the noise of the Gilbert lower pair
(channel, degeneration and tail) near 160 MHz and 4120 MHz. This noise
arises after ``if_p``, ``if_n``, so the balanced quad cancels it in the
quiescent noise analysis, but under blocking the 1980 MHz TX leakage
carries it to 2140 MHz. Only the lower pair's own contributions are added.
The bench takes them from the per-device noise contributions of the noise
analysis (the lower pair, its degeneration and its tail), refers them to
``if_p``, ``if_n`` through the lower pair transconductance from an AC run at
the same operating point, and adds them to the interstage density before
the TX conversion is applied. The whole noise current at the lower pair
drains must not be used, because it already holds the interstage noise
amplified by the lower pair and would count that noise twice. A lower pair
with 12 nV per root hertz at its input beside 40 nV per root hertz of
interstage noise adds 9% of noise power at each of 160 MHz and 4120 MHz.
The transient-noise comparison injects this term from its own noise source
at the lower pair input, not from the figure of the noise analysis.

Supply current with the output current
--------------------------------------

The outputs ``im3_p`` and ``im3_n`` sink current from nodes that the
switching pair holds at VDD/2, and in the bench these nodes are separate
sources. ``blocking.idd_ma`` is therefore the mean current into ``vdd``
plus the mean currents entering ``im3_p`` and ``im3_n``, so that the
multiplier current is counted in `supply_current` and `supply_goal`. The
bench also prints the mean output current ``iout_dc_ma`` (the sum into
``im3_p`` and ``im3_n``) as an interface figure for the switching pair of
the next release.

Time budget of the settled runs
-------------------------------

At the 20 s that the time budget allows an 80 ns blocking transient, the
200 ns settled run takes 50 s. With both blocking runs at three corners,
`cmrr` at three corners and 20 samples, the settled three-tone runs and the
settled feedthrough run, the simulations of one kit add up to more than the
30 core-minutes of their share, before the AC and noise analyses. The
budget is therefore open. It is closed again when the benches are written,
from the time point cost measured on the extracted netlist (see the
simulation cost page) and not from the ceiling, and a bench that misses its
share is shortened before anything else.
