Rolvane datasheet
=================

Rolvane is a constant-gm bias current generator for the input pairs of ECG
and EEG amplifiers on SKY130. It sinks 5 uA into each of eight cascoded
outputs, runs from 1.62 to 1.98 V between -20 and 85 C, and uses only 1.8 V
devices, res_high_po resistors and cap_mim_m3_1 capacitors.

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

A PMOS mirror copies the core current into a 10 uA master branch in the
output array. Every PMOS device on the mirror's gate is a 16/20 unit, five a
side in the mirror, four for the master and two for the cascode bias. The
master's gate voltage reaches the eight sinks through an RC filter
(3.96 kOhm of res_high_po and 10.2 pF of MIM) with its corner near 0.6 MHz.
It keeps a step on one output from reaching the others through the shared
gate line and takes out wideband and supply-coupled noise, but it does
nothing for the noise at 1 kHz or in the 0.5 to 500 Hz band. A corner low
enough to matter there would need nanofarads of MIM, so those figures are set
by device area instead. Each output is two strings
of nfet_01v8_lvt sinks, each string three 22.5/15 devices in series, under
two cascode halves of 20/4. A wide-swing cascode bias, a level-matching diode over a widened
level device, holds every sink's drain at the same voltage with about 2VON of
headroom, so the outputs keep their current down to 0.4 V.

A start-up circuit injects current into the reference while it sits in the
zero-current state and lets go once the PMOS mirror conducts. Its hold node
is pulled low by a string of a hundred long NMOS devices that conducts about
30 to 55 nA, so the injection is on whenever the mirror carries no current,
at every corner, and not by a race of leakages. Once the reference runs, the
sense device holds the hold node high against that string, and the start-up
draws under 100 nA.

The five trim pins drive the switches of the reference resistor directly,
with no logic. A higher code shorts more of RS and gives more current. One
LSB is 1.55% of the nominal resistor, which moves the current by 2.4 to 3.7%
depending on the code. A part is trimmed once at 27 C and 1.8 V to the code
whose eight-output mean is closest to 5 uA. Code 16 is the design centre.

Note that the output current is not constant over temperature. A part
trimmed to 5 uA at 27 C delivers about 4.2 uA at -20 C and 6.0 uA at 85 C at
tt, and the amplifier's tail must take that range.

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
============  =============  ==============================================

Operating conditions
--------------------

=========================  ===========================================
condition                  range
=========================  ===========================================
supply (VDD)               1.62 to 1.98 V
temperature                -20 to 85 C
output voltage             0.4 to 1.3 V
load                       the tail of one amplifier input pair on each
                           output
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

