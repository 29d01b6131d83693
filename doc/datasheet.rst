Rolvane datasheet
=================

Rolvane is a constant-gm bias current generator for the input pairs of ECG
and EEG amplifiers on SKY130. It sinks 5 uA into each of eight cascoded
outputs, runs from 1.62 to 1.98 V between -20 and 85 C, and uses only 1.8 V
devices, res_high_po resistors and cap_mim_m3_1 capacitors. Four cascoded
sourcing outputs serve PMOS input pairs at 5 uA, and with the RANGE pin high
they give 1 uA each to bias electrodes.

Design
------

The current is set by a beta-multiplier reference. Two cascoded
nfet_01v8_lvt devices, MN1 and MN2, carry equal currents under a low-voltage
cascoded PMOS mirror. Both are built from one 20/15 unit, MN1 as three
strings of five units in series and MN2 as twelve units in parallel, so MN2
has twenty times MN1's W/L. MN2 has the trimmed res_high_po resistor RS under
its source, so the loop settles where the drop
across RS equals the difference of the two gate voltages. To first order the
transconductance of the core devices is then set by RS and the width ratio,
and not by the process or the temperature. The current that does this rises with
temperature, and an input pair built from the same device type that runs on
it keeps most of its transconductance over temperature. That is the reason
the generator exists, and the constant-gm curve below shows how close it
comes.

The cascodes of the PMOS mirror are 16/2 units, whose low VSG leaves the
mirror devices room at 1.62 V. Their gate (VBPC) comes from a 1.9/12 PMOS
diode over a string of three NMOS devices on MN1's gate, and the diode's
width splits the room left at 1.62 V between the mirror devices and that
string. The NMOS cascodes' gate (VBNC) is a 1/11 diode alone, fed from one
PMOS unit, so it follows the core's own VGS with the current and the
process and has no resistor to follow the resistor corner. The headroom
rows hold every saturated device at least 50 mV over its saturation voltage
at the production trim code and at the two codes either side of it.

A PMOS mirror copies the core current into a 10 uA master branch in the output
array. Every PMOS device on the mirror's gate is a 16/20 unit, five a side in
the mirror, four for the master, two for the output cascode bias and one for
the NMOS cascode bias. The master's gate voltage reaches the eight sinks
through an RC filter (3.96 kOhm of res_high_po and 10.2 pF of MIM) with its
corner near 0.6 MHz. It keeps a step on one output from reaching the others
through the shared gate line and takes out wideband and supply-coupled noise,
but it does nothing for the noise at 1 kHz or in the 0.5 to 500 Hz band. A
corner low enough to matter there would need nanofarads of MIM, so those
figures are set by device area instead. Each output is two strings of
nfet_01v8_lvt sinks, each string three 22.5/15 devices in series, under two
cascode halves of 20/4. A wide-swing cascode bias, a level-matching diode over
a widened level device, holds every sink's drain at the same voltage with
about 2VON of headroom, so the outputs keep their current down to 0.4 V.

A start-up circuit injects current into the reference while it sits in the
zero-current state and lets go once the PMOS mirror conducts. Its hold node
is pulled low by a string of a hundred long NMOS devices that conducts about
30 to 55 nA, so the injection is on whenever the mirror carries no current,
at every corner, and not by a race of leakages. Once the reference runs, the
sense device holds the hold node high against that string, and the start-up
draws under 100 nA.

The five trim pins drive the switches of the reference resistor directly,
with no logic. A higher code shorts more of RS and gives more current. One
LSB is 1.55% of the nominal resistor, which moves the current by 2.0 to 3.6%
at tt depending on the code (2.0 to 3.7% over the three corners of the trim
table below). A part is trimmed once at 27 C and 1.8 V to the code
whose eight-output mean is closest to 5 uA. Code 16 is the design centre.

The sourcing outputs (rolvane_source) copy the reference's PMOS gate VBP
directly, so they carry the core's relative noise but neither the master's
nor the filter's. Each output is ten legs of 0.5 uA. A leg is two
pfet_01v8_lvt 6.4/20 in series, at the current density of the reference's
16/20 units, under a 10/1 cascode. The legs' saturation voltage is set by the
mirror's gate drive (0.30 to 0.39 V over the corners) whatever their size, so
each output keeps its current from 0.2 V up to VDD - 0.5 V. The cascodes'
gate VCASCP comes from a mirror image of the sinks' cascode bias inside the
cell: five leg cascodes in parallel as a level-matching diode over a level
device of two 16/20 in series, fed by one 2.5 uA NMOS string at VBN under a
cascode half at VCASC, a copy of half an output sink. Two legs of each
output have their gates on VBP and always run. The other eight sit on a
switched line, VBP_SW, which a transmission gate joins to VBP with RANGE
low, and which a pull-up takes to VDD with RANGE high, so those legs stop and
each output gives a fifth of its current. The cascodes stay on VCASCP in
both ranges, because an lvt cascode at VSG = 0 leaks nanoamps at ff, 85 C,
far more than an off leg. A two-device inverter inside the cell gives the
switches RANGE's complement. No switch carries DC current, so RANGE costs
nothing in supply current, and the feed adds 2.5 uA.

Note that the output current is not constant over temperature. A part
trimmed to 5 uA at 27 C delivers about 4.1 uA at -20 C and 6.0 uA at 85 C at
tt (17% under and 21% over its 27 C current, see the curves), and the
amplifier's tail must take that range.

Ports
-----

============  =============  ==============================================
port          kind           function
============  =============  ==============================================
OUT1 to OUT8  analog sink    5 uA each, compliance 0.4 to 1.3 V
T0 to T4      static input   trim code, T4 is the MSB. A high pin is tied to
                             VDD. Code 16 is the design centre.
VDD           supply         1.62 to 1.98 V
VSS           ground         substrate tie
SRC1 to SRC4  analog source  5 uA each (1 uA with RANGE high), compliance
                             0.2 V to VDD - 0.5 V
