Crossings
=========

The locked corners pair the slow process with the cold end, the low supply
and high resistors (ss_cold), and the fast process with the hot end, the high
supply and low resistors (ff_hot). The specification's ranges also allow the
crossings below. Each one moves a figure that the locked corners do not reach
together: the slow devices hot at the low supply have the least headroom, the
fast devices hot at 1.62 V carry the hot current with the least room for the
output cascode, and the two resistor crossings push the trim towards the ends
of its range, as in the fourth case of the design review. Four more corners
skew the device types at 85 C. The start-up's hold node is a conducting NMOS
string against the off-leakage of a PMOS sense device, and the PMOS cascode
bias shares its room between the PMOS mirror devices and the NMOS string
under it, so a slow type against a fast one moves both the most.

============================  =======  ======  =====  ============
corner                        process  supply  temp   res and cap
============================  =======  ======  =====  ============
ss_hot                        ss       1.62 V  85 C   high
ff_hot_low_supply             ff       1.62 V  85 C   low
ss_cold_res_low               ss       1.62 V  -20 C  low
ff_hot_res_high               ff       1.98 V  85 C   high
sf_hot                        sf       1.98 V  85 C   typical
fs_hot                        fs       1.98 V  85 C   typical
sf_hot_low_supply             sf       1.62 V  85 C   typical
fs_hot_low_supply             fs       1.62 V  85 C   typical
============================  =======  ======  =====  ============

The corners live in ``crossings/rolvane_crossings.toml``, which includes
``signoff/rolvane.toml`` and adds only these corners, so every bench and row
is the one CI runs. It sits outside ``signoff/`` because CI signs off every
configuration there. ``make crossings`` runs each bench that judges a row
(dc, trim, supply, compliance, startup, noise, match, headroom, loop,
startup_hold and range_settle) once at each of the first four crossings, the
two start-up benches (startup and startup_hold) and dc at sf_hot and fs_hot,
and headroom and loop at all four skewed corners, one ``signoff sim
crossings/rolvane_crossings.toml BENCH --corner CORNER`` a run. The range
ratio runs at sf_hot and fs_hot because the 1 uA range's off legs face the
leakage of the transmission gate's PMOS and of the pull-up, which the fast
PMOS of fs makes largest. ``make crossing-codes`` runs dc at tt, ss_cold and
ff_hot at codes 15 and 17, the neighbours of the code 16 at which the
function rows and the range ratio are taken. The start-up
cell's own bench, startup_hold, belongs to ``signoff/rolvane_startup.toml``,
so it runs from ``crossings/rolvane_startup_crossings.toml``, which adds the
same corners to that configuration. The rows keep their own ``at``
settings, so trim_mean is taken at 27 C, compliance at 1.62 V,
headroom_ss_hot and supply_ss_hot at 85 C, settle, startup_slow,
startup_inject and startup_hold_idle at -20, 27 and 85 C, and src_settle and
src1ua_settle at -20 and 85 C. The rows that
repeat a row over mismatch samples (trim_mean_samples, startup_slow_samples
and headroom_ss_hot_samples) are left out with ``--samples 0``, because a
crossing checks the nominal devices and those rows run at tt in CI. The
match bench keeps its 50 samples, since its rows are about mismatch. Note
that the kit's sf section gives fast NMOS and slow PMOS, and fs the
reverse, so fs_hot is the case where the slow pull-down meets the fast
sense device.

Results
-------

The figures below come from ``make -k -j2 crossings JOBS=3`` on commit
651f12b (signoff 1.6c, ngspice 45), with every cell drawn by ``make layout``
and simulated from its extracted netlist, rolvane_source among them. Every row is met at every
crossing. Trimmed benches use the code that their own search finds at 27 C
and 1.8 V, given in the trim code line. The start-up cell's own rows come
from ``crossings/rolvane_startup_crossings.toml``.

========================================  ============  ==========  =================  ===============  ===============  =======
row                                       limit         ss_hot      ff_hot_low_supply  ss_cold_res_low  ff_hot_res_high  unit
========================================  ============  ==========  =================  ===============  ===============  =======
noise_1k, worst output                    at most 3.0   2.243       2.184              1.722            2.205            pA/rtHz
compliance, at 1.62 V                     at most 1.0   0.073       0.067              0.050            0.069            %
supply                                    at most 0.5   0.131       0.113              0.133            0.115            %
supply_ss_hot, at 85 C                    at most 0.5   0.131       0.113              0.095            0.115            %
trim_mean, at 27 C                        at most 3.0   0.61        0.69               0.66             0.28             %
trim code found                                         23          5                  4                24
match_1 to match_8, sigma of 50 samples   at most 0.5   0.087 to    0.072 to           0.105 to         0.089 to         %
                                                        0.113       0.093              0.137            0.115