The figures below come from ``.ci/run`` on a fresh clone of commit 3615bf1
(signoff 1.6c, ngspice 45), whose ``signoff run`` gave SIGNOFF PASS for the
generator and for each of the six drawn cells. Every bench simulates the six
cells from their extracted netlists (Magic, capacitance only), marked
"extracted layout" below. Only the routes between the cells carry estimated
loads, 5 to 30 fF each in ``spice/rolvane.spice``. Rows marked trimmed use
the code that the bench's own search finds at 27 C and 1.8 V (15 at tt, 23
at ss_cold and 5 at ff_hot).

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
     - 1.929
     - 1.736
     - 2.188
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
     - 0.089
     - 0.091
     - 0.091
     - %
     - extracted layout
   * - mean error after trim at 27 C (trim_mean)
     - at most 3.0
     - 1.28
     - 0.76
     - 0.59
     - %
     - extracted layout
   * - each output against the eight-output mean, sigma of 50 samples
       (match_1 to match_8)
     - at most 0.5
     - 0.093 to 0.118
     -
     -
     - %
     - extracted layout
   * - settling after a 10 us ramp, worst of -20, 27 and 85 C, trimmed
       (settle)
     - at most 5
     - 0.035
     - 0.034
     - 0.037
     - ms
     - extracted layout
   * - supply current less the outputs (idd)
     - at most 50
     - 44.4
     -
     -
     - uA
     - extracted layout
   * - outputs at code 16 (function_tt_low, function_tt_high)
     - 4.75 to 5.25
     - 5.075
     -
     -
     - uA
     - extracted layout
   * - outputs at code 16, untrimmed (function_low, function_high)
     - 2.5 to 10
     - 5.075
     - 3.457
     - 8.005
     - uA
     - extracted layout
   * - least output 5 ms after a 10 ms ramp, worst of three temperatures
       (startup_slow)
     - at least 2.5
     - 4.09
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
     - 0.103
     -
     - %
     - extracted layout
   * - least VDS - VDSAT of the saturated devices, trimmed (headroom,
       own row)
     - at least 50
     - 72.0
     - 63.9
     - 66.4
     - mV
     - extracted layout
   * - headroom at ss and 85 C (headroom_ss_hot, own row)
     - at least 50
     -
     - 52.1
     -
     - mV
     - extracted layout
   * - mean error after trim in each of 30 mismatch samples
       (trim_mean_samples, own row)
     - at most 3.0
     - 1.55
     -
     -
     - %
     - extracted layout
   * - startup_slow at -20 C in each of 30 mismatch samples
       (startup_slow_samples, own row)
     - at least 2.5
     - 4.07
     -
     -
     - uA
     - extracted layout
   * - model fitted at the corner against transistors over all 32 codes,
       27 C and 1.8 V (model_agreement, worst at code 0)
     - at most 1.0
     - 0.040
     -
     -
     - %
     - model against extracted layout
   * - model's shipped defaults against transistors, the same 32 codes
       (model_defaults, own row)
     - at most 1.0
     - 0.040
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
     - 0.009
     - 0.014
     - 0.007
     - %
   * - reference, IM into 0.63 V with that RS (ref_im)
     - 6.5 to 16.5
     - 10.03
     - 6.86
     - 15.77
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

The trim is now built of equal 1.41/4.22 units, its fixed part 12.5 of
them, so code 16 gives 5.075 uA at tt and tt trims to code 15. The least
headroom, 52.1 mV at ss and 85 C in the PMOS cascode bias's NMOS string,
came down from 63.3 mV with those units; runs with the reference or the
trim from its schematic give the same figure. Magic counts the filter's
metal4 top plates over its metal3 bottom plate as 0.46 pF of wiring besides
the MIM devices, so the drawn filter's corner sits 0.75% under that of the
kit devices.

Noise shared and own
~~~~~~~~~~~~~~~~~~~~

Each output's noise has two parts. The shared part comes from the reference
core and its resistor, the PMOS mirror, the master, the filter, the cascode
bias and the start-up, and every output carries it fully correlated with the
others. The own part comes from the output's two sink strings and two
cascode halves, and is independent from output to output. The noise bench
prints both for the worst output (``shared_1k_pa``, ``own_1k_pa``,
``shared_band_na`` and ``own_band_na``). The figures below are from the same
CI run, extracted layout.

=======  ==============  ===========  ==============  ===========
corner   shared, 1 kHz   own, 1 kHz   shared, band    own, band
         (pA/rtHz)       (pA/rtHz)    (nA rms)        (nA rms)
=======  ==============  ===========  ==============  ===========
tt       1.635           1.024        0.0880          0.0758
ss_cold  1.472           0.920        0.0764          0.0662
ff_hot   1.860           1.152        0.1046          0.0880
=======  ==============  ===========  ==============  ===========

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

The curves come from ``make datasheet JOBS=2`` on commit e945b26 (signoff
1.6c, ngspice 45). It runs the decks in ``benches/curves/`` and the match
bench through ``signoff sim`` on ``doc/plots/curves.toml``, which includes
``signoff/rolvane.toml`` and adds only benches, so every run sees the kit,
corners and cells that CI sees. Every curve comes from the six extracted
cells (Magic, capacitance only), as in every bench of the sign-off, except
the dashed curve of the noise plot, which is the Verilog-A model. The
PNG files are generated by ``doc/plots/plot.py`` with matplotlib from the run
folders under ``build/datasheet/``. Each one carries a Description text chunk
that names its source and the commit the runs were made on, which
``make datasheet`` writes beside the run folders before it starts.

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
0.22 V at tt, and not yet at 0.2 V at ss_cold.