RANGE         static input   low (VSS) for 5 uA, high (VDD) for 1 uA on every
                             SRC output. Set with the trim pins, never changed
                             while running.
============  =============  ==============================================

The top subcircuit's pins are in the order OUT1 to OUT8, T0 to T4, VDD,
VSS, SRC1 to SRC4 and RANGE.

Operating conditions
--------------------

=========================  ===========================================
condition                  range
=========================  ===========================================
supply (VDD)               1.62 to 1.98 V
temperature                -20 to 85 C
output voltage             0.4 to 1.3 V (sinks), 0.2 V to VDD - 0.5 V
                           (sources)
load                       the tail of one amplifier input pair on each
                           output, or an electrode on a source in the
                           1 uA range
trim                       static pins, set for the code found at 27 C
                           and 1.8 V
=========================  ===========================================

Every figure in this datasheet is taken at one of the three corners of the
sign-off:

=======  =======  ======  =====  ============
corner   process  supply  temp   res and cap
=======  =======  ======  =====  ============
tt       tt       1.8 V   27 C   typical
ss_cold  ss       1.62 V  -20 C  high
ff_hot   ff       1.98 V  85 C   low
=======  =======  ======  =====  ============

Results
-------

The figures below come from ``.ci/run`` on a fresh clone of commit 651f12b
(signoff 1.6c, ngspice 45), whose ``signoff run`` gave SIGNOFF PASS for the
generator and for each of the seven drawn cells, with the three planted
faults of the generator and the five layout faults of the cells caught.
Every bench simulates the seven cells from their extracted netlists (Magic,
capacitance only), marked "extracted layout" below. Only the routes between
the cells carry estimated loads, 5 to 30 fF each in ``spice/rolvane.spice``. Rows
marked trimmed use the code that the bench's own search finds at 27 C and
1.8 V (15 at tt, 23 at ss_cold and 5 at ff_hot).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - unit
     - source
   * - output current noise at 1 kHz, worst output, trimmed (noise_1k)
     - at most 3.0
     - 1.927
     - 1.731
     - 2.185
     - pA/rtHz
     - extracted layout
   * - current change for 0.4 to 1.3 V out at 1.62 V, trimmed (compliance)
     - at most 1.0
     - 0.037
     - 0.050
     - 0.067
     - %
     - extracted layout
   * - current change for 1.62 to 1.98 V, trimmed (supply)
     - at most 0.5
     - 0.135
     - 0.157
     - 0.113
     - %
     - extracted layout
   * - mean error after trim at 27 C (trim_mean)
     - at most 3.0
     - 1.37
     - 0.61
     - 0.57
     - %
     - extracted layout
   * - each output against the eight-output mean, sigma of 50 samples
       (match_1 to match_8)
     - at most 0.5
     - 0.097 to 0.126
     -
     -
     - %
     - extracted layout
   * - settling after a 10 us ramp, worst of -20, 27 and 85 C, trimmed
       (settle)
     - at most 5
     - 0.033
     - 0.063
     - 0.033
     - ms
     - extracted layout
   * - supply current less the twelve outputs, the sources' feed
       included (idd)
     - at most 50
     - 46.9
     -
     -
     - uA
     - extracted layout
   * - outputs at code 16 (function_tt_low, function_tt_high)
     - 4.75 to 5.25
     - 5.070
     -
     -
     - uA
     - extracted layout
   * - outputs at code 16, untrimmed (function_low, function_high)
     - 2.5 to 10
     - 5.070
     - 3.452
     - 7.997
     - uA
     - extracted layout
   * - least output 5 ms after a 10 ms ramp, worst of three temperatures
       (startup_slow)
     - at least 2.5
     - 4.08
     - 4.16
     - 4.12
     - uA
     - extracted layout
   * - start-up supply current once running (startup_idle)
     - at most 100
     - 52.7
     - 39.3
     - 68.4
     - nA
     - extracted layout
   * - supply change at ss and 85 C (supply_ss_hot, own row)
     - at most 0.5
     -
     - 0.131
     -
     - %
     - extracted layout
   * - least VDS - VDSAT of the saturated devices at the production code
       and two codes either side (headroom, own row)
     - at least 50
     - 65.5
     - 60.5
     - 65.9
     - mV
     - extracted layout
   * - headroom at ss and 85 C (headroom_ss_hot, own row)
     - at least 50
     -
     - 74.5
     -
     - mV
     - extracted layout
   * - headroom at ss and 85 C in each of 30 mismatch samples, least
       (headroom_ss_hot_samples, own row)
     - at least 50
     -
     - 70.4
     -
     - mV
     - extracted layout
   * - largest loop gain of the reference over 1 Hz to 1 GHz at the
       production code and two codes either side (loop_gain, own row)
     - at most 0.8
     - 0.494
     - 0.476
     - 0.514
     - V/V
     - extracted layout
   * - mean error after trim in each of 30 mismatch samples, worst
       (trim_mean_samples, own row)
     - at most 3.0
     - 1.50
     -
     -
     - %
     - extracted layout
   * - startup_slow at -20 C in each of 30 mismatch samples, least
       (startup_slow_samples, own row)
     - at least 2.5
     - 4.07
     -
     -
     - uA
     - extracted layout
   * - model fitted at the corner against transistors over all 32 codes,
       27 C and 1.8 V (model_agreement)
     - at most 1.0
     - 0.038
     -
     -
     - %
     - model against extracted layout
   * - model's shipped defaults against transistors, the same 32 codes
       (model_defaults, own row)
     - at most 1.0
     - 0.038
     -
     -
     - %
     - model against extracted layout
   * - model's shipped noise at 1 kHz against transistors at codes 0, 15
       and 31, worst at code 31 (model_noise_codes, own row)
     - at most 10
     - 3.76
     -
     -
     - %
     - model against extracted layout
   * - noise over 0.5 to 500 Hz, worst output (noise_integrated, stretch)
     - at most 0.15
     - 0.116
     - 0.101
     - 0.137
     - nA rms
     - extracted layout

