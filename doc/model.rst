Verilog-A model
===============

The model stands in for the whole generator in a top-level simulation. It is
one Verilog-A module, ``rolvane``, with the ports of the transistor top
level, compiled by OpenVAF into an OSDI library that ngspice loads. Each of
the eight outputs sinks a current set by the trim code, the temperature, the
supply and its own voltage, and carries the generator's noise, which follows
the current. The four sourcing outputs deliver a copy of the same core
current from VDD, a fifth of it with RANGE high, with a ceiling near VDD and
noise of their own. The trim resistor's segment table is written into the
model as designed, never read from the netlist, so a slip in the circuit's
trim shows as disagreement between the two.

Equations
---------

Each output k sinks I_k from OUTk to VSS::

    I_k    = i_core (1 + lambda (V_k - 0.6)) f(V_k)

    i_core = i16 exp(-alpha x - beta x^2 + (a1 + g x)(T - 27) + a2 (T - 27)^2)
             (1 + s (VDD - 1.8))

    x      = ln(R(code) / R(16))
    f(V)   = tanh((V / v_knee)^knee_order)^(1 / knee_order)

T is the simulator's temperature in C and V_k is OUTk against VSS. An output
at 0 V sinks exactly nothing. The quadratic term is there because the core
moves from moderate towards strong inversion across the trim range, and the
term g gives each code its own temperature coefficient. Below a thousandth of
v_knee the knee uses its tangent, because the curved form has an infinite
derivative at 0 V.

Each sourcing output k delivers J_k from VDD into SRCk::

    J_k  = i_core src_ratio exp(src_slope x + src_tc (T - 27)) m (1 + src_lambda (h_k - 1)) c(h_k)

    h_k  = VDD - V(SRCk)
    c(h) = (1 - exp(-(h / src_v_knee)^src_knee_order))^(1 / src_knee_order)
    m    = 1 - 0.8 b_RANGE

The legs copy the reference's PMOS gate, not the master, so their current
is close to the sinks' but not quite in proportion. In the model bench's
transistor run at tt a source carries 0.9911 of a sink's current at code 0
and 0.9820 at code 31, and src_slope follows that. Its temperature
coefficient is also about 1.5e-4/C under the sinks', which src_tc takes up.
A trial of the bench with src_ratio and src_slope alone, on the tree just
before commit 600016c, left 0.75% at -20 C and 0.90% at 85 C at the fit
points. The supply terms are the sinks' own, because in that trial the
sources' supply coefficient differed from theirs by under 0.07% over 1.62 to
1.98 V at tt.

c is the ceiling, which takes the current to nothing as the headroom h_k
goes to 0 V, with the same tangent as the sinks' knee below a thousandth of
src_v_knee. We checked its shape once, outside the bench, on a sweep of SRC1
at tt and code 16 in 61 steps of the pairs' common mode (the circuit of
commit 25fce10) fitted in Python with the bench's ten points. The
exponential form followed the transistors within 0.03% down to 0.45 V of
headroom and within 0.6% down to 0.3 V, where the sinks' tanh form, fitted
to the whole sweep, left 0.23% and 0.98%. Under 0.3 V both miss by about 1%
and then more towards 0 V. b_RANGE is the RANGE pin read against VDD/2 like
a trim pin, so m is 1 in the 5 uA range and 0.2 in the 1 uA range, where two
legs of each output's ten stay on. The sinks have no range.

R(code) follows the segments of the trim resistor, with a closed segment in
parallel with its switch:

.. list-table::
   :header-rows: 1

   * - segment
     - units of r_unit
     - shorted by
   * - fixed part
     - r_fixed, twelve units in series with a parallel pair
     - never
   * - bit 4
     - four in series
     - T4
   * - bit 3
     - two in series
     - T3
   * - bit 2
     - one
     - T2
   * - bit 1
     - two in parallel
     - T1
   * - bit 0
     - four in parallel
     - T0

Each pin is read against VDD/2 through a tanh 20 mV wide, so a pin driven
between the rails gives a fractional bit and the current moves smoothly from
one code to the next. The model uses only continuous-time constructs and has
no events.

The supply pin draws ``idd`` scaled with the core current, which stands for
the reference, mirror, master and cascode bias branches and for the 2.5 uA
feed of the sourcing outputs' PMOS cascode bias. The sinks' current enters at
OUTk and leaves at VSS, and the sources' current leaves VDD at SRCk, so the
model's supply current is idd's term plus the four J_k, as on the chip.

Noise is one shared source and an own source per output, each white plus
flicker, and each of the four densities follows the core current with an
exponent of its own::

    S_shared(f) = shared_white r^(2 n_sw) + shared_flicker r^(2 n_sf) / f
    S_own(f)    = own_white r^(2 n_ow) + own_flicker r^(2 n_of) / f

    r           = i_core / i_noise

