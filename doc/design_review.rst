Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. They worked concrete cases by hand and reported the
faults below, each with its failing case. Cases 1 to 7 are from the first
review and cases 8 to 12 from the second, which covered the layout, the model
and the planted faults. Cases A to D are earlier cases of this project's own,
kept from before the plan's second review, and case E is one found in the
datasheet after the sourcing outputs landed. Cases 13 to 24 come from the
review of the landed specification, and 27 and 28 from the review of the
plan's repairs. Cases 30 to 39 come from the review of the drawn generator and
40 to 42 from the review of the plan's repairs, power-down and top cell. Cases
25, 26 and 29 concern the sourcing outputs, which are built. Case 41 concerns
the power-down and 33, 39 and 42 the drawn top cell, neither of which is built
yet, and they are listed with them in ``signoff/pending``. Each line names the
test or run in this project that covers it, or says that none does. Rows named
here are rows of ``signoff/rolvane.toml`` or of the locked limits it includes,
unless another configuration is named.

First and second review
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - tt, 1 kHz: a 5 uA core with 0.1 V across RS passes 3.2 to 3.7 pA/rtHz
       of core noise to every output against 3.0.
     - high
     - Core at 2 x 12.5 uA with about 0.26 V across RS, K = 20, PMOS mirror
       of 1600 um2 (five 16/20 units a side) and MN1 of 4500 um2 (three
       strings of five 20/15 units).
     - Row noise_1k at every corner. The noise bench prints the five largest
       device shares (``share_*_pa``) of the worst output at each corner,
       ff_hot included, and each block's share at 1 kHz and over the 0.5 to
       500 Hz band (``share_BLOCK_1k_pa``, ``share_BLOCK_band_na``).
   * - 2
     - Supply swept 1.62 to 1.98 V: MN2's drain follows VDD and passes 1 to
       2.4% into every output against 0.5%.
     - high
     - NMOS cascodes over MN1 and MN2, L = 4 cascodes in both mirrors, and a
       cascode bias that holds MN2 out of triode at every corner.
     - Row supply at every corner, row supply_ss_hot (ss, 85 C), and the trim
       bench's error at the corner's supply.
   * - 3
     - Zero-current state: both cascode bias branches are fed from the core,
       so pulling VBP down alone leaves the PMOS cascodes shut.
     - high
     - The start-up injects into VBN_REF and into the NMOS cascode gate VBNC,
       and lets go only on current in the PMOS mirror (VBP).
     - Startup bench at every corner and at -20, 27 and 85 C: an operating
       point without nodeset that must land in the running state, the 10 us
       and 10 ms ramps (rows settle and startup_slow), and row startup_idle.
   * - 4
     - Trim at the crossings: with R^-1.65 the codes reach only +37% and
       -29%, leaving up to 8.4% after trim.
     - high
     - R from 0.77 to 1.25 R_nom in 1.55% steps. A scratch sweep of RS on
       the transistor reference alone at tt gave I as R^-1.78, so the codes
       reach +59% and -33%.
     - Row trim_mean at every corner, and the trim bench at the crossings (ss
       with res low, ff with res high) by ``make crossings``, recorded in
       doc/crossings.rst.
   * - 5
     - Compliance at ss_cold, 1.3 V out: a load pair with its body at VSS
       needs VCM near 2 V, and the sweep would stop short.
     - medium
     - Load pair in its own p-well with the body at the tail. The compliance
       script fails when either end is not reached within 1.95 V.
     - Row compliance. The bench prints ``vcm_low_v`` and ``vcm_high_v``.
   * - 6
     - The sink unit's area-independent thermal floor of about 1.2 pA makes a
       600 um2 unit 1.57 pA, not 1.4.
     - medium
     - Unit of 2025 um2 (two parallel strings of three 22.5/15 devices),
       which the 0.5 to 500 Hz band needs anyway.
     - Row noise_1k, with the output sink's share printed by the noise bench
       at every corner.
   * - 7
     - Compliance at ff_hot, 0.4 V out: a part trimmed at 27 C carries about
       1.3 x 5 uA and the cascode sits at the edge of saturation.
     - medium
     - Cascode W/L 10 at L = 4, and the level device ML widened from a
       quarter of the sink (8 um) to 14 um, which lowers the sinks' drain by
       about 0.1 V.
     - Row compliance at ff_hot with the trimmed code.
   * - 8
     - Model agreement over 32 codes: the core's exponent of R runs from 1.65
       to 1.82, so one exponent fitted at four codes leaves 0.6 to 1.2%, and
       leaving the switches' on-resistance out adds up to 0.23%.
     - high
     - ln I quadratic in ln R, R(code) with each closed switch's
       on-resistance, and a code-dependent temperature coefficient.
     - Row model_agreement at tt over the 32 codes. The model bench prints
       the worst code's error (``err_pct``) and the code where it occurs
       (``err_code``), 0.51% at code 6 at tt in the CI run of 1345e88. The
       planted slip of one unit in trim segment bit3 must fail the row.
       ``make trim-temperature`` checks the code-dependent temperature
       coefficient on the transistors at codes 0, 16 and 31 from -20 to
       85 C, recorded in the datasheet.
   * - 9
     - LVS of rolvane_array: a dummy string with a floating middle diffusion
       merges its gates into one extra device.
     - medium
     - Every dummy has all of its terminals on VSS, a drawn string's middle
       contacted too.
     - LVS of every drawn cell in its configuration of kind analog, and
       tests/test_gds.py, which checks every dummy's place and terminals in
       the array, the reference's dummy columns and PMOS end units, and the
       trim's end units. CI run on commit 3615bf1.
   * - 10
     - Every bench, once extracted: a diode (IM to VBN_MASTER, IB to VCASC)
       drawn inside its cell shorts two ports, and the cell cannot be
       extracted alone.
     - medium
     - Both joins stay at the top level, in spice/rolvane.spice.
     - LVS and extraction of rolvane_ref, rolvane_array and
       rolvane_casbias in their configurations of kind analog, and every
       bench of signoff/rolvane.toml, which simulates the six extracted
       cells joined at the top level. CI run on commit 3615bf1.
   * - 11
     - LVS of rolvane_casbias: with the array's guard ring as the only
       substrate tie, the cell's bodies extract onto an untied node.
     - medium
     - rolvane_casbias has its own p+ tap on VSS, as has every other drawn
       cell, and the PMOS devices sit in n-wells with their own n+ ring on
       VDD.
     - LVS of each of the six cells in its configuration of kind analog,
       whose port VSS (and VDD) must hold every body. CI run on commit
       3615bf1.
   * - 12
     - A layout fault of size or placement alone moves no figure, because
       extraction is capacitance only and the mismatch model has no
       gradients.
     - low
     - The layout fault is a wiring slip caught by LVS, and a test of the
       project checks the placement table.
     - The [[fault]] string_on_neighbour_track of
       signoff/rolvane_array.toml, which LVS must catch, the placement slips
       rows_swapped (array), units_swapped (reference) and bits_exchanged
       (trim), which the GDS test must catch, and tests/test_placement.py,
       which also holds a garbled table that must fail. All four were caught
       in the CI run on commit 3615bf1.

