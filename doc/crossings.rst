Crossings
=========

The locked corners pair the slow process with the cold end, the low supply
and high resistors (ss_cold), and the fast process with the hot end, the high
supply and low resistors (ff_hot). The specification's ranges also allow the
crossings below. Each one moves a figure that the locked corners do not reach
together: the slow devices hot at the low supply have the least headroom, the
fast devices hot at 1.62 V carry the hot current with the least room for the
output cascode, and the two resistor crossings push the trim towards the ends
of its range, as in the fourth case of the design review. Two more corners
skew the device types at 85 C for the start-up, whose hold node is a
conducting NMOS string against the off-leakage of a PMOS sense device.

============================  =======  ======  =====  ============
corner                        process  supply  temp   res and cap
============================  =======  ======  =====  ============
ss_hot                        ss       1.62 V  85 C   high
ff_hot_low_supply             ff       1.62 V  85 C   low
ss_cold_res_low               ss       1.62 V  -20 C  low
ff_hot_res_high               ff       1.98 V  85 C   high
sf_hot                        sf       1.98 V  85 C   typical
fs_hot                        fs       1.98 V  85 C   typical
============================  =======  ======  =====  ============

The corners live in ``crossings/rolvane_crossings.toml``, which includes
``signoff/rolvane.toml`` and adds only these corners, so every bench and row
is the one CI runs. It sits outside ``signoff/`` because CI signs off every
configuration there. ``make crossings`` runs each bench that judges a row
(dc, trim, supply, compliance, startup, noise, match, headroom and
startup_hold) once at each of the first four crossings, and the two start-up
benches (startup and startup_hold) at sf_hot and fs_hot, one ``signoff sim
crossings/rolvane_crossings.toml BENCH --corner CORNER`` a run. The start-up
cell's own bench, startup_hold, now belongs to
``signoff/rolvane_startup.toml``, so it runs from
``crossings/rolvane_startup_crossings.toml``, which adds the same corners to
that configuration. The rows keep
their own ``at`` settings, so trim_mean is taken at 27 C, compliance at
1.62 V, headroom_ss_hot and supply_ss_hot at 85 C, and settle, startup_slow,
startup_inject and startup_hold_idle at -20, 27 and 85 C. Note that the
kit's sf section gives fast NMOS and slow PMOS, and fs the reverse, so fs_hot
is the case where the slow pull-down meets the fast sense device.

Results
-------

The figures below come from ``make -k -j2 crossings JOBS=2`` on commit
e945b26 (signoff 1.6c, ngspice 45), with every cell drawn by ``make layout``
and simulated from its extracted netlist. Every row is met at every
crossing. Trimmed benches use the code that their own search finds at 27 C
and 1.8 V, given in the trim code line. The rows with samples run their
mismatch samples at the crossings too. The start-up cell's own rows come from
``crossings/rolvane_startup_crossings.toml``.

========================================  ============  ==========  =================  ===============  ===============  =======
row                                       limit         ss_hot      ff_hot_low_supply  ss_cold_res_low  ff_hot_res_high  unit
========================================  ============  ==========  =================  ===============  ===============  =======
noise_1k, worst output                    at most 3.0   2.246       2.186              1.728            2.206            pA/rtHz
compliance, at 1.62 V                     at most 1.0   0.073       0.067              0.050            0.069            %
supply                                    at most 0.5   0.103       0.091              0.076            0.084            %
supply_ss_hot, at 85 C                    at most 0.5   0.103       0.091              0.072            0.084            %
trim_mean, at 27 C                        at most 3.0   0.76        0.67               0.61             0.51             %
trim code found                                         23          5                  4                24
trim_mean_samples, worst of 30 samples    at most 3.0   1.50        1.19               1.23             1.32             %
match_1 to match_8, sigma of 50 samples   at most 0.5   0.083 to    0.068 to           0.101 to         0.085 to         %
                                                        0.106       0.087              0.128            0.108
headroom                                  at least 50   52.1        64.8               63.8             66.3             mV
headroom_ss_hot, at 85 C                  at least 50   52.1        64.8               51.7             66.3             mV
settle, worst of -20, 27 and 85 C         at most 5     0.034       0.034              0.039            0.033            ms
startup_slow, worst of -20, 27 and 85 C   at least 2.5  4.16        4.12               4.16             4.17             uA
startup_slow_samples, least at -20 C      at least 2.5  4.06        4.08               4.08             4.11             uA
startup_idle                              at most 100   38.9        53.7               39.3             68.7             nA
startup_inject, least of three temps      at least 1.0  16.9        24.3               16.9             39.3             uA
startup_hold_idle, most of three temps    at most 100   41.9        57.2               41.9             80.5             nA
function_low and function_high, code 16   2.5 to 10     4.968       7.991              5.539            4.788            uA
noise_integrated (stretch)                at most 0.15  0.140       0.137              0.101            0.137            nA rms
========================================  ============  ==========  =================  ===============  ===============  =======

The headroom bench names the device with the least margin. At ss_hot and at
ss_cold_res_low at 85 C it is the top device of the PMOS cascode bias's NMOS
string (52.1 and 51.7 mV, the least of any run), which the trim's new equal
units brought down from 63.3 and 57.5 mV (at ss_cold and 85 C, runs with
the reference or the trim simulated from its schematic give the same
figure). At
ss_cold_res_low at -20 C it is the sink strings of output 1 (63.8 mV), and
at the two fast crossings the PMOS mirror devices (64.8 and 66.3 mV).