Output k's current noise is S_shared + S_own. The shared source is a noise
current into an internal 1 Ohm node, and every output adds that node's
voltage to its current, so the eight outputs see it fully correlated. It
stands for the reference core with the trim resistor, the PMOS mirror, the
master, the filter and the cascode bias. The own source stands for the
output's sink strings and cascodes. i_noise is the core current at which the
densities were taken, and n_sw, n_sf, n_ow and n_of are the parameters
shared_white_exponent, shared_flicker_exponent, own_white_exponent and
own_flicker_exponent. An exponent of 1 would hold that source's noise
relative to the current. The core current moves with the code, the
temperature, the supply and a corner refitted with tt's noise parameters,
and the noise follows it the same way whichever of them moved it. For
example, the model refitted at ff_hot trims to code 5, where the core
carries 5.99 uA, 1.21 times i_noise. In power the shared white density then
rises by 1.09, the shared flicker by 1.49 and the own flicker by 1.42, while
the own white falls to 0.83 of its level. Output 1's noise at 1 kHz goes
from 1.927 pA/rtHz at tt to 2.158 pA/rtHz, against 2.185 pA/rtHz for the
transistors' worst output (the first table under "Noise against the
transistors"). At code 31 at tt the core carries 8.08 uA, 1.64 times
i_noise, and the model gives 2.636 pA/rtHz against the transistors' 2.540.

Sourcing output k's noise is::

    S_src(f)     = (src_shared m)^2 S_shared(f) + m S_src_own(f)

    S_src_own(f) = src_own_white r^(2 n_rw) + src_own_flicker r^(2 n_rf) / f

The first term is the sinks' shared node itself, so a sink and a source see
it fully correlated, with its amplitude scaled by src_shared. It stands for
the reference core and the PMOS mirror that the legs copy, seen without the
master and the filter. The own term stands for the output's legs and
cascodes, and also for the cell's PMOS cascode bias and the transmission
gate on the switched legs' gates, whose noise reaches all four sources. Its
power goes with the number of legs on, while the shared part follows the
current, so the 1 uA range keeps a fifth of the own power and a
twenty-fifth of the shared. n_rw and n_rf are src_own_white_exponent and
src_own_flicker_exponent.

Parameters
----------

The defaults are the fit at tt. They were written into the source by ``make
model-defaults`` on commit 7f4237b, which ran ``signoff sim
doc/plots/curves.toml model noise noise_codes --corner tt`` with every cell
extracted, rolvane_source among them. The comment above the
parameters in ``model/rolvane.va`` names that run.

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - unit
     - meaning
   * - r_unit
     - 1249.79
     - Ohm
     - one trim unit (Xbit* of ``spice/rolvane_trim.spice``)
   * - r_fixed
     - 15622.3
     - Ohm
     - the fixed part, 12.5 trim units (Xfixed*)
   * - r_on
     - 5.47499
     - Ohm
     - one closed switch (Xswitch*)
   * - i16
     - 5.06994e-06
     - A
     - output current at code 16, 27 C, 1.8 V and 0.6 V out
   * - alpha
     - 1.73308
     -
     - slope of ln I against x
   * - beta
     - -0.192925
     -
     - curvature of ln I against x
   * - a1
     - 0.0037026
     - 1/C
     - temperature coefficient at code 16
   * - g
     - -0.00154122
     - 1/C
     - change of the temperature coefficient with x
   * - a2
     - -7.46559e-06
     - 1/C^2
     - temperature curvature
   * - s
     - 0.00301364
     - 1/V
     - supply coefficient
   * - lambda
     - 0.000258276
     - 1/V
     - output conductance above the knee, relative
   * - v_knee
     - 0.109155
     - V
     - knee voltage
   * - knee_order
     - 1.10351
     -
     - sharpness of the knee
   * - src_ratio
     - 0.986631
     -
     - sourcing output's current against the core term, at code 16, 27 C
   * - src_slope
     - 0.0191532
     -
     - change of ln src_ratio with x
   * - src_tc
     - -0.00014959
     - 1/C
     - the sources' temperature coefficient less the sinks'
   * - src_lambda
     - 0.000685729
     - 1/V
     - sourcing output's conductance against its headroom, relative, at 1 V
   * - src_v_knee
     - 0.169341
     - V
     - headroom of the ceiling's tangent at full current
   * - src_knee_order
     - 1.74356
     -
     - sharpness of the ceiling
   * - idd
     - 4.69134e-05
     - A
     - supply current less the sinks and the sources, at code 16
   * - shared_white
     - 1.65702e-24
     - A^2/Hz
     - shared white noise at each output, at i_noise
   * - shared_flicker
     - 1.00873e-21
     - A^2
     - shared flicker noise at each output, PSD times frequency, at i_noise
   * - own_white
     - 2.32882e-25
     - A^2/Hz
     - own white noise of each output, at i_noise
   * - own_flicker
     - 8.14098e-22
     - A^2
     - own flicker noise of each output, PSD times frequency, at i_noise
   * - i_noise
     - 4.9311e-06
     - A
     - core current at which the noise densities hold
   * - shared_white_exponent
     - 0.220358
     -
     - growth of the shared white noise's amplitude with i_core / i_noise
   * - shared_flicker_exponent
     - 1.02033
     -
     - the same for the shared flicker noise
   * - own_white_exponent
     - -0.468437
     -
     - the same for the own white noise
   * - own_flicker_exponent
     - 0.902666
     -
     - the same for the own flicker noise
   * - src_shared
     - 0.762523
     -
     - amplitude of the shared noise at a sourcing output, against a sink's
   * - src_own_white
     - 4.50076e-25
     - A^2/Hz
     - own white noise of each sourcing output in the 5 uA range, at i_noise
   * - src_own_flicker
     - 1.4513e-23
     - A^2
     - own flicker noise of each sourcing output, PSD times frequency, at
       i_noise
   * - src_own_white_exponent
     - 0.133202
     -
     - growth of the sources' own white noise's amplitude with i_core / i_noise
   * - src_own_flicker_exponent
     - 0.680521
     -
     - the same for the sources' own flicker noise

