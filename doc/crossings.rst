Crossings
=========

The locked corners pair the slow process with the cold end, the low supply
and high resistors (ss_cold), and the fast process with the hot end, the high
supply and low resistors (ff_hot). The specification's ranges also allow the
crossings below. Each one moves a figure that the locked corners do not reach
together: the slow devices hot at the low supply have the least headroom, the
fast devices hot at 1.62 V carry the hot current with the least room for the
output cascode, and the two resistor crossings push the trim towards the ends
of its range, as in the fourth finding of the design review.

============================  =======  ======  =====  ============
corner                        process  supply  temp   res and cap
============================  =======  ======  =====  ============
ss_hot                        ss       1.62 V  85 C   high
ff_hot_low_supply             ff       1.62 V  85 C   low
ss_cold_res_low               ss       1.62 V  -20 C  low
ff_hot_res_high               ff       1.98 V  85 C   high
============================  =======  ======  =====  ============

The corners live in ``crossings/rolvane_crossings.toml``, which includes
``signoff/rolvane.toml`` and adds only these four corners, so every bench and
row is the one CI runs. It sits outside ``signoff/`` because CI signs off
every configuration there. ``make crossings`` runs each bench that judges a
row (dc, trim, supply, compliance, startup, noise and match) once at each
crossing, one ``signoff sim crossings/rolvane_crossings.toml BENCH --corner
CORNER`` a run. The rows keep their own ``at`` settings, so trim_mean is taken
at 27 C, compliance at 1.62 V, and settle and startup_slow at -20, 27 and
85 C.

Results
-------

The figures below come from ``make -k -j 3 crossings JOBS=1`` on commit
71501c0 (signoff 1.6c, ngspice 45). The array and the cascode bias are drawn
by ``make layout`` and simulated from their extracted netlists, and the
reference, start-up, trim and filter from their schematics, which is why
signoff calls each row "met on the schematic". Every row is met at every
crossing. Trimmed benches use the code that their own search finds at 27 C
and 1.8 V, given in the trim_mean line. The two rows with samples run their
30 mismatch samples at the crossings too.

========================================  ============  ==========  =================  ===============  ===============  =======
row                                       limit         ss_hot      ff_hot_low_supply  ss_cold_res_low  ff_hot_res_high  unit
========================================  ============  ==========  =================  ===============  ===============  =======
noise_1k, worst output                    at most 3.0   2.224       2.230              1.833            2.187            pA/rtHz
compliance, at 1.62 V                     at most 1.0   0.084       0.084              0.122            0.083            %
supply                                    at most 0.5   0.087       0.089              0.180            0.068            %
supply_ss_hot, at 85 C                    at most 0.5   0.087       0.089              0.111            0.068            %
trim_mean, at 27 C                        at most 3.0   0.55        0.90               0.95             0.63             %
trim code found                                         23          6                  4                24
trim_mean_samples, worst of 30 samples    at most 3.0   1.47        1.23               1.21             1.39             %
match_1 to match_8, sigma of 50 samples   at most 0.5   0.080 to    0.065 to           0.096 to         0.081 to         %
                                                        0.119       0.098              0.143            0.121
settle, worst of -20, 27 and 85 C         at most 5     0.030       0.030              0.033            0.027            ms
startup_slow, worst of -20, 27 and 85 C   at least 2.5  4.13        4.18               4.09             4.14             uA
startup_slow_samples, least at -20 C      at least 2.5  4.09        4.09               4.07             4.10             uA
startup_idle                              at most 100   21.6        32.1               15.1             31.6             nA
function_low and function_high, code 16   2.5 to 10     4.877       7.904              5.524            4.712            uA
noise_integrated (stretch)                at most 0.15  0.136       0.138              0.102            0.134            nA rms
========================================  ============  ==========  =================  ===============  ===============  =======

An earlier run of the same target, on commit ca2bab8 with the schematic
array and cascode bias and their estimated wire loads, gave the same figures
to the digits shown, apart from compliance (0.083, 0.082, 0.122 and 0.081%)
and match (0.077 to 0.146%). The compliance bench has since gone from 5 mV to
20 mV steps, and the match samples now draw their mismatch on the extracted
devices, so each sample differs from before.

The trim reaches both resistor crossings with room to spare. With low
resistors on slow devices the search stops at code 4 and with high resistors
on fast devices at code 24, so neither end of the 32 codes is used. The
largest mean error after trim at the nominal device, 0.95% at
ss_cold_res_low, is within half an LSB, and the worst of 30 mismatch samples
is 1.47% at ss_hot.

Supply sensitivity is largest at ss_cold_res_low, 0.18% against 0.066% at
ss_cold (``signoff sim signoff/rolvane.toml supply --corner ss_cold`` on
commit ca2bab8), still under half the limit. Its cause was not traced.

The ss_hot trim line repeats ss_cold's (code 23, 0.55%), because trim_mean is
taken at 27 C and the two corners then differ in nothing. For the same reason
supply_ss_hot repeats the supply row at the three hot crossings.

Rows held at tt only
--------------------

The rows idd, function_tt_low and function_tt_high hold at tt alone, because
the specification states the supply current and the centre current at
typical. ``signoff sim --corner`` still prints them at each crossing, at code
16 and untrimmed, and they are listed here for reference only.

========================  ==============  ======  =================  ===============  ===============  ====
row                       limit at tt     ss_hot  ff_hot_low_supply  ss_cold_res_low  ff_hot_res_high  unit
========================  ==============  ======  =================  ===============  ===============  ====
idd                       at most 50      42.6    69.0               48.2             41.2             uA
function_tt_low and high  4.75 to 5.25    4.877   7.904              5.524            4.712            uA
========================  ==============  ======  =================  ===============  ===============  ====

The supply current at ff_hot_low_supply follows the untrimmed 7.9 uA outputs,
since every branch is a copy of the core current. Trimmed, the part runs the
outputs near 5 uA at 27 C and the supply current falls with them. Because
``signoff sim`` exits non-zero when a row it prints is missed, the dc runs at
ff_hot_low_supply, ss_cold_res_low and ff_hot_res_high fail on these rows,
and ``make crossings`` ends in an error unless ``-k`` lets the other runs
finish. No other run failed.