Cases of this project's own
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - Start-up that lifts only VBN_REF leaves the NMOS cascodes off, and a
       start-up that lets go on VBN_REF switches itself off in a dead state.
     - high
     - Already handled by the fix of case 3.
     - As case 3.
   * - B
     - Outputs of one unit each cannot be placed in common centroid, and the
       kit's mismatch model has no gradient to show it.
     - medium
     - Each output's sink is two parallel strings and its cascode two halves,
       so the drawn array can place them point-symmetrically about its centre.
     - The placement table of layout/placement.py and
       tests/test_placement.py, which checks the point symmetry and the
       shared centroid, and tests/test_gds.py, which checks the same on the
       drawn GDS (case 19).
   * - C
     - Headroom at ss, 85 C and 1.62 V: the noise-sized PMOS at the hot
       current leaves MN2's cascode no room.
     - medium
     - Headroom sized at ss and 85 C: MN2 in weak inversion with VR near
       0.26 V, L = 4 cascodes of W/L 30, and the cascode bias on RB.
     - Row supply_ss_hot (the supply bench at ss, 85 C), and rows headroom
       and headroom_ss_hot (case 13).
   * - D
     - Trim pins held at 1.8 V in a bench hide the switches' supply
       sensitivity that pins tied to VDD show.
     - medium
     - Every bench ties a high trim pin to VDD, and each switch is W/L 890,
       about 2% of an LSB at ss, -20 C and 1.62 V.
     - Row supply at every corner runs with the pins tied to VDD.
   * - E
     - The datasheet's supply current against temperature table and its
       50 uA crossings predate the sourcing cell.
     - low
     - The datasheet's section says so and withdraws the crossings.
     - None: ``make datasheet`` is not rerun with the sourcing cell.