headroom, five codes                      at least 50   74.5        64.5               60.8             65.8             mV
headroom_ss_hot, five codes at 85 C       at least 50   74.5        64.5               74.8             65.8             mV
loop_gain, five codes                     at most 0.8   0.519       0.514              0.475            0.515            V/V
settle, worst of -20, 27 and 85 C         at most 5     0.063       0.036              0.084            0.032            ms
startup_slow, worst of -20, 27 and 85 C   at least 2.5  4.16        4.11               4.16             4.15             uA
startup_idle                              at most 100   38.9        53.7               39.3             68.6             nA
startup_inject, least of three temps      at least 1.0  16.9        24.3               16.9             39.3             uA
startup_hold_idle, most of three temps    at most 100   41.9        57.2               41.9             80.5             nA
function_low and function_high, code 16   2.5 to 10     4.964       7.986              5.535            4.781            uA
noise_integrated (stretch)                at most 0.15  0.140       0.137              0.101            0.138            nA rms
========================================  ============  ==========  =================  ===============  ===============  =======

The sourcing outputs' rows at the same crossings:

========================================  ============  ==========  =================  ===============  ===============  =======
row                                       limit         ss_hot      ff_hot_low_supply  ss_cold_res_low  ff_hot_res_high  unit
========================================  ============  ==========  =================  ===============  ===============  =======
src_noise_1k, worst source                at most 3.0   1.690       1.653              1.295            1.660            pA/rtHz
src1ua_noise_1k, worst source             at most 1.4   0.431       0.417              0.342            0.419            pA/rtHz
src_compliance, at 1.62 V                 at most 1.0   0.277       0.453              0.106            0.462            %
src_supply                                at most 0.5   0.098       0.076              0.079            0.078            %
range_ratio, code 16                      at most 1.0   0.020       0.025              0.008            0.038            %
src_match_1 to src_match_4, sigma of 50   at most 0.5   0.063 to    0.044 to           0.077 to         0.056 to         %
                                                        0.084       0.059              0.103            0.075
src1ua_match_1 to 4, sigma of 50          at most 1.0   0.170 to    0.119 to           0.208 to         0.151 to         %
                                                        0.206       0.146              0.252            0.185
src_settle, worst of -20 and 85 C         at most 5     0.061       0.034              0.081            0.032            ms
src1ua_settle, worst of -20 and 85 C      at most 5     0.042       0.029              0.046            0.024            ms
src_function_low and high, code 16        2.5 to 10     4.848       7.816              5.463            4.708            uA
========================================  ============  ==========  =================  ===============  ===============  =======