The headroom bench runs the production code and the two codes either side
of it, because mismatch moves a part's code. The least margin at tt, ss_cold
and ff_hot is in the PMOS mirror group two codes under the production code,
and at ss and 85 C it is 74.5 mV at code 21, where before the repair it was
52.1 mV at the production code alone and 18.5 mV two codes above it. The
mismatch samples at ss and 85 C keep 70.4 to 77.0 mV. The crossings
document gives the same rows at the corner crossings, where the least is
55.0 mV (sf, 85 C, 1.62 V, the PMOS cascode bias's NMOS string at code 18).
The bench holds sourcing output 1's legs and cascodes and the feed of the
sources' cascode bias too. The legs keep 123.5 mV at ss_cold and the feed's
cascode 110.2 mV at ss and 85 C, where the design review found its first
netlist short of saturation.

Settling after the 10 us ramp is slower at ss_cold and -20 C than before the
sourcing outputs were added (0.063 against 0.036 ms on commit 50ffe15),
because their 40 legs' gates put about 90 pF more on VBP. It is still far
inside the 5 ms of row 6.

Sourcing outputs and the 1 uA range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rows of the sourcing outputs are the project's own, in
``signoff/rolvane.toml``, from the same CI run. Each output is loaded by a
PMOS input pair (pfet_01v8_lvt 50/2, in its own n-well with the body on the
tail, gates at a low common mode through 10 kOhm), and in the 1 uA range by
an electrode, 100 kOhm of res_high_po to a body potential at VDD/2, with the
pair's gate on the output node. RANGE is tied like a trim pin, through
1 kOhm. The codes are those of the sinks' rows (16, or the trimmed code).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - unit
   * - sources at code 16, 5 uA range (src_function_tt_low and high)
     - 4.75 to 5.25
     - 5.004
     -
     -
     - uA
   * - sources at code 16, untrimmed (src_function_low and high)
     - 2.5 to 10
     - 5.004
     - 3.423
     - 7.824
     - uA
   * - 5 I(1 uA range) against I(5 uA range), worst output, code 16
       (range_ratio)
     - at most 1.0
     - 0.024
     - 0.010
     - 0.013
     - %
   * - source current noise at 1 kHz, worst output, trimmed
       (src_noise_1k)
     - at most 3.0
     - 1.455
     - 1.295
     - 1.653
     - pA/rtHz
   * - the same in the 1 uA range (src1ua_noise_1k)
     - at most 1.4
     - 0.374
     - 0.341
     - 0.417
     - pA/rtHz
   * - current change for 0.2 V to VDD - 0.5 V out at 1.62 V, trimmed
       (src_compliance)
     - at most 1.0
     - 0.127
     - 0.106
     - 0.453
     - %
   * - current change for 1.62 to 1.98 V, trimmed (src_supply)
     - at most 0.5
     - 0.091
     - 0.103
     - 0.076
     - %
   * - settling after a 10 us ramp, worst of -20 and 85 C, trimmed
       (src_settle)
     - at most 5
     - 0.032
     - 0.061
     - 0.032
     - ms
   * - the same in the 1 uA range (src1ua_settle)
     - at most 5
     - 0.030
     - 0.042
     - 0.024
     - ms
   * - each source against the four-output mean, sigma of 50 samples
       (src_match_1 to src_match_4)
     - at most 0.5
     - 0.066 to 0.088
     -
     -
     - %
   * - the same in the 1 uA range (src1ua_match_1 to src1ua_match_4)
     - at most 1.0
     - 0.177 to 0.215
     -
     -
     - %
   * - model against transistors, every source over all 32 codes and
       codes 0, 16 and 31 in the 1 uA range, 27 C and 1.8 V
       (model_src_agreement)
     - at most 1.0
     - 0.046
     -
     -
     - %

Every figure is the extracted layout's, except the last, which is the model
against it. The sources copy VBP directly, so their noise is the core's
relative noise (1.29 of the 1.455 pA/rtHz at tt and code 15, in the
noise_codes run of ``make model-defaults`` on commit 7f4237b) with the legs'
own, and has
neither the master's nor the filter's share. In the 1 uA range each output
keeps only the two legs on VBP, so the current and the core's share fall by
five and the legs' own noise by about the square root of five. The
compliance change is largest at ff_hot, where the trimmed hot current of
about 6 uA takes the legs nearest their ceiling. The range ratio compares
each output with itself, so the off legs' leakage through the pull-up and the
transmission gate is all that moves it. The planted fault with one switched
leg of SRC1 on VBP gives 1.50 uA in the 1 uA range and a range_ratio of
50.0% at tt (the dc bench on a copy of commit 1310db2 with the patch
applied), and the CI run's fault check sees the row fail.

Each drawn cell is also signed off alone from its extracted netlist, with
rows of its own, in the same CI run.

.. list-table::
   :header-rows: 1

   * - cell and row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - unit
   * - reference, IM against twice IB with RS a kit res_high_po of the
       trim's code-16 resistance (ref_ratio)
     - at most 0.1
     - 0.018
     - 0.032
     - 0.012
     - %
   * - reference, IM into 0.63 V with that RS (ref_im)
     - 6.5 to 16.5
     - 10.02
     - 6.85
     - 15.75
     - uA
   * - trim, R(code) / R(0) against the designed ratio, all 32 codes
       (trim_table)
     - at most 0.5
     - 0.174
     - 0.157
     - 0.211
     - %
   * - filter, corner with 50 pF of sink gates against kit devices in the
       same run (filter_corner)
     - at most 1.0
     - 0.754
     - 0.739
     - 0.769
     - %
   * - filter, DC drop with 10 nA drawn from VBN (filter_drop)
     - at most 100
     - 39.6
     - 43.8
     - 35.2
     - uV
   * - start-up, injection with VBP at VDD, least of -20, 27 and 85 C
       (startup_inject)
     - at least 1.0
     - 26.9
     - 16.9
     - 39.3
     - uA
   * - start-up, supply current with VBP running, most of -20, 27 and
       85 C (startup_hold_idle)
     - at most 100
     - 59.2
     - 41.9
     - 80.5
     - nA
   * - array, each output against half the master's current over 0.4 to
       1.3 V out (array_ratio)
     - at most 1.0
     - 0.055
     - 0.077
     - 0.041
     - %
   * - cascode bias, sink drain over its saturation edge, least over 4 to
       6.5 uA (sink_margin)
     - 50 to 100
     - 69.6
     - 62.9
     - 76.1
     - mV
   * - sourcing outputs, each output against twice the bench's 2.5 uA feed
       (5 uA range) and 0.4 times it (1 uA range), worst (source_ratio)
     - at most 5.0
     - 2.95
     - 3.27
     - 2.86
     - %

The sourcing cell's bench sets VBP with one kit 16/20 PMOS unit as a diode
at 2.5 uA, whose VSD is its VSG, while each leg's two series devices sit
near 0.45 V, so the legs run about 3% under the unit's density in both
ranges. In the generator the sources give 5.004 uA against the sinks'
5.070 uA at code 16. A lost leg moves an output by 10% in the 5 uA range and
50% in the 1 uA range.

The trim's rows hold on a capacitance-only extraction, as sign-off runs it,
and on an RC extraction of the trim alone, which the crossings document
records. Magic counts the filter's metal4 top plates over its metal3 bottom
plate as 0.46 pF of wiring besides the MIM devices, so the drawn filter's
corner sits 0.75% under that of the kit devices.

Noise shared and own
~~~~~~~~~~~~~~~~~~~~

Each output's noise has two parts. The shared part comes from the reference
core and its resistor, the PMOS mirror, the master, the filter, the cascode
bias, the start-up and the sourcing cell's load on their gate lines, and every
output carries it fully correlated with the others. The own part comes from
the output's two sink strings and two cascode halves, and is independent from
output to output. The noise bench prints both for the worst output
(``shared_1k_pa``, ``own_1k_pa``, ``shared_band_na`` and ``own_band_na``), and
each block's share (``share_BLOCK_1k_pa`` and ``share_BLOCK_band_na``), which
add up in power to the output's total. The figures below are from the same CI
run (commit 651f12b), extracted layout. They equal those of commit 50ffe15,
before the sourcing outputs, to the digits shown. The eight outputs agree to
many digits, so which one counts as the worst (output 7 here) is a matter of
rounding.

=========================================  =====  =======  ======  ======  =======  ======
block                                      1 kHz, pA/rtHz          0.5 to 500 Hz, nA rms
-----------------------------------------  ----------------------  -----------------------
\                                          tt     ss_cold  ff_hot  tt      ss_cold  ff_hot
=========================================  =====  =======  ======  ======  =======  ======
reference core and trim resistor           1.334  1.184    1.539   0.0677  0.0580   0.0816
PMOS mirror output to IM                   0.479  0.446    0.523   0.0168  0.0161   0.0180
master                                     0.723  0.649    0.815   0.0536  0.0467   0.0622
output sink and cascode                    1.023  0.919    1.152   0.0758  0.0661   0.0880
filter                                     0.368  0.363    0.373   0.0082  0.0081   0.0083
cascode bias                               0.001  0.001    0.001   0.0000  0.0000   0.0000
start-up                                   0.000  0.000    0.007   0.0000  0.0000   0.0002
sourcing cell                              0.003  0.002    0.004   0.0000  0.0000   0.0000
rest (other outputs, dummies, load pairs)  0.001  0.001    0.001   0.0000  0.0000   0.0000
total                                      1.927  1.731    2.185   0.1163  0.1012   0.1366
shared by every output                     1.633  1.468    1.856   0.0883  0.0766   0.1045
the output's own                           1.023  0.919    1.152   0.0758  0.0661   0.0880
=========================================  =====  =======  ======  ======  =======  ======

The trim resistor is RS, so it counts with the reference core, and the PMOS
pair that feeds IB counts with the cascode bias. The master holds its four
sink strings and four cascodes. The reference core leads at 1 kHz, and over
the band the output's own sinks lead just ahead of it. The filter's share is
its resistor's own noise, passed undivided because its corner is near
0.6 MHz. A figure of 0.000 is under 0.0005 in its unit.

What reaches an amplifier depends on how the outputs are used. A matched
input pair rejects the noise of its own tail current as common mode, because
the tail splits equally between the two sides, so only the pair's mismatch
turns it into input noise, whichever part it comes from. Where two outputs
bias the two sides of a differential stage separately, the shared part moves
both sides together and cancels, and only the two own parts add, 1.45
pA/rtHz at 1 kHz at tt. Where an output feeds a single-ended branch, the
whole total applies. The split, not the total, is the figure to budget.

Curves
------

The curves come from ``make datasheet JOBS=2`` on commit cc13f37 (signoff
1.6c, ngspice 45), the repaired reference with the redrawn trim. It runs the
decks in ``benches/curves/`` and the match bench through ``signoff sim`` on
``doc/plots/curves.toml``, which includes ``signoff/rolvane.toml`` and adds
only benches, so every run sees the kit, corners and cells that CI sees. Every
curve comes from the six extracted cells (Magic, capacitance only), as in
every bench of the sign-off, except the dashed curve of the noise plot, which
is the Verilog-A model. The PNG files are generated by ``doc/plots/plot.py``
with matplotlib from the run folders under ``build/datasheet/``. Each one
carries a Description text chunk that names its source and the commit the runs
were made on, which ``make datasheet`` writes beside the run folders before it
starts.

Those curves predate the sourcing outputs, so they come from the six cells of
that commit. The sourcing cell loads VBP, VBN and VCASC but leaves the sinks'
figures as they were (the noise split below equals the earlier run's to the
digits shown), except that its feed adds 2.5 uA at tt to the supply current
less the outputs (46.9 uA in row 7). The sourcing output curve and the RANGE
switch come from their own runs on commit 92a12a8 with all seven cells
extracted, named in their sections.

Curves marked trimmed first run the production trim search at 27 C and 1.8 V
and then run at the corner with the code that it finds. The search lands on
code 15 at tt, 23 at ss_cold and 5 at ff_hot.

Output current against output voltage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/output_current.png

Output 1 is held by a voltage source in place of its load pair and swept from
0.2 to 1.5 V in 20 mV steps at each corner's own supply, trimmed. The other
seven outputs stay on their load pairs. The lower panel gives the change from
the current at 0.85 V. The grey band is the compliance range and the green
band the 1% that row 2 allows. Over 0.4 to 1.3 V the current moves by 0.037%
at tt, 0.050% at ss_cold and 0.065% at ff_hot. Below 0.4 V the output cascode
leaves saturation and the current falls. It has dropped by 1% near 0.28 V at
ff_hot, where the hot current of about 6 uA needs the most headroom, near
0.23 V at tt, and by 0.9% at 0.2 V at ss_cold.

Sourcing output current against output voltage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/source_output.png

SRC1 is held by a voltage source in place of its load and swept from 0 V to
VDD at each corner's own supply, trimmed, in both ranges. The other three
sources stay on their range's load. The lower panels give the change from
the current in the middle of 0.2 V to VDD - 0.5 V, the grey band is that
range at the lowest supply, and each dashed line is a corner's VDD - 0.5 V.
The run is ``signoff sim doc/plots/curves.toml curve_source_output --corner
tt,ss_cold,ff_hot`` on commit 92a12a8, every cell extracted, and
``doc/plots/plot.py`` prints these figures as it draws the plot:

=======  =======  =====  =============  =================  ==============
corner   VDD      range  middle (uA)    change over range  1% down at
=======  =======  =====  =============  =================  ==============
tt       1.80 V   5 uA   4.868          0.136%             VDD - 0.360 V
tt       1.80 V   1 uA   0.974          0.137%             VDD - 0.360 V
ss_cold  1.62 V   5 uA   4.113          0.106%             VDD - 0.280 V
ss_cold  1.62 V   1 uA   0.823          0.107%             VDD - 0.280 V
ff_hot   1.98 V   5 uA   5.881          0.463%             VDD - 0.440 V
ff_hot   1.98 V   1 uA   1.177          0.464%             VDD - 0.440 V
=======  =======  =====  =============  =================  ==============

The 1 uA range has the same shape, because its two remaining legs sit on the
same gate and cascode lines. The ceiling is set by the legs' saturation
voltage, which follows the mirror's gate drive, so it is closest to VDD - 0.5 V
at ff_hot, where the trimmed hot current is highest. Near 0 V the sources keep
their current, since the cascodes and legs hang from VDD.

RANGE switched while running
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/range_switch.png

RANGE is a static pin, but the effect of changing it while running is
recorded here. ``make range-switch`` on commit 92a12a8 runs one transient at
each corner at the production code with every cell extracted: RANGE is driven
from its own source through 1 kOhm with 1 ns edges, rises to VDD 10 us into
the run and falls back 200 us later. Every sink is on its load pair and every
source on its PMOS pair throughout. ``rolvane.range_switch`` reads the run.

=======  =======  ============  ===========  =============  ===========  =============
corner   edge     SRC settles   OUT1 peak    OUT1 to 0.1%   VBP peak     VBP to 1 mV
                  to 1% (us)    change (%)   (us)           move (mV)    (us)
=======  =======  ============  ===========  =============  ===========  =============
tt       rise     3.50          -0.035       0.00           +0.09        0.00
tt       fall     18.25         -41.4        27.1           +156.5       19.3
ss_cold  rise     3.77          -0.041       0.00           +0.08        0.00
ss_cold  fall     16.93         -44.3        25.5           +120.1       17.5
ff_hot   rise     4.27          -0.029       0.00           +0.09        0.00
ff_hot   fall     17.73         -41.3        27.0           +179.5       19.6
=======  =======  ============  ===========  =============  ===========  =============

The SRC column is the slowest of the four outputs. When RANGE rises, the
transmission gate turns off and the pull-up takes VBP_SW to VDD, which disturbs
VBP and the sinks by well under 0.1%. When RANGE falls, the switched legs'
gates, about 70 pF held at VDD, are joined to VBP, which rises by 120 to
180 mV. Every PMOS copy of the reference then nearly stops, so the sinks dip
by 41 to 44% and every source first falls towards zero before it rises to its
5 uA current. The reference pulls VBP back within about 20 us, and the sinks
are within 0.1% after 25 to 27 us. The design review had estimated 4% for
11 us with eight legs switched, against the 32 that the cell switches. A
chip that must change RANGE while its amplifiers run should expect this
disturbance. Otherwise RANGE is set with the trim pins.

Supply and temperature
~~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/supply_temperature.png

The eight-output mean at codes 0, 16 and 31 at tt, with no trim search. The
supply is swept from 1.62 to 1.98 V in 45 mV steps at 27 C, and the
temperature from -20 to 85 C in 7.5 C steps at 1.8 V. Over the supply range
the mean moves by 0.109% at code 16, 0.122% at code 0 and 0.151% at code 31.
The current rises steadily with temperature, from 27 to 85 C by 18.6% at
code 0, 20.8% at code 16 and 23.7% at code 31. At code 16 it goes from
4.193 uA at -20 C to 6.124 uA at 85 C.

Supply current against temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/supply_current.png

The supply current less the eight outputs, and the total draw with every
output on its load pair, from -20 to 85 C in 7.5 C steps at each corner's
own supply, trimmed. Every internal branch is a copy of the core current, so
the supply current follows the output current up with temperature.

=======  ============  ============  ============  ==========  ==========  ==========
corner   less outputs  less outputs  less outputs  total draw  total draw  total draw
         at -20 C      at 27 C       at 85 C       at -20 C    at 27 C     at 85 C
=======  ============  ============  ============  ==========  ==========  ==========
tt       35.8          43.2          52.0          68.4        82.6        99.6
ss_cold  36.4          44.0          53.2          69.6        84.2        101.8
ff_hot   36.1          43.6          52.5          69.1        83.3        100.4
=======  ============  ============  ============  ==========  ==========  ==========

The currents are in uA. The table and the plot come from ``make datasheet`` on
commit cc13f37, before the sourcing cell was added, whose feed adds about 2.5
uA at 27 C and more when hot, and the total draw leaves out the 20 uA that the
four sources deliver. Row 7 holds the supply current less the outputs, the
feed included, at tt and 27 C (at most 50 uA). With the sourcing cell, the
supply current less the outputs passes 50 uA at a lower temperature than this
table gives, which a power budget for the hot end must allow for. The trim
sets every corner's 27 C current near 5 uA, so the three corners differ by
about 2%.

Noise
~~~~~

.. image:: plots/noise.png

The current noise density of output 1, trimmed, from a ``.noise`` run from
0.1 Hz to 100 kHz with ten points a decade, taken through a 1 Ohm CCVS on the
output's sense source as in the noise bench. The shaded band is 0.5 to
500 Hz, and the marker is the specification's limit of 3 pA/rtHz at 1 kHz.
Flicker noise dominates up to about 1 kHz. By 10 kHz the density has
flattened to 1.5 to 1.9 pA/rtHz, and it falls again above 20 kHz. Only
output 1 is run here, while the noise bench of the sign-off takes all
eight.

Start-up
~~~~~~~~

.. image:: plots/startup.png

The supply ramps from 0 to 1.62 V in 10 us at ss_cold, trimmed, with the eight
output currents over the first 150 us (Gear integration, 0.2 us step). The
outputs stay near zero until about 26.5 us, swing about zero and source up to
0.26 uA between 26.5 and 29 us, rise from 29 us and are all within 1% of their
final 4.16 uA by 36.3 us (within 5% by 33.7 us). The shaded band is 1% about
the final value. The reverse current comes from the sink strings' drains,
which float while the sinks are still off and are lifted above the outputs
(see the failure notes). The final current is the cold current of a part
trimmed at 27 C.

Matching
~~~~~~~~

.. image:: plots/match.png

The match bench (code 16, operating point only) over 50 mismatch samples at
tt, with signoff's own seeds, pooling the eight deviations of every sample
into one histogram of 400 values. The sigma of each output is 0.097 to
0.126%, and the largest deviation in any sample is 0.32%. The kit's mismatch
model has no gradients, so the common centroid of the drawn array does not
show here.

Constant gm
~~~~~~~~~~~

.. image:: plots/load_gm.png

The transconductance of one input device of output 1's load pair, which
carries half of that output's current, against temperature at tt and 1.8 V
with the trimmed code 15. The same deck holds a second, identical pair on an
ideal 5 uA tail for comparison. Both curves are the change from their value at
27 C, 59.6 uS on Rolvane and 60.4 uS on the ideal tail (a gm/ID near 24 /V).
On the ideal tail the pair loses 11.8% of its gm from 27 to 85 C and gains
10.3% down to -20 C. On Rolvane it moves by -6.9% to +4.9%, about half as much
and with the opposite sign. Output 1 goes from 4.08 uA at -20 C to 5.95 uA at
85 C, and from 27 to 85 C it rises by 20.6%, which is more than the pair needs
to make up for its own drift. The reason is that the two devices do not run in
the same region. The core runs in moderate to strong inversion, where the
constant-gm loop holds the core's own gm and the current follows the mobility,
while the pair runs in weak inversion (about 24 /V), where its gm follows the
current over UT. The two temperature laws do not cancel. A core in weak
inversion would leave only the resistor's own temperature coefficient, about
-5.4% over the range. The core's gm/ID of 14 to 21 /V was read on the circuit
before the repair of the reference, which left MN1, MN2 and RS as they were,
and no run of the repaired circuit printed it again.

Stability of the reference
~~~~~~~~~~~~~~~~~~~~~~~~~~

The beta multiplier is a positive-feedback loop whose gain T stays under one.
A \|T\| under one at every frequency keeps 1 - T away from zero, so the closed
loop can neither ring nor run away whatever T's phase. Row loop_gain holds the
largest \|T\| from 1 Hz to 1 GHz to at most 0.8 at every corner.

The loop bench (``loop`` in the sign-off configuration) breaks the loop at
the PMOS mirror's gate, VBP. Every device on VBP's gate moves to a driven
node except the diode side (mirror2's five units, whose current returns to
VBP through their cascodes), so VBP stays the diode node that the loop
returns to. A replica of each moved device stays on VBP with its other
terminals on unity-gain copies of the original's nets, so VBP keeps its gate
load, Miller part included. A 1 TH inductor closes the loop at DC, so the
operating point is the closed loop's, and a 1 F capacitor brings the test
signal to the driven gates. T is the voltage back on VBP over the drive,
swept from 1 Hz to 1 GHz at 20 points a decade, at the production code that
the trim search finds and at the two codes either side. The bench refuses
an operating point in the zero-current state and a T at 1 Hz that is not
positive, because a negative one means that the break measured some other
loop.

The figures below come from ``signoff sim signoff/rolvane.toml loop
--corner tt,ss_cold,ff_hot -j 2 --out build/loop`` on commit 5039b59, with
every cell extracted (48 s). The bench broke the loop at 12 gates on VBP and
kept the 5 of the diode side.

=======  ==========  ==========  ==============  ============  ===========
corner   production  T at 1 Hz,  largest \|T\|,  half of T at  \|T\| at
         code        production  five codes      1 Hz (MHz)    1 MHz
=======  ==========  ==========  ==============  ============  ===========
tt       15          0.491       0.494 (17)      0.37 to 0.39  0.071
ss_cold  23          0.472       0.476 (25)      0.39 to 0.41  0.074
ff_hot   5           0.511       0.514 (7)       0.35 to 0.37  0.071
=======  ==========  ==========  ==============  ============  ===========

T at 1 Hz is real and grows by about 0.0015 a code, so the largest \|T\| falls
at the highest code of each window. \|T\| is never above its 1 Hz value beyond
round-off. It falls to half its low-frequency value between 0.35 and 0.41 MHz
at every corner and code, with 84 to 89 degrees of lag there, as from one
dominant pole, and reaches its least, 0.014 to 0.015, near 13 MHz. Above that
\|T\| rises again to 0.045 at 1 GHz with its phase going back to zero, which
is a capacitive feed-through whose path was not traced. A T(0) near 0.5 also
means that the closed loop doubles the noise of the diode side's PMOS devices
(1 / (1 - T)), as the failure notes on the core noise describe.

Trim table
~~~~~~~~~~

.. image:: plots/trim.png

The eight-output mean at every code, from an operating point at 27 C and
1.8 V with each corner's process and resistor corner (``signoff sim ...
curve_trim --at temp=27 --at vdd=1.8``). The shaded band is 5 uA within 3%.
The steps grow with the code, from 2.0% between codes 0 and 1 to 3.6% between
30 and 31 at tt. The step from 15 to 16 is the trim resistor's major carry,
2.8% at tt against 2.6 and 2.7% either side of it.

