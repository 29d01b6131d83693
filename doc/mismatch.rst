Mismatch
========

The match rows hold each output against the mean of the eight over mismatch
samples. This run goes further: it puts the trimmed benches through mismatch
at tt, so that every figure that the trim, the cascodes or the start-up
decide is seen in the sample where it is worst, not only at the nominal
device.

How it was run
--------------

``make mismatch`` runs four benches of ``signoff/rolvane.toml`` at tt with
seed 1 (``signoff sim ... --corner tt --samples N --seed 1``):

- trim, at 27 C and 1.8 V. The production trim search runs inside each
  sample, so the code and the mean error after trim are the sample's own.
- supply, the trimmed outputs for a supply of 1.62 to 1.98 V.
- compliance, the trimmed outputs for 0.4 to 1.3 V out at 1.62 V, where the
  row is judged.
- startup, at -20, 27 and 85 C, so that the start-up is seen at both ends of
  the temperature range in every sample.

Each sample takes the kit's device mismatch (MC_MM_SWITCH) on every device
of the six drawn cells, whose extracted netlists the benches simulate. The
kit's mismatch model has no gradients, so the common centroid of the drawn
cells shows in no sample. ``python3 -m rolvane.mismatch`` then reads every
sample's deck and script logs, fails on any sample that printed an error or
lacks a figure, and prints each figure's mean, sigma, and least and greatest
sample, one table for each operating point. Samples at different
temperatures are never pooled.

The figures below come from the four targets of ``make mismatch`` on the
repaired reference and the redrawn trim, run on commits 9274137 (trim),
50ffe15 (supply) and 3caefba (compliance and startup), which hold the same
circuit and benches (signoff 1.6c, ngspice 45). The trim and supply runs
took the default 200 samples. The compliance run took 100 samples
(``SAMPLES=100``) and the start-up run 20 samples at each temperature
(``SAMPLES=20``), because a start-up sample runs about 2.5 minutes at each
temperature and the 600 runs of the full target did not fit the time
available. Every sample run that was made completed and printed every
figure. CI's own samples hold the rows closest to their limits in 30
samples each (trim_mean_samples, startup_slow_samples and
headroom_ss_hot_samples).

Trim
----

=================================  ============  ======  ======  ===============  ====
figure                             limit         mean    sigma   least, greatest  unit
=================================  ============  ======  ======  ===============  ====
mean error after trim (trim_mean)  at most 3.0   0.93    0.37    0.012, 1.57      %
mean after trim                                  5.000   0.050   4.924, 5.079     uA
trim code                                        15.49   0.50    15, 16
=================================  ============  ======  ======  ===============  ====

The search lands on code 15 in 103 samples and on code 16 in the other 97.
The worst sample's mean error, 1.57%, is above half an LSB (about 1.4% at
tt), because the step between codes 15 and 16 is the trim resistor's major
carry. There the four series units of bit 4 take over from bits 0 to 3,
nine units that add up to 3.75 in series and parallel, and the mismatch of
all thirteen adds up in one step. This is within a factor of two of the
limit, so the own row trim_mean_samples of ``signoff/rolvane.toml`` holds
every one of 30 samples to the limit in CI (worst 1.50% in the CI run on
commit 50ffe15).

Start-up
--------

The start-up bench ends each sample with an error line, which voids it, if
the operating point without a nodeset, the end of the 10 us ramp or the end
of the 10 ms ramp is the zero-current state. No sample of the 60 was void,
so the start-up landed in the running state in every sample at every
temperature.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - -20 C mean
     - -20 C worst
     - 27 C mean
     - 27 C worst
     - 85 C mean
     - 85 C worst
     - unit
   * - settle after the 10 us ramp (settle)
     - at most 5
     - 0.0321
     - 0.0333
     - 0.0278
     - 0.0284
     - 0.0255
     - 0.0259
     - ms
   * - least output after the 10 ms ramp (startup_slow)
     - at least 2.5
     - 4.121
     - 4.077
     - 4.980
     - 4.926
     - 6.011
     - 5.941
     - uA
   * - start-up supply current once running (startup_idle)
     - at most 100
     - 56.0
     - 56.8
     - 52.9
     - 53.7
     - 51.7
     - 52.6
     - nA

The sigma of the least output is 0.037 uA at -20 C, 0.049 uA at 27 C and
0.064 uA at 85 C, and that of the start-up current 0.32 to 0.38 nA. At
-20 C the least output after the slow ramp is simply the cold running
current of the part trimmed at 27 C, about 4.1 uA in every sample, which is
within a factor of two of the 2.5 uA limit. The own row startup_slow_samples
holds 30 samples to the limit at -20 C in CI (least 4.07 uA in the CI run on
commit 50ffe15).

Supply
------

==========================================  ===========  ======  ======  ===============  ====
figure                                      limit        mean    sigma   least, greatest  unit
==========================================  ===========  ======  ======  ===============  ====
current change for 1.62 to 1.98 V (supply)  at most 0.5  0.122   0.013   0.103, 0.141     %
==========================================  ===========  ======  ======  ===============  ====

The samples were taken at 27 C. The worst sample is about three and a half
times below the limit. The earlier run of this target, on commit 6b452a5,
gave a mean of 0.044%. CI's nominal figure at tt rose from 0.089% (commit
3615bf1) to 0.135% (commit 50ffe15) with the repair of the reference, which
shortened the PMOS cascodes from 16/4 to 16/2 and changed both cascode
biases. No run separates the three changes.

Compliance
----------

================================================  ===========  =======  =======  ===============  ====
figure                                            limit        mean     sigma    least, greatest  unit
================================================  ===========  =======  =======  ===============  ====
current change for 0.4 to 1.3 V out (compliance)  at most 1.0  0.0372   0.0003   0.0364, 0.0381   %
================================================  ===========  =======  =======  ===============  ====

The load pairs' common mode that brings the outputs to 0.4 V and to 1.3 V
moved by about 2 mV over the samples (0.801 to 0.803 V and 1.710 to
1.713 V). Mismatch hardly moves the compliance, because it is set by the
cascodes' output resistance and not by matching. The worst output changes
from sample to sample.

Rows added
----------

Of the figures above, two come within a factor of two of their limits in
some sample: the mean error after trim and the least output at -20 C after
the slow ramp. Each has an own row with 30 samples at tt in
``signoff/rolvane.toml`` (trim_mean_samples and startup_slow_samples), which
CI runs. The headroom at ss and 85 C, which mismatch moves through the
production code, has one too (headroom_ss_hot_samples, 70.4 to 77.0 mV over
its 30 samples in the CI run on commit 50ffe15). The start-up current
once running is within a factor of two of its limit too, 56.8 nA against
100 nA in the worst sample, but mismatch moves it by a sigma of 0.3 to
0.4 nA, under 1% of its value, so it gets no row of its own. What sets it is
the corner, and row startup_idle holds it at every corner in CI (68.4 nA at
ff_hot in the run on commit 50ffe15). The supply, compliance and settle
figures stay more than three times inside their limits in every sample, and
get no row of their own either. The closest of them is the supply figure,
0.141% against 0.5%.