The compliance change is largest with the fast devices hot, where the
trimmed current is highest and the legs sit nearest their ceiling. The
headroom bench's sourcing output and feed keep 123.6 mV (SRC1's legs,
ss_cold_res_low) and 73.6 mV (the feed's cascode, sf_hot_low_supply) at
worst.

The headroom bench runs the production code and the two codes either side,
and names the device and code of the least margin. At every crossing it is
one of the PMOS mirror group two codes under the production code (74.5 mV
at ss_hot, 60.8 mV at ss_cold_res_low), except at the skewed corners below.
The loop's largest \|T\| is its value at 1 Hz at the highest code of the
window everywhere, 0.475 to 0.519, and no point of any sweep is above it.

At the skewed corners, where the start-up benches, headroom and the loop
run:

========================================  ============  ==========  ==========  =================  =================  =======
row                                       limit         sf_hot      fs_hot      sf_hot_low_supply  fs_hot_low_supply  unit
========================================  ============  ==========  ==========  =================  =================  =======
headroom, five codes                      at least 50   79.9        63.4        55.0               62.0               mV
headroom_ss_hot, five codes at 85 C       at least 50   79.9        63.4        55.0               62.0               mV
loop_gain, five codes                     at most 0.8   0.517       0.516       0.517              0.515              V/V
settle, worst of -20, 27 and 85 C         at most 5     0.062       0.035                                             ms
startup_slow, worst of -20, 27 and 85 C   at least 2.5  4.19        4.09                                              uA
startup_idle                              at most 100   59.3        64.0                                              nA
startup_inject, least of three temps      at least 1.0  25.6        39.8                                              uA
startup_hold_idle, most of three temps    at most 100   71.8        68.1                                              nA
src_settle, worst of -20 and 85 C         at most 5     0.059       0.035                                             ms
range_ratio, code 16                      at most 1.0   0.022       0.154                                             %
src_function_low and high, code 16        2.5 to 10     5.969       6.028                                             uA
========================================  ============  ==========  ==========  =================  =================  =======

The range ratio is largest at fs_hot, 0.154%, where the fast PMOS leakage of
the transmission gate and of the pull-up reaches VBP and VBP_SW in the 1 uA
range, and still far inside its 1%.

The least headroom of any run, 55.0 mV, is the top device of the PMOS
cascode bias's NMOS string at sf_hot_low_supply two codes over the
production code (code 18), where the string's saturation voltage is highest
and the diode above it takes the most. At fs_hot and fs_hot_low_supply the
PMOS mirror group keeps 63.4 and 62.0 mV, where the run on commit e945b26,
before the reference's repair, gave its diode-side cascodes 37.8 and
39.5 mV at the production code alone.

The injection with VBP at VDD, which turns the sense device off, stays at
16.9 uA or more everywhere, so the pull-down holds the hold node low at
every corner and temperature that was run. The start-up's supply current
once running is 80.5 nA at most (ff_hot_res_high at -20 C), against 100 nA.

The trim reaches both resistor crossings with room to spare. With low
resistors on slow devices the search stops at code 4 and with high resistors
on fast devices at code 24, so neither end of the 32 codes is used, and the
headroom window of two codes either side stays inside them. The largest
mean error after trim at the nominal device, 0.69% at ff_hot_low_supply, is
within half an LSB.

The ss_hot trim line repeats ss_cold's (code 23), because trim_mean is
taken at 27 C and the two corners then differ in nothing. For the same reason
supply_ss_hot and headroom_ss_hot repeat their base rows at the three hot
crossings.

Rows held at tt only
--------------------

The rows idd, function_tt_low and function_tt_high hold at tt alone, because
the specification states the supply current and the centre current at
typical, and src_function_tt_low and src_function_tt_high follow the sinks'
rows. ``signoff sim --corner`` still prints them at each crossing, at code
16 and untrimmed, and they are listed here for reference only.

========================  ==============  ======  =================  ===============  ===============  ====
row                       limit at tt     ss_hot  ff_hot_low_supply  ss_cold_res_low  ff_hot_res_high  unit
========================  ==============  ======  =================  ===============  ===============  ====
idd                       at most 50      45.9    73.8               51.2             44.3             uA
function_tt_low and high  4.75 to 5.25    4.964   7.986              5.535            4.781            uA
src_function_tt_low, high 4.75 to 5.25    4.848   7.816              5.463            4.708            uA
========================  ==============  ======  =================  ===============  ===============  ====

The same rows at the skewed corners give idd 56.4 and 57.1 uA, the sinks
6.094 and 6.168 uA and the sources 5.969 and 6.028 uA at sf_hot and fs_hot,
which are untrimmed at 85 C.

The supply current at ff_hot_low_supply follows the untrimmed 8.0 uA outputs,
since every branch is a copy of the core current. Trimmed, the part runs the
outputs near 5 uA at 27 C and the supply current falls with them. Because
``signoff sim`` exits non-zero when a row it prints is missed, the dc runs at
ff_hot_low_supply, ss_cold_res_low, ff_hot_res_high (src_function_tt_low at
4.708 uA), sf_hot and fs_hot fail on these rows, as does crossing-codes at
ss_cold and ff_hot, and ``make crossings`` ends in an error unless ``-k``
lets the other runs finish. No other run failed.

Codes either side of code 16
----------------------------

The function rows and the range ratio are taken at code 16. ``make
crossing-codes`` on the same commit ran them at codes 15 and 17:

========================================  ======  =============  =============  =============  =======
row                                       limit   tt, 15 and 17  ss_cold        ff_hot         unit
========================================  ======  =============  =============  =============  =======
function_low and high                     2.5-10  4.932, 5.206   3.364, 3.539   7.758, 8.229   uA
src_function_low and high                 2.5-10  4.868, 5.136   3.337, 3.508   7.593, 8.047   uA
range_ratio                               1.0     0.024, 0.024   0.010, 0.010   0.015, 0.012   %
idd (tt only)                             50      45.6, 48.2                                   uA
========================================  ======  =============  =============  =============  =======

At tt both codes keep the sinks and the sources inside 4.75 to 5.25 uA, so
the tt rows hold at the neighbours too. The tt-only rows printed at ss_cold
and ff_hot miss there, as at the crossings, and ``make crossings`` reports
the run as failed for that reason alone.

Trim on an RC extraction
------------------------

Sign-off extracts the trim resistor with capacitance only, and stays so.
Magic's resistance extraction also counts the contact resistance of the
res_high_po heads, which the kit model already holds: at tt it gives R(0) as
25.54 kOhm against 25.31 kOhm on the capacitance-only extraction, about
11.5 Ohm more for each unit's two heads. Row trim_table is a ratio of
resistances, R(code) / R(0), which cancels most of that, so it can be read on
an RC extraction, and there it holds the wiring in series with each closed
switch against an LSB of 315 Ohm (case 34 of the design review).

``make trim-rc`` writes a copy of ``signoff/rolvane_trim.toml`` with
``parasitics = "rc"`` to ``build/trim_rc/`` and runs its bench trim_alone at
tt, ss_cold and ff_hot. It is not part of CI. The figures below are from
``make trim-rc`` on commit 8a187f0, and, for comparison, from the same steps on
the earlier drawing of the trim (``layout/trim.py`` of commit 234abfa), with its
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