====  ======  =======  ======
code  tt      ss_cold  ff_hot
====  ======  =======  ======
0     3.495   2.885    4.458
4     3.800   3.130    4.860
8     4.157   3.416    5.330
12    4.573   3.749    5.880
16    5.070   4.147    6.540
20    5.662   4.619    7.327
24    6.384   5.194    8.289
28    7.271   5.898    9.475
31    8.075   6.535    10.551
====  ======  =======  ======

The currents are in uA. The codes closest to 5 uA are 15 (4.931 uA) at tt,
23 (5.034 uA) at ss_cold and 5 (4.969 uA) at ff_hot, so neither end of the
range is needed at these corners.

Drawn generator
---------------

.. image:: layout/rolvane_ref.png

.. image:: layout/rolvane_array.png

.. image:: layout/rolvane_source.png

Every cell is drawn by the klayout.db script in ``layout/`` and extracted
with capacitance by Magic, and every bench simulates the seven extracted
netlists. Only the routes between the cells carry estimated loads, in
``spice/rolvane.spice``. The pictures (the reference, the array and the
sourcing outputs) are
generated by ``make pictures``, which runs ``$PYTHON_EXE
doc/render_layout.py``. MN1 and MN2 share one centroid in a field of 20/15
units, each PMOS group is centred on its row, each output's two sink strings
sit point-symmetrically about the master's column, and the trim's equal units
run in the order of its table. The sourcing outputs' 40 legs fill a field of
eight rows of five with a ring of dummy legs, each output's ten legs in
point-symmetric pairs about the field's centre, the two legs that stay on in
the 1 uA range one such pair in the centre column, which alone has its gates
on VBP. The cascodes sit in one row above the field in the legs' order, and
the feed and the NMOS switches in their own p+ ring beside the n-well. A test of the project extracts the drawn GDS
and checks those places, because no sign-off check sees placement.

