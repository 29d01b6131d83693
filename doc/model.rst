Verilog-A model
===============

The model stands in for the whole generator in a top-level simulation. It is
one Verilog-A module, ``rolvane``, with the ports of the transistor top level,
compiled by OpenVAF into an OSDI library that ngspice loads. Each output sinks
a current set by the trim code, the temperature, the supply and its own
voltage, and carries the generator's noise. The trim resistor's segment table
is written into the model as designed, never read from the netlist, so a
slip in the circuit's trim shows as disagreement between the two.

Equations
---------

Each output k sinks I_k from OUTk to VSS::

    ln I_k = ln i16 - alpha x - beta x^2 + (a1 + g x)(T - 27) + a2 (T - 27)^2
             + ln(1 + s (VDD - 1.8)) + ln(1 + lambda (V_k - 0.6)) + ln f(V_k)

    x = ln(R(code) / R(16))
    f(V) = tanh((V / v_knee)^knee_order)^(1 / knee_order)

T is the simulator's temperature in C and V_k is OUTk against VSS. The
module computes the product form of this sum, so an output at 0 V sinks
exactly nothing. The quadratic term is there because the core moves from
moderate towards strong inversion across the trim range, and the term g gives
each code its own temperature coefficient. Below a thousandth of v_knee the
knee uses its tangent, because the curved form has an infinite derivative at
0 V.

R(code) follows the segments of the trim resistor, with a closed segment in
parallel with its switch:

.. list-table::
   :header-rows: 1

   * - segment
     - units of r_unit
     - shorted by
   * - fixed part
     - four segments of r_fixed in series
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
the reference, mirror, master and cascode bias branches. The outputs' own
current enters at OUTk and leaves at VSS.

Noise is one shared source and an own source per output, each white plus
flicker. The shared source is a noise current into an internal 1 Ohm node,
and every output adds that node's voltage to its current, so the eight
outputs see it fully correlated. It stands for the reference core with the
trim resistor, the PMOS mirror, the master, the filter and the cascode bias.
The own source stands for the output's sink strings and cascodes.

Parameters
----------

The defaults are the fit at tt. They were written into the source by
``python3 -m rolvane.model defaults`` from the fit of ``signoff sim
signoff/rolvane.toml model --corner tt -j 1`` and the block shares of
``signoff sim signoff/rolvane.toml noise --corner tt -j 1``, both on the
circuit of commit 2ffae0a, with the array and cascode bias extracted and the
other blocks from their schematics.

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - unit
     - meaning
   * - r_unit
     - 1249.79
     - Ohm
     - one trim unit, res_high_po w=1.41 l=4.22
   * - r_fixed
     - 3939.77
     - Ohm
     - one of the four fixed segments, res_high_po w=1.41 l=15.9
   * - r_on
     - 5.440
     - Ohm
     - one closed switch, nfet_01v8 W/L 160/0.18
   * - i16
     - 5.0282e-6
     - A
     - output current at code 16, 27 C, 1.8 V and 0.6 V out
   * - alpha
     - 1.7899
     -
     - slope of ln I against x
   * - beta
     - 0.013937
     -
     - curvature of ln I against x
   * - a1
     - 3.6257e-3
     - 1/C
     - temperature coefficient at code 16
   * - g
     - -1.2159e-3
     - 1/C
     - change of the temperature coefficient with x
   * - a2
     - -7.8724e-6
     - 1/C^2
     - temperature curvature
   * - s
     - 1.1845e-3
     - 1/V
     - supply coefficient
   * - lambda
     - 7.900e-4
     - 1/V
     - output conductance above the knee, relative
   * - v_knee
     - 0.10940
     - V
     - knee voltage
   * - knee_order
     - 1.0958
     -
     - sharpness of the knee
   * - idd
     - 43.914e-6
     - A
     - supply current less the outputs, at code 16
   * - shared_white
     - 1.74919e-24
     - A^2/Hz
     - shared white noise at each output
   * - shared_flicker
     - 1.02181e-21
     - A^2
     - shared flicker noise at each output, PSD times frequency
   * - own_white
     - 2.12737e-25
     - A^2/Hz
     - own white noise of each output
   * - own_flicker
     - 8.35675e-22
     - A^2
     - own flicker noise of each output, PSD times frequency

The noise defaults take each group's power at 1 kHz and over 0.5 to 500 Hz
from the noise bench's block shares of the worst output, and solve W + F/f
for both figures. The shared group adds the reference, mirror, master, filter
and cascode bias shares in power, and the own group is the output's share.
The start-up and the rest (other outputs, dummies, load pairs) are left out,
at most 0.002 pA/rtHz.

Fitting
-------

The model bench (``model`` in the sign-off configuration) runs at the corner
it is given. It simulates the transistors with every output loaded by an
amplifier input pair, as the other benches do, then fits the parameters and
simulates the model in the same testbench. The fitting code is
``rolvane/model.py``.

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
     - r_unit, r_fixed and r_on from one unit, one fixed segment and one
       switch at 12.5 uA, the current through RS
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

