Mismatch
========

The match rows hold each output against the mean of the eight over mismatch
samples. This run goes further: it puts the trimmed benches through mismatch
at tt, so that every figure that the trim, the cascodes or the start-up
decide is seen in the sample where it is worst, not only at the nominal
device.

How it was run
--------------

``make mismatch`` runs four benches of ``signoff/rolvane.toml`` at tt, each
over 200 samples with seed 1 (``signoff sim ... --corner tt --samples 200
--seed 1``):

- trim, at 27 C and 1.8 V. The production trim search runs inside each
  sample, so the code and the mean error after trim are the sample's own.
- supply, the trimmed outputs for a supply of 1.62 to 1.98 V.
- compliance, the trimmed outputs for 0.4 to 1.3 V out at 1.62 V, where the
  row is judged.
- startup, at -20, 27 and 85 C (200 samples at each), so that the start-up
  is seen at both ends of the temperature range in every sample.

Each sample takes the kit's device mismatch (MC_MM_SWITCH) on every device,
the drawn array and cascode bias included, whose extracted netlists the
benches simulate. The kit's mismatch model has no gradients, so the common
centroid of the drawn array shows in no sample. ``python3 -m
rolvane.mismatch`` then reads every sample's deck and script logs, fails on
any sample that printed an error or lacks a figure, and prints each figure's
mean, sigma, and least and greatest sample, one table for each operating
point. Samples at different temperatures are never pooled.

The figures below come from the four targets of ``make mismatch``
(mismatch-trim, mismatch-supply, mismatch-compliance and mismatch-startup),
run side by side with ``JOBS`` of 2 and 3 on the circuit and benches of
commit 6b452a5 (signoff 1.6c, ngspice 45). The array and cascode bias were
drawn by ``make layout`` and extracted by signoff. Every one of the 1,200
sample runs completed and printed every figure.

That circuit is the one before the repairs of the reference (the matched
units, the cascode biases), the start-up (its pull-down and check branch)
and the cascode bias's level device, and this run has not been made again
since. On the repaired circuit, CI's own samples at tt give a worst mean error
after trim of 1.22% over 30 samples and a least startup_slow of 4.12 uA at
-20 C over 30 samples (``.ci/run`` on commit ffe1ed9).

Trim
----

=================================  ============  ======  ======  ===============  ====
figure                             limit         mean    sigma   least, greatest  unit
=================================  ============  ======  ======  ===============  ====
mean error after trim (trim_mean)  at most 3.0   0.64    0.39    0.004, 1.67      %
mean after trim                                  5.023   0.030   4.929, 5.083     uA
trim code                                        15.95   0.22    15, 16
=================================  ============  ======  ======  ===============  ====

The search lands on code 16 in 190 samples and on code 15 in the other 10.
The worst sample's mean error, 1.67%, is above half an LSB (about 1.4% at
tt), because the step between codes 15 and 16 is the trim resistor's major
carry. There the four series units of bit 4 take over from bits 0 to 3,
nine units that add up to 3.75 in series and parallel, and the mismatch of
all thirteen adds up in one step. In the worst sample the mean is
4.907 uA at code 15 and 5.083 uA at code 16, a step of 3.6% against 2.8%
without mismatch, so neither code comes closer than 1.67%. This is within a
factor of two of the limit, so the own row trim_mean_samples of
``signoff/rolvane.toml`` holds every one of 30 samples to the limit in CI.

Start-up
--------

The start-up bench ends each sample with an error line, which voids it, if
the operating point without a nodeset, the end of the 10 us ramp or the end
of the 10 ms ramp is the zero-current state. No sample of the 600 was void,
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
     - 0.0280
     - 0.0285
     - 0.0253
     - 0.0271
     - 0.0229
     - 0.0237
     - ms
   * - least output after the 10 ms ramp (startup_slow)
     - at least 2.5
     - 4.163
     - 4.094
     - 5.015
     - 4.922
     - 6.018
     - 5.897
     - uA
   * - start-up supply current once running (startup_idle)
     - at most 100
     - 18.68
     - 19.32
     - 22.12
     - 22.78
     - 26.37
     - 26.99
     - nA

The sigma of the least output is 0.024 uA at -20 C, 0.029 uA at 27 C and
0.036 uA at 85 C, and that of the start-up current 0.21 to 0.23 nA. At
-20 C the least output after the slow ramp is simply the cold running
current of the part trimmed at 27 C, about 4.1 uA in every sample, which is
within a factor of two of the 2.5 uA limit. The own row startup_slow_samples
holds 30 samples to the limit at -20 C in CI.

Supply
------

==========================================  ===========  ======  ======  ===============  ====
figure                                      limit        mean    sigma   least, greatest  unit
==========================================  ===========  ======  ======  ===============  ====
current change for 1.62 to 1.98 V (supply)  at most 0.5  0.0443  0.0057  0.0418, 0.0698   %
==========================================  ===========  ======  ======  ===============  ====

The samples were taken at 27 C. The worst sample is about seven times below
the limit.

Compliance
----------

================================================  ===========  ======  ======  ===============  ====
figure                                            limit        mean    sigma   least, greatest  unit
================================================  ===========  ======  ======  ===============  ====
current change for 0.4 to 1.3 V out (compliance)  at most 1.0  0.0882  0.0011  0.0855, 0.0913   %
================================================  ===========  ======  ======  ===============  ====

The load pairs' common mode that brings the outputs to 0.4 V and to 1.3 V
moved by less than 2 mV over the samples (0.801 to 0.803 V and 1.710 to
1.712 V). Mismatch hardly moves the compliance, because it is set by the
cascodes' output resistance and not by matching. The worst output changes
from sample to sample.

Rows added
----------

Of the figures above, two came within a factor of two of their limits in
some sample: the mean error after trim and the least output at -20 C after
the slow ramp. Each now has an own row with 30 samples at tt in
``signoff/rolvane.toml`` (trim_mean_samples and startup_slow_samples), which
CI runs. The supply, compliance, settle and start-up current figures stay more than
three times inside their limits in every sample, and get no row of their
own. The closest of them is the start-up current at 85 C, 27.0 nA against
100 nA.