The noise defaults take each group's power at 1 kHz and over 0.5 to 500 Hz
from the noise bench's block shares of the worst output, and solve W + F/f
for both figures. The shared group adds the reference, mirror, master, filter
and cascode bias shares in power, and the own group is the output's share.
The start-up and the rest (other outputs, dummies, load pairs) are left out,
at most 0.002 pA/rtHz. i_noise is the fitted core current at the noise run's
trimmed code, temperature and supply. tt now trims to code 15, so i_noise is
one step under i16.

The exponents come from the ``noise_codes`` bench of
``doc/plots/curves.toml``, which runs output 1 of the transistors at codes
0, 15 and 31, at 1 kHz and over 0.5 to 500 Hz, and splits each figure into
the shared and own groups as the noise bench does. With the levels and
i_noise held, each group's two exponents are fitted in log to its six
figures (1 kHz and band at three codes). In the noise_codes run of ``make
model-defaults`` on commit a4cd2d3, both groups' 1 kHz figure goes from code
0 (3.495 uA) to code 31 (8.075 uA) as about the current to the power 0.54,
and the band as its power 0.95 (shared) and 0.96 (own). One exponent per
group can follow only one of the two, so white and flicker each get their
own. The shared white part comes out nearly flat (0.22) and the shared
flicker part goes as the current (1.02). The own white exponent is negative
(-0.47), which is no physical trend. The sink strings' flicker noise falls
faster than 1/f, so a 1/f source alone misses the 1 kHz figure, and the fit
makes up the difference with the small white part, so the two own exponents
should be read only as a pair.

How far a single exponent would miss was measured on the circuit before the
repair of the reference, in a one-off run of the transistors at codes 0, 4,
8, 12, 15, 20, 25 and 31 at tt with the bench's deck on commit 234abfa, set
against the model's equations in Python, not against the compiled model.
There each group's figures lay within 1% of a straight line in log, one
exponent fitted at 1 kHz alone left each group's band 12 to 14% high at code
0 and about 21% low at code 31, and a white and flicker split of the own
group's figures code by code gave a negative white level at codes 25 and
31. That run was not repeated on the repaired circuit, whose three codes give
both powers within 0.01 of that run's.

The sourcing outputs' noise parameters come from the same noise_codes run,
which also runs SRC1 of the transistors at codes 0, 15 and 31 in the 5 uA
range, at 1 kHz and over the band. Each figure is split by device: those of
rolvane_source are the own group, the generator's other devices the shared
group, and the testbench's loads are left out. src_shared is one amplitude
ratio of the shared group to the sinks' shared group of the model at each
code, taken in log over all six figures. The own group's two levels and two
exponents are fitted together in log to its six figures. In the noise_codes
run of ``make model-defaults`` on commit 7f4237b, SRC1 gave 1.455 pA/rtHz at
1 kHz at code 15, of which 1.293 pA/rtHz was shared and 0.666 pA/rtHz own.
The own group is nearly white (0.018 nA rms over the band against 0.065 nA
rms shared), because a leg's 6.4/20 devices have little flicker noise.

Fitting
-------