===============  ================  ===========
cell             size (um)         area (um2)
===============  ================  ===========
rolvane_ref      451.11 x 139.75   63,043
rolvane_trim     75.30 x 31.75     2,391
rolvane_filter   98.90 x 63.73     6,303
rolvane_startup  209.05 x 34.35    7,181
rolvane_casbias  76.03 x 27.55     2,095
rolvane_array    368.37 x 207.45   76,418
rolvane_source   362.31 x 129.93   47,074
total                              204,504
===============  ================  ===========

The sizes are the drawn cells' bounding boxes as ``make layout`` prints them
on commit 5039b59 (rolvane_source on commit 22e2bd5), which LVS reports as
each cell's area. The sourcing cell is about half again the plan's estimate
of 30,000 um2, because its ring of 30 dummy legs takes about 12,800 um2 and
the NMOS side widens the whole cell. The reference is
drawn with the 16/2 PMOS cascodes and the NMOS cascode bias diode without RB,
and the trim with its wiring redrawn on via arrays and wide straps. The cells
are not yet placed together, so the generator's own outline and the routes
between the cells are not included.

Model
-----

The Verilog-A model (``model/rolvane.va``, compiled by ``make model``) stands
in for the generator in a top-level simulation. Its equations, parameters
and use are described in the model document. The model bench of the
sign-off fits the model to the transistors at the corner and compares the
two at all 32 codes at 27 C and 1.8 V. The row model_agreement holds that
comparison at tt, and the row model_defaults holds the defaults shipped in
the source, run as they stand, to the same 1%. The Results table above gives
both figures. The own row model_noise_codes holds the shipped noise defaults
within 10% of the transistors' output 1 at 1 kHz at codes 0, 15 and 31 at
tt, and model_src_agreement holds the four sourcing outputs, fitted at the
corner, within 1% over all 32 codes and at codes 0, 16 and 31 in the 1 uA
range. The check that ends ``make model-defaults`` on commit 7f4237b
(``signoff sim signoff/rolvane.toml model model_noise_codes --corner tt``,
every cell extracted) gave 3.756% at code 31 on the refitted defaults,
0.038% for model_defaults at code 0 and 0.046% for the sources at code 31
in the 1 uA range (model against extracted layout). The model places with
the top subcircuit's 20 pins, SRC1 to SRC4 and RANGE after VSS. At sf and fs
with 27 C and 1.8 V, corners that the sign-off does not run, ``signoff sim
crossings/rolvane_crossings.toml model --corner sf_hot,fs_hot --at temp=27
--at vdd=1.8`` on commit 92a12a8 gave src_err_pct 0.076% and 0.063% and
err_pct 0.035% and 0.045% for the bench's own fit.