At the skewed corners, where only the start-up benches run:

========================================  ============  ==========  ==========  =======
row                                       limit         sf_hot      fs_hot      unit
========================================  ============  ==========  ==========  =======
settle, worst of -20, 27 and 85 C         at most 5     0.043       0.028       ms
startup_slow, worst of -20, 27 and 85 C   at least 2.5  4.20        4.10        uA
startup_slow_samples, least at -20 C      at least 2.5  4.08        4.06        uA
startup_idle                              at most 100   59.3        64.0        nA
startup_inject, least of three temps      at least 1.0  25.6        39.8        uA
startup_hold_idle, most of three temps    at most 100   71.9        68.2        nA
========================================  ============  ==========  ==========  =======

The injection with VBP at VDD, which turns the sense device off, stays at
16.9 uA or more everywhere, so the pull-down holds the hold node low at
every corner and temperature that was run. The start-up's supply current
once running is 80.5 nA at most (ff_hot_res_high at -20 C), against 100 nA.

The trim reaches both resistor crossings with room to spare. With low
resistors on slow devices the search stops at code 4 and with high resistors
on fast devices at code 24, so neither end of the 32 codes is used. The
largest mean error after trim at the nominal device, 0.76% at ss_hot, is
within half an LSB, and the worst of 30 mismatch samples is 1.50% at
ss_hot.

The ss_hot trim line repeats ss_cold's (code 23), because trim_mean is
taken at 27 C and the two corners then differ in nothing. For the same reason
supply_ss_hot and headroom_ss_hot repeat their base rows at the three hot
crossings.

An earlier run of the same target, on commit 71501c0 before the repairs of
the reference, the start-up and the cascode bias, gave noise_1k of 1.833 to
2.230 pA/rtHz, compliance of 0.083 to 0.122% and supply of 0.068 to 0.180%,
with the largest supply figure at ss_cold_res_low, whose cause was not
traced. On the repaired and drawn circuit that crossing gives 0.076%.

Rows held at tt only
--------------------

The rows idd, function_tt_low and function_tt_high hold at tt alone, because
the specification states the supply current and the centre current at
typical. ``signoff sim --corner`` still prints them at each crossing, at code
16 and untrimmed, and they are listed here for reference only.

========================  ==============  ======  =================  ===============  ===============  ====
row                       limit at tt     ss_hot  ff_hot_low_supply  ss_cold_res_low  ff_hot_res_high  unit
========================  ==============  ======  =================  ===============  ===============  ====
idd                       at most 50      43.4    69.9               48.4             41.9             uA
function_tt_low and high  4.75 to 5.25    4.968   7.991              5.539            4.788            uA
========================  ==============  ======  =================  ===============  ===============  ====

The supply current at ff_hot_low_supply follows the untrimmed 8.0 uA outputs,
since every branch is a copy of the core current. Trimmed, the part runs the
outputs near 5 uA at 27 C and the supply current falls with them. Because
``signoff sim`` exits non-zero when a row it prints is missed, the dc runs at
ff_hot_low_supply and ss_cold_res_low fail on these rows,
and ``make crossings`` ends in an error unless ``-k`` lets the other runs
finish. No other run failed.

Trim on an RC extraction
------------------------

Sign-off extracts the trim resistor with capacitance only, and stays so.
Magic's resistance extraction also counts the contact resistance of the
res_high_po heads, which the kit model already holds: at tt it gives R(0) as
25.54 kOhm against 25.31 kOhm on the capacitance-only extraction, about
11.5 Ohm more for each unit's two heads. Row trim_table is a ratio of
resistances, R(code) / R(0), which cancels most of that, so it can be read on
an RC extraction, and there it holds the wiring in series with each closed
switch against an LSB of 315 Ohm (finding 34 of the design review).

``make trim-rc`` writes a copy of ``signoff/rolvane_trim.toml`` with
``parasitics = "rc"`` to ``build/trim_rc/`` and runs its bench trim_alone at
tt, ss_cold and ff_hot. It is not part of CI. The figures below are from
``make trim-rc`` on commit 8a187f0, and, for comparison, from the same steps on
main's drawing of the trim (``layout/trim.py`` of commit 234abfa), with its
single via1 cuts, 0.6 um metal1 tracks and 0.4 um bars.

=============================================  ===========  ======  =======  ======  ====
figure                                         limit        tt      ss_cold  ff_hot  unit
=============================================  ===========  ======  =======  ======  ====
trim_table, RC, this drawing                   at most 0.5  0.221   0.199    0.263   %
trim_table, RC, drawing of 234abfa             at most 0.5  1.058   0.958    1.202   %
trim_table, capacitance only (sign-off)        at most 0.5  0.174   0.157    0.211   %
R(0), RC, this drawing                                      25.540  28.268   22.672  kOhm
R(31), RC, this drawing                                     15.800  17.484   14.032  kOhm
R(31), RC, drawing of 234abfa                               15.935  17.619   14.165  kOhm
=============================================  ===========  ======  =======  ======  ====

At code 31, with all five switches closed, the redrawn wiring takes 133 to
135 Ohm off the resistor. What the RC figure keeps above the
capacitance-only one, 0.04 to 0.05% at the three corners, is the wiring that
remains and the share of the heads that the ratio does not cancel.