The model bench (``model`` in the sign-off configuration) runs at the corner
it is given. It compiles ``model/rolvane.va`` into its run folder, so the run
simulates exactly the source as it stands, whatever ``build/rolvane.osdi``
holds. It simulates the transistors with every output loaded by an amplifier
input pair, as the other benches do, then fits the parameters and simulates
the model in the same testbench. The fitting code is ``rolvane/model.py``.

.. list-table::
   :header-rows: 1

   * - run
     - codes
     - temperature
     - supply
     - gives
   * - units
     -
     - corner
     - corner
     - r_unit, r_fixed and r_on from one unit, one fixed unit and one
       switch of sixteen fingers at 12.5 uA, the current through RS
   * - output sweep
     - 16
     - corner
     - corner
     - lambda, v_knee and knee_order, from the load pairs' common mode swept
       from 0.3 to 1.9 V (output 1 from about 6 mV to 1.49 V)
   * - trim
     - 0, 10, 21, 31
     - 27 C
     - 1.8 V
     - i16, alpha, beta
   * - temperature
     - 0, 16, 31
     - -20 and 85 C
     - 1.8 V
     - a1, g, a2
   * - supply
     - 16
     - 27 C
     - 1.62 and 1.98 V
     - s
   * - source sweep
     - 16
     - corner
     - corner
     - src_lambda, src_v_knee and src_knee_order, from SRC1 with the PMOS
       pairs' common mode stepped so that its headroom runs from 1.3 V to a
       few tens of millivolts
   * - sources
     - the trim, temperature and supply points
     -
     -
     - src_ratio, src_slope and src_tc
   * - 1 uA range
     - 0, 16, 31
     - corner
     - corner
     - nothing, compared only

The units run takes the model name and every instance parameter of the unit,
the fixed segment and the switch (w, l and, for the switch, ad, as, pd and
ps) from ``spice/rolvane_trim.spice``, so a change of size there reaches the
fit. It only reads sizes, never the topology, which stays the model's own
table. The bench stops with an error when a group has no instance, when two
instances of a group differ, when a parameter is missing or when a value is
not a plain number.

Lambda comes from a straight line through the sweep above 0.4 V, and the
knee is then fitted under it with absolute residuals. We repeat the two until
lambda settles, so the knee's shape never bends lambda. The trim, temperature
and supply points are fitted together in ln I with the output terms divided
out, and idd is the mean of the fit points' supply current less the outputs,
scaled to code 16. At tt the trim points are the 27 C points of the 32-code
run, so only six temperature and two supply points are added.

The source sweep's steps are headrooms (1.3, 1.05 and 0.8 V, then 0.55 V
down in steps of 0.1 V), turned into common-mode voltages with the load
pair's VSG from an operating point at the corner, so the sweep spans the
ceiling at every supply and process. The pair's VSG falls with its current,
so the last step lands about 35 mV under VDD at tt. src_lambda comes from a
straight line through the three points with at least 0.7 V of headroom, and
the ceiling is fitted under it as the sinks' knee is. src_ratio, src_slope
and src_tc are a straight line in ln J over the fit points and all four
outputs, with the core term and the ceiling divided out. Both kinds of
output leave the supply through their loads, so idd is now the supply
current less the sinks and the sources, and it takes in the source cell's
feed. The sweep and the three 1 uA points add about 16 s to the bench at tt
(84 s against 68 s on two cores).

The bench then runs all 32 codes at the corner in the 5 uA range and codes
0, 16 and 31 in the 1 uA range on the transistors, on the model with the
fitted parameters, and on the model with nothing set on its model card,
which is the defaults as shipped. It prints:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - err_pct
     - largest difference of any output's current, fitted model against
       transistors, over the 32 codes
   * - err_code
     - the code where err_pct occurs
   * - fit_err_pct
     - the same difference at the fit points
   * - defaults_err_pct
     - largest difference of any output's current, shipped defaults against
       transistors, over the 32 codes
   * - defaults_err_code
     - the code where defaults_err_pct occurs
   * - src_err_pct
     - largest difference of any sourcing output's current, fitted model
       against transistors, over the 32 codes in the 5 uA range and the
       three codes in the 1 uA range
   * - src_err_code, src_err_range
     - the code and the range (0 for 5 uA, 1 for 1 uA) where src_err_pct
       occurs
   * - src_fit_err_pct
     - the same difference at the fit points
   * - defaults_src_err_pct
     - src_err_pct for the shipped defaults
   * - supply_err_pct
     - largest difference of the supply current, fitted model against
       transistors, over the 32 codes

The run folder keeps ``fit.json`` with the fitted parameters and
``agreement.txt`` with each code's mean current on the transistors, the
fitted model and the defaults, with both errors. ``source_agreement.txt``
holds the sourcing outputs' mean current at each code and range on the
transistors and the fitted model, with the error. The bench exits non-zero
when OpenVAF or ngspice fails, an operating point is missing or lands in the
zero-current state, a sourcing output carries under 0.2 uA, or a printed
value or point line cannot be read.