Trim against temperature
~~~~~~~~~~~~~~~~~~~~~~~~

``make trim-temperature JOBS=2`` (on commit 5039b59, every cell extracted)
runs the model bench's fit at 27 C and 1.8 V with each corner's process and
resistor corner, then sweeps the fitted model over all 32 codes at six
temperatures. It also runs codes 0,
16 and 31 at -20, 27, 45 and 85 C on the transistors, twelve points at each
corner. The fit uses eight of them (codes 0 and 31 at 27 C, and all three
codes at -20 and 85 C), and the other four (code 16 at 27 C and the three
at 45 C) are out of sample. The
tables below give the model's eight-output mean in uA at every fourth code.

tt:

====  =====  =====  =====  =====  =====  =====
code  -20 C  0 C    27 C   45 C   65 C   85 C
====  =====  =====  =====  =====  =====  =====
0     2.936  3.175  3.496  3.706  3.931  4.144
4     3.181  3.445  3.801  4.034  4.286  4.526
8     3.465  3.759  4.157  4.419  4.702  4.973
12    3.796  4.126  4.573  4.868  5.189  5.498
16    4.190  4.563  5.070  5.406  5.773  6.129
20    4.658  5.081  5.661  6.047  6.471  6.882
24    5.226  5.713  6.383  6.831  7.325  7.807
28    5.921  6.488  7.270  7.796  8.378  8.949
31    6.548  7.187  8.074  8.672  9.335  9.990
====  =====  =====  =====  =====  =====  =====

