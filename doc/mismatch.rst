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

RESULTS