Refitting the defaults
----------------------

After a change to the circuit, the defaults are rewritten from one tt run::

    make model-defaults JOBS=2

The target runs ``signoff sim doc/plots/curves.toml model noise noise_codes
--corner tt`` into ``build/model_defaults/run``. The curves configuration
includes the sign-off configuration, so the model and noise benches are the
sign-off's own. It then writes the fit, the noise levels and the exponents
into ``model/rolvane.va`` with ``python3 -m rolvane.model defaults``
(``--noise`` takes the noise bench's run folder, ``--codes`` the noise_codes
bench's and ``--run`` the words that the comment gives for the run, with the
commit taken before the run). It rebuilds ``build/rolvane.osdi`` and runs the
model and model_noise_codes benches once more, whose defaults_err_pct must
then equal err_pct (and defaults_src_err_pct src_err_pct) and whose err_pct
must stay under 10%. The first run exits
non-zero whenever the old defaults miss model_defaults, which is the usual
case after a change, so the target goes on and the defaults command checks
the runs itself. It refuses a fit whose model bench log holds an error line
or no err_pct, a noise run that is void or lacks a block share or its trim
code, and a noise_codes run that is void or lacks a figure of output 1 or of
SRC1, and then leaves the source untouched. The whole target took about
2 min 50 s on two cores on commit 0af2bbf. The rewritten source is then committed, and its comment
names the commit that was simulated (with ``-dirty`` when the tree had
uncommitted changes).

To follow another corner in a system simulation, run the model bench there
and copy its ``fit.json`` onto the ``.model`` line, leaving the noise
parameters at their tt defaults, which then scale with that corner's current.
This is exactly what ``make model-noise`` checks.

Agreement
---------