ss_cold process, high resistors:

====  =====  =====  =====  =====  =====  =====
code  -20 C  0 C    27 C   45 C   65 C   85 C
====  =====  =====  =====  =====  =====  =====
0     2.440  2.631  2.886  3.052  3.228  3.395
4     2.638  2.849  3.131  3.315  3.512  3.699
8     2.868  3.102  3.417  3.622  3.844  4.055
12    3.135  3.397  3.750  3.981  4.232  4.471
16    3.453  3.747  4.147  4.410  4.696  4.971
20    3.828  4.163  4.618  4.920  5.248  5.566
24    4.284  4.668  5.192  5.541  5.923  6.294
28    4.841  5.286  5.896  6.305  6.754  7.192
31    5.342  5.843  6.533  6.996  7.507  8.008
====  =====  =====  =====  =====  =====  =====

ff_hot process, low resistors:

====  =====  =====  ======  ======  ======  ======
code  -20 C  0 C    27 C    45 C    65 C    85 C
====  =====  =====  ======  ======  ======  ======
0     3.710  4.029  4.459   4.742   5.049   5.343
4     4.030  4.382  4.861   5.177   5.520   5.851
8     4.402  4.795  5.331   5.686   6.073   6.448
12    4.836  5.277  5.881   6.282   6.722   7.149
16    5.355  5.854  6.541   6.999   7.503   7.994
20    5.970  6.540  7.326   7.854   8.436   9.006
24    6.720  7.377  8.288   8.902   9.582   10.251
28    7.639  8.405  9.472   10.194  10.998  11.793
31    8.469  9.336  10.546  11.369  12.287  13.200
====  =====  =====  ======  ======  ======  ======