Lambda comes from a straight line through the sweep above 0.4 V, and the
knee is then fitted under it with absolute residuals. We repeat the two until
lambda settles, so the knee's shape never bends lambda. The trim, temperature
and supply points are fitted together in ln I with the output terms divided
out, and idd is the mean of the fit points' supply current less the outputs,
scaled to code 16. At tt the trim points are the 27 C points of the 32-code
run, so only six temperature and two supply points are added.

The bench then runs all 32 codes at the corner on the transistors and on the
model, and prints ``err_pct``, the largest difference of any output's current
over the codes, ``err_code``, the code where it occurs, and ``fit_err_pct``,
the largest difference at the fit points. The run folder keeps ``fit.json``
with the fitted parameters and ``agreement.txt`` with each code's mean
current on both and its error. The bench exits non-zero when ngspice fails,
an operating point is missing or lands in the zero-current state, or a
printed value cannot be read.

Agreement
---------

The row model_agreement holds the bench's ``err_pct`` to at most 1% at tt,
27 C and 1.8 V. The figures below come from ``signoff sim
signoff/rolvane.toml model --corner CORNER -j 1`` at commit 92eed67, with
the array and cascode bias extracted and the other blocks from their
schematics. The row is judged at 27 C, so the two extreme corners run with
their own process, resistors and supply but at 27 C.

.. list-table::
   :header-rows: 1

   * - corner
     - err_pct
     - err_code
     - fit_err_pct
   * - tt, 1.8 V
     - 0.514
     - 6
     - 0.371
   * - ss_cold (ss, high resistors), 1.62 V
     - 0.619
     - 6
     - 0.488
   * - ff_hot (ff, low resistors), 1.98 V
     - 0.383
     - 5
     - 0.250

At tt the trimmed currents run from 3.395 uA at code 0 to 7.988 uA at code
31. The error is largest near codes 5 to 7, where the model is low by about
0.5%, and the model is high by about 0.3% near code 24. This bow is the part
of ln I that is not quadratic in x, and the fit codes were spread evenly over
the range rather than tuned to it.

The planted fault ``tests/faults/trim_segment_slip.patch`` leaves one of
the two units of segment bit 3 out of the circuit, which the model's table
still holds. Fitted at the same codes, the model then misses by 10.15% at tt
(``signoff run signoff/rolvane.toml --only faults`` at commit 92eed67), so
the row fails. The bench run by hand on a patched copy put the worst at code
13.

Noise against the transistors
-----------------------------

The noise defaults are solved from the tt noise bench's 1 kHz and band
figures, so the model gives 1.954 pA/rtHz at 1 kHz and 0.1175 nA rms over 0.5
to 500 Hz at tt by construction. The spectrum between and beyond those two
figures is a real comparison. The datasheet's noise curve runs output 1 of
the transistors and of the model through the same testbench at tt
(``curve_noise`` and ``curve_model_noise`` of ``make datasheet`` on commit
c741ae8, ten points a decade from 0.1 Hz to 100 kHz):

==========  ============  ===========  ================
frequency   transistors   model        model against
            (pA/rtHz)     (pA/rtHz)    transistors
==========  ============  ===========  ================
0.1 Hz      205.5         136.3        -34%
0.5 Hz      78.7          60.9         -23%
10 Hz       13.52         13.70        +1%
100 Hz      3.910         4.532        +16%
1 kHz       1.954         1.954        0
10 kHz      1.717         1.465        -15%
100 kHz     1.268         1.407        +11%
==========  ============  ===========  ================

Integrated over 0.5 to 500 Hz on the same ten points a decade, the model
gives 0.1153 nA rms against the transistors' 0.1158 nA rms. The transistors'
flicker noise falls faster than 1/f, about as f^-1.2 from 0.1 to 10 Hz, so a
model with a 1/f source is low at the bottom of the band and high near its
top, and the two errors cancel in the band's total. Above 1 kHz the
transistors' spectrum holds near 1.7 pA/rtHz up to about 10 kHz and then
falls to 1.27 pA/rtHz at 100 kHz, which a single white level does not follow.
The cause of that shelf was not traced. A system simulation that needs the
spectrum within 10% below 1 Hz should not rely on the model there.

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
    Nbias out1 out2 out3 out4 out5 out6 out7 out8 t0 t1 t2 t3 t4 vdd vss rolvane_model

Tie a high trim pin to VDD and a low one to VSS, as on the chip. Every
parameter of the table can be set on the ``.model`` line. To follow another
corner, run the model bench there and copy its ``fit.json`` onto the
``.model`` line, or write it into a copy of the source with ``python3 -m
rolvane.model defaults``. A part trimmed to a chosen current can instead keep
the tt parameters and set ``i16``.

Note that the model has no start-up and no supply floor, so it sinks its
current at any supply voltage, and that its outputs have no capacitance. The
supply term is fitted from 1.62 to 1.98 V and the temperature terms from -20
to 85 C. The eight outputs are identical apart from their own voltage, so
mismatch between outputs is not modelled.