Three rows hold the model at tt, 27 C and 1.8 V. model_agreement holds
err_pct (the bench's own fit) to at most 1%, model_defaults holds
defaults_err_pct (the source as shipped) to at most 1%, and
model_src_agreement holds src_err_pct (the sourcing outputs, the bench's own
fit) to at most 1%. The figures below come from the check at the end of
``make model-defaults`` on commit 7f4237b at tt, with every cell extracted,
and from ``signoff sim
signoff/rolvane.toml model --corner tt,ss_cold,ff_hot -j 2`` on commit
55e6ae8 (the same model and circuit, with the defaults of 600016c) at the
other two corners, where every cell was extracted except rolvane_source,
then simulated from its schematic. The two extreme corners run with their own
process, resistors and supply but at 27 C, where the tt defaults are not
meant to hold, so that run reports model_defaults as missed there. At sf
and fs with 27 C and 1.8 V, corners that the sign-off does not run,
``signoff sim crossings/rolvane_crossings.toml model --corner sf_hot,fs_hot
--at temp=27 --at vdd=1.8`` on commit 92a12a8, every cell extracted, gave
src_err_pct 0.076% (code 31, 1 uA range) and 0.063% (code 0, 5 uA range),
so the sources' fit holds with the device types skewed.

.. list-table::
   :header-rows: 1

   * - corner
     - err_pct
     - err_code
     - fit_err_pct
     - defaults_err_pct
     - src_err_pct
     - src_fit_err_pct
   * - tt, 1.8 V
     - 0.038
     - 0
     - 0.070
     - 0.038 (code 0)
     - 0.046 (code 31, 1 uA)
     - 0.071
   * - ss_cold (ss, high resistors), 1.62 V
     - 0.069
     - 0
     - 0.080
     - 23.57 (code 31)
     - 0.093 (code 31, 5 uA)
     - 0.120
   * - ff_hot (ff, low resistors), 1.98 V
     - 0.060
     - 31
     - 0.045
     - 23.49 (code 31)
     - 0.069 (code 0, 5 uA)
     - 0.098

At tt the currents run from 3.495 uA at code 0 to 8.075 uA at code 31. The
error is largest at code 0 (0.038%), at most 0.013% from code 8 to code 20 and
0.018% at code 31. On the circuit before the repairs of the reference (commit
63b0ee5) the same fit left 0.51% near codes 5 to 7, because ln I was less
close to quadratic in x there. The fit codes were spread evenly over the
range, not tuned to either circuit.

The sourcing outputs run from 3.464 uA at code 0 to 7.930 uA at code 31 at
tt, and from 0.6927 to 1.5856 uA in the 1 uA range. Five times the 1 uA
current is 0.014% under the 5 uA current at code 16 on the transistors, so
the model's exact factor of five costs nothing there. The largest src_err_pct
at tt is at code 31 in the 1 uA range, and the error grows from about 0.02%
at code 0 to 0.04% at code 31 in both ranges. supply_err_pct, the model's
supply current against the transistors' over the 32 codes, is 0.019% at tt
and 0.053 and 0.056% at ss_cold and ff_hot, so idd holds the source cell's
feed as well. The fit points at -20 and 85 C give the largest source error
(src_fit_err_pct).

Two copies of the project at commit 63b0ee5, each run with ``signoff sim
signoff/rolvane.toml model --corner tt``, show what the rows catch:

.. list-table::
   :header-rows: 1

   * - copy
     - err_pct
     - defaults_err_pct
     - rows that fail
   * - i16 in ``model/rolvane.va`` raised by 2% (5.12874e-6)
     - 0.514 (code 6)
     - 2.309 (code 24)
     - model_defaults
   * - ``tests/faults/trim_segment_slip.patch`` applied
     - 10.15 (code 13)
     - 11.67 (code 23)
     - model_agreement and model_defaults

The planted fault leaves one of the two units of segment bit 3 out of the
circuit, which the model's table still holds, and the sign-off configuration
expects model_agreement to fail on it. Since the trim is drawn, the patch
takes the unit out of the drawing too, and the fault redraws the GDS before
its run. In the CI run of commit 50ffe15 it moved model_agreement to
10.23%.

Noise against the transistors
-----------------------------

The row model_noise_codes holds the shipped noise defaults at tt, 27 C and
1.8 V. Its bench (``model_noise_codes`` in the sign-off configuration)
compiles ``model/rolvane.va`` into its run folder, runs output 1 of the
transistors with every output loaded by its amplifier pair, as the noise
bench has it, and the model with nothing on its model card in the same
testbench, each at codes 0, 15 and 31 with one ``.noise`` at 1 kHz a code.
It prints both densities at each code, err_pct, the largest difference of
the three in percent (at most 10%), and err_code, the code where it occurs.
``noise_codes.txt`` in the run folder keeps the three codes' currents and
densities. The bench exits non-zero when OpenVAF or ngspice fails, an
operating point lands in the zero-current state, or a density is missing,
unreadable or not taken at 1 kHz. The check at the end of ``make
model-defaults`` on commit 7f4237b ran the bench on the refitted defaults
(``signoff sim signoff/rolvane.toml model model_noise_codes --corner tt``,
every cell extracted) and gave err_pct 3.756 at code
31, as on commit a4cd2d3 before the sourcing outputs (3.755):

====  ===========  =====  ==========
code  transistors  model  difference
====  ===========  =====  ==========
0     1.614        1.638  +1.5%
15    1.927        1.927  0.0%
31    2.540        2.636  +3.8%
====  ===========  =====  ==========

The densities are in pA/rtHz. On the circuit before the repair of the
reference (commit 517cc3e) the same bench with every exponent at 1, the
model's previous scaling (``model/rolvane.va`` of commit 88f49de), gave
1.366 against 1.618 pA/rtHz at code 0 and 3.162 against 2.545 at code 31,
so err_pct 24.26 at code 31.

Because the row looks at three codes only, the codes next to them were checked
once on a scratch copy of commit 9ab6bde (the circuit of a4cd2d3) with the
bench's codes changed, every cell extracted. At codes 1, 14, 16 and 30 at tt
it gave err_pct 3.314 at code 30 (2.570 against 2.487 pA/rtHz), and codes 14
and 16 were within 0.1%. At codes 0, 15 and 31 with the sf and fs processes at
27 C and 1.8 V, corners that the sign-off does not run, with the model on its
tt defaults, it gave 3.257% at sf and 4.509% at fs, both at code 31, against
the row's 10%. So the row's three codes are not a lucky choice, and a process
skewed between the device types moves the figure by under one percentage
point.

The sourcing outputs' noise has no row yet. We compared it once on commit
fb76ce1, whose defaults come from the run of 0af2bbf: the compiled model with
nothing on its model card in the model bench's testbench, SRC1 at 1 kHz and
over 0.5 to 500 Hz, against the transistors' SRC1 from the noise_codes run
of that ``make model-defaults`` (5 uA range) and from a scratch deck with
the same extracted cells and the source cell's schematic (1 uA range, codes
15 and 16), both at tt:

=====  =====  ==================  =====  ==========  =================  ======  ==========
range  code   1 kHz, transistors  model  difference  band, transistors  model   difference
=====  =====  ==================  =====  ==========  =================  ======  ==========
5 uA   0      1.261               1.240  -1.6%       0.0505             0.0519  +2.7%
5 uA   15     1.455               1.419  -2.4%       0.0678             0.0697  +2.7%
5 uA   31     1.860               1.828  -1.7%       0.1085             0.1101  +1.5%
1 uA   15     0.374               0.394  +5.2%       0.0151             0.0157  +4.3%
1 uA   16     0.379               0.397  +4.8%       0.0154             0.0160  +4.1%
=====  =====  ==================  =====  ==========  =================  ======  ==========