Supply and temperature
~~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/supply_temperature.png

The eight-output mean at codes 0, 16 and 31 at tt, with no trim search. The
supply is swept from 1.62 to 1.98 V in 45 mV steps at 27 C, and the
temperature from -20 to 85 C in 7.5 C steps at 1.8 V. Over the supply range
the mean moves by 0.063% at code 16, 0.076% at code 0 and 0.143% at code 31.
The current rises steadily with temperature, from 27 to 85 C by 18.6% at
code 0 and by 23.7% at code 31. At code 16 it goes from 4.198 uA at -20 C to
6.129 uA at 85 C.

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
tt       35.8          43.2          52.1          68.5        82.7        99.7
ss_cold  36.4          44.1          53.2          69.7        84.4        101.9
ff_hot   36.1          43.6          52.5          69.1        83.3        100.4
=======  ============  ============  ============  ==========  ==========  ==========

The currents are in uA. Row 7 holds the supply current less the outputs at
tt and 27 C (at most 50 uA). It passes 50 uA above 64 C at ss_cold, 69 C at
ff_hot and 71 C at tt, which a power budget for the hot end must allow for.
The trim sets every corner's 27 C current near 5 uA, so the three corners
differ by about 2%.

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

The supply ramps from 0 to 1.62 V in 10 us at ss_cold, trimmed, with the
eight output currents over the first 150 us (Gear integration, 0.2 us step).
The outputs stay near zero until about 28 us, source up to 0.30 uA between
27 and 29 us just before they rise, and are all within 1% of their final
4.16 uA by 33 us. The shaded band is 1% about the final value. The reverse
current comes from the sink strings' drains, which float while the sinks are
still off and are lifted above the outputs (see the failure notes). The
final current is the cold current of a part trimmed at 27 C.

Matching
~~~~~~~~

.. image:: plots/match.png

The match bench (code 16, operating point only) over 50 mismatch samples at
tt, with signoff's own seeds, pooling the eight deviations of every sample
into one histogram of 400 values. The sigma of each output is 0.093 to
0.118%, and the largest deviation in any sample is 0.37%. The kit's mismatch
model has no gradients, so the common centroid of the drawn array does not
show here.

Constant gm
~~~~~~~~~~~

.. image:: plots/load_gm.png

The transconductance of one input device of output 1's load pair, which
carries half of that output's current, against temperature at tt and 1.8 V
with the trimmed code 15. The same deck holds a second, identical pair on an
ideal 5 uA tail for comparison. Both curves are the change from their value
at 27 C, which is about 60 uS for both (a gm/ID near 24 /V). On the ideal
tail the pair loses 11.8% of its gm from 27 to 85 C and gains 10.3% down to
-20 C. On Rolvane it moves by -6.9% to +4.9%, about half as much and with the
opposite sign. From 27 to 85 C the current rises by 21%, which is more than
the pair needs to make up for its own drift. The reason is that the two
devices do not run in the same region. The core runs in moderate to strong
inversion (gm/ID of 14 to 21 /V), where the constant-gm loop holds the core's
own gm and the current follows the mobility, while the pair runs in weak
inversion (about 24 /V), where its gm follows the current over UT. The two
temperature laws do not cancel. A core in weak inversion would leave only the
resistor's own temperature coefficient, about -5.4% over the range.

Trim table
~~~~~~~~~~

.. image:: plots/trim.png

The eight-output mean at every code, from an operating point at 27 C and
1.8 V with each corner's process and resistor corner (``signoff sim ...
curve_trim --at temp=27 --at vdd=1.8``). The shaded band is 5 uA within 3%.
The steps grow with the code, and the step from 15 to 16 is the trim
resistor's major carry.