Review of the landed specification
----------------------------------

A review of the generator as it stood when the specification was first met
read the netlists, ran operating points at ss, 85 C and 1.62 V, drove the
start-up with its injectors and its sense device disabled, and read the drawn
array's extraction. Cases 25 to 29 come from the review of the repairs that
followed and of the plan's sourcing outputs, for which the reviewer also
simulated a first netlist of rolvane_source.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - ss, 85 C, 1.62 V, trimmed code 23: nbias_cascode has 0.067 V across
       it against a VDSAT of 0.247 V, and pbias_upper 0.226 V against
       0.235 V, so VBNC is not cascoded at the corner of row supply_ss_hot.
     - high
     - nbias_cascode removed (case 28), the PMOS cascode bias diode widened
       from 1.2 to 1.5 um, and every device meant to be saturated held at
       50 mV over VDSAT. The sink strings, at 31 to 42 mV, needed the cascode
       bias's level device narrowed from 20 to 15 um.
     - The headroom bench (``python3 -m rolvane.headroom``), which prints the
       least VDS - VDSAT of the reference's core, mirrors and cascode biases,
       the master and output 1, naming the device. Rows headroom (every
       corner) and headroom_ss_hot (ss, 85 C), and the headroom bench at the
       four crossings by ``make crossings`` (doc/crossings.rst).
   * - 14
     - ff_hot with the sense gate tied to VDD: the hold node sits at 1.974 V
       on every ramp, so the injection is off and the core starts only on its
       own leakage. The hold node is set by a race of leakages.
     - high
     - A conducting pull-down on the hold node: a hundred nfet_01v8 0.45/20
       in series with their gates at VDD (case 27).
     - Rows startup_inject and startup_hold_idle of the start-up cell alone
       (bench startup_hold, every corner at -20, 27 and 85 C), whose
       injection case holds VBP at VDD, which turns the sense device off.
       Row startup_idle on the whole generator. The start-up benches at sf
       and fs, 85 C, by ``make crossings`` (doc/crossings.rst).
   * - 15
     - MN1 (five 60/15 in series) and MN2 (four 80/20) share no unit, so they
       cannot be drawn matched.
     - medium
     - One 20/15 unit: MN1 three strings of five, MN2 twelve in parallel,
       K = 20. One 16/20 unit for the PMOS mirror, IM, IB and the nbias
       source, with 16/4 units for their cascodes, and 20/4 units for the
       core cascodes.
     - LVS of rolvane_ref in signoff/rolvane_ref.toml, which matches the
       drawn units to the schematic's 81 devices, and tests/test_gds.py,
       which checks MN1's centroid against MN2's and each PMOS group's
       against its row's centre, with the units_swapped slip that must fail
       it. Rows trim_mean, function_low and function_high, noise_1k and
       headroom on the drawn units. CI run on commit 3615bf1.
   * - 16
     - The drawn array extracts ad = 8.1 um2 at a string end and 4.7 um2 at
       a shared middle against 6.5 in the schematic, so the undrawn cells'
       junctions are about a quarter low.
     - low
     - Every MOS of every schematic, and of the benches' own devices, takes
       ad, as, pd and ps from the drawing rules (0.36 um ends, 0.42 um
       shared middles).
     - tests/test_junctions.py, which extracts each of the six drawn cells
       with ``signoff extract`` and compares every MOS size's drain and
       source junctions with the schematic's. The earlier cover, LVS's
       property check, never held them, because the kit's netgen set-up
       drops ad, as, pd and ps before it compares. All six cells passed in
       the CI run on commit 3615bf1.
   * - 17
     - The RC filter's corner is near 0.67 MHz, so it does nothing at 1 kHz
       or in the band. A 400 Hz corner that keeps the resistor under 0.4 pA
       needs about 11 nF of MIM.
     - low
     - Kept for high-frequency isolation. The README and the datasheet say
       that it does nothing for the noise rows.
     - The noise bench's block share of the filter (``share_filter_1k_pa``)
       at every corner.
   * - 18
     - casbias_margin feeds the cell from ideal 5 uA sources with an ideal
       0.85 V output, while the trimmed current runs from 4.1 to 6.0 uA.
     - medium
     - The bench sweeps 4 to 6.5 uA with the amplifier pair on the output
       copy, its feeds stopping at VDD, and prints the least sink and
       cascode margins. The row's floor went from 20 to 50 mV.
     - Row sink_margin of ``signoff/rolvane_casbias.toml``.
   * - 19
     - A patch that swaps two drawn rows of the sink field passes DRC, LVS
       and the placement test, and OUT1 to OUT4 take only the edge rows.
     - medium
     - A dummy strip under and over the sink field, and a test that extracts
       the drawn GDS and checks each output's centroid, the master's column
       and every dummy's place and terminals.
     - tests/test_gds.py, and the fault rows_swapped of
       ``signoff/rolvane_array.toml``, whose patch swaps two rows and must
       fail that test. The test now reads the drawn reference and trim too
       (case 15). CI run on commit 3615bf1.
   * - 20
     - The model bench fits at the corner and compares the fit, so the
       defaults shipped in rolvane.va are never simulated.
     - medium
     - The bench also compiles and runs model/rolvane.va as shipped, with
       nothing on its model card. ``make model-defaults`` rewrites the
       defaults from one tt run.
     - Row model_defaults at tt over the 32 codes.
   * - 21
     - The model's noise parameters are fixed at tt, so at ff_hot the
       transistors give 2.231 pA/rtHz and 0.138 nA rms against the model's
       1.954 and 0.1175.
     - medium
     - The noise densities scale with the core current, each with an
       exponent fitted at codes 0, 15 and 31 (case 32). doc/model.rst lists
       what the model leaves out.
     - ``make model-noise``, the model against the noise bench at tt,
       ss_cold and ff_hot (doc/model.rst).
   * - 22
     - Supply current less the outputs is 52.7 uA at tt and 85 C and total
       draw about 101 uA, while the datasheet gives 27 C only.
     - low
     - Supply current less the outputs and total draw against temperature
       at each corner in the datasheet.
     - ``make datasheet`` (curve_supply_current).
   * - 23
     - The datasheet's plot stamps name the commit at plotting time, its text
       says no curve is from the model beside a model curve, a 1% band is
       unexplained, and the reverse output current after the 10 us ramp is
       in no failure note.
     - low
     - Plots stamped with the commit that ``make datasheet`` ran on, text
       and plots corrected, and the reverse current noted.
     - ``make datasheet``, tests of rolvane.datasheet's stamp reader, and
       doc/failures.rst.
   * - 24
     - The load pair's gm moves -6.7% to +4.5% over temperature, because the
       core runs in moderate to strong inversion while the pair runs in weak
       inversion.
     - low
     - No change. The datasheet states it with the reason.
     - ``make datasheet`` (curve_gm).
   * - 25
     - SRC compliance up to VDD - 0.4 V at 1.62 V: the legs' gate is VBP, so
       their saturation voltage is 0.30 to 0.39 V whatever their size, and
       the change over 0.2 to 1.22 V is 2.25% at ff, 85 C. The feed's
       cascode keeps 0.084 V against 0.095 V at ss, 85 C.
     - high
     - The ceiling is VDD - 0.5 V. The level device is two 16/20 in series,
       twice a quarter of five legs, which leaves the feed's cascode 130 mV
       at ff, 85 C and 1.62 V, its worst case (doc/failures.rst).
     - Rows src_compliance (0.2 V to VDD - 0.5 V at 1.62 V) and headroom,
       whose bench holds sourcing output 1's legs and cascodes and the
       feed, at every corner, at ss and 85 C and over 30 mismatch samples.
   * - 26
     - 1 uA range at ff, 85 C, 1.98 V with the cascode gates switched: eight
       lvt cascodes at VSG = 0 leak 5.7 nA each, a 3.85% range error.
     - high
     - The eight switched legs' source gates go to VDD on VBP_SW, and every
       cascode stays on VCASCP.
     - Row range_ratio at every corner, and the planted fault with one
       switched leg on VBP, which range_ratio catches.
   * - 27
     - A start-up pull-down of one long NMOS with its gate at VDD, a 0.42/20,
       carries 2.9 uA at tt and holds the injection on while running, and
       five in series still draw 0.58 to 1.03 uA.
     - high
     - The string of a hundred 0.45/20 carries 55 nA at ff, -20 C and
       1.98 V, and at 85 C sinks 54 times the sense device's off-leakage at
       ff and 16 times at fs.
     - Rows startup_hold_idle and startup_idle, and row startup_inject with
       the start-up benches at sf and fs, 85 C.
   * - 28
     - ss, 85 C, 1.62 V: VDD - VBNC is 0.482 V while nbias_source needs
       0.349 V of VDSAT, so no width or RB drop gives nbias_cascode room.
     - medium
     - nbias_cascode removed. With it gone, VBP collapsing to ground after a
       slow ramp at -20 C lifted VBNC to VDD and fooled the start-up's check
       branch, so the check branch also clears the hold node while VBP is
       near ground.
     - Rows headroom_ss_hot and supply_ss_hot, and rows startup_slow and
       startup_slow_samples at -20 C.
   * - 29
     - RANGE changed while running at tt moves OUT1 by -3.8% and +4.1% for
       about 11 us, with eight legs switched.
     - medium
     - RANGE is static, set with the trim pins. With all 32 switched legs
       built, the fall back to the 5 uA range moves every sink by 40 to 44%
       for 25 to 27 us, which the datasheet records with VBP's recovery
       (doc/failures.rst).
     - ``make range-switch`` at tt, ss_cold and ff_hot, outside CI
       (doc/datasheet.rst).