The densities are in pA/rtHz and the band in nA rms. src_shared is a
compromise between the two figures, because the shared node carries the
master's and the filter's spectrum as well as the core's, so the model reads
about 2% low at 1 kHz and 2% high over the band. The 1 uA range is not
fitted. Its transistor figures sit about 5% under the model's fifth of the
own power and twenty-fifth of the shared power.

``make model-noise`` runs the noise bench and the noise_codes and
model_noise benches of ``doc/plots/curves.toml`` at tt, ss_cold and ff_hot,
at each corner's own temperature and supply. model_noise fits the model at
the corner by the model bench's fit, keeps the noise parameters of the
source (tt), finds the trimmed code on the model with the noise bench's
search, and takes output 1's noise at 1 kHz and over 0.5 to 500 Hz as the
noise bench does, at the trimmed code and at codes 0, 15 and 31. The tables
below are its output on commit 5039b59 (``make model-noise JOBS=2``, about
3.5 min), 1 kHz in pA/rtHz and the band in nA rms, with every cell extracted.
The first compares the trimmed code with the noise bench, which takes the
worst of the eight outputs, and the second output 1 at the fixed codes.

=======  ====  ==================  =====  ==========  =================  ======  ==========
corner   code  1 kHz, transistors  model  difference  band, transistors  model   difference
=======  ====  ==================  =====  ==========  =================  ======  ==========
tt       15    1.927               1.927  +0.0%       0.1163             0.1163  +0.0%
ss_cold  23    1.731               1.766  +2.0%       0.1012             0.0997  -1.4%
ff_hot   5     2.185               2.158  -1.2%       0.1366             0.1391  +1.8%
=======  ====  ==================  =====  ==========  =================  ======  ==========

=======  ====  ==================  =====  ==========  =================  ======  ==========
corner   code  1 kHz, transistors  model  difference  band, transistors  model   difference
=======  ====  ==================  =====  ==========  =================  ======  ==========
tt       0     1.614               1.638  +1.5%       0.0843             0.0857  +1.7%
tt       15    1.927               1.927  +0.0%       0.1163             0.1163  +0.0%
tt       31    2.540               2.636  +3.8%       0.1880             0.1840  -2.1%
ss_cold  0     1.316               1.461  +11.0%      0.0622             0.0638  +2.5%
ss_cold  15    1.550               1.613  +4.1%       0.0831             0.0829  -0.3%
ss_cold  31    1.982               2.015  +1.6%       0.1283             0.1251  -2.5%
ff_hot   0     2.057               2.016  -2.0%       0.1225             0.1253  +2.2%
ff_hot   15    2.520               2.563  +1.7%       0.1759             0.1772  +0.8%
ff_hot   31    3.507               3.873  +10.5%      0.3009             0.2944  -2.2%
=======  ====  ==================  =====  ==========  =================  ======  ==========

The model finds the transistors' trimmed code at every corner. At tt it
holds the 1 kHz figure within 3.8% and the band within 2.1% at the three
codes, and the tt figures at code 15 agree by construction, since the noise
levels are solved from them. At the trimmed codes of the other two corners
it holds both figures within 2.0%, where with every exponent at 1 (commit
116a5e8, before the repair of the reference) it was 6.2% low at ss_cold and
7.0% high at ff_hot at 1 kHz. The band holds within 2.5% at every corner and
code in the tables. The 1 kHz figure does not hold at the ends of the range
away from tt. It is 11.0% high at code 0 at ss_cold, where the core carries
the least current of the tables, and 10.5% high at code 31 at ff_hot, where
it carries the most. The exponents are fitted on tt's currents, 3.5 to
8.1 uA, and those two points lie at 2.4 and 13.2 uA, outside that span.
With every exponent at 1, code 31 at ff_hot read 5.159 pA/rtHz at 1 kHz,
47% high (``signoff sim doc/plots/curves.toml model_noise --corner ff_hot``
with ``model/rolvane.va`` of commit 88f49de, on the circuit before the
repair).

The spectrum between and beyond those two figures is a real comparison. The
datasheet's noise curve runs output 1 of the transistors and of the model
through the same testbench at tt (``curve_noise`` and ``curve_model_noise`` of
``make datasheet JOBS=2`` on commit cc13f37 with every cell extracted and the
defaults of a4cd2d3, ten points a decade from 0.1 Hz to 100 kHz). At tt the
model lands on code 15, the code of the noise run that set its noise defaults,
so it meets the transistors at 1 kHz:

==========  ============  ===========  ================
frequency   transistors   model        model against
            (pA/rtHz)     (pA/rtHz)    transistors
==========  ============  ===========  ================
0.1 Hz      204.4         135.0        -34%
0.5 Hz      78.2          60.3         -23%
10 Hz       13.39         13.57        +1%
100 Hz      3.856         4.485        +16%
1 kHz       1.927         1.927        0
10 kHz      1.696         1.440        -15%
100 kHz     1.224         1.382        +13%
==========  ============  ===========  ================

Integrated over 0.5 to 500 Hz on the same ten points a decade (trapezoids
in linear frequency), the model gives 0.1142 nA rms against the transistors'
0.1147 nA rms. The transistors'
flicker noise falls faster than 1/f, about as f^-1.2 from 0.1 to 10 Hz, so a
model with a 1/f source is low at the bottom of the band and high near its
top, and the two errors cancel in the band's total. Above 1 kHz the
transistors' spectrum holds near 1.7 pA/rtHz up to about 10 kHz and then
falls to 1.22 pA/rtHz at 100 kHz, which a single white level does not follow.
The cause of that shelf was not traced. The exponents play no part here,
because at code 15 at tt the core carries i_noise, where every exponent
drops out.

What the model leaves out
-------------------------

- Start-up. There is no zero-current state and no supply floor, so the model
  sinks its current at any supply voltage.
- Capacitance and dynamics. The outputs, pins and supply have no
  capacitance, and there is no filter, no settling and no supply rejection
  against frequency.
- Mismatch between outputs. The eight sinks are identical apart from their
  own voltage, and so are the four sources, and no mismatch sample moves
  them.
- Range switching. RANGE is read as a static pin. A change of RANGE while
  running moves VBP and disturbs every sink on the transistors, which the
  model does not show, and a RANGE pin driven between the rails gives a
  fractional number of legs.
- The noise spectrum's shape. The flicker sources are 1/f, while the
  transistors fall about as f^-1.2 below 10 Hz, so the model is 23% low at
  0.5 Hz and 34% low at 0.1 Hz. The shelf from 1 to 10 kHz and the fall to
  100 kHz are not followed either.
- Noise far from tt's currents. The exponents are fitted on tt's core
  currents, 3.5 to 8.1 uA, and at the far ends of the other corners the
  1 kHz figure is 11.0% high (ss_cold, code 0) and 10.5% high (ff_hot,
  code 31). Only codes 0, 15 and 31 and the trimmed code are compared with
  the transistors, at three corners.
- Noise in the knee. The densities follow the core current, not the output's
  own, so an output pulled below its compliance floor keeps the noise of a
  saturated one.
- Correlation. The shared source is fully correlated between outputs and the
  own sources are not correlated at all. The sources' own term also stands
  for their PMOS cascode bias and the transmission gate on the switched legs,
  whose noise is common to the four sources on the transistors.
- The sources against the supply. They take the sinks' supply coefficient s,
  and only the sinks' supply points are compared.
- The supply current of the start-up and any current into the trim pins.
- Ranges. The supply term is fitted from 1.62 to 1.98 V and the temperature
  terms from -20 to 85 C, and beyond those the model extrapolates.

Using the model
---------------

Build the library with ``make model``, which writes ``build/rolvane.osdi``.
Load it in ngspice 45 from a ``.spiceinit`` or in the deck's control block,
and place the generator with an N instance whose ports follow the top level:

.. code-block:: spice

    * in .spiceinit
    osdi build/rolvane.osdi

    * or in the deck
    .control
    pre_osdi build/rolvane.osdi
    .endc

    .model rolvane_model rolvane
    Nbias out1 out2 out3 out4 out5 out6 out7 out8 t0 t1 t2 t3 t4 vdd vss src1 src2 src3 src4 range rolvane_model

The ports follow the top subcircuit ``rolvane`` of ``spice/rolvane.spice``:

.. list-table::
   :header-rows: 1

   * - ports
     - direction
     - function
   * - OUT1 to OUT8
     - sink
     - 5 uA output currents into the pin, to VSS
   * - T0 to T4
     - input
     - trim code, T4 the most significant bit
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - SRC1 to SRC4
     - source
     - 5 uA output currents from VDD out of the pin, 1 uA with RANGE high
   * - RANGE
     - input
     - low for the 5 uA range, high for the 1 uA range

Tie a high trim pin or RANGE to VDD and a low one to VSS, as on the chip.
An unused sourcing output tied to VDD carries nothing, in the model as on the
transistors. Every
parameter of the table can be set on the ``.model`` line. A part trimmed to a
chosen current can keep the tt parameters and set ``i16``, and its noise
follows that current through i_noise.