====  ======  =======  ======
code  tt      ss_cold  ff_hot
====  ======  =======  ======
0     3.492   2.882    4.455
4     3.800   3.129    4.859
8     4.158   3.416    5.332
12    4.576   3.751    5.885
16    5.075   4.150    6.548
20    5.669   4.624    7.337
24    6.394   5.201    8.303
28    7.284   5.908    9.493
31    8.091   6.547    10.572
====  ======  =======  ======

The currents are in uA. The codes closest to 5 uA are 15 (4.936 uA) at tt,
23 (5.041 uA) at ss_cold and 5 (4.969 uA) at ff_hot, so neither end of the
range is needed at these corners.

Drawn generator
---------------

.. image:: layout/rolvane_ref.png

.. image:: layout/rolvane_array.png

Every cell is drawn by the klayout.db script in ``layout/`` and extracted
with capacitance by Magic, and every bench simulates the six extracted
netlists. Only the routes between the cells carry estimated loads, in
``spice/rolvane.spice``. The pictures (the reference above the array) are
generated by ``make pictures``, which runs ``$PYTHON_EXE
doc/render_layout.py``. MN1 and MN2 share one centroid in a field of 20/15
units, each PMOS group is centred on its row, each output's two sink strings
sit point-symmetrically about the master's column, and the trim's equal units
run in the order of its table. A test of the project extracts the drawn GDS
and checks those places, because no sign-off check sees placement.

===============  ===============  ===========
cell             size (um)        area (um2)
===============  ===============  ===========
rolvane_ref      453.1 x 139.8    63,322
rolvane_trim     69.5 x 31.1      2,158
rolvane_filter   98.9 x 63.7      6,303
rolvane_startup  209.1 x 34.4     7,181
rolvane_casbias  76.0 x 27.6      2,095
rolvane_array    368.4 x 207.5    76,418
total                             157,477
===============  ===============  ===========

The sizes are the drawn cells' bounding boxes, which LVS reports as each
cell's area. The cells are not yet placed together, so the generator's own
outline and the routes between the cells are not included.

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
tt. It came after the CI run of the table, and ``signoff sim
signoff/rolvane.toml model_noise_codes --corner tt`` on commit 517cc3e gave
3.573% at code 31 (model against extracted layout).

Trim against temperature
~~~~~~~~~~~~~~~~~~~~~~~~

``make trim-temperature`` (on commit 116a5e8, every cell extracted) runs the model bench's fit at
27 C and 1.8 V with each corner's process and resistor corner, then sweeps
the fitted model over all 32 codes at six temperatures. It also runs codes 0,
16 and 31 at -20, 27, 45 and 85 C on the transistors, twelve points at each
corner. The fit uses eight of them (codes 0 and 31 at 27 C, and all three
codes at -20 and 85 C), and the other four (code 16 at 27 C and the three
at 45 C) are out of sample. The
tables below give the model's eight-output mean in uA at every fourth code.

tt:

====  =====  =====  =====  =====  =====  ======
code  -20 C  0 C    27 C   45 C   65 C   85 C
====  =====  =====  =====  =====  =====  ======
0     2.935  3.173  3.494  3.703  3.927  4.141
4     3.180  3.445  3.800  4.033  4.284  4.524
8     3.467  3.761  4.158  4.419  4.702  4.973
12    3.799  4.129  4.576  4.870  5.191  5.500
16    4.196  4.568  5.075  5.411  5.778  6.133
20    4.666  5.089  5.669  6.055  6.478  6.889
24    5.236  5.724  6.393  6.841  7.334  7.816
28    5.934  6.501  7.283  7.809  8.390  8.961
31    6.564  7.203  8.089  8.687  9.350  10.003
====  =====  =====  =====  =====  =====  ======

ss_cold process, high resistors:

====  =====  =====  =====  =====  =====  =====
code  -20 C  0 C    27 C   45 C   65 C   85 C
====  =====  =====  =====  =====  =====  =====
0     2.439  2.629  2.884  3.049  3.225  3.392
4     2.638  2.848  3.130  3.313  3.510  3.697
8     2.869  3.103  3.417  3.622  3.843  4.054
12    3.137  3.399  3.751  3.983  4.233  4.472
16    3.457  3.751  4.150  4.413  4.699  4.973
20    3.834  4.169  4.624  4.925  5.253  5.571
24    4.292  4.676  5.200  5.549  5.930  6.301
28    4.851  5.296  5.906  6.314  6.763  7.202
31    5.354  5.855  6.545  7.008  7.519  8.020
====  =====  =====  =====  =====  =====  =====

ff_hot process, low resistors:

====  =====  =====  ======  ======  ======  ======
code  -20 C  0 C    27 C    45 C    65 C    85 C
====  =====  =====  ======  ======  ======  ======
0     3.707  4.026  4.457   4.740   5.046   5.340
4     4.029  4.382  4.861   5.177   5.520   5.850
8     4.404  4.798  5.334   5.689   6.075   6.448
12    4.842  5.283  5.887   6.288   6.726   7.151
16    5.364  5.864  6.549   7.006   7.509   7.997
20    5.983  6.553  7.337   7.863   8.443   9.009
24    6.736  7.393  8.301   8.912   9.588   10.253
28    7.659  8.424  9.486   10.205  11.003  11.791
31    8.491  9.355  10.560  11.377  12.288  13.191
====  =====  =====  ======  ======  ======  ======

The largest difference of any output's current between model and
transistors at the twelve checked points is 0.10% at tt, 0.11% at the
ss_cold process and 0.12% at the ff_hot process, each at code 0 and 45 C,
one of the four points that the fit never saw. At the eight fitted points it
is 0.06%, 0.08% and 0.11%. A part trimmed at 27 C keeps its code, so its
current follows one row of a table, from 4.20 uA at -20 C to 6.13 uA at
85 C at code 16 and tt.

Noise
~~~~~

The dashed curve of the noise plot is the model at tt. Its noise parameters
are solved from the noise bench's 1 kHz and band figures, so it meets the
transistors there. At the points compared in the model document it is
within 16% from 10 Hz to 100 kHz and 34% low at 0.1 Hz, because the
transistors' flicker noise falls faster than 1/f. Each of the model's four
noise densities follows the core current with an exponent fitted to the
transistors at codes 0, 15 and 31 at tt, because the transistors' noise at
1 kHz grows only as about the current to the power 0.54 over the codes. At
tt the model is then within 3.6% of the transistors at 1 kHz and 2.3% over
the band at those codes, and at the trimmed codes of ss_cold and ff_hot
within 2.0% (``make model-noise`` on commit 517cc3e, model against
extracted cells). The 1 kHz figure does not hold at the far ends of the
other corners, 11.0% high at code 0 at ss_cold and 10.2% high at code 31 at
ff_hot. The model document gives every comparison point by point.

What was run
------------

Every curve above was run once, at the corners named in its section, by
``make datasheet``, and the trim tables by ``make trim-temperature``. The
results table is the CI run's. The corner crossings are recorded in their
own document. The 200-sample mismatch run at tt in its document was made on
the circuit before the repairs of the reference and the start-up and was not
run again. The following were not run for this datasheet:

- supply, temperature and constant gm at ss_cold and ff_hot;
- the 10 ms supply ramp, and the start-up curve at tt and ff_hot;
- the noise spectrum of outputs 2 to 8, and the model's spectrum at ss_cold
  and ff_hot;
- the output sweep through the load pairs' common mode at 1.62 V, which is
  how the compliance row is judged. The curve here holds output 1 with a
  source at each corner's own supply;
- the model against the transistors at codes other than 0, 16 and 31 away
  from 27 C.