Review of the drawn generator
-----------------------------

A review of the generator with all six cells drawn and extracted ran the
operating point of every device at the corners and at the codes around the
production code, broke the reference loop at the mirror's gate, extracted
the drawn cells with resistance and tried the IP as a new user would. Cases
40 to 42 come from the review of the plan's repairs, power-down and top cell
that followed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - ss, 85 C, 1.62 V: the least margin is 52.1 mV at the production code
       23 but 35.0, 18.5 and 1.5 mV at codes 24, 25 and 26 (the pbias
       string's top device, then MN2's cascode), because RB and VBPC stay
       fixed while RS follows the trim. Seven of 60 mismatch samples fall
       under 50 mV.
     - medium
     - PMOS cascodes of 16/2 units, the pbias diode widened from 1.5 to
       1.9 um, and VBNC from a 1/11 diode alone with RB removed (case 40).
       The headroom bench runs the production code and two codes either
       side and takes the least.
     - Rows headroom (every corner) and headroom_ss_hot over the five
       codes, and headroom_ss_hot_samples, the same row in each of 30
       mismatch samples at ss and 85 C.
   * - 31
     - fs, 85 C: the diode-side PMOS cascodes keep 37.8 mV at 1.98 V and
       39.5 mV at 1.62 V, and the crossings ran only the start-up benches at
       sf and fs.
     - medium
     - VBPC re-centred with the pbias diode's width, which gives those
       cascodes their room back.
     - ``make crossings``, headroom and loop at sf and fs at 85 C at 1.98
       and 1.62 V (doc/crossings.rst).
   * - 32
     - The model's noise goes as the core current while the transistors' at
       1 kHz goes as about I^0.54 over the codes: 16% low at code 0 and 24%
       high at code 31 at tt, 47% high at code 31 at ff_hot.
     - medium
     - Each of the four noise densities gets an exponent on the core
       current, fitted from codes 0, 15 and 31 by ``make model-defaults``.
       The documents say where the noise holds.
     - Row model_noise_codes (tt, codes 0, 15 and 31, at most 10%), and
       ``make model-noise`` at three corners (doc/model.rst).
   * - 33
     - No view an integrator can place: no top cell, no LEF, no symbol, pins
       only as metal1 labels inside the cells, and the routes between cells
       undrawn.
     - medium
     - The drawn top cell with its views, later work of the plan.
     - Not built yet, listed as top_cell in ``signoff/pending``.
   * - 34
     - With resistance extracted, the trim leaves 25 to 71 Ohm in series
       with each closed switch against an LSB of 315 Ohm, and trim_table
       reads 0.96 to 1.20% against 0.5%.
     - medium
     - Via1 arrays at every riser, metal2 plates and straps of at least
       2.3 um, source bars of 1.5 um, and the switches under the row in the
       segments' order. Sign-off stays capacitance only.
     - ``make trim-rc``, trim_table on an RC extraction of the trim alone
       (doc/crossings.rst), and row trim_table of
       ``signoff/rolvane_trim.toml``.
   * - 35
     - No bench shows the reference loop's gain, though each self-biased
       block's stability must be shown.
     - medium
     - A loop-gain bench that breaks the loop at the mirror's gate with a
       replica of the moved gates' load on VBP.
     - Row loop_gain (largest \|T\| over 1 Hz to 1 GHz at most 0.8, every
       corner, five codes), and the loop bench in ``make crossings``.
   * - 36
     - The kit's ngspice library gives 5.245 uA at code 16 at tt against
       5.075 uA with the combined library that sign-off uses, and no
       document names the library.
     - low
     - The README names the combined library with its .lib line and what
       the other gives.
     - README.
   * - 37
     - ``make typical`` prints currents at code 16 and noise at the trimmed
       code without saying so, and not the shared and own split. The README
       is long and carries CI history.
     - low
     - ``make typical`` names each figure's code and prints both parts of
       the noise. The README is written for the IP's user, and the rest
       moved to the datasheet.
     - ``make typical`` and tests/test_typical.py.
   * - 38
     - Stale figures in the model document, the mismatch results and the
       README's PMOS unit count.
     - low
     - Figures taken again from their runs, the mismatch run repeated on the
       drawn cells.
     - ``make mismatch`` and ``make model-noise`` (doc/mismatch.rst,
       doc/model.rst).
   * - 39
     - VBNC and VBN_MASTER reach no cell edge, and the product netlist holds
       a zero-volt sense on the start-up's supply that a drawn top's LVS
       would refuse.
     - low
     - With the drawn top cell.
     - Not built yet, listed as top_cell in ``signoff/pending``.
   * - 40
     - ss, 85 C, 1.62 V, code 26: the pbias string and the mirror devices
       share about 95 mV, so neither VBPC nor RB alone gives both 50 mV.
       RB 25% lower gives MN2's cascode 75 mV there, but leaves MN2 itself
       20.5 mV at ff_hot two codes under the production code and 38.5 mV at
       ss, -20 C with res low.
     - high
     - The shared PMOS room widened with 16/2 cascodes and VBPC re-centred.
       RB made VBNC rise 13 mV a code with the current and follow the res
       corner, so it was removed and the NMOS cascode bias diode lengthened
       to 1/11, which leaves both of MN2's devices at least 68 mV at every
       corner and crossing.
     - Rows headroom, headroom_ss_hot and headroom_ss_hot_samples; rows
       supply, compliance and noise_1k rerun on the shorter cascodes.
   * - 41
     - EN from control logic on a lower rail leaves the VBP pull-up half on:
       -5.7% on every output at ff, 85 C, with EN at 1.62 V on a 1.98 V
       supply.
     - medium
     - With the power-down, EN regenerated by two inverters on VDD.
     - Not built yet, listed as power_down in ``signoff/pending``.
   * - 42
     - The plan's stacking of the drawn cells gives at least 214,800 um2, so
       a top area of 200,000 um2 cannot be met.
     - medium
     - The top's area is judged as a ratio to the sum of the leaf cells'
       boxes, at most 1.35.
     - Not built yet, listed as top_cell in ``signoff/pending``.