The largest difference of any output's current between model and
transistors at the twelve checked points is 0.097% at tt, 0.111% at the
ss_cold process and 0.097% at the ff_hot process, each at code 0 and 45 C,
one of the four points that the fit never saw. At the eight fitted points it
is 0.070%, 0.079% and 0.044%. A part trimmed at 27 C keeps its code, so its
current follows one row of a table, from 4.19 uA at -20 C to 6.13 uA at
85 C at code 16 and tt. At tt's production code 15, which the run folder's
full table holds, it goes from 4.08 to 5.95 uA.

Noise
~~~~~

The dashed curve of the noise plot is the model at tt, with the defaults of
``make model-defaults`` on commit a4cd2d3. Its noise parameters are solved
from the noise bench's 1 kHz and band figures, so it meets the transistors
there. At the points compared in the model document it is within 16% from
10 Hz to 100 kHz and 34% low at 0.1 Hz, because the transistors' flicker
noise falls faster than 1/f. Each of the model's four noise densities
follows the core current with an exponent fitted to the transistors at
codes 0, 15 and 31 at tt, because the transistors' noise at 1 kHz grows
only as about the current to the power 0.54 over the codes. At tt the model
is then within 3.8% of the transistors at 1 kHz and 2.1% over the band at
those codes, and at the trimmed codes of ss_cold and ff_hot within 2.0%
(``make model-noise JOBS=2`` on commit 5039b59, model against extracted
cells). The 1 kHz figure does not hold at the far ends of the other
corners, 11.0% high at code 0 at ss_cold and 10.5% high at code 31 at
ff_hot. The model document gives every comparison point by point.

What was run
------------

Every curve above was run once, at the corners named in its section, by
``make datasheet``, the loop gain by the loop bench alone, and the trim
tables by ``make trim-temperature``. The sourcing output curve and the
RANGE switch were run on commit 92a12a8 by the commands in their sections.
The results table is the CI run's. The corner crossings are recorded in
their own document. The mismatch runs in their own document were made on the
repaired reference before the sourcing outputs were added, and were not run
again. The sources' matching is the CI run's 50 samples at tt. The following
were not run for this datasheet:

- the sourcing outputs' noise spectrum, and their output curve through the
  PMOS pairs' common mode at 1.62 V, which is how src_compliance is judged;
- the RANGE switch with the electrodes as loads (the transient keeps the
  PMOS pairs) and at the crossings;

- supply, temperature and constant gm at ss_cold and ff_hot;
- the 10 ms supply ramp, and the start-up curve at tt and ff_hot;
- the noise spectrum of outputs 2 to 8, and the model's spectrum at ss_cold
  and ff_hot;
- the output sweep through the load pairs' common mode at 1.62 V, which is
  how the compliance row is judged. The curve here holds output 1 with a
  source at each corner's own supply;
- the model against the transistors at codes other than 0, 16 and 31 away
  from 27 C;
- the loop gain at sf and fs and at the crossings, which ``make crossings``
  runs;
- an operating point that prints the core's gm/ID on the repaired circuit.
